* ------------------------------------------------------------------------------
* bias.sp  self-cascode NMOS current mirror, three 10 uA sinks
* ------------------------------------------------------------------------------
.subckt bias VDD VSS IBIAS IOTA1 IOTA2 IQUANT

* Every branch is one composite device: a long bottom device under a wide top
* device with the same gate. The top device keeps the bottom one at a fixed
* VDS, so an output holds its current down to about 0.25 V.

* input, 10 uA pushed in by the bench
xmti    IBIAS IBIAS xi VSS sg13_lv_nmos w=8u l=0.5u ng=2     $ W/L 16, saturated
xmbi    xi IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ W/L 1, gm/ID about 8

* outputs, 10 uA each
xmt1    IOTA1 IBIAS x1 VSS sg13_lv_nmos w=8u l=0.5u ng=2     $ copy of xmti
xmb1    x1 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ copy of xmbi
xmt2    IOTA2 IBIAS x2 VSS sg13_lv_nmos w=8u l=0.5u ng=2     $ copy of xmti
xmb2    x2 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ copy of xmbi
xmt3    IQUANT IBIAS x3 VSS sg13_lv_nmos w=8u l=0.5u ng=2    $ copy of xmti
xmb3    x3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ copy of xmbi

.ends bias
