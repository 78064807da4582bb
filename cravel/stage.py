import argparse
import re
import sys
from pathlib import Path

from cravel import kit

ROOT = Path(__file__).resolve().parent.parent
PASSIVES = ROOT / "netlist" / "passives.spice"
CORE = ROOT / "build" / "netlist" / "cravel_core.spice"
TOUCHSTONE = ROOT / "build" / "touchstone"
RUNS = ROOT / "build" / "stage"

CORE_PORTS = ("VCC GND IREF1 IREF2 PD TRIM1 TRIM0 DIN DX3 DX1 DB DC DE PIN PX3 PX1 PB PC PE DV").split()

# wiring of the drawn core, from its straps, bars and stacks at about 0.5 pH
# per um. A strap fed at its middle with current drawn along it counts each half
# at half its length, the halves in parallel; one fed from an end counts at half
# its length. DB, DC, PB and PC are TopMetal2 pads above their straps. Each row's
# emitter bar has its own pad at its middle, and the two pads of an array are
# joined to ground outside the core, each through about 2.5 pH of via stack
# (a 6 um square column 10 um tall, from the partial inductance of a bar,
# 2e-7 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l)).
STAGES = {
    "driver": {
        "prefix": "D",
        "units": 8,
        "reference": "IREF1",
        "current": 1.17e-3,
        # bias feed from the ballast: 113 ohm at 60 GHz, 0.6 ohm at DC
        "choke": 300e-12,
        "wiring": {
            "base": 6e-12,  # two 35 um Metal5 straps fed at the input end, 14 um join bar, 3 um stack
            "collector": 2.5e-12,  # 31 um TopMetal1 strap fed at its middle (1.9 pH), 8 TopVia2 to the pad
            "emitter": 2.5e-12,  # two 30 um bars fed at their middles (0.9 pH), unit stacks, two ground stacks
        },
    },
    "power": {
        "prefix": "P",
        "units": 16,
        "reference": "IREF2",
        "current": 1.95e-3,
        # the ballast loads the joined bases directly: a choke here ends the capacitive-X1 branch
        # below three times the collector wiring, so no set is kept
        "choke": None,
        "wiring": {
            "base": 9.5e-12,  # two 62 um Metal5 straps fed at the input end, 14 um join bar, 3 um stack
            "collector": 4e-12,  # 58 um TopMetal1 strap fed at its middle (3.6 pH), 8 TopVia2 to the pad
            "emitter": 3e-12,  # two 57 um bars fed at their middles (1.8 pH), unit stacks, two ground stacks
        },
    },
}

SWEEP = (1e9, 200e9, 200)


class StageError(RuntimeError):
    pass


def wiring(stage, scale=1.0):
    return {name: value * scale for name, value in STAGES[stage]["wiring"].items()}


def touchstone_name(stage, corner, scale=1.0):
    return f"{stage}_{corner}" + ("" if scale == 1.0 else f"_w{scale:g}") + ".s2p"


def _pins(prefix):
    return {name: f"{prefix}{name}" for name in ("IN", "X3", "X1", "B", "C", "E")}


