masbpres ota_ac: OTA loop gain in each phase state of both integrators
* ------------------------------------------------------------------------------
* ota_ac.sp  OTA loop gains in both integrator phase states
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4

.param tclk  = {1/1.82e6}
.param thalf = {tclk/2}
.param tramp = 1u
.param tclk0 = 1.2u
.param ncyc  = 28
.param tstop = {tclk0 + ncyc*tclk}
.param vcm   = 0.60
.param vcmi  = 0.35

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------

vvdd    vdd    0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdd1    vdd    vdd1 0
vdd2    vdd    vdd2 0
vcm_s   vcm_s  0 dc {vcm}  pwl(0 0 {tramp} {vcm})
vcmi_s  vcmi_s 0 dc {vcmi} pwl(0 0 {tramp} {vcmi})
rcm     vcm_s  vcm  20
rcmi    vcmi_s vcmi 20

ibias   0 ibias dc 10u pwl(0 0 {tramp} 10u)
ribias  ibias 0 1meg
xbias   vdd 0 ibias io1 io2 ioq bias
rquant  vdd ioq 60k

* ------------------------------------------------------------------------------
* Clock phases from clock 1 after the ramp, 6 ns non-overlap
* ------------------------------------------------------------------------------

* The DC values set the phase state of the AC runs and are altered there.
vph1s   ph1s 0 dc 0 pulse(0 {vdd} {tclk0} 2n 2n {thalf-10n} {tclk})
vph2s   ph2s 0 dc 0 pulse(0 {vdd} {tclk0+thalf} 2n 2n {thalf-10n} {tclk})
bph1bs  ph1bs 0 v = v(vdd) - v(ph1s)
bph2bs  ph2bs 0 v = v(vdd) - v(ph2s)
rph1    ph1s  ph1  100
rph1b   ph1bs ph1b 100
rph2    ph2s  ph2  100
rph2b   ph2bs ph2b 100

* The environment switches are the integrators' own transmission gates, held
* by the phase levels: 2u/8u on left plates, 6u/18u on the CAB and CG left
* plates, 4u/8u on right plates.

* ------------------------------------------------------------------------------
* INT1 environment around OTA1
* ------------------------------------------------------------------------------

xota1   vdd1 0 s1p s1n a1p a1n vcm io1 ph1 ph1b ph2 ph2b ota

* Differential loop break at the outputs (a on the OTA side, o on the load
* side), by Middlebrook's voltage and current injection. The CMFB senses the a
* side inside the cell, so its loop is measured at the control node instead.
vi1p    o1p a1p dc 0 ac 0
vi1n    o1n a1n dc 0 ac 0
ii1p    0 o1p dc 0 ac 0
ii1n    0 o1n dc 0 ac 0

xci1p_0 o1n s1p cap_cmim w=19.945u l=19.945u
xci1p_1 o1n s1p cap_cmim w=19.945u l=19.945u
xci1n_0 o1p s1n cap_cmim w=19.945u l=19.945u
xci1n_1 o1p s1n cap_cmim w=19.945u l=19.945u
cs1p    s1p 0 50f                                   $ estimated summing-node wire
cs1n    s1n 0 50f                                   $ estimated summing-node wire
co1p    o1p 0 100f                                  $ estimated output wire and bottom plate
co1n    o1n 0 100f                                  $ estimated output wire and bottom plate

