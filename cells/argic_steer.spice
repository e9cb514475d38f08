* ------------------------------------------------------------------------------------------------
* argic_steer.spice   make-before-break input steering
* ------------------------------------------------------------------------------------------------
* Reset reaches this block as P1 = P2 = 0, which sends the input to both nodes.
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_steer IIN NP NN P1 P1B P2 P2B VDD VSS

* ---- switches ----------------------------------------------------------------------------------
* to NP while P2 is low, CMOS halves W=1 without dummies
XSPN IIN P2B NP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP IIN P2  NP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* to NN while P1 is low
XSNN IIN P1B NN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP IIN P1  NN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load estimate
CWIN IIN VSS 20f
.ends argic_steer
