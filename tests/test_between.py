import pytest

from helpers import CASES, ROOT, extracted, one_line_error, run_module
from kumo.char import liberty, models
from kumo.char.between import (BetweenError, Point, allowed, between, bilinear, middles,
                               read_library, summary, timed_cells, worst)
from kumo.char.extracted import read_netlist
from kumo.char.nldm import SLEW_FACTORS
from kumo.char.runner import Pool

LIBERTY = CASES / "liberty"
SLEWS, LOADS = (1.0, 3.0), (10.0, 20.0)
ROWS = ((1.0, 2.0), (5.0, 12.0))


# INTERPOLATION
def test_the_middle_of_a_cell_is_the_mean_of_its_corners():
    assert bilinear(SLEWS, LOADS, ROWS, 2.0, 15.0) == pytest.approx(5.0)


def test_interpolation_along_each_index_alone():
    # a quarter of the way along the slew at the first load, three quarters along the load at the second slew
    assert bilinear(SLEWS, LOADS, ROWS, 1.5, 10.0) == pytest.approx(2.0)
    assert bilinear(SLEWS, LOADS, ROWS, 3.0, 17.5) == pytest.approx(10.25)


def test_an_index_point_gives_its_own_entry():
    assert bilinear(SLEWS, LOADS, ROWS, 3.0, 20.0) == 12.0
    assert bilinear(SLEWS, LOADS, ROWS, 1.0, 10.0) == 1.0


def test_a_point_of_a_later_interval_uses_that_interval():
    slews, rows = (1.0, 2.0, 4.0), ((0.0, 0.0), (1.0, 1.0), (9.0, 9.0))
    assert bilinear(slews, LOADS, rows, 3.0, 10.0) == pytest.approx(5.0)
    assert bilinear(slews, LOADS, rows, 1.5, 10.0) == pytest.approx(0.5)


@pytest.mark.parametrize("slew, load", [(0.999, 15.0), (3.001, 15.0), (2.0, 9.99), (2.0, 20.01)])
def test_a_point_outside_the_index_is_refused(slew, load):
    with pytest.raises(BetweenError, match="outside the index"):
        bilinear(SLEWS, LOADS, ROWS, slew, load)


def test_the_middles_of_an_index():
    assert middles((1.0, 3.0, 7.0)) == (2.0, 5.0)


# ALLOWANCE, 5% or 2 ps
@pytest.mark.parametrize("simulated, allowance", [
    (100e-12, 5e-12), (40e-12, 2e-12), (39e-12, 2e-12), (41e-12, 2.05e-12), (-100e-12, 5e-12)])
def test_the_allowance_is_the_larger_of_the_share_and_the_floor(simulated, allowance):
    assert allowed(simulated) == pytest.approx(allowance, rel=1e-12, abs=0)


def point(simulated, tabled, table="cell_rise"):
    return Point("typ_1p20V_25C", "kumo_inv_1", "A", table, 1e-9, 2e-15, simulated, tabled)


@pytest.mark.parametrize("simulated, tabled, passed", [
    (100e-12, 104.99e-12, True), (100e-12, 105.01e-12, False),       # just inside and past 5%
    (100e-12, 95.01e-12, True), (100e-12, 94.99e-12, False),         # on the optimistic side
    (10e-12, 11.99e-12, True), (10e-12, 12.01e-12, False),           # just inside and past 2 ps
    (10e-12, 8.01e-12, True), (10e-12, 7.99e-12, False),
])
def test_a_point_passes_within_its_allowance_only(simulated, tabled, passed):
    assert point(simulated, tabled).passed is passed


