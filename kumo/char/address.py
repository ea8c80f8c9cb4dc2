import pathlib
import sys
from dataclasses import dataclass

from kumo import floorplan, kit
from kumo.char import models
from kumo.char.decks import MeasurementError, Subject, deck_start, settled
from kumo.char.extracted import NetlistError, read_netlist, subckt
from kumo.char.fo4 import FANOUT, Timing, check_fo4, copy, fo4_run, mean, side_values, stage
from kumo.char.runner import Pool, Run, RunError, bench_parser, lasting_words, parsed
from kumo.files import OutputError, Outputs, folder, write_whole

UNIT_CELL = "kumo_inv_1"
UNIT_INPUT = 3                    # C_u in the input of the unit inverter
LIMIT = 10                        # C_u that each address pin may present
WORDLINE_FF = 77                  # 32 kumo_wlload at typ_1p20V_25C (doc/results/wlcap.csv)
TABLE = "address.csv"
OPERATING_POINT = "optran 0 0 0 100n 10u 0"   # no Newton, gmin or source stepping; 10 us of transient
COLUMNS = ("corner", "pin", "rise_fF", "fall_fF", "pin_fF", "unit_fF", "units", "limit", "verdict")


class AddressError(ValueError):
    """A netlist, corner or figure that the address-pin bench cannot use, named in one line."""


# NODES of the deck for each port of the macro

def node(port):
    return port.lower().replace("[", "").replace("]", "").replace("a_n", "an")


def address_pins():
    return [buffer.pin for buffer in floorplan.buffers()]


def edges(timing, vdd, rising_first):
    """A pwl source that rises at the first edge and falls at the second, or the reverse."""
    low, high = (0, vdd) if rising_first else (vdd, 0)
    points = [0, low, timing.first, low, timing.first + timing.ramp, high, timing.second, high,
              timing.second + timing.ramp, low]
    return f"pwl({' '.join(f'{value:.6g}' for value in points)})"


def windows(timing):
    """(from, to) of the charge of the first edge and of the second."""
    return (timing.first - timing.unit, timing.second), (timing.second, timing.last)


# DECKS

def unit_deck(netlist, vdd, header, timing):
    """An ideal ramp into the unit inverter, which drives four copies of itself, each with four more."""
    pin = netlist.inputs[0]
    side = side_values(netlist, pin)
    lines = deck_start(f"input charge of {netlist.cell} on an ideal ramp", header, netlist, vdd)
    lines += [f"vsource source 0 {edges(timing, vdd, True)}", "vsense source dut_in 0",
              stage(netlist, "dut", pin, side, "dut_in", "out")]
    for k in range(FANOUT):
        lines += copy(netlist, f"load{k}", pin, side, "out")
    first, second = windows(timing)
    measures = [f"meas tran q_rise integ i(vsense) from={first[0]:.6g} to={first[1]:.6g}",
                f"meas tran q_fall integ i(vsense) from={second[0]:.6g} to={second[1]:.6g}",
                f"meas tran out_low find v(out) at={timing.second:.6g}",
                f"meas tran out_high find v(out) at={timing.last:.6g}"]
    lines += [".control", f"tran {timing.step:.6g} {timing.stop:.6g}", *measures, ".endc", ".end", ""]
    return "\n".join(lines), ("q_rise", "q_fall", "out_low", "out_high")


