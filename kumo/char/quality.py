import os
import pathlib
import sys
from dataclasses import dataclass

from kumo import kit
from kumo.char import models
from kumo.char.decks import MeasurementError, Subject, deck_start, instance, settled
from kumo.char.extracted import KIT_OF, Netlist, NetlistError, evaluate, lef_area, read_netlist
from kumo.char.fo4 import PROBE_UNIT, Timing, check_fo4, fo4_run, mean, pin_capacitance
from kumo.char.leakage import leakage_figures, leakage_run
from kumo.char.runner import Pool, Run, RunError, bench_parser, lasting_words, parsed
from kumo.char.wordline import LOAD_CELL, wordline
from kumo.effort import UNIT_INPUT
from kumo.files import OutputError, Outputs, folder, write_whole
from kumo.sizer import SpecError, read_spec
from kumo.topology import CELLS, NMOS, PMOS, Cell

CORNERS = ("typ_1p20V_25C", "typ_0p60V_25C")      # of the committed tables in doc/results
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SPEC = "spec/kumo_dec4x16.toml"
LEF, BUILT_LEF = "lef", "build/lef"

# WORDLINE BENCH
DRIVERS = {"kumo_wldrv": "sg13g2_inv_8"}        # our wordline driver and the kit inverter beside it
HELD_LOW = "SLEEP"
UNIT_CELL, UNIT_CORNER = "kumo_inv_1", "typ_1p20V_25C"      # a third of its pin capacitance there is C_u
# Input edges from 20% to 80%, the same for both drivers: those that the macro's sized NAND4 gives the
# driver in a schematic run, 80 to 84 ps at 1.2 V and 680 to 830 ps at 0.6 V.
INPUT_SLEW = {"typ_1p20V_25C": 80e-12, "typ_0p60V_25C": 750e-12}
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_SHARE = SLEW_HIGH - SLEW_LOW                 # of a straight ramp between its 20% and 80% points


class QualityError(ValueError):
    """A netlist or figure that the quality bench cannot use, named in one line."""


# WIRING

def on_net(node, net):
    return node == net or node.startswith(net + "__")


def wiring_fF(netlist, net):
    """Every capacitor that touches the net or one of its pieces (NET__*), coupling ones whole."""
    capacitors = netlist.capacitors
    if not capacitors:
        raise QualityError(f"{netlist.path}: {netlist.cell} has no capacitor, so it is no extracted netlist")
    total = 0.0
    for capacitor in capacitors:
        if any(on_net(node, net) for node in capacitor.nodes):
            total += capacitor.value
    return total * 1e15


# FIGURES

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


class Standby:
    """Leakage figures of a cell whose `leakage` maps each state name to a Leakage."""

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


@dataclass(frozen=True)
class CellFigures(Standby):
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


def fo4_area_ratio(ours, theirs):
    return ours.fo4_area / theirs.fo4_area


@dataclass(frozen=True)
class ClampFigures:
    driver_fF: float              # on WL with every device of the driver off
    unclamped_fF: float           # the same without the clamp's devices
    wordline_fF: float            # of the loads and the wire
    area_um2: float               # gate, source and drain of the clamp's devices
    devices_um2: float            # the same of every device

    @property
    def clamp_fF(self):
        return self.driver_fF - self.unclamped_fF

    @property
    def driver_share(self):
        return self.clamp_fF / self.driver_fF

    @property
    def wordline_share(self):
        return self.clamp_fF / (self.driver_fF + self.wordline_fF)

    @property
    def area_share(self):
        return self.area_um2 / self.devices_um2


@dataclass(frozen=True)
class DriveFigures(Standby):
    cell: str
    corner: str
    pin: str
    area_um2: float
    slew_ps: float                # of the input edges, 20% to 80%
    pin_rise_fF: float
    pin_fall_fF: float
    rise_ps: float                # input at 50% to the output at 50%, the output rising
    fall_ps: float
    rise_slew_ps: float           # of the output, 20% to 80%
    fall_slew_ps: float
    leakage: dict                 # state name to Leakage, SLEEP low
    clamp: ClampFigures = None

    @property
    def pin_fF(self):
        return mean(self.pin_rise_fF, self.pin_fall_fF)

    @property
    def delay_ps(self):
        return mean(self.rise_ps, self.fall_ps)

    @property
    def delay_area(self):
        return self.delay_ps * self.area_um2