* CIN, CDAC and CG: right plates on VCMI in phase 1, on the summing node in phase 2
xcinp_0 lip rip cap_cmim w=14.09u l=14.09u
xcinn_0 lin rin cap_cmim w=14.09u l=14.09u
xlip     lip vcm vdd 0 vdd 0 tgate wn=2u wp=8u l=0.35u
xlin     lin vcm vdd 0 vdd 0 tgate wn=2u wp=8u l=0.35u
xinp2    rip s1p ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xinn2    rin s1n ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xinp1    rip vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xinn1    rin vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xcdacp_0 ldp rdp cap_cmim w=14.09u l=14.09u
xcdacn_0 ldn rdn cap_cmim w=14.09u l=14.09u
xldp     ldp vcm vdd 0 vdd 0 tgate wn=2u wp=8u l=0.35u
xldn     ldn vcm vdd 0 vdd 0 tgate wn=2u wp=8u l=0.35u
xdacp2   rdp s1p ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xdacn2   rdn s1n ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xdacp1   rdp vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xdacn1   rdn vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xcgp_0 lgp rgp cap_cmim w=19.945u l=19.945u
xcgp_1 lgp rgp cap_cmim w=18.965u l=18.965u
xcgp_2 lgp rgp cap_cmim w=6.15u l=6.15u
xcgn_0 lgn rgn cap_cmim w=19.945u l=19.945u
xcgn_1 lgn rgn cap_cmim w=18.965u l=18.965u
xcgn_2 lgn rgn cap_cmim w=6.15u l=6.15u
xlgp     lgp vcm vdd 0 vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xlgn     lgn vcm vdd 0 vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xgp2     rgp s1p ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xgn2     rgn s1n ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xgp1     rgp vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xgn1     rgn vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
* CAB in phase 1 into INT2's summing node, taken as AC ground on VCMI
xcab1p_0 lap rap cap_cmim w=18.205u l=18.205u
xcab1p_1 lap rap cap_cmim w=18.205u l=18.205u
xcab1p_2 lap rap cap_cmim w=18.205u l=18.205u
xcab1p_3 lap rap cap_cmim w=18.205u l=18.205u
xcab1n_0 lan ran cap_cmim w=18.205u l=18.205u
xcab1n_1 lan ran cap_cmim w=18.205u l=18.205u
xcab1n_2 lan ran cap_cmim w=18.205u l=18.205u
xcab1n_3 lan ran cap_cmim w=18.205u l=18.205u
xab1p1   o1p lap ph1 ph1b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xab1n1   o1n lan ph1 ph1b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xab1p2   lap vcm ph2 ph2b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xab1n2   lan vcm ph2 ph2b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xar1p    rap vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xar1n    ran vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xar1p2   rap vcmi ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xar1n2   ran vcmi ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
* ------------------------------------------------------------------------------
* INT2 environment around OTA2
* ------------------------------------------------------------------------------

xota2   vdd2 0 s2p s2n a2p a2n vcm io2 ph1 ph1b ph2 ph2b ota

vi2p    o2p a2p dc 0 ac 0
vi2n    o2n a2n dc 0 ac 0
ii2p    0 o2p dc 0 ac 0
ii2n    0 o2n dc 0 ac 0

xci2p_0 o2n s2p cap_cmim w=18.205u l=18.205u
xci2p_1 o2n s2p cap_cmim w=18.205u l=18.205u
xci2n_0 o2p s2n cap_cmim w=18.205u l=18.205u
xci2n_1 o2p s2n cap_cmim w=18.205u l=18.205u
cs2p    s2p 0 50f                                   $ estimated summing-node wire
cs2n    s2n 0 50f                                   $ estimated summing-node wire
co2p    o2p 0 120f                                  $ estimated wire and preamp input
co2n    o2n 0 120f                                  $ estimated wire and preamp input

* CAB from OTA1's output, taken as AC ground on VCM
xcab2p_0 lbp rbp cap_cmim w=18.205u l=18.205u
xcab2p_1 lbp rbp cap_cmim w=18.205u l=18.205u
xcab2p_2 lbp rbp cap_cmim w=18.205u l=18.205u
xcab2p_3 lbp rbp cap_cmim w=18.205u l=18.205u
xcab2n_0 lbn rbn cap_cmim w=18.205u l=18.205u
xcab2n_1 lbn rbn cap_cmim w=18.205u l=18.205u
xcab2n_2 lbn rbn cap_cmim w=18.205u l=18.205u
xcab2n_3 lbn rbn cap_cmim w=18.205u l=18.205u
xlbp     lbp vcm vdd 0 vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xlbn     lbn vcm vdd 0 vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xab2p1   rbp s2p ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xab2n1   rbn s2n ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xab2p2   rbp vcmi ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xab2n2   rbn vcmi ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
* CG sampling B in phase 1
xcg2p_0 lcp rcp cap_cmim w=19.945u l=19.945u
xcg2p_1 lcp rcp cap_cmim w=18.965u l=18.965u
xcg2p_2 lcp rcp cap_cmim w=6.15u l=6.15u
xcg2n_0 lcn rcn cap_cmim w=19.945u l=19.945u
xcg2n_1 lcn rcn cap_cmim w=18.965u l=18.965u
xcg2n_2 lcn rcn cap_cmim w=6.15u l=6.15u
xcg2p1   o2p lcp ph1 ph1b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xcg2n1   o2n lcn ph1 ph1b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xcg2p2   lcp vcm ph2 ph2b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xcg2n2   lcn vcm ph2 ph2b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xrg2p1   rcp vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xrg2n1   rcn vcmi ph1 ph1b vdd 0 tgate wn=4u wp=8u l=0.35u
xrg2p2   rcp vcmi ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
xrg2n2   rcn vcmi ph2 ph2b vdd 0 tgate wn=4u wp=8u l=0.35u
* ------------------------------------------------------------------------------
* Holds for the AC runs
* ------------------------------------------------------------------------------

