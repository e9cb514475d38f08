* ------------------------------------------------------------------------------------------------
* argic_integ.spice   differential switched-current integrator
* ------------------------------------------------------------------------------------------------
* A and B cells of one side share the side's summing node: NP = NAP = NBP, NN = NAN = NBN.
.subckt argic_integ IIN NP NN P1 P1B P2 P2B P1A P1AB P2A P2AB VBP VBPC VBN VBNC VDD VSS
XCORE  NP  NP NN NN P1A P1AB P2A P2AB P2  P2B VBP VBPC VBN VBNC VDD VSS argic_sicore
XSTEER IIN NP NN P1 P1B P2   P2B VDD  VSS argic_steer
.ends argic_integ
