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
T {hb_gm: gm-boosted degenerated NMOS transconductor, Gm = 1/R_deg. Folded flipped-voltage followers hold S1, S2 one VGS below INP, INN; each follower is a self-cascode (MK over M) in an isolated p-well tied to its source, so S follows the gate with tracking 0.997-0.998 (no body effect, no DIBL). The INN-side shunt M4 sinks Ib + (V(S1)-V(S2))/R_deg; M5 copies it 1:1 into X through MC5X, and the equaliser MAA/MAB holds N5 = N4. Shunt cascodes MC3, MC4 sit on the fixed bias VC (no regulator inside the boost loops). Boost-loop high-impedance nets: D1 (INP side, break at the gate of M3) and D2 (INN side, break at the gate of M4; D2 also drives M5). All biases are unit PMOS copies of Ib from TAIL. VDD current 7.3 uA at Ib = 2 uA (tail diode Ib, followers 2 Ib, folds 2 x Ib/8, three Ib/8 biases). Input window from tb_gm (Gm within 1% of its value at 0.6 V, common-mode sweep 0.25 to 0.98 V): tt 0.31 V to beyond 0.98 V, ss_cold 0.37 to 0.89 V, ff_hot 0.35 V to beyond 0.98 V; each pin 0.475-0.725 V lies inside at every corner.} -600 -1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1200 0 0 {name=MPD1 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -1200 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} -380 -1170 0 0 {name=l3 lab=PD}
C {lab_pin.sym} -380 -1200 0 0 {name=l4 lab=VDD}
T {MPD1-4: tail diode, 4 units of 8u/16u = Ib (each unit Ib/4). WL = 128 um2 a unit: sigma(Vt) 0.19 mV. TAIL is a static node, so area costs no speed} -340 -1220 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1200 0 0 {name=MPD2 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -1200 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 420 -1170 0 0 {name=l7 lab=PD}
C {lab_pin.sym} 420 -1200 0 0 {name=l8 lab=VDD}
T {MPD2: tail diode unit 2 of 4} 460 -1220 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1200 0 0 {name=MPD3 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 -1200 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 1220 -1170 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 1220 -1200 0 0 {name=l12 lab=VDD}
T {MPD3: tail diode unit 3 of 4} 1260 -1220 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1200 0 0 {name=MPD4 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1980 -1200 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 2020 -1170 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 2020 -1200 0 0 {name=l16 lab=VDD}
T {MPD4: tail diode unit 4 of 4} 2060 -1220 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -1200 0 0 {name=MPC l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1230 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 2780 -1200 0 0 {name=l18 lab=CMS}
C {lab_pin.sym} 2820 -1170 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 2820 -1200 0 0 {name=l20 lab=VDD}
T {MPC: replica of MCG1/MCG2 at 8x width and 8x current (Ib): holds PD at the fold node level E = CMS + VSG, so diode and copies see the same VSD} 2860 -1220 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1200 0 0 {name=MPA1 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 3580 -1200 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 3620 -1170 0 0 {name=l23 lab=E1}
C {lab_pin.sym} 3620 -1200 0 0 {name=l24 lab=VDD}
T {MPA1-4 + MPA5: E1 feed 1.125 Ib = Ib for the follower + Ib/8 for the fold (4 units + 1 half unit)} 3660 -1220 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -980 0 0 {name=MPA2 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1010 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -420 -980 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} -380 -950 0 0 {name=l27 lab=E1}
C {lab_pin.sym} -380 -980 0 0 {name=l28 lab=VDD}
T {MPA2: E1 feed unit} -340 -1000 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -980 0 0 {name=MPA3 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1010 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 -980 0 0 {name=l30 lab=TAIL}
C {lab_pin.sym} 420 -950 0 0 {name=l31 lab=E1}
C {lab_pin.sym} 420 -980 0 0 {name=l32 lab=VDD}
T {MPA3: E1 feed unit} 460 -1000 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -980 0 0 {name=MPA4 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1010 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -980 0 0 {name=l34 lab=TAIL}
C {lab_pin.sym} 1220 -950 0 0 {name=l35 lab=E1}
C {lab_pin.sym} 1220 -980 0 0 {name=l36 lab=VDD}
T {MPA4: E1 feed unit} 1260 -1000 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -980 0 0 {name=MPA5 l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1010 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1980 -980 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 2020 -950 0 0 {name=l39 lab=E1}
C {lab_pin.sym} 2020 -980 0 0 {name=l40 lab=VDD}
T {MPA5: E1 feed half unit (Ib/8)} 2060 -1000 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -980 0 0 {name=MPB1 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1010 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 2780 -980 0 0 {name=l42 lab=TAIL}
C {lab_pin.sym} 2820 -950 0 0 {name=l43 lab=E2}
C {lab_pin.sym} 2820 -980 0 0 {name=l44 lab=VDD}
T {MPB1-4 + MPB5: E2 feed 1.125 Ib, as MPA} 2860 -1000 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -980 0 0 {name=MPB2 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1010 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 3580 -980 0 0 {name=l46 lab=TAIL}
C {lab_pin.sym} 3620 -950 0 0 {name=l47 lab=E2}
C {lab_pin.sym} 3620 -980 0 0 {name=l48 lab=VDD}
T {MPB2: E2 feed unit} 3660 -1000 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -760 0 0 {name=MPB3 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -790 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -420 -760 0 0 {name=l50 lab=TAIL}
C {lab_pin.sym} -380 -730 0 0 {name=l51 lab=E2}
C {lab_pin.sym} -380 -760 0 0 {name=l52 lab=VDD}
T {MPB3: E2 feed unit} -340 -780 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -760 0 0 {name=MPB4 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -790 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 380 -760 0 0 {name=l54 lab=TAIL}
C {lab_pin.sym} 420 -730 0 0 {name=l55 lab=E2}
C {lab_pin.sym} 420 -760 0 0 {name=l56 lab=VDD}
T {MPB4: E2 feed unit} 460 -780 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -760 0 0 {name=MPB5 l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 -760 0 0 {name=l58 lab=TAIL}
C {lab_pin.sym} 1220 -730 0 0 {name=l59 lab=E2}
C {lab_pin.sym} 1220 -760 0 0 {name=l60 lab=VDD}
T {MPB5: E2 feed half unit (Ib/8)} 1260 -780 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -760 0 0 {name=MPU l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -790 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1980 -760 0 0 {name=l62 lab=TAIL}
C {lab_pin.sym} 2020 -730 0 0 {name=l63 lab=VN}
C {lab_pin.sym} 2020 -760 0 0 {name=l64 lab=VDD}
T {MPU: half unit, Ib/8 into the fold-sink reference MNB} 2060 -780 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -760 0 0 {name=MPV l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -790 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2780 -760 0 0 {name=l66 lab=TAIL}
C {lab_pin.sym} 2820 -730 0 0 {name=l67 lab=VC}
C {lab_pin.sym} 2820 -760 0 0 {name=l68 lab=VDD}
T {MPV: half unit, Ib/8 into the cascode bias diode MBC} 2860 -780 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -760 0 0 {name=MPT l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -790 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 3580 -760 0 0 {name=l70 lab=TAIL}
C {lab_pin.sym} 3620 -730 0 0 {name=l71 lab=AT}
C {lab_pin.sym} 3620 -760 0 0 {name=l72 lab=VDD}
T {MPT: half unit, Ib/8 tail of the output VDS equaliser} 3660 -780 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -540 0 0 {name=MK1 l=2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -570 0 0 {name=l73 lab=E1}
C {lab_pin.sym} -420 -540 0 0 {name=l74 lab=INP}
C {lab_pin.sym} -380 -510 0 0 {name=l75 lab=F1}
C {lab_pin.sym} -380 -540 0 0 {name=l76 lab=S1}
T {MK1: top of the self-cascoded input follower, W/L = 100 (10x M1) at L = 2u (lowest Vt of the kit lv NMOS): its lower VGS holds M1 at VDS 0.10-0.13 V in saturation, so VDS changes of the pair no longer move VGS (gds/gm of one device is 2.7%). Isolated p-well shared with M1, well tied to S1} -340 -560 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -540 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l77 lab=F1}
C {lab_pin.sym} 380 -540 0 0 {name=l78 lab=INP}
C {lab_pin.sym} 420 -510 0 0 {name=l79 lab=S1}
C {lab_pin.sym} 420 -540 0 0 {name=l80 lab=S1}
T {M1: bottom of the input follower at Ib, W/L = 10 (VGS 0.21 tt, 0.28 ss_cold): in an isolated p-well tied to its source S1, so no body effect (tracking 0.997-0.998 over corners instead of 0.876)} 460 -560 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -540 0 0 {name=MCG1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 0 {name=l81 lab=E1}
C {lab_pin.sym} 1180 -540 0 0 {name=l82 lab=CMS}
C {lab_pin.sym} 1220 -510 0 0 {name=l83 lab=D1}
C {lab_pin.sym} 1220 -540 0 0 {name=l84 lab=VDD}
T {MCG1: fold common gate at Ib/8, gate on the R_deg centre tap: E1 = CMS + VSG does not move with Vid, so the feed units see no signal} 1260 -560 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -540 0 0 {name=MNF1 l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 0 {name=l85 lab=D1}
C {lab_pin.sym} 1980 -540 0 0 {name=l86 lab=VN}
C {lab_pin.sym} 2020 -510 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 -540 0 0 {name=l88 lab=VSS}
T {MNF1: fold sink Ib/8, copy of MNB (same size, 2u/32u). D1 is loop 1 high-impedance node (break point for the loop probe: gate of M3)} 2060 -560 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -540 0 0 {name=M3 l=20u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -570 0 0 {name=l89 lab=N3}
C {lab_pin.sym} 2780 -540 0 0 {name=l90 lab=D1}
C {lab_pin.sym} 2820 -510 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2820 -540 0 0 {name=l92 lab=VSS}
T {M3: INP-side shunt, same as M4 so both boost loops match: 10u/20u, strong inversion (gm/I about 11/V) so that the gate capacitance on D sets the loop UGF near 1 MHz with PM >= 58 deg} 2860 -560 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -540 0 0 {name=MC3 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -570 0 0 {name=l93 lab=S1}
C {lab_pin.sym} 3580 -540 0 0 {name=l94 lab=VC}
C {lab_pin.sym} 3620 -510 0 0 {name=l95 lab=N3}
C {lab_pin.sym} 3620 -540 0 0 {name=l96 lab=VSS}
T {MC3: shunt cascode on the fixed bias VC (no local regulator: a regulated cascode nested inside the boost loop at S made the macro DC solution fail)} 3660 -560 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -320 0 0 {name=M6 l=20u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -350 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} -420 -320 0 0 {name=l98 lab=D1}
C {lab_pin.sym} -380 -290 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} -380 -320 0 0 {name=l100 lab=VSS}
T {M6: gate-capacitance dummy of M5 on D1, so the two boost loops see the same load} -340 -340 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=MK2 l=2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 0 {name=l101 lab=E2}
C {lab_pin.sym} 380 -320 0 0 {name=l102 lab=INN}
C {lab_pin.sym} 420 -290 0 0 {name=l103 lab=F2}
C {lab_pin.sym} 420 -320 0 0 {name=l104 lab=S2}
T {MK2: as MK1 (isolated p-well shared with M2, tied to S2)} 460 -340 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -320 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 0 {name=l105 lab=F2}
C {lab_pin.sym} 1180 -320 0 0 {name=l106 lab=INN}
C {lab_pin.sym} 1220 -290 0 0 {name=l107 lab=S2}
C {lab_pin.sym} 1220 -320 0 0 {name=l108 lab=S2}
T {M2: as M1, isolated p-well tied to S2} 1260 -340 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -320 0 0 {name=MCG2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -350 0 0 {name=l109 lab=E2}
C {lab_pin.sym} 1980 -320 0 0 {name=l110 lab=CMS}
C {lab_pin.sym} 2020 -290 0 0 {name=l111 lab=D2}
C {lab_pin.sym} 2020 -320 0 0 {name=l112 lab=VDD}
T {MCG2: as MCG1} 2060 -340 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -320 0 0 {name=MNF2 l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -350 0 0 {name=l113 lab=D2}
C {lab_pin.sym} 2780 -320 0 0 {name=l114 lab=VN}
C {lab_pin.sym} 2820 -290 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2820 -320 0 0 {name=l116 lab=VSS}
T {MNF2: as MNF1. D2 is loop 2 high-impedance node (break point: gate of M4); it also drives M5} 2860 -340 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -320 0 0 {name=M4 l=20u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -350 0 0 {name=l117 lab=N4}
C {lab_pin.sym} 3580 -320 0 0 {name=l118 lab=D2}
C {lab_pin.sym} 3620 -290 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 3620 -320 0 0 {name=l120 lab=VSS}
T {M4: INN-side shunt, sinks Ib + Vid/R_deg; mirror input. 10u/20u (WL = 200 um2, gm/I 11/V): pair sigma(I) about 0.45%} 3660 -340 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MC4 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l121 lab=S2}
C {lab_pin.sym} -420 -100 0 0 {name=l122 lab=VC}
C {lab_pin.sym} -380 -70 0 0 {name=l123 lab=N4}
C {lab_pin.sym} -380 -100 0 0 {name=l124 lab=VSS}
T {MC4: shunt cascode on VC, weak inversion (VDSsat < 0.1 V) for the low end of the input window} -340 -120 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M5 l=20u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l125 lab=N5}
C {lab_pin.sym} 380 -100 0 0 {name=l126 lab=D2}
C {lab_pin.sym} 420 -70 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l128 lab=VSS}
T {M5: output mirror 1:1 of M4 (separate instance, own mismatch draw)} 460 -120 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MC5X l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l129 lab=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l130 lab=GA}
C {lab_pin.sym} 1220 -70 0 0 {name=l131 lab=N5}
C {lab_pin.sym} 1220 -100 0 0 {name=l132 lab=VSS}
T {MC5X: output cascode to X; its gate GA is the equaliser output in normal mode and VSS in test mode} 1260 -120 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MC5D l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1980 -100 0 0 {name=l134 lab=GB}
C {lab_pin.sym} 2020 -70 0 0 {name=l135 lab=N5}
C {lab_pin.sym} 2020 -100 0 0 {name=l136 lab=VSS}
T {MC5D: steering cascode to VDD (test mode): gate GB = equaliser output in test mode, VSS in normal mode} 2060 -120 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MAA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l137 lab=AT}
C {lab_pin.sym} 2780 -100 0 0 {name=l138 lab=N5}
C {lab_pin.sym} 2820 -70 0 0 {name=l139 lab=GX}
C {lab_pin.sym} 2820 -100 0 0 {name=l140 lab=VDD}
T {MAA, MAB: PMOS pair of the VDS equaliser: forces N5 = N4, so M5 copies M4 at equal VDS, and boosts the output cascode (X 0.3 to 1.0 V moves the output < 0.03%)} 2860 -120 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=MAB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 0 {name=l141 lab=AT}
C {lab_pin.sym} 3580 -100 0 0 {name=l142 lab=N4}
C {lab_pin.sym} 3620 -70 0 0 {name=l143 lab=AD}
C {lab_pin.sym} 3620 -100 0 0 {name=l144 lab=VDD}
T {MAB: equaliser input on N4 (reference)} 3660 -120 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MAN l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 0 {name=l145 lab=GX}
C {lab_pin.sym} -420 120 0 0 {name=l146 lab=AD}
C {lab_pin.sym} -380 150 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} -380 120 0 0 {name=l148 lab=VSS}
T {MAN, MAD: equaliser mirror load, 1u/16u: VGS near the GX level, so the pair has little systematic offset} -340 100 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MAD l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l149 lab=AD}
C {lab_pin.sym} 380 120 0 0 {name=l150 lab=AD}
C {lab_pin.sym} 420 150 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 420 120 0 0 {name=l152 lab=VSS}
T {MAD: equaliser mirror diode} 460 100 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MNB l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l153 lab=VN}
C {lab_pin.sym} 1180 120 0 0 {name=l154 lab=VN}
C {lab_pin.sym} 1220 150 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=l156 lab=VSS}
T {MNB: fold-sink reference diode at Ib/8, 2u/32u as MNF1/MNF2. The fold current sets the follower's share of the feed, so a fold error moves X's current against the divisor and shows as the other input's feedthrough. 2u/32u about halves the spread they give at 1u/16u; 4u/64u lowered VN by 33 mV and shifted the nominal odd terms by -0.9 nA, and 1u/64u left MNF2 near the edge of saturation at ff_hot} 1260 100 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=MBC l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l157 lab=VC}
C {lab_pin.sym} 1980 120 0 0 {name=l158 lab=VC}
C {lab_pin.sym} 2020 150 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2020 120 0 0 {name=l160 lab=VSS}
T {MBC: cascode bias diode at Ib/8, 1u/40u: VC = 0.39-0.45 V puts N3, N4 at 0.19-0.25 V over corners} 2060 100 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=MSA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 90 0 0 {name=l161 lab=GX}
C {lab_pin.sym} 2780 120 0 0 {name=l162 lab=TMB}
C {lab_pin.sym} 2820 150 0 0 {name=l163 lab=GA}
C {lab_pin.sym} 2820 120 0 0 {name=l164 lab=VSS}
T {MSA: passes GX to GA in normal mode} 2860 100 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 120 0 0 {name=MSAD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 90 0 0 {name=l165 lab=GA}
C {lab_pin.sym} 3580 120 0 0 {name=l166 lab=TM}
C {lab_pin.sym} 3620 150 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 3620 120 0 0 {name=l168 lab=VSS}
T {MSAD: pulls GA to VSS in test mode: MC5X off, X sees leakage only} 3660 100 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 340 0 0 {name=MSB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 310 0 0 {name=l169 lab=GX}
C {lab_pin.sym} -420 340 0 0 {name=l170 lab=TM}
C {lab_pin.sym} -380 370 0 0 {name=l171 lab=GB}
C {lab_pin.sym} -380 340 0 0 {name=l172 lab=VSS}
T {MSB: passes GX to GB in test mode: the equaliser keeps N5 = N4 through MC5D} -340 320 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MSBD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l173 lab=GB}
C {lab_pin.sym} 380 340 0 0 {name=l174 lab=TMB}
C {lab_pin.sym} 420 370 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 420 340 0 0 {name=l176 lab=VSS}
T {MSBD: holds GB at VSS in normal mode} 460 320 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=MIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1180 340 0 0 {name=l178 lab=TM}
C {lab_pin.sym} 1220 370 0 0 {name=l179 lab=TMB}
C {lab_pin.sym} 1220 340 0 0 {name=l180 lab=VDD}
T {MIP, MIN: local inverter TMB = not TM} 1260 320 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 340 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 310 0 0 {name=l181 lab=TMB}
C {lab_pin.sym} 1980 340 0 0 {name=l182 lab=TM}
C {lab_pin.sym} 2020 370 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 340 0 0 {name=l184 lab=VSS}
T {MIN: local inverter} 2060 320 0 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} -400 660 0 0 {name=RD1 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 630 0 0 {name=l185 lab=S1}
C {lab_pin.sym} -400 690 0 0 {name=l186 lab=CMS}
T {RD1: R_deg half, rppd 1u x 389u: R_deg = RD1 + RD2 = 200 kohm tt (head resistance included), 219 ss_cold, 182 ff_hot} -360 640 0 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 400 660 0 0 {name=RD2 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 630 0 0 {name=l187 lab=CMS}
C {lab_pin.sym} 400 690 0 0 {name=l188 lab=S2}
T {RD2: R_deg half; centre tap CMS biases MCG1, MCG2 and MPC (no DC current)} 440 640 0 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} -400 880 0 0 {name=CWL1 model=cparasitic C=650f spiceprefix=X}
C {lab_pin.sym} -400 850 0 0 {name=l189 lab=S1}
C {lab_pin.sym} -400 910 0 0 {name=l190 lab=VDD}
T {CWL1: isolated p-well of MK1/M1 (about 33u x 25u) to its n isolation at VDD: 0.97 fF/um2 area + 0.44 fF/um perimeter at 0.8 V reverse bias} -360 860 0 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 400 880 0 0 {name=CWL2 model=cparasitic C=650f spiceprefix=X}
C {lab_pin.sym} 400 850 0 0 {name=l191 lab=S2}
C {lab_pin.sym} 400 910 0 0 {name=l192 lab=VDD}
T {CWL2: isolated p-well of MK2/M2 to its isolation, as CWL1} 440 860 0 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=CWF1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 850 0 0 {name=l193 lab=F1}
C {lab_pin.sym} 1200 910 0 0 {name=l194 lab=S1}
T {CWF1: F1 diffusion inside the S1 well} 1240 860 0 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 2000 880 0 0 {name=CWF2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 850 0 0 {name=l195 lab=F2}
C {lab_pin.sym} 2000 910 0 0 {name=l196 lab=S2}
T {CWF2: F2 diffusion inside the S2 well} 2040 860 0 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 2800 880 0 0 {name=CW1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2800 850 0 0 {name=l197 lab=S1}
C {lab_pin.sym} 2800 910 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 880 0 0 {name=CW2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 3600 850 0 0 {name=l199 lab=S2}
C {lab_pin.sym} 3600 910 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 1100 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -400 1070 0 0 {name=l201 lab=CMS}
C {lab_pin.sym} -400 1130 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1100 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l203 lab=E1}
C {lab_pin.sym} 400 1130 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l205 lab=E2}
C {lab_pin.sym} 1200 1130 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1100 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 0 {name=l207 lab=D1}
C {lab_pin.sym} 2000 1130 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 1100 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 1070 0 0 {name=l209 lab=D2}
C {lab_pin.sym} 2800 1130 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 1100 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3600 1070 0 0 {name=l211 lab=N3}
C {lab_pin.sym} 3600 1130 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 1320 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -400 1290 0 0 {name=l213 lab=N4}
C {lab_pin.sym} -400 1350 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1320 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1290 0 0 {name=l215 lab=N5}
C {lab_pin.sym} 400 1350 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1320 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1290 0 0 {name=l217 lab=PD}
C {lab_pin.sym} 1200 1350 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1320 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1290 0 0 {name=l219 lab=VN}
C {lab_pin.sym} 2000 1350 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 1320 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 1290 0 0 {name=l221 lab=GX}
C {lab_pin.sym} 2800 1350 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 1320 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 1290 0 0 {name=l223 lab=GA}
C {lab_pin.sym} 3600 1350 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 1540 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 1510 0 0 {name=l225 lab=GB}
C {lab_pin.sym} -400 1570 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1540 0 0 {name=CW16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1510 0 0 {name=l227 lab=TAIL}
C {lab_pin.sym} 400 1570 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1540 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 0 {name=l229 lab=F1}
C {lab_pin.sym} 1200 1570 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1540 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 1510 0 0 {name=l231 lab=F2}
C {lab_pin.sym} 2000 1570 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 1540 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 1510 0 0 {name=l233 lab=AT}
C {lab_pin.sym} 2800 1570 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 1540 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3600 1510 0 0 {name=l235 lab=AD}
C {lab_pin.sym} 3600 1570 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 1760 0 0 {name=CW21 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -400 1730 0 0 {name=l237 lab=VC}
C {lab_pin.sym} -400 1790 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1760 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1730 0 0 {name=l239 lab=TMB}
C {lab_pin.sym} 400 1790 0 0 {name=l240 lab=VSS}
T {Start-up. With S1, S2 and CMS lifted by the VDD ramp through CWL1 and CWL2, the followers, folds and shunts all sit off, a stable state in which MPC is off and TAIL falls to VSS. SU then rises and MSU lifts D1, so M3 pulls S1 down and the loops start.} -600 1900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2040 0 0 {name=MSUS l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2010 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} -420 2040 0 0 {name=l242 lab=TAIL}
C {lab_pin.sym} -380 2070 0 0 {name=l243 lab=SU}
C {lab_pin.sym} -380 2040 0 0 {name=l244 lab=VDD}
T {MSUS: start-up pull-up, an eighth of a tail unit (Ib/32 in normal operation, strong once TAIL falls)} -340 2020 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2040 0 0 {name=MSUD l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2010 0 0 {name=l245 lab=SU}
C {lab_pin.sym} 380 2040 0 0 {name=l246 lab=TAIL}
C {lab_pin.sym} 420 2070 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 420 2040 0 0 {name=l248 lab=VSS}
T {MSUD: holds SU within a few mV of VSS while TAIL sits at its bias (0.54 V at ss_cold). Kept at 0.3u/1u because thin-oxide gate current loads TAIL: 1u/4u drew 1.9 nA at ff_hot (0.1% of Ib), this size about 0.15 nA} 460 2020 0 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2040 0 0 {name=MSU l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2010 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1180 2040 0 0 {name=l250 lab=SU}
C {lab_pin.sym} 1220 2070 0 0 {name=l251 lab=D1}
C {lab_pin.sym} 1220 2040 0 0 {name=l252 lab=VSS}
T {MSU: start-up follower into D1, a few uA against MNF1's Ib/8. In normal operation its VGS is about -0.2 V (picoamperes), and D1 is the side X does not copy. A pull-down on CMS was tried first and leaked 6 nA at ff_hot} 1260 2020 0 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2040 0 0 {name=CWSU model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 2010 0 0 {name=l253 lab=SU}
C {lab_pin.sym} 2000 2070 0 0 {name=l254 lab=VSS}
