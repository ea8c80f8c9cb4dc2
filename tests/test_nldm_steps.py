from dataclasses import replace

import pytest

from helpers import CASES, ROOT, extracted
from kumo.char import models, nldm
from kumo.char.extracted import read_netlist
from kumo.char.nldm import EDGES, LEGAL, RAMP_SHARE, Grid, Window, arcs_of, drive_of, table_deck
from kumo.char.runner import MAX_POINTS, Run, transient_points
from kumo.netlist import spice
from kumo.topology import CELLS

# 0.6 V CORNER as the characteriser built its grid
CORNER = "typ_0p60V_25C"
UNIT, UNIT_LOAD = 698.23e-12, 9.0576e-15
FASTEST = 209e-12                # input slew of table row 1

GRID = Grid(60e-12, 9.6e-15, (18e-12,), (15e-15,))


# STEP RULE
@pytest.mark.parametrize("ramp, estimate, step", [
    (30e-12, 3e-9, 1e-12),         # a ramp a hundred times shorter than the output: thirty steps to it
    (0.7425e-9, 1e-9, 24.75e-12),  # just short of three quarters of the estimate
    (0.7575e-9, 1e-9, 25e-12),     # just past: forty steps to the output
    (3e-9, 0.5e-9, 12.5e-12),      # a ramp six times longer
    (7.9e-9, 1e-9, 25e-12),        # just short of eight estimates
    (8.1e-9, 1e-9, 25.3125e-12),   # just past: 320 steps to the ramp
    (3e-9, 30e-12, 9.375e-12),     # a ramp a hundred times longer
])
def test_the_step_is_bounded_by_both_the_ramp_and_the_output(ramp, estimate, step):
    load = estimate * GRID.unit_load / GRID.unit - GRID.unit_load / 4
    window = Window.at(GRID, ramp * 0.6, load)
    assert window.ramp == pytest.approx(ramp, abs=0)
    assert GRID.output_estimate(load) == pytest.approx(estimate, abs=0)
    assert window.step == pytest.approx(step, rel=1e-9, abs=0)
    assert window.step <= ramp / 30 * (1 + 1e-12)
    assert window.step <= max(estimate, ramp / 8) / 40 * (1 + 1e-12)


@pytest.mark.parametrize("drive", [1.0, drive_of(CELLS["kumo_wldrv"])])
@pytest.mark.parametrize("unit, unit_load", [(59.98e-12, 9.65e-15), (95.73e-12, 9.29e-15), (UNIT, UNIT_LOAD),
                                             (11.25e-9, 8.65e-15)])
def test_every_point_stays_under_the_transient_limit(unit, unit_load, drive):
    grid = replace(Grid.from_unit(unit, unit_load), drive=drive)
    most = max(window.stop / window.step for window in
               (Window.at(grid, grid.slews[i], grid.loads[j]) for i, j in grid.points()))
    assert most < MAX_POINTS, most


# AGAINST A CONVERGED RUN
def test_a_fast_ramp_into_a_heavy_load_matches_a_converged_run(tmp_path, pool, monkeypatch):
    """NAND4 A at 0.6 V, the fastest slew and 70 fF (table point 1, 6), where the step was 0.4 of the
    ramp and the falling-input delay came out 1.2% fast."""
    corner = models.corners(ROOT / models.LIMITS)[CORNER]
    header = tmp_path / "header.spice"
    header.write_text(models.header(corner))
    netlist = read_netlist(extracted("kumo_nand4f_1"), "kumo_nand4f_1")
    arc = arcs_of(netlist)[0]
    grid = Grid(UNIT, UNIT_LOAD, (FASTEST,), (70e-15,))
    own, expected = table_deck(netlist, arc, arc.sides[0], corner.vdd, header, grid)
    assert transient_points(own) < MAX_POINTS

    # The reference takes a hundredth of the ramp as its step, whatever the characteriser's rule, and
    # stops two estimates after the ramp, which holds both edges' crossings and keeps it short.
    ramp, estimate = FASTEST / RAMP_SHARE, grid.output_estimate(grid.loads[0])
    fine = Window(ramp, ramp + 2 * estimate, ramp / 100, estimate)
    with monkeypatch.context() as patch:
        patch.setattr(nldm.Window, "at", classmethod(lambda cls, grid, slew, load: fine))
        converged, _ = table_deck(netlist, arc, arc.sides[0], corner.vdd, header, grid)

    found, reference = pool.run([Run("nand4 A own step", own, expected),
                                 Run("nand4 A converged", converged, expected)])
    for edge in EDGES:
        for name in ("delay", "slew"):
            key = f"{name}_{edge}_0"
            assert found[key] == pytest.approx(reference[key], rel=0.002, abs=0), (key, found, reference)


