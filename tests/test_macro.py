import re
import shutil
import subprocess
from collections import Counter

import pytest

from helpers import CASES, ROOT, one_line_error, run_module
from kumo import floorplan
from kumo.char.runner import Run
from kumo.macro import MacroError, buses, schematic, verilog
from kumo.topology import TopologyError

MACRO_CASES = CASES / "macro"
PLANS = {"full": floorplan.rows, "two": floorplan.two_rows}
NAND4_PORTS = ("A", "B", "C", "D", "Y", "VDD", "VSS")


# READING THE SCHEMATIC
def definitions(text):
    """Every .subckt of a SPICE text as (name, ports, lines of words), in file order."""
    found, current = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert current is None, f"{words[1]} opens inside {current[0]}"
            current = (words[1], words[2:], [])
        elif words[0].lower() == ".ends":
            found.append(current)
            current = None
        else:
            assert current is not None, f"{line!r} outside a subckt"
            current[2].append(words)
    assert current is None
    return found


class Netlist:
    def __init__(self, text):
        self.text = text
        every = definitions(text)
        self.counts = Counter(name for name, _, _ in every)
        self.subckts = {name: (ports, lines) for name, ports, lines in every}

    def instances(self, parent, subckt=None):
        """{instance name: {port: net}} of the subckt instances in `parent`."""
        found = {}
        for words in self.subckts[parent][1]:
            if any("=" in word for word in words):
                continue
            ports = self.subckts[words[-1]][0] if words[-1] in self.subckts else None
            assert ports is not None, f"{words[0]} instantiates {words[-1]}, which the file does not define"
            assert len(ports) == len(words) - 2, words
            if subckt is None or words[-1] == subckt:
                found[words[0]] = dict(zip(ports, words[1:-1]))
        return found

    def devices(self, parent):
        """(model, drain, gate, source, bulk, parameters) of the devices in `parent`."""
        return [(words[5], *words[1:5], tuple(words[6:])) for words in self.subckts[parent][1]
                if any("=" in word for word in words)]


def row_of(name, part):
    found = re.fullmatch(rf"Xrow(\d+)_{part}", name)
    assert found, name
    return int(found.group(1))


def expected_inputs(word):
    """The NAND4 pins of a word's row: A on bit 3 down to D on bit 0, the true line where the bit is 1."""
    return {pin: f"a{bit}" if word >> bit & 1 else f"a{bit}_n" for pin, bit in zip("ABCD", (3, 2, 1, 0))}


@pytest.fixture(scope="module")
def full():
    return Netlist(schematic(floorplan.rows(), "kumo_dec4x16"))


@pytest.fixture(scope="module")
def two():
    return Netlist(schematic(floorplan.two_rows(), "kumo_dec4x16_two"))


@pytest.fixture(scope="module")
def ungated():
    return Netlist(schematic(floorplan.rows(), "kumo_dec4x16_ungated", gated=False))


# PORTS
@pytest.mark.parametrize("plan", PLANS)
def test_ports_follow_the_floorplan(plan):
    netlist = Netlist(schematic(PLANS[plan](), "macro"))
    assert netlist.subckts["macro"][0] == floorplan.ports(PLANS[plan]())


def test_full_macro_ports(full):
    buffered = [f"{name}[{bit}]" for bit in range(4) for name in ("A", "A_N")]
    assert full.subckts["kumo_dec4x16"][0] == [*buffered, "SLEEP", *(f"WL[{row}]" for row in range(16)), "VDD", "VSS"]


def test_two_row_ports_take_the_undriven_lines(two):
    assert two.subckts["kumo_dec4x16_two"][0] == ["A[0]", "a3", "a3_n", "a2_n", "a1_n", "SLEEP", "WL[0]", "WL[1]",
                                                  "VDD", "VSS"]


def test_first_line_names_the_generator_and_sizes(full):
    assert full.text.splitlines()[0] == ("* kumo_dec4x16: written by kumo.macro from kumo/floorplan.py and "
                                        "spec/kumo_dec4x16.sizes.toml")


