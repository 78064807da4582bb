import argparse
import concurrent.futures
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from cravel import embed, kit, measure, stage

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 60e9
OMEGA = 2 * math.pi * FREQUENCY
REFERENCE = 0.02

# 64 samples a period, so whole periods fall on the time grid
STEP = 1 / (64 * FREQUENCY)
STOP = 2.6e-9
WINDOWS = ((2.0e-9, 2.3e-9), (2.3e-9, 2.6e-9))
RISE = 100e-12
SETTLED_DB = 0.05
SETTLED_CURRENT = 0.01

# fixture parts, ideal and never in the product
FEED_INDUCTANCE = 1e-9
BLOCK_CAPACITANCE = 2e-12
SHUNT_INDUCTANCE = 30e-12
BYPASS_CAPACITANCE = 100e-12
SUPPLY_RESISTANCE = 0.5
# DC resistance of a 150 pH output stub
STUB_RESISTANCE = 0.3

# drive level, 0.5 to 1.1 dB into compression at the optimum loads
AVAILABLE_DBM = -5.0
CORNERS = ("tt", "ss_hot")
COARSE = 5
STEP_G = 10e-3
STEP_B = 10e-3
# grid centred on 25 ohm and on the set's own output susceptance
GUESS_G = 40e-3
JOBS = 2
FIT_SPAN_DB = 0.5

# smallest cmim side of the layout rules
CMIM_MINIMUM = 1.14

HEADER = ["kind", "set", "x2_ohm", "branch", "corner", "available_dbm", "g_opt_ms", "b_opt_ms", "pout_dbm",
          "g_out_ms", "b_out_ms", "distance_ms", "distance_gamma", "chosen", "g_best_ms", "b_best_ms",
          "pout_best_dbm", "pae_pct", "collector_ma", "grid", "failed", "window_db", "run", "reason"]


class LoadPullError(RuntimeError):
    pass


# grid and selection

def grid(center, step_g=STEP_G, step_b=STEP_B, count=COARSE, trim=False):
    """count x count admittances around center, rows of constant B.

    trim leaves out the four corner points. Conductances at or below zero are left out.
    """
    if count < 1 or count % 2 == 0:
        raise LoadPullError(f"a grid needs an odd count of points a side, not {count}")
    if not (step_g > 0 and step_b > 0):
        raise LoadPullError("grid steps must be positive")
    half = count // 2
    offsets = np.arange(count) - half
    points = [complex(center.real + i * step_g, center.imag + j * step_b) for j in offsets for i in offsets
              if not (trim and half > 0 and abs(i) == half and abs(j) == half)]
    return [point for point in points if point.real > 0]


def refined(best, step_g=STEP_G, step_b=STEP_B, done=()):
    """3 x 3 points at half the coarse step around best, without the loads already run."""
    near = grid(best, step_g / 2, step_b / 2, 3)
    return [point for point in near if not any(abs(point - old) < 1e-9 for old in done)]


def best(points):
    """The load of the highest output power among points that did not fail.

    points are dicts with 'load' and 'pout_dbm' (None where the run failed).
    """
    good = [point for point in points if point.get("pout_dbm") is not None and math.isfinite(point["pout_dbm"])]
    if not good:
        raise LoadPullError("no load point ran")
    return max(good, key=lambda point: point["pout_dbm"])


