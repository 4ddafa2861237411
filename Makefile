# hornbeam-mixer build: netlists from the xschem schematics, the sequencer's gate netlist, loop-probe copies.
# Every file under build/ is generated here; none is edited by hand.
SHELL := /bin/bash
CELLS := hb_gm hb_core hb_sub hb_bias hb_inj
BUILD := build
NETDIR := $(BUILD)/netlist
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem wants a ~/.xschem folder; CI runs with an empty HOME, so give it one of its own.
XSHOME := $(abspath $(BUILD)/xschem_home)

.PHONY: all netlists seq clean test crossings
all: netlists seq loops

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

# ---- Loop-probe copies (bench-only): each opens one feedback loop where the loop bench injects.
# tools/loopcut.py writes them from the schematic netlists and the top; the product never uses them.
LOOPDIR := $(BUILD)/loop
.PHONY: loops
loops: $(LOOPDIR)/hb_core_cut_X1G.spice $(LOOPDIR)/hornbeam_hb_core_cut_X1G.spice \
       $(LOOPDIR)/hb_gm_cut_LB1.spice $(LOOPDIR)/hb_gm_cut_LB2.spice

$(LOOPDIR)/hb_gm_cut_LB1.spice: $(NETDIR)/hb_gm.spice tools/loopcut.py | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py cell $< hb_gm XM3 1 LB1 $@

$(LOOPDIR)/hb_gm_cut_LB2.spice: $(NETDIR)/hb_gm.spice tools/loopcut.py | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py cell $< hb_gm XM4 1 LB2 $@

$(LOOPDIR)/hb_core_cut_X1G.spice: $(NETDIR)/hb_core.spice tools/loopcut.py | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py cell $< hb_core XMp8 1 X1G $@

$(LOOPDIR)/hornbeam_hb_core_cut_X1G.spice: top/hornbeam.spice tools/loopcut.py | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py top $< hornbeam Xcore hb_core_cut_X1G $@ --extra LB --expose X1 LB

$(LOOPDIR):
	mkdir -p $@

# ---- The main job at tt: the transient and the DC family, with their datasheet plots.
.PHONY: main-tt
main-tt: all
	signoff sim signoff/hornbeam.toml tran dcfamily --corner tt
	$(PYTHON) tools/plots.py

# ---- The test command that CI runs: the measurement code's tests, then the whole sign-off.
.PHONY: test
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/hornbeam.toml -j $$(nproc)

# ---- Crossings, outside CI: each block bench at the corners beyond the sign-off's three (crossings/).
# The figures are collected in build/crossings/summary.txt and recorded in doc/crossings.md.
CROSS_BENCHES := tb_gm tb_core tb_sub tb_bias tb_inj tb_seq
CROSS_CORNERS := ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs
crossings: all
	mkdir -p $(BUILD)/crossings
	for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo "$$b $$c"; done; done \
	  | xargs -P 4 -n 2 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 --out $(BUILD)/crossings/$$0.$$1 \
	      > $(BUILD)/crossings/$$0.$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'
	cat $(BUILD)/crossings/*.txt > $(BUILD)/crossings/summary.txt
