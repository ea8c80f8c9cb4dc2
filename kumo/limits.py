import argparse
import os
import pathlib
import sys
import tempfile
import time

from kumo import kit
from kumo.build import gds_writer, layout_of
from kumo.files import OutputError, Outputs
from kumo.netlist import spice, verilog
from kumo.topology import CELLS, TopologyError
from kumo.views.lef import LefError, lef_text, read_layout

# LIMIT VARIANTS: topology and device widths in um
NAND2 = ("nA", "nB", "pA", "pB")
VARIANTS = (
    ("kumo_inv_1", {"nA": 0.3, "pA": 0.6}),                     # the narrowest fingers
    ("kumo_inv_1", {"nA": 0.62, "pA": 1.24}),                   # the widest pMOS finger the row holds
    ("kumo_inv_1", {"nA": 0.96, "pA": 2.48}),                   # two fingers
    ("kumo_inv_1", {"nA": 1.44, "pA": 2.88}),                   # three fingers, two output columns on the bus
    ("kumo_nand2_1", dict.fromkeys(NAND2, 0.3)),
    ("kumo_nand2_1", {"nA": 0.96, "nB": 0.96, "pA": 0.98, "pB": 0.98}),   # the widest pMOS with a pad at 2.10 um
    ("kumo_nand2_1", {"nA": 0.96, "nB": 0.96, "pA": 0.985, "pB": 0.985}), # both pads at 1.68 um
    ("kumo_nand2_1", {"nA": 0.96, "nB": 0.96, "pA": 1.24, "pB": 1.24}),
    ("kumo_nand2_1", {"nA": 1.92, "nB": 1.92}),                  # two fingers a device, n_1 strapped on three
    ("kumo_nand4f_1", {"pA": 1.24, "pB": 1.24, "pC": 1.24, "pD": 1.24}),  # the widest pMOS row
    ("kumo_nand4f_1", {"pA": 0.3, "pB": 0.3, "pC": 0.3, "pD": 0.3}),      # the narrowest pMOS
    ("kumo_nand4f_1", {"nA": 0.96, "nB": 0.96, "nC": 0.96, "nD": 0.96}),  # one finger a device, the width set by the tracks
    ("kumo_nor2_1", {"nA": 0.3, "nB": 0.3}),
    ("kumo_nor2_1", {"nA": 0.96, "nB": 0.96, "pA": 2.48, "pB": 2.48}),    # the widest rows
    ("kumo_nor2_1", {"pA": 1.24, "pB": 1.24}),                            # one finger a device
)


# VIEWS of each variant: folder and file ending
VIEWS = (("gds", ".gds"), ("cells", ".spice"), ("verilog", ".v"), ("lef", ".lef"), ("lef", ".magic.log"))


def variant_name(topology, widths):
    return topology + "".join(f"_{key}{value:g}" for key, value in widths.items()).replace(".", "p")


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
    start = time.monotonic()
    names = [variant_name(topology, widths) for topology, widths in VARIANTS]
    try:
        kit.path("magicrc")
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            places = {view: outputs.folder(out / view, "--out") for view, _ in VIEWS}
            configuration_path = outputs.target(out / "kumo_limits.toml")
            targets = {name: {ending: outputs.target(places[view] / f"{name}{ending}") for view, ending in VIEWS}
                       for name in names}
            for count, ((topology, widths), name) in enumerate(zip(VARIANTS, names), 1):
                cell, target = CELLS[topology], targets[name]
                layout = layout_of(topology, widths, name)
                outputs.add(target[".gds"], writer=gds_writer(layout))
                outputs.add(target[".spice"], spice(cell, widths, name))
                outputs.add(target[".v"], verilog(cell, name))
                # Magic reads the GDS from disk, so it gets a scratch copy before the batch is written
                with tempfile.TemporaryDirectory(prefix="kumo-limits-") as scratch:
                    copy = pathlib.Path(scratch) / f"{name}.gds"
                    gds_writer(layout)(str(copy))
                    text, log = lef_text(cell, copy, read_layout(copy, cell, name), name)
                outputs.add(target[".lef"], text)
                outputs.add(target[".magic.log"], log)
                print(f"[limits {count}/{len(VARIANTS)} {time.monotonic() - start:.1f} s] {name}")
            outputs.add(configuration_path, configuration(names, out))
            outputs.commit()
    except (kit.KitError, TopologyError, LefError, OutputError) as error:
        sys.exit(f"limits: {error}")
    print(f"limits: {configuration_path}")


if __name__ == "__main__":
    main()
