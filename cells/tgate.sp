* ------------------------------------------------------------------------------
* tgate.sp  CMOS transmission gate, sized per instance
* ------------------------------------------------------------------------------
* Instances set wn, wp and l, and ngn and ngp where a wide device is drawn in
* fingers. L 0.35 um is the default because at ss_cold the reverse short-channel
* effect gives it the lowest worst-case on-resistance of the swept lengths
* (11.3 kohm for 1/2 um, against 54 kohm at 0.13 um).
.subckt tgate A B EN ENB VDD VSS wn=2u wp=8u l=0.35u ngn=1 ngp=1
xn A EN  B VSS sg13_lv_nmos w={wn} l={l} ng={ngn}
xp A ENB B VDD sg13_lv_pmos w={wp} l={l} ng={ngp}
.ends tgate
