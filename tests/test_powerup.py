import math

import numpy as np
import pytest

from cravel import powerup

STEP = 0.05e-9
TRIM = {"00": 0.85, "01": 1.00, "10": 1.15, "11": 1.30}


def code_at(moment):
    code = "01"
    for name, start in powerup.CODES:
        if moment >= start + powerup.EDGE:
            code = name
    return code


def settled(time, target, tau):
    """First-order response to a stepwise target."""
    values = np.empty_like(target)
    values[0] = target[0]
    factor = 1 - math.exp(-STEP / tau)
    for index in range(1, target.size):
        values[index] = values[index - 1] + factor * (target[index] - values[index - 1])
    return values


def waveforms(tau=2e-9, stalled=None, pd_current=1e-6):
    time = np.arange(0, powerup.STOP + STEP / 2, STEP)
    supply = np.clip(time / powerup.RAMP, 0, 1)
    on = (time < powerup.PD_ON) | (time >= powerup.PD_OFF)
    trim = np.array([TRIM[code_at(moment)] for moment in time])
    table = {"time": time, "v_supply": 1.2 * supply, "i_ref1": 0.75e-3 * supply, "i_ref2": 1.5e-3 * supply}
    for stage, nominal, level in (("driver", 6e-3, 0.90), ("power", 24e-3, 0.91)):
        drive = supply * on * trim
        table[f"vb_{stage}"] = settled(time, np.where(on, level * supply * (1 + 0.05 * (trim - 1)), 0.15), tau)
        current = nominal * drive if stage != stalled else np.zeros_like(time)
        table[f"ic_{stage}"] = settled(time, current + np.where(on, 0, pd_current / 2), tau)
    table["i_supply"] = table["ic_driver"] + table["ic_power"]
    return table


def found(rows):
    return {(event, quantity): (value, met) for event, quantity, value, unit, plan, met in rows}


def test_settling_and_trim_met():
    rows = found(powerup.evaluate(waveforms()))
    # 1 % of a first-order step is 4.6 time constants
    for event in ("ramp", "release"):
        for name in powerup.BIASES:
            value, met = rows[event, f"{name} settling"]
            assert met and value < 12
    assert rows["release", "ic_power settling"][0] == pytest.approx(4.6 * 2, abs=0.5)
    for code, ratio in TRIM.items():
        for stage in ("driver", "power"):
            value, met = rows[f"trim {code}", f"ic_{stage} ratio to 01"]
            assert met and value == pytest.approx(ratio, abs=0.005)
    assert rows["pd_high", "i_supply"][1]
    assert rows["trim 01 again", "ic_driver ratio to 01"][1]


def test_slow_bias_and_leaky_power_down_missed():
    rows = found(powerup.evaluate(waveforms(tau=15e-9, pd_current=30e-6)))
    assert not rows["release", "vb_driver settling"][1]
    assert rows["release", "vb_driver settling"][0] > 50
    assert not rows["pd_high", "i_supply"][1]


def test_stalled_stage_stops_the_run():
    with pytest.raises(powerup.StallError, match="power stage stays"):
        powerup.evaluate(waveforms(stalled="power"))


def test_unsettled_signal_fails():
    table = waveforms()
    table["vb_driver"] = table["vb_driver"] + 20e-3 * np.sin(2 * np.pi * table["time"] / 1e-9)
    with pytest.raises(powerup.measure.MeasureError, match="not settled"):
        powerup.evaluate(table)


def test_failure_is_a_row(tmp_path):
    result = {"temp": 85, "step": powerup.STEP, "folder": tmp_path, "rows": [], "error": "no such waveform file"}
    rows = powerup.table_rows(result)
    assert rows[-1][7] == "failed" and rows[-1][9] == "no such waveform file"


def test_pin_states_follow_the_timeline():
    states = powerup.pin_states()
    assert states["pd"].split()[:2] == ["0", "0"]
    pairs = list(zip(states["trim0"].split()[::2], states["trim0"].split()[1::2]))
    assert pairs[0] == ("0", "1") and pairs[-1][1] == "1"


def test_deck_step(tmp_path):
    core = tmp_path / "cravel_core.spice"
    core.write_text(".subckt cravel_core a\n.ends\n")
    text = powerup.deck(85, core, 2.5e-12)
    assert ".tran 2.5e-12 9.5e-07 0 2.5e-12" in text and ".temp 85" in text
    assert "xref1 vcc iref1 iref_source iref=1.17m" in text
