import csv
import itertools

import pytest

from helpers import CASES, ROOT, one_line_error, run_module
from kumo import wrap
from kumo.char.extracted import evaluate
from kumo.topology import CELLS
from kumo.wrap import DECODERS, WrapError, check_block, netlist, placed_cells, read_figures

BLOCK = ROOT / "build" / "block"
CORNER = "typ_1p20V_25C"


def decode(instances, address):
    """Every net of a decoder netlist at one address, the gates evaluated by their cells' functions."""
    values = {f"a[{bit}]": (address >> bit) & 1 for bit in range(4)}
    values.update({f"a_n[{bit}]": 1 - ((address >> bit) & 1) for bit in range(4)})
    pending = list(instances.values())
    while pending:
        ready = [item for item in pending if all(net in values for _, net in item.pins[:-1])]
        assert ready, "a loop or an undriven input"
        for item in ready:
            cell = CELLS[item.cell]
            values[item.pins[-1][1]] = evaluate(cell.function, {pin: values[net] for pin, net in item.pins[:-1]})
            pending.remove(item)
    return values


def wordlines(module, design_name, nor_words):
    text, instances = netlist(module, design_name, nor_words)
    driven = {}
    for line in text.splitlines():
        if ".Y(wl[" in line:
            word = int(line.split(".Y(wl[")[1].split("]")[0])
            driven[word] = line.split("(.")[0].split()[1]
    return instances, driven


# DECODERS of our cells
@pytest.mark.parametrize("module, design_name, nor_words", DECODERS)
def test_each_address_raises_its_own_wordline_alone(module, design_name, nor_words):
    instances, driven = wordlines(module, design_name, nor_words)
    assert sorted(driven) == list(range(16))
    for address in range(16):
        values = decode(instances, address)
        high = [word for word, name in driven.items() if values[f"{name}_y"]]
        assert high == [address], (module, address, high)


def test_the_nand4_decoder_has_the_notes_stages_and_a3_on_the_favoured_input():
    _, instances = netlist(*DECODERS[0])
    counts = {cell: sum(item.cell == cell for item in instances.values()) for cell in CELLS}
    assert counts == {"kumo_inv_1": 24, "kumo_nand2_1": 0, "kumo_nand4f_1": 16, "kumo_nor2_1": 0}
    for item in instances.values():
        if item.cell == "kumo_nand4f_1":
            pins = dict(item.pins)
            assert [pins[pin].split("_")[2].lstrip("an") for pin in "ABCD"] == ["3", "2", "1", "0"], item


def test_half_of_the_nand2_decoders_words_are_nor2s_of_predecoded_lines():
    instances, driven = wordlines(*DECODERS[1])
    cells = {word: instances[name].cell for word, name in driven.items()}
    assert {word for word, cell in cells.items() if cell == "kumo_nor2_1"} == set(range(8, 16))
    assert {word for word, cell in cells.items() if cell == "kumo_inv_1"} == set(range(8))
    for word in range(8, 16):
        inputs = [net for _, net in instances[driven[word]].pins[:-1]]
        assert all(instances[net.removesuffix("_y")].cell == "kumo_nand2_1" for net in inputs)
    counts = {cell: sum(item.cell == cell for item in instances.values()) for cell in CELLS}
    assert counts == {"kumo_inv_1": 14, "kumo_nand2_1": 16, "kumo_nand4f_1": 0, "kumo_nor2_1": 8}


def test_the_committed_decoders_are_the_generators():
    assert (ROOT / "flow" / "kumo_wrap" / "kumo_decoders.v").read_text() == wrap.text()


def test_a_root_without_an_inverted_predecoder_has_no_nor2_form():
    with pytest.raises(WrapError, match="cannot take the NOR2 form"):
        netlist("probe", "INV;NAND4;INV", (3,))


# THE ROUTED BLOCK holds every instance of our decoders as drawn
def flat(instances_by_module, change=None):
    lines = ["module kumo_wrap (clk);", " input clk;"]
    for prefix, instances in instances_by_module:
        for item in instances.values():
            cell = item.cell
            name = f"{prefix}.{item.name}"
            if change:
                cell = change(name, cell)
                if cell is None:
                    continue
            lines.append(f" {cell} \\{name}  (.A(x ),")
            lines.append("    .Y(y ));")
    lines += [" sg13g2_fill_2 FILLER_0_0_0 ();", "endmodule", ""]
    return "\n".join(lines)


def both():
    return [(f"dec_{module.removeprefix('kumo_dec_')}", netlist(module, design, words)[1])
            for module, design, words in DECODERS]


def test_a_netlist_with_every_instance_passes():
    assert check_block(flat(both()), "probe.v") == []


