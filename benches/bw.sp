* bw: product bandwidth
* AC on each input in turn with the other held at +Vfs and at -Vfs; Iout from (V(OUT) - V(VREF))/R_L; the -3 dB
* point against the response at 1 kHz. Each case goes to its own file, and the post script prints the worst.
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/dut.spice
.include $ROOT/benches/common/normal_mode.spice
.include $ROOT/benches/common/dc_inputs.spice

* bench-only current probe into OUT, for the load's own response
IPROBE 0 out dc 0 ac 0
.control
set num_threads=1

* load: R_L with OUT's capacitance, driven by a current at OUT with both inputs at zero
alter Vd1 dc=0 ac=0
alter Vd2 dc=0 ac=0
alter IPROBE ac=1
ac dec 20 1k 100meg
let h = abs(v(out)-v(vref))
let hn = h/h[0]
meas ac fl when hn=0.7071 fall=1
let ph = 180/pi*cph(v(out)-v(vref))
meas ac pl find ph at=100k
let dp = pl - ph[0]

* write the load as case 0
set simplot = $curplot
setplot new
let case = 0
let f3 = {$simplot}.fl
let dp = {$simplot}.dp
wrdata bw_load f3 dp
alter IPROBE ac=0

* Cases: 1 = AC on input 1, input 2 at +Vfs; 2 = input 2 at -Vfs; 3 = AC on input 2, input 1 at +Vfs; 4 = at
* -Vfs. The post script prints the phase at 100 kHz for the whole chain and with the load's share taken out.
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
  wrdata bw_curve$c hn
  meas ac f3 when hn=0.7071 fall=1
  let ph = 180/pi*cph(v(out)-v(vref))
  meas ac p100 find ph at=100k
  let dp = p100 - ph[0]

  * write the case to its own file, so a case that did not run leaves none
  set simplot = $curplot
  setplot new
  let case = $c
  let f3 = {$simplot}.f3
  let dp = {$simplot}.dp
  wrdata bw_case$c f3 dp
end
.endc
.end
