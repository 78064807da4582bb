import math

import numpy as np
import pytest

from cravel import measure

F0 = 60e9
PERIOD = 1 / F0


def uneven_time(stop, count=6000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def test_fundamental_power_of_a_known_sine():
    time = uneven_time(20 * PERIOD)
    volts = 0.3 + 1.0 * np.cos(2 * np.pi * F0 * time) + 0.2 * np.cos(2 * np.pi * 2 * F0 * time + 1)
    watts = measure.fundamental_power(time, volts, F0, 3 * PERIOD, 19.5 * PERIOD, 50)
    assert watts == pytest.approx(0.01, rel=2e-3)
    assert measure.dbm(watts) == pytest.approx(10.0, abs=0.01)


def test_doubling_the_amplitude_gives_four_times_the_power():
    time = uneven_time(10 * PERIOD)
    one = measure.fundamental_power(time, np.sin(2 * np.pi * F0 * time), F0, 0, 10 * PERIOD, 50)
    two = measure.fundamental_power(time, 2 * np.sin(2 * np.pi * F0 * time), F0, 0, 10 * PERIOD, 50)
    assert two / one == pytest.approx(4, rel=1e-3)


def test_phase_sign():
    time = uneven_time(10 * PERIOD)
    value = measure.phasor(time, 0.5 * np.cos(2 * np.pi * F0 * time + 0.3), F0, 0, 10 * PERIOD)
    assert abs(value) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.3, abs=1e-3)


def test_window_counts_whole_periods_only():
    time = uneven_time(10 * PERIOD)
    volts = np.where(time < 5 * PERIOD, 1.0, 3.0) * np.cos(2 * np.pi * F0 * time)
    # 4.9 periods of window hold 4 whole periods, all of them at amplitude 1
    value = measure.phasor(time, volts, F0, PERIOD, 5.9 * PERIOD)
    assert abs(value) == pytest.approx(1.0, rel=1e-2)


def test_window_outside_the_run_fails():
    time = uneven_time(4 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.cos(2 * np.pi * F0 * time), F0, 2 * PERIOD, 6 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.cos(2 * np.pi * F0 * time), F0, 0, 0.5 * PERIOD)


def test_mean_of_a_supply_current():
    time = uneven_time(10 * PERIOD)
    current = 0.024 + 0.01 * np.sin(2 * np.pi * F0 * time)
    assert measure.mean(time, current, 0, 10 * PERIOD, F0) == pytest.approx(0.024, rel=1e-3)


def test_available_power_and_its_inverse():
    assert measure.available_power(2.0, 50) == pytest.approx(0.01)
    assert measure.amplitude_for(10.0, 50) == pytest.approx(2.0, rel=1e-9)
    assert measure.available_power(measure.amplitude_for(-50.0)) == pytest.approx(1e-8, rel=1e-9)


OUTPUT = [0.0, 2.0, 4.0, 6.0]
GAIN = [20.0, 19.8, 19.4, 18.6]


def test_compression_at_the_test_point():
    assert measure.compression_at(OUTPUT, GAIN, 4.0, 20.0) == pytest.approx(0.6)
    assert measure.compression_at(OUTPUT, GAIN, 5.0, 20.0) == pytest.approx(1.0)


def test_compression_beyond_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.compression_at(OUTPUT, GAIN, 7.0, 20.0)


def test_output_1db():
    assert measure.output_1db(OUTPUT, GAIN, 20.0) == pytest.approx(5.0)
    assert measure.output_1db(OUTPUT, GAIN, 20.5) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError, match="first level"):
        measure.output_1db(OUTPUT, GAIN, 21.5)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.output_1db(OUTPUT, [20.0, 20.0, 19.9, 19.8], 20.0)


def test_garbled_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.compression_at([0.0], [20.0], 0.0, 20.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_at([0.0, math.nan], [20.0, 19.0], 0.0, 20.0)


def test_first_crossing_of_a_known_line():
    # y = 2x + 1 reaches 4 at x = 1.5, between the second and third points
    x = [0.0, 1.0, 2.0, 3.0]
    y = [1.0, 3.0, 5.0, 7.0]
    assert measure.first_rise(y, 4.0) == 2
    assert measure.first_crossing(x, y, 4.0) == pytest.approx(1.5)
    assert measure.first_crossing(x, y, 3.0) == pytest.approx(1.0)


def test_first_crossing_takes_the_first_of_two():
    x = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 2.0, 0.0, 0.5, 3.0]
    assert measure.first_crossing(x, y, 1.0) == pytest.approx(0.5)
    assert measure.first_crossing(x[::-1], y, 1.0) == pytest.approx(3.5)


