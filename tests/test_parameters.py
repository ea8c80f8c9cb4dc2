import subprocess
import sys

import klayout.db as db
import pytest

from helpers import ROOT
from kumo.build import layout_of
from kumo.slices import inverter, stack
from kumo.tech import RULES
from kumo.topology import CELLS, ROW_NM, TopologyError, folding, parse_widths, sizes
from kumo.slices.template import MAX_FINGER

NAND2 = ("nA", "nB", "pA", "pB")


def nand2(n, p):
    return {"nA": n, "nB": n, "pA": p, "pB": p}


def test_rows_are_the_templates():
    assert MAX_FINGER == ROW_NM


# INVERTER: each device folded by its own count; fingers at most 0.96 um (n) and 1.24 um (p), none under 0.3 um
@pytest.mark.parametrize("widths", [None, {"nA": 0.3, "pA": 0.6}, {"nA": 0.62, "pA": 1.24}, {"nA": 0.96},
                                    {"nA": 0.96, "pA": 2.48}, {"nA": 1.44, "pA": 2.88}, {"nA": 0.48, "pA": 1.25},
                                    {"nA": 2.865, "pA": 5.75}, {"nA": 24, "pA": 1.24}])
def test_inverter_at_the_limits_is_drawn(widths):
    assert inverter.build("kumo_inv_1", widths).width % 480 == 0


@pytest.mark.parametrize("widths, words", [
    ({"nA": 24.005, "pA": 24}, "nA = 24.005 um is wider than the 24 um that a slice device may be"),
    ({"nA": 480000, "pA": 1240000}, "nA = 480000 um is wider than the 24 um"),
    ({"nA": 0.295}, "nA = 0.295 um is narrower than 0.3 um"),
    ({"nA": 0.482}, "nA = 0.482 um is off the 5 nm grid"),
    ({"nA": 0.96, "pA": 2.5}, "pA in 3 equal fingers is off the 5 nm grid"),   # 1.24 um a finger is the most
    ({"nA": 0.48, "pA": 1.245}, "pA in 2 equal fingers is off the 5 nm grid"),
    ({"nA": 0.965}, "nA in 2 equal fingers is off the 5 nm grid"),
    ({"nA": -0.48}, "narrower"),
    ({"nA": 0}, "narrower"),
    ({"nA": "0.48"}, "nA = '0.48' is not a width"),
    ({"nA": float("nan")}, "not a width"),
    ({"nA": float("inf")}, "not a width"),
    ({"nA": True}, "not a width"),
    ({"nB": 0.48}, "nB is no device of this cell"),
])
def test_inverter_refuses_what_cannot_be_drawn(widths, words):
    with pytest.raises(TopologyError, match=words) as refusal:
        inverter.build("kumo_inv_1", widths)
    assert refusal.match("^kumo_inv_1")


def test_the_widest_inverter_is_drawn():
    assert inverter.build("kumo_inv_1", {"nA": 24, "pA": 24}).width == 28 * 480


def test_folding_counts_fingers():
    cell = CELLS["kumo_inv_1"]
    assert folding(cell, sizes(cell)) == {"nA": (1, 480), "pA": (1, 960)}
    assert folding(cell, sizes(cell, {"nA": 0.96, "pA": 1.25})) == {"nA": (1, 960), "pA": (2, 625)}
    assert folding(cell, sizes(cell, {"nA": 2.4, "pA": 5.75})) == {"nA": (3, 800), "pA": (5, 1150)}


def test_each_device_is_folded_on_its_own():
    # the plan's driver at z = 17.9 units, which no common count folds on the grid
    cell = CELLS["kumo_inv_1"]
    assert folding(cell, sizes(cell, {"nA": 2.865, "pA": 5.75})) == {"nA": (3, 955), "pA": (5, 1150)}
    piece = inverter.build("kumo_inv_1", {"nA": 2.865, "pA": 5.75})
    gates = [box for kind, box, net in piece.boxes if kind == "GatPoly" and box.width() == RULES["Gat.a"]
             and box.height() > 1000]
    assert len(gates) == 5


