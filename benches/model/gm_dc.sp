* model: transconductor alone, transfer and output conductance
.param ib=2u
Vdd vdd 0 {vdd}
Vd dp 0 0
Bp inp_s 0 v=0.6+v(dp)/2
Bn inn_s 0 v=0.6-v(dp)/2
Rp inp_s inp 10k
Rn inn_s inn 10k
Vtm tm 0 0
Itail tail 0 {ib}
Vx x 0 0.5
xdut vdd 0 inp inn x tail tm hb_gm
.control
set num_threads=1

* read the degeneration resistor
op
let rdeg = @n.xdut.xrd1.nr1[r_dc] + @n.xdut.xrd2.nr1[r_dc]
wrdata model_gm_rdeg.dat rdeg

* sweep the input past full scale
dc Vd -0.25 0.25 0.0125
let ix = -i(Vx)
wrdata model_gm_dc.dat ix

* sweep the output node at zero input
dc Vx 0.25 0.85 0.025
let ix = -i(Vx)
wrdata model_gm_out.dat ix
.endc
.end
