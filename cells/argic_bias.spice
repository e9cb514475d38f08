* ------------------------------------------------------------------------------------------------
* argic_bias.spice   cascode bias mirror fed by IREF
* ------------------------------------------------------------------------------------------------
* The IREF pin is the gate of the NMOS diode, so the pin is VBN for every NMOS sink in the macro.
* Every branch is driven from the pin, so any reference that lifts the pin starts the bias.
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_bias IREF VBP VBPC VBNC VDD VSS

* ---- IREF diode --------------------------------------------------------------------------------
* four units W=2 L=8, the memory NMOS at a quarter of its current
XMN0 yb   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 yb   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 yb   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 yb   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 x the sinks' W=0.5 L=1 cascode, same current density
XMNC IREF VBNC yb  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VBP branch --------------------------------------------------------------------------------
* unit sink
XMS1  VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/4 of a cell's J, same length, since J = IREF sets the common mode
XMPB  pb  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-voltage cascode diode, like J's cascode
XMPBC VBP VBPC pb  VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VBPC branch -------------------------------------------------------------------------------
* unit sink
XMS2 VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=8  ad=0.58  as=0.58  pd=4.58 ps=4.58
* W/L 1/20 puts VBPC a J saturation voltage below the cascode's gate drop
XMPC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- VBNC branch -------------------------------------------------------------------------------
* J-like PMOS, 0.25 uA
XMP3   VBNC VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=4  ad=0.58   as=0.58   pd=4.58 ps=4.58
* weak diode W/L 1/48 keeps the memory NMOS saturated under its cascode
* Two W=0.42 L=10 in series, not one L=20: at ss the L=20 bin has Pclm < 0 and conducts microamps at
* 40 mV, which held VBNC at 0.04 V.
XMNCD1 VBNC VBNC ncd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCD2 ncd  VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- decoupling --------------------------------------------------------------------------------
* ~0.8 pF MOS capacitors against clock-edge coupling
* Without them the macro at ss_cold failed at a clock edge with "timestep too small" at the IREF diode.
XCDN  VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDNC VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDP  VDD VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDPC VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- start-up ----------------------------------------------------------------------------------
* pin diode into VBNC, L=4: 29 fA settled at ff_hot, 1 uA at start-up
XSU IREF IREF VBNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pin clamp near VDD + 0.6 V, L=4: under 1 fA at ff_hot
* A source with compliance far above the supply otherwise parks the pin where the models carry no
* current (974 V at ss).
XCL IREF VDD  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends argic_bias
