from collections import Counter
from dataclasses import replace

import pytest

from kumo.netlist import spice, verilog
from kumo.topology import CELLS, Device, TopologyError, devices


def shape(found):
    """Devices as (model, {drain, source}, gate, bulk, width) with their count; names are free."""
    return Counter((device.model, frozenset((device.drain, device.source)), device.gate, device.bulk,
                    round(device.width_um, 4)) for device in found)


def test_inverter_devices():
    expected = [
        Device("", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.5),
        Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1.0),
    ]
    assert shape(devices(CELLS["kumo_inv_1"])) == shape(expected)


def test_nand2_devices_two_chains():
    # each chain: Y - A - inner - B - VSS, 0.5 um a device, its own inner node
    found = devices(CELLS["kumo_nand2_1"])
    inner = sorted({device.source for device in found if device.gate == "A" and device.model.endswith("nmos")})
    assert len(inner) == 2 and "VSS" not in inner and "Y" not in inner
    expected = [
        Device("", "sg13_lv_nmos", "Y", "A", inner[0], "VSS", 0.5),
        Device("", "sg13_lv_nmos", inner[0], "B", "VSS", "VSS", 0.5),
        Device("", "sg13_lv_nmos", "Y", "A", inner[1], "VSS", 0.5),
        Device("", "sg13_lv_nmos", inner[1], "B", "VSS", "VSS", 0.5),
        Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 0.5),
        Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 0.5),
        Device("", "sg13_lv_pmos", "Y", "B", "VDD", "VDD", 0.5),
        Device("", "sg13_lv_pmos", "Y", "B", "VDD", "VDD", 0.5),
    ]
    assert shape(found) == shape(expected)


def test_total_widths_follow_the_units():
    # unit nMOS 0.5 um; the inverter is n 1, p 2; the NAND2 is n 2 + 2, p 2 each
    for name, widths in {"kumo_inv_1": {("n", "A"): 0.5, ("p", "A"): 1.0},
                         "kumo_nand2_1": {("n", "A"): 1.0, ("n", "B"): 1.0, ("p", "A"): 1.0, ("p", "B"): 1.0}}.items():
        total = Counter()
        for device in devices(CELLS[name]):
            total[(device.model[-4], device.gate)] += device.width_um
        assert {key: round(value, 4) for key, value in total.items()} == widths


def test_spice_text():
    text = spice(CELLS["kumo_inv_1"])
    assert ".subckt kumo_inv_1 A Y VDD VSS" in text
    assert "XMNA0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in text
    assert "XMPA0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1" in text
    assert text.rstrip().endswith(".ends")


def test_verilog_function():
    text = verilog(CELLS["kumo_nand2_1"])
    assert "module kumo_nand2_1 (Y, A, B);" in text
    assert "assign Y = ~(A & B);" in text


def test_scaled_devices():
    found = devices(CELLS["kumo_inv_1"], scale=3, fingers=3)
    assert shape(found) == shape([Device("", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.5)] * 3
                                 + [Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1.0)] * 3)


@pytest.mark.parametrize("scale", [0, -1, "2", float("nan"), None])
def test_bad_scale_is_refused(scale):
    with pytest.raises(TopologyError, match="scale"):
        devices(CELLS["kumo_inv_1"], scale=scale)


def test_output_is_named_by_the_table():
    cell = replace(CELLS["kumo_nand2_1"], name="probe", output="WL")
    text = spice(cell)
    assert ".subckt probe A B WL VDD VSS" in text
    drains = [line.split()[1] for line in text.splitlines() if line.startswith("X")]
    assert drains.count("WL") == 6 and "Y" not in text.split()      # two series nMOS and four pMOS
    model = verilog(cell)
    assert "module probe (WL, A, B);" in model and "  output WL;" in model and "assign WL = ~(A & B);" in model


def test_pins_in_port_order():
    assert CELLS["kumo_nand2_1"].pins == (("A", "input", "signal"), ("B", "input", "signal"),
                                          ("Y", "output", "signal"), ("VDD", "inout", "power"),
                                          ("VSS", "inout", "ground"))
