import argparse
import collections
import concurrent.futures
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kumo import kit
from kumo.files import OutputError, folder, write_whole
from kumo.floorplan import HEADER, VDD, VDDV, VSS
from kumo.slices.edge import EDGE_INSET, TAP_VDDV_FROM, WIDTH_SITES
from kumo.slices.template import HEIGHT, SITE
from kumo.tech import DBU_UM, LAYERS
from kumo.tiler import STRAP_WIDTH
from kumo.views.block import MACROS

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
DRC_PASSED = "KLayout DRC Check Passed"

# NEIGHBOURS from the kit, of different kinds; the VSS rail of sg13g2_nor3_2 runs 5 nm past its boundary
NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nor3_2", "sg13g2_fill_1", "sg13g2_tielo", "sg13g2_dfrbpq_1")
SIDES = ("left", "right", "bottom", "top")
FACINGS = (VSS, VDD)       # the neighbour's rail on the macro's VSS row lines
CORNER = 4 * SITE          # top and bottom rows run this far past each corner

# TRACED LAYERS, metal only
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
NUMBERS = {**LAYERS, "Via4": (66, 0), "Metal5": (67, 0)}

# VDDV of the macro, at the tiler's columns: the strap over the tap and the end caps' top rails
STRAP_X = WIDTH_SITES[HEADER] * SITE + TAP_VDDV_FROM + STRAP_WIDTH // 2
ENDCAP_RAIL_FROM_RIGHT = EDGE_INSET + SITE // 2


class AbutmentError(RuntimeError):
    """An input that the check cannot read or use, named with its file."""


class DrcError(RuntimeError):
    """A DRC run that left no report that can be read."""


def um(point):
    return f"({point.x * DBU_UM:.3f}, {point.y * DBU_UM:.3f}) um"


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise AbutmentError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "unknown error"
        raise AbutmentError(f"{path}: KLayout cannot read it as a layout ({reason})") from None
    if round(layout.dbu, 6) != DBU_UM:
        raise AbutmentError(f"{path}: database unit {layout.dbu:g} um, not {DBU_UM:g} um")
    return layout


def boundary(layout, cell):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()


def texts(layout, cell, layer):
    """(string, point) of each text of the cell itself on `layer`."""
    found = []
    for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
        if shape.is_text():
            found.append((shape.text_string, db.Point(shape.text.x, shape.text.y)))
    return found


@dataclass
class Neighbour:
    cell: db.Cell
    width: int
    labels: list                  # (net, point) of its Metal1 texts


@dataclass
class Kit:
    path: Path
    layout: db.Layout
    cells: dict


def read_kit():
    path = kit.root() / kit.KIT / KIT_GDS
    if not path.is_file():
        raise AbutmentError(f"PDK_ROOT={kit.root()} has no {kit.KIT}/{KIT_GDS}")
    layout = read_layout(path)
    cells = {}
    for name in NEIGHBOURS:
        cell = layout.cell(name)
        if cell is None:
            raise AbutmentError(f"{path}: no cell {name}")
        box = boundary(layout, cell)
        if box.empty() or box.left != 0 or box.bottom != 0 or box.height() != HEIGHT or box.width() % SITE:
            raise AbutmentError(f"{path}: {name} has no prBoundary of whole {SITE * DBU_UM:g} by "
                                f"{HEIGHT * DBU_UM:g} um sites from the origin")
        labels = texts(layout, cell, "Metal1.text")
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
        for net in (VDD, VSS):
            if net not in [text for text, _ in labels]:
                raise AbutmentError(f"{path}: {name} has no {net} label on Metal1")
        for text, point in labels:
            if metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty():
                raise AbutmentError(f"{path}: the {text} label of {name} at {um(point)} lies on no Metal1")
        cells[name] = Neighbour(cell, box.width(), labels)
    return Kit(path, layout, cells)


