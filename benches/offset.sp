masbpres offset: quantizer input offset by bisection
* ------------------------------------------------------------------------------
* offset.sp  quantizer input-referred offset, one mismatch sample a run
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-3

.param vsup  = {vdd}
.param per   = 549.45n
.param t0    = 1.1u
.param vid   = 0
.csparam tread = {t0 + 2*per + per/4}
.csparam tstop = {t0 + 2*per + per/2}
.csparam vhalf = {vdd/2}

* ------------------------------------------------------------------------------
* Supply, clock and bias
* ------------------------------------------------------------------------------
VDD   vdd   0     PWL(0 0 1u {vsup})
VCK   cksrc 0     PULSE(0 {vsup} {t0} 2n 2n {per/2-2n} {per})
RCK   cksrc clk   100
XCG   vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkgen

* Time-point grid: corners every 1 ns over the 25 ns after each clock edge
* become accepted time points, which keeps large steps off the phase edges.
VGRID grid  0     PWL(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 {per/2} 0) r=0 td={t0}
RGRID grid  0     1k

* lumped phase loads, as the modulator's switch gates and wiring
CPH1   ph1   0 0.4p
CPH1B  ph1b  0 0.7p
CPH2   ph2   0 0.4p
CPH2B  ph2b  0 0.7p
CPH1E  ph1e  0 0.1p
CPH1EB ph1eb 0 0.15p
CPH2E  ph2e  0 0.1p
CPH2EB ph2eb 0 0.15p

IBI   ibias 0     PWL(0 0 1u 10u)
RBI   ibias 0     1meg

* ------------------------------------------------------------------------------
* Input at the modulator's common mode, 1 kohm a side
* ------------------------------------------------------------------------------
VSP   sp    0     PWL(0 0 1u {0.6 + vid/2})
VSN   sn    0     PWL(0 0 1u {0.6 - vid/2})
RSP   sp    inp   1k
RSN   sn    inn   1k

XQ    vdd 0 inp inn ph1 ph2 ibias d db dp dpb dn dnb quant
CD    d     0 10f
CDB   db    0 10f
CDP   dp    0 50f
CDPB  dpb   0 50f
CDN   dn    0 50f
CDNB  dnb   0 50f

.control
set noaskquit
save v(d)

* Each step decides the second strobe after power-up. The search range is
* +-16 mV, and a threshold that ends within one resolution step of either end
* means the output never changed, which fails the bench.
let lo = -16e-3
let hi = 16e-3
let steps = 9
let ones = 0
let zeros = 0
let fail = 0
let resolution = 32e-3
let k = 0
while k < steps
  let resolution = resolution/2
  let mid = (lo + hi)/2
  alterparam vid = $&mid
  reset
  tran 2n $&tstop 0 10n
  let level = -1
  meas tran level find v(d) at=$&tread
  if level < 0
    let fail = 1
  end
  if level > vhalf
    let hi = mid
    let ones = ones + 1
  else
    let lo = mid
    let zeros = zeros + 1
  end
  let k = k + 1
end

let threshold = (lo + hi)/2
if (threshold < -16e-3 + 2*resolution) | (threshold > 16e-3 - 2*resolution)
  let fail = 1
end
if fail = 0
  let offset_mv = threshold*1000
  echo "offset_mv = $&offset_mv"
else
  echo "offset: no decision change inside +-16 mV, or a measure failed"
end
shell python3 $ROOT/tools/cpu_mark.py
.endc

.end
