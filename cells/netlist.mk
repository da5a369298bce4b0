# xschem netlists of the test cells, from the repository root

NETLIST_CELLS ?= $(CELLS)
NETLIST_DIR   := build/netlist
NETLISTS      := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice) $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.cdl)

PDK_ROOT ?= /opt/pdk
NETLIST_PDK := ihp-sg13g2
XSCHEM      ?= xschem
XSCHEMRC    ?= $(PDK_ROOT)/$(NETLIST_PDK)/libs.tech/xschem/xschemrc

# xschem exits 1 without a netlist when HOME has no .xschem folder, and
# runs started together collide on the file-based undo store, so the folder
# is made first and undo is kept in memory.
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1

# Simulation netlist (.spice) and LVS netlist (.cdl). The kit's KLayout LVS
# reader only knows MOS devices by their M prefix, which xschem writes with
# lvs_netlist set.
define xschem_netlist
	@mkdir -p "$(HOME)/.xschem" $(@D)
	@rm -f $@
	PDK=$(NETLIST_PDK) PDK_ROOT=$(PDK_ROOT) \
	  $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)$(1)' \
	  -o $(CURDIR)/$(@D) -N $(@F) cells/$*/$*.sch </dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist.mk: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist.mk: $@ has no .ends" >&2; rm -f $@; exit 1; }
endef

.PHONY: netlists
netlists: $(NETLISTS)

$(NETLIST_DIR)/%.spice:
	$(call xschem_netlist,)

$(NETLIST_DIR)/%.cdl:
	$(call xschem_netlist,; set lvs_netlist 1)

$(foreach c,$(NETLIST_CELLS),$(eval $(NETLIST_DIR)/$(c).spice $(NETLIST_DIR)/$(c).cdl: cells/$(c)/$(c).sch))
