import math
import re
from dataclasses import replace
from fractions import Fraction

import pytest

from helpers import CASES, ROOT
from kumo import effort, sizer
from kumo.designs import DESIGNS, design_named, sized, tree
from kumo.effort import Effort, EffortError, Gate, Table, note_catalogue, topology_catalogue

NOTE = note_catalogue()
LOAD, LIMIT = 96, 10
TABLE_CASES = CASES / "sizer"

# The note's table of alternative decoders: stages, G, P, D in tau
NOTE_TABLE = {
    "NAND4;INV": (2, Fraction(2), 5, 29.8),
    "INV;NAND4;INV": (3, Fraction(2), 6, 22.1),
    "INV;NAND4;INV;INV": (4, Fraction(2), 7, 21.1),
    "NAND2;INV;NAND2;INV": (4, Fraction(16, 9), 6, 19.7),
    "INV;NAND2;INV;NAND2;INV": (5, Fraction(16, 9), 7, 20.4),
    "NAND2;INV;NAND2;INV;INV;INV": (6, Fraction(16, 9), 8, 21.6),
    "INV;NAND2;INV;NAND2;INV;INV;INV": (7, Fraction(16, 9), 9, 23.1),
    "NAND2;INV;NAND2;INV;INV;INV;INV;INV": (8, Fraction(16, 9), 10, 24.8),
}


# THE NOTE'S DECODER, to its printed precision
def test_note_decoder():
    sizing = sized(design_named("INV;NAND4;INV"), NOTE, LOAD, LIMIT)
    path = sizing.critical
    electrical = LOAD / LIMIT
    branching = sizing.branching(path)
    path_effort = sizing.logical_effort(path) * branching * electrical
    stage_effort = float(path_effort) ** (1 / 3)
    buffer, nand4, driver = (gate for gate, _ in path.steps)
    assert round(electrical, 1) == 9.6
    assert branching == 8
    assert round(path_effort) == 154
    assert round(stage_effort, 2) == 5.36
    assert round(driver.drive) == 18                         # z: the driver's input, g = 1
    assert round(sizing.input_of(nand4, "A"), 1) == 6.7      # y
    assert buffer.drive == LIMIT
    assert round(sizing.delay, 1) == 22.1


def test_note_stage_count():
    # G taken as 1: F = BH = 76.8, log_4 F = 3.1
    assert round(effort.best_stages(8 * 9.6), 1) == 3.1
    assert effort.best_stages(4 ** 3) == pytest.approx(3)


def test_best_stage_effort():
    assert effort.best_stage_effort(0) == pytest.approx(math.e)
    assert round(effort.best_stage_effort(1), 2) == 3.59
    rho = effort.best_stage_effort(2.5)
    assert 2.5 + rho * (1 - math.log(rho)) == pytest.approx(0, abs=1e-9)
    with pytest.raises(EffortError, match="p_inv"):
        effort.best_stage_effort(-0.1)


@pytest.mark.parametrize("name", NOTE_TABLE)
def test_note_table_row(name):
    stages, logical, parasitic, delay = NOTE_TABLE[name]
    sizing = sized(design_named(name), NOTE, LOAD, LIMIT)
    path = sizing.critical
    assert len(path.steps) == stages
    assert sizing.logical_effort(path) == logical
    assert sizing.parasitic(path) == parasitic
    assert round(sizing.delay, 1) == delay


@pytest.mark.parametrize("design", DESIGNS, ids=lambda design: design.name)
def test_branching_multiplies_to_eight(design):
    assert design.branching == 8
    for path in effort.paths_of(tree(design)):
        assert math.prod(gate.branching for gate, _ in path.steps) == 8


@pytest.mark.parametrize("design", DESIGNS, ids=lambda design: design.name)
def test_tree_matches_the_closed_form(design):
    # a second calculation: N F^(1/N) + P of a chain whose first input is the limit
    sizing = sized(design, NOTE, LOAD, LIMIT)
    path = sizing.critical
    path_effort = float(sizing.logical_effort(path)) * 8 * LOAD / LIMIT
    closed = effort.chain_delay(path_effort, len(design.stages), float(sizing.parasitic(path)))
    assert sizing.delay == pytest.approx(closed, rel=1e-6)
    stage_effort = path_effort ** (1 / len(design.stages))
    for gate, _ in path.steps:
        assert sizing.load_of(gate) / gate.drive == pytest.approx(stage_effort, rel=1e-4)
    backward = effort.chain_sizes([float(sizing.table.effort(gate.kind, pin).g) for gate, pin in path.steps],
                                  [gate.branching for gate, _ in path.steps], LOAD, stage_effort)
    assert backward == pytest.approx([sizing.input_of(gate, pin) for gate, pin in path.steps], rel=1e-4)
    assert backward[0] * path.steps[0][0].branching == pytest.approx(LIMIT)


