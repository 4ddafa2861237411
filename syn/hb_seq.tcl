# hb_seq: Yosys synthesis onto the kit's sg13g2_stdcell library (typical, 1.2 V, 25 C).
# Run from the project root by `make seq`: TMPDIR=/tmp yosys -c syn/hb_seq.tcl
# Writes build/syn/hb_seq.json (the mapped netlist) and build/syn/hb_seq.v (for reading);
# syn/yosys2spice.py turns the JSON into build/netlist/hb_seq.spice with the kit's pin order.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/syn

read_liberty -lib $lib
read_slang rtl/hb_seq.sv --top hb_seq
hierarchy -check -top hb_seq
synth -top hb_seq -flatten
# Flops with asynchronous active-low reset (sg13g2_dfrbp*); enables become muxes first.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $lib
# Combinational logic; the delay-line cells are kept out (they are for hold fixing only).
abc -liberty $lib -dont_use sg13g2_dlygate4sd1_1 -dont_use sg13g2_dlygate4sd2_1 -dont_use sg13g2_dlygate4sd3_1
opt_clean -purge
# Constants come from the kit's tie cells; a port driven by another port's net gets a buffer.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -mapped
# Private names become _N_ so that the SPICE and hb_seq.v name the same nets and cells.
yosys rename -enumerate
stat -liberty $lib
tee -o $out/hb_seq.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/hb_seq.v
write_json $out/hb_seq.json
