import dataclasses

import klayout.db as db
import pytest

from kumo.tech import LAYERS
from kumo.topology import CELLS
from kumo.slices import family_of

SITE, HEIGHT = 480, 3780


def drawn(name):
    module, _ = family_of(CELLS[name])
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    piece = module.build(name)
    piece.produce(layout, cell)
    return piece, layout, cell


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


@pytest.mark.parametrize("name", list(CELLS))
def test_outline_rails_and_wells(name):
    piece, layout, cell = drawn(name)
    width = piece.width
    assert width % SITE == 0
    boundary = region(layout, cell, "prBoundary").bbox()
    assert boundary == db.Box(0, 0, width, HEIGHT)
    metal = region(layout, cell, "Metal1")
    for rail in (db.Box(0, -220, width, 220), db.Box(0, HEIGHT - 220, width, HEIGHT + 220)):
        assert (db.Region(rail) - metal).is_empty()
    assert region(layout, cell, "NWell").bbox() == db.Box(-240, 1750, width + 240, 4170)
    psd = region(layout, cell, "pSD")
    assert psd.bbox().left == -70 and psd.bbox().right == width + 70
    # no Metal1 but the rails reaches within 0.09 um of a side
    sides = db.Region(db.Box(-10, 220, 90, HEIGHT - 220)) + db.Region(db.Box(width - 90, 220, width + 10, HEIGHT - 220))
    assert (metal & sides).is_empty()


@pytest.mark.parametrize("name", list(CELLS))
def test_pins_on_track_crossings(name):
    piece, layout, cell = drawn(name)
    labels = {net: (x, y) for net, x, y in piece.labels}
    assert set(labels) == set(CELLS[name].ports)
    pins = region(layout, cell, "Metal1.pin")
    for net, (x, y) in labels.items():
        assert x % 480 == 0
        assert y % 420 == 0
        if net in ("VDD", "VSS"):
            continue
        # a Via1 lands on the crossing: 0.19 um, with 0.05 um of Metal1 along one axis and 0.01 um across
        along_x = db.Region(db.Box(x - 145, y - 105, x + 145, y + 105))
        along_y = db.Region(db.Box(x - 105, y - 145, x + 105, y + 145))
        assert (along_x - pins).is_empty() or (along_y - pins).is_empty(), net


@pytest.mark.parametrize("name", list(CELLS))
def test_every_signal_pin_has_a_metal2_track_of_its_own(name):
    piece, _, _ = drawn(name)
    tracks = [x for net, x, _ in piece.labels if net not in ("VDD", "VSS")]
    assert len(tracks) == len(set(tracks)) == len(CELLS[name].pins) - 2
    assert all(0 < x < piece.width for x in tracks)


WIDE_P = {"nA": 0.96, "nB": 0.96, "pA": 1.24, "pB": 1.24}


@pytest.mark.parametrize("name, widths", [("kumo_inv_1", None), ("kumo_nand2_1", None), ("kumo_nand2_1", WIDE_P)])
def test_input_pads_reach_their_gates_on_the_tracks_between_the_rows(name, widths):
    module, _ = family_of(CELLS[name])
    piece = module.build(name, widths)
    pads = {}
    for net in CELLS[name].inputs:
        (pad,) = piece.on("Metal1", net)
        (contact,) = piece.on("Cont", net)
        assert pad.height() == 240 and pad.center().y in (1680, 2100)
        assert pad.width() <= 480, "a pad runs across the cell"
        assert pad.contains(contact.center())
        poly = db.Region(piece.on("GatPoly", net)).merged()
        assert poly.count() == 1 and poly.bbox().contains(contact.center())
        pads[net] = pad
    # inputs that share a track keep M1.b along it
    for a, b in ((a, b) for a in pads for b in pads if a < b and pads[a].center().y == pads[b].center().y):
        assert pads[b].left - pads[a].right >= 180 or pads[a].left - pads[b].right >= 180


