* argic_trimdac: placeholder, replaced by the block design
.subckt argic_trimdac T0 T1 T2 T3 T4 T5 FBEN OUT VBP VBPC VBN VBNC VDD VSS
.ends argic_trimdac
