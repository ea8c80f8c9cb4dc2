import argparse
import sys
import time

import klayout.db as db

from kumo import floorplan
from kumo.build import gds_writer
from kumo.files import OutputError, Outputs
from kumo.floorplan import BUFFER, DRIVER, NAND4, VDD, VSS
from kumo.tech import DBU_UM, LAYERS, RULES
from kumo.topology import MACRO_SIZES, TopologyError, wordline_driver
from kumo.slices import edge, inverter, stack
from kumo.slices.template import HEIGHT, RAIL_HALF, SITE, remembered
from kumo.variants import macro_variants
from kumo.views.block import MACROS, PLANS

COLUMNS = ("header", "tap", "buffer", "nand4", "driver", "endcap")

# METAL above the slices, in nm
WIRE_HALF = RULES["Mn.a"] // 2
VIA_HALF = RULES["V1.a"] // 2
COVER = VIA_HALF + RULES["Mn.c1"]   # a wire's end past the centre of its last via
STUB = -(-RULES["Mn.d"] // RULES["Mn.a"] // 10) * 10          # shortest wire that meets the area rule
STRAP_WIDTH = 1200                  # VDDV strap, at least 1 um and under the two-cut width of 1.4 um
STRIPE_WIDTH = 1000                 # VDD and VSS on Metal4
PAD_HALF = VIA_HALF + 50            # a pad that encloses its via by the end cap rule across it
STUB_WIDE = -(-RULES["Mn.d"] // (2 * PAD_HALF) // 10) * 10
EDGE_VIA = RAIL_HALF - RULES["V1.c"] - VIA_HALF        # a via on an edge rail, as far inside as the rail allows

# TRACKS of the row's Metal3 runs, from the row's VSS rail
JOINER_Y = 420                      # SLEEP of the headers to SLEEP of the clamps, in the top row
PIN_Y = 840                         # address input from the left edge to its buffer
OUTPUT_Y = 3360                     # buffer output to its address line
DECODED_Y = 2940                    # NAND4 output to the driver
WORDLINE_Y = HEIGHT // 2            # wordline to the right edge, at the row's centre


class TilerError(ValueError):
    """A macro that the tiler cannot place or wire, named with the part."""


def pieces(sizes=MACRO_SIZES, gated=True):
    """The slice of each column, the buffer and NAND4 at the sizer's widths."""
    variants = {name: (cell, widths) for name, cell, widths in macro_variants(sizes)}
    for needed in (BUFFER, NAND4, DRIVER):
        if needed not in variants:
            raise TilerError(f"{sizes}: no {needed} among the gates of the sizes file")
    return {
        "header": edge.header() if gated else edge.strap(),
        "tap": edge.tap(),
        "buffer": inverter.build(*variants[BUFFER]),
        "fill": edge.fill(),
        "nand4": stack.build(*variants[NAND4]),
        "driver": inverter.draw(wordline_driver(sizes)),
        "endcap": edge.endcap(),
    }


def label_at(piece, net):
    found = [(x, y) for name, x, y in piece.labels if name == net]
    if len(found) != 1:
        raise TilerError(f"{piece.title}: {len(found)} landings for {net}")
    return found[0]


class Macro:
    """Shapes of the macro on kit layers, with the ports labelled on their pin layers."""

    def __init__(self, name, rows, width):
        self.name = name
        self.width = width
        self.height = rows * HEIGHT
        self.boxes = []
        self.pins = []
        self.placed = []          # (layer, box, net) of the slices' own shapes, for the tests
        self.landings = []        # (address line, row) of each Via1 that sets a word

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))))

    def place(self, piece, x, row):
        for layer, shape, net in piece.boxes:
            if layer == "prBoundary":
                continue
            self.box(layer, x + shape.left, row.y(shape.bottom), x + shape.right, row.y(shape.top))
            self.placed.append((layer, self.boxes[-1][1], net))

    # WIRING
    def via(self, layer, x, y):
        self.box(layer, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def vertical(self, layer, x, low, high, half=WIRE_HALF, ends=0):
        low, high = sorted((low, high))
        low, high = low - ends, high + ends
        if high - low < STUB:
            middle = (low + high) // 2
            low, high = min(low, middle - STUB // 2), max(high, middle + STUB // 2)
        self.box(layer, x - half, low, x + half, high)

    def horizontal(self, layer, y, low, high, half=WIRE_HALF, ends=0):
        low, high = sorted((low, high))
        low, high = low - ends, high + ends
        if high - low < STUB:
            middle = (low + high) // 2
            low, high = min(low, middle - STUB // 2), max(high, middle + STUB // 2)
        self.box(layer, low, y - half, high, y + half)

    def stack(self, x, rail, top, vias=("Via1", "Via2", "Via3")):
        """Vias from a rail up through Metal2 and Metal3 pads. On a rail at the macro's edge the pads
        lie inside and the vias at their inner end, 0.29 um wide so that they meet the end cap rule
        across the pad."""
        if rail in (0, top):
            inward = 1 if rail == 0 else -1
            centre = rail + inward * EDGE_VIA
            pads = sorted((rail, rail + inward * STUB_WIDE))
            for layer in ("Metal2", "Metal3")[:len(vias) - 1] or ("Metal2",):
                self.box(layer, x - PAD_HALF, pads[0], x + PAD_HALF, pads[1])
        else:
            centre = rail
            self.vertical("Metal2", x, rail, rail)
            if len(vias) > 1:
                self.horizontal("Metal3", rail, x, x)
        for layer in vias:
            self.via(layer, x, centre)

    def pin(self, layer, net, left, bottom, right, top):
        self.box(layer, left, bottom, right, top)
        self.pins.append((layer, net, db.Box(left, bottom, right, top)))

    def layout(self):
        layout = db.Layout()
        layout.dbu = DBU_UM
        top = layout.create_cell(self.name)
        index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        for name in sorted({layer for layer, _ in self.boxes}):
            top.shapes(index[name]).insert(db.Region([shape for layer, shape in self.boxes if layer == name]).merged())
        top.shapes(index["prBoundary"]).insert(db.Box(0, 0, self.width, self.height))
        for layer, net, shape in self.pins:
            top.shapes(index[f"{layer}.pin"]).insert(shape)
            top.shapes(index[f"{layer}.text"]).insert(db.Text(net, db.Trans(shape.center().x, shape.center().y)))
        return layout


class Placed:
    """A row's place: the origin of its VSS rail, mirrored about x in odd rows."""

    def __init__(self, row):
        self.row = row

    def y(self, local):
        if self.row.flipped:
            return (self.row.index + 1) * HEIGHT - local
        return self.row.index * HEIGHT + local


def tile(plan, parts, name, gated=True):
    """The macro of the rows `plan`, flat, with its wiring and ports."""
    x = {}
    position = 0
    for column in COLUMNS:
        x[column] = position
        position += parts[column].width
    macro = Macro(name, len(plan), position)
    top = len(plan) * HEIGHT
    nand4, driver, header, buffer = parts["nand4"], parts["driver"], parts["header"], parts["buffer"]

    # ADDRESS LINES over the NAND4 column, the pair of each bit under that input's two landings
    lines = {}
    for pin, bit in zip(floorplan.NAND4_PINS, reversed(range(floorplan.ADDRESS_BITS))):
        landing, _ = label_at(nand4, pin)
        lines[floorplan.true_line(bit)] = x["nand4"] + landing
        lines[floorplan.complement_line(bit)] = x["nand4"] + landing + SITE
    for line, place in lines.items():
        macro.vertical("Metal2", place, 0, top)
    for line in floorplan.undriven(plan):
        macro.pin("Metal2", line, lines[line] - WIRE_HALF, 0, lines[line] + WIRE_HALF, STUB)

    # SUPPLY LINES: VDDV strap over the tap, SLEEP over the headers and the clamps, VDD and VSS stripes
    strap = x["tap"] + edge.TAP_VDDV_FROM + STRAP_WIDTH // 2
    macro.vertical("Metal2", strap, 0, top, STRAP_WIDTH // 2)
    sleep_header = x["header"] + label_at(header, "SLEEP")[0] if gated else None
    sleep_driver = x["driver"] + label_at(driver, "SLEEP")[0]
    vdd_stripe = x["header"] + 4 * SITE
    vss_stripe = x["endcap"] + 2 * SITE + SITE // 2
    macro.vertical("Metal2", sleep_driver, 0, top)
    if gated:
        macro.vertical("Metal2", sleep_header, 0, top)
        macro.pin("Metal2", "SLEEP", sleep_header - WIRE_HALF, 0, sleep_header + WIRE_HALF, STUB)
    for stripe, net in ((vdd_stripe, VDD), (vss_stripe, VSS)):
        macro.pin("Metal4", net, stripe - STRIPE_WIDTH // 2, 0, stripe + STRIPE_WIDTH // 2, top)

    stacked = set()
    for row in plan:
        place = Placed(row)
        y = place.y
        macro.place(header, x["header"], place)
        macro.place(parts["tap"], x["tap"], place)
        macro.place(buffer if row.buffer else parts["fill"], x["buffer"], place)
        macro.place(nand4, x["nand4"], place)
        macro.place(driver, x["driver"], place)
        macro.place(parts["endcap"], x["endcap"], place)

        # VDDV: the header's drain bus runs on over the tap, and the strap takes it and the logic's rail
        bus = edge.BUS_Y
        macro.box("Metal1", x["tap"], y(bus - 120), strap + STRAP_WIDTH // 2, y(bus + 120))
        for via in range(strap - STRAP_WIDTH // 2 + 200, strap + STRAP_WIDTH // 2 - 150, RULES["V1.a"] + RULES["V1.b"]):
            macro.via("Via1", via, y(bus))
            macro.via("Via1", via, y(HEIGHT))

        # SLEEP onto each header's pad and each clamp's
        if gated:
            macro.via("Via1", sleep_header, y(label_at(header, "SLEEP")[1]))
        macro.via("Via1", sleep_driver, y(label_at(driver, "SLEEP")[1]))
        if not gated and row.index == 0:
            macro.stack(sleep_driver, y(0), top, ("Via1",))   # the ungated copy holds SLEEP at VSS

        # WORD: each NAND4 input lands on one line of its pair
        for pin, line in row.inputs:
            _, landing_y = label_at(nand4, pin)
            macro.via("Via1", lines[line], y(landing_y))
            macro.landings.append((line, row.index))

        # BUFFER: its input from the pin at the left edge, its output onto its line
        if row.buffer:
            in_x, in_y = label_at(buffer, "A")
            out_x, out_y = label_at(buffer, "Y")
            in_x, out_x = x["buffer"] + in_x, x["buffer"] + out_x
            macro.via("Via1", in_x, y(in_y))
            macro.vertical("Metal2", in_x, y(in_y), y(PIN_Y), ends=COVER)
            macro.via("Via2", in_x, y(PIN_Y))
            macro.horizontal("Metal3", y(PIN_Y), 0, in_x + VIA_HALF + RULES["Mn.c1"])
            macro.pin("Metal3", row.buffer.pin, 0, y(PIN_Y) - WIRE_HALF, STUB, y(PIN_Y) + WIRE_HALF)
            macro.via("Via1", out_x, y(out_y))
            macro.vertical("Metal2", out_x, y(out_y), y(OUTPUT_Y), ends=COVER)
            macro.via("Via2", out_x, y(OUTPUT_Y))
            target = lines[row.buffer.line]
            macro.horizontal("Metal3", y(OUTPUT_Y), out_x - VIA_HALF - RULES["Mn.c1"],
                             target + VIA_HALF + RULES["Mn.c1"])
            macro.via("Via2", target, y(OUTPUT_Y))

        # DECODED: the NAND4 output to the driver's input over Metal3
        out_x, out_y = label_at(nand4, "Y")
        in_x, in_y = label_at(driver, "A")
        out_x, in_x = x["nand4"] + out_x, x["driver"] + in_x
        macro.via("Via1", out_x, y(out_y))
        macro.vertical("Metal2", out_x, y(out_y), y(DECODED_Y), ends=COVER)
        macro.via("Via2", out_x, y(DECODED_Y))
        macro.horizontal("Metal3", y(DECODED_Y), out_x - VIA_HALF - RULES["Mn.c1"], in_x + VIA_HALF + RULES["Mn.c1"])
        macro.via("Via2", in_x, y(DECODED_Y))
        macro.vertical("Metal2", in_x, y(in_y), y(DECODED_Y), ends=COVER)
        macro.via("Via1", in_x, y(in_y))

        # WORDLINE to the right edge on Metal3
        wl_x, wl_y = label_at(driver, "WL")
        wl_x += x["driver"]
        macro.via("Via1", wl_x, y(wl_y))
        macro.vertical("Metal2", wl_x, y(wl_y), y(WORDLINE_Y), ends=COVER)
        macro.via("Via2", wl_x, y(WORDLINE_Y))
        macro.horizontal("Metal3", y(WORDLINE_Y), wl_x - VIA_HALF - RULES["Mn.c1"], macro.width)
        macro.pin("Metal3", row.wordline, macro.width - STUB, y(WORDLINE_Y) - WIRE_HALF, macro.width,
                  y(WORDLINE_Y) + WIRE_HALF)

        # SUPPLY STACKS from the rails up to the stripes, once for each rail
        for stripe, rail in ((vss_stripe, 0), (vdd_stripe, HEIGHT)):
            key = (stripe, y(rail))
            if key not in stacked:
                stacked.add(key)
                macro.stack(stripe, y(rail), top)

    # SLEEP of the headers to that of the clamps. The join runs in the top row, which holds no buffer, because
    # in the bottom row it ran beside the route of A[0] and added 1.2 fF to that pin.
    if gated:
        joined = Placed(plan[-1]).y
        macro.via("Via2", sleep_header, joined(JOINER_Y))
        macro.via("Via2", sleep_driver, joined(JOINER_Y))
        macro.horizontal("Metal3", joined(JOINER_Y), sleep_header - VIA_HALF - RULES["Mn.c1"],
                         sleep_driver + VIA_HALF + RULES["Mn.c1"])
    return macro


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tile the macro's slices into flat GDS files from the sizes file: "
                                                 "the macro, its ungated copy and the two-row macro.")
    parser.add_argument("macros", nargs="*", help=f"macros (default: {' '.join(MACROS)})")
    parser.add_argument("--sizes", default=str(MACRO_SIZES), help="sizes file")
    parser.add_argument("--out", required=True, help="folder of the GDS files")
    args = parser.parse_args(argv)
    names = args.macros or list(MACROS)
    unknown = [name for name in names if name not in MACROS]
    if unknown:
        sys.exit(f"tiler: no macro {' '.join(unknown)} ({', '.join(MACROS)})")
    start = time.monotonic()
    try:
        with remembered():
            parts = {gated: pieces(args.sizes, gated) for gated in {MACROS[name][1] for name in names}}
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            for count, name in enumerate(names, 1):
                plan, gated = MACROS[name]
                macro = tile(PLANS[plan](), parts[gated], name, gated)
                outputs.add(out / f"{name}.gds", writer=gds_writer(macro.layout()))
                print(f"[tiler {count}/{len(names)} {time.monotonic() - start:.1f} s] {name} "
                      f"{macro.width / 1000:g} x {macro.height / 1000:g} um")
            outputs.commit()
    except (TopologyError, TilerError, OutputError) as error:
        sys.exit(f"tiler: {error}")
    print(f"tiler: {len(names)} GDS files in {out}")


if __name__ == "__main__":
    main()