def test_the_driver_clamp_shares_the_pmos_only_columns():
    piece = inverter.build("kumo_wldrv")
    assert piece.width == 8 * 480
    poly = {net: [box for kind, box, owner in piece.boxes if kind == "GatPoly" and owner == net]
            for net in ("A", "SLEEP")}
    clamp = sorted({box.left for box in poly["SLEEP"] if box.width() == RULES["Gat.a"]})
    assert len(clamp) == 2
    assert all(any(box.left == x and box.bottom > 2000 for box in poly["A"]) for x in clamp)
    assert all(a.bottom - s.top >= RULES["Gat.b"] for a in poly["A"] for s in poly["SLEEP"]
               if a.left < s.right and s.left < a.right and a.bottom >= s.top)


# NAND2: each device folded on its own, the fingers of each row of one width
@pytest.mark.parametrize("widths", [None, nand2(0.3, 0.3), nand2(0.96, 0.3), nand2(0.96, 0.98),
                                    nand2(0.96, 0.985), nand2(0.96, 1.24)])
def test_nand2_at_the_limits_is_drawn(widths):
    piece = stack.build("kumo_nand2_1", widths)
    assert piece.width == 4 * 480


@pytest.mark.parametrize("widths, words", [
    (nand2(0.965, 0.96), "nA in 2 equal fingers is off the 5 nm grid"),      # 0.96 um a finger is the most
    (nand2(0.96, 1.245), "pA in 2 equal fingers is off the 5 nm grid"),      # and 1.24 um on the pMOS row
    (nand2(0.96, 1.3), "pA needs 2 fingers, more than the 1 gate column"),
    (nand2(0.295, 0.96), "nA = 0.295 um is narrower than 0.3 um"),
    (nand2(0.962, 0.96), "nA = 0.962 um is off the 5 nm grid"),
    ({"nC": 0.5}, "nC is no device"),
    # n_1 joins two 0.485 um fingers of A, too narrow for a strap on either level beside B's 0.96 um
    ({"nA": 0.97}, "the inner nodes cannot be strapped on two levels of each row"),
])
def test_nand2_refuses_what_cannot_be_drawn(widths, words):
    with pytest.raises(TopologyError, match=words) as refusal:
        stack.build("kumo_nand2_1", widths)
    assert refusal.match("^kumo_nand2_1")


@pytest.mark.parametrize("widths", [{"nA": 0.96, "nB": 0.6}, {"pB": 0.5}])
def test_nand2_with_rows_of_two_widths_is_drawn(widths):
    piece = stack.build("kumo_nand2_1", widths)
    activ = db.Region([box for kind, box, net in piece.boxes if kind == "Activ" and 400 < box.center().y < 3400])
    assert piece.width % 480 == 0
    assert activ.merged().count() == 2


def test_nand2_with_two_fingers_a_device_shares_its_inner_node():
    piece = stack.build("kumo_nand2_1", nand2(1.92, 0.96))
    inner = {box.center().x for kind, box, net in piece.boxes
             if kind == "Cont" and net not in ("A", "B", "Y", "VDD", "VSS")}
    assert len(inner) == 3        # n_1 | A | Y | A | n_1 | B | VSS | B | n_1


# NAND4 AND NOR2: each device folded on its own
def nand4(a, slow, p=0.96):
    return {"nA": a, "nB": slow, "nC": slow, "nD": slow, "pA": p, "pB": p, "pC": p, "pD": p}


def nor2(n, p):
    return {"nA": n, "nB": n, "pA": p, "pB": p}


