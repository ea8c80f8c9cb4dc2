import dataclasses

import klayout.db as db
import pytest

from helpers import CASES
from kumo import kit
from kumo.build import gds_writer, layout_of
from kumo.slices import Slices, inverter
from kumo.tech import LAYERS
from kumo.topology import CELLS
from kumo.views.lef import LefError, check_lef, lef_text, magic_error, read_layout, read_lef, without_poly

INVERTER = dataclasses.replace(CELLS["kumo_inv_1"], name="probe_inv")
SIZE = (1.44, 3.78)


def problems(case, size=SIZE):
    return check_lef(read_lef((CASES / "lef" / case).read_text()), INVERTER, "probe_inv", size)


# READER AND CHECK on written cases
def test_good_lef():
    found = read_lef((CASES / "lef" / "inv.lef").read_text())
    assert found["macro"] == "probe_inv" and found["size"] == SIZE and found["complete"]
    assert {pin: (seen["direction"], seen["use"]) for pin, seen in found["pins"].items()} == {
        "A": ("input", "signal"), "Y": ("output", "signal"), "VDD": ("inout", "power"), "VSS": ("inout", "ground")}
    assert problems("inv.lef") == []


@pytest.mark.parametrize("case, words", [
    ("no_pin.lef", "no PIN A"),
    ("empty_cell.lef", "SIZE is (1.0, 1.0)"),
    ("cut_short.lef", "no END LIBRARY"),
    ("output_as_input.lef", "PIN Y is input signal, not output signal"),
    ("poly_pin.lef", "PIN A is drawn on ['GatPoly', 'Metal1']"),
    ("extra_pin.lef", "PIN B is not a port"),
])
def test_faulty_lef_is_named(case, words):
    assert any(words in problem for problem in problems(case)), problems(case)


@pytest.mark.parametrize("case", ["garbled.lef", "bad_size.lef"])
def test_garbled_lef_fails(case):
    with pytest.raises(LefError, match="line"):
        read_lef((CASES / "lef" / case).read_text())


def test_empty_text_is_no_lef():
    assert len(check_lef(read_lef(""), INVERTER, "probe_inv", SIZE)) >= 3


@pytest.mark.parametrize("size, count", [
    ((1.44, 3.78), 0), ((1.4405, 3.78), 0), ((1.44, 3.7795), 0),       # within half a database unit
    ((1.441, 3.78), 1), ((1.44, 3.779), 1), ((1.439, 3.781), 1),       # one database unit past
])
def test_size_tolerance(size, count):
    assert len(problems("inv.lef", size)) == count


def test_gate_poly_leaves_the_pins():
    text = without_poly((CASES / "lef" / "poly_pin.lef").read_text())
    assert "GatPoly" not in text and "RECT 0.640" not in text
    assert "RECT 0.330 1.530 0.630 1.830" in text
    assert problems("inv.lef") == check_lef(read_lef(text), INVERTER, "probe_inv", SIZE)


# MAGIC on built layouts
@pytest.fixture(scope="module")
def library():
    Slices()


def built(tmp_path, name="kumo_inv_1", topology="kumo_inv_1"):
    path = tmp_path / f"{name}.gds"
    gds_writer(layout_of(topology, name=name))(str(path))
    return path


def lef_of(cell, gds, name=None):
    return lef_text(cell, gds, read_layout(gds, cell, name), name, runs=gds.parent / "runs")


def test_magic_writes_the_tables_pins(tmp_path, library):
    text, log = lef_of(CELLS["kumo_inv_1"], built(tmp_path))
    found = read_lef(text)
    assert list(found["pins"]) == ["A", "Y", "VDD", "VSS"] and found["size"] == (1.44, 3.78)
    assert text.startswith("# kumo_inv_1: written by kumo.views.lef") and "Magic" in log


def test_a_label_that_names_no_port_is_refused(tmp_path, library):
    # the NAND2's drawing saved under the inverter's name: its B pad would be merged into a pin
    gds = built(tmp_path, "kumo_inv_1", "kumo_nand2_1")
    with pytest.raises(LefError, match=r"cell kumo_inv_1 labels B, which kumo_inv_1 has no port for "
                                       r"\(ports: A Y VDD VSS\)"):
        read_layout(gds, CELLS["kumo_inv_1"])


