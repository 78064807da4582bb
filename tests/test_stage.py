import pytest

from cravel import stage


@pytest.fixture
def core(tmp_path):
    path = tmp_path / "cravel_core.spice"
    path.write_text(".subckt cravel_core " + " ".join(stage.CORE_PORTS) + "\n.ends cravel_core\n")
    return path


def lines(text):
    return [line.split() for line in text.splitlines()]


def test_driver_deck_places_ports_at_wiring_ends(core, tmp_path):
    text = stage.deck("driver", "tt", 1.0, core, tmp_path / "driver_tt.s2p")
    rows = lines(text)
    assert ["xchoke", "dbv", "db", "ind_q15", "l=3e-10"] in rows
    # the drawn driver: 6 pH base, 2.5 pH collector, 2.5 pH emitter
    assert ["xwire_b", "in", "db", "ind_q15", "l=6e-12"] in rows
    assert ["xwire_c", "dc", "out", "ind_q15", "l=2.5e-12"] in rows
    assert ["xwire_e", "de", "0", "ind_q15", "l=2.5e-12"] in rows
    assert ["cblock1", "port1", "in", "10n"] in rows and ["cblock2", "port2", "out", "10n"] in rows
    core_line = next(row for row in rows if row and row[0] == "xcore")
    pins = dict(zip(stage.CORE_PORTS, core_line[1:-1]))
    assert pins["DIN"] == pins["DX3"] == pins["DX1"] == "in" and pins["DV"] == "dbv"
    assert pins["PIN"] == pins["PX1"] == pins["PB"] == "pb" and pins["PE"] == "0"
    assert f"wrs2p {tmp_path / 'driver_tt.s2p'}" in text


def test_wiring_scale_and_power_stage(core, tmp_path):
    rows = lines(stage.deck("power", "ff_cold", 0.5, core, tmp_path / "power.s2p"))
    # half of the power stage's drawn 4 pH collector and 9.5 pH base
    assert ["xwire_c", "pc", "out", "ind_q15", "l=2e-12"] in rows
    assert ["xwire_b", "in", "pb", "ind_q15", "l=4.75e-12"] in rows
    assert ["lidle", "dc", "vcc", "1u"] in rows
    assert not any(row and row[0] == "xchoke" for row in rows)
    core_line = next(row for row in rows if row and row[0] == "xcore")
    assert dict(zip(stage.CORE_PORTS, core_line[1:-1]))["DV"] == "db"
    assert stage.touchstone_name("power", "ff_cold", 0.5) == "power_ff_cold_w0.5.s2p"
    assert stage.touchstone_name("driver", "tt") == "driver_tt.s2p"


def test_missing_core_fails(tmp_path):
    with pytest.raises(stage.StageError, match="no core netlist"):
        stage.deck("driver", "tt", 1.0, tmp_path / "absent.spice")


def test_unknown_stage_fails(core):
    with pytest.raises(stage.StageError, match="unknown stage"):
        stage.deck("nostage", "tt", 1.0, core)
