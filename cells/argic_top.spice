* argic_top: the ARGIC macro, a switched-current coulomb-counter front end: a signed input current on
* IIN (+-0.25 uA full scale) becomes the bitstream BS (1 = the integrator state is positive; the mean of
* 2 BS - 1 is the input in units of FS). Leaves only; no device of its own.
* Pins: VDD VSS; IREF (1.0 uA into the pin, from outside); IIN (input current, into the pin); CLK
* (32.768 kHz); RSTN (active low, asynchronous); FBEN (1 = closed loop; 0 = open loop for the trim: DAC
* parked, half-LSB trim cell on); T0..T5 (trim code, T5 the MSB); BS (comparator bit, CMOS level).
* Internal nets: VBN is the IREF pin itself (the bias's diode gate); RSTI is the reset released by the
* clock generator in a gap; Y of the comparator is BS.
.subckt argic_top VDD VSS IREF IIN CLK RSTN FBEN T0 T1 T2 T3 T4 T5 BS
XBIAS IREF VBP VBPC VBNC VDD VSS argic_bias
XCLK CLK RSTN P1 P1B P1A P1AB P2 P2B P2A P2AB RSTI VDD VSS argic_clkgen
XINT IIN NP NN P1 P1B P2 P2B P1A P1AB P2A P2AB VBP VBPC IREF VBNC VDD VSS argic_integ
XCMP NP NN P1A P1AB P1 RSTI BS YB VDD VSS argic_cmp
XDAC BS YB FBEN RSTI P1 P1B P2 P2B NP NN IREF VBNC VDD VSS argic_fbdac
XTRIM T0 T1 T2 T3 T4 T5 FBEN IIN IREF VBNC VDD VSS argic_trimdac
.ends argic_top
