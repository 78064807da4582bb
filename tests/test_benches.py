import math
import os
from pathlib import Path

import numpy as np
import pytest

from cravel import benches, measure, power, stress

F0 = benches.FREQUENCY


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value and not line.startswith("level"):
            found[name] = float(value.split()[0])
    return found


def test_drive_gain_of_a_known_pair(tmp_path, capsys):
    time = np.linspace(0, 3e-9, 5761)
    emf = 2e-3 * np.sin(2 * np.pi * F0 * time)
    # 20 dB of transducer gain: Pout / Pavail = 4 B^2 / A^2 = 100
    output = 5 * 2e-3 * np.sin(2 * np.pi * F0 * time + 1.0)
    write_table(tmp_path / "drive.txt", {"time": time, "v(emf)": emf, "v(rfout)": output})
    benches.drive(tmp_path)
    found = figures(capsys)
    assert found["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert found["input_dbm"] == pytest.approx(-50.0, abs=0.03)
    assert found["gain_settle_db"] < 0.01


GAIN = 10.0
SATURATION = 1.2


def compressed(amplitude, gain=GAIN, saturation=SATURATION):
    return saturation * np.tanh(gain * amplitude / saturation)


def transducer_gain(power):
    # the envelope is compressed and the carrier stays a sine: Pout / Pavail = 4 (B / A)^2
    source = measure.amplitude_for(power)
    return 10 * math.log10(4 * (compressed(source) / source) ** 2)


# the known curve: 26.02 dB small-signal, 4 dBm out at -21.47 dBm in, OP1dB at -18.70 dBm in
SMALL = 20 * math.log10(GAIN) + 10 * math.log10(4)
INPUTS = np.linspace(-40, 0, 40001)
GAINS = np.array([transducer_gain(level) for level in INPUTS])
AT_FOUR = float(np.interp(4.0, INPUTS + GAINS, INPUTS))
AT_ONE = float(INPUTS[np.argmax(SMALL - GAINS >= 1)])
OP1DB = AT_ONE + float(GAINS[np.argmax(SMALL - GAINS >= 1)])
AT_BACKOFF = float(np.interp(OP1DB - benches.BACKOFF, INPUTS + GAINS, INPUTS))


def sweep_file(path, levels, settle=0.0, current_settle=0.0):
    stop = levels[-1].stop
    time = np.linspace(0, stop, round(stop * F0 * 16) + 1)
    amplitude = np.zeros_like(time)
    tail = np.zeros_like(time)
    for level in levels:
        inside = (time >= level.start) & (time < level.stop)
        amplitude[inside] = measure.amplitude_for(level.dbm)
        if level.held:
            tail[inside] = np.exp(-(time[inside] - level.start) / 4.9e-9)
    carrier = np.sin(2 * np.pi * F0 * time)
    write_table(path, {
        "time": time, "v(emf)": amplitude * carrier,
        "v(rfout)": compressed(amplitude) * (1 + settle * tail) * carrier,
        "pdc": np.full_like(time, 0.040), "idc": 0.033 * (1 + current_settle * tail), "pin": np.zeros_like(time)})


def test_power_sweep_of_a_known_curve(tmp_path, capsys):
    held = benches.place_levels(AT_FOUR, AT_ONE)
    levels = benches.sweep_schedule(held)
    sweep_file(tmp_path / "power.txt", levels)
    benches.power(tmp_path, levels)
    found = figures(capsys)

    assert found["gain_ss_db"] == pytest.approx(transducer_gain(-60), abs=0.01)
    assert found["gain_ss_db"] == pytest.approx(SMALL, abs=0.02)
    assert found["gain_second_delta_db"] < 0.01
    assert found["settle_gain_db"] < 0.01 and found["settle_current_pct"] < 0.01
    assert found["dc_power_quiescent_mw"] == pytest.approx(40.0)
    reference = transducer_gain(-60)
    at_four = np.interp(4.0, INPUTS + GAINS, GAINS)
    assert found["compression_db"] == pytest.approx(reference - at_four, abs=0.02)
    # linear interpolation of 16 points a period scales the power of a sine by sinc(1/16)^4
    first = np.argmax(reference - GAINS >= 1)
    sampled = INPUTS[first] + GAINS[first] + 40 * math.log10(np.sinc(1 / 16))
    assert found["op1db_dbm"] == pytest.approx(sampled, abs=0.03)
    assert found["step_4dbm_db"] == pytest.approx(0.5)
    assert found["step_op1db_db"] == pytest.approx(0.5)
    assert found["psat_dbm"] == pytest.approx(measure.dbm(SATURATION ** 2 / 100) + 40 * math.log10(np.sinc(1 / 16)),
                                              abs=0.02)


def test_backoff_pae_of_a_known_curve(tmp_path, capsys):
    levels = benches.sweep_schedule(benches.place_levels(AT_FOUR, AT_ONE, AT_BACKOFF))
    assert sum(level.held for level in levels) == 8
    sweep_file(tmp_path / "power.txt", levels)
    benches.power(tmp_path, levels)
    found = figures(capsys)
    assert found["backoff_output_dbm"] == pytest.approx(found["op1db_dbm"] - 8)
    # 40 mW of DC and no input power: PAE is the output over 0.4 mW
    expected = 1e-3 * 10 ** (found["backoff_output_dbm"] / 10) / 0.4e-3
    assert found["pae_backoff_pct"] == pytest.approx(expected, rel=0.005)
    assert found["pae_backoff_pct"] == pytest.approx(1.66, abs=0.01)
    assert found["settle_current_pct"] < 0.01


def test_backoff_between_short_levels_fails(tmp_path, capsys):
    levels = benches.sweep_schedule(benches.place_levels(AT_FOUR, AT_ONE))
    sweep_file(tmp_path / "power.txt", levels)
    benches.power(tmp_path, levels)
    text = capsys.readouterr().out
    assert "pae_backoff_pct = nan (" in text and "not both held" in text
    assert "op1db_dbm = nan" not in text


def test_settle_windows_lie_5_ns_apart(tmp_path, capsys):
    levels = benches.sweep_schedule(benches.place_levels(AT_FOUR, AT_ONE))
    sweep_file(tmp_path / "power.txt", levels, settle=0.05, current_settle=0.1)
    benches.power(tmp_path, levels)
    found = figures(capsys)
    # windows centred 9.75 and 4.25 ns into a level held 10 ns
    late, early = math.exp(-9.75 / 4.9), math.exp(-4.25 / 4.9)
    assert found["settle_gain_db"] == pytest.approx(20 * math.log10((1 + 0.05 * early) / (1 + 0.05 * late)), rel=0.03)
    assert found["settle_current_pct"] == pytest.approx(100 * (1 - (1 + 0.1 * late) / (1 + 0.1 * early)), rel=0.03)


def test_points_outside_the_held_levels_fail_their_step(tmp_path, capsys):
    # held well below both points: they fall among the short levels
    levels = benches.sweep_schedule([-30.0, -29.5, -29.0, -28.5, -28.0, -27.5])
    sweep_file(tmp_path / "power.txt", levels)
    benches.power(tmp_path, levels)
    text = capsys.readouterr().out
    assert "step_4dbm_db = nan (4 dBm out lies between" in text
    assert "step_op1db_db = nan (OP1dB lies between" in text


def test_held_levels_above_both_points_fail_their_step(tmp_path, capsys):
    levels = benches.sweep_schedule([AT_ONE + 1, AT_ONE + 1.5, AT_ONE + 2])
    sweep_file(tmp_path / "power.txt", levels)
    benches.power(tmp_path, levels)
    text = capsys.readouterr().out
    assert "step_4dbm_db = nan" in text and "step_op1db_db = nan" in text


def test_sweep_that_never_compresses_fails_its_step(tmp_path, capsys):
    levels = [level for level in benches.sweep_schedule([-45.0, -44.5, -44.0]) if level.dbm < -40]
    sweep_file(tmp_path / "power.txt", levels)
    benches.power(tmp_path, levels)
    text = capsys.readouterr().out
    assert "step_4dbm_db = nan" in text and "compression_db = nan" in text and "op1db_dbm = nan" in text


def test_placement_brackets_each_point():
    assert benches.place_levels(-19.0, -14.6) == [-19.5, -19.0, -18.5, -15.1, -14.6, -14.1]
    assert benches.place_levels(-19.0, -14.6, -23.0) == [-23.25, -22.75, -19.5, -19.0, -18.5, -15.1, -14.6, -14.1]
    # points 0.8 dB apart share one run of levels
    assert benches.place_levels(-13.0, -12.2) == [-13.6, -13.1, -12.6, -12.1, -11.6]
    # the order of the two points does not matter
    assert benches.place_levels(-12.2, -13.0) == benches.place_levels(-13.0, -12.2)


def test_schedule_holds_its_levels_in_order():
    levels = benches.sweep_schedule([-14.1, -19.5, -19.0])
    assert [level.dbm for level in levels[:5]] == [-60, -50, -19.5, -19.0, -14.1]
    assert [level.held for level in levels[:5]] == [False, False, True, True, True]
    assert all(level.stop - level.start >= 10e-9 for level in levels if level.held)
    assert levels[-1].dbm == 3.0 and levels[5].dbm >= -13.1
    assert all(later.start == earlier.stop for earlier, later in zip(levels, levels[1:]))
    with pytest.raises(measure.MeasureError, match="more than"):
        benches.sweep_schedule([-20 + 0.5 * index for index in range(9)])
    with pytest.raises(measure.MeasureError, match="below the small-signal reference"):
        benches.sweep_schedule([-55.0])


def ramp_file(path, gain_db, delay=0.0):
    points, start, stop = benches.ramp_plan(gain_db)
    time = np.linspace(0, stop, round(stop * F0 * 32) + 1)
    moments, amplitudes = zip(*points)
    amplitude = np.interp(time, moments, amplitudes)
    late = np.interp(time - delay, moments, amplitudes)
    write_table(path, {"time": time, "v(emf)": amplitude * np.sin(2 * np.pi * F0 * time),
                       "v(rfout)": compressed(late) * np.sin(2 * np.pi * F0 * (time - delay))})
    return start, stop


def test_ramp_finds_every_point(tmp_path):
    assert AT_FOUR == pytest.approx(-21.47, abs=0.01)
    assert AT_ONE == pytest.approx(-18.70, abs=0.01)
    assert AT_BACKOFF == pytest.approx(-27.56, abs=0.01)
    start, stop = ramp_file(tmp_path / "ramp.txt", SMALL)
    table = measure.read_table(tmp_path / "ramp.txt", ["v(emf)", "v(rfout)"])
    at_four, at_one, at_backoff = benches.ramp_points_of_interest(table, start, stop)
    assert at_four == pytest.approx(AT_FOUR, abs=0.03)
    assert at_one == pytest.approx(AT_ONE, abs=0.03)
    assert at_backoff == pytest.approx(AT_BACKOFF, abs=0.03)


def test_ramp_reads_past_the_drivers_group_delay(tmp_path):
    start, stop = ramp_file(tmp_path / "ramp.txt", SMALL, delay=56e-12)
    table = measure.read_table(tmp_path / "ramp.txt", ["v(emf)", "v(rfout)"])
    at_four, at_one, at_backoff = benches.ramp_points_of_interest(table, start, stop, delay=56e-12)
    assert at_four == pytest.approx(AT_FOUR, abs=0.03)
    assert at_one == pytest.approx(AT_ONE, abs=0.03)
    assert at_backoff == pytest.approx(AT_BACKOFF, abs=0.03)
    # read without the delay, 0.11 dB of gain goes missing and OP1dB moves 0.46 dB on this gentle curve
    _, early, _ = benches.ramp_points_of_interest(table, start, stop)
    assert AT_ONE - early == pytest.approx(0.46, abs=0.05)


def test_ramp_that_starts_above_the_backoff_point_places_only_the_others(tmp_path):
    # a plan made for 5 dB too little gain starts near -0.4 dBm out, above OP1dB - 8 dB
    start, stop = ramp_file(tmp_path / "ramp.txt", SMALL - 5)
    table = measure.read_table(tmp_path / "ramp.txt", ["v(emf)", "v(rfout)"])
    at_four, at_one, at_backoff = benches.ramp_points_of_interest(table, start, stop)
    assert at_four == pytest.approx(AT_FOUR, abs=0.1) and at_one == pytest.approx(AT_ONE, abs=0.1)
    assert at_backoff is None
    assert benches.place_levels(at_four, at_one, at_backoff) == benches.place_levels(at_four, at_one)


def test_ramp_that_never_compresses_fails(tmp_path):
    # a plan made for 20 dB too little gain stops far below both points
    start, stop = ramp_file(tmp_path / "ramp.txt", SMALL + 20)
    table = measure.read_table(tmp_path / "ramp.txt", ["v(emf)", "v(rfout)"])
    with pytest.raises(measure.MeasureError, match="never reach"):
        benches.ramp_points_of_interest(table, start, stop)


def test_schedule_file_round_trip(tmp_path):
    levels = benches.sweep_schedule([-19.5, -19.0])
    benches.write_schedule(tmp_path / "levels.txt", levels)
    again = benches.read_schedule(tmp_path / "levels.txt")
    assert [(level.dbm, level.held) for level in again] == [(level.dbm, level.held) for level in levels]
    assert again[-1].stop == pytest.approx(levels[-1].stop)


@pytest.mark.parametrize("text", ["", "start stop\n", "start_ns stop_ns available_dbm held\n0 2.5 -60 0\n2.5 5 -50 0\n5 x -19 1\n",
                                  "start_ns stop_ns available_dbm held\n0 2.5 -60 0\n2.5 5 -50 0\n5 15 -19 2\n",
                                  "start_ns stop_ns available_dbm held\n0 2.5 -60 0\n"])
def test_garbled_schedule_fails(tmp_path, text):
    (tmp_path / "levels.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        benches.read_schedule(tmp_path / "levels.txt")


def test_power_without_its_schedule_or_reference_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no level schedule"):
        benches.power(tmp_path)
    levels = benches.sweep_schedule([-19.5, -19.0])
    with pytest.raises(measure.MeasureError, match="reference"):
        benches.power(tmp_path, levels[1:])
    with pytest.raises(measure.MeasureError, match="holds no level"):
        benches.power(tmp_path, [level._replace(held=False) for level in levels])


def stress_file(path, driver, power, ic_driver=0.006, ic_power=0.030, leave_out=()):
    time = np.linspace(0, 3e-9, 5761)
    swing = np.sin(2 * np.pi * F0 * time)
    # the rectified ripple averages out over whole periods
    columns = {"time": time, "vce_driver": 1.2 + (driver - 1.2) * swing,
               "vce_power": 1.2 + (power - 1.2) * swing, "vbe_driver": 0.9 - 0.5 * swing,
               "vbe_power": 0.9 - 1.1 * swing, "ic_driver": ic_driver * (1 + 0.8 * swing),
               "ic_power": ic_power * (1 - 0.9 * np.cos(2 * np.pi * F0 * time))}
    write_table(path, {name: values for name, values in columns.items() if name not in leave_out})


@pytest.mark.parametrize("driver, power", [(2.1, 2.6), (2.6, 2.1)])
def test_stress_takes_the_worst_stage_in_both_orders(tmp_path, capsys, driver, power):
    stress_file(tmp_path / "stress_nominal.txt", driver, power)
    stress_file(tmp_path / "stress_raised.txt", driver, power)
    benches.stress(tmp_path)
    found = figures(capsys)
    assert found["vce_peak_v"] == pytest.approx(2.6, abs=1e-3)
    assert found["vbe_reverse_v"] == pytest.approx(0.2, abs=1e-3)
    assert found["ic_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_stress_drift_of_a_known_rise(tmp_path, capsys):
    stress_file(tmp_path / "stress_nominal.txt", 2.0, 2.0, 0.006, 0.030)
    stress_file(tmp_path / "stress_raised.txt", 2.0, 2.0, 0.0063, 0.0351)
    benches.stress(tmp_path)
    found = figures(capsys)
    assert found["ic_drive_ma"] == pytest.approx(36.0, abs=1e-3)
    assert found["ic_drift_pct"] == pytest.approx(15.0, abs=1e-3)


# 8 driver units and 16 power units: stage currents in A, unit currents in mA
@pytest.mark.parametrize("ic_driver, ic_power, driver_unit, power_unit, largest", [
    (0.0208, 0.0384, 2.6, 2.4, 2.6),
    (0.0176, 0.0448, 2.2, 2.8, 2.8),
])
def test_stress_unit_currents_take_the_worst_stage_in_both_orders(tmp_path, capsys, ic_driver, ic_power,
                                                                   driver_unit, power_unit, largest):
    stress_file(tmp_path / "stress_nominal.txt", 2.0, 2.0, ic_driver, ic_power)
    stress_file(tmp_path / "stress_raised.txt", 2.0, 2.0, ic_driver, ic_power)
    benches.stress(tmp_path)
    found = figures(capsys)
    assert found["unit_current_driver_ma"] == pytest.approx(driver_unit, abs=1e-3)
    assert found["unit_current_power_ma"] == pytest.approx(power_unit, abs=1e-3)
    assert found["unit_current_ma"] == pytest.approx(largest, abs=1e-3)


def test_stress_trim_case_has_no_drift(tmp_path, capsys):
    stress_file(tmp_path / "stress_nominal.txt", 2.1, 2.6, 0.0208, 0.0384)
    benches.stress(tmp_path, {"nominal": tmp_path / "stress_nominal.txt"})
    found = figures(capsys)
    assert found["vce_peak_v"] == pytest.approx(2.6, abs=1e-3)
    assert found["unit_current_ma"] == pytest.approx(2.6, abs=1e-3)
    assert "ic_drift_pct" not in found


def test_stress_without_its_second_run_fails(tmp_path):
    stress_file(tmp_path / "stress_nominal.txt", 2.0, 2.0)
    with pytest.raises(measure.MeasureError, match="no such"):
        benches.stress(tmp_path)


def test_stress_without_a_current_column_fails(tmp_path):
    stress_file(tmp_path / "stress_nominal.txt", 2.0, 2.0, leave_out=("ic_power",))
    with pytest.raises(measure.MeasureError, match="no column ic_power"):
        benches.stress(tmp_path, {"nominal": tmp_path / "stress_nominal.txt"})
    with pytest.raises(measure.MeasureError, match="no nominal run"):
        benches.stress(tmp_path, {"raised": tmp_path / "stress_nominal.txt"})


def test_stress_with_a_reversed_current_fails(tmp_path):
    stress_file(tmp_path / "stress_nominal.txt", 2.0, 2.0, -0.0208, 0.0384)
    with pytest.raises(measure.MeasureError, match="driver stage.*not positive"):
        benches.stress(tmp_path, {"nominal": tmp_path / "stress_nominal.txt"})


@pytest.mark.parametrize("text, code", [("11", "11"), ("11.0", "11"), ("10", "10"), ("1.0", "01"), ("01", "01"),
                                        ("0", "00")])
def test_trim_codes(text, code):
    assert benches.trim_code(text) == code


@pytest.mark.parametrize("text", ["2", "12", "100", "1.5", "-1", "-11", "nan", "inf", "", "nokit", None])
def test_other_trim_codes_fail(text):
    with pytest.raises(benches.TrimError):
        benches.trim_code(text)


def test_stress_deck_drives_three_dbm_at_the_trim_code():
    source = [line for line in stress.TEMPLATE.read_text().splitlines() if line.startswith("bsource emf")]
    assert len(source) == 1
    amplitude = float(source[0].split("=")[1].split("*")[0])
    assert measure.dbm(measure.available_power(amplitude)) == pytest.approx(3.0, abs=0.02)
    assert ".param trim1_state = 1 trim0_state = 0" in stress.stimulus("nominal", "10")
    assert ".param iref_scale = 1.1" in stress.stimulus("raised", "01")


def test_stress_trim_from_the_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TRIM", "3")
    assert stress.main() == 1
    assert "none of 00, 01, 10, 11" in capsys.readouterr().err


def test_power_trim_from_the_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TRIM", "12")
    assert power.main() == 1
    assert "none of 00, 01, 10, 11" in capsys.readouterr().err


@pytest.mark.parametrize("text, code", [(None, "01"), ("11.0", "11"), ("0.0", "00"), ("10", "10")])
def test_power_decks_carry_the_trim_code(tmp_path, monkeypatch, capsys, text, code):
    decks = []

    def stop(folder, name, deck):
        decks.append(deck)
        raise power.SimulationError("stopped after the first deck")

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    if text is None:
        monkeypatch.delenv("SIGNOFF_TRIM", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TRIM", text)
    monkeypatch.setattr(power, "simulate", stop)
    assert power.main() == 1
    assert len(decks) == 1
    assert decks[0].count(f".param trim1_state = {code[0]} trim0_state = {code[1]}\n") == 1
    assert f"trim code {code}" in capsys.readouterr().out.splitlines()
    template = power.TEMPLATE.read_text()
    assert "vtrim1 trim1src 0 {trim1_state*vdd}" in template and "vtrim0 trim0src 0 {trim0_state*vdd}" in template


def test_sparam_post_names_its_trim_code(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    monkeypatch.setattr(benches, "band", lambda folder: None)
    monkeypatch.setenv("SIGNOFF_TRIM", "10.0")
    assert benches.main(["sparam", str(tmp_path)]) == 0
    assert "trim code 10" in capsys.readouterr().out.splitlines()
    monkeypatch.delenv("SIGNOFF_TRIM")
    assert benches.main(["sparam", str(tmp_path)]) == 0
    assert "trim code 01" in capsys.readouterr().out.splitlines()
    monkeypatch.setenv("SIGNOFF_TRIM", "2")
    assert benches.main(["sparam", str(tmp_path)]) == 1
    assert "none of 00, 01, 10, 11" in capsys.readouterr().err


def test_operating_point_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\n"
                                      "Note: Dynamic gmin stepping completed\nWarning: singular matrix: check node x\n")
    benches.operating_point(tmp_path)
    assert figures(capsys)["op_steps"] == 2
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    benches.operating_point(tmp_path)
    assert figures(capsys)["op_steps"] == 0
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(measure.MeasureError, match="no analysis"):
        benches.operating_point(tmp_path)


def test_power_deck_takes_the_signoff_header_and_cells():
    text = power.deck("/run/header.spice", "/run/cells.spice", "vamplitude amplitude 0 0", "op")
    lines = text.splitlines()
    assert lines[0].startswith("* cravel power")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    included = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
    assert included and all(Path(name).is_absolute() and Path(name).is_file() for name in included)
    assert lines[-6:] == ["vamplitude amplitude 0 0", ".control", "set num_threads=1", "op", ".endc", ".end"]


@pytest.mark.parametrize("log", ["Error on line 78 or its substitute:\n",
                                 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n",
                                 "run simulation(s) aborted\n"])
def test_failed_simulation_log_raises(log):
    with pytest.raises(power.SimulationError):
        power.check_log("Circuit: * cravel power\n" + log, "sweep.log")


def test_clean_simulation_log_passes():
    power.check_log("Circuit: * cravel power\nDoing analysis at TEMP = 85\nNo. of Data Rows : 3\n", "sweep.log")


def test_failing_ngspice_raises(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: cravel_pa'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(power.SimulationError, match="exited with 1"):
        power.simulate(tmp_path, "smallsignal", "* title\n.end\n")


def test_power_command_needs_the_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert power.main() == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_band_edges_of_a_known_resonance():
    # a single-tuned response: |S21|^2 falls 3 dB where the detuning equals the half bandwidth
    frequency = np.linspace(50e9, 70e9, 401)
    centre, half = 60e9, 3e9
    s21 = 10 / (1 + 1j * (frequency - centre) / half)
    s21_db = 20 * np.log10(np.abs(s21))
    low, high = benches.band_edges(frequency, s21_db, 3.0)
    assert low == pytest.approx(centre - half * 0.9976, rel=1e-3)
    assert high == pytest.approx(centre + half * 0.9976, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        benches.band_edges(frequency, s21_db, 20.0)


def test_group_delay_of_a_pure_delay():
    frequency = np.linspace(50e9, 70e9, 401)
    s21 = np.exp(-2j * np.pi * frequency * 56e-12)
    assert benches.group_delay(frequency, s21, 60e9) == pytest.approx(56e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        benches.group_delay(frequency, s21, 70e9)
