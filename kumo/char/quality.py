import argparse
import itertools
import math
import os
import pathlib
import re
import shutil
import sys
from dataclasses import dataclass

from kumo import kit
from kumo.char import models
from kumo.char.runner import PROGRAM, Pool, Run, RunError, lasting_words, spice_number
from kumo.files import OutputError, Outputs, folder, write_whole
from kumo.topology import CELLS

KIT_OF = {"kumo_inv_1": "sg13g2_inv_1", "kumo_nand2_1": "sg13g2_nand2_1",
          "kumo_nand4f_1": "sg13g2_nand4_1", "kumo_nor2_1": "sg13g2_nor2_1"}
CORNERS = ("typ_1p20V_25C", "typ_0p60V_25C")      # of the committed tables in doc/results
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_OUTPUT = "Y"
SUPPLIES = ("VDD", "VSS")
FANOUT = 4
SETTLED = 0.1                     # an output within this share of VDD of its rail

# TIMEBASE of the FO4 runs, in units of about one FO4 delay
STEPS_PER_UNIT = 20
SETTLE_UNITS = 10                 # after each edge, so that the second row of loads settles too
PROBE_UNIT = 10e-9                # a cell's first run at a corner, before its FO4 is known
PROBE_RAMP = 1e-12


class QualityError(ValueError):
    """A cell, netlist or measurement that the quality bench cannot use, named in one line."""


# NETLISTS

@dataclass(frozen=True)
class Netlist:
    cell: str
    path: pathlib.Path
    ports: tuple
    inputs: tuple
    output: str
    function: str                 # Verilog expression of the output
    body: tuple                   # the lines between .subckt and .ends


def counterpart(cell):
    """Our cell that a kit cell stands beside, whose function and inputs it shares."""
    for ours, theirs in KIT_OF.items():
        if theirs == cell:
            return CELLS[ours]
    return None


def subckt(path, cell):
    """Port order and body of one .subckt, with continuation lines joined."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise QualityError(f"no netlist {path}") from None
    except OSError as error:
        raise QualityError(f"{path}: cannot read it ({error.strerror})") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    ports = None
    body = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = tuple(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            return ports, tuple(body)
        else:
            body.append(line)
    if ports is None:
        raise QualityError(f"{path} has no .subckt {cell}")
    raise QualityError(f"{path}: .subckt {cell} has no .ends")


def read_netlist(path, cell, logic=None):
    """A cell's netlist with its pins and function: ours from the topology table, or `logic` (a
    topology Cell) for a cell of neither; a kit cell takes its function from our counterpart and its
    inputs from its ports."""
    ports, body = subckt(path, cell)
    if logic is None and cell in CELLS:
        logic = CELLS[cell]
    if logic is not None:
        inputs, output, function = logic.inputs, logic.output, logic.function
    else:
        ours = counterpart(cell)
        if ours is None:
            raise QualityError(f"{cell}: neither in the topology table nor the kit's counterpart of one of ours")
        inputs = tuple(port for port in ports if port not in (KIT_OUTPUT, *SUPPLIES))
        output, function = KIT_OUTPUT, ours.function
        if sorted(inputs) != sorted(ours.inputs):
            raise QualityError(f"{path}: {cell} has inputs {' '.join(inputs)}, "
                               f"not those of {ours.name} ({' '.join(ours.inputs)})")
    expected = {*inputs, output, *SUPPLIES}
    if set(ports) != expected:
        raise QualityError(f"{path}: .subckt {cell} has ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return Netlist(cell, pathlib.Path(path), ports, tuple(inputs), output, function, body)


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def wiring_fF(netlist, net):
    """Every capacitor that touches the net or one of its pieces (NET__*), coupling ones whole."""
    total = 0.0
    seen = 0
    for line in netlist.body:
        words = line.split()
        if words[0][0] not in "cC":
            continue
        seen += 1
        try:
            value = spice_number(words[3])
        except (IndexError, ValueError):
            raise QualityError(f"{netlist.path}: cannot read the capacitor {line!r}") from None
        if on_net(words[1], net) or on_net(words[2], net):
            total += value
    if not seen:
        raise QualityError(f"{netlist.path}: {netlist.cell} has no capacitor, so it is no extracted netlist")
    return total * 1e15


def lef_area(path, cell):
    """Width times height of the MACRO's SIZE, in um2."""
    try:
        lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise QualityError(f"{path}: cannot read it ({error.strerror or error})") from None
    inside = False
    for line in lines:
        words = line.replace(";", " ").split()
        if words[:1] == ["MACRO"]:
            inside = words[1:2] == [cell]
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                return float(words[1]) * float(words[3])
            except ValueError:
                raise QualityError(f"{path}: cannot read the SIZE of {cell}: {line.strip()!r}") from None
    raise QualityError(f"{path} has no SIZE for MACRO {cell}")


