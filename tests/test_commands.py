import shutil

import pytest

from helpers import one_line_error, run_module
from kumo.build import gds_writer, layout_of
from kumo.files import OutputError
from kumo.slices import Slices
from kumo.topology import CELLS
from kumo.views.commit import commit

# An output folder that even root cannot create
UNWRITABLE = "/proc/kumo-out"


# LAYOUT
def test_build_checks_every_name_before_writing(tmp_path):
    result = run_module("kumo.build", "kumo_inv_1", "nosuchcell", "--out", "gds", cwd=tmp_path)
    one_line_error(result, "nosuchcell")
    assert not (tmp_path / "gds").exists()


def test_build_writes_nothing_when_a_target_is_a_folder(tmp_path):
    (tmp_path / "gds" / "kumo_nand2_1.gds").mkdir(parents=True)
    result = run_module("kumo.build", "--out", "gds", cwd=tmp_path)
    one_line_error(result, "build: gds/kumo_nand2_1.gds is in the way")
    assert [path.name for path in (tmp_path / "gds").iterdir()] == ["kumo_nand2_1.gds"]
    assert "[layout" not in result.stdout        # refused before any cell was drawn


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
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file"]


def test_netlist_leaves_no_folder_when_the_second_cannot_be_made(tmp_path):
    result = run_module("kumo.netlist", "--cells", "A/B", "--verilog", "/proc/x", cwd=tmp_path)
    one_line_error(result, "--verilog /proc/x")
    assert list(tmp_path.iterdir()) == []


def test_netlist_writes_nothing_when_a_target_is_a_folder(tmp_path):
    (tmp_path / "cells" / "kumo_nor2_1.spice").mkdir(parents=True)
    result = run_module("kumo.netlist", "--cells", "cells", "--verilog", "verilog", cwd=tmp_path)
    one_line_error(result, "netlist: cells/kumo_nor2_1.spice is in the way")
    assert [path.name for path in (tmp_path / "cells").iterdir()] == ["kumo_nor2_1.spice"]
    assert not (tmp_path / "verilog").exists()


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


