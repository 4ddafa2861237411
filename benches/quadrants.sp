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
* walk (+,+) (-,+) (-,-) (+,-) with a point halfway between
dc Vp 0 3 0.5
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
let ipath = (v(out)-v(vref))/$rlv
let npts = length(ipath)
if npts ne 7
  echo "error: the input path stopped after $&npts of 7 points"
  quit 1
end
let iout = vector(4)
let iout[0] = ipath[0]
let iout[1] = ipath[2]
let iout[2] = ipath[4]
let iout[3] = ipath[6]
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
* the halfway points lie inside the square, so the extremes and headroom over the path are those of the corners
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