def delay_area_ratio(ours, theirs):
    return ours.delay_area / theirs.delay_area


# MEASUREMENT

def input_figures(subject, pin, found):
    check_fo4(subject, pin, found)
    return InputFigures(pin, *pin_capacitance(subject, pin, found), wiring_fF(subject.netlist, pin),
                        found["fo4_rise"] * 1e12, found["fo4_fall"] * 1e12)


def measure(subjects, pool, later=0):
    """Figures of each subject: a probe run sets each cell's timebase, then one run for each input.

    `later` counts the runs that follow in the same pool, for the progress lines.
    """
    first = [run for subject in subjects
             for run in (fo4_run(subject, subject.netlist.inputs[0], Timing.probe(), probe=True),
                         leakage_run(subject))]
    total = len(first) + sum(len(subject.netlist.inputs) for subject in subjects) + later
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


# WORDLINE BENCH

@dataclass(frozen=True)
class Wordline:
    load: Netlist                 # the extracted kumo_wlload
    count: int
    wire_fF: float

    def lines(self, node):
        return wordline(self.load, node, count=self.count, wire_fF=self.wire_fF)


@dataclass(frozen=True)
class Drive:
    subject: Subject              # the cell as extracted
    standby: Subject              # the cell with SLEEP held low, for the leakage deck
    pin: str                      # the input that the bench drives
    slew: float                   # of its edges, 20% to 80%, s
    copies: tuple                 # the driver off, with and without its clamp; empty without a clamp
    areas: tuple                  # of the clamp and of every device, um2

    @property
    def ramp(self):
        return self.slew / RAMP_SHARE

    @property
    def label(self):
        return self.subject.label


def driven_pin(netlist):
    """The one input that the bench drives: the driver's A, with SLEEP held low."""
    pins = [pin for pin in netlist.inputs if pin != HELD_LOW]
    if len(pins) != 1:
        raise QualityError(f"{netlist.path}: {netlist.cell} has inputs {' '.join(netlist.inputs)}, and the wordline "
                           f"bench drives exactly one input beside {HELD_LOW}")
    pin = pins[0]
    held = {name: 0 for name in netlist.inputs if name != pin}
    if (evaluate(netlist.function, {**held, pin: 0}), evaluate(netlist.function, {**held, pin: 1})) != (1, 0):
        raise QualityError(f"{netlist.cell}: {netlist.output} = {netlist.function} does not invert {pin} with "
                           f"{HELD_LOW} low")
    return pin


def held_nodes(netlist, output, driven=None):
    """Every input low but those of `driven` (pin to node), the output on `output`."""
    nodes = {name: "0" for name in netlist.inputs}
    nodes.update(driven or {})
    nodes.update({netlist.output: output, "VDD": "vdd", "VSS": "0"})
    return nodes


def with_load(lines, netlist, load):
    """Deck lines that include the load's netlist beside the cell's, once."""
    if pathlib.Path(load.path).resolve() != pathlib.Path(netlist.path).resolve():
        lines.insert(3, f'.include "{pathlib.Path(load.path).resolve()}"')
    return lines


def edge_points(timing, vdd):
    """The input rises on the first edge and falls on the second."""
    points = [0, 0, timing.first, 0, timing.first + timing.ramp, vdd, timing.second, vdd,
              timing.second + timing.ramp, 0]
    return " ".join(f"{value:.6g}" for value in points)


