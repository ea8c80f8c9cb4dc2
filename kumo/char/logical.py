import math
import pathlib
import sys
from dataclasses import dataclass

from kumo import effort, kit
from kumo.char import models
from kumo.char.decks import MeasurementError, deck_start, settled
from kumo.char.extracted import KIT_OF, Netlist, NetlistError, read_netlist
from kumo.char.fo4 import FANOUT, Timing, copy, fo4_deck, mean, side_values, stage
from kumo.char.runner import Pool, Run, RunError, bench_parser, lasting_words, parsed
from kumo.files import OutputError, Outputs, folder, write_whole

FANOUTS = (1, 2, 3, 4, 5, 6)
PATH_STAGES = 4                   # two shaping stages, the measured stage and the stage it drives
MEASURED = 2                      # the path stage whose delay is read, counted from 0
RING_CELL = "kumo_inv_1"
RING_STAGES = 31
RESIDUAL_LIMIT = 0.02             # RMS residual of a fit over its mean delay
SIGNIFICANT = 4                   # figures of every written number

# TIMEBASE
STEPS_PER_STAGE = 8               # largest step: a stage's estimated delay at fanout 1 over this
SLACK = 1.5                       # over a stage's estimated delay, for the windows
PROBE_SLACK = 3                   # the same while the estimate is the FO4 probe's
SETTLE_FO4 = 4                    # added after each edge, in estimated inverter FO4 delays
RING_SKIP = 1                     # rising edges of the ring's first node left out while it starts
RING_PERIODS = 4                  # periods counted
RING_STEADY = 0.01                # the first counted period against the mean of all counted
RING_STEPS_PER_STAGE = 10
RING_SLACK = 1.2                  # over the period that the chain's delay at fanout 1 gives


class LogicalError(ValueError):
    """A fit or a ring that gives no trustworthy g, p or tau, named in one line."""


# CELLS

def ours():
    return list(effort.CELLS.values())


def kind_of(cell):
    """The gate kind of one of our cells or of its kit counterpart."""
    for kind, name in effort.CELLS.items():
        if cell in (name, KIT_OF.get(name)):
            return kind
    raise LogicalError(f"{cell}: neither one of our cells ({', '.join(ours())}) nor a kit counterpart of one")


@dataclass(frozen=True)
class Scale:
    """An inverter's delay against fanout as slope and intercept in s. With the note's g and p of a
    cell it estimates that cell's delays, which size the timebase of its run; `slack` widens the windows."""
    slope: float
    intercept: float
    slack: float = SLACK

    @classmethod
    def probe(cls, fo4):
        return cls(fo4 / 5, fo4 / 5, PROBE_SLACK)

    @property
    def fo4(self):
        return FANOUT * self.slope + self.intercept

    def delay(self, cell, pin, fanout):
        found = effort.note_catalogue().effort(kind_of(cell), pin)
        return self.slope * float(found.g) * fanout + self.intercept * float(found.p)


# CHAINS

@dataclass(frozen=True)
class Window:
    start: float                  # of the first input edge, s
    ramp: float                   # 0 to 100% of each input edge, s
    edge: float                   # from an input edge to the next, s
    step: float                   # largest step, s

    @property
    def second(self):
        return self.start + self.edge

    @property
    def stop(self):
        return self.second + self.edge

    @property
    def last(self):
        """Where levels are read at the end; the last point itself can fall outside."""
        return self.stop - self.ramp

    @classmethod
    def of_chain(cls, cell, pin, scale):
        slowest = scale.slack * scale.delay(cell, pin, max(FANOUTS))
        edge = (1 + SETTLE_FO4) * scale.fo4 + PATH_STAGES * slowest
        return cls(scale.fo4, scale.fo4, edge, scale.delay(cell, pin, min(FANOUTS)) / STEPS_PER_STAGE)


def node(fanout, index):
    return f"h{fanout}_n{index}"


def copies(netlist, name, pin, side, into, count, loaded=True):
    """`count` copies of the cell on `into`, each with FANOUT more on its output unless `loaded` is false.

    The copies on a node are alike, so one instance of multiplier m = count stands for them, and one
    of m = FANOUT * count for their loads. ngspice multiplies m into every device, resistor and
    capacitor of the cell, so the waveforms are those of the copies one by one, at a fifth of the
    run time.
    """
    if count == 0:
        return []
    lines = [f"{stage(netlist, name, pin, side, into, name)} m={count}"]
    if loaded:
        lines.append(f"{stage(netlist, f'{name}_far', pin, side, name, f'{name}_far')} m={FANOUT * count}")
    return lines


