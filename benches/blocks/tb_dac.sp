tb_dac: the gain DAC's range, hb_bias's IB2 sink at codes 32, 0 and 63
* K follows 1/Ib_m, so K at code G against code 32 is IB2(32)/IB2(G). The post (meas dac) reads dac.dat and
* prints k_up_pct (code 0) and k_down_pct (code 63). IB2 is read through its holding source, IREF at its pin.
.include build/netlist/hb_bias.spice
.include $ROOT/benches/blocks/bias_fixture.spice

.control
set num_threads=1
* persistent results live in the plot "st"; each op makes a new plot
setplot new
set st = $curplot
let code = vector(3)
let code[0] = 32
let code[1] = 0
let code[2] = 63
let ib2 = vector(3)
let iref = vector(3)
let vh = @vvdd[dc]
let k = 0
while k < 3
  * code pin n carries bit n of the code, at VDD or 0
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor(code[k]/$dv) % 2)*vh
    alter VG$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  op
  let {$st}.ib2[{$st}.k] = -i(vib2)
  let {$st}.iref[{$st}.k] = 2e-6 - v(iref)/50e6
  setplot $st
  let k = k + 1
end
setscale code
wrdata dac.dat ib2 iref
.endc
.end
