* argic_clkgen: non-overlapping clock phases and synchronised reset (ARGIC, SKY130, 1.62 to 1.98 V)
*
* Phases: P1A = ck . not(P2 late) + reset, P2A = not ck . not(P1 late) + reset (AOI21 gates a1n, a2n).
*   Each advanced phase runs through a delay line (long-channel inverter into a MOS capacitor, then an
*   inverter) that makes its late phase, so P1 follows P1A by one line delay on both edges: P1A falls a
*   line delay (10 to 14 ns) before P1, and the other phase starts only after the late phase has fallen
*   (gap = AOI + line + NOR, 12 to 26 ns). P1 = y1 . g, P2 = y2 . g (NOR2 of y1b or y2b and gn).
* Reset: RSTN low clears (asynchronously, no clock needed) a falling-edge flip-flop made of two
*   set/clear latches with D = 1: master m = RSTN.(ck + m), slave RSTI = RSTN.(m.ckb + RSTI).
*   rb = not RSTI forces P1A, P2A high and clears the gate latch g, so P1, P2 fall at once. Both lines
*   then read "late phase high", which holds both AOI gates off: at release (RSTI rises on the first
*   CLK fall after RSTN has risen and CLK has been high) P1A and P2A fall, the lines fall one delay
*   later, then P2A rises and P2 follows: the release is an ordinary end of a P1 phase. g sets only
*   once both lines read low (y1b . y2b), so neither late phase glitches while the lines unwind.
* Outputs: each complement is its true output through one inverter with a sharp input (0.2 to 0.4 ns).
* Static CMOS only; no path from VDD to VSS at rest. 78 devices.
* Devices: W/L in um; junctions ad=as=0.29*W um2, pd=ps=2*(W+0.29) um. Logic at L = 0.18: at 0.15 the
*   kit's leakage (DIBL) made 0.19 uA at ff_hot against 0.06 uA at 0.18. The drivers of the 30 fF
*   outputs are 0.84/1.68 (series PMOS of the NOR 2.52 each).
.subckt argic_clkgen CLK RSTN P1 P1B P1A P1AB P2 P2B P2A P2AB RSTI VDD VSS

* ---- clock input: Schmitt trigger CLK -> ckb (sharp whatever the pad edge), then ck = not ckb.
*      With two plain inverters ckb was still 0.38 V when m rose at a CLK rise (ff_hot): the slave's
*      m.ckb path half on. With the Schmitt ckb is 0.05 V by then.
XMi1n ckb CLK sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2n sn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3n VDD ckb sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p ckb CLK sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p sp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3p VSS ckb sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- reset flip-flop, master latch: mb = not(RSTN.(ck + m)) ; sets while CLK is high, RSTN high
XMm1n mb RSTN mx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2n mx ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm3n mx m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm1p mb RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2p mb ck my VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm3p my m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4n m mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4p m mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- slave latch: rb = not(RSTN.(m.ckb + RSTI)) ; sets when CLK falls after the master has set
XMs1n rb RSTN sx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2n sx m sy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3n sy ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4n sx RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p rb RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2p rb RSTI sz VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3p sz m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4p sz ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RSTI driver: 20 fF of macro wiring plus the internal gates
XMs5n RSTI rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs5p RSTI rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- advanced phase 1: a1n = not(ck.y2b + rb) ; drives only the delay line and the P1A driver, so
*      its slow edge (the line's long gates) delays P1A past the fall of P2 without skewing P1A/P1AB.
*      The series NMOS are L = 1 so P1A rises >= 1.1 ns after P2 falls (0.2 ns with L = 0.15).
XMa1n a1n ck a1x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2n a1x y2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa3n a1n rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa1p a1n rb a1y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa2p a1y ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa3p a1y y2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* P1A driver, then P1AB from P1A: the pair crosses one sharp-input inverter delay apart (30 fF each)
XMa4n P1A a1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa4p P1A a1n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMa5n P1AB P1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa5p P1AB P1A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- advanced phase 2: a2n = not(ckb.y1b + rb)
XMb1n a2n ckb b1x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2n b1x y1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb3n a2n rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1p a2n rb b1y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2p b1y ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb3p b1y y1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4n P2A a2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4p P2A a2n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb5n P2AB P2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb5p P2AB P2A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- delay line 1: a1n -> d1 (long-channel inverter into a MOS capacitor) -> y1b = not(P1 late)
*      N 0.42/4 discharges d1 (about 130 fF: the 4x4 NMOS capacitor in inversion) in ~10 ns at tt, P
*      0.42/2 charges it (sets the gap). A large capacitor with moderate L keeps the long gates' Miller
*      kick on d1 small: d1 stays within -0.19 V .. VDD+0.05 V (it reached -0.5 V with 0.42/6 into 3x3).
XMd1n d1 a1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1p d1 a1n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1c VSS d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2n y1b d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2p y1b d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- delay line 2: a2n -> d2 -> y2b = not(P2 late)
XMe1n d2 a2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1p d2 a2n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1c VSS d2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMe2n y2b d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p y2b d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- late-phase gate latch: gn = not(RSTI.(g + y1b.y2b)), g = not gn ; cleared by reset, set once
*      both lines read low after the release
XMg1n gn RSTI gx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2n gx g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3n gx y1b gy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4n gy y2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1p gn RSTI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2p gn g gz VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3p gz y1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4p gz y2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5n g gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5p g gn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- late phase 1: P1 = not(y1b + gn) ; 30 fF load, series PMOS 2.52 each; P1B = not P1
XMp1n P1 y1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2n P1 gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1p P1 y1b p1y VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMp2p p1y gn VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMp3n P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3p P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- late phase 2: P2 = not(y2b + gn)
XMq1n P2 y2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq2n P2 gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1p P2 y2b q1y VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMq2p q1y gn VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMq3n P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq3p P2B P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends argic_clkgen
