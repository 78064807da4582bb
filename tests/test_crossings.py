import pytest

from cravel import crossings, kit

CASES = kit.ROOT / "tests" / "cases"
SLOW_BCS = {"process": "ss", "hbt": "wcs", "res": "bcs", "cap": "bcs", "temp": 85, "vdd": 1.14}


@pytest.fixture
def core(tmp_path):
    path = tmp_path / "cravel_core.spice"
    path.write_text(".subckt cravel_core a b\n.ends cravel_core\n")
    return path


def sections(lines):
    return {line.split()[1].rsplit("/", 1)[-1]: line.split()[2] for line in lines if line.startswith(".lib")}


def test_crossing_header_sections():
    lines = kit.model_lines(SLOW_BCS)
    assert sections(lines) == {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_bcs",
                               "cornerCAP.lib": "cap_bcs", "cornerHBT.lib": "hbt_wcs", "cornerDIO.lib": "dio_ss"}
    assert ".temp 85" in lines and ".param vdd=1.14" in lines


@pytest.mark.parametrize("name", crossings.CROSSINGS)
def test_every_crossing_has_its_sections(name):
    point = crossings.CROSSINGS[name]
    found = sections(kit.model_lines(point))
    assert found["cornerMOSlv.lib"] == f"mos_{point['process']}"
    assert found["cornerHBT.lib"] == f"hbt_{point['hbt']}"
    assert found["cornerRES.lib"] == f"res_{point['res']}" and found["cornerCAP.lib"] == f"cap_{point['cap']}"


def test_corner_by_name_unchanged():
    assert sections(kit.model_lines("ss_hot"))["cornerHBT.lib"] == "hbt_wcs"
    assert ".temp 85" in kit.model_lines("ss_hot")


def test_unknown_corner_fails():
    with pytest.raises(kit.SimulationError, match="unknown corner"):
        kit.model_lines("nocorner")
    with pytest.raises(crossings.CrossingError, match="unknown crossing"):
        crossings.conditions("nocrossing")


def test_made_up_kit_fails():
    with pytest.raises(kit.SimulationError, match="unknown kit 'nokit'"):
        kit.model_lines(dict(SLOW_BCS, kit="nokit"))


@pytest.mark.parametrize("change", [{"hbt": "fast"}, {"process": "xx"}, {"vdd": "high"}, {"corner": "tt"}])
def test_bad_crossing_fails(change):
    with pytest.raises(kit.SimulationError):
        kit.model_lines(dict(SLOW_BCS, **change))


def test_missing_key_fails():
    point = dict(SLOW_BCS)
    del point["cap"]
    with pytest.raises(kit.SimulationError, match="needs cap"):
        kit.model_lines(point)


def test_deck_takes_header_and_drops_own_copies(core):
    text = crossings.deck_text(CASES / "crossing_deck.sp", SLOW_BCS, core, "slow_bcs")
    lines = text.splitlines()
    assert lines[0].startswith("* crossing case") and lines[0].endswith("(crossing slow_bcs)")
    assert sections(lines)["cornerHBT.lib"] == "hbt_wcs"
    assert "/somewhere/" not in text and ".temp 27" not in text and ".param vdd=1.2" not in text
    assert "rcopy" not in text
    assert f".include {core.resolve()}" in lines
    assert f".include {kit.ROOT / 'benches' / 'fixture.spice'}" in lines
    assert ".param iref_scale = 1" in lines


def test_deck_with_missing_include_fails(tmp_path, core):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include nothere.spice\n.end\n")
    with pytest.raises(crossings.CrossingError, match="not there"):
        crossings.deck_text(deck, SLOW_BCS, core, "slow_bcs")


def test_missing_core_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no core netlist"):
        crossings.deck_text(CASES / "crossing_deck.sp", SLOW_BCS, tmp_path / "absent.spice", "slow_bcs")


def test_figures_read():
    log = ("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
           "dc_power_mw = 3.7e+01\nvout_pp_w          =  1.0e-10 from=  1.8e-08 to=  2.0e-08\n"
           "vout_pp_mv = 1e-07\n")
    found = crossings.bench_figures("quiet", log, "case")
    assert found["dc_power_mw"] == [37.0] and found["vout_pp_mv"] == [1e-07]


@pytest.mark.parametrize("log", ["dc_power_mw = 37\nvout_pp_mv = 1.2.3\n", "dc_power_mw = 37\nvout_pp_mv = nan\n",
                                 "dc_power_mw = 37\nvout_pp_mv = inf\n"])
def test_garbled_figure_fails(log):
    with pytest.raises(crossings.CrossingError, match="vout_pp_mv"):
        crossings.bench_figures("quiet", log, "case")


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError, match="no vout_pp_mv"):
        crossings.bench_figures("quiet", "dc_power_mw = 37\n", "case")


def test_limits_judged():
    rows = crossings.limit_rows()
    assert crossings.judge(crossings.limit_row(rows, "sparam.s21_db"), 13.9)[2] == "missed"
    assert crossings.judge(crossings.limit_row(rows, "sparam.s21_db"), 14.1)[2] == "met"
    assert crossings.limit_row(rows, "drive.gain_db")["name"] == "main"
    assert crossings.judge(crossings.limit_row(rows, "sparam.s11_db"), -5)[2] == "missed (stretch)"
    assert crossings.judge(None, 1.0)[2] == "no row"


def test_failure_is_a_row():
    error = crossings.CrossingError("ngspice failed on run.sp: timestep too small")
    error.folder = "build/crossings/fast/stress"
    rows = crossings.rows_of("stress", "fast", error, crossings.limit_rows())
    assert len(rows) == 1 and rows[0][12] == "failed" and "timestep" in rows[0][14]


def command_config(tmp_path, command):
    config = tmp_path / "config.toml"
    config.write_text(f'[[bench]]\nname = "quiet"\ncommand = """{command}"""\nminutes = 1\n')
    return config


def test_command_bench_gets_header_and_netlist(tmp_path, core):
    command = ('grep -q "hbt_wcs" "$SIGNOFF_HEADER" && test -f "$SIGNOFF_NETLIST" && '
               'test "$SIGNOFF_TEMP" = 85 && echo dc_power_mw = 37 && echo vout_pp_mv = 1e-7')
    found, folder, _ = crossings.run_one("quiet", "slow_bcs", core, tmp_path / "runs",
                                         command_config(tmp_path, command))
    assert found == {"dc_power_mw": [37.0], "vout_pp_mv": [1e-7]}
    assert (folder / "run.log").is_file()


def test_failing_command_bench_fails(tmp_path, core):
    with pytest.raises(crossings.CrossingError, match="command failed"):
        crossings.run_one("quiet", "slow_bcs", core, tmp_path / "runs",
                          command_config(tmp_path, "echo dc_power_mw = 37; exit 3"))
