* offset: output at zero inputs at the run's temperature, trimmed at 27 C and 1.2 V
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.options klu
.include $ROOT/benches/common/offset_trim.spice
.control
let q = abs($ioff)*1e9
echo "abs_na = $&q"
.endc
.end
