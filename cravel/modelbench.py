"""Model bench at one corner: block runs, the behavioural model fitted on them, its check and its EVM."""

import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import benches, measure, model, ofdm, power
from .power import SimulationError, deck, simulate, transient

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "model.sp"
FREQUENCY = 60e9
SOURCE = 50.0
LOAD = 50.0
RISE = 100e-12
WINDOW = 0.5e-9
SHORT = 2.5e-9
HELD = 10e-9
SETTLE_GAP = 5e-9
PARAMETERS = "model_params.json"
CURVE = "model_curve.csv"
CONSTELLATION = "constellation.csv"
BAND = (54e9, 66e9, 241)
NOISE_SEED = 7
BACKOFF = 8.0

# ports, sources and drives of the runs
PORTS = ("vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50\n"
         "vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n")
SOURCE_AC = ("vstimulus emf 0 dc 0 ac 1\n"
             "rsource emf rfin 50\n"
             "rload rfout 0 50\n")
DRIVE = ("bsource emf 0 v = v(amplitude)*sin(2*pi*60e9*time)\n"
         "rsource emf rfin 50\n"
         "rload rfout 0 50\n")
INJECT_AC = ("rsource rfin 0 50\n"
             "rload rfout 0 50\n"
             "iinject 0 xdut.pin dc 0 ac 1\n")
# The power block is driven by a current into PIN, with RFIN terminated, so the idle
# driver and the interstage are its source impedance.
INJECT = ("rsource rfin 0 50\n"
          "rload rfout 0 50\n"
          "binject 0 xdut.pin i = v(current)*sin(2*pi*60e9*time)\n"
          "bprobe injected 0 v = v(current)*sin(2*pi*60e9*time)\n")
SUPPLY = ["idc = i(vammvcc) + i(vammref1) + i(vammref2)"]

# driver block: a small-signal level and a few short levels from 6 dB under the
# input that would give 4 dBm out without compression to 10 dB over it
DRIVER_LEVELS = (-6.0, 0.0, 5.0, 10.0)
SMALL_SIGNAL_DBM = -60.0

# the check: one level held near 4 dBm out on the whole driver
CHECK_ABOVE = 0.5

# power block levels in dBm of linear output: the placement ramp, then the held levels
# that bear on compression and OP1dB, with short levels under and over them
# The ramp starts 10 dB under the 4 dBm point, so that a block which compresses far
# earlier than designed is still placed.
RAMP_HOLD_LEVEL = -16.0
RAMP_HOLD = 1.2e-9
RAMP_SPAN = (-6.0, 15.0)
RAMP_RATE = 4e9
RAMP_SKIP = 0.3e-9
RAMP_PERIODS = 3
HELD_AROUND_OP1DB = (-0.75, 0.0, 0.75, 2.5)
HELD_AROUND_4DBM = (-1.0, 0.0)
HELD_SPACING = 0.5
HELD_FILLERS = (-1.5, 1.5, -2.25, 3.5)
HELD_COUNT = 6
SHORT_UNDER = (-30.0, -6.0)
SHORT_OVER = (2.5, 5.0)
POWER_RUNS = 3

Level = benches.Level


class BenchError(RuntimeError):
    pass


def printed(log, name, where):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    try:
        value = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"{where}: no single {name} line with a number")
    return value


def schedule(plan):
    """Levels one after another from time zero, from (value, length, held) triples."""
    levels, start = [], 0.0
    for value, length, held in plan:
        levels.append(Level(start, start + length, value, held))
        start += length
    return levels


def pwl(name, node, points):
    body = "\n".join(f"+ {time:.6e} {value:.6e}" for time, value in points)
    return f"{name} {node} 0 pwl(\n{body})\n"


def steps(levels, amplitude):
    points = [(0.0, 0.0)]
    for level in levels:
        points.append((level.start + RISE, amplitude(level.dbm)))
        points.append((level.stop, amplitude(level.dbm)))
    return points


def phasors(table, names, start, stop):
    return [measure.phasor(table["time"], table[name], FREQUENCY, start, stop) for name in names]


# linear runs

