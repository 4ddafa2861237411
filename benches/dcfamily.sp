* dcfamily: the datasheet's DC family. Input 1 swept over +-Vfs; input 2 stepped through the voltages that
* give Iin2 = -0.25, -0.125, 0, 0.125, 0.25 uA with R_deg of this run. Written to dcfamily.dat for the plot;
* prints the worst departure from the ideal Iin1*Iin2/Ib (Ib = 2 uA) of the family, in nA.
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
set rlv = $&rl
set rd1v = $&rd1
set rd2v = $&rd2
let v2s = 0.125e-6*rd2
let v2m = -0.25e-6*rd2
let v2x = 0.25e-6*rd2 + 1e-9
dc Vd1 -0.2 0.2 0.01 Vd2 $&v2m $&v2x $&v2s
let iin1 = v(d1)/$rd1v
let iin2 = v(d2)/$rd2v
let iout = (v(out)-v(vref))/$rlv
wrdata dcfamily.dat iin1 iin2 iout
let dev = abs(iout - iin1*iin2/2e-6)
let worst = vecmax(dev)*1e9
echo "max_dev_na = $&worst"
.endc
.end
