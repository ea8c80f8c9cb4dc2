import argparse
import pathlib
import sys
import time

from kumo import floorplan, kit
from kumo.files import OutputError, Outputs
from kumo.views.lef import LefError, block_lef_text, block_pins, read_layout_box

# MACROS that the tiler builds: name, plan, gated
MACROS = {
    floorplan.MACRO: ("full", True),
    f"{floorplan.MACRO}_ungated": ("full", False),
    f"{floorplan.MACRO}_two": ("two", True),
}
PLANS = {"full": floorplan.rows, "two": floorplan.two_rows}


def macro_ports(name):
    plan, gated = MACROS[name]
    return [port for port in floorplan.ports(PLANS[plan]()) if gated or port != "SLEEP"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block LEF of each tiled macro by Magic from its GDS.")
    parser.add_argument("macros", nargs="*", help=f"macros (default: {' '.join(MACROS)})")
    parser.add_argument("--gds", required=True, help="folder of the tiled GDS files")
    parser.add_argument("--out", required=True, help="folder of the LEF files")
    parser.add_argument("--runs", default="build/magic", help="folder of Magic's run folders")
    args = parser.parse_args(argv)
    names = args.macros or list(MACROS)
    unknown = [name for name in names if name not in MACROS]
    if unknown:
        sys.exit(f"block: no macro {' '.join(unknown)} ({', '.join(MACROS)})")
    start = time.monotonic()
    try:
        kit.path("magicrc")
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            for count, name in enumerate(names, 1):
                gds = pathlib.Path(args.gds) / f"{name}.gds"
                size = read_layout_box(gds, name)
                text, _ = block_lef_text(name, gds, block_pins(macro_ports(name)), size, runs=args.runs)
                outputs.add(out / f"{name}.lef", text)
                print(f"[block {count}/{len(names)} {time.monotonic() - start:.1f} s] {name}")
            outputs.commit()
    except (kit.KitError, LefError, OutputError) as error:
        sys.exit(f"block: {error}")
    print(f"block: {len(names)} LEF files in {out}")


if __name__ == "__main__":
    main()
