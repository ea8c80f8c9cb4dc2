import io
import os
import sys

import pytest

from helpers import CASES, ROOT, marking_ngspice, one_line_error, run_module
from kumo.char import liberty, models
from kumo.char.nldm import (EDGES, LEGAL, POINT_FIGURES, Arc, CellModel, CharError, CornerModel, Grid, Tables,
                            Window, arcs_of, capacitance_deck, held_capacitance, held_sides, leakage_watts,
                            point_tables, slowest, table_deck)
from kumo.char.decks import MeasurementError, Subject
from kumo.char.extracted import read_netlist
from kumo.char.leakage import leakage_deck, leakage_figures, leakage_run
from kumo.char.runner import MAX_POINTS, Pool, Run, RunError
from kumo.netlist import liberty_timing, spice, verilog
from kumo.topology import CELLS, Cell

CHAR = CASES / "char"
CORNER = "typ_1p20V_25C"
VDD = 1.2


def logic(function, inputs=("A", "B")):
    return Cell("probe", "stack", inputs, function, pull_down=(), pull_up=())


def netlist_of(cell):
    class Stub:
        pass
    stub = Stub()
    stub.cell, stub.inputs, stub.output, stub.function = cell.name, cell.inputs, cell.output, cell.function
    stub.ports = cell.ports
    return stub


# ARCS
def test_each_input_of_a_nand_switches_with_the_others_high():
    found = arcs_of(netlist_of(CELLS["kumo_nand4f_1"]))
    assert [arc.pin for arc in found] == ["A", "B", "C", "D"]
    assert all(arc.sense == "negative_unate" for arc in found)
    assert found[0].sides == ({"B": 1, "C": 1, "D": 1},) and found[3].sides == ({"A": 1, "B": 1, "C": 1},)


def test_a_nor_input_switches_with_the_other_low():
    found = arcs_of(netlist_of(CELLS["kumo_nor2_1"]))
    assert [(arc.pin, arc.sense, arc.sides) for arc in found] == [
        ("A", "negative_unate", ({"B": 0},)), ("B", "negative_unate", ({"A": 0},))]


