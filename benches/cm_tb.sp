ARGIC cm_tb: decay of the common mode in the integrator (R1)
* ------------------------------------------------------------------------------------------------
* cm_tb.sp   common-mode decay of the integrator
* ------------------------------------------------------------------------------------------------
* The forcing current is gated by P1 within a window on the first phase 1 after release, so only the A
* cells take it. Each forcing source has 10 GOhm across it and no capacitor, which would sit on a node.
* cm is read through bench copies of the memory NMOS on the A gates and on the replica gate VCMR, driven
* by behavioural sources that do not load the gates.
.include cells/argic_integ.spice

* ---- supplies and reference --------------------------------------------------------------------
.param tclk=30.517578125u icm=0.3u
VDD    vdd  0 {vdd}
VBENCH vb   0 {vdd}
* 1.0 uA from a PMOS mirror on the bench supply
IREFS  irs  0 1u
XIRD   irs  irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO   iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF  iref 0 50f

* ---- clocks and reset --------------------------------------------------------------------------
VCLK clks 0    pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
RCLK clks clk  1k
VRST rsts 0    pwl(0 0 {1.5*tclk+2u} 0 {1.5*tclk+2.005u} {vdd})
RRST rsts rstn 1k

* ---- bias, clocks, integrator ------------------------------------------------------------------
* rotation held at R2R1R0 = 111 (unit 2), its DAC unit drawn from the bench supply
XB  iref vbp  vbpc vbnc vb   vdd vdd vdd 0 0 0 vdd 0    argic_bias
XCK clk  rstn p1   p1b  p1a p1ab p2  p2b p2a  p2ab rsti vdd 0    argic_clkgen
* integrator, VBN on the IREF net
XI  iin  np   nn   p1   p1b p2   p2b p1a p1ab p2a  p2ab vbp vbpc iref vbnc vdd 0 argic_integ

* ---- input and loads ---------------------------------------------------------------------------
IIN  0   iin 0
RIIN iin 0   10G
CIIN iin 0   100f
* summing-node loads, 30 fF of wire and switches
CNP  np  0   30f
CNN  nn  0   30f

* ---- common-mode start -------------------------------------------------------------------------
* icm into each node on the first phase 1
BCP 0  np I={icm} * v(p1) / {vdd} * ((time > 2.4 * {tclk}) && (time < 3.1 * {tclk}) ? 1 : 0)
RCP np 0 10G
BCN 0  nn I={icm} * v(p1) / {vdd} * ((time > 2.4 * {tclk}) && (time < 3.1 * {tclk}) ? 1 : 0)
RCN nn 0 10G

* ---- read-out ----------------------------------------------------------------------------------
* memory NMOS copies, drains at 0.3 V
BGAP  gcp 0 V=v(xi.xcore.gap)
XRAP1 dap gcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAP2 dap gcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAP  dap 0 0.3
BGAN  gcn 0 V=v(xi.xcore.gan)
XRAN1 dan gcn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAN2 dan gcn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAN  dan 0 0.3
BGR   gcr 0 V=v(xi.xcore.vcmr)
XRR1  drr gcr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR2  drr gcr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRR   drr 0 0.3

* ---- simulation --------------------------------------------------------------------------------
.options klu method=gear reltol=1e-4
.save i(VRAP) i(VRAN) i(VRR)
.tran 1u {19*tclk+3u}
.control
run
* drain currents of the copies
let ia = -i(VRAP)
let ib = -i(VRAN)
let ir = -i(VRR)
linearize ia ib ir
let tck = 30.517578125e-6
* end of phase 1, clocks 3 to 19
let nr = 17
let cm = vector(nr)
let sd = vector(nr)
let k = 0
while k < nr
  let idx = floor(((3 + k) * tck - 0.5e-6) / 1e-6 + 0.5)
  let cm[k] = (ia[idx] + ib[idx]) / 2 - ir[idx]
  let sd[k] = ia[idx] - ib[idx]
  let k = k + 1
end
let x = cm[0,15]
let y = cm[1,16]
let dx = x - mean(x)
let dy = y - mean(y)
let cm_ratio = mean(dx * dy) / mean(dx * dx)
let cc = mean(y) - cm_ratio * mean(x)
let r = y - cm_ratio * x - cc
let cm_fit_rms_pa = sqrt(mean(r * r)) * 1e12
let cm_floor_ua = cc / (1 - cm_ratio) * 1e6
let cm_start_ua = cm[0] * 1e6
let cm_after8_ua = abs(cm[8]) * 1e6
let cm_after16_ua = abs(cm[16]) * 1e6
* differential s, start and end
let cm_s_start_na = sd[0] * 1e9
let cm_s_end_na = sd[16] * 1e9
echo "cm at the end of each phase 1 (uA), clocks 0 to 16 after the release:"
let k = 0
while k < nr
  let ck = cm[k] * 1e6
  echo "  clock $&k : $&ck uA"
  let k = k + 1
end
echo "cm_start_ua = $&cm_start_ua"
echo "cm_after8_ua = $&cm_after8_ua"
echo "cm_after16_ua = $&cm_after16_ua"
echo "cm_s_start_na = $&cm_s_start_na"
echo "cm_s_end_na = $&cm_s_end_na"
echo "cm_ratio = $&cm_ratio"
echo "cm_floor_ua = $&cm_floor_ua"
echo "cm_fit_rms_pa = $&cm_fit_rms_pa"
.endc
.end
