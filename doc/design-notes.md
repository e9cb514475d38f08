# ARGIC design notes

Design failures met while building the macro, each with its cause and fix, and the figures of the runs that
showed them. Sections by block; "seen here" means on this machine with ngspice-45 and sky130A.


## argic (Python)

The package argic/ is product code for the test floor: `thd.harmonics` (memory-cell THD from held samples),
`trim.search` (the six-bit sign search over a `TrimDevice`) and `ngspice.NgspiceSession` with
`SpiceTrimDevice` (one ngspice process per mismatch sample). numpy and the standard library only. Tests:
`python3 -m pytest -q tests` (81 tests, about 4 s; the ngspice ones run ngspice-45 on the small decks in
tests/cases, which are fixtures, not the macro). Run so far only on those fixtures: no bench of the macro drives
the package yet.

- thd: no window (the record is coherent); len*f0/fs must be whole within 1e-9. Harmonics above fs/2 are counted
  on the bin that they alias to. A harmonic that aliases onto DC, the fundamental or another harmonic raises,
  because it can't be separated (f0 = fs/4 does this; the bench's f0 = fs/32 does not). A "missing" fundamental
  is one that is not the largest tone, which also catches a wrong f0. Ratios are floored at -400 dBc, so that no
  figure prints as -inf.