* The summing nodes and the CMFB control nodes have no DC path. For the AC
* runs they are tied through large resistors to the values of the settled
* transient. The control node follows the output common mode plus the
* settled offset, which is the DC action of the SC CMFB, so the operating
* point keeps its CM loop closed instead of hanging on a fixed gate voltage.
vh1p    h1p 0 dc {vcmi}
vh1n    h1n 0 dc {vcmi}
vh2p    h2p 0 dc {vcmi}
vh2n    h2n 0 dc {vcmi}
rh1p    h1p s1p 1e15
rh1n    h1n s1n 1e15
rh2p    h2p s2p 1e15
rh2n    h2n s2n 1e15

voff1   off1 0 dc 0 ac 0
voff2   off2 0 dc 0 ac 0
bcm1    hc1 0 v = 0.5*(v(a1p)+v(a1n)) + v(off1)
bcm2    hc2 0 v = 0.5*(v(a2p)+v(a2n)) + v(off2)
rc1     hc1 xota1.cmc 1e15
rc2     hc2 xota2.cmc 1e15

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.csparam vddc  = {vdd}
.csparam tclkc = {tclk}
.csparam tclk0c = {tclk0}
.csparam ncycc = {ncyc}
.csparam tstopc = {tstop}

.control
set num_threads=1

* results live in the const plot so that every analysis can reach them
setplot const
let fail = 0
let cmt = vector(4)
let offv = vector(4)
let hold = vector(8)
let pm1 = vector(2)
let pm2 = vector(2)
let pmc = vector(4)
let gain = vector(2)
let idd_ota = 0
let k = 0
let cm24c = 0
let ph1v = 0
let ph2v = 0
let m1 = 0
let m2 = 0
let swlo = 0
let swhi = 0

* settled transient from the supply ramp
save a1p a1n a2p a2n s1p s1n s2p s2n xota1.cmc xota2.cmc vdd1#branch vdd2#branch
tran 2n $&tstopc 0 10n
let tlast = tclk0c + (ncycc - 1)*tclkc
let tend = tlast + tclkc
let i1 = -1
let i2 = -1
meas tran i1 avg i(vdd1) from=$&tlast to=$&tend
meas tran i2 avg i(vdd2) from=$&tlast to=$&tend
let idd_ota = (i1 + i2)/2
let t24 = tclk0c + 24*tclkc - 15n
let c24p = -9
let c24n = -9
meas tran c24p find v(a1p) at=$&t24
meas tran c24n find v(a1n) at=$&t24
let cm24c = 1000*((c24p + c24n)/2 - 0.6)
if (i1 <= 0) | (i2 <= 0)
  let fail = 1
end

