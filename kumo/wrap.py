import argparse
import csv
import io
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

from kumo.designs import ADDRESS_BITS, design_named, tree
from kumo.effort import CELLS, EffortError, Gate
from kumo.files import OutputError, Outputs
from kumo.topology import CELLS as TOPOLOGY

WORDS = 2 ** ADDRESS_BITS
# DECODERS of the routed block: module, design, the words whose last two stages are one NOR2, and whether
# each word ends in the wordline driver
DECODERS = (
    ("kumo_dec_nand4", "INV;NAND4;INV", (), True),
    ("kumo_dec_nand2", "NAND2;INV;NAND2;INV", tuple(range(WORDS // 2, WORDS)), False),
)

# WORDLINE DRIVER, its SLEEP tie and the loaded word
DRIVER = "kumo_wldrv"
TIE = ("sg13g2_tielo", "L_LO")
SLEEP_NET = "sleep"
LOAD = "kumo_wlload"
LOADS = 32
LOADED_WORD = 0


class WrapError(ValueError):
    """A decoder that cannot be written as a netlist of our cells, or a routed block or report that
    does not hold them as written."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple                   # (pin, net), the output last; a load has none


def literals(gate):
    """The address bits under a gate, highest first."""
    found = []
    for _, source in gate.pins():
        found += literals(source) if isinstance(source, Gate) else [source]
    return found


def with_nor(root):
    """The word's tree with its last NAND2 and INV replaced by a NOR2 of the two active-low predecoded
    lines, the NAND2s of the first level."""
    if root.kind != "inv" or not isinstance(root.inputs[0], Gate) or root.inputs[0].kind != "nand2":
        raise WrapError(f"a {root.kind} root cannot take the NOR2 form")
    lines = []
    for inverter in root.inputs[0].inputs:
        if not isinstance(inverter, Gate) or inverter.kind != "inv" or not isinstance(inverter.inputs[0], Gate):
            raise WrapError("the NOR2 form needs an inverted predecoder on each input")
        lines.append(inverter.inputs[0])
    return Gate("nor2", 1, tuple(lines))


def netlist(module, design_name, nor_words=(), driven=False):
    """Structural Verilog of a 4:16 decoder of our cells, every gate shared between the words
    that need the same function of the same address lines. A driven decoder ends each word in the
    wordline driver, its SLEEP held low by a kit tie cell, and loads one word with the wordline loads."""
    design = design_named(design_name)
    instances = {}

    def net_of(gate, word, high, root=False):
        """The net and stage of the AND (high) or the NAND (low) of the word's literals under `gate`."""
        if root and driven and gate.kind != "inv":
            raise WrapError(f"{design.name}: a {gate.kind} cannot be the wordline driver")
        if gate.kind == "inv":
            wanted = [not high]
        elif gate.kind in ("nand2", "nand4"):
            if high:
                raise WrapError(f"{design.name}: a {gate.kind} cannot give the AND of its literals")
            wanted = [True] * len(gate.inputs)
        elif gate.kind == "nor2":
            if not high:
                raise WrapError(f"{design.name}: a nor2 cannot give the NAND of its literals")
            wanted = [False] * len(gate.inputs)
        else:
            raise WrapError(f"{design.name}: no cell for {gate.kind}")
        pins, stage = [], 1
        for (pin, source), level in zip(gate.pins(), wanted):
            if isinstance(source, Gate):
                net, below = net_of(source, word, level)
                pins.append((pin, net))
                stage = max(stage, below + 1)
            else:
                true = bool((word >> source) & 1) == level
                pins.append((pin, f"a[{source}]" if true else f"a_n[{source}]"))
        bits = literals(gate)
        label = "_".join(f"{'a' if (word >> bit) & 1 else 'an'}{bit}" for bit in bits)
        if root and driven:
            name = f"wldrv_s{stage}_{label}"
            instances[name] = Instance(name, DRIVER, (*pins, ("SLEEP", SLEEP_NET), ("WL", f"{name}_y")))
            return f"{name}_y", stage
        name = f"{gate.kind}_s{stage}_{label}{'' if high else '_n'}"
        if name not in instances:
            instances[name] = Instance(name, CELLS[gate.kind], (*pins, ("Y", f"{name}_y")))
        elif instances[name].pins[:-1] != tuple(pins):
            raise WrapError(f"{design.name}: two gates named {name} on other inputs")
        return f"{name}_y", stage

    words = []
    for word in range(WORDS):
        root = tree(design)
        if word in nor_words:
            root = with_nor(root)
        words.append(net_of(root, word, True, root=True)[0])

    if driven:
        instances["tie_sleep"] = Instance("tie_sleep", TIE[0], ((TIE[1], SLEEP_NET),))
        for index in range(LOADS):
            name = f"load_w{LOADED_WORD}_{index:02d}"
            instances[name] = Instance(name, LOAD, (("WL", words[LOADED_WORD]),))

    cells = (f"our cells, {DRIVER} on every word and {LOADS} {LOAD} on word {LOADED_WORD}" if driven
             else "our unit cells")
    lines = [f"// {module}: the {design.name} decoder of {cells}, written by kumo.wrap",
             f"module {module} (a, a_n, wl);",
             f"  input [{ADDRESS_BITS - 1}:0] a;", f"  input [{ADDRESS_BITS - 1}:0] a_n;",
             f"  output [{WORDS - 1}:0] wl;", ""]
    ports = {word_net: f"wl[{word}]" for word, word_net in enumerate(words)}
    wires = sorted({net for instance in instances.values() for _, net in instance.pins
                    if net not in ports and not net.startswith(("a[", "a_n["))})
    lines += [f"  wire {net};" for net in wires] + [""]
    for instance in sorted(instances.values(), key=lambda item: item.name):
        connections = ", ".join(f".{pin}({ports.get(net, net)})" for pin, net in instance.pins)
        # Yosys removes a cell that drives nothing unless it is marked keep
        keep = "(* keep *) " if instance.cell == LOAD else ""
        lines.append(f"  {keep}{instance.cell} {instance.name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines), instances


def text():
    parts = []
    for decoder in DECODERS:
        found, _ = netlist(*decoder)
        parts.append(found)
    return "\n".join(parts)


# FINAL NETLIST of the routed block
STATEMENT = re.compile(r"([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$\[\].]*)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+|[^()\s]*)\s*\)")
KEYWORDS = ("module", "endmodule", "input", "output", "wire", "inout", "assign", "reg")


@dataclass(frozen=True)
class Placed:
    cell: str
    pins: dict                    # pin: net, names without escapes


def placed_cells(text, where):
    """Master and pin nets of every instance of a structural Verilog netlist, by instance name without
    escapes."""
    # Comments and attributes are blanked, so that the offsets still give line numbers
    text = re.sub(r"//[^\n]*|\(\*.*?\*\)", lambda match: " " * len(match.group()), text)
    found = {}
    offset = 0
    for statement in text.split(";"):
        start = offset + len(statement) - len(statement.lstrip())
        offset += len(statement) + 1
        match = STATEMENT.fullmatch(statement.strip())
        if not match or match.group(1) in KEYWORDS:
            continue
        name = match.group(2).lstrip("\\")
        if name in found:
            number = text.count("\n", 0, start) + 1
            raise WrapError(f"{where}:{number}: instance {name} is placed twice")
        pins = {pin: net.lstrip("\\") for pin, net in CONNECTION.findall(match.group(3))}
        found[name] = Placed(match.group(1), pins)
    if not found:
        raise WrapError(f"{where}: no instance, so it is no netlist of the block")
    return found


def check_block(final_text, where):
    """Every instance of our decoders in the routed netlist under its own master and on the nets of the
    netlist, and each of our cells used; a list of problems, empty when the block holds them all as drawn."""
    placed = placed_cells(final_text, where)
    problems = []
    for decoder in DECODERS:
        _, instances = netlist(*decoder)
        prefix = f"dec_{decoder[0].removeprefix('kumo_dec_')}."
        seen = {}                 # net of the netlist: (net of the block, the pin that showed it)
        owners = {}               # net of the block: net of the netlist
        for instance in instances.values():
            name = prefix + instance.name
            if name not in placed:
                problems.append(f"{name} ({instance.cell}) is missing")
                continue
            if placed[name].cell != instance.cell:
                problems.append(f"{name} is a {placed[name].cell}, not the {instance.cell} of the netlist")
                continue
            for pin, net in instance.pins:
                found = placed[name].pins.get(pin)
                if not found:
                    problems.append(f"{name}/{pin} is on no net")
                elif net in seen and seen[net][0] != found:
                    problems.append(f"{name}/{pin} is on {found}, apart from {seen[net][1]} on {seen[net][0]}")
                elif owners.setdefault(found, net) != net:
                    problems.append(f"{name}/{pin} joins {net} of the netlist to {owners[found]} on {found}")
                else:
                    seen.setdefault(net, (found, f"{name}/{pin}"))
        problems += [f"{name} ({item.cell}) is not in the netlist" for name, item in placed.items()
                     if name.startswith(prefix) and name.removeprefix(prefix) not in instances]
    used = {item.cell for item in placed.values()}
    problems += [f"no {cell} in the block" for cell in TOPOLOGY if cell not in used]
    return problems


# REPORT of each decoder, from OpenSTA on the routed block
LOADED_PORT = f"wl_nand4[{LOADED_WORD}]"
DECODER_PORTS = {"wl_nand4": "INV;NAND4;INV, our cells", "wl_nand2": "NAND2;INV;NAND2;INV with NOR2 words, our cells",
                 "wl_kit": "kit cells from Yosys",
                 LOADED_PORT: f"INV;NAND4;INV, word {LOADED_WORD} on {LOADS} {LOAD}"}
REPORT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
FIGURE = re.compile(r"^kumo figure (\S+) (\S+) cells=(\d+) area_um2=(\S+) placed_um2=(\S+) delay_ns=(\S+) "
                    r"worst=(\S+) leakage_pW=(\S+)$")
COLUMNS = ("decoder", "ports", "corner", "cells", "area_um2", "placed_um2", "delay_ns", "worst_port", "leakage_pW")


def read_figures(log, corner):
    """The figure line of each decoder that report.tcl printed at one corner."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("kumo figure"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise WrapError(f"cannot read the report line {line.strip()!r}")
        if match.group(1) != corner:
            raise WrapError(f"a report line of corner {match.group(1)}, not {corner}")
        try:
            values = [float(value) for value in match.group(4, 5, 6, 8)]
        except ValueError:
            raise WrapError(f"cannot read the report line {line.strip()!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise WrapError(f"a figure of {match.group(2)} at {corner} is not a positive number: {line.strip()!r}")
        if match.group(2) not in DECODER_PORTS:
            raise WrapError(f"a report line of {match.group(2)}, which is none of {' '.join(DECODER_PORTS)}")
        if match.group(2) in found:
            raise WrapError(f"{match.group(2)} is reported twice at {corner}")
        if match.group(2) == LOADED_PORT and int(match.group(3)) != LOADS:
            raise WrapError(f"{LOADED_PORT} carries {match.group(3)} cells at {corner}, not its {LOADS} {LOAD}")
        found[match.group(2)] = (int(match.group(3)), *values[:3], match.group(7), values[3])
    missing = [ports for ports in DECODER_PORTS if ports not in found]
    if missing:
        raise WrapError(f"the report at {corner} has no line for {' '.join(missing)}")
    return found


def report_run(corner, block, lefs):
    """report.tcl in OpenROAD on the routed block, with the kit's and our Liberty of one corner."""
    platform = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    libs = [platform / "lib" / f"sg13g2_stdcell_{corner}.lib", pathlib.Path("lib") / f"kumo_{corner}.lib"]
    environment = dict(os.environ, TECH_LEF=str(platform / "lef" / "sg13g2_tech.lef"),
                       LEFS=" ".join(str(path) for path in [platform / "lef" / "sg13g2_stdcell.lef", *lefs]),
                       LIBS=" ".join(str(path) for path in libs), ODB=str(block / "6_final.odb"),
                       SDC=str(block / "6_final.sdc"), SPEF=str(block / "6_final.spef"), CORNER=corner,
                       LOADED=LOADED_PORT)
    for path in [*libs, block / "6_final.odb", block / "6_final.spef"]:
        if not pathlib.Path(path).is_file():
            raise WrapError(f"no {path}, which the report reads")
    script = pathlib.Path(__file__).resolve().parents[1] / "flow" / "kumo_wrap" / "report.tcl"
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], env=environment, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise WrapError(f"cannot run openroad: {error.strerror}") from None
    if result.returncode != 0:
        said = [line for line in (result.stdout + result.stderr).splitlines() if "rror" in line]
        raise WrapError(f"openroad exited {result.returncode} on report.tcl at {corner}: "
                        f"{said[-1] if said else 'no error line'}")
    return read_figures(result.stdout, corner)


def table(found, command):
    buffer = io.StringIO()
    buffer.write(f"# Written by {command} from OpenSTA on the routed block of flow/kumo_wrap\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for corner, figures in found.items():
        for ports, (cells, area, placed, delay, worst, leakage) in figures.items():
            writer.writerow([DECODER_PORTS[ports], ports, corner, cells, f"{area:.2f}", f"{placed:.2f}",
                             f"{delay:.4f}", worst, f"{leakage:.4g}"])
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the structural Verilog of our decoders in the routed block, "
                                                 "or check and report the routed block.", allow_abbrev=False)
    parser.add_argument("--out", help="Verilog file of the decoder modules")
    parser.add_argument("--block", help="folder of the routed block's 6_final files, to check and report")
    parser.add_argument("--report", help="with --block: CSV file of each decoder's figures")
    args = parser.parse_args(argv)
    if not args.out and not args.block:
        sys.exit("wrap: give --out, or --block with --report")
    try:
        with Outputs() as outputs:
            if args.out:
                target = outputs.target(args.out)
                outputs.folder(target.parent, "--out")
                outputs.add(target, text())
            if args.block:
                block = pathlib.Path(args.block)
                final = block / "6_final.v"
                try:
                    final_text = final.read_text()
                except OSError as error:
                    raise WrapError(f"{final}: cannot read it ({error.strerror})") from None
                problems = check_block(final_text, final)
                if problems:
                    raise WrapError(f"{final}: " + "; ".join(problems))
                if args.report:
                    report = outputs.target(args.report)
                    outputs.folder(report.parent, "--report")
                    lefs = sorted(pathlib.Path("lef").glob("kumo_*.lef"))
                    found = {corner: report_run(corner, block, lefs) for corner in REPORT_CORNERS}
                    outputs.add(report, table(found, f"python -m kumo.wrap --block {args.block} --report "
                                                     f"{args.report}"))
            for path in outputs.commit():
                print(f"wrap: {path}")
    except (WrapError, EffortError, OutputError) as error:
        sys.exit(f"wrap: {error}")


if __name__ == "__main__":
    main()