- trim, end checks (R10): after the search the ends c and c + 1 are read afresh, not taken from the search's
  readings. The search has always already read c as 0 and c + 1 as 1 (the code that was read and cleared last
  above c's lowest zero bit is c + 1), so reusing those readings would make the check pass every time. Re-reading
  costs two 16-clock readings (8 in all) and catches a device whose readings don't repeat. Saturation: c = 63
  re-read as 0 is "saturated high", and c = 0 reading 1 is "saturated low". `TrimResult.status` gives the label
  for the caller to print.
- ngspice-45, seen here: a `.param x=agauss(...)` is drawn again at every `reset`. With `.option seed=N` (which
  the signoff header always writes) it draws the same value again, so alterparam plus reset keep the sample
  (test_mismatch_draw_is_kept_across_alterparam_and_reset). Without a seed, each reset would be a new sample.
- ngspice-45: `reset` restores the deck's `.temp`, so `option temp` set before a reset is lost. The session
  re-applies set_temp after each reset, and every run checks "Doing analysis at TEMP = t". A bare reset is caught
  by a test.
- A `.param` can't be read in the control language, so `NgspiceSession.param` parses `listing param`
  (how SpiceTrimDevice gets vdd).
- stderr is merged into stdout, run under `stdbuf -oL`, so every message of a command arrives before its
  sentinel. The error patterns first included the "singular matrix" warning; that was too strict: the macro's
  operating point at ss prints it and then recovers by gmin stepping, which failed the loop bench at ss_cold.
  It is no longer an error; a run that does not recover fails by "timestep too small" or by its stop time. "Note: Transient op started" (a failed
  operating point) is not treated as an error. Latches must start from a reset instead.
- A stall kills the process group and ends the session. Any later reading raises, so the search can't return a
  code after a stall.

## argic_cmp

Sample-then-latch comparator (cells/argic_cmp.spice, 40 devices; bench benches/cmp_tb.sp). Transmission gates
with half-size dummies on P1A sample NP, NN onto SP, SN (input-pair gates plus 120 fF PMOS accumulation
capacitors). A StrongARM latch evaluates while EN = NOR(P1, P1A) is high, so it never regenerates while the
sampling gates are closed. Two equal inverters buffer OM, OP into an SR latch of two OR-AND-inverters. RSTN low
forces YB = 1, and so Y = 0. The current is dynamic only.

Figures, `signoff sim signoff/argic.toml cmp_tb --corner X`. Common mode 0.70 / 1.05 / 0.45 V, P1A 5 ns ahead,
30 fF on Y and YB. Each run has 14 decisions (+-100 mV, +-1 mV, +-0.2 mV, +-0.1 mV, repeats, small after large):

| corner | dec_ok | tdec_ns | kick_uv | kick_small_uv | rst_ok | idd_ua |
|---|---|---|---|---|---|---|
| tt | 0 | 7.07 | 510.7 | 5.01 | 1 | 0.0045 |
| ss_cold | 0 | 8.26 | 412.9 | 4.13 | 1 | 0.0045 |
| ff_hot | 0 | 73.3 | 454.8 | 4.51 | 1 | 0.0076 |

Scratch runs (/tmp/w_cmp, the same cell and deck with parameters changed):
- Systematic offset. The test inputs were +-x after both previous decisions, from a large input and from a small
  one. They were all right at x = 0.3 uV at tt, ss_cold and ff_hot, and at x = 1 uV with the common mode at its
  extremes (ff_hot 0.40 V, ss_cold 1.10 V, tt 0.40 and 1.10 V). So the offset, including any dependence on the
  previous decision, is below 0.3 uV, against a budget of 0.5 mV.
- Where kick_uv comes from. Most of it is the sampling gates' own charge step as they open. It is about 0.5 % of
  the differential input, of the input's sign, with or without a decision. The decision-dependent part was taken
  from the same run with P1 held high, so that there is no regeneration. On NP - NN it is <= 0.05 uV for +-1 mV
  inputs and a few uV for +-100 mV inputs. The +-100 mV figure is at the noise of comparing two runs on different
  time grids. Meanwhile SP - SN swings by ~10 to 40 mV. This holds with P1A 3 ns and 1 ns ahead as well. With P1A
  3 ns and 20 ns ahead, dec_ok = 0 at all three corners.
- Common-mode range. All 14 decisions were right, with tdec: ff_hot 0.40 V 185 ns, 1.10 V 3.5 ns. ss_cold
  1.10 V 8.3 ns, 0.70 V 15 ns, 0.60 V 76 ns. tt 0.40 V 971 ns, 0.50 V 100 ns, 1.10 V 4.8 ns. At ss_cold with
  0.40 V the input pair is off (11 wrong); that corner's common mode is 1.05 to 1.10 V.
- Asynchronous reset: Y falls below 10 % 2.1 / 3.1 / 1.6 ns (tt / ss_cold / ff_hot) after RSTN falls, and holds
  through a +100 mV decision.
- Static leakage at ff_hot, by .op: 0.11 nA precharged, and 0.18 nA decided (in phase 2).
- Not simulated: mismatch, and noise. The estimated kTC noise is sqrt(kT/C) with ~170 fF held a side, about
  0.2 mV rms differential, which the loop shapes.

Design failures met (cause, fix):
1. Plain StrongARM with a common tail and only the input-pair gates as the hold capacitors. Between decisions the
   tail node floats up to Vcm - Vt. When the tail pulls it to 0, the pair's inversion charge can only come from
   the floating gates. SP, SN fell from 0.70 to 0.47 V at tt, and the pair stayed at threshold: nA currents, no
   decision after microseconds, 0.7 uA of current while it hung. Fix: 120 fF of PMOS accumulation capacitance on
   each held node. It is flat within 50-66 fF per 8 um^2 from 0.4 to 1.2 V; an NMOS would be depleted at 0.40 V.
   The gates now drop only 30 to 90 mV.
2. Clock switches between the input pair and the latch, with the pair's sources on VSS. This was tried first
   against failure 1. It decided fast, but the drains of the wide pair, left at 0, took the precharge charge in
   at once. The gain from the input to the latch was about 1, so the latch's own mismatch would have been
   input-referred almost 1:1. The inner nodes were also left floating. Fix: back to the tail topology with the
   capacitors of failure 1. The integration phase now gives a gain of ~10 (1 mV in, ~11 mV on DM - DP at tt and
   ff_hot).
3. SR latch driven straight from OM, OP. Its state loads OM and OP unequally, most of all once the NAND PMOS start
   to conduct in the common-mode dip. Every small decision repeated the previous one: an offset of more than
   1 mV. Buffers with a high trip point fired both S and R in the dip (OM, OP fall together to about VDD - |Vtp|:
   0.66 / 0.77 / 1.17 V), which glitched Y on repeated decisions. Fix: equal inverters with a low trip point
   (PMOS 0.42/1, NMOS 1/0.15), which wait for the latch to resolve. The SR latch's two gates are alike. The
   buffer PMOS L went from 0.5 to 1 um: with 0.5 um, ss_cold still showed 3-5 uV of hysteresis.
4. Leakage: 1 um wide, minimum-length PMOS in the logic leak about 50 nA each at ff_hot, so idd was 0.09 uA.
   Fix: logic PMOS 0.84/0.3 and precharge PMOS 0.42/0.3, which leak pA; one tied-off PMOS removed.
5. Simulator tolerance (a bench fact, not a circuit fault). At reltol 1e-3 (the ngspice default), and at 1e-4 on
   the first topologies, decisions of 1 mV and below come out wrong or hang half-way in the simulation. The
   solver's per-node tolerance, ~reltol x V, is of the order of the differential that the latch resolves. With
   the final cell, 1e-4 misses only 0.1 mV at tt, and 1e-5 gives the same decisions as 1e-6. The bench uses
   reltol 1e-6, and a macro bench that relies on sub-mV decisions (trim, offset) needs 1e-5 or tighter.

Interface notes. The clock generator releases reset in the gap after P1 and lets P1A fall at that moment. EN
then rises only once P1A is low, so the comparator makes a valid first decision on the sample taken as P1A fell.
While RSTN is low with P1A held high, the StrongARM stays precharged and Y = 0. In the bench the clocks run
through reset, so at release Y takes the decision the StrongARM made during reset. Y, YB settle within 80 ns
after P1 falls at every corner, which is later than the 5-50 ns gap. The DAC therefore follows y only after that.

## argic_clkgen

Clock generator (cells/argic_clkgen.spice, 78 devices, static CMOS; bench benches/clkgen_tb.sp). A Schmitt
trigger makes ckb from CLK, and ck = not ckb. AOI21 gates make the advanced phases: a1n = not(ck.y2b + rb),
and P1A = not a1n. P1AB is P1A through one more inverter. Each a1n/a2n feeds a delay line: a 0.42/4 NMOS and
0.42/2 PMOS inverter into a 4x4 NMOS capacitor, then an inverter to y1b. The late phases are P1 = NOR(y1b, gn)
and P1B = not P1. So P1 follows P1A by one line delay on both edges, and a phase starts only after the other
late phase has fallen. Reset uses a falling-edge flip-flop made of two set/clear latches (D = 1), which RSTN
clears with no clock: master m = RSTN.(ck + m), slave RSTI = RSTN.(m.ckb + RSTI). rb = not RSTI forces P1A and
P2A high and clears a gate latch g, so P1 and P2 fall at once. Both lines then read "late phase high", which
holds the AOIs off. At release, P1A and P2A fall, the lines unwind, and P2A, then P2, start after the gap, like
an ordinary end of P1. g sets only when y1b.y2b, so neither late phase glitches during that unwinding.

Figures: `signoff sim signoff/argic.toml clkgen_tb --corner X`, final cell. Loads: 30 fF plain capacitors on
the eight phases and 20 fF on RSTI. CLK is 32.768 kHz with 5 ns edges through 1 kOhm. Times are 50% to 50%.

| corner | gap12_ns | gap21_ns | adv1_ns | adv2_ns | skew_ns | lead1/2_ns | p1_tail_ns | rel_ns | ent_ns | gaprel_ns | rst_ok | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.18 | 16.17 | 11.38 | 11.38 | 0.27 | 1.34 / 1.35 | 14.1 | 2.46 | 1.09 | 19.2 | 1 | 0.038 |
| ss_cold | 25.66 | 25.64 | 14.34 | 14.33 | 0.40 | 1.60 / 1.62 | 18.0 | 3.23 | 1.87 | 34.5 | 1 | 0.031 |
| ff_hot | 12.40 | 12.40 | 10.24 | 10.23 | 0.19 | 1.11 / 1.12 | 12.3 | 1.93 | 0.80 | 15.3 | 1 | 0.068 |
| ff 1.62 V 85 C (*) | 19.60 | 19.58 | 12.99 | 12.99 | 0.28 | 1.49 / 1.50 | 15.6 | 2.33 | 0.96 | 21.3 | 1 | 0.046 |
| ss 1.98 V -40 C (*) | 11.87 | 11.86 | 9.52 | 9.52 | 0.27 | 1.11 / 1.12 | 12.3 | 2.54 | 1.22 | 16.3 | 1 | 0.040 |

(*) Crossing corners, run outside signoff: the tt run.sp from build/signoff/argic.sim.clkgen_tb/spec/clkgen_tb/tt/,
with the fet parameter and corner includes switched to ff or ss, and with .temp and vdd changed (res/cap left
typical). Run under ngspice's hsa mode, as signoff runs it.

Limits are gap 5 to 50 ns, adv >= 3 ns and complements within about 1 ns. lead1 is P1A's rise after P2's fall
and lead2 is P2A's rise after P1's fall; both must be >= 0. At tt, idd is 0.038 uA (limit 0.1); the loads alone
take 8 x 30 fF x 1.8 V x 32.768 kHz = 14 nA. rst_ok covers these checks:
- reset with CLK running: levels held;
- release within gate delays of a CLK fall;
- P1A and P2A fall at release, P2A stays low for a real pulse, and P2 follows after >= 5 ns, with no glitch on P1 or P2;
- a second reset with CLK stopped low: RSTI falls within 2 ns of RSTN;
- the levels hold through the RSTN rise and the next CLK rise;
- the release comes on the following CLK fall.

Design failures met (cause, fix):
- Delay too short at first (adv 1.9 ns at tt, 1.7 ns at ff_hot; 0.42/4 into a 1x1 capacitor). Fix: a longer
  channel and a 4x4 capacitor. The line inverter's long gate then kicked d1 by its Miller charge, forward-biasing the
  junctions: to VDD + 0.76 V with 0.42/12 into 1x1, and to -0.5 V with 0.42/6 into 3x3. Fix: a 4x4 capacitor with
  L = 4/2. d1 now stays within -0.19 V and VDD + 0.05 V.
- Complement skew of 0.93 ns at ss_cold. Cause: P1AB was the AOI output itself, loaded by the line's long gates,
  and P1A followed it through an inverter, so the skew included the slow edge. Fix: the AOI node drives only the
  line and the P1A driver, and P1AB is P1A inverted (0.84/1.68 drivers). Worst skew is now 0.40 ns at ss_cold.
- P1A rose only 0.17 ns after P2 fell (ff_hot). Both start from y2b: P2 through one NOR, P1A through the AOI and
  an inverter. Fix: series AOI NMOS at L = 1 (lead >= 1.11 ns at every corner). P2B could feed the AOI instead,
  but that costs 4 devices, and the gate still needs y2b for the release.
- Supply current at ff_hot: 0.19 to 0.25 uA of leakage with L = 0.15 logic (sky130 DIBL). Fix: all logic at
  L = 0.18, 0.068 uA. (tt was 0.02 to 0.04 uA either way.)
- Release at a CLK rise at ff_hot, with CLK stopped and RSTN released. Partly physical: with two plain input
  inverters, ckb was still 0.38 V when the master set, so the slave's m.ckb path was half on. Fix: a Schmitt
  input, after which ckb is 0.05 V by then. Mostly numerical (next item).
- Numerical, the bench's: ngspice with only the 1 us step cap jumps latches to their other state at edges. Seen:
  the master set with ck still low, and g set with both lines still high. The bench then showed a spurious
  release at a CLK rise, or a glitch at release (ff_hot). A 10 ps step cap shows neither, so these are artifacts.
  They appear even with a 20 ns cap. My reading is that a rejected long step leaves Newton's next guess in the
  other state. Fix in the bench: Vstp, a 1 mV PWL on a 1 MOhm dummy, repeated every half period (r=0). It puts
  breakpoints every 0.5 ns in the first 100 ns after each CLK edge time, and the RSTN edges sit inside those
  windows. The final cell without Vstp still fails the stopped-clock reset at ff_hot. With 0.1 ns or 0.25 ns
  spacing, every figure agrees with 0.5 ns to within 0.03 ns.
  **For the macro benches:** the clock generator's latches need the same treatment (breakpoints or a fine step
  around the CLK edges). Otherwise a 1 us cap may flip them.
