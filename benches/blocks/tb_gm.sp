* tb_gm: block bench of hb_gm, the gm-boosted degenerated transconductor
* One hb_gm (xdut): TAIL sunk by an ideal 2 uA source, X held at 0.5 V (and 0.85 V), each input pin driven
* through 10 kohm from VCM_IN = 0.6 V +- Vid/2. Four bench-only loop-probe copies (xla1, xlb1, xla2, xlb2) of the
* same netlist, with the boost loop high-impedance nodes D1 and D2 split at the shunt/mirror gates, give each
* loop's gain by Middlebrook's two-injection method (voltage then current, one copy each); the copies also carry
* a 0 V sense source in series with RD1, so R_deg is measured in the same run.
.include build/netlist/hb_gm.spice

* ---- bench-only loop-probe copy, generated from build/netlist/hb_gm.spice (keep in step with cells/hb_gm.sch) --
.subckt hb_gm_lp VDD VSS INP INN X TAIL TM LA1 LB1 LA2 LB2 S1 RSB
XMPD1 PD TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPD2 PD TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPD3 PD TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPD4 PD TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPC TAIL CMS PD VDD sg13_lv_pmos w=80u l=1u ng=8 m=1
XMPA1 E1 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPA2 E1 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPA3 E1 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPA4 E1 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPA5 E1 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XM1 E1 INP S1 VSS sg13_lv_nmos w=240u l=1u ng=24 m=1
XMCG1 LA1 CMS E1 VDD sg13_lv_pmos w=20u l=1u ng=2 m=1
XMNF1 LA1 VN VSS VSS sg13_lv_nmos w=4u l=16u ng=1 m=1
XM3 N3 LB1 VSS VSS sg13_lv_nmos w=16u l=10u ng=2 m=1
XMC3 S1 G3 N3 VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
XMR3 G3 N3 VSS VSS sg13_lv_nmos w=3u l=4u ng=1 m=1
XMPR3 G3 TAIL VDD VDD sg13_lv_pmos w=4u l=16u ng=1 m=1
XMPB1 E2 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPB2 E2 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPB3 E2 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPB4 E2 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMPB5 E2 TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XM2 E2 INN S2 VSS sg13_lv_nmos w=240u l=1u ng=24 m=1
XMCG2 LA2 CMS E2 VDD sg13_lv_pmos w=20u l=1u ng=2 m=1
XMNF2 LA2 VN VSS VSS sg13_lv_nmos w=4u l=16u ng=1 m=1
XM4 N4 LB2 VSS VSS sg13_lv_nmos w=16u l=10u ng=2 m=1
XMC4 S2 G4 N4 VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
XMR4 G4 N4 VSS VSS sg13_lv_nmos w=3u l=4u ng=1 m=1
XMPR4 G4 TAIL VDD VDD sg13_lv_pmos w=4u l=16u ng=1 m=1
XM5 N5 LB2 VSS VSS sg13_lv_nmos w=16u l=10u ng=2 m=1
XMC5X X GX N5 VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
XMR5 GX N5 VSS VSS sg13_lv_nmos w=3u l=4u ng=1 m=1
XMPR5 GX TAIL VDD VDD sg13_lv_pmos w=4u l=16u ng=1 m=1
XM6 VSS LB1 VSS VSS sg13_lv_nmos w=16u l=10u ng=2 m=1
XMC5D VDD TM N5 VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
XMPU VN TAIL VDD VDD sg13_lv_pmos w=8u l=16u ng=1 m=1
XMNB VN VN VSS VSS sg13_lv_nmos w=4u l=16u ng=1 m=1
XMS2 GX TM VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XRD1 RSB CMS VSS rppd w=1e-6 l=396e-6 m=1 b=0
XRD2 CMS S2 VSS rppd w=1e-6 l=396e-6 m=1 b=0
XCW1 S1 VSS cparasitic C=25f
XCW2 S2 VSS cparasitic C=25f
XCW3 CMS VSS cparasitic C=20f
XCW4 E1 VSS cparasitic C=5f
XCW5 E2 VSS cparasitic C=5f
XCW6 LA1 VSS cparasitic C=5f
XCW7 LA2 VSS cparasitic C=5f
XCW8 N3 VSS cparasitic C=3f
XCW9 N4 VSS cparasitic C=3f
XCW10 N5 VSS cparasitic C=3f
XCW11 PD VSS cparasitic C=5f
XCW12 VN VSS cparasitic C=5f
XCW13 GX VSS cparasitic C=2f
XCW14 G3 VSS cparasitic C=2f
XCW15 G4 VSS cparasitic C=2f
XCW16 TAIL VSS cparasitic C=10f
.ends hb_gm_lp

