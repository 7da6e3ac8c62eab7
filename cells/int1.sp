* ------------------------------------------------------------------------------
* int1.sp  delaying SC integrator with DAC and trimmed CG
* ------------------------------------------------------------------------------
* Capacitor units from 1.5 fF/um2 plus 40 aF/um of perimeter:
*   0.6 pF   19.945 um square, 599.9 fF   CI1 (two a side), CG fixed part
*   0.3 pF   14.09 um square,  300.0 fF   CIN, CDAC
*   CG rest  18.965 um square, 542.5 fF   with one 0.6 pF unit makes the 1.1424 pF fixed part
*   trim     1.495 um square,  3.59 fF    16, 8, 4, 2 and 1 units a side
* Every switch has L 0.35 um, the lowest worst-case on-resistance of the swept
* lengths at ss_cold. Worst cases at ss_cold over each node's range:
*   left plates        wn 2  wp 8    3.7 kohm over 0.35 to 0.85 V
*   CG left plates     wn 6  wp 18   1.2 kohm over 0.35 to 0.85 V
*   right plates       wn 4  wp 8    0.6 kohm over 0.30 to 0.40 V

.subckt int1 VDD VSS INP INN VREFP VREFN VCM VCMI IBIAS
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DP DPB DN DNB BP BN
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AP AN

* ------------------------------------------------------------------------------
* OTA and integrating capacitors
* ------------------------------------------------------------------------------
xota VDD VSS SP SN AP AN VCM IBIAS PH1 PH1B PH2 PH2B ota

* CI1 from OUTN to INP and OUTP to INN, bottom plates on the outputs
xci1p1 SP AN cap_cmim w=19.945u l=19.945u
xci1p2 SP AN cap_cmim w=19.945u l=19.945u
xci1n1 SN AP cap_cmim w=19.945u l=19.945u
xci1n2 SN AP cap_cmim w=19.945u l=19.945u

* ------------------------------------------------------------------------------
* Right plates of CIN, CDAC and CG, one node a side
* ------------------------------------------------------------------------------
xsrp1 RP VCMI PH1E PH1EB VDD VSS tgate wn=4u wp=8u l=0.35u
xsrp2 RP SP   PH2E PH2EB VDD VSS tgate wn=4u wp=8u l=0.35u
xsrn1 RN VCMI PH1E PH1EB VDD VSS tgate wn=4u wp=8u l=0.35u
xsrn2 RN SN   PH2E PH2EB VDD VSS tgate wn=4u wp=8u l=0.35u

* ------------------------------------------------------------------------------
* Input sampling, uncrossed
* ------------------------------------------------------------------------------
xsip1 LIP INP PH1 PH1B VDD VSS tgate wn=2u wp=8u l=0.35u
xsip2 LIP VCM PH2 PH2B VDD VSS tgate wn=2u wp=8u l=0.35u
xsin1 LIN INN PH1 PH1B VDD VSS tgate wn=2u wp=8u l=0.35u
xsin2 LIN VCM PH2 PH2B VDD VSS tgate wn=2u wp=8u l=0.35u
xcinp RP LIP cap_cmim w=14.09u l=14.09u
xcinn RN LIN cap_cmim w=14.09u l=14.09u

* ------------------------------------------------------------------------------
* DAC: D = 1 puts VREFN on the INP side, so A rises by a VREF
* ------------------------------------------------------------------------------
xsdp1 LDP VREFN DP  DPB  VDD VSS tgate wn=2u wp=8u l=0.35u
xsdp2 LDP VREFP DN  DNB  VDD VSS tgate wn=2u wp=8u l=0.35u
xsdp3 LDP VCM   PH2 PH2B VDD VSS tgate wn=2u wp=8u l=0.35u
xsdn1 LDN VREFP DP  DPB  VDD VSS tgate wn=2u wp=8u l=0.35u
xsdn2 LDN VREFN DN  DNB  VDD VSS tgate wn=2u wp=8u l=0.35u
xsdn3 LDN VCM   PH2 PH2B VDD VSS tgate wn=2u wp=8u l=0.35u
xcdacp RP LDP cap_cmim w=14.09u l=14.09u
xcdacn RN LDN cap_cmim w=14.09u l=14.09u

