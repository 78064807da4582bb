"""The power and sparam benches at tt for each trim code, gathered into runs/modes.csv."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, crossings, power, stepcompare

ROOT = crossings.ROOT
OUTPUT = ROOT / "runs" / "modes.csv"
FOLDER = ROOT / "build" / "modes"
CONFIG = "signoff/cravel.toml"
CORNER = "tt"
CODES = benches.TRIM_CODES

# figures of each bench, in the record's column order
FIGURES = {
    "sparam": ("s21_db", "ic_driver_ma", "ic_power_ma"),
    "power": ("gain_ss_db", "compression_db", "op1db_dbm", "pae_peak_pct", "psat_dbm", "dc_power_quiescent_mw",
              "backoff_output_dbm", "pae_backoff_pct"),
}
LOGS = {"sparam": ("run.log", "post.log"), "power": ("command.log",)}
COLUMNS = ["code", *(name for names in FIGURES.values() for name in names)]
TRIM_LINE = re.compile(r"^trim code (\S+)$", re.M)


class ModesError(RuntimeError):
    pass


def command(bench, code, out):
    # the sign-off takes the code as a number, so 00 and 01 go as 0 and 1
    return ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--at", f"trim={int(code)}", "--samples", "0",
            "-j", "1", "--out", str(out)]


def simulate(bench, code, folder):
    """One signoff sim run in its own folder; the CPU seconds of every process that it started."""
    out = Path(folder) / f"{bench}_{code}"
    words = command(bench, code, out)
    log = out.parent / f"{out.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    # signoff sim also exits with 1 where a row misses its limit at a code that the
    # sign-off never judges, so 1 is let through. The figures are then read from the
    # bench's own logs, which a failed run leaves with an error or without its figures.
    exit_code = os.waitstatus_to_exitcode(status)
    if exit_code not in (0, 1):
        raise ModesError(f"{' '.join(words)} exited with {exit_code} (log {log})")
    if exit_code == 1:
        print(f"note: signoff sim exited with 1 for {bench} at code {code}; {log} names the rows")
    return usage.ru_utime + usage.ru_stime


def run_folder(out, bench):
    """The one corner folder that signoff sim left for a bench."""
    found = sorted(path for path in (Path(out) / "spec" / bench).glob(f"{CORNER}*") if path.is_dir())
    if len(found) != 1:
        raise ModesError(f"{Path(out) / 'spec' / bench}: {len(found)} run folders at {CORNER}, one expected")
    return found[0]


def read_figures(folder, bench, code):
    """The bench's figures in one run folder, checked for the trim code that the run names."""
    text = ""
    for name in LOGS[bench]:
        path = Path(folder) / name
        if not path.is_file():
            raise ModesError(f"{path}: no bench log")
        text += path.read_text(errors="replace") + "\n"
    try:
        power.check_log(text, str(folder))
    except power.SimulationError as error:
        raise ModesError(str(error)) from None
    codes = TRIM_LINE.findall(text)
    if codes != [code]:
        raise ModesError(f"{folder}: trim code lines {codes}, one of {code} expected")
    try:
        found = crossings.figures(text, str(folder))
    except crossings.CrossingError as error:
        raise ModesError(str(error)) from None
    values = {}
    for name in FIGURES[bench]:
        if len(found.get(name, [])) != 1:
            raise ModesError(f"{folder}: {len(found.get(name, []))} lines of {name}, one expected")
        values[name] = found[name][0]
    return values


def record(folder):
    """One row of figures for each code, from the runs under folder."""
    rows = []
    for code in CODES:
        values = {}
        for bench in FIGURES:
            values |= read_figures(run_folder(Path(folder) / f"{bench}_{code}", bench), bench, code)
        rows.append([code] + [f"{values[name]:.6g}" for name in COLUMNS[1:]])
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cravel.modes")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("-j", "--jobs", type=int, default=4, help="power runs at once")
    options = parser.parse_args(arguments)
    folder = Path(options.folder).resolve()
    source = stepcompare.revision()

    # the four power runs side by side, then the short sparam runs one at a time
    failed, cpu = [], {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        started = {code: pool.submit(simulate, "power", code, folder) for code in CODES}
    for code in CODES:
        try:
            cpu["power", code] = started[code].result()
        except (ModesError, OSError) as error:
            failed.append(f"power at {code}: {error}")
    for code in CODES:
        try:
            cpu["sparam", code] = simulate("sparam", code, folder)
        except (ModesError, OSError) as error:
            failed.append(f"sparam at {code}: {error}")
    try:
        rows = [] if failed else record(folder)
    except (ModesError, OSError) as error:
        failed.append(str(error))
    for line in failed:
        print(f"error: {line}", file=sys.stderr)
    if failed:
        return 1

    crossings.write(options.output, rows, f"make modes (python3 -m cravel.modes) on {source}", COLUMNS)
    print(",".join(COLUMNS))
    for row in rows:
        print(",".join(row))
    for (bench, code), seconds in cpu.items():
        print(f"{bench} at code {code}: {seconds / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
