* ARGIC test case session_source_loop.sp
* ---------------------------------------------------------------------------------------------------------
* tests/cases/session_source_loop.sp: a deck that loads but can't be solved
* ---------------------------------------------------------------------------------------------------------
* ARGIC test fixture for argic.ngspice: a deck that loads but can't be solved (two voltage sources in
* parallel), so every run fails with a singular matrix and "timestep too small".
V1 a 0 DC 1
V2 a 0 DC 2
R1 a 0 1k
.end
