* argic_cmp: placeholder, replaced by the block design
.subckt argic_cmp NP NN P1A P1AB P1 RSTN Y YB VDD VSS
.ends argic_cmp
