import re

import pytest

from helpers import CASES, ROOT, marking_ngspice, one_line_error, run_module, stand_in_ngspice
from kumo import kit
from kumo.char import models
from kumo.char.decks import MeasurementError, Subject
from kumo.char.extracted import NetlistError, read_netlist
from kumo.char.fo4 import Timing, fo4_deck
from kumo.char.runner import figures
from kumo.char.wlcap import (INVERTER, LOAD, PinFigures, WlcapError, bench_lines, check_load, load_deck, measure,
                             pair, ratios, table)

WLCAP = CASES / "wlcap"
CORNER = "typ_1p20V_25C"
SCHEMATIC_INVERTER = ROOT / "cells" / f"{INVERTER}.spice"
SCHEMATIC_LOAD = WLCAP / "schematic" / f"{LOAD}.spice"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "typ_0p60V_25C", "slow_0p54V_m40C")
LOW, HIGH = 0.97, 1.03             # the spec rows on ratio_rise and ratio_fall


def failure(result, *words):
    """A failed run: non-zero, no figure, and one line of error after the progress lines of the runs that ended."""
    assert result.returncode != 0 and result.stdout == "" and "Traceback" not in result.stderr, result.stderr
    *progress, last = result.stderr.strip().splitlines()
    assert all(line.startswith("[wlcap ") for line in progress), result.stderr
    for word in words:
        assert word in last, last
    return last


def within(value):
    return LOW <= value <= HIGH


def printed(load, inverter):
    return figures("\n".join(bench_lines(load, inverter)), ("ratio_rise", "ratio_fall", "load_rise_fF",
                                                            "load_fall_fF", "inverter_rise_fF",
                                                            "inverter_fall_fF"))


# FIGURES on made-up numbers
@pytest.mark.parametrize("rise, fall, held", [
    (1.031, 0.969, False), (0.969, 1.031, False),     # 3.1% over and under, in both orders
    (1.029, 0.971, True), (0.971, 1.029, True),       # inside at 2.9%
    (1.03001, 1.0, False), (1.0, 0.96999, False),     # just past each bound
    (1.02999, 0.97001, True),
])
def test_the_printed_ratios_are_load_over_inverter_and_judged_as_the_spec_rows(rise, fall, held):
    inverter = PinFigures(INVERTER, CORNER, 2.4125, 2.4117)
    load = PinFigures(LOAD, CORNER, 2.4125 * rise, 2.4117 * fall)
    found = printed(load, inverter)
    assert found["ratio_rise"] == pytest.approx(rise, rel=1e-9)
    assert found["ratio_fall"] == pytest.approx(fall, rel=1e-9)
    assert (within(found["ratio_rise"]) and within(found["ratio_fall"])) == held
    assert found["load_rise_fF"] == pytest.approx(load.rise_fF, rel=1e-5)
    assert found["inverter_fall_fF"] == pytest.approx(2.4117, rel=1e-5)


@pytest.mark.parametrize("function", [ratios, bench_lines])
def test_the_cells_given_in_the_other_order_are_refused(function):
    inverter = PinFigures(INVERTER, CORNER, 2.0, 2.0)
    load = PinFigures(LOAD, CORNER, 2.1, 1.9)
    assert ratios(load, inverter) == pytest.approx((1.05, 0.95))
    with pytest.raises(WlcapError, match=f"the ratio is {LOAD} over {INVERTER}, not {INVERTER} over {LOAD}$"):
        function(inverter, load)
    with pytest.raises(WlcapError, match="are not one corner"):
        function(load, PinFigures(INVERTER, "typ_0p60V_25C", 2.0, 2.0))


def test_the_table_keeps_the_sense_and_names_its_command():
    corners = models.corners(ROOT / models.LIMITS)
    rows = [(PinFigures(LOAD, name, 3.1, 2.9), PinFigures(INVERTER, name, 3.0, 3.0)) for name in CORNERS]
    comment, columns, *lines = table(rows, corners, "the run").splitlines()
    assert comment == "# the run" and len(lines) == 4
    values = dict(zip(columns.split(","), lines[1].split(",")))
    assert values["corner"] == "slow_1p08V_125C" and values["process"] == "ss" and values["vdd_V"] == "1.08"
    assert values["ratio_rise"] == "1.0333" and values["ratio_fall"] == "0.9667"
    with pytest.raises(WlcapError, match="the ratio is"):
        table([tuple(reversed(rows[0]))], corners, "the run")


