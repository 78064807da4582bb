import numpy as np
import pytest

from cravel import measure, trim

LEVELS = {"driver": {"01": 7.2e-3, "00": 6.12e-3, "10": 8.28e-3, "11": 9.36e-3},
          "power": {"01": 24e-3, "00": 20.4e-3, "10": 27.6e-3, "11": 31.2e-3}}


def waveforms(plan, tail=0.0, low_pin="headroom1"):
    """Each held state at its level, with a thermal tail of the given share decaying at 5 ns."""
    time = np.linspace(0, plan[-1][3], 3001)
    table = {"time": time}
    for stage, levels in LEVELS.items():
        values = np.zeros_like(time)
        for code, down, start, stop in plan:
            # a new state takes over just after the boundary, as the pins' edges do
            inside = ((time > start) | (time == 0)) & (time <= stop)
            level = 1e-9 if down else levels[code]
            values[inside] = level * (1 + tail * np.exp(-(time[inside] - start) / 5e-9))
        table[f"ic_{stage}"] = values
    table["i_supply"] = np.where(time >= plan[-1][2] + 2e-9, 0.5e-6, 0.04)
    table["headroom1"] = np.full_like(time, 0.2)
    table["headroom2"] = np.full_like(time, 0.2)
    table[low_pin][(time > 95e-9) & (time < 96e-9)] = 0.105
    return table


def test_ratios_supply_and_headroom_have_known_answers():
    found = trim.figures(waveforms(trim.schedule()))
    for stage in LEVELS:
        assert found[f"ratio_00_{stage}"] == pytest.approx(0.85, abs=1e-6)
        assert found[f"ratio_10_{stage}"] == pytest.approx(1.15, abs=1e-6)
        assert found[f"ratio_11_{stage}"] == pytest.approx(1.30, abs=1e-6)
    assert found["ic_power_ma"] == pytest.approx(24.0, abs=1e-6)
    assert found["pd_supply_ua"] == pytest.approx(0.5, abs=1e-9)
    assert found["iref_headroom_mv"] == pytest.approx(105, abs=1e-6)
    assert found["settle_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low_pin", ["headroom1", "headroom2"])
def test_the_lower_pin_sets_the_headroom(low_pin):
    assert trim.figures(waveforms(trim.schedule(), low_pin=low_pin))["iref_headroom_mv"] == pytest.approx(105)


def test_a_tail_that_has_not_decayed_shows_as_drift():
    found = trim.figures(waveforms(trim.schedule(hold=10e-9), tail=0.2), trim.schedule(hold=10e-9))
    expected = 100 * 0.2 * (np.exp(-9e-9 / 5e-9) - np.exp(-4e-9 / 5e-9))
    assert found["settle_pct"] == pytest.approx(abs(expected), rel=0.1)


def test_a_stage_without_current_fails():
    table = waveforms(trim.schedule())
    table["ic_power"] = -table["ic_power"]
    with pytest.raises(measure.MeasureError, match="power stage carries"):
        trim.figures(table)


def test_a_run_that_stops_early_fails():
    plan = trim.schedule()
    table = waveforms(plan)
    short = {name: values[table["time"] <= 100e-9] for name, values in table.items()}
    with pytest.raises(measure.MeasureError, match="outside the run"):
        trim.figures(short, plan)


def test_a_plan_without_power_down_fails():
    plan = trim.schedule(trim.STATES[:-1])
    with pytest.raises(measure.MeasureError, match="PD high"):
        trim.figures(waveforms(plan), plan)


def test_pin_states_step_once_per_held_state():
    text = trim.stimulus()
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert set(lines) == {"vpdstate", "vtrim1state", "vtrim0state"}
    assert "1.2e-07 0 1.21e-07 1" in lines["vpdstate"]
    assert lines["vtrim0state"].startswith("trim0state 0 pwl(0 1 3e-08 1 3.1e-08 0")
    assert lines["vtrim1state"].startswith("trim1state 0 pwl(0 0 3e-08 0 3.1e-08 0 6e-08 0 6.1e-08 1")


def test_a_missing_column_fails(tmp_path):
    (tmp_path / "trim.txt").write_text(" time ic_driver\n0 1\n1 1\n")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_table(tmp_path / "trim.txt", trim.WRITTEN)
