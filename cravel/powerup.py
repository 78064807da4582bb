"""Power-up from 0 V, PD assert and release, and the trim codes of the whole driver, recorded in runs/powerup.csv."""

import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, measure

ROOT = kit.ROOT
CORE = ROOT / "build" / "netlist" / "cravel_core.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
ASSEMBLY = ROOT / "netlist" / "cravel_pa.spice"
OUTPUT = ROOT / "runs" / "powerup.csv"
FOLDER = ROOT / "build" / "powerup"

TEMPERATURES = (27, 85)
STEP = 10e-12
CHECK_STEP = 2.5e-12
EDGE = 1e-9
MINUTES = 60

# timeline of one run, in seconds
RAMP = 100e-9
PD_ON = 300e-9
PD_OFF = 400e-9
CODES = [("01", PD_OFF), ("00", 550e-9), ("10", 650e-9), ("11", 750e-9), ("01", 850e-9)]
STOP = 950e-9
TAIL = 10e-9

# plan values
SETTLE_BAND = 0.01
SETTLE_LIMIT = 50e-9
PD_LIMIT = 10e-6
TRIM_RATIO = {"00": 0.85, "01": 1.00, "10": 1.15, "11": 1.30}
TRIM_TOLERANCE = 0.03
NOMINAL = {"driver": 6e-3, "power": 24e-3}
STALL_SHARE = 0.1
CHECK_SETTLE = 2e-9
CHECK_CURRENT = 0.005

SIGNALS = {"vb_driver": "v(xdut.xcore.vbd)", "vb_power": "v(xdut.xcore.vbp)",
           "ic_driver": "-i(l.xdut.xlst1.l0)", "ic_power": "-i(l.xdut.xlst2.l0)",
           "i_supply": "i(vammvcc)", "i_ref1": "i(vammref1)", "i_ref2": "i(vammref2)", "v_supply": "v(vccdut)"}
BIASES = ("vb_driver", "vb_power", "ic_driver", "ic_power")
COLUMNS = ["temp_c", "step_ps", "event", "quantity", "value", "unit", "plan", "status", "folder", "reason"]


class PowerUpError(RuntimeError):
    pass


def _state_pwl(changes, initial):
    """PWL of a 0/1 logic state with EDGE-long transitions at the given times."""
    points, level = [(0.0, initial)], initial
    for moment, new in changes:
        points.append((moment, level))
        points.append((moment + EDGE, new))
        level = new
    return " ".join(f"{moment:.6g} {value:g}" for moment, value in points)


def pin_states():
    trim1 = [(moment, int(code[0])) for code, moment in CODES[1:]]
    trim0 = [(moment, int(code[1])) for code, moment in CODES[1:]]
    return {"pd": _state_pwl([(PD_ON, 1), (PD_OFF, 0)], 0), "trim1": _state_pwl(trim1, 0),
            "trim0": _state_pwl(trim0, 1)}


def deck(temp, core=CORE, step=STEP):
    point = dict(kit.corner("tt"), temp=temp)
    core = Path(core)
    if not core.is_file():
        raise PowerUpError(f"no core netlist at {core}; run make netlists")
    states = pin_states()
    lines = [f"* cravel power-up: VCC from 0 V, PD assert and release, trim codes, tt at {temp:g} C"]
    lines += kit.model_lines(point)
    lines += [f".include {core.resolve()}", f".include {FIXTURE}", f".include {ASSEMBLY}", "",
              "xdut rfin rfout vccdut 0 iref1dut iref2dut pd trim1 trim0 cravel_pa", "",
              "* supply ramped from 0 V through the package and board feed",
              f"vsupply vsrc 0 pwl(0 0 {RAMP:.6g} {{vdd}})", "rfeed vsrc vmid 0.5", "lfeed vmid vcc 1n",
              "* the mirrors' ideal sinks draw their full current from 0 V on, so each gate starts below ground",
              "xref1 vcc iref1 iref_source iref=1.17m", "xref2 vcc iref2 iref_source iref=1.95m",
              "vammvcc vcc vccdut 0", "vammref1 iref1 iref1dut 0", "vammref2 iref2 iref2dut 0", "",
              "* static pins from drivers on vcc, 1 ns edges, through 1 kohm"]
    for pin, states_pwl in states.items():
        lines += [f"v{pin}state {pin}state 0 pwl({states_pwl})",
                  f"b{pin} {pin}src 0 v = v(vcc)*v({pin}state)",
                  f"r{pin} {pin}src {pin} 1k"]
    lines += ["", "* input terminated, no drive", "rsource rfin 0 50", "rload rfout 0 50", "",
              "* gear, because the kit's MOS switches can stop a trapezoidal run with 'timestep too small'",
              ".option method=gear", f".tran {step:.4g} {STOP:.6g} 0 {step:.4g}", "",
              ".control", "save " + " ".join(expression.lstrip("-") for expression in SIGNALS.values()), "run"]
    lines += [f"let {name} = {expression}" for name, expression in SIGNALS.items()]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata powerup.txt " + " ".join(SIGNALS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def average(table, name, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"fewer than two points of {name} between {start:g} and {stop:g} s")
    times, values = table["time"][inside], table[name][inside]
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def settling(table, name, start, stop):
    """Time from start until the signal stays within SETTLE_BAND of its value over the window's last TAIL."""
    final = average(table, name, stop - TAIL, stop)
    if final == 0:
        raise measure.MeasureError(f"{name} ends at exactly zero between {start:g} and {stop:g} s")
    inside = (table["time"] >= start) & (table["time"] <= stop)
    times, values = table["time"][inside], table[name][inside]
    outside = np.abs(values - final) > SETTLE_BAND * abs(final)
    if not outside.any():
        return 0.0, final
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= times.size or times[last + 1] > stop - TAIL:
        raise measure.MeasureError(f"{name} has not settled by {stop:g} s")
    return float(times[last + 1] - start), final