# NETLISTS
def test_the_load_has_no_output_port():
    inverter, load = pair(SCHEMATIC_INVERTER, WLCAP / "extracted" / f"{LOAD}.spice")
    assert load.ports == ("WL", "VDD", "VSS") and load.inputs == ("WL",)
    assert len(load.capacitors) == 4 and inverter.ports == ("A", "Y", "VDD", "VSS")


@pytest.mark.parametrize("inverter, load, words", [
    (SCHEMATIC_INVERTER, WLCAP / "nowhere.spice", f"no netlist {WLCAP / 'nowhere.spice'}"),
    (SCHEMATIC_INVERTER, SCHEMATIC_INVERTER, f"{SCHEMATIC_INVERTER} has no .subckt {LOAD}"),
    (WLCAP / "wrong" / f"{INVERTER}.spice", SCHEMATIC_LOAD, f"has no .subckt {INVERTER}"),
    (SCHEMATIC_INVERTER, WLCAP / "ports" / f"{LOAD}.spice", f".subckt {LOAD} has ports WL X VDD VSS, not VDD VSS WL"),
    (SCHEMATIC_INVERTER, WLCAP / "garbled" / f"{LOAD}.spice", "'1,5e-16' is not a SPICE number on line 6 of "),
])
def test_a_netlist_that_is_missing_or_of_the_wrong_cell_is_named(inverter, load, words):
    with pytest.raises(NetlistError, match=re.escape(words)):
        pair(inverter, load)


def test_a_load_file_with_its_own_inverter_is_refused():
    path = WLCAP / "both" / f"{LOAD}.spice"
    with pytest.raises(WlcapError, match=re.escape(f"{path} also holds .subckt {INVERTER}")):
        pair(SCHEMATIC_INVERTER, path)


# DECK
def test_the_load_sees_the_inverters_edge():
    inverter, load = pair(SCHEMATIC_INVERTER, SCHEMATIC_LOAD)
    timing = Timing.from_fo4(60e-12)
    theirs, _ = fo4_deck(inverter, "A", 1.2, "header.spice", timing)
    ours, expected = load_deck(inverter, load, 1.2, "header.spice", timing)
    theirs, ours = theirs.splitlines(), ours.splitlines()
    left = [line for line in theirs[1:] if line not in ours]
    added = [line for line in ours[1:] if line not in theirs]
    assert all(re.match(r"x(dut|load\d)", line) or re.search(r"fo4_|out_(high|low)", line) for line in left), left
    assert len([line for line in left if line.startswith("xload")]) == 20
    assert added == [f'.include "{SCHEMATIC_LOAD.resolve()}"', "xdut dut_in vdd 0 kumo_wlload",
                     f"meas tran in_low find v(in) at={timing.second:.6g}",
                     f"meas tran in_high find v(in) at={timing.last:.6g}"]
    assert any(line.startswith("xsibling2_far3 ") for line in ours)
    assert expected == ("in_low", "in_high", "q_in_fall", "q_in_rise")


def test_one_file_of_both_cells_is_included_once(tmp_path):
    both = tmp_path / "cells.spice"
    both.write_text(SCHEMATIC_INVERTER.read_text() + SCHEMATIC_LOAD.read_text())
    inverter, load = pair(both, both)
    deck, _ = load_deck(inverter, load, 1.2, "header.spice", Timing.from_fo4(60e-12))
    assert deck.count(".include") == 2


