import pytest

from cravel import modelbench


def test_six_held_levels_around_op1db_first_and_spaced():
    held = modelbench.place(4.2, 9.2)
    assert held == [3.2, 4.2, 8.45, 9.2, 9.95, 11.7]
    close = modelbench.place(4.2, 4.5)
    assert close == [3.2, 3.75, 4.5, 5.25, 6.0, 7.0]
    assert all(later - earlier >= modelbench.HELD_SPACING for earlier, later in zip(close, close[1:]))
    assert modelbench.place(None, 4.5) == [3.0, 3.75, 4.5, 5.25, 6.0, 7.0]


def test_levels_follow_each_other():
    levels = modelbench.schedule([(-60, 2.5e-9, False), (1.0, 10e-9, True)])
    assert levels[1].start == levels[0].stop == 2.5e-9
    assert levels[1].stop == pytest.approx(12.5e-9)
    assert levels[1].held and not levels[0].held


def test_injected_current_gives_its_linear_output_level():
    amplitude = modelbench.current_for(80.0)
    assert modelbench.level_of(amplitude(4.0), 80.0) == pytest.approx(4.0)
    # 4 dBm into 50 ohm is 0.501 V peak, so 80 ohm of transimpedance needs 6.26 mA
    assert amplitude(4.0) == pytest.approx(0.501 / 80, rel=1e-3)


def test_printed_figures_must_be_single_and_numeric():
    log = "gain_ac_db = 20.79\ndensity = 8.9e-09\ndensity = 9e-09\nbroken = nan\n"
    assert modelbench.printed(log, "gain_ac_db", "test") == pytest.approx(20.79)
    for name in ("density", "broken", "absent"):
        with pytest.raises(modelbench.BenchError):
            modelbench.printed(log, name, "test")


def test_bench_refuses_to_run_outside_the_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() == 2
    assert "not set" in capsys.readouterr().err
