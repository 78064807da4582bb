"""Kit model cards and ngspice runs for the design scripts (solver, load-pull)."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cravel.limits.toml"


class SimulationError(RuntimeError):
    pass


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = {
            "process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
            "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"), "hbt": entry.get("hbt", "typ"),
        }
    return found


def corner(name):
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(table)}")
    return table[name]


def model_lines(name):
    """The .lib lines that load the kit's models at a corner."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SimulationError(f"no ihp-sg13g2 ngspice models under {pdk}")
    point = corner(name)
    process = point["process"]
    sections = {
        "MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{point['res']}",
        "CAP": f"cap_{point['cap']}", "HBT": f"hbt_{point['hbt']}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    return lines + [f".temp {point['temp']:g}", f".param vdd={point['vdd']:g}"]


def _spiceinit(folder):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(pdk.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run"):
    """Run one deck text in its own folder with one thread; returns the log text.

    ngspice reports many failures on stdout with exit code 0, so the log is
    searched for them as well. An operating point that needed gmin or source
    stepping is not a failure here; the sparam bench reports it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log
