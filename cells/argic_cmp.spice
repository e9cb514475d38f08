* ------------------------------------------------------------------------------------------------
* argic_cmp.spice   sample-then-latch comparator on the summing nodes
* ------------------------------------------------------------------------------------------------
* The StrongARM regenerates only while EN = NOR(P1, P1A) is high, so never while the sampling gates are
* closed, and no decision-dependent charge reaches NP or NN.
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_cmp NP NN P1A P1AB P1 RSTN Y YB VDD VSS

* ---- sampling gates ----------------------------------------------------------------------------
* W=0.84, the least whose half-size dummy can be drawn
XSNP SP P1A  NP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPP SP P1AB NP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies
XDNP SP P1AB SP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPP SP P1A  SP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W=0.84, the least whose half-size dummy can be drawn
XSNN SN P1A  NN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPN SN P1AB NN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies
XDNN SN P1AB SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPN SN P1A  SN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- StrongARM latch ---------------------------------------------------------------------------
* input pair, 4 um^2 each for matching, NMOS for a 0.40 V common mode
XM1  DM  SP TL  VSS sky130_fd_pr__nfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
XM2  DP  SN TL  VSS sky130_fd_pr__nfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
* hold capacitors, ~120 fF of PMOS in accumulation
* Between decisions the tail floats up to Vcm - Vt, and the pair's inversion charge then comes from the
* held gates. Without these the gates fell to threshold and the latch took microseconds to decide.
XC1  VSS SP VSS VSS sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XC2  VSS SN VSS VSS sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
* tail, 2 um pulls TL down within 1 ns
XM7  TL  EN VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
* cross-coupled pair, L=0.3 for matching
XM3  OM  OP DM  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
XM4  OP  OM DP  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
XM5  OM  OP VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
XM6  OP  OM VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
* precharge, L=0.3 for low leakage at ff_hot
XM9  OM  EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM10 OP  EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM11 DM  EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM12 DP  EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---- enable ------------------------------------------------------------------------------------
* EN = NOR(P1, P1A), PMOS L=0.3 for leakage
XEP1 EA P1A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEP2 EN P1  EA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN1 EN P1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2 EN P1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output buffers ----------------------------------------------------------------------------
* S = not OM, R = not OP, equal loads on OM and OP
* The trip point sits well below the common-mode dip (weak PMOS, L=1), so the buffers wait for the latch
* to resolve. At L=0.5 the PMOS conducted in the dip at ss_cold and left 3 to 5 uV of hysteresis.
XBSN S OM VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XBSP S OM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBRN R OP VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XBRP R OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- SR latch ----------------------------------------------------------------------------------
* YB = not((S + Y) . RSTN), PMOS L=0.3 leak pA at ff_hot
XBP1 BA S    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBP2 YB Y    BA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBP3 YB RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN1 YB S    BC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 YB Y    BC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN3 BC RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Y = not((R + YB) . 1), third NMOS tied on for equal loads
XYP1 YA R    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYP2 Y  YB   YA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYN1 Y  R    YC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYN2 Y  YB   YC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYN3 YC VDD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends argic_cmp
