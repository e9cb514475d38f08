ARGIC track_tb: memory cell tracking step response
* ------------------------------------------------------------------------------------------------
* track_tb.sp   memory-cell tracking, error 15 us after a step
* ------------------------------------------------------------------------------------------------

* ---- timing ------------------------------------------------------------------------------------
* reset, then phase 2 (B cells track) and phase 1 (A cells track), each three levels of 60 us
.param trst  = 20u             $ reset release, end of phase 1
.param tph1  = 200u            $ phase 2 to phase 1
.param thold = 60u             $ one level
.param tread = 15u             $ error read after a step, one phase
.param tend  = {tph1 + 3*thold}
.param te    = 5n              $ source edges
.param tgap  = 15n             $ between phase edges
.csparam trstc  = {trst}
.csparam tph1c  = {tph1}
.csparam tholdc = {thold}
.csparam treadc = {tread}

* ---- supplies and reference --------------------------------------------------------------------
VDD    vdd  0 {vdd}
VBENCH vb   0 {vdd}
* 1.0 uA from a PMOS mirror on the bench supply
IREFS  irs  0 1u
XIRD   irs  irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO   iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF  iref 0 50f

* ---- phases ------------------------------------------------------------------------------------
* argic_clkgen's order through 1 kOhm: reset holds P1A and P2A high, released as an end of phase 1
VP1A  p1as  0 pwl(0 {vdd} {trst} {vdd} {trst+te} 0 {tph1+2*tgap} 0 {tph1+2*tgap+te} {vdd})
VP1AB p1abs 0 pwl(0 0 {trst} 0 {trst+te} {vdd} {tph1+2*tgap} {vdd} {tph1+2*tgap+te} 0)
VP2   p2s   0 pwl(0 0 {trst+tgap} 0 {trst+tgap+te} {vdd} {tph1+tgap} {vdd} {tph1+tgap+te} 0)
VP2B  p2bs  0 pwl(0 {vdd} {trst+tgap} {vdd} {trst+tgap+te} 0 {tph1+tgap} 0 {tph1+tgap+te} {vdd})
VP2A  p2as  0 pwl(0 {vdd} {tph1} {vdd} {tph1+te} 0)
VP2AB p2abs 0 pwl(0 0 {tph1} 0 {tph1+te} {vdd})
VP1   p1s   0 pwl(0 0 {tph1+3*tgap} 0 {tph1+3*tgap+te} {vdd})
VP1B  p1bs  0 pwl(0 {vdd} {tph1+3*tgap} {vdd} {tph1+3*tgap+te} 0)
RP1A  p1as  p1a  1k
RP1AB p1abs p1ab 1k
RP2   p2s   p2   1k
RP2B  p2bs  p2b  1k
RP2A  p2as  p2a  1k
RP2AB p2abs p2ab 1k
RP1   p1s   p1   1k
RP1B  p1bs  p1b  1k
* RSTN released after P2 rises
VRST  rsts  0 pwl(0 0 {trst+2*tgap} 0 {trst+2*tgap+te} {vdd})
RRST  rsts  rstn 1k
RFB   vb    fben 1k

* ---- steps -------------------------------------------------------------------------------------
* The DAC's own IREF/4 moved between the nodes: y = 1 sinks from NP on phase 1 and from NN on phase 2.
* Each phase holds y = 1, 0, 1 for 60 us, so every tracking cell takes a step of each sign.
.param ya = {tph1 - 2*thold}
.param yb = {tph1 - thold}
.param yc = {tph1 + thold}
.param yd = {tph1 + 2*thold}
VY    yy  0 pwl(0 {vdd} {ya} {vdd} {ya+te} 0 {yb} 0 {yb+te} {vdd} {yc} {vdd} {yc+te} 0 {yd} 0 {yd+te} {vdd})
VYB   yyb 0 pwl(0 0 {ya} 0 {ya+te} {vdd} {yb} {vdd} {yb+te} 0 {yc} 0 {yc+te} {vdd} {yd} {vdd} {yd+te} 0)

* ---- macro around the summing nodes ------------------------------------------------------------
* NP = NAP = NBP and NN = NAN = NBN, as argic_integ joins them
* rotation held at R2R1R0 = 111 (unit 2), the DAC on that unit
XB    iref vbp  vbpc vbnc dacd vdd vdd vdd 0 0 0 vdd 0    argic_bias
XC    np   np   nn   nn   p1a p1ab p2a p2ab p2 p2b vbp vbpc iref vbnc vdd 0 argic_sicore
XS    iin  np   nn   p1   p1b p2  p2b vdd 0 argic_steer
XK    np   nn   p1a  p1ab p1  rstn kq  kqb vdd 0 argic_cmp
XD    yy   yyb  fben rstn p1  p1b p2  p2b np nn dacd vbnc vdd 0 argic_fbdac
* comparator outputs: the DAC's Y and YB come from the bench, so the steps are known
CKQ   kq   0    20f
CKQB  kqb  0    20f
* no input; the pin and the trim DAC's output as 100 fF
IIN   0    iin  0
RIIN  iin  0    10G
CIIN  iin  0    100f
* wiring between the blocks, an estimate (the top level is not drawn)
CNP   np   0    30f
CNN   nn   0    30f