# LOGIC

def evaluate(function, values):
    """A Verilog expression of ~ & ^ | over 0 and 1; Python's bitwise operators bind the same way."""
    if not re.fullmatch(r"[\w\s~&|^()]+", function) or set(re.findall(r"[A-Za-z_]\w*", function)) - set(values):
        raise QualityError(f"cannot evaluate the function {function!r}")
    return eval(function, {"__builtins__": {}}, dict(values)) & 1


def side_values(netlist, pin):
    """Levels of the other inputs at which `pin` inverts the output, all high tried first."""
    others = [name for name in netlist.inputs if name != pin]
    for levels in itertools.product((1, 0), repeat=len(others)):
        values = dict(zip(others, levels))
        low, high = evaluate(netlist.function, {**values, pin: 0}), evaluate(netlist.function, {**values, pin: 1})
        if low == 1 and high == 0:
            return values
        if low == 0 and high == 1:
            raise QualityError(f"{netlist.cell}: {pin} does not invert, and the bench measures inverting arcs only")
    raise QualityError(f"{netlist.cell}: no levels of the other inputs let {pin} reach {netlist.output}")


def state_name(netlist, values):
    return "&".join(name if values[name] else f"!{name}" for name in netlist.inputs)


# DECKS

@dataclass(frozen=True)
class Timing:
    unit: float                   # about one FO4 delay, s
    ramp: float                   # 0 to 100% of each input edge, s

    @property
    def first(self):
        return 2 * self.unit

    @property
    def second(self):
        return self.first + self.ramp + SETTLE_UNITS * self.unit

    @property
    def stop(self):
        return self.second + self.ramp + SETTLE_UNITS * self.unit

    @property
    def last(self):
        """Where outputs are read after the second edge; the last point itself can fall outside."""
        return self.stop - self.unit

    @property
    def step(self):
        return self.unit / STEPS_PER_UNIT

    @classmethod
    def probe(cls):
        return cls(PROBE_UNIT, PROBE_RAMP)

    @classmethod
    def from_fo4(cls, fo4):
        """One unit of the estimated FO4, rounded up to two figures so that small changes keep the grid."""
        quantum = 10 ** (math.floor(math.log10(fo4)) - 1)
        unit = math.ceil(fo4 / quantum - 1e-9) * quantum
        return cls(unit, 2 * unit)


def instance(netlist, name, nodes):
    return f"x{name} {' '.join(nodes[port] for port in netlist.ports)} {netlist.cell}"


def stage(netlist, name, pin, side, into, out):
    nodes = {port: ("vdd" if level else "0") for port, level in side.items()}
    nodes.update({pin: into, netlist.output: out, "VDD": "vdd", "VSS": "0"})
    return instance(netlist, name, nodes)


def copy(netlist, name, pin, side, into, loaded=True):
    """A copy of the cell on `into`, with FANOUT more copies on its output unless `loaded` is false."""
    lines = [stage(netlist, name, pin, side, into, name)]
    for j in range(FANOUT if loaded else 0):
        lines.append(stage(netlist, f"{name}_far{j}", pin, side, name, f"{name}_far{j}"))
    return lines


def deck_start(title, header, netlist, vdd):
    return [f"* {title}", f'.include "{pathlib.Path(header).resolve()}"',
            f'.include "{pathlib.Path(netlist.path).resolve()}"', f"vsupply vdd 0 {vdd:g}"]


