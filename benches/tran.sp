* tran: the main function, a 5 kHz triangle times a 100 kHz sine, both at full scale
* The gain code is trimmed first at 27 C and 1.2 V, as a user trims the die. Case a has the sine on input 2
* and case b on input 1 (input 1 moves BX, whose coupling into the core's gates is the error to hunt), each
* 400 us (two triangle periods, forty sine periods). Then 100 kHz on one input with the other at zero
* (single_a on input 2, single_b on input 1), 60 us each. The post script fits the best delayed ideal
* product (gain, delay, offset); tran.err_pct is the worse rms residual of the two cases in % of full scale.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice

* inputs: the trim's path while sel is high, then the transient's signals
Vsel sel 0 1
Vswap swap 0 0
Vk1 k1 0 1
Vk2 k2 0 1
Vp p 0 0
VTRI tri 0 pulse(-0.2 0.2 0 100u 100u 1n 200u)
VSIN sin 0 sin(0 0.2 100k)
BD1 d1 0 V='v(sel) > 0.5 ? pwl(v(p), 0,0.2, 1,-0.2, 2,-0.2, 3,0.2) : v(k1)*(v(swap) > 0.5 ? v(sin) : v(tri))'
BD2 d2 0 V='v(sel) > 0.5 ? pwl(v(p), 0,0.2, 1,0.2, 2,-0.2, 3,-0.2) : v(k2)*(v(swap) > 0.5 ? v(tri) : v(sin))'
.include $ROOT/benches/common/gain_trim.spice
.control
set num_threads=1
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
let kt = $ktrimrun*1e6
echo "k_trimmed_ua_v2 = $&kt"
alter Vsel dc=0

* case a: triangle on input 1, sine on input 2
tran 10n 400u 0 100n
let iout = (v(out)-v(vref))/$rlv
let v1 = v(d1)
let v2 = v(d2)
wrdata tran_a.dat v1 v2 iout

* case b: sine on input 1, triangle on input 2
alter Vswap dc=1
tran 10n 400u 0 100n
let iout = (v(out)-v(vref))/$rlv
let v1 = v(d1)
let v2 = v(d2)
wrdata tran_b.dat v1 v2 iout

* single_a: the sine alone on input 2
alter Vswap dc=0
alter Vk1 dc=0
tran 10n 60u 0 100n
let iout = (v(out)-v(vref))/$rlv
wrdata single_a.dat iout

* single_b: the sine alone on input 1
alter Vswap dc=1
alter Vk1 dc=1
alter Vk2 dc=0
tran 10n 60u 0 100n
let iout = (v(out)-v(vref))/$rlv
wrdata single_b.dat iout
.endc
.end
