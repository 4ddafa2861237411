* Fixture of the core benches: ideal sinks and outputs held at VREF
.param ib=2u bydrop=0.25
VDD vdd 0 {vdd}
VSS vss 0 0
BTEMP tnode 0 V=temper

* ideal sinks in place of hb_bias and the two transconductors
IIB2 ib2 vss {ib}
IX1 x1 vss dc {ib} ac 0
IX2 x2 vss dc {ib} ac 0
IIX ix vss 4u
VBY by 0 {vdd-bydrop}
VCP vcp 0 {vdd-0.25-0.35}

* outputs held where the macro holds them: IO1 at VREF (OUT's level), IO2 at the subtractor's input, which
* its amplifier sets to Mn1's gate-source voltage (0.367 V in the macro's operating point at tt)
VO1 io1 0 0.5
VO2 io2 0 0.37
xdut vdd vss ib2 x1 x2 ix by io1 io2 vcp bx hb_core

* the drawn n-wells to the substrate, which the extraction leaves out (as in the top)
XwBX bx vss cparasitic c=1143f
XwBY by vss cparasitic c=1956f