* ---- read-out ----------------------------------------------------------------------------------
* memory NMOS copies on the labelled gates, drains at 0.3 V
BGAP  gcap 0 V=v(xc.gap)
BGBP  gcbp 0 V=v(xc.gbp)
BGAN  gcan 0 V=v(xc.gan)
BGBN  gcbn 0 V=v(xc.gbn)
XRAP1 dap  gcap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAP2 dap  gcap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBP1 dbp  gcbp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBP2 dbp  gcbp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAN1 dan  gcan 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAN2 dan  gcan 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBN1 dbn  gcbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBN2 dbn  gcbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAP  dap  0 0.3
VRBP  dbp  0 0.3
VRAN  dan  0 0.3
VRBN  dbn  0 0.3

* step cap 20 ns: at ss_cold the 15 us error as at 10 ns, overshoot 1.00 % against 0.93 %
.options klu method=gear reltol=1e-5 abstol=1e-14
.save i(VRAP) i(VRBP) i(VRAN) i(VRBN) v(np) v(nn)
.tran 20n {tend}

.control
run
let th = tholdc
let tr = treadc
let ia_p = -i(VRAP)
let ib_p = -i(VRBP)
let ia_n = -i(VRAN)
let ib_n = -i(VRBN)
* Each side's two cells summed: the held cell's droop, which the tracking cell follows, is no error.
let sp = ia_p + ib_p
let sn = ia_n + ib_n

* ---- one step ----------------------------------------------------------------------------------
* the level before the step and the final value: the last 1 us of each hold
* settle: last time off by 0.1 % before the final window; 59 us means not settled in the hold
let err_max = 0
let over_max = 0
let step_min = 1
let settle_max = 0
let k = 0
while k lt 4
  if k lt 2
    let ts = tph1c - (2 - k)*th
  else
    let ts = tph1c + (k - 1)*th
  end
  let t0a = ts - 1u
  let tfa = ts + th - 1u
  let tfb = ts + th
  let trd = ts + tr
  let tsv = ts
  let w0 = (time gt t0a) * (time lt ts)
  let wf = (time gt tfa) * (time lt tfb)
  let wh = (time gt ts) * (time lt tfb)
  let wm = (time gt ts) * (time lt tfa)
  * NP side, then NN side
  let s0 = mean(w0*sp)/mean(w0)
  let sf = mean(wf*sp)/mean(wf)
  meas tran srd find sp at=$&trd
  let stp = sf - s0
  let e_np = 100*abs(srd - sf)/abs(stp)
  if stp gt 0
    let o_np = 100*(vecmax(wh*sp) - sf)/stp
  else
    let o_np = 100*(sf - vecmin(wh*sp + (1 - wh)*sf))/abs(stp)
  end
  let st_np = stp
  let esp = wm*abs(sp - sf)/abs(stp)
  meas tran tsx when esp=0.001 cross=last
  let ts_np = (tsx - tsv)*1e6
  let s0 = mean(w0*sn)/mean(w0)
  let sf = mean(wf*sn)/mean(wf)
  meas tran srd find sn at=$&trd
  let stp = sf - s0
  let e_nn = 100*abs(srd - sf)/abs(stp)
  if stp gt 0
    let o_nn = 100*(vecmax(wh*sn) - sf)/stp
  else
    let o_nn = 100*(sf - vecmin(wh*sn + (1 - wh)*sf))/abs(stp)
  end
  let st_nn = stp
  let esn = wm*abs(sn - sf)/abs(stp)
  meas tran tsx when esn=0.001 cross=last
  let ts_nn = (tsx - tsv)*1e6
  let tus = tsv*1e6
  let snp = st_np*1e6
  let snn = st_nn*1e6
  echo "step at $&tus us: np $&snp uA err $&e_np % over $&o_np % settle $&ts_np us, nn $&snn uA err $&e_nn % over $&o_nn % settle $&ts_nn us"
  if ts_np gt settle_max
    let settle_max = ts_np
  end
  if ts_nn gt settle_max
    let settle_max = ts_nn
  end
  if e_np gt err_max
    let err_max = e_np
  end
  if e_nn gt err_max
    let err_max = e_nn
  end
  if o_np gt over_max
    let over_max = o_np
  end
  if o_nn gt over_max
    let over_max = o_nn
  end
  if abs(st_np) lt step_min
    let step_min = abs(st_np)
  end
  if abs(st_nn) lt step_min
    let step_min = abs(st_nn)
  end
  let k = k + 1
end

* ---- worst of the eight ------------------------------------------------------------------------
* a step under 0.2 uA means the DAC did not move: no reading, so the row fails
let track_step_min_ua = step_min*1e6
let track_err15_pct = err_max
if track_step_min_ua lt 0.2
  let track_err15_pct = 100
end
let track_over_pct = over_max
let settle_max_us = settle_max
echo "track_step_min_ua = $&track_step_min_ua"
echo "settle_max_us = $&settle_max_us"
echo "track_over_pct = $&track_over_pct"
echo "track_err15_pct = $&track_err15_pct"
wrdata track.dat ia_p ib_p ia_n ib_n v(np) v(nn)
.endc
.end