# THE WORDLINE DRIVER, whose output edge is far shorter than the unit's into the same load
def test_the_drive_of_each_cell():
    assert drive_of(CELLS["kumo_inv_1"]) == 1.0 and drive_of(CELLS["kumo_wlload"]) == 1.0
    assert drive_of(CELLS["kumo_nand4f_1"]) == 1.0 and drive_of(None) == 1.0
    # the driver's pMOS, 6.06 um, is the weaker of its two devices on A against the unit's 0.48 and 0.96 um
    assert drive_of(CELLS["kumo_wldrv"]) == pytest.approx(6.06 / 0.96)
    narrow = replace(CELLS["kumo_wldrv"], default_um=(("nA", 1.92), ("nSLEEP", 1.92), ("pA", 6.06)))
    assert drive_of(narrow) == pytest.approx(1.92 / 0.48)


def test_the_drive_shortens_only_the_load_part_of_the_estimate():
    strong = replace(GRID, drive=4.0)
    assert strong.output_estimate(0.0) == GRID.output_estimate(0.0)
    assert strong.output_estimate(38.4e-15) == pytest.approx(GRID.output_estimate(9.6e-15))


def test_the_driver_into_its_largest_load_matches_a_converged_run(tmp_path, pool, monkeypatch):
    """kumo_wldrv at ss, 0.54 V and -40 C, slew row 5 and 150 fF, where the unit's estimate of the output edge
    gave about three steps over the driver's edge and its slew came out 1.9% slow. The schematic stands in for
    the extraction, since the step rule answers to the drive alone."""
    corner = models.corners(ROOT / models.LIMITS)["slow_0p54V_m40C"]
    header = tmp_path / "header.spice"
    header.write_text(models.header(corner))
    path = tmp_path / "kumo_wldrv.spice"
    path.write_text(spice(CELLS["kumo_wldrv"]))
    netlist = read_netlist(path, "kumo_wldrv")
    (arc,) = arcs_of(netlist, LEGAL["kumo_wldrv"])
    full = Grid.from_unit(11.25e-9, 8.65e-15)
    grid = Grid(full.unit, full.unit_load, (full.slews[4],), (full.loads[-1],), drive_of(CELLS["kumo_wldrv"]))
    own, expected = table_deck(netlist, arc, arc.sides[0], corner.vdd, header, grid)

    # The reference takes a thousandth of the ramp as its step, a hundredth of the driver's output edge.
    window = Window.at(grid, grid.slews[0], grid.loads[0])
    fine = Window(window.ramp, window.event, window.ramp / 1000, window.first)
    with monkeypatch.context() as patch:
        patch.setattr(nldm.Window, "at", classmethod(lambda cls, grid, slew, load: fine))
        converged, _ = table_deck(netlist, arc, arc.sides[0], corner.vdd, header, grid)

    found, reference = pool.run([Run("driver own step", own, expected),
                                 Run("driver converged", converged, expected)])
    for edge in EDGES:
        for name in ("delay", "slew"):
            key = f"{name}_{edge}_0"
            assert found[key] == pytest.approx(reference[key], rel=0.002, abs=0), (key, found, reference)
