import re
import tomllib

import pytest

from helpers import CASES, ROOT, one_line_error, run_module
from kumo import effort, sizer, topology

SPECS = CASES / "sizer"
COMMITTED = ROOT / "spec" / "kumo_dec4x16.sizes.toml"


def run(tmp_path, *arguments):
    return run_module("kumo.sizer", *arguments, cwd=ROOT)


def figures(text):
    """Every 'NAME = VALUE' of the report."""
    return dict(re.findall(r"(\w+) = ([\w./]+)", text))


def refused(tmp_path, name, *words):
    """A refusal of the spec file `name`: one line that names the file, no report and no sizes file."""
    out = tmp_path / "sizes"
    result = run(tmp_path, "--spec", str(SPECS / name), "--out", str(out))
    line = one_line_error(result, *words)
    assert line.startswith(f"sizer: {SPECS / name}: ")
    assert not out.exists() and result.stdout == ""
    return line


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
    assert driver["cell"] == "kumo_wldrv"
    for key, device in driver["devices"].items():
        assert device["width_um"] == pytest.approx(device["fingers"] * device["finger_um"])
        assert round(device["finger_um"] * 1000) % 5 == 0
        assert device["finger_um"] <= {"n": 0.96, "p": 1.11}[key[0]]


def test_committed_sizes_are_rebuilt(tmp_path):
    result = run(tmp_path, "--spec", "spec/kumo_dec4x16.toml", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "kumo_dec4x16.sizes.toml").read_text() == COMMITTED.read_text()


