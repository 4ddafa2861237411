* tb_inj: hb_inj sink per test step and normal-mode leakage
.include $ROOT/build/netlist/hb_inj.spice
.param s1p=0 s1n=0 s2p=0 s2n=0 tm=1 dx1=0.25 dx2=0.25
VDD vdd 0 {vdd}
VSS vss 0 0
VTM tm 0 {tm*vdd}
V1P s1p 0 {s1p*vdd}
V1N s1n 0 {s1n*vdd}
V2P s2p 0 {s2p*vdd}
V2N s2n 0 {s2n*vdd}

* Stand in for hb_bias's sinks, off in normal mode
IT1 it1 vss {tm*1u}
IT2 it2 vss {tm*1u}
IB1 itb1 vss {tm*2u}
IB2 itb2 vss {tm*2u}

* Hold X1 and X2 at the core's levels below VDD
VX1 x1 0 {vdd-dx1}
VX2 x2 0 {vdd-dx2}
xdut vdd vss tm s1p s1n s2p s2n it1 it2 itb1 itb2 x1 x2 hb_inj

.control
set num_threads=1
set names = ( zero pp pn np nn )
set sign1 = ( 0 1 1 -1 -1 )
set sign2 = ( 0 1 -1 1 -1 )
set worst = 0

* Run every step from X2's highest level (ff_hot) down to X1's lowest (ss_cold)
foreach dx 0.07 0.15 0.25 0.35 0.55 0.75
  alterparam dx1 = $dx
  alterparam dx2 = $dx
  foreach st 1 2 3 4 5
    let a = $sign1[$st]
    let b = $sign2[$st]
    let ap = a gt 0
    let an = a lt 0
    let bp = b gt 0
    let bn = b lt 0
    alterparam s1p = $&ap
    alterparam s1n = $&an
    alterparam s2p = $&bp
    alterparam s2n = $&bn
    reset
    op
    let want1 = 2e-6 + a*1e-6
    let want2 = 2e-6 + b*1e-6
    let i1 = -i(VX1)*1e9
    let i2 = -i(VX2)*1e9
    let e1 = (i1/(want1*1e9) - 1)*100
    let e2 = (i2/(want2*1e9) - 1)*100
    let w = max($worst, max(abs(e1), abs(e2)))
    set worst = $&w
    set name = $names[$st]
    echo "X at VDD - $dx V, step $name: X1 sinks $&i1 nA ($&e1 %), X2 sinks $&i2 nA ($&e2 %)"
    if $dx eq 0.25
      echo "{$name}_x1_na = $&i1"
      echo "{$name}_x1_err_pct = $&e1"
      echo "{$name}_x2_na = $&i2"
      echo "{$name}_x2_err_pct = $&e2"
    end
  end
end
echo "sink_err_pct = $worst"

* Measure normal-mode leakage with TM, the steering lines and hb_bias's sinks off
alterparam tm = 0
alterparam s1p = 0
alterparam s1n = 0
alterparam s2p = 0
alterparam s2n = 0
set leak = 0
foreach dx 0.07 0.25 0.75
  alterparam dx1 = $dx
  alterparam dx2 = $dx
  reset
  op
  let l1 = i(VX1)*1e9
  let l2 = i(VX2)*1e9
  let w = max($leak, max(abs(l1), abs(l2)))
  set leak = $&w
  echo "normal mode, X at VDD - $dx V: X1 $&l1 nA, X2 $&l2 nA"
end
echo "off_leak_na = $leak"
.endc
.end