.param vcmin=0.6 ib=2u rin=10k
Vdd vdd 0 {vdd}
Vcm cm 0 {vcmin}
Vd dp 0 0 ac 1
Bp inp_s 0 v=v(cm)+v(dp)/2
Bn inn_s 0 v=v(cm)-v(dp)/2
Rp inp_s inp {rin}
Rn inn_s inn {rin}
Vtm tm 0 0
Itail tail 0 {ib}
Vx x 0 0.5
xdut vdd 0 inp inn x tail tm hb_gm
* two more instances at Vid = +-5 mV for the common-mode window (Gm from one sweep)
Bwpp wpp_s 0 v=v(cm)+(v(dp)+0.005)/2
Bwpn wpn_s 0 v=v(cm)-(v(dp)+0.005)/2
Bwnp wnp_s 0 v=v(cm)+(v(dp)-0.005)/2
Bwnn wnn_s 0 v=v(cm)-(v(dp)-0.005)/2
Rwpp wpp_s wpp {rin}
Rwpn wpn_s wpn {rin}
Rwnp wnp_s wnp {rin}
Rwnn wnn_s wnn {rin}
Vdd3 vdd3 0 {vdd}
Itwp twp 0 {ib}
Itwn twn 0 {ib}
Vxwp xwp 0 0.5
Vxwn xwn 0 0.5
xwp vdd3 0 wpp wpn xwp twp tm hb_gm
xwn vdd3 0 wnp wnn xwn twn tm hb_gm

* loop-probe copies: own supply, tail, X source and input resistors (from the same ideal drive)
Vdd2 vdd2 0 {vdd}
Vx2 x2 0 0.5
Itla1 tla1 0 {ib}
Itlb1 tlb1 0 {ib}
Itla2 tla2 0 {ib}
Itlb2 tlb2 0 {ib}
* loop 1 (INP side, node D1)
Rpla1 inp_s ipla1 {rin}
Rnla1 inn_s inla1 {rin}
xla1 vdd2 0 ipla1 inla1 x2 tla1 tm a1a a1b a1c a1c a1s a1r hb_gm_lp
Vza1 a1b a1a dc 0 ac 1
Vca1 a1s a1r 0
Rplb1 inp_s iplb1 {rin}
Rnlb1 inn_s inlb1 {rin}
xlb1 vdd2 0 iplb1 inlb1 x2 tlb1 tm b1a b1b b1c b1c b1s b1r hb_gm_lp
Vzb1 b1b b1a dc 0 ac 0
Izb1 0 b1a dc 0 ac 1
Vcb1 b1s b1r 0
* loop 2 (INN side, node D2, which also drives the output mirror)
Rpla2 inp_s ipla2 {rin}
Rnla2 inn_s inla2 {rin}
xla2 vdd2 0 ipla2 inla2 x2 tla2 tm a2c a2c a2a a2b a2s a2r hb_gm_lp
Vza2 a2b a2a dc 0 ac 1
Vca2 a2s a2r 0
Rplb2 inp_s iplb2 {rin}
Rnlb2 inn_s inlb2 {rin}
xlb2 vdd2 0 iplb2 inlb2 x2 tlb2 tm b2c b2c b2a b2b b2s b2r hb_gm_lp
Vzb2 b2b b2a dc 0 ac 0
Izb2 0 b2a dc 0 ac 1
Vcb2 b2s b2r 0