@pytest.mark.parametrize("name, widths", [
    ("kumo_nand4f_1", None), ("kumo_nand4f_1", nand4(0.96, 2.88, 1.24)), ("kumo_nand4f_1", nand4(0.96, 2.88, 0.3)),
    ("kumo_nor2_1", None), ("kumo_nor2_1", nor2(0.3, 1.92)), ("kumo_nor2_1", nor2(0.96, 1.92)),
    ("kumo_nor2_1", nor2(0.48, 2.48)), ("kumo_nor2_1", nor2(0.48, 1.24)),
    ("kumo_nand4f_1", nand4(0.3, 0.9)),      # a row of two finger widths
])
def test_nand4_and_nor2_at_the_limits_are_drawn(name, widths):
    assert stack.build(name, widths).width % 480 == 0


@pytest.mark.parametrize("name, widths, words", [
    ("kumo_nand4f_1", nand4(0.96, 2.885), "nB in 5 equal fingers is off the 5 nm grid"),   # 4, then odd
    ("kumo_nand4f_1", nand4(0.965, 2.88), "nA in 2 equal fingers is off the 5 nm grid"),
    ("kumo_nand4f_1", nand4(0.96, 2.88, 1.245), "pA in 2 equal fingers is off the 5 nm grid"),
    ("kumo_nand4f_1", nand4(0.96, 3.84), "nB in 5 equal fingers is off the 5 nm grid"),
    ("kumo_nand4f_1", nand4(0.96, 2.88, 0.295), "pA = 0.295 um is narrower than 0.3 um"),
    ("kumo_nand4f_1", {"nE": 0.96}, "nE is no device"),
    ("kumo_nor2_1", nor2(0.295, 1.92), "nA = 0.295 um is narrower than 0.3 um"),
    ("kumo_nor2_1", nor2(0.965, 1.92), "nA in 2 equal fingers is off the 5 nm grid"),
    ("kumo_nor2_1", nor2(0.48, 2.485), "pB in 3 equal fingers is off the 5 nm grid"),
    ("kumo_nor2_1", nor2(1.92, 1.92), "the inner nodes cannot be strapped on two levels"),
    ("kumo_nor2_1", {"pA": "1.92"}, "pA = '1.92' is not a width"),
])
def test_nand4_and_nor2_refuse_what_cannot_be_drawn(name, widths, words):
    with pytest.raises(TopologyError, match=words) as refusal:
        stack.build(name, widths)
    assert refusal.match(f"^{name}")


# At the width limit the stack family's search is bounded by count, so a refusal comes at once
@pytest.mark.parametrize("name, widths, words", [
    ("kumo_nand4f_1", nand4(24, 24), "the pMOS devices have 390625 placements, more than the 4096"),
    ("kumo_nand4f_1", nand4(0.96, 20.16), "the pMOS devices have 9261 placements"),
    ("kumo_nand4f_1", nand4(0.96, 8.64), "(64 tried, least output diffusion first); the first gave: 20 straps"),
    ("kumo_nand2_1", nand2(24, 24), "the first gave: 24 straps are more than the planner tries"),
    ("kumo_nor2_1", nor2(0.48, 24), "no placement of the nMOS devices can be drawn (64 tried"),
    ("kumo_nor2_1", nor2(24, 24), "nA needs 25 fingers, more than the 20 gate column(s)"),
])
def test_wide_stacks_are_refused_by_count(name, widths, words):
    with pytest.raises(TopologyError) as refusal:
        stack.build(name, widths)
    assert refusal.match(f"^{name} at ") and words in str(refusal.value)


def test_an_inner_device_of_a_chain_takes_an_odd_count():
    # four fingers of B would start and end on n_1, and C could not share a diffusion with it
    cell = CELLS["kumo_nand4f_1"]
    folded = folding(cell, sizes(cell, nand4(0.96, 3.6)))
    assert folded["nB"] == folded["nC"] == (5, 720) and folded["nD"] == (4, 900)
    assert stack.build("kumo_nand4f_1", nand4(0.96, 3.6)).width % 480 == 0


