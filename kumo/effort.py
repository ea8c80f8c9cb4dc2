import csv
import math
from dataclasses import dataclass, field
from fractions import Fraction

from kumo import topology

PINS = {"inv": ("A",), "nand2": ("A", "B"), "nand4": ("A", "B", "C", "D"), "nor2": ("A", "B")}
CELLS = {"inv": "kumo_inv_1", "nand2": "kumo_nand2_1", "nand4": "kumo_nand4f_1", "nor2": "kumo_nor2_1"}
UNIT_INPUT = 3          # input capacitance of kumo_inv_1 in C_u, and the drive of every unit cell
RHO = 4                 # the note's stage effort for a quick stage count
MOST_EFFORT = 100       # of a measured g or p; the note's largest catalogue entry is a few units
TOLERANCE = 1e-6        # of a sizing's delays against the chain bounds, relative


class EffortError(ValueError):
    """A sizing problem that cannot be set up or solved, named with its cause."""


@dataclass(frozen=True)
class Effort:
    g: float
    p: float


@dataclass(frozen=True)
class Table:
    """g and p of every input of every gate kind, in the tau of one characterisation."""
    name: str
    rows: dict

    def effort(self, gate, pin):
        try:
            return self.rows[gate][pin]
        except KeyError:
            raise EffortError(f"table {self.name}: no g and p for input {pin} of {gate}") from None

    @property
    def p_inv(self):
        return self.effort("inv", "A").p

    @property
    def fo4(self):
        """An inverter driving four copies of itself, in tau."""
        inv = self.effort("inv", "A")
        return 4 * inv.g + inv.p


# CATALOGUES
def note_catalogue():
    """The note's g and p of static CMOS gates, with the inverter's p taken as 1."""
    def gate(g, p, pins):
        return {pin: Effort(Fraction(g), Fraction(p)) for pin in pins}
    return Table("note", {
        "inv": gate(1, 1, PINS["inv"]),
        "nand2": gate(Fraction(4, 3), 2, PINS["nand2"]),
        "nand4": gate(2, 4, PINS["nand4"]),
        "nor2": gate(Fraction(5, 3), 2, PINS["nor2"]),
    })


def topology_catalogue():
    """g and p of our own cells from their device widths, counted as the note counts them.

    g of an input is its gate width over the unit inverter's 3, at the unit inverter's drive. p is
    the diffusion width on the output over the inverter's 3. Internal nodes are left out, as in the
    note, so every input of a gate has one p.
    """
    rows = {}
    for gate, name in CELLS.items():
        cell = topology.cell_named(name)
        units = cell.units()
        drive = {side: min(1 / sum(1 / Fraction(count) for _, count in chain) for chain in branches)
                 for side, branches, _ in cell.networks()}
        if drive != {"n": 1, "p": 2}:
            raise EffortError(f"topology: {name} does not drive like the unit inverter "
                              f"(nMOS {drive['n']}, pMOS {drive['p']} units)")
        output = sum(Fraction(chain[0][1]) for _, branches, _ in cell.networks() for chain in branches)
        p = output / UNIT_INPUT
        rows[gate] = {pin: Effort(Fraction(units[f"n{pin}"] + units[f"p{pin}"], UNIT_INPUT), p)
                      for pin in cell.inputs}
    return Table("topology", rows)


CATALOGUES = {"note": note_catalogue, "topology": topology_catalogue}


def number(text, where, least=None, above=None, most=None):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise EffortError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise EffortError(f"{where}: {text!r} is not a finite number")
    if above is not None and value <= above:
        raise EffortError(f"{where}: {text} must be above {above:g}")
    if least is not None and value < least:
        raise EffortError(f"{where}: {text} must be at least {least:g}")
    if most is not None and value > most:
        raise EffortError(f"{where}: {text} must be at most {most:g}")
    return value


