* ARGIC test case session_rc.sp
* ---------------------------------------------------------------------------------------------------------
* tests/cases/session_rc.sp: an RC divider that follows a parameter
* ---------------------------------------------------------------------------------------------------------
* ARGIC test fixture for argic.ngspice: an RC divider whose output follows .param rtop and the temperature
* (not a circuit of the macro).  The input steps from 0 to 1 V at 1 us; v(out) settles (tau <= 0.75 us) to
* rbot/(rtop + rbot): 0.5 at rtop = 1k and 27 C.  rbot has a temperature coefficient of 1 %/C, so at 85 C it is
* 1.58k and v(out) = 0.6124.  Runs of 20 us end settled.
.param rtop=1k
.temp 27
V1 in 0 DC 0 PULSE(0 1 1u 10n 10n 1 2)
R1 in out {rtop}
R2 out 0 1k tc1=0.01
C1 out 0 1n
.end
