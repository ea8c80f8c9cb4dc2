import itertools
import math
import pathlib
import sys
from dataclasses import dataclass, replace

from kumo import kit
from kumo.char import liberty, models
from kumo.char.decks import MeasurementError, Subject
from kumo.char.extracted import NetlistError, evaluate, lef_area, read_netlist, state_name
from kumo.char.fo4 import Timing, check_fo4, fo4_run, mean, pin_capacitance
from kumo.char.runner import Pool, Run, RunError, bench_parser, lasting_words, parsed
from kumo.char.leakage import drives_output, leakage_figures, leakage_run, states as legal_states
from kumo.char.wordline import BITS
from kumo.files import OutputError, Outputs, folder, write_whole
from kumo.topology import CELLS, UNIT_UM, sizes

UNIT_CELL = "kumo_inv_1"          # whose FO4 delay sets each corner's slew index and timebase
# 20% to 80% input slews, in FO4 delays. Steps of about 1.46 hold OpenSTA's interpolation within 5% or 2 ps
# between the index points, where steps of 2.1 missed at large slews into small loads.
SLEW_FACTORS = (0.3, 0.46, 0.7, 1.0, 1.5, 2.2, 3.2, 4.7, 6.8, 10.0, 14.5, 21.0, 31.0)
LOADS_PF = (0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15)
RAMP_SHARE = 0.6                  # of a straight ramp between its 20% and 80% points
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLE = 12                       # estimated output transitions after each input ramp
STEPS = 40                        # largest step: the estimated output transition over this,
RAMP_STEPS = 8                    # or an eighth of a longer ramp over it,
STEPS_IN_RAMP = 30                # and never longer than the ramp over this
SETTLED = 0.01                    # an output within this share of VDD of its rail at the end of an event
SIGNIFICANT = 3                   # figures of each slew index point

EDGES = ("rise", "fall")          # of the input, one transient each
# FIGURES that each transient prints, as NAME_EDGE_K
POINT_FIGURES = ("delay", "slew", "energy", "charge", "start", "end")

# LEGAL INPUT STATES of a cell, as signoff's `legal`; leakage and arcs are taken in these only
LEGAL = {"kumo_wldrv": "~SLEEP"}
# Levels of the other inputs while an input without an arc is switched for its capacitance. SLEEP is switched
# with A high, which holds WL low so that the clamp pulls the way the driver's nMOS does. With A low the clamp
# would fight the driver's pMOS on a solid rail.
HELD_SIDES = {("kumo_wldrv", "SLEEP"): {"A": 1}}


class CharError(ValueError):
    """A cell, corner or run that gives no trustworthy table, named in one line."""


# ARCS

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    sense: str                    # positive_unate or negative_unate
    sides: tuple                  # each a dict of the other inputs' levels at which the pin switches the output


def arcs_of(netlist, legal=""):
    """Every input's arc to the output, with each legal side state that lets it through.

    A pin that moves the output one way in one side state and the other way in another is refused,
    since its tables would need a `when` for each. A pin that no pair of legal states switches has no
    arc, and neither has any pin of a cell whose output is no port.
    """
    if not drives_output(netlist):
        return []
    allowed = [tuple(sorted(values.items())) for values in legal_states(netlist, legal)]
    found = []
    for pin in netlist.inputs:
        others = [name for name in netlist.inputs if name != pin]
        senses, sides, switched = set(), [], False
        for levels in itertools.product((0, 1), repeat=len(others)):
            values = dict(zip(others, levels))
            if any(tuple(sorted({**values, pin: level}.items())) not in allowed for level in (0, 1)):
                continue
            switched = True
            low = evaluate(netlist.function, {**values, pin: 0})
            high = evaluate(netlist.function, {**values, pin: 1})
            if low != high:
                senses.add("positive_unate" if high else "negative_unate")
                sides.append(values)
        if not switched:
            continue
        if not sides:
            raise CharError(f"{netlist.cell}: {pin} never reaches {netlist.output}")
        if len(senses) > 1:
            raise CharError(f"{netlist.cell}: {pin} is not unate, and the characteriser writes unate arcs only")
        found.append(Arc(netlist.cell, pin, senses.pop(), tuple(sides)))
    if not found:
        raise CharError(f"{netlist.cell}: no input switches {netlist.output} in the states that {legal!r} allows")
    return found


