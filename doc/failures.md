# Design failures met on the way

Each entry: what failed, its cause, the fix. Schematic level, tt unless named.

## hb_core
- **Cascoded diodes did not fit.** The plan cascoded mp2 and mp6. The core devices' VSG is only 0.21 to
  0.27 V in weak inversion with the wells forward biased, which leaves no room for a cascode inside the diode
  (it needs VSG > VSD + 0.1 V). Fix: the diodes are plain; every copy's cascode holds its drain at the diodes'
  voltage instead (VCP = VDD - VSG(core) - VSG(cascode)). The plan's reason is in the review table.
- **Copies 0.4% to 0.75% low.** VCP first put the copies' drains at VSD = 0.14 V against the diodes' 0.21 V;
  the core devices move 0.5% per 100 mV of drain. Fix: hb_bias's VCP drop resistor sized for 0.21 V.
- **Product of the (+,+) quadrant 8% low with ideal inputs.** The back gate's leverage depends on the gate
  voltage (the slope factor depends on the surface potential), so I5/I6 is not exactly I4/I2 when mp6's gate
  moves with Iin2. Not removed: it is the core's own nonlinearity (the letter's own circuit shows it); a wider
  device lowers it only a little (W doubled: 8.0% to 6.3%). It leaves about 3.4% of bilinear residual at tt.

- **Bias loop made faster, input 1's path not.** A wider mp8, a local Ix ratio up to 4 and a smaller C_X1
  moved the loop's crossover to 4 to 6 MHz, but input 1's path stayed at 520 to 600 kHz. BX's swing couples
  through the gate-to-well capacitance of mp3 and mp4 (about 3.3 pF) into IB2 and moves the divisor, a lag
  of about wC/gmb4 (6 degrees at 100 kHz). Holding IB2 and X2 with 1 uF each (a bench-only check) lifted the
  path to 2.7 to 7 MHz. Fix so far: mp8 and Ix unchanged, C_X1 0.9 pF with an 80 kohm rppd in series (a zero
  near 2.3 MHz), which keeps 51 degrees of margin and gives 284 kHz at tt. The coupling itself is listed.
- **A capacitor on IB2 did not help.** Against gm2 of 68 uS it would need more than 100 pF at 100 kHz.
- **The core's (+,+) and (+,-) products read 21% low at ff_hot.** The diodes mp2 and mp6 run at
  VSD = VSG of 63 to 103 mV there (2 to 3.5 kT/q at 70 C), because the BY wells are forward biased and the
  threshold is low, so each carries 5 to 12% less than its saturated copies. The same saturation gives the
  core half of the gain drift from 27 to 70 C at tt (-1.5% of -4.0%). Shifting both diodes' drains 0.15 V
  below their gates (an ideal source, bench only) brings the quadrants at ff_hot to -1.5 to -7.5% and the
  drift to -0.6%. Fix: the regulated masters below.
- **Feedthrough of 39.8 nA at ff_hot on the die with no mismatch.** The same diodes: with errors eps2 and
  eps6 in the two diodes the output carries -eps2*Iin2 + (eps6 - eps2)*Iin1, so input 2 reached the output
  through the divisor, and regulating mp2 alone moves the term to input 1. The sampled feedthrough row ran at
  tt only, so the binding row was judged there (23.1 nA). Fix: both masters cascoded from VCP like their
  copies, each gate line driven by a source follower from the master's node, with a diode-connected copy of
  the master as the follower's pull-up. With no mismatch the feedthrough reads 2.37 / 2.81 / 1.75 nA at tt /
  ss_cold / ff_hot (whole run of 14acc2b), and the gain error, bandwidth and test mode rows are met too.
- **The first regulated form slowed input 2 at low current.** The G6 loop's crossover, about gm6/2 over X2's
  capacitance, follows I6; with 5 pF on X2 and a one-width pull-up it sat below the plain diode's pole, so
  input 2's phase at 100 kHz ran from -18.9 degrees at -FS to -5.5 at +FS at ss_cold, code 13 (review H1).
  Fix: Mu6 at two master widths, so the follower carries 2*I6 and G6's pole moves up, Mf6 100u/1u, and
  3.8 pF on X2: -14.1 to -3.4 degrees there (tb_core_loops on 14acc2b).
- **A pull-up with 40 um fingers carried 0.15 uA for 4 uA.** Mu2 written as 1600u with ng = 40 ran at a
  tenth of the current density of the core's 20 um fingers at the same VSG. Fix: 20 um fingers (ng = 80).
