* quadrants: untrimmed product at the four corners of the input square (G = 32, OS = 0), against 500 nA with
* its expected sign; also OUT's distance from its swing limits (the output cascodes' headroom).
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.control
set num_threads=1
* vectors die with their plot: running figures are kept in shell variables
op
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
set worst = 0
set outmin = 10
set outmax = -10
set vdsn = 10
set vsdp = 10
foreach a 1 -1
  foreach b 1 -1
    alter Vd1 dc = $a*0.2
    alter Vd2 dc = $b*0.2
    op
    let iout = (v(out) - v(vref))/$rlv
    let err = abs(iout - $a*$b*500e-9)/500e-9*100
    let w = max($worst, err)
    set worst = $&w
    let t1 = min($outmin, v(out))
    set outmin = $&t1
    let t2 = max($outmax, v(out))
    set outmax = $&t2
    * headroom: VDS of hb_sub's output cascode, VSD of the core's Io1 cascodes
    let t3 = min($vdsn, v(out) - v(xdut.xsub.b))
    set vdsn = $&t3
    let t4 = min($vsdp, min(v(xdut.xcore.d1), v(xdut.xcore.d5)) - v(out))
    set vsdp = $&t4
    let ina = iout*1e9
    echo "quadrant ($a,$b): Iout $&ina nA"
  end
end
echo "err_pct = $worst"
echo "out_min_v = $outmin"
echo "out_max_v = $outmax"
echo "vds_out_casc_min_v = $vdsn"
echo "vsd_io1_casc_min_v = $vsdp"
.endc
.end
