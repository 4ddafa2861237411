Design review
=============

The macro's plan was reviewed before any design work (findings R1 to R8), the first landing was reviewed
again on its netlists, benches and runs (findings L1 to L14), and the plan's own open questions were worked as
cases C1 to C4. Each row below gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it with what that run showed. Figures are schematic and name their bench, corner and
commit. A run named "whole run" is ``signoff run signoff/hornbeam.toml`` on the commit given; the others are
``signoff sim signoff/hornbeam.toml BENCH --corner CORNER``.

Severity: *high* stops a binding row or hides a failure, *medium* costs margin or time, *low* is cosmetic or
bounded.

Changes to the plan
-------------------

These depart from the plan, each for the reason given.

* The core's diodes mp2 and mp6 are not cascoded. The core devices' VSG is only 0.19 to 0.21 V in weak
  inversion, and a cascode inside a diode needs VSG above VSD + 0.1 V. Every copy's cascode holds its drain
  at the diode's voltage instead (VCP = VDD - VSG(core) - VSG(cascode)), so masters and copies still sit at
  one VSD.
* hb_sub's lower pair is 4u/10u (W·L = 40 um²) in strong inversion, with no regulating amplifier. At 4 uA the
  plan's area gives about 100 ns of mirror delay. Strong inversion gives 0.5% matching for 1 pF of gates and
  24 ns of delay (tb_sub, tt), close to the 20 ns wanted without an amplifier and its power.
* One input common mode, VCM_IN = 0.60 V, serves every corner, supply and temperature (C1).
* The core devices are 800u/0.8u (W/L = 1000, W·L = 640 um²). At nearly the plan's area the lower inversion
  coefficient lowers the error from the gate-voltage dependence of the back gate's leverage.
