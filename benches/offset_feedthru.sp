* offset and feedthru (one deck, two benches): trim the offset code at 27 C and 1.2 V with both inputs at zero
* (estimate the LSB from codes 0 and +8, take the nearest code, then the best of it and its neighbours), then
* at the run's temperature and supply: the output at zero inputs (offset.abs_na) and the worst output with one
* input at full scale and the other at zero (feedthru.max_na), in output current. Codes, supply and
* temperature change by alter and option, never by reset (each operating point starts from the last one).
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
option temp=27
set vnow = 1.2
alter VDD dc=1.2
foreach cc 0 8
  let sg = ($cc lt 0)*$vnow
  alter VOSS dc=$&sg
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor(abs($cc)/$dv) - 2*floor(abs($cc)/(2*$dv)))*$vnow
    alter VOS$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set i$cc = $&q
end
let lsb = ($i8 - $i0)/8
set lsbv = $&lsb
if lsb le 0
  echo "error: offset DAC does not move the output up (LSB $&lsb)"
  quit 1
end
let n0 = max(-63, min(63, floor(-$i0/lsb + 0.5)))
set n0v = $&n0
set best = 0
set bestabs = 1
foreach d -1 0 1
  let c = max(-63, min(63, $n0v + $d))
  set cc = $&c
  let sg = ($cc lt 0)*$vnow
  alter VOSS dc=$&sg
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor(abs($cc)/$dv) - 2*floor(abs($cc)/(2*$dv)))*$vnow
    alter VOS$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  op
  let q = abs((v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc])
  if q lt $bestabs
    set bestabs = $&q
    set best = $cc
  end
end
let lsbna = $lsbv*1e9
echo "os_lsb_na = $&lsbna"
echo "os_code = $best"
* ---- at the run's temperature and supply ----
option temp=$trun
set vnow = $vrun
alter VDD dc=$vrun
set cc = $best
  let sg = ($cc lt 0)*$vnow
  alter VOSS dc=$&sg
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor(abs($cc)/$dv) - 2*floor(abs($cc)/(2*$dv)))*$vnow
    alter VOS$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
op
let q = abs((v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc])*1e9
echo "abs_na = $&q"
set worst = 0
foreach a 1 -1
  foreach k 1 2
    alter Vd1 dc=0
    alter Vd2 dc=0
    alter Vd$k dc=$a*0.2
    op
    let q = abs((v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc])*1e9
    let w = max($worst, q)
    set worst = $&w
  end
end
echo "max_na = $worst"
.endc
.end
