"""Waveform measurements of the transient benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by the vector names asked for."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(words)} fields where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ["time", *names] if name in header}


def _window(time, start, stop, frequency):
    """Whole periods from start that fit before stop."""
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency} is not positive")
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds no whole period")
    end = start + periods / frequency
    if start < time[0] - 1e-18 or end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {end:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return end, periods


def check_span(time, start, stop):
    """Fails unless start to stop is a window inside the run."""
    if not start < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    if start < time[0] - 1e-18 or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")


def _resampled(time, values, start, end, periods, points=256):
    grid = start + (end - start) * np.arange(periods * points) / (periods * points)
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, start, stop, harmonic=1):
    """Complex amplitude of a harmonic over the whole periods between start and stop.

    A cosine of amplitude A and phase p gives A exp(jp).
    """
    end, periods = _window(time, start, stop, frequency)
    grid, sampled = _resampled(time, values, start, end, periods)
    turn = np.exp(-2j * np.pi * harmonic * frequency * grid)
    return 2 * np.mean(sampled * turn)


def mean(time, values, start, stop, frequency):
    """Average over the whole periods between start and stop (DC current and power)."""
    end, periods = _window(time, start, stop, frequency)
    _, sampled = _resampled(time, values, start, end, periods)
    return float(np.mean(sampled))


def fundamental_power(time, voltage, frequency, start, stop, load):
    """Power of the fundamental in watts, delivered into a resistive load."""
    if not load > 0:
        raise MeasureError(f"load {load} ohm is not positive")
    return abs(phasor(time, voltage, frequency, start, stop)) ** 2 / (2 * load)


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"power {watts} W has no value in dBm")
    return 10 * math.log10(watts / 1e-3)


def available_power(amplitude, source=50.0):
    """Available power in watts of a source with an open-circuit sine amplitude and a resistive impedance."""
    return amplitude ** 2 / (8 * source)


def amplitude_for(available_dbm, source=50.0):
    """Open-circuit amplitude that makes the available power given in dBm."""
    return math.sqrt(8 * source * 1e-3 * 10 ** (available_dbm / 10))


def _ordered(output_dbm, gain_db):
    output_dbm, gain_db = np.asarray(output_dbm, float), np.asarray(gain_db, float)
    if output_dbm.shape != gain_db.shape or output_dbm.size < 2:
        raise MeasureError("a power sweep needs at least two levels, each with an output power and a gain")
    if not (np.all(np.isfinite(output_dbm)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("a power sweep holds a value that is not finite")
    return output_dbm, gain_db


def gain_at_output(output_dbm, gain_db, target_dbm):
    """Gain where the output first reaches target_dbm, interpolated linearly in dB between levels."""
    output_dbm, gain_db = _ordered(output_dbm, gain_db)
    for index in range(1, output_dbm.size):
        low, high = output_dbm[index - 1], output_dbm[index]
        if low <= target_dbm <= high and high > low:
            share = (target_dbm - low) / (high - low)
            return gain_db[index - 1] + share * (gain_db[index] - gain_db[index - 1])
    raise MeasureError(f"the output never reaches {target_dbm:g} dBm (highest {output_dbm.max():.2f} dBm)")


def first_rise(values, target):
    """Index of the first value that reaches target from below: values[index - 1] < target <= values[index]."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("a crossing needs at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    for index in range(1, values.size):
        if values[index - 1] < target <= values[index]:
            return index
    raise MeasureError(f"the values never reach {target:g} from below (from {values[0]:.3g} to {values.max():.3g})")


def first_crossing(x, values, target):
    """x where values first reach target from below, interpolated linearly."""
    x = np.asarray(x, float)
    index = first_rise(values, target)
    if x.shape != np.shape(values) or not np.all(np.isfinite(x)):
        raise MeasureError("a crossing needs one finite x for each value")
    low, high = values[index - 1], values[index]
    return float(x[index - 1] + (target - low) / (high - low) * (x[index] - x[index - 1]))


def compression_at(output_dbm, gain_db, target_dbm, reference_db):
    """Gain compression in dB, against the small-signal gain, where the output reaches target_dbm."""
    return reference_db - gain_at_output(output_dbm, gain_db, target_dbm)


def output_1db(output_dbm, gain_db, reference_db):
    """Output power at which the gain has first fallen 1 dB below the small-signal gain."""
    output_dbm, gain_db = _ordered(output_dbm, gain_db)
    drop = reference_db - gain_db
    if drop[0] >= 1:
        raise MeasureError(f"the gain of the first level is already {drop[0]:.2f} dB below the reference")
    for index in range(1, drop.size):
        if drop[index - 1] < 1 <= drop[index]:
            share = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
            return output_dbm[index - 1] + share * (output_dbm[index] - output_dbm[index - 1])
    raise MeasureError(f"the gain never falls 1 dB (largest drop {drop.max():.2f} dB)")


def between_held(output_dbm, values, held, target_dbm):
    """Value at target_dbm out, interpolated linearly in dB between the two neighbouring levels that bracket it.

    The levels may come in any order, and both neighbours must be held levels.
    """
    try:
        output_dbm, values = np.asarray(output_dbm, float), np.asarray(values, float)
        target_dbm = float(target_dbm)
    except (TypeError, ValueError):
        raise MeasureError("an output power or a value is not a number") from None
    held = list(held)
    if output_dbm.ndim != 1 or output_dbm.size < 2 or values.shape != output_dbm.shape or len(held) != output_dbm.size:
        raise MeasureError("an interpolation needs at least two levels, each with an output power, a value and a held flag")
    if not all(isinstance(flag, (bool, np.bool_)) for flag in held):
        raise MeasureError("a held flag is neither true nor false")
    if not (np.all(np.isfinite(output_dbm)) and np.all(np.isfinite(values)) and math.isfinite(target_dbm)):
        raise MeasureError("a level or the target is not finite")
    order = np.argsort(output_dbm, kind="stable")
    output_dbm, values, held = output_dbm[order], values[order], [bool(held[index]) for index in order]
    if np.any(np.diff(output_dbm) <= 0):
        raise MeasureError("two levels give the same output power")
    if not output_dbm[0] <= target_dbm <= output_dbm[-1]:
        raise MeasureError(f"{target_dbm:.2f} dBm lies outside the levels, {output_dbm[0]:.2f} to {output_dbm[-1]:.2f} dBm")
    index = max(1, int(np.searchsorted(output_dbm, target_dbm)))
    low, high = output_dbm[index - 1], output_dbm[index]
    if not (held[index - 1] and held[index]):
        raise MeasureError(f"{target_dbm:.2f} dBm lies between {low:+.2f} and {high:+.2f} dBm out, not both held")
    share = (target_dbm - low) / (high - low)
    return float(values[index - 1] + share * (values[index] - values[index - 1]))


def power_added_efficiency(output_w, input_w, supply_w):
    """PAE in percent: output less the power delivered into the input, over all DC power."""
    if not supply_w > 0:
        raise MeasureError(f"DC power {supply_w} W is not positive")
    return 100 * (output_w - input_w) / supply_w


def peak(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take a peak of")
    return float(values.max())


def worst(figures, highest=True):
    """The worst of several named figures: (name, value), the highest unless highest is False."""
    if not figures:
        raise MeasureError("no figures to pick the worst of")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    pick = max if highest else min
    name = pick(figures, key=figures.get)
    return name, figures[name]
