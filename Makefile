# cupel-blocks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

CELLS := ring_sub_test ring_nwell_test pair_id_test pair_cc_test quad_test mirror_test resarray_test caparray_test
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all layouts signoff test klvs rulecheck clean

all: klvs signoff

include cells/netlist.mk

layouts: $(GDS)

build/gds/%.gds: cells/%/layout.py $(wildcard cupel/*.py)
	$(PYTHON) cells/$*/layout.py $@

# The kit's KLayout LVS deck, beside the sign-off LVS (Magic and Netgen)
klvs: layouts netlists
	$(PYTHON) -m cupel.klvs --run-dir build/klvs $(foreach c,$(CELLS),--cell $(c) --layout build/gds/$(c).gds --netlist build/netlist/$(c).cdl)

# Guard ring and row-end dummies of the matched groups declared in the schematics
RULECHECK_CELLS := pair_id_test pair_cc_test quad_test mirror_test resarray_test caparray_test

rulecheck: klvs
	$(PYTHON) -m cupel.rulecheck $(RULECHECK_CELLS)

signoff: layouts netlists klvs
	signoff run signoff/primitives.toml

test: layouts netlists rulecheck
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