# ROWS
@pytest.mark.parametrize("plan", PLANS)
def test_every_row_has_one_header_of_four_fingers(plan):
    netlist = Netlist(schematic(PLANS[plan](), "macro"))
    headers = netlist.instances("macro", "kumo_hdr")
    assert sorted(row_of(name, "header") for name in headers) == [row.index for row in PLANS[plan]()]
    assert all(nets == {"SLEEP": "SLEEP", "VDD": "VDD", "VDDV": "VDDV", "VSS": "VSS"} for nets in headers.values())
    fingers = netlist.devices("kumo_hdr")
    assert fingers == [("sg13_lv_pmos", "VDDV", "SLEEP", "VDD", "VDD", ("w=1.04u", "l=0.13u", "ng=1", "m=1"))] * 4


@pytest.mark.parametrize("plan", PLANS)
def test_every_row_decodes_its_word_on_its_own_lines(plan):
    rows = PLANS[plan]()
    netlist = Netlist(schematic(rows, "macro"))
    nand4s = netlist.instances("macro", "kumo_dec4x16_nand4")
    assert len(nand4s) == len(rows)
    for row in rows:
        (nets,) = [nets for name, nets in nand4s.items() if row_of(name, "nand4") == row.index]
        assert nets == {**expected_inputs(row.word), "Y": f"row{row.index}_n", "VDD": "VDDV", "VSS": "VSS"}


def test_the_two_row_macro_decodes_words_0_and_8(two):
    nand4s = two.instances("kumo_dec4x16_two", "kumo_dec4x16_nand4")
    assert {nets["Y"]: (nets["A"], nets["B"], nets["C"], nets["D"]) for nets in nand4s.values()} == {
        "row0_n": ("a3_n", "a2_n", "a1_n", "a0_n"), "row1_n": ("a3", "a2_n", "a1_n", "a0_n")}


@pytest.mark.parametrize("plan", PLANS)
def test_every_row_has_one_driver_on_its_wordline(plan):
    rows = PLANS[plan]()
    netlist = Netlist(schematic(rows, "macro"))
    drivers = netlist.instances("macro", "kumo_wldrv")
    assert sorted(nets["WL"] for nets in drivers.values()) == sorted(f"WL[{row.index}]" for row in rows)
    for row in rows:
        (nets,) = [nets for nets in drivers.values() if nets["WL"] == f"WL[{row.index}]"]
        assert nets == {"A": f"row{row.index}_n", "SLEEP": "SLEEP", "WL": f"WL[{row.index}]", "VDD": "VDDV",
                        "VSS": "VSS"}


def test_buffers_sit_in_rows_0_to_7(full):
    buffers = full.instances("kumo_dec4x16", "kumo_dec4x16_buffer")
    found = {row_of(name, "buffer"): (nets["A"], nets["Y"]) for name, nets in buffers.items()}
    expected = {2 * bit: (f"A[{bit}]", f"a{bit}_n") for bit in range(4)}
    expected.update({2 * bit + 1: (f"A_N[{bit}]", f"a{bit}") for bit in range(4)})
    assert found == expected
    assert all((nets["VDD"], nets["VSS"]) == ("VDDV", "VSS") for nets in buffers.values())


def test_the_two_row_macro_has_the_buffer_on_a0_only(two):
    buffers = two.instances("kumo_dec4x16_two", "kumo_dec4x16_buffer")
    assert list(buffers.values()) == [{"A": "A[0]", "Y": "a0_n", "VDD": "VDDV", "VSS": "VSS"}]
    assert row_of(*buffers, "buffer") == 0


# SUBCKTS
@pytest.mark.parametrize("kind", ["full", "two", "ungated"])
def test_every_instantiated_subckt_is_defined_once(kind, full, two, ungated):
    netlist = {"full": full, "two": two, "ungated": ungated}[kind]
    used = {words[-1] for _, lines in netlist.subckts.values() for words in lines
            if not any("=" in word for word in words)}
    top = definitions(netlist.text)[-1][0]
    assert used <= set(netlist.subckts)
    assert set(netlist.counts.values()) == {1}
    assert set(netlist.subckts) - used == {top}


