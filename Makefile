# hornbeam-mixer build: netlists from the xschem schematics, the sequencer's gate netlist, loop-probe copies.
# Every file under build/ is generated here; none is edited by hand.
SHELL := /bin/bash
CELLS := hb_gm hb_core hb_sub hb_bias hb_inj
BUILD := build
NETDIR := $(BUILD)/netlist
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem wants a ~/.xschem folder; CI runs with an empty HOME, so give it one of its own.
XSHOME := $(abspath $(BUILD)/xschem_home)

.PHONY: all netlists seq clean test
all: netlists seq

netlists: $(patsubst %,$(NETDIR)/%.spice,$(CELLS))

$(NETDIR)/%.spice: cells/%.sch | $(NETDIR) $(XSHOME)/.xschem
	HOME=$(XSHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(NETDIR)) $< >$(NETDIR)/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*; see $(NETDIR)/$*.xschem.log"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

$(NETDIR) $(XSHOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf $(BUILD)

# ---- hb_seq: the sequencer's gate netlist. Yosys (syn/hb_seq.tcl) maps rtl/hb_seq.sv onto sg13g2_stdcell;
# syn/yosys2spice.py writes the .subckt with each cell's pins in the order of the kit's own SPICE subckt lines.
SEQ_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ_PORTS := VDD VSS TCK TEST_EN TM S1P S1N S2P S2N
PYTHON ?= python3

seq: $(NETDIR)/hb_seq.spice

$(BUILD)/syn/hb_seq.json: rtl/hb_seq.sv syn/hb_seq.tcl | $(BUILD)/syn
	TMPDIR=/tmp yosys -q -l $(BUILD)/syn/hb_seq.yosys.log -c syn/hb_seq.tcl >/dev/null \
	  || { echo "yosys failed; see $(BUILD)/syn/hb_seq.yosys.log"; exit 1; }

$(NETDIR)/hb_seq.spice: $(BUILD)/syn/hb_seq.json syn/yosys2spice.py | $(NETDIR)
	$(PYTHON) syn/yosys2spice.py $< hb_seq $(SEQ_KIT_SPICE) "$(SEQ_PORTS)" $@.tmp && mv $@.tmp $@

$(BUILD)/syn:
	mkdir -p $@
