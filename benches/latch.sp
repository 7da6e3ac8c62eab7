* latch: quantizer decision at +/-1 mV after a large opposite input
* ------------------------------------------------------------------------------
* latch.sp  quantizer decision, glitches and clock phase timing
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-3

.param vsup = {vdd}
.param per  = 549.45n
.param t0   = 1.1u

* ------------------------------------------------------------------------------
* Supplies, 1 us ramp
* ------------------------------------------------------------------------------
VDD   vdd   0     PWL(0 0 1u {vsup})
VMC   vdd   vddc  0
VMQ   vdd   vddq  0

* ------------------------------------------------------------------------------
* Clock through 100 ohm, 2 ns edges
* ------------------------------------------------------------------------------
VCK   cksrc 0     PULSE(0 {vsup} {t0} 2n 2n {per/2-2n} {per})
RCK   cksrc clk   100

XCG   vddc 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkgen

* Time-point grid: corners every 1 ns over the 25 ns after each clock edge
* become accepted time points, which keeps large steps off the phase edges.
VGRID grid  0     PWL(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 {per/2} 0) r=0 td={t0}
RGRID grid  0     1k

* ------------------------------------------------------------------------------
* Phase loads: every switch gate of int1, int2 and both OTAs, plus wiring
* ------------------------------------------------------------------------------
* The quantizer's own phase gates are its instance below. Channels sit at the
* levels they see in the modulator: left plates and CMFB on VCM, right plates
* on VCMI.
VLP   vlp   0     PWL(0 0 1u 0.60)
VRP   vrp   0     PWL(0 0 1u 0.35)

* phase 1, left plates
XL1I1 vlp vlp ph1  ph1b  vdd 0 tgate wn=2u wp=8u  l=0.35u
XL1I2 vlp vlp ph1  ph1b  vdd 0 tgate wn=2u wp=8u  l=0.35u
XL1G1 vlp vlp ph1  ph1b  vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
XL1G2 vlp vlp ph1  ph1b  vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
XL1A1 vlp vlp ph1  ph1b  vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
XL1A2 vlp vlp ph1  ph1b  vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2

* phase 2, left plates
XL2I1 vlp vlp ph2  ph2b  vdd 0 tgate wn=2u wp=8u  l=0.35u
XL2I2 vlp vlp ph2  ph2b  vdd 0 tgate wn=2u wp=8u  l=0.35u
XL2D1 vlp vlp ph2  ph2b  vdd 0 tgate wn=2u wp=8u  l=0.35u
XL2D2 vlp vlp ph2  ph2b  vdd 0 tgate wn=2u wp=8u  l=0.35u
XL2G1 vlp vlp ph2  ph2b  vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
XL2G2 vlp vlp ph2  ph2b  vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
XL2A1 vlp vlp ph2  ph2b  vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
XL2A2 vlp vlp ph2  ph2b  vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2

* CMFB switches of both OTAs, four on each phase in each OTA
XC1A  vlp vlp ph1  ph1b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC1B  vlp vlp ph1  ph1b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC1C  vlp vlp ph1  ph1b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC1D  vlp vlp ph1  ph1b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC1E  vlp vlp ph1  ph1b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC1F  vlp vlp ph1  ph1b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC1G  vlp vlp ph1  ph1b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC1H  vlp vlp ph1  ph1b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC2A  vlp vlp ph2  ph2b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC2B  vlp vlp ph2  ph2b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC2C  vlp vlp ph2  ph2b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC2D  vlp vlp ph2  ph2b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC2E  vlp vlp ph2  ph2b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC2F  vlp vlp ph2  ph2b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC2G  vlp vlp ph2  ph2b  vdd 0 tgate wn=0.5u wp=1u l=0.35u
XC2H  vlp vlp ph2  ph2b  vdd 0 tgate wn=0.5u wp=1u l=0.35u