def fo4_deck(netlist, pin, vdd, header, timing, probe=False, lumped_fF=None):
    """An ideal ramp drives a shaping copy with fanout four, one of which is the cell under test.

    The cell drives four copies of itself, and its input current is read through a 0 V source. Each
    copy that the shaper or the cell drives is loaded by four more, so that its Miller charge is real:
    with the shaper's three other loads left open, the cell's FO4 came out 13% slower. A probe, which
    only sizes the timebase, leaves out the shaper's other loads and every second row. With
    `lumped_fF`, a capacitor to ground stands in for the cell's load.
    """
    side = side_values(netlist, pin)
    half = vdd / 2
    points = [0, 0, timing.first, 0, timing.first + timing.ramp, vdd, timing.second, vdd,
              timing.second + timing.ramp, 0]
    lines = deck_start(f"FO4 of {netlist.cell} from {pin}", header, netlist, vdd)
    lines.append(f"vsource source 0 pwl({' '.join(f'{value:.6g}' for value in points)})")
    lines.append(stage(netlist, "shaper", pin, side, "source", "in"))
    for k in range(0 if probe else FANOUT - 1):
        lines += copy(netlist, f"sibling{k}", pin, side, "in")
    lines.append("vsense in dut_in 0")
    lines.append(stage(netlist, "dut", pin, side, "dut_in", "out"))
    if lumped_fF is None:
        for k in range(FANOUT):
            lines += copy(netlist, f"load{k}", pin, side, "out", loaded=not probe)
    else:
        lines.append(f"cload out 0 {lumped_fF:.6g}f")

    # The shaper inverts, so the cell's output rises on the first edge and falls on the second.
    measures = [f"meas tran fo4_rise trig v(in) val={half:g} fall=1 targ v(out) val={half:g} rise=1",
                f"meas tran fo4_fall trig v(in) val={half:g} rise=1 targ v(out) val={half:g} fall=1",
                f"meas tran out_high find v(out) at={timing.second:.6g}",
                f"meas tran out_low find v(out) at={timing.last:.6g}"]
    figures = ["fo4_rise", "fo4_fall", "out_high", "out_low"]
    if not probe:
        measures += [f"meas tran q_in_fall integ i(vsense) from={timing.first - timing.unit:.6g} "
                     f"to={timing.second:.6g}",
                     f"meas tran q_in_rise integ i(vsense) from={timing.second:.6g} to={timing.last:.6g}"]
        figures += ["q_in_fall", "q_in_rise"]
    lines += [".control", f"tran {timing.step:.6g} {timing.stop:.6g}", *measures, ".endc", ".end", ""]
    return "\n".join(lines), tuple(figures)