def drive_deck(netlist, pin, line, vdd, header, timing, probe=False):
    """An ideal ramp drives the cell's input through a 0 V source that reads its charge, and the cell
    drives the wordline. The output falls on the first edge and rises on the second."""
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = with_load(deck_start(f"{netlist.cell} driving its wordline from {pin}", header, netlist, vdd),
                      netlist, line.load)
    lines += [f"vinput drive 0 pwl({edge_points(timing, vdd)})", "vsense drive dut_in 0",
              instance(netlist, "dut", held_nodes(netlist, "wl", {pin: "dut_in"})), *line.lines("wl")]
    measures = [f"meas tran wl_fall trig v(dut_in) val={half:g} rise=1 targ v(wl) val={half:g} fall=1",
                f"meas tran wl_rise trig v(dut_in) val={half:g} fall=1 targ v(wl) val={half:g} rise=1",
                f"meas tran wl_start find v(wl) at={timing.first:.6g}",
                f"meas tran wl_low find v(wl) at={timing.second:.6g}",
                f"meas tran wl_high find v(wl) at={timing.last:.6g}"]
    figures = ["wl_fall", "wl_rise", "wl_start", "wl_low", "wl_high"]
    if not probe:
        measures += [f"meas tran wl_fall_slew trig v(wl) val={high:g} fall=1 targ v(wl) val={low:g} fall=1",
                     f"meas tran wl_rise_slew trig v(wl) val={low:g} rise=1 targ v(wl) val={high:g} rise=1",
                     f"meas tran q_in_rise integ i(vsense) from={timing.first - timing.unit:.6g} "
                     f"to={timing.second:.6g}",
                     f"meas tran q_in_fall integ i(vsense) from={timing.second:.6g} to={timing.last:.6g}"]
        figures += ["wl_fall_slew", "wl_rise_slew", "q_in_rise", "q_in_fall"]
    lines += [".control", f"tran {timing.step:.6g} {timing.stop:.6g}", *measures, ".endc", ".end", ""]
    return "\n".join(lines), tuple(figures)


def drive_run(drive, line, timing, probe=False):
    subject = drive.subject
    deck, expected = drive_deck(subject.netlist, drive.pin, line, subject.corner.vdd, subject.header, timing, probe)
    return Run(f"{drive.label} wordline{' probe' if probe else ''}", deck, expected)


def check_drive(drive, found):
    vdd = drive.subject.corner.vdd
    output = drive.subject.netlist.output
    where = f"{drive.label} on its wordline"
    settled(found["wl_start"], vdd, vdd, f"{where}: {output} before the first edge")
    settled(found["wl_low"], 0.0, vdd, f"{where}: {output} after its falling edge")
    settled(found["wl_high"], vdd, vdd, f"{where}: {output} after its rising edge")
    for name in ("wl_rise", "wl_fall", "wl_rise_slew", "wl_fall_slew"):
        if name in found and found[name] <= 0:
            raise MeasurementError(f"{where}: {name} of {found[name]:.4g} s is not positive")


def drive_timing(found, ramp):
    """One unit of about the mean delay that a probe found, rounded up as the FO4 bench rounds its own."""
    return Timing(Timing.from_fo4(mean(found["wl_rise"], found["wl_fall"])).unit, ramp)


# THE CLAMP

def device_area_um2(netlist, element):
    """Gate, source and drain area of one extracted device."""
    values = dict(element.parameters)
    missing = [name for name in ("w", "l", "ad", "as") if name not in values]
    if missing:
        raise QualityError(f"{netlist.path}: {element.name} on line {element.number} has no {' or '.join(missing)}, "
                           f"so {netlist.cell} is no netlist from signoff extract")
    return (values["w"] * values["l"] + values["ad"] + values["as"]) * values.get("m", 1) * 1e12


def clamp_copies(netlist, pin):
    """The driver's .subckt with every device off, with and without the devices gated by SLEEP, and the
    device area of the clamp and of every device.

    Each gate on `pin` is moved to its device's own rail, VSS under an nMOS and VDD under a pMOS, so
    that a ramp on WL charges only junctions, overlaps and wiring.
    """
    rails = {NMOS: "VSS", PMOS: "VDD"}
    names = {True: f"{netlist.cell}_off", False: f"{netlist.cell}_unclamped"}
    bodies = {True: [], False: []}
    clamp_um2 = devices_um2 = 0.0
    for text, element in zip(netlist.body, netlist.elements):
        if element.value is None:
            if element.model not in rails or len(element.nodes) != 4:
                raise QualityError(f"{netlist.path}: {element.name} on line {element.number} is no four-terminal "
                                   f"{NMOS} or {PMOS}, so the driver cannot be turned off")
            area = device_area_um2(netlist, element)
            devices_um2 += area
            gate = element.nodes[1]
            if on_net(gate, HELD_LOW):
                if element.model != NMOS:
                    raise QualityError(f"{netlist.path}: {element.name} on line {element.number} is gated by "
                                       f"{HELD_LOW} but is no {NMOS}, and the clamp is an nMOS to VSS")
                clamp_um2 += area
                bodies[True].append(text)
                continue
            if not on_net(gate, pin):
                raise QualityError(f"{netlist.path}: {element.name} on line {element.number} is gated by neither "
                                   f"{pin} nor {HELD_LOW}, so the driver cannot be turned off")
            words = text.split()
            words[2] = rails[element.model]
            text = " ".join(words)
        for clamped in bodies:
            bodies[clamped].append(text)
    if not clamp_um2:
        raise QualityError(f"{netlist.path}: no device of {netlist.cell} is gated by {HELD_LOW}, so it has no clamp")
    copies = tuple("\n".join([f".subckt {names[clamped]} {' '.join(netlist.ports)}", *bodies[clamped], ".ends"])
                   for clamped in (True, False))
    return copies, (clamp_um2, devices_um2)