def fitted(points, span=FIT_SPAN_DB):
    """Peak of a quadratic surface in G and B fitted to the loads within span dB of the best one.

    Returns (load, power in dBm). The top of a load-pull near compression is flat
    to a few hundredths of a dB, so the fitted peak locates the optimum better
    than the best load that ran.
    """
    top = best(points)
    near = [point for point in points
            if point.get("pout_dbm") is not None and point["pout_dbm"] >= top["pout_dbm"] - span]
    if len(near) < 6:
        raise LoadPullError(f"{len(near)} loads within {span:g} dB of the best, a surface needs 6")
    x = np.array([(point["load"] - top["load"]).real / STEP_G for point in near])
    y = np.array([(point["load"] - top["load"]).imag / STEP_B for point in near])
    power = np.array([point["pout_dbm"] for point in near])
    basis = np.stack([np.ones_like(x), x, y, x * x, y * y, x * y], axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, power, rcond=None)
    if rank < 6:
        raise LoadPullError("the loads near the best do not span a surface")
    constant, gx, gy, xx, yy, xy = coefficients
    hessian = np.array([[2 * xx, xy], [xy, 2 * yy]])
    if not (xx < 0 and np.linalg.det(hessian) > 0):
        raise LoadPullError("the fitted surface has no peak")
    peak_x, peak_y = np.linalg.solve(hessian, [-gx, -gy])
    if not (x.min() <= peak_x <= x.max() and y.min() <= peak_y <= y.max()):
        raise LoadPullError("the fitted peak lies outside the loads that ran")
    value = constant + gx * peak_x + gy * peak_y + xx * peak_x ** 2 + yy * peak_y ** 2 + xy * peak_x * peak_y
    return top["load"] + complex(peak_x * STEP_G, peak_y * STEP_B), float(value)


def on_edge(point, points):
    """True where the best load lies on the boundary of the loads that ran."""
    loads = [other["load"] for other in points if other.get("pout_dbm") is not None]
    load = point["load"]
    return any(abs(value - edge) < 1e-9
               for value, values in ((load.real, [other.real for other in loads]),
                                     (load.imag, [other.imag for other in loads]))
               for edge in (min(values), max(values)))


def reflection(admittance, reference=REFERENCE):
    return (reference - admittance) / (reference + admittance)


def distance(first, second, reference=REFERENCE):
    """(|first - second| in S, |gamma(first) - gamma(second)|) for two load admittances."""
    return abs(first - second), abs(reflection(first, reference) - reflection(second, reference))


# fixture elements

def feed_admittance(stub_resistance=STUB_RESISTANCE):
    return 1 / (stub_resistance + 1j * OMEGA * FEED_INDUCTANCE)


def fixture(load, stub_resistance=STUB_RESISTANCE):
    """Load resistor and shunt capacitor that, with the choke, the DC block and the fixed
    shunt inductor, put admittance load on the stage output at 60 GHz."""
    branch = load - feed_admittance(stub_resistance)
    if abs(branch) == 0:
        raise LoadPullError("the load cancels the choke")
    inner = 1 / (1 / branch - 1 / (1j * OMEGA * BLOCK_CAPACITANCE))
    if inner.real <= 0:
        raise LoadPullError(f"load {_ms(load)} mS needs a resistance that is not positive")
    capacitance = (inner.imag + 1 / (OMEGA * SHUNT_INDUCTANCE)) / OMEGA
    if capacitance < 0:
        raise LoadPullError(f"load {_ms(load)} mS is more inductive than the fixture's shunt inductor")
    return {"resistance": 1 / inner.real, "capacitance": capacitance}


def fixture_admittance(resistance, capacitance, stub_resistance=STUB_RESISTANCE):
    shunt = 1 / resistance + 1j * OMEGA * capacitance + 1 / (1j * OMEGA * SHUNT_INDUCTANCE)
    return feed_admittance(stub_resistance) + 1 / (1 / shunt + 1 / (1j * OMEGA * BLOCK_CAPACITANCE))


def source(admittance):
    """Norton source elements for a source admittance: a resistor and a shunt capacitor beside the fixed inductor."""
    if admittance.real <= 0:
        raise LoadPullError(f"source {_ms(admittance)} mS has no positive conductance")
    capacitance = (admittance.imag + 1 / (OMEGA * SHUNT_INDUCTANCE)) / OMEGA
    if capacitance < 0:
        raise LoadPullError(f"source {_ms(admittance)} mS is more inductive than the fixture's shunt inductor")
    return {"resistance": 1 / admittance.real, "capacitance": capacitance}


def cmim_side(capacitance):
    """Side in um of a square cap_cmim of the given typical capacitance, on the 5 nm grid."""
    if not capacitance > 0:
        raise LoadPullError(f"cmim of {capacitance} F")
    side = round(embed.cmim_side(capacitance) / 0.005) * 0.005
    if side < CMIM_MINIMUM:
        raise LoadPullError(f"cmim of {capacitance * 1e15:.1f} fF is under the smallest side")
    return side