def states(netlist):
    return [dict(zip(netlist.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(netlist.inputs))]


def bits(netlist, values):
    return "".join(str(values[name]) for name in netlist.inputs)


def leakage_deck(netlist, vdd, header):
    """One copy for each input state on a supply of its own, its high inputs on a second source, so
    that the current from VDD and the gate current into the high inputs are each read alone."""
    lines = deck_start(f"standby leakage of {netlist.cell}", header, netlist, vdd)
    commands, figures = [], []
    for values in states(netlist):
        key = bits(netlist, values)
        nodes = {name: (f"inputs_{key}" if level else "0") for name, level in values.items()}
        nodes.update({netlist.output: f"y_{key}", "VDD": f"vdd_{key}", "VSS": "0"})
        lines += [f"vsupply_{key} vdd_{key} 0 {vdd:g}", instance(netlist, f"state_{key}", nodes)]
        commands += [f"let supply_{key} = -i(vsupply_{key})", f"let out_{key} = v(y_{key})",
                     f"print supply_{key} out_{key}"]
        figures += [f"supply_{key}", f"out_{key}"]
        if any(values.values()):
            lines.append(f"vinputs_{key} inputs_{key} 0 {vdd:g}")
            commands += [f"let inputs_{key} = -i(vinputs_{key})", f"print inputs_{key}"]
            figures.append(f"inputs_{key}")
    lines += [".control", "op", *commands, ".endc", ".end", ""]
    return "\n".join(lines), tuple(figures)


# FIGURES

def mean(rise, fall):
    return (rise + fall) / 2


@dataclass(frozen=True)
class InputFigures:
    pin: str
    pin_rise_fF: float
    pin_fall_fF: float
    wiring_fF: float
    fo4_rise_ps: float
    fo4_fall_ps: float

    @property
    def pin_fF(self):
        return mean(self.pin_rise_fF, self.pin_fall_fF)

    @property
    def wiring_share(self):
        return self.wiring_fF / self.pin_fF

    @property
    def fo4_ps(self):
        return mean(self.fo4_rise_ps, self.fo4_fall_ps)


@dataclass(frozen=True)
class Leakage:
    supply_pA: float              # from the VDD pin
    inputs_pA: float              # into the high inputs

    @property
    def pA(self):
        return self.supply_pA + self.inputs_pA


@dataclass(frozen=True)
class CellFigures:
    cell: str
    corner: str
    area_um2: float
    inputs: tuple                 # InputFigures in port order
    leakage: dict                 # state name to Leakage

    @property
    def worst(self):
        """The input of the largest mean FO4 delay, which stands for the cell."""
        return max(self.inputs, key=lambda figures: figures.fo4_ps)

    @property
    def fo4_ps(self):
        return self.worst.fo4_ps

    @property
    def fo4_area(self):
        return self.fo4_ps * self.area_um2

    @property
    def wiring_share(self):
        return max(figures.wiring_share for figures in self.inputs)

    @property
    def leakage_pA(self):
        """Current from VDD and into the high inputs of each state, as the kit's Liberty counts it."""
        return {state: part.pA for state, part in self.leakage.items()}

    @property
    def leakage_mean_pA(self):
        return sum(self.leakage_pA.values()) / len(self.leakage)

    @property
    def leakage_supply_mean_pA(self):
        return sum(part.supply_pA for part in self.leakage.values()) / len(self.leakage)

    @property
    def leakage_inputs_mean_pA(self):
        return sum(part.inputs_pA for part in self.leakage.values()) / len(self.leakage)


def fo4_area_ratio(ours, theirs):
    return ours.fo4_area / theirs.fo4_area


# MEASUREMENT

@dataclass(frozen=True)
class Subject:
    netlist: Netlist
    area_um2: float
    header: pathlib.Path
    corner: models.Corner

    @property
    def label(self):
        return f"{self.netlist.cell} {self.corner.name}"


def settled(value, rail, vdd, what):
    if abs(value - rail) > SETTLED * vdd:
        raise QualityError(f"{what} is {value:.4g} V, not within {SETTLED:.0%} of VDD of {rail:g} V")


def check_fo4(subject, pin, found):
    vdd = subject.corner.vdd
    where = f"{subject.label} {pin}"
    settled(found["out_high"], vdd, vdd, f"{where}: the output after its rising edge")
    settled(found["out_low"], 0.0, vdd, f"{where}: the output after its falling edge")
    for edge in ("fo4_rise", "fo4_fall"):
        if found[edge] <= 0:
            raise QualityError(f"{where}: {edge} of {found[edge]:.4g} s is not positive")


def pin_capacitance(subject, pin, found):
    """Charge over swing into the pin on its rising and on its falling edge, in fF."""
    vdd = subject.corner.vdd
    rise, fall = found["q_in_rise"] / vdd * 1e15, -found["q_in_fall"] / vdd * 1e15
    if not (rise > 0 and fall > 0):
        raise QualityError(f"{subject.label} {pin}: input charges of {found['q_in_rise']:.4g} and "
                           f"{found['q_in_fall']:.4g} C do not charge and discharge the pin")
    return rise, fall


def input_figures(subject, pin, found):
    check_fo4(subject, pin, found)
    return InputFigures(pin, *pin_capacitance(subject, pin, found), wiring_fF(subject.netlist, pin),
                        found["fo4_rise"] * 1e12, found["fo4_fall"] * 1e12)


def fo4_run(subject, pin, timing, probe=False):
    deck, expected = fo4_deck(subject.netlist, pin, subject.corner.vdd, subject.header, timing, probe=probe)
    return Run(f"{subject.label} {pin} {'probe' if probe else 'fo4'}", deck, expected)


def leakage_run(subject):
    deck, expected = leakage_deck(subject.netlist, subject.corner.vdd, subject.header)
    return Run(f"{subject.label} leakage", deck, expected)


def leakage_figures(subject, found):
    """The Leakage of each state; a state with every input low has no input part."""
    netlist, vdd = subject.netlist, subject.corner.vdd
    currents = {}
    for values in states(netlist):
        key, state = bits(netlist, values), state_name(netlist, values)
        rail = vdd if evaluate(netlist.function, values) else 0.0
        settled(found[f"out_{key}"], rail, vdd, f"{subject.label}: {netlist.output} at {state}")
        supply, inputs = found[f"supply_{key}"], found[f"inputs_{key}"] if any(values.values()) else 0.0
        if supply <= 0:
            raise QualityError(f"{subject.label}: a standby current of {supply:.4g} A at {state} is not drawn from VDD")
        if inputs < 0:
            raise QualityError(f"{subject.label}: an input current of {inputs:.4g} A at {state} flows out of "
                               f"the high inputs, not into them")
        currents[state] = Leakage(supply * 1e12, inputs * 1e12)
    return currents


def measure(subjects, pool):
    """Figures of each subject: a probe run sets each cell's timebase, then one run for each input."""
    first = [run for subject in subjects
             for run in (fo4_run(subject, subject.netlist.inputs[0], Timing.probe(), probe=True),
                         leakage_run(subject))]
    total = len(first) + sum(len(subject.netlist.inputs) for subject in subjects)
    found = pool.run(first, total=total)
    timings, leakages = [], []
    for index, subject in enumerate(subjects):
        probe, leakage = found[2 * index], found[2 * index + 1]
        check_fo4(subject, subject.netlist.inputs[0], probe)
        timings.append(Timing.from_fo4(mean(probe["fo4_rise"], probe["fo4_fall"])))
        leakages.append(leakage_figures(subject, leakage))

    second = [(index, pin) for index, subject in enumerate(subjects) for pin in subject.netlist.inputs]
    found = pool.run([fo4_run(subjects[index], pin, timings[index]) for index, pin in second], total=total)
    rows = [[] for _ in subjects]
    for (index, pin), values in zip(second, found):
        rows[index].append(input_figures(subjects[index], pin, values))
    return [CellFigures(subject.netlist.cell, subject.corner.name, subject.area_um2, tuple(inputs), leakage)
            for subject, inputs, leakage in zip(subjects, rows, leakages)]


# REPORTS

COLUMNS = ("cell", "input", "area_um2", "pin_rise_fF", "pin_fall_fF", "pin_fF", "wiring_fF", "wiring_share",
           "fo4_rise_ps", "fo4_fall_ps", "fo4_ps", "cell_fo4_ps", "fo4_area_ps_um2", "kit_cell", "fo4_area_ratio",
           "leakage_mean_pA", "leakage_pA", "leakage_supply_pA", "leakage_inputs_pA")


def by_state(currents):
    return " ".join(f"{state}:{current:.4g}" for state, current in currents.items())


def table(results, command):
    """CSV text of one corner: a row for each cell and input, leakage by state in Liberty's `when` form,
    whole and in its supply and input parts."""
    by_cell = {figures.cell: figures for figures in results}
    lines = [f"# {command}", ",".join(COLUMNS)]
    for figures in results:
        theirs = by_cell.get(KIT_OF.get(figures.cell))
        ratio = f"{fo4_area_ratio(figures, theirs):.4f}" if theirs else ""
        leakage = [by_state(figures.leakage_pA),
                   by_state({state: part.supply_pA for state, part in figures.leakage.items()}),
                   by_state({state: part.inputs_pA for state, part in figures.leakage.items()})]
        for row in figures.inputs:
            lines.append(",".join([
                figures.cell, row.pin, f"{figures.area_um2:.4f}", f"{row.pin_rise_fF:.3f}", f"{row.pin_fall_fF:.3f}",
                f"{row.pin_fF:.3f}", f"{row.wiring_fF:.3f}", f"{row.wiring_share:.4f}", f"{row.fo4_rise_ps:.2f}",
                f"{row.fo4_fall_ps:.2f}", f"{row.fo4_ps:.2f}", f"{figures.fo4_ps:.2f}", f"{figures.fo4_area:.1f}",
                theirs.cell if theirs else "", ratio, f"{figures.leakage_mean_pA:.4g}", *leakage]))
    return "\n".join(lines) + "\n"


def rst_table(results, corner, command):
    """The same figures as a table for doc/slices.rst, which includes it."""
    by_cell = {figures.cell: figures for figures in results}
    heads = ("cell", "input", "area (um2)", "pin (fF)", "wiring (fF)", "wiring share", "FO4 rise (ps)",
             "FO4 fall (ps)", "FO4 (ps)", "FO4 x area (ps um2)", "over the kit's", "leakage into inputs (pA)",
             "leakage (pA)")
    rows = []
    for figures in results:
        theirs = by_cell.get(KIT_OF.get(figures.cell))
        for index, row in enumerate(figures.inputs):
            first = index == 0
            rows.append([f"``{figures.cell}``" if first else "", row.pin, f"{figures.area_um2:.2f}" if first else "",
                         f"{row.pin_fF:.2f}", f"{row.wiring_fF:.3f}", f"{row.wiring_share:.3f}",
                         f"{row.fo4_rise_ps:.1f}", f"{row.fo4_fall_ps:.1f}", f"{row.fo4_ps:.1f}",
                         f"{figures.fo4_area:.0f}" if first else "",
                         f"{fo4_area_ratio(figures, theirs):.3f}" if first and theirs else "",
                         f"{figures.leakage_inputs_mean_pA:.1f}" if first else "",
                         f"{figures.leakage_mean_pA:.1f}" if first else ""])
    lines = [f".. Written by {command}.", "",
             f".. list-table:: {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
             "   :header-rows: 1", ""]
    for row in [list(heads), *rows]:
        lines += [f"   * - {row[0]}".rstrip(), *(f"     - {cell}".rstrip() for cell in row[1:])]
    return "\n".join(lines) + "\n"


def bench_lines(ours, theirs):
    """Figures for signoff's spec rows, as "name = number"; the kit cell's under kit_."""
    # Print the judged figures in full, so that rounding never brings a value onto its bound.
    lines = [f"fo4_area_ratio = {fo4_area_ratio(ours, theirs):.10g}", f"wiring_share = {ours.wiring_share:.10g}"]
    for prefix, figures in (("", ours), ("kit_", theirs)):
        lines += [f"{prefix}area_um2 = {figures.area_um2:.6g}", f"{prefix}fo4_ps = {figures.fo4_ps:.6g}",
                  f"{prefix}fo4_area_ps_um2 = {figures.fo4_area:.6g}",
                  f"{prefix}leakage_mean_pA = {figures.leakage_mean_pA:.6g}",
                  f"{prefix}leakage_supply_mean_pA = {figures.leakage_supply_mean_pA:.6g}",
                  f"{prefix}leakage_inputs_mean_pA = {figures.leakage_inputs_mean_pA:.6g}"]
        for row in figures.inputs:
            lines += [f"{prefix}pin_{row.pin}_fF = {row.pin_fF:.6g}",
                      f"{prefix}wiring_{row.pin}_fF = {row.wiring_fF:.6g}",
                      f"{prefix}fo4_{row.pin}_rise_ps = {row.fo4_rise_ps:.6g}",
                      f"{prefix}fo4_{row.pin}_fall_ps = {row.fo4_fall_ps:.6g}"]
    return lines


# COMMAND LINE

def fail(message):
    sys.exit(f"quality: {message}")


def lef_of(cell, lef_folder):
    if cell in CELLS:
        return pathlib.Path(lef_folder) / f"{cell}.lef"
    return kit.root() / kit.KIT / KIT_LEF


def subject(cell, netlist_path, lef_folder, header, corner):
    netlist = read_netlist(netlist_path, cell)
    return Subject(netlist, lef_area(lef_of(cell, lef_folder), cell), pathlib.Path(header), corner)


def provenance(argv, corner):
    """The command and its inputs, without the options that cannot change a figure, so a rerun writes the same line."""
    return (f"python -m kumo.char.quality {' '.join(lasting_words(argv))}: netlists CELL.spice from signoff extract, areas from "
            f"the LEF SIZE, ngspice with the kit's mos_{corner.process} at {corner.vdd:g} V and {corner.temp:g} C")


def signoff_corner():
    """The corner that signoff runs a command bench at."""
    try:
        return models.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                             float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                             os.environ.get("SIGNOFF_RES") or "typ", os.environ.get("SIGNOFF_CAP") or "typ",
                             os.environ.get("SIGNOFF_HBT") or "typ")
    except KeyError as error:
        fail(f"--bench runs under signoff, which sets {error.args[0]}")
    except ValueError as error:
        fail(f"a SIGNOFF_ corner value is not a number ({error})")


