Design review
=============

The macro's plan was reviewed before any design work (findings R1 to R8), the first landing was reviewed again
on its netlists, benches and runs (findings L1 to L14), and the plan's own open questions were worked as cases
C1 to C4. A proposed change to the core, described with its review in "Plan change: regulated diodes in the
core", was reviewed before any design work by two reviews that had no part in it (findings D1 to D7), and its
revised form by two more (findings E1 to E7); neither form was built. Drawing the core and the subtractor
raised findings P1 to P7. A review of the drawn stage (findings M1 to M11) and a review of the third form of
the core's change, "regulated diodes with feed-forward followers" (findings F1 to F4), followed. The form
that was built, regulated masters with self-biased followers, went through two more reviews that had no part
in it (findings H1 to H5), and the feedthrough miss that it mends is row X1. Row X2 is the gain DAC's
range, row X3 the datasheet's test-mode timing and gain codes, row X4 the random feedthrough. Each row below
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it
with what that run showed.
Figures name their bench, corner and commit; up to commit f5a7949 every block is schematic, and from commit
c7addce hb_core and hb_sub are simulated from their extracted layouts. A run named "whole run" is ``signoff run
signoff/hornbeam.toml`` on the commit given; the others are ``signoff sim signoff/hornbeam.toml BENCH --corner
CORNER``.

Severity: *high* stops a binding row or hides a failure, *medium* costs margin or time, *low* is cosmetic or
bounded.

Changes to the plan
-------------------

These depart from the plan, each for the reason given.

* The core's masters mp2 and mp6 are cascoded from VCP like their copies and are not diodes: a source
  follower from each master's node (IB2, X2) drives its gate line, with a copy of the master as the
  follower's pull-up ("Plan change: regulated diodes in the core"). A cascode inside a plain diode needs VSG
  above VSD + 0.1 V, which the core devices' 0.06 to 0.27 V of VSG does not give.
* hb_sub's lower pair is 4u/10u (W·L = 40 um²) in strong inversion. Its gates are regulated by a small
  amplifier, as the plan has it, and the loop needs the pair's transit frequency (16.5 MHz here). At 160 and
  360 um² the pair's gate pole falls to about 2 and 1 MHz, and the copy's gain rise near 300 kHz costs the
  product's bandwidth (274 and 186 kHz at ss_cold, see X4). The amplifier's tail and the output cascode's
  bias are made inside hb_sub from always-on PMOS sources, so hb_bias's VCN is no longer used (the port stays): with the cascode on VCN the
  macro's operating points failed their gmin stepping.
* One input common mode, VCM_IN = 0.60 V, serves every corner, supply and temperature (C1).
* The core devices are 800u/1.6u (W/L = 500, W·L = 1280 um²), near the plan's W/L at 1.8 times its area, since
  their threshold errors set the largest share of the random feedthrough (X4).
* The main transient is 400 us (two triangle periods, forty sine periods), not 1 ms, to fit CI's time.
* The gain DAC's law is r(G) = 0.631·2.48^(G/63), built on Q = 18/17 over four codes, not the plan's example
  0.65·2.37^(G/63): from code 32 to 63 that example falls 34.6%, short of the specification's 35%. Its step
  of 1.44% leaves 0.01% of the plan's 1.45% for the integer ratios, which give 1.34 to 1.49% (listed).
