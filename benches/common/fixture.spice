* Common fixture of the macro's benches: the bench sources around the macro (dut.spice places the macro).
* Each input pin is driven through 10 kohm from VCM_IN +- vid/2; IREF is a 2 uA source with 50 Mohm beside
* it; VREF comes through 100 ohm; OUT is loaded with 1 pF; TEST_EN and TCK through 1 kohm each (the benches
* drive tens and tcks). Codes are parameters:
* gcode (0..63, 32 nominal) and oscode (-63..63: sign on OSS, magnitude on OS5..OS0).
* The differential inputs are the nodes d1 and d2 (volts of Vid1 and Vid2): dc_inputs.spice drives them for
* the DC and AC benches, and the transient benches drive them with their own sources. VDD carries {vdd}, an AC
* term for the supply-rejection bench, and a ramp from 0 in 10 us when ramp = 1 (start-up); with ramp = 0 it
* is constant in a transient.
.param vcm=0.6 vfs=0.2 gcode=32 oscode=0 vddac=0 ramp=0
.param osm='abs(oscode)' oss='oscode < 0 ? 1 : 0'
VDD vdd 0 dc {vdd} ac {vddac} pwl(0 {vdd*(1-ramp)} 10u {vdd})
VSS vss 0 0
B1P s1p 0 V='vcm + v(d1)/2'
B1N s1n 0 V='vcm - v(d1)/2'
B2P s2p 0 V='vcm + v(d2)/2'
B2N s2n 0 V='vcm - v(d2)/2'
R1P s1p inp1 10k
R1N s1n inn1 10k
R2P s2p inp2 10k
R2N s2n inn2 10k
IIREF 0 iref 2u
RIREF iref 0 50meg
VVREF vrefs 0 0.5
RVREF vrefs vref 100
COUT out 0 1p
* code pins: bit k of a code is floor(c/2^k) - 2*floor(c/2^(k+1))
VG0 g0 0 {vdd*(floor(gcode/1) - 2*floor(gcode/2))}
VG1 g1 0 {vdd*(floor(gcode/2) - 2*floor(gcode/4))}
VG2 g2 0 {vdd*(floor(gcode/4) - 2*floor(gcode/8))}
VG3 g3 0 {vdd*(floor(gcode/8) - 2*floor(gcode/16))}
VG4 g4 0 {vdd*(floor(gcode/16) - 2*floor(gcode/32))}
VG5 g5 0 {vdd*(floor(gcode/32) - 2*floor(gcode/64))}
VOSS oss 0 {vdd*oss}
VOS0 os0 0 {vdd*(floor(osm/1) - 2*floor(osm/2))}
VOS1 os1 0 {vdd*(floor(osm/2) - 2*floor(osm/4))}
VOS2 os2 0 {vdd*(floor(osm/4) - 2*floor(osm/8))}
VOS3 os3 0 {vdd*(floor(osm/8) - 2*floor(osm/16))}
VOS4 os4 0 {vdd*(floor(osm/16) - 2*floor(osm/32))}
VOS5 os5 0 {vdd*(floor(osm/32) - 2*floor(osm/64))}
RTEN tens ten 1k
RTCK tcks tck 1k
* the run's temperature and supply as node voltages, so a deck can trim at 27 C and 1.2 V and come back
BTEMP tnode 0 V=temper
BVDDP vdnode 0 V=vdd
