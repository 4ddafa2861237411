* tb_core_ac: input paths of hb_core with ideal sinks (no device probes, so it runs on the extracted core)
.include $ROOT/build/netlist/hb_core.spice
.include $ROOT/benches/blocks/core_fixture.spice
.control
set num_threads=1

* Start at (0, +FS)
alter IX1 dc=2u
alter IX2 dc=3u
op

* Input 1's path at (0, +FS) and input 2's at (+FS, 0): -3 dB and phase at 100 kHz against 10 kHz
alter IX1 ac=1
ac dec 10 10k 100meg
let h = abs(i(VO1) - i(VO2))
let hn = h/h[0]
meas ac f3a when hn=0.7071 fall=1
let ph = 180/pi*cph(i(VO1) - i(VO2))
meas ac pa find ph at=100k
let fk = f3a/1e3
let dp = pa - ph[0]
echo "in1_f3db_khz = $&fk"
echo "in1_phase100k_deg = $&dp"
alter IX1 ac=0
alter IX1 dc=3u
alter IX2 dc=2u
alter IX2 ac=1
ac dec 10 10k 100meg
let h = abs(i(VO1) - i(VO2))
let hn = h/h[0]
meas ac f3b when hn=0.7071 fall=1
let ph = 180/pi*cph(i(VO1) - i(VO2))
meas ac pb find ph at=100k
let fk = f3b/1e3
let dp = pb - ph[0]
echo "in2_f3db_khz = $&fk"
echo "in2_phase100k_deg = $&dp"
alter IX2 ac=0
.endc
.end
