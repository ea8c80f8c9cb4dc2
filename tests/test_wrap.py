import csv
import itertools
import re

import pytest

from helpers import CASES, ROOT, one_line_error, run_module
from kumo import wrap
from kumo.char.extracted import evaluate
from kumo.topology import CELLS
from kumo.wrap import (DECODERS, LOAD, LOADED_PORT, LOADED_WORD, LOADS, TIE, Placed, WrapError, check_block,
                       netlist, placed_cells, read_figures)

BLOCK = ROOT / "build" / "block"
CORNER = "typ_1p20V_25C"
WORD_PIN = re.compile(r"^\s*(\w+) (\w+) \(.*\.(?:Y|WL)\(wl\[(\d+)\]\)\);$")


def decode(instances, address):
    """Every net of a decoder netlist at one address, the gates evaluated by their cells' functions."""
    values = {f"a[{bit}]": (address >> bit) & 1 for bit in range(4)}
    values.update({f"a_n[{bit}]": 1 - ((address >> bit) & 1) for bit in range(4)})
    values.update({item.pins[0][1]: 0 for item in instances.values() if item.cell == TIE[0]})
    pending = [item for item in instances.values() if item.cell in CELLS and CELLS[item.cell].output_port]
    while pending:
        ready = [item for item in pending if all(net in values for _, net in item.pins[:-1])]
        assert ready, "a loop or an undriven input"
        for item in ready:
            cell = CELLS[item.cell]
            values[item.pins[-1][1]] = evaluate(cell.function, {pin: values[net] for pin, net in item.pins[:-1]})
            pending.remove(item)
    return values


def wordlines(decoder):
    """The instances of a decoder, and the name of the gate that drives each wordline."""
    text, instances = netlist(*decoder)
    driven = {}
    for line in text.splitlines():
        match = WORD_PIN.match(line)
        if match and match.group(1) != LOAD:
            assert int(match.group(3)) not in driven, line
            driven[int(match.group(3))] = match.group(2)
    return instances, driven


def counts(instances):
    return {cell: sum(item.cell == cell for item in instances.values()) for cell in [*CELLS, TIE[0]]}


# DECODERS of our cells
@pytest.mark.parametrize("decoder", DECODERS, ids=[decoder[0] for decoder in DECODERS])
def test_each_address_raises_its_own_wordline_alone(decoder):
    instances, driven = wordlines(decoder)
    assert sorted(driven) == list(range(16))
    for address in range(16):
        values = decode(instances, address)
        high = [word for word, name in driven.items() if values[f"{name}_y"]]
        assert high == [address], (decoder[0], address, high)


def test_the_nand4_decoder_has_the_notes_stages_and_a3_on_the_favoured_input():
    _, instances = netlist(*DECODERS[0])
    assert counts(instances) == {"kumo_inv_1": 8, "kumo_nand2_1": 0, "kumo_nand4f_1": 16, "kumo_nor2_1": 0,
                                 "kumo_wldrv": 16, "kumo_wlload": 32, "sg13g2_tielo": 1}
    for item in instances.values():
        if item.cell == "kumo_nand4f_1":
            pins = dict(item.pins)
            assert [pins[pin].split("_")[2].lstrip("an") for pin in "ABCD"] == ["3", "2", "1", "0"], item


def test_every_word_of_the_nand4_decoder_ends_in_the_driver_with_sleep_tied_low():
    text, instances = netlist(*DECODERS[0])
    _, driven = wordlines(DECODERS[0])
    assert {instances[name].cell for name in driven.values()} == {"kumo_wldrv"}
    ties = [item for item in instances.values() if item.cell == "sg13g2_tielo"]
    assert len(ties) == 1 and ties[0].pins == (("L_LO", "sleep"),)
    on_sleep = sorted(item.name for item in instances.values() for pin, net in item.pins if net == "sleep")
    assert on_sleep == sorted([*driven.values(), ties[0].name])
    assert all(dict(instances[name].pins)["SLEEP"] == "sleep" for name in driven.values())
    assert text.count(".SLEEP(sleep)") == 16 and "  wire sleep;" in text
    for address in range(16):
        assert decode(instances, address)["sleep"] == 0


def test_word_0_of_the_nand4_decoder_carries_the_32_kept_loads():
    text, instances = netlist(*DECODERS[0])
    _, driven = wordlines(DECODERS[0])
    loads = [item for item in instances.values() if item.cell == "kumo_wlload"]
    assert LOADS == 32 and LOADED_WORD == 0 and LOADED_PORT == "wl_nand4[0]"
    assert len(loads) == 32
    word_net = instances[driven[0]].pins[-1][1]
    assert all(item.pins == (("WL", word_net),) for item in loads)
    assert text.count("(* keep *) kumo_wlload ") == 32 and text.count(".WL(wl[0])") == 33
    assert "(* keep *)" not in text.replace("(* keep *) kumo_wlload ", "")


