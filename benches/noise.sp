* noise: output current noise from 1 kHz to 1 MHz, .noise on the transistors (rppd and rhigh are noisy r3_cmc
* devices), at inputs (0,0) and (FS,FS); the larger rms is printed. Default solver (KLU breaks .noise).
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.control
set num_threads=1
op
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
set worst = 0
foreach c 1 2
  if $c = 2
    alter Vd1 dc=0.2
    alter Vd2 dc=0.2
  end
  noise v(out,vref) Vd2 dec 20 1k 1meg
  setplot
  let ina = onoise_total/$rlv*1e9
  echo "irms_na_case$c = $&ina"
  let w = max($worst, ina)
  set worst = $&w
end
echo "irms_na = $worst"
.endc
.end