* A dummy core device mpd (gate on X2, well on BX, no current) balances BX's gate-to-well coupling between
  the two diode nodes (C2).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and what it showed
   * - R1
     - Core width ratio k = 4: systematic feedthrough of -44 to -90 nA at (0, +FS), test mode off by 16 to
       38%, bilinear residual 4.9 to 7.2%.
     - high
     - k = 1: mp1 to mp7 and mpd are one size; wells of mp1, mp2, mp6, mp7 on BY.
     - tb_core with ideal input sinks (tt): feedthrough 0.15 nA at (0, ±FS) and 0.03 nA at (±FS, 0).
       feedthru without mismatch, the project's row systematic_feedthrough: 2.26 / 2.58 / 1.65 nA at tt /
       ss_cold / ff_hot against 3 nA (the whole run of 1f5a8bd), where it read 39.8 nA at ff_hot with the
       diodes out of saturation (b7c4cdc, see X1).
   * - R2
     - The kit's PMOS slope factor is about 1.13, so BX swings further and the wells may conduct at 70 °C.
     - high
     - BX and BY budgeted from the kit's gmb/gm; BY from a replica about 0.25 V below VDD.
     - tb_core (tt): gmb/gm = 0.24 at 2 uA, BX 0.950 V at zero input, 0.895 to 1.047 V over ±1 uA. The wells'
       junction current at ff_hot is not printed yet (listed in signoff/pending as l-findings-open).
   * - R3
     - OUT cannot swing 0.30 to 0.70 V, and one cascode cannot hold two masters.
     - high
     - Every core drain held at one VSD by its own cascode from VCP; hb_sub's wide-swing mirror.
     - quadrants prints OUT's extremes and both cascodes' headroom at every corner: OUT reaches 0.359 to 0.643
       V at tt, 0.345 to 0.658 V at ss_cold and 0.381 to 0.619 V at ff_hot; hb_sub's output cascode keeps 85,
       50 and 130 mV (the whole run of 38afd57, before hb_sub's amplifier). With the amplifier (the whole run
       of b7c4cdc): OUT 0.358 to 0.645, 0.342 to 0.660 and 0.381 to 0.621 V, the output cascode left 28, 18
       and 53 mV, where the amplifier holds the copy (L14); on 1f5a8bd 0.358 to 0.646, 0.343 to 0.662 and
       0.383 to 0.620 V, with 28, 18 and 54 mV.
   * - R4
     - No transconductor input window at a 0.30 V common mode.
     - high
     - VCM_IN = 0.60 V; the shunt current copied by an NMOS mirror that sinks from X.
     - tb_gm_window at every corner, rows case1_window_low and case1_window_high: tb_gm_window (mirror-fed
       tails, sweeps to 0.85 V): 0.318 to at least 0.85 V at tt, from 0.375 V at ss_cold and from 0.355 V at
       ff_hot (the whole run of 1f5a8bd, 0.315 V at tt on b7c4cdc), and from 0.355 to 0.375 V at the four
       crossings (commit 38afd57, before hb_gm's fold sinks were resized). Met at every corner.
   * - R5
     - The gain DAC's middle code is 12.7% off nominal and its step at G = 0 is 1.72%.
     - high
     - r(G) = 0.631·2.48^(G/63) with r(32) = 1, a segmented DAC (from 2bc5fbb; see X2).
     - tb_bias, all 64 codes with the outputs at the macro's voltages: r(32) = 0.998, range 0.630 to 1.559,
       largest step 1.51% at tt; 1.49 and 1.82% at ss_cold and ff_hot, over budget (listed; signoff sim on
       3615ee4). gain prints the trimmed code and its steps: codes 29, 16 and 44 at tt, ss_cold and ff_hot,
       steps of 1.47/1.53%, 1.50/1.39% and 1.51/1.27% to the codes above and below (the whole run of
       1f5a8bd).
   * - R6
     - Only Io2 passes the mirror, so the two paths' delays differ and leave single-input error at 100 kHz.
     - high
     - A strong-inversion mirror whose gates a small amplifier drives (P7).
     - tran's single-input cases, row case2_single_input_100k: 20.4 nA peak at tt against 21 nA (the whole run
       of 1f5a8bd; 6.62 nA on b7c4cdc, 14.8 nA before the amplifier); hb_sub's row sub_delay_100k on the
       extracted subtractor: 8.8 / 10.8 / 7.3 ns at tt / ss_cold / ff_hot against 20 ns (same run).
   * - R7
     - The bandwidth budget was optimistic, and only input 1 was measured.
     - high
     - Budget of 363 kHz for the load pole at ss_cold; bw drives each input in turn with the other at ±FS.
     - bw at every corner prints all four cases: tt 463.5 / 547.8 / 462.9 / 520.6 kHz, ss_cold 410.9 / 478.3 /
       402.2 / 508.8 kHz, ff_hot 480.5 / 592.1 / 492.0 / 488.3 kHz, the third (AC on input 2, input 1 at +FS)
       the worst at tt and ss_cold and the first (AC on input 1) at ff_hot (the whole run of 1f5a8bd). See L2.
   * - R8
     - The feedthrough margin over 30 fixed samples was thin (about 28% chance to fail at σ = 9 nA).
     - medium
     - Core pairs matched to about 0.35% (W·L = 640 um²).
     - feedthru and offset with 30 samples: offset at most 9.3 nA over 60 runs (30 samples at 0 and 70 °C);
       feedthrough, now at every corner, misses on sample 21 (25.2 / 31.7 / 37.3 nA), the other 29 at most
       24.8 nA (the whole run of 1f5a8bd; 23.1 nA worst at 27 °C on b7c4cdc). Listed; see X1 and the model's
       population of dice in doc/model_records.md.
   * - L1
     - The macro stays dead after power-up at ss_cold, and the start-up figure called it met.
     - high
     - A start-up path for the PB master in hb_bias and one keyed on TAIL in hb_gm; the other loops start once
       PB runs. The figure fails on a dead macro: the output must settle within 2% of full scale of a final
       value that lies within 10% of the product from the DC operating point at that corner.
     - startup runs a 1 us and a 1 ms supply ramp and reports the worse: 23.5, 25.5 and 24.5 us after the fast
       ramp at tt, ss_cold and ff_hot, each settling to the operating point's product (462.7, 387.6 and 560.8
       nA); the slow ramp settles before the ramp ends (the whole run of 1f5a8bd). Each start-up device's
       current is printed (M3). Start-up paths: MSUS, MSUK,
       MSU in hb_bias and MSUS, MSUD, MSU in hb_gm; the other loops start once PB runs. tests/test_meas.py: a
       flat zero fails.
   * - L2
     - Bandwidth 273.5 kHz at tt, set by the bias loop (X1 to mp8 to BX).
     - high
     - C_X1 0.9 pF with an 80 kohm zero in place of 2.4 pF, so the bias loop crosses 2 to 3 times higher.
       The coupling of BX into the divisor's gate line that then set input 1's path is held by the G2 loop of
       the regulated masters.
     - bw at every corner: 462.9 kHz at tt, 402.2 kHz at ss_cold, 480.5 kHz at ff_hot (the whole run of
       1f5a8bd; 294.3 / 252.8 / 349.8 kHz with the plain divisor on b7c4cdc); C_X1 going from 2.4 pF to 0.9 pF
       with an 80 kohm zero took tt from 272 to 289.8 kHz (the whole run of 38afd57). The load alone reaches
       450.2, 342.3 and 659.1 kHz (1f5a8bd). Input 1's path through the core alone: 1033 / 1081 / 976 kHz
       (tb_core --schematic on 14acc2b) against 570 / 605 / 565 kHz with the plain divisor (5b7c3d2).
   * - L3
     - Test mode misses at ff_hot (21.4%) and ss_cold (8.2%).
     - high
     - The injector switches hb_bias's own It sink onto X for +It and sources a PMOS copy of It below the base
       switch for -It; hb_bias's gated copies lost their leaking pull-downs. The core's diodes are regulated
       (H-rows).
     - tb_inj with TM and the step lines forced prints each X node's sink per step; testmode at every
       corner: tb_inj: every X-node sink within 0.83% at every corner and crossing (commit 38afd57; the
       injector has not changed since). testmode: 6.67% at tt, 6.82% at ss_cold, 5.81% at ff_hot (the whole
       run of 1f5a8bd), the (+,+) step the worst at every corner; 17.0% at ff_hot with the plain diodes
       (b7c4cdc).
   * - L4
     - The gain drifts -4.6% from 27 to 70 °C after trim (tt).
     - high
     - The core's share, its diodes out of saturation, is removed by the regulated masters. R_deg's +170
       ppm/K still gives about -1.5%.
     - gain at every supply and temperature: after trim -2.50% at tt, -2.63% at ss_cold and -2.29% at ff_hot
       at 70 °C and 1.32 V, the worst; within ±0.94% at 0 and 27 °C everywhere (the whole run of 1f5a8bd;
       -3.97 / -3.13 / -5.28% on b7c4cdc). tb_core with ideal sinks: the core's own K drifts -0.61 / -0.46 /
       -0.80% from 27 to 70 °C at tt / ss_cold / ff_hot (signoff sim --schematic on 14acc2b), against -1.53 /
       -0.59 / -6.71% with the plain diodes (5b7c3d2). Met.
   * - L5
     - The feedthrough budget does not close, and a systematic single-input term appears at ff_hot.
     - high
     - hb_bias's X-node copies track IB2 within 0.3% at every corner (the leaking pull-downs removed). The
       core's systematic term at ff_hot is removed by the regulated masters (X1); the random terms remain.
     - feedthru and offset with 30 samples, each case printed (in1_pos_na, in1_neg_na, in2_pos_na,
       in2_neg_na): feedthrough 25.2 / 31.7 / 37.3 nA worst of 30 at tt / ss_cold / ff_hot, one die over
       25 nA (the whole run of 1f5a8bd, listed); tb_bias at the macro's voltages: TAIL -0.06% and ITB -0.20%
       against IB2 at ff_hot, within 0.3% at every corner (signoff sim on 3615ee4) and crossing (make
       crossings on the cells of 2bc5fbb).
       From commit 532f290 the feedthru deck prints each input's signed odd term, whose spread over the 30
       samples is a stretch row (7.95 nA for input 1 and 6.49 nA for input 2 at tt, against the plan's 7
       nA), the offset trim prints the untrimmed offset (spread 28.2 nA, against 20 nA), and the project's
       row systematic_feedthrough holds the single-input terms with no mismatch at every corner: 3.01 / 2.36 /
       42.7 nA at tt / ss_cold / ff_hot against 3 nA (whole run of 532f290). On b7c4cdc: spreads 7.58 and
       9.03 nA, untrimmed offset 29.4 nA, systematic 2.92 / 4.35 / 39.8 nA. On 1f5a8bd: spreads 8.9 and 8.8
       nA, untrimmed offset 33.0 nA (other draws, since the extracted core's, hb_gm's and hb_bias's devices
       changed), systematic 2.26 / 2.58 / 1.65 nA.
   * - L6
     - One wildcard in the pending list covered every row, so a met row could fail unseen.
     - high
     - signoff/pending holds one row per failing item (row and corner) from a finished whole run, and one
       row per part not built.
     - The whole run of 1f5a8bd ends SIGNOFF OPEN with only the listed items failing.
   * - L7
     - Figures that cannot fail: start-up, the nonlinearity reach, the untrimmed gain, the function fit, the
       loop states.
     - high
     - Each figure comes from what was simulated: the startup figure checks its final value against the
       operating point; nonlin refuses a partial grid and reads the reach from the data; gain always prints
       the untrimmed error; the function fit refuses a wrong sign or a gain more than 10% off; the loop post
       script refuses a missing state.
     - tests/test_meas.py: known answers for each, a flat zero and a partial grid that must fail, the worst
       picked in both orders (pytest, 60 cases passed).
   * - L8
     - The loop row covers only the bias loop.
     - high
     - The loop bench opens every loop (the bias loop, each hb_gm's boost loops and drain equaliser, every
       regulated cascode, BY's follower, and from 8d8aaf3 hb_sub's amplifier) in bench-only copies at eight
       input and mode states, the two products at +-FS among them. BY's follower got half its zero resistor
       and twice its capacitor.
     - loop at every corner: 43 loops at six states, the worst 52.3 / 51.7 / 51.6 degrees at tt / ss_cold /
       ff_hot, the bias loop at Iin1 = +FS; BY's follower, 41.9 and 30.8 degrees at tt and ss_cold when first
       probed, now 74 / 60 / 89 degrees (the whole run of 38afd57). With hb_sub's loop and the product
       states (the whole run of ee06db2): the worst 50.6 / 50.9 / 48.8 degrees, the bias loop with both
       inputs at +FS; 50.2 / 50.8 / 48.1 degrees with hb_sub's tail halved (the whole run of 2699100). Now 28
       loops and 48 margins; the worst 49.3 / 49.0 / 48.5 degrees, the bias loop with both inputs at +FS (the
       whole run of b7c4cdc, after the merge of M1). With the two follower loops of the regulated masters,
       30 loops and 64 margins: the worst 53.7 / 56.1 / 50.9 degrees, the divisor loop at the product's -FS
       at tt and ff_hot and the inputdiode loop at its +FS at ss_cold (the whole run of 1f5a8bd).
   * - L9
     - Operating points fail or need gmin stepping; the nonlinearity sweep stops at ss_cold.
     - high
     - Partly mended in the benches: input cases are walked by one DC sweep along a path, so every point
       starts from the last, and trims measure as few codes as they can. The circuit still does not
       converge directly from zero: nodesets on every node converge directly, but no subset short of
       nearly all of them does, and the sequencer's latches are a third of those nodes (runs of the
       macro's operating point at tt with gmin and source stepping off).
     - nonlin at ss_cold: 2.34% over the full 9 x 9 grid, reach 1 uA on both inputs (the whole run of
       1f5a8bd). Every remaining fresh operating point still needs gmin stepping (listed as op-direct), and
       KLU needs rshunt = 1e12 to get past singular r3_cmc inner nodes.
   * - L10
     - Runs named after who ran them, a review document the project did not have, figures from superseded
       runs.
     - medium
     - Figures name bench, corner and commit; the plan's cases are C1 to C4 of this table.
     - README and this table.
   * - L11
     - CI took 66 minutes and 466 CPU-minutes on 8 cores.
     - high
     - DC input cases walked by one sweep, the offset and feedthrough benches split so that each runs only
       its own cases, trims that predict and verify once, KLU in the DC decks. .ci/run prints its wall and
       CPU time.
     - The README gives each whole run's wall and CPU time as .ci/run printed them. The
       drawn blocks and hb_sub's amplifier brought it to 1798 s and 188 CPU-minutes (7f8600d); the offset
       trim that reads the run's conditions without an analysis and measures two or three codes brought it
       to 1321 s and 146 CPU-minutes (6c36519) and, with hb_sub's loop probed, 1325 s and 149
       CPU-minutes (ee06db2); 1387 s and 157 CPU-minutes on 2699100; 1302 s and 143 CPU-minutes on b7c4cdc,
       with the model, the sequencer's bench and flow and two more fault checks; 1760 s and 210 CPU-minutes on
       14acc2b, with the feedthrough row's samples at all three corners; 2349 s and 281 CPU-minutes on
       1f5a8bd, after 1772 s and 213 CPU-minutes on 83c4ca2 (listed as ci-time).
   * - L12
     - The top had no wire loads on the nets between blocks.
     - medium
     - cparasitic on X1, X2, IB2, TAIL1, TAIL2, IX, BY, VCP, VCN, IO2, OUT and the test-mode nets, from a
       floorplan estimate (top/hornbeam.spice).
     - Included in every bench of the whole run of 1f5a8bd. From commit c7addce hb_core and hb_sub lose
       their estimated loads and are simulated from their extractions; the core's two wells keep an
       estimate in the top (P1).
   * - L13
     - The gain DAC steps 6.5% near code 13 at ss_cold in the macro.
     - high
     - The gain bench prints the steps on both sides of the trimmed code, and tb_bias holds its outputs at the
       macro's voltages. The largest step at ff_hot (1.82%, 2.54% at a crossing) is listed.
     - gain prints the step beside the trimmed code at every corner: steps of 1.50/1.39% beside code 16 at
       ss_cold, 1.47/1.53% beside code 29 at tt and 1.51/1.27% beside code 44 at ff_hot, above and below (the
       whole run of 1f5a8bd). The 6.5% step of the first landing no longer appears.
   * - L14
     - The output cannot swing low enough at ss_cold (OUT no lower than 0.345 V).
     - high
     - From commit d47065a: hb_sub's amplifier holds the input device's drain (IO2)
       at the output device's (B), so the copy holds when the output cascode leaves saturation.
     - tb_sub on the extracted subtractor: the copy falls 1% below 1:1 only at OUT = 0.159 / 0.151 / 0.178 V
       at tt / ss_cold / ff_hot, and at OUT = 0.28 V it is within 0.064% of its value at 0.5 V; the delay at
       100 kHz is 7.9 / 9.5 / 6.4 ns. Before: quadrants at ss_cold prints OUT's lowest value and hb_sub's
       output cascode headroom: OUT no lower than 0.345 V, with 50 mV across hb_sub's output cascode (the
       whole run of 38afd57); tb_sub's copy is 1.1%
       low at OUT = 0.3 V at the slow crossings. On the extracted subtractor tb_sub's output floor is 0.269 /
       0.317 / 0.296 V at tt / ss_cold / ff_hot (commit c7addce), then listed as output-swing. At the four
       crossings the floor is 0.148 to 0.206 V (make crossings on the cells of 9eb656c). The crossings
       found the amplifier's loop at 30.6 degrees at ss_cold_hv on ee06db2; 9eb656c halves its tail (85.8
       degrees there, 63.2 worst over the crossings).
   * - C1
     - Whether one VCM_IN serves every corner.
     - medium
     - VCM_IN = 0.60 V at every corner.
     - tb_gm_window, rows case1_window_low and case1_window_high: see R4.
   * - C2
     - BX couples into the core's gate nodes through mp3 and mp4's gate-to-well capacitance.
     - high
     - mpd balances the coupling into the two gate lines (G6 against G2), which the regulated masters' loops
       hold. The term that scales with Iin2 remains.
     - tran runs the sine on each input and reports the worse; case2_single_input_100k: see R6.
   * - C3
     - The nonlinearity sweep may not reach full scale at the slow corner.
     - medium
     - nonlin sweeps to the larger of ±Vfs and ±1 uA·R_deg read in the run; the reach is read from the data.
     - rows case3_nonlin_reach1 and case3_nonlin_reach2: 1 uA at tt and ss_cold, 1.10 uA at ff_hot, read from
       the swept currents (the whole run of 1f5a8bd).
   * - C4
     - Which TCK edge starts which step.
     - medium
     - TM rises with ZERO on the second rising TCK edge counted from TEST_EN rising; TEST_EN changes only
       while
       TCK is low.
     - tb_seq at every corner, row case4_tm_edge: TM on edge 2 at every corner, 0 wrong pin samples of 145
       (the whole run of b7c4cdc), and at every crossing (make crossings on the cells of 9eb656c). The RTL
       and the gate netlist against the reference model: 0 failures in 3853 checks, 0 unknown outputs after
       reset (rows logic_bench, logic_checks, logic_reset, the whole run of b7c4cdc).
   * - D1
     - Regulated diodes (proposed change to the core): both follower loops, G2 on IB2 and G6 on X2, cross at
       gm/C of a node that carries one drain while the follower's pole sits below it on four gates: 15.0° at
       tt, 15.3° at ff_hot, 15.0° at ss_cold (Iin2 = +FS, 0.5 pF on X2), 15 to 27° over 0.2 to 3 pF.
     - high
     - G2 compensated on IB2, which carries no signal (10 pF gives 44.7°, 15 pF 52.3°); no loop on G6.
     - Review of the proposed change (small device circuits of the reviewers' own, AC with the loop broken
       at the follower's gate). That form was not built.
   * - D2
     - Compensating the G6 loop on X2 costs input 2's path: 10 pF gives 44.7° but 671 kHz, 15 pF gives
       431 kHz, against 1 MHz for each input's path.
     - high
     - Keep mp6 a plain diode; hold its copies' drains at mp6's gate voltage by a replica level shift on
       their cascodes.
     - As D1.
   * - D3
     - The masters' VSD (VSG plus the follower's VSG) differs from the copies' 0.15 V, so the copies run 1 to
       1.5% low: 9 to 14 nA of feedthrough from input 2 at every corner, which the offset trim does not
       remove, and ±2ε on each test-mode step.
     - high
     - Each master's drain through its own VCP cascode, the follower's gate below that cascode.
     - As D1 (copy-to-master current ratio against VSD at tt, ss_cold and ff_hot).
   * - D4
     - The followers' pull-up sits at the core device's VSG (63 to 103 mV at ff_hot) and gives 50 to 95% of
       If, which lowers the follower's gm and the margin of D1.
     - medium
     - The pull-up deep in weak inversion (W/L of 50 or more), sized for the current it gets there.
     - As D1.
   * - D5
     - IB2 and X2 move down by about 0.3 V while X1 stays: NMOS sink copies of 400 um² move 0.9 to
       1.7%/100 mV, a 2.6 to 5% change of the X-sink-to-IB2 ratio against 0.3%.
     - medium
     - Cascode the X1, X2 and IB2 sinks and the injector's outputs so their drain voltages match within
       about 17 mV.
     - As D1.
   * - D6
     - At ss_cold and 1.08 V the follower's VSG (0.44 to 0.51 V at 2 uA) puts X2 at 0.29 to 0.36 V, which
       must still hold hb_gm2's mirror, its steering device and the injector's switch.
     - low
     - State the follower's VSG per corner and check X2's window at +FS, code 63, 1.08 V.
     - As D1.
   * - D7
     - The followers' bias has no source: Ix reaches the core as a current into BX, with no PMOS gate line;
       the follower's well is not given.
     - low
     - A new bias port from hb_bias; the follower's well stated.
     - As D1.
   * - E1
     - Revised change: mp5's cascode carries I4·I6/Ib while the replica's carries I6, so their shared gate
       puts
       mp5's drain n·UT·ln(I4/Ib) off mp6's VSD (15 to 26 mV at ff_hot): test steps 16 to 26% out at ff_hot,
       input 1's feedthrough about 100 nA, the core alone at 3.9% of nonlinearity.
     - high
     - Hold each copy's drain at V(X2) by its own regulated cascode, or put the level-shift diode in series
       under mp6 in X2's own path.
     - Second review of the revised change (the reviewers' own device circuits at tt, ss_cold and ff_hot).
       That form was not built.
   * - E2
     - Nothing feeds the replica in test mode: hb_gm2's output is steered to VDD, so its second output either
       dies with it (the copies cut off, steps read ±1000 nA) or keeps sinking Ib (wrong sign at (±,+)).
     - high
     - No second sink: the series diode under mp6 of E1, or a matched second injector output.
     - As E1.
   * - E3
     - The G2 loop has 24° at tt and 29 to 31° at ff_hot and ss_cold at gain code 63 (12 pF on IB2), 68.5° at
       code 32: gm2/gm_f grows 2.4 times from code 0 to 63. The BX loop and G2 couple both ways.
     - high
     - The follower's current from the gain DAC (about 2·Ib_m), an rppd of about 20 kohm in series with the
       IB2 capacitor, sized at best-case MIM; G2 and BX probed together.
     - As E1 (Tian-style injection at the follower's gate with the BX loop closed).
   * - E4
     - The replica's sink output and the replica device pass their mismatch one for one into mp5 and mp7:
       about 1 nA of feedthrough per 0.1%, 3.5 nA sigma from the replica device alone against the core's
       4 nA share; a 1% excess sink moves the copies' drains by 0.4 V.
     - medium
     - As E1 (no replica branch).
     - As E1.
   * - E5
     - The G2 loop crosses at 0.3 to 0.9 MHz, so above that G2's impedance is back near 1/gm2 and input 1's
       path
       reaches about 580 kHz at tt by scaling, not 1 MHz.
     - medium
     - Show input 1's path with the real G2 and BX loops before building; a faster G2 loop needs about 10
       times
       the follower's gm, which the power headroom (13.5 uW) cannot carry.
     - As E1.
   * - E6
     - mp4 and mp2 do not share one VSD on the single VCP line (0.146 against 0.182 V at ff_hot, code 63):
       about
       0.4% in mp4/mp2 at 5 kT/q.
     - medium
     - Set the G2 family's cascodes at 0.25 V or more (8 kT/q at 70 °C).
     - As E1.
   * - E7
     - IB2's headroom at ss_cold and 1.08 V: 0.16 to 0.27 V left for the cascoded sink; the copies' cascodes
       into
       OUT keep 0.01 to 0.10 V at OUT = 0.70 V; BX is pulled down for about 11 us at power-up with the wells
       forward biased; the follower's pull-up sits at 2.6 to 3.7 UT at ff_hot.
     - low
     - Size the follower for VSG of 0.35 V or less at ss_cold, clamp the copies' shift at about 7 kT/q, clamp
       BX
       from BY, print If and the wells' current in the benches.
     - As E1.
   * - P1
     - Magic's extraction with the kit's rules leaves out the n-well junction, so the core's BX and BY wells
       lost their 600 fF estimates with the schematic's wire loads.
     - medium
     - The drawn wells' capacitance to the substrate, 740 fF on BX and 700 fF on BY from their area and
       perimeter, is added in the top and in the core benches' fixture.
     - bw and loop on the extracted core with the wells' capacitance: bandwidth 296.7 / 259.3 / 337.8 kHz,
       loop margin 54.4 / 54.8 / 52.6 degrees at tt / ss_cold / ff_hot (whole run of 532f290).
   * - P2
     - signoff's extraction gives one finger of mpd, whose source and drain are both VDD, the block's whole
       VDD diffusion (1743 um², 9.67 mm) besides every finger's own share: a spurious forward-biased junction
       from VDD into BX.
     - medium
     - None in the drawing: Magic merges a device's two terminals on one net and then gives the missing one
       the node's area. First listed as a tool item; since the macro simulates the project's own merge of
       the extraction, the merge gives each such finger its own share (M1).
     - bw at tt with that finger's area set to a finger's own share: 293.2 kHz against 296.1 kHz (commit
       c7addce; the same run at ss_cold did not converge). With the merge mended: see M1.
   * - P3
     - The kit's KLayout deck does not flag the space between two wide lines (0.2 um between two 0.5 um
       Metal1 lines, 0.5 um between two 12 um lines, 4 um between two 6 um TopMetal2 lines).
     - medium
     - The project's rule script measures LU.b and the wide-metal spaces on the whole layer, and runs on
       both layouts in CI (make rules).
     - tests/test_rulecheck.py: a pass and a fail for each rule, the cases above among them; make rules: no
       violation on hb_core or hb_sub (commit 532f290).
   * - P4
     - The flat extraction of the core (366 fingers) made every macro bench about twice as slow (207
       CPU-minutes and 34 minutes for the whole run of c7addce), and the operating points of bw and the loop
       bench at ss_cold no longer converged.
     - high
     - The macro's benches simulate signoff's extraction with the parallel fingers of each device merged
       into one (tools/mergefingers.py, 18 devices), every junction area, perimeter and capacitance kept.
     - Whole run of 532f290: 1782 s of wall time and 147 CPU-minutes on 8 cores, bw and loop converge at
       every corner; tests/test_mergefingers.py.
   * - P5
     - Feedthrough over 30 samples read 26.5 nA at tt (sample 25) on the flat extraction, against 25 nA,
       where the schematic had read 20.2 nA: the fingers drew other mismatch samples, and the random terms
       are larger than the plan's 7 nA.
     - high
     - hb_sub's lower pair (W·L = 40 um², a tenth of the plan's) is the largest share; not changed yet
       (listed as random-feedthrough).
     - feedthru at tt, 30 samples: 19.7 nA worst with the merged core (whole run of 532f290); the stretch rows
       print each term's spread (L5).
   * - P6
     - The core's row on the block alone reads device probes that an extracted netlist does not have.
     - low
     - The input paths have a deck of their own (tb_core_ac) with no device probe; tb_core keeps the probes
       for the schematic.
     - signoff run signoff/hb_core.toml: in1_f3db_khz 595 / 628 / 597 kHz at tt / ss_cold / ff_hot against
       512 kHz, DRC and LVS clean, the planted well bridge caught by LVS (commit 532f290).
   * - P7
     - hb_sub's mirror was 24 to 28 ns slow against the plan's 20 ns, and its output cascode left saturation
       near 0.3 V at ss_cold (L14).
     - high
     - A PMOS-pair amplifier drives the lower pair's gates and holds IO2 equal to B, compensated by 0.36 pF
       with 137 kohm from G to IO2 and 59 kohm on the output device's gate; tail and cascode bias inside
       hb_sub.
     - tb_sub's bench-only copy cut at the amplifier's output: margin 71.0 / 84.4 / 54.1 degrees (worst over
       Io2 = 2 to 6 uA and OUT at 0.5 V or 0.28 V on R_L) at tt / ss_cold / ff_hot, start-up 10.2 us from a
       10 us ramp; the row sub_delay_100k on the extracted subtractor. With the tail halved (9eb656c): 74.7 /
       86.4 / 59.1 degrees, delay 8.8 / 10.8 / 7.3 ns (signoff sim tb_sub). In the macro's loop bench, cut at G
       from all its loads on the extracted subtractor: 79.3 to 90.6 / 88.8 to 100.4 / 67.4 to 75.5 degrees at
       tt / ss_cold / ff_hot over the product's -FS, zero and +FS (the whole run of ee06db2); 80.7 to 94.5 /
       92.8 to 107.4 / 67.3 to 76.0 degrees with the tail halved (the whole run of 2699100).
   * - M1
     - The merge of the core's extraction gave one finger of mpd, whose source and drain share a net, the
       node's whole diffusion (as = 1743.6p), and summed zero-area fingers as zero: one finger passed 67.5
       nA into BX at ff_hot.
     - medium
     - The merge (tools/mergefingers.py) gives every finger whose source and drain share a net the kit's
       one-finger areas on both sides, and fills the kit's own areas into every finger written with as = 0
       before summing. The 'tool:' row extraction-shared-terminal is gone: the extraction is the project's.
     - tests/test_mergefingers.py (9 cases: the kit's formula checked against its model file, a shared-net
       finger, a zero-area finger, garbled input). make pex: mpd 272p / 272p in place of 152p / 1743.6p, each
       end-dummy group 54.4p / 54.4p in place of 36.4p / 0p. bw: 294.3 / 252.8 / 349.8 kHz at tt / ss_cold /
       ff_hot (the whole run of b7c4cdc) against 296.4 / 254.2 / 353.4 kHz before (2699100); the loop row's
       worst 49.3 / 49.0 / 48.5 degrees against 50.2 / 50.8 / 48.1.
   * - M2
     - The worst-picking in bw, feedthru, power, noise, testmode and quadrants, and the code searches of the
       gain and offset trims, had no known-answer tests.
     - medium
     - The decks write each case to its own file and the post scripts (meas/picks.py) pick the worst and
       refuse a missing, extra or garbled case; the trims keep their ngspice code.
     - tests/test_picks.py (58 cases, the worst in every position and both orders) and tests/test_trims.py
       (14 cases that run the real gain, offset and feedthru decks through ngspice around a stand-in macro
       with the kit's R_L, whose codes are known: the prediction right, its neighbour kept, both ends of each
       code range, a run away from 27 °C and 1.2 V, the feedthru walk at 77 °C after a trim at 27 °C). Each changed bench was run at tt on 13f32fe with and
       without the change: every figure equal, or within 2e-4 relative where the 1 kohm on TEST_EN (M10)
       moved it.
   * - M3
     - The start-up row catches the planted start-up fault only at ss_cold: at tt and ff_hot the macro
       starts by leakage in 55.7 and 23.9 us.
     - high
     - The start-up bench prints each start-up device's current (hb_bias's MSU and each hb_gm's) at its peak
       and over the record's last 50 us, and the project's row startup_kick asks at least 40 nA of hb_bias's
       start-up device during power-up, so the PB master never waits for leakage. The planted fault is
       entered once for each row.
     - The whole run of b7c4cdc: hb_bias's kick 332.5 / 631.2 / 144.0 nA at tt / ss_cold / ff_hot (the 1 us
       ramp), each hb_gm's 1337 / 2227 / 1259 nA (the 1 ms ramp), idle at most 0.012 nA. With the fault (signoff
       sim startup at each corner on a patched copy of b7c4cdc) the kick reads 10.6 / 3.7 / 5.7 nA and the
       macro settles in 55.7 / 150 / 23.9 us, 150 us meaning never; the whole run's fault check passed both
       entries, startup catching it at ss_cold and startup_kick at every corner. The whole run of 1f5a8bd:
       kicks of 328.0 / 624.9 / 141.9 nA, and the fault check passed both entries again.
   * - M4
     - The review table cited superseded runs for rows whose circuits had changed.
     - low
     - Every row that quotes a whole run names the latest one whose circuit it describes, now the whole run of
       1f5a8bd, or says which earlier run it quotes and why.
     - This table; README and datasheet from the same run.
   * - M5
     - hb_sub's mirror pair is not matched at its ends (Cc's plate over Mn1's gate only, end dummies on their
       own diffusions).
     - medium
     - Not changed (listed as sub-pair-ends).
     - The spread of each input's feedthrough term over 30 samples, which hb_sub's pair leads: 8.9 and 8.8
       nA at tt against the plan's 7 nA (stretch rows, the whole run of 1f5a8bd; 7.58 and 9.03 nA on b7c4cdc
       with other draws); the model puts hb_sub's pair at 6.9 nA of the 9.7 nA it predicts for input 1's
       term (the model of tt from make model-records on b7c4cdc, the same 9.7 nA on 3615ee4).
   * - M6
     - The core's row ends are not shared evenly by each mirror pair and loop partner.
     - medium
     - Not changed: the core's redraw for the regulated masters kept the letters (listed as core-row-ends).
     - No run can show it: the extraction carries no well-proximity or diffusion-length terms.
   * - M7
     - The rule script judged the wide-metal run per edge piece, so a notched line passed; no test had two
       wide lines facing each other or a tie without a contact.
     - medium
     - Each wide line's facing edges are merged into runs (gaps narrower than the space bridged) before the
       run is judged; a p+ area counts as a tie only with a contact on it.
     - tests/test_rulecheck.py (20 cases: the notched 0.5 um line, two wide Metal2 lines, a tie without a
       contact, the smallest space in both orders). make rules in the whole run of 1f5a8bd: no violation on
       either layout.
   * - M8
     - hb_core's own row is measured with ideal sinks and held outputs, and was quoted as met while the
       macro's bandwidth misses.
     - low
     - Its conditions are stated wherever it is quoted: input 1's path through the core alone, driven by
       ideal sinks, with IO1 and IO2 held by sources. The macro's bw stays the binding figure.
     - signoff run signoff/hb_core.toml (in the whole run of 1f5a8bd): 614.6 / 644.7 / 570.1 kHz against
       512 kHz; the macro's bw 462.9 / 402.2 / 480.5 kHz.
   * - M9
     - hb_sub's amplifier tail and output cascode are biased from the supply.
     - medium
     - Not changed (listed as sub-bias-supply).
     - psrr at 100 kHz: 15.6 / 14.0 / 12.9 dB at tt / ss_cold / ff_hot (stretch row, the whole run of
       1f5a8bd).
   * - M10
     - TEST_EN had no source impedance; the README counted 44 loops; the layout scripts' comments were full
       sentences; the plots' titles said "schematic".
     - low
     - TEST_EN through 1 kohm in the fixture; the README counts the loop bench's 28 loops and 48 margins;
       the layout comments are labels (the GDS are unchanged, compared by strmcmp); the plots name the
       extracted blocks.
     - testmode 5.94 / 5.17 / 17.0% at tt / ss_cold / ff_hot (the whole run of b7c4cdc), as before the
       resistor.
   * - M11
     - The four missed rows (gain error at 70 °C, bandwidth, test mode at ff_hot, systematic feedthrough) are
       not out of reach.
     - high
     - The core's masters regulated ("Plan change: regulated diodes in the core", reviewed as H1 to H5).
     - The whole run of b7c4cdc: gain error -3.97 / -3.13 / -5.28% at 70 °C, bandwidth 294.3 / 252.8 kHz at
       tt / ss_cold, test mode 17.0% at ff_hot, systematic feedthrough 4.35 / 39.8 nA at ss_cold / ff_hot.
       The whole run of 1f5a8bd: all four met (-2.63% worst, 402.2 kHz worst, 6.82% worst, 2.58 nA worst).
   * - F1
     - The load alone is 342.8 kHz at ss_cold, since OUT carries about 0.18 pF of its own; one-pole paths of
       500 kHz then give 260 kHz.
     - high
     - Each input's path through the core alone reaches 976 kHz or more with the regulated masters; OUT's own
       capacitance is unchanged.
     - bw's load case: 450.2 / 342.3 / 659.1 kHz at tt / ss_cold / ff_hot, and the product 462.9 / 402.2 /
       480.5 kHz (the whole run of 1f5a8bd): the row is met with the load as it is. The model's output-node
       block (R_L, 1 pF, the extracted core's IO1 and hb_sub's OUT, no offset DAC) gives 1.05 pF, so hb_bias's
       offset DAC and the wiring carry the rest.
   * - F2
     - The follower loops of the plan change lose margin at low master current.
     - high
     - Each follower's pull-up is a copy of its master on the master's own gate line, so the follower's
       current and both conductances on the line follow the master's current at every code and input.
     - tb_core_loops (ideal sinks, --schematic on 6408956), worst over the square and zero: G2 62.2 / 62.2 /
       62.1° at codes 0 / 32 / 63 at tt, 64.5 / 64.5 / 64.5° at ss_cold, 62.1 / 60.6 / 59.9° at ff_hot; G6
       62.3 / 62.2 / 62.0°, 64.9 / 64.8 / 64.7°, 60.5 / 59.7 / 59.3°. The loop bench in the macro: the
       divisor and inputdiode loops at eight input and mode states, the lowest 50.9°, below the bias loop's 59.2°
       (the whole run of 1f5a8bd).
   * - F3
     - Input 2's gain at 100 kHz follows its level below the follower's compensation zero.
     - high
     - The built form has no follower capacitor, so the G6 loop has one integrator; input 2's phase at 100
       kHz over ±FS is budgeted against the plain diode's (H1).
     - tb_core_loops (6408956): input 2's phase at 100 kHz with Iin1 at +FS, -8.1 / -4.2 / -2.9° at Iin2 =
       -FS / 0 / +FS at tt, code 32. tran's fits: gain 12.24 / 12.56 uA/V² with the sine on input 2 / input 1 and error
       2.05 / 2.40% at tt (the whole run of 1f5a8bd; 12.04 / 11.88 uA/V² and 1.61 / 1.42% with the plain
       diode on b7c4cdc).
   * - F4
     - At ff_hot, code 0 and Iin2 = -FS a follower on G6 cannot regulate.
     - high
     - The pull-up is a diode on the gate line, so it needs no headroom of its own; as VSG(mp6) falls its
       current falls and the loop gives up regulation gradually, with mp6 still near 6 kT/q.
     - tb_core_loops at ff_hot, code 0 (6408956): G6 60.5° worst over the square (Iin2 = -FS among the states), the
       lowest X2 0.97 V; the second review found the same state at 76° with mp6 at 6.0 kT/q (H-rows).
   * - H1
     - Regulated masters, first form (5 pF on X2, one-width pull-up): input 2's phase at 100 kHz follows its
       level, since the G6 loop's crossover follows I6 and sat below the plain diode's pole. ss_cold, code 13,
       Iin1 at +FS: -18.9° at Iin2 = -FS against -5.5° at +FS, and a 100 kHz sine on input 2 left 2.17% rms
       in the core alone against 1.57% with the plain diode (found by both reviews).
     - high
     - Mu6 at two master widths, so the follower carries 2·I6 and G6's pole moves up; Mf6 100u/1u; 3.8 pF on
       X2. A budget on the phase over ±FS against the plain diode's.
     - Both reviews of the form (the reviewers' own circuits of the plan, tt, ss_cold and ff_hot).
       tb_core_loops on 6408956: -13.4 / -5.2 / -3.3° at ss_cold, code 16 (the slow die's trim); -8.1 /
       -4.2 / -2.9° at tt, code 32. tran at tt: 2.05% (the whole run of 1f5a8bd).
   * - H2
     - Test mode at ff_hot with the macro's VCP (VSD 0.21 V) and BY: (+,+) -7.09% with an ideal injector,
       0.9% left of the ±8% row.
     - medium
     - None in the core: shown on the whole circuit with the real injector.
     - testmode: 6.67 / 6.82 / 5.81% at tt / ss_cold / ff_hot (the whole run of 1f5a8bd).
   * - H3
     - Headroom at ss_cold, 1.08 V, code 63 and Iin2 = +FS: IB2 0.305 V and X2 0.318 V, where a cascoded sink
       runs 0.7 to 0.9% low.
     - low
     - Mf6 100u/1u in place of 20u/1u, which lowers its VSG at 6 uA.
     - tb_core_loops on 6408956: the lowest X2 over the square 0.36 V and IB2 0.37 V at ss_cold, code 63;
       0.38 and 0.40 V at code 32.
   * - H4
     - The pull-ups' wells on BY double BY's forward junction load at ff_hot (135 nA with BY at VDD - 0.3 V).
     - low
     - None: BY's replica drives it; the wells' capacitance is added to BY's estimate in the top (1956 fF).
     - tb_core at ff_hot: 52 to 55 nA into the BY wells with BY at VDD - 0.25 V (--schematic on 14acc2b);
       gain error and test mode met at ff_hot, BY's follower loops in the loop bench (the whole run of
       1f5a8bd).
   * - H5
     - The plan's "masters and copies within about 14 mV of VSD" is wrong: mp5 sits 32 mV from mp2 at tt,
       (+FS, +FS).
     - low
     - The plan's text corrected; the shifts of mp4 against mp2 and of mp5 against mp6 cancel in the loop.
     - feedthru with no mismatch: 2.26 / 2.58 / 1.65 nA at tt / ss_cold / ff_hot (the whole run of 1f5a8bd).
   * - X1
     - Feedthrough 39.8 nA at ff_hot with no mismatch: diodes out of saturation; the sampled row ran at tt
       only.
     - high
     - Regulated masters; both rows at every corner.
     - feedthru, whole run of 1f5a8bd (R8, L5).
   * - X2
     - The gain DAC fell 34.25% from code 32 to 63; no bench printed it.
     - medium
     - Q = 18/17, r(32) = 0.9994; rows gain_dac_up, gain_dac_down.
     - tb_dac, whole run of 1f5a8bd: +58.4 / −36.0%, +58.5 / −36.0%, +57.5 / −35.7% at tt / ss_cold / ff_hot.
   * - X3
     - The datasheet gave no TCK rate, nor the gain code 32 of most rows.
     - low
     - TCK 50 kHz, each step read 19.9 us after its edge; gain codes stated.
     - testmode deck: TCK 50 kHz, reads 0.1 us before edges; fixture gcode = 32.
   * - X4
     - Random feedthrough over 25 nA on two dice; the shares were not measured.
     - high
     - Shares measured; hb_gm's folds 2u/32u, core 800u/1.6u; a larger hb_sub pair cost bandwidth. Listed.
     - feedthru, whole run of 1f5a8bd: sample 21 25.2 / 31.7 / 37.3 nA, others ≤ 24.8 nA.