.control
set num_threads=1
set wr_singlescale
let fs = 1e-6
* ---------------- operating point, Vid = 0 ----------------
op
let i0 = -i(vx)
let ivdd = -i(vdd)
let v = i0*1e6
echo "tb_gm.ix0_ua = $&v"
let v = (i0/2e-6-1)*100
echo "tb_gm.ix0_err_pct = $&v"
let v = ivdd*1e6
echo "tb_gm.ivdd_ua = $&v"
let v = (ivdd-2e-6)*1e6
echo "tb_gm.ivdd_own_ua = $&v"
* the four loop-probe copies must sit at the cell's operating point (a stale copy shows here)
let v = abs(-i(vx2)/4-i0)*1e9
echo "tb_gm.lp_copy_diff_na = $&v"
let v = v(xdut.s1)
echo "tb_gm.op_s1_v = $&v"
let v = v(xdut.e1)
echo "tb_gm.op_e1_v = $&v"
let v = v(xdut.d2)
echo "tb_gm.op_d2_v = $&v"
let v = v(xdut.n4)
echo "tb_gm.op_n4_v = $&v"
let v = v(xdut.n5)
echo "tb_gm.op_n5_v = $&v"
let v = v(tail)
echo "tb_gm.op_tail_v = $&v"
let v = v(xdut.vn)
echo "tb_gm.op_vn_v = $&v"
let v = v(vdd)-v(xdut.e1)
echo "tb_gm.op_vsd_units_v = $&v"

* ---------------- transfer at X = 0.5 V: Gm, R_deg, tracking ----------------
dc vd -0.25 0.25 0.0025
let ix = -i(vx)
let gmv = deriv(ix)
meas dc gm0 find gmv at=0
let rv = (v(a1s)-v(xla1.s2))/i(vca1)
meas dc rdeg find rv at=0.1
let trk = deriv(v(xdut.s1)-v(xdut.s2))
meas dc track0 find trk at=0
let v = gm0*1e6
echo "tb_gm.gm_us = $&v"
let v = rdeg/1e3
echo "tb_gm.rdeg_kohm = $&v"
let v = (gm0*rdeg-1)*100
echo "tb_gm.gm_err_pct = $&v"
echo "tb_gm.track = $&track0"
meas dc ixp200 find ix at=0.2
meas dc ixm200 find ix at=-0.2
let v = (ixp200-ixm200)*1e6
echo "tb_gm.ix_span_fs_ua = $&v"
* ---------------- linearity: peak deviation from the least-squares line, % of 1 uA ----------------
dc vd -0.125 0.125 0.0025
let xx = v(dp)
let yy = -i(vx)
let mx = mean(xx)
let my = mean(yy)
let bb = mean((xx-mx)*(yy-my))/mean((xx-mx)*(xx-mx))
let rr = abs(yy-my-bb*(xx-mx))
let v = vecmax(rr)/fs*100
echo "tb_gm.lin125_pct = $&v"
dc vd -0.2 0.2 0.0025
let xx = v(dp)
let yy = -i(vx)
let mx = mean(xx)
let my = mean(yy)
let bb = mean((xx-mx)*(yy-my))/mean((xx-mx)*(xx-mx))
let rr = abs(yy-my-bb*(xx-mx))
let v = vecmax(rr)/fs*100
echo "tb_gm.lin_pct = $&v"
* ---------------- X = 0.85 V ----------------
alter vx dc = 0.85
dc vd -0.05 0.05 0.0025
let ix = -i(vx)
let gmv = deriv(ix)
meas dc gm085 find gmv at=0
let v = gm085*1e6
echo "tb_gm.gm_x085_us = $&v"
alter vx dc = 0.5
* ---------------- output dependence on X, 0.3 V to 1.0 V ----------------
set xdep = 0
foreach vid -0.2 0 0.2
  alter vd dc = $vid
  dc vx 0.3 1.0 0.01
  let ix = -i(vx)
  meas dc ia find ix at=0.3
  meas dc ib find ix at=1.0
  let dd = abs(ib-ia)/abs(ia)*100
  echo "tb_gm.x_dep_pct_vid$vid = $&dd"
  if dd > $xdep
    set xdep = "$&dd"
  end
