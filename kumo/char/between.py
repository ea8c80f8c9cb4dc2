import bisect
import csv
import io
import pathlib
import sys
from dataclasses import dataclass

from kumo import kit
from kumo.char import liberty, models
from kumo.char.decks import MeasurementError
from kumo.char.extracted import NetlistError, read_netlist
from kumo.char.nldm import (LEGAL, SLEW_FACTORS, UNIT_CELL, CharError, Grid, arcs_of, drive_of, point_tables,
                            side_name, slowest, table_deck)
from kumo.char.runner import Pool, Run, RunError, bench_parser, parsed
from kumo.files import OutputError, Outputs, folder, write_whole
from kumo.topology import CELLS

TOLERANCE = 0.05                  # of the simulated figure,
FLOOR = 2e-12                     # or this, whichever is larger
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PLACES = ("centre", "slew", "load")
COLUMNS = ("corner", "cell", "pin", "table", "slew_ns", "load_pf", "ngspice_ps", "liberty_ps", "error_pct",
           "allowed_ps", "verdict")


class BetweenError(ValueError):
    """A library or a run that gives no comparison between the index points, named in one line."""


# INTERPOLATION as OpenSTA reads a table inside its index

def interval(index, value, where):
    if not index[0] <= value <= index[-1]:
        raise BetweenError(f"{where}: {value:g} lies outside the index from {index[0]:g} to {index[-1]:g}")
    return min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)


def bilinear(slews, loads, rows, slew, load, where="table"):
    i, j = interval(slews, slew, f"{where} slew"), interval(loads, load, f"{where} load")
    s = (slew - slews[i]) / (slews[i + 1] - slews[i])
    c = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - s) * (1 - c) * rows[i][j] + (1 - s) * c * rows[i][j + 1]
            + s * (1 - c) * rows[i + 1][j] + s * c * rows[i + 1][j + 1])


def middles(index):
    return tuple((low + high) / 2 for low, high in zip(index, index[1:]))


def allowed(simulated):
    return max(TOLERANCE * abs(simulated), FLOOR)


@dataclass(frozen=True)
class Point:
    corner: str
    cell: str
    pin: str
    table: str
    slew: float                   # s
    load: float                   # F
    simulated: float              # s
    tabled: float                 # s, interpolated

    @property
    def error(self):
        return self.tabled - self.simulated

    @property
    def allowance(self):
        return allowed(self.simulated)

    @property
    def passed(self):
        return abs(self.error) <= self.allowance

    def row(self):
        return {"corner": self.corner, "cell": self.cell, "pin": self.pin, "table": self.table,
                "slew_ns": f"{self.slew * 1e9:.6g}", "load_pf": f"{self.load * 1e12:.6g}",
                "ngspice_ps": f"{self.simulated * 1e12:.6g}", "liberty_ps": f"{self.tabled * 1e12:.6g}",
                "error_pct": f"{100 * self.error / self.simulated:.3f}",
                "allowed_ps": f"{self.allowance * 1e12:.4g}", "verdict": "pass" if self.passed else "miss"}

    def describe(self):
        return (f"{self.cell} {self.pin} {self.table} at {self.corner}, {self.slew * 1e9:.4g} ns and "
                f"{self.load * 1e15:.4g} fF: ngspice {self.simulated * 1e12:.4g} ps, Liberty "
                f"{self.tabled * 1e12:.4g} ps ({100 * self.error / self.simulated:+.1f}%, "
                f"{abs(self.error) * 1e12:.3g} ps against {self.allowance * 1e12:.3g} ps)")


def worst(points):
    """The point whose error uses the largest share of its allowance."""
    points = list(points)
    if not points:
        raise BetweenError("no point to take the worst of")
    return max(points, key=lambda point: abs(point.error) / point.allowance)


# THE LIBRARY

@dataclass(frozen=True)
class Library:
    corner: str
    slews: tuple                  # s
    loads: tuple                  # F
    unit_load: float              # four inputs of the unit inverter, F
    tables: dict                  # (cell, pin) to {table: rows in s}


def read_library(path, corner, cells):
    """The delay index, the unit inverter's FO4 load and the timing tables of `cells` from one Liberty file."""
    found = liberty.read(path)
    where = str(path)
    slews, loads = liberty.template_index(found, where)
    tables = {}
    for cell in cells:
        shape = CELLS[cell]
        group = liberty.group(found, "cell", cell, where)
        pin = liberty.group(group, "pin", shape.output, f"{where} {cell}")
        for timing in pin.get_groups("timing"):
            related = liberty.attribute(timing, "related_pin", f"{where} {cell}")
            rows = {}
            for table in TABLES:
                place = liberty.table_where(where, cell, shape.output, related, table)
                rows[table] = tuple(tuple(value * liberty.NS for value in row) for row in
                                    liberty.values(found, liberty.group(timing, table, liberty.DELAY_TEMPLATE,
                                                                        place), place))
            tables[(cell, related)] = rows
        if not any(key[0] == cell for key in tables):
            raise BetweenError(f"{where}: {cell} has no timing group")
    unit = liberty.group(found, "cell", UNIT_CELL, where)
    pin = liberty.group(unit, "pin", CELLS[UNIT_CELL].inputs[0], f"{where} {UNIT_CELL}")
    capacitance = liberty.read_number(liberty.attribute(pin, "capacitance", f"{where} {UNIT_CELL}"),
                                      f"{where} {UNIT_CELL} capacitance")
    return Library(corner, tuple(value * liberty.NS for value in slews),
                   tuple(value * liberty.PF for value in loads), 4 * capacitance * liberty.PF, tables)


