import argparse
import sys
import time

import klayout.db as db

from kumo.files import OutputError, Outputs
from kumo.tech import DBU_UM
from kumo.topology import CELLS, TopologyError
from kumo.slices import LIBRARY, Slices, family_of
from kumo.slices.template import remembered


def layout_of(topology, widths=None, name=None):
    """A flat layout of one PCell variant, its top cell named `name` (default: the topology's)."""
    if not isinstance(topology, str) or topology not in CELLS:
        raise TopologyError(f"{topology!r} is not a slice of the topology table ({', '.join(CELLS)})")
    if widths is not None and not (isinstance(widths, dict) and all(isinstance(key, str) for key in widths)):
        raise TopologyError(f"{topology}: widths must map device names to um, as {{'nA': 0.96}}, "
                            f"not {widths!r}")
    module, pcell = family_of(CELLS[topology])
    with remembered():
        module.build(topology, widths)    # raises with the parameter's name before KLayout swallows it
        if db.Library.library_by_name(LIBRARY) is None:
            Slices()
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


def gds_writer(layout):
    """A writer of the layout as GDS, for Outputs.add."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    return lambda path: layout.write(path, options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw slices of the topology table from our PCells into GDS files.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell of the table)")
    parser.add_argument("--out", required=True, help="folder of the GDS files")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        sys.exit(f"build: not in the topology table: {' '.join(unknown)}")

    names = args.cells or list(CELLS)
    start = time.monotonic()
    try:
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            targets = {name: outputs.target(out / f"{name}.gds") for name in names}
            for count, name in enumerate(names, 1):
                layout = layout_of(name)
                outputs.add(targets[name], writer=gds_writer(layout))
                print(f"[layout {count}/{len(names)} {time.monotonic() - start:.1f} s] {name} "
                      f"{layout.top_cell().dbbox()}")
            outputs.commit()
    except (TopologyError, OutputError) as error:
        sys.exit(f"build: {error}")
    print(f"build: {len(names)} GDS files in {out}")


if __name__ == "__main__":
    main()
