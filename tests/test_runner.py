import io
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from helpers import ROOT
from kumo.char import models
from kumo.char.runner import Pool, Run, RunError, figures, lasting_words, locate, spice_number, transient_points

RC = """* rc
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
{more}
.endc
.end
"""


def rc(more=""):
    return RC.format(more=more)


# LOG READING
def test_figures_of_a_clean_log():
    log = "Circuit: * rc\ndelay               =  6.931e-10 targ=  1.74e-09 trig=  1.05e-09\nleak_01 = 1.5e-12\n"
    assert figures(log, ("delay", "leak_01")) == {"delay": 6.931e-10, "leak_01": 1.5e-12}


@pytest.mark.parametrize("log, words", [
    ("other = 1\n", "delay is missing"),
    ("delay = garbage\n", "delay = garbage is not a number"),
    ("delay = nan\n", "is not a finite number"),
    ("delay = -inf\n", "is not a finite number"),
    ("delay = 1e-9\ndelay = 2e-9\n", "printed more than once"),
    ("Error: measure  delay  trig(TRIG) : out of interval\ndelay = 1e-9\n", "ngspice reports 'Error: measure"),
    (" meas tran delay trig v(a) val=0.6 rise=3 failed!\n", "failed!"),
    ("Error: unknown subckt: x1 a y nosuchcell\n", "unknown subckt"),
    ("Could not find include file x.spice\n", "Could not find include"),
    ("doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
])
def test_a_garbled_log_fails(log, words):
    with pytest.raises(RunError) as caught:
        figures(log, ("delay",))
    assert words in str(caught.value)


def test_spice_numbers():
    assert [spice_number(text) for text in ("1.5e-16", "2.5p", "10fF", "1meg", "3m", "50a")] == pytest.approx(
        [1.5e-16, 2.5e-12, 1e-14, 1e6, 3e-3, 5e-17])
    with pytest.raises(ValueError):
        spice_number("p10")


# Words that ngspice reads as the value that spice_number gives, each checked against ngspice below
READ_ALIKE = {"1.1123e-16": 1.1123e-16, "9.46571e+06": 9.46571e6, "1.": 1.0, ".5": 0.5, "+2": 2.0, "0.1fF": 1e-16,
              "0.1ff": 1e-16, "2.5pF": 2.5e-12, "2.5pfarad": 2.5e-12, "15ohm": 15.0, "1kohm": 1e3, "1.5megohm": 1.5e6,
              "1.5mil": 38.1e-6, "1E-16": 1e-16}
# Words that ngspice reads as something other than what was meant, or refuses
MISREAD = ["1,1123e-16", "1.1123a-16", "1e-16F", "1e-16fF", "1e-16farad", "1farad", "1e-16x", "1d-16", "1e-16.5",
           "1ee3", "0x10", "1_000", "nan", "'1f'", "{1f}", ""]


def test_a_spice_number_reads_as_ngspice_reads_it():
    assert {word: spice_number(word) for word in READ_ALIKE} == pytest.approx(READ_ALIKE, rel=1e-12)


@pytest.mark.parametrize("word", MISREAD)
def test_a_word_that_ngspice_misreads_is_no_spice_number(word):
    with pytest.raises(ValueError, match="is not a SPICE number"):
        spice_number(word)


def capacitances(tmp_path, words):
    """The value that ngspice gives a capacitor written with each word."""
    lines = ["* values", "v1 a 0 1", *(f"c{index} a 0 {word}" for index, word in enumerate(words)), ".control",
             "op", *(f"print @c{index}[capacitance]" for index in range(len(words))), ".endc", ".end", ""]
    deck = tmp_path / "values.sp"
    deck.write_text("\n".join(lines))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    return {word: float(re.search(rf"^@c{index}\[capacitance\] = (\S+)", log, re.M).group(1))
            for index, word in enumerate(words)}


def test_ngspice_reads_each_spice_number_alike_and_misreads_the_others(tmp_path):
    assert capacitances(tmp_path, list(READ_ALIKE)) == pytest.approx(READ_ALIKE, rel=1e-6)
    misread = capacitances(tmp_path, ["1e-16F", "1e-16farad", "1.1123a-16", "1,1123e-16", "1d-16"])
    assert misread == pytest.approx({"1e-16F": 1e-31, "1e-16farad": 1e-31, "1.1123a-16": -16.0,
                                     "1,1123e-16": 1.123e-13, "1d-16": -16.0})


def test_transient_points_are_span_over_step():
    assert transient_points(rc()) == 500
    assert transient_points("tran 1p 10n 0 0.5p\n") == 20000
    assert transient_points(".tran 1n 1u uic\n") == 1000
    with pytest.raises(RunError, match="cannot read the transient"):
        transient_points("tran 0 1n\n")


# RUNS through ngspice
def test_a_pool_runs_each_deck_in_its_own_worker_folder(tmp_path):
    out = io.StringIO()
    pool = Pool(tmp_path, workers=2, step="test", out=out)
    found = pool.run([Run(f"rc {index}", rc(), ("delay",)) for index in range(3)])
    assert [values["delay"] for values in found] == [pytest.approx(math.log(2) * 1e-9, rel=0.02)] * 3
    assert sorted(place.name for place in tmp_path.iterdir()) == ["worker00", "worker01"]
    for place in tmp_path.iterdir():
        assert "set num_threads=1" in (place / ".spiceinit").read_text()
        assert "set rndseed=1" in (place / ".spiceinit").read_text()
    lines = out.getvalue().splitlines()
    assert [line.split("]")[0].split()[1] for line in lines] == ["1/3", "2/3", "3/3"]
    assert lines[-1].startswith("[test 3/3 ") and lines[-1].split("] ")[1].startswith("rc ")
    assert pool.runs == 3 and sorted(os.listdir(tmp_path / "worker00"))[0] == ".spiceinit"


def test_the_pool_is_sized_by_count(tmp_path):
    assert Pool(tmp_path).count == len(os.sched_getaffinity(0))
    with pytest.raises(RunError, match="at least 1"):
        Pool(tmp_path, workers=0)


@pytest.mark.parametrize("allowed", [{3}, {0, 2, 5}])
def test_the_default_pool_takes_the_cpus_this_process_may_use(tmp_path, monkeypatch, allowed):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(allowed))
    assert Pool(tmp_path).count == len(allowed)
    assert Pool(tmp_path, workers=2).count == 2


