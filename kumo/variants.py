import argparse
import os
import sys
import time
import tomllib

from kumo.build import gds_writer, layout_of
from kumo.effort import CELLS as KINDS
from kumo.files import OutputError, Outputs
from kumo.netlist import spice
from kumo.topology import CELLS, DRIVER, MACRO_SIZES, TopologyError

KIND_OF = {cell: kind for kind, cell in KINDS.items()}


def sized_gates(path):
    """(stage, cell, widths in um) of every gate of a sizes file, in file order."""
    try:
        with open(path, "rb") as handle:
            gates = tomllib.load(handle)["gate"]
        found = [(int(gate["stage"]), gate["cell"],
                  {key: float(device["width_um"]) for key, device in gate["devices"].items()}) for gate in gates]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise TopologyError(f"{path}: cannot read its gates ({type(error).__name__}: {error})") from None
    for stage, cell, _ in found:
        if cell not in CELLS:
            raise TopologyError(f"{path}: stage {stage} is {cell!r}, not a slice of the topology table")
    return found


def macro_variants(path=MACRO_SIZES, macro="kumo_dec4x16"):
    """The distinct gates of a macro's sizes file as (name, cell, widths).

    The first stage is the address buffer and the last the wordline driver, which the library's
    driver stands for; the others are named after their gate.
    """
    gates = sized_gates(path)
    last = max(stage for stage, _, _ in gates)
    found = {}
    for stage, cell, widths in gates:
        if stage == last:
            name = DRIVER
        elif stage == 1:
            name = f"{macro}_buffer"
        else:
            name = f"{macro}_{KIND_OF.get(cell, cell)}"
        key = (cell, tuple(sorted(widths.items())))
        if name in found and found[name][1:] != key:
            raise TopologyError(f"{path}: two {name.removeprefix(macro + '_')} gates of different widths")
        found[name] = (name, *key)
    return [(name, cell, dict(widths)) for name, cell, widths in found.values()]


def configuration(names, out):
    base = os.path.relpath(out)
    cells = ", ".join(f'"{name}"' for name in names)
    return "\n".join([
        "# written by kumo.variants: the macro's gates at the sizer's widths, for signoff extract",
        'include = "signoff/kumo.limits.toml"',
        'name = "kumo_variants"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'layout = "{base}/gds/{{cell}}.gds"',
        f'schematic = "{base}/cells/{{cell}}.spice"',
        'parasitics = "rc"',
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the gates of a sizes file that are no library cell, with "
                                                 "their schematics and a configuration for signoff extract.")
    parser.add_argument("--sizes", default=str(MACRO_SIZES), help="sizes file of the macro")
    parser.add_argument("--out", required=True, help="folder of the variants")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        variants = [variant for variant in macro_variants(args.sizes) if variant[0] != DRIVER]
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            places = {view: outputs.folder(out / view, "--out") for view in ("gds", "cells")}
            for count, (name, cell, widths) in enumerate(variants, 1):
                layout = layout_of(cell, widths, name)
                outputs.add(places["gds"] / f"{name}.gds", writer=gds_writer(layout))
                outputs.add(places["cells"] / f"{name}.spice", spice(CELLS[cell], widths, name))
                print(f"[variants {count}/{len(variants)} {time.monotonic() - start:.1f} s] {name} "
                      f"{layout.top_cell().dbbox().width():g} um")
            outputs.add(out / "kumo_variants.toml", configuration([name for name, _, _ in variants], out))
            outputs.commit()
    except (TopologyError, OutputError) as error:
        sys.exit(f"variants: {error}")
    print(f"variants: {len(variants)} gates in {out}")


if __name__ == "__main__":
    main()