- **rppd zeros on IB2 and X2 left KLU operating points singular.** A 25 and a 35 kohm rppd in series with the
  loops' MIMs gave 57 to 73 degrees with smaller caps, but they carry no DC current, and KLU stopped on a
  singular matrix at their joints in 8 runs of a whole run (quadrants at ff_hot, nonlin at ss_cold among
  them); with the resistors ideal the same decks converged. Fix: plain MIMs of 10 and 3.8 pF.

- **Loop margins fell with the gates twice as long.** L of mp1 to mp7, mpd, Mu2 and Mu6 from 0.8 to 1.6 um
  doubled the gate capacitance on G2, G6 and BX and halved each loop's second pole. The three loops lost 10
  to 13 degrees, and the bias loop reached 44.5 degrees at ff_hot, code 0 (tb_core_loops, schematic). Fix:
  Cx1 27 um a side in place of 24, which keeps the bias loop at 52.4 degrees or more at every corner and code
  for 3 to 5% of input 1's bandwidth. G2 and G6 keep 50.3 / 52.7 / 47.8 and 51.0 / 53.6 / 48.3 degrees at
  tt / ss_cold / ff_hot (signoff sim on 1f5a8bd), below the plan's 55 (listed). Twelve MIM squares on IB2
  in place of eight brought G2's loop back to 55.7 to 60.6 degrees but took the macro's bandwidth to 410.9
  / 365.4 / 429.8 kHz, because BX's swing reaches G2 and G2's loop sits in input 1's path. They were left
  out.

## hb_sub
- **No headroom with a weak-inversion lower pair.** The kit's lv NMOS threshold is low (VGS 0.27 V at 4 uA
  for 12u/5u), so the wide-swing connection left the lower pair in triode. Fix: strong inversion, 4u/10u
  (VGS 0.46 V), which also matches better for the same gate capacitance.
- **Copy moved 2.4% over OUT = 0.3 to 0.7 V** with 10u/1u cascodes (low intrinsic gain). Fix: 20u/2u.
- **Copy 0.7% high at Io2 = 6 uA.** VCN held the lower pair at 0.19 V, at the edge of triode at the top
  current. Fix: VCN drop raised to about 0.23 V.

- **The amplifier loop at 30.6 degrees at the ss_cold_hv crossing** (slow devices, 0 C, 1.32 V), with Io2 =
  6 uA; 84.4 degrees at ss_cold (1.08 V). Its crossover moved from 3.7 to 9 MHz to 23 MHz there, and
  hb_sub's supply current rose from 1.25 to 2.38 uA: the tail Mp3, gate on VSS, takes its current from the
  supply. A twice larger Cc did not help (29.0 degrees); a 30u-long tail gave 86 degrees. Fix: Mp3
  0.5u/15u, which fits the drawn place: 59.1 degrees worst over the three corners and four crossings, the
  delay at most 10.9 ns against 20.

