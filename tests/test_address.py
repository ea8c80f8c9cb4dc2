import pytest

from helpers import CASES, ROOT, extracted, one_line_error, run_module
from kumo import floorplan
from kumo.char import address, liberty, models
from kumo.char.address import (LIMIT, AddressError, Pin, address_pins, macro_deck, macro_ports, measure, node,
                               pin_figures, ramp_of, table, unit_capacitance, worst)
from kumo.char.decks import MeasurementError, Subject, deck_start
from kumo.char.extracted import NetlistError, read_netlist, subckt
from kumo.char.runner import Pool, Run
from kumo.topology import CELLS

CORNER = "typ_1p20V_25C"
VDD = 1.2


def charges(rise_fF=9.0, fall_fF=9.0, words=(0.0, 1.2, 1.2, 0.0)):
    """Figures of a macro run: every pin's charge in C, and WL[0] and WL[15] after each step. The address
    steps from 0 to 15 and back, so WL[15] is high after the first step and WL[0] after the second."""
    found = {}
    for pin in address_pins():
        name = node(pin)
        rising_first = not pin.startswith("A_N[")
        first, second = (rise_fF, -fall_fF) if rising_first else (-fall_fF, rise_fF)
        found[f"q_{name}_first"], found[f"q_{name}_second"] = first * VDD * 1e-15, second * VDD * 1e-15
    found["wl0_first"], found["wl15_first"], found["wl0_second"], found["wl15_second"] = words
    return found


# NAMES AND DECK
def test_the_eight_pins_and_their_nodes():
    assert address_pins() == ["A[0]", "A_N[0]", "A[1]", "A_N[1]", "A[2]", "A_N[2]", "A[3]", "A_N[3]"]
    assert [node(pin) for pin in ("A[0]", "A_N[3]", "WL[15]")] == ["a0", "an3", "wl15"]


def test_a_pin_and_its_complement_switch_the_other_way(tmp_path):
    timing = ramp_of(60e-12)
    ports = floorplan.ports(floorplan.rows())
    deck, figures = macro_deck(tmp_path / "macro.spice", ports, VDD, tmp_path / "header.spice", timing)
    lines = deck.splitlines()
    rising = next(line for line in lines if line.startswith("vramp_a1 "))
    falling = next(line for line in lines if line.startswith("vramp_an1 "))
    assert f"{timing.first:.6g} 0 {timing.first + timing.ramp:.6g} 1.2" in rising
    assert f"{timing.first:.6g} 1.2 {timing.first + timing.ramp:.6g} 0" in falling
    assert sum(line.startswith("cwl") and line.endswith(" 77f") for line in lines) == 16
    assert len(figures) == 8 * 2 + 4
    instance = next(line for line in lines if line.startswith("xmacro "))
    assert instance.split()[1:10] == ["a0", "an0", "a1", "an1", "a2", "an2", "a3", "an3", "0"]


def test_the_ramp_is_one_unit_of_the_fo4():
    timing = ramp_of(59.98e-12)
    assert timing.unit == pytest.approx(60e-12) and timing.ramp == timing.unit


# FIGURES
def test_the_charges_of_both_edges_make_the_pin_capacitance():
    pins = pin_figures(charges(9.0, 8.0), VDD, CORNER, 0.8)
    assert len(pins) == 8
    assert all(pin.rise_fF == pytest.approx(9.0) and pin.fall_fF == pytest.approx(8.0) for pin in pins)
    assert pins[0].pin_fF == pytest.approx(8.5) and pins[0].units == pytest.approx(10.625)


@pytest.mark.parametrize("pin_fF, passed", [(7.9992, True), (8.0008, False)])
def test_a_pin_passes_at_ten_units_and_not_past_them(pin_fF, passed):
    # 8 fF over C_u = 0.8 fF is the limit of 10 units
    assert Pin(CORNER, "A[0]", pin_fF, pin_fF, 0.8).passed is passed


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_pin_has_the_most_units_in_either_order(order):
    # more fF, but at a larger unit, is the lesser load
    pins = [Pin(CORNER, "A[0]", 8.5, 8.5, 0.85), Pin("slow_0p54V_m40C", "A[1]", 7.6, 7.6, 0.72)][::order]
    assert worst(pins).pin == "A[1]"
    with pytest.raises(AddressError, match="no pin"):
        worst([])


