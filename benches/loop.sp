* loop: loop gain of the macro's feedback loops by Tian's double injection, at five input states each.
* The bias loop (X1 -> mp8 -> BX -> wells of mp3, mp4, mp5 -> X1) is opened at mp8's gate in a bench-only
* copy of the core and top (make loops); Vi in series (+ at the gate side LB, - at X1) and Ii into LB.
* States: Vid1 = -Vfs, 0, +Vfs with Vid2 = 0, then Vid2 = -Vfs, +Vfs with Vid1 = 0 (input 2 moves X2 and
* the gates of mp5 to mp7, which load the loop). Each state k writes loopv_bx<k> (voltage
* injection: v(LB) and i(Vi)) and loopi_bx<k> (current injection). The number of states goes first to
* loopstates_bx, and the post script refuses a run that lacks any of them.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.include $ROOT/top/hornbeam.spice
.include $ROOT/build/netlist/hb_seq.spice
.include $ROOT/build/loop/hb_core_cut_X1G.spice
.include $ROOT/build/loop/hornbeam_hb_core_cut_X1G.spice
xdut vdd vss inp1 inn1 inp2 inn2 iref out vref g0 g1 g2 g3 g4 g5 oss os0 os1 os2 os3 os4 os5 ten tck la lb
+ hornbeam_hb_core_cut_X1G
Vi lb la dc 0 ac 0
Ii 0 lb dc 0 ac 0
.control
set num_threads=1

* plan the input states
set states = ( -0.2 0 0.2 0 0 )
set states2 = ( 0 0 0 -0.2 0.2 )
let nstates = $#states
wrdata loopstates_bx nstates

* inject at each state
set k = 0
foreach v $states
  let kn = $k + 1
  set k = $&kn
  alter Vd1 dc=$v
  alter Vd2 dc=$states2[$k]
  alter Vi ac=1
  alter Ii ac=0
  ac dec 20 10 1g
  let vv = v(lb)
  let ii = i(Vi)
  wrdata loopv_bx$k vv ii
  alter Vi ac=0
  alter Ii ac=1
  ac dec 20 10 1g
  let vv = v(lb)
  let ii = i(Vi)
  wrdata loopi_bx$k vv ii
end
.endc
.end
