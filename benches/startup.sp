* startup: VDD ramps from 0 to the corner's supply, once in 1 us and once in 1 ms, with IREF present and the
* inputs at (+Vfs, +Vfs). The operating point at the same inputs gives the expected product. The post script
* gives, for each ramp, the time from the end of the ramp until Iout stays within 2% of full scale (10 nA)
* of its settled value. An output that settles more than 10% from the expected product, or not at all,
* reads as the 150 us recorded after the ramp, above the 100 us limit. The drain currents of the start-up
* devices (MSU in hb_bias, which lifts the PB master, and MSU in each hb_gm, keyed on TAIL) are recorded too,
* for their peak during start-up and their current once settled.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
Vd1 d1 0 0.2
Vd2 d2 0 0.2
.control
set num_threads=1
save all @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids]
save @n.xdut.xgm1.xmsu.nsg13_lv_nmos[ids]
save @n.xdut.xgm2.xmsu.nsg13_lv_nmos[ids]

* expected product from the operating point
op
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
let vr = v(vdd)
set vrun = $&vr
let iexp = (v(out)-v(vref))/rl
let pb = v(xdut.xbias.pb)
wrdata startup_dc.dat iexp pb

* fast ramp: 1 us
* The fixture's 10 us ramp is replaced by altering VDD's PWL points; the post script reads v(vdd) back to
* confirm each ramp's length.
alter @vdd[pwl] = [ 0 0 1e-6 $vrun ]
tran 20n 151u 0 100n uic
let iout = (v(out)-v(vref))/$rlv
let vs = v(vdd)
let pb = v(xdut.xbias.pb)
let subias = @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids]
let sugm1 = @n.xdut.xgm1.xmsu.nsg13_lv_nmos[ids]
let sugm2 = @n.xdut.xgm2.xmsu.nsg13_lv_nmos[ids]
wrdata startup_fast.dat iout vs pb subias sugm1 sugm2

* slow ramp: 1 ms
* Steps of up to 1 us here (VDD moves 1.3 mV a step), where the fast ramp keeps 100 ns: the slow record is
* 1.15 ms long, and 100 ns steps took two thirds of the bench's time for the same figures.
alter @vdd[pwl] = [ 0 0 1e-3 $vrun ]
tran 100n 1.15m 0 1u uic
let iout = (v(out)-v(vref))/$rlv
let vs = v(vdd)
let pb = v(xdut.xbias.pb)
let subias = @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids]
let sugm1 = @n.xdut.xgm1.xmsu.nsg13_lv_nmos[ids]
let sugm2 = @n.xdut.xgm2.xmsu.nsg13_lv_nmos[ids]
wrdata startup_slow.dat iout vs pb subias sugm1 sugm2
.endc
.end