# terminals of the embedding cmims, which name them in an extracted netlist
CMIM_NODES = {"C_X1P": ("pin", "px1"), "C_X3P": ("pin", "px3")}


def _is_instance(words, name):
    if not words:
        return False
    if words[0].lower() in (name.lower(), "x" + name.lower()):
        return True
    nodes = CMIM_NODES.get(name)
    return (nodes is not None and len(words) > 3 and words[3].lower() == "cap_cmim"
            and tuple(word.lower() for word in words[1:3]) == nodes)


def sized_core(text, sizes):
    """The core netlist with the w and l of the named cmim instances replaced (sides in um).

    An extracted netlist numbers its instances, so there a cmim is found by its terminals.
    """
    lines = text.splitlines()
    for name, side in sizes.items():
        found = False
        for index, line in enumerate(lines):
            words = line.split()
            if not _is_instance(words, name):
                continue
            found = True
            end = index + 1
            while end < len(lines) and lines[end].lstrip().startswith("+"):
                end += 1
            block = "\n".join(lines[index:end])
            for key in ("w", "l"):
                block, count = re.subn(rf"(?i)(\s{key}\s*=\s*)\S+", rf"\g<1>{side:g}u", block)
                if count != 1:
                    raise LoadPullError(f"instance {words[0]} has {count} settings of {key}")
            lines[index:end] = block.split("\n")
            break
        if not found:
            raise LoadPullError(f"no instance {name} in the core netlist")
    return "\n".join(lines) + "\n"


# sets

def read_sets(path):
    """Kept sets of the solver's table: dicts with x1, x2, x3 (ohm), branch and the row number."""
    path = Path(path)
    if not path.is_file():
        raise LoadPullError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    body = [line for line in lines if not line.startswith("#")]
    rows = list(csv.DictReader(body))
    need = {"x1_ohm", "x2_ohm", "x3_ohm", "branch", "kept"}
    if not rows or not need <= set(rows[0]):
        raise LoadPullError(f"{path}: not a solver table (needs columns {', '.join(sorted(need))})")
    sets = []
    for number, row in enumerate(rows, start=1):
        if row["kept"] not in ("yes", "no"):
            raise LoadPullError(f"{path}, row {number}: kept is {row['kept']!r}")
        try:
            values = {name: float(row[f"{name}_ohm"]) for name in ("x1", "x2", "x3")}
            branch = int(row["branch"])
        except (TypeError, ValueError):
            raise LoadPullError(f"{path}, row {number}: a reactance or branch is not a number") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise LoadPullError(f"{path}, row {number}: a reactance is not finite")
        if row["kept"] == "yes":
            sets.append({**values, "branch": branch, "row": number})
    return sets


def label(found):
    return f"x2_{found['x2']:g}_b{found['branch']}"


def admittances(found, folder, corner, solve_corner=embed.SOLVE_CORNER):
    """(YIN*, YOUT*) of the realised set at a corner, from the stage's Touchstone file."""
    factors = {name: embed.CAP_FACTOR[kit.corner(name)["cap"]] for name in (corner, solve_corner)}
    network = embed.read_network(embed.touchstone(folder, "power", corner))
    components = embed.parts(found, factors[solve_corner])
    y = embed.realised(network.y[embed.pick(network)], components, factors[corner], FREQUENCY)
    g_in, b_in, g_out, b_out = embed.conjugate_match(y)
    if not (np.isfinite(g_in) and np.isfinite(g_out)):
        raise LoadPullError(f"set {label(found)} has no conjugate match at {corner}")
    return complex(g_in, -b_in), complex(g_out, -b_out)


# deck