def band(folder, header, netlist):
    """S21 of the whole driver over the band, from an .sp run: (offsets from 60 GHz, S21)."""
    low, high, count = BAND
    control = (f"sp lin {count} {low:g} {high:g}\n"
               "let s21_re = real(s_2_1)\n"
               "let s21_im = imag(s_2_1)\n"
               "let ghz = real(frequency)/1e9\n"
               "set wr_singlescale\n"
               "set wr_vecnames\n"
               "wrdata band.txt ghz s21_re s21_im\n")
    simulate(folder, "band", deck(header, netlist, PORTS, control, TEMPLATE))
    table = measure.read_table(folder / "band.txt", ["ghz", "s21_re", "s21_im"])
    frequency = table["ghz"] * 1e9
    if frequency.size != count or abs(frequency[0] - low) > 1 or abs(frequency[-1] - high) > 1:
        raise BenchError(f"{folder / 'band.txt'}: not the {count} points from {low:g} to {high:g} Hz")
    return frequency - FREQUENCY, table["s21_re"] + 1j * table["s21_im"]


def noise(folder, header, netlist):
    """Small-signal gain in dB, output noise density in W/Hz at 60 GHz and the share of it from rppd."""
    control = ("ac lin 3 59e9 61e9\n"
               "let gain_ac_db = db(2*v(rfout)[1])\n"
               "print gain_ac_db\n"
               "noise v(rfout) vstimulus lin 3 59e9 61e9 1\n"
               "setplot noise1\n"
               "let density = onoise_spectrum[1]\n"
               "print density\n"
               "setplot noise2\n"
               "print all\n")
    where = folder / "noise.log"
    log = simulate(folder, "noise", deck(header, netlist, SOURCE_AC, control, TEMPLATE))
    if re.search(r"using klu", log, re.I):
        raise BenchError(f"{where}: the noise run used KLU, which breaks .noise")
    gain = printed(log, "gain_ac_db", where)
    density = printed(log, "density", where) ** 2 / LOAD
    total = printed(log, "onoise_total", where)

    # rppd is r3_cmc, whose generators are named body thermal noise
    contributions = re.findall(r"^onoise_total_\S+_body thermal noise\s*=\s*(\S+)", log, re.M)
    if not contributions:
        raise BenchError(f"{where}: no rppd noise generator in the noise run")
    share = sum(float(value) ** 2 for value in contributions) / total ** 2
    return gain, density, share


def inject_small_signal(folder, header, netlist):
    """Transimpedance to RFOUT and impedance at PIN, both in ohm, of a current into PIN at 60 GHz."""
    control = ("ac lin 3 59e9 61e9\n"
               "let z21 = v(rfout)\n"
               "let zpin = v(xdut.pin)\n"
               "let z21_mag = abs(z21[1])\n"
               "let zpin_mag = abs(zpin[1])\n"
               "let delay_ps = -1e12*ph(z21[2]/z21[0])/(2*pi*2e9)\n"
               "print z21_mag zpin_mag delay_ps\n")
    where = folder / "inject.log"
    log = simulate(folder, "inject", deck(header, netlist, INJECT_AC, control, TEMPLATE))
    return printed(log, "z21_mag", where), printed(log, "zpin_mag", where), printed(log, "delay_ps", where) * 1e-12


# driver block and the whole-driver check

def available(dbm):
    return measure.amplitude_for(dbm, SOURCE)


def driver_block(folder, header, netlist, gain_db):
    """Levels of the driver block: available input in sqrt(W) and the complex gain to PIN in V/sqrt(W)."""
    linear_four = 4.0 - gain_db
    plan = [(SMALL_SIGNAL_DBM, SHORT, False)] + [(linear_four + step, SHORT, False) for step in DRIVER_LEVELS]
    levels = schedule(plan)
    benches.write_schedule(folder / "driver_levels.txt", levels)
    names = ["v(emf)", "v(xdut.pin)", "v(rfout)"]
    control = transient(levels[-1].stop, names, [], names, "driver.txt")
    stimulus = DRIVE + pwl("vamplitude", "amplitude", steps(levels, available))
    simulate(folder, "driver", deck(header, netlist, stimulus, control, TEMPLATE))
    table = measure.read_table(folder / "driver.txt", names)
    inputs, gains = [], []
    for level in levels:
        emf, pin = phasors(table, names[:2], level.stop - WINDOW, level.stop)
        x = emf / math.sqrt(8 * SOURCE)
        inputs.append(abs(x))
        gains.append(pin / x)
    return np.array(inputs), np.array(gains)