def clamp_deck(drive, line, timing):
    """An ideal ramp on three nodes, each through a 0 V source that reads its charge: the driver with every
    device off, the same without its clamp, and the wordline's loads and wire. Every input is held low."""
    subject = drive.subject
    netlist, vdd = subject.netlist, subject.corner.vdd
    lines = [f"* WL capacitance of {netlist.cell} with and without its clamp",
             f'.include "{pathlib.Path(subject.header).resolve()}"',
             f'.include "{pathlib.Path(line.load.path).resolve()}"', f"vsupply vdd 0 {vdd:g}", *drive.copies,
             f"vramp ramp 0 pwl({edge_points(timing, vdd)})"]
    for name, subckt in (("driver", f"{netlist.cell}_off"), ("unclamped", f"{netlist.cell}_unclamped")):
        nodes = held_nodes(netlist, name)
        lines += [f"v{name} ramp {name} 0", f"x{name} {' '.join(nodes[port] for port in netlist.ports)} {subckt}"]
    lines += ["vwordline ramp wl 0", *line.lines("wl")]
    measures, figures = [], []
    for name in ("driver", "unclamped", "wordline"):
        measures += [f"meas tran q_{name}_rise integ i(v{name}) from={timing.first - timing.unit:.6g} "
                     f"to={timing.second:.6g}",
                     f"meas tran q_{name}_fall integ i(v{name}) from={timing.second:.6g} to={timing.last:.6g}"]
        figures += [f"q_{name}_rise", f"q_{name}_fall"]
    lines += [".control", f"tran {timing.step:.6g} {timing.stop:.6g}", *measures, ".endc", ".end", ""]
    return "\n".join(lines), tuple(figures)


def clamp_run(drive, line, timing):
    deck, expected = clamp_deck(drive, line, timing)
    return Run(f"{drive.label} clamp", deck, expected)


def swing_fF(where, rise, fall, vdd):
    """Charge over swing of a rising and a falling edge, their mean in fF."""
    if not (rise > 0 and fall < 0):
        raise MeasurementError(f"{where}: charges of {rise:.4g} and {fall:.4g} C do not charge and discharge it")
    return mean(rise, -fall) / vdd * 1e15


def clamp_figures(drive, found):
    vdd = drive.subject.corner.vdd
    driver, unclamped, loads = (swing_fF(f"{drive.label} {name}", found[f"q_{name}_rise"],
                                         found[f"q_{name}_fall"], vdd)
                                for name in ("driver", "unclamped", "wordline"))
    if unclamped >= driver:
        raise MeasurementError(f"{drive.label}: WL holds {unclamped:.4g} fF without the clamp, not less than the "
                               f"{driver:.4g} fF with it")
    return ClampFigures(driver, unclamped, loads, *drive.areas)


