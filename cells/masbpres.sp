* ------------------------------------------------------------------------------
* masbpres.sp  bandpass delta-sigma modulator top level
* ------------------------------------------------------------------------------
* Parent of int1, int2 and the leaf cells, so benches .include it with int1.sp
* and int2.sp. DOUT is the output latch of the quantizer itself.

.subckt masbpres VDD VSS INP INN VREFP VREFN VCM VCMI IBIAS CLK
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT

* clocks and bias
xclk  VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB clkgen
xbias VDD VSS IBIAS IOTA1 IOTA2 IQUANT bias

* resonator
xint1 VDD VSS INP INN VREFP VREFN VCM VCMI IOTA1
+     PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DP DPB DN DNB BP BN
+     TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AP AN int1
xint2 VDD VSS AP AN VCM VCMI IOTA2
+     PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB BP BN int2

* quantizer and DAC select
xq    VDD VSS BP BN PH1 PH2 IQUANT DOUT DB DP DPB DN DNB quant

.ends masbpres