def stage_netlist(found, solve_corner=embed.SOLVE_CORNER):
    """Embedding parts of a set: core cmim sides, the inductor lines outside the core and the node of PX3."""
    factor = embed.CAP_FACTOR[kit.corner(solve_corner)["cap"]]
    components = embed.parts(found, factor)
    (c1, l1), (c2, l2), (c3, l3) = (components[name] for name in ("x1", "x2", "x3"))
    if l1 > 0 or c1 <= 0:
        raise LoadPullError(f"set {label(found)}: X1 must be a cmim alone")
    if c2 > 0 or l2 <= 0:
        raise LoadPullError(f"set {label(found)}: X2 must be an inductor alone")
    sizes = {"C_X1P": cmim_side(c1), "C_X3P": cmim_side(c3)}
    wiring = stage.wiring("power")
    lines = [f"xwire_b px1 pb ind_q15 l={wiring['base']:g}",
             f"xwire_c pc cw ind_q15 l={wiring['collector']:g}",
             f"xwire_e pe 0 ind_q15 l={wiring['emitter']:g}",
             f"xx2 cw pout ind_q15 l={l2:g}"]
    if l3 > 0:
        lines.append(f"xx3 px3 pout ind_q15 l={l3:g}")
    return sizes, lines, "px3" if l3 > 0 else "pout"


def deck(core, found, corner, load, source_admittance, available_dbm, data, stub_resistance=STUB_RESISTANCE,
         stop=STOP):
    """Transient deck of the power core under one load; writes the waveforms to data."""
    sizes, embedding, feedback = stage_netlist(found)
    termination = fixture(load, stub_resistance)
    drive = source(source_admittance)
    amplitude = math.sqrt(8 * source_admittance.real * 1e-3 * 10 ** (available_dbm / 10))
    nodes = {"VCC": "vcc", "GND": "0", "IREF1": "iref1", "IREF2": "iref2", "PD": "pd", "TRIM1": "trim1",
             "TRIM0": "trim0", "DIN": "db", "DX3": "db", "DX1": "db", "DB": "db", "DC": "dc", "DE": "0",
             "PIN": "pin", "PX3": feedback, "PX1": "px1", "PB": "pb", "PC": "pc", "PE": "pe", "DV": "db"}
    lines = [f"* power core load-pull at {corner}, load {_ms(load)} mS, {available_dbm:g} dBm available"]
    lines += kit.model_lines(corner)
    lines += [f".include {stage.PASSIVES}", f".include {core}", ""]
    lines += ["* supply at TRIM = 01, bench feed resistance, ideal references",
              "vsupply supply 0 {vdd}", f"rsupply supply vcc {SUPPLY_RESISTANCE:g}",
              f"cbypass vcc 0 {BYPASS_CAPACITANCE:g}",
              "vpd pd 0 0", "vtrim1 trim1 0 0", "vtrim0 trim0 0 {vdd}",
              "iiref1 vcc iref1 1.17m", "iiref2 vcc iref2 1.95m", "",
              "* driver idle, collector on an ideal choke", "lidle dc vcc 1u", "",
              "* power stage embedding and wiring"] + embedding
    lines += ["", "xcore " + " ".join(nodes[port] for port in stage.CORE_PORTS) + " cravel_core", ""]
    lines += ["* fixture choke with the stub's DC resistance, DC block, load and tuning",
              "vfeed vcc feed 0", f"rstub feed choke {stub_resistance:g}",
              f"lfeed choke pout {FEED_INDUCTANCE:g}", f"cblock pout nl {BLOCK_CAPACITANCE:g}",
              f"rload nl 0 {termination['resistance']:.6g}", f"lload nl 0 {SHUNT_INDUCTANCE:g}",
              f"cload nl 0 {termination['capacitance']:.6g}", "",
              "* Norton source with a 100 ps rise",
              f"rsource pin 0 {drive['resistance']:.6g}", f"lsource pin 0 {SHUNT_INDUCTANCE:g}",
              f"csource pin 0 {drive['capacitance']:.6g}",
              f"bdrive 0 pin i={amplitude:.6g}*min(time/{RISE:g},1)*sin({OMEGA:.10g}*time)", "",
              ".control", "save v(nl) v(pin) i(vfeed)", f"tran {STEP:.6g} {stop:g} 0 {STEP:.6g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} v(nl) v(pin) i(vfeed)", ".endc", ".end"]
    return "\n".join(lines) + "\n", amplitude, termination, drive