def check_run(folder, header, netlist, gain_db):
    """The whole driver held near 4 dBm out: available input and output in dBm, and its settling."""
    levels = schedule([(4.0 - gain_db + CHECK_ABOVE, HELD, True)])
    benches.write_schedule(folder / "check_levels.txt", levels)
    names = ["v(emf)", "v(rfout)", "i(vammvcc)", "i(vammref1)", "i(vammref2)"]
    control = transient(levels[-1].stop, names, SUPPLY, ["v(emf)", "v(rfout)", "idc"], "check.txt")
    stimulus = DRIVE + pwl("vamplitude", "amplitude", steps(levels, available))
    simulate(folder, "check", deck(header, netlist, stimulus, control, TEMPLATE))
    table = measure.read_table(folder / "check.txt", ["v(emf)", "v(rfout)", "idc"])
    held = levels[-1]
    windows = [(held.stop - WINDOW, held.stop), (held.stop - 2 * WINDOW - SETTLE_GAP, held.stop - WINDOW - SETTLE_GAP)]
    found = []
    for start, stop in windows:
        emf, out = phasors(table, ["v(emf)", "v(rfout)"], start, stop)
        current = measure.mean(table["time"], table["idc"], start, stop, FREQUENCY)
        found.append((measure.dbm(abs(emf) ** 2 / (8 * SOURCE)), measure.dbm(abs(out) ** 2 / (2 * LOAD)), current))
    (input_dbm, output_dbm, current), (before_in, before_out, before_current) = found
    settle_db = abs((output_dbm - input_dbm) - (before_out - before_in))
    settle_pct = 100 * abs(current / before_current - 1)
    return input_dbm, output_dbm, settle_db, settle_pct


# power block

def current_for(z21):
    """Amplitude of the current into PIN that gives a linear output of level dBm into the load."""
    return lambda level: math.sqrt(2 * LOAD * 1e-3 * 10 ** (level / 10)) / z21


def level_of(current, z21):
    return measure.dbm((abs(current) * z21) ** 2 / (2 * LOAD))


def ramp(folder, header, netlist, z21, delay):
    """Linear output levels where the power block reaches 4 dBm out and where its gain has fallen 1 dB."""
    amplitude = current_for(z21)
    low, high = RAMP_SPAN
    start = RAMP_HOLD + RISE
    stop = start + (high - low) / RAMP_RATE
    points = [(0.0, 0.0), (RISE, amplitude(RAMP_HOLD_LEVEL)), (RAMP_HOLD, amplitude(RAMP_HOLD_LEVEL))]
    count = round((high - low) / 0.05)
    points += [(start + index / count * (stop - start), amplitude(low + index / count * (high - low)))
               for index in range(count + 1)]
    names = ["v(injected)", "v(rfout)"]
    control = transient(stop, names, [], names, "ramp.txt")
    simulate(folder, "ramp", deck(header, netlist, INJECT + pwl("vcurrent", "current", points), control, TEMPLATE))
    table = measure.read_table(folder / "ramp.txt", names)

    def read(first, last):
        current = measure.phasor(table["time"], table["v(injected)"], FREQUENCY, first, last)
        output = measure.fundamental_power(table["time"], table["v(rfout)"], FREQUENCY, first + delay, last + delay, LOAD)
        return level_of(current, z21), measure.dbm(output)

    hold_in, hold_out = read(RAMP_HOLD - 0.7e-9, RAMP_HOLD - 0.2e-9)
    reference = hold_out - hold_in
    length = RAMP_PERIODS / FREQUENCY
    first = start + RAMP_SKIP
    count = math.floor((stop - delay - first) / length + 1e-6)
    inputs, outputs = np.array([read(first + index * length, first + (index + 1) * length) for index in range(count)]).T
    at_one = measure.first_crossing(inputs, reference - (outputs - inputs), 1.0)
    try:
        at_four = measure.first_crossing(inputs, outputs, 4.0)
    except measure.MeasureError:
        at_four = None
    return at_four, at_one


