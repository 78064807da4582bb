"""Each bench once at the crossings of the specification's ranges, outside the sign-off's corners."""

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

ROOT = kit.ROOT
CONFIG = ROOT / "signoff" / "cravel.toml"
CORE = ROOT / "build" / "netlist" / "cravel_core.spice"
OUTPUT = ROOT / "runs" / "crossings.csv"
FOLDER = ROOT / "build" / "crossings"

CROSSINGS = {
    "fast": {"process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "temp": 85, "vdd": 1.14},
    "slow_cold_high": {"process": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "temp": -20, "vdd": 1.26},
    "slow_bcs": {"process": "ss", "hbt": "wcs", "res": "bcs", "cap": "bcs", "temp": 85, "vdd": 1.14},
    "fast_wcs": {"process": "ff", "hbt": "bcs", "res": "wcs", "cap": "wcs", "temp": -20, "vdd": 1.26},
}

# figures each bench must print
FIGURES = {
    "sparam": ["s21_db", "s22_db", "s11_db", "mu_min", "mu_min_wiring", "ic_driver_ma", "ic_power_ma", "op_steps",
               "band_3db_low_ghz", "band_3db_high_ghz"],
    "drive": ["gain_db", "gain_settle_db"],
    "quiet": ["vout_pp_mv", "dc_power_mw"],
    "stress": ["vce_peak_v", "ic_drift_pct", "unit_current_ma"],
    "power": ["compression_db", "op1db_dbm", "pae_peak_pct", "psat_dbm", "gain_ss_db"],
}
ORDER = list(FIGURES)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$")
COLUMNS = ["crossing", "process", "hbt", "res", "cap", "temp_c", "vdd_v", "bench", "figure", "value", "row",
           "limit", "status", "folder", "reason"]
MINUTES = 30
CELLS = ("cravel_core", "cravel_bias")


class CrossingError(RuntimeError):
    pass


def conditions(name):
    if name not in CROSSINGS:
        raise CrossingError(f"unknown crossing {name!r}; the crossings are {', '.join(CROSSINGS)}")
    return CROSSINGS[name]


def benches(config=CONFIG):
    table = tomllib.loads(Path(config).read_text())
    found = {}
    for entry in table.get("bench", []):
        found[entry["name"]] = {"deck": ROOT / entry["deck"] if "deck" in entry else None,
                                "command": entry.get("command"), "post": entry.get("post"),
                                "minutes": entry.get("minutes", MINUTES)}
    return found


def limit_rows(config=CONFIG):
    """Spec rows of the configuration and its locked limits, by figure."""
    rows = []
    for path in (kit.LIMITS, Path(config)):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    found = {}
    for row in rows:
        found.setdefault(row["figure"], []).append(row)
    return found


def limit_row(rows, figure):
    """The row that holds a figure at every corner, else one stated at fewer corners."""
    candidates = [row for row in rows.get(figure, []) if "samples" not in row]
    if not candidates:
        return None
    candidates.sort(key=lambda row: ("corners" in row, bool(row.get("stretch"))))
    return candidates[0]


def judge(row, value):
    if row is None:
        return "", "", "no row"
    bounds = []
    met = True
    if "min" in row:
        bounds.append(f"min {row['min']:g}")
        met = met and value >= row["min"]
    if "max" in row:
        bounds.append(f"max {row['max']:g}")
        met = met and value <= row["max"]
    status = "met" if met else "missed"
    if row.get("stretch"):
        status += " (stretch)"
    if "corners" in row:
        status += f" (row stated at {', '.join(row['corners'])})"
    return row["name"], " ".join(bounds), status


def deck_text(deck, point, core, name):
    """A bench deck with the crossing's models and the core netlist, its includes made absolute."""
    deck = Path(deck)
    if not deck.is_file():
        raise CrossingError(f"no deck at {deck}")
    core = Path(core)
    if not core.is_file():
        raise CrossingError(f"no core netlist at {core}; run make netlists")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CrossingError(f"{deck} has no title line")
    header = [f"{lines[0]} (crossing {name})"] + kit.model_lines(dict(point)) + [
        ".option seed=1", f".include {core.resolve()}"]
    kit_root = Path(os.environ["PDK_ROOT"]).resolve() if os.environ.get("PDK_ROOT") else None
    body, skipping = [], False
    for line in lines[1:]:
        words = line.lower().split()
        # the header carries models, temperature, vdd and cells, so the deck's own copies are dropped
        if words and words[0] == ".subckt" and len(words) > 1 and words[1] in CELLS:
            skipping = True
        if skipping:
            skipping = not (words and words[0] == ".ends")
            continue
        if words and (words[0] in (".lib", ".temp") or re.match(r"\.param\s+vdd\s*=", line.strip(), re.I)):
            continue
        if words and words[0] == ".include" and len(words) == 2:
            target = Path(line.split()[1].strip("'\""))
            if not target.is_absolute():
                target = (deck.parent / target).resolve()
            if not target.is_file():
                raise CrossingError(f"{deck} includes {target}, which is not there")
            if target.name == core.name or (kit_root and target.is_relative_to(kit_root)):
                continue
            line = f".include {target}"
        body.append(line)
    return "\n".join(header + body) + "\n"


def figures(text, source):
    """'name = number' figures of a log; a figure that is not a finite number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word, rest = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise CrossingError(f"{source}: {name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{source}: {name} is {word}{rest}")
        found.setdefault(name, []).append(value)
    return found


def bench_figures(bench, text, source):
    found = figures(text, source)
    missing = [name for name in FIGURES.get(bench, []) if name not in found]
    if missing:
        raise CrossingError(f"{source}: no {', '.join(missing)}")
    return found


def post_command(post, folder):
    words = shlex.split(post)
    if words and words[0] == "python3":
        words[0] = sys.executable
    return words + [str(folder)]


def run_one(bench, name, core, folder, config=CONFIG):
    """Runs one bench at one crossing; returns (figures, folder, seconds) or raises CrossingError."""
    entry = benches(config).get(bench)
    if entry is None:
        raise CrossingError(f"no bench {bench!r} in {config}")
    point = conditions(name)
    run_folder = Path(folder) / name / bench
    start = time.monotonic()
    if entry["deck"] is None and not entry["command"]:
        raise CrossingError(f"bench {bench} has neither a deck nor a command")
    try:
        if entry["deck"] is not None:
            text = deck_text(entry["deck"], point, core, name)
            log = kit.run(text, run_folder, "run", timeout=60 * entry["minutes"])
        else:
            log = run_command(entry, point, core, run_folder, name)
    except kit.SimulationError as error:
        raise CrossingError(str(error)) from None
    if entry["post"]:
        done = subprocess.run(post_command(entry["post"], run_folder.resolve()), cwd=ROOT, capture_output=True,
                              text=True, env=dict(os.environ, SIGNOFF_DIR=str(run_folder.resolve())))
        (run_folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            reason = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
            raise CrossingError(f"post script failed: {reason}")
        log += "\n" + done.stdout
    found = bench_figures(bench, log, run_folder)
    return found, run_folder, time.monotonic() - start


def run_command(entry, point, core, folder, name):
    """A command bench, given the header and netlist files that the sign-off would give it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit._spiceinit(folder)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* crossing {name}"] + kit.model_lines(dict(point)) + [".option seed=1"]) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(Path(core).resolve()), SIGNOFF_CORNER=name,
                       SIGNOFF_PROCESS=point["process"], SIGNOFF_RES=point["res"], SIGNOFF_CAP=point["cap"],
                       SIGNOFF_HBT=point["hbt"], SIGNOFF_VDD=f"{point['vdd']:g}",
                       SIGNOFF_TEMP=f"{point['temp']:g}", SIGNOFF_SEED="", SPICE_USERINIT_DIR=str(folder),
                       OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entry["command"]], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60 * entry["minutes"])
    except subprocess.TimeoutExpired:
        raise CrossingError(f"the command ran past its {entry['minutes']} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
        raise CrossingError(f"command failed: {reason}")
    return log


def rows_of(bench, name, outcome, rows):
    point = conditions(name)
    common = [name, point["process"], point["hbt"], point["res"], point["cap"], f"{point['temp']:g}",
              f"{point['vdd']:g}", bench]
    if isinstance(outcome, Exception):
        folder = getattr(outcome, "folder", "")
        return [common + ["", "", "", "", "failed", folder, str(outcome)]]
    found, folder, _ = outcome
    wanted = FIGURES.get(bench, [])
    names = wanted + sorted(set(found) - set(wanted))
    folder = Path(folder).resolve()
    shown = str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)
    table = []
    for figure in names:
        row = limit_row(rows, f"{bench}.{figure}")
        for value in found[figure]:
            row_name, bound, status = judge(row, value)
            table.append(common + [figure, f"{value:.6g}", row_name, bound, status, shown, ""])
    return table


