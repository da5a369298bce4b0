# cupel-blocks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

CELLS := ring_sub_test ring_nwell_test pair_id_test pair_cc_test quad_test mirror_test resarray_test caparray_test
LAYOUT_CELLS := $(CELLS) squarer
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

.PHONY: all layouts benches signoff test klvs rulecheck wiring pex pexshift pexcompare kpex-venv gmid size fingers mc ook compression clean

all: klvs signoff

NETLIST_CELLS := $(CELLS) squarer

include cells/netlist.mk

# Testbenches of the squarer, netlisted as top levels into plain ngspice decks
BENCHES     := cw law supply burst offset ook compression noise
BENCH_DECKS := $(BENCHES:%=build/benches/%.spice)

benches: $(BENCH_DECKS)

# The benches find the squarer's symbol through the cells folder, and the OOK
# bench its stimulus (benches/ook/) through the benches folder
build/benches/%.spice: benches/%.sch cells/squarer/squarer.sym cells/squarer/squarer.sch
	@mkdir -p "$(HOME)/.xschem" $(@D)
	@rm -f $@
	PDK=$(NETLIST_PDK) PDK_ROOT=$(PDK_ROOT) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells:$(CURDIR)/benches \
	  $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 0' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< </dev/null
	@head -n 1 $@ | grep -q '[^[:space:]]' || { echo "benches: $@ has no title line" >&2; rm -f $@; exit 1; }
	@grep -Eqi '^x[^ ]*( [^ ]+)+ squarer *$$' $@ || { echo "benches: $@ does not instantiate squarer" >&2; rm -f $@; exit 1; }
	@grep -qi '^\.end *$$' $@ || { echo "benches: $@ has no .end" >&2; rm -f $@; exit 1; }

