import argparse
import pathlib
import re
import sys

from kumo.files import OutputError, Outputs
from kumo.floorplan import (BUFFER, DRIVER, HEADER, HEADER_FINGER_UM, HEADER_FINGERS, NAND4, VDD, VDDV, VSS,
                            ports, rows, two_rows)
from kumo.netlist import spice
from kumo.topology import CELLS, LENGTH_UM, MACRO_SIZES, PMOS, TopologyError, wordline_driver
from kumo.variants import macro_variants

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER_PORTS = ("SLEEP", VDD, VDDV, VSS)
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
BUS_PIN = re.compile(r"([A-Za-z_]\w*)\[(\d+)\]")
PLANS = {"full": rows, "two": two_rows}


class MacroError(ValueError):
    """A macro that cannot be written from its plan and sizes, named with the cause in one line."""


def shown(path):
    """A path as the generated files name it: from the project root when it lies inside."""
    try:
        return str(pathlib.Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def checked(plan, name):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise MacroError(f"{name!r} is no name for a SPICE subckt and a Verilog module")
    plan = list(plan)
    if not plan:
        raise MacroError(f"{name}: a plan of no rows")
    indices = [row.index for row in plan]
    if len(set(indices)) != len(indices):
        raise MacroError(f"{name}: two rows of the plan have the same index")
    return plan


def macro_ports(plan, gated):
    return [port for port in ports(plan) if gated or port != "SLEEP"]


# SUBCKTS that the rows instantiate
def header():
    lines = [f"* {HEADER}: written by kumo.macro from kumo/floorplan.py",
             f".subckt {HEADER} {' '.join(HEADER_PORTS)}"]
    for finger in range(HEADER_FINGERS):
        lines.append(f"XMPSLEEP0_{finger} {VDDV} SLEEP {VDD} {VDD} {PMOS} w={HEADER_FINGER_UM:g}u "
                     f"l={LENGTH_UM:g}u ng=1 m=1")
    lines += [".ends", ""]
    return "\n".join(lines)


def gates(sizes):
    """{name: (ports, SPICE text)} of the buffer, the NAND4 and the driver at the widths of a sizes file."""
    # An empty gate list reaches max() in macro_variants, whose ValueError names no file.
    try:
        variants = macro_variants(sizes)
    except TopologyError:
        raise
    except ValueError:
        raise MacroError(f"{sizes}: it lists no gate") from None
    found = {name: (cell, widths) for name, cell, widths in variants if name != DRIVER}
    subckts = {}
    for name, wanted in ((BUFFER, ("A", "Y", VDD, VSS)), (NAND4, ("A", "B", "C", "D", "Y", VDD, VSS))):
        if name not in found:
            raise MacroError(f"{sizes}: no gate of the sizes file is the variant {name} "
                             f"(its variants: {', '.join(sorted(found)) or 'none'})")
        cell, widths = found[name]
        if CELLS[cell].ports != wanted:
            raise MacroError(f"{sizes}: {name} is a {cell} with ports {' '.join(CELLS[cell].ports)}, "
                             f"where the macro wires {' '.join(wanted)}")
        subckts[name] = (wanted, spice(CELLS[cell], widths, name))

    # The tiler places the library's driver, so a sizes file that asks for another one is refused.
    driver = wordline_driver(sizes)
    if driver.default_um != CELLS[DRIVER].default_um:
        asked = ", ".join(f"{key} = {value:g}" for key, value in driver.default_um)
        placed = ", ".join(f"{key} = {value:g}" for key, value in CELLS[DRIVER].default_um)
        raise MacroError(f"{sizes}: its driver ({asked} um) is not the library's {DRIVER} ({placed} um)")
    subckts[DRIVER] = (driver.ports, spice(driver))
    return subckts


def instance(name, subckt, subckt_ports, nets):
    """An X line with the nets in the subckt's port order; every port must be given exactly once."""
    if set(nets) != set(subckt_ports):
        raise MacroError(f"{name}: {subckt} has ports {' '.join(subckt_ports)}, given {' '.join(nets)}")
    return f"X{name} {' '.join(nets[port] for port in subckt_ports)} {subckt}"


# SCHEMATIC
def schematic(plan, name, gated=True, sizes=MACRO_SIZES):
    """The macro of the rows `plan` with every subckt it uses, from the floorplan and the sizes file."""
    plan = checked(plan, name)
    subckts = gates(sizes)
    if gated:
        subckts[HEADER] = (HEADER_PORTS, header())
    supply = VDDV if gated else VDD
    sleep = "SLEEP" if gated else VSS

    body = []
    for row in plan:
        prefix = f"row{row.index}"
        if gated:
            body.append(instance(f"{prefix}_header", HEADER, subckts[HEADER][0],
                                 {"SLEEP": "SLEEP", VDD: VDD, VDDV: VDDV, VSS: VSS}))
        if row.buffer:
            body.append(instance(f"{prefix}_buffer", BUFFER, subckts[BUFFER][0],
                                 {"A": row.buffer.pin, "Y": row.buffer.line, VDD: supply, VSS: VSS}))
        body.append(instance(f"{prefix}_nand4", NAND4, subckts[NAND4][0],
                             {**dict(row.inputs), "Y": row.decoded, VDD: supply, VSS: VSS}))
        body.append(instance(f"{prefix}_driver", DRIVER, subckts[DRIVER][0],
                             {"A": row.decoded, "SLEEP": sleep, "WL": row.wordline, VDD: supply, VSS: VSS}))

    title = f"* {name}: written by kumo.macro from kumo/floorplan.py and {shown(sizes)}"
    top = [f".subckt {name} {' '.join(macro_ports(plan, gated))}"]
    if not gated:
        # The ungated copy has no standby. Its logic runs from VDD and the drivers' clamps are held
        # off by tying SLEEP to VSS, so it keeps no SLEEP port.
        top.insert(0, "* ungated: no header, the logic on VDD and the drivers' SLEEP tied to VSS")
    order = [DRIVER, BUFFER, NAND4, *([HEADER] if gated else [])]
    return "\n".join([title, *(subckts[subckt][1] for subckt in order), *top, *body, ".ends", ""])


# VERILOG
def bus_name(port):
    match = BUS_PIN.fullmatch(port)
    return match.group(1) if match else port


def buses(names):
    """Port declarations in first-seen order: (name, None) for a scalar, (name, (high, low)) for a bus."""
    found, indices = [], {}
    for port in names:
        match = BUS_PIN.fullmatch(port)
        if match is None:
            found.append(port)
            continue
        base, index = match.group(1), int(match.group(2))
        if base not in indices:
            found.append(base)
            indices[base] = []
        indices[base].append(index)
    declared = []
    for base in found:
        if base not in indices:
            declared.append((base, None))
            continue
        taken = sorted(indices[base])
        if taken != list(range(taken[0], taken[-1] + 1)):
            raise MacroError(f"{base}: bits {', '.join(map(str, taken))} make no contiguous bus")
        declared.append((base, (taken[-1], taken[0])))
    return declared


def verilog(plan, name, gated=True):
    """The behavioural model: a wordline is high when every address line of its row is high and SLEEP is low."""
    plan = checked(plan, name)
    signals = [port for port in macro_ports(plan, gated) if port not in (VDD, VSS)]
    outputs = {bus_name(row.wordline) for row in plan}
    declared = buses(signals)

    # A bus of one bit stays a port named like the layout's label, as an escaped identifier, since
    # signoff matches the label A[0] to no bit of a one-bit bus
    single = {base: f"\\{base}[{bits[0]}] " for base, bits in declared if bits and bits[0] == bits[1]}

    def named(port):
        match = BUS_PIN.fullmatch(port)
        return single.get(match.group(1), port) if match else port

    lines = [f"// {name}: written by kumo.macro from kumo/floorplan.py",
             "// No specify block yet: the path delays come with the macro's Liberty.",
             "`timescale 1ns/10ps",
             f"module {name} ({', '.join(single.get(base, base) for base, _ in declared)});"]
    for base, bits in declared:
        direction = "output" if base in outputs else "input"
        if base in single:
            lines.append(f"  {direction} {single[base]};")
        else:
            lines.append(f"  {direction} {f'[{bits[0]}:{bits[1]}] ' if bits else ''}{base};")

    # ADDRESS LINES, each the complement of its buffer's pin
    lines.append("")
    for row in plan:
        if row.buffer:
            lines.append(f"  wire {row.buffer.line} = ~{named(row.buffer.pin)};")

    # WORDLINES
    lines.append("")
    for row in plan:
        terms = [line for _, line in row.inputs] + (["~SLEEP"] if gated else [])
        lines.append(f"  assign {named(row.wordline)} = {' & '.join(terms)};")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"macro: {message}")


