import json
import pathlib
import re
import subprocess

import pytest

from helpers import ROOT, make, one_line_error
from kumo import kit
from kumo.tech import RULES

AREA_RULES = {"M1.d"}


# KIT CHECK before anything else
@pytest.mark.parametrize("target", ["all", "views", "pictures", "check"])
def test_make_stops_on_a_missing_kit(project, nokit, target):
    committed = (project / "lef" / "kumo_inv_1.lef").read_text()
    result = make(project, target, PDK_ROOT=str(nokit))
    line = one_line_error(result, f"PDK_ROOT={nokit}", "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    assert "kit: PDK_ROOT" in line
    assert not (project / ".venv").exists() and not (project / "build" / "gds").exists()
    assert (project / "lef" / "kumo_inv_1.lef").read_text() == committed


def test_views_copy_nothing_from_a_kit_of_empty_files(project, nokit, tmp_path):
    # The copy installs its own environment, which also shows that two checkouts share none.
    for relative in kit.FILES.values():
        (nokit / kit.KIT / relative).parent.mkdir(parents=True, exist_ok=True)
        (nokit / kit.KIT / relative).write_text("")
    committed = {path: path.read_text() for path in (project / "lef").iterdir()}
    result = make(project, "views", PDK_ROOT=str(nokit))
    assert result.returncode != 0
    assert "lef: kumo_inv_1: Magic exited 3" in result.stderr
    assert {path: path.read_text() for path in (project / "lef").iterdir()} == committed
    assert not (project / "build" / "lef" / "kumo_inv_1.lef").exists()

    where = subprocess.run([project / ".venv" / "bin" / "python", "-c", "import kumo; print(kumo.__file__)"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert pathlib.Path(where.stdout.strip()) == project / "kumo" / "__init__.py"


def test_make_stops_on_an_empty_kit_root(project):
    one_line_error(make(project, PDK_ROOT=""), "PDK_ROOT is not set")


def test_kit_names_the_first_missing_file(nokit, monkeypatch):
    magic = nokit / kit.KIT / kit.FILES["magicrc"]
    magic.parent.mkdir(parents=True)
    magic.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    assert kit.path("magicrc") == magic
    with pytest.raises(kit.KitError, match="has no ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech"):
        kit.path("magic_tech")
    with pytest.raises(SystemExit, match="kit: PDK_ROOT=.*nokit has no .*ihp-sg13g2.tech"):
        kit.main()


def test_kit_is_complete_here():
    for key in kit.FILES:
        assert kit.path(key).is_file()


# STEP TIMES start afresh on each top-level run, and a recursive make keeps them
def test_times_start_empty_on_each_run(project, nokit):
    table = project / "build" / "times.tsv"
    table.parent.mkdir()
    table.write_text("install\t1\t1\t0\n")
    make(project, "--dry-run", "clean", MAKELEVEL="1")
    assert table.read_text() == "install\t1\t1\t0\n"
    make(project, "--dry-run", "clean")
    assert not table.exists()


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
    third_party = imported - set(sys.stdlib_module_names) - {"kumo"}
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
