Sizer
=====

The sizer applies the method of logical effort to the decoder of Harris's notes (Logical Effort:
Designing for Speed on the Back of an Envelope, sections "Example: Number of Stages", "Example: Gate
Sizes & Delay" and "Example: Alternative Decoders"). It reads a specification, sizes the design that
the specification names, compares the note's eight designs, and writes the sizes that the tiler
will read.

::

    python -m kumo.sizer                                                   # the note's example
    python -m kumo.sizer --spec spec/kumo_dec4x16.toml --out build/sizes   # the macro

``make sizes`` runs both, and ``make`` runs it first. ``make views`` copies
``build/sizes/kumo_dec4x16.sizes.toml`` over ``spec/kumo_dec4x16.sizes.toml``, and a unit test holds
the committed file equal to a fresh run.

Method
------

A design is a list of stages from the address inputs to the wordline. Every gate of a word's
decoder gets its own copy of the stages before each of its inputs, so the decoder of one word is a
tree with one leaf for each address bit. Input A of every gate takes the highest bits, which brings
the late bit 3 to the favoured input of ``kumo_nand4f_1``.

Each stage carries its own branching, the count of copies of the gate on the net that drives it.
An address line feeds 8 NAND4s, or 2 predecoding NAND2s whose lines each feed 4 second-level NAND2s,
so B = 8 in every design.

Sizes are input capacitances in C_u, a third of the input of ``kumo_inv_1``. A gate of drive d
(the input of an inverter that drives as well) shows g d on each input, and its delay through input
X is C_out / d + p_X in tau. A gate on the address inputs is made as large as the input limit allows
on its most capacitive input, because a larger gate could only be faster. The other drives are
chosen for the least delay of the latest path, lag included. That is a convex problem in the
logarithm of the drives. It is solved by Newton steps on a smooth maximum of the path delays whose
sharpness is raised from 1/4 to about 10^6 per tau, and the reported delays are the plain path delays
at the drives found. The steps work on drives relative to the input limit, so only H = load / limit
enters them and the absolute scale of the capacitances cannot overflow them.

With equal arrival times and equal inputs, every path is the note's chain, and the sizer gives
D = N F^(1/N) + P with every stage effort equal to f. A unit test holds the two to 1e-6 in all eight
designs.

Every sizing is checked before it is reported or written:

- Every drive and every path delay must be finite, and every drive positive.
- No path may arrive before its chain bound N F^(1/N) + P + lag. Here F = G B H takes the g of the
  first gate's heaviest input in place of the path's own, because that input sets the first
  gate's drive.
- The latest arrival may not exceed the delay of one sizing that is always possible: a chain whose
  stages have the heaviest g and the widest branching of their gates, plus the largest P + lag of
  any path. This needs every path to have the same stage count, as in the eight designs, and a
  tree without it is refused.

Both bounds hold to a relative 1e-6. With equal inputs and no lag they meet, so the delay must then
be the chain formula itself. A sizing that fails the check, or a solver that does not settle in 200
Newton steps, is refused with one line that names the specification's file and the fields that set
the problem (``bits``, ``units_per_bit``, ``wire``, ``input_limit``, every ``lag_fo4`` entry that is
not 0, and ``table`` for a measured table). No report is printed and no sizes file is written.

Specification
-------------