def main(argv=None):
    parser = Parser(description="Write the schematic and the Verilog model of the macro from the floorplan and "
                                "the sizes file.", allow_abbrev=False)
    parser.add_argument("--plan", required=True, choices=PLANS, help="full: the 16 rows; two: words 0 and 8")
    parser.add_argument("--name", required=True, help="name of the subckt and the module")
    parser.add_argument("--cells", help="folder of NAME.spice")
    parser.add_argument("--verilog", help="folder of NAME.v")
    parser.add_argument("--sizes", default=str(MACRO_SIZES), help="sizes file of the macro")
    parser.add_argument("--ungated", action="store_true", help="the copy without headers, SLEEP tied low")
    args = parser.parse_args(argv)
    if args.cells is None and args.verilog is None:
        parser.error("--cells or --verilog is required")

    written = []
    try:
        plan = PLANS[args.plan]()
        gated = not args.ungated
        texts = {}
        if args.cells is not None:
            texts["--cells"] = (args.cells, f"{args.name}.spice", schematic(plan, args.name, gated, args.sizes))
        if args.verilog is not None:
            texts["--verilog"] = (args.verilog, f"{args.name}.v", verilog(plan, args.name, gated))
        with Outputs() as outputs:
            for option, (place, file, text) in texts.items():
                written.append(outputs.add(outputs.folder(place, option) / file, text))
            outputs.commit()
    except (MacroError, TopologyError, OutputError) as error:
        sys.exit(f"macro: {error}")
    print(f"macro: {', '.join(map(str, written))}")


if __name__ == "__main__":
    main()