def run_bench(args, options):
    if KIT_OF.get(args.bench) != args.kit:
        fail(f"{args.kit} is not the kit's counterpart of {args.bench}")
    corner = signoff_corner()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            fail(f"--bench runs under signoff, which sets {name}")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        fail(f"no header {header}")
    kit_netlist = pathlib.Path(args.extracted) / f"{args.kit}.spice"
    if not kit_netlist.is_file():
        fail(f"no netlist {kit_netlist}; make extract writes it")
    ours = subject(args.bench, os.environ["SIGNOFF_NETLIST"], args.lef, header, corner)
    theirs = subject(args.kit, kit_netlist, args.lef, header, corner)

    pool = Pool(folder(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "runs", "SIGNOFF_DIR"), **options)
    print("\n".join(bench_lines(*measure([ours, theirs], pool))))
    return pool


def run_table(args, argv, options):
    known = models.corners(args.limits)
    args.corners = args.corners or list(CORNERS)
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        fail(f"{args.limits} has no corner {' '.join(unknown)}")
    cells = args.cells or [name for ours in CELLS for name in (ours, KIT_OF.get(ours)) if name]
    headers = {name: (pathlib.Path(args.runs) / f"header_{name}.spice", models.header(known[name]))
               for name in args.corners}
    subjects = [subject(cell, pathlib.Path(args.extracted) / f"{cell}.spice", args.lef, headers[name][0], known[name])
                for name in args.corners for cell in cells]

    # The runs folder is scratch and stays after a failure, since errors name its decks.
    with Outputs() as outputs:
        out = outputs.folder(args.out, "--out")
        targets = {name: (outputs.target(out / f"quality_{name}.csv"), outputs.target(out / f"quality_{name}.rst"))
                   for name in args.corners}
        folder(args.runs, "--runs")
        for path, text in headers.values():
            write_whole(path, text)
        pool = Pool(args.runs, **options)
        results = measure(subjects, pool)

        for name, (csv_path, rst_path) in targets.items():
            found = [figures for figures in results if figures.corner == name]
            command = provenance(argv, known[name])
            outputs.add(csv_path, table(found, command))
            outputs.add(rst_path, rst_table(found, known[name], command))
        for path in outputs.commit():
            print(f"quality: {path}")
    return pool


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure pin capacitance, wiring, FO4 delay, leakage and area "
                                                 "of cells on their extracted netlists.", allow_abbrev=False)
    parser.add_argument("--corners", nargs="+", help=f"corners of the limits file to measure at (default: {' '.join(CORNERS)})")
    parser.add_argument("--out", help="folder of quality_CORNER.csv")
    parser.add_argument("--cells", nargs="+", help="cells (default: ours and their kit counterparts)")
    parser.add_argument("--bench", metavar="CELL", help="run as signoff's command bench for our CELL")
    parser.add_argument("--kit", metavar="CELL", help="with --bench: the kit cell that CELL is compared with")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="lef", help="folder of our cells' LEF")
    parser.add_argument("--limits", default=str(models.LIMITS), help="TOML file with the [[corner]] tables")
    parser.add_argument("--runs", default="build/char/quality", help="folder of the worker folders")
    parser.add_argument("--workers", type=int,
                        help="ngspice runs at a time (default: one for each CPU that this process may run on)")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    if args.bench:
        if not args.kit or args.corners or args.out or args.cells:
            fail("--bench takes --kit, and no --corners, --out or --cells")
    elif not args.out or args.kit:
        fail("give --out, or --bench with --kit")
    if args.workers is not None and args.workers < 1:
        fail(f"--workers must be at least 1, not {args.workers}")
    if shutil.which(PROGRAM) is None:
        fail(f"{PROGRAM} is not on PATH")

    try:
        options = {"workers": args.workers, "init": models.osdi_lines(), "step": "quality"}
        pool = run_bench(args, options) if args.bench else run_table(args, argv, options)
    except (QualityError, RunError, models.ModelError, kit.KitError, OutputError) as error:
        fail(error)
    print(f"quality: {pool.summary()}", file=sys.stderr)


if __name__ == "__main__":
    main()
