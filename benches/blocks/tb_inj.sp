* tb_inj: hb_injector's sink at X1 and X2 for each steering state, and its normal-mode leakage (block bench)
.include $ROOT/build/netlist/hb_inj.spice
.param s1p=0 s1n=0 s2p=0 s2n=0 tm=1
VDD vdd 0 {vdd}
VSS vss 0 0
VTM tm 0 {tm*vdd}
V1P s1p 0 {s1p*vdd}
V1N s1n 0 {s1n*vdd}
V2P s2p 0 {s2p*vdd}
V2N s2n 0 {s2n*vdd}
* hb_bias's test-mode sinks, ideal here
IT1 it1 vss {tm*1u}
IT2 it2 vss {tm*1u}
IB1 itb1 vss {tm*2u}
IB2 itb2 vss {tm*2u}
* X1 and X2 at their quiescent levels in the core
VX1 x1 0 0.45
VX2 x2 0 {vdd-0.22}
xdut vdd vss tm s1p s1n s2p s2n it1 it2 itb1 itb2 x1 x2 hb_inj
.control
set num_threads=1
* worst relative error of the sink against Ib + s*It over the three states of each input
let worst = 0
foreach st 0 1 2
  if $st = 1
    alterparam s1p = 1
    alterparam s1n = 0
    alterparam s2p = 1
    alterparam s2n = 0
  end
  if $st = 2
    alterparam s1p = 0
    alterparam s1n = 1
    alterparam s2p = 0
    alterparam s2n = 1
  end
  reset
  op
  let s = 0
  if $st = 1
    let s = 1
  end
  if $st = 2
    let s = -1
  end
  let want = 2e-6 + s*1e-6
  let e1 = abs(-i(VX1)/want - 1)*100
  let e2 = abs(-i(VX2)/want - 1)*100
  let worst = max(worst, max(e1, e2))
end
echo "sink_err_pct = $&worst"
alterparam tm = 0
alterparam s1p = 0
alterparam s1n = 0
alterparam s2p = 0
alterparam s2n = 0
reset
op
let leak = max(abs(i(VX1)), abs(i(VX2)))*1e9
echo "off_leak_na = $&leak"
.endc
.end
