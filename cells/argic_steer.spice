* argic_steer: input steering of ARGIC. IIN (input plus trim current, a high-impedance source) goes to
* NP while P2 is low and to NN while P1 is low: NP on phase 1, NN on phase 2, both in the gaps and in
* reset (the clock generator holds P1 and P2 low in reset), never neither (make-before-break).
* Over a clock the input adds 2 i to s = a+ - a- and nothing to the common mode.
* Port list: the architecture's RSTN is not needed here (reset reaches this block as P1 = P2 = 0).
* Switches: CMOS transmission gates W=1 L=0.15 (both halves, R6; 0.3 to 1 Mohm at ss_cold around
* 0.85 V is harmless here: the steered current only has to reach a tracking node within ~15 us).
* No dummies: at each switch's edge the memory gates are already open (advanced phases), so its charge
* lands on a node whose cell is not holding; the held sample never sees it.
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_steer IIN NP NN P1 P1B P2 P2B VDD VSS
* to NP while P2 is low
XSPN IIN P2B NP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP IIN P2 NP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* to NN while P1 is low
XSNN IIN P1B NN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP IIN P1 NN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load estimate on the input net
CWIN IIN VSS 20f
.ends argic_steer
