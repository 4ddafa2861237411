# Crossings

The sign-off runs the macro at tt, ss_cold and ff_hot. The specification's ranges also allow the crossings
below, where each block's own bench was run once, outside CI, by `make crossings` (configuration
`crossings/crossings.toml`): hb_core and hb_sub from their drawn blocks' extractions as in the sign-off
(tb_core_ac and tb_sub), tb_core and tb_core_loops on the schematic (device probes and the loop cuts exist
only there), every other block from its schematic. tb_gm_window, tb_gm, tb_core, tb_core_loops and
tb_core_ac ran on commit 1f5a8bd, with hb_gm's fold sinks at 2u/32u and the core's devices at 800u/1.6u;
tb_bias and tb_dac on the cells of 2bc5fbb, with the gain DAC on Q = 18/17; tb_sub on the cells of 9eb656c
and the others on those of ee06db2, whose blocks are unchanged since.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | slow | 1.32 V | 0 °C | worst case |
| ff_hot_lv | fast | 1.08 V | 70 °C | best case |
| ss_cold_bcs | slow | 1.08 V | 0 °C | best case |
| ff_hot_wcs | fast | 1.32 V | 70 °C | worst case |

## Results

| bench, figure | budget | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| tb_gm_window, input window low / high edge | 0.475 / 0.725 V | 0.375 / ≥ 0.85 | 0.355 / ≥ 0.85 | 0.37 / ≥ 0.85 | 0.36 / ≥ 0.85 |
| tb_gm, Gm against 1/R_deg | | −0.45% | −0.73% | −0.46% | −0.70% |
| tb_gm, source tracking | | 0.9983 | 0.9965 | 0.9981 | 0.9967 |
| tb_gm, boost loops' worst margin | 45° | 59.0° | 59.3° | 60.9° | 57.8° |
| tb_core, product error (+,+) / (+,−) / (−,+) / (−,−), ideal sinks | | −7.8 / −3.2 / −3.0 / −1.3% | −7.9 / −4.0 / −3.4 / −1.8% | −7.9 / −3.2 / −3.1 / −1.3% | −7.9 / −4.1 / −3.4 / −1.8% |
| tb_core, divisor master's VSD | above 4.5 kT/q | 6.5 kT/q | 9.1 kT/q | 6.5 kT/q | 9.1 kT/q |
| tb_core, K's drift from 27 to 70 °C | 1.5% | −0.32% | −0.57% | −0.31% | −0.58% |
| tb_core_loops, G2 / G6 / BX loop's worst margin over codes 0, 32, 63 and the input square | 55 / 55 / 45° | 52.7 / 53.6 / 56.9° | 47.8 / 48.3 / 52.4° | 48.5 / 49.2 / 54.4° | 52.0 / 52.7 / 59.8° |
| tb_core_loops, lowest IB2 / X2 at code 63 | | 0.60 / 0.59 V | 0.68 / 0.67 V | 0.36 / 0.35 V | 0.92 / 0.91 V |
| tb_core_ac, input 1's / input 2's path −3 dB, ideal sinks, drawn core | 512 kHz | 646 / 1652 kHz | 568 / 1431 kHz | 718 / 1904 kHz | 516 / 1234 kHz |
| tb_sub, copy error at OUT = 0.3 / 0.7 V, drawn subtractor | | −0.012 / +0.0004% | −0.090 / +0.011% | −0.012 / +0.0006% | −0.050 / +0.002% |
| tb_sub, lowest OUT with the copy within 1% | 0.28 V | 0.148 V | 0.206 V | 0.159 V | 0.193 V |
| tb_sub, mirror delay at 100 kHz | 20 ns | 9.24 ns | 10.9 ns | 9.33 ns | 8.37 ns |
| tb_sub, amplifier loop's worst margin (Io2 = 2 to 6 µA, OUT 0.5 or 0.28 V) | 45° | 85.8° | 63.2° | 73.4° | 75.1° |
| tb_bias, gain DAC's largest step | 1.45% | 1.50% | 2.54% | 1.49% | 1.82% |
| tb_dac, K at code 0 / code 63 against code 32 | at least +35 / −35% | +58.4 / −36.0% | +58.3 / −35.6% | +58.5 / −36.0% | +57.5 / −35.7% |
| tb_bias, ITB1 / IT1 against IB2 and IREF/2 (test mode) | 0.3 / 0.5% | −0.009 / −0.051% | −0.29 / −0.32% | −0.015 / −0.074% | −0.20 / −0.020% |
| tb_bias, TAIL1 against IB2 | 0.3% | −0.003% | −0.061% | −0.004% | −0.060% |
| tb_bias, offset DAC LSB | at most 5 nA | 4.13 nA | 4.16 nA | 4.12 nA | 4.17 nA |
| tb_inj, worst X-node sink in any step | 1% | 0.56% | 0.70% | 0.24% | 0.83% |
| tb_inj, leakage into X with TM low | | 0.001 nA | 0.013 nA | 0.0004 nA | 0.029 nA |
| tb_seq, wrong pin samples (TM on edge 2) | 0 | 0 of 145 (2) | 0 of 145 (2) | 0 of 145 (2) | 0 of 145 (2) |

No block stops working at a crossing. One miss was mended:

* hb_sub's amplifier loop kept 30.6° of margin at ss_cold_hv with Io2 = 6 µA (49.8° at 4 µA, 78.6° at 2 µA,
  33.0° at OUT = 0.28 V) on the cells of ee06db2, its crossover moved to 23 MHz against 3.7 to 9 MHz at the
  sign-off's corners, while the slow, cold devices at 1.08 V kept 84.4° (ss_cold) and 69.0° (ss_cold_bcs).
  The tail Mp3, whose gate is on VSS, takes more current at the high supply. Fix (9eb656c): Mp3 0.5u/15u in
  place of 1u/15u; the table gives the figures after it, and tb_sub at the three corners reads 74.7 / 86.4 /
  59.1° with delays of 8.8 / 10.8 / 7.3 ns.

The core read 21% low at (+,+) and (+,−) at the two fast and hot crossings with its plain diodes (2 to 3.5
kT/q of VSD, cells of ee06db2); with the regulated masters it reads −7.9% at worst there, its own (+,+)
error at every corner.

This misses:

* The G2 and G6 loops keep 47.8 to 53.6° at the crossings (47.8° at ff_hot_lv), below the plan's 55°, with
  the core's 1.6 um gates; the bias loop keeps 52.4° or more. It is listed as core-loop-budgets.

* The gain DAC's largest step is 2.54% at ff_hot_lv (1.82% at ff_hot), over the 1.45% budget. It is listed
  as dac-step.

hb_sub's copy error at OUT = 0.3 V and its delay, which missed at every crossing before its amplifier
(−1.1% and 25 to 28 ns on the schematic of 38afd57), are now met there.

The full tb_gm of commit f31b5bf still swept the window itself. Above the upper edge its operating points
fell back to transient ones (listed as gm-startup-convergence): at ff_hot_lv it finished with the edges at
0.3525 and 0.87 V, and at ss_cold_bcs it found 0.37 and 0.8875 V and then stopped on a failed transient
operating point in a later analysis, so its figures after the window are missing there. tb_gm no longer
sweeps the window, and the rows read it from tb_gm_window above.
