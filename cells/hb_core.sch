v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_core: weak-inversion translinear four-quadrant core (Chang and Liu, "Weak inversion four-quadrant
multiplier and two-quadrant divider", eqs. 3 to 5). Io1 = I1 + I5 = Ib + I4*I6/I2, Io2 = I3 + I7 = I4 + I6.
All of mp1..mp7 and mpd are one size (k = 1): W/L = 800u/0.8u = 1000, W*L = 640 um2, inversion coefficient
about 0.015 at 2 uA, pair mismatch 2.2 mV*um/sqrt(640) = 0.09 mV (0.3% of current). The plan's 560u/1.25u
(W/L = 448) left a bilinear residual of 2.4/3.0/2.0% (tt/ss_cold/ff_hot, core alone with ideal sinks);
W/L = 1000 at about the same area gives 1.7/2.1/1.3%.
Diodes mp2 and mp6 are not cascoded: with VSG of 0.22 to 0.27 V no cascode fits inside the diode, so every
copy's cascode holds its drain near the diode voltage instead (VCP = VDD - VSG(core) - VSG(cascode)).} -1200 -1000 0 0 0.25 0.25 {}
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
T {mp2: divisor diode, sunk by Ib_m on IB2; well on BY. At ff_hot mp2 and mp6 sit at VSD = VSG of only
2 to 3.5 kT/q, so each carries 5 to 12% less than its saturated copies: the core's (+,+) and (+,-)
products read about 21% low there.} -1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -400 0 0 {name=Mp2 l=0.8u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -430 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -1020 -400 0 0 {name=l202 lab=IB2}
C {lab_pin.sym} -980 -370 0 0 {name=l203 lab=IB2}
C {lab_pin.sym} -980 -400 0 0 {name=l204 lab=BY}
T {mp1: copy of mp2 (Ib into Io1); well on BY} -800 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=Mp1 l=0.8u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -430 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} -820 -400 0 0 {name=l102 lab=IB2}
C {lab_pin.sym} -780 -370 0 0 {name=l103 lab=D1}
C {lab_pin.sym} -780 -400 0 0 {name=l104 lab=BY}
T {mp4: gate of mp2, well on BX; the bias loop makes it carry Ib + Iin1 (X1's sink)} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=Mp4 l=0.8u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} -620 -400 0 0 {name=l402 lab=IB2}
C {lab_pin.sym} -580 -370 0 0 {name=l403 lab=D4}
C {lab_pin.sym} -580 -400 0 0 {name=l404 lab=BX}
T {mp3: copy of mp4 (gate IB2, well BX) into Io2} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=Mp3 l=0.8u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} -420 -400 0 0 {name=l302 lab=IB2}
C {lab_pin.sym} -380 -370 0 0 {name=l303 lab=D3}
C {lab_pin.sym} -380 -400 0 0 {name=l304 lab=BX}
T {mp6: diode for Ib + Iin2, sunk on X2; well on BY} -200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=Mp6 l=0.8u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l601 lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l602 lab=X2}
C {lab_pin.sym} -180 -370 0 0 {name=l603 lab=X2}
C {lab_pin.sym} -180 -400 0 0 {name=l604 lab=BY}
T {mp7: copy of mp6 into Io2; well on BY} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mp7 l=0.8u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l701 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l702 lab=X2}
C {lab_pin.sym} 20 -370 0 0 {name=l703 lab=D7}
C {lab_pin.sym} 20 -400 0 0 {name=l704 lab=BY}
T {mp5: gate of mp6, well BX: carries I4*I6/I2 into Io1} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mp5 l=0.8u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l501 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l502 lab=X2}
C {lab_pin.sym} 220 -370 0 0 {name=l503 lab=D5}
C {lab_pin.sym} 220 -400 0 0 {name=l504 lab=BX}
T {mpd: dummy, same size, gate on X2, well BX, channel shorted to VDD (no current). It gives X2 the same
gate-to-BX capacitance as IB2 has from mp3 and mp4, so BX's swing injects equal currents into both diode
nodes and the I4*dI4/dt error term cancels (only a delay of input 1 is left).} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mpd l=0.8u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l801 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l802 lab=X2}
C {lab_pin.sym} 420 -370 0 0 {name=l803 lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l804 lab=BX}
T {Cascodes: W/L = 20u/1u, ng = 4, wells at VDD; weak inversion at 0.25 to 4.5 uA, so VSD(sat) < 0.1 V;
each copy's drain held at VCP + VSG(cascode), near the diodes' VDD - VSG.} -800 -300 0 0 0.2 0.2 {}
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
T {Bias loop compensation: X1 is the high-impedance node and BX (about 8 pF of gate-to-well and well
capacitance on 1/gm8, about 2 MHz) the second pole. Cx1 with Rz in series puts a zero near 2.3 MHz, so the
crossover (1.8 to 4.5 MHz over the input states at tt) passes the BX pole with 52 to 71 degrees of margin.
A plain 2.4 pF held the crossover at 0.55 to 1.7 MHz. Input 1's path now stops near 570 kHz for another
reason: BX's swing couples through the gate-to-well capacitance of mp3 and mp4 into IB2 and moves the divisor.} -800 -140 0 0 0.2 0.2 {}
T {Cx1: 24 x 24 um MIM, about 0.9 pF} -800 60 0 0 0.2 0.2 {}
T {Rz: 80 kohm rppd, w = 0.5 um; Rz*gmb4 is about 2 at Iin1 = +FS, so the loop crosses on the resistor} -800 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 0 0 0 {name=Cx1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -30 0 0 {name=l921 lab=XC}
C {sg13g2_pr/rppd.sym} -700 0 0 0 {name=Rz w=0.5e-6 l=156e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -30 0 0 {name=l923 lab=X1}
C {lab_pin.sym} -700 30 0 0 {name=l924 lab=XC}
C {lab_pin.sym} -600 30 0 0 {name=l922 lab=VDD}
