v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_inj: test-current injector. In test mode it sinks Ib_m + s*It from X1 and X2 (s = -1, 0, +1 per input, from
the sequencer) in place of the transconductors, whose outputs are then steered to VDD. It carries no current in
normal mode: hb_bias sinks ITBk and ITk only while TM is high. +It is a sink steered into Xk (S1P) or to VDD;
-It is a source steered into Xk (S1N) or to VSS: current steering, so each copy keeps flowing and settles fast.} -1300 -1000 0 0 0.25 0.25 {}
C {iopin.sym} -1300 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -780 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1300 -760 0 0 {name=p3 lab=TM}
C {iopin.sym} -1300 -740 0 0 {name=p4 lab=S1P}
C {iopin.sym} -1300 -720 0 0 {name=p5 lab=S1N}
C {iopin.sym} -1300 -700 0 0 {name=p6 lab=S2P}
C {iopin.sym} -1300 -680 0 0 {name=p7 lab=S2N}
C {iopin.sym} -1300 -660 0 0 {name=p8 lab=IT1}
C {iopin.sym} -1300 -640 0 0 {name=p9 lab=IT2}
C {iopin.sym} -1300 -620 0 0 {name=p10 lab=ITB1}
C {iopin.sym} -1300 -600 0 0 {name=p11 lab=ITB2}
C {iopin.sym} -1300 -580 0 0 {name=p12 lab=X1}
C {iopin.sym} -1300 -560 0 0 {name=p13 lab=X2}
T {Base switches: connect hb_bias's Ib_m sinks to X1 and X2 while TM is high. W/L = 2u/0.5u; with X2 near
VDD - 0.25 V the switch saturates and works as a cascode, passing the current unchanged.} -1100 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -500 0 0 {name=Msb1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -530 0 0 {name=l1 lab=X1}
C {lab_pin.sym} -1120 -500 0 0 {name=l2 lab=TM}
C {lab_pin.sym} -1080 -470 0 0 {name=l3 lab=ITB1}
C {lab_pin.sym} -1080 -500 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -500 0 0 {name=Msb2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -530 0 0 {name=l5 lab=X2}
C {lab_pin.sym} -920 -500 0 0 {name=l6 lab=TM}
C {lab_pin.sym} -880 -470 0 0 {name=l7 lab=ITB2}
C {lab_pin.sym} -880 -500 0 0 {name=l8 lab=VSS}
T {It mirrors, one per input: hb_bias sinks It = 1 uA from ITk into the PMOS diode Mpdk; Mpsk sources It
(the -It branch) and Mpmk feeds the NMOS diode Mndk, whose copy Mnsk sinks It (the +It branch).
PMOS W/L = 80u/8u (weak inversion: saturated at 0.1 V, since -It enters X2 near VDD - 0.2 V) and NMOS W/L = 2u/10u (strong inversion: drain-induced barrier lowering in weak inversion moved the copy by 20%); long L because the copies work at other VSD than the diodes: weak to moderate inversion, so the copies stay saturated at
0.15 V; W*L >= 64 um2 keeps each copy within about 0.5% (the test row allows 8%).} -700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -500 0 0 {name=Mpd1 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -530 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -720 -500 0 0 {name=l12 lab=IT1}
C {lab_pin.sym} -680 -470 0 0 {name=l13 lab=IT1}
C {lab_pin.sym} -680 -500 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -500 0 0 {name=Mps1 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -520 -500 0 0 {name=l16 lab=IT1}
C {lab_pin.sym} -480 -470 0 0 {name=l17 lab=P1}
C {lab_pin.sym} -480 -500 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=Mpm1 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -320 -500 0 0 {name=l20 lab=IT1}
C {lab_pin.sym} -280 -470 0 0 {name=l21 lab=ND1}
C {lab_pin.sym} -280 -500 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -500 0 0 {name=Mnd1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 0 {name=l23 lab=ND1}
C {lab_pin.sym} -120 -500 0 0 {name=l24 lab=ND1}
C {lab_pin.sym} -80 -470 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -80 -500 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=Mns1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 80 -500 0 0 {name=l28 lab=ND1}
C {lab_pin.sym} 120 -470 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 120 -500 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -300 0 0 {name=Mpd2 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -330 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -720 -300 0 0 {name=l32 lab=IT2}
C {lab_pin.sym} -680 -270 0 0 {name=l33 lab=IT2}
C {lab_pin.sym} -680 -300 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=Mps2 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -520 -300 0 0 {name=l36 lab=IT2}
C {lab_pin.sym} -480 -270 0 0 {name=l37 lab=P2}
C {lab_pin.sym} -480 -300 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=Mpm2 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -320 -300 0 0 {name=l40 lab=IT2}
C {lab_pin.sym} -280 -270 0 0 {name=l41 lab=ND2}
C {lab_pin.sym} -280 -300 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=Mnd2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l43 lab=ND2}
C {lab_pin.sym} -120 -300 0 0 {name=l44 lab=ND2}
C {lab_pin.sym} -80 -270 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -80 -300 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=Mns2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l47 lab=N2}
C {lab_pin.sym} 80 -300 0 0 {name=l48 lab=ND2}
C {lab_pin.sym} 120 -270 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 120 -300 0 0 {name=l50 lab=VSS}
T {Steering switches, W/L = 2u/0.5u. +It: Mk_pin (gate SkP) takes Nk's sink to Xk, Mk_pdump (gate SkP_B) to VDD.
-It: Mk_nin (PMOS, gate SkN_B) gives Pk's source to Xk, Mk_ndump (PMOS, gate SkN) to VSS.} -700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -100 0 0 {name=M1pin l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l51 lab=X1}
C {lab_pin.sym} -720 -100 0 0 {name=l52 lab=S1P}
C {lab_pin.sym} -680 -70 0 0 {name=l53 lab=N1}
C {lab_pin.sym} -680 -100 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -100 0 0 {name=M1pdump l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} -520 -100 0 0 {name=l56 lab=S1P_B}
C {lab_pin.sym} -480 -70 0 0 {name=l57 lab=N1}
C {lab_pin.sym} -480 -100 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M1nin l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l59 lab=P1}
C {lab_pin.sym} -320 -100 0 0 {name=l60 lab=S1N_B}
C {lab_pin.sym} -280 -70 0 0 {name=l61 lab=X1}
C {lab_pin.sym} -280 -100 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=M1ndump l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l63 lab=P1}
C {lab_pin.sym} -120 -100 0 0 {name=l64 lab=S1N}
C {lab_pin.sym} -80 -70 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} -80 -100 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 100 0 0 {name=M2pin l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 70 0 0 {name=l71 lab=X2}
C {lab_pin.sym} -720 100 0 0 {name=l72 lab=S2P}
C {lab_pin.sym} -680 130 0 0 {name=l73 lab=N2}
C {lab_pin.sym} -680 100 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=M2pdump l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 70 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} -520 100 0 0 {name=l76 lab=S2P_B}
C {lab_pin.sym} -480 130 0 0 {name=l77 lab=N2}
C {lab_pin.sym} -480 100 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=M2nin l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l79 lab=P2}
C {lab_pin.sym} -320 100 0 0 {name=l80 lab=S2N_B}
C {lab_pin.sym} -280 130 0 0 {name=l81 lab=X2}
C {lab_pin.sym} -280 100 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=M2ndump l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l83 lab=P2}
C {lab_pin.sym} -120 100 0 0 {name=l84 lab=S2N}
C {lab_pin.sym} -80 130 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} -80 100 0 0 {name=l86 lab=VDD}
T {Local inverters for the dump gates, W = 1u (NMOS) and 2u (PMOS), L = 0.13u: minimum logic.} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mi1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l92 lab=S1P}
C {lab_pin.sym} 220 -70 0 0 {name=l93 lab=S1P_B}
C {lab_pin.sym} 220 -100 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mi1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l95 lab=S1P_B}
C {lab_pin.sym} 180 0 0 0 {name=l96 lab=S1P}
C {lab_pin.sym} 220 30 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=Mi2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l102 lab=S1N}
C {lab_pin.sym} 420 -70 0 0 {name=l103 lab=S1N_B}
C {lab_pin.sym} 420 -100 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mi2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l105 lab=S1N_B}
C {lab_pin.sym} 380 0 0 0 {name=l106 lab=S1N}
C {lab_pin.sym} 420 30 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mi3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l112 lab=S2P}
C {lab_pin.sym} 620 -70 0 0 {name=l113 lab=S2P_B}
C {lab_pin.sym} 620 -100 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mi3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l115 lab=S2P_B}
C {lab_pin.sym} 580 0 0 0 {name=l116 lab=S2P}
C {lab_pin.sym} 620 30 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=Mi4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l122 lab=S2N}
C {lab_pin.sym} 820 -70 0 0 {name=l123 lab=S2N_B}
C {lab_pin.sym} 820 -100 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mi4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l125 lab=S2N_B}
C {lab_pin.sym} 780 0 0 0 {name=l126 lab=S2N}
C {lab_pin.sym} 820 30 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l128 lab=VSS}
T {Estimated wire loads (schematic only).} 200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l131 lab=X1}
C {lab_pin.sym} 200 230 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l133 lab=X2}
C {lab_pin.sym} 300 230 0 0 {name=l134 lab=VSS}
