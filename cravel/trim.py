"""Trim bench at one corner, run by the sign-off as a command bench."""

import sys
from pathlib import Path

import numpy as np

from . import benches, measure
from .power import command, deck, simulate

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim.sp"
STEP = "50p"
FILE = "trim.txt"
EDGE = 1e-9

# Each state is held 30 ns, six thermal time constants of a unit, so the collector
# currents have settled to well under 0.1 % when they are read over its last 2 ns.
HOLD = 30e-9
WINDOW = 2e-9
SETTLE_GAP = 5e-9
STATES = [("01", 0), ("00", 0), ("10", 0), ("11", 0), ("01", 1)]
STAGES = ("driver", "power")

SAVED = ["v(vccdut)", "v(iref1dut)", "v(iref2dut)", "i(vammvcc)", "i(l.xdut.xlst1.l0)", "i(l.xdut.xlst2.l0)"]
DERIVED = ["ic_driver = -i(l.xdut.xlst1.l0)", "ic_power = -i(l.xdut.xlst2.l0)", "i_supply = i(vammvcc)",
           "headroom1 = v(vccdut) - v(iref1dut)", "headroom2 = v(vccdut) - v(iref2dut)"]
WRITTEN = ["ic_driver", "ic_power", "i_supply", "headroom1", "headroom2"]


def schedule(states=STATES, hold=HOLD):
    """(code, pd, start, stop) of each held state; the first starts from the operating point."""
    return [(code, down, index * hold, (index + 1) * hold) for index, (code, down) in enumerate(states)]


def _pwl(levels, hold=HOLD):
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        moment = index * hold
        points += [(moment, levels[index - 1]), (moment + EDGE, level)]
    return " ".join(f"{moment:.6g} {level:g}" for moment, level in points)


def stimulus(states=STATES, hold=HOLD):
    pins = {"pd": [down for _, down in states], "trim1": [int(code[0]) for code, _ in states],
            "trim0": [int(code[1]) for code, _ in states]}
    return "".join(f"v{pin}state {pin}state 0 pwl({_pwl(levels, hold)})\n" for pin, levels in pins.items())


def control(stop):
    return "\n".join(["option klu",
                      "* gear, because the kit's MOS switches can stop a trapezoidal run with 'timestep too small'",
                      "option method=gear",
                      f"save {' '.join(SAVED)}",
                      f"tran {STEP} {stop:.6e} 0 {STEP}",
                      *(f"let {line}" for line in DERIVED),
                      "set wr_singlescale",
                      "set wr_vecnames",
                      f"wrdata {FILE} {' '.join(WRITTEN)}"]) + "\n"


def average(time, values, start, stop):
    """Average from start to stop, both ends interpolated."""
    measure.check_span(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    sampled = np.interp(grid, time, values)
    return float(np.trapezoid(sampled, grid) / (stop - start))


def figures(table, plan=None):
    """Each stage's collector current ratio to code 01 for the other codes, the supply current with
    PD high, the least IREF headroom while PD is low, and the largest drift of a held state."""
    plan = plan or schedule()
    time = table["time"]
    held, drift, headroom = {}, {}, {}
    for code, down, start, stop in plan:
        for name in ("ic_driver", "ic_power", "i_supply"):
            late = average(time, table[name], stop - WINDOW, stop)
            early = average(time, table[name], stop - SETTLE_GAP - WINDOW, stop - SETTLE_GAP)
            held[code, down, name] = late
            if name.startswith("ic") and not down:
                if not late > 0:
                    raise measure.MeasureError(f"the {name[3:]} stage carries {late * 1e3:.4g} mA at code {code}")
                drift[f"{name} at {code}"] = 100 * abs(late / early - 1)
        if not down:
            for pin in ("headroom1", "headroom2"):
                headroom[f"{pin} at {code}"] = float(np.min(table[pin][(time >= start + EDGE) & (time <= stop)]))
    found = {}
    for stage in STAGES:
        reference = held.get(("01", 0, f"ic_{stage}"))
        if reference is None:
            raise measure.MeasureError("the plan holds no code 01 with PD low")
        for code in ("00", "10", "11"):
            if (code, 0, f"ic_{stage}") not in held:
                raise measure.MeasureError(f"the plan holds no code {code} with PD low")
            found[f"ratio_{code}_{stage}"] = held[code, 0, f"ic_{stage}"] / reference
        found[f"ic_{stage}_ma"] = 1e3 * reference
    off = [held[code, 1, "i_supply"] for code, down, _, _ in plan if down]
    if not off:
        raise measure.MeasureError("the plan holds no state with PD high")
    found["pd_supply_ua"] = 1e6 * off[-1]
    found["iref_headroom_mv"] = 1e3 * measure.worst(headroom, highest=False)[1]
    found["settle_pct"] = measure.worst(drift)[1]
    return found


def run(folder, header, netlist):
    plan = schedule()
    simulate(folder, "trim", deck(header, netlist, stimulus(), control(plan[-1][3]), TEMPLATE))
    table = measure.read_table(folder / FILE, WRITTEN)
    for name, value in figures(table, plan).items():
        benches.say(name, value)


def main():
    return command(run)


if __name__ == "__main__":
    sys.exit(main())
