* hb_bias's fixture, shared by tb_bias and tb_dac: ideal sources drive and measure only, IREF = 2 uA,
* the gain code at G = 32, every output held at the macro's node voltage of the corner, 30 pF of n-well on BY.
* The deck includes hb_bias's netlist before this file.

Vvdd VDD 0 {vdd} ac 0
Iref 0 IREF 2u
Rref IREF 0 50Meg

* gain code (starts at G = 32), test mode, offset code
VG0 G0 0 0
VG1 G1 0 0
VG2 G2 0 0
VG3 G3 0 0
VG4 G4 0 0
VG5 G5 0 {vdd}
VTM TM 0 0
VOSS OSS 0 0
VOS0 OS0 0 0
VOS1 OS1 0 0
VOS2 OS2 0 0
VOS3 OS3 0 0
VOS4 OS4 0 0
VOS5 OS5 0 0

* Hold each output where the macro puts it at this corner, picked by the supply (1.08, 1.2, 1.32 V).
* Read from macro operating points at G = 32 with zero inputs: IB2 on the core's divisor diode, TAIL on
* hb_gm's tail diode (normal mode), ITB1 and ITB2 on X1 and X2 through hb_inj's base switches (ZERO step),
* IT1 on X1 in the (+,+) step, IT2 on hb_inj's dump diode (ZERO step), IX on BX's follower, IOS on OUT.
.param ff = {vdd > 1.26 ? 1 : 0}
.param ss = {vdd < 1.14 ? 1 : 0}
.param hold_ib2 = {ff ? 1.227 : ss ? 0.816 : 1.009}
.param hold_tail = {ff ? 0.900 : ss ? 0.535 : 0.711}
.param hold_itb1 = {ff ? 0.780 : ss ? 0.352 : 0.557}
.param hold_itb2 = {ff ? 0.985 : ss ? 0.628 : 0.800}
.param hold_it1 = {ff ? 0.726 : ss ? 0.304 : 0.506}
.param hold_it2 = {ff ? 1.042 : ss ? 0.647 : 0.840}
.param hold_ix = {ff ? 1.011 : ss ? 0.634 : 0.815}
VIB2 IB2 0 {hold_ib2}
VTAIL1 TAIL1 0 {hold_tail}
VTAIL2 TAIL2 0 {hold_tail}
VITB1 ITB1 0 {hold_itb1}
VITB2 ITB2 0 {hold_itb2}
VIT1 IT1 0 {hold_it1}
VIT2 IT2 0 {hold_it2}
VIX IX 0 {hold_ix}
VIOS IOS 0 0.5
Cby BY 0 30p
Iby 0 BY dc 0 ac 0

Xdut VDD 0 IREF G0 G1 G2 G3 G4 G5 OSS OS0 OS1 OS2 OS3 OS4 OS5 IB2 TAIL1 TAIL2 ITB1 ITB2 IT1 IT2 IX BY VCP VCN IOS TM hb_bias
