tb_seq: hb_seq (test-mode sequencer) as the kit's transistor standard cells, stepped through its table
* TCK 50 kHz, 5 ns edges, through 1 kohm; TEST_EN (through 1 kohm) moves only while TCK is low.
* Rising TCK edges at 20 us * k; TEST_EN rises at 15 us. Run 1: edges 1 to 13. TEST_EN low pulse
* 272 to 276 us (TCK low, state (+,+) with TM high: the asynchronous reset is seen on every pin).
* Run 2: edges 1 to 12 at 280 to 500 us. TEST_EN low at 512 us: normal mode, static current.
* Printed:
*   tb_seq.errors     wrong pin samples: five pins sampled in the middle of each TCK period (edge + 10 us),
*                     before edge 1, during the TEST_EN low pulse and in normal mode at the end; a 1 must
*                     be above 0.9 vdd, a 0 below 0.1 vdd (29 samples x 5 pins = 145)
*   tb_seq.samples    number of pin samples compared
*   tb_seq.tm_edge    rising TCK edges at the TCK pin from TEST_EN rising up to TM rising (run 1)
*   tb_seq.tm_edge2   the same for run 2, after the TEST_EN low pulse
*   tb_seq.ivdd_na    static supply current in normal mode (TEST_EN low, TCK low), 514 to 519 us
*   tb_seq.ivdd_tm_na static supply current in test mode, TCK high and steady, 503 to 509 us
*   tb_seq.tran_end_us where the transient stopped (520 when it ran to the end; else ivdd_* read -1)
*   tb_seq.pn_both_mv highest voltage at which S1P and S1N (or S2P and S2N) stand together at one instant:
*                     below vdd/2 means the two are never both high, also not during a swap

.include $ROOT/build/netlist/hb_seq.spice

Vdd vdd 0 {vdd}
Vtck tck_src 0 PULSE(0 {vdd} 20u 5n 5n 9.995u 20u)
Rtck tck_src tck 1k
Ven en_src 0 PWL(0 0 15u 0 15.005u {vdd} 272u {vdd} 272.005u 0 276u 0 276.005u {vdd} 512u {vdd} 512.005u 0)
Ren en_src test_en 1k

* abstol and chgtol: with the defaults the kit's cells stop the run with 'timestep too small' at a TCK
* edge (node tck); tighter current and charge tolerances and a 100 ns step limit carry it through.
.options abstol=1e-15 chgtol=1e-17

xdut vdd 0 tck test_en tm s1p s1n s2p s2n hb_seq

Ctm tm 0 20f
Cs1p s1p 0 20f
Cs1n s1n 0 20f
Cs2p s2p 0 20f
Cs2n s2n 0 20f

.control
set num_threads=1
save vdd tck test_en tm s1p s1n s2p s2n vdd#branch
tran 2n 520u 0 100n

meas tran vddv find v(vdd) at=1u
let vh = 0.9*vddv
let vl = 0.1*vddv
let vmid = 0.5*vddv

* ---- sample list: times and expected step codes ----
* code -2: normal (TM 0, all S 0); -1 and 4: ZERO with TM 1; 0 (+,+); 1 (+,-); 2 (-,+); 3 (-,-)
let tsamp = vector(29)
let code = vector(29)
let tsamp[0] = 17u
let code[0] = -2
let k = 1
while k le 13
  let tsamp[k] = 20u*k + 10u
  if k = 1
    let code[k] = -2
  else
    if k = 2
      let code[k] = -1
    else
      let code[k] = k - 3 - 5*floor((k - 3)/5)
    end
  end
  let k = k + 1
end
let tsamp[14] = 274u
let code[14] = -2
let tsamp[15] = 278u
let code[15] = -2
let j = 1
while j le 12
  let idx = 15 + j
  let tsamp[idx] = 270u + 20u*j
  if j = 1
    let code[idx] = -2
  else
    if j = 2
      let code[idx] = -1
    else
      let code[idx] = j - 3 - 5*floor((j - 3)/5)
    end
  end
  let j = j + 1
end
let tsamp[28] = 518u
let code[28] = -2

