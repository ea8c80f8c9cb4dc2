import subprocess
import sys

from helpers import ROOT

SCRIPT = ROOT / "scripts" / "timed.py"
# Spins for 0.4 s of its own CPU time and prints what it used
BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass\nprint(time.process_time())"


def run(folder, *command):
    return subprocess.run([sys.executable, str(SCRIPT), *command], cwd=folder, capture_output=True, text=True)


def rows(folder):
    return [line.split("\t") for line in (folder / "build" / "times.tsv").read_text().splitlines()]


def test_wall_time_of_a_sleep(tmp_path):
    assert run(tmp_path, "layout", "sleep", "0.3").returncode == 0
    (step, wall, cpu, status), = rows(tmp_path)
    assert step == "layout" and status == "0"
    assert 0.3 <= float(wall) < 0.6
    assert float(cpu) < 0.1


def test_cpu_time_against_the_childs_own(tmp_path):
    result = run(tmp_path, "busy", sys.executable, "-c", BUSY)
    own = float(result.stdout)
    (_, wall, cpu, _), = rows(tmp_path)
    assert own * 0.9 <= float(cpu) <= own + 0.15
    assert float(cpu) <= float(wall) + 0.05


def test_cpu_time_of_grandchildren_counts(tmp_path):
    run(tmp_path, "nested", "sh", "-c", f"{sys.executable} -c '{BUSY}' > /dev/null")
    (_, _, cpu, _), = rows(tmp_path)
    assert float(cpu) >= 0.36


def test_rows_append_in_order(tmp_path):
    run(tmp_path, "first", "true")
    run(tmp_path, "second", "true")
    assert [row[0] for row in rows(tmp_path)] == ["first", "second"]


def test_failure_is_passed_on(tmp_path):
    assert run(tmp_path, "test", "sh", "-c", "exit 3").returncode == 3
    assert rows(tmp_path)[-1][3] == "3"


def test_signal_is_reported_as_the_shell_does(tmp_path):
    assert run(tmp_path, "killed", "sh", "-c", "kill -9 $$").returncode == 137
    assert rows(tmp_path)[-1][3] == "137"


def test_missing_command_fails(tmp_path):
    result = run(tmp_path, "lef", "no-such-command-here")
    assert result.returncode == 127 and "no-such-command-here" in result.stderr
    assert rows(tmp_path)[-1][3] == "127"


def test_no_command_is_refused(tmp_path):
    for arguments in ([], ["layout"], ["", "true"]):
        assert run(tmp_path, *arguments).returncode == 2
    assert not (tmp_path / "build").exists()