def test_every_address_bit_reaches_every_word_once():
    for design in DESIGNS:
        bits = [path.bit for path in effort.paths_of(tree(design))]
        assert sorted(bits) == [0, 1, 2, 3], design.name


def test_late_bit_reaches_input_a():
    for design in DESIGNS:
        (path,) = [path for path in effort.paths_of(tree(design)) if path.bit == 3]
        assert all(pin == "A" for _, pin in path.steps), design.name


# ASYMMETRIC NAND4, hand calculations written out in each test's comment beside the sizer's answer
def lagged(lag):
    return sized(design_named("INV;NAND4;INV"), topology_catalogue(), LOAD, LIMIT, {3: lag})


def test_lagged_a3_worked_out():
    # a3 late by 5 tau (one FO4 of the catalogue). With g_A = 4/3 only the path through A is
    # latest, a chain of F = 1 x (4/3) x 8 x 9.6 = 102.4, f = 4.678. The NAND4's drive is
    # f 10 / (8 x 4/3) = 4.386 (1.462 times the unit), z = 96 / f = 20.52, and
    # D = 5 + 3 f + 1 + 10/3 + 1 = 24.37 tau. Through B (g = 8/3) the buffer sees twice the
    # load, 9.357, and D_B = 9.357 + 4.678 + 4.678 + 16/3 = 24.05 tau, earlier than A.
    sizing = lagged(5)
    *_, nand4, driver = sizing.gates
    f = 102.4 ** (1 / 3)
    assert round(f, 3) == 4.678
    assert nand4.drive == pytest.approx(4.386, abs=1e-3)
    assert driver.drive == pytest.approx(20.52, abs=1e-2)
    assert sizing.delays[3] == pytest.approx(24.37, abs=1e-2)
    assert sizing.delays[0] == pytest.approx(24.05, abs=1e-2)
    assert sizing.critical.bit == 3


def test_lag_between_the_two_paths_worked_out():
    # a3 late by 4 tau: both paths are latest. Their difference is 4 - 0.8 (8/3 - 4/3) d, so
    # d = 3.75; z = sqrt(96 d) = 18.97, and D = 0.8 (8/3) 3.75 + 2 sqrt(96 / 3.75) + 16/3 = 23.45 tau.
    sizing = lagged(4)
    *_, nand4, driver = sizing.gates
    assert nand4.drive == pytest.approx(3.75, rel=1e-3)
    assert driver.drive == pytest.approx(math.sqrt(96 * 3.75), rel=1e-3)
    assert sizing.delay == pytest.approx(23.45, abs=1e-2)
    assert sizing.delays[0] == pytest.approx(sizing.delays[3], abs=1e-3)


def test_the_macros_sizes_worked_out():
    # spec/kumo_dec4x16.toml: a3 late by 5 tau, and 2 of the 10 units of each input kept for its wiring,
    # so the buffers present 8. The paths through A and B differ by 5 - (8 / 8) (8/3 - 4/3) d, so both
    # are latest at d = 3.75 (1.25 times the unit), z = sqrt(96 d) = 18.97 and
    # D = 5 + (4/3) 3.75 + 1 + 18.97 / 3.75 + 10/3 + 96 / 18.97 + 1 = 25.45 tau.
    spec = sizer.read_spec(ROOT / "spec" / "kumo_dec4x16.toml")
    assert spec.gate_limit == 8
    sizing = sized(spec.design, spec.table, spec.load, spec.gate_limit, spec.lags())
    *_, nand4, driver = sizing.gates
    assert nand4.drive == pytest.approx(3.75, rel=1e-3)
    assert driver.drive == pytest.approx(math.sqrt(96 * 3.75), rel=1e-3)
    assert sizing.delay == pytest.approx(25.45, abs=1e-2)
    assert sizing.delays[0] == pytest.approx(sizing.delays[3], abs=1e-3)


def test_no_lag_sizes_for_the_slow_inputs():
    # F = (8/3) x 8 x 9.6 = 204.8 through B to D
    sizing = lagged(0)
    assert sizing.delay == pytest.approx(3 * 204.8 ** (1 / 3) + 2 + Fraction(10, 3), rel=1e-6)
    assert sizing.critical.bit == 2


