* tb_core: hb_core with ideal input sinks
.include $ROOT/build/netlist/hb_core.spice
.include $ROOT/benches/blocks/core_fixture.spice
.control
set num_threads=1

* quiescent point
op
let tr = v(tnode)
set trun = $&tr
let ut = 8.617e-5*(tr + 273.15)
set utv = $&ut
let bx = v(bx)
let by = v(by)
let vsg2 = v(vdd)-v(xdut.g2)
let vsg6 = v(vdd)-v(xdut.g6)
let vsd2 = v(vdd)-v(xdut.d2)
let vsd6 = v(vdd)-v(xdut.d6)
let ib2 = v(ib2)
let vsd1 = v(vdd)-v(xdut.d1)
let vsd3 = v(vdd)-v(xdut.d3)
let vsd4 = v(vdd)-v(xdut.d4)
let vsd5 = v(vdd)-v(xdut.d5)
let vsd7 = v(vdd)-v(xdut.d7)
let x1 = v(x1)
let x2 = v(x2)
let gm4 = @n.xdut.xmp4.nsg13_lv_pmos[gm]
let gmb4 = @n.xdut.xmp4.nsg13_lv_pmos[gmb]
let gmbr = gmb4/gm4
let io1 = -i(VO1)
let io2 = -i(VO2)
echo "bx_v = $&bx"
echo "by_v = $&by"
echo "vsg2_v = $&vsg2"
echo "vsg6_v = $&vsg6"
echo "vsd2_v = $&vsd2"
echo "vsd6_v = $&vsd6"
echo "ib2_v = $&ib2"
echo "vsd1_v = $&vsd1"
echo "vsd3_v = $&vsd3"
echo "vsd4_v = $&vsd4"
echo "vsd5_v = $&vsd5"
echo "vsd7_v = $&vsd7"
echo "x1_v = $&x1"
echo "x2_v = $&x2"
echo "gmb_gm = $&gmbr"
echo "io1 = $&io1"
echo "io2 = $&io2"

* Walk the input square. The masters' VSD is also printed in units of kT/q: below about 4.5 a device carries
* visibly less than a saturated one.
echo "corner of the square: product error, BX, diode VSD, junction current into the BX and BY wells"
set labels = ( mm mp pm pp )
set k = 0
foreach a -1u 1u
  foreach b -1u 1u
    let kn = $k + 1
    set k = $&kn
    set q = $labels[$k]
    let i1 = 2u + $a
    let i2 = 2u + $b
    alter IX1 dc=$&i1
    alter IX2 dc=$&i2
    op
    let p = i(VO1) - i(VO2)
    let err = (p/($a*$b/2e-6) - 1)*100
    let bxq = v(bx)
    let hx = v(vdd) - v(bx)
    let d2 = (v(vdd) - v(xdut.d2))/$utv
    let d6 = (v(vdd) - v(xdut.d6))/$utv
    let x2q = v(x2)
    let if6 = @n.xdut.xmf6.nsg13_lv_pmos[ids]*1e6
    let c1 = v(vdd) - v(xdut.d1)
    let c3 = v(vdd) - v(xdut.d3)
    let c4 = v(vdd) - v(xdut.d4)
    let c5 = v(vdd) - v(xdut.d5)
    let c7 = v(vdd) - v(xdut.d7)
    compose vsds values $&c1 $&c3 $&c4 $&c5 $&c7
    let vmin = vecmin(vsds)
    let jbx = @n.xdut.xmp3.nsg13_lv_pmos[ijs] + @n.xdut.xmp3.nsg13_lv_pmos[ijd] + @n.xdut.xmp4.nsg13_lv_pmos[ijs] + @n.xdut.xmp4.nsg13_lv_pmos[ijd] + @n.xdut.xmp5.nsg13_lv_pmos[ijs] + @n.xdut.xmp5.nsg13_lv_pmos[ijd] + @n.xdut.xmpd.nsg13_lv_pmos[ijs] + @n.xdut.xmpd.nsg13_lv_pmos[ijd]
    let jby = @n.xdut.xmp1.nsg13_lv_pmos[ijs] + @n.xdut.xmp1.nsg13_lv_pmos[ijd] + @n.xdut.xmp2.nsg13_lv_pmos[ijs] + @n.xdut.xmp2.nsg13_lv_pmos[ijd] + @n.xdut.xmp6.nsg13_lv_pmos[ijs] + @n.xdut.xmp6.nsg13_lv_pmos[ijd] + @n.xdut.xmp7.nsg13_lv_pmos[ijs] + @n.xdut.xmp7.nsg13_lv_pmos[ijd] + @n.xdut.xmu2.nsg13_lv_pmos[ijs] + @n.xdut.xmu2.nsg13_lv_pmos[ijd] + @n.xdut.xmu6.nsg13_lv_pmos[ijs] + @n.xdut.xmu6.nsg13_lv_pmos[ijd]
    let jbxn = jbx*1e9
    let jbyn = jby*1e9
    echo "err_pct_$q = $&err"
    echo "bx_v_$q = $&bxq"
    echo "ix_headroom_v_$q = $&hx"
    echo "vsd2_ut_$q = $&d2"
    echo "vsd6_ut_$q = $&d6"
    echo "x2_v_$q = $&x2q"
    echo "follower6_ua_$q = $&if6"
    echo "vsd_copies_min_v_$q = $&vmin"
    echo "junction_bx_na_$q = $&jbxn"
    echo "junction_by_na_$q = $&jbyn"
  end