def read_table(path):
    """A table of measured g and p: CSV with columns gate, input, g and p, one row an input.

    Lines that begin with # are comments. Further columns (the cell, the supply) are kept out of the
    sizing.
    """
    try:
        with open(path, newline="") as handle:
            lines = [(number, line) for number, line in enumerate(handle, 1)
                     if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise EffortError(f"table {path}: cannot read it ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise EffortError(f"table {path}: not a CSV text file ({error})") from None
    if not lines:
        raise EffortError(f"table {path}: no header line with gate,input,g,p")
    reader = csv.reader(line for _, line in lines)
    header = [name.strip() for name in next(reader)]
    missing = [name for name in ("gate", "input", "g", "p") if name not in header]
    if missing:
        raise EffortError(f"table {path}:{lines[0][0]}: no column {', '.join(missing)} in the header")
    rows = {}
    for (line, _), fields in zip(lines[1:], reader):
        where = f"table {path}:{line}"
        if len(fields) != len(header):
            raise EffortError(f"{where}: {len(fields)} fields against the header's {len(header)}")
        record = dict(zip(header, (text.strip() for text in fields)))
        gate, pin = record["gate"], record["input"]
        if gate not in PINS:
            raise EffortError(f"{where}: gate {gate!r} is none of {', '.join(PINS)}")
        if pin not in PINS[gate]:
            raise EffortError(f"{where}: {gate} has no input {pin!r} ({', '.join(PINS[gate])})")
        if pin in rows.setdefault(gate, {}):
            raise EffortError(f"{where}: input {pin} of {gate} is given twice")
        rows[gate][pin] = Effort(number(record["g"], f"{where}: g", above=0, most=MOST_EFFORT),
                                 number(record["p"], f"{where}: p", least=0, most=MOST_EFFORT))
    if not rows:
        raise EffortError(f"table {path}: no rows under the header")
    for gate, pins in rows.items():
        absent = [pin for pin in PINS[gate] if pin not in pins]
        if absent:
            raise EffortError(f"table {path}: {gate} has no row for input {', '.join(absent)}")
    return Table(str(path), rows)


def table_named(name):
    """One of the catalogues by name, or a CSV file by path."""
    if name in CATALOGUES:
        return CATALOGUES[name]()
    return read_table(name)


# STAGE COUNT
def best_stage_effort(p_inv):
    """rho that solves p_inv + rho (1 - ln rho) = 0, the stage effort of least delay."""
    p_inv = number(p_inv, "p_inv", least=0)
    low, high = math.e, math.e
    while p_inv + high * (1 - math.log(high)) > 0:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if p_inv + middle * (1 - math.log(middle)) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def best_stages(path_effort, rho=RHO):
    """The stage count of least delay, log_rho F, as a real number."""
    if path_effort <= 0 or rho <= 1:
        raise EffortError(f"no stage count for a path effort of {path_effort:g} at rho = {rho:g}")
    return math.log(path_effort) / math.log(rho)


def chain_delay(path_effort, stages, parasitic):
    """N F^(1/N) + P, the least delay of a chain whose sizes are free."""
    return stages * path_effort ** (1 / stages) + parasitic


def chain_sizes(efforts, branchings, load, stage_effort):
    """Input capacitance of each stage of a chain, worked backward from the load: C_in = g C_out / f."""
    sizes, out = [], load
    for g, branching in zip(reversed(efforts), reversed(branchings)):
        size = g * out / stage_effort
        sizes.append(size)
        out = branching * size
    return sizes[::-1]


# TREES of gates, from the address inputs to the load
@dataclass(eq=False)
class Gate:
    """One gate of a decoding tree.

    `branching` counts the copies of this gate on the net that drives its inputs, so the net carries
    `branching` times the input capacitance of the pin. Each of `inputs` is a Gate or, at the address
    inputs, the number of an address bit.
    """
    kind: str
    branching: int
    inputs: tuple
    drive: float = field(default=None, compare=False)

    def pins(self):
        return tuple(zip(PINS.get(self.kind, ()), self.inputs))


@dataclass(frozen=True)
class Path:
    """One address bit's way through the tree: (gate, pin) from the input to the load."""
    bit: int
    steps: tuple


@dataclass
class Sizing:
    """Drives of a sized tree and the arrival of every address bit at the load, in tau."""
    table: Table
    load: float
    limit: float
    gates: tuple            # every gate, inputs before outputs
    paths: tuple
    parents: dict           # id of a gate: (the gate it drives, that gate's pin), or (None, None) at the root
    delays: dict = field(default_factory=dict)

    @property
    def delay(self):
        return max(self.delays.values())

    @property
    def critical(self):
        """The latest path; among equal ones, the one of the largest logical effort, then of the highest bit."""
        tied = [path for path in self.paths if self.delays[path.bit] >= self.delay - 1e-9]
        return max(tied, key=lambda path: (self.logical_effort(path), path.bit))

    def load_of(self, gate):
        """Capacitance on the gate's output in C_u."""
        parent, pin = self.parents[id(gate)]
        if parent is None:
            return self.load
        return parent.branching * self.table.effort(parent.kind, pin).g * parent.drive

    def input_of(self, gate, pin):
        return self.table.effort(gate.kind, pin).g * gate.drive

    def logical_effort(self, path):
        return math.prod(self.table.effort(gate.kind, pin).g for gate, pin in path.steps)

    def parasitic(self, path):
        return sum(self.table.effort(gate.kind, pin).p for gate, pin in path.steps)

    @staticmethod
    def branching(path):
        return math.prod(gate.branching for gate, _ in path.steps)


def gates_of(root):
    found = []

    def walk(gate):
        for _, source in gate.pins():
            if isinstance(source, Gate):
                walk(source)
        found.append(gate)
    walk(root)
    return tuple(found)


def paths_of(root):
    found = []

    def walk(gate, above):
        for pin, source in gate.pins():
            steps = ((gate, pin),) + above
            if isinstance(source, Gate):
                walk(source, steps)
            else:
                found.append(Path(source, steps))
    walk(root, ())
    return tuple(sorted(found, key=lambda path: path.bit))


def size(root, table, load, limit, lags=None, beta_steps=12, newton_steps=200):
    """Drives of every gate of the tree for the least latest arrival at the load.

    A gate whose inputs are address inputs is as large as the input limit allows on its most
    capacitive pin, since a larger gate would only be faster. The other drives minimise the latest
    of the path delays, lag included. That is a convex problem in the logarithm of the drives; it
    is solved on a smooth maximum, (1/beta) log sum exp(beta D), by Newton steps, with beta raised
    from 1/4 by a factor of 4 at a time.
    """
    load = number(load, "load", above=0)
    limit = number(limit, "input limit", above=0)
    gates = gates_of(root)
    paths = paths_of(root)
    lags = {path.bit: 0.0 for path in paths} | dict(lags or {})
    for bit, lag in lags.items():
        number(lag, f"lag of a{bit}")
    for gate in gates:
        if gate.kind not in PINS:
            raise EffortError(f"gate {gate.kind!r} is none of {', '.join(PINS)}")
        if len(gate.inputs) != len(PINS[gate.kind]):
            raise EffortError(f"a {gate.kind} gate needs {len(PINS[gate.kind])} inputs, "
                              f"not {len(gate.inputs)}")
        if not isinstance(gate.branching, int) or gate.branching < 1:
            raise EffortError(f"{gate.kind}: branching {gate.branching!r} is not a whole number of at least 1")
        for pin, _ in gate.pins():
            table.effort(gate.kind, pin)

    # Solve for drives relative to the input limit. The delays are the same, and no scale of load and
    # limit can overflow the steps.
    given_load, given_limit = load, limit
    load, limit = load / limit, 1.0

    parents = {id(root): (None, None)}
    for gate in gates:
        for pin, source in gate.pins():
            if isinstance(source, Gate):
                parents[id(source)] = (gate, pin)
    free = []
    for gate in gates:
        leaves = [pin for pin, source in gate.pins() if not isinstance(source, Gate)]
        if leaves and len(leaves) != len(gate.inputs):
            raise EffortError(f"a {gate.kind} gate with both address inputs and gate inputs is not sized here")
        if leaves:
            gate.drive = min(limit / (gate.branching * table.effort(gate.kind, pin).g) for pin in leaves)
        else:
            free.append(gate)
    index = {id(gate): place for place, gate in enumerate(free)}

    # Each path delay is a constant and a sum of c exp(w . u) over the free log drives u.
    terms = []
    for path in paths:
        constant, exponentials = lags[path.bit], []
        for gate, pin in path.steps:
            constant += table.effort(gate.kind, pin).p
            parent, parent_pin = parents[id(gate)]
            powers = {}
            if parent is None:
                coefficient = load
            else:
                coefficient = parent.branching * table.effort(parent.kind, parent_pin).g
                if id(parent) in index:
                    powers[index[id(parent)]] = 1
                else:
                    coefficient *= parent.drive
            if id(gate) in index:
                powers[index[id(gate)]] = powers.get(index[id(gate)], 0) - 1
            else:
                coefficient /= gate.drive
            exponentials.append((float(coefficient), powers))
        terms.append((float(constant), exponentials))

    u = [math.log(math.sqrt(load * limit))] * len(free)
    if free:
        beta = 0.25
        for _ in range(beta_steps):
            u = newton(terms, u, beta, newton_steps)
            beta *= 4
    for gate in free:
        gate.drive = math.exp(u[index[id(gate)]])
    for gate in gates:
        gate.drive *= given_limit
    delays = {path.bit: path_delay(term, u)[0] for path, term in zip(paths, terms)}
    sizing = Sizing(table, given_load, given_limit, gates, paths, parents, delays)
    check(sizing, lags)
    return sizing


# CHECK of a sizing against the chain formula
def chain_bound(sizing, path, lag):
    """N F^(1/N) + P + lag, the least delay that the path can have.

    The first gate's drive is set by the limit on its heaviest input, so its stage counts that
    input's g in place of the path's own.
    """
    first, pin = path.steps[0]
    heaviest = max(sizing.table.effort(first.kind, other).g for other, _ in first.pins())
    logical = sizing.logical_effort(path) / sizing.table.effort(first.kind, pin).g * heaviest
    path_effort = float(logical) * sizing.branching(path) * (sizing.load / sizing.limit)
    return chain_delay(path_effort, len(path.steps), float(sizing.parasitic(path))) + lag


def check(sizing, lags=None):
    """Refuse drives or delays that are not finite, or delays outside the chain bounds.

    Every path is at least its own chain bound. The latest arrival is at most the delay of one
    feasible sizing: each stage sized as a chain on the heaviest input and widest branching of
    its gates, with the largest P + lag of any path.
    """
    lags = {path.bit: 0.0 for path in sizing.paths} | dict(lags or {})
    for gate in sizing.gates:
        if not (isinstance(gate.drive, (int, float)) and math.isfinite(gate.drive) and gate.drive > 0):
            raise EffortError(f"sizing: a {gate.kind} gate came out at a drive of {gate.drive!r}")
    for path in sizing.paths:
        delay = sizing.delays.get(path.bit)
        if not (isinstance(delay, (int, float)) and math.isfinite(delay)):
            raise EffortError(f"sizing: a{path.bit} came out at a delay of {delay!r}")
        least = chain_bound(sizing, path, lags[path.bit])
        if delay < least * (1 - TOLERANCE):
            raise EffortError(f"sizing: a{path.bit} arrives at {delay:.6g} tau, below its chain bound of "
                              f"{least:.6g} tau")

    # one feasible sizing
    counts = {len(path.steps) for path in sizing.paths}
    if len(counts) != 1:
        raise EffortError(f"sizing: paths of {' and '.join(map(str, sorted(counts)))} stages, which the "
                          f"chain bounds do not cover")
    (count,) = counts
    logical, branching = 1, 1
    for stage in range(count):
        gates = [path.steps[stage][0] for path in sizing.paths]
        logical *= max(sizing.table.effort(gate.kind, pin).g for gate in gates for pin, _ in gate.pins())
        branching *= max(gate.branching for gate in gates)
    latest = max(float(sizing.parasitic(path)) + lags[path.bit] for path in sizing.paths)
    most = chain_delay(float(logical) * branching * (sizing.load / sizing.limit), count, latest)
    if sizing.delay > most * (1 + TOLERANCE):
        raise EffortError(f"sizing: the latest arrival of {sizing.delay:.6g} tau is above the "
                          f"{most:.6g} tau of a chain on the heaviest inputs")


def path_delay(term, u):
    """Delay of one path, its gradient and its Hessian in u."""
    constant, exponentials = term
    size = len(u)
    value, gradient = constant, [0.0] * size
    hessian = [[0.0] * size for _ in range(size)]
    for coefficient, powers in exponentials:
        amount = coefficient * math.exp(sum(power * u[place] for place, power in powers.items()))
        value += amount
        for place, power in powers.items():
            gradient[place] += amount * power
            for other, other_power in powers.items():
                hessian[place][other] += amount * power * other_power
    return value, gradient, hessian


def smooth_maximum(terms, u, beta):
    values = [path_delay(term, u) for term in terms]
    top = max(value for value, _, _ in values)
    weights = [math.exp(beta * (value - top)) for value, _, _ in values]
    total = sum(weights)
    weights = [weight / total for weight in weights]
    size = len(u)
    objective = top + math.log(total) / beta
    gradient = [sum(weight * grad[place] for weight, (_, grad, _) in zip(weights, values)) for place in range(size)]
    hessian = [[sum(weight * (hess[row][column] + beta * grad[row] * grad[column])
                    for weight, (_, grad, hess) in zip(weights, values)) - beta * gradient[row] * gradient[column]
                for column in range(size)] for row in range(size)]
    return objective, gradient, hessian


def newton(terms, u, beta, steps):
    """Newton steps with a backtracking line search, until the decrement is below 1e-14 tau^2 or
    rounding stops the objective from falling."""
    for _ in range(steps):
        objective, gradient, hessian = smooth_maximum(terms, u, beta)
        damping = 1e-12 * (1 + max(abs(hessian[place][place]) for place in range(len(u))))
        step = solve([[value + (damping if row == column else 0) for column, value in enumerate(line)]
                      for row, line in enumerate(hessian)], [-value for value in gradient])
        decrement = -sum(grad * move for grad, move in zip(gradient, step))
        if decrement < 1e-14:
            return u
        scale = 1.0
        while scale >= 1e-12:
            trial = [value + scale * move for value, move in zip(u, step)]
            try:
                reached = smooth_maximum(terms, trial, beta)[0]
            except OverflowError:
                reached = math.inf
            if reached <= objective - 0.25 * scale * decrement:
                break
            scale /= 2
        if scale < 1e-12 or reached >= objective:
            return u
        u = trial
    raise EffortError(f"sizing did not settle in {steps} Newton steps at beta = {beta:g}")


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(line) + [value] for line, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise EffortError("sizing: a gate's drive changes no path delay")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for place in range(column, size + 1):
                rows[row][place] -= factor * rows[column][place]
    answer = [0.0] * size
    for row in reversed(range(size)):
        answer[row] = (rows[row][size] - sum(rows[row][place] * answer[place]
                                             for place in range(row + 1, size))) / rows[row][row]
    return answer