- **A larger lower pair cost the product's bandwidth.** The pair at 12u/30u, 8u/20u and 6u/15u (360, 160
  and 90 um2), each with Cc, Rc, Rd and the tail retuned, kept tb_sub's margin and 100 kHz delay, but the
  copy's gain rose 3.9% (160 um2) to 11% (360 um2) at 300 kHz, since the pair's gate pole fell to about 2
  and 1 MHz against 8 MHz at 40 um2. The macro's bandwidth fell to 350 / 274 kHz at tt / ss_cold with 160
  um2, 228 / 186 kHz with 360 um2 and 411 kHz at tt with 90 um2, against 455 / 356 kHz (schematic hb_sub
  put in copies of the sign-off's decks of 94884c5). Not built: the pair stays 4u/10u.

## hb_inj
- **+It copy 9 to 11% high (second cut).** The PMOS-to-NMOS It copy chain ran its devices at 0.83 to 1.0 V
  of drain against 0.35 V on the diodes. Fix: hb_bias's own It sink is switched onto X directly, so there is
  no copy.
- **-It needs headroom that X2 does not leave.** X2 sits 0.07 to 0.27 V below VDD, so a PMOS source into X2
  misses. Fix: the -It copy sources into ITB below the base switch, which gives it at least 0.3 V.
- **Test mode read 4.48% at tt only because of the +It error.** The high +It copies offset the core's low
  (+,+) product. With exact currents tt reads 8.6%: the rest is the core's (listed), not the injector's.
- **+It copy 20% high.** The NMOS copy in weak inversion (8u/8u at 1 uA) moved with its drain voltage by
  drain-induced barrier lowering (diode at 0.23 V, copy at 0.82 V). Fix: strong inversion, 2u/10u.
- **-It copy 1% low into X2 near VDD.** PMOS 20u/4u needed more than the 0.2 V left. Fix: 80u/8u.

## hb_gm (first cut)
- The INP side's shunt carries Ib - Vid/R; the INN side's shunt is the one mirrored to X.
- A plain flipped-voltage follower had no headroom at the top of the window (low NMOS threshold): folded.
- Output moved 1 to 2.5% with X (cascode gain about 40): regulated cascodes.
- Loop phase margin 17 to 32 degrees with one gate on D1: a dummy gate balances the two loops.
- Gm 12.5% below 1/R_deg: body effect of the followers (bulk on VSS) gives a tracking of 0.876. Open in
  the first cut; see the revision below.

- **BY's flipped follower had 41.9 degrees of margin at tt and 30.8 at ss_cold** once the loop bench probed
  it in the macro: above the RC zero (about 30 kHz) the loop kept 17 to 20 dB at 100 kHz and crossed near
  0.6 MHz, past the poles of BYX and of BY (the core's wells). Fix: RZ halved to 1.35 Mohm and CZ doubled to
  about 4 pF, which keeps the zero: 74, 60 and 89 degrees at tt, ss_cold and ff_hot.
- **ITB -1.4% and It -0.6% against IB2 at ff_hot (test mode).** The pull-downs on the gated boost
  amplifiers' outputs, off in test mode, still leaked 2.1 nA of the amplifiers' 31 nA load, and the copies
  run at 2.9 kT/q of drain there (0.2% per mV). Fix: the pull-downs are removed; while TM is low the keeper
  lifts the source node to VDD and the amplifier's own device holds the cascode gate at VSS. ITB now reads
  -0.20% and It -0.02% at ff_hot.
- **Longer gate-line keepers were dropped.** They brought ITB to -0.15% but, on in normal mode with 1.2 V on
  their gates, tunnelled 4.6 nA more supply current. Wider T-switch passes were dropped too: their gate
  current from TM fed the DN master and raised test-mode IB2 by 0.6%.

## hb_gm (start-up)
- **Dead after power-up once the bias started.** The supply ramp lifts S1, S2 and CMS through the p-well
  capacitances, which leaves the followers, folds and shunts off with TAIL at 0 V (ss_cold came up at
  1362 nA for 386 nA). Fix: MSUS and MSUD sense TAIL and drive a follower MSU into D1 while TAIL is low; in
  normal operation MSU sits at VGS of about -0.2 V (6 pA).
- **tb_gm at ss_cold fell back to transient operating points since the start-up path** (about a dozen,
  some 2 minutes each, 25 minutes in all where it had taken 2.5). The first point of each +-0.25 V input
  sweep failed every continuation method, and so did each window point above the common-mode edge, where
  MPC cannot carry Ib, the bench's ideal tail sinks pulled TAIL below VSS and the start-up turned fully on.
  A stronger MSUD (1u/1u) stopped the macro's start-up transient at ss_cold ("timestep too small"), so it
  was dropped. Fix in the benches: the copies' tails are mirror outputs, as hb_bias gives them, which
  clears the input sweeps, and the window is read by tb_gm_window, whose sweep stops at 0.85 V. tb_gm now
  runs in 138 s at ss_cold with no fallback. The start-up still fires above the window's upper edge, outside
  the input range (listed).
- **A pull-down on CMS held its own stuck state** (it sank more than the shunts could carry) and, limited to
  Ib/8, leaked 6 nA at ff_hot. Fix: the follower into D1 above.
- **Sensing D1 and D2 made the transient stop** ("timestep too small") through a tight local loop from SU to
  D1 and back. Fix: sense TAIL, which does not depend on the input.
- **Gate current of a 1u/4u NMOS on TAIL drew 1.9 nA at ff_hot** (0.36% of the output). Fix: 0.3u/1u.

## hb_gm (revision)
- Macro DC sweeps failed at Vid1 = 20 mV ("trouble with node inp1"): regulated shunt cascodes nested inside the
  boost loops. Fix: plain shunt cascodes on a fixed bias, and a drain equaliser on the output mirror outside
  the loops.
- Gm 12.5% low and drifting 1.4% over 0 to 70 C (body effect, tracking 0.876): followers in isolated p-wells
  tied to their sources; isolated wells alone reached 0.965 (drain-induced barrier lowering), so each follower
  is a self-cascode. Tracking 0.997 to 0.998 at every corner.
- The bench's probe copies shared an input resistor and coupled through the gate capacitance (24 dB read
  for 46 dB): separate resistors per copy.

- The fold sinks MNF1, MNF2 and their diode MNB (1u/16u) gave 3.6 / 1.6 nA of spread to the two inputs'
  feedthrough terms over six samples at tt (tools/mmshare.py on 94884c5): a fold error moves the follower's share of the feed, and so X's current against the
  divisor. Fix: 2u/32u, 2.0 / 0.7 nA on the same samples. At 4u/64u VN fell 33 mV, the nominal die's odd terms moved by -0.9 nA and its
  feedthrough reached 3.10 nA at ss_cold (own row 3 nA); at 1u/64u MNF2 sat near the edge of saturation at
  ff_hot and X's current at zero input read 0.56% high (tb_gm).
- Input followers M1, M2 at 14u/1.4u, for a smaller offset, left MK1 holding M1 at only 0.076 to 0.085 V, and
  the tracking at full scale fell from 0.995 to 0.990 at ff_hot (tb_gm). Not kept.
- The output mirror M3 to M6 at 14.2u/28.4u (W·L 403 um2, for a third less mismatch) put the gm's bandwidth at
  1.0 / 1.4 / 0.73 MHz against 4.0 / 5.8 / 2.5 MHz at tt / ss_cold / ff_hot (tb_gm). Not kept.

## hb_bias
- **Dead after power-up at ss_cold.** The PB master's regulated cascode took its only pull-up from PB itself,
  so with PB at VDD every boost amplifier and VCN stayed off (PB 0.99 V, APM 17 mV, output -0.08 nA at
  150 us). Fix: a start-up path. MSUK, gated by IREF, pulls node SU low from the start of the ramp, MSU then
  lifts APM, and MSUS senses a running PB and turns MSU off (SU 12 mV below VDD, under 0.1 nA of leakage).
- Plain cascodes on the long-channel outputs changed 0.4% over 0.6 to 1.0 V (cascode gain about 45):
  regulated cascodes on every precision output.
- Gate-switched NMOS units leaked when off at ff_hot: series switches with keepers; PMOS offset units.
- 0.3u/20u pass switches leaked gate current into the gain DAC's gate line (1.77% step): T-switches.
- BY's follower nearly oscillated when its inner bias was made accurate: an RC from the inner node to VDD
  (its impedance still peaks at 22 kohm; listed).
- Unit arrays written as one instance with m = N got one mismatch draw of a single unit: one device of the
  whole width with one finger per unit.
- The macro's transient stopped at 183 us ("trouble with node iref"): the regulated cascodes' boost amplifiers
  rang near 9 MHz (2 fF on their outputs). Fix: 0.29 pF MIM on each amplifier output; the macro's transient
  then ran 20 us in 25 s where it had taken almost 4 minutes.
- **The gain DAC fell 34.25% from code 32 to 63, not 35%.** Built on Q = 19/18 over four codes, its
  ratio from code 32 to 63 was Q^(31/4) = 1.521 by design (tb_dac 34.24 / 34.25 / 33.93% at tt / ss_cold /
  ff_hot; no bench printed the range until then). Fix: Q = 18/17, the N diode's 17 + 1 units, with the
  other stages' units chosen for Q^2, Q^4 and Q^8 and r(32) within 0.06% of 1 (commit 2bc5fbb). A first
  choice of the closest fractions gave r(32) = 1.004: the slow die's trim then landed 0.41% low at 27 C and
  its gain error reached -2.86% at 70 C (from -2.46%), so it was left out. Its g5 series switch widened from
  4 to 6.5 um also left the gain bench's first operating point at ss_cold, 27 C, 1.08 V unsolved with KLU;
  the switch stays 4 um. With the fix, feedthru's sample 21 at ss_cold rose from 40.8 to 45.8 nA: its offset
  trim landed one code nearer zero (-25 for -26) and hb_bias's resized devices carry other mismatch. Over the
  30 samples at ss_cold the figures moved both ways (13 up, 17 down, -7.1 to +4.9 nA), the odd terms' spreads
  went from 11.1 / 10.0 to 10.9 / 9.6 nA and the same two dice miss (signoff sim feedthru at ss_cold on
  5c3f5aa against the whole run of 3615ee4); the row's worst rose 4%, 44.8 to 46.6 nA. The fix was kept.

## hb_seq
- Yosys's write_spice orders pins by Liberty and leaves VDD and VSS open: the netlist is written from
  Yosys's JSON with each cell's pins in the order of the kit's own subckt lines.
- Transistor-level bench stopped with "timestep too small" at TCK edges: tight abstol and chgtol.
- The RTL read unknown outputs until the first TCK edge when TEST_EN was held low from time zero, because an
  asynchronous reset that never falls gives Icarus no edge. The benches start TEST_EN unknown and then low,
  as a real power-up does.

## Model
- **The product term vanished from the bilinear fit on a 41 x 41 grid.** In amperes the x*y column is
  1e-12 of the others, and lstsq's cut-off, which grows with the number of rows, dropped it (a fitted
  product of 1.6e-19). Fix: meas/bilinear.py scales both inputs to one before the fit. The nonlinearity
  bench's 9 x 9 grid was not affected.
