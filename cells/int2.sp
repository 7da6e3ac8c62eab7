* ------------------------------------------------------------------------------
* int2.sp  non-delaying SC integrator of the resonator
* ------------------------------------------------------------------------------
* CAB and CI2 use one 0.5 pF unit, an 18.205 um square (500.0 fF from 1.5 fF/um2
* plus 40 aF/um of perimeter). Every switch has L 0.35 um, the lowest worst-case
* on-resistance of the swept lengths at ss_cold. Worst cases at ss_cold:
*   CAB left plates    wn 6  wp 18   1.2 kohm over 0.35 to 0.85 V
*   CAB right plates   wn 4  wp 8    0.6 kohm over 0.30 to 0.40 V

.subckt int2 VDD VSS AP AN VCM VCMI IBIAS
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB BP BN

* ------------------------------------------------------------------------------
* OTA and integrating capacitors
* ------------------------------------------------------------------------------
xota VDD VSS SP SN BP BN VCM IBIAS PH1 PH1B PH2 PH2B ota

* CI2 from OUTN to INP and OUTP to INN, bottom plates on the outputs
xci2p1 SP BN cap_cmim w=18.205u l=18.205u
xci2p2 SP BN cap_cmim w=18.205u l=18.205u
xci2n1 SN BP cap_cmim w=18.205u l=18.205u
xci2n2 SN BP cap_cmim w=18.205u l=18.205u

* ------------------------------------------------------------------------------
* CAB: AP charges the INP summing node, so B rises by b A
* ------------------------------------------------------------------------------
xsap1 LAP AP   PH1  PH1B  VDD VSS tgate wn=6u wp=18u l=0.35u ngp=2
xsap2 LAP VCM  PH2  PH2B  VDD VSS tgate wn=6u wp=18u l=0.35u ngp=2
xsan1 LAN AN   PH1  PH1B  VDD VSS tgate wn=6u wp=18u l=0.35u ngp=2
xsan2 LAN VCM  PH2  PH2B  VDD VSS tgate wn=6u wp=18u l=0.35u ngp=2
xsrp1 RAP SP   PH1E PH1EB VDD VSS tgate wn=4u wp=8u l=0.35u
xsrp2 RAP VCMI PH2E PH2EB VDD VSS tgate wn=4u wp=8u l=0.35u
xsrn1 RAN SN   PH1E PH1EB VDD VSS tgate wn=4u wp=8u l=0.35u
xsrn2 RAN VCMI PH2E PH2EB VDD VSS tgate wn=4u wp=8u l=0.35u

xcabp1 RAP LAP cap_cmim w=18.205u l=18.205u
xcabp2 RAP LAP cap_cmim w=18.205u l=18.205u
xcabp3 RAP LAP cap_cmim w=18.205u l=18.205u
xcabp4 RAP LAP cap_cmim w=18.205u l=18.205u
xcabn1 RAN LAN cap_cmim w=18.205u l=18.205u
xcabn2 RAN LAN cap_cmim w=18.205u l=18.205u
xcabn3 RAN LAN cap_cmim w=18.205u l=18.205u
xcabn4 RAN LAN cap_cmim w=18.205u l=18.205u

* ------------------------------------------------------------------------------
* Estimated parasitics
* ------------------------------------------------------------------------------
* bottom plates, 5 % of each cap_cmim
cbbp  BP  VSS 50f      $ estimated
cbbn  BN  VSS 50f      $ estimated
cbap  LAP VSS 100f     $ estimated
cban  LAN VSS 100f     $ estimated
* wiring
cwsp  SP  VSS 5f       $ estimated
cwsn  SN  VSS 5f       $ estimated
cwrp  RAP VSS 5f       $ estimated
cwrn  RAN VSS 5f       $ estimated
cwbp  BP  VSS 20f      $ estimated
cwbn  BN  VSS 20f      $ estimated
cwlp  LAP VSS 10f      $ estimated
cwln  LAN VSS 10f      $ estimated

.ends int2
