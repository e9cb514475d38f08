ARGIC cmp_tb: comparator decisions, kick, reset and supply current
* ------------------------------------------------------------------------------------------------
* cmp_tb.sp   comparator decisions, offset, kick and reset
* ------------------------------------------------------------------------------------------------
* Each summing node is a source through 100 kOhm with 100 fF, like a tracking memory cell. The decisions
* run from +-100 mV down to +-0.1 mV, each small input after a large one of the other sign, and two
* repeat, since a repeated decision must not glitch.
* The clocks run through reset, and Y = 0 must hold whatever they do.
* From clock 16 a search of nsrch clocks finds the input at which the decision turns: each clock's
* decision moves the input against itself by a step that shrinks by rsrch a clock. The offset as node
* current divides that input by the summing node's transresistance, the slope of a second replica
* cell's node voltage against a current put into it.

* ---- parameters --------------------------------------------------------------------------------
.param tclk = 30.517578125u
.param d0 = 100m
.param d1=100m d2=-100m d3=1m d4=-1m d5=0.2m d6=-0.2m d7=0.1m
.param d8=-0.1m d9=-0.1m d10=100m d11=-0.1m d12=-100m d13=0.1m d14=0.1m
.param d15 = 100m
* offset search: first step, step ratio, clocks
.param ssrch = 12m
.param rsrch = 0.6
.param nsrch = 22
.param t0s   = {16*tclk}
* phase timing, P1A falls tadv before P1
.param tp1r=0.1u pwp1=15.2u tadv=5n
.csparam vddc = {vdd}
.csparam tclkc = {tclk}
.csparam tfc = {tp1r + 2n + pwp1 + 1n}
.csparam tadvc = {tadv}
.csparam nsrchc = {nsrch}
.csparam tstopc = {(16 + nsrch)*tclk}

* ---- supply and clocks -------------------------------------------------------------------------
Vsup   vdd 0 {vdd}
VBENCH vb  0 {vdd}

* clocks through 1 kOhm
* Falling pulses start the run inside phase 1, which gives a clean operating point.
VP1   p1s   0    PULSE({vdd} 0 {tp1r + 2n + pwp1} 2n 2n {tclk - pwp1 - 4n} {tclk})
VP1A  p1as  0    PULSE({vdd} 0 {tp1r + 2n + pwp1 - tadv} 2n 2n {tclk - pwp1 + tadv - 4n} {tclk})
VP1AB p1abs 0    PULSE(0 {vdd} {tp1r + 2n + pwp1 - tadv} 2n 2n {tclk - pwp1 + tadv - 4n} {tclk})
RP1   p1s   p1   1k
RP1A  p1as  p1a  1k
RP1AB p1abs p1ab 1k
* reset in clock 0 and again from phase 2 of clock 14
VRST  rsts  0    PWL(0 0 {tclk+50n} 0 {tclk+52n} {vdd} {14*tclk+20u} {vdd} {14*tclk+20.002u} 0
+ {15*tclk+20u} 0 {15*tclk+20.002u} {vdd})
RRST rsts rstn 1k

* ---- inputs ------------------------------------------------------------------------------------
* differential input, one level a clock
VD vdn 0 PWL(0 {d0} {0*tclk+20u} {d0} {0*tclk+20.1u} {d1}
+ {1*tclk+20u} {d1} {1*tclk+20.1u} {d2} {2*tclk+20u} {d2} {2*tclk+20.1u} {d3}
+ {3*tclk+20u} {d3} {3*tclk+20.1u} {d4} {4*tclk+20u} {d4} {4*tclk+20.1u} {d5}
+ {5*tclk+20u} {d5} {5*tclk+20.1u} {d6} {6*tclk+20u} {d6} {6*tclk+20.1u} {d7}
+ {7*tclk+20u} {d7} {7*tclk+20.1u} {d8} {8*tclk+20u} {d8} {8*tclk+20.1u} {d9}
+ {9*tclk+20u} {d9} {9*tclk+20.1u} {d10} {10*tclk+20u} {d10} {10*tclk+20.1u} {d11}
+ {11*tclk+20u} {d11} {11*tclk+20.1u} {d12} {12*tclk+20u} {d12} {12*tclk+20.1u} {d13}
+ {13*tclk+20u} {d13} {13*tclk+20.1u} {d14} {14*tclk+20u} {d14} {14*tclk+20.1u} {d15}
+ {15*tclk+20u} {d15} {15*tclk+20.1u} 0
+ )
* offset search: 1 us update windows from 20 us into each clock, after the decision has settled
VSG  sg  0   PULSE(0 1 {t0s + 20u} 10n 10n 1u {tclk})
BSR  0   vx  I = {1n*ssrch/1u} * v(sg) * exp({ln(rsrch)/tclk}*(time - {t0s})) * (v(y) > {0.5*vdd} ? -1 : 1)
CSR  vx  0   1n
RSR  vx  0   1e15
BSUM vsum 0  V = v(vdn) + v(vx)
* common mode: the summing-node replica, on the bench supply so the comparator's current stays apart
ECM cm  0  vnode 0 1
EP  inp cm vsum 0 0.5
EN  inn cm vsum 0 -0.5
* memory-cell impedance at each node
RNP inp np 100k
CNP np  0  100f
RNN inn nn 100k
CNN nn  0  100f