def test_the_macro_defines_only_what_it_uses(full, ungated):
    assert sorted(full.subckts) == sorted(["kumo_dec4x16", "kumo_hdr", "kumo_dec4x16_buffer", "kumo_dec4x16_nand4",
                                           "kumo_wldrv"])
    assert sorted(ungated.subckts) == sorted(["kumo_dec4x16_ungated", "kumo_dec4x16_buffer", "kumo_dec4x16_nand4",
                                              "kumo_wldrv"])


def widths(netlist, subckt):
    """Total width in um of each (model, gate), summed over fingers."""
    found = Counter()
    for model, _, gate, _, _, parameters in netlist.devices(subckt):
        found[(model, gate)] += float(parameters[0].removeprefix("w=").removesuffix("u"))
    return {key: round(value, 4) for key, value in found.items()}


def test_the_gates_carry_the_widths_of_the_sizes_file(full):
    assert widths(full, "kumo_dec4x16_buffer") == {("sg13_lv_nmos", "A"): 1.28, ("sg13_lv_pmos", "A"): 2.565}
    nand4 = widths(full, "kumo_dec4x16_nand4")
    assert nand4 == {**{("sg13_lv_nmos", gate): 3.6 for gate in "BCD"}, ("sg13_lv_nmos", "A"): 1.38,
                     **{("sg13_lv_pmos", gate): 1.2 for gate in "ABCD"}}
    assert full.subckts["kumo_dec4x16_nand4"][0] == list(NAND4_PORTS)


def test_the_driver_is_the_library_cell(full):
    library = Netlist((ROOT / "cells" / "kumo_wldrv.spice").read_text())
    assert full.subckts["kumo_wldrv"] == library.subckts["kumo_wldrv"]


# UNGATED COPY
def test_the_ungated_copy_has_no_header_and_no_sleep(ungated):
    top = "kumo_dec4x16_ungated"
    assert ungated.subckts[top][0] == [port for port in floorplan.ports(floorplan.rows()) if port != "SLEEP"]
    every_pmos_gate = {device[2] for name in ungated.subckts for device in ungated.devices(name)
                       if device[0] == "sg13_lv_pmos"}
    assert "SLEEP" not in every_pmos_gate
    assert not re.search(r"\bVDDV\b", ungated.text)
    drivers = ungated.instances(top, "kumo_wldrv")
    assert len(drivers) == 16 and all((nets["SLEEP"], nets["VDD"]) == ("VSS", "VDD") for nets in drivers.values())
    logic = {**ungated.instances(top, "kumo_dec4x16_buffer"), **ungated.instances(top, "kumo_dec4x16_nand4")}
    assert len(logic) == 24 and all(nets["VDD"] == "VDD" for nets in logic.values())


# VERILOG
def plain(name):
    return name.lstrip("\\").split("[")[0]


