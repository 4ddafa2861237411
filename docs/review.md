# Review table

Each finding of the plan's design review ("hornbeam-mixer: design review of the plan", findings R1 to R8) and
each case of the second review of the plan, with the test or run that covers it and what that run showed.
Runs are schematic, from `signoff sim signoff/hornbeam.toml BENCH --corner CORNER` unless named otherwise;
"pending" says what is not run yet and why. The figures of the last whole run are in the README's table.

## Plan changes made here, with their reasons

- **Core diodes not cascoded** (plan, hb_core: "mp2 and mp6 are cascoded diodes"). The core devices' VSG is
  0.21 V (tt, wells on BY) and a cascode inside a diode needs VSG > VSD + 0.1 V. The copies' cascodes hold
  their drains at the diode voltage instead (VCP = VDD - 0.21 V - VSG(cascode)); all masters and copies still
  sit at one VSD (0.207 V at tt in tb_core, all five drains within 0.2 mV of the diode).
- **hb_sub lower pair 4u/10u, W*L = 40 um2, not >= 400 um2, and no regulating amplifier.** Matching and delay
  trade directly at 4 uA: the plan's area gives about 100 ns of mirror delay (9% of full scale of single-input
  error at 100 kHz, finding R6). Strong inversion (gm/I about 8/V) gives 0.5% matching for 1 pF of gates and
  24 ns of delay (tb_sub, tt), which R6's 20 ns nearly meets without an amplifier and its power.
- **One fixed input common mode, VCM_IN = 0.60 V** at every corner, supply and temperature (second review,
  case 1), in place of a value recorded per corner.
- **Core devices W/L = 800u/0.8u (1000, W*L = 640 um2)**, not 560u/1.25u (448, 700 um2): the back gate's
  leverage depends on the gate voltage, and a lower inversion coefficient lowers that error; at nearly the same
  area (the same matching and capacitance) the core's own bilinear residual falls from 2.4/3.0/2.0% to
  1.7/2.1/1.3% (tt/ss_cold/ff_hot, core alone with ideal input sinks, /tmp runs of a 9 x 9 DC sweep).
- **The main transient is 400 us, not 1 ms** (two periods of the triangle, forty of the sine): the macro's
  transient is slow in ngspice (hundreds of PSP devices, the sequencer's cells), and CI has 30 minutes.
- **mpd**, a dummy core device (gate on X2, well on BX, no current), balances BX's gate-to-well coupling
  between the two diode nodes (second review, case 2); see below for what it does and does not remove.

## Findings R1 to R8

| finding | test or run | what it showed |
|---|---|---|
| R1 k = 1, equal devices | hb_core as drawn (mp1 to mp7 and mpd one size); tb_core at tt with ideal sinks; feedthru and quadrants benches | core alone: feedthrough at (0, +-FS) 0.15 nA, at (+-FS, 0) 0.03 nA (tb_core, tt, ideal input sinks): systematic feedthrough far below 3 nA. The macro's figures are in the README table. |
| R2 slope factor 1.13 | tb_core prints gmb/gm at the core's current, BX, BY, every VSD | gmb/gm = 0.24 at 2 uA (tt); BX 0.950 V with BY 0.950 V at zero input, 0.895 to 1.047 V over +-1 uA. Wells' junction current at ff_hot: pending (tb_core runs at tt only so far). |
| R3 OUT swing, one VSD | quadrants prints OUT's extremes and the output cascodes' headroom | see the README table (quadrants at tt); ss_cold and ff_hot: in the whole run. |
| R4 input window | tb_gm prints the window at each corner | first cut: 0.331-0.976 V (tt), 0.466-0.850 V (ss_cold), 0.177-1.083 V (ff_hot) against 0.475-0.725 V needed: ss_cold's low edge misses by 9 mV. The revision of hb_gm is in the README table. |
| R5 gain DAC law | tb_bias sweeps all 64 codes; gain prints the trimmed code and its step | tb_bias: largest step 1.393% (tt), 1.389% (ss_cold), 1.918% (ff_hot, over the 1.45% budget: listed); r(32) = 0.998; range 0.649 to 1.518. |
| R6 path delay | tb_sub prints the mirror's delay; tran prints the single-input case | tb_sub: 24 ns at 100 kHz and 1 MHz (tt). tran's single-input figures: README table. |
| R7 bandwidth, both inputs | bw runs all four cases | see the README table; the worst case is AC on input 1 with input 2 at +FS (BX's coupling into the core's gates, second review case 2). |
| R8 feedthrough margin | feedthru and offset with 30 samples | see the README table (sigma printed by signoff beside the worst). |

## Second review of the plan (cases 1 to 4)

| case | test or run | what it showed, and the state |
|---|---|---|
| 1 one VCM_IN for every corner | every bench drives VCM_IN = 0.60 V at every corner (benches/common/fixture.spice); tb_gm prints each corner's window | held for the plan: fixed in the pins table and the benches. The window must contain 0.475 to 0.725 V at every corner: tb_gm's figures above. |
| 2 BX couples into the core's gate nodes | bw (AC on input 1 with input 2 at +FS); tran runs the sine on each input in turn and reports the worse as tran.err_pct; single-input cases both ways | held: with ideal transconductors, mp1's current (nominally constant) carried 0.63 uA at 100 kHz per 5 uA of input-1 signal, through the gate-to-well capacitance of mp3 and mp4 into mp2's gate; the dummy mpd does not remove the term that scales with Iin2. Still open: see the pending list. |
| 3 nonlin sweep reach at the slow corner | nonlin sweeps each input to the larger of +-Vfs and +-1 uA * R_deg read in the same run, and normalises to the smaller of 500 nA and the fitted full scale | held: fixed in the bench (benches/nonlin.sp) and the measurement (meas/bilinear.py, with a known-answer test of the normalisation). |
| 4 which TCK edge starts which step | hb_seq's header states the tester's table (TM rises with ZERO on edge 2 counted from TEST_EN rising, (+,+) on edge 3); tb_seq and testmode count edges from the pins alone | held: tb_seq found 0 wrong pin samples in 145 at tt, ss_cold and ff_hot, TM rising on edge 2. TEST_EN changes only while TCK is low (the contract). |
