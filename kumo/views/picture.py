import argparse
import pathlib
import sys

import klayout.lay as lay

from kumo import kit
from kumo.files import OutputError, folder, write_whole


def picture(gds, png, layer_properties, width=600, height=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    write_whole(png, writer=lambda temporary: view.save_image(temporary, width, height))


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
        out = folder(args.out, "--out")
    except (kit.KitError, OutputError) as error:
        sys.exit(f"picture: {error}")
    for gds in args.gds:
        png = out / (pathlib.Path(gds).stem + ".png")
        picture(gds, png, layer_properties)
        print(f"picture: {png}")


if __name__ == "__main__":
    main()
