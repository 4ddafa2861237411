v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_core: weak-inversion translinear four-quadrant core (Chang and Liu, "Weak inversion four-quadrant
multiplier and two-quadrant divider", eqs. 3 to 5). Io1 = I1 + I5 = Ib + I4*I6/I2, Io2 = I3 + I7 = I4 + I6.
All of mp1..mp7 and mpd are one size (k = 1): W/L = 800u/1.6u = 500, W*L = 1280 um2, inversion coefficient
about 0.03 at 2 uA, pair mismatch 2.2 mV*um/sqrt(1280) = 0.06 mV (0.2% of current). L was doubled from 0.8u
because these pairs set the largest share of the random feedthrough; the pull-ups Mu2 and Mu6 follow, as
copies at the masters' current density. W/L = 1000 at half the area had a smaller bilinear residual, but
the macro's nonlinearity row keeps its margin at W/L = 500.
The masters mp2 and mp6 are regulated diodes: each drain reaches its sink node (IB2, X2) through a cascode
from VCP like every copy's, and a source follower from that node sets the gate line (G2, G6). Masters and
copies so share one VSD of 6 to 10 kT/q at every corner, where the plain diodes sat at 2 to 3.5 kT/q at ff_hot.} -1200 -1000 0 0 0.25 0.25 {}
C {iopin.sym} -1200 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -680 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -660 0 0 {name=p3 lab=IB2}
C {iopin.sym} -1200 -640 0 0 {name=p4 lab=X1}
C {iopin.sym} -1200 -620 0 0 {name=p5 lab=X2}
C {iopin.sym} -1200 -600 0 0 {name=p6 lab=IX}
C {iopin.sym} -1200 -580 0 0 {name=p7 lab=BY}
C {iopin.sym} -1200 -560 0 0 {name=p8 lab=IO1}
C {iopin.sym} -1200 -540 0 0 {name=p9 lab=IO2}
C {iopin.sym} -1200 -520 0 0 {name=p10 lab=VCP}
C {iopin.sym} -1200 -500 0 0 {name=p11 lab=BX}
T {mp2: divisor master, sunk by Ib_m on IB2 through Mc2; gate G2, well BY} -1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -400 0 0 {name=Mp2 l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -430 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -1020 -400 0 0 {name=l202 lab=G2}
C {lab_pin.sym} -980 -370 0 0 {name=l203 lab=D2}
C {lab_pin.sym} -980 -400 0 0 {name=l204 lab=BY}
T {mp1: copy of mp2 (Ib into Io1); well on BY} -800 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=Mp1 l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -430 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} -820 -400 0 0 {name=l102 lab=G2}
C {lab_pin.sym} -780 -370 0 0 {name=l103 lab=D1}
C {lab_pin.sym} -780 -400 0 0 {name=l104 lab=BY}
T {mp4: gate G2, well on BX; the bias loop makes it carry Ib + Iin1 (X1's sink)} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=Mp4 l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} -620 -400 0 0 {name=l402 lab=G2}
C {lab_pin.sym} -580 -370 0 0 {name=l403 lab=D4}
C {lab_pin.sym} -580 -400 0 0 {name=l404 lab=BX}
T {mp3: copy of mp4 (gate G2, well BX) into Io2} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=Mp3 l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} -420 -400 0 0 {name=l302 lab=G2}
C {lab_pin.sym} -380 -370 0 0 {name=l303 lab=D3}
C {lab_pin.sym} -380 -400 0 0 {name=l304 lab=BX}
T {mp6: master for Ib + Iin2, sunk on X2 through Mc6; gate G6, well BY} -200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=Mp6 l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l601 lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l602 lab=G6}
C {lab_pin.sym} -180 -370 0 0 {name=l603 lab=D6}
C {lab_pin.sym} -180 -400 0 0 {name=l604 lab=BY}
T {mp7: copy of mp6 into Io2; well on BY} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mp7 l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l701 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l702 lab=G6}
C {lab_pin.sym} 20 -370 0 0 {name=l703 lab=D7}
C {lab_pin.sym} 20 -400 0 0 {name=l704 lab=BY}
T {mp5: gate G6, well BX: carries I4*I6/I2 into Io1} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mp5 l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l501 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l502 lab=G6}
C {lab_pin.sym} 220 -370 0 0 {name=l503 lab=D5}
C {lab_pin.sym} 220 -400 0 0 {name=l504 lab=BX}
T {mpd: dummy, same size, gate on G6, well BX, channel shorted to VDD (no current). It gives G6 the same
gate-to-BX capacitance as G2 has from mp3 and mp4, so BX's swing disturbs both gate lines alike.} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mpd l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l801 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l802 lab=G6}
C {lab_pin.sym} 420 -370 0 0 {name=l803 lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l804 lab=BX}
T {Cascodes: W/L = 20u/1u, ng = 4, wells at VDD; weak inversion at 0.25 to 4.5 uA, so VSD(sat) < 0.1 V.
Every core drain, master and copy, sits at VCP + VSG(cascode), one VSD within n*UT*ln of the currents' ratio.
At ff_hot with I6 low, Mc6 runs into triode and mp6 still keeps about 6 kT/q.} -800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -200 0 0 {name=Mc1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -230 0 0 {name=l111 lab=D1}
C {lab_pin.sym} -820 -200 0 0 {name=l112 lab=VCP}
C {lab_pin.sym} -780 -170 0 0 {name=l113 lab=IO1}
C {lab_pin.sym} -780 -200 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=Mc4 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l411 lab=D4}
C {lab_pin.sym} -620 -200 0 0 {name=l412 lab=VCP}
C {lab_pin.sym} -580 -170 0 0 {name=l413 lab=X1}
C {lab_pin.sym} -580 -200 0 0 {name=l414 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=Mc3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l311 lab=D3}
C {lab_pin.sym} -420 -200 0 0 {name=l312 lab=VCP}
C {lab_pin.sym} -380 -170 0 0 {name=l313 lab=IO2}
C {lab_pin.sym} -380 -200 0 0 {name=l314 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mc7 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l711 lab=D7}
C {lab_pin.sym} -20 -200 0 0 {name=l712 lab=VCP}
C {lab_pin.sym} 20 -170 0 0 {name=l713 lab=IO2}
C {lab_pin.sym} 20 -200 0 0 {name=l714 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mc5 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l511 lab=D5}
C {lab_pin.sym} 180 -200 0 0 {name=l512 lab=VCP}
C {lab_pin.sym} 220 -170 0 0 {name=l513 lab=IO1}
C {lab_pin.sym} 220 -200 0 0 {name=l514 lab=VDD}
T {mp8: PMOS follower, gate X1, source and well on BX, biased by Ix = 4 uA: drives the wells of mp3, mp4,
mp5 and mpd until mp4 carries X1's sink (the bias loop). W/L = 20u/1u puts X1 0.3 to 0.45 V below BX.
Wider or more current gives little: the BX pole no longer sets the crossover once Rz is in (see below).} 400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mp8 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l811 lab=BX}
C {lab_pin.sym} 380 -200 0 0 {name=l812 lab=X1}
C {lab_pin.sym} 420 -170 0 0 {name=l813 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l814 lab=BX}
T {Ix mirror: hb_bias sinks 4 uA from IX; mpx2 sources it into BX. W/L = 40u/2u: moderate inversion, so it
stays saturated down to VDD - BX = 0.15 V.} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Mpx1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l901 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l902 lab=IX}
C {lab_pin.sym} 620 -170 0 0 {name=l903 lab=IX}
C {lab_pin.sym} 620 -200 0 0 {name=l904 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mpx2 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l911 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l912 lab=IX}
C {lab_pin.sym} 820 -170 0 0 {name=l913 lab=BX}
C {lab_pin.sym} 820 -200 0 0 {name=l914 lab=VDD}
T {Bias loop compensation: X1 is the high-impedance node and BX (about 16 pF of gate-to-well and well
capacitance on 1/gm8, about 1 MHz) the second pole. Cx1 with Rz in series puts a zero near 1.8 MHz. Cx1 is
27 um a side, not 24, since the longer gates halved the BX pole: the bias loop then keeps 52 degrees or more
at every corner and gain code (tb_core_loops), for 3 to 5% of input 1's bandwidth. A plain 2.4 pF held
the crossover at 0.55 to 1.7 MHz. BX's swing couples through the gate-to-well capacitance of mp3 and mp4
into G2, which the G2 loop holds down to about 1 MHz.} -800 -140 0 0 0.2 0.2 {}
T {Cx1: 27 x 27 um MIM, about 1.1 pF} -800 60 0 0 0.2 0.2 {}
T {Rz: 80 kohm rppd, w = 0.5 um; Rz*gmb4 is about 2 at Iin1 = +FS, so the loop crosses on the resistor} -800 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 0 0 0 {name=Cx1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -30 0 0 {name=l921 lab=XC}
C {sg13g2_pr/rppd.sym} -700 0 0 0 {name=Rz w=0.5e-6 l=156e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -30 0 0 {name=l923 lab=X1}
C {lab_pin.sym} -700 30 0 0 {name=l924 lab=XC}
C {lab_pin.sym} -600 30 0 0 {name=l922 lab=VDD}
T {Mc2, Mc6: the masters' cascodes, as every copy's} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=Mc2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l211 lab=D2}
C {lab_pin.sym} -20 140 0 0 {name=l212 lab=VCP}
C {lab_pin.sym} 20 170 0 0 {name=l213 lab=IB2}
C {lab_pin.sym} 20 140 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=Mc6 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 0 {name=l611 lab=D6}
C {lab_pin.sym} 180 140 0 0 {name=l612 lab=VCP}
C {lab_pin.sym} 220 170 0 0 {name=l613 lab=X2}
C {lab_pin.sym} 220 140 0 0 {name=l614 lab=VDD}
T {Mf2, Mu2: G2's follower and its pull-up. Mu2 is a copy of mp2 on its own gate line, so the follower's
current (about Ib_m) and both conductances on G2 follow the master's current: the loop's crossover
(gm2/C on IB2) and its second pole (gm on G2 against about 16 pF of gates) scale together, and the margin
holds at every gain code. Mf2 in its own well, tied to its source: VSG 0.3 to 0.45 V sets IB2 below G2.} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=Mf2 l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 0 {name=l221 lab=G2}
C {lab_pin.sym} 380 140 0 0 {name=l222 lab=IB2}
C {lab_pin.sym} 420 170 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 420 140 0 0 {name=l224 lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=Mu2 l=1.6u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 580 140 0 0 {name=l232 lab=G2}
C {lab_pin.sym} 620 170 0 0 {name=l233 lab=G2}
C {lab_pin.sym} 620 140 0 0 {name=l234 lab=BY}
T {Mf6, Mu6: G6's follower and its pull-up, as for G2. Mu6 is two master widths: the follower then carries
2*I6 and G6's pole sits high enough for a fast loop on X2: input 2's phase at 100 kHz runs from -8.1 to
-2.9 degrees over its range at tt, code 32 (tb_core_loops). Mf6 100u/1u keeps X2 above 0.37 V at ss_cold
with 6 uA in it.} 400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=Mf6 l=1u w=100u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l621 lab=G6}
C {lab_pin.sym} 380 340 0 0 {name=l622 lab=X2}
C {lab_pin.sym} 420 370 0 0 {name=l623 lab=VSS}
C {lab_pin.sym} 420 340 0 0 {name=l624 lab=G6}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=Mu6 l=1.6u w=1600u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l631 lab=VDD}
C {lab_pin.sym} 580 340 0 0 {name=l632 lab=G6}
C {lab_pin.sym} 620 370 0 0 {name=l633 lab=G6}
C {lab_pin.sym} 620 340 0 0 {name=l634 lab=BY}
T {IB2 loop compensation: 10 pF of MIM (eight 29 um squares) to VDD, the dominant pole of the G2 loop; IB2
carries no signal, but BX's swing reaches G2, so more capacitance here slows input 1. No series rppd: a
resistor that carries no DC current left KLU operating points singular.} 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 140 0 0 {name=Cb2a model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 110 0 0 {name=l243 lab=IB2}
C {lab_pin.sym} 900 170 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 140 0 0 {name=Cb2b model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 110 0 0 {name=l245 lab=IB2}
C {lab_pin.sym} 1000 170 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1100 140 0 0 {name=Cb2c model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 110 0 0 {name=l247 lab=IB2}
C {lab_pin.sym} 1100 170 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 140 0 0 {name=Cb2d model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 110 0 0 {name=l249 lab=IB2}
C {lab_pin.sym} 1200 170 0 0 {name=l250 lab=VDD}
T {X2 loop compensation: 3.8 pF of MIM (three 29 um squares) to VDD. X2 is input 2's node, so the cap is as
small as the margin allows.} 800 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 340 0 0 {name=Cx2a model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 310 0 0 {name=l643 lab=X2}
C {lab_pin.sym} 900 370 0 0 {name=l644 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 340 0 0 {name=Cx2b model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 310 0 0 {name=l645 lab=X2}
C {lab_pin.sym} 1000 370 0 0 {name=l646 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1300 140 0 0 {name=Cb2e model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 110 0 0 {name=l251 lab=IB2}
C {lab_pin.sym} 1300 170 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 140 0 0 {name=Cb2f model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 110 0 0 {name=l253 lab=IB2}
C {lab_pin.sym} 1400 170 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 140 0 0 {name=Cb2g model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 110 0 0 {name=l255 lab=IB2}
C {lab_pin.sym} 1500 170 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 140 0 0 {name=Cb2h model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 110 0 0 {name=l257 lab=IB2}
C {lab_pin.sym} 1600 170 0 0 {name=l258 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1100 340 0 0 {name=Cx2c model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 310 0 0 {name=l647 lab=X2}
C {lab_pin.sym} 1100 370 0 0 {name=l648 lab=VDD}
