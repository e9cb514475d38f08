ARGIC dac_tb: feedback DAC current against IREF/4
* ------------------------------------------------------------------------------------------------
* dac_tb.sp   feedback DAC current against IREF/4
* ------------------------------------------------------------------------------------------------
* The summing nodes are held by behavioural sources at the voltage of a memory-cell replica (J copy
* into the memory NMOS as a diode, 1 uA), so the node voltage follows the corner as in the core.
* The model reads its DAC weight from dac_weight, so the IREF pin current is measured, not assumed.
.param y=1
VDD    vdd 0 {vdd}
VBENCH vb  0 {vdd}

* ---- reference ---------------------------------------------------------------------------------
* 1.0 uA from a PMOS mirror on the bench supply (compliance up to VBENCH)
IREFS irs  0    1u
XIRD  irs irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO  irm irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIREF irm  iref 0
CIREF iref 0    50f
XB    iref vbp  vbpc vbnc vdd 0 argic_bias

* ---- summing-node replica ----------------------------------------------------------------------
* the core's replica cell: two J units and cascode into a cascoded memory-geometry diode
XRJ1A rj    vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ1B rj    vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ2A rj    vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ2B rj    vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJC vnode vbpc  rj  vdd sky130_fd_pr__pfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMC vnode vbnc  rx  0   sky130_fd_pr__nfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM1 rx    vnode 0   0   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRM2 rx    vnode 0   0   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- summing nodes -----------------------------------------------------------------------------
* ammeters VNP, VNN: current out of the held node into the DAC
ENP np0 0  vnode 0 1
VNP np0 np 0
ENN nn0 0  vnode 0 1
VNN nn0 nn 0

* ---- controls ----------------------------------------------------------------------------------
* phase 1 static (P1 high, P2 low): y = 1 takes NP, y = 0 takes NN
VP1  p1   0   {vdd}
VP1B p1b  0   0
VP2  p2   0   0
VP2B p2b  0   {vdd}
VY   yy   0   {y*vdd}
VYB  yyb  0   {(1-y)*vdd}
VFB  fben 0   {vdd}
VRN  rstn 0   {vdd}
XD   yy   yyb fben rstn p1 p1b p2 p2b np nn iref vbnc vdd 0 argic_fbdac

.control
op
let iref_ua = i(VIREF) * 1e6
let inp = i(VNP)
let inn = i(VNN)
let vnode_v = v(vnode)
set irv = $&iref_ua
set inpv = $&inp
set innv = $&inn
set vnv = $&vnode_v
alterparam y = 0
reset
op
* weight: the DAC's current over IREF/4, the worse of the two nodes
let wnp = $inpv * 1e6 / ($irv / 4)
let wnn = i(VNN) * 1e6 / (i(VIREF) * 1e6 / 4)
let leak_na = abs($innv) * 1e9 + abs(i(VNP)) * 1e9
let enp = abs(wnp - 1)
let enn = abs(wnn - 1)
let dac_weight = wnp
if enn > enp
  let dac_weight = wnn
end
let dac_err_pct = (dac_weight - 1) * 100
let dac_err_abs_pct = abs(dac_err_pct)
let dac_ua = dac_weight * $irv / 4
echo "iref_ua = $irv"
echo "vnode_v = $vnv"
echo "dac_ua = $&dac_ua"
echo "dac_weight = $&dac_weight"
echo "dac_err_pct = $&dac_err_pct"
echo "dac_err_abs_pct = $&dac_err_abs_pct"
echo "dac_off_leak_na = $&leak_na"
.endc
.end
