"""Power bench of the whole driver at one corner, run by the sign-off as a command bench.

It runs at trim code 01 unless the sign-off sets trim (SIGNOFF_TRIM).
"""

import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import benches, measure

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "power.sp"
STEP = "0.25p"
FAILURES = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def deck(header, netlist, stimulus, control, template=TEMPLATE):
    """The bench deck with the sign-off's header and cells, one stimulus and one control section."""
    lines = template.read_text().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{template} does not end with .end")
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:-1]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            line = f".include {(template.parent / words[1]).resolve()}"
        text.append(line)
    text += [stimulus.rstrip("\n"), ".control", "set num_threads=1", control.rstrip("\n"), ".endc", ".end"]
    return "\n".join(text) + "\n"


def simulate(folder, name, text):
    """Runs one deck in batch mode and returns its log; a failed run raises SimulationError."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    words = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {result.returncode}")
    check_log(words, log)
    return words


def check_log(words, log):
    failure = FAILURES.search(words)
    if failure:
        end = words.find("\n", failure.end())
        line = words[words.rfind("\n", 0, failure.start()) + 1:end if end >= 0 else len(words)]
        raise SimulationError(f"{log}: {line.strip()}")


def transient(stop, saved, derived, written, file):
    """Control lines of one transient on KLU, which writes its waveforms to file."""
    return "\n".join(["option klu",
                      f"save {' '.join(saved)}",
                      f"tran {STEP} {stop:.6e} 0 {STEP}",
                      *(f"let {line}" for line in derived),
                      "set wr_singlescale",
                      "set wr_vecnames",
                      f"wrdata {file} {' '.join(written)}"]) + "\n"


def small_signal(folder, header, netlist, trim):
    """Transducer gain in dB at 60 GHz and group delay in s from an ac run at the operating point."""
    control = ("ac lin 3 59e9 61e9\n"
               "let response = 2*v(rfout)\n"
               "let gain_ac_db = db(response[1])\n"
               "let delay_ac_ps = -1e12*ph(response[2]/response[0])/(2*pi*2e9)\n"
               "print gain_ac_db\n"
               "print delay_ac_ps\n")
    log = simulate(folder, "smallsignal", deck(header, netlist, trim + "vamplitude amplitude 0 0", control))
    values = []
    for name in ("gain_ac_db", "delay_ac_ps"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        try:
            values.append(float(found[0]) if len(found) == 1 else math.nan)
        except ValueError:
            values.append(math.nan)
        if not math.isfinite(values[-1]):
            raise SimulationError(f"{folder / 'smallsignal.log'}: no single {name} line with a number")
    return values[0], values[1] * 1e-12


def run(folder, header, netlist, code=benches.DEFAULT_TRIM):
    trim = benches.trim_parameters(code)
    print(f"trim code {code}")
    gain, delay = small_signal(folder, header, netlist, trim)
    benches.say("gain_ac_db", gain)
    benches.say("delay_ac_ps", delay * 1e12)

    # placement ramp
    points, start, stop = benches.ramp_plan(gain)
    control = transient(stop, ["v(emf)", "v(rfout)"], [], ["v(emf)", "v(rfout)"], "ramp.txt")
    simulate(folder, "ramp", deck(header, netlist, trim + benches.pwl_text(points), control))
    table = measure.read_table(folder / "ramp.txt", ["v(emf)", "v(rfout)"])
    at_four, at_one, at_backoff = benches.ramp_points_of_interest(table, start, stop, delay)
    benches.say("ramp_4dbm_input_dbm", at_four)
    benches.say("ramp_op1db_input_dbm", at_one)
    if at_backoff is None:
        print(f"ramp_backoff_input_dbm = nan (OP1dB - {benches.BACKOFF:g} dB out lies below the ramp)")
    else:
        benches.say("ramp_backoff_input_dbm", at_backoff)

    # held sweep
    levels = benches.sweep_schedule(benches.place_levels(at_four, at_one, at_backoff))
    benches.write_schedule(folder / benches.SCHEDULE_FILE, levels)
    control = transient(levels[-1].stop, ["v(emf)", "v(rfout)", "v(rfin)", "v(vccdut)", "i(vammvcc)", "i(vammref1)", "i(vammref2)"],
                        ["idc = i(vammvcc) + i(vammref1) + i(vammref2)", "pdc = v(vccdut)*idc",
                         "pin = v(rfin)*(v(emf) - v(rfin))/50"],
                        ["v(emf)", "v(rfout)", "pdc", "idc", "pin"], "power.txt")
    simulate(folder, "sweep", deck(header, netlist, trim + benches.pwl_text(benches.sweep_points(levels)), control))
    benches.power(folder, levels)


def command(run, failures=(SimulationError, measure.MeasureError)):
    """Runs a command bench in the sign-off's folder with its header and cells; 1 on a failure, 2 outside it."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; the sign-off runs this bench", file=sys.stderr)
        return 2
    try:
        run(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except failures as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main():
    try:
        code = benches.trim_from_environment() or benches.DEFAULT_TRIM
    except benches.TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return command(functools.partial(run, code=code))


if __name__ == "__main__":
    sys.exit(main())
