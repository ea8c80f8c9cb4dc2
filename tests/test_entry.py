import csv
import math
import os
import sys

import pytest

from helpers import CASES, ROOT, marking_ngspice, one_line_error, run_module, stand_in_ngspice
from kumo.char import entry, models
from kumo.char.decks import MeasurementError
from kumo.char.entry import Bench, EntryError, Timebase, check, entry_deck, measure, netlists, unit_fF, wire_fF
from kumo.char.extracted import NetlistError
from kumo.char.runner import MAX_POINTS, transient_points
from kumo.netlist import spice
from kumo.topology import CELLS

ENTRY = CASES / "entry"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "typ_0p60V_25C", "slow_0p54V_m40C")


@pytest.fixture
def schematics(tmp_path):
    """The driver's and the load's schematics as kumo.netlist writes them from the topology table."""
    place = tmp_path / "cells"
    place.mkdir()
    for name in (entry.DRIVER, "kumo_wlload"):
        (place / f"{name}.spice").write_text(spice(CELLS[name]))
    return place


def bench_at(corner, header, place, wire=0.0):
    return Bench(corner, header, *netlists(place), wire)


# DECK

def instances(deck):
    return {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("x")}


def test_the_deck_gates_header_and_clamp_together_and_splits_the_supplies(typical, schematics):
    bench = bench_at(*typical, schematics)
    deck = entry_deck(bench, Timebase.probe())
    found = instances(deck)
    driver = dict(zip(bench.driver.ports, found["xdriver"][1:6]))
    drain, gate, source, bulk = found["xheader"][1:5]

    assert (drain, gate, source, bulk) == ("vddv", "sleep", "vdd", "vdd")
    assert driver == {"A": "a", "SLEEP": "sleep", "WL": "wl", "VDD": "vddv", "VSS": "0"}
    assert "vinput a 0 0" in deck.splitlines() and "cvddv vddv 0 0.6p" in deck.splitlines()
    assert "w=4.16u l=0.13u ng=4 m=16" in " ".join(found["xheader"])
    assert entry.header_um() == pytest.approx(66.56)

    loads = [words for name, words in found.items() if words[-1] == "kumo_wlload"]
    assert len(loads) == 32
    assert all(dict(zip(bench.load.ports, words[1:4])) == {"WL": "wl", "VDD": "vdd", "VSS": "0"} for words in loads)
    assert not any(line.startswith("c") and "wire" in line for line in deck.splitlines())


def test_the_wire_hangs_on_the_wordline(typical, schematics):
    deck = entry_deck(bench_at(*typical, schematics, wire=9.6), Timebase.probe())
    assert "cbit_wire wl 0 9.6f" in deck.splitlines()


def test_sleep_rises_once_from_the_operating_point(typical, schematics):
    deck = entry_deck(bench_at(*typical, schematics), Timebase(1e-11, 2e-9))
    lines = deck.splitlines()
    assert "vsleep sleep 0 pwl(0 0 2e-10 0 2.1e-10 1.2)" in lines
    assert "tran 1e-11 2e-09" in lines and not any("uic" in line for line in lines)
    assert ("meas tran entry trig v(sleep) val=0.6 rise=1 targ v(wl) val=0.12 td=2e-10 fall=1" in lines)
    assert "meas tran wl_last find v(wl) at=1.99e-09" in lines and "if wl_last < 0.12" in lines


# TIMEBASE

@pytest.mark.parametrize("probe, step, stop", [
    (60.27e-9, 61e-9 / 200, 0.21e-9 + 3 * 61e-9),
    (0.7201e-9, 0.73e-9 / 200, 0.21e-9 + 3 * 0.73e-9),
    (0.73e-9, 0.73e-9 / 200, 0.21e-9 + 3 * 0.73e-9),
])
def test_the_probe_sets_step_and_stop(probe, step, stop):
    found = Timebase.from_probe(probe)
    assert found.step == pytest.approx(step) and found.stop == pytest.approx(stop)
    assert found.stop > entry.SLEEP_AT + probe