def held_sides(netlist, arcs):
    """The side state of each input without an arc, in which its capacitance is measured."""
    tabled = {arc.pin for arc in arcs}
    found = {}
    for pin in netlist.inputs:
        if pin in tabled:
            continue
        others = [name for name in netlist.inputs if name != pin]
        side = HELD_SIDES.get((netlist.cell, pin), {} if not others else None)
        if side is None or sorted(side) != sorted(others):
            raise CharError(f"{netlist.cell}: {pin} has no arc, and no levels of {' '.join(others)} are given "
                            f"to measure its capacitance at")
        found[pin] = side
    return found


# GRID

@dataclass(frozen=True)
class Grid:
    unit: float                   # FO4 delay of the unit inverter at this corner, s
    unit_load: float              # four of its input capacitances, F
    slews: tuple                  # 20% to 80%, s
    loads: tuple                  # F
    drive: float = 1.0            # of the cell tabled on the grid, against the unit inverter

    @classmethod
    def from_unit(cls, unit, unit_load):
        if not (unit > 0 and unit_load > 0):
            raise CharError(f"an FO4 delay of {unit:.4g} s and a load of {unit_load:.4g} F give no grid")
        slews = tuple(rounded(unit * factor) for factor in SLEW_FACTORS)
        loads = tuple(load * 1e-12 for load in LOADS_PF)
        # The wordline driver's tables must reach its own load, a gate of the unit's input on each bit.
        wordline = BITS * unit_load / 4
        if loads[-1] < wordline:
            raise CharError(f"the largest load of {loads[-1] * 1e15:.4g} fF falls short of a wordline of {BITS} "
                            f"unit inputs, {wordline * 1e15:.4g} fF")
        return cls(unit, unit_load, slews, loads)

    def points(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]

    def output_estimate(self, load):
        """About one output transition of a cell of the grid's drive into `load`, its own parasitic taken as a
        quarter of the FO4 load. With the unit's estimate, the wordline driver's output edge at ss, 0.54 V and
        150 fF spanned only a few steps, and its slew came out 1.9% slow."""
        return self.unit * (load / self.drive + self.unit_load / 4) / self.unit_load


def drive_of(cell):
    """Strength of an inverter of the topology table against the unit inverter, by the weaker of its devices
    on its first input. Every other cell, or None, is tabled with the unit's estimate."""
    if cell is None or cell.family != "inverter" or not cell.output_port:
        return 1.0
    nm = sizes(cell)
    pin = cell.inputs[0]
    return min(nm[f"n{pin}"] / (UNIT_UM * 1000), nm[f"p{pin}"] / (2 * UNIT_UM * 1000))


def rounded(value):
    digits = SIGNIFICANT - 1 - math.floor(math.log10(value))
    return round(value, digits)


@dataclass(frozen=True)
class Window:
    """The timebase of one transient: the input ramps at `first`, and the run stops an event later."""
    ramp: float
    event: float
    step: float
    first: float

    @property
    def stop(self):
        return self.first + self.event

    @classmethod
    def at(cls, grid, slew, load):
        ramp = slew / RAMP_SHARE
        estimate = grid.output_estimate(load)
        # A short ramp into a slow output still needs steps of its own. Steps of 0.4 to 0.9 of the ramp
        # made such delays up to 2.5% fast.
        step = min(max(estimate, ramp / RAMP_STEPS) / STEPS, ramp / STEPS_IN_RAMP)
        return cls(ramp, ramp + SETTLE * estimate, step, estimate)


# DECKS

def side_name(side):
    return "&".join(name if level else f"!{name}" for name, level in side.items()) or "none"


def output_edge(arc, edge):
    return edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")


