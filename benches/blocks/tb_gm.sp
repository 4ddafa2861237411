* tb_gm: block bench of hb_gm, the gm-boosted degenerated transconductor
* xdut: TAIL sunk by an ideal 2 uA, X held at 0.5 V (0.85 V and a 0.3 to 1.0 V sweep later), each input pin driven
* through 10 kohm from VCM_IN = 0.6 V +- Vid/2. xwp, xwn: the same at Vid = +5 mV and -5 mV on their own common mode
* cmw (temperature drift of Gm and of the source tracking; the window is tb_gm_window's). Loop probes: four copies, two per
* boost loop, opened at the shunt gate (loop 1: M3's gate, LB1, driven from D1; loop 2: M4's gate, LB2, driven from
* D2), one with the series voltage injection and one with the shunt current injection of Tian's method, each with
* its own input resistors (a shared input node couples the copies through the input devices' gate capacitance).
* xm1, xm2: macro-like loads, X not held by a source: TAIL from a regulated-cascode NMOS mirror as in hb_bias; X1-like
* (xm1): the core's PMOS cascode drain with 1.35 pF to VDD and a PMOS follower (gate X1, source and well BX) that
* holds X1 through the well of the 560u/1.25u copy; X2-like (xm2): a 560u/1.25u PMOS diode from VDD.
.include build/netlist/hb_gm.spice

* ---- loop-probe copies: made by `make loops` (tools/loopcut.py, cell hb_gm, device XM3 or XM4, terminal 1)
* ---- from the schematic's netlist; lp_copy_diff_na and lp_copy_diff_mv check that they sit at the cell's operating point.
.include $ROOT/build/loop/hb_gm_cut_LB1.spice
.include $ROOT/build/loop/hb_gm_cut_LB2.spice

.param vcmin=0.6 ib=2u rin=10k
* ---------------- DUT: TAIL sunk by an ideal 2 uA, X held at 0.5 V (0.85 V later) ----------------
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
* ---------------- xwp, xwn: Vid = +5 mV and -5 mV on their own common mode cmw ----------------
Vcmw cmw 0 {vcmin}
Bwpp wpp_s 0 v=v(cmw)+0.0025
Bwpn wpn_s 0 v=v(cmw)-0.0025
Bwnp wnp_s 0 v=v(cmw)-0.0025
Bwnn wnn_s 0 v=v(cmw)+0.0025
Rwpp wpp_s wpp {rin}
Rwpn wpn_s wpn {rin}
Rwnp wnp_s wnp {rin}
Rwnn wnn_s wnn {rin}
Vdd3 vdd3 0 {vdd}
* the copies' tails are mirror outputs, as hb_bias gives them: with ideal sinks their TAIL could be pulled
* below VSS while an operating point was sought, which stalled the input sweeps at ss_cold
XMtwp twp rfd 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=6
XMtwn twn rfd 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=6
Vxwp xwp 0 0.5
Vxwn xwn 0 0.5
xwp vdd3 0 wpp wpn xwp twp tm hb_gm
xwn vdd3 0 wnp wnn xwn twn tm hb_gm
* ---------------- loop probes (Tian): loop 1 cut at M3's gate (LB1), loop 2 at M4's gate (LB2) ----------------
Vdd2 vdd2 0 {vdd}
Vx2 x2 0 0.5
Rpl1v inp_s ipl1v {rin}
Rnl1v inn_s inl1v {rin}
xl1v vdd2 0 ipl1v inl1v x2 tl1v tm la1v lb1v hb_gm_cut_LB1
Vi1v lb1v la1v dc 0 ac 1
Itl1v tl1v 0 {ib}
Rpl1i inp_s ipl1i {rin}
Rnl1i inn_s inl1i {rin}
xl1i vdd2 0 ipl1i inl1i x2 tl1i tm la1i lb1i hb_gm_cut_LB1
Vi1i lb1i la1i dc 0 ac 0
Ii1i 0 lb1i dc 0 ac 1
Itl1i tl1i 0 {ib}
Rpl2v inp_s ipl2v {rin}
Rnl2v inn_s inl2v {rin}
xl2v vdd2 0 ipl2v inl2v x2 tl2v tm la2v lb2v hb_gm_cut_LB2
Vi2v lb2v la2v dc 0 ac 1
Itl2v tl2v 0 {ib}
Rpl2i inp_s ipl2i {rin}
Rnl2i inn_s inl2i {rin}
xl2i vdd2 0 ipl2i inl2i x2 tl2i tm la2i lb2i hb_gm_cut_LB2
Vi2i lb2i la2i dc 0 ac 0
Ii2i 0 lb2i dc 0 ac 1
Itl2i tl2i 0 {ib}
* ---------------- macro-like loads: X not held by a source ----------------
* TAIL from a regulated-cascode NMOS mirror (as in hb_bias); X1-like: the core's PMOS cascode drain with
* 1.35 pF to VDD, whose level a PMOS follower (gate X1, source and well BX) holds through the copy's well;
* X2-like: a 560u/1.25u PMOS diode from VDD.
Vdd4 vdd4 0 {vdd}
Irf 0 rfd 2u
XMrf rfd rfd 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=6
XMt1 st1 rfd 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=6
XMct1 tm1 at1 st1 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
XMat1 at1 st1 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=1
Iat1 vdd4 at1 0.2u
XMt2 st2 rfd 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=6
XMct2 tm2 at2 st2 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
XMat2 at2 st2 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=1
Iat2 vdd4 at2 0.2u
Rpm1 inp_s ipm1 {rin}
Rnm1 inn_s inm1 {rin}
Rpm2 inp_s ipm2 {rin}
Rnm2 inn_s inm2 {rin}
xm1 vdd4 0 ipm1 inm1 xm1x tm1 tm hb_gm
xm2 vdd4 0 ipm2 inm2 xm2x tm2 tm hb_gm
Iib2 ib2 0 2u
XMp2 ib2 ib2 vdd4 by sg13_lv_pmos w=560u l=1.25u ng=28 m=1
XMp4 d4 ib2 vdd4 bx sg13_lv_pmos w=560u l=1.25u ng=28 m=1
XMc4 xm1x vcp d4 vdd4 sg13_lv_pmos w=20u l=1u ng=4 m=1
XMp8 0 xm1x bx bx sg13_lv_pmos w=4u l=1u ng=1 m=1
Iix vdd4 bx 4u
Vby by 0 {vdd-0.25}
Vcp vcp 0 {vdd-0.534}
XCx1 xm1x vdd4 cap_cmim w=30e-6 l=30e-6 m=1
XCbx bx 0 cparasitic C=600f
XMp6 xm2x xm2x vdd4 vdd4 sg13_lv_pmos w=560u l=1.25u ng=28 m=1

.control
set num_threads=1
set wr_singlescale
let fs = 1e-6
* ---------------- operating point, Vid = 0, X = 0.5 V ----------------
op
let i0 = -i(vx)
let ivdd = -i(vdd)
let rd = @n.xdut.xrd1.nr1[r_dc] + @n.xdut.xrd2.nr1[r_dc]
set rdv = "$&rd"
let v = i0*1e6
echo "ix0_ua = $&v"
let v = (i0/2e-6-1)*100
echo "ix0_err_pct = $&v"
let v = ivdd*1e6
echo "ivdd_ua = $&v"
let v = (ivdd-2e-6)*1e6
echo "ivdd_own_ua = $&v"
let v = rd/1e3
echo "rdeg_kohm = $&v"
let v = abs(-i(vx2)/4-i0)*1e9
echo "lp_copy_diff_na = $&v"
let v = max(abs(v(la1v)-v(xdut.d1)), abs(v(la2v)-v(xdut.d2)))*1e3
echo "lp_copy_diff_mv = $&v"
let v = v(xdut.s1)
echo "op_s1_v = $&v"
let v = v(xdut.f1)-v(xdut.s1)
echo "op_vds_m1_v = $&v"
let v = v(xdut.e1)-v(xdut.f1)
echo "op_vds_mk1_v = $&v"
let v = v(vdd)-v(xdut.e1)
echo "op_vsd_feed_v = $&v"
let v = v(xdut.d2)
echo "op_d2_v = $&v"
let v = v(xdut.vn)
echo "op_vn_v = $&v"
let v = v(xdut.n4)
echo "op_n4_v = $&v"
let v = (v(xdut.n5)-v(xdut.n4))*1e3
echo "op_n5_n4_mv = $&v"
let v = v(xdut.vc)
echo "op_vc_v = $&v"
let v = v(xdut.gx)
echo "op_gx_v = $&v"
let v = v(tail)
echo "op_tail_v = $&v"
* ---------------- transfer at X = 0.5 V: Gm, tracking of the sources ----------------
dc vd -0.25 0.25 0.0025
let ix = -i(vx)
let gmv = deriv(ix)
meas dc gm0 find gmv at=0
let trk = deriv(v(xdut.s1)-v(xdut.s2))/deriv(v(inp)-v(inn))
meas dc track0 find trk at=0
meas dc trackp find trk at=0.2
meas dc trackm find trk at=-0.2
let v = gm0*1e6
echo "gm_us = $&v"
let v = (gm0 * $rdv - 1)*100
echo "gm_err_pct = $&v"
echo "track = $&track0"
let v = min(trackp, trackm)
echo "track_fs = $&v"
meas dc ixp200 find ix at=0.2
meas dc ixm200 find ix at=-0.2
let v = (ixp200-ixm200)*1e6
echo "ix_span_fs_ua = $&v"
* ---------------- linearity: peak deviation from the least-squares line, % of 1 uA ----------------
dc vd -0.125 0.125 0.0025
let xx = v(dp)
let yy = -i(vx)
let mx = mean(xx)
let my = mean(yy)
let bb = mean((xx-mx)*(yy-my))/mean((xx-mx)*(xx-mx))
let rr = abs(yy-my-bb*(xx-mx))
let v = vecmax(rr)/fs*100
echo "lin125_pct = $&v"
dc vd -0.2 0.2 0.0025
let xx = v(dp)
let yy = -i(vx)
let mx = mean(xx)
let my = mean(yy)
let bb = mean((xx-mx)*(yy-my))/mean((xx-mx)*(xx-mx))
let rr = abs(yy-my-bb*(xx-mx))
let v = vecmax(rr)/fs*100
echo "lin_pct = $&v"
dc vd -0.25 0.25 0.0025
let xx = v(dp)
let yy = -i(vx)
let mx = mean(xx)
let my = mean(yy)
let bb = mean((xx-mx)*(yy-my))/mean((xx-mx)*(xx-mx))
let rr = abs(yy-my-bb*(xx-mx))
let v = vecmax(rr)/fs*100
echo "lin250_pct = $&v"
* ---------------- X = 0.85 V ----------------
alter vx dc = 0.85
dc vd -0.05 0.05 0.0025
let ix = -i(vx)
let gmv = deriv(ix)
meas dc gm085 find gmv at=0
let v = gm085*1e6
echo "gm_x085_us = $&v"
alter vx dc = 0.5
* ---------------- output change between X = 0.3 V and 1.0 V, Vid = -200, 0, +200 mV ----------------
set xdep = 0
foreach vid -0.2 0 0.2
  alter vd dc = $vid
  dc vx 0.3 1.0 0.01
  let ix = -i(vx)
  meas dc ixa find ix at=0.3
  meas dc ixb find ix at=1.0
  let dd = abs(ixb-ixa)/abs(ixa)*100
  if dd > $xdep
    set xdep = "$&dd"
  end
end
echo "x_dep_pct = $xdep"
alter vd dc = 0
* ---------------- small-signal bandwidth of I(X) against Vid ----------------
ac dec 20 1k 200Meg
let ixa = mag(i(vx))
let ixdb = db(ixa/ixa[0])
meas ac f3db when ixdb=-3 fall=1
let v = f3db/1e6
echo "f3db_mhz = $&v"
* ---------------- boost loops by Tian's double injection, Vid = -200, 0, +200 mV ----------------
alter vd ac = 0
set pmw = 360
set k = 0
foreach vid -0.2 0 0.2
  let kn = $k + 1
  set k = $&kn
  alter vd dc = $vid
  ac dec 40 1k 1G
  let t1 = -1/(1-1/(2*(i(vi1v)*v(lb1i)-v(lb1v)*i(vi1i))+v(lb1v)+i(vi1i)))
  let t2 = -1/(1-1/(2*(i(vi2v)*v(lb2i)-v(lb2v)*i(vi2i))+v(lb2v)+i(vi2i)))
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
  echo "loop1_db_1khz_$k = $&t01"
  echo "loop1_ugf_mhz_$k = $&u1"
  echo "loop1_pm_deg_$k = $&pm1"
  echo "loop2_db_1khz_$k = $&t02"
  echo "loop2_ugf_mhz_$k = $&u2"
  echo "loop2_pm_deg_$k = $&pm2"
  if pm1 < $pmw
    set pmw = "$&pm1"
  end
  if pm2 < $pmw
    set pmw = "$&pm2"
  end
end
echo "pm_deg = $pmw"
alter vd dc = 0
alter vd ac = 1
* ---------------- macro-like loads: DC sweep and an op after each step (the log must show no transient op) ----------------
dc vd -0.25 0.25 0.01
let v = vecmin(v(xm1x))
echo "mx_x1_min_v = $&v"
let v = vecmax(v(xm1x))
echo "mx_x1_max_v = $&v"
alter vd dc = 0.2
op
let v = v(xm1x)
echo "mx_x1_p200_v = $&v"
alter vd dc = -0.2
op
let v = v(xm1x)
echo "mx_x1_m200_v = $&v"
alter vd dc = 0
op
let v = v(xm1x)
echo "mx_x1_0_v = $&v"
* ---------------- test mode: output steered to VDD ----------------
let vtmh = v(vdd)
alter vtm dc = $&vtmh
op
let v = abs(i(vx))*1e9
echo "tm_ix_off_na = $&v"
let v = -i(vdd)*1e6
echo "tm_ivdd_ua = $&v"
let v = (v(xdut.n5)-v(xdut.n4))*1e3
echo "tm_n5_n4_mv = $&v"
alter vtm dc = 0
* ---------------- drift over 0 to 70 C (xwp, xwn at cmw = 0.6 V): tracking and Gm ----------------
dc temp 0 70 5
let trk = (v(xwp.s1)-v(xwp.s2)-v(xwn.s1)+v(xwn.s2))/(v(wpp)-v(wpn)-v(wnp)+v(wnn))
let gw = (i(vxwn)-i(vxwp))/(v(wpp)-v(wpn)-v(wnp)+v(wnn))
let v = trk[0]
echo "track_0c = $&v"
let v = trk[14]
echo "track_70c = $&v"
let v = (trk[14]/trk[0]-1)*100
echo "track_drift_pct = $&v"
let v = (gw[14]/gw[0]-1)*100
echo "gm_drift_pct = $&v"
.endc
.end
