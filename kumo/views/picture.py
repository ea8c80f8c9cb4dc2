import argparse
import pathlib
import sys

import klayout.lay as lay

from kumo import kit
from kumo.files import OutputError, Outputs


def picture(gds, layer_properties, width=600, height=900):
    """A writer of the PNG of a GDS in the kit's colours, for Outputs.add."""
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    return lambda path: view.save_image(path, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw PNG pictures of built slices in the kit's layer colours.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True, help="folder of the pictures")
    args = parser.parse_args(argv)
    missing = [gds for gds in args.gds if not pathlib.Path(gds).is_file()]
    if missing:
        sys.exit(f"picture: no such GDS file: {' '.join(missing)}")
    try:
        layer_properties = kit.path("layer_properties")
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            targets = [outputs.target(out / (pathlib.Path(gds).stem + ".png")) for gds in args.gds]
            for gds, png in zip(args.gds, targets):
                outputs.add(png, writer=picture(gds, layer_properties))
            written = outputs.commit()
    except (kit.KitError, OutputError) as error:
        sys.exit(f"picture: {error}")
    except RuntimeError as error:
        sys.exit(f"picture: KLayout cannot read a GDS ({error})")
    print(f"picture: {' '.join(map(str, written))}")


if __name__ == "__main__":
    main()
