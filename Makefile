HOST_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
export MAGIC ?= magic
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
TIMED = $(HOST_PYTHON) scripts/timed.py
# ngspice runs at a time; the CPUs that this process may use unless set (make quality WORKERS=4)
WORKERS ?= $(shell $(HOST_PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

# Each top-level run starts its own table of step times at its first timed step, so a refused or dry
# run leaves the last record alone; a recursive make inherits the run
ifeq ($(MAKELEVEL),0)
export KUMO_RUN := $(shell date +%s.%N)
endif

.PHONY: all kit install sizes layout schematics lef extract variants entry macro abutment address signoff_macro quality char verilog study wrap route views pictures limits test signoff check clean

# The sizes of the note's decoder, and everything that signoff run signoff/kumo.toml reads
all: kit install sizes layout schematics lef extract variants quality char verilog study entry wrap route macro abutment \
  address

# KIT files and TOOLS that the build reads and calls, checked before anything else
KIT_PROBLEM = $(shell $(HOST_PYTHON) -m kumo.kit 2>&1)
TOOLS = $(MAGIC) ngspice signoff openroad yosys klayout
MISSING_TOOLS = $(strip $(foreach tool,$(TOOLS),$(if $(shell command -v $(tool)),,$(tool))))
NOT_DIGITS = $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(WORKERS)))))))))))
WORKERS_OK = $(and $(filter 1,$(words $(WORKERS))),$(if $(NOT_DIGITS),,yes),$(if $(filter 0%,$(WORKERS)),,yes))

kit:
	$(if $(KIT_PROBLEM),$(error $(KIT_PROBLEM)))
	$(if $(MISSING_TOOLS),$(error tools: $(MISSING_TOOLS) not on PATH; the build calls $(TOOLS)))
	$(if $(WORKERS_OK),,$(error WORKERS=$(WORKERS): the ngspice runs at a time must be a whole number of at least 1))

# INSTALL into the project's own environment
install: kit $(VENV)/.installed

$(VENV)/.installed: pyproject.toml | kit
	$(TIMED) install sh -c '$(HOST_PYTHON) -m venv --clear $(VENV) && \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"'
	touch $@

# SIZES by logical effort: the note's example as printed, and the macro's specification into build/sizes
sizes: install
	$(TIMED) sizes_note $(PYTHON) -m kumo.sizer
	$(TIMED) sizes $(PYTHON) -m kumo.sizer --spec spec/kumo_dec4x16.toml --out build/sizes

# LAYOUT from our PCells
layout: install
	$(TIMED) layout $(PYTHON) -m kumo.build --out build/gds

# SCHEMATICS from the topology table, into build/ for the rebuilt check
schematics: install
	$(TIMED) schematics $(PYTHON) -m kumo.netlist --cells build/cells

# LEF by Magic from the built GDS
lef: layout
	$(TIMED) lef $(PYTHON) -m kumo.views.lef --gds build/gds --out build/lef

# EXTRACTION with wire resistance, of our cells and of the kit's nearest ones
extract: layout schematics
	$(TIMED) extract signoff extract signoff/kumo.toml
	$(TIMED) extract_kit signoff extract signoff/kit_cells.toml

# VARIANTS: the macro's buffer and NAND4 at the sizer's widths, drawn and extracted
variants: install
	$(TIMED) variants $(PYTHON) -m kumo.variants --out build/variants
	$(TIMED) extract_variants signoff extract build/variants/kumo_variants.toml

# CELL QUALITY against the kit's cells at the typical corners, and the wordline load against kumo_inv_1
quality: extract
	$(TIMED) quality $(PYTHON) -m kumo.char.quality --out build/results --workers $(WORKERS)
	$(TIMED) wlcap $(PYTHON) -m kumo.char.wlcap --out build/results --workers $(WORKERS)

# STANDBY ENTRY of the selected row at every corner
entry: extract
	$(TIMED) entry $(PYTHON) -m kumo.char.entry --out build/results --workers $(WORKERS)

# LIBERTY of every corner from our own ngspice runs on the extracted netlists
char: extract
	$(TIMED) char $(PYTHON) -m kumo.char.nldm --out build/lib --workers $(WORKERS)

