* ARGIC test case trim_device.sp
* ---------------------------------------------------------------------------------------------------------
* tests/cases/trim_device.sp: a behavioural stand-in for the trim reading
* ---------------------------------------------------------------------------------------------------------
* ARGIC test fixture for argic.trim over argic.ngspice: a behavioural stand-in for the macro's open-loop trim
* reading (a test fixture, not the macro).  The integrator is a 1 pF capacitor fed from 1 us on by
*   itot = iin + eos + (code - 32) x 2 nA - (1 - fben) x 1 nA       (the half-LSB sink while FBEN is low)
* and bs is a comparator on its voltage, 0 to vdd, that reads mid-rail only within ~1 mV of zero, i.e. when
* |itot| is below ~2 pA over 16 clocks: eos = 1n with code 32 is such a garbled reading.
.param vdd=1.8
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0
.param fben=1 iin=0
.param eos=0
.param code={t0 + 2*t1 + 4*t2 + 8*t3 + 16*t4 + 32*t5}
.param itot={iin + eos + (code - 32)*2n - (1 - fben)*1n}
.temp 27
* current into integ, from 1 us on (zero at the operating point, so each run starts from 0 V)
I1 0 integ PULSE(0 {itot} 1u 10n 10n 1 2)
C1 integ 0 1p
R1 integ 0 1e15
Bbs bs 0 V = {vdd}/2*(1 + tanh(v(integ)/1m))
.end
