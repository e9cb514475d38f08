* ------------------------------------------------------------------------------------------------
* argic_top.spice   ARGIC macro, leaves only
* ------------------------------------------------------------------------------------------------
* VBN is the IREF pin itself. RSTI is the reset released by the clock generator in a gap, and the
* comparator's Y is BS. argic_dem picks the bias's diode unit that sinks for the DAC at DACD.
.subckt argic_top VDD VSS IREF IIN CLK RSTN FBEN T0 T1 T2 T3 T4 T5 BS
XBIAS IREF VBP  VBPC VBNC DACD R0  R1   R2  R0B R1B  R2B VDD VSS  argic_bias
XDEM  BS   RSTI P1A  P1AB P2A  P2AB R0  R1   R2  R0B  R1B R2B VDD  VSS  argic_dem
XCLK  CLK  RSTN P1   P1B  P1A P1AB P2   P2B P2A  P2AB RSTI VDD  VSS  argic_clkgen
XINT  IIN  NP   NN   P1   P1B P2   P2B  P1A P1AB P2A  P2AB VBP  VBPC IREF VBNC VDD VSS argic_integ
XCMP  NP   NN   P1A  P1AB P1  RSTI BS   YB  VDD  VSS  argic_cmp
XDAC  BS   YB   FBEN RSTI P1  P1B  P2   P2B NP   NN   DACD VBNC VDD  VSS  argic_fbdac
XTRIM T0   T1   T2   T3   T4  T5   FBEN IIN IREF VBNC VDD  VSS  argic_trimdac
.ends argic_top