def test_the_default_pool_follows_a_narrowed_affinity(tmp_path):
    allowed = sorted(os.sched_getaffinity(0))[:2]
    script = (f"import os; os.sched_setaffinity(0, {allowed!r}); from kumo.char.runner import Pool; "
              f"print(Pool({str(tmp_path)!r}).count, len(os.sched_getaffinity(0)))")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(len(allowed))] * 2


@pytest.mark.parametrize("deck, words", [
    (rc().replace("r1 in out 1k", "x1 in out nosuchcell"), "ngspice exited 1: 'Error: unknown subckt"),
    (rc().replace("r1 in out 1k", "m1 out in 0 0 nosuchmodel w=1u l=1u"), "ngspice exited 1"),
    (rc().replace("r1 in out 1k", "r1 in out 1k\n.include nowhere.spice"), "Could not find include file"),
    (rc("meas tran never trig v(in) val=0.5 rise=3 targ v(out) val=0.5 rise=1"), "ngspice reports 'Error: measure"),
    (rc().replace("meas tran delay", "meas tran other"), "delay is missing"),
    (rc("echo delay = 1e-9"), "printed more than once"),
    (rc().replace("r1 in out 1k", "r1 in out {nosuchparam}"),
     "ngspice exited 1: 'Undefined parameter [nosuchparam]' on line 3 of the deck: 'r1 in out {nosuchparam}'"),
    (rc().replace("r1 in out 1k", "r1 in out 1k\nGARBLED LINE here"),
     "ngspice exited 1: 'Error: not enough parameters in line' on line 4 of the deck: 'GARBLED LINE here'"),
    (rc().replace("r1 in out 1k", "r1 in out"),
     "ngspice reports \"Warning: 'r1 in out' is not a valid resistor instance line, ignored!\" on line 3 of the deck"),
])
def test_a_failed_run_names_itself_and_its_cause(tmp_path, deck, words):
    pool = Pool(tmp_path, workers=1, out=io.StringIO())
    with pytest.raises(RunError) as caught:
        pool.run([Run("rc bad", deck, ("delay",))])
    message = str(caught.value)
    assert message.startswith("rc bad: ") and words in message and "\n" not in message


