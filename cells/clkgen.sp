* ------------------------------------------------------------------------------
* clkgen.sp  non-overlapping two-phase clock generator
* ------------------------------------------------------------------------------
.subckt clkgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB

* ------------------------------------------------------------------------------
* Clock input buffer
* ------------------------------------------------------------------------------
XMP_CKB   ckb   CLK   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1   ; small, CLK source is 100 ohm
XMN_CKB   ckb   CLK   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP_CK    ck    ckb   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_CK    ck    ckb   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 1 chain
* ------------------------------------------------------------------------------

* sense phase 2 off at the loaded outputs
XMP_S2    ph2lo PH2   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_S2    ph2lo PH2   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate: ck, PH2B high, PH2 low
XMP_G1A   g1    ck    VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMP_G1B   g1    PH2B  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMP_G1C   g1    ph2lo VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_G1A   g1    ck    g1a VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series
XMN_G1B   g1a   PH2B  g1b VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMN_G1C   g1b   ph2lo VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

XMP_E1    e1    g1    VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_E1    e1    g1    VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1

* delay: sets the early lead and the non-overlap
XMP_D1A   d1a   e1    VDD VDD sg13_lv_pmos w=1u   l=1u    ng=1  ; weak into 120 fF, 4 ns non-overlap at ff_cold
XMN_D1A   d1a   e1    VSS VSS sg13_lv_nmos w=0.5u l=1u    ng=1
XC_D1A    d1a   VSS   cap_cmim w=9u l=9u
XMP_D1B   l1    d1a   VDD VDD sg13_lv_pmos w=1u   l=1u    ng=1
XMN_D1B   l1    d1a   VSS VSS sg13_lv_nmos w=0.5u l=1u    ng=1
XC_D1B    l1    VSS   cap_cmim w=9u l=9u

* late phase drivers, 0.5 pF each
XMP_L1N   l1n   l1    VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_L1N   l1n   l1    VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMP_L1P   l1p   l1n   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_L1P   l1p   l1n   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMP_PH1   PH1   l1n   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=4  ; 1 ns edges into 0.5 pF at ss_cold
XMN_PH1   PH1   l1n   VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=2
XMP_PH1B  PH1B  l1p   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=4
XMN_PH1B  PH1B  l1p   VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=2

* early phase: falls with e1, rises after the late phase
XMP_NE1A  ne1   e1    VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMP_NE1B  ne1   l1p   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_NE1A  ne1   e1    ne1s VSS sg13_lv_nmos w=1u  l=0.13u ng=1
XMN_NE1B  ne1s  l1p   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMP_NE1I  ne1i  ne1   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_NE1I  ne1i  ne1   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMP_PH1E  PH1E  ne1   VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2  ; 0.3 pF
XMN_PH1E  PH1E  ne1   VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1
XMP_PH1EB PH1EB ne1i  VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMN_PH1EB PH1EB ne1i  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 2 chain
* ------------------------------------------------------------------------------
XMP_S1    ph1lo PH1   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_S1    ph1lo PH1   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

XMP_G2A   g2    ckb   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMP_G2B   g2    PH1B  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMP_G2C   g2    ph1lo VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_G2A   g2    ckb   g2a VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMN_G2B   g2a   PH1B  g2b VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMN_G2C   g2b   ph1lo VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

XMP_E2    e2    g2    VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_E2    e2    g2    VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1

XMP_D2A   d2a   e2    VDD VDD sg13_lv_pmos w=1u   l=1u    ng=1
XMN_D2A   d2a   e2    VSS VSS sg13_lv_nmos w=0.5u l=1u    ng=1
XC_D2A    d2a   VSS   cap_cmim w=9u l=9u
XMP_D2B   l2    d2a   VDD VDD sg13_lv_pmos w=1u   l=1u    ng=1
XMN_D2B   l2    d2a   VSS VSS sg13_lv_nmos w=0.5u l=1u    ng=1
XC_D2B    l2    VSS   cap_cmim w=9u l=9u

XMP_L2N   l2n   l2    VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_L2N   l2n   l2    VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMP_L2P   l2p   l2n   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_L2P   l2p   l2n   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMP_PH2   PH2   l2n   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=4
XMN_PH2   PH2   l2n   VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=2
XMP_PH2B  PH2B  l2p   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=4
XMN_PH2B  PH2B  l2p   VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=2

XMP_NE2A  ne2   e2    VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMP_NE2B  ne2   l2p   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN_NE2A  ne2   e2    ne2s VSS sg13_lv_nmos w=1u  l=0.13u ng=1
XMN_NE2B  ne2s  l2p   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMP_NE2I  ne2i  ne2   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMN_NE2I  ne2i  ne2   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMP_PH2E  PH2E  ne2   VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMN_PH2E  PH2E  ne2   VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1
XMP_PH2EB PH2EB ne2i  VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMN_PH2EB PH2EB ne2i  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wiring, estimated
* ------------------------------------------------------------------------------
C_G1   g1   VSS 2f
C_G2   g2   VSS 2f
C_E1   e1   VSS 2f
C_E2   e2   VSS 2f
C_L1N  l1n  VSS 3f
C_L1P  l1p  VSS 3f
C_L2N  l2n  VSS 3f
C_L2P  l2p  VSS 3f
C_NE1  ne1  VSS 3f
C_NE2  ne2  VSS 3f

.ends clkgen
