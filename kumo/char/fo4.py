import itertools
import math
from dataclasses import dataclass

from kumo.char.decks import MeasurementError, deck_start, instance, settled
from kumo.char.extracted import evaluate
from kumo.char.runner import Run

FANOUT = 4

# TIMEBASE of the FO4 runs, in units of about one FO4 delay
STEPS_PER_UNIT = 20
SETTLE_UNITS = 10                 # after each edge, so that the second row of loads settles too
PROBE_UNIT = 10e-9                # a cell's first run at a corner, before its FO4 is known
PROBE_RAMP = 1e-12


# DECK

def side_values(netlist, pin):
    """Levels of the other inputs at which `pin` inverts the output, all high tried first."""
    others = [name for name in netlist.inputs if name != pin]
    for levels in itertools.product((1, 0), repeat=len(others)):
        values = dict(zip(others, levels))
        low, high = evaluate(netlist.function, {**values, pin: 0}), evaluate(netlist.function, {**values, pin: 1})
        if low == 1 and high == 0:
            return values
        if low == 0 and high == 1:
            raise MeasurementError(f"{netlist.cell}: {pin} does not invert, and the bench measures inverting arcs only")
    raise MeasurementError(f"{netlist.cell}: no levels of the other inputs let {pin} reach {netlist.output}")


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


def fo4_run(subject, pin, timing, probe=False):
    deck, expected = fo4_deck(subject.netlist, pin, subject.corner.vdd, subject.header, timing, probe=probe)
    return Run(f"{subject.label} {pin} {'probe' if probe else 'fo4'}", deck, expected)


# FIGURES

def mean(rise, fall):
    return (rise + fall) / 2


def check_fo4(subject, pin, found):
    vdd = subject.corner.vdd
    where = f"{subject.label} {pin}"
    settled(found["out_high"], vdd, vdd, f"{where}: the output after its rising edge")
    settled(found["out_low"], 0.0, vdd, f"{where}: the output after its falling edge")
    for edge in ("fo4_rise", "fo4_fall"):
        if found[edge] <= 0:
            raise MeasurementError(f"{where}: {edge} of {found[edge]:.4g} s is not positive")


def pin_capacitance(subject, pin, found):
    """Charge over swing into the pin on its rising and on its falling edge, in fF."""
    vdd = subject.corner.vdd
    rise, fall = found["q_in_rise"] / vdd * 1e15, -found["q_in_fall"] / vdd * 1e15
    if not (rise > 0 and fall > 0):
        raise MeasurementError(f"{subject.label} {pin}: input charges of {found['q_in_rise']:.4g} and "
                               f"{found['q_in_fall']:.4g} C do not charge and discharge the pin")
    return rise, fall
