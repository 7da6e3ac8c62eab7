masbpres startup: CMFB from power-up and from either rail
* ------------------------------------------------------------------------------
* startup.sp  output common mode of both OTAs at clock 24, one case a run
* ------------------------------------------------------------------------------
.include cells/int1.sp
.include cells/int2.sp

* integration settings, two in one run, the same at every corner
* Gear at reltol 1e-4 through the supply ramp and the first four clocks, where
* a larger step into an internal edge gives a NaN in the PSP model that no
* retry recovers from (doc/failures.rst, sections 15 and 26). From 3.4 us on,
* reltol 5e-4 with the time-point grid below, checked at every corner against
* gear at reltol 1e-4 (section 26).
.options method=gear reltol=1e-4 rshunt=1e12 num_threads=1

.param tclk   = {1/1.82e6}
.param tramp  = 1u
.param t24    = {tramp + 24*tclk - 5n}
.param tend   = {t24 + 10n}

* the case, set by benches/startup.py: force 0 starts from power-up, force 1
* holds every OTA output at the rail (0 VSS, 1 VDD) until clock 1
.param force  = 0
.param rail   = 0

* supply and references, ramped together
vvdd   vdd    0 pwl(0 0 {tramp} {vdd})
vcm    vcm_s  0 pwl(0 0 {tramp} 0.60)
vcmi   vcmi_s 0 pwl(0 0 {tramp} 0.35)
vrefp  vrp_s  0 pwl(0 0 {tramp} 0.85)
vrefn  vrn_s  0 pwl(0 0 {tramp} 0.35)
rcm    vcm_s  vcm   20
rcmi   vcmi_s vcmi  20
rrefp  vrp_s  vrefp 20
rrefn  vrn_s  vrefn 20
ibias  0 ibias_s pwl(0 0 {tramp} 10u)
rbleed ibias_s 0 1meg
rbias  ibias_s ibias 1

* idle input, clock, trim code 16
rinp   vcm inp 1k
rinn   vcm inn 1k
vclk   clk_s 0 pulse(0 {vdd} {tramp} 2n 2n {tclk/2 - 2n} {tclk})
rclk   clk_s clk 100

* time-point grid: corners every 1 ns over the 25 ns after each clock edge,
* so that no large step is taken into the internal phase edges
vgrid  grid 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 {tclk/2} 0) r=0 td={tramp}
rgrid  grid 0 1k
rt4    vdd   trim4 1k
rt3    trim3 0 1k
rt2    trim2 0 1k
rt1    trim1 0 1k
rt0    trim0 0 1k

* modulator, as in masbpres.sp, with its OTA outputs at top level
xclk  vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkgen
xbias vdd 0 ibias iota1 iota2 iquant bias
xint1 vdd 0 inp inn vrefp vrefn vcm vcmi iota1 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+     dp dpb dn dnb bp bn trim4 trim3 trim2 trim1 trim0 ap an int1
xint2 vdd 0 ap an vcm vcmi iota2 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb bp bn int2
xq    vdd 0 bp bn ph1 ph2 iquant dout db dp dpb dn dnb quant
cout  dout 0 50f

* rail hold on every OTA output, released at clock 1
vrail  hold 0 pwl(0 {rail*vdd} {tramp} {rail*vdd})
vgo    go 0 pwl(0 {force} {tramp} {force} {tramp + 1n} 0)
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e13
sap    ap hold go 0 release
san    an hold go 0 release
sbp    bp hold go 0 release
sbn    bn hold go 0 release

* one analysis of the netlist, so that option changes the running task
.tran 20n {tend}

.control
* stop 1 at 3.4 us: phase 1 of clock 5, 73 ns before its phase-2 edge and
* past the grid of its clock edge; it is set before the save line, which
* takes the next number, and deleted before the run resumes, or the record
* would end at once without an error
stop when time > 3.4u
save v(ap) v(an) v(bp) v(bn) v(vcm)
run
option reltol=5e-4
delete 1
resume
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(ap) v(an) v(bp) v(bn) v(vcm)
.endc
.end
