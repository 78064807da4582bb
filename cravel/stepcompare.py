"""The long transients at two time steps: every printed figure side by side, and each run's CPU time."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import crossings

ROOT = crossings.ROOT
OUTPUT = ROOT / "runs" / "step_compare.csv"
FOLDER = ROOT / "build" / "step_compare"
STEPS = ("0.25p", "0.5p")
BUILT = ("build/netlist", "build/layout")
STEP_LINE = re.compile(r'^STEP = "[^"\n]*"$', re.M)

# bench, corner, --at and the most ngspice runs that the bench keeps going at once
# (the model's driver and check runs can overlap its three power parts)
RUNS = [("model", "ss_hot", None, 5),
        ("stress", "ff_cold", "temp=-20", 2),
        ("power", "ss_hot", None, 1)]


class CompareError(RuntimeError):
    pass


def copy_tree(destination):
    """The project's tracked files as they stand, with the built netlists and layout."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    if listed.returncode != 0:
        raise CompareError(f"git ls-files failed: {listed.stderr.strip()}")
    if destination.exists():
        shutil.rmtree(destination)
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (destination / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, destination / name)
    for name in BUILT:
        if not (ROOT / name).is_dir():
            raise CompareError(f"no {name}; run make netlists layout first")
        shutil.copytree(ROOT / name, destination / name)


def set_step(text, step):
    if len(STEP_LINE.findall(text)) != 1:
        raise CompareError("cravel/power.py does not hold exactly one STEP line")
    return STEP_LINE.sub(f'STEP = "{step}"', text)


def revision():
    """The commit of the tree, and the tracked files changed since, which the copies carry."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "diff", "--name-only", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    text = f"commit {head.stdout.strip() or 'unknown'}"
    if changed.stdout.split():
        text += f" with uncommitted changes to {' '.join(changed.stdout.split())}"
    return text


class Budget:
    """Runs start only while their ngspice processes fit under the limit."""

    def __init__(self, limit):
        self.limit = limit
        self.used = 0
        self.condition = threading.Condition()

    def take(self, count):
        count = min(count, self.limit)
        with self.condition:
            self.condition.wait_for(lambda: self.used + count <= self.limit)
            self.used += count
        return count

    def give(self, count):
        with self.condition:
            self.used -= count
            self.condition.notify_all()


def simulate(tree, bench, corner, at, out):
    """One signoff sim run; the CPU seconds of every process it started, from its own rusage."""
    command = ["signoff", "sim", "signoff/cravel.toml", bench, "--corner", corner, "--samples", "0"]
    command += ["--at", at] if at else []
    command += ["--out", str(out)]
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise CompareError(f"{' '.join(command)} exited with {process.returncode} (log {out.parent / out.name}.log)")
    return usage.ru_utime + usage.ru_stime


def figures(out, bench):
    """Every 'name = number' figure in the bench's one command log; repeated names get their index."""
    logs = sorted((Path(out) / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise CompareError(f"{out}: {len(logs)} command logs of {bench}, not one")
    try:
        found = crossings.figures(logs[0].read_text(errors="replace"), str(logs[0]))
    except crossings.CrossingError as error:
        raise CompareError(str(error)) from None
    if not found:
        raise CompareError(f"{logs[0]}: no figures")
    table = {}
    for name, values in found.items():
        for index, value in enumerate(values):
            table[name if len(values) == 1 else f"{name}[{index}]"] = value
    return table


def compare(bench, where, first, second, cpu):
    """Rows of one bench at one place: each figure at both steps and its change, then the CPU minutes."""
    missing = sorted(set(first) ^ set(second))
    if missing:
        raise CompareError(f"{bench} {where}: {', '.join(missing)} printed at one step only")
    rows = [[bench, where, name, f"{first[name]:.6g}", f"{second[name]:.6g}", f"{second[name] - first[name]:+.4g}"]
            for name in first]
    rows.append([bench, where, "cpu_min", f"{cpu[0] / 60:.1f}", f"{cpu[1] / 60:.1f}", f"{(cpu[1] - cpu[0]) / 60:+.1f}"])
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cravel.stepcompare")
    parser.add_argument("--steps", nargs=2, default=list(STEPS))
    parser.add_argument("--bench", nargs="*", default=[run[0] for run in RUNS])
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice processes at once")
    options = parser.parse_args(arguments)
    runs = [run for run in RUNS if run[0] in options.bench]
    unknown = set(options.bench) - {run[0] for run in RUNS}
    if unknown:
        parser.error(f"unknown bench {', '.join(sorted(unknown))}; the benches are {', '.join(run[0] for run in RUNS)}")

    folder = Path(options.folder).resolve()
    source = revision()
    try:
        trees = {}
        for step in options.steps:
            tree = folder / f"step_{step}"
            copy_tree(tree)
            power = tree / "cravel" / "power.py"
            power.write_text(set_step(power.read_text(), step))
            trees[step] = tree
    except (CompareError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    budget = Budget(options.jobs)

    def one(step, bench, corner, at, weight):
        taken = budget.take(weight)
        try:
            out = folder / "out" / f"{bench}_{step}"
            return simulate(trees[step], bench, corner, at, out), out
        finally:
            budget.give(taken)

    with ThreadPoolExecutor(max_workers=len(runs) * len(options.steps)) as pool:
        started = {(step, run[0]): pool.submit(one, step, *run) for run in runs for step in options.steps}
    rows, failed = [], []
    for bench, corner, at, _ in runs:
        where = corner + (f" {at}" if at else "")
        try:
            done = [started[(step, bench)].result() for step in options.steps]
            values = [figures(out, bench) for _, out in done]
            rows += compare(bench, where, *values, [cpu for cpu, _ in done])
        except (CompareError, OSError) as error:
            failed.append(f"{bench}: {error}")
    for line in failed:
        print(f"error: {line}", file=sys.stderr)
    if failed:
        return 1

    command = (f"make step-compare (python3 -m cravel.stepcompare --steps {' '.join(options.steps)}) "
               f"on {source}")
    columns = ["bench", "where", "figure", *(f"step_{step}" for step in options.steps), "change"]
    crossings.write(options.output, rows, command, columns)
    for row in rows:
        print(",".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