def evaluate_run(data, load, source_admittance, amplitude, termination, vdd, windows=WINDOWS):
    """Output power, delivered input power, collector current and PAE over the last window,
    and the change of output power between the two windows."""
    table = measure.read_table(data, ["v(nl)", "v(pin)", "i(vfeed)"])
    time = table["time"]
    results = []
    for start, stop in windows:
        output = abs(measure.phasor(time, table["v(nl)"], FREQUENCY, start, stop)) ** 2 / (
            2 * termination["resistance"])
        pin = measure.phasor(time, table["v(pin)"], FREQUENCY, start, stop)
        current = -1j * amplitude - source_admittance * pin
        delivered = 0.5 * (pin * np.conj(current)).real
        collector = measure.mean(time, table["i(vfeed)"], start, stop, FREQUENCY)
        results.append((output, delivered, collector))
    (first, _, first_current), (output, delivered, collector) = results
    if not (output > 0 and first > 0):
        raise LoadPullError("no output at the fundamental")
    change = 10 * math.log10(output / first)
    supply = vdd * (collector + 1.95e-3)
    return {"pout_dbm": measure.dbm(output), "pin_dbm": measure.dbm(delivered) if delivered > 0 else float("nan"),
            "collector": collector, "pae": 100 * (output - delivered) / supply, "window_db": change,
            "current_change": abs(collector - first_current) / abs(collector)}


def run_point(core, found, corner, load, source_admittance, available_dbm, folder, name,
              stub_resistance=STUB_RESISTANCE, keep=False):
    """One transient at one load; returns a point dict, with reason set where it failed."""
    folder = Path(folder) / name
    data = folder / "waves.txt"
    point = {"load": load, "pout_dbm": None, "reason": ""}
    try:
        text, amplitude, termination, drive = deck(core, found, corner, load, source_admittance, available_dbm,
                                                   data, stub_resistance)
        if data.exists():
            data.unlink()
        kit.run(text, folder, "run")
        figures = evaluate_run(data, load, source_admittance, amplitude, termination, kit.corner(corner)["vdd"])
        if not keep:
            data.unlink()
    except (LoadPullError, kit.SimulationError, measure.MeasureError) as error:
        point["reason"] = str(error).replace("\n", " ")
        return point
    if abs(figures["window_db"]) > SETTLED_DB or figures["current_change"] > SETTLED_CURRENT:
        point.update(window_db=figures["window_db"])
        point["reason"] = (f"not settled: output moved {figures['window_db']:+.3f} dB and collector current "
                           f"{100 * figures['current_change']:.2f} % between windows")
        return point
    point.update(figures)
    return point


def pull(core, found, corner, folder, touchstone, available_dbm=AVAILABLE_DBM, jobs=JOBS,
         stub_resistance=STUB_RESISTANCE, keep=False):
    """Coarse grid and one refinement for one set at one corner; returns (summary, points)."""
    source_admittance, conjugate = admittances(found, touchstone, corner)
    center = complex(GUESS_G, conjugate.imag)
    root = Path(folder) / f"{label(found)}_{corner}"
    points = []

    def batch(loads):
        offset = len(points)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
            futures = [pool.submit(run_point, core, found, corner, load, source_admittance, available_dbm, root,
                                   f"p{offset + index:02d}", stub_resistance, keep)
                       for index, load in enumerate(loads)]
            points.extend(future.result() for future in futures)

    batch(grid(center, trim=True))
    summary = {"set": found, "corner": corner, "conjugate": conjugate, "source": source_admittance,
               "available_dbm": available_dbm, "run": _relative(root), "points": points}
    try:
        top = best(points)
    except LoadPullError as error:
        summary["reason"] = str(error)
        return summary
    batch(refined(top["load"], done=[point["load"] for point in points]))
    top = best(points)
    summary.update(top=top, edge=on_edge(top, points))
    reasons = ["best load on the edge of the grid"] if summary["edge"] else []
    try:
        summary["optimum"], summary["peak_dbm"] = fitted(points)
    except LoadPullError as error:
        summary["optimum"], summary["peak_dbm"] = top["load"], top["pout_dbm"]
        reasons.append(f"best load taken as the optimum: {error}")
    summary["reason"] = "; ".join(reasons)
    return summary