@pytest.mark.parametrize("late", [0, 3])
def test_latest_path_follows_the_lag(late):
    sizing = sized(design_named("INV;NAND4;INV"), NOTE, LOAD, LIMIT, {late: 2.5})
    assert sizing.critical.bit == late
    assert sizing.delays[late] - sizing.delays[3 - late] == pytest.approx(2.5, abs=1e-6)


def skewed(slow):
    """The note's catalogue with one NAND4 input twice as capacitive as the others."""
    rows = {gate: dict(pins) for gate, pins in NOTE.rows.items()}
    rows["nand4"][slow] = Effort(Fraction(4), Fraction(4))
    return Table(f"slow {slow}", rows)


@pytest.mark.parametrize("slow", ["A", "D"])
def test_first_gate_takes_the_limit_on_its_heaviest_input(slow):
    sizing = sized(design_named("NAND4;INV"), skewed(slow), LOAD, LIMIT)
    nand4 = sizing.gates[0]
    assert nand4.drive == pytest.approx(LIMIT / (8 * 4))
    assert max(sizing.input_of(nand4, pin) * 8 for pin in "ABCD") == pytest.approx(LIMIT)
    assert sizing.critical.steps[0][1] == slow


# CATALOGUES AND TABLES
def test_topology_catalogue():
    table = topology_catalogue()
    assert table.effort("inv", "A") == Effort(1, 1)
    assert table.effort("nand2", "B") == Effort(Fraction(4, 3), 2)
    assert table.effort("nand4", "A") == Effort(Fraction(4, 3), Fraction(10, 3))
    assert table.effort("nand4", "C").g == Fraction(8, 3)
    assert table.effort("nor2", "A") == Effort(Fraction(5, 3), 2)
    assert table.fo4 == 5


def test_measured_table_is_read():
    table = effort.read_table(TABLE_CASES / "measured.csv")
    assert table.effort("nand4", "D") == Effort(2.8, 5.2)
    assert table.fo4 == pytest.approx(4 * 1.1 + 1.3)
    sizing = sized(design_named("INV;NAND4;INV"), table, LOAD, LIMIT)
    assert sizing.critical.steps[1][1] in "CD"


@pytest.mark.parametrize("name, words", [
    ("garbled_g.csv", "'2.8x' is not a number"),
    ("missing_pin.csv", "nand4 has no row for input D"),
    ("twice.csv", "input A of nand2 is given twice"),
    ("zero_g.csv", "g: 0 must be above 0"),
    ("short_row.csv", "4 fields against the header's 5"),
    ("bad_header.csv", "no column input"),
    ("absent.csv", "cannot read it"),
    ("binary.csv", "not a CSV text file"),
    ("p_past.csv", "p: 100.001 must be at most 100"),
    ("g_past.csv", "g: 100.001 must be at most 100"),
    ("huge_g.csv", "g: 1e150 must be at most 100"),
])
def test_bad_table_fails(name, words):
    with pytest.raises(EffortError, match=words):
        effort.read_table(TABLE_CASES / name)


def test_effort_at_its_bound_is_read():
    table = effort.read_table(TABLE_CASES / "effort_at_most.csv")
    assert table.effort("nand4", "D") == Effort(100, 100)


def test_gate_missing_from_the_table_fails():
    rows = {gate: pins for gate, pins in NOTE.rows.items() if gate != "nand2"}
    with pytest.raises(EffortError, match="no g and p for input A of nand2"):
        sized(design_named("NAND2;INV;NAND2;INV"), Table("short", rows), LOAD, LIMIT)


@pytest.mark.parametrize("load, limit, words", [(0, 10, "load"), (96, -1, "input limit")])
def test_sizing_refuses_no_load(load, limit, words):
    with pytest.raises(EffortError, match=words):
        sized(design_named("INV;NAND4;INV"), NOTE, load, limit)


@pytest.mark.parametrize("lag", [math.inf, math.nan])
def test_sizing_refuses_a_lag_that_is_not_finite(lag):
    with pytest.raises(EffortError, match="lag of a3: .* is not a finite number"):
        sized(design_named("INV;NAND4;INV"), NOTE, LOAD, LIMIT, {3: lag})


def test_mixed_gate_is_refused():
    gate = Gate("nand2", 1, (0, Gate("inv", 1, (1,))))
    with pytest.raises(EffortError, match="both address inputs and gate inputs"):
        effort.size(gate, NOTE, LOAD, LIMIT)


