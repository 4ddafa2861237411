v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_sub: wide-swing cascoded NMOS mirror, 1:1. Io2 (2 to 6 uA, 4 uA quiescent) enters IO2; the copy sinks
from OUT, where the core's Io1 sources, so the current into R_L is Io1 - Io2 (the product).
Sized for delay, not area: the Io2 path's delay against the direct Io1 path must stay near 20 ns (a 100 ns
mirror leaves about 9% of full scale of single-input error at 100 kHz). Lower pair in moderate inversion
(gm/I about 8/V): random mismatch about 0.5% on Io2, C(gates) about 1 pF, delay about 30 ns.} -900 -700 0 0 0.25 0.25 {}
C {iopin.sym} -900 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -480 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -460 0 0 {name=p3 lab=IO2}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=OUT}
C {iopin.sym} -900 -420 0 0 {name=p5 lab=VCN}
T {Mn3, Mn4: cascodes, W/L = 20u/2u in weak inversion at 4 uA (VDS(sat) < 0.1 V), gates on VCN =
0.2 V + VGS(cascode) from hb_bias, so the lower pair's drains sit at about 0.2 V and OUT works down to
about 0.3 V.} -600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=Mn3 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l31 lab=IO2}
C {lab_pin.sym} -620 -300 0 0 {name=l32 lab=VCN}
C {lab_pin.sym} -580 -270 0 0 {name=l33 lab=A}
C {lab_pin.sym} -580 -300 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=Mn4 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} -320 -300 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} -280 -270 0 0 {name=l43 lab=B}
C {lab_pin.sym} -280 -300 0 0 {name=l44 lab=VSS}
T {Mn1, Mn2: lower pair, W/L = 4u/10u (W*L = 40 um2), gates on IO2 (wide-swing connection); strong
inversion at 4 uA (gm/I about 8/V, VGS about 0.46 V): mismatch about 0.5% for about 0.9 pF of gates.
Separate instances so each draws its own mismatch.} -600 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=Mn1 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l11 lab=A}
C {lab_pin.sym} -620 -100 0 0 {name=l12 lab=IO2}
C {lab_pin.sym} -580 -70 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -580 -100 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=Mn2 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l21 lab=B}
C {lab_pin.sym} -320 -100 0 0 {name=l22 lab=IO2}
C {lab_pin.sym} -280 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -280 -100 0 0 {name=l24 lab=VSS}