A specification is a TOML file. Paths are relative to the folder where the sizer is run.

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - ``name``
     - name of the sizes file (default: the file's name)
   * - ``words``
     - words of the register file; the eight designs decode 16
   * - ``bits``
     - bits a word, each a load on the wordline
   * - ``units_per_bit``
     - load of one bit in C_u (3 in the note)
   * - ``wire``
     - wordline wire capacitance in C_u beside the gates (default 0, as in the note)
   * - ``input_limit``
     - C_u that each true or complementary address input may drive (10 in the note)
   * - ``input_wire``
     - C_u of each address input's own wiring, held inside ``input_limit`` (default 0, as in the note)
   * - ``lag_fo4``
     - lag of each address bit from a0 to a3, in FO4 delays of the table's inverter (4 g + p)
   * - ``table``
     - ``note`` (the note's catalogue), ``topology`` (our cells) or a CSV file of measured g and p
   * - ``design``
     - the design whose sizes are written (default ``INV;NAND4;INV``)

Every field but ``name``, ``wire``, ``input_wire`` and ``design`` must be given. A field that is missing, unknown
or not a number, a load or limit of zero or less, fewer than two words, an input limit above the
load, a negative lag, a value past the bounds below, and a table without a gate that one of the
eight designs uses are refused with one line that names the field, and nothing is written. So is a
specification or table file that is not text.

The sizer accepts only these values, which are generous for a decoder and far inside the range
where the solver holds the chain formula:

.. list-table::
   :header-rows: 1

   * - quantity
     - least
     - most
   * - ``units_per_bit`` and ``input_limit``
     - 1e-3 C_u
     - 1e6 C_u
   * - ``wire`` and ``input_wire``
     - 0
     - 1e6 C_u
   * - ``input_limit`` - ``input_wire``, the first gate's input
     - 1e-3 C_u
     -
   * - H = (``bits`` x ``units_per_bit`` + ``wire``) / (``input_limit`` - ``input_wire``)
     - 1
     - 1e6
   * - each entry of ``lag_fo4``
     - 0
     - 100 FO4

We found the range of the solver with sweeps over the eight designs and the ``note``, ``topology``
and ``tests/cases/sizer/measured.csv`` tables, with the check switched off
(``PYTHONPATH=. .venv/bin/python scripts/sizer_range.py electrical --decades 30`` and ``... lag
--decades 16``, 2026-12-20):

- Without lag, the delay matched the chain formula to 1.8e-15 (relative) at every quarter decade of
  H from 1 to 1e29. From H = 10^29.25 some sizings no longer settle in 200 Newton steps, and at
  10^29.75 one that did settle came out at 2.3 times the chain formula.
- With one address bit late and alone on the latest path (H = 1, 9.6, 1e3, 1e6 and 1e12, each bit
  in turn), that path's own delay without its lag matched its chain formula to 6e-15 up to a lag
  of 100 FO4 and to 1.4e-13 up to 1e4 FO4. It drifts to 1.5e-11 at 1e6 FO4, 8e-5 at 1e12 FO4 and
  50% at 1e16 FO4, because the lag swamps the rest of the delay in double precision. At 1e300 FO4
  the macro's stage efforts came out as 33, 1 and 3.1 in place of 4.68 each.

The check compares whole delays, lag included, so it cannot see a sizing spoilt by such a lag. The
bound on the lag keeps it out. With the check on (``scripts/sizer_range.py grid --decades 6``), 17,400
sizings inside the bounds (H at every quarter decade up to 1e6, no lag or a lag of 0.1 to 100 FO4 on
each bit in turn) all passed it.
There the note's catalogue without lag matched the chain formula to 6e-16, and no path came below
its chain bound by more than 1.2e-15.

The ``topology`` table counts our cells' device widths the way the note counts its gates. The g of
an input is its gate width over the unit inverter's 3 units, since every central cell drives like
the unit inverter, and p is the diffusion width on the output over 3. That gives 4/3 on input A of
``kumo_nand4f_1`` and 8/3 on B to D, and p = 10/3 on every input, because the note leaves internal
nodes out. A measured table is a CSV file with the columns ``gate``, ``input``, ``g`` and ``p`` and
one row for each input of ``inv``, ``nand2`` and ``nand4``, in the tau of one run. Further
columns are allowed and ignored.

The note's decoder
------------------

``python -m kumo.sizer`` on 2026-12-20 gives the note's figures (``tests/test_effort.py`` holds each
to the note's printed precision).

.. list-table::
   :header-rows: 1

   * - H
     - B
     - G
     - F
     - stage count, rho = 4
     - f
     - y
     - z
     - D (tau)
   * - 9.6
     - 8
     - 2
     - 154
     - 3.13 (G = 1)
     - 5.36
     - 6.69
     - 17.9
     - 22.1

With p_inv = 1 the stage effort of least delay is rho = 3.59, which gives 3.4 stages for F = 76.8.

.. list-table:: The note's eight designs, same run
   :header-rows: 1

   * - design
     - stages
     - G
     - P
     - D (tau)
   * - NAND4;INV
     - 2
     - 2
     - 5
     - 29.8
   * - INV;NAND4;INV
     - 3
     - 2
     - 6
     - 22.1
   * - INV;NAND4;INV;INV
     - 4
     - 2
     - 7
     - 21.1
   * - NAND2;INV;NAND2;INV
     - 4
     - 16/9
     - 6
     - 19.7
   * - INV;NAND2;INV;NAND2;INV
     - 5
     - 16/9
     - 7
     - 20.4
   * - NAND2;INV;NAND2;INV;INV;INV
     - 6
     - 16/9
     - 8
     - 21.6
   * - INV;NAND2;INV;NAND2;INV;INV;INV
     - 7
     - 16/9
     - 9
     - 23.1
   * - NAND2;INV;NAND2;INV;INV;INV;INV;INV
     - 8
     - 16/9
     - 10
     - 24.8

The NAND4 of NAND4;INV sits on the address input at 10 / 8 = 1.25 C_u, a fifth of the unit cell,
and its 2-unit devices would be 0.2 um wide. The sizer draws them at 0.3 um and marks the design as
clamped.

The macro
---------

``spec/kumo_dec4x16.toml`` is the note's decoder with bit 3 one FO4 (5 tau) late and the
``topology`` table, so the NAND4 is ``kumo_nand4f_1``. Each address input may drive 10 C_u, and
the route of each pin in the macro adds about 1.3 C_u at the typical corner (``doc/macro.rst``, Address
pins), so the specification gives ``input_wire = 2`` and the buffers present 8 C_u. ``make sizes`` on 2026-12-21
gives:

.. list-table::
   :header-rows: 1

   * - stage
     - cell
     - input (C_u)
     - drive (times the unit)
     - devices
   * - address buffer
     - ``kumo_inv_1``
     - 8
     - 2.67
     - nMOS 2 x 0.64 um, pMOS 3 x 0.855 um
   * - NAND4
     - ``kumo_nand4f_1``
     - A 5, B to D 10
     - 1.25
     - nA 2 x 0.69 um (raised from 0.60 um), nB and nC 5 x 0.72 um, nD 4 x 0.90 um, pMOS 1.20 um each
   * - wordline driver
     - ``kumo_wldrv``
     - 19.0
     - 6.32
     - nMOS 4 x 0.76 um, pMOS 6 x 1.01 um

The paths through A and through B to D are both latest, at 25.5 tau. Without the lag the slow inputs
decide (D = 24.4 tau), the NAND4 is 0.79 times the unit and z = 15.1. ``tests/test_effort.py`` works
the macro's sizes out by hand: the two paths differ by 5 - (8/8) (8/3 - 4/3) d, so the NAND4's drive
is d = 3.75, z = (96 d)^(1/2) = 18.97 and D = 25.45 tau. Two more calculations there stand beside the
sizer at the note's limit of 10 units without wiring.

- **Lag of 5 tau.** Only the path through A is latest, a chain of F = 102.4 and f = 4.678. The
  NAND4's drive is 4.386 (1.46 times the unit), z = 20.52 and D = 24.37 tau. Through B the buffer
  sees twice the load, and D_B = 24.05 tau.
- **Lag of 4 tau.** Both paths are latest. Their difference 4 - 0.8 (8/3 - 4/3) d vanishes at
  d = 3.75, so z = (96 d)^(1/2) = 18.97 and D = 23.45 tau.

At that limit a lag of up to 2.95 tau leaves the sizes of the decoder without lag, and from 4.68 tau
on the path through A alone sets them. In between, both paths are latest.

The sizes file writes each device in whole fingers on the 5 nm grid, as the PCells fold it. Two
rules of the PCells enter it:

- The last stage is the wordline driver, ``cell = "kumo_wldrv"``, whose pMOS fingers stand over the
  clamp's split columns. There the pMOS Activ must clear the poly link, the link the input pad and
  the pad the clamp, which leaves 1.11 um for a pMOS finger (``LINKED_P_NM`` in
  ``kumo/topology.py``), so 6.06 um of pMOS takes six fingers and not five.
- A row of a stack whose series chain holds a device of more than one finger has its inner nodes
  strapped, and every finger of that row must then hold a contact on both strap levels, at least
  0.69 um (``STRAPPED_NM``). The NAND4's nA would be two fingers of 0.60 um, and the sizer raises
  them to 0.69 um and marks the device as clamped, as it does for a device under 0.3 um. The report
  of the eight designs counts these designs as clamped too.

Limits
------

- The eight designs are the note's 4:16 decoders, so the sizer refuses any other word count.
- A gate that only early paths pass through has no unique best size. With a late bit in a NAND2
  design, the predecoder of the early pair keeps the drives of the first, smoothest solution.
- Sizes are chosen for delay alone. Nothing weighs area or leakage.
- The g and p of a measured table must be finite, g above 0 and p at least 0, and neither above 100,
  some twenty times the largest entry of the note's catalogue.
- A driver whose pMOS folds into more fingers than its nMOS and clamp together cannot be drawn (the
  20-unit sizings of ``make limits``), nor can the NAND4s of the 5-unit sizings (``doc/runs.rst``).
