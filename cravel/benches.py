"""Figures of the benches, printed as 'name = number' after each ngspice run."""

import math
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import measure

FREQUENCY = 60e9
SOURCE = 50.0
LOAD = 50.0
RISE = 100e-12
WINDOW = 0.5e-9

# trim codes
# The sign-off hands a trim code over as a number (11.0, 1.0), so 00 and 01
# arrive as 0 and 1.
TRIM_CODES = ("00", "01", "10", "11")
DEFAULT_TRIM = "01"


class TrimError(measure.MeasureError):
    pass


def trim_code(text):
    """The code 00, 01, 10 or 11 from the sign-off's parameter."""
    try:
        number = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"trim code {text!r} is not a number") from None
    code = f"{int(number):02d}" if math.isfinite(number) and number == int(number) else None
    if code not in TRIM_CODES:
        raise TrimError(f"trim code {text!r} is none of {', '.join(TRIM_CODES)}")
    return code


def trim_from_environment():
    """The trim code that the sign-off sets in SIGNOFF_TRIM, or None where it sets none."""
    text = os.environ.get("SIGNOFF_TRIM")
    return None if text is None else trim_code(text)


def trim_parameters(code):
    return f".param trim1_state = {code[0]} trim0_state = {code[1]}\n"


# power sweep
# The -60 dBm level is the small-signal reference and -50 dBm its check. Only
# the levels that bracket 4 dBm out, OP1dB and the back-off point are held,
# 0.5 dB apart, because rectified base current moves the bias within about
# 2 ns and the card's thermal time constant is 4.9 ns, so a short level reads
# too little compression there and a DC current that has not settled. A held
# level's settling is judged between its last 0.5 ns window and the 0.5 ns
# window that ends 5 ns before that one starts.
Level = namedtuple("Level", "start stop dbm held")
REFERENCE = (-60.0, -50.0)
SHORT = 2.5e-9
HELD = 10e-9
SETTLE_GAP = 5e-9
STEP = 0.5
MOST_HELD = 8

# PAE and psat are read on short levels of 2.5 ns, 3 dB apart up to +3 dBm
# available, from 3 dB above the top held level. The held levels count too,
# though the peak lies well above them.
SATURATION = (-15.0, -12.0, -9.0, -6.0, -3.0, 0.0, 3.0)
SATURATION_LENGTH = 2.5e-9
SATURATION_CLEARANCE = 3.0

# placement ramp: a reference hold well below 4 dBm out, then a rise through
# the back-off point, 4 dBm out and OP1dB at 2 dB/ns, read three periods at a time
# The ramp starts 10 dB under 4 dBm out and is read from 0.6 dB above that, so
# OP1dB - 8 dB lies on it wherever OP1dB is above about 3 dBm.
# The reference window ends 0.2 ns before the hold, so that its output, read
# one group delay later, does not reach the step up to the ramp. The ramp is
# read from 0.3 ns after that step.
RAMP_REFERENCE_BACKOFF = 20.0
RAMP_REFERENCE = (0.5e-9, 1.0e-9)
RAMP_HOLD = 1.2e-9
RAMP_BELOW = 10.0
RAMP_ABOVE = 8.0
RAMP_RATE = 2e9
RAMP_SKIP = 0.3e-9
RAMP_PERIODS = 3
SCHEDULE_FILE = "power_levels.txt"

# held levels 0.5 dB apart from 0.5 dB below each point found on the ramp to
# 0.5 dB above it
# On the schematic the ramp put both points within 0.1 dB of where the held
# levels found them at every corner, so the span leaves room for a core whose
# bias settles more slowly.
SPAN_4DBM = (-0.5, 0.5)
SPAN_OP1DB = (-0.5, 0.5)

# the EVM's operating point, OP1dB - 8 dB out, bracketed by two held levels
# 0.5 dB apart
# At tt the ramp put it within 0.05 dB of where the held levels found it at
# every trim code, so two levels leave 0.2 dB to spare.
BACKOFF = 8.0
SPAN_BACKOFF = (-0.25, 0.25)


