* argic_clkgen: placeholder, replaced by the block design
.subckt argic_clkgen CLK RSTN P1 P1B P1A P1AB P2 P2B P2A P2AB RSTI VDD VSS
.ends argic_clkgen