@dataclass
class Macro:
    path: Path
    layout: db.Layout
    cell: db.Cell
    width: int
    height: int
    marks: list                   # (net, layer, point) where the macro's supplies are known

    @property
    def name(self):
        return self.cell.name


def read_macro(path, name, gated=True):
    """The macro's cell, with its supplies marked: VDD and VSS at its Metal4 labels, the logic's supply
    at the tiler's VDDV strap and at each end cap's top rail."""
    layout = read_layout(path)
    cell = layout.cell(name)
    if cell is None:
        raise AbutmentError(f"{path}: no cell {name}")
    box = boundary(layout, cell)
    if box.empty() or box.left != 0 or box.bottom != 0:
        raise AbutmentError(f"{path}: cell {name} has no prBoundary from the origin")
    if box.height() % HEIGHT or box.width() % SITE:
        raise AbutmentError(f"{path}: cell {name} is {box.width() * DBU_UM:g} x {box.height() * DBU_UM:g} um, "
                            f"not whole {SITE * DBU_UM:g} um sites by {HEIGHT * DBU_UM:g} um rows")
    marks = []
    labels = texts(layout, cell, "Metal4.text")
    for net in (VDD, VSS):
        points = [point for text, point in labels if text == net]
        if not points:
            raise AbutmentError(f"{path}: cell {name} has no {net} label on Metal4")
        marks += [(net, "Metal4", point) for point in points]
    logic = VDDV if gated else VDD
    marks.append((logic, "Metal2", db.Point(STRAP_X, HEIGHT // 2)))
    for line in range(HEIGHT, box.height() + 1, 2 * HEIGHT):
        marks.append((logic, "Metal1", db.Point(box.width() - ENDCAP_RAIL_FROM_RIGHT, line)))
    macro = Macro(Path(path), layout, cell, box.width(), box.height(), marks)
    for net, layer, point in marks:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*NUMBERS[layer])))
        if region.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty():
            raise AbutmentError(f"{path}: cell {name} has no {layer} at {um(point)}, where the tiler puts {net}")
    return macro


# ARRANGEMENTS
@dataclass
class Arrangement:
    side: str
    facing: str
    layout: db.Layout
    top: db.Cell
    macro: db.Cell
    marks: list
    labels: list = field(default_factory=list)     # (net, point) of the neighbours' labels

    @property
    def name(self):
        return f"{self.side}-{self.facing.lower()}"

    def place(self, neighbour, cell, x, bottom, flipped, mirrored):
        """A kit cell with its boundary from x in the row from `bottom`; flipped puts its VDD rail at the
        bottom, mirrored turns it about its vertical axis."""
        orientation = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                       (False, True): db.Trans.M90, (True, True): db.Trans.R180}[flipped, mirrored]
        trans = db.Trans(orientation, x + (neighbour.width if mirrored else 0), bottom + (HEIGHT if flipped else 0))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        self.labels += [(net, trans * point) for net, point in neighbour.labels]
        return neighbour.width


