import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import klayout.db as db

from kumo import kit
from kumo.files import OutputError, Outputs, folder
from kumo.tech import LAYERS
from kumo.topology import CELLS

SCRIPT = pathlib.Path(__file__).resolve().parents[2] / "scripts" / "lef.tcl"
RUNS = "build/magic"                  # Magic's run folders, a cell each
BLOCKS = {"MACRO", "PIN", "PORT", "OBS", "END"}


class LefError(ValueError):
    """A LEF that Magic did not write, or that does not hold the cell of the topology table."""


def read_lef(text):
    """Macro name, SIZE and each pin's direction, use and layers from one-macro LEF text."""
    found = {"macro": None, "size": None, "pins": {}, "complete": False}
    pin = layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        keyword = words[0]
        if keyword not in BLOCKS and not line.endswith(";"):
            raise LefError(f"line {number}: cannot read {raw.strip()!r}")
        if keyword == "MACRO":
            if found["macro"] is not None or len(words) != 2:
                raise LefError(f"line {number}: a second or unnamed MACRO")
            found["macro"] = words[1]
        elif keyword == "SIZE":
            try:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                found["size"] = (float(words[1]), float(words[3]))
            except ValueError:
                raise LefError(f"line {number}: cannot read the SIZE {raw.strip()!r}") from None
        elif keyword == "PIN":
            pin = words[1] if len(words) == 2 else None
            if pin is None or pin in found["pins"]:
                raise LefError(f"line {number}: a repeated or unnamed PIN")
            found["pins"][pin] = {"direction": None, "use": None, "layers": set()}
        elif keyword in ("DIRECTION", "USE") and pin:
            found["pins"][pin][keyword.lower()] = words[1].lower() if len(words) > 1 else None
        elif keyword == "LAYER" and pin:
            layer = words[1]
        elif keyword in ("RECT", "POLYGON") and pin:
            if layer is None:
                raise LefError(f"line {number}: {keyword} before any LAYER of pin {pin}")
            found["pins"][pin]["layers"].add(layer)
        elif keyword == "END":
            if words[1:] == ["LIBRARY"]:
                found["complete"] = True
            elif pin and words[1:] == [pin]:
                pin = layer = None
    return found


def check_lef(found, cell, name, size_um):
    """Every problem of a LEF against the topology table's pins and the layout's prBoundary."""
    problems = []
    if not found["complete"]:
        problems.append("no END LIBRARY, so the file is cut short")
    if found["macro"] != name:
        problems.append(f"MACRO is {found['macro']!r}, not {name!r}")
    if found["size"] is None or any(abs(a - b) > 0.0005 for a, b in zip(found["size"], size_um)):
        problems.append(f"SIZE is {found['size']}, not the prBoundary's {size_um}")
    expected = {pin: (direction, use) for pin, direction, use in cell.pins}
    for pin, (direction, use) in expected.items():
        if pin not in found["pins"]:
            problems.append(f"no PIN {pin}")
            continue
        seen = found["pins"][pin]
        if (seen["direction"], seen["use"]) != (direction, use):
            problems.append(f"PIN {pin} is {seen['direction']} {seen['use']}, not {direction} {use}")
        if seen["layers"] != {"Metal1"}:
            problems.append(f"PIN {pin} is drawn on {sorted(seen['layers']) or 'no layer'}, not on Metal1 alone")
    for pin in found["pins"]:
        if pin not in expected:
            problems.append(f"PIN {pin} is not a port of {cell.name}")
    return problems


def without_poly(text):
    """Magic puts an input's gate poly into its pin. Routers reach the pins on Metal1 only,
    so the GatPoly rectangles are dropped, as in the kit's own LEF."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split() or [""]
        if words[0] == "LAYER":
            skipping = words[1:2] == ["GatPoly"]
        elif words[0] not in ("RECT", "POLYGON"):
            skipping = False
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def boundary(gds, name):
    """The layout of a GDS file, its cell `name` and the box of that cell's prBoundary."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: KLayout cannot read it ({error})") from None
    top = layout.cell(name)
    if top is None:
        raise LefError(f"{gds}: no cell {name}")
    return layout, top, db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()