@pytest.mark.parametrize("low, high, refused", [
    (0.12001, 1.2, "after its falling edge"), (0.11999, 1.2, None),
    (0.0, 1.07999, "after its rising edge"), (0.0, 1.08001, None),
])
def test_wl_must_settle_at_its_rails(low, high, refused):
    load = Subject(read_netlist(SCHEMATIC_LOAD, LOAD), 0.0, "header.spice", models.Corner(CORNER, "tt", 1.2, 25.0))
    found = {"in_low": low, "in_high": high}
    if refused:
        with pytest.raises(MeasurementError, match=f"{LOAD} {CORNER} WL {refused} is "):
            check_load(load, found)
    else:
        check_load(load, found)


# COMMAND LINE on a stand-in ngspice
def fake_ngspice(tmp_path, load=(3.0e-15, 2.8e-15), inverter=(2.9e-15, 2.9e-15), load_lines=None, wl_low=0):
    """A PATH whose ngspice prints, for each deck, figures that make the given capacitances (rise, fall) in F.

    `load_lines` replaces the load's two charge lines."""
    charge = ("awk -v v=\"$vdd\" -v r=\"$1\" -v f=\"$2\" "
              "'BEGIN { printf \"q_in_rise = %.12e\\nq_in_fall = %.12e\\n\", r * v, -f * v }'")
    lines = "\n".join(f"echo '{line}'" for line in load_lines) if load_lines is not None else \
        f"charge {load[0]} {load[1]}"
    script = f"""deck="$2"
vdd=$(sed -n 's/^vsupply vdd 0 //p' "$deck")
charge() {{ {charge}; }}
case "$deck" in
  *WL_charge*) echo "in_low = {wl_low}"; echo "in_high = $vdd"; {lines} ;;
  *) echo "fo4_rise = 5e-11"; echo "fo4_fall = 6e-11"; echo "out_high = $vdd"; echo "out_low = 0"
     charge {inverter[0]} {inverter[1]} ;;
esac
"""
    return stand_in_ngspice(tmp_path / "fake", script)


def signoff_environment(tmp_path, netlist=WLCAP / "extracted" / f"{LOAD}.spice", **changes):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_CORNER": CORNER, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_SEED": ""}
    environment.update(changes)
    return environment


def bench(tmp_path, *extra, **environment):
    return run_module("kumo.char.wlcap", "--bench", "--extracted", str(ROOT / "cells"), *extra, cwd=ROOT,
                      **environment)


