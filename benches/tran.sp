* tran: the main function. A 5 kHz triangle times a 100 kHz sine, both at full scale, 400 us (two triangle
* periods, forty sine periods; the plan's 1 ms is cut for CI time, see the review table): case a with the
* sine on input 2, case b with the sine on input 1 (input 1 moves BX, whose coupling into the core's gates is
* the error to hunt). Then 100 kHz on one input with the other at zero (single_a: on input 2; single_b: on
* input 1), 60 us each. The post script fits the best delayed ideal product (gain, delay, offset) and prints
* the rms residual in % of full scale; tran.err_pct is the worse of the two cases.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.param swap=0 k1=1 k2=1
VTRI tri 0 pulse(-0.2 0.2 0 100u 100u 1n 200u)
VSIN sin 0 sin(0 0.2 100k)
BD1 d1 0 V='k1*(swap > 0.5 ? v(sin) : v(tri))'
BD2 d2 0 V='k2*(swap > 0.5 ? v(tri) : v(sin))'
.control
set num_threads=1
op
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
* case a: triangle on input 1, sine on input 2
tran 10n 400u 0 100n
let iout = (v(out)-v(vref))/$rlv
let v1 = v(d1)
let v2 = v(d2)
wrdata tran_a.dat v1 v2 iout
* case b: sine on input 1, triangle on input 2
alterparam swap = 1
reset
tran 10n 400u 0 100n
let iout = (v(out)-v(vref))/$rlv
let v1 = v(d1)
let v2 = v(d2)
wrdata tran_b.dat v1 v2 iout
* single_a: the sine alone on input 2
alterparam swap = 0
alterparam k1 = 0
alterparam k2 = 1
reset
tran 10n 60u 0 100n
let iout = (v(out)-v(vref))/$rlv
wrdata single_a.dat iout
* single_b: the sine alone on input 1
alterparam swap = 1
alterparam k1 = 1
alterparam k2 = 0
reset
tran 10n 60u 0 100n
let iout = (v(out)-v(vref))/$rlv
wrdata single_b.dat iout
.endc
.end
