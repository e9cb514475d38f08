ARGIC ret_tb: retention rho of the integrator, open loop (R8)
* ------------------------------------------------------------------------------------------------
* ret_tb.sp   integrator retention over 64 open-loop clocks
* ------------------------------------------------------------------------------------------------
* Two integrators start from opposite states, so the fit of s[n+1] = rho s[n] + c separates a leak
* (proportional to s) from a charge step (the same on both). One trajectory alone decays almost in a
* straight line, and rho and c then trade against each other.
* The comparator's 120 fF hold capacitors join only while the A cells drive the nodes, and are left out.
* reltol 1e-4, because the default left 8 pA of scatter and moved rho by 3e-4.
.include cells/argic_integ.spice

* ---- supplies and reference --------------------------------------------------------------------
.param tclk=30.517578125u iset=4n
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

* ---- bias, clocks, integrators -----------------------------------------------------------------
* rotation held at R2R1R0 = 111 (unit 2), its DAC unit drawn from the bench supply
XB  iref vbp  vbpc vbnc vb   vdd vdd vdd 0 0 0 vdd 0    argic_bias
XCK clk  rstn p1   p1b  p1a p1ab p2  p2b p2a  p2ab rsti vdd 0    argic_clkgen
* two integrators, VBN on the IREF net
XI  iin  np   nn   p1   p1b p2   p2b p1a p1ab p2a  p2ab vbp vbpc iref vbnc vdd 0 argic_integ
XJ  jin  jp   jn   p1   p1b p2   p2b p1a p1ab p2a  p2ab vbp vbpc iref vbnc vdd 0 argic_integ

* ---- inputs and loads --------------------------------------------------------------------------
* +iset and -iset for 16 clocks after release
IIN  0   iin pwl(0 0 {2*tclk} 0 {2*tclk+100n} {iset} {18*tclk} {iset} {18*tclk+100n} 0)
RIIN iin 0 10G
CIIN iin 0 100f
IJN  0   jin pwl(0 0 {2*tclk} 0 {2*tclk+100n} {-iset} {18*tclk} {-iset} {18*tclk+100n} 0)
RJN  jin 0 10G
CJN  jin 0 100f
* summing-node loads, 30 fF of wire and switches
CNP  np  0 30f
CNN  nn  0 30f
CJP  jp  0 30f
CJNN jn  0 30f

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
BGJP  gjp 0 V=v(xj.xcore.gap)
XRJP1 djp gjp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJP2 djp gjp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRJP  djp 0 0.3
BGJN  gjn 0 V=v(xj.xcore.gan)
XRJN1 djn gjn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJN2 djn gjn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRJN  djn 0 0.3

* ---- simulation --------------------------------------------------------------------------------
.options klu method=gear reltol=1e-4
.save i(VRAP) i(VRAN) i(VRJP) i(VRJN)
.tran 1u {82*tclk+3u}
.control
run
* drain currents of the copies
let ia = -i(VRAP)
let ib = -i(VRAN)
let ja = -i(VRJP)
let jb = -i(VRJN)
linearize ia ib ja jb
let tck = 30.517578125e-6
* end of phase 1, clocks 18 to 82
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
* fits, both trajectories and each alone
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