* sample each phase state 15 ns before its phase ends
let k = 0
while k < 2
  let tsamp = tlast + 260n + k*275n
  let t_o1p = -9
  let t_o1n = -9
  let t_o2p = -9
  let t_o2n = -9
  let t_c1 = -9
  let t_c2 = -9
  let t_s1p = -9
  let t_s1n = -9
  let t_s2p = -9
  let t_s2n = -9
  meas tran t_o1p find v(a1p) at=$&tsamp
  meas tran t_o1n find v(a1n) at=$&tsamp
  meas tran t_o2p find v(a2p) at=$&tsamp
  meas tran t_o2n find v(a2n) at=$&tsamp
  meas tran t_c1 find v(xota1.cmc) at=$&tsamp
  meas tran t_c2 find v(xota2.cmc) at=$&tsamp
  meas tran t_s1p find v(s1p) at=$&tsamp
  meas tran t_s1n find v(s1n) at=$&tsamp
  meas tran t_s2p find v(s2p) at=$&tsamp
  meas tran t_s2n find v(s2n) at=$&tsamp
  if (t_o1p < 0) | (t_o1n < 0) | (t_o2p < 0) | (t_o2n < 0) | (t_c1 < 0) | (t_c2 < 0)
    let fail = 1
  end
  if (t_s1p < 0) | (t_s1n < 0) | (t_s2p < 0) | (t_s2n < 0)
    let fail = 1
  end
  let cmt[2*k] = (t_o1p + t_o1n)/2
  let cmt[2*k+1] = (t_o2p + t_o2n)/2
  let offv[2*k] = t_c1 - cmt[2*k]
  let offv[2*k+1] = t_c2 - cmt[2*k+1]
  let hold[4*k] = t_s1p
  let hold[4*k+1] = t_s1n
  let hold[4*k+2] = t_s2p
  let hold[4*k+3] = t_s2n
  echo "tran phase state $&k: CM $&t_o1p $&t_o1n $&t_o2p $&t_o2n cmc $&t_c1 $&t_c2 sum $&t_s1p $&t_s1n $&t_s2p $&t_s2n"
  let k = k + 1
end