* ---- summing-node replica ----------------------------------------------------------------------
* as dac_tb: argic_bias from 1.0 uA, and the core's replica cell, J and cascode into a memory diode
IREFS irs   0     1u
XIRD  irs   irs   vb vb sky130_fd_pr__pfet_01v8 w=4 l=8  ad=1.16 as=1.16 pd=8.58  ps=8.58
XIRO  iref  irs   vb vb sky130_fd_pr__pfet_01v8 w=4 l=8  ad=1.16 as=1.16 pd=8.58  ps=8.58
CIREF iref  0     50f
* rotation held at R2R1R0 = 111 (unit 2), its DAC unit drawn from the bench supply
XB    iref  vbp   vbpc vbnc vb   vb vb vb 0 0 0 vb 0 argic_bias
XRJ1A rj    vbp   vb vb sky130_fd_pr__pfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XRJ1B rj    vbp   vb vb sky130_fd_pr__pfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XRJ2A rj    vbp   vb vb sky130_fd_pr__pfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XRJ2B rj    vbp   vb vb sky130_fd_pr__pfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XRJC  vnode vbpc  rj vb sky130_fd_pr__pfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMC  vnode vbnc  rx 0  sky130_fd_pr__nfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM1  rx    vnode 0  0  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRM2  rx    vnode 0  0  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- transresistance replica -------------------------------------------------------------------
* a second replica cell, its node fed ITR
XTJ1A tj    vbp   vb vb sky130_fd_pr__pfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XTJ1B tj    vbp   vb vb sky130_fd_pr__pfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XTJ2A tj    vbp   vb vb sky130_fd_pr__pfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XTJ2B tj    vbp   vb vb sky130_fd_pr__pfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XTJC  tnode vbpc  tj vb sky130_fd_pr__pfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XTMC  tnode vbnc  tx 0  sky130_fd_pr__nfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XTM1  tx    tnode 0  0  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTM2  tx    tnode 0  0  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58
ITR   0     tnode 0

* ---- comparator and loads ----------------------------------------------------------------------
XDUT np nn p1a p1ab p1 rstn y yb vdd 0 argic_cmp

CY  y  0 30f
CYB yb 0 30f

