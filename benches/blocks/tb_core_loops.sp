* tb_core_loops: the core's three loops and input 2's phase over the gain codes (block bench)
* make loops' bench-only copy of hb_core, cut at the followers' gates (LG2, LG6) and at mp8's gate (LBX)
* with a Tian pair each, driven by ideal sinks as in tb_core's fixture. Ib stands for the gain DAC's
* Ib_m at codes 0, 32 and 63 (1.26, 2 and 3.12 uA, tb_bias's r(G) at tt and ss_cold), and 1.59 uA at the
* slow die's trimmed code, 16.
.include $ROOT/build/loop/hb_core_loop.spice
.param bydrop=0.25
VDD vdd 0 {vdd}
VSS vss 0 0
IIB2 ib2 vss 2u
IX1 x1 vss dc 2u ac 0
IX2 x2 vss dc 2u ac 0
IIX ix vss 4u
VBY by 0 {vdd-bydrop}
VCP vcp 0 {vdd-0.25-0.35}
VO1 io1 0 0.5
VO2 io2 0 0.37
xl vdd vss ib2 x1 x2 ix by io1 io2 vcp bx hb_core_loop
XwBX bx vss cparasitic c=1143f
XwBY by vss cparasitic c=1956f
.control
set num_threads=1
set labels = ( mm mp pm pp zz )

* Margin of each loop at codes 0, 32 and 63 over the corners of the input square and zero
set codes = ( 0 32 63 )
set ibs = ( 1.26u 2u 3.12u )
foreach n 1 2 3
  set code = $codes[$n]
  set ib = $ibs[$n]

  * the lowest IB2 and X2 over the square, which the sinks must hold
  alter IIB2 dc=$ib
  set lowib2 = 9
  set lowx2 = 9
  foreach a -1u 1u
    foreach b -1u 1u
      let i1 = $ib + $a
      let i2 = $ib + $b
      alter IX1 dc=$&i1
      alter IX2 dc=$&i2
      op
      let m1 = min($lowib2, v(ib2))
      let m2 = min($lowx2, v(x2))
      set lowib2 = $&m1
      set lowx2 = $&m2
    end
  end
  echo "ib2_low_v_code{$code} = $lowib2"
  echo "x2_low_v_code{$code} = $lowx2"

  foreach loop lg2 lg6 lbx
    set worst = 360
    set k = 0
    foreach a -1u -1u 1u 1u 0
      let kn = $k + 1
      set k = $&kn
      set q = $labels[$k]
      let b = -1u*(($k = 1) + ($k = 3)) + 1u*(($k = 2) + ($k = 4))
      let i1 = $ib + $a
      let i2 = $ib + b
      alter IIB2 dc=$ib
      alter IX1 dc=$&i1
      alter IX2 dc=$&i2
      set vl = v.xl.vloop_$loop
      set il = i.xl.iloop_$loop
      set gn = xl.$loop
      alter $vl acmag=1
      ac dec 40 1k 1g
      let v1 = v($gn)
      let c1 = i($vl)
      set first = $curplot
      alter $vl acmag=0
      alter $il acmag=1
      ac dec 40 1k 1g
      alter $il acmag=0
      let v2 = v($gn)
      let c2 = i($vl)
      let dd = 2*({$first}.c1*v2 - {$first}.v1*c2) + {$first}.v1 + c2
      let tl = -1/(1 - 1/dd)
      let tdb = db(tl)
      let tph = 180/pi*ph(tl)
      meas ac fc when tdb=0 fall=last
      meas ac phc find tph at=fc
      let pm = 180 - abs(phc)
      let w = min($worst, pm)
      set worst = $&w
    end
    echo "pm_{$loop}_code{$code} = $worst"
  end
end

* Input 2's phase at 100 kHz against 10 kHz, Iin1 at +FS, at Iin2 = -FS, 0 and +FS
set codes = ( 16 32 )
set ibs = ( 1.59u 2u )
foreach n 1 2
  set code = $codes[$n]
  set ib = $ibs[$n]
  alter IIB2 dc=$ib
  let i1 = $ib + 1u
  alter IX1 dc=$&i1
  set k = 0
  foreach b -1u 0 1u
    let kn = $k + 1
    set k = $&kn
    let i2 = $ib + $b
    alter IX2 dc=$&i2
    alter IX2 ac=1
    ac dec 10 10k 1meg
    let h = i(VO1) - i(VO2)
    let ph = 180/pi*cph(h)
    meas ac p100 find ph at=100k
    let dp = p100 - ph[0]
    echo "in2_phase100k_deg_code{$code}_{$k} = $&dp"
    alter IX2 ac=0
  end
end
.endc
.end