def test_output_bus_runs_over_the_pmos_activ_below_a_vdd_contact():
    piece, _, _ = drawn("kumo_nand2_1")
    bus = [box for box in piece.on("Metal1", "Y") if box.height() == 240]
    assert len(bus) == 1 and bus[0].bottom == 2400 and bus[0].top == 2640
    p_activ = [box for box in piece.on("Activ") if box.bottom > 1750 and box.top < 3600]
    assert p_activ and all(box.bottom <= bus[0].bottom for box in p_activ)
    above = [box for box in piece.on("Cont", "VDD") if bus[0].left < box.center().x < bus[0].right and box.top < 3600]
    assert above and min(box.bottom for box in above) >= bus[0].top + 180 + 50
    # nothing of the output lies between the rows but the verticals at the row ends
    between = db.Region(db.Box(0, 1440, piece.width, 2340)) & db.Region(piece.on("Metal1", "Y"))
    assert all(box.width() == 210 for box in (polygon.bbox() for polygon in between.each()))


@pytest.mark.parametrize("name", list(CELLS))
def test_output_is_named_by_the_table(name):
    cell = dataclasses.replace(CELLS[name], name="probe", output="WL")
    module, _ = family_of(cell)
    piece = module.draw(cell)
    assert {net for net, _, _ in piece.labels} == set(cell.ports)
    assert "Y" not in {net for _, _, net in piece.boxes}


@pytest.mark.parametrize("name", list(CELLS))
def test_every_input_offers_a_landing_on_each_of_its_tracks(name):
    # the NAND4 offers two, 0.48 um apart, so that the tiler sets each row's word by its Via1 alone
    piece, layout, cell = drawn(name)
    count = CELLS[name].input_tracks
    pins = region(layout, cell, "Metal1.pin")
    for net, x, y in piece.labels:
        if net not in CELLS[name].inputs:
            continue
        for track in range(x, x + count * 480, 480):
            assert 0 < track < piece.width
            assert (db.Region(db.Box(track - 145, y - 105, track + 145, y + 105)) - pins).is_empty(), (net, track)
        (pad,) = piece.on("Metal1", net)
        assert pad.width() <= count * 480 + 480, "a pad runs across the cell"


def contacts_of(piece, net):
    return [box for kind, box, owner in piece.boxes if kind == "Cont" and owner == net]


def test_nand4_inner_nodes_are_strapped_on_two_levels():
    piece, _, _ = drawn("kumo_nand4f_1")
    levels = {}
    for net, count in (("n_1", 2), ("n_2", 3), ("n_3", 3)):
        found = contacts_of(piece, net)
        assert len(found) == count       # one contact a diffusion, on the level of its strap
        assert db.Region(piece.on("Metal1", net)).merged().count() == 1
        levels[net] = {box.bottom for box in found}
    # n_2 runs under the contacts of n_1 and n_3, which pass over it next to the pads
    assert levels["n_1"] == levels["n_3"] == {940} and levels["n_2"] == {550}
    # VSS under the strap of n_3 is contacted on the outer level only
    vss = [box for box in contacts_of(piece, "VSS") if 300 < box.bottom < 1440]
    assert {box.bottom for box in vss} >= {550} and min(box.bottom for box in vss) == 550


def test_nor2_strap_turns_between_the_levels_of_the_pmos_row():
    piece, _, _ = drawn("kumo_nor2_1")
    found = contacts_of(piece, "p_1")
    by_x = {}
    for box in found:
        by_x.setdefault(box.center().x, set()).add(box.bottom)
    assert len(by_x) == 3 and sorted(len(levels) for levels in by_x.values()) == [1, 1, 2]
    assert db.Region(piece.on("Metal1", "p_1")).merged().count() == 1


def test_gates_of_one_row_end_at_their_pad():
    piece, _, _ = drawn("kumo_nand4f_1")
    p_activ = min(box.bottom for box in piece.on("Activ") if 1750 < box.bottom < 3600)
    for net in "BCD":
        columns = [box for box in piece.on("GatPoly", net) if box.width() == 130]
        short = [box for box in columns if box.top < p_activ]
        assert len(short) == 2      # two of three fingers have no pMOS
        (band,) = [box for box in piece.on("GatPoly", net) if box.height() == 300]
        assert all(box.top == max(band.top, 1440 + 180) for box in short)
