import ast
import operator
import pathlib
import re
import shutil
from dataclasses import dataclass

import pytest

import helpers
from helpers import CASES, ROOT, marking_ngspice, one_line_error, run_module
from kumo import kit
from kumo.char import models
from kumo.char.decks import MeasurementError, Subject
from kumo.char.extracted import read_netlist
from kumo.char.fo4 import PROBE_UNIT, Timing
from kumo.char.leakage import Leakage, leakage_deck
from kumo.char.quality import (CellFigures, ClampFigures, Drive, DriveFigures, InputFigures, QualityError, Wordline,
                               awake, cells_of, check_drive, clamp_copies, clamp_figures, clamp_run,
                               delay_area_ratio, drive_deck, drive_lines, drive_rst, drive_run, drive_table,
                               drive_timing, driven_pin, kit_logic, lef_of, on_net, swing_fF, table, wire_fF)
from kumo.char.runner import Run
from kumo.sizer import read_spec
from kumo.topology import Cell
from test_quality import gate_area_um2, oxide_fF_per_um2

QUALITY = CASES / "quality"
SKEWED = QUALITY / "skewed"
CORNER = "typ_1p20V_25C"
LOW_CORNER = "typ_0p60V_25C"


def driver():
    return read_netlist(SKEWED / "kumo_wldrv.spice", "kumo_wldrv")


def kit_driver():
    return read_netlist(SKEWED / "sg13g2_inv_8.spice", "sg13g2_inv_8", kit_logic("sg13g2_inv_8"))


def load_line(wire=0.0):
    return Wordline(read_netlist(SKEWED / "kumo_wlload.spice", "kumo_wlload"), 32, wire)


# FIGURES from given numbers
def drive(cell="kumo_wldrv", corner=CORNER, area=10.0, rise=80.0, fall=50.0, clamp=None):
    return DriveFigures(cell, corner, "A", area, 80.0, 20.0, 22.0, rise, fall, 90.0, 60.0,
                        {"!A": Leakage(200.0, 0.0), "A": Leakage(300.0, 100.0)}, clamp)


def clamp(driver_fF=8.0, unclamped_fF=6.0, wordline_fF=92.0):
    return ClampFigures(driver_fF, unclamped_fF, wordline_fF, 1.0, 4.0)


def rst_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def columns(text, cell):
    """The row of a cell in a CSV table, by column name."""
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    row = next(line for line in lines[1:] if line.split(",")[0] == cell)
    return dict(zip(header, row.split(",")))


@pytest.mark.parametrize("rise, fall", [(80.0, 50.0), (50.0, 80.0)])
def test_the_table_keeps_each_edge_in_its_own_column(rise, fall):
    ours = drive(rise=rise, fall=fall)
    values = columns(drive_table([ours], "the bench"), "kumo_wldrv")
    assert (values["wl_rise_ps"], values["wl_fall_ps"], values["wl_ps"]) == (f"{rise:.2f}", f"{fall:.2f}", "65.00")
    assert (values["wl_rise_slew_ps"], values["wl_fall_slew_ps"]) == ("90.00", "60.00")
    assert (values["pin_rise_fF"], values["pin_fall_fF"], values["pin_fF"]) == ("20.000", "22.000", "21.000")
    assert values["delay_area_ps_um2"] == "650.0" and values["input"] == "A" and values["input_slew_ps"] == "80"


@pytest.mark.parametrize("ours_area, kit_area, ratio", [(10.0, 20.0, "0.5000"), (20.0, 10.0, "2.0000")])
def test_the_ratio_is_ours_over_the_kit_at_the_same_corner(ours_area, kit_area, ratio):
    ours, theirs = drive(area=ours_area, clamp=clamp()), drive("sg13g2_inv_8", area=kit_area)
    elsewhere = drive("sg13g2_inv_8", corner=LOW_CORNER, area=1.0)
    assert delay_area_ratio(ours, theirs) == pytest.approx(float(ratio))
    text = drive_table([ours, theirs, elsewhere], "the bench")
    assert text.startswith("# the bench\ncell,input,")
    values, kit = columns(text, "kumo_wldrv"), columns(text, "sg13g2_inv_8")
    assert (values["kit_cell"], values["delay_area_ratio"]) == ("sg13g2_inv_8", ratio)
    assert kit["kit_cell"] == kit["delay_area_ratio"] == kit["clamp_area_share"] == kit["clamp_wl_fF"] == ""
    alone = columns(drive_table([ours, elsewhere], "the bench"), "kumo_wldrv")
    assert alone["kit_cell"] == alone["delay_area_ratio"] == ""


def test_the_table_gives_the_leakage_with_the_input_part():
    values = columns(drive_table([drive()], "the bench"), "kumo_wldrv")
    assert values["leakage_mean_pA"] == "300" and values["leakage_pA"] == "!A:200 A:400"
    assert values["leakage_supply_pA"] == "!A:200 A:300" and values["leakage_inputs_pA"] == "!A:0 A:100"


@pytest.mark.parametrize("driver_fF, unclamped_fF, wordline_fF, driver_share, wordline_share", [
    (8.0, 6.0, 92.0, 0.25, 0.02), (12.0, 9.0, 88.0, 0.25, 0.03), (4.0, 3.0, 96.0, 0.25, 0.01)])
