import pytest

from helpers import ROOT
from kumo.char import liberty
from kumo.topology import CELLS, CLAMP_UM, sizes

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "typ_0p60V_25C", "slow_0p54V_m40C")


def capacitance(library, cell, pin, where):
    found = liberty.group(liberty.group(library, "cell", cell, where), "pin", pin, where)
    return float(liberty.attribute(found, "capacitance", where))


def gate_um(cell, pin):
    return sum(width for key, width in sizes(CELLS[cell]).items() if key[1:] == pin) / 1000


# signoff does not simulate SLEEP's capacitance, since no legal sequence moves SLEEP, so it is held
# here against the load's WL capacitance scaled by gate width. The clamp's drain stays at VSS while
# SLEEP switches (A high), so it lacks the Miller charge that the load's joined drains add, and the
# ratio sits below 1.
@pytest.mark.parametrize("corner", CORNERS)
def test_sleep_capacitance_follows_the_clamp_gate(corner):
    path = ROOT / "lib" / f"kumo_{corner}.lib"
    library = liberty.read(path)
    sleep = capacitance(library, "kumo_wldrv", "SLEEP", path)
    load = capacitance(library, "kumo_wlload", "WL", path)
    assert gate_um("kumo_wldrv", "SLEEP") == CLAMP_UM and gate_um("kumo_wlload", "WL") == pytest.approx(1.44)
    ratio = sleep / (load * CLAMP_UM / 1.44)
    assert 0.7 <= ratio <= 1.1, f"{corner}: SLEEP {sleep * 1e3:.3f} fF against {load * 1e3:.3f} fF for 1.44 um of gate"
