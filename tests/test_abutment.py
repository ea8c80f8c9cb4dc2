import re
import shutil

import klayout.db as db
import pytest

from helpers import CASES, one_line_error, run_module
from kumo import abutment, floorplan, kit
from kumo.abutment import AbutmentError, DrcError, Result
from kumo.build import gds_writer
from kumo.slices.edge import EDGE_INSET, TAP_VDDV_FROM, WIDTH_SITES
from kumo.slices.template import HEIGHT, RAIL_HALF, SITE, remembered
from kumo.tech import LAYERS
from kumo.tiler import pieces, tile

ABUTMENT = CASES / "abutment"
STAND_IN = ABUTMENT / "stand_in_drc.py"


# MACROS tiled for the tests
@pytest.fixture(scope="module")
def tiled(tmp_path_factory):
    """GDS files of the two-row macro, gated and ungated, and of a one-row macro whose top edge is VDD and VDDV."""
    place = tmp_path_factory.mktemp("tiled")
    with remembered():
        gated, ungated = pieces(), pieces(gated=False)
    macros = {
        "two": tile(floorplan.two_rows(), gated, "kumo_dec4x16_two"),
        "ungated": tile(floorplan.two_rows(), ungated, "kumo_dec4x16_two", gated=False),
        "one": tile(floorplan.two_rows()[:1], gated, "kumo_dec4x16_one"),
    }
    paths = {}
    for name, macro in macros.items():
        paths[name] = place / f"{name}.gds"
        gds_writer(macro.layout())(str(paths[name]))
    return paths


@pytest.fixture(scope="module")
def kit_cells():
    return abutment.read_kit()


@pytest.fixture(scope="module")
def two(tiled):
    return abutment.read_macro(tiled["two"], "kumo_dec4x16_two")


# PLANTS
def reach_endcap(arrangement, line, gap):
    """Deliberate test fault: Metal1 from the neighbour's rail on row line `line` to `gap` nm short of the
    end cap's rail."""
    width = abutment.boundary(arrangement.layout, arrangement.macro).width()
    layer = arrangement.layout.layer(*LAYERS["Metal1"])
    arrangement.top.shapes(layer).insert(db.Box(width - EDGE_INSET + gap, line - RAIL_HALF, width + SITE,
                                                line + RAIL_HALF))


def bridge_tap(arrangement, line):
    """Deliberate test fault: Metal1 in the macro's copy from the header's VDD rail over the tap to its
    VDDV rail."""
    header = WIDTH_SITES[floorplan.HEADER] * SITE
    layer = arrangement.layout.layer(*LAYERS["Metal1"])
    arrangement.macro.shapes(layer).insert(db.Box(header - SITE, line - RAIL_HALF, header + TAP_VDDV_FROM + SITE,
                                                  line + RAIL_HALF))


def touch_endcap_vss(arrangement):
    """Deliberate test fault: a lone Metal1 stub on the end of the end cap's VSS rail, clear of the kit row."""
    width = abutment.boundary(arrangement.layout, arrangement.macro).width()
    layer = arrangement.layout.layer(*LAYERS["Metal1"])
    arrangement.top.shapes(layer).insert(db.Box(width - EDGE_INSET, -RAIL_HALF, width - EDGE_INSET + 60, RAIL_HALF))


# ARRANGEMENTS
def boundaries(arrangement):
    """prBoundary of each kit cell placed in the arrangement."""
    found = []
    for instance in arrangement.top.each_inst():
        if instance.cell.name != arrangement.macro.name:
            found.append(instance.cell.bbox_per_layer(arrangement.layout.layer(*LAYERS["prBoundary"]))
                         .transformed(instance.trans))
    return found


