v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -1360 0 0 {name=p3 lab=INP}
C {iopin.sym} -600 -1340 0 0 {name=p4 lab=INN}
C {iopin.sym} -600 -1320 0 0 {name=p5 lab=X}
C {iopin.sym} -600 -1300 0 0 {name=p6 lab=TAIL}
C {iopin.sym} -600 -1280 0 0 {name=p7 lab=TM}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1200 0 0 {name=MPD1 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -1200 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} 320 -1170 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 320 -1200 0 0 {name=l4 lab=VDD}
T {MPD1: tail diode unit (one of 4 = Ib); 8u/16u, WL=128: sigma(Vt) 0.19 mV a unit; gate is the static node TAIL, so area costs no speed} 360 -1220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1200 0 0 {name=MPD2 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 980 -1200 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 1020 -1170 0 0 {name=l7 lab=PD}
C {lab_pin.sym} 1020 -1200 0 0 {name=l8 lab=VDD}
T {MPD2: tail diode unit (one of 4 = Ib); 8u/16u, WL=128: sigma(Vt) 0.19 mV a unit; gate is the static node TAIL, so area costs no speed} 1060 -1220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1200 0 0 {name=MPD3 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1680 -1200 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 1720 -1170 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 1720 -1200 0 0 {name=l12 lab=VDD}
T {MPD3: tail diode unit (one of 4 = Ib); 8u/16u, WL=128: sigma(Vt) 0.19 mV a unit; gate is the static node TAIL, so area costs no speed} 1760 -1220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1200 0 0 {name=MPD4 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2380 -1200 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 2420 -1170 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 2420 -1200 0 0 {name=l16 lab=VDD}
T {MPD4: tail diode unit (one of 4 = Ib); 8u/16u, WL=128: sigma(Vt) 0.19 mV a unit; gate is the static node TAIL, so area costs no speed} 2460 -1220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1200 0 0 {name=MPC l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -1230 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 3080 -1200 0 0 {name=l18 lab=CMS}
C {lab_pin.sym} 3120 -1170 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 3120 -1200 0 0 {name=l20 lab=VDD}
T {MPC: replica of MCG at Ib (4x width): holds PD at the fold node E, so diode and copies see the same VSD} 3160 -1220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1000 0 0 {name=MPA1 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1030 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -420 -1000 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} -380 -970 0 0 {name=l23 lab=E1}
C {lab_pin.sym} -380 -1000 0 0 {name=l24 lab=VDD}
T {MPA1: unit 1 of 5 feeding E1 (1.25 Ib): Ib for the follower and Ib/4 for the fold} -340 -1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=MPA2 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 280 -1000 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 320 -970 0 0 {name=l27 lab=E1}
C {lab_pin.sym} 320 -1000 0 0 {name=l28 lab=VDD}
T {MPA2: unit 2 of 5 feeding E1 (1.25 Ib): Ib for the follower and Ib/4 for the fold} 360 -1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1000 0 0 {name=MPA3 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -1000 0 0 {name=l30 lab=TAIL}
C {lab_pin.sym} 1020 -970 0 0 {name=l31 lab=E1}
C {lab_pin.sym} 1020 -1000 0 0 {name=l32 lab=VDD}
T {MPA3: unit 3 of 5 feeding E1 (1.25 Ib): Ib for the follower and Ib/4 for the fold} 1060 -1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1000 0 0 {name=MPA4 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1030 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1680 -1000 0 0 {name=l34 lab=TAIL}
C {lab_pin.sym} 1720 -970 0 0 {name=l35 lab=E1}
C {lab_pin.sym} 1720 -1000 0 0 {name=l36 lab=VDD}
T {MPA4: unit 4 of 5 feeding E1 (1.25 Ib): Ib for the follower and Ib/4 for the fold} 1760 -1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1000 0 0 {name=MPA5 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1030 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2380 -1000 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 2420 -970 0 0 {name=l39 lab=E1}
C {lab_pin.sym} 2420 -1000 0 0 {name=l40 lab=VDD}
T {MPA5: unit 5 of 5 feeding E1 (1.25 Ib): Ib for the follower and Ib/4 for the fold} 2460 -1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -1000 0 0 {name=M1 l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -1030 0 0 {name=l41 lab=E1}
C {lab_pin.sym} 3080 -1000 0 0 {name=l42 lab=INP}
C {lab_pin.sym} 3120 -970 0 0 {name=l43 lab=S1}
C {lab_pin.sym} 3120 -1000 0 0 {name=l44 lab=VSS}
T {M1: input follower at Ib, W/L=240, weak inversion (VGS 0.15 V tt, 0.21 V ss_cold): keeps S >= 0.26 V at the 0.475 V pin for the shunt cascode. Bulk on VSS: body effect sets S tracking to 1/n = 0.87-0.88} 3160 -1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -800 0 0 {name=MCG1 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=l45 lab=E1}
C {lab_pin.sym} -420 -800 0 0 {name=l46 lab=CMS}
C {lab_pin.sym} -380 -770 0 0 {name=l47 lab=D1}
C {lab_pin.sym} -380 -800 0 0 {name=l48 lab=VDD}
T {MCG1: fold common gate, gate on the R_deg centre tap: E = CMS + VSG tracks the source common mode, so the follower keeps VDS ~0.37 V at every corner} -340 -820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=MNF1 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l49 lab=D1}
C {lab_pin.sym} 280 -800 0 0 {name=l50 lab=VN}
C {lab_pin.sym} 320 -770 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 320 -800 0 0 {name=l52 lab=VSS}
T {MNF1: fold sink Ib/4, copy of MNB (4u/16u: VGS 0.275 V = the D node level, so copy and reference see equal VDS). D is the boost loop high-impedance node} 360 -820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=M3 l=10u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 0 {name=l53 lab=N3}
C {lab_pin.sym} 980 -800 0 0 {name=l54 lab=D1}
C {lab_pin.sym} 1020 -770 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 -800 0 0 {name=l56 lab=VSS}
T {M3: shunt 16u/10u (WL=160, gm/I ~17/V, est. pair sigma 0.75%): sized against the gate capacitance on D, which sets the loop UGF 2.4-4.7 MHz; VDSsat < 0.14 V so it stays saturated at the regulated VDS} 1060 -820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -800 0 0 {name=MC3 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 0 {name=l57 lab=S1}
C {lab_pin.sym} 1680 -800 0 0 {name=l58 lab=G3}
C {lab_pin.sym} 1720 -770 0 0 {name=l59 lab=N3}
C {lab_pin.sym} 1720 -800 0 0 {name=l60 lab=VSS}
T {MC3: shunt cascode 20u/2u, regulated exactly like MC5X: shunt and mirror output at equal VDS (0.14-0.26 V over corners)} 1760 -820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=MR3 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l61 lab=G3}
C {lab_pin.sym} 2380 -800 0 0 {name=l62 lab=N3}
C {lab_pin.sym} 2420 -770 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2420 -800 0 0 {name=l64 lab=VSS}
T {MR3: cascode regulator 3u/4u: holds N3 at VGS(~Ib/8), 0.14 V ff_hot to 0.26 V ss_cold, the same as N5 (MR5)} 2460 -820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -800 0 0 {name=MPR3 l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -830 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 3080 -800 0 0 {name=l66 lab=TAIL}
C {lab_pin.sym} 3120 -770 0 0 {name=l67 lab=G3}
C {lab_pin.sym} 3120 -800 0 0 {name=l68 lab=VDD}
T {MPR3: regulator load ~Ib/8 (half unit); its accuracy only sets VGS of the regulator} 3160 -820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MPB1 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} -420 -600 0 0 {name=l70 lab=TAIL}
C {lab_pin.sym} -380 -570 0 0 {name=l71 lab=E2}
C {lab_pin.sym} -380 -600 0 0 {name=l72 lab=VDD}
T {MPB1: unit 1 of 5 feeding E2 (1.25 Ib): Ib for the follower and Ib/4 for the fold} -340 -620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPB2 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l74 lab=TAIL}
C {lab_pin.sym} 320 -570 0 0 {name=l75 lab=E2}
C {lab_pin.sym} 320 -600 0 0 {name=l76 lab=VDD}
T {MPB2: unit 2 of 5 feeding E2 (1.25 Ib): Ib for the follower and Ib/4 for the fold} 360 -620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPB3 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l78 lab=TAIL}
C {lab_pin.sym} 1020 -570 0 0 {name=l79 lab=E2}
C {lab_pin.sym} 1020 -600 0 0 {name=l80 lab=VDD}
T {MPB3: unit 3 of 5 feeding E2 (1.25 Ib): Ib for the follower and Ib/4 for the fold} 1060 -620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MPB4 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1680 -600 0 0 {name=l82 lab=TAIL}
C {lab_pin.sym} 1720 -570 0 0 {name=l83 lab=E2}
C {lab_pin.sym} 1720 -600 0 0 {name=l84 lab=VDD}
T {MPB4: unit 4 of 5 feeding E2 (1.25 Ib): Ib for the follower and Ib/4 for the fold} 1760 -620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MPB5 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2380 -600 0 0 {name=l86 lab=TAIL}
C {lab_pin.sym} 2420 -570 0 0 {name=l87 lab=E2}
C {lab_pin.sym} 2420 -600 0 0 {name=l88 lab=VDD}
T {MPB5: unit 5 of 5 feeding E2 (1.25 Ib): Ib for the follower and Ib/4 for the fold} 2460 -620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -600 0 0 {name=M2 l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -630 0 0 {name=l89 lab=E2}
C {lab_pin.sym} 3080 -600 0 0 {name=l90 lab=INN}
C {lab_pin.sym} 3120 -570 0 0 {name=l91 lab=S2}
C {lab_pin.sym} 3120 -600 0 0 {name=l92 lab=VSS}
T {M2: input follower at Ib, W/L=240, weak inversion (VGS 0.15 V tt, 0.21 V ss_cold): keeps S >= 0.26 V at the 0.475 V pin for the shunt cascode. Bulk on VSS: body effect sets S tracking to 1/n = 0.87-0.88} 3160 -620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MCG2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l93 lab=E2}
C {lab_pin.sym} -420 -400 0 0 {name=l94 lab=CMS}
C {lab_pin.sym} -380 -370 0 0 {name=l95 lab=D2}
C {lab_pin.sym} -380 -400 0 0 {name=l96 lab=VDD}
T {MCG2: fold common gate, gate on the R_deg centre tap: E = CMS + VSG tracks the source common mode, so the follower keeps VDS ~0.37 V at every corner} -340 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MNF2 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l97 lab=D2}
C {lab_pin.sym} 280 -400 0 0 {name=l98 lab=VN}
C {lab_pin.sym} 320 -370 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 320 -400 0 0 {name=l100 lab=VSS}
T {MNF2: fold sink Ib/4, copy of MNB (4u/16u: VGS 0.275 V = the D node level, so copy and reference see equal VDS). D is the boost loop high-impedance node} 360 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M4 l=10u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l101 lab=N4}
C {lab_pin.sym} 980 -400 0 0 {name=l102 lab=D2}
C {lab_pin.sym} 1020 -370 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 -400 0 0 {name=l104 lab=VSS}
T {M4: shunt 16u/10u (WL=160, gm/I ~17/V, est. pair sigma 0.75%): sized against the gate capacitance on D, which sets the loop UGF 2.4-4.7 MHz; VDSsat < 0.14 V so it stays saturated at the regulated VDS} 1060 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=MC4 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l105 lab=S2}
C {lab_pin.sym} 1680 -400 0 0 {name=l106 lab=G4}
C {lab_pin.sym} 1720 -370 0 0 {name=l107 lab=N4}
C {lab_pin.sym} 1720 -400 0 0 {name=l108 lab=VSS}
T {MC4: shunt cascode 20u/2u, regulated exactly like MC5X: shunt and mirror output at equal VDS (0.14-0.26 V over corners)} 1760 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MR4 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l109 lab=G4}
C {lab_pin.sym} 2380 -400 0 0 {name=l110 lab=N4}
C {lab_pin.sym} 2420 -370 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2420 -400 0 0 {name=l112 lab=VSS}
T {MR4: cascode regulator 3u/4u: holds N4 at VGS(~Ib/8), 0.14 V ff_hot to 0.26 V ss_cold, the same as N5 (MR5)} 2460 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -400 0 0 {name=MPR4 l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -430 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 3080 -400 0 0 {name=l114 lab=TAIL}
C {lab_pin.sym} 3120 -370 0 0 {name=l115 lab=G4}
C {lab_pin.sym} 3120 -400 0 0 {name=l116 lab=VDD}
T {MPR4: regulator load ~Ib/8 (half unit); its accuracy only sets VGS of the regulator} 3160 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=M5 l=10u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l117 lab=N5}
C {lab_pin.sym} -420 -200 0 0 {name=l118 lab=D2}
C {lab_pin.sym} -380 -170 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} -380 -200 0 0 {name=l120 lab=VSS}
T {M5: output mirror 1:1 of M4, the INN-side shunt carrying Ib + Vid/R_deg (separate instance, own mismatch draw; same size as M4)} -340 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MC5X l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l121 lab=X}
C {lab_pin.sym} 280 -200 0 0 {name=l122 lab=GX}
C {lab_pin.sym} 320 -170 0 0 {name=l123 lab=N5}
C {lab_pin.sym} 320 -200 0 0 {name=l124 lab=VSS}
T {MC5X: output cascode 20u/2u and steering to X: regulated gate in normal mode, VSS (MS2) in test mode} 360 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MR5 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l125 lab=GX}
C {lab_pin.sym} 980 -200 0 0 {name=l126 lab=N5}
C {lab_pin.sym} 1020 -170 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l128 lab=VSS}
T {MR5: output cascode regulator 3u/4u: N5 = VGS(~Ib/8), same as N4 (MR4); boosts the cascode gain (plain 20u/2u gives about 40) for the 0.1% X range} 1060 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MPR5 l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1680 -200 0 0 {name=l130 lab=TAIL}
C {lab_pin.sym} 1720 -170 0 0 {name=l131 lab=GX}
C {lab_pin.sym} 1720 -200 0 0 {name=l132 lab=VDD}
T {MPR5: regulator load ~Ib/8; in test mode MS2 sinks it} 1760 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M6 l=10u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2380 -200 0 0 {name=l134 lab=D1}
C {lab_pin.sym} 2420 -170 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2420 -200 0 0 {name=l136 lab=VSS}
T {M6: gate-capacitance dummy of M5 on D1: the two boost loops see the same load} 2460 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -200 0 0 {name=MC5D l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 3080 -200 0 0 {name=l138 lab=TM}
C {lab_pin.sym} 3120 -170 0 0 {name=l139 lab=N5}
C {lab_pin.sym} 3120 -200 0 0 {name=l140 lab=VSS}
T {MC5D: steering to VDD: gate on TM; in test mode N5 rises near VDD-VGS, so MC5X (gate at VSS) is off by > 0.3 V} 3160 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPU l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l142 lab=TAIL}
C {lab_pin.sym} -380 30 0 0 {name=l143 lab=VN}
C {lab_pin.sym} -380 0 0 0 {name=l144 lab=VDD}
T {MPU: unit copy Ib/4 into the bias diode} -340 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNB l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l145 lab=VN}
C {lab_pin.sym} 280 0 0 0 {name=l146 lab=VN}
C {lab_pin.sym} 320 30 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l148 lab=VSS}
T {MNB: bias diode Ib/4, 4u/16u: fold sink reference VN (0.23-0.32 V over corners, level with D)} 360 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l149 lab=GX}
C {lab_pin.sym} 980 0 0 0 {name=l150 lab=TM}
C {lab_pin.sym} 1020 30 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l152 lab=VSS}
T {MS2: pull GX low in test mode (sinks the MPR5 load): X sees leakage only} 1060 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RD1 w=1e-6 l=396e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l153 lab=S1}
C {lab_pin.sym} 1700 30 0 0 {name=l154 lab=CMS}
T {RD1: R_deg half, rppd 1u x 396u (~102 kohm typ): R_deg = RD1+RD2 = 204 kohm tt, 223 ss_cold, 185 ff_hot} 1740 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RD2 w=1e-6 l=396e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l155 lab=CMS}
C {lab_pin.sym} 2400 30 0 0 {name=l156 lab=S2}
T {RD2: R_deg half; centre tap CMS biases MCG and MPC (no DC current)} 2440 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=CW1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l157 lab=S1}
C {lab_pin.sym} 3100 30 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 200 0 0 {name=CW2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} -400 170 0 0 {name=l159 lab=S2}
C {lab_pin.sym} -400 230 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l161 lab=CMS}
C {lab_pin.sym} 300 230 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l163 lab=E1}
C {lab_pin.sym} 1000 230 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l165 lab=E2}
C {lab_pin.sym} 1700 230 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l167 lab=D1}
C {lab_pin.sym} 2400 230 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 200 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 170 0 0 {name=l169 lab=D2}
C {lab_pin.sym} 3100 230 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 400 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l171 lab=N3}
C {lab_pin.sym} -400 430 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l173 lab=N4}
C {lab_pin.sym} 300 430 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l175 lab=N5}
C {lab_pin.sym} 1000 430 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l177 lab=PD}
C {lab_pin.sym} 1700 430 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l179 lab=VN}
C {lab_pin.sym} 2400 430 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 400 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3100 370 0 0 {name=l181 lab=GX}
C {lab_pin.sym} 3100 430 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 600 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 570 0 0 {name=l183 lab=G3}
C {lab_pin.sym} -400 630 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l185 lab=G4}
C {lab_pin.sym} 300 630 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CW16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l187 lab=TAIL}
C {lab_pin.sym} 1000 630 0 0 {name=l188 lab=VSS}
T {hb_gm: gm-boosted degenerated NMOS transconductor. Folded flipped-voltage followers (M1/M2, fold MCG1/MCG2, shunts M3/M4) hold S1, S2 one VGS below INP, INN; the INN-side shunt M4 sinks Ib + (V(S1)-V(S2))/R_deg and M5 copies it 1:1 into X through a regulated cascode. Boost loop high-impedance nodes: D1 (INP side), D2 (INN side, also drives M5). All biases from TAIL: unit PMOS copies of Ib/4 (tail diode 4, each follower node 5, bias diode 1, three regulator loads of about Ib/8). Window and sizes from tb_gm operating points: pins 0.466 to 0.850 V at ss_cold, 0.331 to 0.976 V at tt, 0.177 to 1.08 V at ff_hot.} -600 -1500 0 0 0 0.2 0.2 {}
