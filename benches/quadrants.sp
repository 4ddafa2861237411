* quadrants: untrimmed product at the four corners of the input square, G = 32 and OS = 0
* Prints the worst error against 500 nA with its expected sign, and OUT's distance from its swing limits
* (the headroom of hb_sub's output cascode and of the core's Io1 cascodes).
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.options klu
Vp p 0 0
BD1 d1 0 V='pwl(v(p), 0,0.2, 1,-0.2, 2,-0.2, 3,0.2)'
BD2 d2 0 V='pwl(v(p), 0,0.2, 1,0.2, 2,-0.2, 3,-0.2)'
.control
set num_threads=1
* walk (+,+) (-,+) (-,-) (+,-)
dc Vp 0 3 1
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
let iout = (v(out)-v(vref))/$rlv
let npts = length(iout)
if npts ne 4
  echo "error: the input path stopped after $&npts of 4 points"
  quit 1
end
let expect = vector(4)
let expect[0] = 500e-9
let expect[1] = -500e-9
let expect[2] = 500e-9
let expect[3] = -500e-9
let err = abs(iout - expect)/500e-9*100
let ipp = iout[0]*1e9
let inp = iout[1]*1e9
let inn = iout[2]*1e9
let ipn = iout[3]*1e9
echo "pp_na = $&ipp"
echo "np_na = $&inp"
echo "nn_na = $&inn"
echo "pn_na = $&ipn"
let worst = vecmax(err)
let outmin = vecmin(v(out))
let outmax = vecmax(v(out))
let vdsn = vecmin(v(out) - v(xdut.xsub.b))
let vsdp = vecmin(v(xdut.xcore.d1) - v(out))
let vsdq = vecmin(v(xdut.xcore.d5) - v(out))
let vsdmin = min(vsdp, vsdq)
echo "err_pct = $&worst"
echo "out_min_v = $&outmin"
echo "out_max_v = $&outmax"
echo "vds_out_casc_min_v = $&vdsn"
echo "vsd_io1_casc_min_v = $&vsdmin"
.endc
.end
