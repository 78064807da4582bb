"""Quiet bench at one corner or mismatch sample, run by the sign-off as a command bench."""

import os
import sys
from pathlib import Path

import numpy as np

from . import benches, measure
from .power import command, deck, simulate

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "quiet.sp"
FREQUENCY = 60e9
STEP = "0.5p"
FILE = "quiet.txt"

# The supply steps up at 1 ns. A mismatch sample is judged on its quiescent power
# alone, read before the step, so its run stops there.
STOP = 20e-9
SAMPLE_STOP = 1e-9
POWER_WINDOW = (0.5e-9, 1e-9)
SWING_WINDOW = (18e-9, 20e-9)

SAVED = ["v(rfout)", "v(vccdut)", "i(vammvcc)", "i(vammref1)", "i(vammref2)"]
WRITTEN = ["v(rfout)", "pdc"]


def is_sample(environment=os.environ):
    """The sign-off sets SIGNOFF_SEED for a mismatch sample and leaves it empty at a corner."""
    return bool(environment.get("SIGNOFF_SEED", "").strip())


def control(stop):
    return "\n".join(["option klu",
                      f"save {' '.join(SAVED)}",
                      f"tran {STEP} {stop:.6e} 0 {STEP}",
                      "let pdc = v(vccdut)*(i(vammvcc) + i(vammref1) + i(vammref2))",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      f"wrdata {FILE} {' '.join(WRITTEN)}"]) + "\n"


def peak_to_peak(time, values, start, stop):
    """Largest minus smallest value from start to stop, both ends interpolated."""
    measure.check_span(time, start, stop)
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return float(np.ptp(np.concatenate([inside, ends])))


def figures(table, sample):
    found = {"dc_power_mw": 1e3 * measure.mean(table["time"], table["pdc"], *POWER_WINDOW, FREQUENCY)}
    if not sample:
        found["vout_pp_mv"] = 1e3 * peak_to_peak(table["time"], table["v(rfout)"], *SWING_WINDOW)
    return found


def run(folder, header, netlist):
    sample = is_sample()
    simulate(folder, "quiet", deck(header, netlist, "", control(SAMPLE_STOP if sample else STOP), TEMPLATE))
    table = measure.read_table(folder / FILE, WRITTEN)
    for name, value in figures(table, sample).items():
        benches.say(name, value)


def main():
    return command(run)


if __name__ == "__main__":
    sys.exit(main())
