* ------------------------------------------------------------------------------------------------
* argic_trimdac.spice   six-bit sign-magnitude offset-trim current DAC
* ------------------------------------------------------------------------------------------------
* Pins are offset binary (value = code - 32). T5 = 1 sources T4..T0 into OUT; T5 = 0 sinks
* (31 - T4..T0) + 1 from OUT, the extra unit on the sink bus. Code 32 steers nothing to OUT.
* Units are NMOS sinks (AVt 3.4 mV um against the PMOS's 5.9): the sink side is direct, the
* source side one 1:1 PMOS mirror, whose gain error scales only the positive half.
* Bit k takes the source bus SB when Tk = 1, else the sink bus KB. SB feeds the mirror while T5
* is high, else VDD; KB feeds OUT while T5 is low, else VDD.
* Every weighted device is m copies of one unit instance (m and mult alike), so the ratios hold
* at every corner: nf-written devices differ from single ones by the kit's width terms.
* The half-LSB cell is a sink while FBEN is low, so the sign search rounds (R4).
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29) per instance.
.subckt argic_trimdac T0 T1 T2 T3 T4 T5 FBEN OUT VBN VBNC VDD VSS

* ---- reference ---------------------------------------------------------------------------------
* W/L 1/3 of a bias unit, I_R = 72 nA
XREF  r0  VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=6  ad=0.145  as=0.145  pd=1.58 ps=1.58
* cascode on VBNC
XREFC pg  VBNC r0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode of 32 PMOS units, 2.24 nA each
XPD   pg  pg   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8  ad=0.29   as=0.29   pd=2.58 ps=2.58 m=32 mult=32
* 8 units: I_R/4 into the NMOS diode
XPC   ng  pg   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8  ad=0.29   as=0.29   pd=2.58 ps=2.58 m=8  mult=8
* NMOS diode of 8 units, I_LSB each
XND   ng  ng   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=16 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=8  mult=8

* ---- magnitude units ---------------------------------------------------------------------------
* W=2 L=16 units, as the memory NMOS: sigma 2.3 % each at ss_cold, 0.13 LSB at the 16 carry
XU0   b0  ng   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=16 ad=0.58   as=0.58   pd=4.58 ps=4.58
XU1   b1  ng   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=16 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2  mult=2
XU2   b2  ng   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=16 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=4  mult=4
XU3   b3  ng   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=16 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=8  mult=8
XU4   b4  ng   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=16 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=16 mult=16
* extra unit, sink bus only: -32 at code 0
XUX   kb  ng   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=16 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---- bit steering ------------------------------------------------------------------------------
* NMOS throughout: PMOS Vt is near 0.9 V, the mirror node sits there; L=1 for leakage at ff_hot
XS0S  b0  T0   sb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0K  b0  tb0  kb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1S  b1  T1   sb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1K  b1  tb1  kb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2S  b2  T2   sb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2K  b2  tb2  kb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3S  b3  T3   sb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3K  b3  tb3  kb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4S  b4  T4   sb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4K  b4  tb4  kb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bit inverters -----------------------------------------------------------------------------
* PMOS at L=0.3: at L=0.15 each leaked 37 nA at ff_hot with its input high
XI0P  tb0 T0   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0N  tb0 T0   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P  tb1 T1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N  tb1 T1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P  tb2 T2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N  tb2 T2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P  tb3 T3   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N  tb3 T3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P  tb4 T4   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N  tb4 T4   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5P  tb5 T5   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI5N  tb5 T5   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- sign steering -----------------------------------------------------------------------------
* NMOS, every off gate under its source: no subthreshold leak
* SB to the mirror while T5 is high
XSBM  sb  T5   pi  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SB dumped to VDD while T5 is low
XSBD  sb  tb5  VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* KB to OUT while T5 is low
XKBO  kb  tb5  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* KB dumped to VDD while T5 is high
XKBD  kb  T5   VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- source mirror -----------------------------------------------------------------------------
* 1:1, W=4 L=16: gain sigma 2.8 %, a scale of the positive half only
XMD   pi  pi   VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=16 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMO   OUT pi   VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=16 ad=1.16   as=1.16   pd=8.58 ps=8.58

* ---- half-LSB sink -----------------------------------------------------------------------------
* a PMOS unit at twice the length, I_LSB/2
XH    h   pg   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58 ps=2.58
* NMOS mirror, W=2 L=8: at W=0.42 L=4 its 15 % sigma at ss_cold reached 0.76 LSB
XHD   h   h    VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58 ps=4.58
XHM   hm  h    VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58 ps=4.58
* to OUT while FBEN is low
XHSN  hm  fbb  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSP  hm  FBEN OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* park on VDD, L=1: at L=0.15 its 1.8 nA leak turned the sink into a source at ff_hot
XHK   hm  fbb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FBEN inverter, PMOS at L=0.3 as above
XFP   fbb FBEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN   fbb FBEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- wire loads --------------------------------------------------------------------------------
* OUT runs to IIN, pg and ng span the arrays
CWO   OUT VSS 10f
CWG   pg  VDD 10f
CWN   ng  VSS 10f
.ends argic_trimdac