def first_crossing(table, name, level, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    times, values = table["time"][inside], table[name][inside]
    above = np.nonzero(values >= level)[0]
    return float(times[above[0]]) if above.size else None


def evaluate(table):
    """Figures of one run: (event, quantity, value, unit, plan, met), met None where there is no plan value."""
    rows = []
    windows = {"ramp": (RAMP, PD_ON - EDGE), "release": (PD_OFF, CODES[1][1] - EDGE)}
    for event, (start, stop) in windows.items():
        # a stage stuck near zero current stops the run
        for stage in NOMINAL:
            name = f"ic_{stage}"
            final = average(table, name, stop - TAIL, stop)
            floor = STALL_SHARE * NOMINAL[stage]
            rows.append((event, f"{name} final", final * 1e3, "mA", f"above {floor * 1e3:g}", final > floor))
            if final <= floor:
                raise StallError(f"{stage} stage stays at {final * 1e3:.3g} mA after the {event}", rows)
            begin = 0.0 if event == "ramp" else start
            rise = first_crossing(table, name, 0.5 * final, begin, stop)
            rows.append((event, f"{name} reaches half its final", (rise - begin) * 1e9, "ns", "", None))

        for name in BIASES:
            settle, final = settling(table, name, start, stop)
            rows.append((event, f"{name} settling", settle * 1e9, "ns", "at most 50", settle <= SETTLE_LIMIT))
            if event == "ramp":
                settled_at, _ = settling(table, name, 0.0, stop)
                rows.append((event, f"{name} settled from 0 V", settled_at * 1e9, "ns", "", None))
            if name.startswith("vb"):
                rows.append((event, f"{name} final", final, "V", "", None))

    start, stop = PD_OFF - 2 * TAIL - EDGE, PD_OFF - EDGE
    supply = average(table, "i_supply", start, stop)
    rows.append(("pd_high", "i_supply", supply * 1e6, "uA", "below 10", abs(supply) < PD_LIMIT))
    for stage in NOMINAL:
        current = average(table, f"ic_{stage}", start, stop)
        rows.append(("pd_high", f"ic_{stage}", current * 1e6, "uA", "below 10", abs(current) < PD_LIMIT))
    for reference in ("i_ref1", "i_ref2"):
        rows.append(("pd_high", reference, average(table, reference, start, stop) * 1e3, "mA", "", None))

    bounds = [moment for _, moment in CODES] + [STOP]
    quiescent = []
    for index, (code, moment) in enumerate(CODES):
        stop = bounds[index + 1] - EDGE
        quiescent.append({stage: average(table, f"ic_{stage}", stop - TAIL, stop) for stage in NOMINAL})
    reference, again = quiescent[0], quiescent[-1]
    quiescent = {code: found for (code, _), found in zip(CODES[:-1], quiescent)}
    for code in ("00", "01", "10", "11"):
        for stage in NOMINAL:
            current = quiescent[code][stage]
            ratio = current / reference[stage]
            rows.append((f"trim {code}", f"ic_{stage}", current * 1e3, "mA", "", None))
            target = TRIM_RATIO[code]
            rows.append((f"trim {code}", f"ic_{stage} ratio to 01", ratio, "",
                         f"{target:.2f} +- {TRIM_TOLERANCE:g}", abs(ratio - target) <= TRIM_TOLERANCE))
    for stage in NOMINAL:
        ratio = again[stage] / reference[stage]
        rows.append(("trim 01 again", f"ic_{stage} ratio to 01", ratio, "", f"1.00 +- {TRIM_TOLERANCE:g}",
                     abs(ratio - 1) <= TRIM_TOLERANCE))
    supply = average(table, "i_supply", CODES[1][1] - TAIL - EDGE, CODES[1][1] - EDGE)
    rows.append(("trim 01", "i_supply", supply * 1e3, "mA", "", None))
    return rows


class StallError(RuntimeError):
    def __init__(self, message, rows):
        super().__init__(message)
        self.rows = rows


def start_notes(log):
    """How the operating point at 0 V was found, from the ngspice log."""
    text = log.lower()
    steps = sum(text.count(phrase) for phrase in ("starting dynamic gmin stepping", "starting true gmin stepping",
                                                  "starting source stepping"))
    return [("start", "operating point stepping runs", steps, "", "", None),
            ("start", "self-heating NaN notes", text.count("temperature limiting function received nan"), "", "",
             None)]


def run_one(temp, folder, core=CORE, step=STEP):
    run_folder = Path(folder) / f"t{temp:g}_{step * 1e12:g}ps"
    start = time.monotonic()
    try:
        log = kit.run(deck(temp, core, step), run_folder, "run", timeout=60 * MINUTES)
        table = measure.read_table(run_folder / "powerup.txt", list(SIGNALS))
        rows = start_notes(log) + evaluate(table)
    except (kit.SimulationError, measure.MeasureError, PowerUpError) as error:
        return {"temp": temp, "step": step, "folder": run_folder, "error": str(error), "rows": []}
    except StallError as error:
        return {"temp": temp, "step": step, "folder": run_folder, "error": f"stall: {error}", "rows": error.rows}
    return {"temp": temp, "step": step, "folder": run_folder, "rows": rows, "seconds": time.monotonic() - start}


def step_check(coarse, fine):
    """Rows comparing the coarse-step run with the fine-step one."""
    rows = []
    fine_rows = {(event, quantity): value for event, quantity, value, *_ in fine["rows"]}
    for event, quantity, value, unit, _, _ in coarse["rows"]:
        other = fine_rows.get((event, quantity))
        if other is None or not (unit in ("ns", "mA")):
            continue
        if unit == "ns" and "settling" in quantity:
            difference = abs(value - other)
            rows.append((f"step check {event}", quantity, difference, "ns",
                         f"at most {CHECK_SETTLE * 1e9:g}", difference <= CHECK_SETTLE * 1e9))
        elif unit == "mA" and event.startswith("trim"):
            share = abs(value / other - 1)
            rows.append((f"step check {event}", quantity, 100 * share, "%",
                         f"at most {100 * CHECK_CURRENT:g}", share <= CHECK_CURRENT))
    return rows


def table_rows(result, extra=()):
    common = [f"{result['temp']:g}", f"{result['step'] * 1e12:g}"]
    folder = str(result["folder"].relative_to(ROOT)) if result["folder"].is_relative_to(ROOT) else str(result["folder"])
    rows = []
    for event, quantity, value, unit, plan, met in list(result["rows"]) + list(extra):
        status = "" if met is None else ("met" if met else "missed")
        rows.append(common + [event, quantity, f"{value:.4g}", unit, plan, status, folder, ""])
    if "error" in result:
        rows.append(common + ["run", "", "", "", "", "failed", folder, result["error"]])
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cravel.powerup")
    parser.add_argument("--core", default=str(CORE))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    # the finer step at 27 C shows that the coarse one still resolves the bias loop
    jobs = [(temp, STEP) for temp in TEMPERATURES] + [(TEMPERATURES[0], CHECK_STEP)]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = list(pool.map(lambda job: run_one(job[0], options.folder, options.core, job[1]), jobs))
    for result in results:
        took = f"{result['seconds']:.0f} s" if "seconds" in result else "failed"
        print(f"{result['temp']:g} C at {result['step'] * 1e12:g} ps: {took}", flush=True)

    coarse = results[:len(TEMPERATURES)]
    fine = results[-1]
    rows = []
    for result in coarse:
        extra = []
        if result["temp"] == fine["temp"] and "error" not in result and "error" not in fine:
            extra = step_check(result, fine)
        rows += table_rows(result, extra)
    if "error" in fine:
        rows += table_rows(fine)

    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        core = Path(options.core).resolve()
        shown = core.relative_to(ROOT) if core.is_relative_to(ROOT) else core
        handle.write(f"# generated by make powerup (python3 -m cravel.powerup) on the core netlist {shown}; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)

    failed = [row for row in rows if row[7] == "failed"]
    for row in failed:
        print(f"FAILED at {row[0]} C, {row[1]} ps: {row[9]}", file=sys.stderr)
    for row in rows:
        if row[7] == "missed":
            print(f"missed at {row[0]} C: {row[2]} {row[3]} = {row[4]} {row[5]} against {row[6]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