* ---- compare the pins with the table ----
let nerr = 0
let nsamp = 0
let i = 0
while i lt 29
  let ts = tsamp[i]
  let c = code[i]
  let etm = c gt -2
  let e1p = (c = 0) | (c = 1)
  let e1n = (c = 2) | (c = 3)
  let e2p = (c = 0) | (c = 2)
  let e2n = (c = 1) | (c = 3)
  * sentinels: a meas that does not run leaves a value that counts as wrong
  let vtm = 0.5*vddv
  let v1p = 0.5*vddv
  let v1n = 0.5*vddv
  let v2p = 0.5*vddv
  let v2n = 0.5*vddv
  meas tran vtm find v(tm) at=$&ts
  meas tran v1p find v(s1p) at=$&ts
  meas tran v1n find v(s1n) at=$&ts
  meas tran v2p find v(s2p) at=$&ts
  meas tran v2n find v(s2n) at=$&ts
  let got = vector(5)
  let want = vector(5)
  let got[0] = vtm
  let got[1] = v1p
  let got[2] = v1n
  let got[3] = v2p
  let got[4] = v2n
  let want[0] = etm
  let want[1] = e1p
  let want[2] = e1n
  let want[3] = e2p
  let want[4] = e2n
  let p = 0
  while p lt 5
    let g = got[p]
    let w = want[p]
    let ok = ((w = 1) & (g gt vh)) | ((w = 0) & (g lt vl))
    if ok = 0
      let nerr = nerr + 1
      echo "tb_seq: wrong pin $&p (TM S1P S1N S2P S2N) at t = $&ts s: got $&g V, want $&w"
    end
    let nsamp = nsamp + 1
    let p = p + 1
  end
  let i = i + 1
end

* ---- TM's edge, counted at the pins ----
let ten1 = 0
let ten2 = 0
let ttm1 = 0
let ttm2 = 0
meas tran ten1 when v(test_en)=$&vmid rise=1
meas tran ten2 when v(test_en)=$&vmid rise=2
meas tran ttm1 when v(tm)=$&vmid rise=1
meas tran ttm2 when v(tm)=$&vmid rise=2
let tm_edge = 0
let tm_edge2 = 0
let k = 1
while k le 25
  let tck_k = -1
  meas tran tck_k when v(tck)=$&vmid rise=$&k
  if (tck_k gt ten1) & (tck_k lt ttm1)
    let tm_edge = tm_edge + 1
  end
  if (tck_k gt ten2) & (tck_k lt ttm2)
    let tm_edge2 = tm_edge2 + 1
  end
  let k = k + 1
end
if (ten1 = 0) | (ttm1 = 0)
  let tm_edge = -1
end
if (ten2 = 0) | (ttm2 = 0)
  let tm_edge2 = -1
end

* ---- supply current (i(vdd) is negative while VDD sources) ----
let inm = 1
let itm = 1
meas tran inm avg i(vdd) from=514u to=519u
meas tran itm avg i(vdd) from=503u to=509u
let ivdd_na = -inm*1e9
let ivdd_tm_na = -itm*1e9
* a run that stopped early has no valid current (and its late samples already count as errors)
let tran_end_us = 1e6*time[length(time) - 1]
if tran_end_us lt 519.9
  let ivdd_na = -1
  let ivdd_tm_na = -1
end

* ---- P and N of one input together ----
let both1 = (v(s1p) + v(s1n) - abs(v(s1p) - v(s1n)))/2
let both2 = (v(s2p) + v(s2n) - abs(v(s2p) - v(s2n)))/2
let pn1 = vecmax(both1)
let pn2 = vecmax(both2)
let pn_both_mv = 1e3*((pn1 + pn2 + abs(pn1 - pn2))/2)

echo "errors = $&nerr"
echo "samples = $&nsamp"
echo "tm_edge = $&tm_edge"
echo "tm_edge2 = $&tm_edge2"
echo "ivdd_na = $&ivdd_na"
echo "ivdd_tm_na = $&ivdd_tm_na"
echo "pn_both_mv = $&pn_both_mv"
echo "tran_end_us = $&tran_end_us"
.endc
.end