def test_the_clamp_shares_are_of_the_driver_and_of_the_whole_wordline(driver_fF, unclamped_fF, wordline_fF,
                                                                       driver_share, wordline_share):
    found = clamp(driver_fF, unclamped_fF, wordline_fF)
    assert found.clamp_fF == pytest.approx(driver_fF - unclamped_fF)
    assert found.driver_share == pytest.approx(driver_share)
    assert found.wordline_share == pytest.approx(wordline_share)
    assert found.area_share == 0.25
    values = columns(drive_table([drive(clamp=found)], "the bench"), "kumo_wldrv")
    assert values["clamp_driver_share"] == f"{driver_share:.4f}"
    assert values["clamp_wordline_share"] == f"{wordline_share:.4f}"
    assert values["driver_wl_fF"] == f"{driver_fF:.3f}" and values["unclamped_wl_fF"] == f"{unclamped_fF:.3f}"


def test_the_document_table_and_the_printed_lines_hold_the_csv_figures():
    ours, theirs = drive(area=10.0, clamp=clamp()), drive("sg13g2_inv_8", area=20.0, rise=60.0, fall=40.0)
    corner = models.Corner(CORNER, "tt", 1.2, 25.0)
    text = drive_rst([ours, theirs], corner, load_line())
    assert text.startswith(f".. list-table:: {CORNER}: wordline drivers on 32 ``kumo_wlload`` and 0 fF of wire, "
                           f"SLEEP low, 80 ps input edges\n")
    rows = rst_rows(text)
    assert rows[0][:5] == ["cell", "area (um2)", "pin (fF)", "WL rise (ps)", "WL fall (ps)"]
    assert rows[1][:5] == ["``kumo_wldrv``", "10.00", "21.00", "80.0", "50.0"]
    assert rows[1][8:] == ["0.650", "300.0", "0.250", "2.00", "0.250", "0.0200"]     # 650 over 1000 ps um2
    assert rows[2][3:5] == ["60.0", "40.0"] and rows[2][8:] == ["", "300.0", "", "", "", ""]
    printed = drive_lines([ours, theirs])
    assert printed[0].startswith(f"{CORNER} kumo_wldrv: WL rise 80.0 ps, fall 50.0 ps")
    assert "(0.650 of sg13g2_inv_8's)" in printed[0]
    assert printed[1] == (f"{CORNER} kumo_wldrv clamp: 25.0% of the device area, 2.00 fF of the driver's 8.00 fF on "
                          f"WL (25.0%), 2.00% of the wordline's 100.0 fF")
    assert printed[2].startswith(f"{CORNER} sg13g2_inv_8: WL rise 60.0 ps") and len(printed) == 3


# THE WORDLINE'S WIRE
def unit_cell(corner=CORNER, pin=2.4):
    return CellFigures("kumo_inv_1", corner, 5.0, (InputFigures("A", pin, pin, 0.3, 60.0, 60.0),), {})


def test_the_wire_is_in_c_u_of_the_inverter_at_the_typical_corner():
    spec = read_spec(QUALITY / "spec" / "wire.toml")
    assert spec.wire == 30
    assert wire_fF(spec, [unit_cell(LOW_CORNER, pin=9.9), unit_cell()]) == pytest.approx(30 * 2.4 / 3)
    assert wire_fF(read_spec(ROOT / "spec" / "kumo_dec4x16.toml"), []) == 0.0
    with pytest.raises(QualityError, match=r"wire = 30 C_u needs C_u, a third of the pin capacitance of kumo_inv_1 "
                                           r"at typ_1p20V_25C, which this run does not measure"):
        wire_fF(spec, [unit_cell(LOW_CORNER)])


def test_the_deck_hangs_the_loads_and_the_wire_on_wl_with_sleep_low():
    timing = Timing(40e-12, 80e-12 / 0.6)
    deck, expected = drive_deck(driver(), "A", load_line(48.0), 1.2, "header.spice", timing)
    lines = deck.splitlines()
    assert "xdut dut_in 0 wl vdd 0 kumo_wldrv" in lines and "vsense drive dut_in 0" in lines
    assert sum(line.startswith("xbit") and line.endswith(" wl vdd 0 kumo_wlload") for line in lines) == 32
    assert "cbit_wire wl 0 48f" in lines
    assert f'.include "{SKEWED / "kumo_wlload.spice"}"' in lines
    # the input rises on the first edge, so WL falls on it
    assert "vinput drive 0 pwl(0 0 8e-11 0 2.13333e-10 1.2 6.13333e-10 1.2 7.46667e-10 0)" in lines
    assert "meas tran wl_fall trig v(dut_in) val=0.6 rise=1 targ v(wl) val=0.6 fall=1" in lines
    assert "meas tran wl_rise trig v(dut_in) val=0.6 fall=1 targ v(wl) val=0.6 rise=1" in lines
    assert "meas tran wl_rise_slew trig v(wl) val=0.24 rise=1 targ v(wl) val=0.96 rise=1" in lines
    assert "meas tran wl_fall_slew trig v(wl) val=0.96 fall=1 targ v(wl) val=0.24 fall=1" in lines
    assert expected == ("wl_fall", "wl_rise", "wl_start", "wl_low", "wl_high", "wl_fall_slew", "wl_rise_slew",
                        "q_in_rise", "q_in_fall")
    kit_deck, _ = drive_deck(kit_driver(), "A", load_line(), 1.2, "header.spice", timing, probe=True)
    assert "xdut wl dut_in vdd 0 sg13g2_inv_8" in kit_deck.splitlines() and "cbit_wire" not in kit_deck