def one_by_one(netlist, name, pin, side, into, count, loaded=True):
    """The copies of `copies` as separate instances, as fo4.copy places them."""
    return [line for k in range(count) for line in copy(netlist, f"{name}{k}", pin, side, into, loaded)]


def chain_deck(netlist, pin, vdd, header, window, fanouts=FANOUTS, place=copies):
    """A chain of the cell for each fanout, all in one transient so that the models are read once.

    An ideal ramp drives path stage 0. Each path stage but the last drives `pin` of the next one and
    fanout - 1 copies off the path, each loaded by FANOUT more, so that its Miller charge is real.
    The last path stage drives fanout copies with open outputs, as the FO4 bench loads the loads of
    its cell. The delay is read on stage MEASURED, from its input at half of VDD to its output at
    half of VDD, with the output rising and falling.
    """
    side = side_values(netlist, pin)
    half = vdd / 2
    points = [0, 0, window.start, 0, window.start + window.ramp, vdd, window.second, vdd,
              window.second + window.ramp, 0]
    lines = deck_start(f"logical effort of {netlist.cell} from {pin}", header, netlist, vdd)
    lines.append(f"vsource source 0 pwl({' '.join(f'{value:.6g}' for value in points)})")
    measures, figures = [], []
    for fanout in fanouts:
        for index in range(PATH_STAGES):
            into = "source" if index == 0 else node(fanout, index)
            lines.append(stage(netlist, f"h{fanout}_s{index}", pin, side, into, node(fanout, index + 1)))
        for index in range(1, PATH_STAGES):
            lines += place(netlist, f"{node(fanout, index)}_off", pin, side, node(fanout, index), fanout - 1)
        last = node(fanout, PATH_STAGES)
        lines += place(netlist, f"{last}_end", pin, side, last, fanout, loaded=False)

        into, out = node(fanout, MEASURED), node(fanout, MEASURED + 1)
        measures += [f"meas tran rise_{fanout} trig v({into}) val={half:g} fall=1 targ v({out}) val={half:g} rise=1",
                     f"meas tran fall_{fanout} trig v({into}) val={half:g} rise=1 targ v({out}) val={half:g} fall=1",
                     f"meas tran out_first_{fanout} find v({out}) at={window.second:.6g}",
                     f"meas tran out_second_{fanout} find v({out}) at={window.last:.6g}",
                     f"meas tran last_first_{fanout} find v({last}) at={window.second:.6g}",
                     f"meas tran last_second_{fanout} find v({last}) at={window.last:.6g}"]
        figures += [f"{name}_{fanout}" for name in CHAIN_FIGURES]
    lines += [".control", f"tran {window.step:.6g} {window.stop:.6g}", *measures, ".endc", ".end", ""]
    return "\n".join(lines), tuple(figures)


CHAIN_FIGURES = ("rise", "fall", "out_first", "out_second", "last_first", "last_second")


@dataclass(frozen=True)
class Chain:
    netlist: Netlist
    pin: str
    corner: models.Corner
    header: pathlib.Path

    @property
    def cell(self):
        return self.netlist.cell

    @property
    def label(self):
        return f"{self.cell} {self.pin} {self.corner.name}"

    def run(self, scale):
        window = Window.of_chain(self.cell, self.pin, scale)
        deck, figures = chain_deck(self.netlist, self.pin, self.corner.vdd, self.header, window)
        return Run(f"{self.label} chains", deck, figures)


def chain_points(chain, found):
    """(fanout, rise, fall) of each chain in s, once every path has settled between the edges."""
    vdd = chain.corner.vdd
    points = []
    for fanout in FANOUTS:
        where = f"{chain.label} fanout {fanout}"
        for name, index in (("out", MEASURED + 1), ("last", PATH_STAGES)):
            # After the source rises, a path node lies at VDD where an even count of stages inverts it.
            rail = vdd if index % 2 == 0 else 0.0
            settled(found[f"{name}_first_{fanout}"], rail, vdd, f"{where}: node {index} before the second edge")
            settled(found[f"{name}_second_{fanout}"], vdd - rail, vdd, f"{where}: node {index} at the end")
        rise, fall = found[f"rise_{fanout}"], found[f"fall_{fanout}"]
        for edge, value in (("rise", rise), ("fall", fall)):
            if not value > 0:
                raise MeasurementError(f"{where}: a {edge} delay of {value:.4g} s is not positive")
        points.append((fanout, rise, fall))
    return points


