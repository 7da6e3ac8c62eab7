masbpres startup: CMFB from power-up and from either rail
* ------------------------------------------------------------------------------
* startup.sp  output common mode of both OTAs at clock 24
* ------------------------------------------------------------------------------
.include cells/int1.sp
.include cells/int2.sp

* integration setting, one for every corner
* Gear at reltol 1e-4 keeps the steps at the internal phase edges near 50 ps.
* A larger step into an edge gives a NaN in the PSP model that no retry
* recovers from, and every looser setting tried, with or without a grid of
* breakpoints over the edges, stopped that way at some corner.
.options method=gear reltol=1e-4 rshunt=1e12 num_threads=1

.param tclk   = {1/1.82e6}
.param tramp  = 1u
.param t24    = {tramp + 24*tclk - 5n}
.param force  = 0
.param rail   = 0
.csparam t24  = {t24}
.csparam tend = {t24 + 10n}
.csparam thold = {tramp - 10n}
.csparam vsup = {vdd}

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

.control
save v(ap) v(an) v(bp) v(bn) v(vcm)
foreach case 0 1 2
  if $case = 0
    alterparam force = 0
  else
    alterparam force = 1
  end
  if $case = 1
    alterparam rail = 1
  else
    alterparam rail = 0
  end
  reset
  tran 20n $&tend
  let vap = -9
  let van = -9
  let vbp = -9
  let vbn = -9
  let vcmn = -9
  meas tran vap  find v(ap)  at=$&t24
  meas tran van  find v(an)  at=$&t24
  meas tran vbp  find v(bp)  at=$&t24
  meas tran vbn  find v(bn)  at=$&t24
  meas tran vcmn find v(vcm) at=$&t24
  if vap < -1 | van < -1 | vbp < -1 | vbn < -1 | vcmn < -1
    echo "startup: a measure failed in case $case"
    quit 1
  end

  * the held cases must really start from their rail
  if $case > 0
    let rail = 0
    if $case = 1
      let rail = vsup
    end
    let hap = -9
    let hbn = -9
    meas tran hap find v(ap) at=$&thold
    meas tran hbn find v(bn) at=$&thold
    if abs(hap - rail) > 0.05 | abs(hbn - rail) > 0.05
      echo "startup: outputs not held at the rail in case $case"
      quit 1
    end
  end
  let cm1 = abs((vap + van)/2 - vcmn)*1000
  let cm2 = abs((vbp + vbn)/2 - vcmn)*1000
  echo "cm_error_mv = $&cm1"
  echo "cm_error_mv = $&cm2"
end
.endc
.end
