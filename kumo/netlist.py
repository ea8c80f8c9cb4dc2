import argparse
import sys

from kumo.files import OutputError, Outputs
from kumo.topology import CELLS, LENGTH_UM, devices


def spice(cell, widths=None, name=None):
    name = name or cell.name
    lines = [f"* {name}: written by kumo.netlist from kumo/topology.py",
             f".subckt {name} {' '.join(cell.ports)}"]
    for device in devices(cell, widths):
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={device.width_um:g}u l={LENGTH_UM:g}u ng=1 m=1")
    lines += [".ends", ""]
    return "\n".join(lines)


def verilog(cell, name=None):
    name = name or cell.name
    ports = [pin for pin in cell.pins if pin[2] == "signal"]
    outputs = [pin for pin, direction, _ in ports if direction == "output"]
    inputs = [pin for pin, direction, _ in ports if direction == "input"]
    return "\n".join([
        f"// {name}: written by kumo.netlist from kumo/topology.py",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} ({', '.join(outputs + inputs)});",
        *[f"  output {pin};" for pin in outputs],
        *[f"  input {pin};" for pin in inputs],
        f"  assign {cell.output} = {cell.function};",
        "endmodule",
        "`endcelldefine",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the schematics and functional Verilog of the slices from the topology table.")
    parser.add_argument("--cells", required=True, help="folder of the SPICE schematics")
    parser.add_argument("--verilog", required=True, help="folder of the Verilog models")
    args = parser.parse_args(argv)
    try:
        with Outputs() as outputs:
            cells = outputs.folder(args.cells, "--cells")
            models = outputs.folder(args.verilog, "--verilog")
            for cell in CELLS.values():
                outputs.add(cells / f"{cell.name}.spice", spice(cell))
                outputs.add(models / f"{cell.name}.v", verilog(cell))
            outputs.commit()
    except OutputError as error:
        sys.exit(f"netlist: {error}")
    print(f"netlist: {len(CELLS)} schematics in {cells}, {len(CELLS)} models in {models}")


if __name__ == "__main__":
    main()