def measure_drives(drives, line, pool):
    """Figures of each driver on the wordline `line`: a probe and the leakage deck, then the timed run
    and, for a clamped driver, the WL capacitance with and without its clamp."""
    first = [run for drive in drives
             for run in (drive_run(drive, line, Timing(PROBE_UNIT, drive.ramp), probe=True),
                         leakage_run(drive.standby))]
    total = pool.runs + len(first) + sum(1 + bool(drive.copies) for drive in drives)
    found = pool.run(first, total=total)
    timings, leakages = [], []
    for index, drive in enumerate(drives):
        probe, leakage = found[2 * index], found[2 * index + 1]
        check_drive(drive, probe)
        timings.append(drive_timing(probe, drive.ramp))
        leakages.append(leakage_figures(drive.standby, leakage))

    second = [(index, kind) for index, drive in enumerate(drives)
              for kind in ("drive", "clamp")[:1 + bool(drive.copies)]]
    runs = [drive_run(drives[index], line, timings[index]) if kind == "drive"
            else clamp_run(drives[index], line, timings[index]) for index, kind in second]
    found = dict(zip(second, pool.run(runs, total=total)))
    results = []
    for index, drive in enumerate(drives):
        values = found[(index, "drive")]
        check_drive(drive, values)
        rise, fall = pin_capacitance(drive.subject, drive.pin, values)
        clamp = clamp_figures(drive, found[(index, "clamp")]) if drive.copies else None
        results.append(DriveFigures(drive.subject.netlist.cell, drive.subject.corner.name, drive.pin,
                                    drive.subject.area_um2, drive.slew * 1e12, rise, fall,
                                    *(values[name] * 1e12 for name in ("wl_rise", "wl_fall", "wl_rise_slew",
                                                                        "wl_fall_slew")),
                                    leakages[index], clamp))
    return results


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


DRIVE_COLUMNS = ("cell", "input", "input_slew_ps", "area_um2", "pin_rise_fF", "pin_fall_fF", "pin_fF", "wl_rise_ps",
                 "wl_fall_ps", "wl_ps", "wl_rise_slew_ps", "wl_fall_slew_ps", "delay_area_ps_um2", "kit_cell",
                 "delay_area_ratio", "leakage_mean_pA", "leakage_pA", "leakage_supply_pA", "leakage_inputs_pA",
                 "clamp_area_share", "driver_wl_fF", "unclamped_wl_fF", "clamp_wl_fF", "wordline_fF",
                 "clamp_driver_share", "clamp_wordline_share")


def counterparts(drives):
    """Each of our drivers' figures with the kit's beside it at the same corner, or None."""
    by_cell = {(figures.cell, figures.corner): figures for figures in drives}
    return {id(figures): by_cell.get((DRIVERS.get(figures.cell), figures.corner)) for figures in drives}


def drive_note(line, spec, slew):
    return (f"wordline bench: each driver on {line.count} {LOAD_CELL} and {line.wire_fF:g} fF of wire "
            f"(wire = {spec.wire:g} C_u in {spec.source}), {HELD_LOW} low, input edges of {slew * 1e12:g} ps from 20% "
            f"to 80%; the clamp's WL capacitance by charge over swing with every device off, with and without its "
            f"devices, and its area from w, l, ad and as")


def drive_table(drives, note):
    """CSV text of the wordline bench at one corner, a row for each driver."""
    theirs = counterparts(drives)
    lines = [f"# {note}", ",".join(DRIVE_COLUMNS)]
    for figures in drives:
        kit = theirs[id(figures)]
        clamp = figures.clamp
        clamped = [f"{clamp.area_share:.4f}", f"{clamp.driver_fF:.3f}", f"{clamp.unclamped_fF:.3f}",
                   f"{clamp.clamp_fF:.3f}", f"{clamp.wordline_fF:.2f}", f"{clamp.driver_share:.4f}",
                   f"{clamp.wordline_share:.4f}"] if clamp else [""] * 7
        lines.append(",".join([
            figures.cell, figures.pin, f"{figures.slew_ps:g}", f"{figures.area_um2:.4f}", f"{figures.pin_rise_fF:.3f}",
            f"{figures.pin_fall_fF:.3f}", f"{figures.pin_fF:.3f}", f"{figures.rise_ps:.2f}", f"{figures.fall_ps:.2f}",
            f"{figures.delay_ps:.2f}", f"{figures.rise_slew_ps:.2f}", f"{figures.fall_slew_ps:.2f}",
            f"{figures.delay_area:.1f}", kit.cell if kit else "",
            f"{delay_area_ratio(figures, kit):.4f}" if kit else "",
            f"{figures.leakage_mean_pA:.4g}", by_state(figures.leakage_pA),
            by_state({state: part.supply_pA for state, part in figures.leakage.items()}),
            by_state({state: part.inputs_pA for state, part in figures.leakage.items()}), *clamped]))
    return "\n".join(lines) + "\n"