def test_a_wordline_that_is_not_high_before_the_first_edge_is_refused():
    subject = Subject(driver(), 1.0, pathlib.Path("header.spice"), models.Corner(CORNER, "tt", 1.2, 25.0))
    entry = Drive(subject, subject, "A", 80e-12, (), ())
    found = {"wl_start": 1.2, "wl_low": 0.0, "wl_high": 1.2, "wl_rise": 1e-10, "wl_fall": 5e-11}
    check_drive(entry, found)
    assert drive_timing(found, 1e-10) == Timing(7.5e-11, 1e-10)
    # a clamp that fights the pMOS holds WL near 0.89 V at this corner
    for name, value, words in (("wl_start", 0.89, "WL before the first edge is 0.89 V"),
                               ("wl_low", 0.13, "WL after its falling edge is 0.13 V"),
                               ("wl_high", 1.07, "WL after its rising edge is 1.07 V")):
        with pytest.raises(MeasurementError, match=words):
            check_drive(entry, {**found, name: value})
    check_drive(entry, {**found, "wl_low": 0.119, "wl_high": 1.081})
    with pytest.raises(MeasurementError, match="wl_fall of 0 s is not positive"):
        check_drive(entry, {**found, "wl_fall": 0.0})


# THE DRIVER AND ITS CLAMP
def test_the_bench_drives_a_and_holds_sleep_low():
    assert driven_pin(driver()) == "A" and driven_pin(kit_driver()) == "A"
    two = read_netlist(QUALITY.parent / "char" / "wiring.spice", "wired",
                       logic=Cell("wired", "stack", ("A", "B"), "~(A & B)", (), ()))
    with pytest.raises(QualityError, match="wired has inputs A B, and the wordline bench drives exactly one input"):
        driven_pin(two)
    follower = read_netlist(SKEWED / "sg13g2_inv_8.spice", "sg13g2_inv_8",
                            Cell("sg13g2_inv_8", "inverter", ("A",), "A", (), ()))
    with pytest.raises(QualityError, match="Y = A does not invert A with SLEEP low"):
        driven_pin(follower)


def test_the_copies_turn_every_device_off_and_drop_the_clamp():
    (clamped, unclamped), (clamp_um2, devices_um2) = clamp_copies(driver(), "A")
    lines = clamped.splitlines()
    assert lines[0] == ".subckt kumo_wldrv_off A SLEEP WL VDD VSS" and lines[-1] == ".ends"
    assert any(line.startswith("XN0 WL__t0 VSS VSS VSS sg13_lv_nmos ad=0.18p") for line in lines)
    assert any(line.startswith("XP0 WL__t0 VDD VDD VDD sg13_lv_pmos ad=0.12p") for line in lines)
    assert any(line.startswith("XC1 WL__t1 SLEEP__t0 VSS VSS") for line in lines)
    assert "Cw1 A__t0 WL__t0 0.1f" in lines and "Rw1 SLEEP SLEEP__t0 20" in lines
    assert unclamped.splitlines()[0] == ".subckt kumo_wldrv_unclamped A SLEEP WL VDD VSS"
    assert "XC0" not in unclamped and "XC1" not in unclamped and "Cw0 WL VSS 0.5f" in unclamped
    assert unclamped.splitlines()[1:] == [line for line in lines[1:] if not line.startswith("XC")]
    # w l + ad + as of each device
    assert clamp_um2 == pytest.approx(2 * (0.96 * 0.13 + 0.4))
    assert devices_um2 == pytest.approx(clamp_um2 + 2 * (1.64 * 0.13 + 0.36) + 0.13 + 0.24)


@pytest.mark.parametrize("case, words", [
    ("unclamped", "no device of kumo_wldrv is gated by SLEEP, so it has no clamp"),
    ("pmos", "XC0 on line 4 is gated by SLEEP but is no sg13_lv_nmos, and the clamp is an nMOS to VSS"),
    ("schematic", "XC0 on line 4 has no ad or as, so kumo_wldrv is no netlist from signoff extract"),
    ("resistor", "XR0 on line 6 is no four-terminal sg13_lv_nmos or sg13_lv_pmos, so the driver cannot be turned off"),
    ("inner", "XN1 on line 5 is gated by neither A nor SLEEP, so the driver cannot be turned off"),
])
def test_a_driver_without_a_usable_clamp_is_refused_with_its_line(case, words):
    path = QUALITY / "clamps" / f"{case}.spice"
    with pytest.raises(QualityError) as caught:
        clamp_copies(read_netlist(path, "kumo_wldrv"), "A")
    assert str(caught.value) == f"{path}: {words}" and "\n" not in str(caught.value)


@pytest.mark.parametrize("rise, fall, refused", [(1.2e-15, -1.2e-15, False), (1.2e-15, 0.0, True),
                                                 (0.0, -1.2e-15, True), (-1.2e-15, 1.2e-15, True)])