def simulate(tmp_path, text, module):
    """WL for every input pattern of a model, by Icarus Verilog: {inputs by name: WL bits, WL[0] first}."""
    for program in ("iverilog", "vvp"):
        assert shutil.which(program), f"{program} is not on PATH"
    header = re.search(rf"module {module} \(([^)]*)\);", text)
    assert header, f"no module {module}"
    # an escaped one-bit port such as \\A[0] is driven by a reg named after its bus, by position
    declared = {plain(name): int(high) + 1 if high else 1 for high, name in
                re.findall(r"^\s*(?:input|output)\s+(?:\[(\d+):0\]\s+)?(\\\S+|\w+)\s*;", text, re.MULTILINE)}
    ports = [plain(name.strip()) for name in header.group(1).split(",")]
    inputs = [name for name in ports if name != "WL"]
    total = sum(declared[name] for name in inputs)
    bench = "\n".join([
        "`timescale 1ns/10ps",
        "module bench;",
        *(f"  reg [{declared[name] - 1}:0] {name};" for name in inputs),
        f"  wire [{declared['WL'] - 1}:0] WL;",
        f"  {module} subject ({', '.join(ports)});",
        "  integer pattern;",
        "  initial begin",
        f"    for (pattern = 0; pattern < {2 ** total}; pattern = pattern + 1) begin",
        f"      {{{', '.join(inputs)}}} = pattern;",
        "      #1 $display(\"%0d %b\", pattern, WL);",
        "    end",
        "  end",
        "endmodule",
        ""])
    (tmp_path / "model.v").write_text(text)
    (tmp_path / "bench.v").write_text(bench)
    compiled = subprocess.run(["iverilog", "-Wall", "-o", "bench.vvp", "model.v", "bench.v"], cwd=tmp_path,
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stdout + compiled.stderr, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = {}
    for line in ran.stdout.splitlines():
        if not re.fullmatch(r"\d+ [01xz]+", line):
            continue
        pattern, bits = line.split()
        values, shift = {}, total
        for name in inputs:
            shift -= declared[name]
            values[name] = int(pattern) >> shift & ((1 << declared[name]) - 1)
        found[tuple(sorted(values.items()))] = bits[::-1]
    assert len(found) == 2 ** total, ran.stdout
    return found


def line_levels(values):
    """Levels of the address lines that the model's inputs give: a{k} is ~A_N[k], a{k}_n is ~A[k]."""
    levels = {name: value for name, value in values.items() if re.fullmatch(r"a\d(_n)?", name)}
    for bit in range(4):
        if "A" in values:
            levels.setdefault(f"a{bit}_n", 1 - (values["A"] >> bit & 1))
        if "A_N" in values:
            levels.setdefault(f"a{bit}", 1 - (values["A_N"] >> bit & 1))
    return levels


def reference(rows, values):
    levels = line_levels(values)
    awake = values.get("SLEEP", 0) == 0
    return "".join("1" if awake and all(levels[line] for line in expected_inputs(row.word).values()) else "0"
                   for row in rows)


def test_the_full_model_follows_the_address_lines(tmp_path):
    found = simulate(tmp_path, verilog(floorplan.rows(), "kumo_dec4x16"), "kumo_dec4x16")
    rows = floorplan.rows()
    for key, bits in found.items():
        assert bits == reference(rows, dict(key)), key


def test_the_full_model_raises_exactly_the_addressed_wordline(tmp_path):
    found = simulate(tmp_path, verilog(floorplan.rows(), "kumo_dec4x16"), "kumo_dec4x16")
    for address in range(16):
        awake = found[(("A", address), ("A_N", 15 - address), ("SLEEP", 0))]
        asleep = found[(("A", address), ("A_N", 15 - address), ("SLEEP", 1))]
        assert awake == "".join("1" if row == address else "0" for row in range(16)), address
        assert asleep == "0" * 16, address


def test_the_full_model_has_bus_ports_and_no_specify_block():
    text = verilog(floorplan.rows(), "kumo_dec4x16")
    assert "module kumo_dec4x16 (A, A_N, SLEEP, WL);" in text
    assert {"  input [3:0] A;", "  input [3:0] A_N;", "  input SLEEP;", "  output [15:0] WL;"} <= set(text.splitlines())
    assert "specify" not in text.replace("No specify block", "")
    assert text.splitlines()[0] == "// kumo_dec4x16: written by kumo.macro from kumo/floorplan.py"


def test_the_two_row_model_takes_the_undriven_lines(tmp_path):
    text = verilog(floorplan.two_rows(), "kumo_dec4x16_two")
    assert "module kumo_dec4x16_two (\\A[0] , a3, a3_n, a2_n, a1_n, SLEEP, WL);" in text
    found = simulate(tmp_path, text, "kumo_dec4x16_two")
    assert len(found) == 64
    for key, bits in found.items():
        assert bits == reference(floorplan.two_rows(), dict(key)), key
    word0 = {"A": 0, "a3": 0, "a3_n": 1, "a2_n": 1, "a1_n": 1, "SLEEP": 0}
    assert found[tuple(sorted(word0.items()))] == "10"
    assert found[tuple(sorted({**word0, "a3": 1, "a3_n": 0}.items()))] == "01"


def test_the_ungated_model_has_no_sleep(tmp_path):
    text = verilog(floorplan.rows(), "kumo_dec4x16_ungated", gated=False)
    assert "module kumo_dec4x16_ungated (A, A_N, WL);" in text and "SLEEP" not in text
    found = simulate(tmp_path, text, "kumo_dec4x16_ungated")
    for address in range(16):
        assert found[(("A", address), ("A_N", 15 - address))] == "".join(
            "1" if row == address else "0" for row in range(16))


@pytest.mark.parametrize("order", [1, -1])
def test_a_bus_spans_its_least_and_greatest_bit_in_either_order(order):
    assert buses(["SLEEP", "WL[3]", "WL[1]", "WL[2]"][::order]) == (
        [("SLEEP", None), ("WL", (3, 1))] if order == 1 else [("WL", (3, 1)), ("SLEEP", None)])


def test_a_reversed_plan_gives_the_same_model(tmp_path):
    text = verilog(floorplan.rows()[::-1], "kumo_dec4x16")
    assert "  output [15:0] WL;" in text
    found = simulate(tmp_path, text, "kumo_dec4x16")
    assert found[(("A", 5), ("A_N", 10), ("SLEEP", 0))] == "0000010000000000"


def test_a_bus_with_a_gap_is_refused():
    with pytest.raises(MacroError, match=r"^WL: bits 0, 2 make no contiguous bus$"):
        buses(["WL[0]", "WL[2]"])
    plan = [row for row in floorplan.rows() if row.index in (0, 2)]
    with pytest.raises(MacroError, match="WL: bits 0, 2"):
        verilog(plan, "gap")


def test_a_single_bit_bus_is_declared_as_one():
    assert buses(["A[0]"]) == [("A", (0, 0))]


# REFUSALS
@pytest.mark.parametrize("name", ["9rows", "kumo dec", "", "WL[0]"])
def test_a_name_that_no_tool_reads_is_refused(name):
    with pytest.raises(MacroError, match="no name for a SPICE subckt"):
        schematic(floorplan.rows(), name)
    with pytest.raises(MacroError, match="no name for a SPICE subckt"):
        verilog(floorplan.rows(), name)


def test_an_empty_plan_is_refused():
    with pytest.raises(MacroError, match="a plan of no rows"):
        schematic([], "macro")


def test_a_plan_with_a_row_twice_is_refused():
    plan = floorplan.rows()
    with pytest.raises(MacroError, match="two rows of the plan have the same index"):
        verilog([*plan, plan[3]], "macro")


@pytest.mark.parametrize("case, error, words", [
    ("garbled", TopologyError, ["garbled.sizes.toml", "cannot read its gates", "line 5"]),
    ("no_gates", MacroError, ["no_gates.sizes.toml", "lists no gate"]),
    ("no_nand4", MacroError, ["no_nand4.sizes.toml", "kumo_dec4x16_nand4"]),
    ("nand2_buffer", MacroError, ["nand2_buffer.sizes.toml", "kumo_dec4x16_buffer is a kumo_nand2_1"]),
    ("other_driver", MacroError, ["other_driver.sizes.toml", "nA = 3.2,", "library's kumo_wldrv"]),
])
def test_a_sizes_file_that_cannot_make_the_macro_fails_in_one_line(case, error, words, tmp_path):
    sizes = MACRO_CASES / f"{case}.sizes.toml"
    with pytest.raises(error) as raised:
        schematic(floorplan.rows(), "macro", sizes=sizes)
    said = str(raised.value)
    assert "\n" not in said and all(word in said for word in words), said

    result = run_module("kumo.macro", "--plan", "two", "--name", "macro", "--cells", str(tmp_path / "out"),
                        "--sizes", str(sizes), cwd=tmp_path)
    one_line_error(result, "macro:", *words)
    assert not (tmp_path / "out").exists()


def test_a_missing_sizes_file_fails_in_one_line(tmp_path):
    result = run_module("kumo.macro", "--plan", "full", "--name", "macro", "--cells", str(tmp_path),
                        "--sizes", str(tmp_path / "absent.toml"), cwd=tmp_path)
    one_line_error(result, "absent.toml")


# COMMAND LINE
def test_the_command_writes_the_schematic_and_the_model(tmp_path):
    result = run_module("kumo.macro", "--plan", "full", "--name", "kumo_dec4x16", "--cells", "cells", "--verilog",
                        "verilog", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    spice = (tmp_path / "cells" / "kumo_dec4x16.spice").read_text()
    model = (tmp_path / "verilog" / "kumo_dec4x16.v").read_text()
    assert spice == schematic(floorplan.rows(), "kumo_dec4x16")
    assert model == verilog(floorplan.rows(), "kumo_dec4x16")


def test_the_command_writes_the_ungated_copy(tmp_path):
    result = run_module("kumo.macro", "--plan", "full", "--name", "kumo_dec4x16_ungated", "--ungated", "--cells",
                        ".", "--verilog", ".", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "kumo_dec4x16_ungated.spice").read_text() == schematic(
        floorplan.rows(), "kumo_dec4x16_ungated", gated=False)
    assert "SLEEP" not in (tmp_path / "kumo_dec4x16_ungated.v").read_text()


@pytest.mark.parametrize("arguments, words", [
    (["--plan", "half", "--name", "m", "--cells", "."], ["--plan", "half"]),
    (["--name", "m", "--cells", "."], ["--plan"]),
    (["--plan", "two", "--cells", "."], ["--name"]),
    (["--plan", "two", "--name", "m"], ["--cells or --verilog"]),
    (["--plan", "two", "--name", "2m", "--cells", "."], ["'2m'", "no name"]),
    (["--plan", "two", "--name", "m", "--cells", ".", "--pdk", "nokit"], ["--pdk"]),
])
def test_bad_arguments_fail_in_one_line(arguments, words, tmp_path):
    one_line_error(run_module("kumo.macro", *arguments, cwd=tmp_path), "macro:", *words)
    assert list(tmp_path.iterdir()) == []


def test_an_output_that_cannot_be_written_leaves_nothing(tmp_path):
    (tmp_path / "taken").write_text("a file, not a folder\n")
    result = run_module("kumo.macro", "--plan", "two", "--name", "m", "--cells", "cells", "--verilog", "taken",
                        cwd=tmp_path)
    one_line_error(result, "--verilog", "taken")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["taken"]


# NGSPICE
def test_the_two_row_schematic_decodes_in_ngspice(tmp_path, typical, pool):
    _, header = typical
    path = tmp_path / "kumo_dec4x16_two.spice"
    path.write_text(schematic(floorplan.two_rows(), "kumo_dec4x16_two"))

    # The bench's own nodes carry no brackets, since ngspice reads v(WL[0]) as a vector index.
    def deck(a3, sleep):
        high, low = "{vdd}", "0"
        return "\n".join([
            "* two-row macro", f".include {header}", f".include {path}",
            "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Va0 a0 0 0",
            f"Va3 a3 0 {high if a3 else low}", f"Va3n a3_n 0 {low if a3 else high}",
            f"Va2n a2_n 0 {high}", f"Va1n a1_n 0 {high}", f"Vsleep sleep 0 {high if sleep else low}",
            "Xmacro a0 a3 a3_n a2_n a1_n sleep wl0 wl1 VDD VSS kumo_dec4x16_two",
            ".control", "op", "echo wl0 = $&v(wl0)", "echo wl1 = $&v(wl1)", ".endc", ".end", ""])

    runs = [Run(f"word {8 if a3 else 0} sleep {sleep}", deck(a3, sleep), ("wl0", "wl1"))
            for a3 in (0, 1) for sleep in (0, 1)]
    found = dict(zip([run.name for run in runs], pool.run(runs)))
    assert found["word 0 sleep 0"]["wl0"] > 1.19 and found["word 0 sleep 0"]["wl1"] < 0.01
    assert found["word 8 sleep 0"]["wl1"] > 1.19 and found["word 8 sleep 0"]["wl0"] < 0.01
    for word in (0, 8):
        assert max(found[f"word {word} sleep 1"].values()) < 0.01, found