def arrange(macro, kit_cells, side, facing):
    """Kit rows of the CoreSite against one side of the macro, on the macro's row lines.

    With `facing` VSS the neighbour's VSS rail lies on the macro's VSS row lines, as in a block that
    places the macro's origin on a VSS row line; with VDD the rows are mirrored about x.
    """
    layout = db.Layout()
    layout.dbu = DBU_UM
    own = layout.create_cell(macro.name)
    own.copy_tree(macro.cell)
    cells = {}
    for name in NEIGHBOURS:
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(kit_cells.cells[name].cell)
    top = layout.create_cell(f"abut_{side}_{facing.lower()}")
    top.insert(db.CellInstArray(own.cell_index(), db.Trans()))
    arrangement = Arrangement(side, facing, layout, top, own, macro.marks)

    def flipped(row):
        return (row % 2 == 1) == (facing == VSS)

    def put(name, x, row, mirrored):
        return arrangement.place(kit_cells.cells[name], cells[name], x, row * HEIGHT, flipped(row), mirrored)

    # The cell next to the macro changes from row to row and is mirrored in odd rows, so that over 16
    # rows and both facings each kind meets the edge with both of its sides and in both flips.
    if side in ("left", "right"):
        for row in range(macro.height // HEIGHT):
            order = [NEIGHBOURS[(row + step) % len(NEIGHBOURS)] for step in range(len(NEIGHBOURS))]
            mirrored = row % 2 == 1
            x = macro.width if side == "right" else 0
            for name in order:
                if side == "right":
                    x += put(name, x, row, mirrored)
                else:
                    x -= kit_cells.cells[name].width
                    put(name, x, row, mirrored)
    else:
        row = -1 if side == "bottom" else macro.height // HEIGHT
        x, step = -CORNER, 0
        while x < macro.width + CORNER:
            x += put(NEIGHBOURS[step % len(NEIGHBOURS)], x, row, step // len(NEIGHBOURS) % 2 == 1)
            step += 1
    return arrangement


def arrangements(macro, kit_cells):
    return [arrange(macro, kit_cells, side, facing) for side in SIDES for facing in FACINGS]


# METAL TRACE
@dataclass(frozen=True)
class Join:
    neighbour: frozenset          # the neighbour's nets in the group
    macro: frozenset              # the macro's supplies in the group
    count: int                    # neighbour shapes that meet the macro's in the group
    place: db.Point               # where the first of them meets it


def groups(arrangement):
    """The macro's supplies of each group of connected metal that holds two or more, and a Join of
    each group in which a neighbour's shape meets a shape of the macro."""
    layout, top = arrangement.layout, arrangement.top
    # The extractor runs flat on regions of its own, because one made from the layout extracts each kit
    # cell as a circuit of its own, and the ids of nets in different circuits collide.
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    regions = {}
    for name in METALS + VIAS:
        regions[name] = db.Region(top.begin_shapes_rec(layout.layer(*NUMBERS[name])))
        extractor.register(regions[name], name)
    for name in METALS + VIAS:
        extractor.connect(regions[name])
    for via, below, above in zip(VIAS, METALS, METALS[1:]):
        extractor.connect(regions[below], regions[via])
        extractor.connect(regions[via], regions[above])
    extractor.extract_netlist()

    def group(layer, point):
        net = extractor.probe_net(regions[layer], point)
        return None if net is None else net.cluster_id

    supplies, marked = collections.defaultdict(set), {}
    for net, layer, point in arrangement.marks:
        found = group(layer, point)
        if found is None:
            raise AbutmentError(f"{arrangement.name}: no {layer} at {um(point)}, where the macro's {net} is marked")
        supplies[found].add(net)
        marked.setdefault(found, point)
    neighbours = collections.defaultdict(set)
    for net, point in arrangement.labels:
        found = group("Metal1", point)
        if found is None:
            raise AbutmentError(f"{arrangement.name}: the neighbour's {net} label at {um(point)} lies on no Metal1")
        neighbours[found].add(net)

    # CONTACTS of neighbour shapes with the macro's, by group
    contacts = {}
    for name in METALS + VIAS:
        number = layout.layer(*NUMBERS[name])
        own = db.Region(arrangement.macro.begin_shapes_rec(number))
        shapes = top.begin_shapes_rec(number)
        shapes.unselect_cells([arrangement.macro.cell_index()])
        for polygon in db.Region(shapes).merged().interacting(own).each():
            found = group(name, next(polygon.each_point_hull()))
            place = (db.Region(polygon).sized(5) & own).bbox().center()
            count, first = contacts.get(found, (0, place))
            contacts[found] = (count + 1, first)

    shorts = [(frozenset(nets), marked[found]) for found, nets in supplies.items() if len(nets) > 1]
    joins = [Join(frozenset(neighbours.get(found, ())), frozenset(supplies.get(found, ())), count, place)
             for found, (count, place) in contacts.items()]
    return shorts, joins


def allowed(net, side):
    """The macro's supplies that a neighbour's net may join on `side`."""
    if net == VSS:
        return {VSS}
    if net == VDD and side == "left":
        return {VDD}
    return set()


def trace(arrangement):
    """Joins of the arrangement's metal that the rules forbid, one line each.

    A neighbour's VSS may join the macro's VSS, and its VDD the header's VDD at the left edge only.
    Every other join of a neighbour's shape to the macro's fails, as does a group that holds two of
    the macro's supplies.
    """
    shorts, joins = groups(arrangement)
    findings = []

    def report(text, count, place):
        more = f" and {count - 1} more" if count > 1 else ""
        findings.append(f"{text} at {um(place)}{more}")

    for nets, place in shorts:
        report(f"the macro's {' and '.join(sorted(nets))} are one group", 1, place)
    for join in joins:
        if not join.neighbour:
            report(f"an unlabelled neighbour shape meets {describe(join.macro)}", join.count, join.place)
        for net in sorted(join.neighbour):
            if not join.macro:
                report(f"a neighbour's {net} meets {describe(join.macro)}", join.count, join.place)
            elif join.macro - allowed(net, arrangement.side):
                forbidden = " and ".join(sorted(join.macro - allowed(net, arrangement.side)))
                report(f"a neighbour's {net} joins the macro's {forbidden}", join.count, join.place)
    return findings


def describe(nets):
    return f"the macro's {' and '.join(sorted(nets))}" if nets else "a shape of the macro on none of its supplies"


# KIT DRC
def first_place(value):
    found = re.search(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)", value or "")
    return (float(found.group(1)), float(found.group(2))) if found else None


def read_report(path, top):
    """{rule: (count, first place in um)} of a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"{path}: not a KLayout report database ({error})") from None
    except OSError as error:
        raise DrcError(f"{path}: cannot read it ({error.strerror or error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise DrcError(f"{path}: not a KLayout report database (no items element)")
    named = (root.findtext("top-cell") or "").strip()
    if named != top:
        raise DrcError(f"{path}: a report of cell {named or 'none'}, not of {top}")
    violations = {}
    for item in items:
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise DrcError(f"{path}: an item names no rule")
        count, place = violations.get(rule, (0, first_place(item.findtext("values/value"))))
        violations[rule] = (count + 1, place)
    return violations


def drc_script():
    path = kit.root() / kit.KIT / DRC_SCRIPT
    if not path.is_file():
        raise AbutmentError(f"PDK_ROOT={kit.root()} has no {kit.KIT}/{DRC_SCRIPT}")
    return path


def drc(gds, top, run_dir, script):
    """The rules that the kit's DRC finds violated in cell `top` of `gds`; raises DrcError if the run
    leaves no report, or a report that cannot be read, or neither a pass nor a violation."""
    run_dir = Path(run_dir)
    try:
        if run_dir.is_dir():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
    except OSError as error:
        raise DrcError(f"{run_dir}: cannot make the run folder ({error.strerror or error})") from None
    command = [sys.executable, str(script), f"--path={Path(gds).resolve()}", f"--topcell={top}",
               f"--run_dir={run_dir.resolve()}", "--mp=1", "--no_density"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (run_dir / "run_drc.out").write_text(output)
    last = output.strip().splitlines()[-1].strip() if output.strip() else "no output"
    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"{run_dir}: run_drc.py left {len(reports)} .lyrdb reports, not one "
                       f"(exit {result.returncode}: {last})")
    violations = read_report(reports[0], top)
    if not violations and (result.returncode != 0 or DRC_PASSED not in output):
        raise DrcError(f"{reports[0]}: no violation, but run_drc.py did not pass (exit {result.returncode}: {last})")
    return violations


# RESULTS
@dataclass
class Result:
    name: str
    findings: list                # of the metal trace
    violations: dict = None       # rule: (count, first place), once DRC has run
    problem: str = ""             # why DRC could not run

    @property
    def failed(self):
        return bool(self.findings or self.violations or self.problem or self.violations is None)

    def line(self):
        if self.problem:
            checked = f"drc cannot run: {self.problem}"
        elif self.violations is None:
            checked = "drc not run"
        elif self.violations:
            rules = [f"{rule} ({count} from {place[0]:g}, {place[1]:g} um)" if place else f"{rule} ({count})"
                     for rule, (count, place) in sorted(self.violations.items())]
            checked = "drc " + ", ".join(rules)
        else:
            checked = "drc clean"
        traced = "; ".join(self.findings) if self.findings else "clean"
        return f"{self.name}: {checked}; trace {traced}"


def verdict(results):
    """(passed, summary) of every arrangement's result.

    A neighbour whose VSS lies on the macro's VSS row lines is a legal placement and must be clean. One
    whose VDD lies there puts the macro on a VDD row line, which the wrapper must never do, and the
    checks must catch it. A DRC that did not run fails either way.
    """
    unrun = [result.name for result in results if result.problem or result.violations is None]
    dirty = [result.name for result in results if result.name.endswith("-vss") and result.failed]
    missed = [result.name for result in results if result.name.endswith("-vdd") and not result.failed]
    wrong = [f"{name} (drc did not run)" for name in unrun] + \
        [f"{name} (not clean)" for name in dirty if name not in unrun] + [f"{name} (not caught)" for name in missed]
    if wrong:
        return False, f"{len(wrong)} of {len(results)} arrangements fail: {', '.join(wrong)}"
    return True, (f"{len(results)} arrangements as expected: every neighbour on a VSS row line clean in the kit's "
                  f"DRC and the metal trace, every one on a VDD row line caught")


def check(macro, out, workers=1, script=None, say=print):
    """Build, write and check every arrangement; the results in the order of the arrangements."""
    script = script or drc_script()
    kit_cells = read_kit()
    start = time.monotonic()
    built = arrangements(macro, kit_cells)
    results = {}
    paths = {}
    for arrangement in built:
        results[arrangement.name] = Result(arrangement.name, trace(arrangement))
        path = out / f"{arrangement.top.name}.gds"
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        write_whole(path, writer=lambda temporary, layout=arrangement.layout: layout.write(temporary, options))
        paths[arrangement.name] = (path, arrangement.top.name)

    def run(name):
        path, top = paths[name]
        try:
            results[name].violations = drc(path, top, out / "drc" / top, script)
        except DrcError as error:
            results[name].problem = str(error)
        return results[name]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for count, result in enumerate(pool.map(run, list(paths)), 1):
            say(f"[abutment {count}/{len(paths)} {time.monotonic() - start:.1f} s] {result.line()}")
    return [results[arrangement.name] for arrangement in built]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place kit rows against the four sides of the macro in both flips, "
                                                 "and run the kit's DRC and a metal-only trace of the supplies.")
    parser.add_argument("--gds", required=True, help="GDS file of the macro")
    parser.add_argument("--cell", required=True, help=f"macro ({', '.join(MACROS)})")
    parser.add_argument("--out", required=True, help="folder of the arrangements and their DRC runs")
    parser.add_argument("--workers", type=int, default=1, help="DRC runs at once, one core each")
    args = parser.parse_args(argv)
    if args.workers < 1:
        sys.exit(f"abutment: --workers {args.workers}: at least one is needed")
    if args.cell not in MACROS:
        sys.exit(f"abutment: no macro {args.cell} ({', '.join(MACROS)})")
    start = time.monotonic()
    try:
        script = drc_script()
        macro = read_macro(args.gds, args.cell, gated=MACROS[args.cell][1])
        out = folder(args.out, "--out")
        results = check(macro, out, args.workers, script)
    except (AbutmentError, kit.KitError, OutputError) as error:
        sys.exit(f"abutment: {error}")
    passed, summary = verdict(results)
    summary = f"abutment: {args.cell}: {summary} ({time.monotonic() - start:.0f} s)"
    if not passed:
        sys.exit(summary)
    print(summary)


if __name__ == "__main__":
    main()
