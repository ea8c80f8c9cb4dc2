import re
import tomllib

import pytest

from helpers import CASES, ROOT, one_line_error, run_module
from kumo import sizer

SPECS = CASES / "sizer"
COMMITTED = ROOT / "spec" / "kumo_dec4x16.sizes.toml"


def run(tmp_path, *arguments):
    return run_module("kumo.sizer", *arguments, cwd=ROOT)


def figures(text):
    """Every 'NAME = VALUE' of the report."""
    return dict(re.findall(r"(\w+) = ([\w./]+)", text))


def test_note_example_is_the_default(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert (found["H"], found["B"], found["F"], found["f"], found["D"]) == ("9.6", "8", "154", "5.36", "22.1")
    rows = {line.split()[1]: line.split()[2:] for line in result.stdout.splitlines() if re.match(r"\d  [A-Z]", line)}
    assert rows["INV;NAND4;INV"][:4] == ["3", "2", "6", "22.1"]
    assert rows["NAND2;INV;NAND2;INV"][:4] == ["4", "16/9", "6", "19.7"]
    assert rows["NAND2;INV;NAND2;INV;INV;INV;INV;INV"][:4] == ["8", "16/9", "10", "24.8"]
    assert "least delay: design 4, NAND2;INV;NAND2;INV" in result.stdout


def test_note_example_sizes():
    spec = sizer.spec_of(sizer.NOTE, "note")
    (result,) = [result for result in sizer.size_all(spec) if result.design == spec.design]
    lines = [line.split() for line in sizer.report(spec, [result] + []).splitlines()
             if re.match(r"[123] +(inv|nand4) ", line)]
    assert [line[4] for line in lines] == ["10", "6.69", "17.9"]


def test_sizes_file_is_written(tmp_path):
    result = run(tmp_path, "--spec", str(SPECS / "good.toml"), "--out", str(tmp_path / "sizes"))
    assert result.returncode == 0, result.stderr
    written = tomllib.loads((tmp_path / "sizes" / "good.sizes.toml").read_text())
    assert written["design"] == "INV;NAND4;INV"
    stages = [gate["stage"] for gate in written["gate"]]
    assert stages == [1, 1, 1, 1, 2, 3]
    driver = written["gate"][-1]
    assert driver["cell"] == "kumo_inv_1"
    for key, device in driver["devices"].items():
        assert device["width_um"] == pytest.approx(device["fingers"] * device["finger_um"])
        assert round(device["finger_um"] * 1000) % 5 == 0
        assert device["finger_um"] <= {"n": 0.96, "p": 1.24}[key[0]]


def test_committed_sizes_are_rebuilt(tmp_path):
    result = run(tmp_path, "--spec", "spec/kumo_dec4x16.toml", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "kumo_dec4x16.sizes.toml").read_text() == COMMITTED.read_text()


def test_limit_at_the_load_is_sized(tmp_path):
    result = run(tmp_path, "--spec", str(SPECS / "limit_at_load.toml"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["H"] == "1"


def test_measured_table_is_sized(tmp_path):
    result = run(tmp_path, "--spec", str(SPECS / "measured.toml"))
    assert result.returncode == 0, result.stderr
    assert "table tests/cases/sizer/measured.csv: p_inv = 1.3, FO4 = 5.7 tau" in result.stdout


@pytest.mark.parametrize("name, words", [
    ("missing_units.toml", "units_per_bit: missing"),
    ("zero_load.toml", "bits: 0 is below 1"),
    ("negative_load.toml", "units_per_bit: -3 must be above 0"),
    ("negative_wire.toml", "wire: -1 must be at least 0"),
    ("one_word.toml", "words: 1 is fewer than two words"),
    ("two_words.toml", "words: the note's eight designs decode 4 address bits (16 words), not 1"),
    ("limit_above_load.toml", "input_limit: 96.01 units is above the load of 96 units"),
    ("zero_limit.toml", "input_limit: 0 must be above 0"),
    ("table_without_nand2.toml", "no_nand2.csv has no g and p for nand2, which design 4"),
    ("table_garbled.toml", "garbled_g.csv:8: g: '2.8x' is not a number"),
    ("table_absent.toml", "absent.csv: cannot read it"),
    ("garbled_limit.toml", "input_limit: 'ten' is not a number"),
    ("garbled_toml.toml", "not TOML"),
    ("short_lag.toml", "lag_fo4: [0, 0, 1] is not a list of 4 lags"),
    ("negative_lag.toml", "lag_fo4[3]: -0.5 must be at least 0"),
    ("unknown_design.toml", "design: design 'NAND3;INV' is none of"),
    ("unknown_field.toml", "width: no such field"),
    ("absent.toml", "cannot read it"),
])
def test_bad_spec_writes_nothing(tmp_path, name, words):
    out = tmp_path / "sizes"
    result = run(tmp_path, "--spec", str(SPECS / name), "--out", str(out))
    line = one_line_error(result, words)
    assert line.startswith(f"sizer: {SPECS / name}: ")
    assert not out.exists() and result.stdout == ""


def test_bad_spec_keeps_an_old_sizes_file(tmp_path):
    (tmp_path / "zero_load.sizes.toml").write_text("old\n")
    result = run(tmp_path, "--spec", str(SPECS / "zero_load.toml"), "--out", str(tmp_path))
    one_line_error(result, "bits")
    assert (tmp_path / "zero_load.sizes.toml").read_text() == "old\n"


@pytest.mark.parametrize("value, text", [(9.6, "9.6"), (154.0, "154"), (5.3577, "5.36"), (17.918, "17.9"),
                                          (0.0, "0"), (1000.4, "1000")])
def test_figures_are_shown_to_three_places(value, text):
    assert sizer.shown(value) == text


def test_narrow_devices_are_clamped():
    # NAND4;INV: the NAND4 on the address input is 10 / (8 x 2) = 0.625 C_u, 0.21 times the unit,
    # so its 2-unit devices would be 0.2 um wide
    spec = sizer.spec_of(sizer.NOTE, "note")
    first = next(result for result in sizer.size_all(spec) if result.design.name == "NAND4;INV")
    nand4 = first.sizing.gates[0]
    devices = sizer.folded(nand4)
    assert devices["nA"] == {"fingers": 1, "finger_um": 0.3, "width_um": 0.3, "clamped": True}
    assert devices["pA"]["clamped"] and not devices["nB"]["clamped"]      # 6 units, 0.6 um
    assert first.clamped()
    inverter = first.sizing.gates[1]
    assert not any(device["clamped"] for device in sizer.folded(inverter).values())
