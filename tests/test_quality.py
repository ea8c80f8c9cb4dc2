import os
import pathlib
import re

import pytest

from helpers import CASES, ROOT, marking_ngspice, one_line_error, run_module
from kumo import kit
from kumo.char import models
from kumo.char.decks import MeasurementError, Subject
from kumo.char.extracted import NetlistError, lef_area, read_netlist, state_name
from kumo.char.fo4 import Timing, check_fo4, fo4_deck, fo4_run, pin_capacitance, side_values, stage
from kumo.char.leakage import Leakage, leakage_deck, leakage_figures, leakage_run
from kumo.char.quality import (CellFigures, InputFigures, QualityError, bench_lines, fo4_area_ratio, measure,
                               rst_table, table, wiring_fF)
from kumo.char.runner import Pool, Run, RunError, figures
from kumo.topology import Cell

CHAR = CASES / "char"
CORNER = "typ_1p20V_25C"
NAND = Cell("wired", "stack", ("A", "B"), "~(A & B)", pull_down=(), pull_up=())
NOR = Cell("nor", "stack", ("A", "B"), "~(A | B)", pull_down=(), pull_up=())
INVERTER = Cell("skewed", "inverter", ("A",), "~A", pull_down=(), pull_up=())


# NETLISTS AND AREAS
def test_wiring_counts_every_piece_and_coupling_whole():
    netlist = read_netlist(CHAR / "wiring.spice", "wired", logic=NAND)
    assert wiring_fF(netlist, "A") == pytest.approx(0.385)
    assert wiring_fF(netlist, "B") == pytest.approx(0.5)


def test_wiring_needs_an_extracted_netlist():
    with pytest.raises(QualityError, match="kumo_inv_1 has no capacitor"):
        wiring_fF(read_netlist(ROOT / "cells" / "kumo_inv_1.spice", "kumo_inv_1"), "A")


def test_port_order_is_read_from_the_subckt_line():
    netlist = read_netlist(CHAR / "kit_order.spice", "sg13g2_nand2_1")
    assert netlist.ports == ("Y", "A", "B", "VDD", "VSS")
    assert (netlist.inputs, netlist.output, netlist.function) == (("A", "B"), "Y", "~(A & B)")
    assert stage(netlist, "dut", "A", side_values(netlist, "A"), "in", "out") == "xdut out in vdd vdd 0 sg13g2_nand2_1"


@pytest.mark.parametrize("path, cell, words", [
    (CHAR / "nowhere.spice", "kumo_inv_1", "no netlist"),
    (CHAR / "kit_order.spice", "kumo_nand2_1", "has no .subckt kumo_nand2_1"),
    (CHAR / "kit_order.spice", "other", "other: neither in the topology table"),
    (CHAR / "kit_order.spice", "kumo_inv_1", "has no .subckt kumo_inv_1"),
])
def test_an_unusable_netlist_is_named(path, cell, words):
    with pytest.raises(NetlistError, match=re.escape(words)):
        read_netlist(path, cell)


def test_area_is_the_size_of_the_named_macro():
    assert lef_area(CHAR / "cells.lef", "first") == pytest.approx(1.44 * 3.78)
    assert lef_area(CHAR / "cells.lef", "second") == pytest.approx(2.88 * 3.78)
    assert lef_area(kit.root() / kit.KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
                    "sg13g2_nand2_1") == pytest.approx(1.92 * 3.78)
    with pytest.raises(NetlistError, match="cannot read the SIZE of garbled"):
        lef_area(CHAR / "cells.lef", "garbled")
    with pytest.raises(NetlistError, match="no SIZE for MACRO third"):
        lef_area(CHAR / "cells.lef", "third")


# LOGIC
def test_the_other_inputs_sit_at_their_non_controlling_level():
    nand = read_netlist(CHAR / "wiring.spice", "wired", logic=NAND)
    nor = read_netlist(CHAR / "wiring.spice", "wired", logic=Cell("wired", "stack", ("A", "B"), NOR.function, (), ()))
    assert side_values(nand, "A") == {"B": 1} and side_values(nand, "B") == {"A": 1}
    assert side_values(nor, "A") == {"B": 0}
    assert state_name(nand, {"A": 0, "B": 1}) == "!A&B"
    with pytest.raises(MeasurementError, match="does not invert"):
        side_values(read_netlist(CHAR / "wiring.spice", "wired", logic=Cell("wired", "stack", ("A", "B"), "A & B",
                                                                             (), ())), "A")


