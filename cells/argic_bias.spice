* ------------------------------------------------------------------------------------------------
* argic_bias.spice   cascode bias mirror fed by IREF
* ------------------------------------------------------------------------------------------------
* IREF feeds a cascoded NMOS diode of four unit devices; the units' gate is the IREF pin itself, so the
* IREF net is VBN for every NMOS sink (feedback DAC, common-mode sinks, trim DAC reference).
* Three 0.25 uA branches make the PMOS gate of the 1 uA memory-cell sources (VBP) and the low-voltage
* cascode gates (VBPC, VBNC). Budget: 3 x 0.25 = 0.75 uA from VDD.
* Every branch is driven from the pin, so a reference that can lift the pin starts the bias. Two devices
* make this hold for any reference. XSU, a diode from the pin into VBNC, lifts VBNC (and so the IREF
* diode's cascode) whenever the pin stands a threshold above it; in operation the pin sits 0.24 to
* 0.28 V below VBNC and XSU is off. XCL clamps the pin at about VDD + 0.6 V, because a source with
* compliance far above the supply parks the pin where the models carry no current (974 V at ss).
* Unit NMOS W=2 L=8: the memory NMOS at a quarter of its current (Vgst ~0.1 V at 0.25 uA).
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_bias IREF VBP VBPC VBNC VDD VSS
* -- IREF into four unit NMOS (0.25 uA each), cascoded like the 0.25 uA DAC and CM sinks it sets
XMN0 yb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 yb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 yb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 yb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode: 4 x the sinks' W=0.5 L=1 cascode (same current density), gate VBNC
XMNC IREF VBNC yb VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- branch 1: a unit sink (0.25 uA) from the VBP diode, 1/4 of a cell's J PMOS (W=8 L=4 at 1 uA):
* W=2 L=4, the same length, since J = IREF sets the common mode (a W=2 L=8 diode gave J = 0.86 uA),
* cascoded on VBPC like J so that its drain sits where J's does (a low-voltage cascode diode)
XMS1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pb VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBC VBP VBPC pb VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- branch 2: a unit sink from a weak PMOS diode: W/L 1/20 puts VBPC about a J saturation voltage
* (~0.25 V) below the J cascode's own gate-source drop
XMS2 VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- branch 3: a J-like PMOS (0.25 uA) into a weak NMOS diode (W/L 1/48): VBNC = Vgs(cascode) + ~0.3 V,
* so the memory NMOS (Vdsat ~0.2 V at 1 uA) stays saturated under its cascode (at W/L 1/20 it sat
* at 0.12 V, in triode, and the held cells lost ~1% of their signal a transfer)
XMP3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The weak diode is two W=0.42 L=10 in series, not one L=20: at L=20 the kit's bin gives Pclm < 0 at ss,
* and the device then conducts microamps at 40 mV, a false state that held VBNC at 0.04 V.
XMNCD1 VBNC VBNC ncd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCD2 ncd VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- decoupling: MOS capacitors (~0.8 pF each, W=10 L=10) hold the bias nets against the clock edges that
* couple in through the gates they feed (DAC, common-mode sinks, trim DAC, J sources). Without them the
* macro's transient at ss_cold failed at a clock edge with "timestep too small" at this cell's IREF diode.
XCDN VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDNC VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDPC VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* -- start-up: pin diode into VBNC, and the pin clamp to VDD
* XSU L=4: 29 fA settled at ff_hot; still passes 1 uA at start-up
XSU IREF IREF VBNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XCL L=4: off at Vsg=0, under 1 fA at ff_hot
XCL IREF VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends argic_bias