def read_layout(gds, cell, name=None):
    """Size of the prBoundary in um, after checking that every label of the layout names a port."""
    name = name or cell.name
    layout, top, box = boundary(gds, name)
    if box.empty():
        raise LefError(f"{gds}: cell {name} has no prBoundary")

    # Magic makes a port of every label, and a stray one ends up merged into a pin of the table
    labels = set()
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        labels.update(found.shape().text_string for found in shapes.each())
    stray = sorted(labels - set(cell.ports))
    if stray:
        raise LefError(f"{gds}: cell {name} labels {' '.join(stray)}, which {cell.name} has no port for "
                       f"(ports: {' '.join(cell.ports)})")
    return (round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))


STARTED = "lef.tcl: technology "
COMPLAINT = re.compile(r"error|could not|couldn't|cannot|no such|not found", re.IGNORECASE)


def magic_error(log):
    """The lines of a Magic log that tell most about its failure: the script's own refusal, then
    Magic's first complaint before it, or else the last line."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    refusals = [line for line in lines if line.startswith("lef.tcl:") and not line.startswith(STARTED)]
    complaints = [line for line in lines if COMPLAINT.search(line) and not line.startswith("lef.tcl:")]
    if not any(line.startswith(STARTED) for line in lines) and lines:
        refusals = ["Magic never ran scripts/lef.tcl, so its magicrc stopped it"]
    telling = refusals[-1:] + complaints[:1]
    return "; ".join(telling or lines[-1:] or ["(Magic printed nothing)"])


def magic_lef(name, gds, pins, runs, block=False):
    """Raw LEF text of one cell by Magic's `lef write` through scripts/lef.tcl, and Magic's log.

    Magic runs in `runs`/NAME, where its log stays for a failed run to point at.
    """
    place = folder(pathlib.Path(runs) / name, "--runs")
    log = place / f"{name}.magic.log"
    raw = place / f"{name}.lef"
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, CELL=name, GDS=str(pathlib.Path(gds).resolve()), OUT=str(raw), KIT=kit.KIT,
                       PORTS=" ".join(pin for pin, _, _ in pins),
                       DIRECTIONS=" ".join(direction for _, direction, _ in pins),
                       USES=" ".join(use for _, _, use in pins), BLOCK="1" if block else "0")
    command = [os.environ.get("MAGIC", "magic"), "-dnull", "-noconsole", "-rcfile", str(kit.path("magicrc")),
               str(SCRIPT)]
    try:
        with open(log, "w") as record:
            status = subprocess.call(command, env=environment, cwd=place, stdin=subprocess.DEVNULL,
                                     stdout=record, stderr=subprocess.STDOUT)
    except OSError as error:
        raise LefError(f"cannot run {command[0]}: {error.strerror}") from None
    record = log.read_text(errors="replace")
    if status != 0:
        raise LefError(f"{name}: Magic exited {status}: {magic_error(record)} (log {log})")
    if not raw.is_file():
        raise LefError(f"{name}: Magic wrote no LEF: {magic_error(record)} (log {log})")
    return raw.read_text(), record


def lef_text(cell, gds, size, name=None, runs=RUNS):
    """LEF text of one cell by Magic, checked against the table, and Magic's log."""
    name = name or cell.name
    text, record = magic_lef(name, gds, cell.pins, runs)
    text = without_poly(text)
    problems = check_lef(read_lef(text), cell, name, size)
    if problems:
        raise LefError(f"{name}: " + "; ".join(problems))
    header = f"# {name}: written by kumo.views.lef (Magic lef write, scripts/lef.tcl) from the built GDS\n"
    return header + text, record