# FITS

@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float

    def at(self, fanout):
        return self.slope * fanout + self.intercept


def least_squares(xs, ys):
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise LogicalError(f"a line needs delays at two fanouts or more, not at {xs}")
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = (sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys))
             / sum((x - x_mean) ** 2 for x in xs))
    return Line(slope, y_mean - slope * x_mean)


@dataclass(frozen=True)
class Fit:
    cell: str
    pin: str
    corner: str
    points: tuple                 # (fanout, rise, fall), s

    @property
    def where(self):
        return f"{self.cell} {self.pin} {self.corner}"

    @property
    def fanouts(self):
        return [fanout for fanout, _, _ in self.points]

    @property
    def means(self):
        return [mean(rise, fall) for _, rise, fall in self.points]

    @property
    def line(self):
        return least_squares(self.fanouts, self.means)

    @property
    def rise(self):
        return least_squares(self.fanouts, [rise for _, rise, _ in self.points])

    @property
    def fall(self):
        return least_squares(self.fanouts, [fall for _, _, fall in self.points])

    @property
    def residual(self):
        """RMS of the mean delays about the line, s."""
        line = self.line
        return math.sqrt(sum((value - line.at(fanout)) ** 2 for fanout, value in zip(self.fanouts, self.means))
                         / len(self.points))

    @property
    def residual_share(self):
        return self.residual / (sum(self.means) / len(self.means))

    def check(self, limit=RESIDUAL_LIMIT):
        line = self.line
        if self.residual_share > limit:
            raise LogicalError(f"{self.where}: the line misses the mean delays by {self.residual_share:.2%} RMS, "
                               f"over the limit of {limit:.0%}")
        if not (line.slope > 0 and line.intercept > 0):
            raise LogicalError(f"{self.where}: a slope of {line.slope * 1e12:.4g} ps and an intercept of "
                               f"{line.intercept * 1e12:.4g} ps give no g and p")
        return self

    def scale(self):
        return Scale(self.line.slope, self.line.intercept)


# RING

def ring_deck(netlist, vdd, header, stage_delay):
    """RING_STAGES copies of the inverter in a loop, each loaded by the next one only. Holding the
    first node at VDD for the operating point starts it. `stage_delay` is the expected delay of one
    stage, s."""
    half = vdd / 2
    stop = (RING_SKIP + RING_PERIODS + 1) * 2 * RING_STAGES * RING_SLACK * stage_delay
    lines = deck_start(f"{RING_STAGES}-stage ring of {netlist.cell}", header, netlist, vdd)
    pin = netlist.inputs[0]
    for index in range(RING_STAGES):
        lines.append(stage(netlist, f"ring{index}", pin, {}, f"r{index}", f"r{(index + 1) % RING_STAGES}"))
    lines += [f".ic v(r0)={vdd:g}", ".control", f"tran {stage_delay / RING_STEPS_PER_STAGE:.6g} {stop:.6g}",
              f"meas tran start when v(r0)={half:g} rise={RING_SKIP + 1}",
              f"meas tran next when v(r0)={half:g} rise={RING_SKIP + 2}",
              f"meas tran end when v(r0)={half:g} rise={RING_SKIP + 1 + RING_PERIODS}",
              ".endc", ".end", ""]
    return "\n".join(lines), ("start", "next", "end")


@dataclass(frozen=True)
class Ring:
    corner: str
    period: float                 # mean over RING_PERIODS, s

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def tau(self):
        return self.period / (4 * RING_STAGES)


def ring_figures(corner, found):
    where = f"{RING_STAGES}-stage ring {corner}"
    first, period = found["next"] - found["start"], (found["end"] - found["start"]) / RING_PERIODS
    if not (first > 0 and period > 0):
        raise LogicalError(f"{where}: rising edges at {found['start']:.4g}, {found['next']:.4g} and "
                           f"{found['end']:.4g} s give no period")
    if abs(first - period) > RING_STEADY * period:
        raise LogicalError(f"{where}: its first counted period of {first * 1e12:.4g} ps is more than "
                           f"{RING_STEADY:.0%} from the mean of {period * 1e12:.4g} ps, so it has not settled")
    return Ring(corner, period)


# MEASUREMENT

