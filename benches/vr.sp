ARGIC vr bench: the reference's track-and-hold mirror with a threshold shift set on M2
* ------------------------------------------------------------------------------------------------
* vr.sp   track-and-hold mirror against the reference's error expressions
* ------------------------------------------------------------------------------------------------
* Background: "Distortion Analysis of Switched Current Circuits", sections 3.1 to 3.3 (Figure 1.2d).
* M2's drain is held at M1's drain voltage by a unity-gain VCVS, so lambda Vds does not enter. In the
* macro the held current also goes into a node at about that voltage.
* The reference's dVt is Vt1 - Vt2, so M2's delvto is set to the kit's own value minus dVt. The kit's
* value is 0 at tt and not at ss and ff, so it is read first.

* ---- supplies ----------------------------------------------------------------------------------
.param idc=1u
VDD    vdd 0 {vdd}
VBENCH vb  0 {vdd}

* ---- sources -----------------------------------------------------------------------------------
* bias current, 1 GOhm and 50 fF across it
IDC  vb   d1  {idc}
RDC  vb   d1  1G
CDC  vb   d1  50f
* input i1, set in .control
I1   vb   d1  0
RI1  d1   0   10G
CI1  d1   0   100f
* switch closed, through 1 kOhm
VPH  phs  0   {vdd}
RPH  phs  ph  1k
VPHB phbs 0   0
RPHB phbs phb 1k

* ---- mirror ------------------------------------------------------------------------------------
* M1, memory device as a diode, Vgst ~0.2 V
XM1 d1 d1  s1 0   sky130_fd_pr__nfet_01v8 w=2   l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
VS1 s1  0  0
* Ms, the core's gate switch, NMOS half
XSN d1 ph  g2 0   sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* Ms, PMOS half
XSP d1 phb g2 vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* half-size dummies on the held side
XDN g2 phb g2 0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDP g2 ph  g2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
* gate capacitor, ~2 pF as in the core
XCG 0  g2  0  0   sky130_fd_pr__nfet_01v8 w=16  l=15   ad=4.64  as=4.64  pd=32.58 ps=32.58
* M2, same geometry, threshold shift on its delvto
XM2 d2 g2  0  0   sky130_fd_pr__nfet_01v8 w=2   l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
* M2's drain at M1's drain voltage
E2  d2s 0  d1 0 1
VAM d2s d2 0

* ---- simulation --------------------------------------------------------------------------------
* tight tolerances: HD2 at dVt = 5 mV is ~0.1 nA
.options reltol=1e-7 abstol=1e-16 vntol=1e-10
.save i(vam) i(vs1) v(d1)
.control
set noaskquit
let npts = 64
let ia = 0.25u
let istep = 10n
let shifts = vector(5)
let shifts[0] = 0
let shifts[1] = 10m
let shifts[2] = 5m
let shifts[3] = -5m
let shifts[4] = -10m
* the kit's own delvto of M2 and M1
let dvkit = @m.xm2.msky130_fd_pr__nfet_01v8[delvto]
let dvkit1 = @m.xm1.msky130_fd_pr__nfet_01v8[delvto]
let dvset = vector(5)
let dvtm = vector(5)
let iout0 = vector(5)
let islope = vector(5)
let rec = vector(320)
let krec = vector(320)
let irec = vector(320)
let vgs = 0
let vth1 = 0
let gm1 = 0
let im1 = 0
let ipl = 0
let j = 0
while j < 5
  let dvm = dvkit - shifts[j]
  alter @m.xm2.msky130_fd_pr__nfet_01v8[delvto] = dvm
  let dvset[j] = @m.xm2.msky130_fd_pr__nfet_01v8[delvto]
  alter I1 dc = 0
  op
  let iout0[j] = i(vam)
  let dvtm[j] = @m.xm1.msky130_fd_pr__nfet_01v8[vth] - @m.xm2.msky130_fd_pr__nfet_01v8[vth]
  if j eq 0
    let vgs = v(d1)
    let vth1 = @m.xm1.msky130_fd_pr__nfet_01v8[vth]
    let gm1 = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
    let im1 = i(vs1)
  end
  destroy op1
  alter I1 dc = istep
  op
  let ipl = i(vam)
  destroy op1
  let imstep = -istep
  alter I1 dc = imstep
  op
  let islope[j] = (ipl - i(vam)) / (2 * istep)
  destroy op1
  let k = 0
  while k < npts
    let ival = ia * cos(2 * pi * k / npts)
    alter I1 dc = ival
    op
    let rec[j * npts + k] = i(vam)
    let krec[j * npts + k] = j * 1000 + k
    let irec[j * npts + k] = ival
    destroy op1
    let k = k + 1
  end
  let j = j + 1