def test_the_issue_point_misses():
    # kumo_nor2_1 B cell_rise at typ_1p20V_25C, 1.365 ns and 2 fF: 60.00 ps in ngspice, 55.96 ps in the table
    found = point(60.00e-12, 55.96e-12)
    assert not found.passed and found.allowance == pytest.approx(3.0e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_is_the_largest_share_of_its_allowance_in_either_order(order):
    # 4 ps off 100 ps is 0.8 of its 5 ps, and 1.8 ps off 10 ps is 0.9 of its 2 ps
    points = [point(100e-12, 104e-12), point(10e-12, 8.2e-12)][::order]
    assert worst(points).simulated == 10e-12


def test_the_worst_of_nothing_is_refused():
    with pytest.raises(BetweenError, match="no point"):
        worst([])


def test_the_summary_counts_the_misses():
    line, misses = summary([point(100e-12, 104e-12), point(100e-12, 106e-12), point(10e-12, 11e-12)])
    assert line.startswith("2 of 3 points within 5% or 2 ps") and len(misses) == 1
    assert misses[0].tabled == 106e-12


# READING THE LIBRARY
def test_the_committed_library_reads_with_its_index_and_unit_load():
    library = read_library(ROOT / "lib" / "kumo_typ_1p20V_25C.lib", "typ_1p20V_25C", timed_cells())
    assert len(library.slews) == len(SLEW_FACTORS) and library.slews[0] == pytest.approx(0.018e-9)
    assert library.loads[0] == pytest.approx(1e-15) and library.loads[-1] == pytest.approx(150e-15)
    # four inputs of kumo_inv_1, as the characteriser loaded its FO4 run (9.65 fF at 1.2 V)
    assert library.unit_load == pytest.approx(9.65e-15, rel=0.01)
    assert sorted(library.tables) == sorted([("kumo_inv_1", "A"), ("kumo_nand2_1", "A"), ("kumo_nand2_1", "B"),
                                             ("kumo_nand4f_1", "A"), ("kumo_nand4f_1", "B"), ("kumo_nand4f_1", "C"),
                                             ("kumo_nand4f_1", "D"), ("kumo_nor2_1", "A"), ("kumo_nor2_1", "B"),
                                             ("kumo_wldrv", "A")])


@pytest.mark.parametrize("case, words", [
    ("garbled", "'0.069l683' is not a number"),
    ("template_short", "holds"),
])
def test_a_garbled_library_is_refused(case, words):
    with pytest.raises(liberty.LibertyError, match=words):
        read_library(LIBERTY / f"{case}.lib", "typ_1p20V_25C", ["kumo_inv_1"])


def test_a_missing_library_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read it"):
        read_library(tmp_path / "kumo_typ_1p20V_25C.lib", "typ_1p20V_25C", ["kumo_inv_1"])


def test_a_library_without_the_cell_is_refused():
    # the case holds the four central cells only
    with pytest.raises(liberty.LibertyError, match=r"no cell \(kumo_wldrv\)"):
        read_library(LIBERTY / "four_cells.lib", "typ_1p20V_25C", ["kumo_inv_1", "kumo_wldrv"])


def test_a_library_without_the_transition_tables_is_refused():
    # the case keeps cell_rise and cell_fall only
    with pytest.raises(liberty.LibertyError, match="no rise_transition"):
        read_library(LIBERTY / "at_floor.lib", "typ_1p20V_25C", ["kumo_inv_1"])


def test_the_command_refuses_a_missing_library(tmp_path):
    result = run_module("kumo.char.between", "--lib", str(tmp_path), "--out", str(tmp_path / "points.csv"),
                        "--corners", "typ_1p20V_25C", cwd=ROOT)
    one_line_error(result, "between:", "kumo_typ_1p20V_25C.lib")
    assert not (tmp_path / "points.csv").exists()


def test_the_command_refuses_a_corner_that_the_limits_lack(tmp_path):
    result = run_module("kumo.char.between", "--out", str(tmp_path / "points.csv"), "--corners", "nokit_corner",
                        cwd=ROOT)
    one_line_error(result, "has no corner nokit_corner")


# THE COMMITTED TABLES BETWEEN THEIR INDEX POINTS
def test_every_table_holds_between_its_index_points(tmp_path, workers):
    """Every delay and slew table of the five timed cells at the middle of each of its cells, at the four
    corners, re-simulated with the library's ramp and lumped load, against OpenSTA's interpolation."""
    corners = models.corners(ROOT / models.LIMITS)
    cells = timed_cells()
    libraries = [read_library(ROOT / "lib" / f"kumo_{name}.lib", name, cells) for name in corners]
    netlists = {cell: read_netlist(extracted(cell), cell) for cell in cells}
    headers = {}
    for name, corner in corners.items():
        headers[name] = tmp_path / f"header_{name}.spice"
        headers[name].write_text(models.header(corner))
    pool = Pool(tmp_path / "runs", workers=workers, init=models.osdi_lines(), step="between")
    points = between(libraries, netlists, headers, corners, pool)
    line, misses = summary(points)
    assert len(points) == 4 * 10 * 4 * (len(SLEW_FACTORS) - 1) * (len(libraries[0].loads) - 1)
    assert not misses, "\n".join([line, *(miss.describe() for miss in misses)])
