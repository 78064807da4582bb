import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def cpu_minutes(path):
    """The check target's CPU_MINUTES on a file written by the shell's times."""
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT),
                           "--eval", "cpu-minutes: ; @$(CPU_MINUTES) $(TIMES)", "cpu-minutes", f"TIMES={path}"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("text, minutes", [("0m0.01s 0m0.00s\n61m30.0s 1m30.0s\n", "63.0"),
                                           ("0m0.000000s 0m0.000000s\n0m3.000000s 1m57.000000s\n", "2.0")])
def test_children_line_in_minutes(tmp_path, text, minutes):
    (tmp_path / "times.txt").write_text(text)
    done = cpu_minutes(tmp_path / "times.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"signoff CPU time: {minutes} min\n"


@pytest.mark.parametrize("text", ["0m0.01s 0m0.00s\n", "0m0.01s 0m0.00s\n61:30 1:30\n", ""])
def test_garbled_or_missing_times_fail(tmp_path, text):
    (tmp_path / "times.txt").write_text(text)
    assert cpu_minutes(tmp_path / "times.txt").returncode != 0
    assert cpu_minutes(tmp_path / "absent.txt").returncode != 0


def test_a_child_is_counted(tmp_path):
    script = (f"sh -c 'i=0; while [ $$i -lt 200000 ]; do i=$$((i+1)); done'; "
              f"times > {tmp_path}/times.txt; $(CPU_MINUTES) {tmp_path}/times.txt")
    done = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "--eval", f"busy: ; @{script}",
                           "busy"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    minutes, _, seconds = (tmp_path / "times.txt").read_text().splitlines()[1].split()[0].rstrip("s").partition("m")
    assert 60 * float(minutes) + float(seconds) > 0.05
