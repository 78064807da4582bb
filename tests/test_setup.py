import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FRESH = "tests/test_setup.py::test_fresh_clone_sets_itself_up"
TOOLS = ["make", "ngspice", "xschem", "magic", "netgen", "klayout", "signoff", "python3", "sh", "cksum"]


def new_user(home, path):
    """The environment of a user who has never built the project."""
    env = {name: value for name, value in os.environ.items()
           if name not in {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "VIRTUAL_ENV", "XDG_CACHE_HOME", "PYTHONPATH",
                           "PYTEST_ADDOPTS"}}
    env.update(HOME=str(home), PATH=path)
    return env


def host_path():
    """PATH without the project's venv, whose python3 has everything."""
    venv_bin = str(Path(sys.executable).parent)
    return os.pathsep.join(entry for entry in os.environ["PATH"].split(os.pathsep)
                           if entry != venv_bin and "/cravel/venv-" not in entry)


def test_fresh_clone_sets_itself_up(tmp_path):
    clone, home = tmp_path / "clone", tmp_path / "home"
    home.mkdir()

    # the clone holds the last commit, so uncommitted changes are not exercised here
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)

    # a python3 with the standard library alone
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(tmp_path / "bare")], check=True)
    env = new_user(home, os.pathsep.join([str(tmp_path / "bare" / "bin"), host_path()]))
    lacking = subprocess.run(["python3", "-c", "import scipy"], env=env, capture_output=True, text=True)
    assert lacking.returncode != 0 and "scipy" in lacking.stderr

    done = subprocess.run(["make", "test", f"PYTEST_FLAGS=--deselect {FRESH}"], cwd=clone, env=env,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    venvs = list((home / ".cache" / "cravel").glob("venv-*"))
    assert len(venvs) == 1 and (venvs[0] / "ready").is_file()
    assert f"making the project's Python environment in {venvs[0]}" in done.stdout
    closing = done.stdout.strip().splitlines()[-1]
    assert " passed" in closing and "1 deselected" in closing and "failed" not in closing
    assert not list(clone.rglob("pyvenv.cfg"))


def tools_without(folder, missing):
    folder.mkdir()
    for tool in TOOLS:
        if tool != missing:
            (folder / tool).symlink_to(shutil.which(tool))
    return str(folder)


@pytest.mark.parametrize("missing", ["ngspice", "xschem", "magic", "netgen", "klayout", "signoff"])
def test_missing_tool_stops_with_its_name(tmp_path, missing):
    (tmp_path / "home").mkdir()
    env = new_user(tmp_path / "home", tools_without(tmp_path / "bin", missing))
    done = subprocess.run(["make", "-C", str(ROOT), "test", "PYTEST_FLAGS=--collect-only"], env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    named = [line for line in done.stderr.splitlines() if missing in line]
    assert named == [f"error: {missing} is not installed"]
    assert not (tmp_path / "home" / ".cache").exists()


def test_missing_kit_stops_with_its_name(tmp_path):
    (tmp_path / "home").mkdir()
    (tmp_path / "kits" / "nokit").mkdir(parents=True)
    env = new_user(tmp_path / "home", os.environ["PATH"])
    env["PDK_ROOT"] = str(tmp_path / "kits")
    done = subprocess.run(["make", "-C", str(ROOT), "test", "PYTEST_FLAGS=--collect-only"], env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    named = [line for line in done.stderr.splitlines() if "ihp-sg13g2" in line]
    assert named == [f"error: PDK_ROOT ({tmp_path / 'kits'}) holds no ihp-sg13g2"]
