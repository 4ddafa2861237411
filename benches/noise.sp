* noise: output current noise from 1 kHz to 1 MHz, .noise on the transistors (rppd and rhigh are noisy r3_cmc
* devices), at inputs (0,0) and (FS,FS); the post script prints the larger rms. Default solver (KLU breaks
* .noise).
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.control
set num_threads=1
op
let rl = @n.xdut.xrl.nr1[r_dc]
set rlv = $&rl
foreach c 1 2
  if $c = 2
    alter Vd1 dc=0.2
    alter Vd2 dc=0.2
  end
  noise v(out,vref) Vd2 dec 20 1k 1meg
  setplot
  let onz = onoise_total

  * write the case to its own file, so a case that did not run leaves none
  set simplot = $curplot
  setplot new
  let case = $c
  let onoise = {$simplot}.onz
  let rl = $rlv
  wrdata noise_case$c onoise rl
end
.endc
.end