def test_an_escaped_netlist_is_read():
    found = placed_cells((CASES / "wrap" / "escaped.v").read_text(), "escaped.v")
    assert found == {"a[0]$_DFF_P_": "sg13g2_dfrbpq_1", "dec_nand4.inv_s1_a0": "kumo_inv_1",
                     "complement0": "sg13g2_inv_1", "FILLER_0_0_0": "sg13g2_fill_2"}


@pytest.mark.parametrize("change, words", [
    (lambda name, cell: None if name == "dec_nand4.inv_s1_a0" else cell,
     ["dec_nand4.inv_s1_a0 (kumo_inv_1) is missing"]),
    (lambda name, cell: "sg13g2_inv_2" if name == "dec_nand2.inv_s2_a1_a0" else cell,
     ["dec_nand2.inv_s2_a1_a0 is a sg13g2_inv_2, not the kumo_inv_1 of the netlist"]),
    (lambda name, cell: "sg13g2_nor2_1" if cell == "kumo_nor2_1" else cell, ["no kumo_nor2_1 in the block"]),
    (lambda name, cell: None if cell == "kumo_nand4f_1" else cell,
     ["no kumo_nand4f_1 in the block", "nand4_s2_an3_an2_an1_an0_n (kumo_nand4f_1) is missing"]),
])
def test_a_missing_or_resized_cell_is_named(change, words):
    problems = check_block(flat(both(), change), "probe.v")
    for word in words:
        assert any(word in problem for problem in problems), problems


@pytest.mark.parametrize("text, words", [
    ("", "no instance"),
    ("module kumo_wrap (clk);\n kumo_inv_1 \\x  (.A(a ));\n kumo_inv_1 \\x  (.A(b ));\nendmodule\n", "placed twice"),
])
def test_a_netlist_that_cannot_be_read_fails(text, words):
    with pytest.raises(WrapError, match=words):
        check_block(text, "probe.v")


def test_the_routed_block_holds_our_decoders_as_drawn():
    # make runs the flow before the tests; without the block this test fails rather than passes
    final = BLOCK / "6_final.v"
    assert final.is_file(), f"no {final}: make route writes it"
    assert check_block(final.read_text(), final) == []


def test_the_block_check_refuses_through_the_command(tmp_path):
    (tmp_path / "6_final.v").write_text(flat(both(), lambda name, cell: None if cell == "kumo_nor2_1" else cell))
    result = run_module("kumo.wrap", "--block", str(tmp_path), cwd=ROOT)
    one_line_error(result, "wrap: ", "no kumo_nor2_1 in the block")
    result = run_module("kumo.wrap", "--block", str(tmp_path / "nowhere"), cwd=ROOT)
    one_line_error(result, "wrap: ", "6_final.v: cannot read it")


# REPORT lines of report.tcl
def line(ports="wl_nand4", corner=CORNER, area="479.0016", delay="0.65204", leakage="3832.8"):
    return (f"kumo figure {corner} {ports} cells=40 area_um2={area} placed_um2=1257.3792 delay_ns={delay} "
            f"worst={ports}[7] leakage_pW={leakage}")


def report(*lines):
    return "\n".join(["[INFO] something", *lines, "done"])


def test_report_lines_are_read():
    found = read_figures(report(line(), line("wl_nand2"), line("wl_kit")), CORNER)
    assert found["wl_nand4"] == (40, 479.0016, 1257.3792, 0.65204, "wl_nand4[7]", 3832.8)


@pytest.mark.parametrize("lines, words", [
    ((line(), line("wl_nand2")), "no line for wl_kit"),
    ((line(), line("wl_nand2"), line("wl_kit"), line()), "wl_nand4 is reported twice"),
    ((line(), line("wl_nand2"), line("wl_kit", corner="slow_1p08V_125C")), "of corner slow_1p08V_125C"),
    ((line(delay="nan"), line("wl_nand2"), line("wl_kit")), "not a positive number"),
    ((line(leakage="-1"), line("wl_nand2"), line("wl_kit")), "not a positive number"),
    ((line(delay="fast"), line("wl_nand2"), line("wl_kit")), "cannot read the report line"),
    ((line(area="0"), line("wl_nand2"), line("wl_kit")), "not a positive number"),
    ((line() + " extra", line("wl_nand2"), line("wl_kit")), "cannot read the report line"),
])
def test_a_report_that_is_short_or_garbled_fails(lines, words):
    with pytest.raises(WrapError, match=words):
        read_figures(report(*lines), CORNER)


def test_the_committed_report_names_its_run_and_every_decoder_at_both_corners():
    lines = (ROOT / "doc" / "results" / "wrap.csv").read_text().splitlines()
    assert lines[0].startswith("# Written by python -m kumo.wrap --block build/block --report")
    rows = list(csv.DictReader(lines[1:]))
    assert sorted((row["ports"], row["corner"]) for row in rows) == sorted(itertools.product(
        ("wl_nand4", "wl_nand2", "wl_kit"), ("typ_1p20V_25C", "slow_1p08V_125C")))
