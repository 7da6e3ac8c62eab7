masbpres tone: 455 kHz at -6 dBFS from power-up
* ------------------------------------------------------------------------------
* tone.sp  modulator converting a 455 kHz tone on transistors
* ------------------------------------------------------------------------------
.include cells/int1.sp
.include cells/int2.sp
.include cells/masbpres.sp

* integration settings, two in one run, the same at every corner
* Gear at reltol 1e-4 through the supply ramp and the first four clocks, where
* a larger step into an internal edge gives a NaN in the PSP model that no
* retry recovers from (doc/failures.rst, sections 15 and 26). From 3.4 us on,
* reltol 5e-4 with the time-point grid below, checked at every corner against
* gear at reltol 1e-4 on the bits of clocks 33 to 256 (section 26).
.options method=gear reltol=1e-4 rshunt=1e12 num_threads=1

.param tclk   = {1/1.82e6}
.param tramp  = 1u
.param vcm    = 0.60
.param vcmi   = 0.35
.param vrefp  = 0.85
.param vrefn  = 0.35
.param ampl   = 0.125
.param tstop  = {tramp + 258*tclk}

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

* 455 kHz at -6 dBFS, 1 kohm a side
vinp   inp_s  0 sin(0.6 {ampl} 455k 0 0 30)
vinn   inn_s  0 sin(0.6 {-ampl} 455k 0 0 30)
rinp   inp_s  inp 1k
rinn   inn_s  inn 1k

* bias current with its output resistance
ibias  0 ibias_s pwl(0 0 {tramp} 10u)
rbleed ibias_s 0 1meg
rbias  ibias_s ibias 1

* clock from clock 1 at the end of the ramp
vclk   clk_s 0 pulse(0 {vdd} {tramp} 2n 2n {tclk/2 - 2n} {tclk})
rclk   clk_s clk 100

* time-point grid: corners every 1 ns over the 25 ns after each clock edge,
* so that no large step is taken into the internal phase edges
vgrid  grid 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 {tclk/2} 0) r=0 td={tramp}
rgrid  grid 0 1k

* trim code 16
rt4    vdd   trim4 1k
rt3    trim3 0 1k
rt2    trim2 0 1k
rt1    trim1 0 1k
rt0    trim0 0 1k

xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk trim4 trim3 trim2 trim1 trim0 dout masbpres
cout dout 0 50f

* one analysis of the netlist, so that option changes the running task
.tran 20n {tstop}

.control
* stop 1 at 3.4 us: phase 1 of clock 5, 73 ns before its phase-2 edge and
* past the grid of its clock edge; it is set before the save line, which
* takes the next number, and deleted before the run resumes, or the record
* would end at once without an error
stop when time > 3.4u
save v(dout) i(vvdd) v(xdut.ph1) v(xdut.ph2) v(xdut.dp) v(xdut.dn) v(inp_s) v(inn_s)
run
option reltol=5e-4
delete 1
resume
set wr_singlescale
set wr_vecnames
wrdata tone_wave.txt v(dout) i(vvdd) v(xdut.ph1) v(xdut.ph2) v(xdut.dp) v(xdut.dn) v(inp_s) v(inn_s)
.endc
.end