def test_a_pin_that_the_ramp_does_not_charge_is_refused():
    found = charges()
    found["q_a2_first"] = -found["q_a2_first"]
    with pytest.raises(MeasurementError, match="A\\[2\\] at typ_1p20V_25C"):
        pin_figures(found, VDD, CORNER, 0.8)


@pytest.mark.parametrize("words, where", [((0.0, 0.9, 1.2, 0.0), "WL\\[15\\] after the first"),
                                          ((0.0, 1.2, 1.2, 0.2), "WL\\[15\\] after the second"),
                                          ((0.0, 1.2, 0.9, 0.0), "WL\\[0\\] after the second")])
def test_a_macro_whose_wordline_does_not_follow_the_address_is_refused(words, where):
    with pytest.raises(MeasurementError, match=where):
        pin_figures(charges(words=words), VDD, CORNER, 0.8)


def test_the_unit_is_a_third_of_the_inverters_input():
    found = {"q_rise": 2.4e-15 * VDD, "q_fall": -2.5e-15 * VDD, "out_low": 0.0, "out_high": VDD}
    assert unit_capacitance(found, VDD, "kumo_inv_1") == pytest.approx(2.45 / 3)
    with pytest.raises(MeasurementError, match="output after its input rose"):
        unit_capacitance({**found, "out_low": 0.5}, VDD, "kumo_inv_1")


def test_the_table_has_a_row_a_pin_and_names_its_verdict():
    text = table([Pin(CORNER, "A[0]", 8.0, 8.2, 0.8), Pin(CORNER, "A_N[0]", 7.0, 7.0, 0.8)], "command")
    lines = text.splitlines()
    assert lines[0] == "# command" and lines[1].split(",") == list(address.COLUMNS)
    assert lines[2].endswith(",10.125,10,miss") and lines[3].endswith(",8.750,10,pass")


# NETLISTS
def test_a_netlist_without_the_macro_is_refused():
    with pytest.raises(NetlistError, match="has no .subckt kumo_dec4x16"):
        macro_ports(CASES / "char" / "extracted" / "kumo_inv_1.spice")


def test_a_macro_with_other_ports_is_refused(tmp_path):
    ports = floorplan.ports(floorplan.rows())
    path = tmp_path / "kumo_dec4x16.spice"
    path.write_text(f".subckt kumo_dec4x16 {' '.join(ports[1:])}\nR1 VDD VSS 1\n.ends\n")
    with pytest.raises(AddressError, match="has ports A_N\\[0\\]"):
        macro_ports(path)


def test_the_command_refuses_a_missing_macro(tmp_path):
    result = run_module("kumo.char.address", "--out", str(tmp_path / "out"), "--extracted", str(tmp_path),
                        cwd=ROOT)
    one_line_error(result, "address:", "kumo_dec4x16.spice")
    assert not (tmp_path / "out").exists()


# THE EXTRACTED MACRO
def test_the_unit_matches_the_liberty_input_of_the_unit_inverter(tmp_path):
    """C_u from the bench's ideal ramp against a third of kumo_inv_1's capacitance in the typical Liberty, which
    the characteriser took as the mean over its table of ramps."""
    corner = models.corners(ROOT / models.LIMITS)[CORNER]
    header = tmp_path / "header.spice"
    header.write_text(models.header(corner))
    netlist = read_netlist(extracted("kumo_inv_1"), "kumo_inv_1")
    subject = Subject(netlist, 0.0, header, corner)
    deck, expected = address.unit_deck(netlist, VDD, header, ramp_of(59.98e-12))
    pool = Pool(tmp_path / "runs", workers=1, init=models.osdi_lines())
    (found,) = pool.run([Run("unit", deck, expected)])
    unit = unit_capacitance(found, VDD, subject.label)
    library = liberty.read(ROOT / "lib" / f"kumo_{CORNER}.lib")
    pin = liberty.group(liberty.group(library, "cell", "kumo_inv_1", "lib"), "pin", "A", "lib")
    tabled = float(liberty.attribute(pin, "capacitance", "lib")) * 1e3 / 3
    assert unit == pytest.approx(tabled, rel=0.03)


