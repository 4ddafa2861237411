* psrr: rejection of supply ripple at 100 kHz in output current: the gain from input 2 to Iout (input 1 held
* at +Vfs, so the product passes input 2 at full-scale gain) against the gain from VDD to Iout, same bias.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.control
set num_threads=1
alter Vd1 dc=0.2
alter Vd2 ac=1
ac lin 1 100k 100k
let hs = abs(v(out)-v(vref))
set hsv = $&hs
alter Vd2 ac=0
alter VDD ac=1
ac lin 1 100k 100k
let hv = abs(v(out)-v(vref))
let db = 20*log10($hsv/hv)
echo "db = $&db"
.endc
.end