* early phases, right plates of int1 and int2
XR1A  vrp vrp ph1e ph1eb vdd 0 tgate wn=4u wp=8u  l=0.35u
XR1B  vrp vrp ph1e ph1eb vdd 0 tgate wn=4u wp=8u  l=0.35u
XR1C  vrp vrp ph1e ph1eb vdd 0 tgate wn=4u wp=8u  l=0.35u
XR1D  vrp vrp ph1e ph1eb vdd 0 tgate wn=4u wp=8u  l=0.35u
XR2A  vrp vrp ph2e ph2eb vdd 0 tgate wn=4u wp=8u  l=0.35u
XR2B  vrp vrp ph2e ph2eb vdd 0 tgate wn=4u wp=8u  l=0.35u
XR2C  vrp vrp ph2e ph2eb vdd 0 tgate wn=4u wp=8u  l=0.35u
XR2D  vrp vrp ph2e ph2eb vdd 0 tgate wn=4u wp=8u  l=0.35u

* wiring across the macro, about 400 um of Metal2 a phase
CPH1   ph1   0 50f
CPH1B  ph1b  0 50f
CPH2   ph2   0 50f
CPH2B  ph2b  0 50f
CPH1E  ph1e  0 50f
CPH1EB ph1eb 0 50f
CPH2E  ph2e  0 50f
CPH2EB ph2eb 0 50f

* ------------------------------------------------------------------------------
* Input: -200 mV, +1 mV, +200 mV, -1 mV, one clock each
* ------------------------------------------------------------------------------

* Clocks 4 to 9 swing 800 mV in phase 1, as the second integrator does, and
* settle before the strobe to +50 uV, -50 uV, 0, 0, 0 and -50 uV.
.param t1 = {t0+per}
.param t2 = {t0+2*per}
.param t3 = {t0+3*per}
.param t4 = {t0+4*per}
.param t5 = {t0+5*per}
.param t6 = {t0+6*per}
.param t7 = {t0+7*per}
.param t8 = {t0+8*per}
.param t9 = {t0+9*per}
.param sa = 5n
.param sb = 40n
.param sc = 150n
.param sd = 230n
VSP   sp    0     PWL(0 0.5 {t1} 0.5 {t1+1n} 0.6005 {t2} 0.6005 {t2+1n} 0.7
+                     {t3} 0.7 {t3+1n} 0.5995
+                     {t4+sa} 0.5995   {t4+sb} 0.2 {t4+sc} 0.2 {t4+sd} 0.600025
+                     {t5+sa} 0.600025 {t5+sb} 1.0 {t5+sc} 1.0 {t5+sd} 0.599975
+                     {t6+sa} 0.599975 {t6+sb} 0.2 {t6+sc} 0.2 {t6+sd} 0.6
+                     {t7+sa} 0.6      {t7+sb} 1.0 {t7+sc} 1.0 {t7+sd} 0.6
+                     {t8+sa} 0.6      {t8+sb} 1.0 {t8+sc} 1.0 {t8+sd} 0.6
+                     {t9+sa} 0.6      {t9+sb} 0.2 {t9+sc} 0.2 {t9+sd} 0.599975)
VSN   sn    0     PWL(0 0.7 {t1} 0.7 {t1+1n} 0.5995 {t2} 0.5995 {t2+1n} 0.5
+                     {t3} 0.5 {t3+1n} 0.6005
+                     {t4+sa} 0.6005   {t4+sb} 1.0 {t4+sc} 1.0 {t4+sd} 0.599975
+                     {t5+sa} 0.599975 {t5+sb} 0.2 {t5+sc} 0.2 {t5+sd} 0.600025
+                     {t6+sa} 0.600025 {t6+sb} 1.0 {t6+sc} 1.0 {t6+sd} 0.6
+                     {t7+sa} 0.6      {t7+sb} 0.2 {t7+sc} 0.2 {t7+sd} 0.6
+                     {t8+sa} 0.6      {t8+sb} 0.2 {t8+sc} 0.2 {t8+sd} 0.6
+                     {t9+sa} 0.6      {t9+sb} 1.0 {t9+sc} 1.0 {t9+sd} 0.600025)
RSP   sp    inp   1k
RSN   sn    inn   1k

* bias sink: 10 uA with 1 Mohm across, ramped with the supply
IBI   ibias 0     PWL(0 0 1u 10u)
RBI   ibias 0     1meg