def test_a_charge_that_does_not_swing_is_refused(rise, fall, refused):
    if refused:
        with pytest.raises(MeasurementError, match="do not charge and discharge it"):
            swing_fF("the node", rise, fall, 1.2)
    else:
        assert swing_fF("the node", rise, fall, 1.2) == pytest.approx(1.0)


@pytest.mark.parametrize("unclamped, refused", [(8.0, True), (7.999, False)])
def test_a_clamp_that_adds_no_capacitance_is_refused(unclamped, refused):
    subject = Subject(driver(), 1.0, pathlib.Path("header.spice"), models.Corner(CORNER, "tt", 1.2, 25.0))
    entry = Drive(subject, subject, "A", 80e-12, ("copy",), (1.0, 4.0))
    found = {"q_driver_rise": 9.6e-15, "q_driver_fall": -9.6e-15, "q_unclamped_rise": unclamped * 1.2e-15,
             "q_unclamped_fall": -unclamped * 1.2e-15, "q_wordline_rise": 1.2e-13, "q_wordline_fall": -1.2e-13}
    if refused:
        with pytest.raises(MeasurementError, match="WL holds 8 fF without the clamp, not less than the 8 fF with it"):
            clamp_figures(entry, found)
    else:
        assert clamp_figures(entry, found) == ClampFigures(pytest.approx(8.0), pytest.approx(7.999),
                                                           pytest.approx(100.0), 1.0, 4.0)


def test_the_leakage_deck_sees_the_driver_with_sleep_low(tmp_path):
    view, text = awake(driver(), tmp_path)
    assert (view.cell, view.ports, view.inputs, view.output) == ("kumo_wldrv_awake", ("A", "WL", "VDD", "VSS"),
                                                                 ("A",), "WL")
    assert view.path == tmp_path / "kumo_wldrv_awake.spice"
    assert text.splitlines()[1:] == [f'.include "{SKEWED / "kumo_wldrv.spice"}"',
                                     ".subckt kumo_wldrv_awake A WL VDD VSS", "xcell A 0 WL VDD VSS kumo_wldrv",
                                     ".ends"]
    deck, _ = leakage_deck(view, 1.2, "header.spice")
    assert "xstate_1 inputs_1 y_1 vdd_1 0 kumo_wldrv_awake" in deck.splitlines()
    kit = kit_driver()
    assert awake(kit, tmp_path) == (kit, None)


# CELLS
def test_the_default_cells_keep_the_load_and_the_driver_out_of_the_fo4_table():
    fo4, drivers = cells_of(None)
    assert fo4 == ["kumo_inv_1", "sg13g2_inv_1", "kumo_nand2_1", "sg13g2_nand2_1", "kumo_nand4f_1", "sg13g2_nand4_1",
                   "kumo_nor2_1", "sg13g2_nor2_1"]
    assert drivers == ["kumo_wldrv", "sg13g2_inv_8"]
    assert cells_of(["sg13g2_inv_8", "kumo_inv_1"]) == (["kumo_inv_1"], ["sg13g2_inv_8"])
    with pytest.raises(QualityError, match="kumo_wlload has no output, so it has no FO4 delay, and it is no wordline "
                                           "driver"):
        cells_of(["kumo_inv_1", "kumo_wlload"])


def test_a_lef_not_committed_yet_is_read_from_the_build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(QualityError, match="no LEF of kumo_wldrv in lef or build/lef; make lef writes the built one"):
        lef_of("kumo_wldrv", "lef")
    (tmp_path / "build" / "lef").mkdir(parents=True)
    shutil.copy(QUALITY / "lef" / "kumo_wldrv.lef", tmp_path / "build" / "lef")
    assert lef_of("kumo_wldrv", "lef") == pathlib.Path("build/lef/kumo_wldrv.lef")
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "kumo_wldrv.lef").write_text("VERSION 5.7 ;\n")
    assert lef_of("kumo_wldrv", "lef") == pathlib.Path("lef/kumo_wldrv.lef")
    # a folder that is asked for is the only one read
    assert lef_of("kumo_inv_1", "elsewhere") == pathlib.Path("elsewhere/kumo_inv_1.lef")
    with pytest.raises(QualityError, match="no LEF of kumo_inv_1 in lef or build/lef"):
        lef_of("kumo_inv_1", "lef")


# SIMULATION against an R C estimate
def skewed_drive(corner, header, slew=80e-12):
    subject = Subject(driver(), 2.88 * 3.78, header, corner)
    copies, areas = clamp_copies(subject.netlist, "A")
    return Drive(subject, subject, "A", slew, copies, areas)


