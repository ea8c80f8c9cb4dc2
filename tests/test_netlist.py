from collections import Counter
from dataclasses import replace

import pytest

from helpers import CASES, ROOT, one_line_error, run_module
from kumo.netlist import spice, verilog
from kumo.topology import CELLS, Device, TopologyError, devices


def shape(found):
    """Devices as (model, {drain, source}, gate, bulk, width) with their count; names are free."""
    return Counter((device.model, frozenset((device.drain, device.source)), device.gate, device.bulk,
                    round(device.width_um, 4)) for device in found)


def test_inverter_devices():
    expected = [
        Device("", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.48),
        Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 0.96),
    ]
    assert shape(devices(CELLS["kumo_inv_1"])) == shape(expected)


def test_nand2_devices_one_finger_each():
    # Y - A - inner - B - VSS, 0.96 um a device
    found = devices(CELLS["kumo_nand2_1"])
    (inner,) = {device.source for device in found if device.gate == "A" and device.model.endswith("nmos")}
    assert inner not in ("VSS", "Y")
    expected = [
        Device("", "sg13_lv_nmos", "Y", "A", inner, "VSS", 0.96),
        Device("", "sg13_lv_nmos", inner, "B", "VSS", "VSS", 0.96),
        Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 0.96),
        Device("", "sg13_lv_pmos", "Y", "B", "VDD", "VDD", 0.96),
    ]
    assert shape(found) == shape(expected)


def chain(found, model, start):
    """Gates met walking a series chain from `start`, with the finger count and width of each."""
    steps, node = [], start
    while True:
        ahead = [device for device in found if device.model == model and node in (device.drain, device.source)
                 and (device.drain, device.source) != (node, node)]
        ahead = [device for device in ahead if not steps or device.gate != steps[-1][0]]
        if not ahead:
            return steps, node
        gates = {device.gate for device in ahead}
        assert len(gates) == 1, (node, gates)
        fingers = ahead
        far = {device.source if device.drain == node else device.drain for device in fingers}
        assert len(far) == 1, (node, far)       # the fingers of a device share both its nets
        steps.append((gates.pop(), len(fingers), {round(device.width_um, 4) for device in fingers}))
        node = far.pop()


def test_nand4f_devices():
    # n: Y - A (one 0.96 um finger) - B, C, D (three 0.96 um fingers each) - VSS; p: four 0.96 um in parallel
    found = devices(CELLS["kumo_nand4f_1"])
    steps, end = chain(found, "sg13_lv_nmos", "Y")
    assert steps == [("A", 1, {0.96}), ("B", 3, {0.96}), ("C", 3, {0.96}), ("D", 3, {0.96})] and end == "VSS"
    assert {device.bulk for device in found if device.model == "sg13_lv_nmos"} == {"VSS"}
    expected = [Device("", "sg13_lv_pmos", "Y", gate, "VDD", "VDD", 0.96) for gate in "ABCD"]
    assert shape(device for device in found if device.model == "sg13_lv_pmos") == shape(expected)
    assert len(found) == 14


def test_nor2_devices():
    # n: 0.48 um each in parallel; p: Y - B (two 0.96 um fingers) - A (two 0.96 um fingers) - VDD
    found = devices(CELLS["kumo_nor2_1"])
    steps, end = chain(found, "sg13_lv_pmos", "Y")
    assert steps == [("B", 2, {0.96}), ("A", 2, {0.96})] and end == "VDD"
    assert {device.bulk for device in found if device.model == "sg13_lv_pmos"} == {"VDD"}
    expected = [Device("", "sg13_lv_nmos", "Y", gate, "VSS", "VSS", 0.48) for gate in "AB"]
    assert shape(device for device in found if device.model == "sg13_lv_nmos") == shape(expected)
    assert len(found) == 6


