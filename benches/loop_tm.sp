* loop_tm: the loops that only test mode closes, by Tian's double injection (step ZERO)
* The bench holds TM high itself: the copy hornbeam_loop_tm sends the sequencer's TM output to a dummy net,
* since a DC operating point can't clock the sequencer. TEST_EN stays low, so the sequencer's reset holds
* S1P, S1N, S2P and S2N low, which is the step ZERO. Loops and cuts are listed in loop.sp.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.include $ROOT/build/netlist/hb_seq.spice
.include $ROOT/build/loop/hb_gm_loop.spice
.include $ROOT/build/loop/hb_core_loop.spice
.include $ROOT/build/loop/hb_bias_loop.spice
.include $ROOT/build/loop/hb_sub_loop.spice
.include $ROOT/build/loop/hornbeam_loop_tm.spice
VTM tm 0 {vdd}
xdut vdd vss inp1 inn1 inp2 inn2 iref out vref g0 g1 g2 g3 g4 g5 oss os0 os1 os2 os3 os4 os5 ten tck tm
+ hornbeam_loop_tm
.end
