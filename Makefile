HOST_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
export MAGIC ?= magic
export PDK_ROOT ?= /opt/pdk
TIMED = $(HOST_PYTHON) scripts/timed.py

# Each top-level run starts its own table of step times
ifeq ($(MAKELEVEL),0)
$(shell rm -f build/times.tsv)
endif

.PHONY: all kit install layout schematics lef extract quality views pictures limits test signoff check clean

all: kit install layout schematics lef

# KIT files that the build reads, checked before anything else
KIT_PROBLEM = $(shell $(HOST_PYTHON) -m kumo.kit 2>&1)

kit:
	$(if $(KIT_PROBLEM),$(error $(KIT_PROBLEM)))

# INSTALL into the project's own environment
install: kit $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(TIMED) install sh -c '$(HOST_PYTHON) -m venv --clear $(VENV) && \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"'
	touch $@

# LAYOUT from our PCells
layout: install
	$(TIMED) layout $(PYTHON) -m kumo.build --out build/gds

# SCHEMATICS AND VERILOG from the topology table, into build/ for the rebuilt check
schematics: install
	$(TIMED) schematics $(PYTHON) -m kumo.netlist --cells build/cells --verilog build/verilog

# LEF by Magic from the built GDS
lef: layout
	$(TIMED) lef $(PYTHON) -m kumo.views.lef --gds build/gds --out build/lef

# EXTRACTION with wire resistance, of our cells and of the kit's nearest ones
extract: layout schematics
	$(TIMED) extract signoff extract signoff/kumo.toml
	$(TIMED) extract_kit signoff extract signoff/kit_cells.toml

# CELL QUALITY against the kit's cells at the typical corners
quality: extract
	$(TIMED) quality $(PYTHON) -m kumo.char.quality --out build/results

# Copy the built views and quality tables over the committed ones after a deliberate change
views: schematics lef quality
	$(PYTHON) -m kumo.views.commit --built build --to .

pictures: layout
	$(PYTHON) -m kumo.views.picture build/gds/*.gds --out doc/pictures

# The generator's limit variants through signoff, outside CI
limits: install
	$(PYTHON) -m kumo.limits --out build/limits
	signoff run build/limits/kumo_limits.toml --only drc,lvs,abutment,logic,lef

test: install
	$(TIMED) test $(PYTHON) -m pytest -q

# The quality benches read the kit cells' extracted netlists, and rebuilt compares the tables
signoff: all quality
	$(TIMED) signoff signoff run signoff/kumo.toml

check: all test signoff

clean:
	rm -rf build $(VENV)