# CORNERS AND MODELS
def test_corners_and_header_come_from_the_limits_file():
    corner = models.corners(ROOT / models.LIMITS)[CORNER]
    assert corner == models.Corner(CORNER, "tt", 1.2, 25.0)
    header = models.header(models.corners(ROOT / models.LIMITS)["typ_0p60V_25C"])
    assert "cornerMOSlv.lib mos_tt\n" in header and ".temp 25\n" in header and ".param vdd=0.6\n" in header


def test_the_chosen_corners_are_taken_once_each_in_the_order_given():
    known, names = models.selected(ROOT / models.LIMITS, ["typ_0p60V_25C", CORNER, "typ_0p60V_25C"])
    assert names == ["typ_0p60V_25C", CORNER] and len(known) == 4
    assert models.selected(ROOT / models.LIMITS)[1] == list(known)
    with pytest.raises(models.ModelError, match="has no corner nocorner"):
        models.selected(ROOT / models.LIMITS, [CORNER, "nocorner"])


def test_a_corner_without_models_is_refused(monkeypatch, nokit):
    with pytest.raises(models.ModelError, match="has no section mos_xx"):
        models.header(models.Corner("odd", "xx", 1.2, 25))
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    with pytest.raises(models.ModelError, match="nokit has no ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"):
        models.header(models.Corner(CORNER, "tt", 1.2, 25))


LIMITS = CHAR / "limits"


@pytest.mark.parametrize("case, words", [
    ("vdd_text", "has vdd = '1.2 V', not a finite positive number"),
    ("vdd_zero", "has vdd = 0.0, not a finite positive number"),
    ("vdd_negative", "has vdd = -1.2, not a finite positive number"),
    ("vdd_nan", "has vdd = nan, not a finite positive number"),
    ("vdd_inf", "has vdd = inf, not a finite positive number"),
    ("temp_text", "has temp = 'warm', not a finite number"),
    ("temp_nan", "has temp = nan, not a finite number"),
    ("temp_inf", "has temp = -inf, not a finite number"),
])
def test_a_corner_without_a_usable_supply_or_temperature_is_refused(case, words):
    path = LIMITS / f"{case}.toml"
    with pytest.raises(models.ModelError) as caught:
        models.corners(path)
    assert str(caught.value) == f"{path}: corner {CORNER} {words}"


def test_corners_just_inside_the_limits_are_taken():
    found = models.corners(LIMITS / "inside.toml")
    assert found["low"] == models.Corner("low", "tt", 0.001, -40.0)
    assert found["whole"] == models.Corner("whole", "ss", 1.0, 125.0)


# FIGURES on hand-made numbers
def cell(name="ours", area=1.0, inputs=None):
    inputs = inputs or (InputFigures("A", 2.0, 2.0, 0.2, 100.0, 100.0),)
    return CellFigures(name, CORNER, area, inputs, {"!A": Leakage(10.0, 0.0), "A": Leakage(22.0, 8.0)})


def printed(ours, theirs):
    return figures("\n".join(bench_lines(ours, theirs)), ("fo4_area_ratio", "wiring_share"))


@pytest.mark.parametrize("rise, fall", [(120.0, 80.0), (80.0, 120.0)])
def test_fo4_is_the_mean_of_rise_and_fall(rise, fall):
    assert InputFigures("A", 1.0, 3.0, 0.0, rise, fall).fo4_ps == 100.0
    assert InputFigures("A", 1.0, 3.0, 0.0, rise, fall).pin_fF == 2.0


@pytest.mark.parametrize("a_fo4, b_fo4, worst", [(120.0, 90.0, "A"), (90.0, 120.0, "B")])
def test_the_cell_takes_its_worst_input(a_fo4, b_fo4, worst):
    found = cell(area=2.0, inputs=(InputFigures("A", 2.0, 2.0, 0.2, a_fo4, a_fo4),
                                      InputFigures("B", 2.0, 2.0, 0.2, b_fo4, b_fo4)))
    assert found.worst.pin == worst and found.fo4_ps == 120.0 and found.fo4_area == 240.0