@dataclass(frozen=True)
class Bench:
    """A corner with its header and the ring's inverter, whose probe, chain and ring come first."""
    corner: models.Corner
    header: pathlib.Path
    inverter: Netlist

    @property
    def name(self):
        return self.corner.name


def probe_run(bench):
    deck, figures = fo4_deck(bench.inverter, bench.inverter.inputs[0], bench.corner.vdd, bench.header,
                             Timing.probe(), probe=True)
    return Run(f"{bench.inverter.cell} {bench.name} probe", deck, figures)


def ring_run(bench, fit):
    first = fit.points[0]
    deck, figures = ring_deck(bench.inverter, bench.corner.vdd, bench.header, mean(first[1], first[2]))
    return Run(f"{bench.inverter.cell} {bench.name} ring", deck, figures)


def measure(chains, benches, pool):
    """The fit of every chain and the ring of every corner.

    At each corner, an FO4 probe of the inverter sizes the timebase of its own chains, and the fit of
    those sizes the timebase of the ring and of every other chain. The longest runs go first.
    """
    inverters = [Chain(bench.inverter, bench.inverter.inputs[0], bench.corner, bench.header) for bench in benches]
    taken = {own.label for own in inverters}
    others = [chain for chain in chains if chain.label not in taken]
    total = 3 * len(benches) + len(others)

    probes = pool.run([probe_run(bench) for bench in benches], total=total)
    scales = []
    for bench, found in zip(benches, probes):
        if not (found["fo4_rise"] > 0 and found["fo4_fall"] > 0):
            raise MeasurementError(f"{bench.inverter.cell} {bench.name}: a probed FO4 of {found['fo4_rise']:.4g} "
                                   f"and {found['fo4_fall']:.4g} s sets no timebase")
        scales.append(Scale.probe(mean(found["fo4_rise"], found["fo4_fall"])))

    found = pool.run([chain.run(scale) for chain, scale in zip(inverters, scales)], total=total)
    fits = {chain.label: fit_of(chain, values).check() for chain, values in zip(inverters, found)}
    by_corner = {bench.name: fits[chain.label] for bench, chain in zip(benches, inverters)}

    order = sorted(range(len(others)), key=lambda index: -len(others[index].netlist.elements))
    runs = [ring_run(bench, by_corner[bench.name]) for bench in benches]
    runs += [others[index].run(by_corner[others[index].corner.name].scale()) for index in order]
    found = pool.run(runs, total=total)
    rings = {bench.name: ring_figures(bench.name, values) for bench, values in zip(benches, found)}
    for index, values in zip(order, found[len(benches):]):
        fits[others[index].label] = fit_of(others[index], values)
    return [fits[chain.label] for chain in chains], rings


def fit_of(chain, found):
    return Fit(chain.cell, chain.pin, chain.corner.name, tuple(chain_points(chain, found)))


# TABLES

def significant(value, figures=SIGNIFICANT):
    """The value rounded to `figures` significant figures, written without an exponent."""
    if not math.isfinite(value):
        raise LogicalError(f"{value} is not a finite figure")
    if value == 0:
        return "0"
    digits = figures - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, digits)
    if rounded and math.floor(math.log10(abs(rounded))) > math.floor(math.log10(abs(value))):
        digits -= 1               # 9.9996 rounds up to 10.00, not 10.000
    return f"{rounded:.{max(digits, 0)}f}"


EFFORT_COLUMNS = ("gate", "input", "g", "p", "cell", "g_over_g_inv", "residual_ps", "residual_share", "slope_ps",
                  "intercept_ps", "rise_slope_ps", "rise_intercept_ps", "fall_slope_ps", "fall_intercept_ps")
DELAY_COLUMNS = ("cell", "input", "h", "rise_ps", "fall_ps", "mean_ps")
TAU_COLUMNS = ("corner", "stages", "frequency_GHz", "tau_ps", "inv_slope_ps", "p_inv")


