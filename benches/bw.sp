* bw: product bandwidth. AC on each input in turn with the other held at +Vfs and at -Vfs; Iout from
* (V(OUT) - V(VREF))/R_L; the -3 dB point against the response at 1 kHz; the worst of the four cases.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice
.control
set num_threads=1
set worst = 1e12
* cases: 1 = AC on input 1, input 2 at +Vfs; 2 = input 2 at -Vfs; 3 = AC on input 2, input 1 at +Vfs; 4 = at -Vfs
foreach c 1 2 3 4
  alter Vd1 dc=0 ac=0
  alter Vd2 dc=0 ac=0
  if $c = 1
    alter Vd2 dc=0.2
    alter Vd1 ac=1
  end
  if $c = 2
    alter Vd2 dc=-0.2
    alter Vd1 ac=1
  end
  if $c = 3
    alter Vd1 dc=0.2
    alter Vd2 ac=1
  end
  if $c = 4
    alter Vd1 dc=-0.2
    alter Vd2 ac=1
  end
  ac dec 20 1k 100meg
  let h = abs(v(out)-v(vref))
  let hn = h/h[0]
  meas ac f3 when hn=0.7071 fall=1
  let fk = f3/1e3
  echo "f3db_khz_case$c = $&fk"
  let w = min($worst, fk)
  set worst = $&w
end
echo "f3db_khz = $worst"
.endc
.end
