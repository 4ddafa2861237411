* nonlin: 2-D DC sweep of both inputs (9 x 9), each over the larger of +-Vfs and +-1 uA * R_deg, with R_deg
* read from the same run (so a high-resistance corner still reaches full current). The post script fits
* a + b*x + c*y + d*x*y in the input currents and prints the peak residual in % of full scale.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.control
set num_threads=1
op
let rl = @n.xdut.xrl.nr1[r_dc]
let rd1 = @n.xdut.xgm1.xrd1.nr1[r_dc] + @n.xdut.xgm1.xrd2.nr1[r_dc]
let rd2 = @n.xdut.xgm2.xrd1.nr1[r_dc] + @n.xdut.xgm2.xrd2.nr1[r_dc]
let vm1 = max(0.2, 1e-6*rd1)
let vm2 = max(0.2, 1e-6*rd2)
set rlv = $&rl
set rd1v = $&rd1
set rd2v = $&rd2
set vm1v = $&vm1
set vm2v = $&vm2
let st1 = vm1/4
let st2 = vm2/4
let n1 = -vm1
let n2 = -vm2
dc Vd1 $&n1 $&vm1 $&st1 Vd2 $&n2 $&vm2 $&st2
let iin1 = v(d1)/$rd1v
let iin2 = v(d2)/$rd2v
let iout = (v(out) - v(vref))/$rlv
wrdata nonlin.dat iin1 iin2 iout
let xfs = iin1*0 + $vm1v/$rd1v
let yfs = iin1*0 + $vm2v/$rd2v
wrdata nonlin_fs.dat xfs yfs
let rk = $rd1v/1000
echo "rdeg1_kohm = $&rk"
let rlk = $rlv/1000
echo "rl_kohm = $&rlk"
.endc
.end