XQ    vddq 0 inp inn ph1 ph2 ibias d db dp dpb dn dnb quant

* output loads
CD    d     0 10f
CDB   db    0 10f
CDP   dp    0 50f
CDPB  dpb   0 50f
CDN   dn    0 50f
CDNB  dnb   0 50f

.control
set noaskquit
save v(vdd) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(d) v(dp) v(dpb) v(dn) v(dnb) v(inp) v(inn) i(vmc) i(vmq)
tran 1n 6.7u

* every measure is preset, so a failed one leaves a failing value
let per = 549.45e-9
let t1  = 1.1e-6 + per
let t2  = 1.1e-6 + 2*per
let t3  = 1.1e-6 + 3*per

let vsup = 0
meas tran vsup find v(vdd) at=1.05u
let vh = vsup/2

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

* +1 mV after -200 mV, D must rise
let ts = t1 + per/4
let te = t1 + 0.95*per
let plus_before = 10
let plus_after  = -1
let plus_strobe = -1
let plus_edge   = -1
meas tran plus_before find v(d) at=$&ts
meas tran plus_after  find v(d) at=$&te
meas tran plus_strobe when v(ph2)=$&vh rise=1 td=$&ts
meas tran plus_edge   when v(d)=$&vh   rise=1 td=$&ts

* -1 mV after +200 mV, D must fall
let ts = t3 + per/4
let te = t3 + 0.95*per
let minus_before = -1
let minus_after  = 10
let minus_strobe = -1
let minus_edge   = -1
meas tran minus_before find v(d) at=$&ts
meas tran minus_after  find v(d) at=$&te
meas tran minus_strobe when v(ph2)=$&vh rise=1 td=$&ts
meas tran minus_edge   when v(d)=$&vh   fall=1 td=$&ts

* a wrong or missing decision prints 1000 ns
let plus_ns  = 1000
let minus_ns = 1000
if (vh > 0.5) & (plus_strobe > 0) & (plus_edge > plus_strobe) & (plus_before < vh) & (plus_after > vh)
  let plus_ns = (plus_edge - plus_strobe)*1e9
end
if (vh > 0.5) & (minus_strobe > 0) & (minus_edge > minus_strobe) & (minus_before > vh) & (minus_after < vh)
  let minus_ns = (minus_edge - minus_strobe)*1e9
end
let decision = plus_ns
if minus_ns > plus_ns
  let decision = minus_ns
end
echo "decision_plus_ns = $&plus_ns"
echo "decision_minus_ns = $&minus_ns"
echo "decision_ns = $&decision"

* ------------------------------------------------------------------------------
* Phase timing over clock 2
* ------------------------------------------------------------------------------
let ta = t2
let tb = t2 + 0.75*per
let ph1_fall = -1
let ph1_rise = -1
let ph2_fall = -1
let ph2_rise = -1
let ph1b_fall = -1
let ph1b_rise = -1
let ph2b_fall = -1
let ph2b_rise = -1
let ph1e_fall = -1
let ph1e_rise = -1
let ph2e_fall = -1
let ph2e_rise = -1
let ph1eb_fall = -1
let ph2eb_fall = -1
meas tran ph1_fall   when v(ph1)=$&vh   fall=1 td=$&ta
meas tran ph1e_fall  when v(ph1e)=$&vh  fall=1 td=$&ta
meas tran ph1b_rise  when v(ph1b)=$&vh  rise=1 td=$&ta
meas tran ph2_rise   when v(ph2)=$&vh   rise=1 td=$&ta
meas tran ph2e_rise  when v(ph2e)=$&vh  rise=1 td=$&ta
meas tran ph2b_fall  when v(ph2b)=$&vh  fall=1 td=$&ta
meas tran ph2eb_fall when v(ph2eb)=$&vh fall=1 td=$&ta
meas tran ph2_fall   when v(ph2)=$&vh   fall=1 td=$&tb
meas tran ph2e_fall  when v(ph2e)=$&vh  fall=1 td=$&tb
meas tran ph2b_rise  when v(ph2b)=$&vh  rise=1 td=$&tb
meas tran ph1_rise   when v(ph1)=$&vh   rise=1 td=$&tb
meas tran ph1e_rise  when v(ph1e)=$&vh  rise=1 td=$&tb
meas tran ph1b_fall  when v(ph1b)=$&vh  fall=1 td=$&tb
meas tran ph1eb_fall when v(ph1eb)=$&vh fall=1 td=$&tb

