* loop: every feedback loop of the macro, by Tian's double injection (normal mode)
* tools/loopbench.py runs this circuit at each input state: an operating point, then with that point as
* nodesets one AC run for each injection of each loop probed there. Each loop is opened in the bench-only
* copies of `make loops` (build/loop/*_loop.spice), which hold a 0 V series source Vloop_NET (+ at the
* opened gate NET) and a 0 A shunt source Iloop_NET into NET at every cut.
*
* loop       cut (gate of)           loop                                            states
* bx         hb_core XMp8 (LBX)      X1 -> mp8 -> BX -> wells of mp3, mp4, mp5 -> X1     in1neg zero in1pos in2neg in2pos
*                                                                                    prodneg prodpos
* sub        hb_sub G's loads (LG):  amplifier output G -> Mn1 -> IO2 -> Mp1 -> D ->    prodneg zero prodpos
*            Mn1's gate, Rd, Cc      Mn5/Mn6 -> G; G -> Rd -> Mn2 -> B -> Mp2 -> G;
*                                    G -> Cc -> Rc -> IO2 (every loop of hb_sub passes G)
* boostpa/b  hb_gm XM3 (LBP)         S1 -> M1/MK1 -> E1 -> MCG1 -> D1 -> M3 -> MC3 -> S1  own input -FS, 0, +FS
* boostna/b  hb_gm XM4 (LBN)         S2 -> M2/MK2 -> E2 -> MCG2 -> D2 -> M4 -> MC4 -> S2  own input -FS, 0, +FS
* eqa/b      hb_gm XMC5X (LEQ)       N5 -> MAA -> GX -> MSA -> GA -> MC5X -> N5          own input -FS, 0, +FS
* dumpa/b    hb_gm XMC5D (LDUMP)     N5 -> MAA -> GX -> MSB -> GB -> MC5D -> N5          test (loop_tm.sp)
* pb         hb_bias XMCPM (LPB)     SPM -> MAPM -> APM -> MCPM -> SPM (PB master)       zero
* ix         hb_bias XMCIX (LIX)     regulated cascode of IX                             zero
* ib         hb_bias XMCIB2 (LIB)    regulated cascode of IB2                            zero
* cn cp cb   hb_bias XMCN, XMCP,     gain DAC's regulated cascodes                       zero
* ca                 XMCB, XMCA
* vcp        hb_bias XMCVCP (LVCP)   regulated cascode of VCP                            zero
* taila/b    hb_bias XMCTAIL1/2      regulated cascodes of TAIL1, TAIL2                  zero
* byr byi    hb_bias XMCBYR, XMCBYI2 regulated cascodes of BY's reference and sink       zero
* osr        hb_bias XMCOSR (LOSR)   regulated cascode of the offset DAC's reference     zero
* byf        hb_bias XMBY2 (LBYF)    BY -> MBY1 -> BYX (RBYZ, CBYZ) -> MBY2 -> BY        zero
* ita/b      hb_bias XMCIT1/2        regulated cascodes of IT1, IT2 (off unless TM)      test (loop_tm.sp)
* tiba/b     hb_bias XMCITB1/2       regulated cascodes of ITB1, ITB2 (off unless TM)    test (loop_tm.sp)
*
* The bias block's currents do not depend on the inputs, so its loops are probed at zero input. hb_sub's
* current Io2 follows the product: its loop is probed at the product's -FS, zero and +FS (prodneg: input 1 at
* +FS and input 2 at -FS; prodpos: both at +FS), where Io2 spans its range. Both
* hb_gm instances are probed (a: Xgm1 on input 1, b: Xgm2 on input 2), each with the other input at zero.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.include $ROOT/build/netlist/hb_seq.spice
.include $ROOT/build/loop/hb_gm_loop.spice
.include $ROOT/build/loop/hb_core_loop.spice
.include $ROOT/build/loop/hb_bias_loop.spice
.include $ROOT/build/loop/hb_sub_loop.spice
.include $ROOT/build/loop/hornbeam_loop.spice
xdut vdd vss inp1 inn1 inp2 inn2 iref out vref g0 g1 g2 g3 g4 g5 oss os0 os1 os2 os3 os4 os5 ten tck
+ hornbeam_loop
.end