- Measurement: a `meas ... when` result near 100 us keeps only 7 digits, which is 0.1 ns. All timings are now
  trig/targ differences. The trapezoidal rule rang on the supply source's current (+-6 uA alternating), so a
  first idd read -0.16 uA. Fix: method=gear (reltol=1e-4). Coarse and 0.1 ns-capped runs then agree within 1.3%.
- ngspice compatibility: signoff runs sky130 decks with `set ngbehavior=hsa`. At ss_cold this gives a 0.6 ns
  shorter gap than the default mode (25.6 against 26.2 ns). Scratch runs now use the same .spiceinit.

Open:
- 78 devices, against an aim of about 70. The extra devices are the Schmitt input (+4) and the
  separate P1A/P1AB drivers (+4); the gate latch g is needed for the release sequence.
- P1 ends 12 to 18 ns after the CLK fall (p1_tail_ns; P2 is symmetric and was not measured). Causally, P1A must fall before P1, and both can only follow
  the CLK fall, so "P1 inside CLK high" is met as: rise after the CLK rise, end within the gap after the CLK fall.
- RSTN released within a gate delay of a CLK fall can leave the master latch metastable, and the release then
  comes late in that CLK-low phase. Not simulated (one flip-flop, the least the reset release needs; the decimator adds its own
  two flops).