let edges = vector(14)
let edges[0]  = ph1_fall - ta
let edges[1]  = ph1e_fall - ta
let edges[2]  = ph1b_rise - ta
let edges[3]  = ph2_rise - ta
let edges[4]  = ph2e_rise - ta
let edges[5]  = ph2b_fall - ta
let edges[6]  = ph2eb_fall - ta
let edges[7]  = ph2_fall - tb
let edges[8]  = ph2e_fall - tb
let edges[9]  = ph2b_rise - tb
let edges[10] = ph1_rise - tb
let edges[11] = ph1e_rise - tb
let edges[12] = ph1b_fall - tb
let edges[13] = ph1eb_fall - tb

* Early lead: the early phase has fully opened its right-plate switch (10 %
* of VDD, complement at 90 %) before the late phase starts to open the left
* plate (90 %, complement at 10 %). That keeps the sampling bottom-plate.
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let leads = vector(4)
let f1l = -1
let f1e = -1
let r1l = -1
let r1e = -1
let f2l = -1
let f2e = -1
let r2l = -1
let r2e = -1
meas tran f1l when v(ph1)=$&v90   fall=1 td=$&ta
meas tran f1e when v(ph1e)=$&v10  fall=1 td=$&ta
meas tran r1l when v(ph1b)=$&v10  rise=1 td=$&ta
meas tran r1e when v(ph1eb)=$&v90 rise=1 td=$&ta
meas tran f2l when v(ph2)=$&v90   fall=1 td=$&tb
meas tran f2e when v(ph2e)=$&v10  fall=1 td=$&tb
meas tran r2l when v(ph2b)=$&v10  rise=1 td=$&tb
meas tran r2e when v(ph2eb)=$&v90 rise=1 td=$&tb
let leads[0] = f1l - f1e
let leads[1] = r1l - r1e
let leads[2] = f2l - f2e
let leads[3] = r2l - r2e
let lead_edges_ok = (f1l gt 0) & (f1e gt 0) & (r1l gt 0) & (r1e gt 0) & (f2l gt 0) & (f2e gt 0) & (r2l gt 0) & (r2e gt 0)

let nonoverlap = -1000
let deadtime   = 1000
let early      = -1000
let early_rise = -1000
if (vh > 0.5) & (vecmin(edges) > 0) & lead_edges_ok
  let gaps = vector(4)
  let gaps[0] = ph2_rise - ph1_fall
  let gaps[1] = ph1_rise - ph2_fall
  let gaps[2] = ph2b_fall - ph1b_rise
  let gaps[3] = ph1b_fall - ph2b_rise
  let early_gaps = vector(4)
  let early_gaps[0] = ph2e_rise - ph1_fall
  let early_gaps[1] = ph1e_rise - ph2_fall
  let early_gaps[2] = ph2eb_fall - ph1b_rise
  let early_gaps[3] = ph1eb_fall - ph2b_rise
  let nonoverlap = vecmin(gaps)*1e9
  if vecmin(early_gaps)*1e9 < nonoverlap
    let nonoverlap = vecmin(early_gaps)*1e9
  end
  let deadtime = vecmax(gaps)*1e9
  let early = vecmin(leads)*1e9
  let lags = vector(2)
  let lags[0] = ph1e_rise - ph1_rise
  let lags[1] = ph2e_rise - ph2_rise
  let early_rise = vecmin(lags)*1e9
end
echo "nonoverlap_ns = $&nonoverlap"
echo "deadtime_ns = $&deadtime"
echo "early_lead_ns = $&early"
echo "early_rise_lag_ns = $&early_rise"

