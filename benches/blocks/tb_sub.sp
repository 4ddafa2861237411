* tb_sub: hb_sub operating point, copy accuracy over OUT's swing, output floor and delay (block bench)
.include $ROOT/build/netlist/hb_sub.spice
.param iin=4u vout=0.5 vcnv=0.46
VDD vdd 0 {vdd}
VSS vss 0 0
* Io2 from an ideal source (the core's cascodes are high-impedance), AC 1 for the delay
IIN vdd io2 dc {iin} ac 1
VCN vcn 0 {vcnv}
VOUT out 0 {vout}
xdut vdd vss io2 out vcn hb_sub
.control
set num_threads=1
op
let vio2 = v(io2)
let vaa = v(xdut.a)
let vbb = v(xdut.b)
let ratio = -i(VOUT)/4e-6
echo "vio2_v = $&vio2"
echo "va_v = $&vaa"
echo "vb_v = $&vbb"
echo "ratio = $&ratio"
* output floor: OUT where the copy falls 1% below its value at 0.5 V (index 80 of the sweep)
dc VOUT 0.1 0.8 0.005
let iref = i(VOUT)[80]
let rel = i(VOUT)/iref
meas dc floor_v when rel=0.99 rise=1
let r03 = (i(VOUT)[40]/iref-1)*100
let r07 = (i(VOUT)[120]/iref-1)*100
echo "copy_03_pct = $&r03"
echo "copy_07_pct = $&r07"
* delay of the copy at 100 kHz and 1 MHz: tau = -phase/omega
ac dec 20 10k 10meg
let tau = -cph(-vout#branch)/(2*pi*frequency)*1e9
meas ac tau1 find tau at=100k
meas ac tau2 find tau at=1meg
echo "delay_100k_ns = $&tau1"
echo "delay_1m_ns = $&tau2"
.endc
.end
