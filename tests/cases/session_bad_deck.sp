* ARGIC test case session_bad_deck.sp
* ---------------------------------------------------------------------------------------------------------
* tests/cases/session_bad_deck.sp: a deck that does not load
* ---------------------------------------------------------------------------------------------------------
* ARGIC test fixture for argic.ngspice: a deck that does not load (an unknown subcircuit).
X1 a 0 no_such_cell
R1 a 0 1k
.end
