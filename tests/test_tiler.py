import re

import klayout.db as db
import pytest

from helpers import ROOT
from kumo import floorplan
from kumo.slices.template import HEIGHT
from kumo.tiler import pieces, tile
from kumo.views.block import MACROS, macro_ports

LEF = ROOT / "macro"
WIDTH_UM = 22.56             # 47 sites: header 5, tap 5, buffer 5, NAND4 19, driver 8, end cap 5


def lef_pins(path):
    """SIZE and each pin's (layer, rectangles) of a one-macro LEF."""
    text = path.read_text()
    size = tuple(float(value) for value in re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups())
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        layers = set(re.findall(r"LAYER (\S+) ;", body))
        rects = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)]
        pins[name] = (layers, rects)
    return size, pins


@pytest.fixture(scope="module")
def macro():
    return lef_pins(LEF / "kumo_dec4x16.lef")


def test_the_lef_size_is_sixteen_rows_and_the_prboundary(macro):
    size, _ = macro
    assert size == (WIDTH_UM, 16 * 3.78)
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "macro" / "kumo_dec4x16.gds"))
    box = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(189, 4))).bbox()
    assert (box.left, box.bottom) == (0, 0) and (box.width() / 1000, box.height() / 1000) == size


def test_the_pins_are_those_of_the_schematic(macro):
    _, pins = macro
    assert list(pins) == macro_ports(floorplan.MACRO)


def row_span(index):
    return index * 3.78, (index + 1) * 3.78


@pytest.mark.parametrize("row", floorplan.rows()[:8], ids=lambda row: row.buffer.pin)
def test_an_address_pin_is_on_metal3_at_the_left_edge_in_its_buffers_row(macro, row):
    layers, rects = macro[1][row.buffer.pin]
    low, high = row_span(row.index)
    assert layers == {"Metal3"}
    assert any(left == 0 and low < bottom and top < high for left, bottom, _, top in rects)


@pytest.mark.parametrize("row", floorplan.rows(), ids=lambda row: row.wordline)
def test_a_wordline_is_on_metal3_at_the_right_edge_at_its_rows_centre(macro, row):
    layers, rects = macro[1][row.wordline]
    centre = (row.index + 0.5) * 3.78
    assert layers == {"Metal3"}
    assert any(right == WIDTH_UM and bottom < centre < top for _, bottom, right, top in rects)


def test_sleep_is_on_metal2_at_the_bottom_and_the_supplies_on_metal4(macro):
    _, pins = macro
    assert pins["SLEEP"][0] == {"Metal2"} and any(bottom == 0 for _, bottom, _, _ in pins["SLEEP"][1])
    for supply in ("VDD", "VSS"):
        layers, rects = pins[supply]
        assert layers == {"Metal4"} and any(bottom == 0 and top == 16 * 3.78 for _, bottom, _, top in rects)


def test_the_ungated_copy_has_no_sleep():
    _, pins = lef_pins(LEF / "kumo_dec4x16_ungated.lef")
    assert "SLEEP" not in pins and list(pins) == macro_ports(f"{floorplan.MACRO}_ungated")


@pytest.fixture(scope="module")
def parts():
    return pieces()


def rails_at(macro_tiled, y):
    """Nets of the Metal1 rail pieces that the tiler placed on the row line y, from the slices' own nets."""
    return {net for layer, box, net in macro_tiled.placed if layer == "Metal1" and box.bottom < y < box.top
            and box.height() == 440}


def test_both_edges_are_vss_and_rows_alternate(parts):
    plan = floorplan.rows()
    assert [row.flipped for row in plan] == [index % 2 == 1 for index in range(16)]
    tiled = tile(plan, parts, "probe")
    assert tiled.height == 16 * HEIGHT
    assert rails_at(tiled, 0) == rails_at(tiled, 16 * HEIGHT) == {"VSS"}
    assert rails_at(tiled, HEIGHT) == {"VDD", "VDDV"} and rails_at(tiled, 2 * HEIGHT) == {"VSS"}


def test_each_row_lands_on_its_own_lines_only(parts):
    tiled = tile(floorplan.rows(), parts, "probe")
    for row in floorplan.rows():
        landed = {line for line, index in tiled.landings if index == row.index}
        assert landed == {line for _, line in row.inputs}


# SLICES of the macro's rows
def test_every_macro_slice_is_a_pcell_of_five_sites():
    from kumo.slices import LIBRARY, Slices, edge
    Slices()
    layout = db.Layout()
    for name in edge.BUILDERS:
        cell = layout.create_cell("Edge", LIBRARY, {"slice": name})
        assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) > 0, name
        assert edge.build(name).width == 5 * 480


def test_the_tap_keeps_nw_b1_between_the_header_well_and_the_logic_well(parts):
    tiled = tile(floorplan.rows()[:2], parts, "probe")
    wells = db.Region([box for layer, box in tiled.boxes if layer == "NWell"]).merged()
    row = wells & db.Region(db.Box(0, 2000, 23040, 3700))
    pieces = sorted(row.each(), key=lambda polygon: polygon.bbox().left)
    assert len(pieces) == 2
    gap = pieces[1].bbox().left - pieces[0].bbox().right
    assert 1800 <= gap < 1850


def test_the_end_cap_keeps_its_rails_inside_the_right_edge(parts):
    tiled = tile(floorplan.rows()[:2], parts, "probe")
    metal1 = db.Region([box for layer, box in tiled.boxes if layer == "Metal1"]).merged()
    assert metal1.bbox().right == tiled.width - 240
    assert not [box for layer, box in tiled.boxes if layer == "NWell" and box.right > tiled.width - 2400 + 240]