@pytest.mark.parametrize("a_wiring, b_wiring, share", [(0.5, 0.2, 0.25), (0.2, 0.5, 0.25)])
def test_the_wiring_share_is_the_largest_over_the_inputs(a_wiring, b_wiring, share):
    found = cell(inputs=(InputFigures("A", 2.0, 2.0, a_wiring, 100.0, 100.0),
                            InputFigures("B", 2.0, 2.0, b_wiring, 100.0, 100.0)))
    assert found.wiring_share == pytest.approx(share)


@pytest.mark.parametrize("ours_fo4, over", [(110.01, True), (109.99, False)])
def test_fo4_area_ratio_just_past_its_bound(ours_fo4, over):
    ours = cell(area=2.0, inputs=(InputFigures("A", 2.0, 2.0, 0.2, ours_fo4, ours_fo4),))
    theirs = cell("kit", area=2.0)
    assert (fo4_area_ratio(ours, theirs) > 1.1) == over
    assert (printed(ours, theirs)["fo4_area_ratio"] > 1.1) == over


@pytest.mark.parametrize("wiring, over", [(0.30002, True), (0.29998, False)])
def test_wiring_share_just_past_its_bound(wiring, over):
    ours = cell(inputs=(InputFigures("A", 2.0, 2.0, wiring, 100.0, 100.0),))
    assert (ours.wiring_share > 0.15) == over
    assert (printed(ours, cell("kit"))["wiring_share"] > 0.15) == over


def nand_leakage(supply=None, inputs=None):
    """A log's figures for the NAND's leakage deck, each state's parts apart, in A."""
    supply = supply or {"00": 11e-12, "01": 12e-12, "10": 13e-12, "11": 14e-12}
    inputs = inputs or {"01": 3e-12, "10": 4e-12, "11": 5e-12}
    found = {f"out_{key}": 0.0 if key == "11" else 1.2 for key in supply}
    found.update({f"supply_{key}": value for key, value in supply.items()})
    found.update({f"inputs_{key}": value for key, value in inputs.items()})
    return found


def nand_subject():
    return Subject(read_netlist(CHAR / "wiring.spice", "wired", logic=NAND), 1.0, pathlib.Path("header.spice"),
                   models.Corner(CORNER, "tt", 1.2, 25.0))


def test_leakage_reads_the_high_inputs_on_a_source_of_their_own():
    deck, expected = leakage_deck(nand_subject().netlist, 1.2, "header.spice")
    lines = deck.splitlines()
    assert "xstate_00 0 0 y_00 vdd_00 0 wired" in lines and "xstate_01 0 inputs_01 y_01 vdd_01 0 wired" in lines
    assert "xstate_11 inputs_11 inputs_11 y_11 vdd_11 0 wired" in lines
    assert "vinputs_11 inputs_11 0 1.2" in lines and "vinputs_00" not in deck
    assert "let inputs_10 = -i(vinputs_10)" in lines and "let supply_10 = -i(vsupply_10)" in lines
    assert expected == ("supply_00", "out_00", "supply_01", "out_01", "inputs_01", "supply_10", "out_10",
                        "inputs_10", "supply_11", "out_11", "inputs_11")


def test_leakage_of_a_state_is_its_supply_and_input_parts():
    found = leakage_figures(nand_subject(), nand_leakage())
    assert list(found) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert found["!A&!B"] == Leakage(pytest.approx(11.0), 0.0)
    assert found["A&!B"] == Leakage(pytest.approx(13.0), pytest.approx(4.0))
    measured = CellFigures("wired", CORNER, 1.0, (InputFigures("A", 2.0, 2.0, 0.2, 100.0, 100.0),), found)
    assert measured.leakage_pA == pytest.approx({"!A&!B": 11.0, "!A&B": 15.0, "A&!B": 17.0, "A&B": 19.0})
    assert measured.leakage_mean_pA == pytest.approx(15.5)
    assert measured.leakage_supply_mean_pA == pytest.approx(12.5)
    assert measured.leakage_inputs_mean_pA == pytest.approx(3.0)