def test_a_positive_arc_and_every_side_state_that_lets_it_through():
    found = arcs_of(netlist_of(logic("(A & B) | C", ("A", "B", "C"))))
    assert all(arc.sense == "positive_unate" for arc in found)
    assert found[2].sides == ({"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0})


@pytest.mark.parametrize("function, words", [
    ("A ^ B", "A is not unate"),
    ("~A", "B never reaches Y"),
])
def test_an_arc_that_cannot_be_tabled_is_refused(function, words):
    with pytest.raises(CharError, match=words):
        arcs_of(netlist_of(logic(function)))


def test_the_driver_is_tabled_from_a_with_sleep_low_only():
    found = arcs_of(netlist_of(CELLS["kumo_wldrv"]), LEGAL["kumo_wldrv"])
    assert [(arc.pin, arc.sense, arc.sides) for arc in found] == [("A", "negative_unate", ({"SLEEP": 0},))]


def test_sleep_is_switched_alone_with_the_driver_holding_wl_low():
    netlist = netlist_of(CELLS["kumo_wldrv"])
    assert held_sides(netlist, arcs_of(netlist, LEGAL["kumo_wldrv"])) == {"SLEEP": {"A": 1}}


def test_the_load_has_no_arc_and_its_input_is_switched_alone():
    netlist = netlist_of(CELLS["kumo_wlload"])
    assert arcs_of(netlist) == [] and held_sides(netlist, []) == {"WL": {}}


@pytest.mark.parametrize("inputs, legal, words", [
    (("A", "B"), "~B", "B has no arc, and no levels of A are given"),
    (("A",), "~A", "no input switches Y in the states that '~A' allows"),
    (("A", "B"), "A & ~A", "no input state is legal under 'A & ~A'"),
])
def test_a_legal_rule_that_leaves_no_table_is_refused(inputs, legal, words):
    netlist = netlist_of(logic("~A", inputs))
    with pytest.raises((CharError, MeasurementError), match=words):
        held_sides(netlist, arcs_of(netlist, legal))


# GRID AND WINDOWS
def test_the_slew_index_scales_with_the_corner():
    fast, slow = Grid.from_unit(60e-12, 9.6e-15), Grid.from_unit(12e-9, 9.6e-15)
    assert fast.slews[0] == pytest.approx(18e-12) and fast.slews[-1] == pytest.approx(1.86e-9)
    assert [value * 200 for value in fast.slews] == pytest.approx(slow.slews)
    assert fast.loads == slow.loads and fast.loads[0] <= 10e-15
    assert list(fast.slews) == sorted(fast.slews) and len(fast.slews) == 13 and len(fast.loads) == 7


@pytest.mark.parametrize("unit, load", [(0.0, 1e-14), (6e-11, 0.0), (-6e-11, 1e-14)])
def test_a_grid_needs_a_delay_and_a_load(unit, load):
    with pytest.raises(CharError, match="give no grid"):
        Grid.from_unit(unit, load)


@pytest.mark.parametrize("unit_load, reaches", [(18.74e-15, True), (18.76e-15, False)])
def test_the_load_index_reaches_a_wordline_of_unit_inputs(unit_load, reaches):
    # 32 inputs of a quarter of the FO4 load each against the largest load of 150 fF
    if reaches:
        assert Grid.from_unit(60e-12, unit_load).loads[-1] == pytest.approx(150e-15)
    else:
        with pytest.raises(CharError, match="falls short of a wordline of 32 unit inputs, 150.1 fF"):
            Grid.from_unit(60e-12, unit_load)


def test_a_window_holds_the_ramp_and_the_settling_output():
    grid = Grid.from_unit(60e-12, 9.6e-15)
    for slew in (grid.slews[0], grid.slews[-1]):
        for load in (grid.loads[0], grid.loads[-1]):
            window = Window.at(grid, slew, load)
            assert window.ramp == pytest.approx(slew / 0.6)
            assert window.event > window.ramp + 10 * grid.output_estimate(load)
            assert 0 < window.step <= max(grid.output_estimate(load), window.ramp / 8) / 40 * (1 + 1e-12)
            assert window.stop / window.step < MAX_POINTS
            assert window.stop == pytest.approx(window.first + window.event)


def test_the_deck_prints_every_figure_of_every_point():
    grid = Grid(60e-12, 9.6e-15, (20e-12, 40e-12), (1e-15, 5e-15))
    netlist = read_netlist(CHAR / "extracted" / "kumo_inv_1.spice", "kumo_inv_1")
    arc = arcs_of(netlist)[0]
    deck, expected = table_deck(netlist, arc, {}, VDD, "header.spice", grid)
    assert len(expected) == 4 * len(EDGES) * len(POINT_FIGURES)
    for name in expected:
        assert f'echo "{name} = $&{name.split("_")[0]}"' in deck
    assert deck.count("\ntran ") == 8 and deck.count("alter cload") == 4
    # the input rises in the first transient of a point, falls in the second
    assert "alter @vinput[pulse] = [ 0 1.2 " in deck and "alter @vinput[pulse] = [ 1.2 0 " in deck
    assert "meas tran delay trig v(pin) val=0.6 rise=1 targ v(out) val=0.6 fall=1" in deck
    assert "meas tran slew trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1" in deck


def schematic(tmp_path, name):
    path = tmp_path / f"{name}.spice"
    path.write_text(spice(CELLS[name]))
    return read_netlist(path, name)


def test_an_input_without_an_arc_is_switched_at_every_slew(tmp_path):
    grid = Grid(60e-12, 9.6e-15, (20e-12, 40e-12), (1e-15, 5e-15))
    deck, expected = capacitance_deck(schematic(tmp_path, "kumo_wldrv"), "SLEEP", {"A": 1}, VDD, "header.spice",
                                      grid)
    assert "xcell vdd pin out vdd 0 kumo_wldrv" in deck and "cload" not in deck
    assert deck.count("\ntran ") == 4 and len(expected) == 2 * len(EDGES) * 3
    assert "meas tran start find v(out)" in deck and "meas tran end find v(out)" in deck
    for name in expected:
        assert f'echo "{name} = $&{name.split("_")[0]}"' in deck
    deck, expected = capacitance_deck(schematic(tmp_path, "kumo_wlload"), "WL", {}, VDD, "header.spice", grid)
    assert "xcell pin vdd 0 kumo_wlload" in deck and "v(out)" not in deck
    assert expected == ("charge_rise_0", "charge_fall_0", "charge_rise_1", "charge_fall_1")


HELD_GRID = Grid(60e-12, 9.6e-15, (20e-12, 40e-12), (1e-15,))


def held_figures(**changes):
    """Charges of 3 and 3.6 fC into SLEEP at two slews, with WL low throughout."""
    found = {}
    for k, charge in enumerate((3e-15, 3.6e-15)):
        for edge in EDGES:
            found.update({f"charge_{edge}_{k}": charge if edge == "rise" else -charge * 1.1,
                          f"start_{edge}_{k}": 0.0, f"end_{edge}_{k}": 0.0})
    found.update(changes)
    return found


def test_a_held_input_takes_the_mean_charge_over_swing(tmp_path):
    netlist = schematic(tmp_path, "kumo_wldrv")
    rise, fall = held_capacitance(netlist, "SLEEP", {"A": 1}, HELD_GRID, VDD, held_figures(), "wldrv")
    assert rise == pytest.approx(3.3e-15 / VDD) and fall == pytest.approx(3.63e-15 / VDD)


@pytest.mark.parametrize("level, taken", [(0.0099 * VDD, True), (0.0101 * VDD, False)])
@pytest.mark.parametrize("moment", ["start", "end"])
def test_wl_just_off_its_rail_while_sleep_switches_is_refused(tmp_path, level, taken, moment):
    netlist = schematic(tmp_path, "kumo_wldrv")
    found = held_figures(**{f"{moment}_rise_1": level})
    if taken:
        held_capacitance(netlist, "SLEEP", {"A": 1}, HELD_GRID, VDD, found, "wldrv")
    else:
        with pytest.raises(CharError, match=f"WL is 0.01212 V at the {moment} of the event, not within 1%"):
            held_capacitance(netlist, "SLEEP", {"A": 1}, HELD_GRID, VDD, found, "wldrv")


@pytest.mark.parametrize("change, words", [
    ({"charge_rise_0": 0.0}, "of 0 C on the rise edge does not charge the pin"),
    ({"charge_fall_1": 1e-16}, "on the fall edge does not discharge the pin"),
])
def test_a_held_input_that_takes_no_charge_is_refused(tmp_path, change, words):
    with pytest.raises(CharError, match=words):
        held_capacitance(schematic(tmp_path, "kumo_wlload"), "WL", {}, HELD_GRID, VDD, held_figures(**change), "load")


# LEAKAGE in the legal states
@pytest.mark.parametrize("name", ["kumo_inv_1", "kumo_nand2_1", "kumo_nand4f_1", "kumo_nor2_1"])
def test_every_state_of_the_central_cells_leaks_with_its_output(tmp_path, name):
    netlist = schematic(tmp_path, name)
    deck, expected = leakage_deck(netlist, VDD, "header.spice")
    assert sum(figure.startswith("out_") for figure in expected) == 2 ** len(netlist.inputs)
    assert deck == leakage_deck(netlist, VDD, "header.spice", "")[0]


def leakage_of(tmp_path, name, legal=""):
    netlist = schematic(tmp_path, name)
    deck, expected = leakage_deck(netlist, VDD, "header.spice", legal)
    return Subject(netlist, 1.0, "header.spice", models.Corner(CORNER, "tt", VDD, 25.0)), deck, expected


def test_the_driver_leaks_with_sleep_low_only(tmp_path):
    subject, deck, expected = leakage_of(tmp_path, "kumo_wldrv", LEGAL["kumo_wldrv"])
    assert expected == ("supply_00", "out_00", "supply_10", "out_10", "inputs_10")
    assert "xstate_10 inputs_10 0 y_10 vdd_10 0 kumo_wldrv" in deck and "state_01" not in deck
    found = {"supply_00": 2e-10, "out_00": VDD, "supply_10": 3e-10, "out_10": 0.0, "inputs_10": 1e-11}
    power = leakage_watts(subject, found, LEGAL["kumo_wldrv"])
    assert power == pytest.approx({"!A&!SLEEP": 2.4e-10, "A&!SLEEP": 3.72e-10})
    assert all("!SLEEP" in state for state in power)


def test_the_load_leaks_in_both_states_with_no_output_to_read(tmp_path):
    subject, deck, expected = leakage_of(tmp_path, "kumo_wlload")
    assert expected == ("supply_0", "supply_1", "inputs_1") and "v(y_" not in deck
    found = leakage_figures(subject, {"supply_0": 2e-11, "supply_1": 4e-11, "inputs_1": 1e-12})
    assert {state: part.pA for state, part in found.items()} == pytest.approx({"!WL": 20.0, "WL": 41.0})
    with pytest.raises(MeasurementError, match="a standby current of -2e-11 A at !WL is not drawn from VDD"):
        leakage_figures(subject, {"supply_0": -2e-11, "supply_1": 4e-11, "inputs_1": 1e-12})


def test_the_driver_with_wl_off_its_rail_is_refused(tmp_path):
    subject, _, _ = leakage_of(tmp_path, "kumo_wldrv", LEGAL["kumo_wldrv"])
    found = {"supply_00": 2e-10, "out_00": 0.89, "supply_10": 3e-10, "out_10": 0.0, "inputs_10": 1e-11}
    with pytest.raises(MeasurementError, match="WL at !A&!SLEEP is 0.89 V, not within 10% of VDD"):
        leakage_figures(subject, found, LEGAL["kumo_wldrv"])


# TABLES FROM A RUN'S FIGURES
GRID = Grid(60e-12, 9.6e-15, (20e-12,), (1e-15, 15e-15))
INVERTER = Arc("probe", "A", "negative_unate", ({},))


def figures_of(**changes):
    """Figures of both points of GRID for an inverter: delays of 10 and 50 ps, slews of 20 and 90 ps."""
    found = {}
    for k in range(2):
        for edge in EDGES:
            rising = edge == "fall"
            found.update({f"delay_{edge}_{k}": (10e-12, 50e-12)[k] * (1.1 if rising else 1.0),
                          f"slew_{edge}_{k}": (20e-12, 90e-12)[k],
                          f"energy_{edge}_{k}": -(4e-15 + (1e-15, 15e-15)[k] * VDD) if rising else 0.2e-15,
                          f"charge_{edge}_{k}": 3e-15 * (1 if edge == "rise" else -1),
                          f"start_{edge}_{k}": 0.0 if rising else VDD,
                          f"end_{edge}_{k}": VDD if rising else 0.0})
    found.update(changes)
    return found


def test_tables_take_each_edge_to_its_output_edge():
    tables = point_tables(INVERTER, {}, GRID, VDD, figures_of(), (0.0, 0.0))
    assert tables.cell_fall == ((10e-12, 50e-12),)
    assert tables.cell_rise[0] == pytest.approx((11e-12, 55e-12))
    assert tables.rise_capacitance == pytest.approx(2.5e-15) and tables.fall_capacitance == pytest.approx(2.5e-15)


def test_energy_is_the_supplys_less_the_loads_charge_and_leakage():
    tables = point_tables(INVERTER, {}, GRID, VDD, figures_of(), (0.0, 0.0))
    # a rising output drew 4 fC of its own and C V of the load's from 1.2 V
    assert tables.rise_energy[0] == pytest.approx((4.8e-15, 4.8e-15))
    assert tables.fall_energy[0] == pytest.approx((-0.24e-15, -0.24e-15))
    leaking = point_tables(INVERTER, {}, GRID, VDD, figures_of(), (1e-9, 3e-9))
    window = Window.at(GRID, GRID.slews[0], GRID.loads[0])
    # the input falls for the output to rise: high before the edge, low through its event
    assert leaking.rise_energy[0][0] == pytest.approx(4.8e-15 - 3e-9 * window.first - 1e-9 * window.event)


@pytest.mark.parametrize("change, words", [
    ({"start_rise_1": VDD * 0.985}, "before the edge, not within 1% of VDD"),
    ({"end_fall_0": VDD * 0.985}, "after the edge"),
    ({"charge_rise_0": -1e-16}, "does not charge the pin"),
    ({"charge_fall_1": 1e-16}, "does not discharge the pin"),
    ({"slew_rise_1": 0.0}, "does not fit its window"),
])
def test_a_point_that_is_not_trustworthy_is_refused(change, words):
    with pytest.raises(CharError, match=words):
        point_tables(INVERTER, {}, GRID, VDD, figures_of(**change), (0.0, 0.0))


def test_an_output_just_inside_its_settling_band_is_taken():
    tables = point_tables(INVERTER, {}, GRID, VDD, figures_of(start_rise_1=VDD * 0.995, end_fall_0=VDD * 0.995),
                          (0.0, 0.0))
    assert tables.cell_fall[0][1] == 50e-12


@pytest.mark.parametrize("past", [True, False])
def test_a_crossing_just_past_its_window_is_refused(past):
    window = Window.at(GRID, GRID.slews[0], GRID.loads[1])
    edge = window.event - window.ramp / 2
    delay = edge * (1.001 if past else 0.999)
    run = lambda: point_tables(INVERTER, {}, GRID, VDD, figures_of(delay_rise_1=delay), (0.0, 0.0))
    if past:
        with pytest.raises(CharError, match="outside its window"):
            run()
    else:
        assert run().cell_fall[0][1] == delay
    with pytest.raises(CharError, match="outside its window"):
        point_tables(INVERTER, {}, GRID, VDD, figures_of(delay_rise_1=-window.ramp / 2 * 1.001), (0.0, 0.0))


def table(scale, capacitance=3e-15):
    rows = ((1 * scale, 2.0), (3.0, 4 * scale))
    return Tables(rows, rows, rows, rows, rows, rows, capacitance, capacitance)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_side_state_is_taken_at_each_point(order):
    states = [table(1.0, 2e-15), table(2.0, 4e-15)]
    found = slowest([states[index] for index in order])
    assert found.cell_rise == ((2.0, 2.0), (3.0, 8.0)) and found.fall_transition == ((2.0, 2.0), (3.0, 8.0))
    assert found.rise_energy == ((2.0, 2.0), (3.0, 8.0))
    assert found.rise_capacitance == pytest.approx(3e-15)


def test_no_side_state_is_refused():
    with pytest.raises(CharError):
        slowest([])


# RUN LOGS that must never give a table
def fake_ngspice(tmp_path, mode):
    """An ngspice that answers a table deck with its figures, spoilt as `mode` says."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text(f"""#!{sys.executable}
import re, sys
deck = open(sys.argv[-1]).read()
names = re.findall(r'^echo "(\\w+) = ', deck, re.M)
lines = [f"{{name}} = 1e-12" for name in names]
if "{mode}" == "missing":
    lines = lines[:3] + lines[4:]
elif "{mode}" == "garbled":
    lines[5] = lines[5].replace("1e-12", "1e-1.2")
elif "{mode}" == "error":
    lines.insert(2, "Error: measure  delay  trig(TRIG) : out of interval")
print("\\n".join(lines))
""")
    program.chmod(0o755)
    return program


@pytest.mark.parametrize("mode, words", [("missing", "charge_rise_0 is missing"),
                                         ("garbled", "= 1e-1.2 is not a number"),
                                         ("error", "ngspice reports 'Error: measure")])
def test_a_spoilt_table_log_fails(tmp_path, mode, words):
    netlist = read_netlist(CHAR / "extracted" / "kumo_inv_1.spice", "kumo_inv_1")
    deck, expected = table_deck(netlist, arcs_of(netlist)[0], {}, VDD, "header.spice", GRID)
    pool = Pool(tmp_path / "runs", workers=1, program=str(fake_ngspice(tmp_path, mode)), out=io.StringIO())
    with pytest.raises(RunError, match=words):
        pool.run([Run("table", deck, expected)])


@pytest.mark.parametrize("mode, words", [("missing", "charge_fall_1 is missing"),
                                         ("garbled", "charge_fall_2 = 1e-1.2 is not a number"),
                                         ("error", "ngspice reports 'Error: measure")])
def test_a_spoilt_capacitance_log_fails(tmp_path, mode, words):
    grid = Grid.from_unit(60e-12, 9.6e-15)
    deck, expected = capacitance_deck(schematic(tmp_path, "kumo_wlload"), "WL", {}, VDD, "header.spice", grid)
    pool = Pool(tmp_path / "runs", workers=1, program=str(fake_ngspice(tmp_path, mode)), out=io.StringIO())
    with pytest.raises(RunError, match=words):
        pool.run([Run("load", deck, expected)])


def test_a_leakage_log_without_its_figures_fails(tmp_path):
    _, deck, expected = leakage_of(tmp_path, "kumo_wldrv", LEGAL["kumo_wldrv"])
    pool = Pool(tmp_path / "runs", workers=1, program=str(fake_ngspice(tmp_path, "missing")), out=io.StringIO())
    with pytest.raises(RunError, match="supply_00 is missing"):
        pool.run([Run("leakage", deck, expected)])


def wrapped_ngspice(tmp_path, mode):
    """The real ngspice for the probe, FO4 and leakage runs, and a spoilt log for each table."""
    fake = fake_ngspice(tmp_path, mode)
    real = fake.read_text()
    fake.write_text(real.replace("deck = open(sys.argv[-1]).read()\n",
                                 "deck = open(sys.argv[-1]).read()\n"
                                 "if 'meas tran slew' not in deck:\n"
                                 f"    import os; os.execv({REAL_NGSPICE!r}, [{REAL_NGSPICE!r}, *sys.argv[1:]])\n"))
    return f"{fake.parent}{os.pathsep}{os.environ['PATH']}"


REAL_NGSPICE = __import__("shutil").which("ngspice")


@pytest.mark.parametrize("mode", ["missing", "garbled", "error"])
def test_a_spoilt_table_writes_no_library(tmp_path, mode):
    result = run_module("kumo.char.nldm", "--out", str(tmp_path / "lib"), "--corners", CORNER, "--cells",
                        "kumo_inv_1", "--extracted", str(CHAR / "extracted"), "--lef", str(CHAR / "lef"), "--runs",
                        str(tmp_path / "runs"), "--workers", "2", cwd=ROOT, PATH=wrapped_ngspice(tmp_path, mode))
    assert result.returncode != 0 and "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert lines[-1].startswith("nldm: kumo_inv_1 typ_1p20V_25C A none: "), result.stderr
    assert all(line.startswith("[nldm ") for line in lines[:-1])
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("arguments, words", [
    (("--cells", "kumo_nand3_1"), "kumo_nand3_1: not in the topology table"),
    (("--corners", "nocorner"), "has no corner nocorner"),
    (("--workers", "0"), "--workers must be at least 1"),
    (("--extracted", "nowhere"), "no netlist nowhere/kumo_inv_1.spice"),
    (("--cells", "kumo_wldrv", "--extracted", str(CHAR / "extracted")),
     f"no netlist {CHAR / 'extracted' / 'kumo_wldrv.spice'}"),
    (("--cells", "kumo_wlload", "--extracted", str(CHAR / "wordline")),
     f"{CHAR / 'wordline' / 'kumo_wlload.spice'}: .subckt kumo_wlload has ports WL X VDD VSS, not VDD VSS WL"),
])
def test_a_bad_request_stops_with_one_line(tmp_path, arguments, words):
    result = run_module("kumo.char.nldm", "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"),
                        *arguments, cwd=ROOT)
    one_line_error(result, words)
    assert not (tmp_path / "lib").exists()


def test_a_missing_ngspice_stops_with_one_line(tmp_path):
    result = run_module("kumo.char.nldm", "--out", str(tmp_path / "lib"), cwd=ROOT, PATH="/nowhere")
    one_line_error(result, "ngspice is not on PATH")


# LIBERTY written, read back and carried into the Verilog
def model_of(corner, scale=1.0):
    grid = Grid.from_unit(60e-12, 9.6e-15)
    size = range(len(grid.slews)), range(len(grid.loads))
    rows = tuple(tuple(scale * (i + 1) * (j + 2) * 1e-12 for j in size[1]) for i in size[0])
    energy = tuple(tuple(-0.1e-15 + 1e-16 * (i - j) for j in size[1]) for i in size[0])
    arcs = tuple((arc, Tables(rows, rows, rows, rows, energy, energy, 2.4e-15, 2.5e-15))
                 for arc in arcs_of(netlist_of(CELLS["kumo_nand2_1"])))
    cell = CellModel("kumo_nand2_1", 7.2576, "~(A & B)", ("A", "B"), "Y", arcs,
                     {"!A&!B": 1e-11, "!A&B": 2e-11, "A&!B": 3e-11, "A&B": 4e-11})
    return CornerModel(corner, grid, (cell,))


def test_the_library_reads_back_as_written(typical):
    corner, _ = typical
    model = model_of(corner)
    text = liberty.library_text(model, "python -m kumo.char.nldm --out lib")
    liberty.check_text(text, model)
    assert 'function : "!(A&B)";' in text and 'when : "A&!B";' in text and "value : 30;" in text
    assert "cell_leakage_power : 25;" in text and "capacitance : 0.00245;" in text
    assert 'index_1 ("0.018, 0.0276, 0.042, 0.06, 0.09, 0.132, 0.192, 0.282, 0.408, 0.6, 0.87, 1.26, 1.86");' in text
    assert "timing_sense : negative_unate;" in text and "max_capacitance : 0.15;" in text


def test_a_library_that_reads_back_otherwise_is_refused(typical):
    corner, _ = typical
    text = liberty.library_text(model_of(corner), "x")
    with pytest.raises(liberty.LibertyError, match="read back"):
        liberty.check_text(text, model_of(corner, scale=1.01))
    with pytest.raises(liberty.LibertyError, match="cannot read it"):
        liberty.check_text(text.replace("cell (kumo_nand2_1) {", "cell (kumo_nand2_1 {"), model_of(corner))


def test_the_verilog_carries_one_table_point(tmp_path, typical):
    corner, _ = typical
    path = tmp_path / "kumo_typ_1p20V_25C.lib"
    path.write_text(liberty.library_text(model_of(corner), "x"))
    cell = CELLS["kumo_nand2_1"]
    source, delays = liberty_timing(path, [cell])[cell.name]
    # point (5, 3): row 5, column 3 of (i + 1) (j + 2) ps
    assert delays == {"A": (0.02, 0.02), "B": (0.02, 0.02)}
    assert "input slew of 0.09 ns and a load of 0.007 pF (index point 5, 3)" in source
    text = verilog(cell, timing=(source, delays))
    assert "    (A => Y) = (0.0200, 0.0200);" in text and "  specify" in text and "`timescale 1ns/100fs" in text
    with pytest.raises(liberty.LibertyError, match="no point"):
        liberty_timing(path, [cell], point=(13, 0))
    with pytest.raises(liberty.LibertyError, match=r"no cell \(kumo_inv_1\)"):
        liberty_timing(path, [CELLS["kumo_inv_1"]])


def test_a_missing_liberty_stops_the_verilog(tmp_path):
    result = run_module("kumo.netlist", "--verilog", "v", "--liberty", "nowhere.lib", cwd=tmp_path)
    one_line_error(result, "nowhere.lib: cannot read it")
    assert list(tmp_path.iterdir()) == []


# HAND CHECKS against a second simulation
def test_leakage_of_one_state_equals_a_lone_operating_point(typical, pool):
    corner, header = typical
    netlist = read_netlist(ROOT / "cells" / "kumo_nand2_1.spice", "kumo_nand2_1")
    subject = Subject(netlist, 1.0, header, corner)
    found = leakage_watts(subject, pool.run([leakage_run(subject)])[0])
    deck = "\n".join([
        "* kumo_nand2_1 alone with both inputs high", f'.include "{header}"', f'.include "{netlist.path}"',
        f"vsupply vdd 0 {VDD:g}", f"vhigh high 0 {VDD:g}", "xcell high high y vdd 0 kumo_nand2_1",
        ".control", "op", "let alone = -i(vsupply) - i(vhigh)", "print alone", ".endc", ".end", ""])
    alone = pool.run([Run("nand2 A&B alone", deck, ("alone",))])[0]["alone"] * VDD
    assert found["A&B"] == pytest.approx(alone, rel=0.01)
    # every other state lies well away, so a state taken for another shows
    assert all(abs(power / alone - 1) > 0.2 for state, power in found.items() if state != "A&B"), found


def test_internal_energy_is_near_cv2_of_the_output(typical, pool):
    """At the fastest slew, the energy of a rise and a fall of the inverter's output beyond the load's
    C V^2 is the output node's own C V^2, raised by the input's Miller charge and a little short-circuit
    current. The node's capacitance comes from a small-signal run at each output level."""
    corner, header = typical
    netlist = read_netlist(CHAR / "extracted" / "kumo_inv_1.spice", "kumo_inv_1")
    grid = Grid(60e-12, 9.6e-15, (18e-12,), (15e-15,))
    arc = arcs_of(netlist)[0]
    subject = Subject(netlist, 1.0, header, corner)
    leakage = leakage_watts(subject, pool.run([leakage_run(subject)])[0])
    deck, expected = table_deck(netlist, arc, {}, VDD, header, grid)
    tables = point_tables(arc, {}, grid, VDD, pool.run([Run("inverter energy", deck, expected)])[0],
                          (leakage["!A"], leakage["A"]))

    capacitance = []
    for level in (0, 1):
        ac = "\n".join([
            "* output capacitance of kumo_inv_1", f'.include "{header}"', f'.include "{netlist.path}"',
            f"vsupply vdd 0 {VDD:g}", f"vinput a 0 {VDD * (1 - level):g}", f"vout y 0 dc {VDD * level:g} ac 1",
            "xcell a y vdd 0 kumo_inv_1", ".control", "ac lin 1 1meg 1meg",
            "let node = -imag(i(vout)) / (2 * pi * 1e6)", "print node", ".endc", ".end", ""])
        capacitance.append(pool.run([Run(f"inverter output at {level}", ac, ("node",))])[0]["node"])
    node = sum(capacitance) / 2 * VDD * VDD
    rise, fall = tables.rise_energy[0][0], tables.fall_energy[0][0]
    assert 1.0 < (rise + fall) / node < 1.6, (rise, fall, node)
    # the supply charges the node while the output rises, so the rising edge holds the energy
    assert rise > 0.8 * node and abs(fall) < 0.3 * node, (rise, fall, node)


# NETLISTS, LIMITS AND OPTIONS refused before any run
def characterise_inverter(tmp_path, *extra):
    return run_module("kumo.char.nldm", "--out", str(tmp_path / "lib"), "--corners", CORNER, "--cells", "kumo_inv_1",
                      "--lef", str(CHAR / "lef"), "--runs", str(tmp_path / "runs"), *extra, cwd=ROOT,
                      PATH=marking_ngspice(tmp_path))


@pytest.mark.parametrize("case, number", [("comma", 6), ("atto", 6), ("farad", 6), ("continued", 8), ("width", 4),
                                          ("garbage", 9), ("inductor", 5), ("outside", 10), ("second", 9),
                                          ("node", 8)])
def test_a_netlist_that_ngspice_would_misread_stops_the_library_before_any_run(tmp_path, case, number):
    netlist = CHAR / case / "kumo_inv_1.spice"
    result = characterise_inverter(tmp_path, "--extracted", str(CHAR / case))
    one_line_error(result, "nldm: ", f" on line {number} of {netlist}: ")
    assert not (tmp_path / "started").exists()
    assert not (tmp_path / "lib").exists() and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("case, words", [("vdd_zero", "has vdd = 0.0, not a finite positive number"),
                                         ("temp_nan", "has temp = nan, not a finite number")])
def test_a_corner_without_a_usable_value_stops_the_library_before_any_run(tmp_path, case, words):
    limits = CHAR / "limits" / f"{case}.toml"
    result = characterise_inverter(tmp_path, "--extracted", str(CHAR / "extracted"), "--limits", str(limits))
    one_line_error(result, f"nldm: {limits}: corner {CORNER} {words}")
    assert not (tmp_path / "started").exists() and not (tmp_path / "lib").exists()


@pytest.mark.parametrize("value", ["x", "2.5", ""])
def test_a_worker_count_that_is_no_whole_number_stops_with_one_line(tmp_path, value):
    result = characterise_inverter(tmp_path, "--workers", value)
    one_line_error(result, f"nldm: argument --workers: invalid int value: {value!r}")
    assert not (tmp_path / "started").exists() and not (tmp_path / "lib").exists()


def test_a_missing_out_stops_with_one_line(tmp_path):
    result = run_module("kumo.char.nldm", "--runs", str(tmp_path / "runs"), cwd=ROOT)
    one_line_error(result, "nldm: give --out")