def deck(stage, corner, scale=1.0, core=CORE, output=None, sweep=SWEEP):
    """Characterisation deck of one stage: port 1 at the outer end of the base wiring,
    port 2 at the outer end of the collector wiring, emitter wiring to ground."""
    if stage not in STAGES:
        raise StageError(f"unknown stage {stage!r}; the stages are {', '.join(STAGES)}")
    core = Path(core)
    if not core.is_file():
        raise StageError(f"no core netlist at {core}")
    if not PASSIVES.is_file():
        raise StageError(f"no passives netlist at {PASSIVES}")
    description = STAGES[stage]
    inductance = wiring(stage, scale)
    output = Path(output or TOUCHSTONE / touchstone_name(stage, corner, scale))
    start, stop, points = sweep

    nodes = {"VCC": "vcc", "GND": "0", "IREF1": "iref1", "IREF2": "iref2", "PD": "pd", "TRIM1": "trim1",
             "TRIM0": "trim0"}
    lines = [f"* {stage} stage characterisation at {corner}, wiring x{scale:g}"]
    lines += kit.model_lines(corner)
    lines += [f".include {PASSIVES}", f".include {core}", ""]
    lines += ["* supply, references, pins at TRIM = 01",
              "vcc vcc 0 {vdd}", "vpd pd 0 0", "vtrim1 trim1 0 0", "vtrim0 trim0 0 {vdd}"]
    for name, other in STAGES.items():
        lines.append(f"i{other['reference'].lower()} vcc {other['reference'].lower()} {other['current']:g}")
    for name, other in STAGES.items():
        pins = _pins(other["prefix"])
        low = {key: f"{other['prefix'].lower()}{key.lower()}" for key in pins}
        if name == stage:
            for key in ("IN", "X3", "X1"):
                nodes[pins[key]] = "in"
            nodes[pins["B"]] = low["B"]
            nodes[pins["C"]] = low["C"]
            nodes[pins["E"]] = low["E"]
            lines += ["", "* stage under test, wiring and bias choke outside the core"]
            if description["choke"]:
                nodes[other["prefix"] + "V"] = low["B"] + "v"
                lines.append(f"xchoke {low['B']}v {low['B']} ind_q15 l={description['choke']:g}")
            lines += [f"xwire_b in {low['B']} ind_q15 l={inductance['base']:g}",
                      f"xwire_c {low['C']} out ind_q15 l={inductance['collector']:g}",
                      f"xwire_e {low['E']} 0 ind_q15 l={inductance['emitter']:g}",
                      "", "* fixture only: ideal choke and port DC blocks",
                      "vsense vcc feed 0", "lchoke feed out 1u",
                      "cblock1 port1 in 10n", "cblock2 port2 out 10n",
                      "vport1 port1 0 dc 0 ac 1 portnum 1 z0 50",
                      "vport2 port2 0 dc 0 ac 1 portnum 2 z0 50"]
        else:
            for key in ("IN", "X3", "X1", "B"):
                nodes[pins[key]] = low["B"]
            nodes[pins["C"]] = low["C"]
            nodes[pins["E"]] = "0"
            if other["choke"]:
                nodes[other["prefix"] + "V"] = low["B"]
            lines += ["", f"* {name} stage idle, collector fed by an ideal choke",
                      f"lidle {low['C']} vcc 1u"]
    lines += ["", "xcore " + " ".join(nodes[port] for port in CORE_PORTS) + " cravel_core"]

    # start every HBT with current flowing, and tie every node to ground through
    # 1 Tohm, because the first Newton step of the core is singular at ss_hot
    bases = [f"v({other['prefix'].lower()}b)=0.88" for other in STAGES.values()]
    lines += [".nodeset " + " ".join(bases), ".option rshunt=1e12"]
    lines += ["", ".control", "op", "print i(vsense)", f"sp lin {points} {start:g} {stop:g}", "let Rbase = 50",
              f"wrs2p {output}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise(stage, corner, scale=1.0, core=CORE, folder=RUNS, touchstone=TOUCHSTONE):
    """Runs the deck and returns (Touchstone path, collector current in A)."""
    output = Path(touchstone) / touchstone_name(stage, corner, scale)
    output.parent.mkdir(parents=True, exist_ok=True)
    if output.exists():
        output.unlink()
    name = output.stem.replace(".", "p")
    log = kit.run(deck(stage, corner, scale, core, output), folder, name)
    match = re.search(r"i\(vsense\)\s*=\s*(\S+)", log)
    if not match:
        raise StageError(f"{name}: no collector current in the log")
    if not output.is_file():
        raise StageError(f"{name}: ngspice wrote no Touchstone file")
    return output, float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cravel.stage",
                                     description="Touchstone files of one stage at its bias, with its wiring")
    parser.add_argument("--stage", required=True, choices=tuple(STAGES))
    parser.add_argument("--corner", nargs="+", default=["tt", "ss_hot", "ss_cold", "ff_cold"])
    parser.add_argument("--scale", nargs="+", type=float, default=[1.0, 0.5, 2.0], help="wiring scale factors")
    parser.add_argument("--core", default=str(CORE), help="cravel_core netlist")
    parser.add_argument("--folder", default=str(RUNS), help="ngspice run folder")
    parser.add_argument("--touchstone", default=str(TOUCHSTONE), help="Touchstone output folder")
    arguments = parser.parse_args(argv)
    try:
        for corner in arguments.corner:
            for scale in arguments.scale:
                path, current = characterise(arguments.stage, corner, scale, arguments.core, arguments.folder,
                                             arguments.touchstone)
                print(f"{path}  collector {current * 1e3:.3f} mA")
    except (StageError, kit.SimulationError) as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