# VERILOG from the topology table, with path delays from the typical Liberty
verilog: char
	$(TIMED) verilog $(PYTHON) -m kumo.netlist --verilog build/verilog --liberty build/lib/kumo_typ_1p20V_25C.lib

# STUDY of logical effort: g and p fitted on chains of extracted cells, tau from a ring oscillator, at every
# corner, the plots of the fits, and the macro's sizes under the measured tables beside the note's
study: extract
	$(TIMED) study $(PYTHON) -m kumo.char.logical --out build/results --workers $(WORKERS)
	$(TIMED) study_plots $(PYTHON) -m kumo.views.plot build/results/effort_delays_*.csv --out build/plots
	$(TIMED) study_sizes $(PYTHON) -m kumo.sizer --spec spec/kumo_dec4x16.toml --beside note \
	  build/results/effort_typ_1p20V_25C.csv build/results/effort_slow_1p08V_125C.csv \
	  build/results/effort_typ_0p60V_25C.csv build/results/effort_slow_0p54V_m40C.csv

# ROUTED BLOCK: our decoders beside a kit-cell decoder, placed and routed by ORFS in build/flow
wrap: install
	$(TIMED) wrap $(PYTHON) -m kumo.wrap --out build/wrap/kumo_decoders.v

route: layout wrap
	$(TIMED) route scripts/route.sh $(WORKERS)
	$(TIMED) route_report $(PYTHON) -m kumo.wrap --block build/block --report build/results/wrap.csv

# MACRO: the tiled decoder and its ungated copy, their schematics and models from the floorplan and the
# sizes, and their block LEF by Magic
MACROS = kumo_dec4x16 kumo_dec4x16_ungated
macro: install
	$(TIMED) tiler $(PYTHON) -m kumo.tiler $(MACROS) --out build/macro
	$(TIMED) macro_views sh -c '$(PYTHON) -m kumo.macro --plan full --name kumo_dec4x16 --cells build/macro \
	  --verilog build/macro && $(PYTHON) -m kumo.macro --plan full --ungated --name kumo_dec4x16_ungated \
	  --cells build/macro --verilog build/macro'
	$(TIMED) block_lef $(PYTHON) -m kumo.views.block $(MACROS) --gds build/macro --out build/macro

# ABUTMENT: kit rows against the macro's four sides, through the kit's DRC and a metal-only trace
abutment: macro
	$(TIMED) abutment $(PYTHON) -m kumo.abutment --gds build/macro/kumo_dec4x16.gds --cell kumo_dec4x16 \
	  --out build/abutment --workers $(WORKERS)

# ADDRESS PINS of the extracted macro in units of a third of the unit inverter's input, at every corner
address: macro extract
	$(TIMED) extract_macro signoff extract signoff/kumo_dec4x16.toml kumo_dec4x16
	$(TIMED) address $(PYTHON) -m kumo.char.address --out build/results --workers $(WORKERS)

# Copy the built views and quality tables over the committed ones after a deliberate change
views: sizes schematics lef quality char verilog study entry wrap route macro address
	$(PYTHON) -m kumo.views.commit --built build --to .

pictures: layout route
	ln -sf 6_final.gds build/block/kumo_wrap.gds
	$(PYTHON) -m kumo.views.picture build/gds/*.gds build/block/kumo_wrap.gds --out doc/pictures

# The generator's limit variants through signoff, outside CI
limits: install
	$(PYTHON) -m kumo.limits --out build/limits
	signoff run build/limits/kumo_limits.toml --only drc,lvs,abutment,logic,lef

# The tests that run ngspice in a pool take WORKERS as the benches do
test: install
	$(TIMED) test env KUMO_WORKERS=$(WORKERS) $(PYTHON) -m pytest -q

signoff: all
	$(TIMED) signoff signoff run signoff/kumo.toml

signoff_macro: all
	$(TIMED) signoff_macro signoff run signoff/kumo_dec4x16.toml

check: all test signoff signoff_macro

clean:
	rm -rf build $(VENV)
