* nonlin: DC sweep of both inputs over a 9 x 9 grid, each over the larger of +-Vfs and +-1 uA * R_deg, with R_deg
* read from the same run (so a high-resistance corner still reaches full current). The post script fits
* a + b*x + c*y + d*x*y in the input currents and prints the peak residual in % of full scale. The planned
* grid size goes to nonlin_grid.dat; the post script refuses any other grid and reads the reach from the data.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.options klu

* inputs walk the 9 x 9 grid row by row, each row in the other direction, so every point starts from the
* last: p = 0 to 80, row r = floor(p/9) steps input 2, and input 1 runs up on even rows and down on odd ones
Vp p 0 0
Vm1 m1 0 0.2
Vm2 m2 0 0.2
BD1 d1 0 V='v(m1)*(-1 + 0.25*((floor((v(p)+0.5)/9) - 2*floor(floor((v(p)+0.5)/9)/2)) > 0.5 ? 8 - (v(p) - 9*floor((v(p)+0.5)/9)) : v(p) - 9*floor((v(p)+0.5)/9)))'
BD2 d2 0 V='v(m2)*(-1 + 0.25*floor((v(p)+0.5)/9))'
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

* plan the grid, as the path above
let n1 = 9
let n2 = 9
wrdata nonlin_grid.dat n1 n2
alter Vm1 dc=$vm1v
alter Vm2 dc=$vm2v

* sweep both inputs along the path
dc Vp 0 80 1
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
