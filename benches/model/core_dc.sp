* model: core with ideal sinks, surface for the fit
.include $ROOT/benches/blocks/core_fixture.spice
.control
set num_threads=1

* record the fixture's bias
op
let vddv = v(vdd)
let byv = v(by)
let vcpv = v(vcp)
let tv = v(tnode)
let ixv = 4e-6
wrdata model_core_bias.dat vddv byv vcpv tv ixv

* sweep both input sinks, input 1 inner
dc IX1 1u 3u 0.25u IX2 1u 3u 0.25u
let io1 = -i(VO1)
let io2 = -i(VO2)
let g2 = v(xdut.g2)
let g6 = v(xdut.g6)
let bxv = v(bx)
let x1v = v(x1)
let x2v = v(x2)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let d4 = v(xdut.d4)
let d5 = v(xdut.d5)
let d6 = v(xdut.d6)
let d7 = v(xdut.d7)
wrdata model_core_grid.dat io1 io2 g2 g6 bxv x1v x2v d1 d2 d3 d4 d5 d6 d7

* sweep the divisor with both inputs at 2 uA
alter IX1 dc=2u
alter IX2 dc=2u
dc IIB2 1.2u 3u 0.2u
let io1 = -i(VO1)
let io2 = -i(VO2)
let g2 = v(xdut.g2)
let g6 = v(xdut.g6)
let bxv = v(bx)
let x1v = v(x1)
let x2v = v(x2)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let d4 = v(xdut.d4)
let d5 = v(xdut.d5)
let d6 = v(xdut.d6)
let d7 = v(xdut.d7)
wrdata model_core_div.dat io1 io2 g2 g6 bxv x1v x2v d1 d2 d3 d4 d5 d6 d7

* small-signal paths of each input, the other at +FS
alter IIB2 dc=2u
alter IX2 dc=3u
alter IX1 ac=1
ac dec 20 10k 100meg
let h = abs(i(VO1) - i(VO2))
wrdata model_core_ac1.dat h
alter IX1 ac=0
alter IX1 dc=3u
alter IX2 dc=2u
alter IX2 ac=1
ac dec 20 10k 100meg
let h = abs(i(VO1) - i(VO2))
wrdata model_core_ac2.dat h
.endc
.end
