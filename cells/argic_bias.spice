* ------------------------------------------------------------------------------------------------
* argic_bias.spice   cascode bias mirror fed by IREF
* ------------------------------------------------------------------------------------------------
* The IREF pin is the gate of the NMOS diode, so the pin is VBN for every NMOS sink in the macro.
* The diode's five units give the feedback DAC its unit at DACD, chosen by R0..R2 (argic_dem).
* Every branch is driven from the pin, so any reference that lifts the pin starts the bias.
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt argic_bias IREF VBP VBPC VBNC DACD R0 R1 R2 R0B R1B R2B VDD VSS

* ---- IREF diode and feedback DAC unit ----------------------------------------------------------
* five units W=2 L=8: four form the diode, the fifth is the DAC unit, taken in turn (argic_dem)
XMN0 dn0  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 dn1  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 dn2  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 dn3  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 dn4  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four copies of the DAC's W=2 L=2 cascode, same current density
XMNC0 IREF VBNC yb VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC1 IREF VBNC yb VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 IREF VBNC yb VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC3 IREF VBNC yb VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- rotation switches -------------------------------------------------------------------------
* Below the cascodes, where a drop of millivolts barely moves an L=8 unit. State R2R1R0 in a five-step
* Johnson count: 000 unit 0, 001 unit 1, 011 unit 2 (also 111), 110 unit 3, 100 unit 4.
* Diode path: either literal's complement (parallel); DAC path: both literals (series).
* L=0.5 for leakage at ff_hot; 7.4 kOhm, 1.8 mV a switch at ss_cold
* unit 0: R0B.R2B
XD0A dn0  R0   yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0B dn0  R2   yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO0A dn0  R0B  o0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO0B o0   R2B  DACD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 1: R0.R1B
XD1A dn1  R0B  yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1B dn1  R1   yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1A dn1  R0   o1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1B o1   R1B  DACD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 2: R0.R1
XD2A dn2  R0B  yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2B dn2  R1B  yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2A dn2  R0   o2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2B o2   R1   DACD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 3: R0B.R1
XD3A dn3  R0   yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3B dn3  R1B  yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3A dn3  R0B  o3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3B o3   R1   DACD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 4: R1B.R2
XD4A dn4  R1   yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4B dn4  R2B  yb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO4A dn4  R1B  o4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO4B o4   R2   DACD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