- **The core's input path had no response at zero input.** The product is zero while the other input is
  zero, so the AC run showed no corner frequency. Fix: the model's core deck holds the other input at +FS.
- **The fitted core device is not unique.** In weak inversion only the combination of vt0 and i_spec
  is fixed by the data (1.3 to 2.2 mA of i_spec at each corner), so neither is a device figure on its own.
  The agreement and the slope factor n (1.24 to 1.27) are what the fit stands for.

## Layout (hb_core, hb_sub)
- **Gate via bar against the source and drain Metal2.** With the generator's gates joined and via1 on them,
  the gate bar on Metal2 came 0.105 to 0.15 um from the source and drain strips (M2.b). Fix: `viagate 0`,
  gates joined on Metal1 and the buses drawn by the script.
- **Abutted units shorted their gates.** With `conn_gates 1` the generator's gate bar reaches the centres of
  the end strips, so two abutted units on different gates touched. Fix: `conn_gates 0` and the script's own
  gate bars.
- **Generated devices missing from the GDS.** Generated cells live only in memory, `save` writes the top cell
  alone, and in batch mode `magic::gencell` places nothing before a cell is loaded. Fix: the scripts load
  and rename the top cell first, and write the GDS before the .mag (saving first renamed the GDS cell).
- **A port label off metal.** A label placed on a ring's contact row went to the contact layer. Fix: the
  ring labels sit beside the contact row.