end
echo "tb_gm.x_dep_pct = $xdep"
alter vd dc = 0
* ---------------- input common-mode window: Gm within 1% of its value at 0.6 V ----------------
dc vcm 0.6 0.1 -0.0025
let wlo = 0.1
let gw = (i(vxwn)-i(vxwp))/0.01
let dv = abs(gw/gw[0]-1)
meas dc wlo find v(cm) when dv=0.01 cross=1
echo "tb_gm.win_lo_v = $&wlo"
dc vcm 0.6 1.1 0.0025
let whi = 1.1
let gw = (i(vxwn)-i(vxwp))/0.01
let dv = abs(gw/gw[0]-1)
meas dc whi find v(cm) when dv=0.01 cross=1
echo "tb_gm.win_hi_v = $&whi"
* ---------------- small-signal bandwidth of I(X) against Vid ----------------
ac dec 20 1k 200Meg
let ixa = mag(i(vx))
let ixdb = db(ixa/ixa[0])
meas ac f3db when ixdb=-3 fall=1
let v = f3db/1e6
echo "tb_gm.f3db_mhz = $&v"
* ---------------- boost-loop phase margin, Vid = -200, 0, +200 mV ----------------
alter vd ac = 0
set pmw = 360
let ugfmin = 1e12
foreach vid -0.2 0 0.2
  alter vd dc = $vid
  ac dec 40 1k 1G
  let tv1 = -v(a1a)/v(a1b)
  let ib1 = -i(vzb1)
  let ti1 = (1-ib1)/ib1
  let t1 = (tv1*ti1-1)/(tv1+ti1+2)
  let tv2 = -v(a2a)/v(a2b)
  let ib2 = -i(vzb2)
  let ti2 = (1-ib2)/ib2
  let t2 = (tv2*ti2-1)/(tv2+ti2+2)
  let m1 = mag(t1)
  let m2 = mag(t2)
  let p1 = 180/pi*cph(t1)
  let p2 = 180/pi*cph(t2)
  meas ac ugf1 when m1=1 fall=1
  meas ac ph1 find p1 at=ugf1
  meas ac ugf2 when m2=1 fall=1
  meas ac ph2 find p2 at=ugf2
  let t01 = db(m1[0])
  let t02 = db(m2[0])
  let pm1 = 180+ph1
  let pm2 = 180+ph2
  let u1 = ugf1/1e6
  let u2 = ugf2/1e6
  echo "tb_gm.loop1_dc_db_vid$vid = $&t01"
  echo "tb_gm.loop1_ugf_mhz_vid$vid = $&u1"
  echo "tb_gm.loop1_pm_deg_vid$vid = $&pm1"
  echo "tb_gm.loop2_dc_db_vid$vid = $&t02"
  echo "tb_gm.loop2_ugf_mhz_vid$vid = $&u2"
  echo "tb_gm.loop2_pm_deg_vid$vid = $&pm2"
  if pm1 < $pmw
    set pmw = "$&pm1"
  end
  if pm2 < $pmw
    set pmw = "$&pm2"
  end
end
echo "tb_gm.pm_deg = $pmw"
alter vd dc = 0
alter vd ac = 1
* ---------------- test mode: output steered to VDD ----------------
op
let vtmh = v(vdd)
alter vtm dc = $&vtmh
op
let v = abs(i(vx))*1e9
echo "tb_gm.tm_ix_off_na = $&v"
let v = -i(vdd)*1e6
echo "tb_gm.tm_ivdd_ua = $&v"
.endc
.end