def macro_deck(path, ports, vdd, header, timing):
    """The extracted macro with SLEEP low and every wordline loaded. Every A pin rises at the first edge and
    falls at the second, and its A_N pin does the reverse, so the address steps from word 0 to word 15 and
    back. Each pin's current is read through a 0 V source."""
    words = floorplan.WORDS - 1
    nodes = {port: node(port) for port in ports}
    nodes.update({"SLEEP": "0", "VDD": "vdd", "VSS": "0"})
    lines = [f"* address pins of {floorplan.MACRO}", f'.include "{pathlib.Path(header).resolve()}"',
             f'.include "{pathlib.Path(path).resolve()}"', f"vsupply vdd 0 {vdd:g}"]
    for pin in address_pins():
        name = node(pin)
        lines += [f"vramp_{name} drive_{name} 0 {edges(timing, vdd, not pin.startswith('A_N['))}",
                  f"vsense_{name} drive_{name} {name} 0"]
    lines.append(f"xmacro {' '.join(nodes[port] for port in ports)} {floorplan.MACRO}")
    lines += [f"cwl{word} wl{word} 0 {WORDLINE_FF}f" for word in range(floorplan.WORDS)]
    first, second = windows(timing)
    measures, figures = [], []
    for pin in address_pins():
        name = node(pin)
        for edge, (start, end) in zip(("first", "second"), (first, second)):
            measures.append(f"meas tran q_{name}_{edge} integ i(vsense_{name}) from={start:.6g} to={end:.6g}")
            figures.append(f"q_{name}_{edge}")
    for moment, at in (("first", timing.second), ("second", timing.last)):
        for word in (0, words):
            measures.append(f"meas tran wl{word}_{moment} find v(wl{word}) at={at:.6g}")
            figures.append(f"wl{word}_{moment}")
    # At slow_0p54V_m40C the macro's gmin and source stepping fail before ngspice's transient operating point
    # finds the state, so the deck goes to the transient operating point at once, with its default times.
    lines += [".control", OPERATING_POINT, f"tran {timing.step:.6g} {timing.stop:.6g}", *measures, ".endc", ".end",
              ""]
    return "\n".join(lines), tuple(figures)


# FIGURES

@dataclass(frozen=True)
class Pin:
    corner: str
    pin: str
    rise_fF: float
    fall_fF: float
    unit_fF: float                # C_u at the same corner, edge and window

    @property
    def pin_fF(self):
        return mean(self.rise_fF, self.fall_fF)

    @property
    def units(self):
        return self.pin_fF / self.unit_fF

    @property
    def passed(self):
        return self.units <= LIMIT

    def describe(self):
        return (f"{self.pin} at {self.corner}: {self.pin_fF:.4g} fF, {self.units:.4g} C_u of {self.unit_fF:.4g} fF "
                f"against {LIMIT}")


def unit_capacitance(found, vdd, label):
    """C_u in fF: a third of the unit inverter's input, the mean of its rising and falling charge."""
    settled(found["out_low"], 0.0, vdd, f"{label}: the unit inverter's output after its input rose")
    settled(found["out_high"], vdd, vdd, f"{label}: the unit inverter's output after its input fell")
    rise, fall = found["q_rise"] / vdd * 1e15, -found["q_fall"] / vdd * 1e15
    if not (rise > 0 and fall > 0):
        raise MeasurementError(f"{label}: input charges of {found['q_rise']:.4g} and {found['q_fall']:.4g} C do "
                               f"not charge and discharge the unit inverter's input")
    return mean(rise, fall) / UNIT_INPUT


def pin_figures(found, vdd, corner, unit_fF):
    """Each address pin's charge over swing on its rising and its falling edge. The selected wordline must
    be at its rail after each step: word 0 high and word 15 low after the falling edge of A, and the
    reverse after the rising one."""
    words = floorplan.WORDS - 1
    for moment, high in (("first", words), ("second", 0)):
        for word in (0, words):
            rail = vdd if word == high else 0.0
            settled(found[f"wl{word}_{moment}"], rail, vdd, f"{floorplan.MACRO} at {corner}: WL[{word}] after the "
                                                              f"{moment} address step")
    pins = []
    for pin in address_pins():
        name = node(pin)
        first, second = found[f"q_{name}_first"] / vdd * 1e15, found[f"q_{name}_second"] / vdd * 1e15
        rise, fall = (first, -second) if not pin.startswith("A_N[") else (second, -first)
        if not (rise > 0 and fall > 0):
            raise MeasurementError(f"{floorplan.MACRO} {pin} at {corner}: charges of {rise:.4g} and {-fall:.4g} fF "
                                   f"times VDD do not charge and discharge the pin")
        pins.append(Pin(corner, pin, rise, fall, unit_fF))
    return pins


def worst(pins):
    pins = list(pins)
    if not pins:
        raise AddressError("no pin to take the worst of")
    return max(pins, key=lambda found: found.units)


def table(pins, command):
    lines = [f"# {command}", ",".join(COLUMNS)]
    for found in pins:
        lines.append(",".join([found.corner, found.pin, f"{found.rise_fF:.4f}", f"{found.fall_fF:.4f}",
                               f"{found.pin_fF:.4f}", f"{found.unit_fF:.4f}", f"{found.units:.3f}", str(LIMIT),
                               "pass" if found.passed else "miss"]))
    return "\n".join(lines) + "\n"


