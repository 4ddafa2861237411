# hornbeam-mixer build: netlists from the xschem schematics, the sequencer's gate netlist, loop-probe copies.
# Every file under build/ is generated here; none is edited by hand.
SHELL := /bin/bash
CELLS := hb_gm hb_core hb_sub hb_bias hb_inj
BUILD := build
NETDIR := $(BUILD)/netlist
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem wants a ~/.xschem folder; CI runs with an empty HOME, so give it one of its own.
XSHOME := $(abspath $(BUILD)/xschem_home)

.PHONY: all netlists seq clean test crossings layouts pex
all: netlists seq loops layouts pex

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

# ---- Loop-probe copies (bench-only): each opens feedback loops where the loop benches inject.
# tools/loopcut.py writes them from the schematic netlists and the top; the product never uses them.
# The *_loop copies hold a Tian pair (0 V in series, 0 A shunt) at every cut of the loop bench (benches/loop.sp).
LOOPDIR := $(BUILD)/loop
# mp8's gate and the two followers' gates (Mf2 on IB2, Mf6 on X2), by model and net, so that the cuts find
# their fingers in the drawn core's extracted netlist too
LOOPCUTS_hb_core := sg13_lv_pmos@X1:1:LBX sg13_lv_pmos@IB2:1:LG2 sg13_lv_pmos@X2:1:LG6
LOOPCUTS_hb_gm := XM3:1:LBP XM4:1:LBN XMC5X:1:LEQ XMC5D:1:LDUMP
LOOPCUTS_hb_bias := XMCPM:1:LPB XMCIX:1:LIX XMCIB2:1:LIB XMCN:1:LCN XMCP:1:LCP XMCB:1:LCB XMCA:1:LCA \
  XMCVCP:1:LVCP XMCTAIL1:1:LTAILA XMCTAIL2:1:LTAILB XMCBYR:1:LBYR XMCBYI2:1:LBYI XMCOSR:1:LOSR \
  XMBY2:1:LBYF XMCIT1:1:LITA XMCIT2:1:LITB XMCITB1:1:LTIBA XMCITB2:1:LTIBB
# hb_sub's amplifier output G, cut from all its loads (Mn1's gate fingers, Rd, Cc), by model and net, so that
# the cut finds them in the drawn subtractor too
LOOPCUTS_hb_sub := sg13_lv_nmos@G:1+rppd@G:0+cap_cmim@G:1:LG
LOOPSWAPS := Xgm1=hb_gm_loop Xgm2=hb_gm_loop Xcore=hb_core_loop Xbias=hb_bias_loop Xsub=hb_sub_loop

.PHONY: loops
loops: $(patsubst %,$(LOOPDIR)/%_loop.spice,hb_core hb_gm hb_bias hb_sub) \
       $(LOOPDIR)/hornbeam_loop.spice $(LOOPDIR)/hornbeam_loop_tm.spice \
       $(LOOPDIR)/hb_gm_cut_LB1.spice $(LOOPDIR)/hb_gm_cut_LB2.spice

$(LOOPDIR)/%_loop.spice: $(NETDIR)/%.spice tools/loopcut.py Makefile | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py probe $< $* $@ --cut $(LOOPCUTS_$*)

$(LOOPDIR)/hornbeam_loop.spice: top/hornbeam.spice tools/loopcut.py Makefile | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py swap $< hornbeam $@ --name hornbeam_loop --cell $(LOOPSWAPS)

# Test mode without the sequencer's clocking: its TM output goes to a dummy net, and the bench drives TM.
$(LOOPDIR)/hornbeam_loop_tm.spice: top/hornbeam.spice tools/loopcut.py Makefile | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py swap $< hornbeam $@ --name hornbeam_loop_tm --cell $(LOOPSWAPS) \
	  --rewire Xseq:TM=TM_SEQ --expose TM

$(LOOPDIR)/hb_gm_cut_LB1.spice: $(NETDIR)/hb_gm.spice tools/loopcut.py | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py cell $< hb_gm XM3 1 LB1 $@

$(LOOPDIR)/hb_gm_cut_LB2.spice: $(NETDIR)/hb_gm.spice tools/loopcut.py | $(LOOPDIR)
	$(PYTHON) tools/loopcut.py cell $< hb_gm XM4 1 LB2 $@

$(LOOPDIR):
	mkdir -p $@

# ---- The main job at tt: the transient, the DC family, the bandwidth, the nonlinearity and the model, with
# their datasheet plots.
.PHONY: main-tt
main-tt: all
	signoff sim signoff/hornbeam.toml tran dcfamily bw nonlin model --corner tt --out $(BUILD)/signoff/main-tt \
	  || echo "main-tt: a row misses at tt or a run failed (above); the plots refuse any run without its data"
	$(PYTHON) tools/plots.py

