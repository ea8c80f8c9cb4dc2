import collections
import re

import pytest

from helpers import ROOT, extracted
from kumo.build import layout_of
from kumo.slices import family_of
from kumo.slices.template import SITE, column_positions, width_for
from kumo.topology import CELLS, CLAMP_UM, MACRO_SIZES, TopologyError, sizes
from kumo.variants import DRIVER, macro_variants, sized_gates

SCHEMATICS = ROOT / "build" / "variants" / "cells"
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def fingers(path, cell):
    """Finger widths in um of each device of a netlist, keyed as the sizes file keys them ("nA")."""
    text = path.read_text()
    body = text[text.lower().index(f".subckt {cell.lower()} "):]
    found = collections.defaultdict(list)
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or not any(word in MODELS for word in words):
            continue
        model = next(word for word in words if word in MODELS)
        gate = words[2].split("__")[0]
        width = re.search(r"\bw=([0-9.]+)u", line)
        assert width, f"{path}: no width in {line!r}"
        found[f"{MODELS[model]}{gate}"].append(float(width.group(1)))
    return dict(found)


def schematic(name):
    path = ROOT / "cells" / f"{name}.spice" if name in CELLS else SCHEMATICS / f"{name}.spice"
    assert path.is_file(), f"no {path}: make variants writes it"
    return path


def expected(widths_file, name):
    want = {}
    for key, device in widths_file.items():
        want[key] = [device["finger_um"]] * device["fingers"]
    if name == DRIVER:
        count = 2
        want["nSLEEP"] = [round(CLAMP_UM / count, 6)] * count
    return want


def sizes_file_devices():
    import tomllib
    with open(MACRO_SIZES, "rb") as handle:
        return tomllib.load(handle)["gate"]


GATES = [(gate["stage"], tuple(gate["bits"]), gate["devices"]) for gate in sizes_file_devices()]
NAMES = {tuple(sorted(widths.items())): name for name, _, widths in macro_variants()}


def name_of(devices):
    return NAMES[tuple(sorted((key, device["width_um"]) for key, device in devices.items()))]


@pytest.mark.parametrize("stage, bits, devices", GATES, ids=[f"stage{stage}-bits{''.join(map(str, bits))}"
                                                            for stage, bits, _ in GATES])
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_every_gate_of_the_sizes_file_is_drawn_at_its_widths(stage, bits, devices, view):
    name = name_of(devices)
    path = schematic(name) if view == "schematic" else extracted(name)
    found = {key: sorted(widths) for key, widths in fingers(path, name).items()}
    assert found == {key: sorted(widths) for key, widths in expected(devices, name).items()}


@pytest.mark.parametrize("name, cell, widths", macro_variants(), ids=lambda item: item if isinstance(item, str)
                         else "")
def test_every_gate_is_drawn_at_the_fewest_sites(name, cell, widths):
    topology = CELLS[cell] if name != DRIVER else CELLS[DRIVER]
    module, _ = family_of(topology)
    nm = sizes(topology, None if name == DRIVER else widths)
    columns = module.columns_for(topology, nm)
    _, length = column_positions(columns)
    layout = layout_of(topology.name, None if name == DRIVER else widths, name)
    inputs = len(topology.inputs) * topology.input_tracks + 2
    assert round(layout.top_cell().bbox().width() - 480) == max(width_for(length), inputs * SITE)


def test_the_driver_takes_the_last_stage_of_the_sizes_file():
    last = max(sized_gates(MACRO_SIZES))
    assert {key: round(value / 1000, 6) for key, value in sizes(CELLS[DRIVER]).items() if key != "nSLEEP"} \
        == last[2]


def test_a_sizes_file_with_an_unknown_gate_is_refused(tmp_path):
    bad = tmp_path / "bad.sizes.toml"
    bad.write_text(MACRO_SIZES.read_text().replace('cell = "kumo_nand4f_1"', 'cell = "kumo_nand8_1"'))
    with pytest.raises(TopologyError, match="stage 2 is 'kumo_nand8_1', not a slice"):
        macro_variants(bad)


def test_a_garbled_sizes_file_is_refused(tmp_path):
    bad = tmp_path / "bad.sizes.toml"
    bad.write_text(MACRO_SIZES.read_text().replace("width_um = 1.28", "width_um = "))
    with pytest.raises(TopologyError, match="bad.sizes.toml: cannot read its gates"):
        macro_variants(bad)
