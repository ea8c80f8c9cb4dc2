import argparse
import itertools
import math
import sys

from kumo import effort
from kumo.designs import DESIGNS, sized, tree
from kumo.effort import EffortError

TABLES = ("note", "topology", "tests/cases/sizer/measured.csv")
LATE = (1, 9.6, 1e3, 1e6, 1e12)              # electrical efforts of the lag sweep
LAGS = (0, 0.1, 0.3, 1, 3, 10, 30, 100)      # in FO4, of the sweep with the check on
LIMIT = 10.0


def unchecked(design, table, electrical, lags):
    """A sizing with the check switched off, so that a wrong answer shows."""
    saved = effort.check
    effort.check = lambda sizing, lags=None: None
    try:
        return effort.size(tree(design), table, electrical * LIMIT, LIMIT, lags)
    finally:
        effort.check = saved


def own_delay(sizing, path):
    """A path's delay without its lag."""
    return sum(sizing.load_of(gate) / gate.drive + float(sizing.table.effort(gate.kind, pin).p)
               for gate, pin in path.steps)


# SWEEPS
def electrical_sweep(tables, decades):
    for step in range(4 * decades + 1):
        electrical = 10 ** (step / 4)
        worst, failed = 0.0, 0
        for table, design in itertools.product(tables, DESIGNS):
            try:
                sizing = unchecked(design, table, electrical, {})
            except EffortError:
                failed += 1
                continue
            bound = max(effort.chain_bound(sizing, path, 0) for path in sizing.paths)
            worst = max(worst, abs(sizing.delay - bound) / bound)
        print(f"H = 10^{step / 4:<5g} |D - chain| / chain at most {worst:.2e}, {failed} not settled", flush=True)


def lag_sweep(tables, decades):
    for step in range(-2, 2 * decades + 1):
        lag_fo4 = 10 ** (step / 2)
        worst, alone = 0.0, 0
        for electrical, table, bit, design in itertools.product(LATE, tables, range(4), DESIGNS):
            lag = lag_fo4 * float(table.fo4)
            try:
                sizing = unchecked(design, table, electrical, {bit: lag})
            except EffortError:
                worst = math.inf
                continue
            (path,) = [path for path in sizing.paths if path.bit == bit]
            others = max(own_delay(sizing, other) for other in sizing.paths if other.bit != bit)
            if own_delay(sizing, path) + lag - others < 1e-3:
                continue
            alone += 1
            bound = effort.chain_bound(sizing, path, 0)
            worst = max(worst, abs(own_delay(sizing, path) - bound) / bound)
        print(f"lag {lag_fo4:<8.3g} FO4: late path alone in {alone} sizings, |own - chain| / chain at most "
              f"{worst:.2e}", flush=True)


def checked_grid(tables, decades):
    """Every sizing inside the bounds, with the check on."""
    refused, count, worst_equal, worst_lower = 0, 0, 0.0, 0.0
    for table in tables:
        for step, bit, lag in itertools.product(range(4 * decades + 1), range(4), LAGS):
            if lag == 0 and bit:
                continue
            electrical, lags = 10 ** (step / 4), {bit: lag * float(table.fo4)}
            for design in DESIGNS:
                count += 1
                try:
                    sizing = sized(design, table, electrical * LIMIT, LIMIT, lags)
                except EffortError:
                    refused += 1
                    continue
                for path in sizing.paths:
                    low = effort.chain_bound(sizing, path, lags.get(path.bit, 0))
                    worst_lower = min(worst_lower, (sizing.delays[path.bit] - low) / low)
                if lag == 0 and table.name == "note":
                    path = sizing.critical
                    chain = effort.chain_delay(float(sizing.logical_effort(path)) * 8 * electrical,
                                               len(path.steps), float(sizing.parasitic(path)))
                    worst_equal = max(worst_equal, abs(sizing.delay - chain) / chain)
    print(f"{count} sizings, {refused} refused; note table without lag: |D - chain| / chain at most "
          f"{worst_equal:.2e}; least (D_path - bound) / bound {worst_lower:.2e}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the sizer's solver against the chain formula.")
    parser.add_argument("sweep", choices=("electrical", "lag", "grid"))
    parser.add_argument("--decades", type=int, default=6, help="of H, or of the lag in FO4 (default 6)")
    args = parser.parse_args(argv)
    tables = [effort.table_named(name) for name in TABLES]
    {"electrical": electrical_sweep, "lag": lag_sweep, "grid": checked_grid}[args.sweep](tables, args.decades)


if __name__ == "__main__":
    sys.exit(main())