def test_the_bench_prints_load_over_inverter(tmp_path):
    result = bench(tmp_path, PATH=fake_ngspice(tmp_path), **signoff_environment(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, ("ratio_rise", "ratio_fall", "load_rise_fF", "load_fall_fF",
                                    "inverter_rise_fF", "inverter_fall_fF"))
    assert found == pytest.approx({"ratio_rise": 3.0 / 2.9, "ratio_fall": 2.8 / 2.9, "load_rise_fF": 3.0,
                                   "load_fall_fF": 2.8, "inverter_rise_fF": 2.9, "inverter_fall_fF": 2.9})
    assert "wlcap: 3 ngspice runs" in result.stderr


@pytest.mark.parametrize("load_lines, words", [
    (["q_in_fall = -3.4e-15"], "q_in_rise is missing from the log"),
    (["q_in_rise = 3.4e-15 3", "q_in_fall = -3.4.1e-15"], "q_in_fall = -3.4.1e-15 is not a number"),
    (["q_in_rise = nan", "q_in_fall = -3.4e-15"], "q_in_rise = nan is not a finite number"),
    (["q_in_rise = 0", "q_in_fall = -3.4e-15"], "do not charge and discharge the pin"),
])
def test_a_log_without_a_usable_charge_fails_with_one_line_and_no_figure(tmp_path, load_lines, words):
    result = bench(tmp_path, PATH=fake_ngspice(tmp_path, load_lines=load_lines), **signoff_environment(tmp_path))
    assert failure(result, words).startswith(f"wlcap: {LOAD} {CORNER} ")


def test_wl_that_does_not_settle_fails_the_bench(tmp_path):
    result = bench(tmp_path, PATH=fake_ngspice(tmp_path, wl_low=0.6), **signoff_environment(tmp_path))
    failure(result, f"wlcap: {LOAD} {CORNER} WL after its falling edge is 0.6 V, not within 10% of VDD of 0 V")


def test_a_failed_simulation_fails_the_bench(tmp_path):
    result = bench(tmp_path, PATH=marking_ngspice(tmp_path), **signoff_environment(tmp_path))
    one_line_error(result, f"wlcap: {INVERTER} {CORNER} A probe: ngspice exited 1: 'Error: no simulation here'")
    assert result.stdout == ""


@pytest.mark.parametrize("arguments, netlist, words", [
    ((), WLCAP / "nowhere.spice", f"wlcap: no netlist {WLCAP / 'nowhere.spice'}"),
    ((), SCHEMATIC_INVERTER, f"wlcap: {SCHEMATIC_INVERTER} has no .subckt {LOAD}"),
    (("--extracted", str(WLCAP / "wrong")), SCHEMATIC_LOAD, f"has no .subckt {INVERTER}"),
    (("--extracted", str(WLCAP / "nowhere")), SCHEMATIC_LOAD, f"no netlist {WLCAP / 'nowhere' / INVERTER}.spice"),
    ((), WLCAP / "both" / f"{LOAD}.spice", f"also holds .subckt {INVERTER}"),
])
def test_a_netlist_that_is_missing_or_of_the_wrong_cell_stops_the_bench_before_any_run(tmp_path, arguments, netlist,
                                                                                     words):
    result = bench(tmp_path, *arguments, PATH=marking_ngspice(tmp_path), **signoff_environment(tmp_path, netlist))
    one_line_error(result, words)
    assert result.stdout == "" and not (tmp_path / "started").exists()


@pytest.mark.parametrize("arguments, removed, changes, words", [
    (("--out", "x"), None, {}, "--bench takes its corner and netlist from signoff, and no --out"),
    ((), "SIGNOFF_CORNER", {}, "--bench runs under signoff, which sets SIGNOFF_CORNER"),
    ((), "SIGNOFF_NETLIST", {}, "--bench runs under signoff, which sets SIGNOFF_NETLIST"),
    ((), None, {"SIGNOFF_VDD": "0"}, "SIGNOFF_VDD = '0' is not a finite positive number"),
    ((), None, {"SIGNOFF_TEMP": "warm"}, "SIGNOFF_TEMP = 'warm' is not a finite number"),
    ((), None, {"SIGNOFF_HEADER": "nowhere.spice"}, "wlcap: no header nowhere.spice"),
])
def test_a_bench_without_its_signoff_settings_stops_with_one_line(tmp_path, monkeypatch, arguments, removed, changes,
                                                                  words):
    environment = signoff_environment(tmp_path, **changes)
    for name in environment:
        monkeypatch.delenv(name, raising=False)
    if removed:
        del environment[removed]
    result = bench(tmp_path, *arguments, PATH=marking_ngspice(tmp_path), **environment)
    one_line_error(result, words)
    assert result.stdout == "" and not (tmp_path / "started").exists() and not (ROOT / "x").exists()


def table_run(tmp_path, *extra, **environment):
    return run_module("kumo.char.wlcap", "--out", str(tmp_path / "out"), "--extracted", str(ROOT / "cells"),
                      "--load", str(SCHEMATIC_LOAD), "--runs", str(tmp_path / "runs"), *extra, cwd=ROOT,
                      **environment)


def test_the_table_has_every_corner_in_order_and_names_its_command(tmp_path):
    result = table_run(tmp_path, "--workers", "2", PATH=fake_ngspice(tmp_path))
    assert result.returncode == 0, result.stderr
    comment, columns, *rows = (tmp_path / "out" / "wlcap.csv").read_text().splitlines()
    assert comment.startswith(f"# python -m kumo.char.wlcap --out {tmp_path / 'out'} --extracted ")
    assert f"{LOAD} from {SCHEMATIC_LOAD}" in comment and "workers" not in comment and "runs" not in comment
    assert [row.split(",")[0] for row in rows] == list(CORNERS)
    for row in rows:
        values = dict(zip(columns.split(","), row.split(",")))
        assert (values["ratio_rise"], values["ratio_fall"]) == ("1.0345", "0.9655")


def test_a_failed_run_writes_no_table(tmp_path):
    result = table_run(tmp_path, PATH=fake_ngspice(tmp_path, load_lines=["q_in_fall = -3.4e-15"]))
    failure(result, "wlcap: ", "WL charge: q_in_rise is missing from the log")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments, words", [
    (("--corners", "nocorner"), "has no corner nocorner"),
    (("--load", str(SCHEMATIC_INVERTER)), f"{SCHEMATIC_INVERTER} has no .subckt {LOAD}"),
    (("--extracted", str(WLCAP / "wrong")), f"has no .subckt {INVERTER}"),
])
def test_a_bad_table_request_stops_before_any_run(tmp_path, arguments, words):
    result = table_run(tmp_path, *arguments, PATH=marking_ngspice(tmp_path))
    one_line_error(result, "wlcap: ", words)
    assert not (tmp_path / "started").exists() and not (tmp_path / "out").exists()


