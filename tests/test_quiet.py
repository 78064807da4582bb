import numpy as np
import pytest

from cravel import measure, quiet


def write_table(path, time, output, power):
    lines = [" time v(rfout) pdc"] + [f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(time, output, power)]
    path.write_text("\n".join(lines) + "\n")


def waveforms(stop):
    """Power rising 30 to 40 mW over 0.5 to 1 ns, then 100 mW; the output rings 1 V until 18 ns, then 4 uV pp."""
    time = np.linspace(0, stop, round(stop / 0.5e-12) + 1)
    power = np.where(time < 0.5e-9, 0.030, np.where(time <= 1e-9, 0.030 + 0.010 * (time - 0.5e-9) / 0.5e-9, 0.100))
    output = np.where(time < 18e-9, 1.0, 2e-6) * np.sin(2 * np.pi * 5e9 * time)
    return time, output, power


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("environment, sample", [({}, False), ({"SIGNOFF_SEED": ""}, False),
                                                  ({"SIGNOFF_SEED": "7"}, True)])
def test_a_sample_is_known_by_its_seed(environment, sample):
    assert quiet.is_sample(environment) is sample


def test_corner_run_reads_power_before_the_step_and_the_late_swing(tmp_path):
    write_table(tmp_path / "quiet.txt", *waveforms(20e-9))
    table = measure.read_table(tmp_path / "quiet.txt", quiet.WRITTEN)
    found = quiet.figures(table, sample=False)
    assert found["dc_power_mw"] == pytest.approx(35.0, abs=0.01)
    assert found["vout_pp_mv"] == pytest.approx(4e-3, rel=0.01)


def test_sample_reads_power_alone_and_a_short_run_has_no_swing(tmp_path):
    write_table(tmp_path / "quiet.txt", *waveforms(1e-9))
    table = measure.read_table(tmp_path / "quiet.txt", quiet.WRITTEN)
    assert quiet.figures(table, sample=True) == {"dc_power_mw": pytest.approx(35.0, abs=0.01)}
    with pytest.raises(measure.MeasureError, match="outside the run"):
        quiet.figures(table, sample=False)


def test_peak_to_peak_interpolates_its_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 4.0, -2.0, 0.0])
    assert quiet.peak_to_peak(time, values, 0.5, 1.5) == pytest.approx(3.0)
    assert quiet.peak_to_peak(time, values, 1.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        quiet.peak_to_peak(time, values, 2.0, 1.0)


def fake_simulate(decks, stop=None):
    def simulate(folder, name, text):
        decks.append(text)
        if stop is not None:
            write_table(folder / quiet.FILE, *waveforms(stop))
        return ""
    return simulate


@pytest.mark.parametrize("seed, stop, names", [("", "2.000000e-08", {"dc_power_mw", "vout_pp_mv"}),
                                               ("3", "1.000000e-09", {"dc_power_mw"})])
def test_sample_runs_the_short_transient(tmp_path, monkeypatch, capsys, seed, stop, names):
    decks = []
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(quiet, "simulate", fake_simulate(decks, float(stop)))
    quiet.run(tmp_path, "/run/header.spice", "/run/cells.spice")
    assert f"tran 0.5p {stop} 0 0.5p" in decks[0].splitlines()
    found = printed(capsys)
    assert set(found) == names
    assert found["dc_power_mw"] == pytest.approx(35.0, abs=0.01)


def test_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setattr(quiet, "simulate", fake_simulate([]))
    assert quiet.main() == 1
    assert "no such waveform file" in capsys.readouterr().err
    (tmp_path / quiet.FILE).write_text(" time v(rfout) pdc\n0 0 0.03\n1e-9 nan 0.03\n")
    assert quiet.main() == 1
    assert capsys.readouterr().out == ""


def test_quiet_command_needs_the_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert quiet.main() == 2
