masbpres settle: INT1 and INT2 settling on the largest steps
* ------------------------------------------------------------------------------
* settle.sp  integrator settling on full-scale steps
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-3
.include cells/int1.sp
.include cells/int2.sp

.param tclk  = {1/1.82e6}
.param thalf = {tclk/2}
.param tramp = 1u
.param vcm   = 0.60
.param vcmi  = 0.35
.param vrefp = 0.85
.param vrefn = 0.35
.param udiff = -0.1
.param nidle = 1
.param tstop = {tramp + (nidle+4)*tclk + 20n}

* the input steps in the middle of phase 2, before the first clock of the sequence
.param tc1 = {tramp + nidle*tclk - thalf/2}
.csparam tw2 = {tramp + (nidle+1)*tclk - 20n}
.csparam tw3 = {tramp + (nidle+2.5)*tclk - 20n}
.csparam tw4 = {tramp + (nidle+3)*tclk - 20n}
.csparam tw4h = {tramp + (nidle+3.5)*tclk - 20n}

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vvdd   vdd    0 pwl(0 0 {tramp} {vdd})
vcm    vcm_s  0 pwl(0 0 {tramp} {vcm})
vcmi   vcmi_s 0 pwl(0 0 {tramp} {vcmi})
vrefp  vrp_s  0 pwl(0 0 {tramp} {vrefp})
vrefn  vrn_s  0 pwl(0 0 {tramp} {vrefn})
rcm    vcm_s  vcm   20
rcmi   vcmi_s vcmi  20
rrefp  vrp_s  vrefp 20
rrefn  vrn_s  vrefn 20

ibias  0 ibias_s pwl(0 0 {tramp} 10u)
rbleed ibias_s 0 1meg
rbias  ibias_s ibias 1
xbias  vdd 0 ibias iota1 iota2 iquant bias

* ------------------------------------------------------------------------------
* Clock from clock 1 at the end of the ramp
* ------------------------------------------------------------------------------
vclk   clk_s 0 pulse(0 {vdd} {tramp} 2n 2n {thalf-2n} {tclk})
rclk   clk_s clk 100
xclk   vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkgen

* Time-point grid: corners every 1 ns over the 25 ns after each clock edge
* become accepted time points, which keeps large steps off the phase edges.
vgrid  grid 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 {thalf} 0) r=0 td={tramp}
rgrid  grid 0 1k

* ------------------------------------------------------------------------------
* Held decisions
* ------------------------------------------------------------------------------
* The idle clocks take D = +1 with U = +0.5 V, which leaves both integrators at
* rest. Then D = +1 +1 -1 +1 with U = -0.1 V gives the largest steps of the
* behavioural model in the fourth clock: B from +0.30 to -0.50 V in phase 1
* and A from -0.40 to +0.25 V in phase 2. A second quantizer, fed by the bench
* and strobed by PH2 (also through the ramp), makes D and the DAC select.
.param tneg0 = {tramp + (nidle+1)*tclk + thalf/2}
.param tneg1 = {tramp + (nidle+2)*tclk + thalf/2}
vdec   dec_s 0 pwl(0 0 {tramp} 0.05 {tneg0} 0.05 {tneg0+2n} -0.05 {tneg1} -0.05 {tneg1+2n} 0.05)
edecp  decp_s vcm_s dec_s 0 0.5
edecn  decn_s vcm_s dec_s 0 -0.5
rdecp  decp_s decp 1k
rdecn  decn_s decn 1k
iqdec  iqdec_s 0 pwl(0 0 {tramp} 10u)
rqdec  iqdec_s 0 1meg
rqdecs iqdec_s iqdec 1
xqdec  vdd 0 decp decn ph1 ph2 iqdec dout doutb dp dpb dn dnb quant

* ------------------------------------------------------------------------------
* Input: U = +0.5 V while idle, then -0.1 V, 1 kohm a side
* ------------------------------------------------------------------------------
vinp   inp_s 0 pwl(0 0 {tramp} {vcm+0.25} {tc1} {vcm+0.25} {tc1+2n} {vcm+udiff/2})
vinn   inn_s 0 pwl(0 0 {tramp} {vcm-0.25} {tc1} {vcm-0.25} {tc1+2n} {vcm-udiff/2})
rinp   inp_s inp 1k
rinn   inn_s inn 1k

* trim code 16
rt4    vdd   trim4 1k
rt3    trim3 0 1k
rt2    trim2 0 1k
rt1    trim1 0 1k
rt0    trim0 0 1k