def test_the_wordline_delay_agrees_with_the_drive_resistance_and_the_load(typical, pool):
    corner, header = typical
    vdd = corner.vdd
    line = load_line()
    step = skewed_drive(corner, header, slew=0.6e-12)
    probe = pool.run([drive_run(step, line, Timing(PROBE_UNIT, step.ramp), probe=True)])[0]
    timing = drive_timing(probe, step.ramp)
    # A 1 ps ramp leaves too few points for the charge integrals, so the WL capacitance takes the bench's edge.
    ramped = skewed_drive(corner, header)
    found, capacitance = pool.run([drive_run(step, line, timing),
                                   clamp_run(ramped, line, Timing(timing.unit, ramped.ramp))])
    check_drive(step, found)
    load = clamp_figures(ramped, capacitance)
    gates = line.count * sum(gate_area_um2(line.load, f"sg13_lv_{kind}") * oxide_fF_per_um2(kind)
                             for kind in ("nmos", "pmos"))
    # Each channel is off for part of the swing, so the loads take 0.73 of W L Cox.
    assert 0.6 < load.wordline_fF / gates < 1.1, (load.wordline_fF, gates)

    # Current of each on device at VDD and at VDD/2 across it, WL held by a source, SLEEP low.
    deck = "\n".join([
        "* on currents of the skewed driver", f'.include "{header}"', f'.include "{SKEWED / "kumo_wldrv.spice"}"',
        f"vsupply vdd 0 {vdd:g}", "xnfull vdd 0 nfull vdd 0 kumo_wldrv", f"vnfull nfull 0 {vdd:g}",
        "xnhalf vdd 0 nhalf vdd 0 kumo_wldrv", f"vnhalf nhalf 0 {vdd / 2:g}",
        "xpfull 0 0 pfull vdd 0 kumo_wldrv", "vpfull pfull 0 0",
        "xphalf 0 0 phalf vdd 0 kumo_wldrv", f"vphalf phalf 0 {vdd / 2:g}",
        ".control", "op", "let n_full = -i(vnfull)", "let n_half = -i(vnhalf)", "let p_full = i(vpfull)",
        "let p_half = i(vphalf)", "print n_full n_half p_full p_half", ".endc", ".end", ""])
    currents = pool.run([Run("skewed driver on currents", deck, ("n_full", "n_half", "p_full", "p_half"))])[0]

    # A step into R_eq C, with R_eq the mean of V/I at the two ends of the half swing.
    total = (load.driver_fF + load.wordline_fF) * 1e-15
    estimate = {edge: 0.69 * total * (vdd / currents[f"{side}_full"] + vdd / 2 / currents[f"{side}_half"]) / 2
            for edge, side in (("fall", "n"), ("rise", "p"))}
    assert estimate["rise"] > 3 * estimate["fall"]            # far enough apart that a swapped edge shows
    # The loads take about 36% of their charge, not half, in the part of either swing before WL crosses
    # VDD/2, so a step comes out 17 to 22% faster than R_eq C; a factor of 2 or a swapped edge falls outside.
    for edge in ("rise", "fall"):
        assert 0.7 < found[f"wl_{edge}"] / estimate[edge] < 1.1, (edge, found[f"wl_{edge}"], estimate[edge])


# THE CLAMP against its junctions and overlap
ESTIMATE = QUALITY / "estimate"
NMOS_CARD = "sg13g2_lv_nmos_psp"
EPSILON_0 = 8.8541878e-12
CLAMP_BAND = (0.75, 1.05)         # the bench's clamp_wl_fF over the zero-bias estimate
ROUND_FACTORS = {"sg13g2_lv_nmos_toxovo": 1.0, "sg13g2_lv_nmos_cjorbot": 1.0}
OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def require(condition, message):
    """Fail with `message` and nothing else. A bare assert in a test module gets pytest's reading of the
    expression added to its message."""
    if not condition:
        raise AssertionError(message)


def worked_out(text, names, where):
    """A number or the arithmetic of numbers and `names` that a model card or a .param line gives."""
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](value(node.left), value(node.right))
        raise ValueError(node)

    try:
        return value(ast.parse(text.strip(), mode="eval").body)
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise AssertionError(f"{where} = {text!r} is no arithmetic of numbers and known parameters") from None


@dataclass(frozen=True)
class Card:
    path: pathlib.Path
    model: str
    values: dict                  # name to value as written

    def value(self, name, names):
        require(name in self.values, f"{self.path}: no {name} in .model {self.model}")
        return worked_out(self.values[name].strip("'"), names, f"{self.path}: {name} of {self.model}")


def model_card(path, model):
    """The .model line of `model` and its continuation lines."""
    lines = path.read_text().splitlines()
    start = next((number for number, line in enumerate(lines) if line.split()[:2] == [".model", model]), None)
    require(start is not None, f"{path}: no .model {model}")
    card = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        card.append(line[1:])
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", " ".join(card))
    return Card(path, model, {name.lower(): value for name, value in pairs})


