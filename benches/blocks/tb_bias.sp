tb_bias: hb_bias operating points, gain-DAC law over all 64 codes, offset DAC, replicas, BY
* Ideal sources drive and measure only; 30 pF of n-well on BY.
.include build/netlist/hb_bias.spice
.include $ROOT/benches/blocks/bias_fixture.spice

* checks of the replicas: the core's PMOS cascode (20u/1u ng 4, well at VDD) at 2 uA with its gate on VCP,
* whose source should sit 0.21 V below VDD (the core's diodes), and the output mirror's NMOS cascode
* (20u/2u ng 2) at 4 uA with its gate on VCN, whose source should sit about 0.23 V above VSS
Vddc VDDC 0 {vdd}
Ipc VDDC PCS 2u
Xpc PCD VCP PCS VDD sg13_lv_pmos w=20u l=1u ng=4 m=1
Vpcd PCD 0 0.4
Xnc VNCD VCN NCS 0 sg13_lv_nmos w=20u l=2u ng=2 m=1
Inc NCS 0 4u
Vncd VNCD 0 0.6

.control
set num_threads=1
* persistent results live in the plot "st"; each op makes a new plot
setplot new
set st = $curplot
let r = vector(64)
let codes = vector(8)
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = 63
let x = 0
let c02 = 0
let comp = 0
let drop = 0
let e1 = 0
let eitb1 = 0
let eitb2 = 0
let eit1 = 0
let eit2 = 0
let etail1 = 0
let etail2 = 0
let ib2n = 0
let ib2t = 0
let iitb1 = 0
let iitb2 = 0
let iit1 = 0
let iit2 = 0
let itail1 = 0
let itail2 = 0
let ibm = 0
let ipin = 0
let it1 = 0
let it2 = 0
let ivdd = 0
let ivtm = 0
let ix = 0
let ncs = 0
let off = 0
let pcs = 0
let suoff = 0
let terr = 0
let tk = 0
let vcn = 0
let vcp = 0
let vh = 0
let y = 0
let z1 = 0
let z100 = 0
let zp = 0
op
let {$st}.vh = v(vdd)
let {$st}.ivdd = -i(vvdd)*1e6
let {$st}.ibm = -i(vib2)*1e6
let {$st}.ix = -i(vix)*1e6
let {$st}.off = vecmax(abs(i(vitb1)) + abs(i(vitb2)) + abs(i(vit1)) + abs(i(vit2)))*1e9
let {$st}.drop = v(vdd) - v(by)
let {$st}.vcp = v(vcp)
let {$st}.vcn = v(vcn)
let {$st}.pcs = v(vdd) - v(pcs)
let {$st}.ncs = v(ncs)
let {$st}.ipin = (2e-6 - v(iref)/50e6)*1e6
let {$st}.suoff = v(vdd) - v(xdut.su)
let {$st}.ib2n = -i(vib2)*1e9
let {$st}.itail1 = -i(vtail1)*1e9
let {$st}.itail2 = -i(vtail2)*1e9
let {$st}.etail1 = (i(vtail1)/i(vib2) - 1)*100
let {$st}.etail2 = (i(vtail2)/i(vib2) - 1)*100
setplot $st
echo "ivdd_ua = $&ivdd"
echo "ibm_g32_ua = $&ibm"
echo "ix_ua = $&ix"
echo "itb_off_na = $&off"
echo "by_drop_v = $&drop"
echo "vcp_v = $&vcp"
echo "vcn_v = $&vcn"
echo "vcp_check_vsd_v = $&pcs"
echo "vcn_check_vds_v = $&ncs"
echo "iref_pin_ua = $&ipin"
* start-up device MSU is off while SU sits within a few mV of VDD
echo "startup_su_vsg_v = $&suoff"

* print the normal-mode X-node sinks against the divisor
echo "ib2_na = $&ib2n"
echo "tail1_na = $&itail1"
echo "tail2_na = $&itail2"
echo "tail1_err_pct = $&etail1"
echo "tail2_err_pct = $&etail2"
* ---- test mode: It and the ITB copies
alter vtm dc = $&vh
op
let {$st}.it1 = -i(vit1)*1e6
let {$st}.it2 = -i(vit2)*1e6
let {$st}.e1 = max(abs(i(vitb1)/i(vib2) - 1), abs(i(vitb2)/i(vib2) - 1))*100
let {$st}.ivtm = -i(vvdd)*1e6
let {$st}.ib2t = -i(vib2)*1e9
let {$st}.iitb1 = -i(vitb1)*1e9
let {$st}.iitb2 = -i(vitb2)*1e9
let {$st}.iit1 = -i(vit1)*1e9
let {$st}.iit2 = -i(vit2)*1e9
let {$st}.eitb1 = (i(vitb1)/i(vib2) - 1)*100
let {$st}.eitb2 = (i(vitb2)/i(vib2) - 1)*100
let {$st}.eit1 = (-i(vit1)/(1e-6 - v(iref)/100e6) - 1)*100
let {$st}.eit2 = (-i(vit2)/(1e-6 - v(iref)/100e6) - 1)*100
setplot $st
echo "it_ua = $&it1"
echo "it2_ua = $&it2"
echo "itb_ratio_err_pct = $&e1"
echo "ivdd_tm_ua = $&ivtm"

* print the test-mode X-node sinks: ITB against the divisor, It against IREF/2 at the pin
echo "ib2_tm_na = $&ib2t"
echo "itb1_na = $&iitb1"
echo "itb2_na = $&iitb2"
echo "itb1_err_pct = $&eitb1"
echo "itb2_err_pct = $&eitb2"
echo "it1_na = $&iit1"
echo "it2_na = $&iit2"
echo "it1_err_pct = $&eit1"
echo "it2_err_pct = $&eit2"
alter vtm dc = 0
* ---- all 64 gain codes, TM low
let k = 0
while k < 64
  let x = (k % 2)*vh
  alter vg0 dc = $&x
  let x = (floor(k/2) % 2)*vh
  alter vg1 dc = $&x
  let x = (floor(k/4) % 2)*vh
  alter vg2 dc = $&x
  let x = (floor(k/8) % 2)*vh
  alter vg3 dc = $&x
  let x = (floor(k/16) % 2)*vh
  alter vg4 dc = $&x
  let x = (floor(k/32) % 2)*vh
  alter vg5 dc = $&x
  op
  let {$st}.r[{$st}.k] = -i(vib2)/(2e-6 - v(iref)/50e6)
  let {$st}.terr = max({$st}.terr, max(abs(i(vtail1)/i(vib2) - 1), abs(i(vtail2)/i(vib2) - 1)))
  setplot $st
  let k = k + 1
end
let smax = -1
let smin = 1
let k = 0
while k < 63
  let s = r[k+1]/r[k] - 1
  let smax = max(smax, s)
  let smin = min(smin, s)
  let k = k + 1
end
let rg32 = r[32]
let r0 = r[0]
let r63 = r[63]
let smaxp = smax*100
let sminp = smin*100
let terrp = terr*100
echo "r_g32 = $&rg32"
echo "r_min = $&r0"
echo "r_max = $&r63"
echo "step_max_pct = $&smaxp"
echo "step_min_pct = $&sminp"
echo "tail_ratio_err_pct = $&terrp"
print r > r_codes.txt
* back to G = 32
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
alter vg4 dc = 0
alter vg5 dc = $&vh
* ---- TAIL1 over its compliance range, 0.2 to 1.0 V, against 0.6 V
dc vtail1 0.2 1.0 0.05
let it = -i(vtail1)
let {$st}.comp = vecmax(abs(it/it[8] - 1))*100
let {$st}.c02 = (it[0]/it[8] - 1)*100
setplot $st
echo "tail_comp_pct = $&comp"
echo "tail_at_0v2_pct = $&c02"
* ---- offset DAC: codes 0 1 2 4 8 16 32 63 for each sign; LSB by a least-squares line
let lsbw = 0
let y0 = 0
let zw = 0
let sg = 0
while sg < 2
  let x = sg*vh
  alter voss dc = $&x
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let j = 0
  while j < 8
    let c = codes[j]
    let x = (c % 2)*vh
    alter vos0 dc = $&x
    let x = (floor(c/2) % 2)*vh
    alter vos1 dc = $&x
    let x = (floor(c/4) % 2)*vh
    alter vos2 dc = $&x
    let x = (floor(c/8) % 2)*vh
    alter vos3 dc = $&x
    let x = (floor(c/16) % 2)*vh
    alter vos4 dc = $&x
    let x = (floor(c/32) % 2)*vh
    alter vos5 dc = $&x
    op
    let {$st}.y = i(vios)
    setplot $st
    if j = 0
      let zw = max(zw, abs(y))
      let y0 = abs(y)*1e9
    end
    let sx = sx + c
    let sy = sy + y
    let sxx = sxx + c*c
    let sxy = sxy + c*y
    let j = j + 1
  end
  let slope = (8*sxy - sx*sy)/(8*sxx - sx*sx)*1e9
  if sg = 0
    echo "os_zero_src_na = $&y0"
    echo "os_lsb_src_na = $&slope"
  else
    let slope = -slope
    echo "os_zero_snk_na = $&y0"
    echo "os_lsb_snk_na = $&slope"
  end
  let lsbw = max(lsbw, abs(slope))
  let sg = sg + 1
end
let zwn = zw*1e9
echo "os_lsb_na = $&lsbw"
echo "os_zero_na = $&zwn"
alter voss dc = 0
alter vos0 dc = 0
alter vos1 dc = 0
alter vos2 dc = 0
alter vos3 dc = 0
alter vos4 dc = 0
alter vos5 dc = 0
* ---- BY into 30 pF: output impedance (AC current into BY) and supply tracking (AC on VDD) at 100 kHz
alter iby acmag = 1
ac dec 20 100 10meg
let zby = abs(v(by))
meas ac zby_1k find zby at=1e3
meas ac zby_pk max zby
meas ac zby_100k find zby at=1e5
let {$st}.z100 = zby_100k/1e3
let {$st}.z1 = zby_1k/1e3
let {$st}.zp = zby_pk/1e3
setplot $st
echo "by_zout_kohm = $&z1"
echo "by_zout_100k_kohm = $&z100"
echo "by_zout_peak_kohm = $&zp"
alter iby acmag = 0
alter vvdd acmag = 1
ac dec 20 100 10meg
let trk = abs(v(by) - 1)
meas ac trk100k find trk at=1e5
let {$st}.tk = trk100k*100
setplot $st
echo "by_track_err_pct = $&tk"
.endc
.end
