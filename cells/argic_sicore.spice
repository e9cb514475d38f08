* argic_sicore: the switched-current memory core of ARGIC: four second-generation memory cells
* (A+ on NAP, B+ on NBP, A- on NAN, B- on NBN; the integrator joins NAP-NBP = NP and NAN-NBN = NN),
* the common-mode feedforward (R1) and its sinks.
* Each cell: a cascoded NMOS memory device whose gate is switched to the node by a CMOS transmission
* gate with half-size dummies on the held (gate) side (R6), a MOS gate capacitor (R8: >= 2 pF), and a
* cascoded PMOS source J = 1.0 uA. A cells track on P1A, B cells on P2A (advanced phases: the gate opens
* before the steering moves, so the sample is taken with the phase's currents still in place).
* Common mode (R1): taps of 1/8 on the A+ and A- gates sum (J + cm)/4 into a cascoded PMOS diode; on P2
* its two mirror outputs source (J + cm)/4 into NBP and NBN and two cascoded unit sinks take J/4 = IREF/4
* out again, so each B cell takes +cm/4 that it gives back on P1: cm keeps 0.75 of itself a clock.
* On P1 and in the gaps the mirror outputs are dumped to VSS and the sinks to VDD.
* Sizes:
*   memory NMOS two units W=2 L=16 in parallel (W/L of one W=2 L=8, within 3%; two W=1 units would
*   fall in another model bin, 15% weaker): Vgst ~0.2 V at 1 uA (gm ~10 uS), node 0.68 to 0.76 V
*   units of the memory NMOS, gate capacitor and J are placed in common centroid in the layout
*   memory cascode NMOS W=8 L=1 on VBNC: wide, so the memory drain sits ~0.35 V, above Vdsat (0.17 to 0.2 V), gm.ro of the pair >> 1600
*   gate capacitor NMOS two units W=8 L=15 (240 um^2, ~2 pF in inversion): R8 step <= 0.25 mV, tau ~0.2 us
*   J PMOS two units W=4 L=4 nf=2, fingers of W=2 (1 uA; each finger the bias diode W=2 L=4 at 0.25 uA: the kit's
*   binned models jump between W=2 and W=8 single fingers, 0.39 uA against 1.06 uA); cascode W=8 L=1 on VBPC
*   gate switch NMOS and PMOS W=1 L=0.15, bodies on VSS and VDD (the PMOS has |Vt| ~1 V at ss_cold, see
*   the switch bench). Bodies on the summing node closed the ss_cold gap to 35 kOhm but left the gate's
*   diffusion at zero bias to its body: at ff_hot that junction leaked with the signal, rho 0.984 (ret_tb)
*   dummies W=0.5 L=0.15, gates on the complementary phase, drain and source on the memory gate
*   CM tap NMOS W=0.5 L=16 (W/L 1/32 = 1/8 of the memory NMOS's 1/4), cascoded W=0.5 L=1 on VBNC, diode and mirror PMOS W=2 L=4 at 0.25 uA
*   with cascodes W=2 L=1 (the J cascode's current density); sinks: two tap devices each (W=0.5 L=16,
*   cascoded W=0.5 L=1) on VCMR, the gate of a replica cell (a J copy into a memory-geometry NMOS diode,
*   1 uA): the sinks equal the taps at zero common mode whatever the tap ratio (0.116 not 0.125 at tt)
*   CM output switches W=1 L=0.15 (TG into the node; a single NMOS to VSS / PMOS to VDD when parked); the
*   PMOS that face a VDD-level net when off (sink switch halves, park devices) L=1: at L=0.15 each leaked
*   ~14 nA into a B node at ff_hot, varying with the node voltage, and retention fell to 0.9933 (ret_tb)
* Wire loads: 15 fF estimated on each summing-node net and 5 fF on each memory gate (schematic only).
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_sicore NAP NBP NAN NBN P1A P1AB P2A P2AB P2 P2B VBP VBPC VBN VBNC VDD VSS

* ---- cell A+ (tracks on P1A)
* J source, two units, 1 uA
XMJAP1 jap VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMJAP2 jap VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* J cascode
XMJCAP NAP VBPC jap VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* memory cascode
XMCAP NAP VBNC xap VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* memory device, two units, Vgst ~0.2 V
XMMAP1 xap gap VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMAP2 xap gap VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate capacitor, two units, ~2 pF
XCGAP1 VSS gap VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCGAP2 VSS gap VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate switch, NMOS half
XSNAP NAP P1A gap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate switch, PMOS half
XSPAP NAP P1AB gap VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy: takes the NMOS half's gate-side charge
XDNAP gap P1AB gap VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dummy: takes the PMOS half's gate-side charge
XDPAP gap P1A gap VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire load estimate, summing-node net
CWAPN NAP VSS 15f
* wire load estimate, memory gate net
CWAPG gap VSS 5f
* ---- cell B+ (tracks on P2A)
* J source, two units, 1 uA
XMJBP1 jbp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMJBP2 jbp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* J cascode
XMJCBP NBP VBPC jbp VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* memory cascode
XMCBP NBP VBNC xbp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* memory device, two units, Vgst ~0.2 V
XMMBP1 xbp gbp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMBP2 xbp gbp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate capacitor, two units, ~2 pF
XCGBP1 VSS gbp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCGBP2 VSS gbp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate switch, NMOS half
XSNBP NBP P2A gbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate switch, PMOS half
XSPBP NBP P2AB gbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy: takes the NMOS half's gate-side charge
XDNBP gbp P2AB gbp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dummy: takes the PMOS half's gate-side charge
XDPBP gbp P2A gbp VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire load estimate, summing-node net
CWBPN NBP VSS 15f
* wire load estimate, memory gate net
CWBPG gbp VSS 5f
* ---- cell A- (tracks on P1A)
* J source, two units, 1 uA
XMJAN1 jan VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMJAN2 jan VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* J cascode
XMJCAN NAN VBPC jan VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* memory cascode
XMCAN NAN VBNC xan VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* memory device, two units, Vgst ~0.2 V
XMMAN1 xan gan VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMAN2 xan gan VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate capacitor, two units, ~2 pF
XCGAN1 VSS gan VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCGAN2 VSS gan VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate switch, NMOS half
XSNAN NAN P1A gan VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate switch, PMOS half
XSPAN NAN P1AB gan VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy: takes the NMOS half's gate-side charge
XDNAN gan P1AB gan VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dummy: takes the PMOS half's gate-side charge
XDPAN gan P1A gan VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire load estimate, summing-node net
CWANN NAN VSS 15f
* wire load estimate, memory gate net
CWANG gan VSS 5f
* ---- cell B- (tracks on P2A)
* J source, two units, 1 uA
XMJBN1 jbn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMJBN2 jbn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* J cascode
XMJCBN NBN VBPC jbn VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* memory cascode
XMCBN NBN VBNC xbn VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* memory device, two units, Vgst ~0.2 V
XMMBN1 xbn gbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMBN2 xbn gbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate capacitor, two units, ~2 pF
XCGBN1 VSS gbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCGBN2 VSS gbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate switch, NMOS half
XSNBN NBN P2A gbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate switch, PMOS half
XSPBN NBN P2AB gbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy: takes the NMOS half's gate-side charge
XDNBN gbn P2AB gbn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dummy: takes the PMOS half's gate-side charge
XDPBN gbn P2A gbn VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire load estimate, summing-node net
CWBNN NBN VSS 15f
* wire load estimate, memory gate net
CWBNG gbn VSS 5f
* ---- common-mode feedforward (R1)
* tap of 1/8 on the A+ gate
XTAPP cmt gap VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tap of 1/8 on the A- gate
XTAPN cmt gan VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the taps' shared cascode: holds their drains where the sinks' drains sit (a 0.5 V difference in
* drain voltage moved an L=16 tap's current by ~10%)
XTAPC cmd VBNC cmt VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS diode, (J + cm)/4
XCMD cmds cmd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its cascode (low-voltage cascode diode)
XCMDC cmd VBPC cmds VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica cell at zero signal: a J copy (same fingers and cascode) into a cascoded memory-geometry diode;
* its gate VCMR is what an A gate holds at zero signal, so taps on it give the sinks' exact current
XRJ1 rj VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRJ2 rj VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRJC VCMR VBPC rj VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMC VCMR VBNC rx VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM1 rx VCMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRM2 rx VCMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror output and sink for NBP
* mirror output (J + cm)/4
XCMOP cmops cmd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode
XCMOCP cmop VBPC cmops VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: two tap devices on the replica gate VCMR = 2 taps at zero common mode, cascoded
XCMSP1 cmsps VCMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCMSP2 cmsps VCMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCMSCP cmsp VBNC cmsps VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output into the node on P2
XOSNP cmop P2 NBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOSPP cmop P2B NBP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parked on VSS off P2
XODNP cmop P2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink from the node on P2
XKSNP cmsp P2 NBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKSPP cmsp P2B NBP VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parked on VDD off P2
XKDPP cmsp P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output and sink for NBN
* mirror output (J + cm)/4
XCMON cmons cmd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode
XCMOCN cmon VBPC cmons VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: two tap devices on the replica gate VCMR = 2 taps at zero common mode, cascoded
XCMSN1 cmsns VCMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCMSN2 cmsns VCMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCMSCN cmsn VBNC cmsns VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output into the node on P2
XOSNN cmon P2 NBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOSPN cmon P2B NBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parked on VSS off P2
XODNN cmon P2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink from the node on P2
XKSNN cmsn P2 NBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKSPN cmsn P2B NBN VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parked on VDD off P2
XKDPN cmsn P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends argic_sicore
