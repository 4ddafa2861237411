* feedthru: output with one input at full scale and the other at zero, after the offset trim at 27 C and 1.2 V
* The inputs walk one path from zero to each of the four cases and back, so every point starts from the last.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.options klu
Vp p 0 0
BD1 d1 0 V='pwl(v(p), 0,0, 1,0.2, 2,0, 3,-0.2, 4,0, 8,0)'
BD2 d2 0 V='pwl(v(p), 0,0, 4,0, 5,0.2, 6,0, 7,-0.2, 8,0)'
.control
set trim_only = 1
.endc
.include $ROOT/benches/common/offset_trim.spice
.control
* walk (0,0) (+,0) (0,0) (-,0) (0,0) (0,+) (0,0) (0,-) (0,0); the post script picks the cases from the path
dc Vp 0 8 1

* R_L's value is read after the walk, which is the first analysis at the run's temperature
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
let iout = (v(out)-v(vref))/$rlv
wrdata feedthru.dat iout
.endc
.end