## vr bench

benches/vr.sp (deck) with benches/vr_post.py (numpy post, uses argic.thd.harmonics). This is the track-and-hold mirror
of Figure 1.2d of "Distortion Analysis of Switched Current Circuits", set against its sections 3.1 to 3.3. M1
(diode) and M2 are the memory device, nfet_01v8 W=2 L=8. The switch between the gates is a TG W=1 L=0.15, closed
(tracking), with half-size dummies and the core's W=16 L=15 gate capacitor on M2's gate. Idc = 1.0 uA comes from a
source with 1 GOhm and 50 fF across it, and i1 from a source with 10 GOhm and 100 fF, both into M1's drain. M2's
drain is held at M1's drain voltage at every point by a unity-gain VCVS (bench only), so lambda*Vds does not enter.
Iout is read by a 0 V source in that drain. The shift is set on the device. The deck reads M2's kit delvto (0 at tt,
+16.35 mV at ss, -16.35 mV at ff), then sets it to that value minus dVt, with dVt = Vt1 - Vt2 as in the reference:
+10 (main), +5, -5 and -10 mV. It reads the shift back as vth(M1) - vth(M2): 9.999 mV. Each shift gets one
operating point at i1 = 0, two at +-10 nA and 64 at 0.25 uA cos(2 pi k/64), so about 0.5 s a corner. The unshifted
device's own figures are subtracted: offset_self 1e-4 %, gain_err_self -0.011 % (the two source resistors), HD2
-108 dBc. Vgst of M1 at Idc is taken two ways. vr_vgst_mv = 2 Idc/gm is the main one: the square-law Vgst of the
device's own gm. vr_vgst_vth_mv = Vgs - vth uses the model's vth, and those figures are suffixed _vth. HD2 is
signed: the real part of (X_j[2] - X_0[2]) / X_j[1] of the cosine records, so hd2_ratio > 0 means the reference's
sign.

Figures, `signoff sim /tmp/w_vr/argic_vr.toml vr --corner X` (argic.toml plus this bench, include made absolute),
dVt = +10 mV:

| corner | Vgst gm / vth mV | offset % meas / pred / ratio | gain err % meas / pred / ratio | HD2 dBc meas / pred / ratio |
|---|---|---|---|---|
| tt | 194.6 / 188.1 | 10.674 / 10.541 / 1.013 | 5.655 / 5.139 / 1.100 | -52.58 / -56.33 / 1.540 |
| ss_cold | 167.8 / 146.8 | 12.461 / 12.275 / 1.015 | 6.812 / 5.960 / 1.143 | -52.02 / -55.11 / 1.427 |
| ff_hot | 214.4 / 226.1 | 9.652 / 9.547 / 1.011 | 5.119 / 4.665 / 1.097 | -52.75 / -57.13 / 1.656 |

The ratios with Vgs - vth are wider: offset 0.978 / 0.884 / 1.068, gain 1.064 / 1.000 / 1.157 and HD2 1.491 /
1.259 / 1.743 (tt / ss_cold / ff_hot). At the other shifts (+5, -5, -10 mV) the ratios agree with +10 mV within 1%
at every corner: offset 1.006 to 1.015, gain 1.102 to 1.149, HD2 1.427 to 1.657. So every error scales with dVt
and has the reference's sign. The HD2 of the shifted record alone, through argic.thd.harmonics, is within 0.02 dB
of the subtracted figure. Loosening the tolerances to reltol 1e-5 changed no ratio in its sixth digit.

Verdict: the three expressions are reproduced with the right sign and scaling. The offset (eq. 3.20) holds within
+1.5 % at every corner. The gain error (eq. 3.22) holds within +10 to +15 %. HD2 (eq. 3.15) is 1.43 to 1.66 times
the prediction, 3.1 to 4.4 dB above it. For limits: offset_ratio near 1 (1.00 to 1.02) at tt, ss_cold and ff_hot.
gain_ratio near 1.1 to 1.15. hd2_ratio near 1.4 to 1.7, positive. Why:
- Offset. To first order the offset is (dI/dVt) dVt / Idc in any inversion level, and 2 Idc/gm turns that into the
  expression. The remaining +1 % is the model's own: in the sky130 nfet a delvto shift moves the current by 1.0098
  gm per volt at 1 uA (scratch .op, /tmp/w_vr/dvchk.sp), and by 1.094 gm at 11.5 uA. So a threshold shift is not
  quite a gate-voltage shift in BSIM4, probably through its vth-dependent mobility term. The +-dVt pair gives the
  first-order part, 1.0097.
