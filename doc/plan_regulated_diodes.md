# Plan change: regulated diodes in the core

This change to the plan's hb_core is proposed and not built. Its first form and its revised form each went
through the design review before any design work (rows D1 to D7 and E1 to E7 of the review table), and each
was turned back.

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

## Revised change (second round)

This form follows the first review and goes through the same review before any design work.

* **Divisor, G2 regulated.** mp2's drain reaches IB2 through its own cascode from VCP, so mp2 sits at the
  copies' VSD of about 0.15 V at every corner. A PMOS source follower Mf2, its gate on the cascode's drain
  (IB2) and its source on G2 (the gates of mp1, mp2, mp3, mp4), closes the loop. Mf2's source is pulled up
  by If = 2 µA from a new hb_bias port (IF2, a PMOS copy of IREF deep in weak inversion, W/L of 50 or more),
  and its drain goes to VSS. IB2 carries no signal, so the loop is compensated there with 12 to 15 pF of MIM
  from IB2 to VDD, sized at gain code 63 and ff_hot. IB2 then sits at G2 − VSG(Mf2), about 0.3 V lower than
  now, and hb_bias's IB2 sink gets a cascode so that its VDS matches TAIL's within 17 mV.
* **Input 2's diode stays plain.** mp6 keeps its gate on its drain (X2), and no loop is added on G6. Its
  copies mp5, mp7 and mpd get their drain voltage from a replica level shift: their cascodes' gate line is
  set so that each copy's drain sits at mp6's own VSD (equal to its VSG) at every corner and input, instead
  of at the fixed 0.15 V from VCP. The candidate replica is a fourth copy of mp6 (gate on X2) in series
  with a diode-connected copy of the cascode, the branch sunk by a second output of hb_gm2's X2 mirror, so
  that the copy behaves as mp6 does; the diode's gate drives only the gates of the copies' cascodes, so
  input 2's signal path gains no pole, but the branch costs one more Ib + Iin2.
* The X1 and X2 sinks (hb_gm's output mirrors) and the injector's outputs keep their present drain voltages;
  only IB2's moves, and its sink is cascoded as above.
* The supply current grows by If = 2 µA plus the replica's branch (1 to 3 µA with input 2), 3.6 to 6 µW at
  1.2 V, against 56.5 µW measured at tt and the 70 µW limit.
* New loops: G2 (at gain codes 0, 32 and 63, and at Iin1 = −FS, 0, +FS because mp3 and mp4 hang on G2),
  with the BX loop probed with G2 closed. Start-up: G2 has If and Mf2 in every state, so it has no dead
  state while hb_bias runs.

## Second review

Two more reviews that had no part in the change worked the revised form the same way. Their findings are
rows E1 to E7 of the review table. The revised form is not built either:

* the shared cascode gate cannot put mp5 at mp6's VSD, because mp5's cascode carries I4·I6/Ib and the
  replica's carries I6, so at ff_hot the test steps stay 16 to 26% out and input 1's feedthrough is about
  100 nA;
* nothing feeds the replica in test mode, where hb_gm2's output is steered away, so every step fails;
* the G2 loop has 24 to 31° of margin at gain code 63, since gm2/gm_f grows with the code, and crosses at
  0.3 to 0.9 MHz, so it does not show input 1's path reaching 1 MHz.

The direction they leave: hold each copy's drain (mp5, mp7, mpd) at V(X2) by its own regulated cascode, or put
the level-shift diode in series under mp6 in X2's own path, with no second sink; take the follower's current
from the gain DAC (about 2·Ib_m) with an rppd in series with the IB2 capacitor, and probe G2 and the BX loop
together; set the G2 family's cascodes at 8 kT/q or more at 70 °C; and show input 1's path with the real loops
before building.
