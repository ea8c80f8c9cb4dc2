# kumo-decoder

kumo-decoder builds the address decoder and wordline drivers of a 16-word by 32-bit register file on IHP SG13G2. The path from the address pins to the wordlines is sized by the method of logical effort, from g, p and tau measured on our own extracted cells. The leaf slices are our own `klayout.db` PCells, drawn from the kit's raw layers on the kit's CoreSite template, and a tiler will place them into the hard macro `kumo_dec4x16` with a PMOS header for standby.

This release holds the sizer, which recomputes the note's decoder and its eight alternative designs and sizes the macro, and six row cells: the four central slices, `kumo_inv_1`, `kumo_nand2_1`, `kumo_nand4f_1` (a NAND4 that favours input A) and `kumo_nor2_1`, the wordline driver `kumo_wldrv` (the macro's driver size, with a SLEEP clamp) and the wordline load `kumo_wlload`, with their layout, schematic, LEF, Liberty at the four corners of the specification, and Verilog with path delays from the typical Liberty, a block that OpenROAD places and routes from them beside a kit-cell decoder, and the hard macro `kumo_dec4x16` with its ungated copy, tiled from our slices, with schematic, functional Verilog and block LEF (`doc/macro.rst`). Everything of the plan that is not built or not met yet is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | checks the kit under `$PDK_ROOT` and the tools on PATH, installs the Python package into the project's own `.venv`, sizes the note's decoder by logical effort and prints its figures and the note's eight designs, writes the macro's sizes into `build/sizes/`, draws every slice into `build/gds/`, writes the schematics and Verilog into `build/` and the LEF by Magic into `build/lef/`, extracts our cells and the kit's nearest ones, measures their quality, characterises our cells into `build/lib/`, fits their g and p and the kit's (`make study`), writes the Verilog with path delays into `build/verilog/`, and places and routes our cells in the block `flow/kumo_wrap` beside a kit-cell decoder into `build/block/`. That is everything `signoff run signoff/kumo.toml` reads. The macro itself is not built yet (see `signoff/pending`). |
| `make check` | all of the above, the unit tests, `signoff run signoff/kumo.toml` and `signoff run signoff/kumo_dec4x16.toml`; it fails when either fails. `.ci/run` runs it in CI with an empty HOME and prints both verdicts. The macro's verdict stays `SIGNOFF OPEN` until its power-gating benches exist (`signoff/pending`). |

