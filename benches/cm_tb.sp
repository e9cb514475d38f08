ARGIC cm_tb: decay of the common mode in the integrator (R1)
* argic_integ (memory core with its common-mode feedforward, input steering) with the clock generator and
* the bias; no comparator, no DAC, input 0. From reset; during the first phase 1 after the release a bench
* current of +0.3 uA flows into BOTH summing nodes (BCP, BCN), so the A cells start with a common mode of
* +0.3 uA; then it is zero. The feedforward should leave cm about 0.75 of itself a clock (1 - 2 x the tap
* ratio: 0.77 with the drawn taps), and the review asks for |cm| < 0.1 uA within 8 clocks.
* The bench current is gated by the late phase P1 (a behavioural source, bench only): it is on while the A
* cells sample (their switches open as P1A falls, >= 3 ns before P1) and gone before P2A rises (P2A waits
* for P1 to fall), so the B cells never see it. A window picks the first phase 1 after the release
* (2.5 T to 3 T); its edges fall where P1 is low. Each source has 10 GOhm across it and no capacitor (a
* capacitor would sit on a summing node).
* Read-out at the end of each phase 1 (A cells tracking), clocks 0 to 16 after the release: bench-only
* copies of the memory NMOS (2 x W=2 L=16, drains held at 0.3 V by VRAP, VRAN, VRR, the ammeters) on the A+ and
* A- gates and on the core's replica gate VCMR (the A gate voltage at zero signal), through behavioural
* sources that do not load them: cm = (I(A+ copy) + I(A- copy))/2 - I(replica copy).
* cm_ratio: fit of cm[n+1] = r cm[n] + c over the 16 transitions; cm_floor_ua = c / (1 - r), where cm
* settles (a common-mode charge step).
* Sources as in the macro benches: IREF 1 uA from a PMOS mirror on the bench supply; CLK 32.768 kHz, 5 ns edges, through
* 1 kOhm; RSTN released at 1.5 T + 2 us (the clock generator releases it at the CLK fall at 2 T). IIN is
* 0 A with 10 GOhm and 100 fF. Loads: NP, NN 30 fF each (wire, comparator sampling gates, parked DAC
* switches in the macro).
.include cells/argic_integ.spice
.param tclk=30.517578125u icm=0.3u
VDD vdd 0 {vdd}
VBENCH vb 0 {vdd}
* reference: 1.0 uA from a PMOS mirror on the bench supply (compliance up to VBENCH)
IREFS irs 0 1u
XIRD irs irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF iref 0 50f
VCLK clks 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
RCLK clks clk 1k
VRST rsts 0 pwl(0 0 {1.5*tclk+2u} 0 {1.5*tclk+2.005u} {vdd})
RRST rsts rstn 1k
XB iref vbp vbpc vbnc vdd 0 argic_bias
XCK clk rstn p1 p1b p1a p1ab p2 p2b p2a p2ab rsti vdd 0 argic_clkgen
* the integrator: VBN is the IREF net (argic_bias makes IREF the NMOS sinks' gate)
XI iin np nn p1 p1b p2 p2b p1a p1ab p2a p2ab vbp vbpc iref vbnc vdd 0 argic_integ
IIN 0 iin 0
RIIN iin 0 10G
CIIN iin 0 100f
* summing-node loads
CNP np 0 30f
CNN nn 0 30f
* the forced common-mode start: icm into each node while P1 is high, first phase 1 after the release only
BCP 0 np I={icm} * v(p1) / {vdd} * ((time > 2.4 * {tclk}) && (time < 3.1 * {tclk}) ? 1 : 0)
RCP np 0 10G
BCN 0 nn I={icm} * v(p1) / {vdd} * ((time > 2.4 * {tclk}) && (time < 3.1 * {tclk}) ? 1 : 0)
RCN nn 0 10G
* ---- read-out: copies of the memory NMOS on the A+, A- and replica gate voltages, drains at 0.3 V
BGAP gcp 0 V=v(xi.xcore.gap)
XRAP1 dap gcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAP2 dap gcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAP dap 0 0.3
BGAN gcn 0 V=v(xi.xcore.gan)
XRAN1 dan gcn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAN2 dan gcn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAN dan 0 0.3
BGR gcr 0 V=v(xi.xcore.vcmr)
XRR1 drr gcr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR2 drr gcr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRR drr 0 0.3
.options klu method=gear reltol=1e-4
.save i(VRAP) i(VRAN) i(VRR)
.tran 1u {19*tclk+3u}
.control
run
* drain currents of the copies (each source's current flows out of its + terminal into the drain)
let ia = -i(VRAP)
let ib = -i(VRAN)
let ir = -i(VRR)
linearize ia ib ir
let tck = 30.517578125e-6
* reads at the end of phase 1 of clocks 3 to 19 (0.5 us before the CLK fall, on the 1 us grid); clock 0
* is the first phase 1 after the release, with the forced start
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
* the differential s = a+ - a- at the start and at the end: the forced start is common mode only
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