- Gain and HD2. With g(I) = dI/dVt along the diode curve, Iout - i1 - Idc = dVt g(Idc + i1). So the gain ratio is
  2 dln g/dln I (square law: 2 x 1/2), and the HD2 ratio is -4 I^2 g''/g (square law: 1). At Vgst ~0.2 V the device
  is in moderate inversion. Its log slope of gm there is 0.55, not 0.5, and it falls with current from the weak
  inversion's 1 towards 1/2, which adds curvature. A scratch DC sweep of g(I) at tt (/tmp/w_vr/gsweep.sp) gives a
  log slope of 0.547 and an HD2 ratio of 1.50 at 1 uA, against the bench's 1.10 and 1.54. The HD2 ratio peaks
  near 1.54 at 0.75 uA, crosses 1 near 2.5 uA and is 0.78 at 6 uA.
- The bench at other Idc (tt, i1/Idc = 0.25, scratch): offset / gain / HD2 ratios were 1.025 / 1.54 / 1.40 at
  0.25 uA (Vgst 119 mV), 1.013 / 1.10 / 1.54 at 1 uA (195 mV), 1.035 / 1.02 / 0.87 at 4 uA (400 mV), and 1.13 / 1.26
  / 0.96 at 16 uA (844 mV, where mobility degradation and the delvto effect above take over). The square-law
  expressions hold best near 4 uA. At ARGIC's 1 uA they hold for the offset, and they read low by 10 % for the gain
  and by 3 to 4 dB for HD2.
- For ARGIC's budget: the THD budget's HD2 ~ (Vr/8)(i/Idc) should be taken about 1.5x (4 dB) higher for a
  threshold-like step on the memory gate. The -50 dBc row needs Vr <= 0.1/1.7, about 0.06 rather than 0.1.

Bench failures met (cause, fix):
1. ngspice `let` inside the loop created vectors in the operating point's plot, and `destroy op1` then deleted
   them ("RHS invalid"). Fix: every vector that the loop writes is created first in the const plot, where `let`
   then finds and updates it.
2. `wrdata` of const-plot vectors wrote one row only, because the const plot has no scale. Fix: each file is
   written from a plot of its own (`setplot new`, `setscale`). A name that also exists in const (vgst) was written
   back into const instead, which gave rows of unequal length. Fix: new names.
3. `alter ...[delvto] = $&v` is an error in ngspice-45. Fix: `alter ... = v`, with the vector's name.

