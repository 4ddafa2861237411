# hornbeam-mixer

A microwatt four-quadrant analog multiplier macro for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 °C),
the product detector and correlator of a radio's wake-up receiver, where it multiplies low-IF signals near
100 kHz. Two differential input voltages (±200 mV full scale) become currents of ±1 µA riding on
Ib = 2 µA; a weak-inversion translinear core (Chang and Liu, "Weak inversion four-quadrant multiplier and
two-quadrant divider", eqs. 3 to 5) forms Iin1·Iin2/Ib, 500 nA at full scale, into an on-chip rhigh load of
about 300 kΩ returned to VREF = 0.5 V. Pins set gain trim, output-offset trim and test enable; a tester clock
steps a test mode through zero and the four quadrants.

```
 INP1/INN1 ─► hb_gm ── sinks Ib+Iin1 ──► X1 ┐                 ┌─ Io1 ───────────► OUT ── R_L (rhigh ~300k) ── VREF 0.5 V
 INP2/INN2 ─► hb_gm ── sinks Ib+Iin2 ──► X2 ┼─► hb_core ──────┤              ▲ sink  ▲
              (output steered to VDD in test)  mp1..mp8, mpd   └─ Io2 ─► hb_sub ┘       │ offset DAC (IOS)
 TEST_EN, TCK ─► hb_seq ── TM, S1P, S1N, S2P, S2N ─► hb_inj ── Ib±It ─► X1, X2 (test mode only)
 IREF 2 uA ──► hb_bias ── Ib_m (gain DAC) to core, both hb_gm, injector; Ix; It; BY, VCP, VCN; IOS ───┘
 G[5:0], OSS, OS[5:0] ─► hb_bias
```

| block | what | source |
|---|---|---|
| hb_gm (two) | degenerated NMOS transconductor, gm-boosted followers, R_deg = 2 × 100 kΩ rppd, output mirror sinking from X | `cells/hb_gm.sch` |
| hb_core | mp1 to mp7 equal (W/L = 800u/1.6u), wells of mp3, mp4, mp5 on BX driven by the follower mp8 (the bias loop, compensated by 1.1 pF with an 80 kΩ zero on X1), every device cascoded from VCP; the masters mp2 and mp6 regulated, each gate line driven by a source follower from the master's node with a copy of the master as its pull-up | `cells/hb_core.sch` |
| hb_sub | cascoded NMOS mirror whose gates are driven by a small amplifier that holds its input drain at the output device's drain: OUT receives Io1 − Io2, down to OUT = 0.16 V | `cells/hb_sub.sch` |
| hb_bias | IREF copies, 6-bit gain DAC (equal relative steps, r(32) = 1), signed offset DAC (4 nA LSB), Ix, It, BY, VCP, VCN, a start-up path for the PB master | `cells/hb_bias.sch` |
| hb_inj | test-current injector, biased only in test mode: hb_bias's It sink switched onto X for +It, a PMOS copy of It sourced below the base switch for −It | `cells/hb_inj.sch` |
| hb_seq | test sequencer, SystemVerilog synthesised on sg13g2_stdcell, checked in Icarus and taken through the stock OpenROAD flow | `rtl/hb_seq.sv`, `syn/`, `verif/`, `flow/` |
| hornbeam | the hand-written top: the blocks, R_L and the wire loads between blocks | `top/hornbeam.spice` |

Pins: VDD, VSS; INP1, INN1, INP2, INN2 (input common mode VCM_IN = 0.60 V at every corner); IREF (2 µA sunk);
OUT, VREF; G0..G5 (gain code, 32 nominal); OSS, OS0..OS5 (offset sign and magnitude); TEST_EN, TCK.
Test mode: TEST_EN rises and falls only while TCK is low; counted from TEST_EN rising, TM rises with the step
ZERO on the second rising TCK edge, then (+,+), (+,−), (−,+), (−,−), ZERO on edges 3 to 7, repeating.

## Results

The figures below come from the whole sign-off run `signoff run signoff/hornbeam.toml` of commit 1f5a8bd, run
in a clean clone by `bash .ci/run`. hb_core and hb_sub are simulated from their extracted layouts (C only,
the core's parallel fingers merged), every other block from its schematic with estimated wire loads; the
model rows compare the error-and-noise model with those transistors. Offset is the worst of 30 fixed-seed
mismatch samples at the typical corner, feedthrough the worst of 30 at each corner, and rows that the
specification states at one corner leave the other columns empty. The gain error, the main transient and
the single input run at each die's trimmed gain code; every other row of the macro runs at gain code 32,
not at the trimmed code (hb_gm's own rows at its Ib of 2 µA, code 32's). What misses is listed, with its
reason, in `signoff/pending`. The datasheet (`doc/datasheet.md`) gives the same figures for a user, each
marked model or extracted, with the trim procedure and the curves.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_typical, tran.err_pct | at most 3% | 2.40% | | | met |
| function_corners, quadrants.err_pct (untrimmed) | at most 30% | 7.46% | 22.5% | 19.6% | met |
| nonlinearity, nonlin.dev_pct, at gain code 32 | at most 4% | 2.20% | 2.34% | 3.25% | met |
| gain_error, gain.err_pct, worst over 0 to 70 °C and 1.08 to 1.32 V | ±3% | −2.50% (70 °C, 1.32 V) | −2.63% (70 °C, 1.32 V) | −2.29% (70 °C, 1.32 V) | met |
| gain_untrimmed (stretch), at 27 °C and 1.2 V | printed | −4.5% | −21.1% | +18.3% | printed |
| gain DAC range, tb_dac.k_up_pct / k_down_pct: K at code 0 / code 63 against code 32 (own rows) | at least +35 / −35% | +58.4 / −36.0% | +58.5 / −36.0% | +57.5 / −35.7% | met |
| offset, offset.abs_na at 0 and 70 °C, 30 samples | at most 15 nA | 9.35 nA (70 °C) | | | met |
| feedthrough, feedthru.max_na, 30 samples at each corner | at most 25 nA | 25.2 nA | 31.7 nA | 37.3 nA | misses on one of the 30 dice (random); the other 29 at most 24.8 nA |
| bandwidth, bw.f3db_khz, worst of four cases | at least 300 kHz | 462.9 kHz | 402.2 kHz | 480.5 kHz | met |
| test_mode, testmode.err_pct | at most 8% | 6.67% | 6.82% | 5.81% | met |
| power, power.uw | at most 70 µW | 68.0 µW | | | met |
| loop_stability, loop.pm_deg, 30 loops and 64 margins | at least 45° | 53.7° | 56.1° | 50.9° | met |
| startup, startup.settle_us, 1 µs and 1 ms ramps | at most 100 µs | 23.5 µs | 25.5 µs | 24.5 µs | met |
| noise (stretch), noise.irms_na | at most 5 nA | 3.37 nA | 3.20 nA | 4.01 nA | printed |
| supply_rejection (stretch), psrr.db | at least 30 dB | 15.6 dB | 14.0 dB | 12.9 dB | printed, missed |
| single input at 100 kHz, tran.single_pk_na (own row) | at most 21 nA | 20.4 nA | | | met |
| input window, tb_gm_window low / high edge (own rows) | 0.475 / 0.725 V | 0.318 / ≥ 0.85 V | 0.375 / ≥ 0.85 V | 0.355 / ≥ 0.85 V | met |
| systematic feedthrough, feedthru.max_na with no mismatch (own rows, 3 nA and the specification's 25 nA) | at most 3 nA | 2.26 nA | 2.58 nA | 1.65 nA | met |
| spread of each input's feedthrough term (own stretch rows), 30 samples | 7 nA | 8.9 / 8.8 nA | | | printed, missed |
| spread of the untrimmed offset (own stretch row), 30 samples | 20 nA | 33.0 nA | | | printed, missed |
| model_agreement, model.nl_agree_pct (model against transistors) | at most 1% | 0.45% | 0.62% | 0.18% | met |
| logic_bench, logic_checks, logic_reset (RTL and gate netlist in Icarus) | 0, ≥ 200, 0 | 0, 3853, 0 | | | met |
| flow_routing, flow_slack_slow, flow_slack_fast (stock OpenROAD flow, 5% derate) | 0, ≥ 0, ≥ 0 ns | 0, 0.653 ns, 0.157 ns | | | met |
| start-up kick, startup.su_bias_peak_na (own row) | at least 40 nA | 328.0 nA | 624.9 nA | 141.9 nA | met |
| transconductor copy, model.gm_gain (own row) | 0.997 to 1.003 | 0.9987 | 0.9987 | 0.9996 | met |

The feedthrough row misses on one die, sample 21, at every corner. It is random: the die carries 80.3 nA of
untrimmed offset and odd terms of 24.8 and 11.8 nA at tt, and after the trim at 27 °C its offset moves by 7 to
10 nA at ss_cold and ff_hot. The die with no mismatch reads at most 2.58 nA.

The whole run, with the measurement code's 268 tests and the layout rule check before it, took 2349 s of wall
time and 16886 s of CPU time (281 CPU-minutes) on 8 cores, as `.ci/run` printed them: over the budget of 30
minutes and 180 CPU-minutes, and on a 2-core machine it would take longer than CI's 120 minutes (listed as
ci-time). It ends SIGNOFF PASS for hb_core and hb_sub
and SIGNOFF OPEN for the macro, with every failing item on the pending list. The block benches at the
crossings beyond the three corners are in `doc/crossings.md`, the datasheet's curves in `doc/plots/`, and the
model's records too long for CI in `doc/model_records.md`.

## Layout

hb_core and hb_sub are drawn by Magic scripts (`layout/`) from the kit's device generators; `make layouts`
writes their GDS under build/. Each has a sign-off configuration of its own (`signoff/hb_core.toml`,
`signoff/hb_sub.toml`) that runs the kit's DRC, LVS against the schematic, the extraction and one row on the
block alone. The macro's configuration simulates both blocks from their extractions.

| block | size | drawn | row on the block alone (commits named) |
|---|---|---|---|
| hb_core | 225.2 × 167.2 µm | the BY-well devices mp1, mp2, mp6, mp7 and the BX-well devices mp3, mp4, mp5, mpd each as four units of ten 20 µm fingers of 1.6 µm in two rows (ABCDDCBA over DCBAABCD), two-finger dummies at the row ends, an n-tap ring a well with a tie strip between the rows, the cascodes (the masters' among them) and the Ix mirror in a VDD well, mp8 in its own BX well, Rz as four rppd segments, Cx1 over the cascodes; above them a band on BY with the pull-ups Mu6 and Mu2, the followers Mf2 and Mf6 in their own wells, and the IB2 and X2 MIMs (eleven 29 µm squares); a substrate ring | input 1's path through the core alone, driven by ideal sinks with IO1 and IO2 held by sources: 614.6 / 644.7 / 570.1 kHz at tt / ss_cold / ff_hot (1f5a8bd), at least 512 kHz: met |
| hb_sub | 65.8 × 44.5 µm | the mirror pair as one row Mn1 Mn2 Mn2 Mn1 with a dummy finger at each end, the output cascode, the amplifier, its compensation (MIM and rppd) and bias, a substrate ring | the Io2 path's delay at 100 kHz, at most 20 ns: 24.3 / 28.1 / 25.6 ns at tt / ss_cold / ff_hot before the amplifier (532f290), 7.9 / 9.5 / 6.4 ns with it (d47065a), 8.8 / 10.8 / 7.3 ns with its tail halved (2699100, the same on 3615ee4): met |

![hb_core](doc/hb_core_layout.png)
![hb_sub](doc/hb_sub_layout.png)

Magic's extraction leaves out the n-well junction, so the top carries the core's wells (1143 fF on BX,
1956 fF on BY with the pull-ups' well) as estimates. The project's own rule script (`tools/rulecheck.py`, `make rules`) measures the
kit's rules LU.b and the wide-metal spacing on both layouts, because the kit's deck misses the space between
two wide lines.

## Commands

The main job at the typical corner, the transient, the DC family, the bandwidth, the nonlinearity sweep and
the model, with the datasheet's curves (doc/plots/):

    make main-tt

The model's records too long for CI (the 41 x 41 surface, the main transient's spectrum, 1000 dice and the
noise), from the model fitted at each corner, recorded in `doc/model_records.md`:

    make model-records

The sequencer's self-checking bench and reset test (Icarus, on the RTL and the gate netlist) and its run
through the kit's stock OpenROAD flow, each also a command bench of the sign-off:

    make seq-bench
    make seq-flow

The test command that CI (`.ci/run`) calls: the measurement code's tests, the layout rule check, then the
whole sign-off on every configuration in signoff/:

    make test

Each block bench at the corners beyond the sign-off's three (slow and cold at 1.32 V, fast and hot at 1.08 V,
and slow transistors with fast passives and the reverse), outside CI, with the results recorded in
`doc/crossings.md`:

    make crossings

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`), with ngspice,
xschem, Yosys, Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout and its
Python module, numpy and scipy, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints. Everything under build/ is generated by `make` (xschem netlists, the
sequencer's gate netlist, the loop benches' probe copies, the layouts and the core's merged extraction); no
netlist or layout is edited by hand.

## Layout of the project

- `cells/`: the five leaf cells (xschem); `top/`: the top; `rtl/`, `syn/`: the sequencer and its synthesis.
- `benches/`: one plain ngspice deck a bench; `benches/common/`: the fixture they share (sources through the
  pins' real impedances, the macro) and the gain and offset trims; `benches/blocks/`: the block benches.
- `layout/`: the Magic scripts of hb_core and hb_sub.
- `tools/`: the loop bench (`loopbench.py`, a command bench that opens every feedback loop in bench-only
  copies made by `loopcut.py`), the layout rule script (`rulecheck.py`), the finger merge of the core's
  extraction (`mergefingers.py`), the layout pictures (`layout_png.py`), the datasheet plots (`plots.py`) and
  the mismatch shares of the feedthrough (`mmshare.py`, run by hand on a feedthru run of `signoff sim`).
- `meas/`: the measurement code (bilinear fit, gain-and-delay fit, settling time, phase margin, each bench's
  worst case in `picks.py`) run as the benches' post scripts; `tests/`: the known-answer tests of it, of the
  trims, the model, the tools and the sequencer's scripts.
- `model/`: the error-and-noise model (`hornbeam.py`), its fit and comparison (`fit.py`), the model bench
  (`bench.py`, a command bench that runs the block decks of `benches/model/`) and the records (`records.py`).
- `verif/`: the sequencer's self-checking bench and reset test; `flow/`: its stock OpenROAD flow.
- `crossings/`: the configuration of the crossing corners, run by `make crossings` outside CI.
- `signoff/hornbeam.toml`: benches and cells; `signoff/hornbeam.limits.toml`: the specification's limits
  (an equal copy of the locked file); `signoff/hb_core.toml`, `signoff/hb_sub.toml`: the drawn blocks;
  `signoff/pending`: what is open.
- `tests/faults/`: the planted faults: a start-up label typo in hb_bias (caught by the startup row at
  ss_cold and by the startup_kick row at every corner), an n-well bridge in hb_core's layout (caught by
  LVS), hb_gm's output mirror drawn 18 um long on one side (caught by the model's row model_gm_copy), and two
  steps of the sequencer swapped (caught by logic_bench).
- `doc/datasheet.md`: the user's guide with the results marked model or extracted; `doc/model_records.md`:
  the model's records.
- `doc/design_review.rst`: the review table (findings, their fixes and the runs that cover them);
  `doc/failures.md`: design failures with cause and fix; `doc/crossings.md`: the crossing runs;
  `doc/plan_regulated_diodes.md`: the core's regulated masters, with the review that they went through.
