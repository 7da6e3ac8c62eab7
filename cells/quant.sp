* ------------------------------------------------------------------------------
* quant.sp  preamp, regenerative latch, output latch, DAC select
* ------------------------------------------------------------------------------
.subckt quant VDD VSS INP INN PH1 PH2 IBIAS D DB DP DPB DN DNB

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMP_REF   IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2     ; gm/ID 8 at 10 uA, L 1 for matching
XMP_MIR   nbias IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1     ; half of the reference, 5 uA
XMN_DIO   nbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1     ; gm/ID 13, VDSsat 0.15 V
XMN_TL1   tail  nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1     ; tail 4 x 5 uA
XMN_TL2   tail  nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN_TL3   tail  nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN_TL4   tail  nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------

* input pair: gm/ID 20 at 10 uA, 4 um2 for 2.8 mV sigma, 26 fF input
XMN_INP   pan   INP   tail  VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMN_INN   pap   INN   tail  VSS sg13_lv_nmos w=8u l=0.5u ng=4

* loads: three diode units against two cross-coupled units, gain about 6
XMP_DN1   pan   pan   VDD VDD sg13_lv_pmos w=2u l=1u ng=1   ; 2 uA a unit, gm/ID 11, L 1 for matching
XMP_DN2   pan   pan   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP_DN3   pan   pan   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP_XN1   pan   pap   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP_XN2   pan   pap   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP_DP1   pap   pap   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP_DP2   pap   pap   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP_DP3   pap   pap   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP_XP1   pap   pan   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP_XP2   pap   pan   VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------

* lclk rises with PH2 and falls a few ns after it. The output latch is written
* only while PH2 is high, so writing has stopped before the reset moves ln and lp.
XMP_P2N   ph2n  PH2   VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_P2N   ph2n  PH2   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PH2 delayed on its falling edge alone
XMP_DLY   dly   ph2n  VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_DLY   dly   ph2n  VSS   VSS sg13_lv_nmos w=0.5u l=2u    ng=1  ; L 2, weak pull-down for a slow fall
XC_DLY    dly   VSS   cap_cmim w=10u l=10u                         ; 150 fF, 1.8 ns at ff_cold, 3.1 ns at tt

* lclk = PH2 OR dly
XMP_LKA   lcks  PH2   VDD   VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; series pair
XMP_LKB   lckb  dly   lcks  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_LKA   lckb  PH2   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN_LKB   lckb  dly   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP_LCK   lclk  lckb  VDD   VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; drives tail and four reset gates
XMN_LCK   lclk  lckb  VSS   VSS sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Regenerative latch, reset while lclk is low
* ------------------------------------------------------------------------------
XMN_LT    ltail lclk  VSS   VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN_LIP   xn    pap   ltail VSS sg13_lv_nmos w=4u l=0.25u ng=2  ; area 1 um2, low Vth at ss_cold
XMN_LIN   xp    pan   ltail VSS sg13_lv_nmos w=4u l=0.25u ng=2

* cross-coupled inverters
XMN_CN    ln    lp    xn    VSS sg13_lv_nmos w=2u l=0.25u ng=1  ; L 0.25 for matching
XMP_CN    ln    lp    VDD   VDD sg13_lv_pmos w=2u l=0.25u ng=1
XMN_CP    lp    ln    xp    VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMP_CP    lp    ln    VDD   VDD sg13_lv_pmos w=2u l=0.25u ng=1

* reset to VDD
XMP_RN    ln    lclk  VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_RP    lp    lclk  VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_RXN   xn    lclk  VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_RXP   xp    lclk  VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* Tail held at VDD while reset: the input pair is off through phase 1, and
* ltail is never left floating.
XMP_RT    ltail lclk  VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output latch, set-reset written only while PH2 is high
* ------------------------------------------------------------------------------

* Skewed for a trip point near 0.5 V (0.47 to 0.53 V over corners), below
* where ln and lp fall together before the latch resolves, so that set and rst
* are not asserted together.
XMP_SET   set   ln    VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; 1:4 against the NMOS
XMN_SET   set   ln    VSS   VSS sg13_lv_nmos w=2u   l=0.13u ng=1
XMP_RST   rst   lp    VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_RST   rst   lp    VSS   VSS sg13_lv_nmos w=2u   l=0.13u ng=1

* q = NOT((rst AND PH2) OR qb)
XMN_QA    q     rst   qa    VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; series pair, twice the keeper
XMN_QE    qa    PH2   VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN_QB    q     qb    VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP_QA    qs    rst   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP_QE    qs    PH2   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP_QB    q     qb    qs    VDD sg13_lv_pmos w=2u l=0.13u ng=1

* qb = NOT((set AND PH2) OR q)
XMN_QBA   qb    set   qba   VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN_QBE   qba   PH2   VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN_QBB   qb    q     VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP_QBA   qbs   set   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP_QBE   qbs   PH2   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP_QBB   qb    q     qbs   VDD sg13_lv_pmos w=2u l=0.13u ng=1

* output buffers
XMP_D     D     qb    VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN_D     D     qb    VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP_DB    DB    q     VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN_DB    DB    q     VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* DAC select, DP = PH1 AND D, DN = PH1 AND DB
* ------------------------------------------------------------------------------
XMP_SPA   DPB   PH1   VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP_SPB   DPB   q     VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN_SPA   DPB   PH1   sps   VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; series pair, 50 fF load
XMN_SPB   sps   q     VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP_SP    DP    DPB   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN_SP    DP    DPB   VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1

XMP_SNA   DNB   PH1   VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP_SNB   DNB   qb    VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN_SNA   DNB   PH1   sns   VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN_SNB   sns   qb    VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP_SN    DN    DNB   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN_SN    DN    DNB   VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wiring, estimated
* ------------------------------------------------------------------------------
C_PAN  pan  VSS 2f
C_PAP  pap  VSS 2f
C_LN   ln   VSS 1f
C_LP   lp   VSS 1f
C_Q    q    VSS 2f
C_QB   qb   VSS 2f
C_TAIL tail VSS 1f
C_P2N  ph2n VSS 1f
C_LCKB lckb VSS 1f
C_LCK  lclk VSS 2f

.ends quant
