from dataclasses import dataclass

from kumo.topology import DRIVER

MACRO = "kumo_dec4x16"
WORDS = 16
ADDRESS_BITS = 4
BUFFER = f"{MACRO}_buffer"
NAND4 = f"{MACRO}_nand4"
NAND4_PINS = ("A", "B", "C", "D")   # A, the favoured input, takes the late bit 3

# SUPPLIES: the header feeds the logic's rail from VDD
VDD, VDDV, VSS = "VDD", "VDDV", "VSS"

# SLICES of each row, left to right
HEADER = "kumo_hdr"
TAP = "kumo_tap"
FILL = "kumo_fill"
ENDCAP = "kumo_endcap"
STRAP = "kumo_strap"               # in place of the header in the ungated copy
HEADER_FINGERS = 4                 # a row's share of the header, about 66 um in 16 rows
HEADER_FINGER_UM = 1.04


def true_line(bit):
    return f"a{bit}"


def complement_line(bit):
    return f"a{bit}_n"


def pin(name, index):
    return f"{name}[{index}]"


@dataclass(frozen=True)
class Buffer:
    pin: str                      # macro input that it reads
    line: str                     # address line that it drives


@dataclass(frozen=True)
class Row:
    index: int                    # 0 at the bottom
    word: int                     # the address that raises its wordline
    buffer: Buffer                # None in the rows that hold fill
    inputs: tuple                 # (NAND4 pin, address line), A first

    @property
    def flipped(self):
        """Odd rows are mirrored about x, so that neighbouring rows share a rail and both edges are VSS."""
        return self.index % 2 == 1

    @property
    def decoded(self):
        return f"row{self.index}_n"       # the NAND4's output, low when the row is addressed

    @property
    def wordline(self):
        return pin("WL", self.index)


def buffers():
    """The eight address buffers, bottom up: A[0], A_N[0], A[1], A_N[1] and so on.

    A buffer inverts, so the buffer on A[k] drives the complement line of bit k and the one on
    A_N[k] the true line.
    """
    found = []
    for bit in range(ADDRESS_BITS):
        found.append(Buffer(pin("A", bit), complement_line(bit)))
        found.append(Buffer(pin("A_N", bit), true_line(bit)))
    return found


def lines():
    """Every address line, in the order the tiler lays them over the NAND4 column."""
    return [name for bit in reversed(range(ADDRESS_BITS)) for name in (true_line(bit), complement_line(bit))]


def decoding(word):
    """(NAND4 pin, address line) of the row that decodes `word`, A first."""
    return tuple((NAND4_PINS[position], true_line(bit) if (word >> bit) & 1 else complement_line(bit))
                 for position, bit in enumerate(reversed(range(ADDRESS_BITS))))


def rows():
    """The sixteen rows, word i in row i, the buffers in rows 0 to 7."""
    placed = buffers()
    return [Row(word, word, placed[word] if word < len(placed) else None, decoding(word)) for word in range(WORDS)]


def two_rows():
    """A row with a buffer and one with fill (words 0 and 8), which the macro's check times first."""
    full = rows()
    return [Row(0, 0, full[0].buffer, full[0].inputs), Row(1, 8, None, full[8].inputs)]


def undriven(plan):
    """Address lines that the rows read and no buffer of the plan drives; a part of the macro takes them as ports."""
    driven = {row.buffer.line for row in plan if row.buffer}
    return [line for line in lines() if line not in driven and any(line == used for row in plan for _, used in row.inputs)]


def ports(plan):
    """Ports of a macro of the rows `plan`, in the order of the schematic and the LEF."""
    buffered = [row.buffer.pin for row in plan if row.buffer]
    return [*buffered, *undriven(plan), "SLEEP", *(pin("WL", row.index) for row in plan), VDD, VSS]
