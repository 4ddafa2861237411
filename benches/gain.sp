* gain: K after the gain trim at 27 C and 1.2 V, at the run's supply and temperature
* gain.err_pct is K's error against 12.5 uA/V^2 with the trimmed code, gain.untrimmed_pct the error at the
* middle code G = 32. The run at 27 C and 1.2 V also prints the DAC's steps to both neighbours of the trim.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.options klu
Vp p 0 0
BD1 d1 0 V='pwl(v(p), 0,0.2, 1,-0.2, 2,-0.2, 3,0.2)'
BD2 d2 0 V='pwl(v(p), 0,0.2, 1,0.2, 2,-0.2, 3,-0.2)'
.control
set trim_steps = 1
.endc
.include $ROOT/benches/common/gain_trim.spice
.control
let e = ($ktrimrun/$knom - 1)*100
let u = ($k32run/$knom - 1)*100
echo "err_pct = $&e"
echo "untrimmed_pct = $&u"
if $attrim = 1
  echo "step_above_pct = $step_up"
  echo "step_below_pct = $step_down"
end
.endc
.end
