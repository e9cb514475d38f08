* argic_bias: placeholder, replaced by the block design
.subckt argic_bias IREF VBP VBPC VBN VBNC VDD VSS
.ends argic_bias