* ------------------------------------------------------------------------------
* Resonator feedback CG, fixed part, uncrossed
* ------------------------------------------------------------------------------
xsgp1 LGP BP  PH1 PH1B VDD VSS tgate wn=6u wp=18u l=0.35u ngp=2
xsgp2 LGP VCM PH2 PH2B VDD VSS tgate wn=6u wp=18u l=0.35u ngp=2
xsgn1 LGN BN  PH1 PH1B VDD VSS tgate wn=6u wp=18u l=0.35u ngp=2
xsgn2 LGN VCM PH2 PH2B VDD VSS tgate wn=6u wp=18u l=0.35u ngp=2
xcgp1 RP LGP cap_cmim w=19.945u l=19.945u
xcgp2 RP LGP cap_cmim w=18.965u l=18.965u
xcgn1 RN LGN cap_cmim w=19.945u l=19.945u
xcgn2 RN LGN cap_cmim w=18.965u l=18.965u

* ------------------------------------------------------------------------------
* CG trim, 1 2 4 8 16 units a side
* ------------------------------------------------------------------------------
* A group at bit 0 holds its left plate on VCM, so it moves no differential
* charge. Right plates always sit on the CG right plate.

* complements of static pins, minimum size
xtin4 TRIM4B TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtip4 TRIM4B TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtin3 TRIM3B TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtip3 TRIM3B TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtin2 TRIM2B TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtip2 TRIM2B TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtin1 TRIM1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtip1 TRIM1B TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtin0 TRIM0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtip0 TRIM0B TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* bit 4
xstp4a LTP4 LGP  TRIM4  TRIM4B VDD VSS tgate wn=2u wp=8u l=0.35u
xstp4b LTP4 VCM  TRIM4B TRIM4  VDD VSS tgate wn=2u wp=8u l=0.35u
xctp4_0 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_1 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_2 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_3 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_4 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_5 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_6 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_7 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_8 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_9 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_10 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_11 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_12 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_13 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_14 RP LTP4 cap_cmim w=1.495u l=1.495u
xctp4_15 RP LTP4 cap_cmim w=1.495u l=1.495u
xstn4a LTN4 LGN  TRIM4  TRIM4B VDD VSS tgate wn=2u wp=8u l=0.35u
xstn4b LTN4 VCM  TRIM4B TRIM4  VDD VSS tgate wn=2u wp=8u l=0.35u
xctn4_0 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_1 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_2 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_3 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_4 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_5 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_6 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_7 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_8 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_9 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_10 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_11 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_12 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_13 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_14 RN LTN4 cap_cmim w=1.495u l=1.495u
xctn4_15 RN LTN4 cap_cmim w=1.495u l=1.495u

* bit 3
xstp3a LTP3 LGP  TRIM3  TRIM3B VDD VSS tgate wn=2u wp=8u l=0.35u
xstp3b LTP3 VCM  TRIM3B TRIM3  VDD VSS tgate wn=2u wp=8u l=0.35u
xctp3_0 RP LTP3 cap_cmim w=1.495u l=1.495u
xctp3_1 RP LTP3 cap_cmim w=1.495u l=1.495u
xctp3_2 RP LTP3 cap_cmim w=1.495u l=1.495u
xctp3_3 RP LTP3 cap_cmim w=1.495u l=1.495u
xctp3_4 RP LTP3 cap_cmim w=1.495u l=1.495u
xctp3_5 RP LTP3 cap_cmim w=1.495u l=1.495u
xctp3_6 RP LTP3 cap_cmim w=1.495u l=1.495u
xctp3_7 RP LTP3 cap_cmim w=1.495u l=1.495u
xstn3a LTN3 LGN  TRIM3  TRIM3B VDD VSS tgate wn=2u wp=8u l=0.35u
xstn3b LTN3 VCM  TRIM3B TRIM3  VDD VSS tgate wn=2u wp=8u l=0.35u
xctn3_0 RN LTN3 cap_cmim w=1.495u l=1.495u
xctn3_1 RN LTN3 cap_cmim w=1.495u l=1.495u
xctn3_2 RN LTN3 cap_cmim w=1.495u l=1.495u
xctn3_3 RN LTN3 cap_cmim w=1.495u l=1.495u
xctn3_4 RN LTN3 cap_cmim w=1.495u l=1.495u
xctn3_5 RN LTN3 cap_cmim w=1.495u l=1.495u
xctn3_6 RN LTN3 cap_cmim w=1.495u l=1.495u
xctn3_7 RN LTN3 cap_cmim w=1.495u l=1.495u

