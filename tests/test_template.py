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


def test_input_pads_of_the_inverter_are_centred():
    piece, layout, cell = drawn("kumo_inv_1")
    (x, y), = [(x, y) for net, x, y in piece.labels if net == "A"]
    pad = [box for box in piece.on("Metal1", "A") if box.width() == 300 and box.height() == 300]
    assert pad and pad[0].center() == db.Point(x, y)


@pytest.mark.parametrize("name", list(CELLS))
def test_output_is_named_by_the_table(name):
    cell = dataclasses.replace(CELLS[name], name="probe", output="WL")
    module, _ = family_of(cell)
    piece = module.draw(cell)
    assert {net for net, _, _ in piece.labels} == set(cell.ports)
    assert "Y" not in {net for _, _, net in piece.boxes}
