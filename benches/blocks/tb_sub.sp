* tb_sub: hb_sub operating point, copy over OUT and Io2, delay, loop margin and start-up (block bench)
.include $ROOT/build/netlist/hb_sub.spice
* make loops' bench-only copy of the schematic, opened at G from its loads (Mn1's gates, Rd, Cc) with a
* Tian pair Vloop_LG, Iloop_LG; probe_dg_mv below compares its G with the cell under test
.include $ROOT/build/loop/hb_sub_loop.spice
.param iin=4u vout=0.5 vcnv=0.5

* Drive the cell with Io2 from an ideal source (the core's cascodes are high-impedance), AC 1 for the delay;
* CIO2 stands for the core's two output drains and the wire
VDD vdd 0 {vdd}
VSS vss 0 0
IIN vdd io2 dc {iin} ac 1
CIO2 io2 0 30f
VCN vcn 0 {vcnv}
VOUT out 0 {vout}
xdut vdd vss io2 out vcn hb_sub

* Probe the loop in bench-only copies cut at the amplifier's output G: one with OUT held at 0.5 V, one
* with OUT near 0.28 V on R_L and 1 pF, where the output cascode is in triode
VDDP vddp 0 {vdd}
IINP1 vddp io2p1 dc {iin}
CIO2P1 io2p1 0 30f
VOUTP1 outp1 0 0.5
xp1 vddp vss io2p1 outp1 vcn hb_sub_loop
IINP2 vddp io2p2 dc {iin}
CIO2P2 io2p2 0 30f
IIO1P2 vddp outp2 dc 3.45u
RLP2 outp2 vrefp2 400k
VREFP2 vrefp2 0 0.5
CLP2 outp2 0 1p
xp2 vddp vss io2p2 outp2 vcn hb_sub_loop

* Ramp the supply, Io2 and Io1 from zero in 10 us for the start-up, with OUT on R_L and 1 pF
VDDS vdds 0 pwl(0 0 10u {vdd})
IINS vdds io2s pwl(0 0 10u 4u)
CIO2S io2s 0 30f
IIO1S vdds outs pwl(0 0 10u 4u)
RLS outs vrefs 300k
VREFS vrefs 0 0.5
CLS outs 0 1p
xsu vdds vss io2s outs vcn hb_sub


.control
set num_threads=1

* Print the operating point; the input device's drain is IO2 itself, so va_v repeats it
op
let vio2 = v(io2)
let vbb = v(xdut.b)
let vgg = v(xdut.g)
let ratio = -i(VOUT)/4e-6
let idd = (-i(VDD) - 4e-6)*1e6
let dg = (v(xp1.g) - v(xdut.g))*1e3
echo "vio2_v = $&vio2"
echo "va_v = $&vio2"
echo "vb_v = $&vbb"
echo "vg_v = $&vgg"
echo "ratio = $&ratio"
echo "idd_ua = $&idd"
echo "probe_dg_mv = $&dg"

* Sweep OUT: the floor is where the copy falls 1% below its value at 0.5 V (index 100 of the sweep)
dc VOUT 0 0.8 0.005
let iref = i(VOUT)[100]
let rel = i(VOUT)/iref
meas dc floor_v when rel=0.99 rise=1
let r028 = (i(VOUT)[56]/iref-1)*100
let r03 = (i(VOUT)[60]/iref-1)*100
let r07 = (i(VOUT)[140]/iref-1)*100
echo "copy_028_pct = $&r028"
echo "copy_03_pct = $&r03"
echo "copy_07_pct = $&r07"

* Step Io2 to the ends of its range at OUT = 0.5 V
alter IIN dc=2u
op
let cpy = (-i(VOUT)/2e-6 - 1)*100
echo "copy_2ua_pct = $&cpy"
alter IIN dc=6u
op
let cpy = (-i(VOUT)/6e-6 - 1)*100
echo "copy_6ua_pct = $&cpy"
alter IIN dc=4u

* Measure the copy's delay at 100 kHz and 1 MHz: tau = -phase/omega
ac dec 20 10k 10meg
let tau = -cph(-vout#branch)/(2*pi*frequency)*1e9
meas ac tau1 find tau at=100k
meas ac tau2 find tau at=1meg
echo "delay_100k_ns = $&tau1"
echo "delay_1m_ns = $&tau2"

* Inject at the cut by Tian's method at Io2 = 2, 4 and 6 uA (OUT at 0.5 V) and at OUT = 0.28 V;
* the margin is 180 degrees less the wrapped phase at the unity crossing
set worst = 360
foreach case 1 2 3 4
  set vl = v.xp1.vloop_lg
  set il = i.xp1.iloop_lg
  set gn = xp1.lg
  if $case = 1
    alter IINP1 dc=2u
  end
  if $case = 2
    alter IINP1 dc=4u
  end
  if $case = 3
    alter IINP1 dc=6u
  end
  if $case = 4
    set vl = v.xp2.vloop_lg
    set il = i.xp2.iloop_lg
    set gn = xp2.lg
  end
  alter $vl acmag=1
  ac dec 40 10k 1g
  let v1 = v($gn)
  let i1 = i($vl)
  set first = $curplot
  alter $vl acmag=0
  alter $il acmag=1
  ac dec 40 10k 1g
  alter $il acmag=0
  let v2 = v($gn)
  let i2 = i($vl)
  let dd = 2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2
  let tl = -1/(1 - 1/dd)
  let tdb = db(tl)
  let tph = 180/pi*ph(tl)
  meas ac fc when tdb=0 fall=last
  meas ac phc find tph at=fc
  let pm = 180 - abs(phc)
  let fck = fc/1e6
  echo "loop_pm_case$case = $&pm"
  echo "loop_fc_case$case = $&fck"
  let w = min($worst, pm)
  set worst = $&w
end
echo "loop_pm_deg = $worst"

* Start from a dead supply: settled once OUT stays within 3 mV (10 nA on R_L) of its final value
tran 20n 60u uic
meas tran vfin find v(outs) at=59u
let err = abs(v(outs) - vfin)
meas tran tset when err=3m fall=last
let tsu = tset*1e6
echo "startup_us = $&tsu"
.endc
.end
