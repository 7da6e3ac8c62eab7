* ------------------------------------------------------------------------------
* ota.sp  two-stage folded-cascode OTA with SC CMFB
* ------------------------------------------------------------------------------
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS PH1 PH1B PH2 PH2B

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* reference diode, 10 uA drawn by the bias cell
xmref   IBIAS IBIAS VDD VDD sg13_lv_pmos w=12u l=1u ng=3     $ gm/ID 12, L 1 for mirror accuracy

* sink bias, 10 uA
xmpnb   nbias IBIAS VDD VDD sg13_lv_pmos w=12u l=1u ng=3     $ copy of the reference
xmnb    xnb nbias VSS VSS sg13_lv_nmos w=13u l=2u ng=2       $ sink unit, gm/ID 16 for 0.1 V VDS, L 2 for gm/gds 24
xmnbc   nbias vnc xnb VSS sg13_lv_nmos w=13.3u l=2u ng=2     $ cascode, so the unit sees the sink VDS

* NMOS cascode gate, 5 uA
xmpnc   vnc IBIAS VDD VDD sg13_lv_pmos w=6u l=1u ng=1        $ half the reference
xmnc    vnc vnc VSS VSS sg13_lv_nmos w=0.9u l=2u ng=1        $ gm/ID 7, folding node 0.14 to 0.23 V over corners

* PMOS cascode gate, 5 uA
xmpc    vpc vpc VDD VDD sg13_lv_pmos w=0.7u l=1.5u ng=1      $ gm/ID 4, 0.3 V of VSD left for each load
xmnpc   vpc nbias VSS VSS sg13_lv_nmos w=6.5u l=2u ng=1      $ half a sink unit

* first-stage load gate, copy of a load and its cascode at 5 uA
xmlr    lrep vbl VDD VDD sg13_lv_pmos w=6u l=1u ng=1         $ one third of a load
xmpcr   vbl vpc lrep VDD sg13_lv_pmos w=6.67u l=0.5u ng=1    $ one third of a cascode, so the copy sees the load VSD
xmnbl   xbl nbias VSS VSS sg13_lv_nmos w=6.5u l=2u ng=1      $ half a sink unit
xmnblc  vbl vnc xbl VSS sg13_lv_nmos w=6.67u l=2u ng=1       $ cascode, so the copy sees the sink VDS

* CMFB level, copy of the second-stage NMOS at 1/12 of its current
* The follower lifts the copy's drain near the output level, so DIBL does not
* shift the copy against the second stage.
xmpr1   dr1 IBIAS VDD VDD sg13_lv_pmos w=6u l=1u ng=1        $ half the reference
xmnr1   dr1 vref1 VSS VSS sg13_lv_nmos w=0.9u l=1u ng=1      $ one finger of the second-stage NMOS
xmfr1   VDD dr1 vref1 VSS sg13_lv_nmos w=32u l=1u ng=4       $ weak inversion, lifts dr1 to the output level
xmsr1   vref1 nbias VSS VSS sg13_lv_nmos w=3.25u l=2u ng=1   $ quarter of a sink unit
xcvr1   vref1 VSS cap_cmim w=12u l=12u                       $ holds vref1 against the CMFB switch kicks

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

xmtail  tail IBIAS VDD VDD sg13_lv_pmos w=36u l=1u ng=9      $ 30 uA, three references
xm1p    fp INP tail tail sg13_lv_pmos w=24u l=0.5u ng=4      $ gm/ID 17 at 15 uA, tail VSD 0.29 V at ss_cold
xm1n    fn INN tail tail sg13_lv_pmos w=24u l=0.5u ng=4      $ matched to xm1p

* folding sinks, 20 uA fixed and 10 uA from the CM amplifier
xmsp    fp nbias VSS VSS sg13_lv_nmos w=26u l=2u ng=4        $ two sink units
xmsn    fn nbias VSS VSS sg13_lv_nmos w=26u l=2u ng=4        $ matched to xmsp
xmkp    fp ncm VSS VSS sg13_lv_nmos w=13u l=2u ng=2          $ one sink unit, copy of xmdc
xmkn    fn ncm VSS VSS sg13_lv_nmos w=13u l=2u ng=2          $ matched to xmkp

* NMOS cascodes, 15 uA each
xmcp    n1p vnc fp VSS sg13_lv_nmos w=20u l=2u ng=4          $ gm/ID 16, L 2 for gm/gds 27
xmcn    n1n vnc fn VSS sg13_lv_nmos w=20u l=2u ng=4          $ matched to xmcp

* PMOS cascodes and loads, 15 uA each
xmpcp   n1p vpc lp VDD sg13_lv_pmos w=20u l=0.5u ng=4        $ gm/ID 16, gm/gds 80
xmpcn   n1n vpc ln VDD sg13_lv_pmos w=20u l=0.5u ng=4        $ matched to xmpcp
xmlp    lp vbl VDD VDD sg13_lv_pmos w=18u l=1u ng=3          $ gm/ID 12, gm/gds 85
xmln    ln vbl VDD VDD sg13_lv_pmos w=18u l=1u ng=3          $ matched to xmlp