@pytest.mark.parametrize("part, value, refused", [
    ("inputs", -1e-20, True), ("inputs", 0.0, False),
    ("supply", 0.0, True), ("supply", 1e-20, False),
])
def test_leakage_just_past_its_limits(part, value, refused):
    found = nand_leakage()
    found[f"{part}_01"] = value
    if refused:
        words = "flows out of the high inputs" if part == "inputs" else "is not drawn from VDD"
        with pytest.raises(MeasurementError, match=f"wired {CORNER}: .* at !A&B {words}"):
            leakage_figures(nand_subject(), found)
    else:
        assert leakage_figures(nand_subject(), found)["!A&B"].pA > 0


@pytest.mark.parametrize("printed_input, words", [(None, "inputs_11 is missing"),
                                                   ("garbage", "inputs_11 = garbage is not a number")])
def test_a_leakage_log_without_a_readable_input_part_fails(printed_input, words):
    _, expected = leakage_deck(nand_subject().netlist, 1.2, "header.spice")
    found = nand_leakage()
    log = [f"{name} = {value:.6e}" for name, value in found.items() if name != "inputs_11"]
    if printed_input is not None:
        log.append(f"inputs_11 = {printed_input}")
    with pytest.raises(RunError, match=words):
        figures("\n".join(log), expected)


def test_the_table_and_the_bench_give_both_parts_of_the_leakage():
    ours = cell("kumo_inv_1")
    theirs = CellFigures("sg13g2_inv_1", CORNER, 1.0, ours.inputs, {"!A": Leakage(30.0, 0.0),
                                                                    "A": Leakage(45.0, 21.0)})
    comment, columns, row = table([ours], "the run").splitlines()
    values = dict(zip(columns.split(","), row.split(",")))
    assert values["leakage_mean_pA"] == "20" and values["leakage_pA"] == "!A:10 A:30"
    assert values["leakage_supply_pA"] == "!A:10 A:22" and values["leakage_inputs_pA"] == "!A:0 A:8"
    bench = figures("\n".join(bench_lines(ours, theirs)),
                    ("leakage_mean_pA", "leakage_supply_mean_pA", "leakage_inputs_mean_pA",
                     "kit_leakage_mean_pA", "kit_leakage_supply_mean_pA", "kit_leakage_inputs_mean_pA"))
    assert bench == pytest.approx({"leakage_mean_pA": 20.0, "leakage_supply_mean_pA": 16.0,
                                   "leakage_inputs_mean_pA": 4.0, "kit_leakage_mean_pA": 48.0,
                                   "kit_leakage_supply_mean_pA": 37.5, "kit_leakage_inputs_mean_pA": 10.5})


# SIMULATION against hand figures
def oxide_fF_per_um2(kind):
    """Cox of an lv device at the typical corner, from toxo and epsroxo of the kit's model cards."""
    folder = kit.root() / kit.KIT / models.MODELS
    card = (folder / "sg13g2_moslv_parm.lib").read_text().split(f".model sg13g2_lv_{kind}_psp ")[1]
    thickness, factor_name = re.search(r"toxo\s*=\s*'([0-9.e+-]+)\*(\w+)'", card).groups()
    permittivity = float(re.search(r"epsroxo\s*=\s*([0-9.e+-]+)", card).group(1))
    typical = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL", (folder / "cornerMOSlv.lib").read_text(), re.M | re.S)
    factor = float(re.search(rf"\.param {factor_name}\s*=\s*([0-9.]+)", typical.group(1)).group(1))
    return permittivity * 8.8541878e-12 / (float(thickness) * factor) * 1e3


def gate_area_um2(netlist, model):
    total = 0.0
    for line in netlist.body:
        words = line.split()
        if model in words:
            size = dict(word.split("=") for word in words if "=" in word)
            total += float(size["w"].rstrip("u")) * float(size["l"].rstrip("u")) * float(size.get("m", 1))
    return total


