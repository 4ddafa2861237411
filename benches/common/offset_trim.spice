* Offset trim at 27 C and 1.2 V
* Shared by the offset and feedthru decks. Inputs at zero. Leaves the trimmed code in $oscode, the trimmed
* output at 27 C in $itrim, and the output at the run's own temperature and supply, with the trimmed code,
* in $ioff (the circuit is left there, with the code pins at that supply).
* Each fresh operating point of the macro costs 10 to 14 s of gmin stepping, so the trim measures as few
* codes as it can: code 0, the code that the DAC's nominal step (4 nA, the plan's LSB) predicts, and, where
* the step measured between those two predicts another code, that one; the best of the measured codes is
* kept. The run's temperature and supply are read from the deck before any analysis. With `set trim_only = 1`
* before this file, a run away from 27 C and 1.2 V is left at its own conditions with the kept code's pins set
* but not measured there, for a deck whose own sweep starts at zero input (its first point is that
* measurement, and a fresh operating point costs 10 to 15 s).
.control
set num_threads=1
set lsbnom = 4e-9

* the run's conditions
if $?temp
  set trun = $temp
else
  echo "error: the run's temperature is not set"
  quit 1
end
let vr = @VDD[dc]
set vrun = $&vr
set attrim = 0
if abs($trun - 27) lt 0.01
  if abs($vrun - 1.2) lt 0.001
    set attrim = 1
  end
end
if $attrim = 0
  option temp=27
  alter VDD dc=1.2
end

* Passes: 0 code 0, 1 the prediction, 2 the correction, 6 the run's conditions, 7 the kept code's pins
* set without a measurement (at 27 C and 1.2 V).
set pass = 0
set cc = 0
set lvl = 1.2
set nmeas = 0
set pins = 0
while $pass lt 9
  * the code pins: sign on OSS, magnitude on OS5..OS0, at the level of the supply in force
  let sg = ($cc lt 0)*$lvl
  alter VOSS dc=$&sg
  set kb = 0
  foreach dv 1 2 4 8 16 32
    let bk = (floor(abs($cc)/$dv) - 2*floor(abs($cc)/(2*$dv)))*$lvl
    alter VOS$kb dc=$&bk
    let kn = $kb + 1
    set kb = $&kn
  end
  set pins = $cc
  if $pass = 7
    * the pins are left on the kept code for the decks that go on from here; nothing to measure
    set pass = 9
  end
  if $pass lt 9
    op
    let q = (v(out)-v(vref))/@n.xdut.xrl.nr1[r_dc]
    set next = 5
    if $pass lt 3
      let nm = $nmeas + 1
      set nmeas = $&nm
      if $pass = 0
        set i0 = $&q
        set oscode = 0
        set itrim = $&q
      else
        if abs(q) lt abs($itrim)
          set oscode = $cc
          set itrim = $&q
        end
      end
    end
    if $pass = 0
      * the prediction from the nominal step; a zero prediction tries the neighbour toward zero output,
      * so that the step is always measured
      let n0 = max(-63, min(63, floor(-$i0/$lsbnom + 0.5)))
      if n0 = 0
        let n0 = 1 - 2*($i0 gt 0)
      end
      set cc = $&n0
      set next = 1
    end
    if $pass = 1
      let lsb = (q - $i0)/$cc
      set lsbv = $&lsb
      if lsb le 0
        echo "error: the offset DAC does not move the output up (step $&lsb A)"
        quit 1
      end
      let n1 = max(-63, min(63, floor(-$i0/lsb + 0.5)))
      set n1v = $&n1
      if $n1v ne 0
        if $n1v ne $cc
          set cc = $n1v
          set next = 2
        end
      end
    end
    if $pass = 6
      set ioff = $&q
      set next = 9
    end
    * back to the run's conditions with the best code
    if $next = 5
      set next = 9
      set ioff = $itrim
      set cc = $oscode
      if $attrim = 0
        option temp=$trun
        alter VDD dc=$vrun
        set lvl = $vrun
        set next = 6
        if $?trim_only
          set next = 7
        end
      else
        if $cc ne $pins
          set next = 7
        end
      end
    end
    set pass = $next
  end
end

let lsbna = $lsbv*1e9
let trimna = $itrim*1e9
let untrim = $i0*1e9
echo "untrimmed_27c_na = $&untrim"
echo "os_lsb_na = $&lsbna"
echo "os_code = $oscode"
echo "os_codes_measured = $nmeas"
echo "trimmed_27c_na = $&trimna"
.endc
