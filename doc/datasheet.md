# hornbeam-mixer datasheet

hornbeam-mixer is a four-quadrant analog multiplier macro for IHP SG13G2. It runs from 1.2 V, draws 68 µW and
serves as the product detector and correlator of a wake-up receiver, where it multiplies low-IF signals near
100 kHz. Two degenerated transconductors turn the differential input voltages into currents of ±1 µA on a
bias of Ib = 2 µA. A weak-inversion translinear core (Chang and Liu, "Weak inversion four-quadrant
multiplier and two-quadrant divider", eqs. 3 to 5) forms Io1 = Ib + I4·I6/Ib and Io2 = I4 + I6, and a
subtractor drives their difference, Iin1·Iin2/Ib, into an on-chip rhigh load of about 300 kΩ returned to
VREF. Full scale is 500 nA, about ±150 mV at OUT.

You read the output as a current, Iout = (V(OUT) − V(VREF)) / R_L, where R_L is the load's value at the
process and temperature (296 kΩ typical, 393 kΩ slow and cold, 201 kΩ fast and hot). After the gain trim the
transfer is Iout = K·Vid1·Vid2 with K = 12.5 µA/V².

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP1, INN1 | input | input 1, differential; ±200 mV gives ±1 µA |
| INP2, INN2 | input | input 2, differential; ±200 mV gives ±1 µA |
| IREF | input | reference current, 2 µA, which the macro sinks |
| OUT | output | output node, carries the on-chip load to VREF |
| VREF | input | far end of the load, 0.5 V |
| G0 to G5 | input | gain trim code, binary, 32 nominal |
| OSS, OS0 to OS5 | input | offset trim: sign and magnitude, 4 nA a step nominal |
| TEST_EN | input | high enables the test mode; low resets the sequencer |
| TCK | input | tester clock of the test mode |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 °C |
| input common mode | 0.60 V on every input pin |
| input range | ±200 mV differential on each input (full scale) |
| input window | each pin within 0.475 to 0.725 V |
| IREF | 2 µA |
| VREF | 0.5 V, from a low-impedance source |
| external load on OUT | 1 pF |
| logic levels | 0 and VDD |

The input window is the range over which each transconductor keeps its Gm within 1% of its value at 0.6 V.
It reaches down to 0.318 / 0.375 / 0.355 V and up to at least 0.85 V at tt / ss_cold / ff_hot.

## Normal operation

Hold TEST_EN low. Set the gain code and the offset code that the trim found (see below). The output then
follows Iout = K·Vid1·Vid2, linear in each input, with its sign set by both. OUT must stay between 0.30 and
0.70 V, which the load keeps at full scale at every corner.

The gain DAC sets the core's divisor and every Ib copy together as Ib_m = IREF·0.631·2.48^(G/63), so the gain
K falls as the code rises. Against code 32, K is +58.4 / +58.5 / +57.5% at code 0 and −36.0 / −36.0 / −35.7%
at code 63 at tt / ss_cold / ff_hot (hb_bias alone with its outputs held at the macro's node voltages, the
whole run of 1f5a8bd), and at least +57.5 / −35.6% at the four crossings of supply, temperature and process
(Crossings, Results). By design the ratio is 18/17 over every four codes, 1.44% a code; the whole-number
device ratios give steps of 1.34 to 1.49%. The steps measured beside the trimmed codes are 1.27 to 1.53%
(E); over all 64 codes the largest is 1.51 / 1.49 / 1.82% (hb_bias alone, `signoff sim` on commit 3615ee4), over the 1.45%
budget at every corner (listed). The offset DAC adds a signed current of code × 4 nA at OUT.

## Trim procedure

Trim the gain first, then the offset, at 27 °C and 1.2 V. Both codes then hold over the supply and
temperature range.

1. Set the gain code to 32 and the offset code to 0. Apply the four corners of the input square
   (Vid1, Vid2 = ±200 mV) and read Iout at each. K = (I(+,+) − I(−,+) + I(−,−) − I(+,−)) / (4·Vfs²).
2. Predict the gain code as G = 32 + 63·ln(K/12.5 µA/V²)/ln(2.48), rounded. Measure K there and at the
   neighbour toward nominal, and keep the code whose K is nearer 12.5 µA/V².
3. With both inputs at zero, read Iout at offset code 0. Predict the offset code as −Iout / 4 nA, rounded,
   measure there, correct once from the measured step, and keep the code with the smallest output.

The trimmed gain codes of the typical, slow and fast dice are 29, 16 and 44.

## Test mode

Raise TEST_EN while TCK is low. The sequencer counts rising TCK edges from there: TM rises on the second
edge with the step ZERO, the injector takes the transconductors' place and drives Ib ± It into the core
(It = 1 µA), and each later edge moves to the next step. TEST_EN falls only while TCK is low and returns the
macro to normal mode.

| TCK edge | step | expected Iout |
|---|---|---|
| 1 | normal | |
| 2 | ZERO | offset only |
| 3 | (+,+) | +It²/Ib = +500 nA |
| 4 | (+,−) | −500 nA |
| 5 | (−,+) | −500 nA |
| 6 | (−,−) | +500 nA |
| 7 | ZERO | offset only |
| 8 onward | (+,+), (+,−), ... | the cycle of edges 3 to 7 |

A tester subtracts the ZERO reading from each step. Each step must have the expected sign and lie within
±8% of 500 nA. The figures (Results) hold with TCK at 50 kHz and each step read at its end, 19.9 µs after
its rising edge: read no step sooner than that after its edge. No faster clock or earlier reading was run.

## Results

Each figure names its source and run. **E**: the whole macro in ngspice with hb_core and hb_sub simulated from
their extracted layouts and every other block from its schematic with estimated wire loads. **M**: the
error-and-noise model (`model/hornbeam.py`), fitted at that corner from the blocks' own runs. **B**: hb_bias
alone on its schematic, its outputs held at the macro's node voltages (bench tb_dac). Every E, M and B
figure below comes from the whole sign-off run of commit 1f5a8bd (`bash .ci/run` in a clean clone), and the
M figures of the last table from `make model-records` on the same commit. Offset is the worst of 30
fixed-seed mismatch samples at the typical corner, feedthrough the worst of 30 at each corner. The gain
error and the main transient run at each die's trimmed gain code; every other E figure runs at gain code
32, not at the trimmed code of Normal operation.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| gain error after trim, worst over 0 to 70 °C and 1.08 to 1.32 V | ±3% | −2.50% | −2.63% | −2.29% | E |
| gain error after trim at 0 and 27 °C, worst | ±3% | 0.94% | 0.92% | 0.71% | E |
| gain before trim, 27 °C and 1.2 V | | −4.5% | −21.1% | +18.3% | E |
| gain DAC range: K at code 0 / code 63 against code 32 | +35 / −35% | +58.4 / −36.0% | +58.5 / −36.0% | +57.5 / −35.7% | B |
| output offset after trim, 0 and 70 °C, 30 samples | 15 nA | 9.35 nA | | | E |
| feedthrough after offset trim, 30 samples | 25 nA | 25.2 nA | 31.7 nA | 37.3 nA | E |
| feedthrough with no mismatch | 3 nA (own) | 2.26 nA | 2.58 nA | 1.65 nA | E |
| product bandwidth, worst of four cases | ≥ 300 kHz | 462.9 kHz | 402.2 kHz | 480.5 kHz | E |
| nonlinearity, peak residual from the bilinear fit, at gain code 32 | 4% | 2.20% | 2.34% | 3.25% | E |
| test mode, worst step | 8% | 6.67% | 6.82% | 5.81% | E |
| untrimmed quadrants, worst against 500 nA | 30% | 7.46% | 22.47% | 19.62% | E |
| main transient, rms error against the ideal product | 3% | 2.40% | | | E |
| supply power | 70 µW | 68.0 µW | | | E |
| output noise, 1 kHz to 1 MHz (.noise) | 5 nA (stretch) | 3.37 nA | 3.20 nA | 4.01 nA | E |
| supply rejection at 100 kHz | 30 dB (stretch) | 15.6 dB | 14.0 dB | 12.9 dB | E |
| start-up from a dead supply | 100 µs | 23.5 µs | 25.5 µs | 24.5 µs | E |
| worst loop phase margin, 30 loops, 64 margins | 45° | 53.7° | 56.1° | 50.9° | E |
| model against transistors, nonlinearity surfaces | 1% | 0.45% | 0.62% | 0.18% | E and M |

The feedthrough over 30 samples misses at every corner on one die (sample 21, 80.3 nA of untrimmed offset
with odd terms of 24.8 and 11.8 nA at tt); the other 29 dice read at most 24.8 nA, and the die with no mismatch
at most 2.58 nA. The miss is random. They are listed in `signoff/pending`.

The model's own predictions at each corner, from the same runs:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| untrimmed offset σ | 28.8 nA | 30.9 nA | 25.6 nA | M |
| feedthrough σ of input 1's / input 2's odd term | 9.0 / 9.0 nA | 9.7 / 9.7 nA | 8.7 / 8.7 nA | M |
| dice within 25 nA of feedthrough, of 1000 | 98.9% | 97.7% | 98.9% | M |
| gain σ before trim, of 1000 dice | 0.69% | 0.75% | 0.72% | M |
| product bandwidth, single poles | 356.9 kHz | 303.7 kHz | 408.6 kHz | M |
| output noise, white terms only | 2.35 nA | 2.13 nA | 2.72 nA | M |
| slope factor n of the core at its gate line | 1.24 | 1.24 | 1.27 | M |

For comparison, the transistors give an untrimmed offset σ of 33.0 nA and feedthrough-term σ of 8.9 and 8.8
nA at tt (E, 30 samples). The model's bandwidth takes one pole for each input's path through the core and one
for the output node, whose block leaves out the offset DAC, and it reads 72 to 106 kHz below the
transistors: use E for bandwidth. Its noise leaves out flicker noise, the bias block and the core's followers. The
records too long for CI, with the model's population of dice and its spectrum, are in `doc/model_records.md`.

## Curves

All curves are at tt, from `make main-tt` on commit 1f5a8bd (`tools/plots.py`), at gain code 32 but for the
transient, which runs at the trimmed code.

![DC family](plots/dcfamily.png)

The DC family: Iout against Iin1 with Iin2 stepped through ±0.25, ±0.125 and 0 µA; the dotted lines are
Iin1·Iin2/Ib.

![Transient](plots/tran.png)

The main transient: a 5 kHz triangle on input 1 times a 100 kHz sine on input 2, at full scale.

![Bandwidth](plots/bandwidth.png)

The product bandwidth: AC on each input with the other held at +FS and at −FS.

![Nonlinearity](plots/nonlinearity.png)

The nonlinearity: each surface's residual from its own bilinear fit, transistors on a 9 × 9 grid and the model
on a 41 × 41 grid.

![Noise](plots/noise.png)

The output noise density of the model's white terms, shaped by the output pole.

## Layout

hb_core and hb_sub are drawn; the other blocks are schematics with estimated wire loads.

![hb_core](hb_core_layout.png)

hb_core, 225.2 × 167.2 µm: the seven core devices and the dummy in common centroid in two n-wells (BX and BY),
and above them the masters' pull-ups and followers with the compensation capacitors.

![hb_sub](hb_sub_layout.png)

hb_sub, 65.8 × 44.5 µm: the mirror pair in one row, its output cascode and the regulating amplifier.
