v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_inj: test-current injector} -1300 -1060 0 0 0.3 0.3 {}
T {Biased only while TM is high, when hb_bias sinks Ib_m from ITBk and It from ITk, and each Xk sinks Ib_m + s*It.
For s = +1, hb_bias's own It sink is switched onto Xk. For s = -1, Mpsk sources It into ITBk below the base switch,
so Xk sinks Ib_m - It. No current source sits at Xk, which can be as close as 0.07 V to VDD (X2 at ff_hot).} -1300 -1000 0 0 0.2 0.2 {}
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
T {Base switches, 2u/0.5u. Their VGS (0.3 to 0.4 V with
body effect) keeps ITBk at least that far below VDD,
which is the headroom of the -It copy.} -1100 -660 0 0 0.2 0.2 {}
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
T {-It mirrors, 80u/8u ng=4 (640 um2 for matching), weak inversion.
The diode's VSG (0.27 to 0.42 V) is close to the copy's VSD at ITBk:
copy within 0.2% for X at VDD - 0.35 to VDD - 0.07 V, 0.83% at
VDD - 0.75 V (ff_hot). Diode and copy are separate instances.} -700 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -500 0 0 {name=Mpd1 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -530 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -720 -500 0 0 {name=l10 lab=D1}
C {lab_pin.sym} -680 -470 0 0 {name=l11 lab=D1}
C {lab_pin.sym} -680 -500 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -500 0 0 {name=Mps1 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -520 -500 0 0 {name=l14 lab=D1}
C {lab_pin.sym} -480 -470 0 0 {name=l15 lab=P1}
C {lab_pin.sym} -480 -500 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -300 0 0 {name=Mpd2 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -720 -300 0 0 {name=l18 lab=D2}
C {lab_pin.sym} -680 -270 0 0 {name=l19 lab=D2}
C {lab_pin.sym} -680 -300 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=Mps2 l=8u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -520 -300 0 0 {name=l22 lab=D2}
C {lab_pin.sym} -480 -270 0 0 {name=l23 lab=P2}
C {lab_pin.sym} -480 -300 0 0 {name=l24 lab=VDD}
T {+It steering, 2u/0.5u. Mkpx puts ITk on Xk while SkP is high;
Mkpd (PMOS, same gate) returns ITk to the diode Mpdk otherwise.
The -It mirror needs its input only while SkP is low.} -300 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=M1px l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l25 lab=X1}
C {lab_pin.sym} -320 -500 0 0 {name=l26 lab=S1P}
C {lab_pin.sym} -280 -470 0 0 {name=l27 lab=IT1}
C {lab_pin.sym} -280 -500 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=M1pd l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 0 {name=l29 lab=D1}
C {lab_pin.sym} -120 -500 0 0 {name=l30 lab=S1P}
C {lab_pin.sym} -80 -470 0 0 {name=l31 lab=IT1}
C {lab_pin.sym} -80 -500 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M2px l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l33 lab=X2}
C {lab_pin.sym} -320 -300 0 0 {name=l34 lab=S2P}
C {lab_pin.sym} -280 -270 0 0 {name=l35 lab=IT2}
C {lab_pin.sym} -280 -300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=M2pd l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l37 lab=D2}
C {lab_pin.sym} -120 -300 0 0 {name=l38 lab=S2P}
C {lab_pin.sym} -80 -270 0 0 {name=l39 lab=IT2}
C {lab_pin.sym} -80 -300 0 0 {name=l40 lab=VDD}
T {-It steering, PMOS 2u/0.5u: Mknb (SkN_B) into ITBk, Mknd (SkN) dump
to VSS. With ITBk as low as 0.3 V (X1 at ss_cold) Pk rises until Mknb passes It.} -700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -100 0 0 {name=M1nb l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l41 lab=P1}
C {lab_pin.sym} -720 -100 0 0 {name=l42 lab=S1N_B}
C {lab_pin.sym} -680 -70 0 0 {name=l43 lab=ITB1}
C {lab_pin.sym} -680 -100 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 0 {name=M1nd l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l45 lab=P1}
C {lab_pin.sym} -520 -100 0 0 {name=l46 lab=S1N}
C {lab_pin.sym} -480 -70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -480 -100 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M2nb l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l49 lab=P2}
C {lab_pin.sym} -320 -100 0 0 {name=l50 lab=S2N_B}
C {lab_pin.sym} -280 -70 0 0 {name=l51 lab=ITB2}
C {lab_pin.sym} -280 -100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=M2nd l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l53 lab=P2}
C {lab_pin.sym} -120 -100 0 0 {name=l54 lab=S2N}
C {lab_pin.sym} -80 -70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} -80 -100 0 0 {name=l56 lab=VDD}
T {SkN_B inverters, minimum logic} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mi1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l58 lab=S1N}
C {lab_pin.sym} 220 -70 0 0 {name=l59 lab=S1N_B}
C {lab_pin.sym} 220 -100 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mi1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l61 lab=S1N_B}
C {lab_pin.sym} 180 0 0 0 {name=l62 lab=S1N}
C {lab_pin.sym} 220 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=Mi2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l66 lab=S2N}
C {lab_pin.sym} 420 -70 0 0 {name=l67 lab=S2N_B}
C {lab_pin.sym} 420 -100 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mi2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l69 lab=S2N_B}
C {lab_pin.sym} 380 0 0 0 {name=l70 lab=S2N}
C {lab_pin.sym} 420 30 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l72 lab=VSS}
T {Estimated wire loads} 200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l73 lab=X1}
C {lab_pin.sym} 200 230 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l75 lab=X2}
C {lab_pin.sym} 300 230 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l77 lab=ITB1}
C {lab_pin.sym} 400 230 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l79 lab=ITB2}
C {lab_pin.sym} 500 230 0 0 {name=l80 lab=VSS}