@pytest.mark.parametrize("time", [41e-9, 368e-9])
def test_the_cold_corner_is_resolved_within_one_percent(time):
    # the plan's entry times at ss, 0.54 V, -40 C with a 2.0 um and a 0.5 um clamp
    found = Timebase.from_probe(time)
    assert found.step < 0.01 * time
    assert Timebase.probe().stop > 2 * time
    for timebase in (found, Timebase.probe()):
        assert transient_points(f"tran {timebase.step} {timebase.stop}") <= MAX_POINTS


@pytest.mark.parametrize("probe", [0.0, -1e-9, math.nan, math.inf])
def test_a_probe_without_a_positive_time_sets_no_timebase(probe):
    with pytest.raises(MeasurementError, match="sets no timebase"):
        Timebase.from_probe(probe)


# CHECKS of the figures

def figures(vdd, before=1.0, last=0.0, time=1e-9):
    return {"wl_before": before * vdd, "wl_last": last * vdd, "entry": time}


@pytest.mark.parametrize("name", CORNERS)
def test_a_wordline_still_high_at_the_stop_fails_naming_the_corner(typical, schematics, name):
    corner = models.corners(ROOT / models.LIMITS)[name]
    bench = bench_at(corner, typical[1], schematics)
    low = 0.1 * corner.vdd
    check(bench, Timebase.probe(), figures(corner.vdd, last=0.1 * (1 - 1e-6)))
    with pytest.raises(MeasurementError) as caught:
        check(bench, Timebase.probe(), figures(corner.vdd, last=0.1 * (1 + 1e-6), time=entry.UNCROSSED))
    assert str(caught.value) == (f"entry {name}: WL is still at {0.1 * (1 + 1e-6) * corner.vdd:.4g} V at 999 ns, "
                                 f"not below 10% of VDD ({low:.4g} V), so the entry time is not known")


@pytest.mark.parametrize("before", [0.9 - 1e-6, 1.1 + 1e-6, 0.0])
def test_a_wordline_not_high_before_sleep_fails(typical, schematics, before):
    bench = bench_at(*typical, schematics)
    with pytest.raises(MeasurementError, match="entry typ_1p20V_25C: WL before SLEEP rises is .* V, not within "
                                               "10% of VDD of 1.2 V"):
        check(bench, Timebase.probe(), figures(1.2, before=before))


@pytest.mark.parametrize("before", [0.9 + 1e-6, 1.1 - 1e-6])
def test_a_wordline_just_inside_its_rail_is_taken(typical, schematics, before):
    found = check(bench_at(*typical, schematics), Timebase.probe(), figures(1.2, before=before, time=7e-10))
    assert found.entry == 7e-10 and found.wl_before == pytest.approx(before * 1.2)


def test_an_entry_time_that_is_not_positive_fails(typical, schematics):
    with pytest.raises(MeasurementError, match="entry typ_1p20V_25C: an entry time of -1 s is not positive"):
        check(bench_at(*typical, schematics), Timebase.probe(), figures(1.2, time=-1.0))


# NETLISTS AND WIRE

def test_a_missing_netlist_is_named(tmp_path, schematics):
    with pytest.raises(NetlistError, match=f"no netlist {tmp_path}/kumo_wldrv.spice"):
        netlists(tmp_path)
    (schematics / "kumo_wlload.spice").unlink()
    with pytest.raises(NetlistError, match=f"no netlist {schematics}/kumo_wlload.spice"):
        netlists(schematics)


def test_a_garbled_netlist_is_named_by_its_line():
    path = ENTRY / "garbled" / "kumo_wldrv.spice"
    with pytest.raises(NetlistError) as caught:
        netlists(ENTRY / "garbled")
    assert str(caught.value) == (f"'1,92u' is not a SPICE number on line 4 of {path}: "
                                 f"'XMNSLEEP1 WL SLEEP VSS VSS sg13_lv_nmos w=1,92u l=0.13u ng=2 m=1'")