* first-stage CM amplifier
* The mean of n1p and n1n is held on the SC CMFB node cmc by steering part of
* the sink current. The output CM loop therefore runs through both stages, and
* its reference vref1 is the n1 level at which the second stage carries the
* current of its fixed PMOS loads.
xmtcm   tcm IBIAS VDD VDD sg13_lv_pmos w=24u l=1u ng=6       $ 20 uA, two references
xmap    dsen n1p tcm tcm sg13_lv_pmos w=8u l=0.35u ng=2      $ gm/ID 19 at 5 uA, tail VSD 0.16 V at ss_cold
xman    dsen n1n tcm tcm sg13_lv_pmos w=8u l=0.35u ng=2      $ matched to xmap
xmar    ncm cmc tcm tcm sg13_lv_pmos w=8u l=0.35u ng=2       $ matched to xmap
xmar2   ncm cmc tcm tcm sg13_lv_pmos w=8u l=0.35u ng=2       $ matched to xmap
xmds    xds dsen VSS VSS sg13_lv_nmos w=13u l=2u ng=2        $ keeps the sense drains at the diode level
xmdsc   dsen vnc xds VSS sg13_lv_nmos w=13.3u l=2u ng=2      $ matched to xmdcc
xmdc    xdc ncm VSS VSS sg13_lv_nmos w=13u l=2u ng=2         $ one sink unit at 10 uA
xmdcc   ncm vnc xdc VSS sg13_lv_nmos w=13.3u l=2u ng=2       $ cascode, so the diode sees the sink VDS

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------

xmn2p   OUTP n1p VSS VSS sg13_lv_nmos w=10.8u l=1u ng=12     $ gm/ID 10 at 60 uA, puts n1 0.2 V over the folding node
xmn2n   OUTN n1n VSS VSS sg13_lv_nmos w=10.8u l=1u ng=12     $ matched to xmn2p
xmp2p   OUTP IBIAS VDD VDD sg13_lv_pmos w=72u l=1u ng=12     $ 60 uA, six references
xmp2n   OUTN IBIAS VDD VDD sg13_lv_pmos w=72u l=1u ng=12     $ matched to xmp2p

xrzp    n1p zp VSS rppd w=1u l=15u                           $ 3.9 kohm, LHP zero above the second pole, 62 deg at ff 125 C
xrzn    n1n zn VSS rppd w=1u l=15u                           $ matched to xrzp
xccp    OUTP zp cap_cmim w=31.5u l=31.5u                     $ 1.49 pF, GBW 27 MHz with gm1 0.26 mS
xccn    OUTN zn cap_cmim w=31.5u l=31.5u                     $ matched to xccp

* ------------------------------------------------------------------------------
* SC CMFB
* ------------------------------------------------------------------------------

* continuous caps, output to control
xcmcp   OUTP cmc cap_cmim w=8u l=8u                          $ 98 fF, large against the gate load on cmc
xcmcn   OUTN cmc cap_cmim w=8u l=8u                          $ matched to xcmcp

* switched caps: on VCM and vref1 in phase 1, across output and control in phase 2
xcmsp   sap sbp cap_cmim w=5.6u l=5.6u                       $ 48 fF, CM error down by a third each clock
xcmsn   san sbn cap_cmim w=5.6u l=5.6u                       $ matched to xcmsp

* transmission gates, mid-rail at ss_cold needs L 0.35 (below 25 kohm)
xs1ap   sap PH1 VCM VSS sg13_lv_nmos w=0.5u l=0.35u ng=1
xs1ap_  sap PH1B VCM VDD sg13_lv_pmos w=1u l=0.35u ng=1
xs1bp   sbp PH1 vref1 VSS sg13_lv_nmos w=0.5u l=0.35u ng=1
xs1bp_  sbp PH1B vref1 VDD sg13_lv_pmos w=1u l=0.35u ng=1
xs2ap   sap PH2 OUTP VSS sg13_lv_nmos w=0.5u l=0.35u ng=1
xs2ap_  sap PH2B OUTP VDD sg13_lv_pmos w=1u l=0.35u ng=1
xs2bp   sbp PH2 cmc VSS sg13_lv_nmos w=0.5u l=0.35u ng=1
xs2bp_  sbp PH2B cmc VDD sg13_lv_pmos w=1u l=0.35u ng=1

xs1an   san PH1 VCM VSS sg13_lv_nmos w=0.5u l=0.35u ng=1
xs1an_  san PH1B VCM VDD sg13_lv_pmos w=1u l=0.35u ng=1
xs1bn   sbn PH1 vref1 VSS sg13_lv_nmos w=0.5u l=0.35u ng=1
xs1bn_  sbn PH1B vref1 VDD sg13_lv_pmos w=1u l=0.35u ng=1
xs2an   san PH2 OUTN VSS sg13_lv_nmos w=0.5u l=0.35u ng=1
xs2an_  san PH2B OUTN VDD sg13_lv_pmos w=1u l=0.35u ng=1
xs2bn   sbn PH2 cmc VSS sg13_lv_nmos w=0.5u l=0.35u ng=1
xs2bn_  sbn PH2B cmc VDD sg13_lv_pmos w=1u l=0.35u ng=1

.ends ota