def place(at_four, at_one):
    """Held levels around OP1dB first, then those around 4 dBm out, then fillers, each keeping its spacing."""
    held = [at_one + step for step in HELD_AROUND_OP1DB]
    candidates = [at_four + step for step in HELD_AROUND_4DBM] if at_four is not None else []
    candidates += [at_one + step for step in HELD_FILLERS]
    for level in candidates:
        if len(held) < HELD_COUNT and all(abs(level - other) >= HELD_SPACING for other in held):
            held.append(level)
    return sorted(round(level, 3) for level in held)


def power_sweep(folder, header, netlist, z21, plan):
    """One run of the power block over its levels: amplitude at PIN, complex gain and settling of held levels."""
    levels = schedule(plan)
    benches.write_schedule(folder / "power_levels.txt", levels)
    names = ["v(injected)", "v(xdut.pin)", "v(rfout)", "i(vammvcc)", "i(vammref1)", "i(vammref2)"]
    written = ["v(injected)", "v(xdut.pin)", "v(rfout)", "idc"]
    control = transient(levels[-1].stop, names, SUPPLY, written, "sweep.txt")
    stimulus = INJECT + pwl("vcurrent", "current", steps(levels, current_for(z21)))
    simulate(folder, "sweep", deck(header, netlist, stimulus, control, TEMPLATE))
    table = measure.read_table(folder / "sweep.txt", written)

    def read(stop):
        pin, out = phasors(table, ["v(xdut.pin)", "v(rfout)"], stop - WINDOW, stop)
        current = measure.mean(table["time"], table["idc"], stop - WINDOW, stop, FREQUENCY)
        return pin, out / math.sqrt(2 * LOAD) / pin, current

    inputs, gains, settle_db, settle_pct = [], [], 0.0, 0.0
    for level in levels:
        pin, gain, current = read(level.stop)
        inputs.append(abs(pin))
        gains.append(gain)
        if level.held:
            _, gain_before, current_before = read(level.stop - WINDOW - SETTLE_GAP)
            settle_db = max(settle_db, abs(20 * math.log10(abs(gain) / abs(gain_before))))
            settle_pct = max(settle_pct, 100 * abs(current / current_before - 1))
    return inputs, gains, settle_db, settle_pct


def power_block(folder, header, netlist, z21, delay):
    """Levels of the power block: amplitude at PIN in V and the complex gain to the load in sqrt(W)/V.

    The held levels are split between three runs side by side, each starting from the
    operating point, so that the block takes about a third as long.
    """
    at_four, at_one = ramp(folder, header, netlist, z21, delay)
    held = place(at_four, at_one)
    anchor = at_four if at_four is not None else at_one
    shares = np.array_split(np.array(held), POWER_RUNS)
    plans = [[(level, HELD, True) for level in share] for share in shares]
    plans[0] = [(anchor + step, SHORT, False) for step in SHORT_UNDER] + plans[0]
    plans[-1] += [(held[-1] + step, SHORT, False) for step in SHORT_OVER]
    parts = [folder / f"part{index}" for index in range(POWER_RUNS)]
    for part in parts:
        part.mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=POWER_RUNS) as pool:
        runs = [pool.submit(power_sweep, part, header, netlist, z21, plan) for part, plan in zip(parts, plans)]
        found = [run.result() for run in runs]
    inputs = np.concatenate([each[0] for each in found])
    gains = np.concatenate([each[1] for each in found])
    order = np.argsort(inputs)
    settle_db = max(each[2] for each in found)
    settle_pct = max(each[3] for each in found)
    return inputs[order], gains[order], at_four, at_one, settle_db, settle_pct


# the record

def record_through(fitted, record, target_w):
    """The record scaled so that the model's output averages target_w, and the model's output."""
    def output_power(scale_db):
        scaled = record.samples * 10 ** (scale_db / 20)
        return ofdm.average_power(fitted.filter(fitted.compress(scaled), record.sample_rate))

    # bisection on the input scale, in dB; the output power rises with it
    low, high = -80.0, 20.0
    if not output_power(low) < target_w < output_power(high):
        raise BenchError(f"the model cannot put out {measure.dbm(target_w):.2f} dBm on average")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if output_power(middle) < target_w else (low, middle)
    scaled = record.samples * 10 ** (((low + high) / 2) / 20)
    received = fitted.amplify(scaled, record.sample_rate, np.random.default_rng(NOISE_SEED))
    return scaled, received