def table_deck(netlist, arc, side, vdd, header, grid):
    """Two transients for each point of the table, the input rising in one and falling in the other,
    one after another in the .control section, so that the kit's models are read once. Each starts
    from the operating point of its first state, as a stack's inner nodes settle there at rest, and
    prints its figures as NAME_EDGE_K = VALUE."""
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    nodes = {name: ("vdd" if level else "0") for name, level in side.items()}
    nodes.update({arc.pin: "pin", netlist.output: "out", "VDD": "vdd", "VSS": "0"})
    lines = [f"* {netlist.cell} {arc.pin} to {netlist.output} with {side_name(side)}",
             f'.include "{pathlib.Path(header).resolve()}"', f'.include "{pathlib.Path(netlist.path).resolve()}"',
             f"vsupply vdd 0 {vdd:g}", "vinput drive 0 0", "vsense drive pin 0",
             f"xcell {' '.join(nodes[port] for port in netlist.ports)} {netlist.cell}", "cload out 0 1f",
             ".control"]
    expected = []
    for k, (i, j) in enumerate(grid.points()):
        window = Window.at(grid, grid.slews[i], grid.loads[j])
        lines += [f"* point {k}: slew {grid.slews[i]:.6g} s, load {grid.loads[j]:.6g} F",
                  f"alter cload = {grid.loads[j]:.6g}"]
        for edge in EDGES:
            before, after = (0, vdd) if edge == "rise" else (vdd, 0)
            out = output_edge(arc, edge)
            first, last = (low, high) if out == "rise" else (high, low)
            lines += [f"alter @vinput[pulse] = [ {before:g} {after:g} {window.first:.6g} {window.ramp:.6g} "
                      f"{window.ramp:.6g} {2 * window.stop:.6g} {4 * window.stop:.6g} ]",
                      f"tran {window.step:.6g} {window.stop:.6g}",
                      f"meas tran delay trig v(pin) val={half:g} {edge}=1 targ v(out) val={half:g} {out}=1",
                      f"meas tran slew trig v(out) val={first:g} {out}=1 targ v(out) val={last:g} {out}=1",
                      f"meas tran energy integ i(vsupply) from=0 to={window.stop:.6g}",
                      f"meas tran charge integ i(vsense) from=0 to={window.stop:.6g}",
                      f"meas tran start find v(out) at={window.first:.6g}",
                      f"meas tran end find v(out) at={window.stop - window.step:.6g}"]
            lines += [f'echo "{name}_{edge}_{k} = $&{name}"' for name in POINT_FIGURES]
            expected += [f"{name}_{edge}_{k}" for name in POINT_FIGURES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tuple(expected)


def capacitance_deck(netlist, pin, side, vdd, header, grid):
    """Two transients for each slew of the grid, the pin rising in one and falling in the other, for an input
    without an arc. The output, where it is a port, carries no load and is read before and after each edge,
    since it must stay at its rail. Each prints CHARGE_EDGE_K, and START_ and END_ with an output."""
    output = drives_output(netlist)
    nodes = {name: ("vdd" if level else "0") for name, level in side.items()}
    nodes.update({pin: "pin", netlist.output: "out", "VDD": "vdd", "VSS": "0"})
    lines = [f"* {netlist.cell} {pin} capacitance with {side_name(side)}",
             f'.include "{pathlib.Path(header).resolve()}"', f'.include "{pathlib.Path(netlist.path).resolve()}"',
             f"vsupply vdd 0 {vdd:g}", "vinput drive 0 0", "vsense drive pin 0",
             f"xcell {' '.join(nodes[port] for port in netlist.ports)} {netlist.cell}", ".control"]
    names = ("charge", "start", "end") if output else ("charge",)
    expected = []
    for k, slew in enumerate(grid.slews):
        window = Window.at(grid, slew, grid.loads[0])
        lines.append(f"* slew {k}: {slew:.6g} s")
        for edge in EDGES:
            before, after = (0, vdd) if edge == "rise" else (vdd, 0)
            lines += [f"alter @vinput[pulse] = [ {before:g} {after:g} {window.first:.6g} {window.ramp:.6g} "
                      f"{window.ramp:.6g} {2 * window.stop:.6g} {4 * window.stop:.6g} ]",
                      f"tran {window.step:.6g} {window.stop:.6g}",
                      f"meas tran charge integ i(vsense) from=0 to={window.stop:.6g}"]
            if output:
                lines += [f"meas tran start find v(out) at={window.first:.6g}",
                          f"meas tran end find v(out) at={window.stop - window.step:.6g}"]
            lines += [f'echo "{name}_{edge}_{k} = $&{name}"' for name in names]
            expected += [f"{name}_{edge}_{k}" for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tuple(expected)


# TABLES

@dataclass(frozen=True)
class Tables:
    """Figures of one arc in one side state, each a tuple of rows by slew, columns by load, in s, J and F."""
    cell_rise: tuple
    cell_fall: tuple
    rise_transition: tuple
    fall_transition: tuple
    rise_energy: tuple            # from the supply while the output rises, less leakage and the load's C V^2
    fall_energy: tuple
    rise_capacitance: float       # charge over swing into the pin on its rising edge
    fall_capacitance: float


def shaped(grid, values):
    columns = len(grid.loads)
    return tuple(tuple(values[i * columns:(i + 1) * columns]) for i in range(len(grid.slews)))


def point_tables(arc, side, grid, vdd, found, leakage):
    """The arc's tables from a run's figures, each point checked against its window.

    `leakage` gives the standby power of the side state with the pin low and with it high, in W.
    The energy of an output edge is taken from the supply over its whole transient, less that standby
    power and, where the output rises, less the C V^2 that charges the load.
    """
    where = f"{arc.cell} {arc.pin} with {side_name(side)}"
    columns = {f"{name}_{edge}": [] for name in ("delay", "slew", "energy", "charge") for edge in EDGES}
    for k, (i, j) in enumerate(grid.points()):
        window = Window.at(grid, grid.slews[i], grid.loads[j])
        load = grid.loads[j]
        for edge in EDGES:
            point = f"{where}, input {edge} at {grid.slews[i] * 1e9:.4g} ns and {load * 1e12:.4g} pF"
            value = {name: found[f"{name}_{edge}_{k}"] for name in POINT_FIGURES}
            out = output_edge(arc, edge)
            for level, rail, moment in ((value["start"], 0.0 if out == "rise" else vdd, "before"),
                                        (value["end"], vdd if out == "rise" else 0.0, "after")):
                if abs(level - rail) > SETTLED * vdd:
                    raise CharError(f"{point}: the output is {level:.4g} V {moment} the edge, not within "
                                    f"{SETTLED:.0%} of VDD of {rail:g} V, so its window is too short")
            crossing = window.first + window.ramp / 2 + value["delay"]
            if not window.first < crossing < window.stop:
                raise CharError(f"{point}: the output crosses half of VDD at {crossing:.4g} s, outside its "
                                f"window from {window.first:.4g} to {window.stop:.4g} s")
            if not 0 < value["slew"] < window.event:
                raise CharError(f"{point}: an output slew of {value['slew']:.4g} s does not fit its "
                                f"window of {window.event:.4g} s")
            before, after = (leakage[0], leakage[1]) if edge == "rise" else (leakage[1], leakage[0])
            energy = -vdd * value["energy"] - before * window.first - after * window.event
            if out == "rise":
                energy -= load * vdd * vdd
            columns[f"delay_{out}"].append(value["delay"])
            columns[f"slew_{out}"].append(value["slew"])
            columns[f"energy_{out}"].append(energy)
            # vsense carries the pin's current from the drive into the cell
            columns[f"charge_{edge}"].append(value["charge"] if edge == "rise" else -value["charge"])
    for edge in EDGES:
        if min(columns[f"charge_{edge}"]) <= 0:
            raise CharError(f"{where}: an input charge of {min(columns[f'charge_{edge}']):.4g} C on the {edge} "
                            f"edge does not {'charge' if edge == 'rise' else 'discharge'} the pin")
    return Tables(shaped(grid, columns["delay_rise"]), shaped(grid, columns["delay_fall"]),
                  shaped(grid, columns["slew_rise"]), shaped(grid, columns["slew_fall"]),
                  shaped(grid, columns["energy_rise"]), shaped(grid, columns["energy_fall"]),
                  sum(columns["charge_rise"]) / len(columns["charge_rise"]) / vdd,
                  sum(columns["charge_fall"]) / len(columns["charge_fall"]) / vdd)


def held_capacitance(netlist, pin, side, grid, vdd, found, label):
    """Charge over swing into an input without an arc, the mean over the slews of each edge, in F. The output
    must stay within SETTLED of the rail that the side state gives it through both edges."""
    where = f"{label} {pin} with {side_name(side)}"
    rail = None
    if drives_output(netlist):
        rail = vdd if evaluate(netlist.function, {**side, pin: 0}) else 0.0
    charges = {edge: [] for edge in EDGES}
    for k, slew in enumerate(grid.slews):
        for edge in EDGES:
            if rail is not None:
                for moment in ("start", "end"):
                    level = found[f"{moment}_{edge}_{k}"]
                    if abs(level - rail) > SETTLED * vdd:
                        raise CharError(f"{where}, {pin} {edge} at {slew * 1e9:.4g} ns: {netlist.output} is "
                                        f"{level:.4g} V at the {moment} of the event, not within {SETTLED:.0%} of "
                                        f"VDD of {rail:g} V")
            charge = found[f"charge_{edge}_{k}"]
            charges[edge].append(charge if edge == "rise" else -charge)
    for edge in EDGES:
        if min(charges[edge]) <= 0:
            raise CharError(f"{where}: an input charge of {min(charges[edge]):.4g} C on the {edge} edge does not "
                            f"{'charge' if edge == 'rise' else 'discharge'} the pin")
    return tuple(sum(charges[edge]) / len(charges[edge]) / vdd for edge in EDGES)


def slowest(tables):
    """Of the tables of one arc in several side states, the largest delay and slew at each point, the
    largest energy, and the mean pin capacitance."""
    tables = list(tables)
    if not tables:
        raise CharError("no side state to take the slowest of")

    def largest(name):
        rows = [getattr(found, name) for found in tables]
        return tuple(tuple(max(values) for values in zip(*row)) for row in zip(*rows))

    return Tables(*(largest(name) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                               "rise_energy", "fall_energy")),
                  sum(found.rise_capacitance for found in tables) / len(tables),
                  sum(found.fall_capacitance for found in tables) / len(tables))


# CHARACTERISATION

@dataclass(frozen=True)
class CellModel:
    cell: str
    area_um2: float
    function: str                 # Verilog expression; empty for a cell without an output
    inputs: tuple
    output: str                   # empty for a cell without an output
    arcs: tuple                   # (Arc, Tables)
    leakage: dict                 # state name to W
    held: tuple = ()              # (pin, rise F, fall F) of each input without an arc


@dataclass(frozen=True)
class CornerModel:
    corner: models.Corner
    grid: Grid
    cells: tuple


def unit_grid(subject, pool_result):
    check_fo4(subject, subject.netlist.inputs[0], pool_result)
    rise, fall = pin_capacitance(subject, subject.netlist.inputs[0], pool_result)
    return Grid.from_unit(mean(pool_result["fo4_rise"], pool_result["fo4_fall"]), 4 * mean(rise, fall) * 1e-15)


def leakage_watts(subject, found, legal=""):
    return {state: part.pA * 1e-12 * subject.corner.vdd
            for state, part in leakage_figures(subject, found, legal).items()}


def characterise(subjects, units, pool):
    """Every corner's tables. The unit inverter's FO4 at each corner sets its grid, and then each arc
    of each cell is tabled in each of its side states, and each input without an arc is switched alone
    for its capacitance."""
    corners = list(units)
    legal = [LEGAL.get(subject.netlist.cell, "") for subject in subjects]
    arcs = [arcs_of(subject.netlist, rule) for subject, rule in zip(subjects, legal)]
    held = [held_sides(subject.netlist, found) for subject, found in zip(subjects, arcs)]
    total = (2 * len(corners) + len(subjects) + sum(len(arc.sides) for found in arcs for arc in found)
             + sum(len(pins) for pins in held))

    first = pool.run([*(fo4_run(units[name], units[name].netlist.inputs[0], Timing.probe(), probe=True)
                        for name in corners), *(leakage_run(subject, rule) for subject, rule in zip(subjects, legal))],
                     total=total)
    probes, leakages = first[:len(corners)], first[len(corners):]
    fo4s = pool.run([fo4_run(units[name], units[name].netlist.inputs[0],
                             Timing.from_fo4(mean(found["fo4_rise"], found["fo4_fall"])))
                     for name, found in zip(corners, probes)], total=total)
    grids = {name: unit_grid(units[name], found) for name, found in zip(corners, fo4s)}
    standby = [leakage_watts(subject, found, rule) for subject, found, rule in zip(subjects, leakages, legal)]
    own = [replace(grids[subject.corner.name], drive=drive_of(CELLS.get(subject.netlist.cell)))
           for subject in subjects]

    # TABLES AND HELD INPUTS
    jobs, pins = [], []
    for index, subject in enumerate(subjects):
        grid = own[index]
        for arc in arcs[index]:
            for side in arc.sides:
                deck, expected = table_deck(subject.netlist, arc, side, subject.corner.vdd, subject.header, grid)
                jobs.append((index, arc, side, Run(f"{subject.label} {arc.pin} {side_name(side)}", deck,
                                                   expected)))
        for pin, side in held[index].items():
            deck, expected = capacitance_deck(subject.netlist, pin, side, subject.corner.vdd, subject.header, grid)
            pins.append((index, pin, side, Run(f"{subject.label} {pin} capacitance {side_name(side)}", deck,
                                               expected)))
    found = pool.run([job[3] for job in jobs + pins], total=total)

    results, capacitances = {}, {}
    for (index, arc, side, _), values in zip(jobs, found):
        subject = subjects[index]
        power = [standby[index][state_name(subject.netlist, {**side, arc.pin: level})] for level in (0, 1)]
        results.setdefault(index, {}).setdefault(arc.pin, (arc, []))[1].append(
            point_tables(arc, side, own[index], subject.corner.vdd, values, power))
    for (index, pin, side, _), values in zip(pins, found[len(jobs):]):
        subject = subjects[index]
        capacitances.setdefault(index, []).append(
            (pin, *held_capacitance(subject.netlist, pin, side, own[index], subject.corner.vdd, values,
                                    subject.label)))

    by_corner = {name: [] for name in corners}
    for index, subject in enumerate(subjects):
        netlist = subject.netlist
        tabled = tuple((arc, slowest(tables)) for arc, tables in results.get(index, {}).values())
        output = netlist.output if drives_output(netlist) else ""
        by_corner[subject.corner.name].append(CellModel(netlist.cell, subject.area_um2,
                                                        netlist.function if output else "", netlist.inputs,
                                                        output, tabled, standby[index],
                                                        tuple(capacitances.get(index, ()))))
    return [CornerModel(units[name].corner, grids[name], tuple(by_corner[name])) for name in corners]


# COMMAND LINE

def fail(message):
    sys.exit(f"nldm: {message}")


def provenance(argv):
    return f"python -m kumo.char.nldm {' '.join(lasting_words(argv))}".strip()


def main(argv=None):
    parser = bench_parser("Characterise the slices on their extracted netlists into one Liberty library for "
                          "each corner.", "build/char/nldm")
    parser.add_argument("--out", help="folder of kumo_CORNER.lib")
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: all)")
    parser.add_argument("--cells", nargs="+", help=f"cells of the topology table (default: all {len(CELLS)})")
    parser.add_argument("--lef", default="lef", help="folder of our cells' LEF, for the areas")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parsed(parser, argv, fail)
    if not args.out:
        fail("give --out")
    unknown = [name for name in args.cells or () if name not in CELLS]
    if unknown:
        fail(f"{' '.join(unknown)}: not in the topology table ({', '.join(CELLS)})")

    try:
        known, names = models.selected(args.limits, args.corners)
        cells = args.cells or list(CELLS)
        extracted = pathlib.Path(args.extracted)
        headers = {name: (pathlib.Path(args.runs) / f"header_{name}.spice", models.header(known[name])) for name in names}

        def subject(cell, name):
            netlist = read_netlist(extracted / f"{cell}.spice", cell)
            return Subject(netlist, lef_area(pathlib.Path(args.lef) / f"{cell}.lef", cell), headers[name][0],
                           known[name])

        subjects = [subject(cell, name) for name in names for cell in cells]
        units = {name: subject(UNIT_CELL, name) for name in names}

        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            targets = {name: outputs.target(out / f"kumo_{name}.lib") for name in names}
            folder(args.runs, "--runs")
            for path, text in headers.values():
                write_whole(path, text)
            pool = Pool(args.runs, workers=args.workers, init=models.osdi_lines(), step="nldm")
            for corner in characterise(subjects, units, pool):
                text = liberty.library_text(corner, provenance(argv))
                liberty.check_text(text, corner)
                outputs.add(targets[corner.corner.name], text)
            for path in outputs.commit():
                print(f"nldm: {path}")
    except (CharError, NetlistError, MeasurementError, RunError, models.ModelError, kit.KitError, OutputError,
            liberty.LibertyError) as error:
        fail(error)
    print(f"nldm: {pool.summary()}", file=sys.stderr)


if __name__ == "__main__":
    main()