def test_pin_capacitance_is_near_gate_area_times_oxide(typical, pool):
    corner, header = typical
    netlist = read_netlist(ROOT / "cells" / "kumo_inv_1.spice", "kumo_inv_1")
    subject = Subject(netlist, 1.0, header, corner)
    probe = pool.run([fo4_run(subject, "A", Timing.probe(), probe=True)])[0]
    found = pool.run([fo4_run(subject, "A", Timing.from_fo4((probe["fo4_rise"] + probe["fo4_fall"]) / 2))])[0]
    check_fo4(subject, "A", found)
    rise, fall = pin_capacitance(subject, "A", found)
    hand = (gate_area_um2(netlist, "sg13_lv_nmos") * oxide_fF_per_um2("nmos")
            + gate_area_um2(netlist, "sg13_lv_pmos") * oxide_fF_per_um2("pmos"))
    # A full swing keeps each channel off for part of the way, so the charge falls short of W L Cox;
    # the overlap and its Miller charge make up part of that.
    for measured in (rise, fall):
        assert 0.7 < measured / hand < 1.2, (measured, hand)


def test_fo4_agrees_with_a_lumped_load(typical, pool):
    corner, header = typical
    subject = Subject(read_netlist(CHAR / "skewed.spice", "skewed", logic=INVERTER), 1.0, header, corner)
    found = measure([subject], pool)[0]
    gates = found.inputs[0]
    assert gates.fo4_rise_ps > 2 * gates.fo4_fall_ps
    assert set(found.leakage_pA) == {"!A", "A"} and min(found.leakage_pA.values()) > 0

    timing = Timing.from_fo4(gates.fo4_ps * 1e-12)
    deck, expected = fo4_deck(subject.netlist, "A", corner.vdd, header, timing, lumped_fF=4 * gates.pin_fF)
    lumped = pool.run([Run("skewed lumped", deck, expected)])[0]
    check_fo4(subject, "A", lumped)
    # A linear capacitor takes its charge evenly, where a gate takes most of it once its channel
    # turns on, so the lumped load is 10 to 40% slower; a factor of 2 or a swapped edge falls outside.
    assert 0.9 < lumped["fo4_rise"] * 1e12 / gates.fo4_rise_ps < 1.6
    assert 0.9 < lumped["fo4_fall"] * 1e12 / gates.fo4_fall_ps < 1.6


def test_leakage_agrees_with_the_off_device_alone(typical, pool):
    corner, header = typical
    subject = Subject(read_netlist(ROOT / "cells" / "kumo_inv_1.spice", "kumo_inv_1"), 1.0, header, corner)
    found = leakage_figures(subject, pool.run([leakage_run(subject)])[0])
    # With A low, VDD feeds the off nMOS and the gate of the on pMOS. With A high, VDD feeds the off
    # pMOS, and the input source feeds the gate of the on nMOS and the gate of the off pMOS, whose
    # drain sits at 0. Each device of A low has its own supply; those of A high share the cell's two.
    deck = "\n".join([
        "* devices of kumo_inv_1 on their own supplies", f'.include "{header}"',
        f"vnoff nd 0 {corner.vdd:g}", "xnoff nd 0 0 0 sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1",
        f"vpon pn 0 {corner.vdd:g}", "xpon pn 0 pn pn sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1",
        f"vsupply ps 0 {corner.vdd:g}", f"vinput gate 0 {corner.vdd:g}",
        "xnon 0 gate 0 0 sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1",
        "xpoff 0 gate ps ps sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1",
        ".control", "op", "let low = -i(vnoff) - i(vpon)", "let supply = -i(vsupply)", "let inputs = -i(vinput)",
        "print low supply inputs", ".endc", ".end", ""])
    alone = pool.run([Run("inverter devices", deck, ("low", "supply", "inputs"))])[0]
    low, supply, inputs = (alone[name] * 1e12 for name in ("low", "supply", "inputs"))
    high = found["A"]
    assert abs(low - supply) > 0.25 * max(low, supply)          # far enough apart that a swapped state shows
    assert abs(supply - inputs) > 0.25 * max(supply, inputs)    # and a swapped part
    assert found["!A"].inputs_pA == 0.0 and 0.9 < found["!A"].pA / low < 1.1, (found, low)
    assert 0.9 < high.supply_pA / supply < 1.1 and 0.9 < high.inputs_pA / inputs < 1.1, (high, supply, inputs)
    assert high.pA == high.supply_pA + high.inputs_pA