end
* Vgst of M1 at Idc (unshifted): main, the square law's from the device's own gm (2 Idc/gm, the Vgst that
* K = Idc/Vgst^2 and gm = 2 K Vgst give); _vth, Vgs less the model's vth (BSIM4's threshold, which is not
* the square law's intercept in moderate inversion)
let vgst = 2 * im1 / gm1
let vgstvth = vgs - vth1
* figures: offset and gain error of each shift less the unshifted device's own
let offset = 100 * (iout0 - iout0[0]) / im1
let gerr = 100 * (islope - islope[0])
* predictions, reference eqs. 3.20 and 3.22 (small-signal: i1 -> 0)
let vr = dvtm / vgst
let offpred = 100 * (vr * vr + 2 * vr)
let gpred = 100 * vr
let offratio = offset / offpred
let gratio = gerr / gpred
let vrvth = dvtm / vgstvth
let offratiovth = offset / (100 * (vrvth * vrvth + 2 * vrvth))
let gratiovth = gerr / (100 * vrvth)
* checks: M1 keeps the kit's delvto, and the shift reached M2 (value read back, model vth, current)
let dvkit_mv = 1000 * dvkit
let dvkit1_mv = 1000 * dvkit1
echo "vr_delvto_kit_mv = $&dvkit_mv"
echo "vr_delvto_kit_m1_mv = $&dvkit1_mv"
let dvset_mv = 1000 * (dvset[1] - dvkit)
echo "vr_delvto_step_mv = $&dvset_mv"
let moved = 100 * (iout0[1] - iout0[0]) / im1
echo "vr_moved_pct = $&moved"
* results, dVt = +10 mV (dVt read back as vth of M1 less vth of M2, at i1 = 0)
let vgst_mv = 1000 * vgst
let vgstvth_mv = 1000 * vgstvth
let vgs_mv = 1000 * vgs
let idc_na = 1e9 * im1
let dvt_mv = 1000 * dvtm[1]
echo "vr_idc_na = $&idc_na"
echo "vr_vgs_mv = $&vgs_mv"
echo "vr_vgst_mv = $&vgst_mv"
echo "vr_vgst_vth_mv = $&vgstvth_mv"
echo "vr_dvt_mv = $&dvt_mv"
let r = offset[1]
echo "offset_pct = $&r"
let r = offpred[1]
echo "offset_pred_pct = $&r"
let r = offratio[1]
echo "offset_ratio = $&r"
let r = offratiovth[1]
echo "offset_ratio_vth = $&r"
let r = gerr[1]
echo "gain_err_pct = $&r"
let r = gpred[1]
echo "gain_err_pred_pct = $&r"
let r = gratio[1]
echo "gain_ratio = $&r"
let r = gratiovth[1]
echo "gain_ratio_vth = $&r"
* the unshifted device's own figures (subtracted above): Iout against M1's current, slope less 1
let r = 100 * (iout0[0] - im1) / im1
echo "offset_self_pct = $&r"
let r = 100 * (islope[0] - 1)
echo "gain_err_self_pct = $&r"
* the other shifts: ratios only (p5 = +5 mV, m5 = -5 mV, m10 = -10 mV)
let r = offratio[2]
echo "offset_ratio_p5 = $&r"
let r = gratio[2]
echo "gain_ratio_p5 = $&r"
let r = offratio[3]
echo "offset_ratio_m5 = $&r"
let r = gratio[3]
echo "gain_ratio_m5 = $&r"
let r = offratio[4]
echo "offset_ratio_m10 = $&r"
let r = gratio[4]
echo "gain_ratio_m10 = $&r"
* for the post, in plots of their own (wrdata needs a scale): vr.dat, one row a point (point = 1000 j + k,
* i1, Iout); vr_shift.dat, one row a shift (shift_no = j, dVt, Vgst = 2 Idc/gm, Vgst = Vgs - vth, Idc); both with a header row
let vgstv = vector(5)
let vgstvthv = vector(5)
let imv = vector(5)
let j = 0
while j < 5
  let vgstv[j] = vgst
  let vgstvthv[j] = vgstvth
  let imv[j] = im1
  let j = j + 1
end
set wr_singlescale
set wr_vecnames
setplot new
let point = const.krec
let i1 = const.irec
let iout = const.rec
setscale point
wrdata vr.dat i1 iout
setplot new
let shift_no = vector(5)
let dvt = const.dvtm
let vgst_gm = const.vgstv
let vgst_vth = const.vgstvthv
let idc = const.imv
setscale shift_no
wrdata vr_shift.dat dvt vgst_gm vgst_vth idc
setplot const
echo "vr_run_end = 1"
.endc
.end
