* feedthru: output with one input at full scale and the other at zero, after the offset trim at 27 C and 1.2 V
* The inputs walk one path from zero to each of the four cases and back, so every point starts from the last.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.options klu
Vp p 0 0
BD1 d1 0 V='pwl(v(p), 0,0, 1,0.2, 2,0, 3,-0.2, 4,0, 8,0)'
BD2 d2 0 V='pwl(v(p), 0,0, 4,0, 5,0.2, 6,0, 7,-0.2, 8,0)'
.include $ROOT/benches/common/offset_trim.spice
.control
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl

* walk (0,0) (+,0) (0,0) (-,0) (0,0) (0,+) (0,0) (0,-) (0,0)
dc Vp 0 8 1
let iout = (v(out)-v(vref))/$rlv
let npts = length(iout)
if npts ne 9
  echo "error: the input path stopped after $&npts of 9 points"
  quit 1
end
let ft = abs(iout)*1e9
let in1pos = ft[1]
let in1neg = ft[3]
let in2pos = ft[5]
let in2neg = ft[7]
let zmax = max(max(max(iout[0], iout[2]), max(iout[4], iout[6])), iout[8])
let zmin = min(min(min(iout[0], iout[2]), min(iout[4], iout[6])), iout[8])
let spread = (zmax - zmin)*1e9
let worst = max(max(in1pos, in1neg), max(in2pos, in2neg))
echo "in1_pos_na = $&in1pos"
echo "in1_neg_na = $&in1neg"
echo "in2_pos_na = $&in2pos"
echo "in2_neg_na = $&in2neg"
echo "zero_spread_na = $&spread"
echo "max_na = $&worst"

* each input's odd term (signed), whose spread over the mismatch samples is that input's random part
let term1 = (iout[1] - iout[3])/2*1e9
let term2 = (iout[5] - iout[7])/2*1e9
echo "in1_term_na = $&term1"
echo "in2_term_na = $&term2"
.endc
.end
