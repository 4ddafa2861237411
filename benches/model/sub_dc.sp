* model: subtractor's copy and the load resistor
Vdd vdd 0 {vdd}
Vss vss 0 0
IIN vdd io2 dc 4u
VCN vcn 0 0.5
VOUT out 0 0.5
xdut vdd vss io2 out vcn hb_sub
VRL rout 0 0.5
VREF vref 0 0.5
XRL rout vref vss rhigh w=1u l=200u m=1 b=0

* replicas of the mirrors' devices at their currents, for gm/I
IRS vdd rs 4u
XMrs rs rs 0 0 sg13_lv_nmos w=4u l=10u ng=2 m=1
IRG vdd rg 2u
XMrg rg rg 0 0 sg13_lv_nmos w=10u l=20u ng=1 m=1
.control
set num_threads=1

* gm/I of hb_sub's lower pair and of the transconductor's output mirror
op
let gs = @n.xmrs.nsg13_lv_nmos[gm]/4u
let gg = @n.xmrg.nsg13_lv_nmos[gm]/2u
wrdata model_mirror_gm.dat gs gg

* copy against its input and the output voltage, input inner
dc IIN 2u 6u 0.5u VOUT 0.25 0.75 0.05
let icopy = i(VOUT)
wrdata model_sub.dat icopy

* load current against its voltage
dc VRL 0.25 0.75 0.025
let irl = -i(VRL)
wrdata model_rl.dat irl
.endc
.end
