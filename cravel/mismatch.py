"""Power bench figures of each mismatch sample, gathered from a signoff sim folder."""

import argparse
import re
import sys
from pathlib import Path

from . import crossings

ROOT = crossings.ROOT
OUTPUT = ROOT / "runs" / "mismatch_power.csv"
FIGURES = ("compression_db", "op1db_dbm", "pae_peak_pct", "gain_ss_db", "dc_power_quiescent_mw")
COLUMNS = ["sample", "figure", "value", "row", "limit", "status", "folder"]
SAMPLE = re.compile(r"^(?P<corner>[a-z0-9_]+?)(_sample_(?P<number>\d+))?$")


class MismatchError(RuntimeError):
    pass


def runs(folder):
    """(label, run folder) of the nominal run and each sample, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MismatchError(f"{folder}: no such folder")
    found = []
    for run in folder.iterdir():
        match = SAMPLE.match(run.name) if run.is_dir() else None
        if not match:
            continue
        number = match.group("number")
        found.append((int(number) if number else 0, "nominal" if number is None else f"sample {number}", run))
    if not found:
        raise MismatchError(f"{folder}: no run folders")
    return [(label, run) for _, label, run in sorted(found)]


def sample_figures(run):
    log = Path(run) / "command.log"
    if not log.is_file():
        raise MismatchError(f"{log}: no bench log")
    try:
        found = crossings.figures(log.read_text(errors="replace"), str(log))
    except crossings.CrossingError as error:
        raise MismatchError(str(error)) from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MismatchError(f"{log}: no {', '.join(missing)}")
    return {name: found[name][-1] for name in FIGURES}


def table(folder):
    limits = crossings.limit_rows()
    rows = []
    for label, run in runs(folder):
        values = sample_figures(run)
        for name in FIGURES:
            row, bound, status = crossings.judge(crossings.limit_row(limits, f"power.{name}"), values[name])
            rows.append([label, name, f"{values[name]:.6g}", row, bound, status, run.name])
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cravel.mismatch")
    parser.add_argument("folder", help="the power bench's folder of a signoff sim run with samples")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--command", default="make mismatch-power", help="the command named in the first line")
    options = parser.parse_args(arguments)
    try:
        rows = table(options.folder)
    except MismatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    crossings.write(options.output, rows, options.command, COLUMNS)
    for row in rows:
        if row[5].startswith("missed"):
            print(f"{row[0]}: {row[1]} = {row[2]} missed {row[3]} ({row[4]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