def test_no_mode_is_refused(tmp_path):
    one_line_error(run_module("kumo.char.wlcap", cwd=ROOT), "wlcap: give --out, or --bench")


# SIMULATION
def card(kind):
    folder = kit.root() / kit.KIT / models.MODELS
    text = (folder / "sg13g2_moslv_parm.lib").read_text()
    return text.split(f".model sg13g2_lv_{kind}_psp ")[1].split(".model")[0]


def typical_factor(name):
    folder = kit.root() / kit.KIT / models.MODELS
    typical = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL", (folder / "cornerMOSlv.lib").read_text(), re.M | re.S)
    return float(re.search(rf"\.param {name}\s*=\s*([0-9.]+)", typical.group(1)).group(1))


def oxide_fF_per_um2(kind, thickness_name):
    """Cox of an lv device at the typical corner from the card's toxo or toxovo and epsroxo."""
    text = card(kind)
    thickness, factor = re.search(rf"\b{thickness_name}\s*=\s*'([0-9.e+-]+)\*(\w+)'", text).groups()
    permittivity = float(re.search(r"\bepsroxo\s*=\s*([0-9.e+-]+)", text).group(1))
    return permittivity * 8.8541878e-12 / (float(thickness) * typical_factor(factor)) * 1e3


def overlap_um(kind):
    """The card's lov, the gate's overlap of each junction, for a schematic device (pre_layout=1)."""
    return float(re.search(r"\blov\s*=\s*'([0-9.e+-]+)", card(kind)).group(1)) * 1e6


def test_wl_capacitance_is_near_gate_area_times_oxide(typical, pool):
    corner, header = typical
    inverter, load = pair(SCHEMATIC_INVERTER, SCHEMATIC_LOAD)
    figures_of_load, figures_of_inverter = measure([(Subject(inverter, 0.0, header, corner),
                                                     Subject(load, 0.0, header, corner))], pool)[0]

    # The overlap of each junction lies under the drawn length, so it is taken out of the channel and
    # counted at the overlap oxide. Left out: the channel is off below threshold and its inversion
    # charge sits under the oxide, which lowers the charge by some 20 to 40%, while the drain overlap's
    # Miller charge (about 0.6 fF) and the outer fringe raise it. A factor of 2 either way falls outside.
    hand = 0.0
    for kind, width in (("nmos", 0.48), ("pmos", 0.96)):
        overlap = overlap_um(kind)
        hand += width * ((0.13 - 2 * overlap) * oxide_fF_per_um2(kind, "toxo")
                         + 2 * overlap * oxide_fF_per_um2(kind, "toxovo"))
    assert 3.0 < hand < 3.3
    for measured in (figures_of_load.rise_fF, figures_of_load.fall_fF):
        assert 0.7 < measured / hand < 1.3, (measured, hand)

    # The schematic load holds the inverter's devices, and a gate's charge is a function of its
    # terminal voltages, so both edges agree with the inverter's within 0.1%.
    for ratio in ratios(figures_of_load, figures_of_inverter):
        assert abs(ratio - 1) < 1e-3
