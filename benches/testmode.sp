* testmode: the whole circuit with the sequencer as transistors. TEST_EN rises at 5 us while TCK is low;
* TCK runs at 50 kHz, its rising edges at 10, 30, 50, ... us. Both pins are driven with 5 ns edges through
* the fixture's 1 kohm. Counted from TEST_EN rising, the sequencer's contract gives ZERO from edge 2, then
* (+,+), (+,-), (-,+), (-,-) on edges 3 to 6. Iout is read just before each next edge, from the pins only;
* the ZERO reading is the offset that a tester removes. The post script takes the error of each step against
* s1*s2*It^2/Ib = 500 nA (It = 1 uA, Ib = 2 uA at G = 32); a wrong sign gives 100% or more.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
Vd1 d1 0 0
Vd2 d2 0 0
VTEN tens 0 pwl(0 0 5u 0 5.005u {vdd})
VTCK tcks 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
* the standard cells' fast edges need tight charge tolerances to keep the time step (see the failure notes)
.options chgtol=1e-17
.control
set num_threads=1
op
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
tran 20n 132u 0 100n
let iout = (v(out)-v(vref))/$rlv
meas tran izero find iout at=49.9u
meas tran ipp find iout at=69.9u
meas tran ipn find iout at=89.9u
meas tran inp find iout at=109.9u
meas tran inn find iout at=129.9u

* write the readings over the step number, ZERO first
set simplot = $curplot
setplot new
let step = vector(5)
let iread = vector(5)
let iread[0] = {$simplot}.izero
let iread[1] = {$simplot}.ipp
let iread[2] = {$simplot}.ipn
let iread[3] = {$simplot}.inp
let iread[4] = {$simplot}.inn
wrdata testmode.dat iread
.endc
.end
