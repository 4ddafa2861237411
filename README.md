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
| hb_core | mp1 to mp7 equal (W/L = 800u/0.8u), wells of mp3, mp4, mp5 on BX driven by the follower mp8 (the bias loop, compensated by 0.9 pF with an 80 kΩ zero on X1), every copy cascoded from VCP | `cells/hb_core.sch` |
| hb_sub | wide-swing cascoded NMOS mirror: OUT receives Io1 − Io2 | `cells/hb_sub.sch` |
| hb_bias | IREF copies, 6-bit gain DAC (equal relative steps, r(32) = 1), signed offset DAC (4 nA LSB), Ix, It, BY, VCP, VCN, a start-up path for the PB master | `cells/hb_bias.sch` |
| hb_inj | test-current injector, biased only in test mode: hb_bias's It sink switched onto X for +It, a PMOS copy of It sourced below the base switch for −It | `cells/hb_inj.sch` |
| hb_seq | test sequencer, SystemVerilog synthesised on sg13g2_stdcell | `rtl/hb_seq.sv`, `syn/` |
| hornbeam | the hand-written top: the blocks, R_L and the wire loads between blocks | `top/hornbeam.spice` |

Pins: VDD, VSS; INP1, INN1, INP2, INN2 (input common mode VCM_IN = 0.60 V at every corner); IREF (2 µA sunk);
OUT, VREF; G0..G5 (gain code, 32 nominal); OSS, OS0..OS5 (offset sign and magnitude); TEST_EN, TCK.
Test mode: TEST_EN rises and falls only while TCK is low; counted from TEST_EN rising, TM rises with the step
ZERO on the second rising TCK edge, then (+,+), (+,−), (−,+), (−,−), ZERO on edges 3 to 7, repeating.

## Results

Every figure below is schematic (xschem netlists with estimated wire loads) and comes from the whole
sign-off run `signoff run signoff/hornbeam.toml` of commit 38afd57, run in a clean clone by `bash .ci/run`.
Offset and feedthrough are the worst of 30 fixed-seed mismatch samples at the typical corner, and rows that
the specification states at one corner leave the other columns empty. What misses is listed, with its reason,
in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_typical, tran.err_pct | at most 3% | 2.62% | | | met |
| function_corners, quadrants.err_pct (untrimmed) | at most 30% | 10.0% | 22.8% | 18.8% | met |
| nonlinearity, nonlin.dev_pct | at most 4% | 2.52% | 1.92% | 3.93% | met |
| gain_error, gain.err_pct, worst over 0 to 70 °C and 1.08 to 1.32 V | ±3% | −4.62% (70 °C, 1.08 V) | −2.90% (70 °C, 1.08 V) | −6.49% (70 °C, 1.08 V) | misses at 70 °C (tt, ff_hot) |
| gain_untrimmed (stretch), at 27 °C and 1.2 V | printed | −5.6% | −22.2% | +16.1% | printed |
| offset, offset.abs_na at 0 and 70 °C, 30 samples | at most 15 nA | 8.2 nA (70 °C) | | | met |
| feedthrough, feedthru.max_na, 30 samples | at most 25 nA | 20.2 nA | | | met |
| bandwidth, bw.f3db_khz, worst of four cases | at least 300 kHz | 289.8 kHz | 252.9 kHz | 331.9 kHz | misses at tt and ss_cold |
| test_mode, testmode.err_pct | at most 8% | 8.60% | 6.73% | 22.5% | misses at tt and ff_hot |
| power, power.uw | at most 70 µW | 56.5 µW | | | met |
| loop_stability, loop.pm_deg, 43 loops | at least 45° | 52.3° | 51.7° | 51.6° | met |
| startup, startup.settle_us, 1 µs and 1 ms ramps | at most 100 µs | 24.3 µs | 25.7 µs | 23.9 µs | met |
| noise (stretch), noise.irms_na | at most 5 nA | 3.31 nA | 3.01 nA | 3.67 nA | printed |
| supply_rejection (stretch), psrr.db | at least 30 dB | 18.1 dB | 17.0 dB | 14.0 dB | printed, missed |
| single input at 100 kHz, tran.single_pk_na (own row) | at most 21 nA | 14.8 nA | | | met |
| input window, tb_gm_window low / high edge (own rows) | 0.475 / 0.725 V | 0.315 / ≥ 0.85 V | 0.375 / ≥ 0.85 V | 0.355 / ≥ 0.85 V | met |
| model, logic and flow rows | | not built | | | pending |

The whole run, with the measurement code's 60 tests before it, took 1001 s of wall time and 6810 s of CPU
time on 8 cores (`.ci/run` prints both). Without mismatch the worst single-input output is 3.34 nA at tt,
2.68 nA at ss_cold and 44.1 nA at ff_hot (`signoff sim signoff/hornbeam.toml feedthru --samples 0`, same
commit), where the core's divisor runs out of saturation. The block benches at the crossings beyond the three
corners are in `doc/crossings.md`, and the plots of the DC family and the transient in `doc/plots/`.


## Commands

The main job at the typical corner, the transient and the DC family with their plots (doc/plots/):

    make main-tt

The test command that CI (`.ci/run`) calls: the measurement code's tests, then the whole sign-off on every
configuration in signoff/:

    make test

Each block bench at the corners beyond the sign-off's three (slow and cold at 1.32 V, fast and hot at 1.08 V,
and slow transistors with fast passives and the reverse), outside CI, with the results recorded in
`doc/crossings.md`:

    make crossings

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`), with ngspice,
xschem and Yosys, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints. Everything under build/ is generated by `make` (xschem netlists, the
sequencer's gate netlist, the loop benches' probe copies); no netlist is edited by hand.

## Layout of the project

- `cells/`: the five leaf cells (xschem); `top/`: the top; `rtl/`, `syn/`: the sequencer and its synthesis.
- `benches/`: one plain ngspice deck a bench; `benches/common/`: the fixture they share (sources through the
  pins' real impedances, the macro) and the gain and offset trims; `benches/blocks/`: the block benches.
- `tools/`: the loop bench (`loopbench.py`, a command bench that opens every feedback loop in bench-only
  copies made by `loopcut.py`) and the datasheet plots (`plots.py`).
- `meas/`: the measurement code (bilinear fit, gain-and-delay fit, settling time, phase margin) run as the
  benches' post scripts; `tests/`: its known-answer tests.
- `crossings/`: the configuration of the crossing corners, run by `make crossings` outside CI.
- `signoff/hornbeam.toml`: benches and cells; `signoff/hornbeam.limits.toml`: the specification's limits
  (an equal copy of the locked file); `signoff/pending`: what is open.
- `doc/design_review.rst`: the review table (findings, their fixes and the runs that cover them);
  `doc/failures.md`: design failures with cause and fix; `doc/crossings.md`: the crossing runs;
  `doc/plan_regulated_diodes.md`: a change to the core that its review turned back, with the direction
  that the review leaves.
