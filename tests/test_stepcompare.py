import threading

import pytest

from cravel import stepcompare


def make_log(out, bench, folder, text):
    place = out / "spec" / bench / folder
    place.mkdir(parents=True)
    (place / "command.log").write_text(text)


def test_step_line_is_replaced_once():
    text = 'import re\n\nSTEP = "0.25p"\nFAILURES = 1\n'
    assert stepcompare.set_step(text, "0.5p") == 'import re\n\nSTEP = "0.5p"\nFAILURES = 1\n'
    with pytest.raises(stepcompare.CompareError):
        stepcompare.set_step("STEP = 0.25\n", "0.5p")
    with pytest.raises(stepcompare.CompareError):
        stepcompare.set_step('STEP = "0.25p"\nSTEP = "0.25p"\n', "0.5p")


def test_figures_of_one_log_with_repeated_names(tmp_path):
    make_log(tmp_path, "power", "ss_hot", "level = 1\ngain_db = 15.7\nlevel = 2\nnote: none\n")
    assert stepcompare.figures(tmp_path, "power") == {"level[0]": 1.0, "gain_db": 15.7, "level[1]": 2.0}


def test_missing_extra_or_garbled_logs_fail(tmp_path):
    with pytest.raises(stepcompare.CompareError, match="0 command logs"):
        stepcompare.figures(tmp_path, "power")
    make_log(tmp_path, "power", "ss_hot", "op1db_dbm = nan (the gain never falls 1 dB)\n")
    with pytest.raises(stepcompare.CompareError, match="op1db_dbm"):
        stepcompare.figures(tmp_path, "power")
    make_log(tmp_path, "power", "tt", "op1db_dbm = 7.4\n")
    with pytest.raises(stepcompare.CompareError, match="2 command logs"):
        stepcompare.figures(tmp_path, "power")


def test_change_is_second_less_first():
    rows = stepcompare.compare("power", "ss_hot", {"gain_db": 15.69, "pae_pct": 16.3},
                               {"gain_db": 15.59, "pae_pct": 16.5}, (510.0, 264.0))
    assert rows[0] == ["power", "ss_hot", "gain_db", "15.69", "15.59", "-0.1"]
    assert rows[1][-1] == "+0.2"
    assert rows[2] == ["power", "ss_hot", "cpu_min", "8.5", "4.4", "-4.1"]


def test_figure_at_one_step_only_fails():
    with pytest.raises(stepcompare.CompareError, match="op1db_dbm"):
        stepcompare.compare("power", "ss_hot", {"gain_db": 1.0, "op1db_dbm": 4.8}, {"gain_db": 1.0}, (1.0, 1.0))


def test_budget_holds_runs_to_its_limit():
    budget = stepcompare.Budget(4)
    assert budget.take(5) == 4
    started = threading.Event()

    def second():
        budget.give(budget.take(1))
        started.set()

    thread = threading.Thread(target=second)
    thread.start()
    assert not started.wait(0.2)
    budget.give(4)
    assert started.wait(2)
    thread.join()