def test_half_of_the_nand2_decoders_words_are_nor2s_of_predecoded_lines():
    instances, driven = wordlines(DECODERS[1])
    cells = {word: instances[name].cell for word, name in driven.items()}
    assert {word for word, cell in cells.items() if cell == "kumo_nor2_1"} == set(range(8, 16))
    assert {word for word, cell in cells.items() if cell == "kumo_inv_1"} == set(range(8))
    for word in range(8, 16):
        inputs = [net for _, net in instances[driven[word]].pins[:-1]]
        assert all(instances[net.removesuffix("_y")].cell == "kumo_nand2_1" for net in inputs)
    assert counts(instances) == {"kumo_inv_1": 14, "kumo_nand2_1": 16, "kumo_nand4f_1": 0, "kumo_nor2_1": 8,
                                 "kumo_wldrv": 0, "kumo_wlload": 0, "sg13g2_tielo": 0}


def test_the_committed_decoders_are_the_generators():
    assert (ROOT / "flow" / "kumo_wrap" / "kumo_decoders.v").read_text() == wrap.text()


def test_a_root_without_an_inverted_predecoder_has_no_nor2_form():
    with pytest.raises(WrapError, match="cannot take the NOR2 form"):
        netlist("probe", "INV;NAND4;INV", (3,))


def test_a_root_that_is_no_inverter_cannot_be_the_driver():
    netlist("probe", "NAND2;INV;NAND2;INV", (), True)
    with pytest.raises(WrapError, match="a nor2 cannot be the wordline driver"):
        netlist("probe", "NAND2;INV;NAND2;INV", (3,), True)


# THE ROUTED BLOCK holds every instance of our decoders as drawn
def flat(instances_by_module, change=None, rewire=None):
    """A routed netlist as OpenROAD writes it, each net of a decoder under its prefix; `change` gives an
    instance another master or None, `rewire` a pin another net."""
    lines = ["module kumo_wrap (clk);", " input clk;"]
    for prefix, instances in instances_by_module:
        for item in instances.values():
            cell = item.cell
            name = f"{prefix}.{item.name}"
            if change:
                cell = change(name, cell)
                if cell is None:
                    continue
            pins = []
            for pin, net in item.pins:
                net = net if net.startswith(("a[", "a_n[")) else f"{prefix}.{net}"
                pins.append(f".{pin}(\\{rewire(name, pin, net) if rewire else net} )")
            lines.append(f" {cell} \\{name}  (" + ",\n    ".join(pins) + ");")
    lines += [" sg13g2_fill_2 FILLER_0_0_0 ();", "endmodule", ""]
    return "\n".join(lines)


def both():
    return [(f"dec_{decoder[0].removeprefix('kumo_dec_')}", netlist(*decoder)[1]) for decoder in DECODERS]


def test_a_netlist_with_every_instance_passes():
    assert check_block(flat(both()), "probe.v") == []


def test_an_escaped_netlist_is_read():
    found = placed_cells((CASES / "wrap" / "escaped.v").read_text(), "escaped.v")
    assert found == {
        "a[0]$_DFF_P_": Placed("sg13g2_dfrbpq_1", {"RESET_B": "net1", "CLK": "clk", "D": "addr[0]", "Q": "a[0]"}),
        "dec_nand4.inv_s1_a0": Placed("kumo_inv_1", {"A": "a_n[0]", "Y": "dec_nand4.inv_s1_a0_y"}),
        "complement0": Placed("sg13g2_inv_1", {"A": "a[0]", "Y": "a_n[0]"}),
        "dec_nand4.tie_sleep": Placed("sg13g2_tielo", {"L_LO": "dec_nand4.sleep"}),
        "dec_nand4.load_w0_00": Placed("kumo_wlload", {"WL": "wl_nand4[0]"}),
        "FILLER_0_0_0": Placed("sg13g2_fill_2", {})}


LOAD_5 = "dec_nand4.load_w0_05"
DRIVER_0 = "dec_nand4.wldrv_s3_an3_an2_an1_an0"