* bit 2
xstp2a LTP2 LGP  TRIM2  TRIM2B VDD VSS tgate wn=2u wp=8u l=0.35u
xstp2b LTP2 VCM  TRIM2B TRIM2  VDD VSS tgate wn=2u wp=8u l=0.35u
xctp2_0 RP LTP2 cap_cmim w=1.495u l=1.495u
xctp2_1 RP LTP2 cap_cmim w=1.495u l=1.495u
xctp2_2 RP LTP2 cap_cmim w=1.495u l=1.495u
xctp2_3 RP LTP2 cap_cmim w=1.495u l=1.495u
xstn2a LTN2 LGN  TRIM2  TRIM2B VDD VSS tgate wn=2u wp=8u l=0.35u
xstn2b LTN2 VCM  TRIM2B TRIM2  VDD VSS tgate wn=2u wp=8u l=0.35u
xctn2_0 RN LTN2 cap_cmim w=1.495u l=1.495u
xctn2_1 RN LTN2 cap_cmim w=1.495u l=1.495u
xctn2_2 RN LTN2 cap_cmim w=1.495u l=1.495u
xctn2_3 RN LTN2 cap_cmim w=1.495u l=1.495u

* bit 1
xstp1a LTP1 LGP  TRIM1  TRIM1B VDD VSS tgate wn=2u wp=8u l=0.35u
xstp1b LTP1 VCM  TRIM1B TRIM1  VDD VSS tgate wn=2u wp=8u l=0.35u
xctp1_0 RP LTP1 cap_cmim w=1.495u l=1.495u
xctp1_1 RP LTP1 cap_cmim w=1.495u l=1.495u
xstn1a LTN1 LGN  TRIM1  TRIM1B VDD VSS tgate wn=2u wp=8u l=0.35u
xstn1b LTN1 VCM  TRIM1B TRIM1  VDD VSS tgate wn=2u wp=8u l=0.35u
xctn1_0 RN LTN1 cap_cmim w=1.495u l=1.495u
xctn1_1 RN LTN1 cap_cmim w=1.495u l=1.495u

* bit 0
xstp0a LTP0 LGP  TRIM0  TRIM0B VDD VSS tgate wn=2u wp=8u l=0.35u
xstp0b LTP0 VCM  TRIM0B TRIM0  VDD VSS tgate wn=2u wp=8u l=0.35u
xctp0_0 RP LTP0 cap_cmim w=1.495u l=1.495u
xstn0a LTN0 LGN  TRIM0  TRIM0B VDD VSS tgate wn=2u wp=8u l=0.35u
xstn0b LTN0 VCM  TRIM0B TRIM0  VDD VSS tgate wn=2u wp=8u l=0.35u
xctn0_0 RN LTN0 cap_cmim w=1.495u l=1.495u

* ------------------------------------------------------------------------------
* Estimated parasitics
* ------------------------------------------------------------------------------
* bottom plates, 5 % of each cap_cmim
cbap  AP  VSS 60f  $ estimated
cban  AN  VSS 60f  $ estimated
cbip  LIP VSS 15f  $ estimated
cbin  LIN VSS 15f  $ estimated
cbdp  LDP VSS 15f  $ estimated
cbdn  LDN VSS 15f  $ estimated
cbgp  LGP VSS 57f  $ estimated
cbgn  LGN VSS 57f  $ estimated
cbt4p LTP4 VSS 2.88f  $ estimated
cbt4n LTN4 VSS 2.88f  $ estimated
cbt3p LTP3 VSS 1.44f  $ estimated
cbt3n LTN3 VSS 1.44f  $ estimated
cbt2p LTP2 VSS 0.72f  $ estimated
cbt2n LTN2 VSS 0.72f  $ estimated
cbt1p LTP1 VSS 0.36f  $ estimated
cbt1n LTN1 VSS 0.36f  $ estimated
cbt0p LTP0 VSS 0.18f  $ estimated
cbt0n LTN0 VSS 0.18f  $ estimated
* wiring
cwsp  SP  VSS 5f       $ estimated
cwsn  SN  VSS 5f       $ estimated
cwrp  RP  VSS 10f      $ estimated
cwrn  RN  VSS 10f      $ estimated
cwap  AP  VSS 20f      $ estimated
cwan  AN  VSS 20f      $ estimated
cwgp  LGP VSS 10f      $ estimated
cwgn  LGN VSS 10f      $ estimated

.ends int1
