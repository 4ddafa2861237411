* Offset trim at 27 C and 1.2 V
* Shared by the offset and feedthru decks. Inputs at zero. Leaves the trimmed code in $oscode, the trimmed
* output at 27 C in $itrim, and the output at the run's own temperature and supply, with the trimmed code,
* in $ioff (the circuit is left there, with the code pins at that supply).
.control
set num_threads=1

* read the run's conditions; the first point doubles as code 0 at 27 C and 1.2 V when the run is there
op
let tr = v(tnode)
set trun = $&tr
let vr = v(vdnode)
set vrun = $&vr
let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
set i0 = $&q
set attrim = 0
if abs($trun - 27) lt 0.01
  if abs($vrun - 1.2) lt 0.001
    set attrim = 1
  end
end
if $attrim = 0
  option temp=27
  alter VDD dc=1.2
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set i0 = $&q
end

* code 16 gives the LSB, which predicts the code. The prediction is measured once and kept, unless it
* misses by more than 0.6 LSB (a DAC step off its nominal size): then its neighbour is tried too.
* Passes: 0 code 16, 1 the prediction, 2 its neighbour, 3 the prediction again, 6 the run's conditions.
set pass = 0
set cc = 16
set lvl = 1.2
while $pass lt 9
  let sg = ($cc lt 0)*$lvl
  alter VOSS dc=$&sg
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor(abs($cc)/$dv) - 2*floor(abs($cc)/(2*$dv)))*$lvl
    alter VOS$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  op
  let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
  set next = 5
  if $pass = 0
    let lsb = (q - $i0)/16
    set lsbv = $&lsb
    if lsb le 0
      echo "error: the offset DAC does not move the output up (LSB $&lsb A)"
      quit 1
    end
    let n0 = max(-63, min(63, floor(-$i0/lsb + 0.5)))
    set cc = $&n0
    set next = 1
  end
  if $pass = 1
    set oscode = $cc
    set itrim = $&q
    let miss = abs(q)/$lsbv
    if miss gt 0.6
      let n1 = max(-63, min(63, $cc - 2*(q gt 0) + 1))
      set cc = $&n1
      set next = 2
    end
  end
  if $pass = 2
    if abs(q) lt abs($itrim)
      set oscode = $cc
      set itrim = $&q
    else
      set cc = $oscode
      set next = 3
    end
  end
  if $pass = 6
    set ioff = $&q
    set next = 9
  end
  if $next = 5
    set next = 9
    set ioff = $itrim
    if $attrim = 0
      option temp=$trun
      alter VDD dc=$vrun
      set lvl = $vrun
      set cc = $oscode
      set next = 6
    end
  end
  set pass = $next
end

let lsbna = $lsbv*1e9
let trimna = $itrim*1e9
let untrim = $i0*1e9
echo "untrimmed_27c_na = $&untrim"
echo "os_lsb_na = $&lsbna"
echo "os_code = $oscode"
echo "trimmed_27c_na = $&trimna"
.endc
