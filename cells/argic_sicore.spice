* argic_sicore: placeholder, replaced by the block design
.subckt argic_sicore NAP NBP NAN NBN P1A P1AB P2A P2AB P2 P2B VBP VBPC VBN VBNC VDD VSS
.ends argic_sicore
