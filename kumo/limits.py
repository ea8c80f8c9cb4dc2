import argparse
import os
import sys
import time

from kumo.build import layout_of, write_gds
from kumo.files import OutputError, folder, write_whole
from kumo.netlist import spice, verilog
from kumo.slices import Slices
from kumo.topology import CELLS, TopologyError
from kumo.views.lef import LefError, write_lef

# LIMIT VARIANTS: topology, scale, chain copies or fingers
VARIANTS = (
    ("kumo_inv_1", 0.6, 1),       # nMOS finger 0.30 um, the narrowest
    ("kumo_inv_1", 1.24, 1),      # pMOS finger 1.24 um, the widest the row holds
    ("kumo_inv_1", 2.48, 2),
    ("kumo_inv_1", 1.8, 3),       # two output columns joined by the bus
    ("kumo_nand2_1", 0.3, 1),     # one chain at 0.30 um fingers, straps grown to M1.d
    ("kumo_nand2_1", 0.7, 1),     # one chain, the last scale whose gap holds both straps
    ("kumo_nand2_1", 0.6, 2),
    ("kumo_nand2_1", 1.4, 2),     # two chains, the last scale whose gap holds both straps
)


def variant_name(topology, scale, fingers):
    return f"{topology}_s{scale:g}_f{fingers}".replace(".", "p")


def configuration(names, out):
    base = os.path.relpath(out)
    cells = ", ".join(f'"{name}"' for name in names)
    return "\n".join([
        "# written by kumo.limits: the generator's limit variants, for signoff run --only",
        'include = "signoff/kumo.limits.toml"',
        'name = "kumo_limits"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'layout = "{base}/gds/{{cell}}.gds"',
        f'schematic = "{base}/cells/{{cell}}.spice"',
        f'lef = ["{base}/lef/{{cell}}.lef"]',
        f'verilog = "{base}/verilog/{{cell}}.v"',
        "step_ns = 200",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the generator's limit variants with all their views and a signoff configuration.")
    parser.add_argument("--out", required=True, help="folder of the variants")
    args = parser.parse_args(argv)
    try:
        out = folder(args.out, "--out")
        places = {view: folder(out / view, "--out") for view in ("gds", "cells", "verilog", "lef")}
    except OutputError as error:
        sys.exit(f"limits: {error}")

    Slices()
    start = time.monotonic()
    names = []
    for count, (topology, scale, fingers) in enumerate(VARIANTS, 1):
        cell, name = CELLS[topology], variant_name(topology, scale, fingers)
        try:
            gds = write_gds(layout_of(topology, scale, fingers, name), places["gds"] / f"{name}.gds")
            write_whole(places["cells"] / f"{name}.spice", spice(cell, scale, fingers, name))
            write_whole(places["verilog"] / f"{name}.v", verilog(cell, name))
            write_lef(cell, gds, places["lef"] / f"{name}.lef", name)
        except (TopologyError, LefError) as error:
            sys.exit(f"limits: {error}")
        names.append(name)
        print(f"[limits {count}/{len(VARIANTS)} {time.monotonic() - start:.1f} s] {name}")
    path = write_whole(out / "kumo_limits.toml", configuration(names, out))
    print(f"limits: {path}")


if __name__ == "__main__":
    main()
