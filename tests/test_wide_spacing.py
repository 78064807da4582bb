import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "wide_spacing.py"

# the Makefile exports the Python that has KLayout's module
PYTHON = os.environ.get("KLAYOUT_PYTHON", sys.executable)

# two parallel vertical lines on one layer: each case is (layer, width of the left line,
# width of the right line, space, length of the run) in um
WRITER = """
import sys
import klayout.db as db
layer, datatype, left, right, space, run = (float(v) for v in sys.argv[2:])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lines")
index = layout.layer(int(layer), int(datatype))
top.shapes(index).insert(db.DBox(0, 0, left, run))
top.shapes(index).insert(db.DBox(left + space, 0, left + space + right, run))
layout.write(sys.argv[1])
"""


def lines_gds(tmp_path, layer, left, right, space, run):
    gds = tmp_path / "lines.gds"
    subprocess.run([PYTHON, "-c", WRITER, str(gds), *map(str, (*layer, left, right, space, run))],
                   check=True)
    return gds


def run_check(gds, env=None):
    return subprocess.run([PYTHON, str(SCRIPT), str(gds)], capture_output=True, text=True, env=env)


@pytest.mark.parametrize("layer, left, right, space, run, rule", [
    ((10, 0), 0.6, 0.6, 0.21, 5.0, "M2.e"),    # both wide, at the plain Metal2 space
    ((50, 0), 0.6, 0.2, 0.22, 60.0, "M4.e"),   # one side wide
    ((8, 0), 0.35, 0.16, 0.21, 5.0, "M1.e"),   # Metal1's own figures
    ((10, 0), 12.0, 0.6, 0.5, 20.0, "M2.f"),   # beside a line wider than 10 um
])
def test_a_close_wide_line_is_a_violation(tmp_path, layer, left, right, space, run, rule):
    result = run_check(lines_gds(tmp_path, layer, left, right, space, run))
    assert result.returncode == 1, result.stdout + result.stderr
    found = [line for line in result.stdout.splitlines() if not line.startswith("wide_spacing:")]
    assert len(found) == 1 and found[0].startswith(rule + " at "), result.stdout
    assert f"space {space:.3f} um" in found[0]


@pytest.mark.parametrize("layer, left, right, space, run", [
    ((10, 0), 0.6, 0.6, 0.24, 5.0),    # at the wide-line space
    ((10, 0), 0.39, 0.39, 0.21, 5.0),  # neither line wider than 0.39 um
    ((10, 0), 0.6, 0.6, 0.21, 1.0),    # a run of 1.0 um, not more
    ((8, 0), 0.3, 0.3, 0.18, 5.0),     # Metal1 at its plain space, neither wider than 0.3 um
])
def test_lines_within_the_rules_pass(tmp_path, layer, left, right, space, run):
    result = run_check(lines_gds(tmp_path, layer, left, right, space, run))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().startswith("wide_spacing: 0 violation(s)")


def test_a_missing_rule_table_or_layout_fails(tmp_path):
    gds = lines_gds(tmp_path, (10, 0), 0.6, 0.6, 0.24, 5.0)
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_check(gds, env)
    assert result.returncode == 2 and "rule table" in result.stderr
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 2 and "no layout" in result.stderr