def drive_rst(drives, corner, line):
    """The wordline bench as a second table for doc/slices.rst."""
    theirs = counterparts(drives)
    heads = ("cell", "area (um2)", "pin (fF)", "WL rise (ps)", "WL fall (ps)", "WL rise slew (ps)",
             "WL fall slew (ps)", "delay x area (ps um2)", "over the kit's", "leakage (pA)",
             "clamp share of device area", "clamp on WL (fF)", "clamp share of the driver's WL",
             "clamp share of the wordline")
    rows = []
    for figures in drives:
        kit, clamp = theirs[id(figures)], figures.clamp
        rows.append([f"``{figures.cell}``", f"{figures.area_um2:.2f}", f"{figures.pin_fF:.2f}",
                     f"{figures.rise_ps:.1f}", f"{figures.fall_ps:.1f}", f"{figures.rise_slew_ps:.1f}",
                     f"{figures.fall_slew_ps:.1f}", f"{figures.delay_area:.0f}",
                     f"{delay_area_ratio(figures, kit):.3f}" if kit else "", f"{figures.leakage_mean_pA:.1f}",
                     *([f"{clamp.area_share:.3f}", f"{clamp.clamp_fF:.2f}", f"{clamp.driver_share:.3f}",
                        f"{clamp.wordline_share:.4f}"] if clamp else [""] * 4)])
    slews = sorted({figures.slew_ps for figures in drives})
    lines = [f".. list-table:: {corner.name}: wordline drivers on {line.count} ``{LOAD_CELL}`` and "
             f"{line.wire_fF:g} fF of wire, {HELD_LOW} low, {' and '.join(f'{slew:g}' for slew in slews)} ps "
             f"input edges", "   :header-rows: 1", ""]
    for row in [list(heads), *rows]:
        lines += [f"   * - {row[0]}".rstrip(), *(f"     - {cell}".rstrip() for cell in row[1:])]
    return "\n".join(lines) + "\n"


def drive_lines(drives):
    """What the wordline bench prints: a line for each driver and one for its clamp."""
    theirs = counterparts(drives)
    lines = []
    for figures in drives:
        kit = theirs[id(figures)]
        over = f" ({delay_area_ratio(figures, kit):.3f} of {kit.cell}'s)" if kit else ""
        lines.append(f"{figures.corner} {figures.cell}: WL rise {figures.rise_ps:.1f} ps, fall {figures.fall_ps:.1f} "
                     f"ps, slews {figures.rise_slew_ps:.1f} and {figures.fall_slew_ps:.1f} ps, pin "
                     f"{figures.pin_fF:.2f} fF, {figures.area_um2:.2f} um2, delay x area {figures.delay_area:.0f} "
                     f"ps um2{over}, leakage {figures.leakage_mean_pA:.1f} pA")
        clamp = figures.clamp
        if clamp:
            lines.append(f"{figures.corner} {figures.cell} clamp: {clamp.area_share:.1%} of the device area, "
                         f"{clamp.clamp_fF:.2f} fF of the driver's {clamp.driver_fF:.2f} fF on WL "
                         f"({clamp.driver_share:.1%}), {clamp.wordline_share:.2%} of the wordline's "
                         f"{clamp.driver_fF + clamp.wordline_fF:.1f} fF")
    return lines


# COMMAND LINE

def fail(message):
    sys.exit(f"quality: {message}")


def lef_of(cell, lef_folder):
    """Our cell's LEF in `lef_folder`, or the kit's. A cell whose LEF is not committed yet is read from the
    built one, since make views commits it only after this bench has run."""
    if cell not in CELLS:
        return kit.root() / kit.KIT / KIT_LEF
    path = pathlib.Path(lef_folder) / f"{cell}.lef"
    if path.exists() or pathlib.Path(lef_folder) != pathlib.Path(LEF):
        return path
    built = pathlib.Path(BUILT_LEF) / f"{cell}.lef"
    if not built.exists():
        raise QualityError(f"no LEF of {cell} in {LEF} or {BUILT_LEF}; make lef writes the built one")
    return built


def subject(cell, netlist_path, lef_folder, header, corner):
    netlist = read_netlist(netlist_path, cell)
    return Subject(netlist, lef_area(lef_of(cell, lef_folder), cell), pathlib.Path(header), corner)


def fo4_cell(name):
    """A cell of ours whose every input reaches an output port, which the FO4 bench can measure."""
    cell = CELLS[name]
    return cell.output_port and cell.logic_inputs == cell.inputs


