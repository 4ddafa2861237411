v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_sub: regulated output mirror} -900 -760 0 0 0.3 0.3 {}
C {iopin.sym} -900 -660 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -640 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -620 0 0 {name=p3 lab=IO2}
C {iopin.sym} -900 -600 0 0 {name=p4 lab=OUT}
C {iopin.sym} -900 -580 0 0 {name=p5 lab=VCN}
T {VCN is not used: the cascode bias is made here from VDD. With Mn4's gate on hb_bias's VCN the
macro's operating points failed gmin stepping and fell back to the transient solver.} -900 -540 0 0 0.2 0.2 {}
T {lower pair} -600 -220 0 0 0.2 0.2 {}
T {4u/10u as two 2u fingers, strong inversion (gm/I 8/V): mismatch about 0.7%, and an fT of 16 MHz
for the loop. The amplifier holds IO2 at B, so the drains stay level at any OUT.} -600 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=Mn1 l=10u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l11 lab=IO2}
C {lab_pin.sym} -620 -100 0 0 {name=l12 lab=G}
C {lab_pin.sym} -580 -70 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -580 -100 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=Mn2 l=10u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l21 lab=B}
C {lab_pin.sym} -320 -100 0 0 {name=l22 lab=GC}
C {lab_pin.sym} -280 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -280 -100 0 0 {name=l24 lab=VSS}
T {output cascode} -300 -420 0 0 0.2 0.2 {}
T {20u/2u: B sits at 0.34 to 0.40 V, above the lower pair's 0.30 V saturation voltage at
6 uA and ff_hot. Below OUT = B + 0.12 V Mn4 enters triode, and B and IO2 follow OUT down.} -300 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=Mn4 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} -320 -300 0 0 {name=l42 lab=VC}
C {lab_pin.sym} -280 -270 0 0 {name=l43 lab=B}
C {lab_pin.sym} -280 -300 0 0 {name=l44 lab=VSS}
T {copy gate filter} -100 -220 0 0 0.2 0.2 {}
T {Rd (59 kohm) on Mn2's gate lags the copy by about 17 ns against Cc's lead of about
11 ns, so the path lags by 6 to 10 ns. It also keeps the loop through B out of the crossover.} -100 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=Rd w=0.5e-6 l=115.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l51 lab=G}
C {lab_pin.sym} -100 -70 0 0 {name=l52 lab=GC}
T {gate amplifier} 100 -760 0 0 0.2 0.2 {}
T {PMOS pair 2u/1u in weak inversion at B, 0.34 to 0.41 V. Load 1u/4u, so that G's swing over
Io2 = 2 to 6 uA moves IO2 - B by less than 5 mV (0.1% of copy).} 100 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=Mp1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 0 {name=l61 lab=T}
C {lab_pin.sym} 80 -600 0 0 {name=l62 lab=IO2}
C {lab_pin.sym} 120 -570 0 0 {name=l63 lab=D}
C {lab_pin.sym} 120 -600 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=Mp2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l71 lab=T}
C {lab_pin.sym} 380 -600 0 0 {name=l72 lab=B}
C {lab_pin.sym} 420 -570 0 0 {name=l73 lab=G}
C {lab_pin.sym} 420 -600 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -450 0 0 {name=Mn5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l81 lab=D}
C {lab_pin.sym} 80 -450 0 0 {name=l82 lab=D}
C {lab_pin.sym} 120 -420 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 120 -450 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=Mn6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 0 {name=l91 lab=G}
C {lab_pin.sym} 380 -450 0 0 {name=l92 lab=D}
C {lab_pin.sym} 420 -420 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 420 -450 0 0 {name=l94 lab=VSS}
T {Tail 0.5u/15u with its gate on VSS, always on, so the loop has no dead state. hb_sub draws
1.37 uA at tt with it. The first 1u/15u (2.02 uA) left 30.6 degrees at slow, 0 C and 1.32 V.} 600 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=Mp3 l=15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 620 -570 0 0 {name=l103 lab=T}
C {lab_pin.sym} 620 -600 0 0 {name=l104 lab=VDD}
T {compensation} 100 -360 0 0 0.2 0.2 {}
T {Cc 0.36 pF with Rc 137 kohm from G to IO2: 59 degrees of margin at worst over the three
corners, four crossings and Io2 = 2 to 6 uA. Bottom plate on G, which carries 0.6 pF of gates.} 100 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 -220 0 0 {name=Cc model=cap_cmim w=15.4e-6 l=15.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -250 0 0 {name=l111 lab=Z}
C {lab_pin.sym} 100 -190 0 0 {name=l112 lab=G}
C {sg13g2_pr/rppd.sym} 300 -220 0 0 {name=Rc w=0.5e-6 l=270e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -250 0 0 {name=l121 lab=Z}
C {lab_pin.sym} 300 -190 0 0 {name=l122 lab=IO2}
T {cascode bias} 600 -360 0 0 0.2 0.2 {}
T {Mp4 0.5u/30u with its gate on VSS: about 0.5 uA through two strong-inversion diodes,
which keep B flat over the corners.} 600 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=Mp4 l=30u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 580 -220 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 620 -190 0 0 {name=l133 lab=VC}
C {lab_pin.sym} 620 -220 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Mn7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l141 lab=VC}
C {lab_pin.sym} 580 -100 0 0 {name=l142 lab=VC}
C {lab_pin.sym} 620 -70 0 0 {name=l143 lab=VS}
C {lab_pin.sym} 620 -100 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=Mn8 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l151 lab=VS}
C {lab_pin.sym} 580 50 0 0 {name=l152 lab=VS}
C {lab_pin.sym} 620 80 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 620 50 0 0 {name=l154 lab=VSS}