* Sources with a ramp or a pulse are made constant for the AC part, so that
* an op never falls back to their time-zero values.
alter @vvdd[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vcm_s[pwl] = [ 0 0.6 1 0.6 ]
alter @vcmi_s[pwl] = [ 0 0.35 1 0.35 ]
alter @ibias[pwl] = [ 0 10u 1 10u ]

* AC in each phase state: k = 0 is phase 1 (INT1 holding, INT2 integrating),
* k = 1 is phase 2 (INT1 integrating, INT2 holding)
alter rh1p 1e6
alter rh1n 1e6
alter rh2p 1e6
alter rh2n 1e6
alter rc1 1e6
alter rc2 1e6
save a1p a1n a2p a2n o1p o1n o2p o2n s1p s1n s2p s2n xota1.cmc xota2.cmc vi1p#branch vi1n#branch vi2p#branch vi2n#branch

let k = 0
while k < 2
  let ph1v = vddc*(k = 0)
  let ph2v = vddc*(k = 1)
  let hv0 = hold[4*k]
  let hv1 = hold[4*k+1]
  let hv2 = hold[4*k+2]
  let hv3 = hold[4*k+3]
  let ov1 = offv[2*k]
  let ov2 = offv[2*k+1]
  alter vh1p dc = $&hv0
  alter vh1n dc = $&hv1
  alter vh2p dc = $&hv2
  alter vh2n dc = $&hv3
  alter voff1 dc = $&ov1
  alter voff2 dc = $&ov2

  * operating point against the settled transient
  * clock levels set again before every run
  alter vph1s dc = $&ph1v
  alter vph2s dc = $&ph2v
  alter @vph1s[pulse] = [ $&ph1v $&ph1v 0 1n 1n 1 2 ]
  alter @vph2s[pulse] = [ $&ph2v $&ph2v 0 1n 1n 1 2 ]
  op
  let cmo1 = (v(a1p) + v(a1n))/2
  let cmo2 = (v(a2p) + v(a2n))/2
  let ct1 = cmt[2*k]
  let ct2 = cmt[2*k+1]
  echo "op phase state $&k: OTA1 CM $&cmo1 (tran $&ct1), OTA2 CM $&cmo2 (tran $&ct2)"
  if (abs(cmo1 - ct1) > 5m) | (abs(cmo2 - ct2) > 5m)
    echo "error: AC operating point differs from the settled transient by more than 5 mV"
    let fail = 1
  end

  * differential loop, voltage injection
  alter vi1p ac = 0.5
  alter vi1n ac = -0.5
  alter vi2p ac = 0.5
  alter vi2n ac = -0.5
  alter vph1s dc = $&ph1v
  alter vph2s dc = $&ph2v
  alter @vph1s[pulse] = [ $&ph1v $&ph1v 0 1n 1n 1 2 ]
  alter @vph2s[pulse] = [ $&ph2v $&ph2v 0 1n 1n 1 2 ]
  ac dec 20 1 10g
  let tv1 = -(v(a1p) - v(a1n))/(v(o1p) - v(o1n))
  let tv2 = -(v(a2p) - v(a2n))/(v(o2p) - v(o2n))
  let ol1 = db((v(a1p) - v(a1n))/(v(s1p) - v(s1n)))
  let ol2 = db((v(a2p) - v(a2n))/(v(s2p) - v(s2n)))
  let gain[k] = min(ol1[0], ol2[0])
  set tvplot = $curplot
  alter vi1p ac = 0
  alter vi1n ac = 0
  alter vi2p ac = 0
  alter vi2n ac = 0

  * differential loop, current injection
  alter ii1p ac = 0.5
  alter ii1n ac = -0.5
  alter ii2p ac = 0.5
  alter ii2n ac = -0.5
  alter vph1s dc = $&ph1v
  alter vph2s dc = $&ph2v
  alter @vph1s[pulse] = [ $&ph1v $&ph1v 0 1n 1n 1 2 ]
  alter @vph2s[pulse] = [ $&ph2v $&ph2v 0 1n 1n 1 2 ]
  ac dec 20 1 10g
  let ia1 = i(vi1p) - i(vi1n)
  let ia2 = i(vi2p) - i(vi2n)
  let ti1 = ia1/(1 - ia1)
  let ti2 = ia2/(1 - ia2)
  let tv1 = {$tvplot}.tv1
  let tv2 = {$tvplot}.tv2
  let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
  let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
  let t1db = vdb(t1)
  let t2db = vdb(t2)
  let t1ph = 180/pi*cph(t1)
  let t2ph = 180/pi*cph(t2)
  alter ii1p ac = 0
  alter ii1n ac = 0
  alter ii2p ac = 0
  alter ii2n ac = 0
  let u1 = -1
  let u2 = -1
  let p1 = -999
  let p2 = -999
  meas ac u1 when t1db=0 fall=last
  meas ac u2 when t2db=0 fall=last
  if (u1 > 0) & (u2 > 0)
    meas ac p1 find t1ph at=$&u1
    meas ac p2 find t2ph at=$&u2
  end
  if (u1 < 0) | (u2 < 0) | (p1 < -990) | (p2 < -990)
    echo "error: no differential unity-gain crossing in phase state $&k"
    let fail = 1
  end
  * margins wrapped into -180 to 180 degrees
  let m1 = 180 + p1
  let m2 = 180 + p2
  while m1 > 180
    let m1 = m1 - 360
  end
  while m1 <= -180
    let m1 = m1 + 360
  end
  while m2 > 180
    let m2 = m2 - 360
  end
  while m2 <= -180
    let m2 = m2 + 360
  end
  let pm1[k] = m1
  let pm2[k] = m2
  let e1 = pm1[k]
  let e2 = pm2[k]
  let e3 = gain[k]
  echo "ac phase state $&k: OTA1 UGF $&u1 Hz PM $&e1, OTA2 UGF $&u2 Hz PM $&e2, DC gain $&e3 dB"

  * CM loop gain is the forward gain from the forced control node times the
  * CMFB feedback factor of the free loop. In the forced run the control node
  * also follows the output CM through its hold, so the CMFB caps (about 0.15 pF
  * a side) drop out of the output load there.
  alter rc1 1m
  alter rc2 1m
  alter voff1 ac = 1
  alter voff2 ac = 1
  alter vph1s dc = $&ph1v
  alter vph2s dc = $&ph2v
  alter @vph1s[pulse] = [ $&ph1v $&ph1v 0 1n 1n 1 2 ]
  alter @vph2s[pulse] = [ $&ph2v $&ph2v 0 1n 1n 1 2 ]
  ac dec 20 1 10g
  let af1 = (v(a1p) + v(a1n))/2/v(xota1.cmc)
  let af2 = (v(a2p) + v(a2n))/2/v(xota2.cmc)
  set afplot = $curplot
  alter voff1 ac = 0
  alter voff2 ac = 0
  alter rc1 1e6
  alter rc2 1e6

  * CM loop: feedback factor of the CMFB with the loop closed
  alter ii1p ac = 1
  alter ii1n ac = 1
  alter ii2p ac = 1
  alter ii2n ac = 1
  alter vph1s dc = $&ph1v
  alter vph2s dc = $&ph2v
  alter @vph1s[pulse] = [ $&ph1v $&ph1v 0 1n 1n 1 2 ]
  alter @vph2s[pulse] = [ $&ph2v $&ph2v 0 1n 1n 1 2 ]
  ac dec 20 1 10g
  let b1 = v(xota1.cmc)/((v(a1p) + v(a1n))/2)
  let b2 = v(xota2.cmc)/((v(a2p) + v(a2n))/2)
  let af1 = {$afplot}.af1
  let af2 = {$afplot}.af2
  let tc1 = -af1*b1
  let tc2 = -af2*b2
  let tc1db = vdb(tc1)
  let tc2db = vdb(tc2)
  let tc1ph = 180/pi*cph(tc1)
  let tc2ph = 180/pi*cph(tc2)
  alter ii1p ac = 0
  alter ii1n ac = 0
  alter ii2p ac = 0
  alter ii2n ac = 0
  let uc1 = -1
  let uc2 = -1
  let q1 = -999
  let q2 = -999
  meas ac uc1 when tc1db=0 fall=last
  meas ac uc2 when tc2db=0 fall=last
  if (uc1 > 0) & (uc2 > 0)
    meas ac q1 find tc1ph at=$&uc1
    meas ac q2 find tc2ph at=$&uc2
  end
  if (uc1 < 0) | (uc2 < 0) | (q1 < -990) | (q2 < -990)
    echo "error: no CM unity-gain crossing in phase state $&k"
    let fail = 1
  end
  let m1 = 180 + q1
  let m2 = 180 + q2
  while m1 > 180
    let m1 = m1 - 360
  end
  while m1 <= -180
    let m1 = m1 + 360
  end
  while m2 > 180
    let m2 = m2 - 360
  end
  while m2 <= -180
    let m2 = m2 + 360
  end
  let pmc[2*k] = m1
  let pmc[2*k+1] = m2
  let e1 = pmc[2*k]
  let e2 = pmc[2*k+1]
  echo "ac phase state $&k: OTA1 CM UGF $&uc1 Hz PM $&e1, OTA2 CM UGF $&uc2 Hz PM $&e2"
  let k = k + 1
end

* differential output swing of OTA1 in phase 2, inputs swept open loop
let vmid = hold[4]
let vlo = vmid - 1.5m
let vhi = vmid + 1.5m
save a1p a1n s1p s1n
dc vh1p $&vlo $&vhi 1.5u
let vod = v(a1p) - v(a1n)
let vid = v(s1p) - v(s1n)
let gd = deriv(vod)/deriv(vid)
let gpk = vecmax(gd)
let ghalf = gpk/2
let xlo = -1
let xhi = -1
meas dc xlo when gd=$&ghalf rise=1
meas dc xhi when gd=$&ghalf fall=last
let swing_lo = 0
let swing_hi = 0
if (xlo > 0) & (xhi > 0)
  meas dc swing_lo find vod at=$&xlo
  meas dc swing_hi find vod at=$&xhi
end
let swlo = swing_lo
let swhi = swing_hi

setplot const
if fail = 0
  let gain_db = vecmin(gain)
  let phase_margin_deg = vecmin(pm1)
  let phase_margin_int2_deg = vecmin(pm2)
  let cm_phase_margin_deg = vecmin(pmc)
  let idd_ua = 1e6*idd_ota
  echo "supply current of one OTA: $&idd_ua uA"
  echo "OTA1 output CM error at the end of clock 24: $&cm24c mV"
  echo "OTA1 differential output within 6 dB of peak gain: $&swlo to $&swhi V"
  echo "gain_db = $&gain_db"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "phase_margin_int2_deg = $&phase_margin_int2_deg"
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
else
  echo "error: ota_ac failed, no figures"
end
shell python3 $ROOT/tools/cpu_mark.py
.endc

.end