# ---- Layouts: each drawn block's Magic script writes build/layout/CELL.mag and CELL.gds (never committed).
LAYOUT_CELLS := hb_core hb_sub
LAYDIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layouts: $(patsubst %,$(LAYDIR)/%.gds,$(LAYOUT_CELLS))

$(LAYDIR)/%.gds: layout/%.tcl tools/extblock.py | $(LAYDIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(LAYDIR)/$*.magic.log 2>&1 \
	  || { echo "magic failed on $<; see $(LAYDIR)/$*.magic.log"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@; see $(LAYDIR)/$*.magic.log"; exit 1; }
	$(PYTHON) tools/extblock.py $@

$(LAYDIR):
	mkdir -p $@

# The core's extraction for the macro's benches: signoff's own extraction, with the parallel fingers of each
# device merged into one (24 devices in place of 501 fingers, which made every macro bench twice as slow).
PEXDIR := $(BUILD)/pex
pex: $(PEXDIR)/hb_core.spice

$(PEXDIR)/hb_core.spice: $(LAYDIR)/hb_core.gds $(NETDIR)/hb_core.spice tools/mergefingers.py | $(PEXDIR)
	signoff extract signoff/hb_core.toml hb_core >$(PEXDIR)/hb_core.extract.log 2>&1 \
	  || { echo "signoff extract failed on hb_core; see $(PEXDIR)/hb_core.extract.log"; exit 1; }
	$(PYTHON) tools/mergefingers.py $(BUILD)/extracted/hb_core.spice $@

$(PEXDIR):
	mkdir -p $@

# The kit's rules LU.b and the wide-metal spacing, measured on each drawn layout by the project's own script.
.PHONY: rules
rules: layouts
	for c in $(LAYOUT_CELLS); do $(PYTHON) tools/rulecheck.py $(LAYDIR)/$$c.gds --cell $$c || exit 1; done

# Layout pictures for the documents (outside CI).
.PHONY: layout-png
layout-png: layouts
	for c in $(LAYOUT_CELLS); do $(PYTHON) tools/layout_png.py $(LAYDIR)/$$c.gds doc/$${c}_layout.png --cell $$c || exit 1; done

# ---- The test command that CI runs: the measurement code's tests, then the whole sign-off.
.PHONY: test
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	status=0; for c in hb_core hb_sub hornbeam; do signoff run signoff/$$c.toml -j $$(nproc) || status=1; done; exit $$status

# ---- Crossings, outside CI: each block bench at the corners beyond the sign-off's three (crossings/).
# The figures are collected in build/crossings/summary.txt and recorded in doc/crossings.md.
# hb_core and hb_sub run from their drawn blocks' extractions, as in the sign-off; tb_core reads device probes
# and tb_core_loops the loop cuts that only the schematic has, so they run on the schematics (--schematic) and
# tb_core_ac on the drawn core.
CROSS_BENCHES := tb_gm_window tb_gm tb_core tb_core_loops tb_core_ac tb_sub tb_bias tb_dac tb_inj tb_seq
CROSS_CORNERS := ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs
CROSS_SCHEMATIC := tb_core tb_core_loops
crossings: all
	mkdir -p $(BUILD)/crossings
	for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo "$$b $$c"; done; done \
	  | xargs -P 4 -n 2 sh -c 'case " $(CROSS_SCHEMATIC) " in *" $$0 "*) s=--schematic;; *) s=;; esac; \
	      signoff sim crossings/crossings.toml $$0 --corner $$1 $$s --out $(BUILD)/crossings/$$0.$$1 \
	      > $(BUILD)/crossings/$$0.$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'
	cat $(BUILD)/crossings/*.txt > $(BUILD)/crossings/summary.txt

# ---- The sequencer's logic bench (Icarus, on the RTL and the gate netlist) and its run through the stock
# OpenROAD flow. Both work in $SIGNOFF_DIR under signoff, else in build/verif and build/flow.
.PHONY: seq-bench seq-flow
seq-bench: seq
	$(PYTHON) verif/run_seq.py

seq-flow: seq
	$(PYTHON) flow/run_flow.py

# ---- Records of the model too long for CI (outside CI): the model fitted at each corner, then the 41 x 41
# surface, the main transient's spectrum, 1000 dice and the noise, in build/records/records.json; the
# results are recorded in doc/model_records.md.
MODEL_CORNERS := tt ss_cold ff_hot
.PHONY: model-records
model-records: all
	for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/hornbeam.toml model --corner $$c --out $(BUILD)/records/$$c > $(BUILD)/records.$$c.txt 2>&1 \
	    || { echo "model bench failed at $$c; see $(BUILD)/records.$$c.txt"; exit 1; }; done
	$(PYTHON) model/records.py $(foreach c,$(MODEL_CORNERS),$(c)=$(BUILD)/records/$(c)/spec/model/$(c)/model.json) \
	  --out $(BUILD)/records/records.json