def corner_factors(path, section):
    """The .param lines of one .LIB section of a kit corner file."""
    match = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", path.read_text(), re.M | re.S)
    require(match, f"{path}: no .LIB {section}")
    return {name: worked_out(value, {}, f"{path}: {name}")
            for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", match.group(1), re.M)}


def clamp_wl_parts(netlist, card, factors):
    """Zero-bias capacitance on WL of the devices gated by SLEEP, in fF by part: the junction of each
    WL-side terminal (its area, its edge along the STI and its edge along the gate), and the gate-drain
    overlap and outer fringe along that gate edge."""
    junctions = card.value("swjuncap", {})
    require(junctions == 3, f"{card.path}: swjuncap of {card.model} is {junctions:g}, and the estimate splits pd "
                            f"into gate and STI edges as swjuncap = 3 does")
    clamp = [element for element in netlist.elements
             if element.value is None and on_net(element.nodes[1], "SLEEP")]
    require(clamp, f"{netlist.path}: no device of {netlist.cell} is gated by SLEEP")
    parts = dict.fromkeys(("bottom", "sidewall", "gate edge", "overlap", "fringe"), 0.0)
    terminals = 0
    for element in clamp:
        size = dict(element.parameters)
        where = f"{netlist.path}: {element.name} on line {element.number}"
        fingers = size.get("ng", 1.0)
        require(fingers == 1, f"{where} has ng = {fingers:g}, not one finger a line as Magic writes it")
        names = {**factors, "ng": 1.0, "pre_layout": size.get("pre_layout", 1.0)}
        unit = {name: card.value(name, names)
                for name in ("cjorbot", "cjorsti", "cjorgat", "epsroxo", "toxovo", "lov", "cfrw")}
        overlap = unit["epsroxo"] * EPSILON_0 * unit["lov"] / unit["toxovo"]          # F/m of gate edge
        fringe = unit["cfrw"] / 1e-6                                                  # cfrw is for 1 um
        count = size.get("m", 1.0)
        for node, area, perimeter in ((element.nodes[0], "ad", "pd"), (element.nodes[2], "as", "ps")):
            if not on_net(node, netlist.output):
                continue
            missing = [name for name in ("w", area, perimeter) if name not in size]
            require(not missing, f"{where} has no {' or '.join(missing)} on {netlist.output}")
            width = size["w"]
            require(size[perimeter] >= width, f"{where} has {perimeter} = {size[perimeter] * 1e6:g} um on "
                                              f"{netlist.output}, less than its w of {width * 1e6:g} um")
            terminals += 1
            parts["bottom"] += count * size[area] * unit["cjorbot"]
            parts["sidewall"] += count * (size[perimeter] - width) * unit["cjorsti"]
            parts["gate edge"] += count * width * unit["cjorgat"]
            parts["overlap"] += count * width * overlap
            parts["fringe"] += count * width * fringe
    require(terminals, f"{netlist.path}: no device gated by SLEEP has a terminal on {netlist.output}")
    return {name: value * 1e15 for name, value in parts.items()}


def wordline_figure(path, cell, field):
    """One figure of the wordline table of a quality CSV."""
    lines = path.read_text().splitlines()
    start = next((number for number, line in enumerate(lines) if line.startswith("# wordline bench")), None)
    require(start is not None and start + 1 < len(lines), f"{path}: no wordline table")
    header = lines[start + 1].split(",")
    require(field in header, f"{path}: line {start + 2} has no column {field}")
    for number, line in enumerate(lines[start + 2:], start + 3):
        if not line:
            break
        values = line.split(",")
        if values[0] != cell:
            continue
        require(len(values) == len(header), f"{path}: line {number} has {len(values)} fields, not {len(header)}")
        text = values[header.index(field)]
        try:
            return float(text)
        except ValueError:
            raise AssertionError(f"{path}: line {number}: {field} of {cell} is {text!r}, not a number") from None
    raise AssertionError(f"{path}: no row of {cell} in the wordline table")


def check_clamp_band(bench_fF, estimate_fF):
    low, high = CLAMP_BAND
    ratio = bench_fF / estimate_fF
    require(low < ratio < high, f"the bench's clamp of {bench_fF:.3f} fF on WL is {ratio:.3f} of the zero-bias "
                                f"estimate of {estimate_fF:.3f} fF, outside {low} to {high}")


def test_the_clamp_wl_capacitance_agrees_with_its_junctions_and_overlap():
    netlist = read_netlist(helpers.extracted("kumo_wldrv"), "kumo_wldrv")
    folder = kit.root() / kit.KIT / models.MODELS
    process = models.corners(ROOT / models.LIMITS)[CORNER].process
    card = model_card(folder / "sg13g2_moslv_parm.lib", NMOS_CARD)
    parts = clamp_wl_parts(netlist, card, corner_factors(folder / "cornerMOSlv.lib", f"mos_{process}"))
    estimate = sum(parts.values())
    results = ROOT / "doc" / "results" / f"quality_{CORNER}.csv"
    bench = wordline_figure(results, "kumo_wldrv", "clamp_wl_fF")

    # Magic writes on each terminal its own part of a shared diffusion, and the unclamped copy of the bench
    # keeps the part on a driver finger, so the clamp's share is what its own terminals carry. In this
    # layout the clamp's WL diffusion lies between its two fingers (0.1824 of its 0.3648 um2 on each), and
    # the clamp meets the driver across a VSS diffusion.
    # Left out of the estimate: the bias of the junctions and of the n+ overlap region, which deplete as WL
    # rises (over the 0 to 1.2 V swing the junctions average about 0.85 of their zero-bias value and the
    # overlap about 0.82), the charge of the off channel, the CV width offsets dwq and wot of 10 nm, the
    # step from trj = 21 C to 25 C, and the wiring, which the bench keeps in both of its copies. The fringe
    # alone does not deplete, so the bench should come out near 0.87 of the estimate.
    check_clamp_band(bench, estimate)
    for wrong in (2 * bench, bench / 2, wordline_figure(results, "kumo_wldrv", "unclamped_wl_fF")):
        with pytest.raises(AssertionError, match="outside"):
            check_clamp_band(wrong, estimate)


def test_the_estimate_counts_each_wl_terminal_of_the_clamp_once():
    parts = clamp_wl_parts(driver(), model_card(ESTIMATE / "cards.lib", "round"), ROUND_FACTORS)
    # two fingers of 0.96 um, each with 0.2 um2 and 2.2 um of drain on WL and its source on VSS
    assert parts == {"bottom": pytest.approx(0.4), "sidewall": pytest.approx(2 * 1.24 * 0.02),
                     "gate edge": pytest.approx(2 * 0.96 * 0.03),
                     "overlap": pytest.approx(2 * 0.96 * 3.9 * EPSILON_0 * 2e-8 / 2e-9 * 1e9),
                     "fringe": pytest.approx(2 * 0.96 * 0.2)}


@pytest.mark.parametrize("ratio, holds", [(0.749, False), (0.751, True), (1.049, True), (1.051, False)])
def test_the_clamp_band_ends_at_its_limits(ratio, holds):
    if holds:
        check_clamp_band(ratio * 1.4, 1.4)
    else:
        with pytest.raises(AssertionError, match=f"is {ratio:.3f} of the zero-bias estimate of 1.400 fF, outside"):
            check_clamp_band(ratio * 1.4, 1.4)


@pytest.mark.parametrize("model, words", [
    ("no_sidewall", "no cjorsti in .model no_sidewall"),
    ("garbled_overlap", "lov of garbled_overlap = '3e-08 -((1-pre_layout)*' is no arithmetic of numbers"),
    ("perimeter_without_gate", "swjuncap of perimeter_without_gate is 1, and the estimate splits pd"),
    ("sg13g2_lv_pmos_psp", "no .model sg13g2_lv_pmos_psp"),
])
def test_a_model_card_that_lacks_a_figure_is_named(model, words):
    path = ESTIMATE / "cards.lib"
    with pytest.raises(AssertionError) as caught:
        clamp_wl_parts(driver(), model_card(path, model), ROUND_FACTORS)
    assert str(caught.value).startswith(f"{path}: {words}") and "\n" not in str(caught.value)


@pytest.mark.parametrize("path, words", [
    (QUALITY / "clamps" / "schematic.spice", "XC0 on line 4 has no ad or pd on WL"),
    (ESTIMATE / "short.spice", "XC0 on line 4 has pd = 0.5 um on WL, less than its w of 0.96 um"),
    (QUALITY / "clamps" / "unclamped.spice", "no device of kumo_wldrv is gated by SLEEP"),
])
def test_a_clamp_without_its_wl_diffusion_is_named_with_its_line(path, words):
    with pytest.raises(AssertionError) as caught:
        clamp_wl_parts(read_netlist(path, "kumo_wldrv"), model_card(ESTIMATE / "cards.lib", "round"), ROUND_FACTORS)
    assert str(caught.value) == f"{path}: {words}"


@pytest.mark.parametrize("cell, field, words", [
    ("kumo_wldrv", "clamp_wl_fF", "line 3: clamp_wl_fF of kumo_wldrv is '1.2 fF', not a number"),
    ("kumo_wldrv", "driver_wl_fF", "line 2 has no column driver_wl_fF"),
    ("kumo_wldrv_slow", "clamp_wl_fF", "no row of kumo_wldrv_slow in the wordline table"),
])
def test_a_wordline_figure_that_cannot_be_read_is_named(cell, field, words):
    path = ESTIMATE / "wordline.csv"
    assert wordline_figure(path, "kumo_wldrv", "unclamped_wl_fF") == 6.847
    with pytest.raises(AssertionError) as caught:
        wordline_figure(path, cell, field)
    assert str(caught.value) == f"{path}: {words}"


# COMMAND LINE
def quality(tmp_path, extracted, *extra, corners=(CORNER,), cells=("kumo_wldrv", "sg13g2_inv_8"), **environment):
    return run_module("kumo.char.quality", "--corners", *corners, "--out", str(tmp_path / "out"), "--cells", *cells,
                      "--extracted", str(extracted), "--lef", str(QUALITY / "lef"), "--runs", str(tmp_path / "runs"),
                      *extra, cwd=ROOT, **environment)


def test_the_driver_is_measured_beside_the_kit_on_its_wordline(tmp_path):
    extracted = tmp_path / "extracted"
    shutil.copytree(SKEWED, extracted)
    shutil.copy(CASES / "char" / "extracted" / "kumo_inv_1.spice", extracted)
    lef = tmp_path / "lef"
    shutil.copytree(QUALITY / "lef", lef)
    shutil.copy(CASES / "char" / "lef" / "kumo_inv_1.lef", lef)
    result = run_module("kumo.char.quality", "--corners", CORNER, "--out", str(tmp_path / "out"), "--cells",
                        "kumo_inv_1", "kumo_wldrv", "sg13g2_inv_8", "--extracted", str(extracted), "--lef", str(lef),
                        "--runs", str(tmp_path / "runs"), "--workers", "3", cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "[quality 3/10 " in result.stderr and "[quality 10/10 " in result.stderr
    text = (tmp_path / "out" / f"quality_{CORNER}.csv").read_text()
    first, second = text.split("\n\n")
    assert first.splitlines()[2].startswith("kumo_inv_1,A,5.4432,") and len(first.splitlines()) == 3
    assert second.startswith("# wordline bench: each driver on 32 kumo_wlload and 0 fF of wire (wire = 0 C_u in "
                             "spec/kumo_dec4x16.toml), SLEEP low, input edges of 80 ps from 20% to 80%")
    ours, theirs = columns(second, "kumo_wldrv"), columns(second, "sg13g2_inv_8")
    assert ours["area_um2"] == "10.8864" and theirs["area_um2"] == "18.1440"
    assert ours["input_slew_ps"] == theirs["input_slew_ps"] == "80"
    assert ours["kit_cell"] == "sg13g2_inv_8" and float(ours["delay_area_ratio"]) == pytest.approx(
        float(ours["delay_area_ps_um2"]) / float(theirs["delay_area_ps_um2"]), rel=1e-3)
    # the skewed driver's 1 um pMOS against the kit's 8.96 um
    assert float(ours["wl_rise_ps"]) > 3 * float(theirs["wl_rise_ps"])
    assert float(ours["wl_rise_ps"]) > 3 * float(ours["wl_fall_ps"])
    assert float(ours["wl_rise_slew_ps"]) > 3 * float(ours["wl_fall_slew_ps"])
    assert 0 < float(ours["clamp_wordline_share"]) < float(ours["clamp_driver_share"]) < 1
    assert float(ours["pin_fF"]) < float(theirs["pin_fF"])
    assert [state.split(":")[0] for state in ours["leakage_pA"].split()] == ["!A", "A"]
    rst = (tmp_path / "out" / f"quality_{CORNER}.rst").read_text()
    assert rst.count(".. list-table::") == 2 and "``kumo_wldrv``" in rst.split(".. list-table::")[2]
    assert f"quality: {CORNER} kumo_wldrv clamp: " in result.stdout

    # The FO4 table comes out as it does alone.
    alone = run_module("kumo.char.quality", "--corners", CORNER, "--out", str(tmp_path / "alone"), "--cells",
                       "kumo_inv_1", "--extracted", str(extracted), "--lef", str(lef), "--runs",
                       str(tmp_path / "runs"), cwd=ROOT)
    assert alone.returncode == 0, alone.stderr
    assert (tmp_path / "alone" / f"quality_{CORNER}.csv").read_text().splitlines()[1:] == first.splitlines()[1:]


@pytest.mark.parametrize("missing", ["sg13g2_inv_8", "kumo_wlload"])
def test_a_missing_netlist_of_the_wordline_stops_with_one_line(tmp_path, missing):
    extracted = tmp_path / "extracted"
    shutil.copytree(SKEWED, extracted)
    (extracted / f"{missing}.spice").unlink()
    result = quality(tmp_path, extracted, PATH=marking_ngspice(tmp_path))
    one_line_error(result, f"quality: no netlist {extracted / missing}.spice; make extract writes it")
    assert not (tmp_path / "started").exists() and not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments, words", [
    ((), "the wordline bench states input edges at typ_1p20V_25C and typ_0p60V_25C, not at slow_1p08V_125C; "
         "--cells without kumo_wldrv leaves it out"),
    (("--spec", str(QUALITY / "spec" / "wire_text.toml")),
     f"{QUALITY / 'spec' / 'wire_text.toml'}: wire: '30 fF' is not a number"),
    (("--spec", str(QUALITY / "spec" / "wire.toml")),
     f"{QUALITY / 'spec' / 'wire.toml'}: wire = 30 C_u needs C_u, a third of the pin capacitance of kumo_inv_1 at "
     f"typ_1p20V_25C, which this run does not measure"),
])
def test_a_wordline_that_cannot_be_loaded_stops_with_one_line(tmp_path, arguments, words):
    corners = ("slow_1p08V_125C",) if not arguments else (CORNER,)
    result = quality(tmp_path, SKEWED, *arguments, corners=corners, cells=("kumo_wldrv",),
                     PATH=marking_ngspice(tmp_path))
    one_line_error(result, f"quality: {words}")
    assert not (tmp_path / "started").exists() and not (tmp_path / "out").exists()


