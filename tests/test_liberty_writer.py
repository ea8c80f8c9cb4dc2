import importlib.util
import shutil
import subprocess

import pytest

from helpers import CASES
from kumo.char import liberty
from kumo.char.models import Corner
from kumo.char.nldm import LEGAL, LOADS_PF, SLEW_FACTORS, CellModel, CornerModel, Grid, Tables, arcs_of
from kumo.netlist import liberty_timing, verilog
from kumo.topology import CELLS

LIBERTY = CASES / "liberty"
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
ROWS, COLUMNS = range(len(SLEW_FACTORS)), range(len(LOADS_PF))


def generator():
    spec = importlib.util.spec_from_file_location("make_four_cells", LIBERTY / "make_four_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Stub:
    def __init__(self, cell):
        self.cell, self.inputs, self.output, self.function = cell.name, cell.inputs, cell.output, cell.function
        self.ports = cell.ports


def rows(scale):
    return tuple(tuple(scale * (i + 1) * (j + 2) * 1e-12 for j in COLUMNS) for i in ROWS)


def driver(sleep=(3.2e-15, 3.3e-15)):
    energy = tuple(tuple(1e-15 * (i + j + 1) for j in COLUMNS) for i in ROWS)
    (arc,) = arcs_of(Stub(CELLS["kumo_wldrv"]), LEGAL["kumo_wldrv"])
    tables = Tables(rows(2.0), rows(1.5), rows(3.0), rows(2.5), energy, energy, 19.5e-15, 19.7e-15)
    return CellModel("kumo_wldrv", 18.144, "~A", ("A", "SLEEP"), "WL", ((arc, tables),),
                     {"!A&!SLEEP": 2.67e-10, "A&!SLEEP": 4.36e-10}, (("SLEEP", *sleep),))


def load(wl=(2.41e-15, 2.42e-15)):
    return CellModel("kumo_wlload", 5.4432, "", ("WL",), "", (), {"!WL": 2.9e-11, "WL": 6.2e-11}, (("WL", *wl),))


def library(*cells):
    return CornerModel(CORNER, Grid.from_unit(59.98e-12, 9.65e-15), cells)


def cell_text(text, name):
    start = text.index(f"  cell ({name}) {{")
    return text[start:text.index("\n  }\n", start) + 4]


# THE FOUR CENTRAL CELLS
def test_the_four_central_cells_are_written_as_before():
    written = liberty.library_text(generator().model(), generator().COMMAND)
    assert written == (LIBERTY / "four_cells.lib").read_text().split("\n", 1)[1]


# WORDLINE DRIVER
def test_sleep_has_a_capacitance_and_no_timing_group():
    model = library(driver())
    text = liberty.library_text(model, "x")
    liberty.check_text(text, model)
    cell = liberty.group(liberty.parse(text, "x"), "cell", "kumo_wldrv", "x")
    sleep = liberty.group(cell, "pin", "SLEEP", "x")
    assert liberty.attribute(sleep, "direction", "x") == "input"
    assert liberty.attribute(sleep, "capacitance", "x") == "0.00325"
    assert liberty.attribute(sleep, "rise_capacitance", "x") == "0.0032"
    assert sleep.get_groups("timing") == [] and sleep.get_groups("internal_power") == []
    wl = liberty.group(cell, "pin", "WL", "x")
    assert liberty.attribute(wl, "function", "x") == "!A"
    assert [liberty.attribute(found, "related_pin", "x") for found in wl.get_groups("timing")] == ["A"]
    assert [liberty.attribute(found, "related_pin", "x") for found in wl.get_groups("internal_power")] == ["A"]


def test_no_leakage_state_of_the_driver_has_sleep_high():
    text = liberty.library_text(library(driver()), "x")
    cell = liberty.group(liberty.parse(text, "x"), "cell", "kumo_wldrv", "x")
    states = [liberty.attribute(found, "when", "x") for found in cell.get_groups("leakage_power")]
    assert states == ["!A&!SLEEP", "A&!SLEEP"]
    assert "cell_leakage_power : 351.5;" in cell_text(text, "kumo_wldrv")


def test_the_driver_carries_the_delay_of_a_only_into_its_verilog(tmp_path):
    path = tmp_path / "kumo_typ_1p20V_25C.lib"
    path.write_text(liberty.library_text(library(driver(), load()), "x"))
    cell = CELLS["kumo_wldrv"]
    source, delays = liberty_timing(path, [cell])[cell.name]
    assert delays == {"A": (0.04, 0.03)}
    text = verilog(cell, timing=(source, delays))
    assert "    (A => WL) = (0.0400, 0.0300);" in text and "SLEEP =>" not in text


# WORDLINE LOAD
def test_the_load_has_no_output_and_no_function():
    model = library(load())
    text = liberty.library_text(model, "x")
    liberty.check_text(text, model)
    written = cell_text(text, "kumo_wlload")
    assert "function" not in written and "output" not in written and "timing" not in written
    assert "dont_touch : true;" in written and "dont_use : true;" in written
    cell = liberty.group(liberty.parse(text, "x"), "cell", "kumo_wlload", "x")
    (pin,) = cell.get_groups("pin")
    assert str(pin.args[0]) == "WL" and liberty.attribute(pin, "direction", "x") == "input"
    assert liberty.attribute(pin, "fall_capacitance", "x") == "0.00242"
    assert [liberty.attribute(found, "when", "x") for found in cell.get_groups("leakage_power")] == ["!WL", "WL"]


def test_the_load_takes_no_path_delays(tmp_path):
    path = tmp_path / "kumo_typ_1p20V_25C.lib"
    path.write_text(liberty.library_text(library(driver(), load()), "x"))
    cell = CELLS["kumo_wlload"]
    found = liberty_timing(path, [cell])[cell.name]
    text = verilog(cell, timing=found)
    assert "specify" not in text and "Path delays" not in text and "assign" not in text
    assert "module kumo_wlload (WL);" in text and "  input WL;" in text


def test_a_library_without_the_load_writes_no_verilog_for_it(tmp_path):
    path = tmp_path / "kumo_typ_1p20V_25C.lib"
    path.write_text(liberty.library_text(library(driver()), "x"))
    with pytest.raises(liberty.LibertyError, match=rf"{path}: no cell \(kumo_wlload\)"):
        liberty_timing(path, [CELLS["kumo_wlload"]])


# READ BACK against the model
@pytest.mark.parametrize("cell, change, words", [
    (load, ("capacitance : 0.002415;\n      rise_capacitance : 0.00241;",
            "capacitance : 0.002415;\n      rise_capacitance : 0.00251;"),
     "kumo_wlload pin WL: rise_capacitance reads back as 0.00251"),
    (load, ("rise_capacitance : 0.00241;", "rise_capacitance : 0.0024l;"),
     "kumo_wlload pin WL rise_capacitance: '0.0024l' is not a number"),
    (load, ("      rise_capacitance : 0.00241;\n", ""), "kumo_wlload pin WL: no rise_capacitance"),
    (driver, ("    pin (SLEEP) {", "    pin (SLEPT) {"), r"kumo_wldrv: no pin \(SLEEP\)"),
    (driver, ('        related_pin : "A";\n        timing_sense',
              '        related_pin : "SLEEP";\n        timing_sense'), "kumo_wldrv: no timing from A"),
    (load, ("    pin (WL) {", '    pin (X) {\n      direction : "output";\n    }\n    pin (WL) {'),
     "kumo_wlload: pin X reads back, but the cell has no such pin"),
])
def test_a_library_that_reads_back_otherwise_is_refused(cell, change, words):
    model = library(cell())
    text = liberty.library_text(model, "x")
    assert change[0] in text
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.check_text(text.replace(change[0], change[1], 1), model)


def test_an_extra_timing_group_from_sleep_is_refused():
    model = library(driver())
    text = liberty.library_text(model, "x")
    start = text.index("      timing () {")
    group = text[start:text.index("\n      }\n", start) + 9].replace('related_pin : "A";', 'related_pin : "SLEEP";')
    with pytest.raises(liberty.LibertyError, match="timing reads back from A SLEEP, not from the arcs' A"):
        liberty.check_text(text[:start] + group + text[start:], model)


def test_an_input_without_a_capacitance_is_not_written():
    cell = driver()
    model = library(CellModel(*(getattr(cell, name) for name in ("cell", "area_um2", "function", "inputs",
                                                                   "output", "arcs", "leakage"))))
    with pytest.raises(liberty.LibertyError, match="kumo_wldrv: no capacitance for SLEEP"):
        liberty.library_text(model, "x")


# THE TOOLS that read it
def test_opensta_and_yosys_read_the_new_cells_without_a_warning(tmp_path):
    for program in ("sta", "yosys"):
        assert shutil.which(program), f"{program} is not on PATH"
    path = tmp_path / "kumo_typ_1p20V_25C.lib"
    path.write_text(liberty.library_text(library(driver(), load()), "x"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell kumo_typ_1p20V_25C/kumo_wlload\n"
                      f"report_lib_cell kumo_typ_1p20V_25C/kumo_wldrv\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    said = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "Warning" not in said and "Error" not in said, said
    assert " SLEEP input " in said and "A -> WL" in said and "SLEEP ->" not in said and " WL input " in said
    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                           timeout=120)
    said = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0 and "Warning" not in said and "ERROR" not in said, said
    assert "Imported 2 cell types from liberty file." in said, said
