# ---------------------------------------------------------------------------
# Makefile                    buildcml library build and check
# ---------------------------------------------------------------------------

PYTHON   ?= python3.11
PYTHON312 ?= python3.12
VENV     := .venv
BIN      := $(VENV)/bin
BUILDCML := $(BIN)/buildcml

CELLS    := cml_buf_x1 cml_and2 cml_aoi21 cml_bias cml_tap cml_obuf
BLOCKS   := cml_ring17
STICKS   := $(addprefix cells/,$(addsuffix .stick,$(CELLS)))

.PHONY: library venv pex-venv netlists gds lef blocks benches models views wide-space test signoff check clean

# each step of make check prints its time, for doc/ci_budget.rst
TIMED    = @sh -c 'start=$$(date +%s); "$$@"; result=$$?; echo "step $$0: $$(( $$(date +%s) - start )) s, exit $$result"; exit $$result'

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# klayout-pex runs only on Python 3.12, in its own environment
pex-venv: .venv-pex/.installed

.venv-pex/.installed:
	$(PYTHON312) -m venv .venv-pex
	.venv-pex/bin/pip install --quiet klayout-pex
	touch $@

# ---------------------------------------------------------------------------
# Views, rebuilt from source into build/
# ---------------------------------------------------------------------------

library: venv netlists gds lef blocks benches

netlists: venv
	$(BUILDCML) netlist --out build/netlists $(CELLS) $(BLOCKS)

gds: venv
	$(BUILDCML) stick $(STICKS)

benches: netlists
	$(BUILDCML) bench --out build/benches

lef: netlists gds
	$(BUILDCML) lef --gds build/gds --netlists build/netlists --out build/lef $(CELLS)

# placed by the project, routed by OpenROAD and merged with the cells' GDS
blocks: lef
	for block in $(BLOCKS); do $(BUILDCML) block $$block || exit 1; done

# Liberty from ngspice on the netlists that signoff extract writes, and the
# Verilog models from the typical Liberty; it reads the GDS and LEF of make library
models: venv
	$(BUILDCML) char --out build/lib
	$(BUILDCML) verilog --lib build/lib/cml_typ.lib --out build/verilog

# Committed views are refreshed on purpose only; signoff's rebuilt check
# compares them with build/.
views: library models
	cp build/netlists/*.spice netlists/
	cp build/lef/*.lef lef/
	cp build/benches/*.sp benches/
	cp build/lib/*.lib build/lib/*.crossing.csv lib/
	cp build/verilog/*.v verilog/

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# The kit's wide-line spacing rules without shielding, on every cell and
# block. signoff's DRC runs them shielded, which lets a wide shape's own edge
# hide a line drawn closer than the rule.
wide-space: venv
	$(BUILDCML) wide-space $(addprefix build/gds/,$(addsuffix .gds,$(CELLS) $(BLOCKS)))

test: venv
	$(BIN)/python -m pytest -q tests

signoff: library models
	signoff run signoff/cml.toml

check:
	$(TIMED) library $(MAKE) --no-print-directory library
	$(TIMED) wide-space $(MAKE) --no-print-directory wide-space
	$(TIMED) models $(MAKE) --no-print-directory models
	$(TIMED) tests $(MAKE) --no-print-directory test
	$(TIMED) signoff signoff run signoff/cml.toml

clean:
	rm -rf build
