* The macro under test, `xdut`, on the fixture's nets (the sequencer's gate netlist comes from `make seq`).
.include $ROOT/top/hornbeam.spice
.include $ROOT/build/netlist/hb_seq.spice
xdut vdd vss inp1 inn1 inp2 inn2 iref out vref g0 g1 g2 g3 g4 g5 oss os0 os1 os2 os3 os4 os5 ten tck hornbeam