def test_falling_or_short_values_have_no_crossing():
    with pytest.raises(measure.MeasureError, match="never reach"):
        measure.first_rise([3.0, 2.0, 1.0], 2.5)
    with pytest.raises(measure.MeasureError, match="never reach"):
        measure.first_rise([0.0, 0.5], 1.0)
    with pytest.raises(measure.MeasureError, match="at least two"):
        measure.first_rise([0.0], 0.0)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.first_rise([0.0, math.nan, 2.0], 1.0)
    with pytest.raises(measure.MeasureError, match="one finite x"):
        measure.first_crossing([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)


# held levels 0.5 dB apart around -1 dBm out, a short level on either side
BACKOFF_OUTPUT = [-20.0, -1.5, -1.0, -0.5, 3.0]
BACKOFF_PAE = [0.3, 2.0, 2.4, 2.8, 6.0]
BACKOFF_HELD = [False, True, True, True, False]


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1), [2, 0, 4, 1, 3]])
def test_between_held_in_any_order(order):
    output, pae, held = (np.array(column, dtype=object if column is BACKOFF_HELD else float)[order]
                         for column in (BACKOFF_OUTPUT, BACKOFF_PAE, BACKOFF_HELD))
    assert measure.between_held(output, pae, list(held), -1.2) == pytest.approx(2.24)
    assert measure.between_held(output, pae, list(held), -0.6) == pytest.approx(2.72)
    assert measure.between_held(output, pae, list(held), -1.0) == pytest.approx(2.4)


def test_between_held_of_a_falling_value():
    assert measure.between_held([-1.0, -0.5], [5.0, 3.0], [True, True], -0.875) == pytest.approx(4.5)


@pytest.mark.parametrize("target, message", [(-25.0, "outside the levels"), (3.5, "outside the levels"),
                                             (-5.0, "not both held"), (1.0, "not both held")])
def test_between_held_outside_the_held_levels_fails(target, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.between_held(BACKOFF_OUTPUT, BACKOFF_PAE, BACKOFF_HELD, target)


@pytest.mark.parametrize("output, pae, held, target", [
    ([-1.5, "x"], [2.0, 2.4], [True, True], -1.2),
    ([-1.5, -1.0], [2.0, math.nan], [True, True], -1.2),
    ([-1.5, -1.0], [2.0, 2.4], [True, True], math.nan),
    ([-1.5, -1.0], [2.0], [True, True], -1.2),
    ([-1.5, -1.0], [2.0, 2.4], [True], -1.2),
    ([-1.5, -1.0], [2.0, 2.4], [1, "yes"], -1.2),
    ([-1.0, -1.0], [2.0, 2.4], [True, True], -1.0),
    ([-1.0], [2.0], [True], -1.0),
    ([], [], [], -1.0),
])
def test_garbled_levels_fail_between_held(output, pae, held, target):
    with pytest.raises(measure.MeasureError):
        measure.between_held(output, pae, held, target)


def test_power_added_efficiency_subtracts_the_input():
    assert measure.power_added_efficiency(0.010, 0.001, 0.045) == pytest.approx(20.0)
    assert measure.power_added_efficiency(0.010, 0.0, 0.045) == pytest.approx(22.222, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.power_added_efficiency(0.01, 0.001, 0.0)


def test_worst_in_both_orders():
    assert measure.worst({"driver": 2.1, "power": 2.6}) == ("power", 2.6)
    assert measure.worst({"power": 2.6, "driver": 2.1}) == ("power", 2.6)
    assert measure.worst({"a": 14.2, "b": 13.9}, highest=False) == ("b", 13.9)
    assert measure.worst({"b": 13.9, "a": 14.2}, highest=False) == ("b", 13.9)
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": math.nan, "b": 1.0})
    with pytest.raises(measure.MeasureError):
        measure.worst({})


def test_peak():
    assert measure.peak([0.1, 2.9, 1.0]) == 2.9
    with pytest.raises(measure.MeasureError):
        measure.peak([])


def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(out) i(vcc)\n 0 0.1 -0.02\n 1e-12 0.2 -0.021\n")
    table = measure.read_table(path, ["v(out)", "i(vcc)"])
    assert list(table["v(out)"]) == [0.1, 0.2]
    assert list(table["time"]) == [0, 1e-12]


@pytest.mark.parametrize("text, message", [
    (" time v(out)\n 0 0.1\n 1e-12 0.2\n", "no column"),
    (" time v(out) i(vcc)\n 0 0.1 -0.02\n 1e-12 0.2\n", "fields"),
    (" time v(out) i(vcc)\n 0 0.1 -0.02\n 1e-12 x -0.02\n", "not a number"),
    (" time v(out) i(vcc)\n 0 0.1 -0.02\n 0 0.1 -0.02\n", "does not increase"),
    ("", "empty"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(write(tmp_path / "wave.txt", text), ["v(out)", "i(vcc)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_table(tmp_path / "absent.txt", ["v(out)"])