def cells_of(names):
    """The cells of the FO4 table and of the wordline bench: all of them unless `names` picks some."""
    if not names:
        return ([name for ours in CELLS if fo4_cell(ours) for name in (ours, KIT_OF.get(ours)) if name],
                [name for pair in DRIVERS.items() for name in pair])
    fo4, drives = [], []
    for name in names:
        if name in DRIVERS or name in DRIVERS.values():
            drives.append(name)
        elif name in CELLS and not fo4_cell(name):
            reason = "has no output" if not CELLS[name].output_port else "has inputs without an arc"
            raise QualityError(f"{name} {reason}, so it has no FO4 delay, and it is no wordline driver "
                               f"({' '.join(DRIVERS)})")
        else:
            fo4.append(name)
    return fo4, drives


def netlist_at(folder, cell, logic=None):
    path = pathlib.Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise QualityError(f"no netlist {path}; make extract writes it")
    return read_netlist(path, cell, logic)


def kit_logic(cell):
    """A kit driver takes its function from ours and drives its input A."""
    ours = CELLS[next(name for name, theirs in DRIVERS.items() if theirs == cell)]
    return Cell(cell, ours.family, ours.logic_inputs, ours.function, (), ())


def awake(netlist, runs):
    """The cell with SLEEP held low as a .subckt of its own, its file's path and text; the cell itself
    and no text when it has no SLEEP. The leakage deck sets every input it knows, so SLEEP must be gone."""
    if HELD_LOW not in netlist.inputs:
        return netlist, None
    name = f"{netlist.cell}_awake"
    path = pathlib.Path(runs) / f"{name}.spice"
    ports = tuple(port for port in netlist.ports if port != HELD_LOW)
    text = "\n".join([f"* {netlist.cell} with {HELD_LOW} low, written by kumo.char.quality for its leakage deck",
                      f'.include "{pathlib.Path(netlist.path).resolve()}"', f".subckt {name} {' '.join(ports)}",
                      f"xcell {' '.join('0' if port == HELD_LOW else port for port in netlist.ports)} {netlist.cell}",
                      ".ends", ""])
    inputs = tuple(pin for pin in netlist.inputs if pin != HELD_LOW)
    return Netlist(name, path, ports, inputs, netlist.output, netlist.function, (), ()), text


def drive_of(cell, args, header, corner, files):
    """A driver on its wordline at one corner; `files` gathers the texts that its decks include."""
    netlist = netlist_at(args.extracted, cell, None if cell in CELLS else kit_logic(cell))
    pin = driven_pin(netlist)
    copies, areas = clamp_copies(netlist, pin) if HELD_LOW in netlist.inputs else ((), ())
    standby, text = awake(netlist, args.runs)
    if text:
        files[standby.path] = text
    area = lef_area(lef_of(cell, args.lef), cell)
    return Drive(Subject(netlist, area, header, corner), Subject(standby, area, header, corner), pin,
                 INPUT_SLEW[corner.name], copies, areas)


def check_unit(spec, measured):
    """The spec's wire is in C_u, a third of the pin capacitance of kumo_inv_1 at the typical 1.2 V corner, so
    a wire needs that cell `measured` there in the same run."""
    if spec.wire and not measured:
        raise QualityError(f"{spec.source}: wire = {spec.wire:g} C_u needs C_u, a third of the pin capacitance of "
                           f"{UNIT_CELL} at {UNIT_CORNER}, which this run does not measure")


def wire_fF(spec, results):
    """The spec's wordline wire in fF."""
    unit = [figures for figures in results if figures.cell == UNIT_CELL and figures.corner == UNIT_CORNER]
    check_unit(spec, bool(unit))
    return spec.wire * unit[0].inputs[0].pin_fF / UNIT_INPUT if spec.wire else 0.0


def provenance(argv, corner):
    """The command and its inputs, without the options that cannot change a figure, so a rerun writes the same line."""
    return (f"python -m kumo.char.quality {' '.join(lasting_words(argv))}: netlists CELL.spice from signoff extract, areas from "
            f"the LEF SIZE, ngspice with the kit's mos_{corner.process} at {corner.vdd:g} V and {corner.temp:g} C")


