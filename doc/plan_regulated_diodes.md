# Plan change: regulated diodes in the core

This change to hb_core keeps both core diodes, mp2 (the divisor) and mp6 (input 2's diode), in saturation at
every corner. It was reviewed before it was built (rows H1 to H5 of the review table) and is built as
described here. Figures name their run: tb_core and tb_core_loops are `signoff sim signoff/hornbeam.toml
BENCH --corner CORNER --schematic` on commit 14acc2b, the core alone with ideal sinks; the diodes' figures
in parentheses are tb_core on commit 5b7c3d2.

## Why

mp2 and mp6 had their drains on their gates, so their VSD was their VSG. With the BY wells forward biased and
the threshold low, VSG falls to 63 to 103 mV at ff_hot (2 to 3.5 kT/q at 70 °C). A diode below about
4.5 kT/q carries less than a saturated copy at the same VSG, so the copies mp1, mp3, mp4 (of mp2) and mp5,
mp7 (of mp6) ran 5 to 12% high against their masters. With errors ε2 and ε6 in the two diodes, the output is

    Io1 − Io2 = Iin1·Iin2/Ib − ε2·Iin2 + (ε6 − ε2)·Iin1 + ...

so input 2 reaches the output through the divisor's error, and regulating one diode alone moves the error to
input 1. The die with no mismatch read 39.8 nA of feedthrough at ff_hot after the offset trim, against 25 nA.

## The form

Each diode becomes a master whose drain is held by a cascode, and a loop sets its gate line so that it
carries the current sunk from its node.

| item | before | now |
|---|---|---|
| mp2 | gate and drain on IB2 | gate on G2 (the gates of mp1 to mp4); drain through its own cascode Mc2 (20u/1u, gate on VCP) to IB2 |
| mp6 | gate and drain on X2 | gate on G6 (the gates of mp5, mp6, mp7, mpd); drain through its own cascode Mc6 (20u/1u, gate on VCP) to X2 |
| Mf2, Mf6 | none | PMOS source followers, gate on IB2 (X2), source on G2 (G6), drain to VSS, each in its own n-well tied to its source: Mf2 40u/1u, Mf6 100u/1u |
| Mu2, Mu6 | none | the followers' pull-ups: diode-connected copies of the master on its own gate line, source VDD, well BY, the core's L (1.6u): Mu2 800u (one master width), Mu6 1600u (two) |
| IB2 | no capacitor | 10 pF of MIM to VDD, the G2 loop's dominant pole |
| X2 | no capacitor | 3.8 pF of MIM to VDD, the G6 loop's dominant pole |
| mpd | gate on X2 | gate on G6, so G6 carries the same two BX-well gates as G2 (mp3, mp4) |

Every core device, master and copy, sits at the VSD that VCP gives through a cascode (VCP = VDD − 0.21 V
− VSG of a cascode replica, from hb_bias, unchanged). The cascodes' VSG differ by n·UT·ln of their currents'
ratio, so at full scale mp5's drain moves up to about 30 mV from mp6's. At 6 to 10 kT/q the core device
moves by under 0.01% per mV, and the shifts of mp4 against mp2 and of mp5 against mp6 cancel in the loop.

### The loops

IB2 falls when mp2 carries less than the sink, the follower pulls G2 down, and mp2 conducts more: negative
feedback. IB2 is a high-impedance node (the cascode and the sink's regulated cascode), so it is the
integrator, and G2 (1/(gm_f + gm_u) against about 8 pF of gates) is the second pole. G6 is the same with X2.
Because the pull-up is a copy of the master on its own gate line, its current, and so gm_f and gm_u, follow
the master's current. The crossover (gm of the master over the node's capacitance) and the second pole then
scale together, so the margin does not depend on the gain code or on Iin2, and the pull-up needs no headroom
of its own. Where the master's VSG falls towards zero (ff_hot, gain code 0, Iin2 = −FS, outside the
operating range), the pull-up's current falls with it and the loop gives up regulation gradually. Mu6 at two
widths makes the follower carry 2·I6, which puts G6's pole high enough for a fast loop on X2, so that input
2's delay at 100 kHz varies with its level no more than the plain diode's did.

### Block runs

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VSD of mp2 at zero input (kT/q), tb_core | 7.96 | 6.49 | 9.06 (2.97 as a diode) |
| quadrant errors, four corners of the square, tb_core | −5.66 to −1.23% | −6.14 to −1.11% | −6.74 to −1.75% |
| input 2 alone at +FS, tb_core | −0.16 nA | −0.31 nA | −0.32 nA (−49.2 nA as a diode) |
| K's drift from 27 to 70 °C, tb_core | −0.61% | −0.46% | −0.80% |
| input 1's path, −3 dB with input 2 at +FS, tb_core | 1033 kHz | 1081 kHz | 976 kHz |
| G2 loop margin, worst over the square, codes 0 / 32 / 63, tb_core_loops | 62.2 / 62.2 / 62.1° | 64.5 / 64.5 / 64.5° | 62.0 / 60.6 / 59.9° |
| G6 loop margin, the same | 62.3 / 62.2 / 62.0° | 64.9 / 64.8 / 64.7° | 60.4 / 59.7 / 59.3° |
| BX loop margin, the same | 55.4 / 55.8 / 55.1° | 54.1 / 52.9 / 50.7° | 52.1 / 54.5 / 56.2° |
| input 2's phase at 100 kHz, Iin1 at +FS, Iin2 at −FS / 0 / +FS, code 32 | −8.1 / −4.2 / −2.9° | −8.0 / −4.2 / −2.9° | −10.9 / −4.7 / −3.1° |
| the same at code 13 (the slow die's trim) | −14.3 / −5.3 / −3.3° | −14.1 / −5.3 / −3.4° | −23.9 / −6.2 / −3.6° |
| lowest X2 over the square, codes 0 / 32 / 63 | 0.66 / 0.64 / 0.62 V | 0.39 / 0.38 / 0.36 V | 0.97 / 0.95 / 0.92 V |

The (+,+) error that remains (−5.7 to −6.7%) is the core's own: the back gate's leverage depends on the gate
voltage, which the letter's circuit shows as well.

### Costs

- Supply current: Mu2 and Mf2 carry about Ib_m, Mu6 and Mf6 about 2·I6, so 8 µA (9.6 µW) more at (+FS, +FS)
  and code 32.
- IB2 and X2 drop by the follower's VSG: the IB2 sink (hb_bias's regulated cascode), hb_gm2's output mirror
  and the injector's X2 switches hold their currents down to 0.36 V at ss_cold.
- The drawn core grows from 143.7 × 107.6 µm to 158.0 × 167.2 µm: a band on BY for the pull-ups, the
  followers in their own wells and eleven 29 µm MIM squares off the matched rows.

### Start-up

No state holds a gate line at VDD: while IB2 or X2 is low its follower is on and pulls the gate line down,
and the master then conducts. While the sinks are dead the whole macro is dead, and hb_bias's own start-up
path brings the sinks up first.

## What stays

The core's k = 1 sizes, the wells on BY and BX, the bias loop through mp8, hb_gm, hb_sub, hb_bias (VCP, BY,
the DAC), the injector, the sequencer and the pins.