@pytest.mark.parametrize("side", abutment.SIDES)
def test_kit_rows_abut_the_side_on_the_macros_row_lines(two, kit_cells, side):
    arrangement = abutment.arrange(two, kit_cells, side, floorplan.VSS)
    placed = boundaries(arrangement)
    if side in ("left", "right"):
        edge = 0 if side == "left" else two.width
        for row in range(two.height // HEIGHT):
            touching = [box for box in placed if box.bottom == row * HEIGHT and edge in (box.left, box.right)]
            assert len(touching) == 1, row
    else:
        bottom = -HEIGHT if side == "bottom" else two.height
        assert {box.bottom for box in placed} == {bottom}
        spans = sorted((box.left, box.right) for box in placed)
        assert all(left == right for (_, right), (left, _) in zip(spans, spans[1:]))
        assert spans[0][0] < 0 and spans[-1][1] > two.width
    assert {cell.name for cell in arrangement.layout.each_cell()} >= set(abutment.NEIGHBOURS)


def test_the_rail_of_nor3_2_reaches_5_nm_into_the_right_edge(two, kit_cells):
    arrangement = abutment.arrange(two, kit_cells, "right", floorplan.VSS)
    shapes = arrangement.top.begin_shapes_rec(arrangement.layout.layer(*LAYERS["Metal1"]))
    shapes.unselect_cells([arrangement.macro.cell_index()])
    assert db.Region(shapes).bbox().left == two.width - 5


@pytest.mark.parametrize("side", abutment.SIDES)
@pytest.mark.parametrize("facing", abutment.FACINGS)
def test_the_neighbours_rail_on_the_macros_vss_row_lines_is_the_facing_one(two, kit_cells, side, facing):
    arrangement = abutment.arrange(two, kit_cells, side, facing)
    on_vss_lines = {net for net, point in arrangement.labels if net in (floorplan.VDD, floorplan.VSS)
                    and min(point.y % (2 * HEIGHT), 2 * HEIGHT - point.y % (2 * HEIGHT)) <= 30}
    assert on_vss_lines == {facing}


# METAL TRACE
@pytest.mark.parametrize("side, joins", [
    ("left", {("VSS", "VSS"), ("VDD", "VDD")}),
    ("right", set()),
    ("bottom", {("VSS", "VSS")}),
    ("top", {("VSS", "VSS")}),
])
def test_a_clean_edge_passes_and_its_joins_are_seen(two, kit_cells, side, joins):
    arrangement = abutment.arrange(two, kit_cells, side, floorplan.VSS)
    _, found = abutment.groups(arrangement)
    assert {(net, supply) for join in found for net in join.neighbour for supply in join.macro} == joins
    assert abutment.trace(arrangement) == []


def test_a_neighbours_vdd_rail_reaching_the_end_caps_vddv_rail_fails(two, kit_cells):
    arrangement = abutment.arrange(two, kit_cells, "right", floorplan.VSS)
    reach_endcap(arrangement, HEIGHT, 0)
    findings = abutment.trace(arrangement)
    assert len(findings) == 1 and findings[0].startswith("a neighbour's VDD joins the macro's VDDV at (22.")


def test_a_neighbours_vss_meeting_vddv_fails(two, kit_cells):
    arrangement = abutment.arrange(two, kit_cells, "right", floorplan.VDD)
    reach_endcap(arrangement, HEIGHT, 0)
    findings = abutment.trace(arrangement)
    assert len(findings) == 1 and findings[0].startswith("a neighbour's VSS joins the macro's VDDV at (22.")


@pytest.mark.parametrize("facing", abutment.FACINGS)
def test_a_rail_5_nm_short_of_the_end_cap_passes(two, kit_cells, facing):
    arrangement = abutment.arrange(two, kit_cells, "right", facing)
    reach_endcap(arrangement, HEIGHT, 5)
    assert abutment.trace(arrangement) == []


def test_a_top_edge_on_vdd_and_vddv_rails_fails(tiled, kit_cells):
    """Issue 9, case 1: with an odd number of rows the kit row above meets the header's VDD and the logic's VDDV."""
    macro = abutment.read_macro(tiled["one"], "kumo_dec4x16_one")
    findings = abutment.trace(abutment.arrange(macro, kit_cells, "top", floorplan.VSS))
    assert [finding.split(" at ")[0] for finding in findings] == [
        "the macro's VDD and VDDV are one group", "a neighbour's VDD joins the macro's VDD and VDDV"]


def test_the_other_flip_at_the_left_edge_joins_vdd_to_vss_both_ways(two, kit_cells):
    findings = abutment.trace(abutment.arrange(two, kit_cells, "left", floorplan.VDD))
    assert sorted(finding.split(" at ")[0] for finding in findings) == [
        "a neighbour's VDD joins the macro's VSS", "a neighbour's VSS joins the macro's VDD"]


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_a_neighbours_vdd_facing_a_vss_edge_fails(two, kit_cells, side):
    findings = abutment.trace(abutment.arrange(two, kit_cells, side, floorplan.VDD))
    assert [finding.split(" at ")[0] for finding in findings] == ["a neighbour's VDD joins the macro's VSS"]


def test_a_macro_whose_vdd_and_vddv_are_one_group_fails(two, kit_cells):
    arrangement = abutment.arrange(two, kit_cells, "right", floorplan.VSS)
    bridge_tap(arrangement, HEIGHT)
    assert [finding.split(" at ")[0] for finding in abutment.trace(arrangement)] == [
        "the macro's VDD and VDDV are one group"]


def test_an_unlabelled_neighbour_shape_on_the_macro_fails(two, kit_cells):
    arrangement = abutment.arrange(two, kit_cells, "right", floorplan.VSS)
    touch_endcap_vss(arrangement)
    assert [finding.split(" at ")[0] for finding in abutment.trace(arrangement)] == [
        "an unlabelled neighbour shape meets the macro's VSS"]


def test_the_ungated_copy_passes_as_ungated_and_fails_as_gated(tiled, kit_cells):
    ungated = abutment.read_macro(tiled["ungated"], "kumo_dec4x16_two", gated=False)
    assert abutment.trace(abutment.arrange(ungated, kit_cells, "right", floorplan.VSS)) == []
    gated = abutment.read_macro(tiled["ungated"], "kumo_dec4x16_two", gated=True)
    findings = abutment.trace(abutment.arrange(gated, kit_cells, "right", floorplan.VSS))
    assert [finding.split(" at ")[0] for finding in findings] == ["the macro's VDD and VDDV are one group"]


# MACRO AND KIT INPUTS
def without_text(source, target, string):
    layout = db.Layout()
    layout.read(str(source))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS["Metal4.text"]))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == string:
            shapes.erase(shape)
    layout.write(str(target))
    return target