# RUNS

def macro_ports(path):
    ports, _, _ = subckt(path, floorplan.MACRO)
    expected = floorplan.ports(floorplan.rows())
    if list(ports) != expected:
        raise AddressError(f"{path}: .subckt {floorplan.MACRO} has ports {' '.join(ports)}, not "
                           f"{' '.join(expected)}")
    return tuple(ports)


def measure(macro_path, units, pool):
    """Every address pin at every corner of `units`, the unit inverter's Subject of each corner by name."""
    ports = macro_ports(macro_path)
    names = list(units)
    probes = pool.run([fo4_run(units[name], units[name].netlist.inputs[0], Timing.probe(), probe=True)
                       for name in names])
    fo4s = pool.run([fo4_run(units[name], units[name].netlist.inputs[0],
                             Timing.from_fo4(mean(found["fo4_rise"], found["fo4_fall"])))
                     for name, found in zip(names, probes)])
    timings = {}
    for name, found in zip(names, fo4s):
        check_fo4(units[name], units[name].netlist.inputs[0], found)
        timings[name] = ramp_of(mean(found["fo4_rise"], found["fo4_fall"]))
    runs = []
    for name in names:
        subject = units[name]
        deck, expected = unit_deck(subject.netlist, subject.corner.vdd, subject.header, timings[name])
        runs.append(Run(f"{subject.label} unit input", deck, expected))
        deck, expected = macro_deck(macro_path, ports, subject.corner.vdd, subject.header, timings[name])
        runs.append(Run(f"{floorplan.MACRO} {name} address pins", deck, expected))
    found = pool.run(runs)
    pins = []
    for k, name in enumerate(names):
        vdd = units[name].corner.vdd
        unit_fF = unit_capacitance(found[2 * k], vdd, units[name].label)
        pins += pin_figures(found[2 * k + 1], vdd, name, unit_fF)
    return pins


def ramp_of(fo4):
    """The bench's timebase: a unit of about one FO4, and ramps of one unit from rail to rail."""
    unit = Timing.from_fo4(fo4).unit
    return Timing(unit, unit)


# COMMAND LINE

def fail(message):
    sys.exit(f"address: {message}")


def main(argv=None):
    parser = bench_parser(f"Measure the charge over swing of each address pin of the extracted {floorplan.MACRO} "
                          f"in units of a third of the input of {UNIT_CELL}.", "build/char/address")
    parser.add_argument("--out", help=f"folder of {TABLE}, a row for each corner and pin")
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: all)")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parsed(parser, argv, fail)
    if not args.out:
        fail("give --out")
    try:
        known, names = models.selected(args.limits, args.corners)
        extracted = pathlib.Path(args.extracted)
        macro_path = extracted / f"{floorplan.MACRO}.spice"
        macro_ports(macro_path)
        netlist = read_netlist(extracted / f"{UNIT_CELL}.spice", UNIT_CELL)
        headers = {name: pathlib.Path(args.runs) / f"header_{name}.spice" for name in names}
        units = {name: Subject(netlist, 0.0, headers[name], known[name]) for name in names}
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            target = outputs.target(out / TABLE)
            folder(args.runs, "--runs")
            for name in names:
                write_whole(headers[name], models.header(known[name]))
            pool = Pool(args.runs, workers=args.workers, init=models.osdi_lines(), step="address")
            pins = measure(macro_path, units, pool)
            command = (f"python -m kumo.char.address {' '.join(lasting_words(argv))}: {floorplan.MACRO} from "
                       f"{macro_path} with SLEEP low and {WORDLINE_FF} fF on every wordline, C_u from {UNIT_CELL}, "
                       f"ideal ramps of one FO4")
            outputs.add(target, table(pins, command))
            for path in outputs.commit():
                print(f"address: {path}")
    except (AddressError, NetlistError, MeasurementError, RunError, models.ModelError, kit.KitError,
            OutputError) as error:
        fail(error)
    found = worst(pins)
    print(f"address: worst {found.describe()}; {sum(not pin.passed for pin in pins)} of {len(pins)} pins over")
    print(f"address: {pool.summary()}", file=sys.stderr)


if __name__ == "__main__":
    main()
