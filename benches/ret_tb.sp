ARGIC ret_tb: retention rho of the integrator, open loop (R8)
* Two copies of argic_integ (memory core and input steering), XI and XJ, on one clock generator and one
* bias; no comparator and no DAC (open loop). From reset, a bench input of +4 nA (XI) and -4 nA (XJ) for
* 16 clocks puts s = a+ - a- near +128 and -128 nA (2 i a clock); then both inputs are 0 and the
* integrators hold s over 64 clocks. s is read as current at the end of each phase 1 (A cells tracking):
* bench-only copies of the memory NMOS (2 x W=2 L=16, drain held at 0.3 V by VRAP, VRAN, VRJP, VRJN, which are
* the ammeters) with their gates following the A+ and A- memory gates through behavioural sources (they
* do not load the gates): s = I(A+ copy) - I(A- copy).
* Fit over the 64 transitions: s[n+1] = rho s[n] + c (c: a steady charge step, as current), on both
* trajectories together (rho, ret_c_na), and on each alone (_pos, _neg). One trajectory alone
* decays almost in a straight line, so rho and c trade against each other; the pair of opposite signs
* separates a leak (proportional to s) from a step (the same on both).
* Budget (architecture.md, Retention): rho >= 0.9975 a clock at every corner.
* Sources as in the macro benches: IREF 1 uA from a PMOS mirror on the bench supply; IIN with 10 GOhm and 100 fF;
* CLK 32.768 kHz, 5 ns edges, through 1 kOhm; RSTN released at 1.5 T + 2 us (the clock generator
* releases it at the CLK fall at 2 T: phase 2, then the first phase 1 ends at 3 T).
* Loads: NP and NN carry 30 fF each for the wire and the switches that meet them in the macro (the
* comparator's sampling gates, the parked DAC switches); the comparator's 120 fF hold capacitors join
* only while P1A is high, when the A cells drive the nodes, and are left out. The phases drive two cores'
* switch gates (about 10 fF more than one core: about what the comparator and DAC add in the macro).
* Gear integration (the trapezoidal rule rings currents through sources); reltol 1e-4: a clock's leak is
* ~0.3 nA of s, ~30 uV on a gate, and the default 1e-3 left 8 pA of scatter and moved rho by 3e-4.
.include cells/argic_integ.spice
.param tclk=30.517578125u iset=4n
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
XJ jin jp jn p1 p1b p2 p2b p1a p1ab p2a p2ab vbp vbpc iref vbnc vdd 0 argic_integ
* inputs: +iset (XI) and -iset (XJ) from the release (2 T, a gap) for 16 clocks, then 0 (18 T, a gap)
IIN 0 iin pwl(0 0 {2*tclk} 0 {2*tclk+100n} {iset} {18*tclk} {iset} {18*tclk+100n} 0)
RIIN iin 0 10G
CIIN iin 0 100f
IJN 0 jin pwl(0 0 {2*tclk} 0 {2*tclk+100n} {-iset} {18*tclk} {-iset} {18*tclk+100n} 0)
RJN jin 0 10G
CJN jin 0 100f
* summing-node loads
CNP np 0 30f
CNN nn 0 30f
CJP jp 0 30f
CJNN jn 0 30f
* ---- read-out: copies of the memory NMOS on the A+ and A- gate voltages, drains at 0.3 V
BGAP gcp 0 V=v(xi.xcore.gap)
XRAP1 dap gcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAP2 dap gcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAP dap 0 0.3
BGAN gcn 0 V=v(xi.xcore.gan)
XRAN1 dan gcn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAN2 dan gcn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAN dan 0 0.3
BGJP gjp 0 V=v(xj.xcore.gap)
XRJP1 djp gjp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJP2 djp gjp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRJP djp 0 0.3
BGJN gjn 0 V=v(xj.xcore.gan)
XRJN1 djn gjn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJN2 djn gjn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRJN djn 0 0.3
.options klu method=gear reltol=1e-4
.save i(VRAP) i(VRAN) i(VRJP) i(VRJN)
.tran 1u {82*tclk+3u}
.control
run
* drain currents of the copies (each source's current flows out of its + terminal into the drain)
let ia = -i(VRAP)
let ib = -i(VRAN)
let ja = -i(VRJP)
let jb = -i(VRJN)
linearize ia ib ja jb
let tck = 30.517578125e-6
* reads at the end of phase 1 of clocks 18 to 82 (0.5 us before the CLK fall, on the 1 us grid): s[0]
* after the inputs' last phase, then 64 held clocks
let nr = 65
let sp = vector(nr)
let sn = vector(nr)
let ap = vector(nr)
let k = 0
while k < nr
  let idx = floor(((18 + k) * tck - 0.5e-6) / 1e-6 + 0.5)
  let sp[k] = ia[idx] - ib[idx]
  let sn[k] = ja[idx] - jb[idx]
  let ap[k] = ia[idx]
  let k = k + 1
end
* fits: x = s[n], y = s[n+1]; both trajectories, then each alone
let xp = sp[0,63]
let yp = sp[1,64]
let xn = sn[0,63]
let yn = sn[1,64]
let x = vector(128)
let y = vector(128)
let k = 0
while k < 64
  let x[k] = xp[k]
  let y[k] = yp[k]
  let x[k + 64] = xn[k]
  let y[k + 64] = yn[k]
  let k = k + 1
end
let dx = x - mean(x)
let dy = y - mean(y)
let rho = mean(dx * dy) / mean(dx * dx)
let ret_c_na = (mean(y) - rho * mean(x)) * 1e9
let r = y - rho * x - ret_c_na * 1e-9
let ret_fit_rms_pa = sqrt(mean(r * r)) * 1e12
let ret_leak_pct = (1 - rho) * 100
let dx = xp - mean(xp)
let dy = yp - mean(yp)
let ret_rho_pos = mean(dx * dy) / mean(dx * dx)
let ret_c_pos_na = (mean(yp) - ret_rho_pos * mean(xp)) * 1e9
let dx = xn - mean(xn)
let dy = yn - mean(yn)
let ret_rho_neg = mean(dx * dy) / mean(dx * dx)
let ret_c_neg_na = (mean(yn) - ret_rho_neg * mean(xn)) * 1e9
let ret_s_start_pos_na = sp[0] * 1e9
let ret_s_end_pos_na = sp[64] * 1e9
let ret_s_start_neg_na = sn[0] * 1e9
let ret_s_end_neg_na = sn[64] * 1e9
let ret_ia_ua = ap[0] * 1e6
echo "s at the end of each phase 1 (nA), clocks 0 to 64 of the hold: XI (+), XJ (-)"
let k = 0
while k < nr
  let skp = sp[k] * 1e9
  let skn = sn[k] * 1e9
  echo "  clock $&k : $&skp  $&skn nA"
  let k = k + 1
end
echo "ret_s_start_pos_na = $&ret_s_start_pos_na"
echo "ret_s_end_pos_na = $&ret_s_end_pos_na"
echo "ret_s_start_neg_na = $&ret_s_start_neg_na"
echo "ret_s_end_neg_na = $&ret_s_end_neg_na"
echo "ret_ia_ua = $&ret_ia_ua"
echo "ret_rho_pos = $&ret_rho_pos"
echo "ret_c_pos_na = $&ret_c_pos_na"
echo "ret_rho_neg = $&ret_rho_neg"
echo "ret_c_neg_na = $&ret_c_neg_na"
echo "rho = $&rho"
echo "ret_leak_pct = $&ret_leak_pct"
echo "ret_c_na = $&ret_c_na"
echo "ret_fit_rms_pa = $&ret_fit_rms_pa"
.endc
.end
