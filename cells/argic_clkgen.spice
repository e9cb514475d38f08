* ------------------------------------------------------------------------------------------------
* argic_clkgen.spice   non-overlapping phases and reset release
* ------------------------------------------------------------------------------------------------
* Each advanced phase runs through a delay line that makes its late phase, so P1A falls one line delay
* before P1, and a phase starts only after the other late phase has fallen. Reset forces P1A and P2A
* high and both late phases low, and is released on a CLK fall as an ordinary end of phase 1.
* Logic at L=0.18: at L=0.15 the kit's leakage gave 0.19 uA at ff_hot.
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_clkgen CLK RSTN P1 P1B P1A P1AB P2 P2B P2A P2AB RSTI VDD VSS

* ---- clock input -------------------------------------------------------------------------------
* Schmitt trigger, ckb sharp whatever the pad edge
* With two plain inverters ckb was still 0.38 V when the master set at a CLK rise (ff_hot).
XMi1n ckb CLK sn  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2n sn  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3n VDD ckb sn  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p ckb CLK sp  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p sp  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3p VSS ckb sp  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4n ck  ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4p ck  ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- reset flip-flop ---------------------------------------------------------------------------
* master: mb = not(RSTN.(ck + m))
XMm1n mb   RSTN mx  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2n mx   ck   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm3n mx   m    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm1p mb   RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2p mb   ck   my  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm3p my   m    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4n m    mb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4p m    mb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: rb = not(RSTN.(m.ckb + RSTI))
XMs1n rb   RSTN sx  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2n sx   m    sy  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3n sy   ckb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4n sx   RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p rb   RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2p rb   RSTI sz  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3p sz   m    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4p sz   ckb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RSTI driver, 20 fF of wiring
XMs5n RSTI rb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs5p RSTI rb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- advanced phase 1 --------------------------------------------------------------------------
* a1n = not(ck.y2b + rb), series NMOS L=1 for a 1.1 ns lead after P2
XMa1n a1n  ck  a1x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2n a1x  y2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa3n a1n  rb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa1p a1n  rb  a1y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa2p a1y  ck  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa3p a1y  y2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* P1A and P1AB drivers, 30 fF each
XMa4n P1A  a1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa4p P1A  a1n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMa5n P1AB P1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa5p P1AB P1A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- advanced phase 2 --------------------------------------------------------------------------
* a2n = not(ckb.y1b + rb)
XMb1n a2n  ckb b1x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2n b1x  y1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb3n a2n  rb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1p a2n  rb  b1y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2p b1y  ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb3p b1y  y1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* P2A and P2AB drivers
XMb4n P2A  a2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4p P2A  a2n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb5n P2AB P2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb5p P2AB P2A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- delay lines -------------------------------------------------------------------------------
* line 1: N 0.42/4 sets the delay, P 0.42/2 the gap
* The 4x4 capacitor keeps the long gates' Miller kick on d1 within -0.19 V and VDD + 0.05 V.
XMd1n d1  a1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1p d1  a1n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1c VSS d1  VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMd2n y1b d1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2p y1b d1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line 2
XMe1n d2  a2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1p d2  a2n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1c VSS d2  VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMe2n y2b d2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p y2b d2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- late phases -------------------------------------------------------------------------------
* gate latch, set once both lines read low after release
XMg1n gn  RSTI gx  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2n gx  g    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3n gx  y1b  gy  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4n gy  y2b  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1p gn  RSTI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2p gn  g    gz  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3p gz  y1b  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4p gz  y2b  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5n g   gn   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5p g   gn   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P1 = not(y1b + gn), series PMOS 2.52 for 30 fF
XMp1n P1  y1b  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2n P1  gn   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1p P1  y1b  p1y VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMp2p p1y gn   VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMp3n P1B P1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3p P1B P1   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* P2 = not(y2b + gn)
XMq1n P2  y2b  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq2n P2  gn   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1p P2  y2b  q1y VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMq2p q1y gn   VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMq3n P2B P2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq3p P2B P2   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends argic_clkgen
