* ------------------------------------------------------------------------------------------------
* argic_sicore.spice   four memory cells and common-mode feedforward
* ------------------------------------------------------------------------------------------------
* A cells track on P1A and B cells on P2A, the advanced phases, so a gate opens before the steering
* moves. Taps of 1/8 on the A gates source (J + cm)/4 into each B node on P2, and matched sinks take J/4
* out again, so the common mode keeps 0.75 of itself a clock.
* Two W=1 memory units would fall in another model bin, 15 % weaker, so each unit is W=2 L=16 and two in
* parallel make the W/L of one W=2 L=8 within 3 %. The binned models also jump between single W=2 and
* W=8 PMOS fingers (0.39 uA against 1.06 uA), so J uses W=2 fingers like the bias diode.
* Switch bodies stay on the rails. Bodies on the summing node closed the ss_cold gap to 35 kOhm, but at
* ff_hot the gate's diffusion then leaked with the signal and rho fell to 0.984 (ret_tb).
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_sicore NAP NBP NAN NBN P1A P1AB P2A P2AB P2 P2B VBP VBPC VBN VBNC VDD VSS

* ---- cell A+, tracks on P1A --------------------------------------------------------------------
* J source, four W=2 fingers: as nf=2 they fall in a bin with Pclm < 0
XMJAP1A jap VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJAP1B jap VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJAP2A jap VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJAP2B jap VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* J cascode, W=8 L=1 on VBPC
XMJCAP NAP VBPC jap VDD sky130_fd_pr__pfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* memory cascode, wide so the memory drain sits above Vdsat
XMCAP  NAP VBNC xap VSS sky130_fd_pr__nfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* memory NMOS, two W=2 L=16 units: Vgst ~0.2 V at 1 uA
XMMAP1 xap gap  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMMAP2 xap gap  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
* gate capacitor, ~2 pF in inversion for a 0.25 mV step
XCGAP1 VSS gap  VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
XCGAP2 VSS gap  VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
* gate switch, CMOS halves W=1
XSNAP  NAP P1A  gap VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSPAP  NAP P1AB gap VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* half-size dummies
XDNAP  gap P1AB gap VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDPAP  gap P1A  gap VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- cell B+, tracks on P2A --------------------------------------------------------------------
* J source, four W=2 fingers
XMJBP1A jbp VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJBP1B jbp VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJBP2A jbp VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJBP2B jbp VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* J cascode
XMJCBP NBP VBPC jbp VDD sky130_fd_pr__pfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* memory cascode
XMCBP  NBP VBNC xbp VSS sky130_fd_pr__nfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* memory NMOS
XMMBP1 xbp gbp  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMMBP2 xbp gbp  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
* gate capacitor
XCGBP1 VSS gbp  VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
XCGBP2 VSS gbp  VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
* gate switch
XSNBP  NBP P2A  gbp VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSPBP  NBP P2AB gbp VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* half-size dummies
XDNBP  gbp P2AB gbp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDPBP  gbp P2A  gbp VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- cell A-, tracks on P1A --------------------------------------------------------------------
* J source, four W=2 fingers
XMJAN1A jan VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJAN1B jan VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJAN2A jan VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJAN2B jan VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* J cascode
XMJCAN NAN VBPC jan VDD sky130_fd_pr__pfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* memory cascode
XMCAN  NAN VBNC xan VSS sky130_fd_pr__nfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* memory NMOS
XMMAN1 xan gan  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMMAN2 xan gan  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
* gate capacitor
XCGAN1 VSS gan  VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
XCGAN2 VSS gan  VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
* gate switch
XSNAN  NAN P1A  gan VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSPAN  NAN P1AB gan VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* half-size dummies
XDNAN  gan P1AB gan VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDPAN  gan P1A  gan VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- cell B-, tracks on P2A --------------------------------------------------------------------
* J source, four W=2 fingers
XMJBN1A jbn VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJBN1B jbn VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJBN2A jbn VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJBN2B jbn VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* J cascode
XMJCBN NBN VBPC jbn VDD sky130_fd_pr__pfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* memory cascode
XMCBN  NBN VBNC xbn VSS sky130_fd_pr__nfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* memory NMOS
XMMBN1 xbn gbn  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMMBN2 xbn gbn  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
* gate capacitor
XCGBN1 VSS gbn  VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
XCGBN2 VSS gbn  VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
* gate switch
XSNBN  NBN P2A  gbn VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSPBN  NBN P2AB gbn VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* half-size dummies
XDNBN  gbn P2AB gbn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDPBN  gbn P2A  gbn VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- common-mode feedforward -------------------------------------------------------------------
* taps of 1/8 on the A gates, W/L 1/32
XTAPP cmt  gap  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTAPN cmt  gan  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* shared tap cascode: 0.5 V of drain moved an L=16 tap by ~10 %
XTAPC cmd  VBNC cmt  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS diode, (J + cm)/4
XCMD  cmds cmd  VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58  as=0.58  pd=4.58 ps=4.58
* low-voltage cascode diode
XCMDC cmd  VBPC cmds VDD sky130_fd_pr__pfet_01v8 w=2   l=1  ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- replica cell ------------------------------------------------------------------------------
* J copy into a memory-geometry diode, VCMR as an A gate at zero signal
XRJ1A rj   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ1B rj   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ2A rj   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ2B rj   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJC VCMR VBPC rj  VDD sky130_fd_pr__pfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMC VCMR VBNC rx  VSS sky130_fd_pr__nfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM1 rx   VCMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRM2 rx   VCMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- NBP output and sink -----------------------------------------------------------------------
* mirror output (J + cm)/4, cascoded
XCMOP  cmops cmd  VDD   VDD sky130_fd_pr__pfet_01v8 w=2   l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCMOCP cmop  VBPC cmops VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
* sink of two taps on VCMR, so it equals the taps at zero common mode
XCMSP1 cmsps VCMR VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
XCMSP2 cmsps VCMR VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
XCMSCP cmsp  VBNC cmsps VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
* into the node on P2
XOSNP  cmop  P2   NBP   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XOSPP  cmop  P2B  NBP   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* park on VSS off P2
XODNP  cmop  P2B  VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* sink from the node on P2
* The PMOS that face VDD when off are L=1: at L=0.15 each leaked ~14 nA into a B node at ff_hot.
XKSNP  cmsp  P2   NBP   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XKSPP  cmsp  P2B  NBP   VDD sky130_fd_pr__pfet_01v8 w=1   l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
* park on VDD off P2, L=1 for leakage
XKDPP  cmsp  P2   VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---- NBN output and sink -----------------------------------------------------------------------
* mirror output (J + cm)/4, cascoded
XCMON  cmons cmd  VDD   VDD sky130_fd_pr__pfet_01v8 w=2   l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCMOCN cmon  VBPC cmons VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
* sink of two taps on VCMR
XCMSN1 cmsns VCMR VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
XCMSN2 cmsns VCMR VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
XCMSCN cmsn  VBNC cmsns VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
* into the node on P2
XOSNN  cmon  P2   NBN   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XOSPN  cmon  P2B  NBN   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* park on VSS off P2
XODNN  cmon  P2B  VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* sink from the node on P2, PMOS L=1
XKSNN  cmsn  P2   NBN   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XKSPN  cmsn  P2B  NBN   VDD sky130_fd_pr__pfet_01v8 w=1   l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
* park on VDD off P2, L=1
XKDPN  cmsn  P2   VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends argic_sicore
