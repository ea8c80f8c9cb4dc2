import argparse
import csv
import math
import pathlib
import sys

from kumo.char.extracted import KIT_OF
from kumo.files import OutputError, Outputs

PANEL = (300, 220)                # width and height of one cell's panel, px
MARGIN = (50, 30, 20, 40)         # left, top, right, bottom of a panel's axes, px
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd")
COLUMNS = ("cell", "input", "h", "rise_ps", "fall_ps", "mean_ps")


class PlotError(ValueError):
    """A table of delays that cannot be drawn."""


def read_delays(path):
    """(cell, input): [(h, mean delay in ps)] from an effort_delays table."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read it ({getattr(error, 'strerror', None) or error})") from None
    rows = list(csv.DictReader(lines))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise PlotError(f"{path}: no table with the columns {', '.join(COLUMNS)}")
    found = {}
    for number, row in enumerate(rows, 2):
        try:
            point = (float(row["h"]), float(row["mean_ps"]))
        except (TypeError, ValueError):
            raise PlotError(f"{path}: row {number} has no number for h or mean_ps") from None
        if not all(math.isfinite(value) and value > 0 for value in point):
            raise PlotError(f"{path}: row {number} holds {point}, not positive numbers")
        found.setdefault((row["cell"], row["input"]), []).append(point)
    return found


def ticks(high):
    """Round steps from 0 to at least `high`."""
    step = 10 ** math.floor(math.log10(high / 4))
    for factor in (1, 2, 5, 10):
        if high / (step * factor) <= 5:
            step *= factor
            break
    return [step * k for k in range(int(math.ceil(high / step)) + 1)]


def panel(cell, series, left, top):
    """One cell beside its kit counterpart: delay against h, ours solid and the kit's dashed."""
    width, height = PANEL
    x0, y0 = left + MARGIN[0], top + MARGIN[1]
    x1, y1 = left + width - MARGIN[2], top + height - MARGIN[3]
    highest_h = max(h for points in series.values() for h, _ in points)
    delays = ticks(max(delay for points in series.values() for _, delay in points))

    def place(h, delay):
        return x0 + (x1 - x0) * h / highest_h, y1 - (y1 - y0) * delay / delays[-1]

    parts = [f'<text x="{left + width / 2}" y="{top + 18}" text-anchor="middle" font-weight="bold">{cell}</text>',
             *(f'<line x1="{xa}" y1="{ya}" x2="{xb}" y2="{yb}" stroke="#888" stroke-width="1"/>'
               for xa, ya, xb, yb in ((x0, y0, x0, y1), (x0, y1, x1, y1)))]
    for delay in delays:
        _, y = place(0, delay)
        parts.append(f'<text x="{x0 - 4}" y="{y + 4:.1f}" text-anchor="end" font-size="10">{delay:g}</text>')
    for h in range(int(highest_h) + 1):
        x, _ = place(h, 0)
        parts.append(f'<text x="{x:.1f}" y="{y1 + 14}" text-anchor="middle" font-size="10">{h}</text>')
    parts.append(f'<text x="{(x0 + x1) / 2}" y="{y1 + 30}" text-anchor="middle" font-size="11">h</text>')
    parts.append(f'<text x="{left + 12}" y="{(y0 + y1) / 2}" text-anchor="middle" font-size="11" '
                 f'transform="rotate(-90 {left + 12} {(y0 + y1) / 2})">delay (ps)</text>')
    for index, ((name, pin), points) in enumerate(sorted(series.items())):
        colour = COLOURS["ABCD".index(pin) % len(COLOURS)] if pin in "ABCD" else COLOURS[index % len(COLOURS)]
        dash = ' stroke-dasharray="5,3"' if name != cell else ""
        corners = [place(h, delay) for h, delay in sorted(points)]
        for (xa, ya), (xb, yb) in zip(corners, corners[1:]):
            parts.append(f'<line x1="{xa:.1f}" y1="{ya:.1f}" x2="{xb:.1f}" y2="{yb:.1f}" stroke="{colour}" '
                         f'stroke-width="1.5"{dash}/>')
        for h, delay in points:
            x, y = place(h, delay)
            parts.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="2" fill="{colour}"/>')
        if name == cell:
            x, y = place(*sorted(points)[-1])
            parts.append(f'<text x="{x + 3:.1f}" y="{y:.1f}" font-size="10" fill="{colour}">{pin}</text>')
    return parts


def svg(delays, title):
    """Delay against h of each of our cells beside its kit counterpart, a panel a cell."""
    ours = sorted(KIT_OF)
    missing = [cell for cell in ours if not any(name == cell for name, _ in delays)]
    if missing:
        raise PlotError(f"no delays of {' '.join(missing)}")
    columns = 2
    rows = math.ceil(len(ours) / columns)
    width, height = PANEL[0] * columns, PANEL[1] * rows + 30
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="DejaVu Sans, sans-serif" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{width / 2}" y="18" text-anchor="middle">{title}</text>']
    for index, cell in enumerate(ours):
        series = {key: points for key, points in delays.items() if key[0] in (cell, KIT_OF[cell])}
        parts += panel(cell, series, PANEL[0] * (index % columns), 30 + PANEL[1] * (index // columns))
    return "\n".join(parts + ["</svg>", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw delay against fanout from effort_delays tables as SVG.")
    parser.add_argument("tables", nargs="+", help="effort_delays_CORNER.csv files")
    parser.add_argument("--out", required=True, help="folder of effort_CORNER.svg")
    args = parser.parse_args(argv)
    try:
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            for table in args.tables:
                corner = pathlib.Path(table).stem.removeprefix("effort_delays_")
                title = f"{corner}: delay against h, ours solid, the kit's dashed"
                outputs.add(out / f"effort_{corner}.svg", svg(read_delays(table), title))
            for path in outputs.commit():
                print(f"plot: {path}")
    except (PlotError, OutputError) as error:
        sys.exit(f"plot: {error}")


if __name__ == "__main__":
    main()