* The main transient is 400 us (two triangle periods, forty sine periods), not 1 ms, to fit CI's time.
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
       feedthru without mismatch: @@R1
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
     - quadrants prints OUT's extremes and both cascodes' headroom at every corner: @@R3
   * - R4
     - No transconductor input window at a 0.30 V common mode.
     - high
     - VCM_IN = 0.60 V; the shunt current copied by an NMOS mirror that sinks from X.
     - tb_gm at every corner, rows case1_window_low and case1_window_high: @@R4
   * - R5
     - The gain DAC's middle code is 12.7% off nominal and its step at G = 0 is 1.72%.
     - high
     - r(G) = 0.65·2.37^(G/63) with r(32) = 1, a segmented DAC.
     - tb_bias sweeps all 64 codes: r(32) = 0.998, range 0.649 to 1.518, largest step 1.41% (tt). gain
       prints the trimmed code and its step: @@R5
   * - R6
     - Only Io2 passes the mirror, so the two paths' delays differ and leave single-input error at 100 kHz.
     - high
     - A strong-inversion mirror of 24 ns delay (see the plan changes).
     - tran's single-input cases, row case2_single_input_100k: @@R6
   * - R7
     - The bandwidth budget was optimistic, and only input 1 was measured.
     - high
     - Budget of 363 kHz for the load pole at ss_cold; bw drives each input in turn with the other at ±FS.
     - bw at every corner prints all four cases: @@R7
   * - R8
     - The feedthrough margin over 30 fixed samples was thin (about 28% chance to fail at σ = 9 nA).
     - medium
     - Core pairs matched to about 0.35% (W·L = 640 um²).
     - feedthru and offset with 30 samples: @@R8
   * - L1
     - The macro stays dead after power-up at ss_cold, and the start-up figure called it met.
     - high
     - The figure now fails on a dead macro: the output must settle within 2% of full scale of a final value
       that lies within 10% of the product from the DC operating point at that corner. Start-up paths for the
       self-biased loops are not built yet.
     - startup runs a 1 us and a 1 ms supply ramp and reports the worse: @@L1
   * - L2
     - Bandwidth 273.5 kHz at tt, set by the bias loop (X1 to mp8 to BX).
     - high
     - Not fixed yet: it needs BX's pole raised (Ix, mp8) and C_X1 lowered, which moves every row.
     - bw at every corner: @@L2
   * - L3
     - Test mode misses at ff_hot (21.4%) and ss_cold (8.2%).
     - high
     - @@L3FIX
     - tb_inj with TM and the step lines forced prints each X node's sink per step; testmode at every
       corner: @@L3
   * - L4
     - The gain drifts -4.6% from 27 to 70 °C after trim (tt).
     - high
     - Not fixed yet. R_deg's +170 ppm/K explains -1.5% of it; the rest grows faster than linearly.
     - gain at every supply and temperature: @@L4
   * - L5
     - The feedthrough budget does not close, and a systematic single-input term appears at ff_hot.
     - high
     - Not fixed yet (X-node sinks within 0.3% of IB2 by design).
     - feedthru and offset with 30 samples, each case printed: @@L5
   * - L6
     - One wildcard in the pending list covered every row, so a met row could fail unseen.
     - high
     - signoff/pending holds one row per failing item (row and corner) from a finished whole run, and one
       row per part not built.
     - The whole run of @@COMMIT ends SIGNOFF OPEN with only the listed items failing.
   * - L7
     - Figures that cannot fail: start-up, the nonlinearity reach, the untrimmed gain, the function fit, the
       loop states.
     - high
     - Each figure comes from what was simulated: the startup figure checks its final value against the
       operating point; nonlin refuses a partial grid and reads the reach from the data; gain always prints
       the untrimmed error; the function fit refuses a wrong sign or a gain more than 10% off; the loop post
       script refuses a missing state.
     - tests/test_meas.py: known answers for each, a flat zero and a partial grid that must fail, the worst
       picked in both orders (pytest, @@PYTEST cases passed).
   * - L8
     - The loop row covers only the bias loop.
     - high
     - Not fixed yet. The boost loops are measured in tb_gm only; the regulated cascodes, BY's follower and
       the PB regulator are not probed.
     - loop at every corner (bias loop only): @@L8
   * - L9
     - Operating points fail or need gmin stepping; the nonlinearity sweep stops at ss_cold.
     - high
     - Partly mended in the benches: input cases are walked by one DC sweep along a path, so every point
       starts from the last, and trims predict the code and verify it once. The circuit still does not
       converge directly from zero: nodesets on every node converge directly, but no subset short of
       nearly all of them does, and the sequencer's latches are a third of those nodes (runs of the
       macro's operating point at tt with gmin and source stepping off).
     - nonlin at ss_cold: @@L9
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
     - The whole run of @@COMMIT: @@L11
   * - L12
     - The top had no wire loads on the nets between blocks.
     - medium
     - cparasitic on X1, X2, IB2, TAIL1, TAIL2, IX, BY, VCP, VCN, IO2, OUT and the test-mode nets, from a
       floorplan estimate (top/hornbeam.spice).
     - Included in every bench of the whole run of @@COMMIT.
   * - L13
     - The gain DAC steps 6.5% near code 13 at ss_cold in the macro.
     - high
     - Not fixed yet.
     - gain prints the step beside the trimmed code at every corner: @@L13
   * - L14
     - The output cannot swing low enough at ss_cold (OUT no lower than 0.345 V).
     - high
     - Not fixed yet.
     - quadrants at ss_cold prints OUT's lowest value and hb_sub's output cascode headroom: @@L14
   * - C1
     - Whether one VCM_IN serves every corner.
     - medium
     - VCM_IN = 0.60 V at every corner.
     - tb_gm, rows case1_window_low and case1_window_high: see R4.
   * - C2
     - BX couples into the core's gate nodes through mp3 and mp4's gate-to-well capacitance.
     - high
     - mpd balances the coupling into X2. The term that scales with Iin2 remains.
     - tran runs the sine on each input and reports the worse; case2_single_input_100k: see R6.
   * - C3
     - The nonlinearity sweep may not reach full scale at the slow corner.
     - medium
     - nonlin sweeps to the larger of ±Vfs and ±1 uA·R_deg read in the run; the reach is read from the data.
     - rows case3_nonlin_reach1 and case3_nonlin_reach2: @@C3
   * - C4
     - Which TCK edge starts which step.
     - medium
     - TM rises with ZERO on the second rising TCK edge counted from TEST_EN rising; TEST_EN changes only while
       TCK is low.
     - tb_seq at every corner, row case4_tm_edge: @@C4