* ------------------------------------------------------------------------------
* DAC select in clock 2 after D = 1: DP in phase 1 alone
* ------------------------------------------------------------------------------
let tp = t2 + per/4
let tq = t2 + 0.75*per
let sel_dp  = -1
let sel_dpb = 10
let sel_dn  = 10
let sel_dnb = -1
let sel_dp2 = 10
let sel_dn2 = 10
meas tran sel_dp  find v(dp)  at=$&tp
meas tran sel_dpb find v(dpb) at=$&tp
meas tran sel_dn  find v(dn)  at=$&tp
meas tran sel_dnb find v(dnb) at=$&tp
meas tran sel_dp2 find v(dp)  at=$&tq
meas tran sel_dn2 find v(dn)  at=$&tq
let select_ok = 0
if (vh > 0.5) & (sel_dp > vh) & (sel_dpb < vh) & (sel_dn < vh) & (sel_dnb > vh) & (sel_dp2 < vh) & (sel_dn2 < vh)
  let select_ok = 1
end
echo "dac_select_ok = $&select_ok"

* ------------------------------------------------------------------------------
* Supply currents over clock 2, preamp with its bias alone in phase 1
* ------------------------------------------------------------------------------
let tc  = t2 + per
let tp1 = t2 + 50e-9
let tp2 = t2 + 200e-9
let i_clk   = -1
let i_quant = -1
let i_pre   = -1
meas tran i_clk   avg i(vmc) from=$&ta  to=$&tc
meas tran i_quant avg i(vmq) from=$&ta  to=$&tc
meas tran i_pre   avg i(vmq) from=$&tp1 to=$&tp2
if (i_clk > 0) & (i_quant > 0) & (i_pre > 0)
  let clk_ua = i_clk*1e6
  let quant_ua = i_quant*1e6
  let pre_ua = i_pre*1e6
  echo "clkgen_ua = $&clk_ua"
  echo "quant_ua = $&quant_ua"
  echo "preamp_ua = $&pre_ua"
end

* ------------------------------------------------------------------------------
* Kickback on the input pins around the +1 mV strobe
* ------------------------------------------------------------------------------
let kick = -1
if plus_strobe > 0
  let tw1 = plus_strobe - 2e-9
  let tw2 = plus_strobe + 30e-9
  let vdiff = v(inp) - v(inn)
  meas tran kick pp vdiff from=$&tw1 to=$&tw2
  if kick >= 0
    let kick_uv = kick*1e6
    echo "kickback_uv = $&kick_uv"
  end
end

* ------------------------------------------------------------------------------
* Glitches: D crossings outside the 30 ns after each PH2 rising edge
* ------------------------------------------------------------------------------

* Both quarter levels are counted, so a runt that stops half-way also counts.
* Crossings inside a window beyond its net change count as well.
let glitches = 1000
if (vh > 0.5) & (ph2_rise > 0)
  let tref  = ph2_rise - 2*per
  let tfrom = 1.1e-6 + per/4
  let npt   = length(time)
  let tnow  = time[1,npt-1]
  let rel   = tnow - tref
  let lag   = rel - floor(rel/per)*per
  let late  = lag gt 30e-9
  let after = tnow gt tfrom
  let levels = vector(2)
  let levels[0] = 0.25*vsup
  let levels[1] = 0.75*vsup
  let counts = 0*vector(2)
  let j = 0
  while j < 2
    let vlev = levels[j]
    let high = v(d) gt vlev
    let change = abs(high[1,npt-1] - high[0,npt-2])*after
    let crossings = mean(change)*length(change)
    let net = 0
    let k = 0
    while k < 10
      let ta = tref + k*per
      let tb = ta + 30e-9
      let va = -1
      let vb = -1
      meas tran va find v(d) at=$&ta
      meas tran vb find v(d) at=$&tb
      if (va gt vlev) ne (vb gt vlev)
        let net = net + 1
      end
      let k = k + 1
    end
    let counts[j] = crossings - net
    let j = j + 1
  end
  let glitches = floor(vecmax(counts) + 0.5)
end
echo "glitches = $&glitches"
shell python3 $ROOT/tools/cpu_mark.py
.endc

.end