def test_a_macro_without_its_vss_label_is_refused(tiled, tmp_path):
    path = without_text(tiled["two"], tmp_path / "unlabelled.gds", "VSS")
    with pytest.raises(AbutmentError, match=r"unlabelled\.gds: cell kumo_dec4x16_two has no VSS label on Metal4$"):
        abutment.read_macro(path, "kumo_dec4x16_two")


def bare_macro(path, height):
    """A prBoundary and the two supply stripes, without the tiler's rails and strap."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("kumo_dec4x16_two")
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, 48 * SITE, height))
    for net, x in (("VDD", 1920), ("VSS", 21360)):
        cell.shapes(layout.layer(*LAYERS["Metal4"])).insert(db.Box(x - 500, 0, x + 500, height))
        cell.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.Text(net, db.Trans(x, height // 2)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("height, words", [
    (2 * HEIGHT + 5, "is 23.04 x 7.565 um, not whole 0.48 um sites by 3.78 um rows"),
    (2 * HEIGHT, "has no Metal2 at (3.960, 1.890) um, where the tiler puts VDDV"),
])
def test_a_macro_off_the_rows_or_without_the_strap_is_refused(tmp_path, height, words):
    path = bare_macro(tmp_path / "bare.gds", height)
    with pytest.raises(AbutmentError) as error:
        abutment.read_macro(path, "kumo_dec4x16_two")
    assert str(error.value) == f"{path}: cell kumo_dec4x16_two {words}"


def stand_in_kit(tmp_path, script=STAND_IN, gds=None):
    """A PDK_ROOT with the kit's cell GDS (or `gds`) and a stand-in run_drc.py."""
    root = tmp_path / "stand_in_pdk"
    library = root / kit.KIT / abutment.KIT_GDS
    library.parent.mkdir(parents=True)
    real = kit.root() / kit.KIT / abutment.KIT_GDS
    if gds is None:
        library.symlink_to(real)
    else:
        shutil.copy(gds, library)
    runner = root / kit.KIT / abutment.DRC_SCRIPT
    runner.parent.mkdir(parents=True)
    shutil.copy(script, runner)
    return root


