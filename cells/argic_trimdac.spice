* ------------------------------------------------------------------------------------------------
* argic_trimdac.spice   six-bit offset-trim current DAC
* ------------------------------------------------------------------------------------------------
* A copy of the reference sink takes I_R = 32 I_LSB from OUT always, so code 32 gives zero by
* construction. The half-LSB cell is a sink while FBEN is low, so the sign search rounds. A source would
* leave -3/2 to -1/2 LSB.
* The units are W=1 L=8 PMOS fingers throughout, because the kit's binned models give a single W=8
* device 2.7 times the current of four W=2 fingers.
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29); fingered devices count their shared strips.
.subckt argic_trimdac T0 T1 T2 T3 T4 T5 FBEN OUT VBN VBNC VDD VSS

* ---- reference ---------------------------------------------------------------------------------
* W/L 1/3 of a bias unit, I_R = 72 nA (I_LSB 2.24 nA at tt)
XREF  r0 VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=6 ad=0.145  as=0.145  pd=1.58 ps=1.58
* cascode on VBNC
XREFC pg VBNC r0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode of 32 unit fingers
XPD   pg pg   VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86

* ---- constant sink -----------------------------------------------------------------------------
* copy of the reference, always on
XK  k0  VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=6 ad=0.145  as=0.145  pd=1.58 ps=1.58
XKC OUT VBNC k0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bit 0 -------------------------------------------------------------------------------------
* 1 unit finger
XB0  b0  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58
* steering, L=0.3 for less leakage into OUT at ff_hot
XS0N b0  T0  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0P b0  tb0 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dump to VSS, L=1 for leakage
XD0  b0  tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter
XI0P tb0 T0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0N tb0 T0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bit 1 -------------------------------------------------------------------------------------
* 2 unit devices: as nf=2 or nf=4, W=1 falls in a bin with Pclm < 0
XB1A b1  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58
XB1B b1  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58
XS1N b1  T1  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P b1  tb1 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1  b1  tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P tb1 T1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N tb1 T1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bit 2 -------------------------------------------------------------------------------------
* 4 unit devices
XB2A b2  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58
XB2B b2  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58
XB2C b2  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58
XB2D b2  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58
XS2N b2  T2  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P b2  tb2 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2  b2  tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P tb2 T2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N tb2 T2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bit 3 -------------------------------------------------------------------------------------
* 8 unit fingers
XB3  b3  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XS3N b3  T3  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P b3  tb3 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3  b3  tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P tb3 T3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N tb3 T3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bit 4 -------------------------------------------------------------------------------------
* 16 unit fingers
XB4  b4  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XS4N b4  T4  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4P b4  tb4 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4  b4  tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P tb4 T4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N tb4 T4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bit 5 -------------------------------------------------------------------------------------
* 32 unit fingers
XB5  b5  pg  VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
XS5N b5  T5  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5P b5  tb5 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5  b5  tb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5P tb5 T5  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI5N tb5 T5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- half-LSB sink -----------------------------------------------------------------------------
* a unit finger at twice the length, I_LSB/2
XH   h   pg   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58 ps=2.58
* NMOS mirror
XHD  h   h    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHM  hm  h    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* to OUT while FBEN is low
XHSN hm  fbb  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSP hm  FBEN OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* park on VDD, L=1: at L=0.15 its 1.8 nA leak turned the sink into a source at ff_hot
XHK  hm  fbb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FBEN inverter
XFP  fbb FBEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN  fbb FBEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- wire loads --------------------------------------------------------------------------------
* OUT runs to IIN, pg spans the bit array
CWO OUT VSS 10f
CWG pg  VDD 10f
.ends argic_trimdac
