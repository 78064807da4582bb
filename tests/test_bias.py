import re

import pytest

from cravel import kit

NETLIST = kit.ROOT / "build" / "netlist" / "cravel_core.spice"
NOMINAL = {"driver": 7.2e-3, "power": 24e-3}
TRIM = {"00": 0.85, "01": 1.00, "10": 1.15, "11": 1.30}
NOMINAL_TOLERANCE = 0.05
STEP_TOLERANCE = 0.03


def deck():
    vdd = kit.corner("tt")["vdd"]
    lines = ["* bias cells loaded by their stages"] + kit.model_lines("tt") + [
        f".include {NETLIST}",
        f"vcc vcc 0 {vdd}",
        "vpd pd 0 0",
        "vtrim1 trim1 0 0",
        "vtrim0 trim0 0 0",
        "iref1 vcc iref1 1.17m",
        "iref2 vcc iref2 1.95m",
        "rdriver vcc driver_supply 1",
        "vdriver driver_supply dc 0",
        "rpower vcc power_supply 1",
        "vpower power_supply pc 0",
        "rdin din 0 50",
        "rpin pin 0 50",
        "xcore vcc 0 iref1 iref2 pd trim1 trim0 din dc db db dc 0 pin pc pb pb pc 0 db cravel_core",
        ".control",
    ]
    states = [(code, 0) for code in TRIM] + [("01", 1)]
    for code, down in states:
        lines += [f"alter vtrim1 dc={int(code[0]) * vdd}", f"alter vtrim0 dc={int(code[1]) * vdd}",
                  f"alter vpd dc={down * vdd}", "op", "let driver = i(vdriver)", "let power = i(vpower)",
                  f"echo state {code} {down} $&driver $&power"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    log = kit.run(deck(), tmp_path_factory.mktemp("bias"), "bias")
    found = {}
    for code, down, driver, power in re.findall(r"^state (\d\d) (\d) (\S+) (\S+)$", log, re.MULTILINE):
        found[code, int(down)] = {"driver": float(driver), "power": float(power)}
    expected = [(code, 0) for code in TRIM] + [("01", 1)]
    missing = [state for state in expected if state not in found]
    assert not missing, f"no currents for {missing} in the ngspice log"
    return found


@pytest.mark.parametrize("stage", NOMINAL)
def test_nominal_current(currents, stage):
    ratio = currents["01", 0][stage] / NOMINAL[stage]
    assert abs(ratio - 1) <= NOMINAL_TOLERANCE, f"{stage} at TRIM 01 is {ratio:.3f} of nominal"


@pytest.mark.parametrize("stage", NOMINAL)
def test_trim_steps(currents, stage):
    nominal = currents["01", 0][stage]
    ratios = [currents[code, 0][stage] / nominal for code in TRIM]
    assert all(low < high for low, high in zip(ratios, ratios[1:])), f"{stage} trim is out of order: {ratios}"
    for code, ratio in zip(TRIM, ratios):
        assert abs(ratio - TRIM[code]) <= STEP_TOLERANCE, f"{stage} TRIM {code} gives {ratio:.3f}"


@pytest.mark.parametrize("stage", NOMINAL)
def test_power_down(currents, stage):
    assert abs(currents["01", 1][stage]) < 10e-6
