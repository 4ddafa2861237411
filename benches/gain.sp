* gain: trim the gain code at 27 C and 1.2 V (successive approximation on K, then the nearer of two codes),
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
option temp=27
set vnow = 1.2
alter VDD dc=1.2
set cur = 0
foreach bit 32 16 8 4 2 1 0
  let c = $cur + $bit
  if $bit = 0
    let c = min($cur + 1, 63)
  end
  set code = $&c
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
  if $bit gt 0
    * gain falls as the code rises: keep the bit while K is still above nominal
    if k gt $knom
      set cur = $code
    end
  else
    set knext = $&k
  end
end
set code = $cur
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
let kc = ($ipp - $ipn - $inp + $inn)/0.16
let e1 = abs(kc/$knom - 1)
let e2 = abs($knext/$knom - 1)
set gtrim = $cur
if e2 lt e1
  let c = min($cur + 1, 63)
  set gtrim = $&c
end
let st = abs($knext/kc - 1)*100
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
