* ------------------------------------------------------------------------------------------------
* argic_dem.spice   rotation pointers of the feedback DAC unit
* ------------------------------------------------------------------------------------------------
* Two five-step Johnson counters, U for up decisions and D for down, share one master latch: the
* master takes the next state of the pointer in use while P2A is high, and that pointer's slaves take
* it while P1A is high, so a pointer steps in the gap after P2 falls and only for its own decision.
* R = Y ? U : D. Y may settle inside phase 2; only R follows it then. RSTN low sets both to 111, which
* decodes and steps as 011. Static latches, feedback clocked off while open: a weak L=4 feedback held the
* master against its input at ss_cold. They hold through any clock at ff_hot.
* Logic NMOS L=0.18, PMOS L=0.3 for leakage at ff_hot (argic_cmp, argic_clkgen).
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_dem Y RSTN P1A P1AB P2A P2AB R0 R1 R2 R0B R1B R2B VDD VSS

* ---- decision buffer ---------------------------------------------------------------------------
* one gate load on the comparator's Y
XYAP yn   Y    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYAN yn   Y    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYBP yp   yn   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYBN yp   yn   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- slave enables -----------------------------------------------------------------------------
* eub = not(P1A.Y), eu its inverse: U's slaves open in phase 1 after an up decision
XEU1P eub  P1A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEU2P eub  yp   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEU1N eub  P1A  eux VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEU2N eux  yp   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEU3P eu   eub  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEU3N eu   eub  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* edb = not(P1A.not Y), ed its inverse: D's slaves
XED1P edb  P1A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XED2P edb  yn   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XED1N edb  P1A  edx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XED2N edx  yn   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XED3P ed   edb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XED3N ed   edb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- next state --------------------------------------------------------------------------------
* Johnson step: R0 <- not(R1 + R2), R1 <- R0, R2 <- R1
XNX1P nx   R1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNX2P n0   R2   nx  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNX1N n0   R1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX2N n0   R2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- master latch, open on P2A -----------------------------------------------------------------
* input gates, output inverter, feedback clocked off while open
XM0N m0   P2A  n0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0P m0   P2AB n0  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0IP mo0 m0   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM0IN mo0 m0   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0FP m0   mo0  mf0p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0GP mf0p P2A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0FN m0   mo0  mf0n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0GN mf0n P2AB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1N m1   P2A  R0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1P m1   P2AB R0  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1IP mo1 m1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1IN mo1 m1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1FP m1   mo1  mf1p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1GP mf1p P2A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1FN m1   mo1  mf1n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1GN mf1n P2AB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2N m2   P2A  R1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2P m2   P2AB R1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2IP mo2 m2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2IN mo2 m2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2FP m2   mo2  mf2p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2GP mf2p P2A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2FN m2   mo2  mf2n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2GN mf2n P2AB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- U pointer, slaves open on P1A after an up decision ----------------------------------------
* input gates, NAND with RSTN (reset 1), feedback clocked off while open
XU0N u0   eu   mo0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0P u0   eub  mo0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0AP uq0 u0   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU0BP uq0 RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU0AN uq0 u0   ux0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0BN ux0 RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0FP u0   uq0  uf0p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0GP uf0p eu   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0FN u0   uq0  uf0n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0GN uf0n eub  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1N u1   eu   mo1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1P u1   eub  mo1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1AP uq1 u1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU1BP uq1 RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU1AN uq1 u1   ux1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1BN ux1 RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1FP u1   uq1  uf1p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1GP uf1p eu   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1FN u1   uq1  uf1n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1GN uf1n eub  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2N u2   eu   mo2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2P u2   eub  mo2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2AP uq2 u2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU2BP uq2 RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU2AN uq2 u2   ux2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2BN ux2 RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2FP u2   uq2  uf2p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2GP uf2p eu   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2FN u2   uq2  uf2n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2GN uf2n eub  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- D pointer, slaves open on P1A after a down decision ---------------------------------------
XD0N d0   ed   mo0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0P d0   edb  mo0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0AP dq0 d0   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD0BP dq0 RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD0AN dq0 d0   dx0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0BN dx0 RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0FP d0   dq0  df0p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0GP df0p ed   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0FN d0   dq0  df0n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0GN df0n edb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N d1   ed   mo1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P d1   edb  mo1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1AP dq1 d1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1BP dq1 RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1AN dq1 d1   dx1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1BN dx1 RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1FP d1   dq1  df1p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1GP df1p ed   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1FN d1   dq1  df1n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1GN df1n edb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N d2   ed   mo2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P d2   edb  mo2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2AP dq2 d2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2BP dq2 RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2AN dq2 d2   dx2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2BN dx2 RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2FP d2   dq2  df2p  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2GP df2p ed   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2FN d2   dq2  df2n  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2GN df2n edb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- pointer in use ----------------------------------------------------------------------------
* R = Y ? U : D, transmission gates
XR0UN R0   yp   uq0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0UP R0   yn   uq0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0DN R0   yn   dq0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0DP R0   yp   dq0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1UN R1   yp   uq1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1UP R1   yn   uq1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1DN R1   yn   dq1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1DP R1   yp   dq1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2UN R2   yp   uq2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2UP R2   yn   uq2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2DN R2   yn   dq2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2DP R2   yp   dq2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* complements for the diode switches
XR0BP R0B  R0   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR0BN R0B  R0   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1BP R1B  R1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1BN R1B  R1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2BP R2B  R2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2BN R2B  R2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- storage capacitance ---------------------------------------------------------------------
* ~35 fF of NMOS gate on each latch node: at reltol 1e-4 without them single solver steps flipped
* latches at rest (offset bench, tt sample 9: U read 010); gate area, no standing current
XCM0   VSS m0   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCM1   VSS m1   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCM2   VSS m2   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCMO0  VSS mo0  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCMO1  VSS mo1  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCMO2  VSS mo2  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCU0   VSS u0   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCU1   VSS u1   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCU2   VSS u2   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCUQ0  VSS uq0  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCUQ1  VSS uq1  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCUQ2  VSS uq2  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCD0   VSS d0   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCD1   VSS d1   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCD2   VSS d2   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCDQ0  VSS dq0  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCDQ1  VSS dq1  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCDQ2  VSS dq2  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends argic_dem