def sweep_schedule(held):
    """Levels of the power sweep: the reference pair, the held levels, then short levels towards saturation."""
    held = sorted(held)
    if not held:
        raise measure.MeasureError("a power sweep needs held levels")
    if len(held) > MOST_HELD:
        raise measure.MeasureError(f"{len(held)} held levels, more than {MOST_HELD}")
    if held[0] <= REFERENCE[-1]:
        raise measure.MeasureError(f"a held level at {held[0]:g} dBm lies below the small-signal reference")
    plan = [(power, SHORT, False) for power in REFERENCE]
    plan += [(power, HELD, True) for power in held]
    plan += [(power, SATURATION_LENGTH, False) for power in SATURATION if power >= held[-1] + SATURATION_CLEARANCE]
    levels, start = [], 0.0
    for power, length, kept in plan:
        levels.append(Level(start, start + length, power, kept))
        start += length
    return levels


def pwl_text(points):
    body = "\n".join(f"+ {time:.6e} {amplitude:.6e}" for time, amplitude in points)
    return f"vamplitude amplitude 0 pwl(\n{body})\n"


def sweep_points(levels):
    """Open-circuit amplitude of the source over the sweep, one level after another."""
    points = [(0.0, 0.0)]
    for level in levels:
        amplitude = measure.amplitude_for(level.dbm, SOURCE)
        points.append((level.start + RISE, amplitude))
        points.append((level.stop, amplitude))
    return points


def ramp_plan(gain_db):
    """(points, start, stop) of the placement ramp for a small-signal gain in dB."""
    unbent = 4.0 - gain_db
    reference = measure.amplitude_for(unbent - RAMP_REFERENCE_BACKOFF, SOURCE)
    points = [(0.0, 0.0), (RISE, reference), (RAMP_HOLD, reference)]
    start = RAMP_HOLD + RISE
    span = RAMP_BELOW + RAMP_ABOVE
    stop = start + span / RAMP_RATE
    steps = round(span / 0.05)
    for index in range(steps + 1):
        share = index / steps
        points.append((start + share * (stop - start), measure.amplitude_for(unbent - RAMP_BELOW + share * span, SOURCE)))
    return points, start, stop


def ramp_curve(table, start, stop, delay=0.0):
    """Available input, output and gain in dB over each few periods of the ramp, and the reference gain.

    Each output window is read delay later than its input window, so that the
    driver's group delay does not read as compression on the rising ramp.
    """
    reference = _transducer(table, *RAMP_REFERENCE, delay)
    start += RAMP_SKIP
    length = RAMP_PERIODS / FREQUENCY
    count = math.floor((stop - delay - start) / length + 1e-6)
    if count < 2:
        raise measure.MeasureError(f"the ramp from {start:g} to {stop:g} s is too short to read")
    inputs, outputs = [], []
    for index in range(count):
        available, delivered = _transducer(table, start + index * length, start + (index + 1) * length, delay)
        inputs.append(measure.dbm(available))
        outputs.append(measure.dbm(delivered))
    inputs, outputs = np.array(inputs), np.array(outputs)
    return inputs, outputs, outputs - inputs, 10 * math.log10(reference[1] / reference[0])


def ramp_points_of_interest(table, start, stop, delay=0.0):
    """Available input in dBm where the ramp's output reaches 4 dBm, where its gain has fallen 1 dB,
    and where its output reaches OP1dB - 8 dB (None where that lies below the ramp)."""
    inputs, outputs, gains, reference = ramp_curve(table, start, stop, delay)
    at_four = measure.first_crossing(inputs, outputs, 4.0)
    at_one = measure.first_crossing(inputs, reference - gains, 1.0)
    # a back-off point below the ramp costs only its own figure, never the binding rows
    try:
        at_backoff = measure.first_crossing(inputs, outputs, at_one + reference - 1.0 - BACKOFF)
    except measure.MeasureError:
        at_backoff = None
    return at_four, at_one, at_backoff


def place_levels(at_four, at_one, at_backoff=None):
    """Held levels 0.5 dB apart over a span around each point, spans merged where they overlap."""
    spans = [(at_four + SPAN_4DBM[0], at_four + SPAN_4DBM[1]),
             (at_one + SPAN_OP1DB[0], at_one + SPAN_OP1DB[1])]
    if at_backoff is not None:
        spans.append((at_backoff + SPAN_BACKOFF[0], at_backoff + SPAN_BACKOFF[1]))
    spans.sort()
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1] + STEP:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    levels = []
    for low, high in merged:
        count = math.ceil((high - low) / STEP - 1e-9) + 1
        middle = (low + high) / 2
        levels += [round(middle + (index - (count - 1) / 2) * STEP, 3) for index in range(count)]
    return sorted(levels)


