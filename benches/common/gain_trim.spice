* Gain trim at 27 C and 1.2 V
* Shared by the decks that trim the gain code. The deck drives the inputs from the path node p, walked by
* `dc Vp 0 3 0.5` through (+,+) (-,+) (-,-) (+,-) with a point halfway between, so each corner of the input
* square starts from the last, one input 0.2 V away.
* K = (I(+,+) - I(-,+) + I(-,-) - I(+,-)) / (4 Vfs^2), nominal 12.5 uA/V^2.
* Leaves $gtrim, $k32run and $ktrimrun (K at codes 32 and gtrim at the run's own temperature and supply),
* $k32 and $ktrim (the same at 27 C and 1.2 V), $trun and $vrun; the circuit stays at the run's conditions
* with the trimmed code. With `set trim_steps = 1` before this file, a run at 27 C and 1.2 V also measures
* both neighbours of the trimmed code and leaves their steps in $step_up and $step_down (in %); the trim, and
* so its steps, is the same in every run of a corner.
.control
set num_threads=1
set knom = 12.5e-6

* Passes: 0 code 32 at the run's conditions, 1 code 32 at 27 C, 2 the predicted code, 3 its neighbour
* toward nominal, 4 and 5 the neighbours for the steps, 6 the trimmed code at the run's conditions.
* The code pins start at the fixture's gcode = 32.
set pass = 0
set cc = 32
set lvl = 0
set attrim = 0
set step_up = 0
set step_down = 0
while $pass lt 9
  if $lvl gt 0
    set kb = 0
    foreach dv 1 2 4 8 16 32
      let bk = (floor($cc/$dv) - 2*floor($cc/(2*$dv)))*$lvl
      alter VG$kb dc=$&bk
      let kn = $kb + 1
      set kb = $&kn
    end
  end
  dc Vp 0 3 0.5
  let iq = (v(out) - v(vref))/@n.xdut.xrl.nr1[r_dc]
  let npts = length(iq)
  if npts ne 7
    echo "error: the input path stopped after $&npts of 7 points (code $cc)"
    quit 1
  end
  let k = (iq[0] - iq[2] + iq[4] - iq[6])/0.16
  set next = 7

  if $pass = 0
    let tr = v(tnode)[0]
    set trun = $&tr
    let vr = v(vdnode)[0]
    set vrun = $&vr
    set k32run = $&k
    if abs($trun - 27) lt 0.01
      if abs($vrun - 1.2) lt 0.001
        set attrim = 1
      end
    end
    if $attrim = 1
      set k32 = $&k
      set next = 2
    else
      option temp=27
      alter VDD dc=1.2
      set lvl = 1.2
      set next = 1
    end
  end
  if $pass = 1
    set k32 = $&k
    set next = 2
  end

  * the DAC's law r = 0.631*2.48^(G/63) predicts the code; gain goes as 1/r
  if $next = 2
    let g0 = max(0, min(63, floor(32 + 63*ln($k32/$knom)/ln(2.48) + 0.5)))
    set cc = $&g0
    set lvl = 1.2
  end

  if $pass = 2
    set gtrim = $cc
    set ktrim = $&k
    let miss = abs(k/$knom - 1)/(ln(2.48)/63)
    let n1 = max(0, min(63, $cc - 1 + 2*(k gt $knom)))
    set cc = $&n1
    set next = 3
    if miss le 0.6
      set next = 4
    end
    if $cc = $gtrim
      set next = 4
    end
  end
  if $pass = 3
    let e1 = abs($ktrim/$knom - 1)
    let e2 = abs(k/$knom - 1)
    if e2 lt e1
      set gtrim = $cc
      set ktrim = $&k
    end
    set next = 4
  end

  * the steps beside the trimmed code, when asked for
  if $next = 4
    set next = 6
    if $?trim_steps
      if $attrim = 1
        let n1 = min(63, $gtrim + 1)
        set cc = $&n1
        set next = 4
      end
    end
  end
  if $pass = 4
    let st = abs(k/$ktrim - 1)*100
    set step_up = $&st
    let n1 = max(0, $gtrim - 1)
    set cc = $&n1
    set next = 5
  end
  if $pass = 5
    let st = abs(k/$ktrim - 1)*100
    set step_down = $&st
    set next = 6
  end

  * back to the run's conditions with the trimmed code
  if $next = 6
    set cc = $gtrim
    set lvl = $vrun
    set next = 9
    if $attrim = 0
      option temp=$trun
      alter VDD dc=$vrun
      set next = 8
    end
    if $pass gt 2
      set next = 8
    end
  end
  if $pass = 8
    set ktrimrun = $&k
    set next = 9
  end
  set pass = $next
end
if $attrim = 1
  set ktrimrun = $ktrim
end

echo "code = $gtrim"
.endc