* ---- simulation --------------------------------------------------------------------------------
* reltol 1e-6 for 0.1 mV decisions
* At the default 1e-3 decisions of 1 mV and below came out wrong or hung, and 1e-4 still missed 0.1 mV
* at tt. 1e-5 and tighter give the same results as here.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
* transresistance: node voltage against 4 nA put into the second replica's node
dc ITR -2n 2n 4n
let rt = (v(tnode)[1] - v(tnode)[0])/4n
let rtmv = rt*1e-6
set rtval = "$&rt"
echo "rt_mv_per_na = $&rtmv"
save v(np) v(nn) v(inp) v(inn) v(vdn) v(vx) v(y) v(yb) v(cm) i(vsup)
tran 0.2u $&tstopc
let rt = $rtval
let tt = time
let vd = vddc
let tc = tclkc
let hi = 0.9*vd
let lo = 0.1*vd
let dd = v(np) - v(nn) - v(inp) + v(inn)
let yy = v(y)
let yn = v(yb)
let errs = 0
let tdw = 0
let kick = 0
let kicks = 0
let eprev = 0
let k = 1
while k le 14
  let tk = k*tc + tfc
  let ta = tk - tadvc
  let tn = tk + tc
  if k eq 14
    let tn = 14*tc + 19.9u
  end
  * expected decision: the sign of the input applied before P1A fell
  let wv = (tt gt tk - 3u) * (tt lt tk - 0.5u)
  let vin = mean(wv*v(vdn))/mean(wv)
  let e = 2*(vin gt 0) - 1
  if e gt 0
    let wrong = (yy lt hi) + (yn gt lo)
  else
    let wrong = (yy gt lo) + (yn lt hi)
  end
  let wrong = wrong gt 0
  * the decision holds from 1 us after P1 fell to the next decision
  let wh = (tt gt tk + 1u) * (tt lt tn)
  let bad = vecmax(wh*wrong) gt 0
  if bad gt 0
    let errs = errs + 1
  end
  * settling, right decisions only: last sample within 10 us after P1 fell with Y or YB short of 90 %
  let ws = (tt gt tk) * (tt lt tk + 10u) * (tt lt tn)
  let tlast = vecmax(ws*wrong*tt)
  let td = 0
  if tlast gt 0
    let td = tlast - tk
  end
  if bad eq 0
    if td gt tdw
      let tdw = td
    end
  end
  * a repeated decision must not glitch
  if e eq eprev
    let wg = (tt gt tk - 1u) * (tt lt tk + 1u)
    if vecmax(wg*wrong) gt 0
      let errs = errs + 1
    end
  end
  * kick: differential node voltage against the sources, from P1A falling to 1 us after P1 fell,
  * taken from its settled value before P1A fell
  let wb = (tt gt ta - 3u) * (tt lt ta - 20n)
  let d0 = mean(wb*dd)/mean(wb)
  let wk = (tt ge ta) * (tt le tk + 1u)
  let kk = vecmax(wk*abs(dd - d0))
  if kk gt kick
    let kick = kk
  end
  if abs(vin) lt 1.5m
    if kk gt kicks
      let kicks = kk
    end
  end
  let tdn = td*1e9
  let kuvk = kk*1e6
  let vinm = vin*1e3
  echo "decision $&k input_mV $&vinm expected $&e settle_ns $&tdn kick_uV $&kuvk wrong $&bad errors_so_far $&errs"
  let eprev = e
  let k = k + 1
end
* offset search: the input held at each sampling instant and the decision that followed
let k = 16
while k lt 16 + nsrchc
  let tk = k*tc + tfc
  let ws = (tt gt tk - 3u) * (tt lt tk - 0.5u)
  let vsk = mean(ws*v(vx))/mean(ws)*1e6
  let wy = (tt gt tk + 1u) * (tt lt tk + 4u)
  let yk = mean(wy*yy)/mean(wy)
  echo "search $&k input_uV $&vsk y_V $&yk"
  let k = k + 1
end
let vos = v(vx)[length(tt) - 1]
let vosmv = vos*1e3
let vosna = vos/rt*1e9
* reset: clock 0 (until RSTN rises) and the second assertion (from 0.1 us after RSTN fell)
let wr = (tt lt tc) + (tt gt 14*tc + 20.1u) * (tt lt 15*tc + 20u)
let rbad = vecmax(wr*((yy gt lo) + (yn lt hi)))
let rok = 1
if rbad gt 0
  let rok = 0
end
let t14 = 14*tc
meas tran iavg avg i(vsup) from=$&tc to=$&t14
let idd = -iavg*1e6
let tdns = tdw*1e9
let kuv = kick*1e6
let ksuv = kicks*1e6
meas tran vcm_v avg v(cm) from=$&tc to=$&t14
echo "dec_ok = $&errs"
echo "tdec_ns = $&tdns"
echo "kick_uv = $&kuv"
echo "kick_small_uv = $&ksuv"
echo "rst_ok = $&rok"
echo "idd_ua = $&idd"
echo "cmp_offset_mv = $&vosmv"
echo "cmp_offset_na = $&vosna"
.endc

.end