- **Latch-up rules on 20 um fingers.** Two rows of 20 um fingers put P+ more than 20 um from a well tie
  (LU.a), and an uncontacted tie strip reached too far from its contacts (LU.d). Fix: an n-tap strip between
  the rows with a contact at every unit boundary.
- **rppd without EXTBlock.** Magic writes no EXTBlock (111/0) for rppd. Fix: after Magic, make layouts copies
  SalBlock onto EXTBlock in each GDS (tools/extblock.py).
- **The n-wells' junction capacitance is not extracted.** The kit's Magic extraction rules leave the n-well
  out, so the 600 fF estimates on BX and BY went with the schematic's wire loads. Fix: the drawn wells'
  capacitance (740 fF on BX, 700 fF on BY, from their area and perimeter) is added in the top and in the core
  benches' fixture.
- **The macro twice as slow on the extracted core.** signoff's extraction writes each of the core's 366
  fingers as a device, and every macro bench slowed by about two (207 CPU-minutes for the whole run), while
  the operating points of bw and the loop bench at ss_cold stopped converging. Fix: the macro's benches take
  that extraction with each device's parallel fingers merged (18 devices), areas, perimeters and
  capacitances kept: 147 CPU-minutes, and every point converges.
- **A TopMetal1 strap beside Cx1 failed TM1.b and MIM.e.** Cx1's top plate reaches 1 um past its drawn
  width: Magic's cap_cmim puts Metal5 from x to x + w + 1.2, the MIM from x + 0.6 to x + w + 0.6 and the
  TopMetal1 plate from x + 0.8 to x + w + 0.4. Fix: the strap keeps 11 um from Cx1's plate.