@pytest.mark.parametrize("log, line", [
    ("Magic 8.3\nlef.tcl: technology ihp-sg13g2\nlef.tcl: Magic read no cell x from y.gds\n",
     "lef.tcl: Magic read no cell x from y.gds"),
    ("lef.tcl: technology ihp-sg13g2\nLoading\nError parsing GDS\nDone\n", "Error parsing GDS"),
    ("lef.tcl: technology ihp-sg13g2\nfirst error\nsecond error\n", "first error"),
    ("Could not find file 'x.tech'\nlef.tcl: technology minimum\nlef.tcl: Magic runs technology minimum, not k\n",
     "lef.tcl: Magic runs technology minimum, not k; Could not find file 'x.tech'"),
    ("Sourcing design .magicrc\nCould not find file '/a/b.tech' in any of these directories:\n. $CAD_ROOT\n",
     "Magic never ran scripts/lef.tcl, so its magicrc stopped it; Could not find file '/a/b.tech' in any of "
     "these directories:"),
    ("lef.tcl: technology ihp-sg13g2\nfirst\nlast\n\n", "last"),
    ("", "(Magic printed nothing)"),
])
def test_the_telling_line_of_magics_log(log, line):
    assert magic_error(log) == line


def test_magic_losing_a_label_fails(tmp_path, library):
    gds = built(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    texts = layout.top_cell().shapes(layout.layer(*LAYERS["Metal1.text"]))
    for shape in list(texts.each()):
        if shape.text_string == "A":
            texts.erase(shape)
    layout.write(str(gds))
    with pytest.raises(LefError, match="no PIN A"):
        lef_of(CELLS["kumo_inv_1"], gds)


def test_magic_without_the_kits_technology_fails(tmp_path, nokit, monkeypatch, library):
    gds = built(tmp_path)
    for key, relative in kit.FILES.items():
        (nokit / kit.KIT / relative).parent.mkdir(parents=True, exist_ok=True)
        (nokit / kit.KIT / relative).symlink_to(kit.path(key))
    (nokit / kit.KIT / kit.FILES["magicrc"]).unlink()
    (nokit / kit.KIT / kit.FILES["magicrc"]).write_text(f"tech load {nokit}/nowhere.tech\n")
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    with pytest.raises(LefError) as refusal:
        lef_of(CELLS["kumo_inv_1"], gds)
    said = str(refusal.value)
    assert said.startswith("kumo_inv_1: Magic exited 3: lef.tcl: Magic runs technology minimum, not ihp-sg13g2; "
                           f"Could not find file '{nokit}/nowhere.tech'"), said
    log = tmp_path / "runs" / "kumo_inv_1" / "kumo_inv_1.magic.log"
    assert said.endswith(f"(log {log})") and "nowhere.tech" in log.read_text()


def test_a_magicrc_that_stops_magic_is_named(tmp_path, nokit, monkeypatch, library):
    # the kit's own magicrc with its tech load pointed nowhere: Magic then skips the script and exits 0
    gds = built(tmp_path)
    for key, relative in kit.FILES.items():
        (nokit / kit.KIT / relative).parent.mkdir(parents=True, exist_ok=True)
        (nokit / kit.KIT / relative).symlink_to(kit.path(key))
    rc = nokit / kit.KIT / kit.FILES["magicrc"]
    text = "\n".join(f"tech load {nokit}/nowhere.tech" if line.startswith("tech load") else line
                     for line in kit.path("magicrc").read_text().splitlines())
    rc.unlink()
    rc.write_text(text + "\n")
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    with pytest.raises(LefError, match=f"kumo_inv_1: Magic wrote no LEF: Magic never ran scripts/lef.tcl, so its "
                                       f"magicrc stopped it; Could not find file '{nokit}/nowhere.tech'"):
        lef_of(CELLS["kumo_inv_1"], gds)


def test_missing_kit_is_named(tmp_path, nokit, monkeypatch, library):
    gds = built(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    with pytest.raises(kit.KitError, match="PDK_ROOT=.*nokit"):
        lef_of(CELLS["kumo_inv_1"], gds)


def test_cell_missing_from_the_gds(tmp_path, library):
    with pytest.raises(LefError, match="no cell kumo_nand2_1"):
        read_layout(built(tmp_path), CELLS["kumo_nand2_1"])
    with pytest.raises(LefError, match="cannot read"):
        read_layout(CASES / "not_a_layout.txt", INVERTER)
    with pytest.raises(LefError, match="no prBoundary"):
        read_layout(CASES / "lef" / "inv.lef", INVERTER)      # KLayout reads a LEF as a layout


def test_output_name_comes_from_the_table(tmp_path):
    driver = dataclasses.replace(CELLS["kumo_inv_1"], name="probe_driver", output="WL")
    layout = db.Layout()
    layout.dbu = 0.001
    inverter.draw(driver).produce(layout, layout.create_cell("probe_driver"))
    gds = tmp_path / "probe_driver.gds"
    gds_writer(layout)(str(gds))
    found = read_lef(lef_of(driver, gds)[0])
    assert found["pins"]["WL"]["direction"] == "output" and "Y" not in found["pins"]