@pytest.mark.parametrize("change, rewire, words", [
    (lambda name, cell: None if name == "dec_nand4.inv_s1_a0" else cell, None,
     ["dec_nand4.inv_s1_a0 (kumo_inv_1) is missing"]),
    (lambda name, cell: "sg13g2_inv_2" if name == "dec_nand2.inv_s2_a1_a0" else cell, None,
     ["dec_nand2.inv_s2_a1_a0 is a sg13g2_inv_2, not the kumo_inv_1 of the netlist"]),
    (lambda name, cell: "sg13g2_nor2_1" if cell == "kumo_nor2_1" else cell, None, ["no kumo_nor2_1 in the block"]),
    (lambda name, cell: None if cell == "kumo_nand4f_1" else cell, None,
     ["no kumo_nand4f_1 in the block", "nand4_s2_an3_an2_an1_an0_n (kumo_nand4f_1) is missing"]),
    # the tie, the driver and the loads
    (lambda name, cell: None if cell == "sg13g2_tielo" else cell, None,
     ["dec_nand4.tie_sleep (sg13g2_tielo) is missing"]),
    (lambda name, cell: "sg13g2_tiehi" if cell == "sg13g2_tielo" else cell, None,
     ["dec_nand4.tie_sleep is a sg13g2_tiehi, not the sg13g2_tielo of the netlist"]),
    (lambda name, cell: "sg13g2_inv_8" if name == DRIVER_0 else cell, None,
     [f"{DRIVER_0} is a sg13g2_inv_8, not the kumo_wldrv of the netlist"]),
    (lambda name, cell: None if cell == "kumo_wldrv" else cell, None, ["no kumo_wldrv in the block"]),
    (lambda name, cell: None if name == "dec_nand4.load_w0_31" else cell, None,
     ["dec_nand4.load_w0_31 (kumo_wlload) is missing"]),
    (lambda name, cell: "kumo_inv_1" if name == LOAD_5 else cell, None,
     [f"{LOAD_5} is a kumo_inv_1, not the kumo_wlload of the netlist"]),
    (lambda name, cell: None if cell == "kumo_wlload" else cell, None, ["no kumo_wlload in the block"]),
    # nets, the first pin on a net of the netlist and a later one
    (None, lambda name, pin, net: "dec_nand4.spare" if name == LOAD_5 else net,
     [f"{LOAD_5}/WL is on dec_nand4.spare, apart from {DRIVER_0}/WL on dec_nand4.wldrv_s3_an3_an2_an1_an0_y"]),
    (None, lambda name, pin, net: "dec_nand4.spare" if name == DRIVER_0 and pin == "WL" else net,
     [f"dec_nand4.load_w0_00/WL is on dec_nand4.wldrv_s3_an3_an2_an1_an0_y, apart from {DRIVER_0}/WL on "
      f"dec_nand4.spare"]),
    (None, lambda name, pin, net: "a[0]" if name == DRIVER_0 and pin == "SLEEP" else net,
     [f"{DRIVER_0}/SLEEP joins sleep of the netlist to a[0] on a[0]"]),
    (None, lambda name, pin, net: "" if name == "dec_nand4.tie_sleep" else net,
     ["dec_nand4.tie_sleep/L_LO is on no net"]),
])
def test_a_missing_resized_or_rewired_cell_is_named(change, rewire, words):
    problems = check_block(flat(both(), change, rewire), "probe.v")
    for word in words:
        assert any(word in problem for problem in problems), problems


def test_one_load_too_many_is_named():
    decoders = both()
    extra = dict(decoders[0][1], load_w0_32=wrap.Instance("load_w0_32", LOAD, (("WL", "x"),)))
    problems = check_block(flat([(decoders[0][0], extra), decoders[1]]), "probe.v")
    assert problems == ["dec_nand4.load_w0_32 (kumo_wlload) is not in the netlist"]


@pytest.mark.parametrize("text, words", [
    ("", "no instance"),
    ("module kumo_wrap (clk);\n kumo_inv_1 \\x  (.A(a ));\n kumo_inv_1 \\x  (.A(b ));\nendmodule\n",
     "probe.v:3: instance x is placed twice"),
])
def test_a_netlist_that_cannot_be_read_fails(text, words):
    with pytest.raises(WrapError, match=words):
        check_block(text, "probe.v")


def test_the_routed_block_holds_our_decoders_as_drawn():
    # make runs the flow before the tests; without the block this test fails rather than passes
    final = BLOCK / "6_final.v"
    assert final.is_file(), f"no {final}: make route writes it"
    assert check_block(final.read_text(), final) == []


