"""Stress bench at one corner, run by the sign-off as a command bench.

Full drive with the nominal reference current and with 10 % more run side by side, one thread
each, in folders of their own.
"""

import concurrent.futures
import sys
from pathlib import Path

from . import benches
from .power import command, deck, simulate, transient

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "stress.sp"
STOP = 30e-9
SCALES = {"nominal": 1.0, "raised": 1.1}
SAVED = ["v(xdut.dc)", "v(xdut.de)", "v(xdut.pc)", "v(xdut.pe)", "v(xdut.db)", "v(xdut.pb)",
         "i(l.xdut.xlst1.l0)", "i(l.xdut.xlst2.l0)"]
DERIVED = ["vce_driver = v(xdut.dc) - v(xdut.de)",
           "vce_power = v(xdut.pc) - v(xdut.pe)",
           "vbe_driver = v(xdut.db) - v(xdut.de)",
           "vbe_power = v(xdut.pb) - v(xdut.pe)",
           "ic_driver = -i(l.xdut.xlst1.l0)",
           "ic_power = -i(l.xdut.xlst2.l0)"]
WRITTEN = ["vce_driver", "vce_power", "vbe_driver", "vbe_power", "ic_driver", "ic_power"]


def one(folder, header, netlist, name):
    part = folder / name
    part.mkdir(exist_ok=True)
    file = f"stress_{name}.txt"
    text = deck(header, netlist, f".param iref_scale = {SCALES[name]}\n",
                transient(STOP, SAVED, DERIVED, WRITTEN, file), TEMPLATE)
    simulate(part, name, text)
    return part / file


def run(folder, header, netlist):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SCALES)) as pool:
        runs = {name: pool.submit(one, folder, header, netlist, name) for name in SCALES}
        files = {name: run.result() for name, run in runs.items()}
    benches.stress(folder, files)


def main():
    return command(run)


if __name__ == "__main__":
    sys.exit(main())
