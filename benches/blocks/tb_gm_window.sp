* tb_gm_window: input common-mode window of hb_gm
* Two copies at Vid = +5 mV and -5 mV on a common mode cmw, each input pin through 10 kohm, X held at 0.5 V,
* TAIL sunk by a mirror output as hb_bias gives it (an ideal sink would pull TAIL below VSS past the edge).
* The window's edges are the last points (2.5 mV steps) where Gm stays within 1% of its value at 0.6 V. The
* sweeps end at 0.25 V and 0.85 V, past the 0.475 to 0.725 V that the input range needs, so 0.25 or 0.85 means
* that the edge lies beyond the sweep. Above its top edge at ss_cold (0.89 V) the copies' operating points need
* transient fallbacks that cost minutes each, and the full block bench tb_gm sweeps there.
.include build/netlist/hb_gm.spice
.param vcmin=0.6 ib=2u rin=10k

* window copies
Vdd vdd 0 {vdd}
Vtm tm 0 0
Vcmw cmw 0 {vcmin}
Bwpp wpp_s 0 v=v(cmw)+0.0025
Bwpn wpn_s 0 v=v(cmw)-0.0025
Bwnp wnp_s 0 v=v(cmw)-0.0025
Bwnn wnn_s 0 v=v(cmw)+0.0025
Rwpp wpp_s wpp {rin}
Rwpn wpn_s wpn {rin}
Rwnp wnp_s wnp {rin}
Rwnn wnn_s wnn {rin}
Vxwp xwp 0 0.5
Vxwn xwn 0 0.5
xwp vdd 0 wpp wpn xwp twp tm hb_gm
xwn vdd 0 wnp wnn xwn twn tm hb_gm

* tail sinks
Irf 0 rfd {ib}
XMrf rfd rfd 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=6
XMtwp twp rfd 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=6
XMtwn twn rfd 0 0 sg13_lv_nmos w=1.111u l=30u ng=1 m=6

.control
set num_threads=1

* lower edge
dc vcmw 0.6 0.25 -0.0025
let gw = (i(vxwn)-i(vxwp))/0.01
let dv = abs(gw/gw[0]-1)
let n = length(dv)
let k = 0
while k lt n
  if dv[k] gt 0.01
    break
  end
  let k = k + 1
end
let wlo = v(cmw)[k-1]
let gmus = gw[0]*1e6
echo "gm_us = $&gmus"
echo "win_lo_v = $&wlo"

* upper edge
dc vcmw 0.6 0.85 0.0025
let gw = (i(vxwn)-i(vxwp))/0.01
let dv = abs(gw/gw[0]-1)
let n = length(dv)
let k = 0
while k lt n
  if dv[k] gt 0.01
    break
  end
  let k = k + 1
end
let whi = v(cmw)[k-1]
echo "win_hi_v = $&whi"
.endc
.end