def read_layout_box(gds, name):
    """Size of a macro's prBoundary in um, which must start at the origin."""
    layout, _, box = boundary(gds, name)
    if box.empty() or box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds}: cell {name} has no prBoundary from the origin")
    return (round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))


BLOCK_LAYERS = {"Metal2", "Metal3", "Metal4"}


def block_pins(ports):
    """(name, direction, use) of a macro's ports: supplies by name, WL[i] out, every other one in."""
    found = []
    for name in ports:
        if name == "VDD":
            found.append((name, "inout", "power"))
        elif name == "VSS":
            found.append((name, "inout", "ground"))
        elif name.startswith("WL["):
            found.append((name, "output", "signal"))
        else:
            found.append((name, "input", "signal"))
    return found


def block_lef_text(name, gds, pins, size, runs=RUNS):
    """LEF text of a macro by Magic's `lef write -hide`, each pin on one of its upper metals, and
    Magic's log."""
    text, record = magic_lef(name, gds, pins, runs, block=True)
    found = read_lef(text)
    problems = []
    if not found["complete"]:
        problems.append("no END LIBRARY, so the file is cut short")
    if found["macro"] != name:
        problems.append(f"MACRO is {found['macro']!r}, not {name!r}")
    if found["size"] is None or any(abs(a - b) > 0.0005 for a, b in zip(found["size"], size)):
        problems.append(f"SIZE is {found['size']}, not the prBoundary's {size}")
    expected = {pin: (direction, use) for pin, direction, use in pins}
    for pin, (direction, use) in expected.items():
        seen = found["pins"].get(pin)
        if seen is None:
            problems.append(f"no PIN {pin}")
        elif (seen["direction"], seen["use"]) != (direction, use):
            problems.append(f"PIN {pin} is {seen['direction']} {seen['use']}, not {direction} {use}")
        elif len(seen["layers"]) != 1 or not seen["layers"] <= BLOCK_LAYERS:
            problems.append(f"PIN {pin} is drawn on {sorted(seen['layers']) or 'no layer'}, not on one of "
                            f"{', '.join(sorted(BLOCK_LAYERS))}")
    problems += [f"PIN {pin} is no port of {name}" for pin in found["pins"] if pin not in expected]
    if problems:
        raise LefError(f"{name}: " + "; ".join(problems))
    header = f"# {name}: written by kumo.views.lef (Magic lef write -hide, scripts/lef.tcl) from the built GDS\n"
    return header + text, record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF of each slice by Magic from its built GDS.")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the topology table)")
    parser.add_argument("--gds", required=True, help="folder of the built GDS files")
    parser.add_argument("--out", required=True, help="folder of the LEF files")
    parser.add_argument("--runs", default=RUNS, help="folder of Magic's run folders, where its logs stay")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        sys.exit(f"lef: not in the topology table: {' '.join(unknown)}")
    missing = [name for name in names if not pathlib.Path(args.gds, f"{name}.gds").is_file()]
    if missing:
        sys.exit(f"lef: no GDS in {args.gds} for {' '.join(missing)}")

    start = time.monotonic()
    try:
        kit.path("magicrc")
        sizes = {name: read_layout(pathlib.Path(args.gds, f"{name}.gds"), CELLS[name]) for name in names}
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            targets = {name: (outputs.target(out / f"{name}.lef"), outputs.target(out / f"{name}.magic.log"))
                       for name in names}
            for count, name in enumerate(names, 1):
                text, log = lef_text(CELLS[name], pathlib.Path(args.gds, f"{name}.gds"), sizes[name], runs=args.runs)
                outputs.add(targets[name][0], text)
                outputs.add(targets[name][1], log)
                print(f"[lef {count}/{len(names)} {time.monotonic() - start:.1f} s] {name}")
            outputs.commit()
    except (kit.KitError, LefError, OutputError) as error:
        sys.exit(f"lef: {error}")
    print(f"lef: {len(names)} LEF files in {out}")


if __name__ == "__main__":
    main()
