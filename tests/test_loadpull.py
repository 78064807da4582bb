import math

import numpy as np
import pytest

from cravel import loadpull, measure


def test_grid_size_spacing_and_center():
    center = complex(30e-3, -15e-3)
    points = loadpull.grid(center, 10e-3, 5e-3, 5)
    assert len(points) == 25
    assert center in points
    assert min(point.real for point in points) == pytest.approx(10e-3)
    assert max(point.imag for point in points) == pytest.approx(-5e-3)
    assert len(loadpull.grid(center, 10e-3, 5e-3, 5, trim=True)) == 21


def test_grid_drops_conductance_at_or_below_zero():
    points = loadpull.grid(complex(10e-3, 0), 10e-3, 10e-3, 5)
    assert len(points) == 15
    assert all(point.real > 0 for point in points)


def test_grid_refuses_even_count():
    with pytest.raises(loadpull.LoadPullError):
        loadpull.grid(complex(30e-3, 0), count=4)


def test_refined_skips_loads_already_run():
    center = complex(30e-3, 0)
    points = loadpull.refined(center, 10e-3, 10e-3, done=[center])
    assert len(points) == 8
    assert min(point.real for point in points) == pytest.approx(25e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_highest_power_in_either_order(order):
    points = [{"load": complex(20e-3, 0), "pout_dbm": 6.1},
              {"load": complex(30e-3, 0), "pout_dbm": 7.4},
              {"load": complex(40e-3, 0), "pout_dbm": None}][::order]
    assert loadpull.best(points)["load"] == complex(30e-3, 0)


def test_best_fails_when_every_point_failed():
    with pytest.raises(loadpull.LoadPullError):
        loadpull.best([{"load": complex(30e-3, 0), "pout_dbm": None}])


def _surface(peak, order=1, curvature=(-0.3, -0.2)):
    points = []
    for load in loadpull.grid(complex(40e-3, -10e-3), count=5):
        x = (load.real - peak.real) / loadpull.STEP_G
        y = (load.imag - peak.imag) / loadpull.STEP_B
        points.append({"load": load, "pout_dbm": 8.0 + curvature[0] * x * x + curvature[1] * y * y + 0.05 * x * y})
    return points[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_fitted_finds_the_peak_between_loads(order):
    peak = complex(43e-3, -13.5e-3)
    load, power = loadpull.fitted(_surface(peak, order))
    assert load.real == pytest.approx(peak.real, abs=1e-6)
    assert load.imag == pytest.approx(peak.imag, abs=1e-6)
    assert power == pytest.approx(8.0, abs=1e-6)


def test_fitted_refuses_a_saddle_and_a_peak_outside():
    with pytest.raises(loadpull.LoadPullError):
        loadpull.fitted(_surface(complex(40e-3, -10e-3), curvature=(-0.3, 0.2)))
    with pytest.raises(loadpull.LoadPullError):
        loadpull.fitted(_surface(complex(90e-3, -10e-3)), span=100.0)


def test_on_edge():
    points = [{"load": load, "pout_dbm": 5.0} for load in loadpull.grid(complex(40e-3, -10e-3), count=5)]
    assert loadpull.on_edge({"load": complex(60e-3, -10e-3)}, points)
    assert loadpull.on_edge({"load": complex(40e-3, 10e-3)}, points)
    assert not loadpull.on_edge({"load": complex(50e-3, 0)}, points)


def test_distance_known_answer():
    admittance, gamma = loadpull.distance(complex(20e-3, 0), complex(1 / 30, 0))
    assert admittance == pytest.approx(1 / 30 - 20e-3)
    assert gamma == pytest.approx(0.25)
    _, swapped = loadpull.distance(complex(1 / 30, 0), complex(20e-3, 0))
    assert swapped == pytest.approx(0.25)
    _, imaginary = loadpull.distance(complex(20e-3, 20e-3), complex(20e-3, 0))
    assert imaginary == pytest.approx(abs(-1j / (2 + 1j)))


@pytest.mark.parametrize("load", [complex(33e-3, -20e-3), complex(15e-3, 25e-3), complex(55e-3, -45e-3)])
def test_fixture_realises_the_load(load):
    parts = loadpull.fixture(load)
    assert parts["resistance"] > 0 and parts["capacitance"] >= 0
    assert loadpull.fixture_admittance(parts["resistance"], parts["capacitance"]) == pytest.approx(load, abs=1e-9)


def test_fixture_refuses_loads_it_cannot_make():
    with pytest.raises(loadpull.LoadPullError):
        loadpull.fixture(complex(-5e-3, 0))
    with pytest.raises(loadpull.LoadPullError):
        loadpull.fixture(complex(30e-3, -200e-3))


def test_source_elements():
    parts = loadpull.source(complex(25e-3, -40e-3))
    susceptance = loadpull.OMEGA * parts["capacitance"] - 1 / (loadpull.OMEGA * loadpull.SHUNT_INDUCTANCE)
    assert parts["resistance"] == pytest.approx(40.0)
    assert susceptance == pytest.approx(-40e-3)


def test_cmim_side_known_answer():
    assert loadpull.cmim_side(151.6e-15) == pytest.approx(10.0)
    with pytest.raises(loadpull.LoadPullError):
        loadpull.cmim_side(1e-15)


def test_sized_core_replaces_only_the_named_instances():
    text = ".subckt cravel_core PIN PX1 PX3\nXC_X1P PIN PX1 cap_cmim w=16.3u l=16.3u m=1\nXC_X3P PIN PX3 cap_cmim\n+ w=8u l=8u\n.ends\n"
    sized = loadpull.sized_core(text, {"C_X1P": 11.5, "C_X3P": 18.2})
    assert "XC_X1P PIN PX1 cap_cmim w=11.5u l=11.5u m=1" in sized
    assert "+ w=18.2u l=18.2u" in sized
    with pytest.raises(loadpull.LoadPullError):
        loadpull.sized_core(text, {"C_X1D": 10.0})


def test_sized_core_finds_extracted_cmims_by_their_terminals():
    text = (".subckt cravel_core PIN PX1 PX3 DIN DX1\nX20 PIN PX3 cap_cmim l=18.2u w=18.2u\n"
            "X31 DIN DX1 cap_cmim l=14.12u w=14.12u\nX35 PIN PX1 cap_cmim l=8u w=8u\n.ends\n")
    sized = loadpull.sized_core(text, {"C_X1P": 11.5})
    assert "X35 PIN PX1 cap_cmim l=11.5u w=11.5u" in sized
    assert "X31 DIN DX1 cap_cmim l=14.12u w=14.12u" in sized
    assert "X20 PIN PX3 cap_cmim l=18.2u w=18.2u" in sized
    with pytest.raises(loadpull.LoadPullError):
        loadpull.sized_core(text.replace("X35 PIN PX1", "X35 PIN PX9"), {"C_X1P": 11.5})


def _table(path, rows, header="x2_ohm,branch,x1_ohm,x3_ohm,kept,reason"):
    path.write_text("# generated by python3 -m cravel.embed --stage power; do not edit\n" + header + "\n"
                    + "\n".join(rows) + "\n")
    return path


def test_read_sets_keeps_kept_rows(tmp_path):
    path = _table(tmp_path / "sets.csv", ["8.000,0,-4.5,87.3,yes,", "12.000,0,3.3,35.5,no,X1 inductive"])
    sets = loadpull.read_sets(path)
    assert [found["x2"] for found in sets] == [8.0]
    assert loadpull.label(sets[0]) == "x2_8_b0"


@pytest.mark.parametrize("rows, header", [
    (["8.000,0,-4.5,87.3,yes,"], "x2_ohm,branch,x1_ohm,kept,reason"),
    (["8.000,0,-4.5,87.3,maybe,"], "x2_ohm,branch,x1_ohm,x3_ohm,kept,reason"),
    (["8.000,0,minus,87.3,yes,"], "x2_ohm,branch,x1_ohm,x3_ohm,kept,reason"),
    (["8.000,0,nan,87.3,yes,"], "x2_ohm,branch,x1_ohm,x3_ohm,kept,reason"),
])
def test_read_sets_refuses_garbled_tables(tmp_path, rows, header):
    with pytest.raises(loadpull.LoadPullError):
        loadpull.read_sets(_table(tmp_path / "sets.csv", rows, header))


def test_read_sets_refuses_missing_file(tmp_path):
    with pytest.raises(loadpull.LoadPullError):
        loadpull.read_sets(tmp_path / "none.csv")


def _waves(path, amplitude, current=0.02, drift=0.0, input_amplitude=0.0):
    time = np.arange(0, 2.6e-9 + loadpull.STEP, loadpull.STEP / 2)
    growth = 1 + drift * (time > 2.3e-9)
    phase = 2 * math.pi * loadpull.FREQUENCY * time
    voltage = amplitude * growth * np.cos(phase + 0.3)
    drive = input_amplitude * np.sin(phase)
    lines = ["time v(nl) v(pin) i(vfeed)"]
    lines += [f"{t:.6e} {v:.9e} {u:.9e} {current:.6e}" for t, v, u in zip(time, voltage, drive)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_evaluate_run_known_power_and_efficiency(tmp_path):
    data = _waves(tmp_path / "waves.txt", 1.0)
    figures = loadpull.evaluate_run(data, complex(20e-3, 0), complex(20e-3, 0), 0.0, {"resistance": 50.0}, 1.2)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["collector"] == pytest.approx(0.02)
    assert figures["pae"] == pytest.approx(100 * 0.01 / (1.2 * 0.02195), rel=1e-3)
    assert abs(figures["window_db"]) < 0.01


def test_evaluate_run_matched_input_takes_the_available_power(tmp_path):
    data = _waves(tmp_path / "waves.txt", 1.0, input_amplitude=0.5)
    figures = loadpull.evaluate_run(data, complex(20e-3, 0), complex(20e-3, 0), 0.02, {"resistance": 50.0}, 1.2)
    assert figures["pin_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.01)
    swapped = _waves(tmp_path / "swapped.txt", 1.0, input_amplitude=-0.5)
    figures = loadpull.evaluate_run(swapped, complex(20e-3, 0), complex(20e-3, 0), 0.02, {"resistance": 50.0}, 1.2)
    assert math.isnan(figures["pin_dbm"])


def test_evaluate_run_sees_a_change_between_windows(tmp_path):
    data = _waves(tmp_path / "waves.txt", 1.0, drift=0.1)
    figures = loadpull.evaluate_run(data, complex(20e-3, 0), complex(20e-3, 0), 0.0, {"resistance": 50.0}, 1.2)
    assert figures["window_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)


def test_evaluate_run_fails_on_garbled_or_missing_waveforms(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(nl) v(pin) i(vfeed)\n0 1 0\n1e-12 x 0 0\n")
    for path in (garbled, tmp_path / "none.txt"):
        with pytest.raises(measure.MeasureError):
            loadpull.evaluate_run(path, complex(20e-3, 0), complex(20e-3, 0), 0.0, {"resistance": 50.0}, 1.2)


def _summary(x2, corner, optimum, conjugate):
    found = {"x1": -5.0, "x2": x2, "x3": 90.0, "branch": 0}
    return {"set": found, "corner": corner, "conjugate": conjugate, "top": {"load": optimum}, "optimum": optimum}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_nearest_set_at_its_worse_corner(order):
    optimum = complex(33e-3, -20e-3)
    summaries = [_summary(8, "tt", optimum, complex(25e-3, -17e-3)),
                 _summary(8, "ss_hot", optimum, complex(28e-3, -24e-3)),
                 _summary(9, "tt", optimum, complex(31e-3, -16e-3)),
                 _summary(9, "ss_hot", optimum, complex(33e-3, -23e-3))][::order]
    assert loadpull.choose(summaries) == "x2_9_b0"


def test_choose_needs_every_corner():
    summaries = [_summary(9, "tt", complex(33e-3, 0), complex(31e-3, 0)),
                 {**_summary(9, "ss_hot", complex(33e-3, 0), complex(31e-3, 0)), "top": None}]
    del summaries[1]["top"]
    with pytest.raises(loadpull.LoadPullError):
        loadpull.choose(summaries)