def run_bench(args, options):
    if KIT_OF.get(args.bench) != args.kit:
        fail(f"{args.kit} is not the kit's counterpart of {args.bench}")
    corner = models.signoff_corner()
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
    cells, drivers = cells_of(args.cells)
    headers = {name: (pathlib.Path(args.runs) / f"header_{name}.spice", models.header(known[name]))
               for name in args.corners}
    subjects = [subject(cell, pathlib.Path(args.extracted) / f"{cell}.spice", args.lef, headers[name][0], known[name])
                for name in args.corners for cell in cells]

    files = dict(headers.values())
    drives, spec, load = [], None, None
    if drivers:
        unstated = [name for name in args.corners if name not in INPUT_SLEW]
        if unstated:
            raise QualityError(f"the wordline bench states input edges at {' and '.join(INPUT_SLEW)}, not at "
                               f"{' '.join(unstated)}; --cells without {' '.join(drivers)} leaves it out")
        spec = read_spec(args.spec)
        check_unit(spec, UNIT_CELL in cells and UNIT_CORNER in args.corners)
        load = netlist_at(args.extracted, LOAD_CELL)
        drives = [drive_of(cell, args, headers[name][0], known[name], files)
                  for name in args.corners for cell in drivers]

    # The runs folder is scratch and stays after a failure, since errors name its decks.
    with Outputs() as outputs:
        out = outputs.folder(args.out, "--out")
        targets = {name: (outputs.target(out / f"quality_{name}.csv"), outputs.target(out / f"quality_{name}.rst"))
                   for name in args.corners}
        folder(args.runs, "--runs")
        for path, text in files.items():
            write_whole(path, text)
        pool = Pool(args.runs, **options)
        later = sum(3 + bool(drive.copies) for drive in drives)
        results = measure(subjects, pool, later) if subjects else []
        line = Wordline(load, spec.bits, wire_fF(spec, results)) if drives else None
        driven = measure_drives(drives, line, pool) if drives else []

        for name, (csv_path, rst_path) in targets.items():
            found = [figures for figures in results if figures.corner == name]
            command = provenance(argv, known[name])
            csv_text = table(found, command) if cells else f"# {command}\n"
            rst_text = rst_table(found, known[name], command) if cells else f".. Written by {command}.\n"
            found = [figures for figures in driven if figures.corner == name]
            if found:
                csv_text += "\n" + drive_table(found, drive_note(line, spec, INPUT_SLEW[name]))
                rst_text += "\n" + drive_rst(found, known[name], line)
            outputs.add(csv_path, csv_text)
            outputs.add(rst_path, rst_text)
        for path in outputs.commit():
            print(f"quality: {path}")
        for text in drive_lines(driven):
            print(f"quality: {text}")
    return pool


def main(argv=None):
    parser = bench_parser("Measure pin capacitance, wiring, FO4 delay, leakage and area of cells on their "
                          "extracted netlists.", "build/char/quality")
    parser.add_argument("--corners", nargs="+",
                        help=f"corners of the limits file to measure at (default: {' '.join(CORNERS)})")
    parser.add_argument("--out", help="folder of quality_CORNER.csv")
    parser.add_argument("--cells", nargs="+", help="cells (default: ours and their kit counterparts, the wordline "
                                                   "driver on its wordline)")
    parser.add_argument("--bench", metavar="CELL", help="run as signoff's command bench for our CELL")
    parser.add_argument("--kit", metavar="CELL", help="with --bench: the kit cell that CELL is compared with")
    parser.add_argument("--lef", default=LEF, help=f"folder of our cells' LEF (default: {LEF}, and {BUILT_LEF} for a "
                                                   f"cell not committed there yet)")
    parser.add_argument("--spec", default=SPEC, help="specification whose bits and wire load the wordline")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parsed(parser, argv, fail)
    if args.bench:
        if not args.kit or args.corners or args.out or args.cells:
            fail("--bench takes --kit, and no --corners, --out or --cells")
    elif not args.out or args.kit:
        fail("give --out, or --bench with --kit")

    try:
        options = {"workers": args.workers, "init": models.osdi_lines(), "step": "quality"}
        pool = run_bench(args, options) if args.bench else run_table(args, argv, options)
    except (QualityError, NetlistError, MeasurementError, RunError, models.ModelError, kit.KitError,
            OutputError, SpecError) as error:
        fail(error)
    print(f"quality: {pool.summary()}", file=sys.stderr)


if __name__ == "__main__":
    main()