OOK_STIMULUS := $(wildcard benches/ook/*.sch benches/ook/*.sym)

build/benches/ook.spice: $(OOK_STIMULUS)

layouts: $(GDS)

# The kit's PyCell loader writes its preprocessed modules into the temporary
# folder under fixed names, so every build gets a folder of its own to keep
# parallel builds (and sign-off's fault copies) apart.
build/gds/%.gds: cells/%/layout.py $(wildcard cupel/*.py)
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON) cells/$*/layout.py $@

build/gds/squarer.gds: cells/squarer/sizes.toml

# The kit's KLayout LVS deck, beside the sign-off LVS (Magic and Netgen)
klvs: layouts netlists
	$(PYTHON) -m cupel.klvs --run-dir build/klvs $(foreach c,$(LAYOUT_CELLS),--cell $(c) --layout build/gds/$(c).gds --netlist build/netlist/$(c).cdl)

# Guard ring and row-end dummies of the matched groups, in every cell whose
# schematic declares one (a cell without a layout needs its signoff/pending row)
rulecheck: klvs
	$(PYTHON) -m cupel.rulecheck --all

# The rule check of one cell on a fresh run of the kit deck, as the ring
# faults run it. It needs the deck's lvsdb, not its verdict, which is make
# klvs's: a damaged layout may fail LVS and must still reach the rule check.
rulecheck-%: build/gds/%.gds build/netlist/%.cdl
	rm -f build/klvs/$*/$*.lvsdb
	-$(PYTHON) -m cupel.klvs --run-dir build/klvs --cell $* --layout build/gds/$*.gds --netlist build/netlist/$*.cdl
	$(PYTHON) -m cupel.rulecheck $*

# klayout-pex (kpex) needs Python 3.12, so it runs from a venv of its own,
# which tools/kpex-venv makes with the version pinned in requirements-kpex.txt
KPEX_VENV ?= build/kpex-venv
KPEX := $(KPEX_VENV)/bin/kpex
KPEX_RUN := build/pex/run/squarer__squarer

kpex-venv:
	tools/kpex-venv $(KPEX_VENV)

# The squarer extracted by kpex (2.5D engine, R and C, MIM capacitors kept as
# devices, TICER reduction), with the ports in the schematic's order and the
# kit's post-layout switches set, and the rfmode rule checked on it. kpex runs
# its own LVS, whose verdict is not used (make klvs is the KLayout LVS verdict).
# Capacitors under KPEX_CTHRESH go to ground at both ends, the threshold that
# kpex gives Magic by default.
KPEX_CTHRESH := 0.01f

pex: build/pex/squarer.spice

build/pex/squarer.spice: build/gds/squarer.gds build/netlist/squarer.cdl cupel/kpexnet.py requirements-kpex.txt
	@test -x $(KPEX) || { echo "pex: $(KPEX) not found, run 'make kpex-venv' first" >&2; exit 1; }
	rm -rf build/pex/run $@
	@mkdir -p build/pex
	PDK_ROOT=$(PDK_ROOT) $(KPEX) extract --pdk ihp-sg13g2 --2.5D --mode RC --blackbox true --reduce ticer \
	  --threads 1 --gds build/gds/squarer.gds --schematic build/netlist/squarer.cdl --cell squarer \
	  --out-dir build/pex/run > build/pex/kpex.out 2>&1 || { tail -n 20 build/pex/kpex.out >&2; exit 1; }
	$(PYTHON) -m cupel.kpexnet $(KPEX_RUN)/squarer_k25d_pex_netlist_reduced.spice \
	  --schematic build/netlist/squarer.cdl --cthresh $(KPEX_CTHRESH) --out build/pex/squarer.adapted.spice
	$(PYTHON) -m cupel.rfcheck build/pex/squarer.adapted.spice
	mv build/pex/squarer.adapted.spice $@

# shift_4g2 at tt on the schematic, on sign-off's own extraction (Magic) and
# on the kpex netlist as signed off, with every capacitor, before TICER and
# without the post-layout switches. Outside CI, about 20 CPU-minutes.
PEX_SHIFT := signoff sim signoff/squarer.toml cw --corner tt_27c_1v20 -j 1

build/pex/squarer_allcaps.spice: build/pex/squarer.spice
	$(PYTHON) -m cupel.kpexnet $(KPEX_RUN)/squarer_k25d_pex_netlist_reduced.spice --schematic build/netlist/squarer.cdl --out $@

build/pex/squarer_full.spice: build/pex/squarer.spice
	$(PYTHON) -m cupel.kpexnet $(KPEX_RUN)/squarer_k25d_pex_netlist.spice --schematic build/netlist/squarer.cdl --out $@

build/pex/squarer_noswitch.spice: build/pex/squarer.spice
	sed -E 's/ (pre_layout=0|postsim=1)$$//' $< > $@

# Sign-off's own extraction. With extracted set, signoff extract hands back
# the project's netlist, so pex is emptied for it.
build/pex/squarer_magic.spice: build/gds/squarer.gds build/netlist/squarer.spice
	@mkdir -p build/pex
	signoff extract signoff/squarer.toml squarer -D pex=
	@head -n 1 build/extracted/squarer.spice | grep -q 'extracted by Magic' || \
	  { echo "pex: build/extracted/squarer.spice is not Magic's extraction" >&2; exit 1; }
	cp build/extracted/squarer.spice $@

pexshift: build/pex/squarer_allcaps.spice build/pex/squarer_full.spice build/pex/squarer_noswitch.spice build/pex/squarer_magic.spice $(BENCH_DECKS)
	$(PEX_SHIFT) --schematic --out build/signoff/pexshift-schematic > build/pex/shift-schematic.txt
	$(PEX_SHIFT) -D pex=build/pex/squarer_magic.spice --out build/signoff/pexshift-magic > build/pex/shift-magic.txt
	$(PEX_SHIFT) --out build/signoff/pexshift-kpex > build/pex/shift-kpex.txt
	$(PEX_SHIFT) -D pex=build/pex/squarer_allcaps.spice --out build/signoff/pexshift-allcaps > build/pex/shift-allcaps.txt
	$(PEX_SHIFT) -D pex=build/pex/squarer_full.spice --out build/signoff/pexshift-full > build/pex/shift-full.txt
	$(PEX_SHIFT) -D pex=build/pex/squarer_noswitch.spice --out build/signoff/pexshift-noswitch > build/pex/shift-noswitch.txt
	grep -H 'shift_4g2' build/pex/shift-*.txt

# Wiring capacitance of the squarer's gate and output nets in sign-off's own
# extraction (Magic), against the layout plan
wiring: build/pex/squarer_magic.spice
	$(PYTHON) -m cupel.wiring

# The kpex netlist of make pex against sign-off's own extraction
pexcompare: build/pex/squarer.spice build/pex/squarer_magic.spice
	$(PYTHON) -m cupel.pexcompare build/pex/squarer.spice --against build/pex/squarer_magic.spice --pairs 16

# signoff run skips the ook bench, which no row uses, so signoff sim prints its
# figure at the ci corners and a short check requires it at each
SIGNOFF_JOBS ?= 2

signoff: layouts netlists klvs build/pex/squarer.spice $(BENCH_DECKS)
	signoff run signoff/primitives.toml
	signoff run signoff/squarer.toml
	signoff sim signoff/squarer.toml ook -j $(SIGNOFF_JOBS) --out build/signoff/ook-ci > build/signoff/ook-ci.txt
	$(PYTHON) -m cupel.simfigures build/signoff/ook-ci.txt --bench ook --figure peak_mv --limits signoff/squarer-ci.limits.toml

test: layouts netlists rulecheck benches
	$(PYTHON) -m pytest -q tests

# gm/ID table of the LV devices, committed as cupel/data/gmid.csv
GMID_JOBS ?= 2

gmid:
	$(PYTHON) -m cupel.gmid -j $(GMID_JOBS)

# Squarer sizes, schematic and report from the gm/ID table and the ci specification
size:
	$(PYTHON) -m cupel.sizing
	$(PYTHON) -m cupel.squarer_schematic

# The binding benches on the schematic split into one card per finger, as both
# extractors will write it, at the ci corners. Outside CI, at about six times
# the schematic's cost per step.
FINGERS_JOBS ?= 2

build/netlist/squarer_fingers.spice: build/netlist/squarer.spice cupel/fingers.py
	$(PYTHON) -m cupel.fingers $< $@

fingers: build/netlist/squarer_fingers.spice $(BENCH_DECKS)
	signoff run signoff/squarer.toml --only spec -D cards=_fingers -j $(FINGERS_JOBS) --out build/signoff/squarer-fingers

# The offset bench for 500 samples at tt, and for 200 with the mismatch of the
# MOS devices or of the passives alone, then doc/offset_mc.rst from the values
MC_SAMPLES := 500
MC_JOBS ?= 2

MC_PART_SAMPLES := 200
MC_RUN = signoff sim signoff/squarer.toml offset --corner tt_27c_1v20 -j $(MC_JOBS)

# The schematic netlist with the kit's mismatch switched off (mm_ok=0) on the
# passives (_mosmm) or on the MOS devices (_passivemm)
build/netlist/squarer_mosmm.spice: build/netlist/squarer.spice
	sed -E '/^X[^ ]+( [^ ]+)+ (rppd|cap_cmim) /s/$$/ mm_ok=0/' $< > $@

build/netlist/squarer_passivemm.spice: build/netlist/squarer.spice
	sed -E '/^X[^ ]+( [^ ]+)+ sg13_lv_nmos /s/$$/ mm_ok=0/' $< > $@

mc: build/netlist/squarer.spice build/netlist/squarer_mosmm.spice build/netlist/squarer_passivemm.spice build/benches/offset.spice
	$(MC_RUN) --samples $(MC_SAMPLES) --out build/signoff/offset-mc
	$(MC_RUN) --samples $(MC_PART_SAMPLES) -D cards=_mosmm --out build/signoff/offset-mc-mos
	$(MC_RUN) --samples $(MC_PART_SAMPLES) -D cards=_passivemm --out build/signoff/offset-mc-passive
	$(PYTHON) -m cupel.mc_report build/signoff/offset-mc/spec/offset doc/offset_mc.rst \
	  --samples $(MC_SAMPLES) --command "make mc" \
	  --part "MOS only" build/signoff/offset-mc-mos/spec/offset $(MC_PART_SAMPLES) \
	  --part "rppd and cap_cmim only" build/signoff/offset-mc-passive/spec/offset $(MC_PART_SAMPLES)

# The ook bench's long form at tt: two bits 1 us apart and 100 points per
# carrier period, against the short form that sign-off runs
OOK_RUN := signoff sim signoff/squarer.toml ook --corner tt_27c_1v20
OOK_DIR := spec/ook/tt_27c_1v20

build/benches/ook_long.spice: build/benches/ook.spice
	sed -e 's|^let bits = 1$$|let bits = 2|' -e 's|^let step = 1/(20\*4e9)$$|let step = 1/(100*4e9)|' $< > $@
	@grep -q '^let bits = 2$$' $@ && grep -q '^let step = 1/(100\*4e9)$$' $@ || \
	  { echo "ook: $@ has not got the long form's bits and step" >&2; rm -f $@; exit 1; }

ook: build/netlist/squarer.spice build/benches/ook.spice build/benches/ook_long.spice
	$(OOK_RUN) --out build/signoff/ook-short
	$(OOK_RUN) -D form=_long --out build/signoff/ook-long
	$(PYTHON) -m cupel.ook --compare build/signoff/ook-short/$(OOK_DIR) build/signoff/ook-long/$(OOK_DIR)

# The compression bench at the ci corners in its short form and in 1 dB steps
# (-D sweep=_long), then doc/compression_sweep.rst and its plot from the two
COMPRESSION_JOBS ?= 2
COMPRESSION_RUN = signoff sim signoff/squarer.toml compression -j $(COMPRESSION_JOBS)

compression: build/netlist/squarer.spice build/benches/compression.spice build/benches/compression_long.spice
	$(COMPRESSION_RUN) --out build/signoff/compression-short
	$(COMPRESSION_RUN) -D sweep=_long --out build/signoff/compression-long
	$(PYTHON) -m cupel.compression_report build/signoff/compression-long/spec/compression \
	  doc/compression_sweep.rst doc/compression_sweep.svg --short build/signoff/compression-short/spec/compression

clean:
	rm -rf build
