import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from helpers import ROOT, make, one_line_error
from kumo import kit
from kumo.tech import RULES

AREA_RULES = {"M1.d", "Mn.d"}


# KIT CHECK before anything else
@pytest.mark.parametrize("target", ["all", "views", "pictures", "check"])
def test_make_stops_on_a_missing_kit(project, nokit, target):
    committed = (project / "lef" / "kumo_inv_1.lef").read_text()
    result = make(project, target, PDK_ROOT=str(nokit))
    line = one_line_error(result, f"PDK_ROOT={nokit}", "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    assert "kit: PDK_ROOT" in line
    assert not (project / ".venv").exists() and not (project / "build" / "gds").exists()
    assert (project / "lef" / "kumo_inv_1.lef").read_text() == committed


def kit_of_links(place):
    """A kit under `place` whose files are links to the real kit's, for one of them to be spoilt."""
    for key, relative in kit.FILES.items():
        (place / kit.KIT / relative).parent.mkdir(parents=True, exist_ok=True)
        (place / kit.KIT / relative).symlink_to(kit.path(key))
    return place


def spoil(place, key, text):
    target = place / kit.KIT / kit.FILES[key]
    target.unlink()
    target.write_text(text)
    return target


@pytest.mark.parametrize("key, text, words", [
    ("magicrc", "", "ihp-sg13g2.magicrc is empty"),
    ("magicrc", "   \n\n", "ihp-sg13g2.magicrc is empty"),
    ("magicrc", "puts stdout hello\n", "ihp-sg13g2.magicrc has no 'tech load' line"),
    ("magic_tech", "tech\n  format 35\n  other\nend\n", "ihp-sg13g2.tech does not open with a tech section naming"),
    ("layer_properties", "<?xml version='1.0'?>\n<layer-properties>", "sg13g2.lyp is not a KLayout layer-properties"),
    ("layer_properties", "<?xml version='1.0'?>\n<other/>\n", "sg13g2.lyp is not a KLayout layer-properties"),
    ("tech_json", "{\"techParams\": ", "sg13g2_tech.json is not JSON with a techParams table"),
    ("tech_json", "[1, 2]", "sg13g2_tech.json is not JSON with a techParams table"),
])
def test_kit_check_reads_each_file(nokit, monkeypatch, key, text, words):
    spoil(kit_of_links(nokit), key, text)
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    for other in kit.FILES:
        if other != key:
            kit.path(other)
    with pytest.raises(kit.KitError, match=words):
        kit.path(key)


def test_kit_check_refuses_a_file_it_cannot_decode(nokit, monkeypatch):
    (spoil(kit_of_links(nokit), "magicrc", "")).write_bytes(b"tech load \xff\xfe\n")
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    with pytest.raises(kit.KitError, match="ihp-sg13g2.magicrc: cannot read it"):
        kit.path("magicrc")


def test_make_stops_on_an_empty_magicrc(project, nokit):
    spoil(kit_of_links(nokit), "magicrc", "")
    committed = {path: path.read_text() for path in (project / "lef").iterdir()}
    result = make(project, "views", PDK_ROOT=str(nokit))
    one_line_error(result, "kit: ", "ihp-sg13g2.magicrc is empty")
    assert not (project / ".venv").exists() and not (project / "build" / "gds").exists()
    assert {path: path.read_text() for path in (project / "lef").iterdir()} == committed


def test_views_copy_nothing_when_magic_fails(project, nokit, tmp_path):
    # The copy installs its own environment, which also shows that two checkouts share none.
    spoil(kit_of_links(nokit), "magicrc", f"tech load {nokit}/nowhere.tech\n")
    committed = {path: path.read_text() for path in (project / "lef").iterdir()}
    result = make(project, "views", PDK_ROOT=str(nokit))
    assert result.returncode != 0
    assert "lef: kumo_inv_1: Magic exited 3" in result.stderr
    assert {path: path.read_text() for path in (project / "lef").iterdir()} == committed
    assert not (project / "build" / "lef").exists()

    where = subprocess.run([project / ".venv" / "bin" / "python", "-c", "import kumo; print(kumo.__file__)"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert pathlib.Path(where.stdout.strip()) == project / "kumo" / "__init__.py"


def test_make_stops_on_an_empty_kit_root(project):
    one_line_error(make(project, PDK_ROOT=""), "PDK_ROOT is not set")


def test_kit_names_the_first_missing_file(nokit, monkeypatch):
    magic = nokit / kit.KIT / kit.FILES["magicrc"]
    magic.parent.mkdir(parents=True)
    magic.write_text("tech load somewhere\n")
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    assert kit.path("magicrc") == magic
    with pytest.raises(kit.KitError, match="has no ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech"):
        kit.path("magic_tech")
    with pytest.raises(SystemExit, match="kit: PDK_ROOT=.*nokit has no .*ihp-sg13g2.tech"):
        kit.main()


# TOOLS that make calls, named before anything runs
def path_without(tmp_path, *tools):
    """PATH with a copy of each of its folders that holds any of `tools`, less those tools."""
    folders = []
    for index, place in enumerate(os.environ["PATH"].split(os.pathsep)):
        place = pathlib.Path(place)
        if not any((place / tool).exists() for tool in tools):
            folders.append(str(place))
            continue
        copy = tmp_path / f"bin{index}"
        copy.mkdir()
        for entry in place.iterdir():
            if entry.name not in tools:
                (copy / entry.name).symlink_to(entry)
        folders.append(str(copy))
    return os.pathsep.join(folders)


@pytest.mark.parametrize("target, missing", [("check", ("signoff",)), ("all", ("ngspice",)),
                                             ("test", ("magic", "signoff"))])
def test_make_names_a_missing_tool_first(project, tmp_path, target, missing):
    result = make(project, target, PATH=path_without(tmp_path, *missing))
    line = one_line_error(result, f"tools: {' '.join(missing)} not on PATH; the build calls magic ngspice signoff "
                                  "openroad yosys klayout")
    assert "kit:" not in line
    assert not (project / ".venv").exists() and not (project / "build" / "gds").exists()


# WORKERS of the parallel steps
def test_quality_takes_its_worker_count_from_make(project):
    default = make(project, "--dry-run", "--always-make", "quality")
    assert f"--workers {len(os.sched_getaffinity(0))}" in default.stdout, default.stdout
    chosen = make(project, "--dry-run", "--always-make", "quality", "WORKERS=3")
    assert "kumo.char.quality --out build/results --workers 3" in chosen.stdout


def test_characterisation_takes_its_worker_count_from_make(project):
    chosen = make(project, "--dry-run", "--always-make", "verilog", "WORKERS=5")
    assert "kumo.char.nldm --out build/lib --workers 5" in chosen.stdout
    assert "kumo.netlist --verilog build/verilog --liberty build/lib/kumo_typ_1p20V_25C.lib" in chosen.stdout
    assert chosen.stdout.index("kumo.char.nldm") < chosen.stdout.index("--liberty")


def test_the_tests_take_their_worker_count_from_make(project):
    chosen = make(project, "--dry-run", "--always-make", "test", "WORKERS=6")
    assert "env KUMO_WORKERS=6 .venv/bin/python -m pytest" in chosen.stdout, chosen.stdout


# MAKE builds what signoff run reads
def test_make_builds_what_signoff_reads(project):
    import tomllib
    configuration = tomllib.loads((ROOT / "signoff" / "kumo.toml").read_text())
    recipes = make(project, "--dry-run", "--always-make").stdout
    assert "signoff extract signoff/kumo.toml" in recipes and "signoff extract signoff/kit_cells.toml" in recipes
    for entry in configuration["rebuilt"]:
        folder = entry["built"].split("/")[1]
        assert f"build/{folder}" in recipes, folder
    assert "signoff run" not in recipes


def test_make_runs_the_sizer_on_the_note_and_the_macro(project):
    recipes = make(project, "--dry-run", "--always-make").stdout.splitlines()
    assert any(line.endswith("-m kumo.sizer") for line in recipes)
    assert any(line.endswith("-m kumo.sizer --spec spec/kumo_dec4x16.toml --out build/sizes") for line in recipes)


def test_kit_is_complete_here():
    for key in kit.FILES:
        assert kit.path(key).is_file()


# STEP TIMES start afresh at the first timed step of each top-level run, and a recursive make keeps them
def test_a_dry_or_refused_run_keeps_the_last_times(project, nokit):
    table = project / "build" / "times.tsv"
    table.parent.mkdir()
    table.write_text("install\t1\t1\t0\n")
    make(project, "--dry-run", "clean")
    make(project, "--dry-run", "--always-make", "check")
    assert make(project, "sizes", PDK_ROOT=str(nokit)).returncode != 0
    assert make(project, "char", "WORKERS=0").returncode != 0
    assert table.read_text() == "install\t1\t1\t0\n"


def test_each_top_level_run_is_a_run_of_its_own(project):
    probe = ("--eval", "probe: ; @echo $$KUMO_RUN", "probe")
    first, second = (make(project, *probe).stdout.strip() for _ in range(2))
    assert first and second and first != second
    assert make(project, *probe, MAKELEVEL="1", KUMO_RUN="outer").stdout.strip() == "outer"


def timed(folder, step, run):
    environment = {key: value for key, value in os.environ.items() if key != "KUMO_RUN"}
    if run is not None:
        environment["KUMO_RUN"] = run
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "timed.py"), step, "true"], cwd=folder,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line.split("\t")[0] for line in (folder / "build" / "times.tsv").read_text().splitlines()]