Not done: the hold phase (switch open, feedthrough as the reference's effective dVt), mismatch samples, and tests
for vr_post.py in tests/ (outside this bench's files; it fails on a missing file, a wrong shape, NaN or points out
of order, checked by hand).

## review benches (R1, R6, R8)

Three decks that test the review's findings on the memory core as drawn: benches/sw_tb.sp (R6), ret_tb.sp (R8)
and cm_tb.sp (R1). No cell was changed. Run with `signoff sim` from a scratch copy of signoff/argic.toml that
adds the three benches, at tt, ss_cold and ff_hot. Run times at one corner: sw_tb 1 s, cm_tb 15 s, ret_tb
95 to 105 s.

- sw_tb: the memory-gate switch (NMOS + PMOS W=1 L=0.15, both on) in a DC sweep of its node from 0.5 to 1.05 V,
  with 1 mV across it. The memory node's voltage is the Vgs of a diode copy of the memory NMOS (W=2 L=8) at
  1 uA, and at 1.5 uA for the top of a cell's range. gm comes from copies at 0.95 and 1.05 uA.
  sw_tau_us = 2.1 pF x (Ron + 1/gm).
- ret_tb: two integrators (XI at +4 nA, XJ at -4 nA, 16 clocks from reset, so s = +126 and -131 nA) on one
  clock generator and one bias, with no comparator or DAC. s is then held open-loop for 64 clocks and read at
  the end of each phase 1 from memory-NMOS copies whose gates follow the A gates. The fit is s[n+1] = rho s[n] + c.
  The pair of signs is there because one trajectory falls almost in a straight line, so rho and c trade against
  each other. With both signs, a leak (proportional to s) is told apart from a step (the same on both). Here
  the single fits agree with the joint one to 4e-5 at every corner.
- cm_tb: +0.3 uA into both summing nodes during the first phase 1 after the release, gated by P1 (on while the
  A cells sample, gone before P2A rises). cm = (I(A+) + I(A-))/2 - I(replica) is read from copies on the A
  gates and on VCMR, over 16 clocks.

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| sw_ron_max_kohm (at V) | 18.4 (1.00) | 1060 (0.90) | 3.70 (1.05) | <= 50 at ss_cold, ff_hot |
| points over 50 kOhm (of 12) | 0 | 7 (0.75 to 1.05 V) | 0 | 0 |
| memory node at 1 / 1.5 uA (V) | 0.721 / 0.764 | 0.764 / 0.802 | 0.683 / 0.730 | |
| sw_ron_at_node_kohm, 1 uA / 1.5 uA | 2.89 / 3.65 | 111.9 / 293.6 | 1.43 / 1.54 | <= 50 |
| sw_tau_us (15 us / tau) | 0.210 (71) | 0.411 (37) | 0.228 (66) | |
| rho (joint fit) | 0.99930 | 0.99933 | **0.99332** | >= 0.9975 |
| ret_leak_pct a clock | 0.070 | 0.067 | **0.668** | <= 0.25 |
| ret_c_na (step a clock) | -0.151 | -0.155 | -0.065 | |
| cm_start_ua | 0.305 | 0.305 | 0.309 | |
| cm_after8_ua | 0.047 | 0.059 | 0.036 | < 0.1 |
| cm_ratio a clock | 0.793 | 0.814 | 0.771 | (design 0.75) |

Findings (reported to the coordinator; the cells are unchanged):

1. R6, switch at ss_cold: a miss, as the review expected. Between 0.75 and 1.05 V both halves are nearly off.
   The NMOS has 0.57 to 0.87 V of drive against its body-effect threshold, and the PMOS has |Vt| ~1 V. Ron peaks
   at 1.06 MOhm at 0.90 V and is 112 kOhm at the node's own 0.764 V (294 kOhm at 1.5 uA, 0.80 V). In practice it
   is harmless at the node's voltages. C (Ron + 1/gm) is 0.41 us, 37 time constants in a phase (19 at 1.5 uA).
   That figure is an upper bound: the summing node is high-impedance and moves to push the tracking current
   through Ron, so the small-signal settling is C/gm. ret_tb and cm_tb at ss_cold show nothing of it. A node
   near 0.9 V (a cell current well above 1.5 uA) would have tau = 2.4 us, about 6 in a phase. So the row as
   written (<= 50 kOhm from 0.5 to 1.05 V) fails at ss_cold. Options (not simulated): a low-Vt PMOS half (the
   kit's pfet_01v8_lvt), a PMOS about 20 times wider (more charge to cancel), or a budget over the node's real
   range.
2. R8, retention at ff_hot: a miss, rho = 0.9933 (0.67% a clock against 0.25%). The same on both signs, so it
   is a leak proportional to s, not a step. Cause: the common-mode output switches put a zero-Vsg PMOS from a
   VDD-level net onto each B summing node in both phases. On P1 it is the PMOS half of the sink's TG (XKSPP,
   XKSPN: cmsp parked at VDD); on P2 it is the park PMOS XKDPP, XKDPN (VDD to cmsp, which is then on the node).
   At ff_hot a W=1 L=0.15 pfet_01v8 with Vsg = 0 and 1.3 V across leaks 14 nA, and through DIBL its slope is
   -28 nS (tt: 58 pA, 0.16 nS). The node sits at a different voltage in each phase (Vgs of A, then of B:
   s/gm apart), so the leak differs between the phases and integrates: 1 - rho ~ 2 x 28 nS / gm (9.35 uS) =
   0.59%. The NMOS parks (Vgs = 0 to VSS) leak only 13 pA. Check (a scratch copy of the run, not a cell change):
   with those four PMOS at L=1, ff_hot gives rho = 0.99914 (0.086%). Gate droop on the held gates is ~11 uV in
   12 us, the same on both sides: it is not the cause. J and cascoded memory output conductances (0.2 and
   0.9 nS) are not either. Not run, same mechanism: argic_fbdac parks its drain d on VDD with the TG PMOS halves
   (XTPP, XTNP) off at Vsg = 0. In the macro, while FBEN or RSTN is low, that adds another such leak to NP and NN.
3. R1, common mode: it passes at every corner, 0.036 to 0.059 uA after 8 clocks from +0.3 uA. The ratio is 0.77
   to 0.81 a clock, not the "at most 0.75" of the architecture (1 - 0.79 = 0.21, not 2 x 0.125: the taps give
   less than 1/8, and the cell's note gives 0.116 at tt). The 8-clock target allows up to 0.87.

Bench facts: ret_tb needs reltol 1e-4. The default 1e-3 left 8 pA of scatter and moved rho by 3e-4, and 3e-4
gave 3 pA with single fits 2e-4 apart. A maximum step of 5 us did not shorten the run. Gear integration is used,
as planned. Reads are taken from `linearize` on the 1 us grid, 0.5 us before the CLK fall. From mid phase 1
to its end, the differential A current moved by 2 pA (tt).

## argic_sicore, argic_bias (memory core and bias)

Runs: scratch decks on the leaf cells with bench clocks (ideal-edged pulses through the cells' own switches),
tt unless said; figures read from device currents (@m...[id]) in those scratch runs.

1. Binned models: the kit's pfet_01v8 jumps between width bins. A single W=8 L=4 PMOS carried 0.39 uA where
   four W=2 L=4 fingers carry 1.06 uA at the same bias (a W=2 L=8 diode had given J = 0.86 uA). Fix: J and
   the replica are W=8 nf=4 (fingers of the bias diode's width and length).
2. Memory NMOS in triode: with VBNC from a W/L 1/20 diode the memory drain sat at 0.12 V against a Vdsat of
   0.19 V; gds ~ gm, and the held cells lost ~1% of their signal a transfer (integrator increments fell from
   2.46 to 1.36 nA/clock over 35 clocks). Fix: VBNC diode W=0.42 L=20 and memory cascode W=8 L=1: drain
   0.27 V (tt), 0.24 V (ss_cold), 0.29 V (ff_hot), above Vdsat; retention then 0.99946 a clock in the same
   scratch run (ret_tb: 0.9993 tt, 0.9993 ss_cold).
3. Common-mode offset: the first sink (IREF/4 from VBN) did not equal the taps' current at zero signal (J was
   0.86 uA and the W=0.5 L=16 tap is 0.116, not 0.125, of the memory NMOS), so the A cells settled 0.13 to
   0.27 uA away from J. Fix: a replica cell (a J copy into a memory-geometry diode, gate VCMR) drives sinks
   made of tap devices, so sinks equal taps at zero common mode by construction.
4. Tap drains at ~0.7 V and sink drains at ~0.2 V moved the L=16 devices' currents apart by ~10%; the A
   cells settled 24 mV (~0.24 uA) below VCMR. Fix: a cascode on the taps (W=0.5 L=1 on VBNC) like the
   sinks'. The common mode then settled within 0.3 mV (~3 nA) of VCMR.
5. Retention at ff_hot (ret_tb, by the review-bench run): rho 0.9933. Off PMOS at L=0.15 between a
   VDD-level net and each B node (sink switch halves, park devices) leaked ~14 nA each, varying with the
   node voltage. Fix: those four PMOS at L=1 (and the feedback DAC's park PMOS); in a scratch copy rho at
   ff_hot became 0.99914.
6. False bias state (review F6). The macro's operating point at ss, 27 C, 1.8 V, fed an ideal 1 uA with
   1 GOhm, parked the IREF pin at 973 to 979 V with VBNC at 0.0375 V in 5 of 8 samples (seeds 1 to 8 of
   the loop deck's operating point, scratch /tmp/w_f6/loop). Cause: the VBNC diode, one W=0.42 L=20
   NMOS, lies at the long end of its kit bin (L 8 to 20.2 um), where the bin's length terms make Pclm
   negative at ss ("Fatal: Pclm = -0.0043 is not positive" once the model check is on; signoff's
   .spiceinit turns it off). The device then carried 4.8 uA at Vgs = 37 mV with gds = -8 mS, so VBNC
   sat on that false branch and the IREF diode's cascode stayed off. A start-up diode from the pin into
   VBNC alone did not help: 3 of 4 samples then parked at VBNC 0.038 V with the pin at 0.93 V. Fix: the
   diode as two W=0.42 L=10 in series (the same W/L of 1/48), plus the start-up diode XSU and the pin
   clamp XCL. Same 8 samples afterwards: all in the working state, VBNC 0.927 to 0.953 V, pin 0.636 V.
   The startup_tb bench holds it at every corner (section on start-up in doc/corner-notes.md).

## argic_trimdac

1. The kit's binning again: the bit sources are fingers of one unit width (W=1 L=8), never wide single
   devices.
2. Half-LSB cell at ff_hot (trim_tb): its park PMOS (L=0.15) leaked ~1.8 nA into the 1 nA mirror and the
   sink became a source: trim_half_sink_lsb = -0.17. Fix: park PMOS and bit dumps at L=1; trim_tb then read
   +0.554 (ff_hot), +0.537 (tt).
3. The half-LSB cell is a sink (second review, case 1): with a source the search leaves -3/2 to -1/2 LSB.

## Macro benches (loop, offset, idd, thd)

1. d_cosim with Icarus passes at most 32 bits a port (seen here: a 33-bit output crashed the run, 40 and 50
   bits stayed at 0). The wrapper's output is {win_valid, win_count, acc[13:0]}.
2. d_cosim does not survive a reset: after `reset` the co-simulator reports 0 ports and the next run gives
   nothing (the first loop run read win_count = 0). The decimator's run is the first and only run of its
   ngspice process; the trim runs in a session without it; all sessions of a sample read the same deck and
   seed, and the benches compare the devices' delvto across them.
3. Trapezoidal ringing: the thd bench's ammeter current jumped by +-1.5 uA from sample to sample (THD read
   -0.7 dBc). Fix: gear integration in that deck; THD then -81 dBc at tt (scratch copy of the signoff run).
4. Comparator decisions in simulation: with XSPICE's trtol of 1 the macro ran at 1.5 s a clock; at trtol 7
   with the trapezoidal rule 18 of 69 decisions were against the sign of the state (up to 0.35 uA, 33 mV),
   at 5 six of 47, at 4 fourteen of 47. Gear at 7 and trapezoidal at 1 to 3 got 47 of 47 right. The macro
   decks use gear at trtol 7 (0.93 s a clock), and the loop bench counts wrong decisions (cmp_wrong).
5. CI time: at ~0.9 s a clock, the offset bench (trim plus 512 plus 1024 clocks, 10 samples at 3 corners) is
   ~13 CPU-hours. It is not in the CI configuration; `make offset` runs it (signoff/pending).
   Replaced: the offset is now read from the count and the integrator's residue over 128 clocks
   (argic/residue.py), about 300 clocks and 8 CPU-minutes a sample, and the bench is in CI. Its own failures
   and results are in doc/offset-notes.md.

Since the review-bench runs above: the four PMOS named in finding 2 (and the feedback DAC's park PMOS) are
L=1 in the cells, and the whole sign-off run of 2026-12-23 read rho = 0.99914 at ff_hot (0.99933 tt and
ss_cold). The switch row (R6) still misses at ss_cold and stands in signoff/pending.

## Simulation accuracy (F1)

The macro decks (benches/macro_bench.py, benches/idd.sp) run at reltol 1e-4 with gear integration and a
truncation-error tolerance of 7. Every closed-loop run counts the BS changes more than 1 us after a decision
edge (a fall of P1 or P1A; argic.bitstream.late_changes), and rows loop_spurious_bs, idd_spurious_bs and
offset_spurious_bs hold that count to 0. The check replaces the old cmp_wrong, which read BS 2 us after each
decision only.

`make equivalence` (benches/equivalence.py, outside CI) runs 256 clocks from reset at code 32, FBEN high and
IIN = +30 nA twice at each corner: with the decks' own options, and with reltol 1e-5 added. Runs of
2026-12-24, `signoff sim build/eq_CORNER.toml equivalence --corner CORNER` (the sign-off configuration plus
that bench), core from the schematic:

| corner | decisions that differ (of 256) | ones, 1e-4 / 1e-5 | late BS changes, 1e-4 / 1e-5 | s a simulated clock, 1e-4 / 1e-5 |
|---|---|---|---|---|
| ss_cold | 1 (decision 1) | 143 / 144 | 0 / 0 | 1.76 / 3.66 |
| ff_hot | 1 (decision 1) | 144 / 143 | 0 / 0 | 1.74 / 3.40 |

The one decision that differs is the first after the release of reset. There the comparator's sample reads
-37 mV at 1e-4 and +47 mV at 1e-5 at ss_cold (+61 and -48 mV at ff_hot): the two runs left reset in different
states, and every later decision agrees. The decimator's window starts later (its first count sees decision
2), so no count differs. At tt an earlier run of the same bench, before the NP - NN read-out was added, gave 3
differing decisions of 256 (143 and 144 ones), 1.53 and 2.87 s a clock; the tt rerun with the read-out is
recorded below when it ends.

## Memory-gate switch at ss_cold (R6, F5): three attempts

The row sw_ron asks for at most 50 kOhm over node voltages of 0.5 to 1.05 V at ss_cold and ff_hot. At ss_cold
the NMOS half, with its body on VSS, has a threshold near 1 V at a 0.9 V node, and the PMOS half's |Vt| is
about 1 V, so between 0.8 and 1.0 V neither half conducts at 1.62 V of gate drive.

1. W=1 halves, bodies on the rails (the first landing): 1060 kOhm at 0.90 V (sw_tb, signoff run of 2026-12-23).
2. Wider halves, bodies on the rails (scratch DC sweeps in /tmp/w_sw at ss_cold, sw_tb's method): NMOS W=2 with
   PMOS W=8 gave 288 kOhm at 0.85 V, NMOS W=4 with PMOS W=16 gave 147 kOhm at 0.90 V. The charge to cancel grows
   with W, and 50 kOhm would need about 30 times the PMOS width.
3. Bodies on the summing node (NMOS in an isolated p-well, PMOS in an n-well of its own), W=2 halves, W=1
   dummies: 34.6 kOhm at 0.95 V at ss_cold and 0.98 kOhm at ff_hot (sw_tb, `signoff sim ... sw_tb`): met. But
   ret_tb at ff_hot read rho = 0.9836 (R8 asks 0.9975): the memory gate's diffusion then sits at zero bias to its
   body, the node, and at 85 C that junction conducts in proportion to the gate-node difference, which follows
   the signal. With the NMOS body alone on the node rho was 0.9924, with the PMOS body alone 0.9918; with W=2
   halves and bodies on the rails 0.9987 (scratch copies in /tmp/w_ret_*, `signoff sim ... ret_tb --corner
   ff_hot`). Retention binds the count, so the bodies went back to the rails.

The cell still works at ss_cold: at the node's own voltages (0.76 V at 1 uA, 0.80 V at 1.5 uA) the switch is 112
and 294 kOhm, and the tracking cell settles in 37 and 19 time constants of C (Ron + 1/gm) a phase (an upper
bound; track_tb shows the step settled to 0.1 % within 1.8 us). Left open: a PMOS half with its well switched to
the node only while it conducts, or a boosted gate drive, each a change to the architecture that needs its own
review. sw_ron stays in signoff/pending with its best figure on the design as built, 1060 kOhm.

## Memory core units

The memory NMOS, its gate capacitor and the J PMOS are each two units a cell, so that the layout can place them
in common centroid. Two W=1 L=8 units would fall in another model bin of nfet_01v8 and carry 15 % less current
than one W=2 L=8 (scratch .op at tt, Vgs 0.62 V: 221 against 261 nA), so the memory device is two W=2 L=16 units
in parallel (within 2 to 3 % of W=2 L=8 from Vgs 0.55 to 0.80 V). The bench copies that read the A gates
(loop, offset, ret_tb, cm_tb, sw_tb) follow the same geometry.

## Common-mode read on the extracted core

With the extracted core the loop bench first read cm_peak_ua = 0.80 at ss_cold and 6.73 at ff_hot (`signoff
sim build/loop_CORNER.toml loop --corner CORNER`, 2026-12-24), against 0.072 at tt on the schematic. The
deck rerun at ff_hot for 13 clocks (/tmp/w_cm) showed where: the bench copy on the replica gate VCMR carried
up to 7.6 uA for less than 0.1 us after each P2 rise, from the clock edge coupling onto VCMR through the
sink switches and the drawn wiring, and the read took the largest value over the whole of P2. 0.1 us after
the edge the copy was back at 1.03 uA and the held common mode read 16 nA; read 0.5 us before each P2 fall it
was at most 42 nA. VCMR sets the common-mode sinks, which act only while the B cells track on P2, so a kick
that settles within 0.1 us of a 15 us phase leaves the held state alone. The bench now reads the common
mode 0.5 us before each fall of P2 (benches/loop.py, held_common_mode).
