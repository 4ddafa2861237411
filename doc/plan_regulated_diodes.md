# Plan change: regulated diodes in the core

This change to the plan's hb_core is proposed and not yet built. It goes through the design review (cases in
the review table, D-rows) before any design work.

## Why

The core's two diodes, mp2 (the divisor, sunk by Ib_m on IB2) and mp6 (input 2's diode, sunk by Ib + Iin2 on
X2), have their drains on their gates. Their VSD is therefore their VSG. With the BY wells forward biased by
about 0.25 V and the threshold low, VSG falls to 63 to 103 mV at ff_hot (2 to 3.5 kT/q at 70 °C). Below
about 4.5 kT/q a diode carries less than a saturated copy at the same VSG, so the copies mp1, mp3, mp4 (of
mp2) and mp5, mp7 (of mp6) run 5 to 12% high against their masters. Measured on the schematic with ideal input
sinks:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| diode VSD, mp2 / mp6 (kT/q) | 7.4 / 6.5 to 7.9 | 11.4 / 10.6 to 12.0 | 2.97 / 2.15 to 3.48 |
| product error (−,−) / (−,+) / (+,−) / (+,+) | −1.3 / −2.9 / −3.2 / −6.4% | −3.0 / −4.8 / −1.4 / −5.4% | +0.9 / +1.1 / −20.7 / −21.9% |
| core's share of the gain drift, 27 to 70 °C | −1.5% | −0.6% | −6.7% |

It also sets two binding rows. Test mode misses at ff_hot (27.5%) because the core's (+,+) and (+,−) products
are 21% low there. The bandwidth misses at tt (284 kHz) and ss_cold (251 kHz) because BX's swing couples
through the gate-to-well capacitance of mp3 and mp4 (about 3.3 pF) into IB2, whose impedance is only 1/gm2,
which moves the divisor. With IB2 and X2 held still (a bench-only check) input 1's path reaches 2.7 to 7 MHz
instead of 520 to 600 kHz.

## What changes

* mp2's gate line G2 (the gates of mp1, mp2, mp3, mp4) is driven by a PMOS source follower Mf2 whose gate is
  on mp2's drain (IB2). G2 = IB2 + VSG(Mf2), so mp2's drain sits VSG(Mf2) (0.2 to 0.35 V) below its gate and
  mp2 is saturated at every corner. The loop (IB2 falls, G2 falls, mp2 conducts more, IB2 rises) is negative
  feedback. Its gain is that of the high-impedance node IB2, so G2's impedance at 100 kHz falls well below
  1/gm2.
* mp6's gate line G6 (the gates of mp5, mp6, mp7, mpd) gets the same follower, Mf6, with its gate on X2.
* Each follower's source is pulled up by a PMOS current source of If, mirrored from Ix inside the core. The
  drain of each follower goes to VSS. Proposed If = 2 µA each (gm about 59 µS in weak inversion against about
  7 pF of gates, a pole near 1.3 MHz before the loop's gain).
* IB2 and X2 move down by VSG(Mf), about 0.3 V: IB2 from about VDD − 0.2 V to VDD − 0.5 V, and X2 likewise.
  hb_bias's IB2 sink, hb_gm2's output mirror into X2 and hb_inj's switches into X2 then see a lower drain
  voltage. X1 (mp4's cascoded drain) is unchanged.
* The cascodes from VCP keep every copy at the VSD they have now.
* The supply current grows by 2·If = 4 µA (5 µW at 1.2 V). The measured power is 56 µW at tt against 70 µW.
* Two new loops (G2 and G6) join the loop bench, at input 2 = −FS, 0 and +FS for G6, and start-up from a
  dead supply is shown for both.

## What stays

Everything else in the plan: the core's k = 1 sizes, the wells on BY and BX, the bias loop through mp8,
the subtractor, the bias block, the injector and the pins.

## Review

Two reviews that had no part in the change, given only the specification, the plan and this page, worked
cases through it with their own small device circuits. Their findings are rows D1 to D7 of the review table.
The change is not built as proposed: both follower loops have 15 to 28° of margin at every corner,
compensating the G6 loop on X2 costs input 2's bandwidth, and the masters' raised VSD against the copies'
0.15 V gives 9 to 14 nA of systematic feedthrough from input 2.

The direction the reviews leave for the next design, which gets the same review before any design work:

* regulate G2 only, with its compensation on IB2 (10 to 15 pF, since IB2 carries no signal) and mp2's drain
  through its own VCP cascode, the follower's gate below that cascode, so master and copies share one VSD;
* keep mp6 a plain diode and hold the drains of its copies (mp5, mp7, mpd), through their cascodes, at mp6's
  own gate voltage by a replica level shift, with no new pole in input 2's path;
* take the followers' pull-up from hb_bias on a new port, deep in weak inversion, and cascode the X1, X2 and
  IB2 sinks and the injector's outputs so that their drain voltages match within about 17 mV.
