* argic_fbdac: placeholder, replaced by the block design
.subckt argic_fbdac Y YB FBEN RSTN P1 P1B P2 P2B NP NN VBN VBNC VDD VSS
.ends argic_fbdac