def test_only_the_loaded_wordline_leaves_without_the_sdc_load():
    final = BLOCK / "6_final.sdc"
    assert final.is_file(), f"no {final}: make route writes it"
    loads = {}
    for line in final.read_text().splitlines():
        match = re.fullmatch(r"set_load -pin_load (\S+) \[get_ports \{(\S+)\}\]", line.strip())
        if match:
            loads[match.group(2)] = float(match.group(1))
    ports = [f"{bus}[{bit}]" for bus in ("wl_nand4", "wl_nand2", "wl_kit") for bit in range(16)]
    assert loads.get(LOADED_PORT, 0.0) == 0.0
    assert all(loads.get(port) == 0.01 for port in ports if port != LOADED_PORT), loads


def test_the_block_check_refuses_through_the_command(tmp_path):
    (tmp_path / "6_final.v").write_text(flat(both(), lambda name, cell: None if cell == "kumo_nor2_1" else cell))
    result = run_module("kumo.wrap", "--block", str(tmp_path), cwd=ROOT)
    one_line_error(result, "wrap: ", "no kumo_nor2_1 in the block")
    result = run_module("kumo.wrap", "--block", str(tmp_path / "nowhere"), cwd=ROOT)
    one_line_error(result, "wrap: ", "6_final.v: cannot read it")


# REPORT lines of report.tcl
def line(ports="wl_nand4", corner=CORNER, cells=40, area="479.0016", delay="0.65204", leakage="3832.8"):
    worst = ports if "[" in ports else f"{ports}[7]"
    return (f"kumo figure {corner} {ports} cells={cells} area_um2={area} placed_um2=1257.3792 delay_ns={delay} "
            f"worst={worst} leakage_pW={leakage}")


def report(*lines):
    return "\n".join(["[INFO] something", *lines, "done"])


def loaded(cells=32):
    return line(LOADED_PORT, cells=cells, area="174.1824", delay="0.91213", leakage="1280")


def test_report_lines_are_read():
    found = read_figures(report(line(), line("wl_nand2"), line("wl_kit"), loaded()), CORNER)
    assert found["wl_nand4"] == (40, 479.0016, 1257.3792, 0.65204, "wl_nand4[7]", 3832.8)
    assert found["wl_nand4[0]"] == (32, 174.1824, 1257.3792, 0.91213, "wl_nand4[0]", 1280.0)


@pytest.mark.parametrize("lines, words", [
    ((line(), line("wl_nand2"), loaded()), "no line for wl_kit"),
    ((line(), line("wl_nand2"), line("wl_kit")), r"no line for wl_nand4\[0\]"),
    ((line(), line("wl_nand2"), line("wl_kit"), loaded(), line()), "wl_nand4 is reported twice"),
    ((line(), line("wl_nand2"), line("wl_kit", corner="slow_1p08V_125C"), loaded()), "of corner slow_1p08V_125C"),
    ((line(delay="nan"), line("wl_nand2"), line("wl_kit"), loaded()), "not a positive number"),
    ((line(leakage="-1"), line("wl_nand2"), line("wl_kit"), loaded()), "not a positive number"),
    ((line(delay="fast"), line("wl_nand2"), line("wl_kit"), loaded()), "cannot read the report line"),
    ((line(area="0"), line("wl_nand2"), line("wl_kit"), loaded()), "not a positive number"),
    ((line() + " extra", line("wl_nand2"), line("wl_kit"), loaded()), "cannot read the report line"),
    # the loaded wordline just short of its loads and just over, and a wordline that is no row
    ((line(), line("wl_nand2"), line("wl_kit"), loaded(31)), r"wl_nand4\[0\] carries 31 cells .* not its 32"),
    ((line(), line("wl_nand2"), line("wl_kit"), loaded(33)), r"wl_nand4\[0\] carries 33 cells .* not its 32"),
    ((line(), line("wl_nand2"), line("wl_kit"), loaded(), line("wl_nand4[1]")), r"of wl_nand4\[1\], which is none"),
])
def test_a_report_that_is_short_or_garbled_fails(lines, words):
    with pytest.raises(WrapError, match=words):
        read_figures(report(*lines), CORNER)


def test_the_committed_report_names_its_run_and_every_decoder_at_both_corners():
    lines = (ROOT / "doc" / "results" / "wrap.csv").read_text().splitlines()
    assert lines[0].startswith("# Written by python -m kumo.wrap --block build/block --report")
    rows = list(csv.DictReader(lines[1:]))
    assert sorted((row["ports"], row["corner"]) for row in rows) == sorted(itertools.product(
        ("wl_nand4", "wl_nand2", "wl_kit", "wl_nand4[0]"), ("typ_1p20V_25C", "slow_1p08V_125C")))
    assert all(row["cells"] == "32" for row in rows if row["ports"] == "wl_nand4[0]")
