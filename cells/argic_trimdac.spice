* argic_trimdac: the six-bit offset-trim current DAC of ARGIC. OUT (joined to IIN) receives
* (code - 32) x I_LSB, offset binary, T5 the MSB, I_LSB ~2 nA (range about +-64 nA), and while FBEN is
* low a further half-LSB SINK (-I_LSB/2), so that the production search (set each bit in turn from the
* MSB, clear it if BS reads 1 after 16 open-loop clocks) rounds instead of truncating (R4): it finds
* the largest code whose total is <= 0 with the half-LSB sink in, which leaves a residue within
* +-I_LSB/2 once FBEN is high. (A half-LSB source would leave -3/2 to -1/2 LSB.)
* Structure: a reference sink I_R = 32 I_LSB from VBN into a PMOS diode of 32 unit fingers; bit k is a
* PMOS of 2^k unit fingers on that diode's gate, steered to OUT (Tk = 1) or dumped to VSS (Tk = 0); a
* copy of the reference sink takes I_R from OUT always, so code 32 gives zero by construction (the
* reference and its copy are one geometry, both cascoded on VBNC; the PMOS bits and the diode are one
* finger geometry). The half-LSB: a PMOS finger of half the unit's W/L into an NMOS mirror that sinks
* from OUT while FBEN is low and from VDD otherwise.
* Port list: the architecture's VBP and VBPC are not needed (the bits have their own diode, uncascoded:
* L=8 fingers in weak inversion, drain within ~0.2 V of the diode's); VBNC is added for the sinks.
* Sizes:
*   unit finger PMOS W=1 L=8 (2 nA, weak inversion); one finger geometry throughout, so the binned
*   models see one width (a single W=8 device and four W=2 fingers differ by 2.7x in this kit)
*   reference and constant sinks NMOS W=0.5 L=6 on VBN (W/L 1/3 of a W=2 L=8 unit at 0.25 uA, less the narrow
*   width: I_R = 32 LSB = 72 nA at tt in trim_tb, so I_LSB = 2.24 nA there, 1.81 ss_cold, 2.62 ff_hot), cascoded
*   W=0.42 L=1 on VBNC
*   steering: CMOS transmission gates W=0.42 L=0.3 (longer than minimum: less off-state leakage into OUT
*   at ff_hot); dumps: one NMOS to VSS (a rail needs one device); no dummies (static code)
*   dumps and the half-LSB park device L=1: at L=0.15 the park PMOS leaked ~1.8 nA into the 1 nA
*   mirror at ff_hot and turned the half-LSB sink into a source (-0.17 LSB, trim_tb)
*   logic: inverters NMOS W=0.42 L=0.15, PMOS W=0.84 L=0.15
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29); fingered devices count their shared strips.
.subckt argic_trimdac T0 T1 T2 T3 T4 T5 FBEN OUT VBN VBNC VDD VSS
* ---- reference: I_R = 32 I_LSB from VBN into the PMOS diode of 32 unit fingers
XREF r0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XREFC pg VBNC r0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
* ---- constant sink: a copy of the reference, always on: -32 I_LSB
XK k0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKC OUT VBNC k0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- bit 0: 1 unit finger, 1 I_LSB
XB0 b0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0N b0 T0 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0P b0 tb0 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0 b0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P tb0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0N tb0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- bit 1: 2 unit fingers, 2 I_LSB
XB1 b1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XS1N b1 T1 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P b1 tb1 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1 b1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P tb1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N tb1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- bit 2: 4 unit fingers, 4 I_LSB
XB2 b2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XS2N b2 T2 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P b2 tb2 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 b2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P tb2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N tb2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- bit 3: 8 unit fingers, 8 I_LSB
XB3 b3 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XS3N b3 T3 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P b3 tb3 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 b3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P tb3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N tb3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- bit 4: 16 unit fingers, 16 I_LSB
XB4 b4 pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XS4N b4 T4 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4P b4 tb4 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 b4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P tb4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N tb4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- bit 5: 32 unit fingers, 32 I_LSB
XB5 b5 pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
XS5N b5 T5 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5P b5 tb5 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 b5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5P tb5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI5N tb5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- half-LSB sink while FBEN is low: a unit finger at twice the length (I_LSB/2) into an NMOS mirror
XH h pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHD h h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHM hm h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSN hm fbb OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSP hm FBEN OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parked on VDD while FBEN is high
XHK hm fbb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP fbb FBEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN fbb FBEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimates: the OUT net runs to IIN; the diode's gate net spans the bit array
CWO OUT VSS 10f
CWG pg VDD 10f
.ends argic_trimdac
