# Plan change: regulated diodes in the core

This change to hb_core keeps both core diodes, mp2 (the divisor) and mp6 (input 2's diode), in saturation at
every corner. It is reviewed before it is built.

## Why

mp2 and mp6 have their drains on their gates, so their VSD is their VSG. With the BY wells forward biased and
the threshold low, VSG falls to 63 to 103 mV at ff_hot (2 to 3.5 kT/q at 70 °C). A diode below about
4.5 kT/q carries less than a saturated copy at the same VSG, so the copies mp1, mp3, mp4 (of mp2) and mp5,
mp7 (of mp6) run 5 to 12% high against their masters. With errors ε2 and ε6 in the two diodes, the output is

    Io1 − Io2 = Iin1·Iin2/Ib − ε2·Iin2 + (ε6 − ε2)·Iin1 + ...

so input 2 reaches the output through the divisor's error, and regulating one diode alone moves the error to
input 1. tb_core at ff_hot (the core with ideal sinks) reads −49.2 nA for input 2 alone and (+,+) 21.9% low.
In the macro the nominal die's feedthrough is 33 nA at ff_hot after the offset trim, against 25 nA.

## The form

Each diode becomes a master whose drain is held by a cascode, and a loop sets its gate line so that it
carries the current sunk from its node.

| item | before | after |
|---|---|---|
| mp2 | gate and drain on IB2 | gate on G2 (the gates of mp1 to mp4); drain through its own cascode Mc2 (20u/1u, gate on VCP) to IB2 |
| mp6 | gate and drain on X2 | gate on G6 (the gates of mp5, mp6, mp7, mpd); drain through its own cascode Mc6 (20u/1u, gate on VCP) to X2 |
| Mf2, Mf6 | none | PMOS source followers, 20u/1u, gate on IB2 (X2), source on G2 (G6), drain to VSS, each in its own n-well tied to its source |
| Mu2, Mu6 | none | the followers' pull-ups: diode-connected copies of the master on its own gate line, source VDD, well BY, L = 0.8u like the core; Mu2 1600u (two master widths), Mu6 800u (one) |
| IB2 | no capacitor | 5 pF MIM from IB2 to VDD (the G2 loop's dominant pole) |
| X2 | no capacitor | 5 pF MIM from X2 to VDD (the G6 loop's dominant pole) |
| mpd | gate on X2 | gate on G6, so G6 carries the same two BX-well gates as G2 (mp3, mp4) |

Every core device, master and copy, now sits at the VSD that VCP gives through a cascode (VCP = VDD − 0.21 V
− VSG of a cascode replica, from hb_bias, unchanged). The cascodes' VSG differ only by n·UT·ln of their
currents' ratio, so masters and copies share one VSD within about 14 mV at 6 to 10 kT/q, where the core
device moves by under 0.01% per mV.

### The loops

IB2 falls when mp2 carries less than the sink, the follower pulls G2 down, mp2 conducts more: negative
feedback. IB2 is a high-impedance node (the cascode and the sink's regulated cascode), so it is the
integrator, and G2 (1/(gm_f + gm_u) against about 8 pF of gates, 13 pF counting the BX loop's Miller effect
through mp3 and mp4) is the second pole. G6 is the same with X2.

Because the pull-up is a copy of the master on its own gate line, its current, and so gm_f and gm_u, follow
the master's current: the crossover (gm_master/C_node) and the second pole ((gm_f + gm_u)/C_gate) scale
together, so the margin does not depend on the gain code or on Iin2. The pull-up needs no headroom of its
own. Where the master's VSG falls towards zero (ff_hot, gain code 0, Iin2 = −FS, I6 = 0.3 µA, outside the
operating range), the pull-up's current falls with it, the loop gives up regulation gradually, and mp6 still
keeps 6 kT/q.

### Block runs (the core with ideal sinks, prototype of this form)

tb_core's fixture (ideal sinks for IB2, X1 and X2, BY at VDD − 0.25 V, VCP at VDD − 0.6 V, outputs held),
at Ib = 2 µA unless named.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VSD of mp2 and mp6 at zero input (kT/q), before → after | 7.4 / 6.5 → 8.0 / 8.0 | 11.4 / 10.6 → 6.5 / 6.5 | 2.97 / 2.15 → 9.2 / 9.2 |
| quadrant errors, four corners of the square | −5.66 to −1.24% | −6.13 to −1.11% | −6.68 to −1.70% (before: −21.9 to +1.1%) |
| odd term of input 2 alone / input 1 alone | −0.05 / −0.03 nA | −0.08 / −0.09 nA | −0.08 / +0.03 nA (before: −49.2 nA for input 2) |
| K's drift from 27 to 70 °C | −0.61% | −0.46% | −0.74% (before: −6.71%) |
| input 1's path, −3 dB (peak) with input 2 at +FS | 1.53 MHz (1.12) | 1.56 MHz (1.09) | 1.51 MHz (1.15) |
| input 2's path, −3 dB (peak) with input 1 at +FS | 1.21 MHz (1.04) | 1.22 MHz (1.01) | 1.12 MHz (1.07) |
| G2 loop, worst margin over five input states, Ib = 1.3 / 2 / 3.08 µA | 59.6 / 60.0 / 60.5° | 62.2 / 62.7 / 63.3° | 58.4 / 57.7 / 57.8° |
| G6 loop, the same | 58.6 / 58.6 / 58.6° | 61.5 / 61.5 / 61.6° | 55.8 / 55.6 / 55.5° |
| BX loop with G2 and G6 closed, worst over codes and states | | | 64.8° (the lowest corner) |
| X2 over the input square | 0.60 to 0.68 V | 0.34 to 0.42 V | 0.90 to 1.00 V |
| IB2 | 0.62 V | 0.36 V | 0.93 V |

The (+,+) error that remains (−5.7 to −6.7%) is the core's own: the back gate's leverage depends on the gate
voltage, which the letter's circuit shows as well.

### Costs

- Supply current: Mu2 and Mf2 carry about 2·Ib_m (4 µA at code 32), Mu6 and Mf6 about I6 (1 to 3 µA), so
  7 µA (8.4 µW) more at (+FS, +FS) and code 32.
- IB2 and X2 drop by the follower's VSG (0.3 to 0.46 V): the IB2 sink (hb_bias's regulated cascode), hb_gm2's
  output mirror and the injector's X2 switches must hold their currents down to 0.32 V at ss_cold.
- Two 5 pF MIMs, two 800u-wide and one 1600u-wide gate areas of new devices, two cascodes and two followers in
  the drawn core.
- Two new loops, to be probed in the macro's loop bench at gain codes 0, 32 and 63, both inputs at −FS, 0 and
  +FS, normal and test mode, with the BX loop closed.

### Start-up

No state holds a gate line at VDD: while IB2 or X2 is low its follower is on and pulls the gate line down,
and the master then conducts. While the sinks are dead the whole macro is dead, and hb_bias's own start-up
path brings the sinks up first.

## What stays

The core's k = 1 sizes, the wells on BY and BX, the bias loop through mp8, hb_gm, hb_sub, hb_bias (VCP, BY,
the DAC), the injector, the sequencer and the pins.