def test_stack_family_folds_each_device_on_its_own():
    cell = CELLS["kumo_nand4f_1"]
    assert folding(cell, sizes(cell)) == {"nA": (1, 960), "nB": (3, 960), "nC": (3, 960), "nD": (3, 960),
                                          "pA": (1, 960), "pB": (1, 960), "pC": (1, 960), "pD": (1, 960)}
    cell = CELLS["kumo_nor2_1"]
    assert folding(cell, sizes(cell)) == {"nA": (1, 480), "nB": (1, 480), "pB": (2, 960), "pA": (2, 960)}
    assert folding(cell, sizes(cell, nor2(0.48, 1.25))) == {"nA": (1, 480), "nB": (1, 480),
                                                            "pA": (2, 625), "pB": (2, 625)}


# PCELL TEXT
def test_widths_from_text():
    assert parse_widths(["nA=0.96", " pA = 1.2 "], "kumo_inv_1") == {"nA": 0.96, "pA": 1.2}
    assert parse_widths([], "kumo_inv_1") == parse_widths((), "kumo_inv_1") == {}


@pytest.mark.parametrize("items, words", [
    (["nA"], "kumo_inv_1: widths: 'nA' is not KEY=WIDTH"),
    (["nA=wide"], "kumo_inv_1: widths: 'nA=wide' is not KEY=WIDTH"),
    (["nA=abc"], "kumo_inv_1: widths: 'nA=abc' is not KEY=WIDTH"),
    (["=0.48"], "kumo_inv_1: widths: '=0.48' is not KEY=WIDTH"),
    ([0.48], "kumo_inv_1: widths: 0.48 is not KEY=WIDTH"),
    (["nA=0.48", "nA=0.96"], "kumo_inv_1: widths: nA is given twice"),
    (None, "kumo_inv_1: widths must be a list of KEY=WIDTH texts such as ['nA=0.96'], not NoneType None"),
    ("nA=0.96", "kumo_inv_1: widths must be a list of KEY=WIDTH texts such as ['nA=0.96'], not str 'nA=0.96'"),
])
def test_garbled_widths_are_refused(items, words):
    with pytest.raises(TopologyError) as refusal:
        parse_widths(items, "kumo_inv_1")
    assert str(refusal.value).startswith(words)


# PCELLS in KLayout, which prints a refusal and leaves the variant empty
PCELL_RUN = """
import klayout.db as db
from kumo.slices import LIBRARY, Slices
Slices()
layout = db.Layout()
cell = layout.create_cell({pcell!r}, LIBRARY, {{"topology": {topology!r}, "widths": {widths!r}}})
print("shapes", sum(cell.shapes(index).size() for index in layout.layer_indexes()))
"""


