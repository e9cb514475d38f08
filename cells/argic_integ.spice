* argic_integ: the differential switched-current integrator of ARGIC: the memory core and the input
* steering. A and B cells of one side share the side's summing node: NP = NAP = NBP, NN = NAN = NBN.
* Per clock: s[n+1] = rho s[n] + 2 (i_in + i_trim) - 2 I_FB y[n] + e_os (the DAC joins at NP, NN).
* Leaves only (argic_sicore, argic_steer); the level above argic_top adds the rest.
.subckt argic_integ IIN NP NN P1 P1B P2 P2B P1A P1AB P2A P2AB VBP VBPC VBN VBNC VDD VSS
XCORE NP NP NN NN P1A P1AB P2A P2AB P2 P2B VBP VBPC VBN VBNC VDD VSS argic_sicore
XSTEER IIN NP NN P1 P1B P2 P2B VDD VSS argic_steer
.ends argic_integ