# COMMAND LINE
def table_run(tmp_path, *extra, **environment):
    return run_module("kumo.char.quality", "--corners", CORNER, "--out", str(tmp_path / "out"), "--cells",
                      "kumo_inv_1", "--extracted", str(CHAR / "extracted"), "--lef", str(CHAR / "lef"),
                      "--runs", str(tmp_path / "runs"), *extra, cwd=ROOT, **environment)


def test_the_table_names_its_run_and_repeats_exactly(tmp_path):
    result = table_run(tmp_path, "--workers", "2")
    assert result.returncode == 0, result.stderr
    assert "[quality 3/3 " in result.stderr and "quality: 3 ngspice runs on 2 workers" in result.stderr
    text = (tmp_path / "out" / f"quality_{CORNER}.csv").read_text()
    comment, columns, row = text.splitlines()
    assert comment.startswith(f"# python -m kumo.char.quality --corners {CORNER} --out ") and "workers" not in comment
    values = dict(zip(columns.split(","), row.split(",")))
    assert values["cell"] == "kumo_inv_1" and values["area_um2"] == "5.4432" and values["wiring_fF"] == "0.300"
    assert 1.5 < float(values["pin_fF"]) < 4 and 30 < float(values["fo4_ps"]) < 150
    assert values["kit_cell"] == values["fo4_area_ratio"] == ""
    parts = {name: dict(item.split(":") for item in values[name].split())
             for name in ("leakage_pA", "leakage_supply_pA", "leakage_inputs_pA")}
    assert parts["leakage_inputs_pA"]["!A"] == "0" and float(parts["leakage_inputs_pA"]["A"]) > 0
    for state in ("!A", "A"):
        assert float(parts["leakage_pA"][state]) == pytest.approx(
            float(parts["leakage_supply_pA"][state]) + float(parts["leakage_inputs_pA"][state]), rel=1e-3)
    assert table_run(tmp_path, "--workers", "1").returncode == 0
    assert (tmp_path / "out" / f"quality_{CORNER}.csv").read_text() == text


def test_the_bench_prints_figures_for_signoff(tmp_path, typical):
    corner, header = typical
    result = run_module("kumo.char.quality", "--bench", "kumo_inv_1", "--kit", "sg13g2_inv_1", "--extracted",
                        str(CHAR / "extracted"), "--lef", str(CHAR / "lef"), cwd=ROOT,
                        SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CHAR / "extracted" / "kumo_inv_1.spice"),
                        SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=CORNER, SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2",
                        SIGNOFF_TEMP="25", SIGNOFF_SEED="")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, ("fo4_area_ratio", "wiring_share", "fo4_area_ps_um2", "kit_fo4_area_ps_um2",
                                    "wiring_A_fF", "pin_A_fF", "kit_wiring_A_fF"))
    assert found["fo4_area_ratio"] == pytest.approx(found["fo4_area_ps_um2"] / found["kit_fo4_area_ps_um2"], rel=1e-5)
    assert found["wiring_share"] == pytest.approx(found["wiring_A_fF"] / found["pin_A_fF"], rel=1e-5)
    assert found["wiring_A_fF"] == pytest.approx(0.3) and found["kit_wiring_A_fF"] == pytest.approx(0.35)
    for prefix in ("", "kit_"):
        leakage = figures(result.stdout, tuple(f"{prefix}leakage_{part}mean_pA" for part in ("", "supply_", "inputs_")))
        supply, inputs = leakage[f"{prefix}leakage_supply_mean_pA"], leakage[f"{prefix}leakage_inputs_mean_pA"]
        assert 0 < inputs < supply and leakage[f"{prefix}leakage_mean_pA"] == pytest.approx(supply + inputs, rel=1e-5)