end

* single input 2 at Iin1 = 0
alter IX1 dc=2u
alter IX2 dc=3u
op
let s2 = (i(VO1) - i(VO2))*1e9
echo "single_in2_na = $&s2"

* Input 1's path at (0, +FS) and input 2's at (+FS, 0): -3 dB and phase at 100 kHz against 10 kHz
alter IX1 ac=1
ac dec 10 10k 100meg
let h = abs(i(VO1) - i(VO2))
let hn = h/h[0]
meas ac f3a when hn=0.7071 fall=1
let ph = 180/pi*cph(i(VO1) - i(VO2))
meas ac pa find ph at=100k
let fk = f3a/1e3
let dp = pa - ph[0]
echo "in1_f3db_khz = $&fk"
echo "in1_phase100k_deg = $&dp"
alter IX1 ac=0
alter IX1 dc=3u
alter IX2 dc=2u
alter IX2 ac=1
ac dec 10 10k 100meg
let h = abs(i(VO1) - i(VO2))
let hn = h/h[0]
meas ac f3b when hn=0.7071 fall=1
let ph = 180/pi*cph(i(VO1) - i(VO2))
meas ac pb find ph at=100k
let fk = f3b/1e3
let dp = pb - ph[0]
echo "in2_f3db_khz = $&fk"
echo "in2_phase100k_deg = $&dp"
alter IX2 ac=0

* Gain of the core alone over temperature at this corner's process and supply. Each K is the mean of the
* four corners of the input square against Iin1*Iin2/Ib.
foreach t 0 27 70
  option temp=$t
  set ksum = 0
  foreach a -1u 1u
    foreach b -1u 1u
      let i1 = 2u + $a
      let i2 = 2u + $b
      alter IX1 dc=$&i1
      alter IX2 dc=$&i2
      op
      let ks = $ksum + (i(VO1) - i(VO2))*2e-6/($a*$b)/4
      set ksum = $&ks
    end
  end
  let kp = ($ksum - 1)*100
  echo "k_err_pct_t$t = $&kp"
  set k_$t = $ksum
end
let dr = ($k_70/$k_27 - 1)*100
let dc = ($k_0/$k_27 - 1)*100
echo "k_drift_27_70_pct = $&dr"
echo "k_drift_27_0_pct = $&dc"
.endc
.end
