ARGIC vr bench: the reference's track-and-hold mirror with a threshold shift set on M2
* Background: "Distortion Analysis of Switched Current Circuits", sections 3.1 to 3.3 (Figure 1.2d).
* M1 (diode) and M2 (output) are ARGIC's memory device, nfet_01v8 W=2 L=8; the switch Ms between their
* gates is a CMOS transmission gate W=1 L=0.15, closed (tracking) for every point here, with half-size
* dummies on M2's gate (the side that holds) and the memory cell's gate capacitor (W=16 L=15, ~2 pF).
* Sources (bench only): Idc = 1.0 uA from a source with 1 GOhm and 50 fF across it (as IREF in the macro
* benches) and the input i1 from a source with 10 GOhm and 100 fF (as IIN), both into M1's drain.
* M2's drain is held at M1's drain voltage at every point by a unity-gain VCVS (ideal, bench only), so
* lambda*Vds does not enter; Iout is read through the 0 V ammeter VAM in that drain. This VCVS is the
* output's load: in the macro the held current goes into a node at about the same voltage.
* M1's current is read by the 0 V ammeter VS1 in its source.
* Threshold shift: the reference's dVt = Vt1 - Vt2, so M2's delvto is set to the kit's own value (read
* first: 0 at tt, not at ss and ff) minus dVt. Shifts: 0, +10, +5, -5, -10 mV.
* Each shift: an operating point at i1 = 0 (offset), two at i1 = +-10 nA (small-signal gain, central
* difference), and 64 at i1 = 0.25 uA cos(2 pi k/64), k = 0..63 (i1/Idc = 0.25), written to vr.dat for
* benches/vr_post.py (HD2 by DFT). Each shift's figures have the unshifted device's own subtracted.
* Vgst of M1 at Idc, unshifted, two ways: 2 Idc/gm (main: the square-law Vgst of the device's own gm) and
* Vgs - vth (the model's vth; the _vth figures).
* The deck prints (dVt = +10 mV): vr_vgst_mv, vr_vgst_vth_mv, vr_dvt_mv, offset_pct, offset_pred_pct,
* gain_err_pct, gain_err_pred_pct, the ratios measured/predicted, and the ratios at the other three shifts;
* the post prints hd2_db, hd2_pred_db, hd2_ratio (signed amplitude ratio) and the same at the other shifts.
* Run time: about 0.5 s (335 operating points).
.param idc=1u
VDD vdd 0 {vdd}
VBENCH vb 0 {vdd}
* bias current into M1, a reference source: 1 GOhm and 50 fF across it
IDC vb d1 {idc}
RDC vb d1 1G
CDC vb d1 50f
* input i1 (altered in .control), a high-impedance source: 10 GOhm and 100 fF
I1 vb d1 0
RI1 d1 0 10G
CI1 d1 0 100f
* switch phase: closed (tracking), from 1 kOhm sources
VPH phs 0 {vdd}
RPH phs ph 1k
VPHB phbs 0 0
RPHB phbs phb 1k
* M1: diode-connected memory device (W=2 L=8: Vgst ~0.2 V at 1 uA), source current read by VS1
XM1 d1 d1 s1 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
VS1 s1 0 0
* Ms: transmission gate between the gates, NMOS half (W=1 L=0.15, as the core's gate switch)
XSN d1 ph g2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ms: PMOS half
XSP d1 phb g2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummies on the held side (M2's gate), half size, complementary phase: take each half's gate-side charge
XDN g2 phb g2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP g2 ph g2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* memory gate capacitor, as in the core (W=16 L=15, ~2 pF): inert in DC, here for the hold it would give
XCG 0 g2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M2: output memory device, the same geometry; its delvto carries the threshold shift
XM2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M2's drain held at M1's drain voltage; Iout = i(VAM), positive into M2's drain
E2 d2s 0 d1 0 1
VAM d2s d2 0
* tight tolerances: the second harmonic at dVt = 5 mV is ~0.1 nA on 1 uA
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
* the kit's own delvto of M2 (and M1's, which must be equal)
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
