* quadrants: untrimmed product at the four corners of the input square, G = 32 and OS = 0
* The post script prints the worst error against 500 nA with its expected sign, and OUT's distance from its
* swing limits (the headroom of hb_sub's output cascode and of the core's Io1 cascodes).
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.options klu
Vp p 0 0
BD1 d1 0 V='pwl(v(p), 0,0.2, 1,-0.2, 2,-0.2, 3,0.2)'
BD2 d2 0 V='pwl(v(p), 0,0.2, 1,0.2, 2,-0.2, 3,-0.2)'
.control
set num_threads=1
* walk (+,+) (-,+) (-,-) (+,-) with a point halfway between
dc Vp 0 3 0.5
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
let iout = (v(out)-v(vref))/$rlv
let vout = v(out)
let vdsn = v(out) - v(xdut.xsub.b)
let vsdp = v(xdut.xcore.d1) - v(out)
let vsdq = v(xdut.xcore.d5) - v(out)
wrdata quadrants.dat iout vout vdsn vsdp vsdq
.endc
.end
