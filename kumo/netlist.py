import argparse
import pathlib
import sys

from kumo.char import liberty
from kumo.files import OutputError, Outputs
from kumo.topology import CELLS, LENGTH_UM, devices

SPECIFY_POINT = (4, 2)            # slew and load index of the delays that the Verilog carries, from 0
DELAY_FLOOR_NS = 1e-4             # the 100 fs precision of the models' timescale
DELAY_CEILING = 10                # times the largest slew index of the template


def spice(cell, widths=None, name=None):
    name = name or cell.name
    lines = [f"* {name}: written by kumo.netlist from kumo/topology.py",
             f".subckt {name} {' '.join(cell.ports)}"]
    for device in devices(cell, widths):
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={device.width_um:g}u l={LENGTH_UM:g}u ng=1 m=1")
    lines += [".ends", ""]
    return "\n".join(lines)


def verilog(cell, name=None, timing=None):
    """The functional model; `timing` adds a specify block: (source, {input: (rise_ns, fall_ns)}). A cell
    whose function reads no input, such as the wordline load, has no path and takes none."""
    name = name or cell.name
    ports = [pin for pin in cell.pins if pin[2] == "signal"]
    outputs = [pin for pin, direction, _ in ports if direction == "output"]
    inputs = [pin for pin, direction, _ in ports if direction == "input"]
    lines = [f"// {name}: written by kumo.netlist from kumo/topology.py"]
    specify = []
    if not cell.logic_inputs:
        timing = None
    if timing is not None:
        source, delays = timing
        lines.append(f"// Path delays from {source}.")
        specify = ["  specify", *(f"    ({pin} => {cell.output}) = ({delays[pin][0]:.4f}, {delays[pin][1]:.4f});"
                                  for pin in cell.logic_inputs), "  endspecify"]
    return "\n".join([
        *lines,
        "`timescale 1ns/100fs" if timing is not None else "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} ({', '.join(outputs + inputs)});",
        *[f"  output {pin};" for pin in outputs],
        *[f"  input {pin};" for pin in inputs],
        *([f"  assign {cell.output} = {cell.function};"] if cell.output_port else []),
        *specify,
        "endmodule",
        "`endcelldefine",
        "",
    ])


def specify_delay(value, ceiling_ns, where):
    """A table delay as the specify block may carry it."""
    if value <= 0:
        raise liberty.LibertyError(f"{where}: a delay of {value:g} ns, where the Verilog needs a positive one")
    if value < DELAY_FLOOR_NS:
        raise liberty.LibertyError(f"{where}: a delay of {value:g} ns, below the {DELAY_FLOOR_NS * 1e6:g} fs "
                                   f"that the Verilog timescale resolves")
    if value >= ceiling_ns:
        raise liberty.LibertyError(f"{where}: a delay of {value:g} ns, not below {DELAY_CEILING} times the largest "
                                   f"slew index ({ceiling_ns:g} ns)")
    return value


def liberty_timing(path, cells, point=SPECIFY_POINT):
    """Each cell's rise and fall delay from each input at one point of the tables of a Liberty file,
    with a line that names the file and the point."""
    library = liberty.read(path)
    slews, loads = liberty.template_index(library, path)
    slew_index, load_index = point
    if slew_index >= len(slews) or load_index >= len(loads):
        raise liberty.LibertyError(f"{path}: its tables have no point ({slew_index + 1}, {load_index + 1})")
    source = (f"{pathlib.Path(path).name}, cell_rise and cell_fall at an input slew of {slews[slew_index]:g} ns "
              f"and a load of {loads[load_index]:g} pF (index point {slew_index + 1}, {load_index + 1})")

    # A slip of units or a stray digit in the table shows as a delay far beyond the slowest input edge.
    ceiling_ns = DELAY_CEILING * slews[-1]
    found = {}
    for cell in cells:
        delays = {}
        liberty.group(library, "cell", cell.name, path)
        for pin in cell.logic_inputs:
            pair = liberty.delay_at(library, cell.name, cell.output, pin, slew_index, load_index, path)
            delays[pin] = tuple(
                specify_delay(value, ceiling_ns, f"{liberty.table_where(path, cell.name, cell.output, pin, kind)} "
                                                 f"point ({slew_index + 1}, {load_index + 1})")
                for value, kind in zip(pair, ("cell_rise", "cell_fall")))
        found[cell.name] = (source, delays)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the schematics and Verilog of the slices from the topology table, "
                                                 "the Verilog with path delays from a Liberty file if one is given.")
    parser.add_argument("--cells", help="folder of the SPICE schematics")
    parser.add_argument("--verilog", help="folder of the Verilog models")
    parser.add_argument("--liberty", help="with --verilog: the typical Liberty, whose delays the models carry")
    args = parser.parse_args(argv)
    if args.cells is None and args.verilog is None:
        parser.error("--cells or --verilog is required")
    if args.liberty is not None and args.verilog is None:
        parser.error("--liberty goes with --verilog")

    written = []
    try:
        timing = liberty_timing(args.liberty, CELLS.values()) if args.liberty else {}
        with Outputs() as outputs:
            cells = outputs.folder(args.cells, "--cells") if args.cells is not None else None
            models = outputs.folder(args.verilog, "--verilog") if args.verilog is not None else None
            for cell in CELLS.values():
                if cells is not None:
                    outputs.add(cells / f"{cell.name}.spice", spice(cell))
                if models is not None:
                    outputs.add(models / f"{cell.name}.v", verilog(cell, timing=timing.get(cell.name)))
            outputs.commit()
    except (OutputError, liberty.LibertyError) as error:
        sys.exit(f"netlist: {error}")
    if cells is not None:
        written.append(f"{len(CELLS)} schematics in {cells}")
    if models is not None:
        written.append(f"{len(CELLS)} models in {models}" + (" with path delays" if timing else ""))
    print(f"netlist: {', '.join(written)}")


if __name__ == "__main__":
    main()