def test_a_rejected_line_is_named_in_the_file_that_holds_it(tmp_path):
    cell = tmp_path / "cells" / "inv.spice"
    cell.parent.mkdir()
    cell.write_text("* inverter\n.subckt inv A Y\nr1 A Y 1k\nC2 A Y\n+ ZZ garbage\n.ends inv\n")
    deck = rc().replace("r1 in out 1k", f'.include "{cell}"\nx1 in out inv')
    pool = Pool(tmp_path / "runs", workers=1, out=io.StringIO())
    with pytest.raises(RunError) as caught:
        pool.run([Run("rc bad", deck, ("delay",))])
    message = str(caught.value)
    assert f"ngspice exited 1: 'unknown parameter (zz)' on line 4 of {cell}: 'C2 A Y + ZZ garbage' (deck " in message
    assert "\n" not in message


# LOCATING a rejected line
def chain(tmp_path):
    """A deck, a file that it includes, and one that that file includes, which includes the first back."""
    (tmp_path / "lib" / "cells").mkdir(parents=True)
    deck = tmp_path / "deck.sp"
    deck.write_text('* top\n.include "lib/cells.spice"\nx1 in out top\nv1 in 0 1\n.lib models.lib typical\n'
                    "r1 in 0 1k\n.end\n")
    (tmp_path / "lib" / "cells.spice").write_text(
        "* cells\n.include cells/inner.spice\nr3 a b 1k\n.subckt top A Y\nx2 A Y inner\nR1 a 0 1k\n.ends\n"
        "c9 a b 1f\n")
    (tmp_path / "lib" / "cells" / "inner.spice").write_text(
        "* inner\n.subckt inner P Q\nr1 P Q 1k\nC9 P Q ZZ garbage\n.include ../cells.spice\n.ends\n")
    (tmp_path / "models.lib").write_text(".lib typical\n.subckt psp d g s b\nn1 d g s b psp_model\n.ends\n.endl\n")
    return deck


REJECTED = "Error on line {number} or its substitute:\n  {printed}\n  unknown parameter (zz)\n" \
           "    Simulation interrupted due to error!\n"


def test_a_rejected_line_is_found_through_the_includes(tmp_path):
    deck = chain(tmp_path)
    found = locate(deck, "Circuit: * top\n" + REJECTED.format(number=4, printed="c.x1.x2.c9 x1.p x1.q zz garbage"))
    assert (found.path, found.number, found.text) == (tmp_path / "lib" / "cells" / "inner.spice", 4,
                                                     "C9 P Q ZZ garbage")
    assert found.describe(deck) == f"'unknown parameter (zz)' on line 4 of {found.path}: 'C9 P Q ZZ garbage'"


def test_a_misnumbered_line_is_found_by_the_line_that_ngspice_quotes(tmp_path):
    deck = chain(tmp_path)
    log = ("warning, can't find model 'zz' from line\n    c9 p q zz garbage\n"
           + REJECTED.format(number=1, printed="c.x1.x2.c9 x1.p x1.q zz garbage"))
    found = locate(deck, log)
    assert (found.path.name, found.number, found.text) == ("inner.spice", 4, "C9 P Q ZZ garbage")


@pytest.mark.parametrize("ending", ["", '"', '"!', "!"])
def test_a_line_in_a_named_file_is_read_there(tmp_path, ending):
    deck = chain(tmp_path)
    log = f'Error: unknown subckt: x1.x2 in out inner\n    in line no. 5 from file "lib/cells.spice{ending}\n'
    found = locate(deck, log)
    assert (found.path.name, found.number, found.text) == ("cells.spice", 5, "x2 A Y inner")
    assert found.reported == "Error: unknown subckt: x1.x2 in out inner"