@pytest.mark.parametrize("arguments, environment, words", [
    (("--corners", "nocorner", "--out", "x"), {}, "has no corner nocorner"),
    (("--corners", CORNER, "--out", "x", "--cells", "kumo_inv_1", "--extracted", "nowhere"), {},
     "no netlist nowhere/kumo_inv_1.spice"),
    (("--corners", CORNER), {}, "give --out, or --bench"),
    (("--bench", "kumo_inv_1", "--kit", "sg13g2_inv_1"), {}, "which sets SIGNOFF_CORNER"),
    (("--bench", "kumo_inv_1", "--kit", "sg13g2_nand2_1"), {}, "not the kit's counterpart of kumo_inv_1"),
    (("--bench", "kumo_inv_1", "--kit", "sg13g2_inv_1", "--extracted", "nowhere"),
     {"SIGNOFF_CORNER": CORNER, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
      "SIGNOFF_HEADER": str(CHAR / "skewed.spice"), "SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": "x"},
     "no netlist nowhere/sg13g2_inv_1.spice; make extract writes it"),
    (("--corners", CORNER, "--out", "x"), {"PATH": "/nowhere"}, "ngspice is not on PATH"),
    *((("--bench", "kumo_inv_1", "--kit", "sg13g2_inv_1"),
       {"SIGNOFF_CORNER": CORNER, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", name: value},
       f"{name} = '{value}' is not a finite{' positive' if name == 'SIGNOFF_VDD' else ''} number")
      for name, value in (("SIGNOFF_VDD", "nan"), ("SIGNOFF_VDD", "0"), ("SIGNOFF_VDD", "-1.2"),
                          ("SIGNOFF_VDD", "x"), ("SIGNOFF_TEMP", "inf"), ("SIGNOFF_TEMP", ""))),
    (("--corners", CORNER, "--out", "x", "--workers", "x"), {}, "argument --workers: invalid int value: 'x'"),
    (("--corners", CORNER, "--out", "x", "--workers", "2.5"), {}, "argument --workers: invalid int value: '2.5'"),
    (("--corners", CORNER, "--out", "x", "--workers", "0"), {}, "--workers must be at least 1, not 0"),
])
def test_a_bad_request_stops_with_one_line(tmp_path, arguments, environment, words):
    result = run_module("kumo.char.quality", *arguments, "--runs", str(tmp_path / "runs"), cwd=ROOT, **environment)
    one_line_error(result, "quality: ", words)
    assert not (ROOT / "x").exists()


def test_a_missing_kit_stops_with_one_line(tmp_path, nokit):
    result = run_module("kumo.char.quality", "--corners", CORNER, "--out", str(tmp_path / "out"), cwd=ROOT,
                        PDK_ROOT=str(nokit))
    one_line_error(result, f"quality: PDK_ROOT={nokit} has no ihp-sg13g2/libs.tech/ngspice/osdi/")
    assert not (tmp_path / "out").exists()


def test_a_garbled_netlist_line_is_named_in_its_file(tmp_path):
    netlist = CHAR / "garbled" / "kumo_inv_1.spice"
    result = table_run(tmp_path, "--extracted", str(CHAR / "garbled"), "--workers", "2",
                       PATH=marking_ngspice(tmp_path))
    one_line_error(result, "quality: 'Cw2' is no name=value parameter", f"on line 7 of {netlist}: ",
                   "'Cw1 A__t0 Y 0.1f Cw2 Y VSS 0.3f'")
    assert not (tmp_path / "started").exists()
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()


def test_a_failed_run_writes_no_table(tmp_path):
    result = table_run(tmp_path, "--workers", "1", PATH=marking_ngspice(tmp_path))
    one_line_error(result, "quality: kumo_inv_1 typ_1p20V_25C ", "ngspice exited 1: 'Error: no simulation here'")
    assert (tmp_path / "started").exists() and (tmp_path / "runs").is_dir()
    assert not (tmp_path / "out").exists() and result.stdout == ""


def test_a_failed_run_leaves_the_old_tables_alone(tmp_path):
    old = tmp_path / "out" / f"quality_{CORNER}.csv"
    old.parent.mkdir()
    old.write_text("old\n")
    result = table_run(tmp_path, "--workers", "1", PATH=marking_ngspice(tmp_path))
    one_line_error(result, "ngspice exited 1")
    assert old.read_text() == "old\n" and os.listdir(old.parent) == [old.name]


@pytest.mark.parametrize("suffix", [".csv", ".rst"])
def test_a_target_in_the_way_is_refused_before_any_run(tmp_path, suffix):
    blocked = tmp_path / "out" / f"quality_{CORNER}{suffix}"
    blocked.mkdir(parents=True)
    result = table_run(tmp_path, PATH=marking_ngspice(tmp_path))
    one_line_error(result, f"quality: {blocked} is in the way")
    assert not (tmp_path / "started").exists() and not (tmp_path / "runs").exists()
    assert os.listdir(tmp_path / "out") == [blocked.name] and not any(blocked.iterdir())


def test_the_document_table_holds_the_csv_figures():
    ours = cell("kumo_inv_1", area=5.4432, inputs=(InputFigures("A", 2.4, 2.42, 0.33, 57.0, 63.0),))
    theirs = cell("sg13g2_inv_1", area=5.4432, inputs=(InputFigures("A", 3.1, 3.1, 0.36, 55.0, 59.0),))
    corner = models.Corner(CORNER, "tt", 1.2, 25.0)
    text = rst_table([ours, theirs], corner, "the run")
    assert text.startswith(".. Written by the run.\n")
    assert f".. list-table:: {CORNER}: tt, 1.2 V, 25 C" in text
    rows = text.split("   * - ")[1:]
    assert len(rows) == 3 and rows[1].split("\n     - ")[:3] == ["``kumo_inv_1``", "A", "5.44"]
    assert "     - 1.053\n" in rows[1] and "     - 60.0\n" in rows[1]      # 326.6 / 310.3 and the mean FO4
    kit_row = rows[2].rstrip("\n").split("\n")
    assert kit_row[-3] == "     -" and kit_row[-1] == "     - 20.0"    # no ratio of the kit's cell to itself
    assert kit_row[-2] == "     - 4.0"                                 # the mean input part beside the mean


# NETLISTS AND LIMITS refused before any run
@pytest.mark.parametrize("case, number", [("comma", 6), ("atto", 6), ("farad", 6), ("continued", 8), ("width", 4),
                                          ("garbage", 9), ("inductor", 5), ("outside", 10), ("second", 9),
                                          ("node", 8)])
def test_a_netlist_that_ngspice_would_misread_stops_the_table_before_any_run(tmp_path, case, number):
    netlist = CHAR / case / "kumo_inv_1.spice"
    result = table_run(tmp_path, "--extracted", str(CHAR / case), PATH=marking_ngspice(tmp_path))
    one_line_error(result, "quality: ", f" on line {number} of {netlist}: ")
    assert not (tmp_path / "started").exists()
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()


def test_a_netlist_that_ngspice_would_misread_stops_the_bench(tmp_path, typical):
    corner, header = typical
    result = run_module("kumo.char.quality", "--bench", "kumo_inv_1", "--kit", "sg13g2_inv_1", "--extracted",
                        str(CHAR / "extracted"), "--lef", str(CHAR / "lef"), cwd=ROOT, PATH=marking_ngspice(tmp_path),
                        SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CHAR / "farad" / "kumo_inv_1.spice"),
                        SIGNOFF_DIR=str(tmp_path / "signoff"), SIGNOFF_CORNER=CORNER, SIGNOFF_PROCESS="tt",
                        SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25")
    one_line_error(result, "quality: '1e-16F' is not a SPICE number", "on line 6 of ")
    assert not (tmp_path / "started").exists() and not (tmp_path / "signoff").exists()


@pytest.mark.parametrize("case", ["vdd_nan", "temp_text"])
def test_a_corner_without_a_usable_value_stops_the_table_before_any_run(tmp_path, case):
    limits = LIMITS / f"{case}.toml"
    result = table_run(tmp_path, "--limits", str(limits), PATH=marking_ngspice(tmp_path))
    one_line_error(result, f"quality: {limits}: corner {CORNER} has {case.split('_')[0]} = ")
    assert not (tmp_path / "started").exists()
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()