def effort_table(fits, ring, command):
    """A row for each input, g and p in the ring's tau; g_over_g_inv is over the inverter of the same table."""
    inverter = next((fit for fit in fits if kind_of(fit.cell) == "inv"), None)
    if inverter is None:
        raise LogicalError(f"no inverter among {' '.join(sorted({fit.cell for fit in fits}))} for g_over_g_inv")
    tau = ring.tau
    lines = [f"# Written by {command}; tau = {significant(tau * 1e12)} ps from the {RING_STAGES}-stage ring "
             f"of {RING_CELL} at {ring.corner}", ",".join(EFFORT_COLUMNS)]
    for fit in fits:
        line, rise, fall = fit.line, fit.rise, fit.fall
        figures = [significant(value) for value in (
            line.slope / tau, line.intercept / tau, line.slope / inverter.line.slope, fit.residual * 1e12,
            fit.residual_share, line.slope * 1e12, line.intercept * 1e12, rise.slope * 1e12, rise.intercept * 1e12,
            fall.slope * 1e12, fall.intercept * 1e12)]
        lines.append(",".join([kind_of(fit.cell), fit.pin, *figures[:2], fit.cell, *figures[2:]]))
    return "\n".join(lines) + "\n"


def delay_table(fits, command):
    lines = [f"# Written by {command}", ",".join(DELAY_COLUMNS)]
    for fit in fits:
        for fanout, rise, fall in fit.points:
            lines.append(",".join([fit.cell, fit.pin, str(fanout),
                                   *(significant(value * 1e12) for value in (rise, fall, mean(rise, fall)))]))
    return "\n".join(lines) + "\n"


def tau_table(rings, inverters, command):
    """A row for each corner: the ring, and the inverter's fitted slope (the tau that makes its g 1)
    beside its p in the ring's tau."""
    lines = [f"# Written by {command}", ",".join(TAU_COLUMNS)]
    for name, ring in rings.items():
        line = inverters[name].line
        lines.append(",".join([name, str(RING_STAGES), significant(ring.frequency * 1e-9),
                               significant(ring.tau * 1e12), significant(line.slope * 1e12),
                               significant(line.intercept / ring.tau)]))
    return "\n".join(lines) + "\n"


# COMMAND LINE

def fail(message):
    sys.exit(f"logical: {message}")


def provenance(argv):
    return f"python -m kumo.char.logical {' '.join(lasting_words(argv))}".strip()


def cells():
    return [*ours(), *(KIT_OF[cell] for cell in ours())]


def main(argv=None):
    parser = bench_parser("Fit the logical effort g and parasitic delay p of every input of our cells and the "
                          "kit's on chains of their extracted netlists, with tau from a ring oscillator.",
                          "build/char/logical")
    parser.add_argument("--out", help="folder of effort_CORNER.csv and the other tables")
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: all)")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parsed(parser, argv, fail)
    if not args.out:
        fail("give --out")

    try:
        known, names = models.selected(args.limits, args.corners)
        headers = {name: (pathlib.Path(args.runs) / f"header_{name}.spice", models.header(known[name]))
                   for name in names}
        netlists = {cell: read_netlist(pathlib.Path(args.extracted) / f"{cell}.spice", cell) for cell in cells()}
        benches = [Bench(known[name], headers[name][0], netlists[RING_CELL]) for name in names]
        chains = [Chain(netlists[cell], pin, known[name], headers[name][0])
                  for name in names for cell in cells() for pin in netlists[cell].inputs]

        # The runs folder is scratch and stays after a failure, since errors name its decks.
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            targets = {name: [outputs.target(out / f"{prefix}_{name}.csv")
                              for prefix in ("effort", "effort_kit", "effort_delays")] for name in names}
            tau_target = outputs.target(out / "effort_tau.csv")
            folder(args.runs, "--runs")
            for path, text in headers.values():
                write_whole(path, text)
            pool = Pool(args.runs, workers=args.workers, init=models.osdi_lines(), step="logical")
            fits, rings = measure(chains, benches, pool)
            for fit in fits:
                fit.check()

            command = provenance(argv)
            inverters = {}
            for name in names:
                found = [fit for fit in fits if fit.corner == name]
                mine = [fit for fit in found if fit.cell in ours()]
                theirs = [fit for fit in found if fit.cell not in ours()]
                inverters[name] = next(fit for fit in mine if fit.cell == RING_CELL)
                effort_path, kit_path, delay_path = targets[name]
                outputs.add(effort_path, effort_table(mine, rings[name], command))
                outputs.add(kit_path, effort_table(theirs, rings[name], command))
                outputs.add(delay_path, delay_table(found, command))
            outputs.add(tau_target, tau_table(rings, inverters, command))
            for path in outputs.commit():
                print(f"logical: {path}")
    except (LogicalError, NetlistError, MeasurementError, RunError, models.ModelError, kit.KitError,
            OutputError) as error:
        fail(error)
    print(f"logical: {pool.summary()}", file=sys.stderr)


if __name__ == "__main__":
    main()
