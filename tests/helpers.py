import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"


def run_module(module, *arguments, cwd, **environment):
    """Run `python -m module` as a user would, in `cwd`, with changes to the environment."""
    env = dict(os.environ, **environment)
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=cwd, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def one_line_error(result, *words):
    """A refusal as the generators give it: non-zero, one line on stderr, no traceback."""
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in result.stderr, result.stderr
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def make(project, *targets, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    env.update(environment)
    return subprocess.run(["make", "--no-print-directory", *targets], cwd=project, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def stand_in_ngspice(folder, script):
    """A PATH whose ngspice is the shell `script`, in `folder`."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{script}")
    program.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def marking_ngspice(tmp_path):
    """A PATH whose ngspice leaves a mark and fails, so that a test sees whether any run started."""
    return stand_in_ngspice(tmp_path / "marking",
                            f"touch {tmp_path / 'started'}\necho 'Error: no simulation here'\nexit 1\n")


def extracted(cell):
    """The netlist that signoff extract wrote for a cell in the project's build; the test fails without it."""
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"no {path}: make extract writes it"
    return path