def timed_cells():
    return [name for name, cell in CELLS.items() if cell.output_port]


# RUNS AT THE MIDDLES

def middle_grid(library, cell, at="centre"):
    """Points between the index points, on a grid whose timebase follows the characteriser's: the middle of
    every cell of the table (`centre`), or the middles of the slew intervals at every load point (`slew`),
    or the middles of the load intervals at every slew point (`load`)."""
    slews = library.slews if at == "load" else middles(library.slews)
    loads = library.loads if at == "slew" else middles(library.loads)
    unit = library.slews[0] / SLEW_FACTORS[0]
    return Grid(unit, library.unit_load, slews, loads, drive_of(CELLS.get(cell)))


def jobs(libraries, netlists, headers, corners, at="centre"):
    """One run for each arc, side state and corner, every point of its tables in one deck."""
    found = []
    for library in libraries:
        corner = corners[library.corner]
        for cell, netlist in netlists.items():
            grid = middle_grid(library, cell, at)
            for arc in arcs_of(netlist, LEGAL.get(cell, "")):
                if (cell, arc.pin) not in library.tables:
                    raise BetweenError(f"{library.corner}: {cell} has no table from {arc.pin}")
                for side in arc.sides:
                    deck, expected = table_deck(netlist, arc, side, corner.vdd, headers[library.corner], grid)
                    found.append((library, arc, side, grid,
                                  Run(f"{cell} {library.corner} {arc.pin} {side_name(side)} {at}", deck,
                                      expected)))
    return found


def compare(library, arc, grid, simulated):
    """Each middle of the arc's four tables, simulated against the library's interpolation."""
    points = []
    for table in TABLES:
        rows = library.tables[(arc.cell, arc.pin)][table]
        ran = getattr(simulated, table)
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                where = f"{library.corner} {arc.cell} {arc.pin} {table}"
                points.append(Point(library.corner, arc.cell, arc.pin, table, slew, load, ran[i][j],
                                    bilinear(library.slews, library.loads, rows, slew, load, where)))
    return points


def between(libraries, netlists, headers, corners, pool, at="centre"):
    """Every middle of every timing table of `libraries`, re-simulated on `netlists`."""
    work = jobs(libraries, netlists, headers, corners, at)
    found = pool.run([job[-1] for job in work])
    by_arc = {}
    for (library, arc, side, grid, _), values in zip(work, found):
        # energy is not compared, so no leakage is taken off it
        tables = point_tables(arc, side, grid, corners[library.corner].vdd, values, (0.0, 0.0))
        by_arc.setdefault((library.corner, arc.cell, arc.pin), (library, arc, grid, []))[3].append(tables)
    points = []
    for library, arc, grid, tables in by_arc.values():
        points += compare(library, arc, grid, slowest(tables))
    return points


def summary(points):
    misses = [point for point in points if not point.passed]
    line = f"{len(points) - len(misses)} of {len(points)} points within {TOLERANCE:.0%} or {FLOOR * 1e12:g} ps"
    if points:
        line += f"; worst {worst(points).describe()}"
    return line, misses


# COMMAND LINE

def fail(message):
    sys.exit(f"between: {message}")


def main(argv=None):
    parser = bench_parser("Re-simulate every timing table of our Liberty at the middle of each slew and load "
                          "interval, against the table's interpolation.", "build/char/between")
    parser.add_argument("--lib", default="lib", help="folder of kumo_CORNER.lib")
    parser.add_argument("--out", help="CSV file of every point")
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: all)")
    parser.add_argument("--cells", nargs="+", help="cells with an output (default: all of the topology table)")
    parser.add_argument("--at", choices=PLACES, default=PLACES[0],
                        help="the middle of each table cell, or of each slew or load interval on the index lines")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parsed(parser, argv, fail)
    if not args.out:
        fail("give --out")
    cells = args.cells or timed_cells()
    unknown = [name for name in cells if name not in CELLS or not CELLS[name].output_port]
    if unknown:
        fail(f"{' '.join(unknown)}: no cell of the topology table with an output")
    try:
        known, names = models.selected(args.limits, args.corners)
        libraries = [read_library(pathlib.Path(args.lib) / f"kumo_{name}.lib", name, cells) for name in names]
        extracted = pathlib.Path(args.extracted)
        netlists = {cell: read_netlist(extracted / f"{cell}.spice", cell) for cell in cells}
        with Outputs() as outputs:
            target = outputs.target(args.out)
            folder(args.runs, "--runs")
            headers = {}
            for name in names:
                headers[name] = pathlib.Path(args.runs) / f"header_{name}.spice"
                write_whole(headers[name], models.header(known[name]))
            pool = Pool(args.runs, workers=args.workers, init=models.osdi_lines(), step="between")
            points = between(libraries, netlists, headers, known, pool, args.at)
            outputs.add(target, csv_text(points))
            outputs.commit()
    except (BetweenError, CharError, NetlistError, MeasurementError, RunError, models.ModelError, kit.KitError,
            OutputError, liberty.LibertyError) as error:
        fail(error)
    line, misses = summary(points)
    print(f"between: {line}")
    for point in misses:
        print(f"between: miss: {point.describe()}")
    print(f"between: {pool.summary()}", file=sys.stderr)


def csv_text(points):
    text = io.StringIO()
    writer = csv.DictWriter(text, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for point in points:
        writer.writerow(point.row())
    return text.getvalue()


if __name__ == "__main__":
    main()
