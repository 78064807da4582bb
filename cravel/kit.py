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


KIT_MODELS = {"ihp-sg13g2": Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DEVICE_SECTIONS = ("typ", "bcs", "wcs")


def kit_name():
    return tomllib.loads(LIMITS.read_text())["kit"]


def crossing(definition):
    """A point outside the locked corners: process, res, cap, hbt, vdd and temp, and the kit."""
    known = {"kit", "process", "res", "cap", "hbt", "vdd", "temp"}
    extra = set(definition) - known
    if extra:
        raise SimulationError(f"unknown key {', '.join(sorted(extra))} in a crossing")
    missing = sorted(known - {"kit"} - set(definition))
    if missing:
        raise SimulationError(f"a crossing needs {', '.join(missing)}")
    kit = definition.get("kit", kit_name())
    if kit not in KIT_MODELS:
        raise SimulationError(f"unknown kit {kit!r}; the kits are {', '.join(KIT_MODELS)}")
    if definition["process"] not in PROCESSES:
        raise SimulationError(f"unknown process {definition['process']!r}")
    for device in ("res", "cap", "hbt"):
        if definition[device] not in DEVICE_SECTIONS:
            raise SimulationError(f"unknown {device} section {definition[device]!r}")
    try:
        vdd, temp = float(definition["vdd"]), float(definition["temp"])
    except (TypeError, ValueError):
        raise SimulationError("vdd and temp of a crossing must be numbers") from None
    return {"kit": kit, "process": definition["process"], "vdd": vdd, "temp": temp,
            "res": definition["res"], "cap": definition["cap"], "hbt": definition["hbt"]}


def model_lines(name):
    """The .lib lines that load the kit's models at a corner (by name) or at a crossing (a mapping)."""
    if isinstance(name, str):
        point = dict(corner(name), kit=kit_name())
    else:
        point = crossing(name)
    if point["kit"] not in KIT_MODELS:
        raise SimulationError(f"unknown kit {point['kit']!r}; the kits are {', '.join(KIT_MODELS)}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(pdk) / KIT_MODELS[point["kit"]]
    if not folder.is_dir():
        raise SimulationError(f"no {point['kit']} ngspice models under {pdk}")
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


def run(deck, folder, name="run", timeout=None):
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
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice on {path} ran past its {timeout:g} s time-out") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log
