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
| hb_core | mp1 to mp7 equal (W/L = 800u/0.8u), wells of mp3, mp4, mp5 on BX driven by the follower mp8 (the bias loop), every copy cascoded from VCP | `cells/hb_core.sch` |
| hb_sub | wide-swing cascoded NMOS mirror: OUT receives Io1 − Io2 | `cells/hb_sub.sch` |
| hb_bias | IREF copies, 6-bit gain DAC (equal relative steps, r(32) = 1), signed offset DAC (4 nA LSB), Ix, It, BY, VCP, VCN | `cells/hb_bias.sch` |
| hb_inj | test-current injector, biased only in test mode | `cells/hb_inj.sch` |
| hb_seq | test sequencer, SystemVerilog synthesised on sg13g2_stdcell | `rtl/hb_seq.sv`, `syn/` |
| hornbeam | the hand-written top: the blocks and R_L | `top/hornbeam.spice` |

Pins: VDD, VSS; INP1, INN1, INP2, INN2 (input common mode VCM_IN = 0.60 V at every corner); IREF (2 µA sunk);
OUT, VREF; G0..G5 (gain code, 32 nominal); OSS, OS0..OS5 (offset sign and magnitude); TEST_EN, TCK.
Test mode: TEST_EN rises and falls only while TCK is low; counted from TEST_EN rising, TM rises with the step
ZERO on the second rising TCK edge, then (+,+), (+,−), (−,+), (−,−), ZERO on edges 3 to 7, repeating.

## Results

All figures are schematic (xschem netlists, estimated wire loads), from `signoff sim signoff/hornbeam.toml
BENCH --corner CORNER` runs of this tree unless named otherwise; "ciA" is a whole `bash .ci/run` in a clean clone,
read while it was still running. The corners and the mismatch runs are not closed: see `signoff/pending`.

| row (limit) | figure | corner | run | state |
|---|---|---|---|---|
| function_typical, tran.err_pct (<= 3%) | 2.55% (sine on input 1; 2.34% with it on input 2) | tt | lead_tr | met |
| case 2, tran.single_pk_na (<= 21 nA, own row) | 13.9 nA | tt | lead_tr | met |
| test_mode, testmode.err_pct (<= 8%) | 4.48% / 8.22% / 21.4% | tt / ss_cold / ff_hot | lead_tr, lead_corners | unmet at ss_cold and ff_hot |
| startup, startup.settle_us (<= 100 us) | 59.6 us | tt | lead_tr | met |
| function_corners, quadrants.err_pct (<= 30%) | 10.0% / 18.8% | tt / ff_hot | lead_q, lead_corners | met where run |
| nonlinearity, nonlin.dev_pct (<= 4%) | 2.52% / 3.93% / not measured (sweep stopped) | tt / ff_hot / ss_cold | ciA | open at ss_cold |
| gain_error, gain.err_pct (+-3%) | -0.4% at 27 C, +1.2% at 0 C, -4.6% at 70 C | tt | ciA | unmet at 70 C |
| gain_untrimmed (stretch) | -5.6% (27 C, 1.2 V) | tt | ciA | printed |
| loop_stability, loop.pm_deg (>= 45 deg) | 52.3 / 47.2 deg (bias loop, worst of three input states) | tt / ff_hot | lead_loop, lead_corners | met where run |
| bandwidth, bw.f3db_khz (>= 300 kHz) | 292 kHz (AC on input 1, input 2 at +FS) | tt | lead_tt (first-cut hb_gm) | unmet |
| power, power.uw (<= 70 uW) | 44.4 uW | tt | lead_tt (first-cut hb_gm) | met |
| offset, offset.abs_na (<= 15 nA, 30 samples) | <= 3.6 nA in the samples finished | tt, 0 C | ciA | not finished |
| feedthrough, feedthru.max_na (<= 25 nA, 30 samples) | up to 23.5 nA in 8 samples (at 0 C) | tt | ciA | not finished |
| noise (stretch), noise.irms_na (<= 5 nA) | 3.88 nA | tt | lead_tt (first-cut hb_gm) | printed |
| supply_rejection (stretch), psrr.db (>= 30 dB) | 27.3 dB | tt | lead_tt (first-cut hb_gm) | printed |
| model, logic and flow rows | not built | | | pending |

Block figures: hb_gm Gm within -0.55/-0.49/-0.75% of 1/R_deg, tracking 0.998, window 0.31 to >0.98 V / 0.37 to
0.89 V / 0.35 to >0.98 V (tt/ss_cold/ff_hot, tb_gm); hb_bias gain DAC range 0.649 to 1.518, largest step
1.41/1.39/1.70% (tb_bias); hb_sub delay 24 ns (tb_sub, tt); hb_seq 0 wrong pin samples of 145 at each corner
(tb_seq).

## Commands

The main job at the typical corner, the transient and the DC family with their plots (docs/plots/):

    make main-tt

The test command that CI (`.ci/run`) calls: the measurement code's tests, then the whole sign-off on every
configuration in signoff/:

    make test

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`), with ngspice,
xschem and Yosys, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints. Everything under build/ is generated by `make` (xschem netlists, the
sequencer's gate netlist, the loop benches' probe copies); no netlist is edited by hand.

## Layout of the project

- `cells/`: the five leaf cells (xschem); `top/`: the top; `rtl/`, `syn/`: the sequencer and its synthesis.
- `benches/`: one plain ngspice deck a bench; `benches/common/`: the fixture they share (sources through the
  pins' real impedances, the macro); `benches/blocks/`: the block benches (operating points).
- `meas/`: the measurement code (bilinear fit, gain-and-delay fit, settling time, phase margin) run as the
  benches' post scripts; `tests/`: its known-answer tests.
- `signoff/hornbeam.toml`: benches and cells; `signoff/hornbeam.limits.toml`: the specification's limits
  (an equal copy of the locked file); `signoff/pending`: what is open.
- `docs/review.md`: the review table; `docs/failures.md`: design failures with cause and fix.
