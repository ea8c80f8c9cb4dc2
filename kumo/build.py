import argparse
import sys
import time

import klayout.db as db

from kumo.files import OutputError, folder, write_whole
from kumo.tech import DBU_UM
from kumo.topology import CELLS, TopologyError
from kumo.slices import LIBRARY, Slices, family_of


def layout_of(topology, widths=None, name=None):
    """A flat layout of one PCell variant, its top cell named `name` (default: the topology's)."""
    module, pcell = family_of(CELLS[topology])
    module.build(topology, widths)    # raises with the parameter's name before KLayout swallows it
    layout = db.Layout()
    layout.dbu = DBU_UM
    text = [f"{key}={value:g}" for key, value in (widths or {}).items()]
    variant = layout.create_cell(pcell, LIBRARY, {"topology": topology, "widths": text})
    top = layout.create_cell(name or topology)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for index in list(layout.each_cell_top_down()):
        if index != top.cell_index():
            layout.delete_cell(index)
    return layout


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    return write_whole(path, writer=lambda temporary: layout.write(temporary, options))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw slices of the topology table from our PCells into GDS files.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell of the table)")
    parser.add_argument("--out", required=True, help="folder of the GDS files")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        sys.exit(f"build: not in the topology table: {' '.join(unknown)}")
    try:
        out = folder(args.out, "--out")
    except OutputError as error:
        sys.exit(f"build: {error}")

    Slices()
    names = args.cells or list(CELLS)
    try:
        layouts = {name: layout_of(name) for name in names}
    except TopologyError as error:
        sys.exit(f"build: {error}")
    start = time.monotonic()
    for count, (name, layout) in enumerate(layouts.items(), 1):
        path = write_gds(layout, out / f"{name}.gds")
        box = layout.top_cell().dbbox()
        print(f"[layout {count}/{len(names)} {time.monotonic() - start:.1f} s] {path} {box}")


if __name__ == "__main__":
    main()