@pytest.mark.parametrize("log, words", [
    (REJECTED.format(number=3, printed="n.x1.x2.n1 x1.d x1.g x1.s x1.b psp_model"),
     "'unknown parameter (zz)' on line 3, a line not found in the deck or the files it includes: "
     "'n.x1.x2.n1 x1.d x1.g x1.s x1.b psp_model'"),
    (REJECTED.format(number=6, printed="r1 in 0 1k zz"), "on line 6, a line not found"),
    (REJECTED.format(number=9, printed="c.x1.x2.c9 x1.p x1.q zz garbage"), "on line 9, a line not found"),
    ("Warning: 'r.x1.r1 x1.a 0 ' is not a valid resistor instance line, ignored!\n", "on a line, a line not found"),
    ("Netlist line no. 6:\nCannot compute substitute\n", "'Cannot compute substitute' on line 6, a line not found"),
], ids=["in a lib section", "two files at that line", "no such name at that line", "ignored", "number alone"])
def test_a_line_that_cannot_be_found_is_quoted_as_ngspice_reports_it(tmp_path, log, words):
    deck = chain(tmp_path)
    found = locate(deck, log)
    assert found.path is None and words in found.describe(deck), found.describe(deck)


def test_a_log_without_a_rejected_line_locates_nothing(tmp_path):
    assert locate(chain(tmp_path), "Circuit: * top\ndelay = 1e-9\n") is None


def test_a_non_zero_exit_fails_with_a_clean_log(tmp_path):
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\necho 'delay = 1e-9'\nexit 3\n")
    program.chmod(0o755)
    pool = Pool(tmp_path / "runs", workers=1, program=str(program), out=io.StringIO())
    with pytest.raises(RunError, match="fake_ngspice exited 3"):
        pool.run([Run("rc", rc(), ("delay",))])


def test_a_missing_program_fails(tmp_path):
    pool = Pool(tmp_path, workers=1, program=str(tmp_path / "nongspice"), out=io.StringIO())
    with pytest.raises(RunError, match="rc: cannot run .*nongspice"):
        pool.run([Run("rc", rc(), ("delay",))])


def test_a_long_transient_is_refused_before_it_runs(tmp_path):
    pool = Pool(tmp_path, workers=1, program=str(tmp_path / "nongspice"), max_points=400, out=io.StringIO())
    with pytest.raises(RunError, match="a transient of 500 steps, over the limit of 400"):
        pool.run([Run("rc", rc(), ("delay",))])


def test_one_failure_ends_the_batch(tmp_path):
    pool = Pool(tmp_path, workers=2, out=io.StringIO())
    runs = [Run(f"rc {index}", rc(), ("delay",)) for index in range(3)] + [Run("rc broken", rc(), ("nothing",))]
    with pytest.raises(RunError, match="rc broken: nothing is missing"):
        pool.run(runs)


def test_two_runs_of_one_name_are_refused(tmp_path):
    pool = Pool(tmp_path, workers=1, out=io.StringIO())
    with pytest.raises(RunError, match="share the deck name rc_1"):
        pool.run([Run("rc 1", rc()), Run("rc/1", rc())])


def test_run_options_leave_the_provenance():
    assert lasting_words(["--out", "x", "--workers", "4", "--runs=r", "--corners", "a", "--runs", "s"]) == [
        "--out", "x", "--corners", "a"]
    assert lasting_words(["--workers-per-run", "2"]) == ["--workers-per-run", "2"]


# MODEL LIBRARIES that do not load
@pytest.mark.parametrize("content", ["program", "text"])
def test_a_model_library_that_does_not_load_is_named_in_the_failure(tmp_path, typical, content):
    _, header = typical
    broken = tmp_path / "psp103.osdi"
    if content == "program":
        shutil.copy("/bin/true", broken)
    else:
        broken.write_text("not a library\n")
    init = [f"osdi {broken}" if line.endswith("/psp103.osdi") else line for line in models.osdi_lines()]
    deck = "\n".join(["* one kit device", f'.include "{header}"', "v1 d 0 1.2",
                      "x1 d d 0 0 sg13_lv_nmos w=1u l=0.13u", ".control", "op", "let current = -i(v1)",
                      "print current", ".endc", ".end", ""])
    pool = Pool(tmp_path / "runs", workers=1, init=init, out=io.StringIO())
    with pytest.raises(RunError) as caught:
        pool.run([Run("kit device", deck, ("current",))])
    log = (tmp_path / "runs" / "worker00" / "kit_device.log").read_text()
    first = next(line.strip() for line in log.splitlines() if line.startswith("Error"))
    assert first.startswith(f'Error opening osdi lib "{broken}"')
    message = str(caught.value)
    assert message.startswith("kit device: ngspice exited 1: ") and repr(first) in message, message
    assert "on loading the libraries of .spiceinit" in message and "\n" not in message