def test_a_pin_is_its_buffer_and_its_route(tmp_path):
    """A_N[3] of the extracted macro at typ_1p20V_25C against a second estimate: the input of the extracted
    buffer variant on the same ramp, driving its line's eight NAND4 inputs as a capacitor, plus the
    capacitance of the pin's net in the macro's extraction less what the variant's own input already
    holds. What couples to the buffer's output (a3), which swings the other way, counts twice. A[3], the
    only pin near it, moves with it."""
    corner = models.corners(ROOT / models.LIMITS)[CORNER]
    header = tmp_path / "header.spice"
    header.write_text(models.header(corner))
    timing = ramp_of(59.98e-12)
    buffer = read_netlist(extracted(f"{floorplan.MACRO}_buffer"), f"{floorplan.MACRO}_buffer",
                          logic=CELLS["kumo_inv_1"])
    first, second = address.windows(timing)
    lines = [*deck_start("buffer input", header, buffer, VDD),
             f"vsource source 0 {address.edges(timing, VDD, True)}", "vsense source in 0",
             f"xbuffer in out vdd 0 {buffer.cell}", "cline out 0 32f", ".control",
             f"tran {timing.step:.6g} {timing.stop:.6g}",
             f"meas tran q_rise integ i(vsense) from={first[0]:.6g} to={first[1]:.6g}",
             f"meas tran q_fall integ i(vsense) from={second[0]:.6g} to={second[1]:.6g}", ".endc", ".end", ""]
    macro = extracted(floorplan.MACRO)
    deck, figures = macro_deck(macro, macro_ports(macro), VDD, header, timing)
    pool = Pool(tmp_path / "runs", workers=2, init=models.osdi_lines())
    alone, whole = pool.run([Run("buffer", "\n".join(lines), ("q_rise", "q_fall")),
                             Run("macro", deck, figures)])
    gate_fF = (alone["q_rise"] - alone["q_fall"]) / 2 / VDD * 1e15

    def capacitance(path, cell, pin, output):
        """fF on `pin` of one netlist, in all and towards `output`."""
        _, _, elements = subckt(path, cell)
        every, towards = 0.0, 0.0
        for element in elements:
            nets = [node.split("__")[0] for node in element.nodes[:2]]
            if element.name[0] in "cC" and pin in nets:
                every += element.value * 1e15
                towards += element.value * 1e15 if output in nets else 0.0
        return every, towards

    net, own = capacitance(macro, floorplan.MACRO, "A_N[3]", "a3")
    inside, inside_own = capacitance(buffer.path, buffer.cell, "A", "Y")
    route, coupled = net - inside, own - inside_own
    (pin,) = [found for found in pin_figures(whole, VDD, CORNER, 1.0) if found.pin == "A_N[3]"]
    assert 0.5 < route < 1.5 and inside > 0.3, (route, inside)
    assert pin.pin_fF == pytest.approx(gate_fF + route + coupled, rel=0.03), (pin.pin_fF, gate_fF, route, coupled)


def test_every_address_pin_presents_at_most_ten_units(tmp_path, workers):
    """The extracted kumo_dec4x16 at the four corners, every A pin and its A_N switching the other way."""
    corners = models.corners(ROOT / models.LIMITS)
    netlist = read_netlist(extracted("kumo_inv_1"), "kumo_inv_1")
    units = {}
    for name, corner in corners.items():
        header = tmp_path / f"header_{name}.spice"
        header.write_text(models.header(corner))
        units[name] = Subject(netlist, 0.0, header, corner)
    pool = Pool(tmp_path / "runs", workers=workers, init=models.osdi_lines(), step="address")
    pins = measure(extracted(floorplan.MACRO), units, pool)
    assert len(pins) == 4 * 8
    over = [pin.describe() for pin in pins if not pin.passed]
    assert not over, "\n".join(over)
    assert worst(pins).units <= LIMIT