def test_lef_writes_nothing_from_a_truncated_gds(tmp_path, layouts):
    shutil.copytree(layouts, tmp_path / "gds")
    whole = (tmp_path / "gds" / "kumo_nor2_1.gds").read_bytes()
    (tmp_path / "gds" / "kumo_nor2_1.gds").write_bytes(whole[:len(whole) // 2])
    result = run_module("kumo.views.lef", "--gds", "gds", "--out", "lef", cwd=tmp_path)
    one_line_error(result, "lef: gds/kumo_nor2_1.gds: KLayout cannot read it")
    assert not (tmp_path / "lef").exists()


def test_lef_writes_nothing_when_a_later_target_is_a_folder(tmp_path, layouts):
    (tmp_path / "lef" / "kumo_nor2_1.magic.log").mkdir(parents=True)
    result = run_module("kumo.views.lef", "--gds", str(layouts), "--out", "lef", cwd=tmp_path)
    one_line_error(result, "lef: lef/kumo_nor2_1.magic.log is in the way")
    assert [path.name for path in (tmp_path / "lef").iterdir()] == ["kumo_nor2_1.magic.log"]


def test_lef_refuses_a_label_the_table_lacks(tmp_path):
    # the NAND2 drawn and saved under the inverter's name, so that its B pad has no port
    Slices()
    (tmp_path / "gds").mkdir()
    gds_writer(layout_of("kumo_nand2_1", name="kumo_inv_1"))(str(tmp_path / "gds" / "kumo_inv_1.gds"))
    result = run_module("kumo.views.lef", "kumo_inv_1", "--gds", "gds", "--out", "lef", cwd=tmp_path)
    one_line_error(result, "lef: gds/kumo_inv_1.gds: cell kumo_inv_1 labels B, which kumo_inv_1 has no port for")
    assert not (tmp_path / "lef").exists()


def test_limits_check_every_target_before_drawing(tmp_path):
    (tmp_path / "limits" / "lef" / "kumo_nor2_1_pA1p24_pB1p24.magic.log").mkdir(parents=True)
    result = run_module("kumo.limits", "--out", "limits", cwd=tmp_path)
    one_line_error(result, "limits: limits/lef/kumo_nor2_1_pA1p24_pB1p24.magic.log is in the way")
    assert "[limits" not in result.stdout
    assert sorted(path.name for path in (tmp_path / "limits").iterdir()) == ["lef"]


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
    with pytest.raises(OutputError, match="build/lef/kumo_nand2_1.lef"):
        commit(tmp_path / "build", tmp_path / "root", names)
    assert {path.read_text() for path in (tmp_path / "root").rglob("*.*")} == {"old\n"}

    (tmp_path / "build" / "lef" / "kumo_nand2_1.lef").write_text("")
    with pytest.raises(OutputError):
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
    with pytest.raises(OutputError, match="quality_typ_0p60V_25C.csv"):
        commit(tmp_path / "build", tmp_path / "root", names, ["typ_1p20V_25C", "typ_0p60V_25C"])
    assert not (tmp_path / "root").exists()
    (tmp_path / "build" / "results" / "quality_typ_0p60V_25C.csv").write_text("new\n")
    copied = commit(tmp_path / "build", tmp_path / "root", names, ["typ_1p20V_25C", "typ_0p60V_25C"])
    assert len(copied) == 7 and (tmp_path / "root" / "doc" / "results" / "quality_typ_0p60V_25C.csv").is_file()


def test_views_copy_no_liberty_unless_each_corner_was_characterised(tmp_path):
    names = ["kumo_inv_1"]
    built_views(tmp_path / "build", names)
    (tmp_path / "build" / "lib").mkdir()
    (tmp_path / "build" / "lib" / "kumo_typ_1p20V_25C.lib").write_text("new\n")
    with pytest.raises(OutputError, match="build/lib/kumo_slow_0p54V_m40C.lib"):
        commit(tmp_path / "build", tmp_path / "root", names, libraries=["typ_1p20V_25C", "slow_0p54V_m40C"])
    assert not (tmp_path / "root").exists()
    (tmp_path / "build" / "lib" / "kumo_slow_0p54V_m40C.lib").write_text("new\n")
    copied = commit(tmp_path / "build", tmp_path / "root", names, libraries=["typ_1p20V_25C", "slow_0p54V_m40C"])
    assert len(copied) == 5 and (tmp_path / "root" / "lib" / "kumo_slow_0p54V_m40C.lib").read_text() == "new\n"


def test_views_copy_nothing_when_a_target_is_in_the_way(tmp_path):
    names = ["kumo_inv_1", "kumo_nand2_1"]
    built_views(tmp_path / "build", names)
    built_views(tmp_path / "root", names)
    for path in (tmp_path / "root").rglob("*.*"):
        path.write_text("old\n")
    (tmp_path / "root" / "lef" / "kumo_nand2_1.lef").unlink()
    (tmp_path / "root" / "lef" / "kumo_nand2_1.lef").mkdir()
    with pytest.raises(OutputError, match="lef/kumo_nand2_1.lef is in the way"):
        commit(tmp_path / "build", tmp_path / "root", names)
    assert {path.read_text() for path in (tmp_path / "root").rglob("*.*") if path.is_file()} == {"old\n"}


def test_views_copy_no_sizes_unless_they_were_rebuilt(tmp_path):
    names = ["kumo_inv_1"]
    built_views(tmp_path / "build", names)
    (tmp_path / "build" / "sizes").mkdir()
    with pytest.raises(OutputError, match="build/sizes/kumo_dec4x16.sizes.toml"):
        commit(tmp_path / "build", tmp_path / "root", names, sizes=["kumo_dec4x16"])
    assert not (tmp_path / "root").exists()
    (tmp_path / "build" / "sizes" / "kumo_dec4x16.sizes.toml").write_text("new\n")
    copied = commit(tmp_path / "build", tmp_path / "root", names, sizes=["kumo_dec4x16"])
    assert len(copied) == 4 and (tmp_path / "root" / "spec" / "kumo_dec4x16.sizes.toml").read_text() == "new\n"


def test_views_copy_no_routed_files_unless_both_were_rebuilt(tmp_path):
    names = ["kumo_inv_1"]
    built_views(tmp_path / "build", names)
    (tmp_path / "build" / "wrap").mkdir()
    (tmp_path / "build" / "wrap" / "kumo_decoders.v").write_text("module x; endmodule\n")
    with pytest.raises(OutputError, match="build/results/wrap.csv"):
        commit(tmp_path / "build", tmp_path / "root", names, routed=True)
    assert not (tmp_path / "root").exists()
    (tmp_path / "build" / "results").mkdir()
    (tmp_path / "build" / "results" / "wrap.csv").write_text("decoder\n")
    copied = commit(tmp_path / "build", tmp_path / "root", names, routed=True)
    assert len(copied) == 5 and (tmp_path / "root" / "doc" / "results" / "wrap.csv").read_text() == "decoder\n"
    assert (tmp_path / "root" / "flow" / "kumo_wrap" / "kumo_decoders.v").read_text() == "module x; endmodule\n"


def test_views_copy_no_study_unless_every_table_was_rebuilt(tmp_path):
    names = ["kumo_inv_1"]
    built_views(tmp_path / "build", names)
    results, plots = tmp_path / "build" / "results", tmp_path / "build" / "plots"
    results.mkdir()
    plots.mkdir()
    for name in ("effort_typ_1p20V_25C.csv", "effort_kit_typ_1p20V_25C.csv", "effort_delays_typ_1p20V_25C.csv"):
        (results / name).write_text("gate\n")
    (plots / "effort_typ_1p20V_25C.svg").write_text("<svg/>\n")
    with pytest.raises(OutputError, match="build/results/effort_tau.csv"):
        commit(tmp_path / "build", tmp_path / "root", names, study=["typ_1p20V_25C"])
    assert not (tmp_path / "root").exists()
    (results / "effort_tau.csv").write_text("corner\n")
    copied = commit(tmp_path / "build", tmp_path / "root", names, study=["typ_1p20V_25C"])
    assert len(copied) == 3 + 5 and (tmp_path / "root" / "doc" / "pictures" / "effort_typ_1p20V_25C.svg").is_file()