def write_schedule(path, levels):
    lines = ["start_ns stop_ns available_dbm held"]
    lines += [f"{level.start * 1e9:.4f} {level.stop * 1e9:.4f} {level.dbm:.3f} {int(level.held)}" for level in levels]
    Path(path).write_text("\n".join(lines) + "\n")


def read_schedule(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no level schedule")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["start_ns", "stop_ns", "available_dbm", "held"]:
        raise measure.MeasureError(f"{path}: not a level schedule")
    levels = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            start, stop, power, held = float(words[0]), float(words[1]), float(words[2]), int(words[3])
        except (ValueError, IndexError):
            raise measure.MeasureError(f"{path}, line {number}: not a level in {line.strip()!r}") from None
        if len(words) != 4 or held not in (0, 1) or not stop > start:
            raise measure.MeasureError(f"{path}, line {number}: not a level in {line.strip()!r}")
        levels.append(Level(start * 1e-9, stop * 1e-9, power, bool(held)))
    if len(levels) < 3:
        raise measure.MeasureError(f"{path}: fewer than three levels")
    return levels


def _folder(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    return Path(folder)


def say(name, value):
    print(f"{name} = {value:.6g}")


def _transducer(table, start, stop, delay=0.0):
    source = measure.phasor(table["time"], table["v(emf)"], FREQUENCY, start, stop)
    available = abs(source) ** 2 / (8 * SOURCE)
    delivered = measure.fundamental_power(table["time"], table["v(rfout)"], FREQUENCY, start + delay, stop + delay, LOAD)
    return available, delivered


def drive(folder):
    table = measure.read_table(folder / "drive.txt", ["v(emf)", "v(rfout)"])
    available, delivered = _transducer(table, 2e-9, 3e-9)
    early = _transducer(table, 2.0e-9, 2.5e-9)
    late = _transducer(table, 2.5e-9, 3.0e-9)
    say("gain_db", 10 * math.log10(delivered / available))
    say("gain_settle_db", abs(10 * math.log10((early[1] / early[0]) / (late[1] / late[0]))))
    say("input_dbm", measure.dbm(available))


def _level(table, start, stop):
    available, delivered = _transducer(table, start, stop)
    supply = measure.mean(table["time"], table["pdc"], start, stop, FREQUENCY)
    current = measure.mean(table["time"], table["idc"], start, stop, FREQUENCY)
    taken = measure.mean(table["time"], table["pin"], start, stop, FREQUENCY)
    return {"available": available, "output": delivered, "supply": supply, "current": current, "input": taken}


def _step(name, levels, values, target, point):
    """Input step between the two held levels that bracket a point, or nan with the reason."""
    try:
        index = measure.first_rise(values, target)
    except measure.MeasureError as error:
        print(f"{name} = nan ({error})")
        return
    low, high = levels[index - 1], levels[index]
    if not (low.held and high.held):
        print(f"{name} = nan ({point} lies between {low.dbm:+.2f} and {high.dbm:+.2f} dBm in, not both held)")
        return
    say(name, high.dbm - low.dbm)


def _backoff(levels, output, pae, op1db):
    """PAE at OP1dB - 8 dB out, between the two held levels that bracket it, or nan with the reason."""
    if op1db is None:
        print("pae_backoff_pct = nan (no OP1dB)")
        return
    target = op1db - BACKOFF
    say("backoff_output_dbm", target)
    try:
        say("pae_backoff_pct", measure.between_held(output, pae, [level.held for level in levels], target))
    except measure.MeasureError as error:
        print(f"pae_backoff_pct = nan ({error})")


def power(folder, levels=None):
    if levels is None:
        levels = read_schedule(folder / SCHEDULE_FILE)
    if len(levels) < 3 or [level.dbm for level in levels[:2]] != list(REFERENCE) or levels[0].held or levels[1].held:
        raise measure.MeasureError("the power sweep does not start with its short -60 and -50 dBm reference levels")
    if not any(level.held for level in levels):
        raise measure.MeasureError("the power sweep holds no level")
    table = measure.read_table(folder / "power.txt", ["v(emf)", "v(rfout)", "pdc", "idc", "pin"])
    rows, drift_db, drift_pct = [], 0.0, 0.0
    for level in levels:
        last = _level(table, level.stop - WINDOW, level.stop)
        rows.append(last)
        if level.held:
            end = level.stop - WINDOW - SETTLE_GAP
            if end - WINDOW < level.start:
                raise measure.MeasureError(f"the held level at {level.dbm:g} dBm is too short for its settling windows")
            before = _level(table, end - WINDOW, end)
            gain_last = last["output"] / last["available"]
            gain_before = before["output"] / before["available"]
            drift_db = max(drift_db, abs(10 * math.log10(gain_last / gain_before)))
            drift_pct = max(drift_pct, 100 * abs(last["current"] / before["current"] - 1))
    output = [measure.dbm(row["output"]) for row in rows]
    gain = [10 * math.log10(row["output"] / row["available"]) for row in rows]
    reference = gain[0]
    say("gain_ss_db", reference)
    say("gain_second_delta_db", abs(gain[1] - gain[0]))
    say("settle_gain_db", drift_db)
    say("settle_current_pct", drift_pct)

    # PAE and psat over every level; the peak comes from the short levels towards saturation
    pae = [measure.power_added_efficiency(row["output"], row["input"], row["supply"]) for row in rows]
    say("pae_peak_pct", max(pae))
    say("psat_dbm", max(output))
    say("dc_power_quiescent_mw", 1000 * rows[0]["supply"])

    # compression and OP1dB from the reference and the levels above the -50 dBm check
    sweep = [0] + list(range(len(REFERENCE), len(levels)))
    sweep_levels = [levels[index] for index in sweep]
    sweep_output = [output[index] for index in sweep]
    sweep_gain = [gain[index] for index in sweep]
    try:
        say("compression_db", measure.compression_at(sweep_output, sweep_gain, 4.0, reference))
    except measure.MeasureError as error:
        print(f"compression_db = nan ({error})")
    try:
        op1db = measure.output_1db(sweep_output, sweep_gain, reference)
        say("op1db_dbm", op1db)
    except measure.MeasureError as error:
        op1db = None
        print(f"op1db_dbm = nan ({error})")
    _backoff(levels, output, pae, op1db)
    _step("step_4dbm_db", sweep_levels, sweep_output, 4.0, "4 dBm out")
    _step("step_op1db_db", sweep_levels, [reference - each for each in sweep_gain], 1.0, "OP1dB")
    for level, out, each, efficiency in zip(levels, output, gain, pae):
        kind = "held" if level.held else "short"
        print(f"level {level.dbm:+.2f} dBm in, {kind} {1e9 * (level.stop - level.start):.1f} ns: "
              f"{out:+.2f} dBm out, gain {each:.2f} dB, PAE {efficiency:.1f} %")


# stress bench
# Each array's units share one extracted collector net fed by its stub, so the
# stub's DC current divided by the unit count is a unit's average.
UNITS = {"driver": 8, "power": 16}
STRESS_WINDOW = 2e-9


def stage_currents(table):
    """Average collector current of each stage in A over the last 2 ns of the run."""
    stop = table["time"][-1]
    currents = {}
    for stage in UNITS:
        current = measure.mean(table["time"], table[f"ic_{stage}"], stop - STRESS_WINDOW, stop, FREQUENCY)
        if not current > 0:
            raise measure.MeasureError(f"the {stage} stage's average collector current is "
                                       f"{1000 * current:.4g} mA, not positive")
        currents[stage] = current
    return currents


def stress(folder, files=None):
    files = files or {name: folder / f"stress_{name}.txt" for name in ("nominal", "raised")}
    if "nominal" not in files:
        raise measure.MeasureError("the stress bench has no nominal run")
    figures = {}
    for name in files:
        table = measure.read_table(files[name],
                                   ["vce_driver", "vce_power", "vbe_driver", "vbe_power", "ic_driver", "ic_power"])
        stop = table["time"][-1]
        inside = table["time"] >= stop - STRESS_WINDOW
        stages = stage_currents(table)
        figures[name] = {
            "vce_driver": measure.peak(table["vce_driver"][inside]),
            "vce_power": measure.peak(table["vce_power"][inside]),
            "vbe_reverse": -min(table["vbe_driver"][inside].min(), table["vbe_power"][inside].min()),
            "ic": sum(stages.values()),
            "units": {stage: stages[stage] / UNITS[stage] for stage in UNITS},
        }
    nominal = figures["nominal"]
    _, highest = measure.worst({"driver": nominal["vce_driver"], "power": nominal["vce_power"]})
    say("vce_peak_v", highest)
    say("vce_peak_driver_v", nominal["vce_driver"])
    say("vce_peak_power_v", nominal["vce_power"])
    say("vbe_reverse_v", nominal["vbe_reverse"])
    say("ic_drive_ma", 1000 * nominal["ic"])
    say("unit_current_driver_ma", 1000 * nominal["units"]["driver"])
    say("unit_current_power_ma", 1000 * nominal["units"]["power"])
    _, largest = measure.worst(nominal["units"])
    say("unit_current_ma", 1000 * largest)
    if "raised" in figures:
        say("ic_drift_pct", 100 * (figures["raised"]["ic"] / nominal["ic"] - 1))


def operating_point(folder):
    """Counts the operating points that needed help: a singular first step, gmin or source stepping."""
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no ngspice log")
    text = log.read_text(errors="replace").lower()
    if "doing analysis" not in text:
        raise measure.MeasureError(f"{log}: ngspice ran no analysis")
    steps = sum(text.count(phrase) for phrase in ("singular matrix", "starting dynamic gmin stepping",
                                                  "starting true gmin stepping", "starting source stepping"))
    say("op_steps", steps)


# band figures: edges where S21 falls 1 and 3 dB below its peak, the worst match
# over the channels from 57 to 66 GHz, and the group delay at 60 GHz
BAND_FILE = "band.s2p"
CHANNELS = (57e9, 66e9)


def band_edges(frequency, s21_db, drop):
    """(low, high) frequencies where S21 first falls drop dB below its peak on each side, interpolated."""
    frequency, s21_db = np.asarray(frequency, float), np.asarray(s21_db, float)
    peak = int(np.argmax(s21_db))
    level = s21_db[peak] - drop
    edges = []
    for side in (range(peak, 0, -1), range(peak, frequency.size - 1)):
        step = -1 if side.start > side.stop else 1
        for index in side:
            outer = index + step
            if s21_db[outer] < level <= s21_db[index]:
                share = (s21_db[index] - level) / (s21_db[index] - s21_db[outer])
                edges.append(frequency[index] + share * (frequency[outer] - frequency[index]))
                break
        else:
            raise measure.MeasureError(f"S21 stays within {drop:g} dB of its peak up to "
                                       f"{frequency[0 if step < 0 else -1] / 1e9:g} GHz")
    return edges[0], edges[1]


def group_delay(frequency, s21, at):
    """Group delay in s at frequency at, from the phase slope of the two neighbouring points."""
    frequency = np.asarray(frequency, float)
    index = int(np.argmin(np.abs(frequency - at)))
    if index == 0 or index == frequency.size - 1 or abs(frequency[index] - at) > 0.01 * at:
        raise measure.MeasureError(f"no points around {at / 1e9:g} GHz for a group delay")
    turn = np.angle(s21[index + 1] / s21[index - 1])
    return -turn / (2 * np.pi * (frequency[index + 1] - frequency[index - 1]))


def band(folder):
    from . import embed
    try:
        network = embed.read_network(folder / BAND_FILE)
    except embed.EmbedError as error:
        raise measure.MeasureError(str(error)) from None
    frequency = network.f
    s21 = network.s[:, 1, 0]
    s21_db = 20 * np.log10(np.abs(s21))
    for drop in (1, 3):
        low, high = band_edges(frequency, s21_db, drop)
        say(f"band_{drop}db_low_ghz", low / 1e9)
        say(f"band_{drop}db_high_ghz", high / 1e9)
    inside = (frequency >= CHANNELS[0] - 1) & (frequency <= CHANNELS[1] + 1)
    say("s11_band_worst_db", float(np.max(20 * np.log10(np.abs(network.s[inside, 0, 0])))))
    say("s22_band_worst_db", float(np.max(20 * np.log10(np.abs(network.s[inside, 1, 1])))))
    say("group_delay_ps", 1e12 * group_delay(frequency, s21, FREQUENCY))


def sparam(folder):
    code = trim_from_environment()
    operating_point(folder)
    band(folder)
    print(f"trim code {code or DEFAULT_TRIM}")


def main(arguments):
    commands = {"drive": drive, "power": power, "stress": stress, "oplog": operating_point, "sparam": sparam}
    if not arguments or arguments[0] not in commands:
        print("usage: python3 -m cravel.benches drive|power|stress|oplog|sparam [folder]", file=sys.stderr)
        return 2
    try:
        commands[arguments[0]](_folder(arguments[1:]))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
