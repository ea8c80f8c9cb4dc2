import pytest

from helpers import one_line_error, run_module
from kumo.topology import CELLS
from kumo.views.commit import commit

# An output folder that even root cannot create
UNWRITABLE = "/proc/kumo-out"


# LAYOUT
def test_build_checks_every_name_before_writing(tmp_path):
    result = run_module("kumo.build", "kumo_inv_1", "nosuchcell", "--out", "gds", cwd=tmp_path)
    one_line_error(result, "nosuchcell")
    assert not (tmp_path / "gds").exists()


def test_build_writes_whole_files(tmp_path):
    result = run_module("kumo.build", "--out", "gds", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == sorted(f"{name}.gds" for name in CELLS)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    place = tmp_path_factory.mktemp("layouts")
    assert run_module("kumo.build", "--out", "gds", cwd=place).returncode == 0
    return place / "gds"


@pytest.mark.parametrize("command, option", [
    (["kumo.build", "kumo_inv_1"], "--out"),
    (["kumo.netlist", "--verilog", "v"], "--cells"),
    (["kumo.netlist", "--cells", "c"], "--verilog"),
    (["kumo.views.lef", "--gds", "{gds}"], "--out"),
    (["kumo.views.picture", "{gds}/kumo_inv_1.gds"], "--out"),
    (["kumo.limits"], "--out"),
])
@pytest.mark.parametrize("place", ["file/below", UNWRITABLE, ""])
def test_output_that_cannot_be_written(tmp_path, layouts, command, option, place):
    (tmp_path / "file").write_text("")
    module, *arguments = [word.format(gds=layouts) for word in command]
    result = run_module(module, *arguments, option, place, cwd=tmp_path)
    one_line_error(result, option, "empty path" if place == "" else place)
    written = [path for path in tmp_path.rglob("*") if path.is_file() and path.name != "file"]
    assert written == []


def test_required_options(tmp_path):
    for module in ("kumo.build", "kumo.netlist", "kumo.views.lef", "kumo.views.commit", "kumo.limits"):
        result = run_module(module, cwd=tmp_path)
        assert result.returncode == 2 and "required" in result.stderr, module
    assert list(tmp_path.iterdir()) == []


# SCHEMATICS AND VERILOG
def test_netlist_writes_nothing_when_one_folder_fails(tmp_path):
    (tmp_path / "file").write_text("")
    result = run_module("kumo.netlist", "--cells", "cells", "--verilog", "file/verilog", cwd=tmp_path)
    one_line_error(result, "--verilog file/verilog")
    assert list((tmp_path / "cells").iterdir()) == []


def test_netlist_writes_every_view(tmp_path):
    result = run_module("kumo.netlist", "--cells", "cells", "--verilog", "verilog", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "cells").iterdir()) == sorted(f"{name}.spice" for name in CELLS)
    assert sorted(path.name for path in (tmp_path / "verilog").iterdir()) == sorted(f"{name}.v" for name in CELLS)


# LEF
def test_lef_needs_every_gds_and_the_kit(tmp_path, nokit):
    result = run_module("kumo.views.lef", "kumo_inv_1", "--gds", "gds", "--out", "lef", cwd=tmp_path)
    one_line_error(result, "no GDS in gds for kumo_inv_1")
    run_module("kumo.build", "--out", "gds", cwd=tmp_path)
    result = run_module("kumo.views.lef", "--gds", "gds", "--out", "lef", cwd=tmp_path, PDK_ROOT=str(nokit))
    one_line_error(result, f"PDK_ROOT={nokit}")
    result = run_module("kumo.views.lef", "nosuchcell", "--gds", "gds", "--out", "lef", cwd=tmp_path)
    one_line_error(result, "nosuchcell")
    assert not (tmp_path / "lef").exists()


# PICTURES
def test_picture_needs_the_kits_colours(tmp_path, nokit):
    run_module("kumo.build", "kumo_inv_1", "--out", "gds", cwd=tmp_path)
    result = run_module("kumo.views.picture", "gds/kumo_inv_1.gds", "--out", "png", cwd=tmp_path, PDK_ROOT=str(nokit))
    one_line_error(result, f"PDK_ROOT={nokit}", "sg13g2.lyp")
    result = run_module("kumo.views.picture", "gds/nosuch.gds", "--out", "png", cwd=tmp_path)
    one_line_error(result, "gds/nosuch.gds")
    assert not (tmp_path / "png").exists()


# COMMITTED VIEWS
def built_views(place, names, skip=None):
    for folder, ending in (("cells", ".spice"), ("verilog", ".v"), ("lef", ".lef")):
        (place / folder).mkdir(parents=True, exist_ok=True)
        for name in names:
            if (folder, name) != skip:
                (place / folder / f"{name}{ending}").write_text(f"new {name}\n")


def test_views_copy_nothing_unless_all_were_rebuilt(tmp_path):
    names = ["kumo_inv_1", "kumo_nand2_1"]
    built_views(tmp_path / "build", names, skip=("lef", "kumo_nand2_1"))
    built_views(tmp_path / "root", names)
    for path in (tmp_path / "root").rglob("*.*"):
        path.write_text("old\n")
    with pytest.raises(FileNotFoundError, match="build/lef/kumo_nand2_1.lef"):
        commit(tmp_path / "build", tmp_path / "root", names)
    assert {path.read_text() for path in (tmp_path / "root").rglob("*.*")} == {"old\n"}

    (tmp_path / "build" / "lef" / "kumo_nand2_1.lef").write_text("")
    with pytest.raises(FileNotFoundError):
        commit(tmp_path / "build", tmp_path / "root", names)

    (tmp_path / "build" / "lef" / "kumo_nand2_1.lef").write_text("new kumo_nand2_1\n")
    assert len(commit(tmp_path / "build", tmp_path / "root", names)) == 6
    assert {path.read_text() for path in (tmp_path / "root").rglob("*.*")} == {f"new {name}\n" for name in names}


def test_views_copy_no_quality_table_unless_each_corner_was_measured(tmp_path):
    names = ["kumo_inv_1"]
    built_views(tmp_path / "build", names)
    (tmp_path / "build" / "results").mkdir()
    for ending in (".csv", ".rst"):
        (tmp_path / "build" / "results" / f"quality_typ_1p20V_25C{ending}").write_text("new\n")
    (tmp_path / "build" / "results" / "quality_typ_0p60V_25C.rst").write_text("new\n")
    with pytest.raises(FileNotFoundError, match="quality_typ_0p60V_25C.csv"):
        commit(tmp_path / "build", tmp_path / "root", names, ["typ_1p20V_25C", "typ_0p60V_25C"])
    assert not (tmp_path / "root").exists()
    (tmp_path / "build" / "results" / "quality_typ_0p60V_25C.csv").write_text("new\n")
    copied = commit(tmp_path / "build", tmp_path / "root", names, ["typ_1p20V_25C", "typ_0p60V_25C"])
    assert len(copied) == 7 and (tmp_path / "root" / "doc" / "results" / "quality_typ_0p60V_25C.csv").is_file()
