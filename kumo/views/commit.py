import argparse
import pathlib
import shutil
import sys

from kumo.char.models import ModelError, corners as limit_corners
from kumo.char.quality import CORNERS
from kumo.files import OutputError, Outputs
from kumo.topology import CELLS

# VIEWS: built folder, committed folder, file ending
VIEWS = (("cells", "cells", ".spice"), ("verilog", "verilog", ".v"), ("lef", "lef", ".lef"))
RESULTS = ("results", "doc/results")
LIBERTY = ("lib", "lib")
SIZES = ("sizes", "spec")
STUDY = ("effort_{corner}.csv", "effort_kit_{corner}.csv", "effort_delays_{corner}.csv")
BENCHES = ("entry.csv", "wlcap.csv", "address.csv")
MACRO_VIEWS = ("macro", "macro", (".spice", ".v", ".lef"))
ROUTED = (("wrap/kumo_decoders.v", "flow/kumo_wrap/kumo_decoders.v"), ("results/wrap.csv", "doc/results/wrap.csv"))


def commit(built, root, names, corners=(), libraries=(), sizes=(), routed=False, study=(), benches=(), macros=()):
    """Copy every built view of `names`, the quality table of each of `corners`, the Liberty of each
    of `libraries`, the sizes file of each specification in `sizes`, with `routed` the routed block's
    decoders and report, the effort tables and plot of each corner of `study` with the tau table, and
    the tables of `benches` and the views of `macros`, over the committed ones, or nothing if any is missing or cannot be written."""
    pairs = [(pathlib.Path(built, source, name + ending), pathlib.Path(root, target, name + ending))
             for source, target, ending in VIEWS for name in names]
    pairs += [(pathlib.Path(built, SIZES[0], f"{name}.sizes.toml"), pathlib.Path(root, SIZES[1], f"{name}.sizes.toml"))
              for name in sizes]
    pairs += [(pathlib.Path(built, LIBERTY[0], f"kumo_{corner}.lib"),
               pathlib.Path(root, LIBERTY[1], f"kumo_{corner}.lib")) for corner in libraries]
    pairs += [(pathlib.Path(built, RESULTS[0], f"quality_{corner}{ending}"),
               pathlib.Path(root, RESULTS[1], f"quality_{corner}{ending}"))
              for corner in corners for ending in (".csv", ".rst")]
    pairs += [(pathlib.Path(built, source), pathlib.Path(root, target)) for source, target in (ROUTED if routed else ())]
    pairs += [(pathlib.Path(built, RESULTS[0], name.format(corner=corner)),
               pathlib.Path(root, RESULTS[1], name.format(corner=corner))) for corner in study for name in STUDY]
    pairs += [(pathlib.Path(built, "plots", f"effort_{corner}.svg"),
               pathlib.Path(root, "doc", "pictures", f"effort_{corner}.svg")) for corner in study]
    pairs += [(pathlib.Path(built, RESULTS[0], name), pathlib.Path(root, RESULTS[1], name)) for name in benches]
    source, target, endings = MACRO_VIEWS
    pairs += [(pathlib.Path(built, source, name + ending), pathlib.Path(root, target, name + ending))
              for name in macros for ending in endings]
    if study:
        pairs.append((pathlib.Path(built, RESULTS[0], "effort_tau.csv"),
                      pathlib.Path(root, RESULTS[1], "effort_tau.csv")))
    missing = [str(source) for source, _ in pairs if not source.is_file() or source.stat().st_size == 0]
    if missing:
        raise OutputError(f"not rebuilt, so nothing was copied: {' '.join(missing)}")
    with Outputs() as outputs:
        for source, target in pairs:
            outputs.folder(target.parent, "--to")
            outputs.add(target, writer=lambda path, source=source: shutil.copyfile(source, path))
        return outputs.commit()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the built schematics, Verilog, LEF, Liberty, quality "
                                                 "tables, sizes, the routed block's decoders and report, and the "
                                                 "effort tables and plots over the committed ones.")
    parser.add_argument("--built", required=True, help="the build folder")
    parser.add_argument("--to", required=True, help="the project's root")
    args = parser.parse_args(argv)
    try:
        corners = limit_corners(pathlib.Path(args.to) / "signoff" / "kumo.limits.toml")
        copied = commit(args.built, args.to, list(CELLS), CORNERS, list(corners), ["kumo_dec4x16"], routed=True,
                        study=list(corners), benches=BENCHES, macros=["kumo_dec4x16", "kumo_dec4x16_ungated"])
    except (OutputError, ModelError) as error:
        sys.exit(f"views: {error}")
    print(f"views: {len(copied)} files copied")


if __name__ == "__main__":
    main()