def test_a_stale_copy_of_the_load_is_refused():
    with pytest.raises(EntryError, match="kumo_wldrv.spice also holds .subckt kumo_wlload"):
        netlists(ENTRY / "stale")


def test_no_wire_needs_no_unit():
    assert wire_fF(ROOT / "spec" / "kumo_dec4x16.toml", ENTRY / "nowhere.csv") == 0.0


def test_the_wire_is_counted_in_units_of_a_third_of_the_inverter():
    assert unit_fF(ENTRY / "quality.csv") == pytest.approx(0.8)
    assert wire_fF(ENTRY / "wire.toml", ENTRY / "quality.csv") == pytest.approx(9.6)


@pytest.mark.parametrize("case, words", [
    ("quality_comma.csv", "pin_fF of kumo_inv_1 on line 3 is '2,4', not a positive number"),
    ("quality_kit.csv", "no row of kumo_inv_1"),
    ("quality_columns.csv", "line 2 has no column pin_fF"),
    ("nowhere.csv", "cannot read it (No such file or directory)"),
])
def test_an_unusable_quality_table_is_named(case, words):
    with pytest.raises(EntryError) as caught:
        wire_fF(ENTRY / "wire.toml", ENTRY / case)
    assert str(caught.value) == f"{ENTRY / case}: {words}"


# FIGURE on the schematics, against the plan

def test_entry_at_the_typical_corner_meets_the_plan(typical, schematics, pool):
    # The plan's schematic gave 0.7 ns with a 2.0 um clamp at tt, 1.2 V, 25 C: 0.73 ns when scaled to
    # our 1.92 um. Its figure has one decimal (7%), and its driver's pMOS was 5.75 um against 6.57 um
    # now, which holds WL up a little longer. 15% allows for both, and still refuses half or twice the
    # figure, or WL's 50% crossing (0.37 ns) taken for its 10% one.
    found, = measure([bench_at(*typical, schematics)], pool)
    assert found.wl_before == pytest.approx(1.2, abs=0.01)
    assert found.entry == pytest.approx(0.7e-9 * 2.0 / entry.clamp_um(), rel=0.15)


# COMMAND LINE with a stand-in for ngspice

def fake_ngspice(tmp_path):
    return stand_in_ngspice(tmp_path / "fake", f'exec {sys.executable} {ENTRY / "fake_ngspice.py"} "$@"\n')


def command(tmp_path, *extra, netlists_folder=None, **environment):
    place = netlists_folder or tmp_path / "cells"
    return run_module("kumo.char.entry", "--netlists", str(place), "--out", str(tmp_path / "out"), "--runs",
                      str(tmp_path / "runs"), *extra, cwd=ROOT, **environment)


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_the_command_writes_one_row_a_corner(tmp_path, schematics):
    path = fake_ngspice(tmp_path)
    result = command(tmp_path, "--workers", "3", PATH=path)
    assert result.returncode == 0, result.stderr
    assert "[entry 8/8 " in result.stderr and "entry: 8 ngspice runs on 3 workers" in result.stderr
    table = tmp_path / "out" / "entry.csv"
    text = table.read_text()
    assert text.splitlines()[0] == (f"# Written by python -m kumo.char.entry --netlists {schematics} --out "
                                    f"{tmp_path / 'out'} on {schematics}/kumo_wldrv.spice and "
                                    f"{schematics}/kumo_wlload.spice")
    found = rows(table)
    assert [row["corner"] for row in found] == list(CORNERS)
    assert list(found[0]) == list(entry.COLUMNS)
    assert found[0] == {"corner": "typ_1p20V_25C", "clamp_um": "1.92", "header_um": "66.56", "vddv_pF": "0.6",
                        "loads": "32", "wire_fF": "0", "wl_before_V": "1.2000", "entry_ns": "2"}
    assert found[3]["entry_ns"] == "4.444" and found[3]["wl_before_V"] == "0.5400"

    # The measured run is the written deck the bench reads its figures from.
    decks = sorted((tmp_path / "runs").glob("worker*/entry_slow_0p54V_m40C.sp"))
    assert len(decks) == 1 and "tran 2.25e-11 " in decks[0].read_text()
    assert len(instances(decks[0].read_text())) == 34

    assert command(tmp_path, "--workers", "1", PATH=path).returncode == 0
    assert table.read_text() == text


