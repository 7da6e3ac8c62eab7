masbpres ota_alone: DC gain of the drawn OTA with its CMFB in phase 2
* ------------------------------------------------------------------------------
* ota_alone.sp  OTA DC gain, INT1 integrating, held in phase 2
* ------------------------------------------------------------------------------

.param vcm  = 0.60
.param vcmi = 0.35

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------

vvdd    vdd    0 dc {vdd}
vcm_s   vcm_s  0 dc {vcm}
vcmi_s  vcmi_s 0 dc {vcmi}
rcm     vcm_s  vcm  20
rcmi    vcmi_s vcmi 20
ibias   ibias  0 dc 10u
ribias  ibias  0 1meg

* ------------------------------------------------------------------------------
* Phase 2 held: PH2 high, PH1 low
* ------------------------------------------------------------------------------

vph1    ph1  0 dc 0
vph1b   ph1b 0 dc {vdd}
vph2    ph2  0 dc {vdd}
vph2b   ph2b 0 dc 0

xota    vdd 0 sp sn outp outn vcm ibias ph1 ph1b ph2 ph2b ota

* ------------------------------------------------------------------------------
* INT1 capacitors in phase 2
* ------------------------------------------------------------------------------

* CI1, two 0.6 pF units a side, output to the opposite summing node
xci1p_0 outn sp cap_cmim w=19.945u l=19.945u
xci1p_1 outn sp cap_cmim w=19.945u l=19.945u
xci1n_0 outp sn cap_cmim w=19.945u l=19.945u
xci1n_1 outp sn cap_cmim w=19.945u l=19.945u

* CIN, CDAC and CG at code 16, left plates on VCM, right plates on the summing node
xcinp   vcm sp cap_cmim w=14.09u l=14.09u
xcinn   vcm sn cap_cmim w=14.09u l=14.09u
xcdacp  vcm sp cap_cmim w=14.09u l=14.09u
xcdacn  vcm sn cap_cmim w=14.09u l=14.09u
xcgp_0  vcm sp cap_cmim w=19.945u l=19.945u
xcgp_1  vcm sp cap_cmim w=18.965u l=18.965u
xcgp_2  vcm sp cap_cmim w=6.15u l=6.15u
xcgn_0  vcm sn cap_cmim w=19.945u l=19.945u
xcgn_1  vcm sn cap_cmim w=18.965u l=18.965u
xcgn_2  vcm sn cap_cmim w=6.15u l=6.15u

* ------------------------------------------------------------------------------
* Holds
* ------------------------------------------------------------------------------

* The summing nodes have no DC path. They are held on VCMI through 1 Mohm,
* with a unity differential servo from the outputs that stands in for the
* integrator's charge, so the operating point is not railed by the offset.
* The gain is read as the ratio of the OTA's own output to its own input, so
* the holds and the servo do not enter it.
vac     acs 0 dc 0 ac 1
bhp     hp 0 v = v(vcmi) - 0.5*(v(outp) - v(outn)) + 0.5*v(acs)
bhn     hn 0 v = v(vcmi) + 0.5*(v(outp) - v(outn)) - 0.5*v(acs)
rhp     hp sp 1meg
rhn     hn sn 1meg

* The control node cmc has no DC path in a held phase. Its hold is the DC
* action of the SC CMFB: cmc sits below the output common mode by VCM - vref1.
bcm     hc 0 v = 0.5*(v(outp) + v(outn)) + v(xota.vref1) - v(vcm)
rcmc    hc xota.cmc 1meg

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Results live in the const plot, preset to failing values, so that a failed
* analysis or a missing node leaves a check that fails.
setplot const
let fail = 0
let cm_err = 1e6
let sum_cm = -1
let idd = -1
let g0 = 0
let g1 = 1e6
let p0 = 1e6

op
let cm_err = 1000*((v(outp) + v(outn))/2 - v(vcm))
let vid = 1e6*(v(sp) - v(sn))
let vod = 1000*(v(outp) - v(outn))
let sum_cm = (v(sp) + v(sn))/2
let vref1 = v(xota.vref1)
let cmc = v(xota.cmc)
let idd = -1e6*i(vvdd)
echo "operating point: output CM error $&cm_err mV, output $&vod mV, input $&vid uV"
echo "summing-node CM $&sum_cm V, vref1 $&vref1 V, cmc $&cmc V, supply $&idd uA"
if abs(cm_err) > 30
  echo "error: output common mode more than 30 mV from VCM"
  let fail = 1
end
if (abs(sum_cm - 0.35) > 5m) | (idd < 100) | (idd > 400)
  echo "error: operating point out of range"
  let fail = 1
end

ac dec 10 1 1k
let gain = db((v(outp) - v(outn))/(v(sp) - v(sn)))
let phase = 180/pi*cph((v(outp) - v(outn))/(v(sp) - v(sn)))
let g0 = gain[0]
let g1 = gain[10]
let p0 = phase[0]
echo "differential gain: $&g0 dB at 1 Hz, $&g1 dB at 10 Hz, phase $&p0 deg at 1 Hz"
if abs(g0 - g1) > 0.5
  echo "error: gain not flat at 1 Hz"
  let fail = 1
end

* An inverting OTA would sit on an unstable operating point of the servo.
if abs(p0) > 10
  echo "error: OTA output not in phase with its input"
  let fail = 1
end

if fail = 0
  echo "gain_db = $&g0"
else
  echo "error: ota_alone failed, no figures"
end
shell python3 $ROOT/tools/cpu_mark.py
.endc

.end
