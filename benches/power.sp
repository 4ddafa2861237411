* power: supply power in normal mode, from a transient (an operating point can hide a wrong start), the supply
* current averaged over the last 10 us of 30 us, at inputs (0,0) and (FS,FS); the post script prints the larger.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.control
set num_threads=1
foreach c 1 2
  if $c = 1
    alter Vd1 dc=0
    alter Vd2 dc=0
  else
    alter Vd1 dc=0.2
    alter Vd2 dc=0.2
  end
  tran 50n 30u
  meas tran iavg avg i(VDD) from=20u to=30u
  let vend = v(vdd)[length(v(vdd))-1]

  * write the case to its own file, so a case that did not run leaves none
  set simplot = $curplot
  setplot new
  let case = $c
  let iavg = {$simplot}.iavg
  let vsup = {$simplot}.vend
  wrdata power_case$c iavg vsup
end
.endc
.end