def read_existing(path):
    path = Path(path)
    if not path.is_file():
        return []
    lines = path.read_text().splitlines()
    reader = csv.reader(line for line in lines if not line.startswith("#"))
    header = next(reader, None)
    if header != COLUMNS:
        return []
    return list(reader)


def write(path, rows, command, columns=COLUMNS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cravel.crossings")
    parser.add_argument("--core", default=str(CORE), help="core netlist, the schematic's by default")
    parser.add_argument("--bench", nargs="*", default=ORDER)
    parser.add_argument("--crossing", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    for bench in options.bench:
        if bench not in FIGURES:
            parser.error(f"unknown bench {bench!r}; the benches are {', '.join(FIGURES)}")
    for name in options.crossing:
        if name not in CROSSINGS:
            parser.error(f"unknown crossing {name!r}; the crossings are {', '.join(CROSSINGS)}")
    core = Path(options.core)
    if not core.is_file():
        print(f"error: no core netlist at {core}; run make netlists", file=sys.stderr)
        return 1

    # power last, after every other bench has finished
    order = [bench for bench in ORDER if bench in options.bench]
    waves = [[bench for bench in order if bench != "power"], [bench for bench in order if bench == "power"]]
    rows = limit_rows()
    outcomes = {}

    def attempt(job):
        bench, name = job
        try:
            outcome = run_one(bench, name, core, options.folder)
            print(f"{name} {bench}: {outcome[2]:.0f} s", flush=True)
            return job, outcome
        except CrossingError as error:
            error.folder = str(Path(options.folder) / name / bench)
            print(f"{name} {bench}: failed, {error}", flush=True)
            return job, error

    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        for wave in waves:
            jobs = [(bench, name) for bench in wave for name in options.crossing]
            for job, outcome in pool.map(attempt, jobs):
                outcomes[job] = outcome

    table = []
    for bench in order:
        for name in options.crossing:
            table += rows_of(bench, name, outcomes[bench, name], rows)

    # benches and crossings not rerun keep their rows
    rerun = {(row[0], row[7]) for row in table}
    kept = [row for row in read_existing(options.output) if (row[0], row[7]) not in rerun]
    position = {(name, bench): index for index, (bench, name) in
                enumerate((bench, name) for bench in ORDER for name in CROSSINGS)}
    merged = sorted(kept + table, key=lambda row: position.get((row[0], row[7]), len(position)))
    command = "make crossings (python3 -m cravel.crossings)"
    if core.resolve() != CORE.resolve():
        shown = core.resolve().relative_to(ROOT) if core.resolve().is_relative_to(ROOT) else core
        command += f" on the core netlist {shown}"
    write(options.output, merged, command)

    failed = [row for row in table if row[12] == "failed"]
    for row in failed:
        print(f"FAILED {row[0]} {row[7]}: {row[14]}", file=sys.stderr)
    for row in table:
        if row[12].startswith("missed"):
            print(f"{row[12]}: {row[0]} {row[7]}.{row[8]} = {row[9]} against {row[11]} ({row[10]})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