def kit_without(tmp_path, name, net):
    """The kit's neighbour cells, with cell `name` left out, or only its `net` label."""
    source = db.Layout()
    source.read(str(kit.root() / kit.KIT / abutment.KIT_GDS))
    layout = db.Layout()
    layout.dbu = source.dbu
    for neighbour in abutment.NEIGHBOURS:
        if neighbour == name and net is None:
            continue
        cell = layout.create_cell(neighbour)
        cell.copy_tree(source.cell(neighbour))
        if neighbour == name:
            shapes = cell.shapes(layout.layer(*LAYERS["Metal1.text"]))
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text_string == net:
                    shapes.erase(shape)
    path = tmp_path / "kit.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name, net, words", [
    ("sg13g2_nor3_2", None, "no cell sg13g2_nor3_2"),
    ("sg13g2_tielo", "VSS", "sg13g2_tielo has no VSS label on Metal1"),
])
def test_a_kit_without_a_neighbour_or_its_label_is_refused(tmp_path, monkeypatch, name, net, words):
    root = stand_in_kit(tmp_path, gds=kit_without(tmp_path, name, net))
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(AbutmentError) as error:
        abutment.read_kit()
    assert str(error.value) == f"{root / kit.KIT / abutment.KIT_GDS}: {words}"


def test_a_kit_without_its_cell_library_is_refused(tmp_path, monkeypatch):
    root = stand_in_kit(tmp_path)
    (root / kit.KIT / abutment.KIT_GDS).unlink()
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(AbutmentError, match=re.escape(f"PDK_ROOT={root} has no {kit.KIT}/{abutment.KIT_GDS}")):
        abutment.read_kit()


# KIT DRC
def test_a_report_gives_each_rule_with_its_count_and_first_place():
    assert abutment.read_report(ABUTMENT / "violations.lyrdb", "abut_right_vdd") == {
        "NW.c": (2, (23.04, 7.71)), "pSD.e": (1, (23.04, 7.41))}
    assert abutment.read_report(ABUTMENT / "clean.lyrdb", "abut_right_vss") == {}


@pytest.mark.parametrize("case, top, words", [
    ("garbled.lyrdb", "abut_right_vdd", "not a KLayout report database (no element found: line 13"),
    ("violations.lyrdb", "abut_right_vss", "a report of cell abut_right_vdd, not of abut_right_vss"),
    ("unnamed.lyrdb", "abut_right_vdd", "an item names no rule"),
    ("absent.lyrdb", "abut_right_vdd", "cannot read it (No such file or directory)"),
])
def test_a_report_that_cannot_be_read_fails_naming_it(case, top, words):
    with pytest.raises(DrcError) as error:
        abutment.read_report(ABUTMENT / case, top)
    assert str(error.value).startswith(f"{ABUTMENT / case}: {words}")


def run_stand_in(tmp_path, monkeypatch, report, says, code, top="abut_right_vdd"):
    monkeypatch.setenv("STAND_IN_REPORT", str(ABUTMENT / report) if report else "")
    monkeypatch.setenv("STAND_IN_SAYS", says)
    monkeypatch.setenv("STAND_IN_EXIT", str(code))
    return abutment.drc(tmp_path / "arrangement.gds", top, tmp_path / "run", STAND_IN)


@pytest.mark.parametrize("report, says, code, top, words", [
    (None, abutment.DRC_PASSED, 0, "abut_right_vdd", "left 0 .lyrdb reports, not one"),
    ("clean.lyrdb", "DRC done", 0, "abut_right_vss", "no violation, but run_drc.py did not pass (exit 0: DRC done)"),
    ("clean.lyrdb", abutment.DRC_PASSED, 1, "abut_right_vss", "no violation, but run_drc.py did not pass (exit 1"),
])
def test_a_drc_run_without_a_report_or_a_pass_fails(tmp_path, monkeypatch, report, says, code, top, words):
    with pytest.raises(DrcError, match=re.escape(words)):
        run_stand_in(tmp_path, monkeypatch, report, says, code, top)


def test_a_drc_run_gives_the_violations_of_its_report(tmp_path, monkeypatch):
    assert run_stand_in(tmp_path, monkeypatch, "violations.lyrdb", "Violated rules", 1) == {
        "NW.c": (2, (23.04, 7.71)), "pSD.e": (1, (23.04, 7.41))}
    assert run_stand_in(tmp_path, monkeypatch, "clean.lyrdb", abutment.DRC_PASSED, 0, "abut_right_vss") == {}