@pytest.mark.parametrize("environment, words", [
    ({"FAKE_DECK": "slow_0p54V_m40C", "FAKE_WL_LAST": "0.5"},
     "entry slow_0p54V_m40C: WL is still at 0.27 V at 999 ns, not below 10% of VDD (0.054 V)"),
    ({"FAKE_DECK": "typ_0p60V_25C", "FAKE_WL_BEFORE": "0.85"},
     "entry typ_0p60V_25C: WL before SLEEP rises is 0.51 V, not within 10% of VDD of 0.6 V"),
    ({"FAKE_DECK": "slow_1p08V_125C, probe", "FAKE_MISSING": "entry"},
     "entry slow_1p08V_125C probe: entry is missing from the log"),
    ({"FAKE_DECK": "typ_1p20V_25C", "FAKE_GARBLED": "wl_last"},
     "entry typ_1p20V_25C probe: wl_last = garbage is not a number"),
])
def test_a_failed_corner_writes_no_table(tmp_path, schematics, environment, words):
    old = tmp_path / "out" / "entry.csv"
    old.parent.mkdir()
    old.write_text("old\n")
    result = command(tmp_path, "--workers", "2", PATH=fake_ngspice(tmp_path), **environment)
    assert result.returncode != 0 and "Traceback" not in result.stderr, result.stderr
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("entry: ") and words in last, last
    assert os.listdir(old.parent) == ["entry.csv"] and old.read_text() == "old\n"


@pytest.mark.parametrize("place, words", [
    ("nowhere", "entry: no netlist nowhere/kumo_wldrv.spice"),
    (str(ENTRY / "garbled"), "entry: '1,92u' is not a SPICE number on line 4 of"),
    (str(ENTRY / "stale"), "also holds .subckt kumo_wlload"),
])
def test_a_bad_netlist_stops_before_any_run(tmp_path, place, words):
    result = command(tmp_path, netlists_folder=place, PATH=marking_ngspice(tmp_path))
    one_line_error(result, words)
    assert not (tmp_path / "started").exists() and not (tmp_path / "out").exists()


@pytest.mark.parametrize("extra, words", [
    (("--spec", str(ENTRY / "wire.toml"), "--quality", str(ENTRY / "quality_kit.csv")),
     f"entry: {ENTRY / 'quality_kit.csv'}: no row of kumo_inv_1"),
    (("--spec", str(ENTRY / "nowhere.toml")), "cannot read it"),
    (("--limits", str(ENTRY / "nowhere.toml")), "cannot read it"),
    (("--workers", "0"), "entry: --workers must be at least 1, not 0"),
])
def test_a_bad_request_stops_before_any_run(tmp_path, schematics, extra, words):
    result = command(tmp_path, *extra, PATH=marking_ngspice(tmp_path))
    one_line_error(result, words)
    assert not (tmp_path / "started").exists() and not (tmp_path / "out").exists()


def test_the_command_needs_an_output_folder(tmp_path, schematics):
    result = run_module("kumo.char.entry", "--netlists", str(schematics), "--runs", str(tmp_path / "runs"),
                        cwd=ROOT, PATH=marking_ngspice(tmp_path))
    one_line_error(result, "entry: give --out")
    assert not (tmp_path / "started").exists()
