* argic_cmp: sample-then-latch comparator on the summing nodes NP, NN (ARGIC, SKY130, 1.62 to 1.98 V)
*
* Sampling: small CMOS transmission gates connect NP, NN to the held nodes SP, SN (the input-pair gates
*   plus MOS capacitors) while P1A is high, and open when P1A falls, with the memory cells' own switches.
* Regeneration: a StrongARM latch evaluates while EN = NOR(P1, P1A) is high: only after P1 has fallen,
*   and never while the sampling gates are closed, so no decision-dependent charge reaches NP or NN (also
*   when the clock generator releases reset with P1 already low: P1A then falls first). It is precharged,
*   with no current, the rest of the time.
* Hold: two equal inverters buffer OM, OP (so the latch state never loads the StrongARM unevenly), then an
*   SR latch of two OR-AND-inverters holds Y until the next decision. Y = 1 when V(NP) > V(NN) as P1A fell.
* RSTN low (asynchronous): YB is forced to 1, hence Y = 0, whatever S, R and the clocks do.
* Supply current is dynamic only: every stack is either a precharged dynamic node or static CMOS.
* 40 devices.
*
* Ports: NP NN (summing nodes, 0.4 to 1.1 V), P1A P1AB (advanced phase 1 and complement), P1 (late phase 1),
*        RSTN (active low), Y YB (decision and complement), VDD VSS.
.subckt argic_cmp NP NN P1A P1AB P1 RSTN Y YB VDD VSS

* ---- sampling gates: NMOS passes the low common mode (ff_hot, 0.40 V), PMOS the high one (ss_cold, 1.10 V).
*      Minimum L and 0.84 um (the least width whose half-size dummy can be drawn): on-resistance far below
*      1 MOhm against ~170 fF held, 15 us to track. Their charge step is common to both sides, plus about
*      0.5 % of the differential input (same sign, not decision-dependent). Half-size dummies on the
*      held side.
XSNP SP P1A NP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPP SP P1AB NP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNP SP P1AB SP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPP SP P1A SP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNN SN P1A NN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPN SN P1AB NN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNN SN P1AB SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPN SN P1A SN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- StrongARM latch. Input pair 8 x 0.5 um (4 um^2 each) for matching. NMOS input: the common mode goes
*      down to 0.40 V at ff_hot (a PMOS pair would have no headroom at ss_cold, 1.62 V with 1.10 V in).
*      SP > SN discharges OM first.
XM1 DM SP TL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 DP SN TL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hold capacitors: between decisions the tail node floats up to Vcm - Vt, and when the tail pulls it to 0
* the pair's inversion charge (~Cox W L (Vcm - Vt), Cox W L ~ 34 fF) must come from the held gates. With
* the gate alone the held gate falls to threshold (nA, microseconds to decide); ~120 fF beside it keeps
* ~3/4 of the overdrive. PMOS in accumulation (gate on SP, well, source and drain on VSS): nearly flat,
* 50 to 66 fF per 8 um^2 from 0.4 to 1.2 V at every corner (an NMOS would be depleted at 0.40 V).
XC1 VSS SP VSS VSS sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC2 VSS SN VSS VSS sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: off while precharged, so no static current; 2 um pulls TL down within the first ns
XM7 TL EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pair, L = 0.3 um for matching (their offset is divided by the input pair's gain)
XM3 OM OP DM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OP OM DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OM OP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OP OM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of outputs and inner nodes while EN is low: minimum width, L = 0.3 um for low leakage at
* ff_hot; they have the whole of phase 1. DM, DP are driven too, so that the integration phase starts
* from VDD on both sides, the same every time.
XM9 OM EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 OP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 DM EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 DP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- enable EN = NOR(P1, P1A), P1 nearest the output (its fall starts the decision). Drives ~6 fF;
*      PMOS L = 0.3 um for low leakage at ff_hot.
XEP1 EA P1A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEP2 EN P1 EA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN1 EN P1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2 EN P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- equal output buffers S = not OM, R = not OP. Both inputs sit at VDD during precharge whatever Y is,
*      and both outputs at 0, so OM and OP see the same load at the decision (an SR latch on OM, OP
*      themselves loads them by its state: a >1 mV offset toward the previous decision). Early in a small
*      decision OM and OP dip together to about VDD - |Vtp|; the buffers' trip point is well below that
*      (weak long PMOS against a strong NMOS), so they wait for the StrongARM to resolve and never fire
*      together. PMOS L = 1 um rather than 0.5 um: at ss_cold (dip ~0.66 V) the shorter one starts to
*      conduct in the dip and lets the latch's state reach OM, OP (hysteresis 5 uV -> 3 uV in a design
*      step before the present StrongARM; now below 0.3 uV).
XBSN S OM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSP S OM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBRN R OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRP R OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- SR latch: YB = not((S + Y) . RSTN), Y = not((R + YB) . 1). S = 1 sets Y, R = 1 clears it; RSTN = 0
*      pulls YB up at once (hence Y = 0) whatever S, R do. S and R see equal loads: the Y gate has the
*      same NMOS stack, its third NMOS tied on. PMOS 0.84 x 0.3 um: a minimum-length 1 um PMOS leaks
*      ~50 nA at ff_hot (a third of the budget); these leak pA and still drive the Y, YB loads (tens of
*      fF) in ns.
XBP1 BA S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBP2 YB Y BA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBP3 YB RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN1 YB S BC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 YB Y BC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN3 BC RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYP1 YA R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYP2 Y YB YA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYN1 Y R YC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYN2 Y YB YC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYN3 YC VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends argic_cmp
