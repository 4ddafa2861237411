* startup: VDD ramps from 0 to the corner's supply in 10 us with IREF present and the inputs at (+Vfs, +Vfs);
* the post script gives the time from the start of the ramp until Iout stays within 2% of full scale (10 nA)
* of its settled value. The record is 150 us; a circuit still moving at its end fails the figure.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
Vd1 d1 0 0.2
Vd2 d2 0 0.2
.control
set num_threads=1
op
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
alterparam ramp = 1
reset
tran 20n 150u 0 100n uic
let iout = (v(out)-v(vref))/$rlv
wrdata startup.dat iout
.endc
.end