def test_the_kits_drc_passes_a_clean_right_edge(two, kit_cells, tmp_path):
    arrangement = abutment.arrange(two, kit_cells, "right", floorplan.VSS)
    path = tmp_path / "arrangement.gds"
    gds_writer(arrangement.layout)(str(path))
    assert abutment.drc(path, arrangement.top.name, tmp_path / "run", abutment.drc_script()) == {}


# VERDICT
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_dirty_legal_arrangement_fails_the_verdict_in_either_order(order):
    results = [Result("left-vss", [], {}), Result("top-vss", ["a neighbour's VDD joins the macro's VSS"], {})]
    passed, summary = abutment.verdict([results[index] for index in order])
    assert not passed and summary == "1 of 2 arrangements fail: top-vss (not clean)"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_macro_on_a_vdd_row_line_must_be_caught(order):
    caught = [Result("left-vss", [], {}), Result("top-vdd", ["a neighbour's VDD joins the macro's VSS"], {})]
    assert abutment.verdict([caught[index] for index in order])[0]
    missed = [Result("left-vss", [], {}), Result("top-vdd", [], {})]
    passed, summary = abutment.verdict([missed[index] for index in order])
    assert not passed and summary == "1 of 2 arrangements fail: top-vdd (not caught)"


@pytest.mark.parametrize("result", [Result("right-vss", [], {"NW.c": (1, None)}), Result("right-vss", [], None),
                                    Result("right-vdd", [], None), Result("right-vdd", ["x"], None, "no report")])
def test_a_drc_violation_or_a_drc_that_did_not_run_fails(result):
    assert result.failed and not abutment.verdict([Result("left-vss", [], {}), result])[0]


# COMMAND LINE
def test_arrangements_without_drc_reports_fail_the_command(tiled, tmp_path):
    root = stand_in_kit(tmp_path)
    result = run_module("kumo.abutment", "--gds", str(tiled["two"]), "--cell", "kumo_dec4x16_two", "--out",
                        str(tmp_path / "out"), "--workers", "3", cwd=tmp_path, PDK_ROOT=str(root),
                        STAND_IN_SAYS=abutment.DRC_PASSED)
    one_line_error(result, "kumo_dec4x16_two: 8 of 8 arrangements fail")
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 8 and all("drc cannot run" in line and "left 0 .lyrdb reports" in line for line in lines)
    written = sorted(path.name for path in (tmp_path / "out").glob("abut_*.gds"))
    assert written == sorted(f"abut_{side}_{facing.lower()}.gds" for side in abutment.SIDES
                             for facing in abutment.FACINGS)


# The garbled layout is kept as text, since the repository holds no GDS, and copied to a .gds name here
@pytest.mark.parametrize("gds, cell, words", [
    ("garbled", "kumo_dec4x16", "garbled.gds: KLayout cannot read it as a layout (Unexpected end"),
    (ABUTMENT / "absent.gds", "kumo_dec4x16", "absent.gds: no such file"),
    (None, "kumo_dec4x16", "no cell kumo_dec4x16"),
    (None, "kumo_other", "no macro kumo_other"),
])
def test_a_bad_macro_input_fails_in_one_line(tiled, tmp_path, gds, cell, words):
    if gds == "garbled":
        gds = tmp_path / "garbled.gds"
        gds.write_bytes((ABUTMENT / "garbled_gds.txt").read_bytes())
    gds = tiled["two"] if gds is None else gds
    result = run_module("kumo.abutment", "--gds", str(gds), "--cell", cell, "--out", str(tmp_path / "out"),
                        cwd=tmp_path)
    one_line_error(result, words)


def test_a_pdk_root_without_the_kit_fails_in_one_line(tiled, tmp_path, nokit):
    result = run_module("kumo.abutment", "--gds", str(tiled["two"]), "--cell", "kumo_dec4x16_two", "--out",
                        str(tmp_path / "out"), cwd=tmp_path, PDK_ROOT=str(nokit))
    one_line_error(result, f"PDK_ROOT={nokit} has no ihp-sg13g2/{abutment.DRC_SCRIPT}")


def test_no_workers_fails_in_one_line(tiled, tmp_path):
    result = run_module("kumo.abutment", "--gds", str(tiled["two"]), "--cell", "kumo_dec4x16_two", "--out",
                        str(tmp_path / "out"), "--workers", "0", cwd=tmp_path)
    one_line_error(result, "--workers 0")
