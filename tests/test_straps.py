from pathlib import Path

import pytest

from cravel import straps

CASES = Path(__file__).parent / "cases"


def test_capacitance_is_lumped_onto_the_pins():
    pairs = straps.lumped(CASES / "straps_core.spice")
    assert pairs[("db", "dc")] == pytest.approx(2e-15)
    assert pairs[("db", "de")] == pytest.approx(2e-15)
    assert pairs[("pc", "pe")] == pytest.approx(3e-15)
    assert pairs[("GND", "pb")] == pytest.approx(21.5e-15)
    assert not any("inner_net" in pair for pair in pairs)


def test_assembly_gets_one_capacitor_a_pair(tmp_path):
    assembly = tmp_path / "cravel_pa.spice"
    assembly.write_text(".subckt cravel_pa RFIN RFOUT\nr1 RFIN RFOUT 50\n.ends cravel_pa\n")
    text = straps.assembly_with(assembly, {("db", "dc"): 2e-15, ("GND", "pb"): 1e-16})
    assert "cstrap0 GND pb" not in text
    assert "db dc 2e-15" in text
    assert text.rstrip().endswith(".ends cravel_pa")


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(straps.StrapError):
        straps.lumped(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cravel_core A B\n.ends\n")
    with pytest.raises(straps.StrapError):
        straps.lumped(empty)
    with pytest.raises(straps.StrapError):
        straps.farads("12 ohm")
