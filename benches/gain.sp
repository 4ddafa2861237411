* gain: trim the gain code at 27 C and 1.2 V (the DAC law's prediction from K at G = 32, then the nearer of
* it and its neighbour toward nominal),
* then K from the four corners of the input square at the run's supply and temperature.
* K = (I(+,+) - I(+,-) - I(-,+) + I(-,-)) / (4 Vfs^2), nominal 12.5 uA/V^2 (500 nA at Vfs = 200 mV on each).
* gain.err_pct is K's error after the trim; gain.untrimmed_pct the error at the middle code G = 32.
* Codes, supply and temperature change by alter and option, never by reset, so every operating point starts
* from the last one (a reset restarts from nothing and can lose the bias loops' solution).
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.control
set num_threads=1
op
let tr = v(tnode)
set trun = $&tr
let vr = v(vdnode)
set vrun = $&vr
set knom = 12.5e-6
* ---- trim at 27 C, 1.2 V ----
* K at the middle code, then the code that the DAC's law r = 0.65*2.37^(G/63) predicts (gain goes as 1/r),
* then its neighbour toward nominal; the nearer of the two is the trim. Three codes measured, not a search of 64.
option temp=27
set vnow = 1.2
alter VDD dc=1.2
set code = 32
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor($code/$dv) - 2*floor($code/(2*$dv)))*$vnow
    alter VG$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  alter Vd1 dc=0.2
  alter Vd2 dc=0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set ipp = $&q
  alter Vd2 dc=-0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set ipn = $&q
  alter Vd1 dc=-0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set inn = $&q
  alter Vd2 dc=0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set inp = $&q
  let k32 = ($ipp - $ipn - $inp + $inn)/0.16
let g0 = max(0, min(63, floor(32 + 63*ln(k32/$knom)/ln(2.37) + 0.5)))
set code = $&g0
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor($code/$dv) - 2*floor($code/(2*$dv)))*$vnow
    alter VG$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  alter Vd1 dc=0.2
  alter Vd2 dc=0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set ipp = $&q
  alter Vd2 dc=-0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set ipn = $&q
  alter Vd1 dc=-0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set inn = $&q
  alter Vd2 dc=0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set inp = $&q
let ka = ($ipp - $ipn - $inp + $inn)/0.16
set ga = $code
set kav = $&ka
* the neighbour toward nominal: gain falls as the code rises
let g1 = $ga - 1
if ka gt $knom
  let g1 = $ga + 1
end
let g1 = max(0, min(63, g1))
set code = $&g1
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor($code/$dv) - 2*floor($code/(2*$dv)))*$vnow
    alter VG$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  alter Vd1 dc=0.2
  alter Vd2 dc=0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set ipp = $&q
  alter Vd2 dc=-0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set ipn = $&q
  alter Vd1 dc=-0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set inn = $&q
  alter Vd2 dc=0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set inp = $&q
let kbb = ($ipp - $ipn - $inp + $inn)/0.16
set gb = $code
let e1 = abs($kav/$knom - 1)
let e2 = abs(kbb/$knom - 1)
set gtrim = $ga
if e2 lt e1
  set gtrim = $gb
end
let st = abs(kbb/$kav - 1)*100
echo "code = $gtrim"
echo "step_pct = $&st"
* ---- K at the run's temperature and supply: trimmed, then untrimmed ----
option temp=$trun
set vnow = $vrun
alter VDD dc=$vrun
foreach g $gtrim 32
  set code = $g
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor($code/$dv) - 2*floor($code/(2*$dv)))*$vnow
    alter VG$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  alter Vd1 dc=0.2
  alter Vd2 dc=0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set ipp = $&q
  alter Vd2 dc=-0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set ipn = $&q
  alter Vd1 dc=-0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set inn = $&q
  alter Vd2 dc=0.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set inp = $&q
  let k = ($ipp - $ipn - $inp + $inn)/0.16
  let e = (k/$knom - 1)*100
  if $g = $gtrim
    set errt = $&e
  else
    set erru = $&e
  end
end
echo "err_pct = $errt"
echo "untrimmed_pct = $erru"
.endc
.end