* ------------------------------------------------------------------------------
* Integrators, INT2 loaded by CG and the preamp
* ------------------------------------------------------------------------------
xint1 vdd 0 inp inn vrefp vrefn vcm vcmi iota1
+     ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dp dpb dn dnb bp bn
+     trim4 trim3 trim2 trim1 trim0 ap an int1
xint2 vdd 0 ap an vcm vcmi iota2
+     ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb bp bn int2

* quantizer as the preamp load, its own DAC select left open
xq     vdd 0 bp bn ph1 ph2 iquant qd qdb qdp qdpb qdn qdnb quant

.tran 0.5n {tstop} 0 2n
.save v(ap) v(an) v(bp) v(bn) v(ph1) v(ph1e) v(ph2) v(ph2e)

.control
run
let ad  = v(ap) - v(an)
let bd  = v(bp) - v(bn)
let vth = 0.5*vecmax(v(ph1))
let bad = 0

* ------------------------------------------------------------------------------
* Settling windows
* ------------------------------------------------------------------------------
* A step starts where its phase rises through VDD/2. Its final value is taken
* 1 ns before the early phase falls and opens the virtual-ground switches.

* INT2 integrating, phase 1 of clocks 2 and 4 of the sequence
let settle_int2 = 0
foreach tw $&tw2 $&tw4
  let te = -1
  let tf = -1
  meas tran te when v(ph1)=$&vth rise=1 td=$tw
  meas tran tf when v(ph1e)=$&vth fall=1 td=$tw
  let tf = tf - 1n
  if te < 0 or tf < te
    let bad = bad + 1
  end
  let x0 = 99
  let x1 = 99
  meas tran x0 find bd at=$&te
  meas tran x1 find bd at=$&tf
  let tol = 1e-3*abs(x1 - x0)
  let err = abs(bd - x1)
  let tl = -1
  meas tran tl when err=$&tol cross=last from=$&te to=$&tf
  if tl < te or x0 = 99 or x1 = 99 or tol < 1e-4
    let bad = bad + 1
  end
  echo "INT2 phase 1 at $tw: step $&x0 -> $&x1, settles $&tl - $&te"
  let settle_int2 = max(settle_int2, tl - te)
end

* INT1 integrating, phase 2 of clocks 3 and 4
let settle_int1 = 0
let step_before = 0
foreach tw $&tw3 $&tw4h
  let te = -1
  let tf = -1
  meas tran te when v(ph2)=$&vth rise=1 td=$tw
  meas tran tf when v(ph2e)=$&vth fall=1 td=$tw
  let tf = tf - 1n
  if te < 0 or tf < te
    let bad = bad + 1
  end
  let x0 = 99
  let x1 = 99
  meas tran x0 find ad at=$&te
  meas tran x1 find ad at=$&tf
  let tol = 1e-3*abs(x1 - x0)
  if step_before = 0
    let step_before = abs(x1 - x0)
  end
  let err = abs(ad - x1)
  let tl = -1
  meas tran tl when err=$&tol cross=last from=$&te to=$&tf
  if tl < te or x0 = 99 or x1 = 99 or tol < 1e-4
    let bad = bad + 1
  end
  echo "INT1 phase 2 at $tw: step $&x0 -> $&x1, settles $&tl - $&te"
  let settle_int1 = max(settle_int1, tl - te)
end

* INT1 recovering from the CAB load, phase 1 of clock 4. A only holds there, so
* the band is 0.1 % of its integration step in the phase before.
let te = -1
let tf = -1
meas tran te when v(ph1)=$&vth rise=1 td=$&tw4
meas tran tf when v(ph1e)=$&vth fall=1 td=$&tw4
let tf = tf - 1n
let x0 = 99
let x1 = 99
meas tran x0 find ad at=$&te
meas tran x1 find ad at=$&tf
let tol = 1e-3*step_before
let err = abs(ad - x1)
let emax = -1
meas tran emax max err from=$&te to=$&tf
let tl = te
if emax > tol
  let tl = -1
  meas tran tl when err=$&tol cross=last from=$&te to=$&tf
end
if emax < 0 or te < 0 or tf < te or tl < te or x0 = 99 or x1 = 99 or tol < 1e-4
  let bad = bad + 1
end
echo "INT1 phase 1 at $&tw4: held $&x0 -> $&x1, settles $&tl - $&te"
let settle_int1 = max(settle_int1, tl - te)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if bad > 0
  echo "settle: $&bad measures failed"
  quit 1
end
let settle_ns = 1e9*settle_int1
let settle_int2_ns = 1e9*settle_int2
echo "settle_ns = $&settle_ns"
echo "settle_int2_ns = $&settle_int2_ns"
shell python3 $ROOT/tools/cpu_mark.py
.endc
.end