`make sizes` runs the sizer: `python -m kumo.sizer` prints the note's example, and `python -m kumo.sizer --spec spec/kumo_dec4x16.toml --out build/sizes` sizes the macro's specification (bit 3 one FO4 late, 2 of each address input's 10 units kept for its wiring, g and p of our cells) into `build/sizes/kumo_dec4x16.sizes.toml`, which the tiler will read (`doc/sizer.rst`). `make extract` runs `signoff extract` on our cells and on the kit's nearest cells (`signoff/kit_cells.toml`), with wire resistance, into `build/extracted/`. `make quality` measures pin capacitance, wiring, FO4 delay, leakage and area of each on those netlists with ngspice, at 1.2 V and 0.6 V, into `build/results/`. It runs as many ngspice processes at a time as the CPUs this process may use, and `make quality WORKERS=4` sets the count, so that runs can share the cores. `make variants` draws the macro's address buffer and sized NAND4 at the widths of the sizes file into `build/variants/` and extracts them. `make quality` also measures the WL capacitance of `kumo_wlload` against the input of `kumo_inv_1` (`wlcap.csv`), and `make entry` the standby entry time of the selected row at every corner (`entry.csv`, `doc/slices.rst`). `make char` characterises our six cells on the extracted netlists at every corner of `signoff/kumo.limits.toml` into one Liberty file a corner, `build/lib/kumo_CORNER.lib`, and `make verilog` writes the Verilog models with `specify` delays from the typical one (`doc/characterisation.rst`). Both take `WORKERS` as `make quality` does. `python -m kumo.char.between --out FILE.csv` re-simulates every delay and slew table of the committed Liberty between its index points and compares ngspice with the interpolated table, as `tests/test_between.py` does in `make test`. `make views` copies the built sizes, schematics, Verilog, LEF, Liberty and quality tables over the committed ones after a deliberate change, and copies nothing unless every one was rebuilt. Sign-off's `rebuilt` check holds the committed views, the sizes file among them, equal to the built ones. `make study` fits g and p of every input of our four cells and the kit's nearest four on chains of their extracted netlists, with tau from a ring oscillator of 31 `kumo_inv_1`, at every corner, into `build/results/effort_*.csv`, draws the delays against fanout into `build/plots/`, and prints the macro's sizes under the measured tables beside the note's (`doc/effort.rst`). It takes `WORKERS` as `make quality` does. `make route` writes the structural Verilog of our two decoders into `build/wrap/`, runs ORFS on `flow/kumo_wrap` in its own run folder (`build/flow/`, with `WORKERS` cores), keeps the final database, GDS and netlist in `build/block/`, checks that every instance of our decoders is there as drawn, and writes each decoder's area, delay and leakage from OpenSTA into `build/results/wrap.csv` (`doc/wrap.rst`). `make macro` tiles `kumo_dec4x16` and `kumo_dec4x16_ungated` into `build/macro/` (`kumo/tiler.py`), writes their schematics and Verilog models from the floorplan and the sizes (`kumo/macro.py`) and their block LEF by Magic (`kumo/views/block.py`), and `make abutment` places kit rows against the macro's four sides and runs the kit's DRC and a metal-only trace on each (`kumo/abutment.py`). `make address` extracts the macro and measures the charge over swing of each of its eight address pins at every corner, in units of a third of the input of `kumo_inv_1`, into `build/results/address.csv` (`kumo/char/address.py`, `doc/macro.rst`); `tests/test_address.py` holds every pin to the limit of 10. `make pictures` draws a PNG of each slice and of the routed block into `doc/pictures/`. `make limits` draws the generator's limit variants and the gates of 18 sizings of the macro's specification into `build/limits/` and runs them through `signoff`; it is not part of CI (`doc/runs.rst` holds its last result).

Each generator checks its arguments, its inputs and every file it will write before it starts, and then writes all its files together or none. A failed run stops with one line that names the problem, and leaves no folder and no file behind. The quality bench and the characteriser keep the decks and logs of their ngspice runs in their run folders (`build/char/quality/`, `build/char/nldm/`), and the LEF step keeps Magic's log of each cell in `build/magic/CELL/`, where a failed run's message points. Each step's wall time, CPU time and exit status go to `build/times.tsv`. The first timed step of each top-level `make` starts the table afresh, so a refused or dry run leaves the last record as it was. Generated files take the umask, as files written with `open` do.

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, and it is not a sign-off.

The other tools are the ones installed on the machine: Python 3.11 with its `venv` module, GNU make, Magic, Netgen, ngspice, KLayout, OpenROAD and Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `make` names a missing kit file, a kit file it cannot use, a missing `magic`, `ngspice`, `signoff`, `openroad`, `yosys` or `klayout`, or a `WORKERS` that is not a whole number of at least 1, before it runs anything. `make` creates `.venv` and installs into it exactly the Python packages that the project imports: `klayout`, `liberty-parser` (which reads the Liberty back) and `pytest` for the tests. Two checkouts therefore never share an installed package.

## Layout

| path | contents |
|---|---|
| `kumo/effort.py`, `kumo/designs.py`, `kumo/sizer.py` | logical effort (g and p tables, the stage count, sizing a decoder tree for its latest path), the note's eight designs, and the sizer's command line |
| `spec/` | the macro's specification for the sizer and the sizes it gives, written by `make views` |
| `kumo/kit.py` | the kit files that the build reads, each read and checked before anything else |
| `kumo/tech.py` | SG13G2 layer numbers and the layout rules that the generators draw to |
| `kumo/topology.py` | the transistor topology and pins of every slice, shared by the PCells, the netlist generator and the LEF step |
| `kumo/slices/` | the PCell library: the slice template, one module per family (`inverter`, `stack`) and the macro's header, tap, fill, end cap and strap (`edge`) |
| `kumo/build.py` | draws slices of the topology table into GDS files |
| `kumo/netlist.py` | schematics and Verilog from the topology table, the Verilog's path delays from Liberty |
| `kumo/views/` | LEF by Magic (`lef.py`, with `scripts/lef.tcl`), the copy of built views (`commit.py`), pictures, and the plots of the effort fits (`plot.py`) |
| `kumo/char/` | the ngspice runner (`runner.py`: one folder a worker, one thread a run, fixed seed, a limit on transient steps, the benches' common options), the kit's models by corner (`models.py`), the reader of extracted netlists (`extracted.py`), the decks that the benches share (`decks.py`, `fo4.py`, `leakage.py`, `wordline.py`), the cell-quality bench (`quality.py`), which `signoff` also runs through the `[[bench]]` rows of `signoff/kumo.toml`, the characteriser (`nldm.py`), the Liberty writer and reader (`liberty.py`), the re-simulation of the tables between their index points (`between.py`), the logical-effort fits and ring oscillator (`logical.py`), the wordline load's capacitance bench (`wlcap.py`), the standby entry bench (`entry.py`) and the macro's address-pin bench (`address.py`) |
| `kumo/wrap.py`, `flow/kumo_wrap/`, `scripts/route.sh` | the routed block: our decoders' structural Verilog from the sizer's designs, the ORFS design with its SDC and scripts, the check of the final netlist and the OpenSTA report |
| `kumo/limits.py` | the generator's limit variants and the sizer's gates, with their views and a `signoff` configuration |
| `kumo/variants.py` | the macro's gates that are no library cell, drawn at the sizer's widths for extraction |
| `kumo/floorplan.py`, `kumo/tiler.py`, `kumo/macro.py`, `kumo/abutment.py`, `macro/` | the macro's rows and ports, the tiler, the macro's schematic and model, the abutment check, and the committed macro views |
| `kumo/files.py` | the output folders and files of a generator run, written together at the end or not at all |
| `scripts/timed.py` | runs one build step and records its times |
| `cells/`, `verilog/`, `lef/`, `lib/` | committed views, written by the generators above |
| `signoff/` | sign-off configuration, the kit cells' extraction configuration and the pending list |
| `doc/` | design notes, run records, the design review table, and `doc/results/`, the quality tables that `make quality` writes |
| `tests/` | unit tests; `tests/cases/` holds the inputs we wrote for them, and `tests/faults/` the planted faults of the `[[fault]]` rows of `signoff/kumo.toml`; `sizer_branching` is caught by the sizer's own test of the note's decoder |
