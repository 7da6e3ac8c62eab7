masbpres long tone: -3 dBFS at bin 514 of 2,048 clocks, outside CI
* ------------------------------------------------------------------------------
* tone_long.sp  one long record of the modulator on transistors
* ------------------------------------------------------------------------------
.include cells/int1.sp
.include cells/int2.sp
.include cells/masbpres.sp

* integration setting
* Gear at reltol 5e-4 collapsed in all four records between clocks 260 and
* 515, so the deck keeps the tone bench's setting.
.options method=gear reltol=1e-4 rshunt=1e12 num_threads=1

.param tclk   = {1/1.82e6}
.param tramp  = 1u
.param vcm    = 0.60
.param vcmi   = 0.35
.param vrefp  = 0.85
.param vrefn  = 0.35
.param ampl   = 0.176777
.param ftone  = {514/2048/tclk}
.param phase  = $PHASE
.param tstop  = {tramp + $CLOCKS*tclk}
.csparam tstop = {tstop}

* supply and references, ramped together
vvdd   vdd    0 pwl(0 0 {tramp} {vdd})
vcm    vcm_s  0 pwl(0 0 {tramp} {vcm})
vcmi   vcmi_s 0 pwl(0 0 {tramp} {vcmi})
vrefp  vrp_s  0 pwl(0 0 {tramp} {vrefp})
vrefn  vrn_s  0 pwl(0 0 {tramp} {vrefn})
rcm    vcm_s  vcm   20
rcmi   vcmi_s vcmi  20
rrefp  vrp_s  vrefp 20
rrefn  vrn_s  vrefn 20

* coherent tone at -3 dBFS, 1 kohm a side
vinp   inp_s  0 sin(0.6 {ampl} {ftone} 0 0 {phase})
vinn   inn_s  0 sin(0.6 {-ampl} {ftone} 0 0 {phase})
rinp   inp_s  inp 1k
rinn   inn_s  inn 1k

* bias current with its output resistance
ibias  0 ibias_s pwl(0 0 {tramp} 10u)
rbleed ibias_s 0 1meg
rbias  ibias_s ibias 1

* clock from clock 1 at the end of the ramp
vclk   clk_s 0 pulse(0 {vdd} {tramp} 2n 2n {tclk/2 - 2n} {tclk})
rclk   clk_s clk 100

* trim code 16
rt4    vdd   trim4 1k
rt3    trim3 0 1k
rt2    trim2 0 1k
rt1    trim1 0 1k
rt0    trim0 0 1k

xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk trim4 trim3 trim2 trim1 trim0 dout masbpres
cout dout 0 50f

.control
save v(dout)
tran 20n $&tstop
set wr_singlescale
set wr_vecnames
wrdata $NAME_wave.txt v(dout)
.endc
.end