def test_the_load_is_refused_as_a_cell_of_the_table(tmp_path):
    result = quality(tmp_path, SKEWED, cells=("kumo_wlload",), PATH=marking_ngspice(tmp_path))
    one_line_error(result, "quality: kumo_wlload has no output, so it has no FO4 delay")
    assert not (tmp_path / "started").exists()


def test_the_table_alone_is_unchanged_by_the_wordline_bench():
    ours = CellFigures("kumo_inv_1", CORNER, 5.4432, (InputFigures("A", 2.4, 2.42, 0.33, 57.0, 63.0),),
                       {"!A": Leakage(22.0, 0.0), "A": Leakage(39.8, 11.5)})
    assert table([ours], "the run") == (
        "# the run\n"
        "cell,input,area_um2,pin_rise_fF,pin_fall_fF,pin_fF,wiring_fF,wiring_share,fo4_rise_ps,fo4_fall_ps,fo4_ps,"
        "cell_fo4_ps,fo4_area_ps_um2,kit_cell,fo4_area_ratio,leakage_mean_pA,leakage_pA,leakage_supply_pA,"
        "leakage_inputs_pA\n"
        "kumo_inv_1,A,5.4432,2.400,2.420,2.410,0.330,0.1369,57.00,63.00,60.00,60.00,326.6,,,36.65,!A:22 A:51.3,"
        "!A:22 A:39.8,!A:0 A:11.5\n")
