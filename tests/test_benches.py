import math

import numpy as np
import pytest

from cravel import benches, measure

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


def compressed(amplitude, gain, saturation):
    return saturation * np.tanh(gain * amplitude / saturation)


def test_power_sweep_of_a_known_curve(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(benches, "LEVELS_FILE", tmp_path / "levels.spice")
    (tmp_path / "levels.spice").write_text(benches.levels_text())
    stop = benches.schedule()[-1][1]
    time = np.linspace(0, stop, round(stop * F0 * 16) + 1)
    amplitude = np.zeros_like(time)
    for start, stop, power in benches.schedule():
        amplitude[(time >= start) & (time < stop)] = measure.amplitude_for(power)
    gain = 10.0
    saturation = 1.2
    carrier = np.sin(2 * np.pi * F0 * time)
    write_table(tmp_path / "power.txt", {
        "time": time, "v(emf)": amplitude * carrier, "v(rfout)": compressed(amplitude, gain, saturation) * carrier,
        "pdc": np.full_like(time, 0.040), "idc": np.full_like(time, 0.033), "pin": np.zeros_like(time)})
    benches.power(tmp_path)
    found = figures(capsys)

    # the envelope is compressed and the carrier stays a sine: Pout / Pavail = 4 (B / A)^2
    def expected_gain(power):
        source = measure.amplitude_for(power)
        return 10 * math.log10(4 * (compressed(source, gain, saturation) / source) ** 2)

    assert found["gain_ss_db"] == pytest.approx(expected_gain(-60), abs=0.01)
    assert found["gain_ss_db"] == pytest.approx(20 * math.log10(gain) + 6.02, abs=0.02)
    assert found["gain_second_delta_db"] < 0.01
    assert found["settle_gain_db"] < 0.01 and found["settle_current_pct"] < 0.01
    assert found["dc_power_quiescent_mw"] == pytest.approx(40.0)
    levels = np.linspace(-40, 0, 4001)
    gains = np.array([expected_gain(level) for level in levels])
    outputs = levels + gains
    reference = expected_gain(-60)
    at_four = np.interp(4.0, outputs, gains)
    assert found["compression_db"] == pytest.approx(reference - at_four, abs=0.03)
    # linear interpolation of 16 points a period scales the power of a sine by sinc(1/16)^4
    first = np.argmax(reference - gains >= 1)
    sampled = outputs[first] + 40 * math.log10(np.sinc(1 / 16))
    assert found["op1db_dbm"] == pytest.approx(sampled, abs=0.03)


def test_power_refuses_a_stale_level_table(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "LEVELS_FILE", tmp_path / "levels.spice")
    (tmp_path / "levels.spice").write_text("* an old table\n")
    with pytest.raises(measure.MeasureError, match="make levels"):
        benches.power(tmp_path)


def stress_file(path, driver, power):
    time = np.linspace(0, 3e-9, 5761)
    swing = np.sin(2 * np.pi * F0 * time)
    write_table(path, {"time": time, "vce_driver": 1.2 + (driver - 1.2) * swing,
                       "vce_power": 1.2 + (power - 1.2) * swing, "vbe_driver": 0.9 - 0.5 * swing,
                       "vbe_power": 0.9 - 1.1 * swing, "ic_driver": np.full_like(time, 0.006),
                       "ic_power": np.full_like(time, 0.030)})


@pytest.mark.parametrize("driver, power", [(2.1, 2.6), (2.6, 2.1)])
def test_stress_takes_the_worst_stage_in_both_orders(tmp_path, capsys, driver, power):
    stress_file(tmp_path / "stress_nominal.txt", driver, power)
    stress_file(tmp_path / "stress_raised.txt", driver, power)
    benches.stress(tmp_path)
    found = figures(capsys)
    assert found["vce_peak_v"] == pytest.approx(2.6, abs=1e-3)
    assert found["vbe_reverse_v"] == pytest.approx(0.2, abs=1e-3)
    assert found["ic_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_stress_without_its_second_run_fails(tmp_path):
    stress_file(tmp_path / "stress_nominal.txt", 2.0, 2.0)
    with pytest.raises(measure.MeasureError, match="no such"):
        benches.stress(tmp_path)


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
