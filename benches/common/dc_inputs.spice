* DC and AC drive of the two differential inputs: Vid1 = v(d1), Vid2 = v(d2); a bench alters their dc and ac.
.param vid1=0 vid2=0
Vd1 d1 0 dc {vid1} ac 0
Vd2 d2 0 dc {vid2} ac 0