def test_nand4f_spice_text():
    text = spice(CELLS["kumo_nand4f_1"])
    assert ".subckt kumo_nand4f_1 A B C D Y VDD VSS" in text
    assert "XMNA0 Y A n0_A VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1" in text
    assert [line.split()[:5] for line in text.splitlines() if line.startswith("XMNB0_")] == [
        [f"XMNB0_{copy}", "n0_A", "B", "n0_B", "VSS"] for copy in range(3)]
    assert "XMND0_2 n0_C D VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1" in text


def test_folded_devices_at_given_widths():
    found = devices(CELLS["kumo_nor2_1"], {"pA": 1.25, "pB": 2.48, "nA": 0.3})
    steps, end = chain(found, "sg13_lv_pmos", "Y")
    assert steps == [("B", 2, {1.24}), ("A", 2, {0.625})] and end == "VDD"
    assert sorted((device.gate, device.width_um) for device in found if device.model == "sg13_lv_nmos") == [
        ("A", 0.3), ("B", 0.48)]


def test_total_widths_follow_the_units():
    # unit nMOS 0.48 um; the inverter is n 1, p 2; the NAND2 is n 2 + 2, p 2 each
    # the NAND4 is n 2 next to Y and 6 on B, C and D, p 2 each; the NOR2 n 1 each, p 4 + 4
    for name, widths in {"kumo_inv_1": {("n", "A"): 0.48, ("p", "A"): 0.96},
                         "kumo_nand2_1": {("n", "A"): 0.96, ("n", "B"): 0.96, ("p", "A"): 0.96, ("p", "B"): 0.96},
                         "kumo_nand4f_1": {("n", "A"): 0.96, ("n", "B"): 2.88, ("n", "C"): 2.88, ("n", "D"): 2.88,
                                           ("p", "A"): 0.96, ("p", "B"): 0.96, ("p", "C"): 0.96, ("p", "D"): 0.96},
                         "kumo_nor2_1": {("n", "A"): 0.48, ("n", "B"): 0.48, ("p", "A"): 1.92, ("p", "B"): 1.92}}.items():
        total = Counter()
        for device in devices(CELLS[name]):
            total[(device.model[-4], device.gate)] += device.width_um
        assert {key: round(value, 4) for key, value in total.items()} == widths


def test_spice_text():
    text = spice(CELLS["kumo_inv_1"])
    assert ".subckt kumo_inv_1 A Y VDD VSS" in text
    assert "XMNA0 Y A VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1" in text
    assert "XMPA0 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1" in text
    assert text.rstrip().endswith(".ends")


def test_verilog_function():
    text = verilog(CELLS["kumo_nand2_1"])
    assert "module kumo_nand2_1 (Y, A, B);" in text
    assert "assign Y = ~(A & B);" in text
    assert "module kumo_nand4f_1 (Y, A, B, C, D);" in verilog(CELLS["kumo_nand4f_1"])
    assert "assign Y = ~(A & B & C & D);" in verilog(CELLS["kumo_nand4f_1"])
    assert "assign Y = ~(A | B);" in verilog(CELLS["kumo_nor2_1"])


def test_devices_at_given_widths():
    found = devices(CELLS["kumo_inv_1"], {"nA": 1.44, "pA": 2.88})
    assert shape(found) == shape([Device("", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.72)] * 2
                                 + [Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 0.96)] * 3)
    found = devices(CELLS["kumo_nand2_1"], {"nA": 0.6, "nB": 0.6, "pA": 1.2, "pB": 1.2})
    assert sorted((device.model[-4], device.gate, device.width_um) for device in found) == [
        ("n", "A", 0.6), ("n", "B", 0.6), ("p", "A", 1.2), ("p", "B", 1.2)]


@pytest.mark.parametrize("widths, words", [
    ({"nA": 0}, "narrower"), ({"nA": -1}, "narrower"), ({"nA": "2"}, "not a width"),
    ({"nA": float("nan")}, "not a width"), ({"nA": None}, "not a width"), ({"xA": 0.48}, "no device"),
])
def test_bad_width_is_refused(widths, words):
    with pytest.raises(TopologyError, match=words):
        devices(CELLS["kumo_inv_1"], widths)