def test_the_first_step_of_a_new_run_starts_the_table(tmp_path):
    assert timed(tmp_path, "install", "one") == ["install"]
    assert timed(tmp_path, "layout", "one") == ["install", "layout"]
    assert timed(tmp_path, "install", "two") == ["install"]
    assert timed(tmp_path, "layout", None) == ["install", "layout"]     # outside make: appended


# WORKERS is checked with the kit, before anything runs
@pytest.mark.parametrize("workers", ["0", "x", "", "1 2", "01", "-1", "1.5"])
def test_a_bad_worker_count_is_refused_first(project, workers):
    result = make(project, "char", f"WORKERS={workers}")
    one_line_error(result, f"WORKERS={workers}: the ngspice runs at a time must be a whole number of at least 1")
    assert not (project / ".venv").exists() and not (project / "build").exists()


@pytest.mark.parametrize("workers", ["1", "12"])
def test_a_worker_count_passes_the_kit_check(project, workers):
    result = make(project, "kit", f"WORKERS={workers}")
    assert result.returncode == 0, result.stderr


def test_build_needs_no_gnu_time():
    for path in [ROOT / "Makefile", ROOT / ".ci" / "run", *(ROOT / "scripts").iterdir()]:
        assert not re.search(r"/usr/bin/time|\btime -f\b", path.read_text()), path


