* argic_steer: placeholder, replaced by the block design
.subckt argic_steer IIN NP NN P1 P1B P2 P2B VDD VSS
.ends argic_steer