@pytest.mark.parametrize("pcell, topology, widths, words", [
    ("Inverter", "kumo_inv_1", None, "kumo_inv_1: widths must be a list"),
    ("Inverter", "kumo_inv_1", "nA=0.96", "kumo_inv_1: widths must be a list"),
    ("Inverter", "kumo_inv_1", ["nA=abc"], "kumo_inv_1: widths: 'nA=abc' is not KEY=WIDTH"),
    ("Inverter", "kumo_inv_1", ["nA=480000", "pA=1240000"], "kumo_inv_1: nA = 480000 um is wider than the 24 um"),
    ("Stack", "kumo_nand2_1", ["nA=0.965"], "kumo_nand2_1 at nA = 0.965, nB = 0.96, pA = 0.96, pB = 0.96 um: "
                                            "nA in 2 equal fingers is off the 5 nm grid"),
    ("Stack", "kumo_inv_1", [], "kumo_inv_1: a slice of the inverter family, not of the stack family"),
    ("Inverter", "kumo_inv_9", [], "'kumo_inv_9': not in the topology table"),
])
def test_a_pcell_refusal_begins_with_the_slice(pcell, topology, widths, words):
    result = subprocess.run([sys.executable, "-c", PCELL_RUN.format(pcell=pcell, topology=topology, widths=widths)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout.strip() == "shapes 0", result.stdout + result.stderr
    assert f"ERROR: TopologyError: {words}" in result.stderr, result.stderr


def test_a_pcell_draws_from_its_widths():
    result = subprocess.run([sys.executable, "-c", PCELL_RUN.format(pcell="Inverter", topology="kumo_inv_1",
                                                                    widths=["nA=0.96", "pA=1.92"])],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and int(result.stdout.split()[1]) > 20 and "ERROR" not in result.stderr


# METAL AREA: every Metal1 island of a spread of drawn variants meets M1.d
def variants():
    for n in (0.3, 0.48, 0.62, 0.96, 1.44, 2.4):
        for p in (0.6, 0.96, 1.24, 1.92, 2.48, 4.8):
            try:
                yield "kumo_inv_1", inverter.build("kumo_inv_1", {"nA": n, "pA": p})
            except TopologyError:
                pass
    for n in (0.3, 0.5, 0.72, 0.96):
        for p in (0.3, 0.6, 0.96, 0.98, 1.1, 1.24):
            yield "kumo_nand2_1", stack.build("kumo_nand2_1", nand2(n, p))
    for p in (0.3, 0.96, 1.24):
        yield "kumo_nand4f_1", stack.build("kumo_nand4f_1", nand4(0.96, 2.88, p))
    for n in (0.3, 0.48, 0.96):
        for p in (1.24, 1.92, 2.48):
            yield "kumo_nor2_1", stack.build("kumo_nor2_1", nor2(n, p))


def test_every_drawn_metal_meets_the_area_rule():
    count = 0
    for name, piece in variants():
        count += 1
        for net in {net for kind, _, net in piece.boxes if kind == "Metal1"}:
            for polygon in db.Region(piece.on("Metal1", net)).merged().each():
                assert polygon.area() >= RULES["M1.d"], (piece.title, net, polygon.area())
    assert count > 50


@pytest.mark.parametrize("family, name, words", [
    (inverter, "kumo_nand2_1", "kumo_nand2_1: a slice of the stack family, not of the inverter family"),
    (stack, "kumo_inv_1", "kumo_inv_1: a slice of the inverter family, not of the stack family"),
    (inverter, "kumo_inv_9", "'kumo_inv_9': not in the topology table (kumo_inv_1, "),
    (stack, "", "'': not in the topology table"),
])
def test_wrong_topology_is_refused(family, name, words):
    with pytest.raises(TopologyError) as refusal:
        family.build(name)
    assert str(refusal.value).startswith(words)


# LAYOUT_OF, the entry of the generators and the tests
@pytest.mark.parametrize("arguments, words", [
    (("kumo_inv_1", "nA=0.96"), "kumo_inv_1: widths must map device names to um, as {'nA': 0.96}, not 'nA=0.96'"),
    (("kumo_inv_1", [("nA", 0.96)]), "widths must map device names to um"),
    (("kumo_inv_1", {1: 0.96}), "widths must map device names to um"),
    (("kumo_nand3_1",), "'kumo_nand3_1' is not a slice of the topology table (kumo_inv_1, "),
    ((None,), "None is not a slice of the topology table"),
])
def test_layout_of_names_a_bad_argument(arguments, words):
    with pytest.raises(TopologyError) as refusal:
        layout_of(*arguments)
    assert words in str(refusal.value)


def test_layout_of_registers_the_library_itself():
    # a fresh interpreter, since this module registers the library when it is imported
    probe = ("from kumo.build import layout_of; layout = layout_of('kumo_inv_1', {'nA': 0.96}); "
             "print(layout.top_cell().name, layout.top_cell().child_cells(), layout.top_cell().bbox().empty())")
    result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["kumo_inv_1", "0", "False"]
