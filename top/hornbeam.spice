* hornbeam: microwatt four-quadrant multiplier macro, top level (hand-written; decks include it).
* Blocks: two hb_gm transconductors, the translinear core hb_core, the subtractor hb_sub, bias and trim
* hb_bias, test injector hb_inj, the sequencer hb_seq (standard cells, from `make seq`), and the load R_L.
* Iout = (V(OUT) - V(VREF)) / R_L; Io1 sources into OUT directly, hb_sub's copy of Io2 sinks from it, and
* hb_bias's offset DAC (IOS) sources or sinks there too.
.subckt hornbeam VDD VSS INP1 INN1 INP2 INN2 IREF OUT VREF G0 G1 G2 G3 G4 G5 OSS OS0 OS1 OS2 OS3 OS4 OS5
+ TEST_EN TCK
Xgm1 VDD VSS INP1 INN1 X1 TAIL1 TM hb_gm
Xgm2 VDD VSS INP2 INN2 X2 TAIL2 TM hb_gm
Xcore VDD VSS IB2 X1 X2 IX BY OUT IO2 VCP BX hb_core
Xsub VDD VSS IO2 OUT VCN hb_sub
Xbias VDD VSS IREF G0 G1 G2 G3 G4 G5 OSS OS0 OS1 OS2 OS3 OS4 OS5 IB2 TAIL1 TAIL2 ITB1 ITB2 IT1 IT2
+ IX BY VCP VCN OUT TM hb_bias
Xinj VDD VSS TM S1P S1N S2P S2N IT1 IT2 ITB1 ITB2 X1 X2 hb_inj
Xseq VDD VSS TCK TEST_EN TM S1P S1N S2P S2N hb_seq
* R_L: kit rhigh, about 300 kohm at tt (1360 ohm/sq; w = 1 um, l = 200 um); its body on VSS.
XRL OUT VREF VSS rhigh w=1u l=200u m=1 b=0
* Wire loads between blocks, from a floorplan of about 260 x 220 um with the core in the middle, hb_gm on
* its left and right, hb_bias below and hb_sub with R_L above. Metal2 and Metal3 at about 0.12 fF/um with
* the vias; the routes are 60 to 180 um long.
Xw1 X1 VSS cparasitic c=18f
Xw2 X2 VSS cparasitic c=18f
Xw3 IB2 VSS cparasitic c=15f
Xw4 TAIL1 VSS cparasitic c=20f
Xw5 TAIL2 VSS cparasitic c=20f
Xw6 IX VSS cparasitic c=10f
Xw7 BY VSS cparasitic c=12f
Xw8 VCP VSS cparasitic c=15f
Xw9 VCN VSS cparasitic c=15f
Xw10 IO2 VSS cparasitic c=8f
Xw11 OUT VSS cparasitic c=8f
Xw12 ITB1 VSS cparasitic c=15f
Xw13 ITB2 VSS cparasitic c=15f
Xw14 IT1 VSS cparasitic c=15f
Xw15 IT2 VSS cparasitic c=15f
Xw16 TM VSS cparasitic c=20f
* The core's BX and BY n-wells to the substrate. The kit's Magic extraction rules leave the n-well junction
* out, so the drawn wells are added here: BX's well and mp8's 8942 um2 and 497 um, BY's matched well and the
* pull-ups' well 15152 um2 and 881 um, at an estimated 0.1 fF/um2 and 0.5 fF/um (the lightly doped
* substrate's side of the junction at about 1 V of reverse bias; neither the kit's models nor its process
* specification give a figure). The followers' own wells on G2 and G6 (about 0.05 and 0.07 pF) sit inside
* the core, against 16 pF and more of gates on each line, and are left out.
Xw17 BX VSS cparasitic c=1143f
Xw18 BY VSS cparasitic c=1956f
.ends hornbeam
