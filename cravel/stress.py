"""Stress bench at one corner, run by the sign-off as a command bench.

Full drive with the nominal reference current and with 10 % more run side by side, one thread
each, in folders of their own. Where the sign-off sets a trim code (SIGNOFF_TRIM) only the nominal
run is made, at that code.
"""

import concurrent.futures
import functools
import sys
from pathlib import Path

from . import benches
from .power import command, deck, simulate, transient

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "stress.sp"
# Four thermal time constants of a unit. At ff_cold and -20 C a 30 ns run moved no
# figure by more than 0.2 % against this length.
STOP = 20e-9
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


def stimulus(name, code):
    return f".param iref_scale = {SCALES[name]}\n" + benches.trim_parameters(code)


def one(folder, header, netlist, name, code):
    part = folder / name
    part.mkdir(exist_ok=True)
    file = f"stress_{name}.txt"
    text = deck(header, netlist, stimulus(name, code), transient(STOP, SAVED, DERIVED, WRITTEN, file), TEMPLATE)
    simulate(part, name, text)
    return part / file


def run(folder, header, netlist, code=None):
    names = list(SCALES) if code is None else ["nominal"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        runs = {name: pool.submit(one, folder, header, netlist, name, code or benches.DEFAULT_TRIM) for name in names}
        files = {name: run.result() for name, run in runs.items()}
    benches.stress(folder, files)


def main():
    try:
        code = benches.trim_from_environment()
    except benches.TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return command(functools.partial(run, code=code))


if __name__ == "__main__":
    sys.exit(main())
