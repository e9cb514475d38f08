* ARGIC test case session_mismatch.sp
* ---------------------------------------------------------------------------------------------------------
* tests/cases/session_mismatch.sp: one mismatch draw at a fixed seed
* ---------------------------------------------------------------------------------------------------------
* ARGIC test fixture for argic.ngspice: one mismatch draw (agauss, fixed seed) on a divider, to show that
* alterparam and reset keep the draw within a session.  Nominal v(out) = 0.5; the draw moves it by ~2.5 %.
.option seed=7
.param rtop=1k
.param dr=agauss(0, 100, 1)
.temp 27
V1 in 0 DC 1
R1 in out {rtop + dr}
R2 out 0 1k
C1 out 0 1n
.end