- **A device with source and drain on one net.** The gate-load dummy mpd has both on VDD, and the extraction
  then gives one of its fingers the block's whole VDD diffusion (1743 um²). No drawing avoids it, and it was
  first listed as a tool item, but the macro simulates the project's own merge of that extraction, so the
  fault was the merge's to mend. Also, fingers written with as = 0 were summed as zero, where the kit computes
  a finger's own areas. Fix: the merge (tools/mergefingers.py) gives every finger whose source and drain
  share a net the kit's one-finger areas on both sides, and fills the kit's own areas into every zero-area
  finger before summing: mpd 272p / 272p in place of 152p / 1743.6p, each end-dummy group 54.4p / 54.4p in
  place of 36.4p / 0p. Bandwidth at tt moved from 296.4 kHz (whole run of 2699100) to 294.3 kHz (b7c4cdc).
- **The wide-metal space between two wide lines.** On test layouts the kit's KLayout deck passed two 0.5 um
  Metal1 lines 0.2 um apart, two 12 um lines 0.5 um apart on Metal1 and Metal3, and two 6 um TopMetal2
  lines 4 um apart over 60 um, because its shielded space check from a layer to its own wide part lets two
  facing wide edges shield each other. The project's rule script (tools/rulecheck.py) measures these rules
  on the whole layer and catches each case; its tests keep them.