@pytest.mark.parametrize("gate, words", [
    (Gate("nand3", 1, (0, 1, 2)), "gate 'nand3' is none of inv, nand2, nand4, nor2"),
    (Gate("inv", 0, (0,)), "branching 0 is not a whole number of at least 1"),
    (Gate("nand2", 1, (0,)), "a nand2 gate needs 2 inputs, not 1"),
])
def test_malformed_tree_is_refused(gate, words):
    with pytest.raises(EffortError, match=re.escape(words)):
        effort.size(gate, NOTE, LOAD, LIMIT)


@pytest.mark.parametrize("scale", [1e-300, 1e300])
def test_sizing_is_free_of_scale(scale):
    plain = sized(design_named("INV;NAND4;INV"), NOTE, LOAD, LIMIT)
    scaled = sized(design_named("INV;NAND4;INV"), NOTE, LOAD * scale, LIMIT * scale)
    assert scaled.delay == pytest.approx(plain.delay, rel=1e-12)
    for gate, other in zip(scaled.gates, plain.gates):
        assert gate.drive / scale == pytest.approx(other.drive, rel=1e-12)


# CHECK of a sizing against the chain formula
def test_check_takes_a_right_sizing():
    sizing = sized(design_named("INV;NAND4;INV"), NOTE, LOAD, LIMIT)
    effort.check(sizing)
    effort.check(lagged(5), {3: 5})


@pytest.mark.parametrize("factor, words", [(0.5, "a0 arrives at 11.0332 tau, below its chain bound of 22.0664 tau"),
                                          (2, "latest arrival of 44.1328 tau is above the 22.0664 tau")])
def test_check_refuses_a_delay_off_by_two(factor, words):
    sizing = sized(design_named("INV;NAND4;INV"), NOTE, LOAD, LIMIT)
    wrong = replace(sizing, delays={bit: factor * delay for bit, delay in sizing.delays.items()})
    with pytest.raises(EffortError, match=words):
        effort.check(wrong)


def test_check_counts_the_lag():
    # a3 one FO4 late arrives at 24.37 tau, past the 23.02 tau of the chain on B to D without the lag
    with pytest.raises(EffortError, match="arrival of 24.3686 tau is above the 23.0167 tau"):
        effort.check(lagged(5))


@pytest.mark.parametrize("figure", ["drive", "delay"])
def test_check_refuses_what_is_not_finite(figure):
    sizing = sized(design_named("INV;NAND4;INV"), NOTE, LOAD, LIMIT)
    if figure == "drive":
        sizing.gates[-1].drive = math.inf
    else:
        sizing.delays[2] = math.nan
    with pytest.raises(EffortError, match=f"came out at a {figure} of"):
        effort.check(sizing)


@pytest.mark.parametrize("slow", ["A", "D"])
def test_chain_bound_takes_the_heaviest_first_input(slow):
    # NAND4;INV with g = 4 on one input: the NAND4 is sized for that input, so every path has
    # F = 4 x 8 x 9.6 = 307.2 and the bound 2 sqrt(F) + 5, and the path through the heavy input meets it
    sizing = sized(design_named("NAND4;INV"), skewed(slow), LOAD, LIMIT)
    bound = 2 * math.sqrt(307.2) + 5
    for path in sizing.paths:
        assert effort.chain_bound(sizing, path, 0) == pytest.approx(bound, rel=1e-12)
    assert sizing.delay == pytest.approx(bound, rel=1e-9)


@pytest.mark.parametrize("widths", [(1, 4), (4, 1)])
def test_check_takes_the_widest_branching_of_a_stage(widths):
    # input inverters of branching 1 and 4 before one NAND2: the wide path is a chain of
    # F = (4/3) x 4 x 9.6 = 51.2, D = 3 F^(1/3) + 4 = 15.14 tau, against 11.02 tau for a chain of branching 1
    root = Gate("inv", 1, (Gate("nand2", 1, (Gate("inv", widths[0], (1,)), Gate("inv", widths[1], (0,)))),))
    sizing = effort.size(root, NOTE, LOAD, LIMIT)
    assert sizing.delay == pytest.approx(3 * 51.2 ** (1 / 3) + 4, rel=1e-9)


def test_paths_of_unequal_stage_counts_are_refused():
    root = Gate("nand2", 1, (Gate("inv", 1, (Gate("inv", 1, (1,)),)), Gate("inv", 1, (0,))))
    with pytest.raises(EffortError, match="paths of 2 and 3 stages"):
        effort.size(root, NOTE, LOAD, LIMIT)