# table

def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _ms(value):
    value = complex(value) * 1e3
    return f"{value.real:.2f}{'-' if value.imag < 0 else '+'}j{abs(value.imag):.2f}"


def choose(summaries):
    """Label of the set nearest to its load-pull optimum, taking the worse corner's reflection distance."""
    worst = {}
    for summary in summaries:
        if "top" not in summary:
            continue
        key = label(summary["set"])
        _, gamma = distance(summary["optimum"], summary["conjugate"])
        worst[key] = max(worst.get(key, 0.0), gamma)
    complete = {key: value for key, value in worst.items()
                if sum(1 for summary in summaries if "top" in summary and label(summary["set"]) == key)
                == len({summary["corner"] for summary in summaries})}
    if not complete:
        raise LoadPullError("no set has a load-pull optimum at every corner")
    return min(complete, key=complete.get)


def rows(summaries, chosen):
    table = []
    for summary in summaries:
        found = summary["set"]
        points = summary["points"]
        failed = [point for point in points if point["pout_dbm"] is None]
        base = {"set": label(found), "x2_ohm": f"{found['x2']:.3f}", "branch": found["branch"],
                "corner": summary["corner"], "available_dbm": f"{summary['available_dbm']:g}",
                "g_out_ms": f"{1e3 * summary['conjugate'].real:.2f}",
                "b_out_ms": f"{1e3 * summary['conjugate'].imag:.2f}", "run": summary["run"]}
        row = {**base, "kind": "optimum", "grid": f"{len(points)} loads",
               "failed": len(failed), "reason": summary.get("reason", ""),
               "chosen": "yes" if label(found) == chosen else "no"}
        if "top" in summary:
            top, optimum = summary["top"], summary["optimum"]
            admittance_distance, gamma = distance(optimum, summary["conjugate"])
            row.update(g_opt_ms=f"{1e3 * optimum.real:.2f}", b_opt_ms=f"{1e3 * optimum.imag:.2f}",
                       pout_dbm=f"{summary['peak_dbm']:.2f}", g_best_ms=f"{1e3 * top['load'].real:.2f}",
                       b_best_ms=f"{1e3 * top['load'].imag:.2f}", pout_best_dbm=f"{top['pout_dbm']:.2f}",
                       pae_pct=f"{top['pae']:.1f}", collector_ma=f"{1e3 * top['collector']:.2f}",
                       distance_ms=f"{1e3 * admittance_distance:.2f}", distance_gamma=f"{gamma:.3f}",
                       window_db=f"{top['window_db']:+.3f}")
        else:
            row["kind"] = "failed set"
        table.append(row)
        for point in failed:
            table.append({**base, "kind": "failed point", "g_opt_ms": f"{1e3 * point['load'].real:.2f}",
                          "b_opt_ms": f"{1e3 * point['load'].imag:.2f}", "reason": point["reason"]})
    return table