def test_output_is_named_by_the_table():
    cell = replace(CELLS["kumo_nand2_1"], name="probe", output="WL")
    text = spice(cell)
    assert ".subckt probe A B WL VDD VSS" in text
    drains = [line.split()[1] for line in text.splitlines() if line.startswith("X")]
    assert drains.count("WL") == 3 and "Y" not in text.split()      # the series nMOS next to it and two pMOS
    model = verilog(cell)
    assert "module probe (WL, A, B);" in model and "  output WL;" in model and "assign WL = ~(A & B);" in model


def test_pins_in_port_order():
    assert CELLS["kumo_nand2_1"].pins == (("A", "input", "signal"), ("B", "input", "signal"),
                                          ("Y", "output", "signal"), ("VDD", "inout", "power"),
                                          ("VSS", "inout", "ground"))


# PATH DELAYS FROM A LIBERTY FILE
POINT = "kumo_inv_1 pin Y from A cell_rise"


@pytest.mark.parametrize("case, where, words", [
    ("nan_at_point", POINT, "row 5 column 3: 'nan' is not finite"),
    ("nan_elsewhere", "kumo_nand2_1 pin Y from B cell_fall", "row 7 column 1: 'nan' is not finite"),
    ("garbled", POINT, "'0.069l683' is not a number"),
    ("row_removed", POINT, "12 rows, but index_1 of kumo_delay holds 13 values"),
    ("row_added", POINT, "14 rows, but index_1 of kumo_delay holds 13 values"),
    ("short_row", POINT, "row 3 holds 6 values"),
    ("long_row", POINT, "row 3 holds 8 values"),
    ("template_short", POINT, "13 rows, but index_1 of kumo_delay holds 12 values"),
    ("template_falling", "lu_table_template (kumo_delay) index_1", "value 4 (0.042) does not rise above"),
    ("negative", f"{POINT} point (5, 3)", "a delay of -0.0691683 ns, where the Verilog needs a positive one"),
    ("zero", f"{POINT} point (5, 3)", "a delay of 0 ns, where the Verilog needs a positive one"),
    ("below_floor", f"{POINT} point (5, 3)", "a delay of 9e-05 ns, below the 100 fs"),
    ("digits_300", POINT, "a number of 300 significant digits"),
    ("fraction_300", POINT, "a number of 298 significant digits"),
    ("past_ceiling", f"{POINT} point (5, 3)", "a delay of 18.6001 ns, not below 10 times the largest slew index "
                                              "(18.6 ns)"),
])
def test_a_bad_liberty_writes_no_verilog(tmp_path, case, where, words):
    path = CASES / "liberty" / f"{case}.lib"
    result = run_module("kumo.netlist", "--verilog", "out", "--liberty", str(path), cwd=tmp_path)
    line = one_line_error(result, words)
    assert line.startswith(f"netlist: {path} {where}"), line
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case, delays", [
    ("at_floor", "(0.0001, 0.0747)"), ("inside_ceiling", "(18.5999, 0.0747)"),
    ("energy_template_short", "(0.0692, 0.0747)"),
])
def test_a_delay_within_bounds_is_carried(tmp_path, case, delays):
    result = run_module("kumo.netlist", "--verilog", "out", "--liberty", str(CASES / "liberty" / f"{case}.lib"),
                        cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    for name in CELLS:
        text = (tmp_path / "out" / f"{name}.v").read_text()
        committed = (ROOT / "verilog" / f"{name}.v").read_text()
        if name == "kumo_inv_1":
            assert f"    (A => Y) = {delays};" in text
            committed = committed.replace("(A => Y) = (0.0692, 0.0747);", f"(A => Y) = {delays};")
        assert text == committed.replace("kumo_typ_1p20V_25C.lib", f"{case}.lib")