def test_the_input_wiring_is_taken_off_the_first_gate(tmp_path):
    # 2 of the 10 units are the input's own wiring, so the path is sized as the note's from 8 units
    result = run(tmp_path, "--spec", str(SPECS / "input_wire.toml"), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["H"] == "12"
    assert "each address input may drive 10 units, of which its own wiring takes 2" in result.stdout
    written = tomllib.loads((tmp_path / "input_wire.sizes.toml").read_text())
    assert written["input_limit_units"] == 10 and written["input_wire_units"] == 2
    assert {gate["inputs_units"]["A"] for gate in written["gate"] if gate["stage"] == 1} == {8.0}
    plain = run(tmp_path, "--spec", str(SPECS / "good.toml"))
    assert figures(plain.stdout)["H"] == "9.6"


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
    ("negative_input_wire.toml", "input_wire: -0.5 must be at least 0"),
    ("garbled_input_wire.toml", "input_wire: 'two' is not a number"),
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
    refused(tmp_path, name, words)


# LOADS, LIMITS AND LAGS that the solver cannot hold to the chain formula
@pytest.mark.parametrize("name, words", [
    ("units_1e300.toml", "units_per_bit: 1e+300 must be at most 1e+06"),
    ("wire_1e300.toml", "wire: 1e+300 must be at most 1e+06"),
    ("units_1e60.toml", "units_per_bit: 1e+60 must be at most 1e+06"),
    ("units_1e40.toml", "units_per_bit: 1e+40 must be at most 1e+06"),
    ("wire_1e50.toml", "wire: 1e+50 must be at most 1e+06"),
    ("lag_1e300.toml", "lag_fo4[3]: 1e+300 must be at most 100"),
    ("both_huge.toml", "units_per_bit: 1e+300 must be at most 1e+06"),
    ("both_tiny.toml", "units_per_bit: 1e-300 must be at least 0.001"),
    ("bits_overflow.toml", "bits, units_per_bit, wire, input_limit: H = inf"),
    ("binary.toml", "not TOML"),
    ("table_binary.toml", "table: table tests/cases/sizer/binary.csv: not a CSV text file"),
    ("table_huge_g.toml", "table: table tests/cases/sizer/huge_g.csv:4: g: 1e150 must be at most 100"),
])
def test_unsolvable_spec_is_refused(tmp_path, name, words):
    refused(tmp_path, name, words)


@pytest.mark.parametrize("name, words", [
    ("past_units_high.toml", "units_per_bit: 1.00001e+06 must be at most 1e+06"),
    ("past_units_low.toml", "units_per_bit: 0.00099 must be at least 0.001"),
    ("past_limit_high.toml", "input_limit: 1.00001e+06 must be at most 1e+06"),
    ("past_limit_low.toml", "input_limit: 0.00099 must be at least 0.001"),
    ("past_wire.toml", "wire: 1.00001e+06 must be at most 1e+06"),
    ("past_electrical.toml", "bits, units_per_bit, wire, input_limit: H = 1.00003e+06 / 1 = 1.00003e+06 must be "
                             "at most 1e+06"),
    ("past_lag.toml", "lag_fo4[0]: 100.01 must be at most 100"),
    ("past_input_wire.toml", "input_wire: 9.9991 units leaves less than 0.001 of the input_limit of 10 units to "
                             "the gate"),
])
def test_spec_just_past_a_bound_is_refused(tmp_path, name, words):
    refused(tmp_path, name, words)


@pytest.mark.parametrize("name", ["inside_capacitance_high.toml", "inside_capacitance_low.toml", "inside_wire.toml",
                                  "inside_electrical.toml", "inside_lag.toml", "inside_input_wire.toml"])
def test_spec_just_inside_the_bounds_is_sized(tmp_path, name):
    result = run(tmp_path, "--spec", str(SPECS / name), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / name.replace(".toml", ".sizes.toml")).is_file()
    spec = sizer.read_spec(SPECS / name)
    (chosen,) = [result for result in sizer.size_all(spec) if result.design == spec.design]
    closed = effort.chain_delay(float(chosen.path_effort), len(chosen.path.steps), float(chosen.parasitic))
    assert chosen.delay == pytest.approx(closed + spec.lags()[chosen.path.bit], rel=1e-9)


def test_unsettled_sizing_names_the_file_and_fields(monkeypatch):
    settle = effort.newton
    monkeypatch.setattr(effort, "newton", lambda terms, u, beta, steps: settle(terms, u, beta, 1))
    with pytest.raises(SystemExit) as stop:
        sizer.main(["--spec", str(SPECS / "good.toml")])
    assert str(stop.value.code).startswith(f"sizer: {SPECS / 'good.toml'}: bits, units_per_bit, wire, input_limit, "
                                           "lag_fo4[3]: sizing did not settle in 1 Newton steps")


def test_sizing_off_the_chain_formula_is_refused(monkeypatch, tmp_path):
    # The Newton steps are skipped, so every free drive stays at its first guess, sqrt(H) times the limit.
    monkeypatch.setattr(effort, "newton", lambda terms, u, beta, steps: u)
    with pytest.raises(SystemExit) as stop:
        sizer.main(["--spec", str(SPECS / "good.toml"), "--out", str(tmp_path / "sizes")])
    message = str(stop.value.code)
    assert message.startswith(f"sizer: {SPECS / 'good.toml'}: bits, units_per_bit, wire, input_limit, lag_fo4[3]: "
                              "sizing: ")
    assert "above the" in message and "\n" not in message
    assert not (tmp_path / "sizes").exists()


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


def test_a_strapped_row_is_clamped_to_both_contact_levels():
    # the macro's NAND4 at the specification's lag is 1.25 times the unit: A's two nMOS fingers would be 0.6 um,
    # in a row whose chain B to D folds into five and four fingers, so its inner nodes are strapped
    spec = sizer.read_spec(ROOT / "spec" / "kumo_dec4x16.toml")
    chosen = next(result for result in sizer.size_all(spec) if result.design == spec.design)
    nand4 = next(gate for gate in chosen.sizing.gates if gate.kind == "nand4")
    devices = sizer.folded(nand4)
    assert devices["nA"] == {"fingers": 2, "finger_um": 0.69, "width_um": 1.38, "clamped": True}
    assert devices["nB"] == {"fingers": 5, "finger_um": 0.72, "width_um": 3.6, "clamped": False}
    assert devices["pA"] == {"fingers": 1, "finger_um": 1.2, "width_um": 1.2, "clamped": False}


@pytest.mark.parametrize("width_nm, fingers", [(6660, 6), (6665, 7)])
def test_the_drivers_pmos_is_folded_under_the_link_limit(width_nm, fingers):
    assert topology.finger_count(topology.driver_shape(), "pA", width_nm) == fingers
    assert topology.finger_count(topology.cell_named("kumo_inv_1"), "pA", width_nm) == 6


@pytest.mark.parametrize("cell, counts, rows", [
    ("kumo_nand2_1", {"nA": 1, "nB": 1, "pA": 1, "pB": 1}, set()),
    ("kumo_nand4f_1", {"nA": 1, "nB": 3, "nC": 3, "nD": 3, "pA": 1, "pB": 1, "pC": 1, "pD": 1}, {"n"}),
    ("kumo_nor2_1", {"nA": 1, "nB": 1, "pA": 2, "pB": 2}, {"p"}),
    ("kumo_inv_1", {"nA": 4, "pA": 6}, set()),
])
def test_the_rows_whose_inner_nodes_are_strapped(cell, counts, rows):
    assert topology.strapped_rows(topology.cell_named(cell), counts) == rows


# SIZES BESIDE other tables
def test_sizes_are_printed_beside_other_tables(tmp_path):
    result = run(tmp_path, "--spec", "spec/kumo_dec4x16.toml", "--beside", "note", str(SPECS / "measured.csv"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("INV;NAND4;INV under each table")[1].splitlines()
    assert lines[1].split() == ["stage", "gate", "topology", "note", "measured.csv"]
    # the macro's own column is the sizes file's: buffer 2.67, NAND4 1.25 and z = 19.0 units, 6.32 times the unit
    assert [line.split()[2] for line in lines[2:5]] == ["2.67", "1.25", "6.32"]
    assert lines[2].split()[3] == "2.67" and lines[5].split()[:2] == ["D", "(tau)"]
    assert lines[6].split()[2:] == ["a3", "a3", "a3"]


@pytest.mark.parametrize("table, words", [
    ("absent.csv", "--beside: table absent.csv: cannot read it"),
    (str(SPECS / "no_nand4.csv"), "no_nand4.csv has no g and p for nand4"),
    (str(SPECS / "garbled_g.csv"), "'2.8x' is not a number"),
])
def test_a_bad_table_beside_is_refused(tmp_path, table, words):
    result = run(tmp_path, "--spec", "spec/kumo_dec4x16.toml", "--beside", table)
    one_line_error(result, "sizer: ", words)
    assert result.stdout == ""