# INSTALL into the checkout's own environment
def test_install_is_the_checkouts_own():
    import sys
    import kumo
    assert pathlib.Path(kumo.__file__).resolve() == ROOT / "kumo" / "__init__.py"
    assert pathlib.Path(sys.prefix).resolve() == ROOT / ".venv"


def test_install_recipe_uses_the_environment(project):
    result = make(project, "--dry-run", "--always-make", "install")
    pips = [line for line in result.stdout.splitlines() if "pip install" in line]
    assert pips and all(".venv/bin/python -m pip install" in line for line in pips), result.stdout


# DEPENDENCIES are exactly what the package imports
def test_dependencies_are_the_imports():
    import ast
    import sys
    imported = set()
    for path in (ROOT / "kumo").rglob("*.py"):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                imported |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                imported.add(node.module.split(".")[0])
    distribution = {"liberty": "liberty-parser"}       # the import names that differ from their package's
    third_party = {distribution.get(name, name) for name in imported - set(sys.stdlib_module_names) - {"kumo"}}
    text = (ROOT / "pyproject.toml").read_text()
    listed = re.search(r"^dependencies = \[(.*)\]$", text, re.M).group(1)
    names = {re.match(r'"([A-Za-z0-9_.-]+)', item.strip()).group(1) for item in listed.split(",") if item.strip()}
    assert names == third_party


# RULES: each one is used by a generator and equals the kit's technology file
def test_every_rule_is_used():
    sources = "".join(path.read_text() for path in (ROOT / "kumo").rglob("*.py") if path.name != "tech.py")
    assert [rule for rule in RULES if f'"{rule}"' not in sources and f"'{rule}'" not in sources] == []


def test_rules_equal_the_kits():
    params = json.loads(kit.path("tech_json").read_text())["techParams"]
    for rule, value in RULES.items():
        kit_value = params[rule.replace(".", "_")]
        scale = 1e6 if rule in AREA_RULES else 1e3
        assert value == pytest.approx(kit_value * scale), rule


# DOCUMENTS name only code that exists
def resolves(reference):
    import importlib
    parts = reference.split(".")
    for split in range(len(parts), 0, -1):
        try:
            found = importlib.import_module(".".join(parts[:split]))
        except ImportError:
            continue
        for attribute in parts[split:]:
            if not hasattr(found, attribute):
                return False
            found = getattr(found, attribute)
        return True
    return False


def test_documents_name_existing_code():
    references = {(path.name, reference) for path in [ROOT / "README.md", *(ROOT / "doc").glob("*.rst")]
                  for reference in re.findall(r"`+(kumo(?:\.\w+)+)`+", path.read_text())}
    assert references
    assert [pair for pair in sorted(references) if not resolves(pair[1])] == []


def test_reference_resolver():
    assert resolves("kumo.topology.Cell.pins") and resolves("kumo.views.lef")
    assert not resolves("kumo.topology.snap_fingers") and not resolves("kumo.nosuchmodule")