def write_curve(path, fitted):
    inputs, outputs, gains, phases = fitted.curve()
    lines = ["available_dbm,output_dbm,gain_db,phase_deg"]
    lines += [f"{a:.3f},{b:.4f},{c:.4f},{d:.4f}" for a, b, c, d in zip(inputs, outputs, gains, phases)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_constellation(path, points):
    lines = ["re,im"] + [f"{point.real:.5f},{point.imag:.5f}" for point in points]
    Path(path).write_text("\n".join(lines) + "\n")


def run(folder, header, netlist):
    say = benches.say
    offset, s21 = band(folder, header, netlist)
    gain_db, density, share = noise(folder, header, netlist)
    z21, zpin, delay = inject_small_signal(folder, header, netlist)
    say("gain_ac_db", gain_db)
    say("noise_density_dbm_hz", measure.dbm(density))
    say("noise_rppd_pct", 100 * share)
    say("inject_z21_ohm", z21)
    say("inject_zpin_ohm", zpin)

    # three block runs side by side, each in its own folder and on one thread
    parts = {name: folder / name for name in ("driver", "check", "power")}
    for path in parts.values():
        path.mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        driver = pool.submit(driver_block, parts["driver"], header, netlist, gain_db)
        check = pool.submit(check_run, parts["check"], header, netlist, gain_db)
        power = pool.submit(power_block, parts["power"], header, netlist, z21, delay)
        driver_in, driver_gain = driver.result()
        check_in, check_out, check_settle_db, check_settle_pct = check.result()
        power_in, power_gain, at_four, at_one, settle_db, settle_pct = power.result()
    say("power_ramp_4dbm_level_dbm", at_four if at_four is not None else math.nan)
    say("power_ramp_op1db_level_dbm", at_one)
    say("settle_gain_db", settle_db)
    say("settle_current_pct", settle_pct)
    say("check_settle_gain_db", check_settle_db)
    say("check_settle_current_pct", check_settle_pct)

    fitted = model.Model(model.Stage(driver_in, driver_gain), model.Stage(power_in, power_gain), offset, s21, density)
    model.save(folder / PARAMETERS, fitted, f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}")
    fitted = model.load(folder / PARAMETERS)
    write_curve(folder / CURVE, fitted)

    # agreement with the whole driver near 4 dBm out
    model_gain, _ = fitted.gain_db(check_in)
    transistor_gain = check_out - check_in
    say("check_input_dbm", check_in)
    say("check_output_dbm", check_out)
    say("gain_transistor_db", transistor_gain)
    say("gain_model_db", float(model_gain))
    say("gain_error_signed_db", float(model_gain) - transistor_gain)
    say("gain_error_db", abs(float(model_gain) - transistor_gain))

    op1db = fitted.op1db_dbm()
    say("op1db_dbm", op1db)
    driver_share, power_share = fitted.shares_at_op1db()
    say("driver_share_db", driver_share)
    say("power_share_db", power_share)
    try:
        at_four_dbm = fitted.input_for_output(4.0)
        say("compression_4dbm_db", float(fitted.gain_db(-60.0)[0] - fitted.gain_db(at_four_dbm)[0]))
    except model.ModelError as error:
        print(f"compression_4dbm_db = nan ({error})")

    # the EVM record at OP1dB - 8 dB out
    record = ofdm.record()
    target = 1e-3 * 10 ** ((op1db - BACKOFF) / 10)
    scaled, received = record_through(fitted, record, target)
    ofdm.check_power(received, target)
    say("record_output_dbm", measure.dbm(ofdm.average_power(received)))
    say("record_input_dbm", measure.dbm(ofdm.average_power(scaled)))
    say("record_papr_db", 10 * math.log10(np.max(np.abs(scaled) ** 2) / ofdm.average_power(scaled)))
    say("evm_db", ofdm.evm_db(record, received))
    say("evm_flat_db", ofdm.evm_flat_db(record, received))
    write_constellation(folder / CONSTELLATION, ofdm.equalised(record, received))


def main():
    return power.command(run, (SimulationError, BenchError, measure.MeasureError, model.ModelError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