def write(table, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        writer = csv.DictWriter(handle, HEADER, restval="")
        writer.writeheader()
        writer.writerows(table)


def write_points(summaries, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["set", "corner", "g_ms", "b_ms", "pout_dbm", "pae_pct", "collector_ma", "window_db",
                         "reason"])
        for summary in summaries:
            for point in summary["points"]:
                ran = point["pout_dbm"] is not None
                writer.writerow([label(summary["set"]), summary["corner"], f"{1e3 * point['load'].real:.2f}",
                                 f"{1e3 * point['load'].imag:.2f}", f"{point['pout_dbm']:.3f}" if ran else "",
                                 f"{point['pae']:.2f}" if ran else "",
                                 f"{1e3 * point['collector']:.3f}" if ran else "",
                                 f"{point['window_db']:+.4f}" if ran else "", point["reason"]])


def sweep(core, found, corner, load, levels, folder, touchstone, stub_resistance=STUB_RESISTANCE):
    """Output power and gain over available input levels at one load; rows of (level, point)."""
    source_admittance, _ = admittances(found, touchstone, corner)
    root = Path(folder) / f"{label(found)}_{corner}_sweep"
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_point, core, found, corner, load, source_admittance, level, root,
                               f"l{index:02d}", stub_resistance) for index, level in enumerate(levels)]
        return [(level, future.result()) for level, future in zip(levels, futures)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cravel.loadpull",
                                     description="transient load-pull of the power core at 60 GHz")
    parser.add_argument("--sets", default=str(ROOT / "runs" / "embed_power.csv"), help="solver table")
    parser.add_argument("--core", default=str(stage.CORE), help="cravel_core netlist")
    parser.add_argument("--touchstone", default=str(stage.TOUCHSTONE), help="Touchstone folder")
    parser.add_argument("--folder", default=str(ROOT / "build" / "loadpull"), help="ngspice run folder")
    parser.add_argument("--output", default=str(ROOT / "runs" / "loadpull.csv"))
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--available", type=float, default=AVAILABLE_DBM, help="available input power in dBm")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    parser.add_argument("--only", help="load-pull this set label alone")
    parser.add_argument("--sweep", nargs="+", type=float, metavar="DBM",
                        help="power sweep of --only at --load instead of a load-pull")
    parser.add_argument("--load", type=embed.admittance_argument, help="load G,B in mS for --sweep")
    parser.add_argument("--keep", action="store_true", help="keep the waveform files")
    arguments = parser.parse_args(argv)
    command = "python3 -m cravel.loadpull " + " ".join(argv if argv is not None else sys.argv[1:])

    try:
        core = Path(arguments.core).resolve()
        if not core.is_file():
            raise LoadPullError(f"{core}: no core netlist")
        sets = read_sets(arguments.sets)
        if arguments.only:
            sets = [found for found in sets if label(found) == arguments.only]
        if not sets:
            raise LoadPullError(f"{arguments.sets}: no kept set to load-pull")
        folder = Path(arguments.folder).resolve()
        if arguments.sweep:
            if arguments.load is None or len(sets) != 1 or len(arguments.corner) != 1:
                raise LoadPullError("--sweep needs --load, one set (--only) and one corner")
            sized = folder / f"core_{label(sets[0])}.spice"
            sized.parent.mkdir(parents=True, exist_ok=True)
            sized.write_text(sized_core(core.read_text(), stage_netlist(sets[0])[0]))
            results = sweep(sized, sets[0], arguments.corner[0], arguments.load, arguments.sweep, folder,
                            arguments.touchstone)
            reference = None
            for level, point in results:
                if point["pout_dbm"] is None:
                    print(f"{level:7.2f} dBm  failed: {point['reason']}")
                    continue
                gain = point["pout_dbm"] - level
                reference = gain if reference is None else reference
                print(f"{level:7.2f} dBm  out {point['pout_dbm']:6.2f} dBm  gain {gain:6.2f} dB  "
                      f"compression {reference - gain:5.2f} dB  PAE {point['pae']:5.1f} %  "
                      f"collector {1e3 * point['collector']:.2f} mA  windows {point['window_db']:+.3f} dB")
            return 0
        summaries = []
        for found in sets:
            sized = folder / f"core_{label(found)}.spice"
            sized.parent.mkdir(parents=True, exist_ok=True)
            sized.write_text(sized_core(core.read_text(), stage_netlist(found)[0]))
            for corner in arguments.corner:
                summary = pull(sized, found, corner, folder, arguments.touchstone, arguments.available,
                               arguments.jobs)
                summaries.append(summary)
                top = summary.get("top")
                print(f"{label(found)} {corner}: " + (f"YL,opt {_ms(summary['optimum'])} mS, "
                                                     f"{summary['peak_dbm']:.2f} dBm" if top else summary["reason"]),
                      flush=True)
        try:
            chosen = choose(summaries)
        except LoadPullError as error:
            chosen = None
            print(f"loadpull: {error}", file=sys.stderr)
        write(rows(summaries, chosen), arguments.output, command)
        write_points(summaries, folder / "points.csv")
    except (LoadPullError, embed.EmbedError, kit.SimulationError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 2
    print(f"chosen set {chosen}, written to {arguments.output}")
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