## Benches
- **Two offset trims at ss_cold on a macro that had not started.** With the core's longer gates the second
  operating point of samples 16 and 29 at ss_cold fell back to ngspice's transient operating point, whose
  20 us ended before the macro had started, and the trim read a step of -297 nA and an LSB of 57 nA. Fix:
  60 us (`optran` in the sign-off's [spice] init), which gave LSBs of 4.77 and 4.05 nA.
- **Mismatch shares that did not add up.** The first share runs set mm_ok=0 on the other groups' devices. The
  kit then hands agauss a zero sigma, ngspice draws no number, and every later device moves onto another
  draw, so the two hb_gm instances' mirrors read the same term and the parts missed the whole by 29 / 20 nA
  rms on two samples. Fix: tools/mmshare.py runs a copy of the kit's mismatch models that multiplies the
  draw by zero, and the parts add to the whole within 0.07 / 0.06 nA rms over 30 samples.
- **One sample's offset trim found no operating point.** With the gain DAC on Q = 18/17, feedthru's sample
  15 at tt stopped at its second operating point: gmin stepping, source stepping and ngspice's transient
  operating point (100 ns steps over 10 us) all failed, and the row read "not measured". Fix: the transient
  fallback takes 10 ns steps over 20 us (`optran` in the sign-off's [spice] init). It solved the sample; the
  other 29 samples at tt read the same as before (signoff sim of the 30 samples, both settings).
- **A dead macro read as started.** The settling time was measured to the record's own final value, so a
  flat zero settled at t = 0. Fix: the settled value must lie within 10% of the operating point's product,
  which itself must lie within 50% of 500 nA, and each ramp is read back from v(vdd).
- **Untrimmed gain sometimes not printed.** The loop over the trimmed code and 32 chose the figure by the
  code's value, so with a trim of 32 both passes set the trimmed error. Fix: named passes.
- **Nonlinearity reach and partial sweep.** The reach was read from the planned limits, and a sweep that
  stopped early could still be fitted. Fix: the planned grid is written out and checked point by point, and
  the reach is read from the swept currents.
- **Loop states missing unnoticed.** The post script judged whatever loop files existed. Fix: the deck writes
  the planned count first, and every planned state must be present.
- **Wrong product accepted.** The transient fit accepted any gain and sign. Fix: the fitted K must have the
  nominal sign and lie within 10% of 12.5 uA/V^2.
- **Nonlinearity sweep stopped at ss_cold.** ngspice restarts the inner sweep of a two-source DC sweep at its
  first value, a jump of twice full scale on input 1 that Newton did not survive. Fix: one sweep of a path
  that walks the grid row by row in alternate directions.
- Vectors die with their plot in ngspice's control language: running figures are kept in shell variables.
- `<` and `>` in a control line are output redirection: comparisons use lt, gt, le.
- The main transient crawled (about 11 s of CPU per us of signal) with a 20 ns step limit and the boost
  amplifiers ringing: 100 ns step limit (100 points per 100 kHz period) once the ringing was fixed.
- Operating points after a change of input, code or supply fell to a transient op that failed: the direct
  Newton iteration limit was too low for this circuit; itl1 = 1000, and codes are changed by alter, never by
  reset (a reset restarts the solution from nothing).
- Every fresh operating point of the macro needs gmin stepping (10 to 14 s each), and so does each block
  alone with ideal surroundings, the sequencer's flip-flops included. Nodesets on every node converge
  directly, but no subset short of nearly all of them does. Fix in the benches: the cases of a DC bench are
  walked by one sweep along a path of the inputs (each point starts from the last and needs no stepping),
  and the trims predict the code and measure it once. The offset and feedthru benches, which shared one
  deck, each run only their own cases. The circuit itself still needs the stepping (listed).
- **The whole run over its CPU budget (188 CPU-minutes) with hb_sub's amplifier.** The offset and feedthru
  runs (93 of the run's 152) spent up to six fresh operating points each: one at the run's
  conditions only to read its temperature and supply, code 0, code 16 for the step, the prediction, its
  neighbour and the run's conditions. Fix: the deck reads the temperature ($temp) and the supply (@VDD[dc])
  before any analysis, predicts from the plan's 4 nA step, corrects once from the step measured between code
  0 and the prediction, and keeps the best measured code: three or four operating points for an offset run,
  two or three at 27 C and 1.2 V before the feedthru sweep. The old deck also kept a worse code when the prediction missed by
  less than 0.6 LSB (ff_hot: -2.03 nA kept against 2.01 nA at code 0); the new one compares every measured code.
- **Three ways to spare the gmin stepping that did not serve.** (1) Nodesets from the tt solution at 27 C and
  1.2 V, on every node: direct convergence at tt (27 and 70 C) and ff_hot, none at ss_cold or at tt at 0 C and
  1.08 V, with absolute values or with those above mid-supply taken from VDD; any smaller set (the top's nets,
  the named nets of each block) fails at tt too. With KLU, any nodeset ends the run with "out of memory"
  (ngspice 45). (2) Walking the trim codes inside one DC sweep, the code pins driven by B sources from one
  code voltage with linear steps between codes: half-on DAC switches between codes sent Newton back to gmin
  stepping within the sweep (52 s for 13 points). (3) A TEMP outer loop or a second source as outer loop of a
  nested DC sweep: each outer step, and each inner jump, restarts from nothing. A single `dc TEMP` sweep does
  continue from point to point.
- **KLU stopped on singular matrices at the r3_cmc resistors' inner nodes.** With the regulated masters, 3 of
  the 90 feedthrough runs at ss_cold failed every continuation method ("check node ...xrd2.nr1#i1"); the same
  decks converge without KLU (about 30% slower) or with rshunt = 1e12, a 1 Tohm leak on each node (1 pA at
  1 V, against nA figures). Fix: rshunt in the sign-off's options. itl1 = 100 in place of 1000 was tried for
  time and failed 10 runs of a whole run.
- **feedthru read R_L at 27 C.** Once the deck left the trim's own reading at the run's conditions to its
  walk, R_L's r_dc still held 27 C's value until the walk ran, and the output at 70 C read 10% low. The
  known-answer test at 77 C caught it (31.6 nA for 35.5 nA). Fix: R_L is read after the walk.
- **The whole run at 229 CPU-minutes with the feedthrough samples at every corner.** The locked row's 30
  samples now run at ss_cold and ff_hot too, 60 runs more at 45 to 65 s each. Spared so far: the trim's own
  reading at the run's conditions in feedthru (the walk starts there), 1 us steps for startup's slow ramp in
  place of 100 ns (two thirds of the bench's time, the same figures). Listed (ci-time).
- The main transient's fit failed its gain bound at tt (11.2 uA/V^2, 10.4% below nominal): the untrimmed
  gain (-5.6%) and the roll-off at 100 kHz add up. Fix: the deck trims the gain code at 27 C and 1.2 V
  first, as a user trims the die.

## Rows missed, and the attempts on each
Figures of the whole runs named; "tb_core" runs are the core with ideal sinks.

- **feedthrough** (at most 25 nA over 30 samples, at every corner since the limits name the three).
  Systematic cause: the regulated masters removed the die with no mismatch's 39.8 nA at ff_hot (2.26 / 2.58 /
  1.65 nA at tt / ss_cold / ff_hot now). Random cause: on 94884c5 sample 21 read 34.7 / 45.8 / 46.6 nA and
  sample 12 28.3 / 31.5 nA at ss_cold / ff_hot (whole run of 3615ee4; tt and ss_cold the same on 94884c5, signoff sim feedthru). The shares of
  the two odd terms' spread over the 30 samples at tt, with mismatch on one group at a time
  (tools/mmshare.py on 94884c5, input 1 / input 2): the core's mp1 to mp7 6.5 / 5.7 nA, hb_sub's lower pair
  5.1 / 5.1, hb_gm's mirrors M3 to M6 4.1 / 4.1, the rest of hb_gm 3.7 / 5.1 (its fold sinks the largest),
  hb_bias 2.2 / 1.6, all else 0.5; the parts add to the whole within 0.07 nA rms. Attempts at the random
  cause:
  1. hb_gm's fold sinks at 2u/32u (27276c8): sample 21 34.3 / 45.2 / 46.4 nA, sample 12 21.5 / 28.3 / 31.0
     nA, spreads 11.1 / 9.6 nA at tt (signoff sim feedthru). hb_gm's mirror at 403 um2 and its input
     followers at four times their area were turned back by the gm's bandwidth and tracking (hb_gm above).
  2. hb_sub's lower pair at 90, 160 and 360 um2, each with its amplifier retuned: the product's bandwidth fell
     to 274 and 186 kHz at ss_cold for 160 and 360 um2 and 411 kHz at tt for 90 um2 (hb_sub above). Not
     built.
  3. The core's devices at 800u/1.6u, twice their gate area, with Cx1 at 27 um (213b5af): sample 21 reads
     25.2 / 31.7 / 37.3 nA and every other sample at most 24.8 nA, spreads 8.9 / 8.8 nA and the untrimmed
     offset's 33.0 nA at tt (whole run of 1f5a8bd). Every other row still holds, with less margin: the
     single input at 100 kHz 20.4 nA against 21 (10.0 before), nonlinearity 3.25% at ff_hot (2.72%), test
     mode 6.82% (5.13%), the main transient 2.40% (1.65%), the core's input 1 path alone 570 kHz at ff_hot
     against 512 (1138 kHz), figures before from the whole run of 3615ee4. The whole run took 2349 s and 281 CPU-minutes (item ci-time).
  Sample 21 carries 80.3 nA of untrimmed offset and odd terms of 24.8 and 11.8 nA at tt, and its trimmed
  offset moves by 7 to 10 nA at ss_cold and ff_hot. Listed as unmet with the figures of attempt 3.

- **bandwidth** (at least 300 kHz). 1: a faster bias loop (wider mp8, a local Ix ratio up to 4, a smaller
  C_X1) moved the loop's crossover to 4 to 6 MHz, but input 1's path in tb_core stayed at 520 to 600 kHz.
  2: a capacitor on IB2, which would need more than 100 pF against gm2 of 68 uS at 100 kHz, so it was not
  built. 3: C_X1 of 0.9 pF with an 80 kohm zero: 289.8 / 252.9 / 331.9 kHz at tt / ss_cold / ff_hot (whole
  run of 38afd57). With the drawn core and subtractor: 296.7 / 259.3 / 337.8 kHz (whole run of 532f290).
  What remained was BX's coupling into IB2 through mp3 and mp4. Met since the regulated masters hold G2:
  455.2 / 355.7 / 538.5 kHz (whole run of 14acc2b).
- **gain_error** (within 3% after trim). 1: the regulated divisor and a follower on X2 (the first form of
  "Plan change: regulated diodes in the core"), turned back by its review (D1 to D7). 2: the revised form,
  turned back too (E1 to E7). 3: both diodes' drains shifted 0.15 V below their gates by an ideal source in
  tb_core (a check, not a design): the core's share of the drift from 27 to 70 C fell from -1.5% to -0.6%
  at tt. Met since the regulated masters: -2.46% worst, at tt, 70 C and 1.32 V (whole run of 14acc2b).
- **test_mode** (at most 8%). 1: the +It copy of the injector's second cut read 9 to 11% high; hb_bias's
  own It sink is switched onto X. 2: the NMOS +It copy in weak inversion read 20% high from its drain
  voltage; a strong-inversion copy. 3: hb_bias's gated copies lost their leaking pull-downs (ITB -0.20% at
  ff_hot). Then 8.48 / 6.69 / 22.1% at tt / ss_cold / ff_hot (whole run of 532f290), from the core's (+,+)
  product. Met since the regulated masters: 5.13 / 5.03 / 4.47% (whole run of 14acc2b).
- **systematic_feedthrough** (the project's row, 3 nA). Its ff_hot term (42.7 nA) was the divisor out of
  saturation. Met since the regulated masters: 2.37 / 2.81 / 1.75 nA (whole run of 14acc2b).
