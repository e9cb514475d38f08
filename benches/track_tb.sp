ARGIC track_tb: memory cell tracking step response
* ------------------------------------------------------------------------------------------------
* track_tb.sp   memory-cell tracking loop, current step response
* ------------------------------------------------------------------------------------------------
* The B cells track their own nodes with no input, so every gate has a DC path.
* Each step is judged over the 15 us that follow it, as long as a phase.
.param istep=0.25u

* ---- supplies and reference --------------------------------------------------------------------
VDD    vdd  0 {vdd}
VBENCH vb   0 {vdd}
IREFS  irs  0 1u
XIRD   irs  irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO   iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF  iref 0 50f

* ---- static phases through 1 kOhm --------------------------------------------------------------
RP1A  vdd p1a  1k
RP1AB 0   p1ab 1k
RP2A  vdd p2a  1k
RP2AB 0   p2ab 1k
RP2   0   p2   1k
RP2B  vdd p2b  1k
RP1   vdd p1   1k
RP1B  0   p1b  1k

* ---- bias and core -----------------------------------------------------------------------------
XB   iref vbp vbpc vbnc vdd 0    argic_bias
XC   nap  nbp nan  nbn  p1a p1ab p2a p2ab p2 p2b vbp vbpc iref vbnc vdd 0 argic_sicore
CNAP nap  0   30f
CNAN nan  0   30f

* ---- input steps -------------------------------------------------------------------------------
* into NAP, inverted into NAN, phase 2 to 0.7 V dumps
IINP   0     iinp pwl(0 0 20u 0 20.01u {istep} 40u {istep} 40.01u 0 60u 0 60.01u {-istep} 80u {-istep} 80.01u 0)
RINP   iinp  0   10G
CINP   iinp  0   100f
XSP    iinp  nap dump  p1 p1b p2 p2b vdd 0 argic_steer
IINN   0     iinn pwl(0 0 20u 0 20.01u {-istep} 40u {-istep} 40.01u 0 60u 0 60.01u {istep} 80u {istep} 80.01u 0)
RINN   iinn  0   10G
CINN   iinn  0   100f
XSN    iinn  nan dumpn p1 p1b p2 p2b vdd 0 argic_steer
VDUMP  dump  0   0.7
VDUMPN dumpn 0   0.7

* ---- read-out ----------------------------------------------------------------------------------
* memory NMOS copy on the A+ gate, drain at 0.3 V
BGAP  gcp 0 V=v(xc.gap)
XRAP1 dap gcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAP2 dap gcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAP  dap 0 0.3

.options klu method=gear reltol=1e-5 abstol=1e-14
.save i(VRAP) v(nap) v(xc.gap)
.tran 10n 100u

.control
run
let ia = -i(VRAP)

* ---- positive step at 20 us --------------------------------------------------------------------
meas tran i0p  avg ia from=18u   to=19.9u
meas tran finp avg ia from=34u   to=35u
meas tran pkp  max ia from=20u   to=35u
let stepp = finp - i0p
let errp  = (time gt 20u)*(time lt 35u)*abs(ia - finp)/abs(stepp)
meas tran tsp  when errp=0.001 cross=last
let over_pos_pct  = 100*(pkp - finp)/stepp
let settle_pos_us = tsp*1e6 - 20

* ---- negative step at 60 us --------------------------------------------------------------------
meas tran i0n  avg ia from=58u   to=59.9u
meas tran finn avg ia from=74u   to=75u
meas tran mnn  min ia from=60u   to=75u
let stepn = i0n - finn
let errn  = (time gt 60u)*(time lt 75u)*abs(ia - finn)/abs(stepn)
meas tran tsn  when errn=0.001 cross=last
let over_neg_pct  = 100*(finn - mnn)/stepn
let settle_neg_us = tsn*1e6 - 60

* ---- worst of the two --------------------------------------------------------------------------
let track_over_pct = over_pos_pct
if over_neg_pct > track_over_pct
  let track_over_pct = over_neg_pct
end
let track_settle_us = settle_pos_us
if settle_neg_us > track_settle_us
  let track_settle_us = settle_neg_us
end
let step_pos_ua = stepp*1e6
let step_neg_ua = stepn*1e6
echo "step_pos_ua = $&step_pos_ua"
echo "step_neg_ua = $&step_neg_ua"
echo "over_pos_pct = $&over_pos_pct"
echo "over_neg_pct = $&over_neg_pct"
echo "settle_pos_us = $&settle_pos_us"
echo "settle_neg_us = $&settle_neg_us"
echo "track_over_pct = $&track_over_pct"
echo "track_settle_us = $&track_settle_us"
wrdata track.dat ia v(nap) v(xc.gap)
.endc
.end
