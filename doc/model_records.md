# Records of the model

These records are too long for CI, so they come from the error-and-noise model (`model/hornbeam.py`) rather
than from the transistors. You make them with `make model-records`, which runs the model bench at tt,
ss_cold and ff_hot (`signoff sim signoff/hornbeam.toml model --corner CORNER`), saves each corner's fitted
model and evaluates it with `model/records.py`. The figures below come from that target on commit 1f5a8bd.
The same commit's whole run compares each corner's model with the transistors' nonlinearity sweep
(model_agreement: 0.45 / 0.62 / 0.18% of full scale at tt / ss_cold / ff_hot, against 1%).

## How the model is made

Each block is fitted from its own simulation at the corner, in one command bench (`model/bench.py`):

| block run | deck | what is fitted |
|---|---|---|
| hb_core with ideal sinks, both inputs 1 to 3 uA (9 x 9) and the divisor 1.2 to 3 uA | `benches/model/core_dc.sp` | the core device in the EKV form (vt0, gamma, i_spec, the drain term), the cascode that every core drain shares, mp8's VSG and Mf6's (X2 below G6); each input's path (AC) |
| hb_gm alone, Vid over ±250 mV and X over 0.25 to 0.85 V | `benches/model/gm_dc.sp` | R_deg, the boosted devices' residual 2/gm_eff, the output copy and its output conductance |
| hb_sub alone, Io2 2 to 6 uA with OUT 0.25 to 0.75 V, and the rhigh load | `benches/model/sub_dc.sp` | the copy's gain, curvature and output conductance; R_L and its voltage coefficient; gm/I of the mirrors for their mismatch |
| the output node with its loads | `benches/model/out_ac.sp` | OUT's capacitance |

The composed model is then evaluated on the grid of the macro's own nonlinearity sweep (`benches/nonlin.sp`,
run in the same bench) with the macro's BY and VCP, and each surface is compared with its own bilinear fit.
Note that the core's loop uses the letter's eqs. 3 to 5 only through the devices: no product is assumed.

## Linearity surface, 41 x 41

Peak deviation from the best-fit bilinear surface over both inputs at full scale, in % of full scale. The
transistors' 9 x 9 sweep of the same commit is beside it.

| corner | model, 41 x 41 | transistors, 9 x 9 (nonlin) |
|---|---|---|
| tt | 1.93% | 2.20% |
| ss_cold | 1.91% | 2.34% |
| ff_hot | 3.31% | 3.25% |

## Spectrum of the main transient

A 5 kHz triangle on input 1 and a 100 kHz sine on input 2, both at full scale for 1 ms, through the static
surface and the output pole. The wanted product lies at 100 kHz ± odd multiples of 5 kHz. The table gives the
largest other component.

| corner | largest wanted line | largest other line |
|---|---|---|
| tt | 189 nA | -46.7 dB of full scale at 100 kHz (2.3 nA) |
| ss_cold | 187 nA | -46.5 dB of full scale at 100 kHz (2.4 nA) |
| ff_hot | 229 nA | -46.9 dB of full scale at 90 kHz (2.3 nA) |

With the core's masters regulated, input 2's single-input term no longer shows at ff_hot, where it read
42 nA with the plain diodes (commit b7c4cdc).

## Trim over 1000 dice

Each die draws every mismatch term of the model at once (fixed seed): the seven core devices, each
transconductor's output mirror and hb_sub's lower pair, each from the kit's Avt and its W·L with its own gm/I.
The offset is trimmed with the DAC's 4 nA step and the gain with the plan's 1.45% step.

| corner | untrimmed offset σ | offset left after trim, worst | feedthrough after trim, worst | dice within 25 nA | gain σ before trim | gain left after trim, worst |
|---|---|---|---|---|---|---|
| tt | 28.2 nA | 2.0 nA | 36.7 nA | 98.9% | 0.69% | 0.72% |
| ss_cold | 30.3 nA | 2.0 nA | 39.8 nA | 97.7% | 0.75% | 0.72% |
| ff_hot | 25.1 nA | 2.0 nA | 35.6 nA | 98.9% | 0.72% | 0.72% |

The 30 fixed samples of the sign-off read a worst feedthrough of 25.2 / 31.7 / 37.3 nA at tt / ss_cold /
ff_hot, over 25 nA on 1 of the 30 dice, and an untrimmed offset σ of 33.0 nA at tt, which fits this
population: 1 to 2% of dice exceed the 25 nA limit (listed as random-feedthrough). The feedthrough here adds each die's trimmed offset to its larger single-input term, which
is an upper bound on the row's worst case.

## Noise, 1 kHz to 1 MHz

White noise only: shot noise of every core device and of both devices of each mirror, R_deg's and R_L's
thermal noise, each taken to the output through its own sensitivity and shaped by the output pole. Flicker
noise is left out, so the model reads below the transistors' .noise (noise bench of the same commit's whole
run, the worse of (0, 0) and (FS, FS)).

| corner | model | density at (FS, FS) | .noise on the transistors |
|---|---|---|---|
| tt | 2.35 nA rms | 3.15 pA/√Hz | 3.37 nA rms |
| ss_cold | 2.13 nA rms | 3.15 pA/√Hz | 3.20 nA rms |
| ff_hot | 2.72 nA rms | 3.26 pA/√Hz | 4.01 nA rms |

The rest, 2.3 to 3.0 nA rms in quadrature, is not in the model's white terms. Flicker noise, hb_bias's own
noise and the core's followers, which the model leaves out, are the likely share; they were not separated
(listed as model-flicker).
