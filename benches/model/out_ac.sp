* model: the output node with its loads, for the output pole
.param ib=2u
VDD vdd 0 {vdd}
VSS vss 0 0
IIB2 ib2 vss {ib}
IX1 x1 vss {ib}
IX2 x2 vss {ib}
IIX ix vss 4u
VBY by 0 {vdd-0.25}
VCP vcp 0 {vdd-0.6}
VCN vcn 0 0.5
xcore vdd vss ib2 x1 x2 ix by out io2 vcp bx hb_core
xsub vdd vss io2 out vcn hb_sub
XRL out vref vss rhigh w=1u l=200u m=1 b=0
VREF vref 0 0.5
COUT out 0 1p
Xw11 out vss cparasitic c=8f
XwBX bx vss cparasitic c=1143f
XwBY by vss cparasitic c=1956f
IPROBE 0 out dc 0 ac 1
.control
set num_threads=1

* response of OUT to a current, both inputs at zero
ac dec 40 10k 100meg
let h = abs(v(out) - v(vref))
wrdata model_out_ac.dat h
.endc
.end
