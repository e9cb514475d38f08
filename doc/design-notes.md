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
   The startup_tb bench holds it at every corner (section on start-up in doc/design-notes.md).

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
   and results are in doc/design-notes.md.
6. The decimator's file in a folder with capitals: in the clean-clone CI run at 7061614, made in /tmp/ciX,
   every loop run failed with "/tmp/cix/.../argic_dec_cosim.vvp: Unable to open input file". ngspice
   lowercases the .model line, its quoted sim_args too, so a full path with capitals does not reach Icarus.
   Fix: the deck names the compiled file relative to the run folder, which is ngspice's working folder, and
   closed_loop_session fails unless the file is there. Checked by `signoff sim signoff/argic.toml loop
   --corner tt` in a copy of the project under /tmp/runs/UpperCase: the trim and the +0.125 uA run with the
   decimator ran through, and the run was stopped during the -0.125 uA run to free the cores for CI.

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
that bench); core from the schematic unless marked:

| corner | decisions that differ (of 256) | ones, 1e-4 / 1e-5 | late BS changes, 1e-4 / 1e-5 | s a simulated clock, 1e-4 / 1e-5 |
|---|---|---|---|---|
| tt (core extracted) | 0 | 143 / 143 | 0 / 0 | 2.18 / 3.77 |
| ss_cold | 1 (decision 1) | 143 / 144 | 0 / 0 | 1.76 / 3.66 |
| ff_hot | 1 (decision 1) | 144 / 143 | 0 / 0 | 1.74 / 3.40 |

The one decision that differs is the first after the release of reset. There the comparator's sample reads
-37 mV at 1e-4 and +47 mV at 1e-5 at ss_cold (+61 and -48 mV at ff_hot): the two runs left reset in different
states, and every later decision agrees. The decimator's window starts later (its first count sees decision
2), so no count differs. The tt row ran later, after argic_sicore got its layout key, so its core is the extraction
(and its clock costs come from a machine loaded with seven other runs). An earlier tt run on the schematic
core, before the NP - NN read-out was added, gave 3 differing decisions of 256 (143 and 144 ones) at 1.53 and
2.87 s a clock; where they fell was not recorded.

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

## Corners: bias start-up, tracking step, crossings

These notes close the corners of the macro's analog blocks: the start-up of the bias, the stability of a
memory cell's tracking loop, and one run of each block's shortest bench at the crossings of process,
supply and temperature that the specification's ranges allow. Every figure here comes from the schematic
(ngspice-45, sky130A); nothing was extracted.

### 1. Bias start-up

argic_bias is a cascode mirror fed by IREF. Every branch is driven from the IREF pin, so a reference that
can lift the pin starts it. Two devices make this hold for any reference. XSU, a diode from the pin into
VBNC, lifts VBNC and so the IREF diode's cascode whenever the pin stands a threshold above it. In
operation the pin sits 0.24 to 0.29 V below VBNC, and XSU then carries 29 fA at ff_hot. XCL, an off
PMOS, clamps the pin at about VDD + 0.6 V and carries under 1 fA in operation. The weak diode that sets
VBNC is two W=0.42 L=10 NMOS in series (section 4.1).

The bench benches/startup_tb.sp loads the bias with the whole macro (argic_top, held in reset with CLK
low). It solves the operating point with no ramp first. It then ramps VDD (through 1 Ohm), the bench
supply and the reference together from 0.4 V to {vdd} in 10 us. IREF comes from the benches' PMOS
mirror on the ramped bench supply. A second bias on its own supply is fed the review's ideal 1 uA with
1 GOhm across it, whose compliance reaches far above the supply. Settling times count from the start of
the ramp and end when VBNC, VBP and VBPC stay within 1 % of their values at 300 us.

The table below gives the nominal figures at each locked corner, with the range over 10 mismatch samples
(seeds 1 to 10) in parentheses. Runs: `signoff sim signoff/argic.toml startup_tb --corner C --samples 10`
on an export of commit e43eb98 (schematic).

| corner | settle_max_us | vbnc_v | vbp_v | vbpc_v | iref_v | op_dev_pct | op_vbnc_ideal (V) | bias_idd_ua | mem_drain_min_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.80 (10.75 to 10.82) | 0.897 (0.886 to 0.919) | 0.698 | 0.495 | 0.618 | 8e-5 | 0.898 (0.887 to 0.908) | 0.770 (0.757 to 0.778) | 0.282 |
| ss_cold | 11.08 (11.06 to 11.09) | 0.937 (0.925 to 0.960) | 0.408 | 0.243 | 0.676 | 1.2e-4 | 0.937 (0.926 to 0.948) | 0.763 (0.747 to 0.772) | 0.258 |
| ff_hot | 10.99 (10.93 to 11.01) | 0.858 (0.847 to 0.879) | 0.977 | 0.757 | 0.569 | 3e-5 | 0.858 (0.847 to 0.868) | 0.776 (0.764 to 0.784) | 0.297 |

The bias follows the ramp, so it settles within about 1 us of the ramp's end. op_dev_pct is the largest
difference between the operating point and the settled ramp over the three nets and the ideal-fed copy's
VBNC: the state that ngspice finds first is the working state at every corner and sample. The rows
startup_settle (20 us), startup_vbnc_min and _max (0.8 to 1.1 V), startup_op (1 %), startup_op_ideal
(0.8 V) and bias_idd (0.8 uA) hold these figures in signoff/argic.toml.

Rows that read the bias were rerun after the change (`signoff sim` on an export of commit 252c5be,
schematic): idd at tt 7.02 uA and at ss_cold 6.86 uA, with no spurious BS change in either run
(40 clocks through the clock edges); trim_tb DNL 0.172 / 0.134 LSB and half-LSB sink 0.516 / 0.554 LSB
at ss_cold / ff_hot; cm_tb 0.053 / 0.035 uA at ss_cold / ff_hot. The loop bench was not rerun.

The review's failing case was the macro's operating point at ss, 27 C, 1.8 V, fed the ideal 1 uA with
1 GOhm. It was rerun with the loop deck of benches/macro_bench.py (its decimator included) in scratch
runs (/tmp/w_f6/loop, `ngspice -b` under signoff's .spiceinit, schematic). The next table gives the
IREF pin and VBNC for seeds 1 to 8.

| seed | before: IREF pin (V) | before: VBNC (V) | after: IREF pin (V) | after: VBNC (V) |
|---|---|---|---|---|
| 1 | 0.636 | 0.910 | 0.636 | 0.927 |
| 2 | 974.4 | 0.0375 | 0.636 | 0.945 |
| 3 | 0.636 | 0.919 | 0.636 | 0.935 |
| 4 | 973.1 | 0.0375 | 0.636 | 0.953 |
| 5 | 978.4 | 0.0375 | 0.636 | 0.945 |
| 6 | 0.636 | 0.915 | 0.636 | 0.932 |
| 7 | 975.5 | 0.0375 | 0.637 | 0.949 |
| 8 | 978.7 | 0.0375 | 0.636 | 0.952 |

"Before" is the bias of commit d7c7aba and "after" that of e43eb98, both with the rest of the macro at
e43eb98 (decks hb_s*.sp and ha_s*.sp); the IREF pin and VBNC came out the same to four digits with the
worktree's uncommitted copy of argic_sicore.spice.

Before the fix the startup_tb bench itself did not show the false state (ss_cold, seeds 1 and 2: VBNC
0.925 and 0.934 V, settled in 11.06 and 11.08 us), because its macro is fed by the PMOS mirror and the
ideal-fed copy is the bias alone. The false state needs the macro's loads on VBNC and a pin free to rise.

### 2. Tracking loop of a memory cell

A cell tracks through its closed gate switch: the node integrates the difference between J, the input and
the memory NMOS's current, and the gate follows the node through the switch onto 2 pF. The loop has two
poles, the node's (tens of fF) and the gate's (switch resistance times 2 pF), so its damping falls as the
switch resistance rises. benches/track_tb.sp holds cell A+ of argic_sicore tracking (P1A high, input
steered by argic_steer on phase 1, 30 fF of wire on the node) and steps the input through a real source
by +0.25 uA and, 40 us later, by -0.25 uA. The cell's current is read through a bench copy of the memory
NMOS on the A+ gate.

The table below gives the step response at each locked corner. Runs: `signoff sim signoff/argic.toml
track_tb --corner C` on an export of commit e43eb98 (schematic).

| corner | step + (uA) | overshoot + (%) | settle + (us) | step - (uA) | overshoot - (%) | settle - (us) |
|---|---|---|---|---|---|---|
| tt | 0.2524 | 0 | 1.35 | 0.2513 | 4e-5 | 1.65 |
| ss_cold | 0.2525 | 0 | 1.48 | 0.2516 | 0 | 1.45 |
| ff_hot | 0.2523 | 0 | 1.48 | 0.2509 | 4e-5 | 1.79 |

Settling is to 0.1 % of the step. The response is first order, with a time constant of about 0.2 us
(C/gm). The rows track_overshoot (10 %) and track_settle (15 us, one phase) hold it.

### 3. Crossings

signoff runs only the locked corners, so each block's shortest bench was run once outside it. For each
bench the run deck of a `signoff sim signoff/argic.toml BENCH --corner tt` run (run.sp and cells.spice
from its tt folder) was copied to /tmp/w_cross, its fet, corner and res/cap includes were switched, and
its .temp and vdd were changed. The copies ran under signoff's .spiceinit (ngspice's hsa mode, one
thread), and each log was checked for "Doing analysis at TEMP" at the crossing's temperature. The thd
copies were then read by benches/thd_post.py. The crossings are listed in the next table.

| crossing | devices | temperature | supply | res/cap |
|---|---|---|---|---|
| ss_m40_1v98 | ss | -40 C | 1.98 V | high |
| ff_85_1v62 | ff | 85 C | 1.62 V | low |
| fs_85_1v62 | fs | 85 C | 1.62 V | low |
| sf_85_1v62 | sf | 85 C | 1.62 V | low |
| ss_m40_1v62_rclow | ss | -40 C | 1.62 V | low (passives against slow devices) |
| ff_85_1v98_rchigh | ff | 85 C | 1.98 V | high (passives against fast devices) |

The decks of the benches that hold argic_sicore (thd, ret_tb, cm_tb, startup_tb, track_tb) come from
an export of commit e43eb98. Those of clkgen_tb, cmp_tb, trim_tb and sw_tb hold no argic_sicore and
come from the worktree at the same commit. Every run completed with no ngspice error. The table below
gives the figures that the project's rows judge, and the state against those rows' limits (section 4
for each miss). All figures are from the schematic.

| bench | crossing | figures | state |
|---|---|---|---|
| clkgen_tb | ss_m40_1v98 | gap12 11.87 ns, gap21 11.86 ns, adv1 9.52 ns, adv2 9.52 ns, rst_ok 1, idd 0.040 uA | met |
| clkgen_tb | ff_85_1v62 | gap12 19.60 ns, gap21 19.58 ns, adv1 12.99 ns, adv2 12.99 ns, rst_ok 1, idd 0.046 uA | met |
| clkgen_tb | fs_85_1v62 | gap12 23.05 ns, gap21 23.03 ns, adv1 14.49 ns, adv2 14.49 ns, rst_ok 1, idd 0.047 uA | met |
| clkgen_tb | sf_85_1v62 | gap12 23.03 ns, gap21 23.01 ns, adv1 15.68 ns, adv2 15.68 ns, rst_ok 1, idd 0.035 uA | met |
| clkgen_tb | ss_m40_1v62_rclow | gap12 25.66 ns, gap21 25.64 ns, adv1 14.34 ns, adv2 14.33 ns, rst_ok 1, idd 0.031 uA | met |
| clkgen_tb | ff_85_1v98_rchigh | gap12 12.40 ns, gap21 12.40 ns, adv1 10.24 ns, adv2 10.23 ns, rst_ok 1, idd 0.068 uA | met |
| cmp_tb | ss_m40_1v98 | as run (common mode 0.45 V): dec_ok 10, tdec 5922 ns; at 1.05 V: dec_ok 0, tdec 4.50 ns; at 0.77 V: dec_ok 0, tdec 6.37 ns; rst_ok 1, idd 0.005 uA | bench miss (4.3), block met |
| cmp_tb | ff_85_1v62 | as run (1.05 V): dec_ok 0, tdec 5.07 ns; at 0.45 V: dec_ok 0, tdec 60.9 ns; at 0.68 V: dec_ok 0, tdec 6.43 ns; rst_ok 1, idd 0.005 uA | met |
| cmp_tb | fs_85_1v62 | as run (1.05 V): dec_ok 0, tdec 5.53 ns; at 0.70 V: 0, 7.76 ns; at 0.73 V: 0, 6.92 ns; rst_ok 1, idd 0.005 uA | met |
| cmp_tb | sf_85_1v62 | as run (1.05 V): dec_ok 0, tdec 6.32 ns; at 0.70 V: 0, 7.14 ns; at 0.68 V: 0, 7.38 ns; rst_ok 1, idd 0.005 uA | met |
| cmp_tb | ss_m40_1v62_rclow | as run (1.05 V): dec_ok 0, tdec 8.26 ns; at 0.77 V: 0, 9.41 ns; rst_ok 1, idd 0.005 uA | met |
| cmp_tb | ff_85_1v98_rchigh | as run (0.45 V): dec_ok 0, tdec 73.3 ns; at 0.69 V: 0, 5.02 ns; rst_ok 1, idd 0.008 uA | met |
| trim_tb | ss_m40_1v98 | DNL 0.171 LSB, half-LSB sink 0.516 LSB | met |
| trim_tb | ff_85_1v62 | DNL 0.134 LSB, half-LSB sink 0.554 LSB | met |
| trim_tb | fs_85_1v62 | DNL 0.473 LSB, half-LSB sink 0.596 LSB | met, DNL within 0.03 LSB of its limit |
| trim_tb | sf_85_1v62 | DNL 0.437 LSB, half-LSB sink 0.496 LSB | met |
| trim_tb | ss_m40_1v62_rclow | DNL 0.172 LSB, half-LSB sink 0.516 LSB | met |
| trim_tb | ff_85_1v98_rchigh | DNL 0.134 LSB, half-LSB sink 0.554 LSB | met |
| sw_tb | ss_m40_1v98 | Ron max 1.72 kOhm, at the node 0.64 kOhm, tau 0.177 us | met |
| sw_tb | ff_85_1v62 | Ron max 3.51 kOhm, at the node 1.19 kOhm, tau 0.227 us | met |
| sw_tb | fs_85_1v62 | Ron max 4.17 kOhm, at the node 2.09 kOhm, tau 0.232 us | met |
| sw_tb | sf_85_1v62 | Ron max 4.68 kOhm, at the node 1.21 kOhm, tau 0.229 us | met |
| sw_tb | ss_m40_1v62_rclow | Ron max 34.6 kOhm, at the node 3.94 kOhm, tau 0.184 us | met |
| sw_tb | ff_85_1v98_rchigh | Ron max 0.98 kOhm, at the node 0.58 kOhm, tau 0.226 us | met |
| ret_tb | ss_m40_1v98 | rho 0.98815 | missed (4.4) |
| ret_tb | ff_85_1v62 | rho 0.98569 | missed (4.4) |
| ret_tb | fs_85_1v62 | rho 0.98337 | missed (4.4) |
| ret_tb | sf_85_1v62 | rho 0.98604 | missed (4.4) |
| ret_tb | ss_m40_1v62_rclow | rho 0.98845 | missed (4.4) |
| ret_tb | ff_85_1v98_rchigh | rho 0.98550 | missed (4.4) |
| thd | ss_m40_1v98 | THD -67.9 dBc | met |
| thd | ff_85_1v62 | THD -66.0 dBc | met |
| thd | fs_85_1v62 | THD -66.3 dBc | met |
| thd | sf_85_1v62 | THD -63.2 dBc | met |
| thd | ss_m40_1v62_rclow | THD -47.8 dBc (HD2 -48.6) | missed (4.4) |
| thd | ff_85_1v98_rchigh | THD -66.6 dBc | met |
| cm_tb | ss_m40_1v98 | common mode after 8 clocks 0.052 uA | met |
| cm_tb | ff_85_1v62 | 0.035 uA | met |
| cm_tb | fs_85_1v62 | 0.043 uA | met |
| cm_tb | sf_85_1v62 | 0.038 uA | met |
| cm_tb | ss_m40_1v62_rclow | 0.053 uA | met |
| cm_tb | ff_85_1v98_rchigh | 0.035 uA | met |
| startup_tb | ss_m40_1v98 | settle 10.56 us, VBNC 0.940 V, op_dev 7e-5 %, ideal-fed VBNC 0.941 V, bias 0.778 uA, memory drain 0.261 V | met |
| startup_tb | ff_85_1v62 | settle 10.96 us, VBNC 0.854 V, op_dev 7e-5 %, ideal-fed VBNC 0.855 V, bias 0.765 uA, memory drain 0.295 V | met |
| startup_tb | fs_85_1v62 | settle 11.01 us, VBNC 0.940 V, op_dev 5e-5 %, ideal-fed VBNC 0.940 V, bias 0.764 uA, memory drain 0.329 V | met |
| startup_tb | sf_85_1v62 | settle 11.24 us, VBNC 0.854 V, op_dev 1.2e-4 %, ideal-fed VBNC 0.854 V, bias 0.763 uA, memory drain 0.303 V | met |
| startup_tb | ss_m40_1v62_rclow | settle 11.08 us, VBNC 0.937 V, op_dev 1.2e-4 %, ideal-fed VBNC 0.937 V, bias 0.763 uA, memory drain 0.258 V | met |
| startup_tb | ff_85_1v98_rchigh | settle 10.99 us, VBNC 0.858 V, op_dev 3e-5 %, ideal-fed VBNC 0.858 V, bias 0.776 uA, memory drain 0.297 V | met |
| track_tb | ss_m40_1v98 | overshoot 8e-5 %, settle 1.44 us | met |
| track_tb | ff_85_1v62 | overshoot 4e-5 %, settle 1.80 us | met |
| track_tb | fs_85_1v62 | overshoot 4e-5 %, settle 1.85 us | met |
| track_tb | sf_85_1v62 | overshoot 4e-5 %, settle 1.79 us | met |
| track_tb | ss_m40_1v62_rclow | overshoot 0 %, settle 1.48 us | met |
| track_tb | ff_85_1v98_rchigh | overshoot 4e-5 %, settle 1.79 us | met |

The summing node of a tracking A cell sits at 0.77 V (ss, -40 C), 0.73 V (fs), and 0.68 to 0.69 V (ff
and sf, 85 C), read from the track_tb copies at 19 us. The cmp_tb reruns at those common modes, and at
the common modes that the bench uses at the locked corners of the same process, are separate copies of
the same deck with only vcm changed.

### 4. Design failures and open items

Each item gives the cause and the fix, or says plainly that it is open.

#### 4.1 False bias state (fixed)

The VBNC diode was one W=0.42 L=20 NMOS. That length is the long end of its kit bin (L 8 to 20.2 um), where
the bin's length terms make Pclm negative at ss ("Fatal: Pclm = -0.0043 is not positive" once ngspice's
model check is on; signoff's .spiceinit turns the check off). The device then carried 4.8 uA at
Vgs = 37 mV with a gds of -8 mS, and VBNC sat on that false branch at 0.0375 V with the IREF diode's
cascode off (section 1, 5 of 8 samples). A start-up diode alone did not help: with XSU added and the old
diode, 3 of 4 samples parked at VBNC 0.038 V with the pin at 0.93 V. Fix: the diode is two W=0.42 L=10
in series (W/L 1/48 as before; L=10 to 16 passes the model check at ss in 4 mismatch seeds, L=19 and 20
fail), with XSU and XCL kept so that no reference can park the pin. VBNC rose by 13 mV at tt (0.884 to
0.897 V). docs/design-notes.md keeps the same item under the memory core and bias.

#### 4.2 Supply ramp from 0 V (bench)

ngspice finds no initial point for the macro with its supplies below about 0.3 V: the internal drain and
body nodes of the off devices are singular (also with uic, with KLU or Sparse, with gmin 1e-10 and with
rshunt 1e10). startup_tb therefore ramps from 0.4 V, where every device is below threshold at ss and
near it at ff. The fast corners' start from 0.4 V is a little easier than from 0 V.

#### 4.3 Kit bins with Pclm < 0 (mended)

A later scan (one device a deck, ngspice's model check on, tt, ss, ff, sf and fs, -40 and 85 C, with and
without mismatch, the continuous models that signoff's header loads) found the fault in the fingered forms,
not the units. A PMOS finger of W <= 1.1 um at L = 8 written with nf > 1 is binned by its finger width into a
bin with a negative Vsat and Pclm: the trim DAC's bit 2 (W=4 nf=4) at every process and its bit 1 (W=2 nf=2) at
ss. The same W=1 L=8 unit with nf=1 passes, and so do W=8, 16 and 32 with nf equal to W. The core's schematic
had the same fault in its J sources (W=4 L=4 nf=2, every process), which no bench simulated: the extraction
gives each finger as its own W=2 L=4 device, which passes.

Fix: bits 1 and 2 of the trim DAC are 2 and 4 separate W=1 L=8 unit devices, and each J source of the core's
schematic is two separate W=2 L=4 fingers, as drawn. After the change all 49 geometries of cells/ and the 13
of the extraction pass at every process and both temperatures. trim_tb at tt, ss_cold and ff_hot gave DNL
0.004, 0.341 and 0.263 LSB and the half-LSB sink 0.537, 0.517 and 0.553 LSB; `make signoff-core` passed (DRC,
LVS, thd_core).

#### 4.4 Retention and THD of the memory core (open, not from the bias)

ret_tb misses rho >= 0.9975 at every crossing (0.9834 to 0.9884), and thd misses -50 dBc at
ss_m40_1v62_rclow (-47.8 dBc). The same decks miss at the locked corners too: ret_tb at tt reads 0.98823
and thd at ss_cold -47.78 dBc (`signoff sim` on the export of e43eb98). With the bias of commit d7c7aba
in the same decks (scratch /tmp/w_ret_chk, /tmp/w_thd_chk) they read 0.98817 and -48.04 dBc, so the
bias change is not the cause. Both follow the memory-gate switch with its bodies on the summing node
(commit 4e2ba87), which is being changed separately. A copy of argic_sicore.spice with W=1 switch halves
and bodies on the rails, present uncommitted in this worktree during these runs, gave rho 0.99894 to
0.99943 and THD -61.9 to -81.1 dBc at the same crossings (-56.6 dBc at ff_85_1v98_rchigh with reltol
1e-4). Left open for that change; ret_rho and thd_cell are the rows that will show it.

#### 4.5 Comparator bench common mode at ss and 1.98 V (bench, open)

cmp_tb picks its common mode from the supply alone: 1.05 V below 1.7 V (slow and cold), 0.45 V above
1.9 V (fast and hot). At ss, -40 C and 1.98 V it drove the slow input pair at 0.45 V, where that pair is
off: 10 wrong decisions and a 5.9 us decision. The summing node there sits at 0.77 V, and at 0.77 V and
1.05 V every decision is right within 6.4 ns. This is the bench, not the block. The deck sees only vdd,
not the process, so it is left as is; the locked corners are not affected.

#### 4.6 THD bench at the default tolerance (mended)

At ff_85_1v98_rchigh, with ngspice's default reltol (1e-3), the clock generator's RSTI fell to 0 V for
about 1 ns on a CLK fall at 4150.39 us with RSTN high. P2A then pulsed twice in one clock, one held
sample was lost, and THD read -29.5 dBc. Reruns of the same deck at reltol 1e-4 and 1e-5 kept RSTI at
1.978 V and gave the same -56.6 dBc, so the event is the solver's (as in the macro decks' comparator
latch), not the circuit's. Mend: benches/thd.sp runs at reltol 1e-4, like the macro decks. At tt the
figure moves from -68.47 to -69.07 dBc and the run from 61 to 151 s. The crossing runs of the table were
made before the mend; their P2A edges were checked, and none had an extra pulse.

#### 4.7 Margins

trim_tb's DNL at fs_85_1v62 is 0.473 LSB against 0.5. The bias current is 0.75 to 0.78 uA against its
0.8 uA budget over every corner, sample and crossing.

## Offset measurement and results

### 1. Measurement

The offset is read in closed loop from the count and the integrator's residue. Over N clocks from reset,
the loop equation sums to

    offset = (2 FS sum(y[0..N-1]) + s[N] - s[0]) / 2N

with FS = 0.25 uA, y = +1 or -1 from BS, and s = a+ - a- the A cells' held difference. The count alone
resolves FS/N (1.95 nA at N = 128); the residue closes the rest. argic/residue.py is the reader, with its
tests in tests/test_residue.py.

s is read through two bench copies of the memory NMOS (two units W=2 L=16, drains at 0.3 V) whose gates follow
the A+ and A- memory gates. Each copy carries J + a, so s = I(A+ copy) - I(A- copy). The reader takes s and BS
at the middle of every phase-2 window, while the A cells hold. The first complete window after reset gives
s[0] and y[0]. The sign was checked on the macro (the earlier core of section 6, item 5): +50 nA into IIN
read +50.33 nA over 10 clocks, and each step of s was -400 nA after y = +1 and +600 nA after y = -1
(2 i - 2 FS y).

A reading is refused unless the following holds at every window:

| check | limit | what it refuses |
|---|---|---|
| each copy current | 0.5 to 1.5 J (J = 1 uA) | a dead copy, a gate net that is not the memory gate (F7) |
| BS level | below 0.2 VDD or above 0.8 VDD | a garbled or missing bit |
| each step of s, less -2 FS y[k] and the mean drift | within FS/2 = 125 nA | a swapped sign (4 FS off), a copy at half or twice its share (FS off), a stuck copy (2 FS off) |
| open-loop leak fit | rho within 0.9 to 1.02 | a record that is not the integrator's |
| window count | N + 1 complete windows after reset | a run that stopped early |

The step clusters are 2 FS = 0.5 uA apart. On the macro the steps sat within 0.02 to 15 nA of the loop's own
(DAC weight error, leak and copy gain together), so FS/2 leaves a factor of 8 of margin and still sits halfway
to the nearest wrong cluster.

In open loop (FBEN low) there is no count, and s grows by 2 (i + e) a clock less its leak (1 - rho) s. The
reader fits the steps against s and takes the drift at s = 0, so the leak does not scale the reading. At the
retention of this core (rho 0.9985 at tt in open loop) a plain sum would read 1 % low over 16 clocks. An
open-loop record has no 2 FS steps and can't show the copies' gain; the closed-loop run of the same sample,
through the same copies, does.

### 2. Benches

benches/offset.py is the signoff command bench, one mismatch sample a run, in one ngspice session of the macro
deck without the decimator (y is read from BS). The steps are:

| step | conditions | clocks |
|---|---|---|
| production trim (argic.search, SpiceTrimDevice) | 27 C, 1.8 V, FBEN low, 8 readings of 16 clocks | 144 |
| offset before trim: open-loop residue at code 32, plus the half-LSB sink | corner, FBEN low | 18.5 |
| offset after trim: closed loop at the found code, zero input | corner, FBEN high | 130.5 |
| at tt only: open-loop residue at the found code (the trim's null) | tt, FBEN low | 18.5 |

At tt the corner is the trim's own 27 C and 1.8 V, so the two open-loop runs repeat trim readings. There
each trim reading runs on to 18.5 clocks and its probe record is written out (RecordingTrimDevice); the
offset before trim is read from the first reading (code 32) and the open-loop null from the end check at the
found code, and neither is run again. On the nominal macro at tt both ways gave the same figures to the last
digit printed (before 0.1556 nA, null_open 0.1556 nA, after 0.3854 nA), and ngspice took 439 CPU-seconds
(278.5 clocks) against 492 (311.5 clocks) for the bench before the change, the two run side by side.

The half-LSB sink is the drain current of its mirror device (xdut.xtrim.xhm), saved in the same open-loop run
and averaged, so each sample's own sink is added back. It read 1.07 to 1.79 nA at tt under mismatch (1.20 nA
without). The bench prints offset_before_pct and offset_after_pct (magnitudes, % FS), the signed
offset_before_na and offset_after_na, trim_code, trim_saturated, half_sink_na and spurious_bs (argic.bitstream
over the closed-loop run), and at tt null_open_na, null_closed_na and null_diff_na. The mismatch signature is
read after the trim and at the end; the bench fails if it changed. Any SimError, TrimError or ResidueError
exits non-zero.

benches/residue_tb.py is the reader's known answer on transistors: the macro at tt without mismatch, code 32,
FBEN high, 128 clocks from reset at +5 nA and at zero input in one session. err_na is the error of their
difference against 5 nA; the row residue_known holds it to 0.3 nA. The zero-input run is subtracted because
the macro's own systematic offset (0.37 nA at tt) is not the reader's error. It is a bench of its own, at tt
only, because the offset bench always runs with mismatch and has no known answer.

benches/offset_blocks.py (`make offset-blocks`, not in CI) splits the offset before trim by block, as in
section 5.

### 3. Results

Every figure below comes from `signoff sim signoff/argic.toml offset --corner C --samples 10 -j J` in this
worktree (C = tt, ss_cold, ff_hot; run folders build/sim_offset_tt10, _ss10, _ff10), on the merged core, and
its source is the schematic. Before is the offset before trim at the corner (code 32), after the offset after
trim at the corner with the 27 C code; CPU is ngspice's time for the sample on one thread.

At tt (1.8 V, 27 C), 311.5 simulated clocks a sample:

| sample | trim code | before, nA | before, % FS | after, nA | after, % FS | half-LSB sink, nA | spurious_bs | CPU, s |
|---|---|---|---|---|---|---|---|---|
| 1 | 32 | -1.6702 | 0.6681 | -1.5996 | 0.6398 | 1.4694 | 0 | 464 |
| 2 | 34 | -3.5542 | 1.4217 | 1.1323 | 0.4529 | 1.7879 | 0 | 447 |
| 3 | 26 | 12.4525 | 4.9810 | -2.7944 | 1.1178 | 1.2884 | 0 | 448 |
| 4 | 32 | 0.2562 | 0.1025 | 0.3775 | 0.1510 | 1.0727 | 0 | 432 |
| 5 | 33 | -3.4332 | 1.3733 | -1.1772 | 0.4709 | 1.2938 | 0 | 464 |
| 6 | 31 | 2.3537 | 0.9415 | 0.4743 | 0.1897 | 1.1772 | 0 | 469 |
| 7 | 31 | 2.4581 | 0.9832 | 0.0827 | 0.0331 | 1.5680 | 0 | 452 |
| 8 | 32 | 0.1408 | 0.0563 | -0.0085 | 0.0034 | 1.3617 | 0 | 460 |
| 9 | 31 | 5.5683 | 2.2273 | 1.9502 | 0.7801 | 1.2990 | 0 | 507 |
| 10 | 37 | -7.1099 | 2.8439 | 3.5715 | 1.4286 | 1.2686 | 0 | 528 |

offset_after_trim is met at tt: 0.0034 to 1.4286 % FS (limit 2). The stretch row (0.5 %) misses in samples 1,
3, 9 and 10. Before trim: mean +0.75 nA, standard deviation 5.48 nA, largest 12.45 nA (4.98 % FS), against
R7's +-6 nA and 2 nA sigma.

At ss_cold (ss, 1.62 V, -40 C), 293 simulated clocks a sample:

| sample | trim code | before, nA | before, % FS | after, nA | after, % FS | half-LSB sink, nA | spurious_bs | CPU, s |
|---|---|---|---|---|---|---|---|---|
| 1 | 32 | -2.3844 | 0.9538 | -2.2131 | 0.8852 | 1.2134 | 0 | 434 |
| 2 | 34 | -3.8548 | 1.5419 | -0.3417 | 0.1367 | 1.5494 | 0 | 429 |
| 3 | 26 | 11.2775 | 4.5110 | -1.6311 | 0.6524 | 1.0191 | 0 | 490 |
| 4 | failed: timestep too small at 320.45 us | | | | | | | |
| 5 | 0 | -4.8086 | 1.9235 | -63.8526 | 25.5410 | 1.0359 | 0 | 564 |
| 6 | 29 | 1.4871 | 0.5948 | -4.4702 | 1.7881 | 0.9129 | 0 | 536 |
| 7 | 31 | 2.4866 | 0.9946 | 0.2668 | 0.1067 | 1.3177 | 0 | 519 |
| 8 | 33 | -0.6964 | 0.2786 | 1.1431 | 0.4573 | 1.0989 | 0 | 489 |
| 9 | failed: timestep too small at 320.45 us | | | | | | | |
| 10 | 37 | -7.5753 | 3.0301 | 0.8601 | 0.3440 | 1.0115 | 0 | 469 |

At ff_hot (ff, 1.98 V, 85 C), 293 simulated clocks a sample:

| sample | trim code | before, nA | before, % FS | after, nA | after, % FS | half-LSB sink, nA | spurious_bs | CPU, s |
|---|---|---|---|---|---|---|---|---|
| 1 | 32 | -1.1191 | 0.4477 | -0.9827 | 0.3931 | 1.6982 | 0 | 502 |
| 2 | 34 | -2.9877 | 1.1951 | 2.2831 | 0.9132 | 2.0103 | 0 | 536 |
| 3 | 26 | 13.4501 | 5.3800 | -3.8276 | 1.5310 | 1.5276 | 0 | 508 |
| 4 | 32 | 1.0762 | 0.4305 | 1.0945 | 0.4378 | 1.3047 | 0 | 530 |
| 5 | 33 | -2.7107 | 1.0843 | 0.2754 | 0.1102 | 1.5259 | 0 | 498 |
| 6 | (see below) | | | | | | | |
| 7 | 31 | 2.6132 | 1.0453 | 0.2735 | 0.1094 | 1.7979 | 0 | 477 |
| 8 | 32 | 0.9217 | 0.3687 | 1.0135 | 0.4054 | 1.5962 | 0 | 452 |
| 9 | 30 | 6.0148 | 2.4059 | -0.6695 | 0.2678 | 1.5369 | 0 | 458 |
| 10 | 36 | -6.6574 | 2.6630 | 3.2114 | 1.2846 | 1.4992 | 0 | 453 |

ff_hot sample 6 stopped in the reader at a runt of P2 (section 6, item 6). Its records, read again with the
fixed reader: before, the open-loop residue +1.6507 nA plus its sink of 1.4135 nA, +3.0642 nA (1.2257 % FS), trim code 31;
after +1.2322 nA (0.4929 % FS). Its spurious_bs was not counted. With it, ff_hot meets 2 % in all ten samples
(largest 1.5310 % FS, sample 3); as run by signoff, the row is not measured there (one run gave no value).

At ss_cold offset_after_trim is not met:
- sample 5: the trim at 27 C, 1.8 V read BS = 1 at codes 32, 16, 8, 4, 2 and 1 and 0 at code 0, and returned
  code 0 with its end checks passed; the closed loop at ss_cold then read -63.85 nA (25.5 % FS), while the
  open-loop residue at code 32 read -4.81 nA at ss_cold. A drift of 60 nA between 27 and -40 C is not
  credible: the trim ran on the bias's zero-current state (section 6, item 7).
- samples 4 and 9: the transient stopped with "timestep too small" at 320.45 us, 10.5 T, the CLK rise in the
  ninth clock after reset, in the closed-loop run (sample 4) and in the open-loop run (sample 9). Both
  trims had finished (sample 9: code 29).
- sample 6: 1.7881 % FS, within the limit. The same scratch session as in section 6, item 7, at the trim's
  conditions read the open-loop total at code 32 as +1.81 nA and at the found code 29 as -4.57 nA (sinks
  added back). So the trim itself left -4.57 nA, and only 0.1 nA moved from 27 C to ss_cold; the search read
  BS = 1 at code 30, where the residue predicts about -2.7 nA less the sink. This is the comparator's bias of
  section 4 again.

Time: CPU per sample 432 to 528 s at tt (mean 467 s, 1.50 s a clock), 429 to 564 s at ss_cold (mean 491 s),
452 to 536 s at ff_hot (mean 490 s); ten samples at three corners are about 4.1 CPU-hours, 31 minutes on
8 cores. residue_tb adds about 8 CPU-minutes at tt.

The known answer (`signoff sim signoff/argic.toml residue_tb --corner tt -j 1`, build/sim_residue_tt):
read_na 5.2501, zero_na 0.3726, err_na 0.1225 (row residue_known, at most 0.3, met), count_only_na 3.9062,
spurious_bs 0.

### 4. Open- and closed-loop nulls (R2)

At tt the bench reads the open-loop residue at the found code (FBEN low, the half-LSB sink added back), which
is the null that the trim's sign search sees, and the closed-loop offset at the same code. The table below
gives both for the ten samples of the tt run in section 3 (source: schematic).

| sample | code | null_open_na | null_closed_na | null_diff_na |
|---|---|---|---|---|
| 1 | 32 | -1.6702 | -1.5996 | 0.0706 |
| 2 | 34 | 1.0269 | 1.1323 | 0.1053 |
| 3 | 26 | -2.9197 | -2.7944 | 0.1253 |
| 4 | 32 | 0.2562 | 0.3775 | 0.1212 |
| 5 | 33 | -1.1802 | -1.1772 | 0.0030 |
| 6 | 31 | 0.3574 | 0.4743 | 0.1169 |
| 7 | 31 | -0.0322 | 0.0827 | 0.1149 |
| 8 | 32 | 0.1408 | -0.0085 | -0.1493 |
| 9 | 31 | 1.9286 | 1.9502 | 0.0215 |
| 10 | 37 | 3.8309 | 3.5715 | -0.2594 |

The two instruments agree within 0.26 nA in every sample, so R2's 1 nA holds: the DAC's two paths and any
decision-dependent charge leave no visible offset between open and closed loop. The nulls themselves are not
within half an LSB (about 1.1 nA) of zero in samples 1, 3, 9 and 10. The search read BS against the sign that
the residue predicts at the following codes (total input-referred current over 16 clocks, sink included):

| sample | code read | BS read | predicted total, nA |
|---|---|---|---|
| 1 | 33 | 1 | -0.90 |
| 3 | 27 | 1 | -1.65 |
| 5 | 34 | 1 | -0.22 |
| 9 | 31 | 0 | +0.63 |
| 10 | 36, 37 | 0 | +0.37, +2.56 |

The open-loop residue does not contain the comparator's offset, but BS does: an offset V referred to s moves
the trim's null by V/32. Sample 10 needs |V| > 32 x 2.56 = 82 nA and sample 3 more than 53 nA, against the
15 nA of the budget. The comparator's offset through the trim, not the offset before trim, sets the offset
after trim at tt.

### 5. Offset before trim by block

benches/offset_blocks.py reads every device's delvto in a mismatch sample (the kit's mismatch is a threshold
shift alone), then, in a session of the same deck with MC_MM_SWITCH = 0, sets one block's devices back to
those values and reads the offset before trim as the offset bench does (tt, code 32, 16 open-loop clocks,
sink added back). The runs below were made with the bench's environment pointed at the signoff headers of tt
samples 1 and 3 (scratch folders; `make offset-blocks` runs all ten through signoff and was not run for lack
of time). Each figure is that block's part in nA, the nominal deck's +0.2025 nA taken off (source: schematic).

| block | devices | sample 1 | sample 3 |
|---|---|---|---|
| bias | 16 | +0.0033 | +0.0045 |
| clkgen | 78 | -0.0004 | +0.0023 |
| core, A cells | 24 | +0.1347 | -0.0639 |
| core, B cells | 24 | -0.1233 | +0.2202 |
| core, common mode | 33 | -0.4929 | +1.4171 |
| steer | 4 | -0.0001 | -0.0000 |
| cmp | 40 | +0.0003 | -0.0002 |
| fbdac | 41 | -0.0000 | +0.0000 |
| trimdac | 49 | -1.3447 | +10.4754 |
| bench (IREF mirror, copies) | 6 | -0.0044 | -0.0049 |
| sum of the blocks | | -1.8275 | +12.0503 |
| sample less nominal | | -1.8727 | +12.2500 |
| every block altered, less nominal | | -1.8726 | +12.2506 |

The trim DAC carries most of the offset before trim, and the common-mode sinks and mirror come next. In the
trim DAC the reference sink and its copy (W=0.5 L=6 on VBN, 72 nA each, code 32 is their difference) are the
likely pair: small devices at 72 nA, whose difference is the whole zero of the DAC. The memory cells
themselves contribute a few tenths of a nA. The trim removes all of this at 27 C, and at ff_hot and ss_cold
the offsets after trim stay within 1.8 % FS where the trim itself worked, so the offset before trim is not
what limits the offset after trim.

The comparator adds nothing to the open-loop residue but biases the trim. With only sample 3's comparator
devices altered, BS after 16 clocks changes sign at an input-referred total of cmp_trim_bias_na = -2.1357 nA
(bisection to 0.25 nA of input): the trim then stops up to 2 nA away from the null, as sample 3's misread at
code 27 (-1.65 nA) shows. That bias, not the offset before trim, sets the offset after trim in samples 3, 10
(tt) and 6 (ss_cold). Where to cut it: the comparator's input offset (its input pair, or an offset-cancelled
comparator), or a longer trim reading, since the bias is the comparator's offset over the clock count (32
clocks a reading would halve it at +128 clocks a trim). To bring the offset before trim within R7's +-6 nA,
the trim DAC's reference sink and its copy are the place to cut (larger devices, or a common reference for
both). No circuit was changed here.

### 6. Design failures met

Each item gives what was seen, its cause and the fix.

1. Bench decks outside signoff stopped at the first run with "Vsat at current temperature = -486381 is not
   positive" on a fingered trim DAC PMOS (xdut.xtrim.xb2). Cause: the kit's models need ngspice's
   `ngbehavior=hsa`, which signoff writes into each run folder's .spiceinit and a bare run folder lacks. Fix:
   scratch runs copy signoff's .spiceinit; the benches themselves run only under signoff.
   Later found to be the model check itself (which signoff's .spiceinit turns off): bit 2 of the trim DAC was
   written as W=4 nf=4, a form the kit bins into a bin with negative Vsat and Pclm. Mended in the circuit
   (section "Corners", 4.3).
2. `alter` of a device's delvto was lost at the next run. Cause: `reset` re-reads the deck and drops every
   alter (seen: 5 mV set, 0 read back after reset). Fix: residue_run() resets first and then applies the
   alters, so offset_blocks sets a block's shifts after each reset.
3. Two runs of one nominal macro at code 32, zero input, read 0.96 and 0.37 nA (an earlier core with the
   memory-gate switch bodies on the summing node, rho 0.987). Cause: from reset the loop cycles between s = 0
   and s = -2 FS instead of +-FS, so the leak (1 - rho) s adds (1 - rho) |mean s| / 2, up to 1.6 nA at that
   rho, and the cycle relaxes at a different pace in each run. The formula of section 1 assumes rho = 1.
   Fix: none in the closed-loop figure, which keeps the architecture's formula; the error is
   (1 - rho) x 125 nA at most, 0.2 nA at the present rho of 0.9985. The open-loop reading fits the leak out.
4. The closed-loop leak fit read rho from 0.92 to 0.99 while the open loop read 0.9985. Cause: in closed loop
   s follows y, so a leak and a DAC weight error of a few percent look alike. Fix: the reader fits the leak in
   open loop only and reports no rho in closed loop.
5. The memory core changed under the first runs (the switch bodies moved from the summing node to the rails
   in the project's main line, and this worktree's copy followed before it was merged). The smoke run and
   the record of item 3 were on the older core; every figure in section 3 is on the merged core.
6. ff_hot sample 6 failed in the reader: "step 0 of s is -0.0 nA, 498.4 nA off the loop's step". Cause: at
   the release of reset P2 rose above VDD/2 for about 7 ns (2.00042 to 2.00063 T) before its real window,
   and the reader took that runt as the first hold window, so s[0] and s[1] were one value. Fix: a window
   shorter than half the median width is skipped (test_runt_on_p2_is_not_a_window). The record of that run,
   read again with the fix, gives +1.2322 nA (0.493 % FS, count 0). The runt itself is the clock
   generator's, at release only; it was not looked into further.
7. ss_cold sample 5 trimmed to code 0. Cause: at the trim's conditions (ss, 27 C, 1.8 V) the sample's
   operating point is the bias's zero-current state of F6. A scratch session of that sample's deck (its
   signoff header, /tmp, not kept) read at code 32 after 16 open-loop clocks VBNC = 0.039 V, the IREF pin at
   1.80 V, both copies at 17.24 uA and BS = 1; the residue reader refused the record (copy outside 0.5 to
   1.5 J). The search saw BS = 1 at every code but 0, and its end checks passed, because BS alone can't tell
   a dead macro from a large offset. Fix: none here (the bias is being fixed elsewhere). The bench should
   read the residue at the found code at 27 C, 1.8 V at every corner, as it does at tt, so that a trim on a
   dead bias fails the run; not done in these runs.
8. `signoff sim ... --samples 1` is refused (0, or 2 or more); the first sample was taken from the 10-sample
   run at tt.

### 7. The worst samples at the crossings (R7)

Samples 9 (the largest offset before trim, 4.5 to 4.8 % FS at the three corners) and 8 (the largest offset
after trim, 1.34 % FS at ss_cold) were run again at the four crossings with the code found at 27 C, 1.8 V on
each crossing's process. The runs used benches/offset.py as it stands, outside signoff: its header was
signoff's header of tt sample 1 with the fet, corner and res/cap includes, .temp, vdd and .option seed
switched (scratch /tmp/r7, not kept), the netlist that of the CI runs (extracted core, the trim DAC with its
unit devices), and signoff's .spiceinit. Every run ended normally with no late BS change.

| sample | crossing | trim code | offset before trim, % FS | offset after trim, nA | % FS |
|---|---|---|---|---|---|
| 9 | ss, -40 C, 1.98 V | 27 | 4.62 | +1.30 | 0.52 |
| 9 | ff, 85 C, 1.62 V | 27 | 4.52 | -2.13 | 0.85 |
| 9 | fs, 85 C, 1.62 V | 26 | 3.59 | -2.75 | 1.10 |
| 9 | sf, 85 C, 1.62 V | 28 | 4.44 | -1.83 | 0.73 |
| 8 | ss, -40 C, 1.98 V | 32 | 1.31 | -3.17 | 1.27 |
| 8 | ff, 85 C, 1.62 V | 32 | 0.89 | -2.08 | 0.83 |
| 8 | fs, 85 C, 1.62 V | 32 | 0.94 | -2.25 | 0.90 |
| 8 | sf, 85 C, 1.62 V | 32 | 0.86 | -2.04 | 0.82 |

Every offset after trim is within the 2 % FS of offset_after_trim. Sample 8's worst, 1.27 % FS at ss and
1.98 V, is close to its 1.34 % FS at ss_cold (1.62 V), so supply moves it little.

### 8. Comparator offset through the trim: the test copy (R5)

The trim reads the sign of s after 16 open-loop clocks through the comparator, so a comparator offset V,
referred to s, moves the trim's null by V/32 (section 4). The residue reader holds no comparator, so the
offset bench's readings show that bias where the trim's own reading shows zero.

The test copy, tests/faults/cmp_offset_64na.patch, puts 6.24 mV in series with the SP gate of the
comparator's input pair. The figure comes from open-loop runs of the nominal macro at tt (code 32, FBEN low,
16 clocks, inputs of -2, +2 and +6 nA; scratch script, not kept): V(SP) - V(SN) at the P1A falls against s
read by the residue probe gave 0.0975 mV per nA of s, with its zero within 1 nA of s = 0. So 6.24 mV is
64 nA of s, and the trim's null moves by 64 / 32 = 2 nA.

The table below gives the offset bench at tt on nominal devices (`signoff sim signoff/argic.toml offset
--corner tt --samples 0`; extracted core, other blocks schematic), on the product and on a copy with the
patch applied.

| netlist | trim code | before, nA | after, nA | after, % FS | null_open_na | null_diff_na |
|---|---|---|---|---|---|---|
| product | 32 | +0.1556 | +0.3854 | 0.154 | +0.1556 | +0.2299 |
| test copy, 64 nA | 33 | +0.1547 | +2.3071 | 0.923 | +2.4026 | -0.0955 |

The trim found one code higher and left +1.92 nA more offset after trim: the ~2 nA bias of R5.

In CI the bias is caught by benches/trim_null.py, which runs the production trim alone (27 C, 1.8 V, nominal
devices) and reads the residue of its end check at the found code, the half-LSB sink added back: the offset
the trim leaves, read with no comparator. Project row trim_null_tt holds it to 0.6 % FS, the architecture's
typical budget of trim residue (0.4) and comparator bias (0.2), and the planted fault cmp_offset_64na must
fail it. `signoff sim signoff/argic.toml trim_null --corner tt --samples 0` gave 0.1556 nA (0.062 % FS,
code 32) on the product and 2.4026 nA (0.961 % FS, code 33) on the test copy, in 197 and 206 s.

A first version held the offset bench's own offset_after_pct at tt on nominal devices to the same limit. Its
nominal run started last, as runs start in row order, and the fault ran the whole offset bench again
afterwards (7 minutes): the clean-clone CI run at 7061614 took 59 min 15 s. The trim alone takes half the
time and its row stands first among the project's rows.

## Memory core layout

The memory core argic_sicore is drawn by layout/argic_sicore.tcl (`make layout`), a Magic script that places
the kit's nfet_01v8 and pfet_01v8 generators in rows and routes them on two metals. It is signed off by
signoff/argic_sicore.toml (DRC in the kit's KLayout deck and Magic's full rules, LVS with netgen, extracted
THD). The plot is doc/argic_sicore_layout.png (`make layout-png`). Design failures met on the way follow
the description, each with its cause and fix.


### 1. Floor plan

The cell is 148.6 x 207.3 um. Rows run bottom to top as listed in the following table.

| Row | Devices | Placement |
|---|---|---|
| 1, 2 | memory NMOS, two W=2 L=16 units a cell | A+ B- B+ A- / A- B+ B- A+, a dummy at each end |
| 3, 4 | gate capacitors, two W=8 L=15 units a cell | same centroid and dummies |
| 5 | replica memory diode, common-mode taps | RM1 TAPP TAPN RM2 |
| 6 | common-mode sinks | CMSP1 CMSN1 CMSN2 CMSP2 |
| 7 | NMOS cascodes, replica cascode, common-mode output switches | |
| 8 | memory-gate switches, NMOS halves with their dummies | dummy beside its switch, cells 3.4 um apart |
| 9 | memory-gate switches, PMOS halves with their dummies | as row 8 |
| 10 | J cascodes, common-mode cascodes and switches | |
| 11 | common-mode diode and mirrors, replica J | |
| 12, 13 | J PMOS, two W=4 L=4 nf=2 units a cell | same centroid as rows 1 and 2, dummies at the ends |

Dummies have gate, drain and source on their rail (VSS or VDD), so LVS drops them. Rows 1 to 8 sit in a
substrate ring on VSS and rows 9 to 13 in one n-well with its ring on VDD. Between every two rows a tap rung
crosses the ring, so every diffusion lies within the 15 um latch-up distance of a tap.


### 2. Routing

Each gate leaves its device upward and each diffusion strip downward, as a metal1 stub, to a metal2 track in
the channel between two rows. The summing-node strip of a short switch steps 1.4 um aside and goes upward
instead, away from the switch's gate-side strip; a net has one track in each channel that it reaches. Nets that reach more than
one channel meet on a vertical metal1 trunk at the left. VSS runs on the substrate ring's left side and VDD on
the n-well ring's right side, with contacts along the ring. A grounded shield track lies on each side of every
memory-gate (gap, gbp, gan, gbn) and summing-node (NAP, NBP, NAN, NBN) track, and a grounded column on each side
of their trunks. Every port is labelled on metal in the top cell, as are gap, gbp, gan, gbn and VCMR. VBN is
unused inside the core and has a labelled metal2 pad of its own.


### 3. Results

The following table gives the last `signoff run signoff/argic_sicore.toml`, extracted core, capacitance only.
thd_core comes from benches/thd_core.sp, which drives the drawn core alone (section 7).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | zero errors |
| LVS, netgen | match, 81 devices, dummies dropped |
| Extracted wiring | about 2.5 pF in all; 131 to 148 fF on each memory gate, 48 fF on NAP |
| thd_core, tt | -76.9 dBc |
| thd_core, ss_cold | -63.1 dBc (schematic -71.6) |
| thd_core, ff_hot | -57.6 dBc |
| faults, sicore_mmap2_gate | caught by lvs (section 8) |

thd_core is limited to -50 dBc and is met at every corner on the extracted core.

### 4. Build script

- The first placement drew every row from x = 0 and then moved each row to the centre with `select area` and
  `move`. The paint moved and the generated device instances did not, so every stub landed beside its device.
  Each row is now measured once (placed and deleted) and then placed at its centred position.
- The measuring pass also painted the metal1 bars that join the gate pads, which were left behind at the
  measuring position (DRC: 14 metal1 area and 9 spacing errors). The bars are painted only when a row is
  placed for good.
- `save build/layout/NAME.mag` renames the cell to its path, and the GDS then held cells named
  "build/layout/...". The script sets the cell's file path (`cellname filepath`) and saves without an argument.
- The generators' own ring (guard 1) puts a tap and metal1 around each device, which blocks straight stubs.
  Devices are drawn with guard 0 and the rings and tap rungs are drawn by the kit's `subconn_guard_draw` and
  `nwell_draw`.


### 5. DRC

- LU.2 and LU.3 (every diffusion within 15 um of a tap): the rings alone left the middle of the 100 um rows
  too far. A tap rung in li crosses each ring between every two rows and joins the ring at both sides.
- metal1 enclosure of mcon (m1.4, m1.5) at contacts on a ring: a 0.17 um contact needs 0.06 um of metal1 on two
  adjacent sides. Every such contact gets a 0.29 um metal1 pad.
- The switch short-channel devices have their two diffusion strips 0.44 um apart. A 0.26 um stub (the via1
  width) on each strip leaves 0.18 um, so stubs are exactly the via width and never wider.


### 6. Extraction and THD

- thd_core at ss_cold fell from -71.7 dBc (schematic) to -41.5 dBc on the first extraction. The memory-gate
  tracks ran side by side over the full 100 um rows in four channels and the gate trunks lay 0.8 um apart:
  gap to gbn and gap to gan were 33 fF each, so a tracking B gate moved the held A gate by 1.6% of its own
  step. A grounded shield (metal2 track or metal1 column tied to VSS) now lies on each side of every memory
  gate and summing node track and trunk. Coupling fell to under 1 fF and thd_core at ss_cold to -56.5 dBc.
- The remaining HD2 came from 1.2 to 2.3 fF between each summing node and its own memory gate, from the
  switch's two strips running down together to their tracks. With those four capacitors taken out of the
  netlist, HD2 went from -57.5 to -70.8 dBc; with every coupling capacitor out, the netlist gave the
  schematic's -71.8 dBc. The summing-node strip of every short switch now leaves sideways by 1.4 um at the
  strip's foot before it turns down, and rows with switches are spaced 3.4 um. NAP to gap fell to 0.74 fF and
  thd_core at ss_cold rose to -61.7 dBc (HD2 -62.0, HD3 -73.4).
- The jogged stub still ran down 1.4 um beside the gate-side stub to tracks 5 um below. It now goes up to the
  channel above, where the next row's summing-node strips also land: NAP to gap fell to 0.50 fF and thd_core
  at ss_cold to -63.1 dBc. Of the 0.50 fF, about 0.17 fF in each switch is the generator's own strips (Magic
  on one W=1 L=0.15 device), which no routing removes.
- With those four out, HD3 (-61.7 dBc) had come from gate-to-gate coupling between cells (0.4 to 1.0 fF for each
  pair): with the couplings among the eight gate and node nets taken out it went to -74 dBc. Spacing the
  switch rows (above) also took HD3 to -73 dBc.
- ff_hot: the extracted core gives -57.5 dBc, and the same netlist with every parasitic capacitor removed gave
  -27.4 dBc, as did the schematic without its former wire-load estimates (-27.2 dBc). In that run
  argic_clkgen gave one extra P2A pulse at 2.289 ms (163 phase-2 ends against 162), which shifts
  thd_post's samples. The thd bench runs at ngspice's default reltol (1e-3); at reltol 1e-4 the same netlist
  gave -56.8 dBc with no extra pulse, so this is the simulator and not the circuit. The bench is left as it
  is here; the figures above are at its own settings.


### 7. Core-only THD bench

benches/thd_core.sp measures what benches/thd.sp measures (cell A+ as a track-and-hold into B+ in track,
0.25 uA at 1.024 kHz on 1 uA, held at 32.768 kHz, post benches/thd_post.py), but argic_sicore is its only
block, so signoff judges thd_core on the extracted core. benches/thd.sp stays in signoff/argic.toml with the
macro's own bias, clock generator and steering. The fixtures are made of kit devices and sources:

- Bias: argic_bias's branches copied as bench devices on the bench supply, fed 1.0 uA from the same PMOS
  mirror as benches/thd.sp's IREF, with the same decoupling.
- Clocks: eight pulse sources through 1 kOhm with 5 ns edges, at argic_clkgen's tt edge times (below). The
  same times serve every corner; the generator's gaps are 25.7 ns at ss_cold and 12.4 ns at ff_hot.
- Steering: argic_steer's four CMOS switches (W=1 L=0.15) on each input, with its 20 fF input load.

The following table gives the bias nets of the fixture (the bench's own figures vbp_v to vbn_v) and those
of argic_bias fed the same way (an operating point of argic_bias alone), in volts.

| Corner | VBP fixture / argic_bias | VBPC | VBNC | VBN |
|---|---|---|---|---|
| tt | 0.69797 / 0.69797 | 0.49436 / 0.49436 | 0.88378 / 0.88378 | 0.61826 / 0.61826 |
| ss_cold | 0.40805 / 0.40805 | 0.24264 / 0.24264 | 0.92035 / 0.92035 | 0.67607 / 0.67607 |
| ff_hot | 0.97738 / 0.97738 | 0.75699 / 0.75699 | 0.84431 / 0.84431 | 0.56893 / 0.56893 |

They agree to the five digits printed, as the fixture is the same circuit on the same supply.

The following table gives the clock edges, 50% to 50%, after the CLK edge that starts them: argic_clkgen
at tt with 30 fF loads (CLK as in benches/thd.sp) against the fixture's sources.

| Edge | argic_clkgen, tt | Fixture |
|---|---|---|
| advanced phase falls (P2A after CLK rise / P1A after CLK fall) | 2.2 / 2.7 ns | 2.5 ns |
| late phase falls (P2 / P1) | 13.6 / 14.1 ns | 13.9 ns |
| other advanced phase rises (P1A / P2A) | 14.9 / 15.5 ns | 15.2 ns |
| other late phase rises (P1 / P2) | 29.7 / 30.3 ns | 30.0 ns |
| complements | 0.2 to 0.3 ns later | same instant |

So the gap between late phases is 16.1 ns and the advanced phases fall 11.4 ns ahead of the late ones.
Reset ends at the CLK fall at 2 tclk as in benches/thd.sp: before it P1A and P2A are high and P1, P2 low.
P2A starts its pulses one clock early, so the post's samples fall at the same clocks in both benches.

The following table compares the two benches on the same extracted core (signoff sim, reltol 1e-4, gear).

| Corner | thd_core.sp THD / HD2 / HD3 (dBc) | thd.sp THD / HD2 / HD3 (dBc) |
|---|---|---|
| tt | -76.95 / -81.29 / -80.93 | -77.03 / -79.91 / -81.88 |
| ss_cold | -63.06 / -63.54 / -73.51 | -63.16 / -63.65 / -73.53 |
| ff_hot | -57.59 / -57.81 / -80.66 | -57.59 / -57.79 / -90.10 |

THD agrees within 0.1 dB at every corner: the distortion is the core's (HD2 from the summing-node to
memory-gate coupling, section 6), not that of the bias, clocks or steering. The harmonics near -80 dBc
differ by up to 1.4 dB at tt, and HD3 at ff_hot by 9 dB, where it lies 23 to 32 dB under HD2 and adds
nothing to THD.


### 8. Planted layout fault

tests/faults/sicore_mmap2_gate.patch (a [[fault]] in signoff/argic_sicore.toml, rebuilt by `make layout`)
gives unit MMAP2 of the second memory row the gate net of its neighbour MMBN2, a copy slip in the common
centroid row: A+'s second memory unit then sits on B-'s gate gbn. On the patched copy lvs fails (netgen:
36 nfet_01v8 in the layout against 35 in the schematic, parallel ones merged, and unmatched nets), so the
faults check passes; the whole run took 2 min 33 s on one core (DRC 56 s, spec 146 s, faults 6 s).

## Cost of a simulated clock

The whole macro at reltol 1e-4, one ngspice thread: 1.5 to 1.8 CPU-seconds a clock with the schematic core
(`make equivalence` runs, above) and 1.89 (tt), 1.90 (ss_cold) and 1.97 (ff_hot) with the extracted core, the
mean over the 10 offset samples of each corner in the clean-clone CI run at a111d80 (the machine fully loaded).
At reltol 1e-5 a clock cost 2.9 to 3.8 s. The whole CI run took 57 min 50 s on 8 cores (394 CPU-minutes) at
a111d80 and 64 min 24 s (444 CPU-minutes) in a second clean-clone run at d8fccc7, with the same figures.

Device bypass (`.options bypass=1`: a device whose terminal voltages moved less than the tolerances keeps its
last evaluation) cut the load time of a 10-clock macro run by a third. It was not taken: in the equivalence
bench at reltol 1e-4 with bypass against 1e-5 without it, 256 clocks at +30 nA, the decision sequences
parted after decision 25 (tt), 34 (ss_cold) and 41 (ff_hot), with 26, 34 and 58 decisions different and the
same count of ones (143) in each pair. Without bypass the same bench gave 0, 1 and 1. Most of a clock's cost
is in the 30 ns after each CLK edge (about 200 of the 470 time points of a clock each), where the clock
generator's gates switch; the time points elsewhere are at the 1 us step cap.

### Truncation-error charge floor (chgtol)

The macro decks now run with chgtol = 5e-14 C (ngspice's default is 1e-14). In the truncation-error test the
charge tolerance of a node is reltol times the larger of its charge and chgtol, so the floor acts only on
nodes holding less than chgtol: gates, switch nodes and clock wiring. A memory gate holds about 1.6 pC and
keeps reltol 1e-4's tolerance. Three floors were compared with the setting without it, on the netlist of the
time (extracted core, the trim DAC before its unit devices for the equivalence runs):

- Equivalence, 256 clocks from reset at +30 nA, code 32, each setting against the stored reltol 1e-5 runs of
  the equivalence bench at default chgtol (scratch /tmp/eqfast, a script around benches/equivalence.py's own
  decisions()).
- Offset bench, samples 8 and 9 at the crossings ss -40 C 1.98 V and ff 85 C 1.62 V (as section "Offset
  measurement and results", 7), with the setting changed in a scratch copy of benches/.

The next table gives the results: decisions that differ from reltol 1e-5 (tt / ss_cold / ff_hot), the largest
difference of the comparator's sampled NP - NN from the 1e-5 run before the first differing decision, the
largest offset difference from the runs without the floor, and the CPU of an offset run (mean of 4).

| chgtol | decisions differing | largest NP - NN difference, uV (tt / ss_cold / ff_hot) | offsets, largest change | CPU of an offset run |
|---|---|---|---|---|
| 1e-14 (default) | 2 / 0 / 0 | 75 / 4.5 / 60 | | 612 s |
| 3e-14 | 2 / 0 / 0 | 64 / 4.8 / 182 | 0.005 nA | 494 s |
| 5e-14 (taken) | 2 / 0 / 0 | 200 / 5.6 / 395 | 0.002 nA | 415 s |
| 1e-13 | 2 / 0 / 0 | 266 / 28 / 676 | 0.021 nA, and s[0] after reset 3 nA off | 361 s |

The two differing decisions at tt are the same pair in every setting, the default included: decision 166 is
sampled at -43 uV at reltol 1e-5 and at +19 to +218 uV at reltol 1e-4, and decision 167 makes up for it, so the
count is unchanged (143 ones in every run). This is a marginal decision, not the late latch flip of F1: no run
had a BS change away from a decision. With the earlier netlist the equivalence bench had found no difference at
tt. 1e-13 was not taken because it moved the state left by the reset release by 3 nA in one run.

## Decimator (rtl/argic_dec.sv)

### 1. Benches and flow

The decimator has three command benches in signoff/argic.toml, each run once (no_corners) and judged by a
locked row. dec_reset (benches/dec_reset_tb.sv) asserts rst_n with CLK stopped and checks every output bit at
nine points: in reset with no edge, after release with no edge, after one and two edges, counting from the
third edge, and in a second reset with CLK stopped high. dec_bench (benches/dec_bench_tb.sv) runs the
decimator behind the real-number model model/argic_model.sv at its default (ideal) parameters, trim code 32,
and compares acc, win_valid and win_count with the bench's own tally of bs at every clock. It covers two whole
windows at each win_sel from 0 to 7 at inputs of both signs and zero (up to +-0.98 FS, so win_count reaches
+-32112), one win_valid a window, a shorter and a longer win_sel in mid-window, and acc preloaded at
7FFFFF00, 80000100, 00000080 and FFFFFF80 and run across each wrap. dec_flow (benches/dec_flow.sh) runs the
stock OpenROAD flow ($FLOW_HOME, platform sky130hd) from synthesis to the final report in $SIGNOFF_DIR, then
times the routed, extracted block with OpenSTA at both corners.

The flow settings are listed in the following table.

| Setting | Value |
|---|---|
| Clock | 30517.578 ns (32.768 kHz), uncertainty 1 ns on setup |
| Inputs bs, win_sel and all outputs | 20 % of the period against clk |
| rst_n | false path (released through the two-flop synchroniser) |
| Derate | 0.95 early, 1.05 late |
| CORNERS | slow: ss_n40C_1v60, fast: ff_n40C_1v95 (sky130_fd_sc_hd) |
| Floor plan | CORE_UTILIZATION 30, PLACE_DENSITY 0.6, HOLD_SLACK_MARGIN 0.1 ns, NUM_CORES 2 |

### 2. Results

`signoff sim signoff/argic.toml dec_flow --corner tt` at 5164319 (the corner name is nominal, the flow times
its own two corners) gave the following figures, from the routed layout with OpenRCX parasitics.

| Figure | Value |
|---|---|
| Worst setup slack (slow, bs to win_count[16]) | 24397.9 ns |
| Worst hold slack (fast, removal of rst_sync[1] at acc[31]) | 0.115 ns |
| Hold slack, slow corner | 0.165 ns |
| Detailed-route violations | 0 |
| Cells (tap cells included) / flops | 673 (184) / 84, 5738 um2 on a 126 x 126 um die |
| Flow time | 2.7 min (2 min 46 s with the timing) |

A second run at 3c3a797 (the same flow, with a stricter slack parse) gave the same figures in
3 min 34 s on the loaded machine.

dec_reset gave unknown_outputs = 0, and dec_bench at cd739f0 failures = 0 (158041 clocks, 18 whole windows,
1.5 s), in `signoff sim` runs at tt with model/argic_model.sv as committed on the model branch at a823463.

### 3. Design failures met

- A shorter win_sel in mid-window did not take effect at once. The window closed on phase == last, so a
  window already past its new end ran on to the 15-bit phase wrap, up to 32768 more clocks. In dec_bench
  the original RTL (2dce26b) missed the close after win_sel went from 7 to 0 at clock 20000 of a window and
  gave failures = 18949 (win_count held -32112 against a tally of 5999). The window now closes on
  phase >= last, on the next clock.
- The first flow run put the 1 ns clock uncertainty on hold as well. CTS then found 165 hold endpoints at up
  to -0.865 ns, and repair stopped at its buffer limit (RSZ-0060, 137 buffers). The uncertainty stands for
  clock jitter, which does not shift a same-edge hold check, so it is now on setup only. Hold keeps the 5 %
  derate and the flow's 0.1 ns margin.
- With the flow's default of every core on the shared machine, global placement without I/O took 150 s for
  415 cells. Two threads (NUM_CORES = 2) brought it to about 1.5 s.

### Design failure: the flow under make -j2

In the clean-clone CI run at 4e54c0d dec_flow failed with "No rule to make target ... 2_1_floorplan.sdc".
Cause: `make test` starts the two sign-offs with make -j2, and the stock flow's make inherited MAKEFLAGS and
joined that job server, so its floorplan steps ran out of order. The single-bench runs had no outer make. Fix:
benches/dec_flow.sh clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before the flow. Checked by
`signoff sim signoff/argic.toml dec_flow --corner tt` with MAKEFLAGS="-j2 --output-sync=target" set: setup
slack 24398 ns, hold slack 0.115 ns, no route violation. The whole CI was not run again after the fix.

### 4. Planted logic fault

tests/faults/dec_sync_reset.patch (a [[fault]] in signoff/argic.toml on row dec_reset) writes both reset
blocks as synchronous ones, the slip that R9 names. With CLK stopped in reset every register stays
unknown. In `signoff run signoff/argic.toml --only faults` the patched copy failed row dec_reset with
unknown_outputs = 409, and `signoff sim` gives 0 on the clean design. That faults run was stopped during its
clean-copy pass, which reruns every row of the configuration (loop and offset included), so the faults
check itself has no verdict from here.

## Feedback DAC current (F10)

### 1. Limit

The count-ratio budget at tt gives the DAC current against IREF/4 0.15 % FS, and at every corner it adds
0.5 % FS of DAC drift. Row dac_weight_tt therefore holds |I_FB / (IREF/4) - 1| within 0.15 % at tt, and row
dac_weight holds it within 0.15 + 0.5 = 0.65 % at every corner. Both read dac_err_abs_pct of benches/dac_tb.sp,
which also prints dac_weight (I_FB over IREF/4, the model's DAC weight) and the signed error.

### 2. Bench

benches/dac_tb.sp holds argic_bias and argic_fbdac at DC with phase 1 static. IREF comes from a PMOS mirror
on the bench supply through an ammeter, so the weight is taken against the current that reaches the pin. Each
summing node is held by a controlled source at the voltage of a replica cell (the core's J copy into a
cascoded memory-geometry diode at 1 uA), so the node follows the corner as it does in the core. y = 1 (NP)
and y = 0 (NN) are two operating points, and the worse is printed. The first run failed with "no such
variable": `reset` drops the vectors of the first operating point, so its readings are now kept in control
variables before the second one.

### 3. Results

`signoff sim signoff/argic.toml dac_tb --corner C`, schematic bias and DAC:

| corner | IREF (uA) | node (V) | I_FB (uA) | dac_weight | error (% FS) |
|---|---|---|---|---|---|
| tt | 0.99979 | 0.723 | 0.24993 | 0.99992 | -0.008 |
| ss_cold | 0.99888 | 0.766 | 0.24946 | 0.99897 | -0.103 |
| ff_hot | 1.0005 | 0.685 | 0.25036 | 1.0009 | +0.090 |

Both rows are met at the three corners. No mismatch was run: the sink is one W=2 L=8 device against one of the
bias diode's four units, and its mismatch is not in the rows.

### 4. Planted circuit fault

tests/faults/fbdac_sink_fingers.patch ([[fault]] fbdac_sink_fingers, fails = "spec:dac_weight") gives the
sink two fingers (nf=2) at the same W=2 L=8, a slip a designer can make while matching a layout. Each finger is
then W=1, which falls in another bin of the kit's NMOS model, so I_FB drops by 13 to 17 %. On a copy of the
project with the patch applied, `signoff sim signoff/argic.toml dac_tb --corner C` gave dac_weight 0.848 (tt),
0.834 (ss_cold) and 0.868 (ff_hot), so row dac_weight is missed at every corner, while the clean design meets
it (section 3). The model reads its DAC weight from the same bench, so the fault moves the model's figure too.
signoff's faults check itself was not run to its end here: it first reruns every row of the clean design
(loop and offset included), which is left to the whole sign-off run.

## Sampled noise of a memory cell (estimate)

ngspice has no periodic noise analysis, so the sampled noise is an estimate from .noise and not a simulation
of sampling. benches/noise_tb.sp builds cell A+ from the core's device lines (J units and cascode, memory
cascode, two memory units, two gate-capacitor units, the gate switch closed, its dummies) and holds it in
track. .noise gives the gate-voltage density S(f) from 1 Hz to 10 GHz, and gm is taken as the inverse of the
node-to-gate transfer at 1 Hz. A held sample is read half a clock (Th) after it was taken, so the cell's slow
noise is present at both times and cancels. The variance of a sample is therefore gm^2 times the integral of
S(f) weighted by 4 sin^2(pi f Th), with the weight taken as its mean (2) above 1/(4 Th). Four cells sample
once a clock and s moves by 2 i_in a clock, so over N clocks the count ratio carries sigma/(FS sqrt(N)), which
is also one cell's sample noise averaged over N. The bias nets reach the cell through noiseless low-passes,
because bias noise is common to the four cells and leaves the differential state. The deck does not use klu,
which breaks .noise.

`signoff sim signoff/argic.toml noise_tb --corner C`, schematic devices:

| corner | gm (uS) | sample, weighted (nA) | sample, unweighted (nA) | sample (% FS) | 256 clocks (% FS) |
|---|---|---|---|---|---|
| tt | 10.26 | 1.201 | 0.864 | 0.480 | 0.030 |
| ss_cold | 11.91 | 1.193 | 0.859 | 0.477 | 0.030 |
| ff_hot | 9.29 | 1.210 | 0.869 | 0.484 | 0.030 |

The weighted figure is the unweighted one times about sqrt(2), so flicker noise adds little after the
cancellation and white noise dominates. The estimate is 0.030 % FS over 256 clocks at every corner, under the
0.1 % FS of the architecture's budget (row noise_256). The comparator's kT/C noise and the steering switches
are not in it.

## Real-number model

### 1. Model

model/argic_model.sv is the loop of the architecture in real numbers, one update a clock:

    s[n+1] = RHO s[n] + 2 (1 + GAIN_ERR) (i_in + K2 i_in^2 + i_trim - I_FB (1 + DAC_ERR) y[n]) + 2 OFFSET

with y[n] = +1 while BS = 1 (s > 0), I_FB = FS = 0.25 uA, i_trim = (TRIM - 32) x 2 nA less the 1 nA half-LSB
sink while FBEN is low, and no DAC term while FBEN is low. The tracking cell sums input, trim and DAC at its
node and holds the sum, so its gain error scales all three and cancels between input and DAC; RHO carries the
state's own two transfers. K2 = 2 HD2 / (0.25 uA): the cell pair fed +-i holds a half-difference of i + K2 i^2,
so HD2 is the pair's signed second harmonic at 0.25 uA on its 1 uA (the halves' own terms cancel in s = a+ -
a-). The state and BS change on falling clk edges (the macro's decision instant), so BS is stable at every
rising edge, where the decimator samples it. rst_n clears s and BS at once; the first falling edge with rst_n
high releases the loop and the first decision follows one clock later, as on the macro (benches/macro_bench.py
gives the timing).

The parameters below are module parameters, whose defaults are the ideal loop.

| parameter | meaning | default | extracted from (benches/model.py, at the corner) |
|---|---|---|---|
| OFFSET | input-referred offset, A | 0 | macro, open loop (FBEN low), code 32, zero input, 16 clocks from reset: argic.residue's drift at s = 0, plus the half-LSB sink's device current read in the same run |
| RHO | retention a clock | 1 | macro with FBEN high at FS + 16 nA, code 32, 12 clocks from reset: BS stays high and the DAC sinks FS every phase, as while converting; argic.residue's leak fit of the steps |
| GAIN_ERR | tracking cell gain error | 0 | the memory cell pair of the core as a track-and-hold (the thd bench's circuit), fed +-i over a DC staircase to i/Idc = 0.25, up and down: the half-difference of the held currents fitted by a cubic; the slope at zero less 1 |
| HD2 | signed differential second-harmonic ratio at i/Idc = 0.25 | 0 | the same fit: the quadratic term over the slope, times 0.25 uA / 2 |
| DAC_ERR | feedback DAC weight error | 0 | the DAC with the bias, fed IREF from the bench's PMOS mirror, at DC with its node held at 0.75 V: sink current / FS - 1 |

### 2. Comparison with the transistors

The bench finds the trim code by running argic.trim.search on the model (model_run.ModelTrimDevice runs the
model in Icarus through benches/model_tb.sv) and runs model and macro at that code from reset: +-0.125 uA over
256 clocks and +-0.9 FS over 48 clocks. The macro runs go to separate ngspice processes, at most three at
once and one thread each, all reading one deck (build/.../model_deck.sp) with one seed, alterparam and reset
between the runs of a process: first the cell pair deck, the past-full-scale run and the open-loop run side by
side, then +0.125 uA, -0.125 uA, and +-0.9 FS (one process). Each process reads back the mismatch signature of
macro_bench.mismatch_signature and the bench fails unless all five agree. The model's s and BS are read at the
middle of the same phase-2 windows as the macro's (argic.residue). For each case it prints the count ratio
sum(y)/N and the residue-corrected ratio (sum(y) + (s[N] - s[0]) / 2 FS) / N of the model, of an ideal model
("zero", every parameter at its default) and of the transistors, and each pair of cases split into a common
part (r+ + r-) / 2 (offset) and a differential part (r+ - r-) / 2 (gain, DAC weight, leak), model and zero
model less transistors (split_*_err_pct). ratio_diff_pct is the larger count-ratio difference at +-0.125 uA
(locked row model_ratio), resid_diff_half_pct and resid_diff_09_pct the larger residue-corrected differences
at +-0.125 uA and +-0.9 FS, and zero_diff_half_pct, zero_diff_09_pct the same for the ideal model.

The limits of the residue rows follow from the reading errors of the model's own parameters, not from a
result. The open-loop offset and the closed-loop one at the same code agreed within 0.26 nA in ten samples
(0.10 % FS, offset section 4), the residue reader is good to 0.12 nA (0.05 % FS, residue_known), and a DAC
weight read at DC misses its switch charge, allowed 0.1 % of weight (0.05 % FS at half scale). So
model_resid_half allows 0.2 % FS. Near full scale the DAC part doubles and the pair's HD2 is read on one pair
of cells (0.05 % FS), so model_resid_09 allows 0.3 % FS. Rows model_zero_half and model_zero_09 ask the ideal
model's differences to exceed the same limits (design review F9). The count ratio moves in steps of 2/256 =
0.78 % FS, and the residue correction resolves about 0.05 % FS; at 48 clocks the +-0.9 FS runs resolve
2/48 = 4.2 % FS by count and the residue closes it, as at 64.

Sources: every model figure is from model/argic_model.sv in Icarus. Every transistor figure is from ngspice
with the memory core extracted from its layout and every other block from its schematic. The bench prints a
comment line that says so.

### 3. Results

Runs of 2026-12-24 in this worktree: `signoff sim signoff/argic.toml model --corner tt` and, for ss_cold and
ff_hot, `signoff sim build/model_CORNER.toml model --corner CORNER` (copies of signoff/argic.toml, so that the
runs had folders of their own), one corner at a time. No mismatch: the five signatures agreed at each corner
(they read the kit's own corner shifts, 0 at tt). The model's
parameters (source: transistors, memory core extracted, other blocks schematic) are listed first.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim_code (search on the model) | 32 | 32 | 32 |
| offset_na (open loop, sink added back) | +0.1536 | -0.4026 | +0.5915 |
| rho (FBEN high, past full scale) | 0.997866 | 0.997446 | 0.99753 |
| gain_err_pct (cell pair) | -0.0234 | -0.0464 | +0.2234 |
| hd2 (cell pair, signed) / dBc | -1.33e-5 / -97.5 | -3.17e-5 / -90.0 | -1.34e-5 / -97.5 |
| hd2_cell_a (A+ alone, for the thd bench) | -9.04e-5 | +6.15e-4 | +1.31e-3 |
| dac_err_pct (DC, node at 0.75 V) | -0.026 | -0.216 | +0.147 |

The A+ cell alone gives the HD2 of the thd bench (-79.9, -63.7 and -57.8 dBc at tt, ss_cold and ff_hot,
thd.sp on the extracted core), and the pair's half-difference is 17, 26 and 40 dB below it at tt, ss_cold and
ff_hot. The comparison (model and zero model against transistors, % FS; the rows' limits in brackets):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio_diff_pct, count ratios (model_ratio, <= 2) | 0.0000 | 0.0000 | 0.0000 |
| resid_diff_half_pct (model_resid_half, <= 0.2) | 0.0895 | 0.0055 | 0.1020 |
| resid_diff_09_pct (model_resid_09, <= 0.3) | 0.0258 | 0.0833 | 0.0197 |
| zero_diff_half_pct (model_zero_half, >= 0.2) | 0.1673 (missed) | 0.1860 (missed) | 0.4336 |
| zero_diff_09_pct (model_zero_09, >= 0.3) | 0.2432 (missed) | 0.3090 | 0.6135 |

The split of each difference into its common part (offset) and its differential part (gain, DAC weight, leak),
model less transistors and, in brackets, zero model less transistors, % FS:

| part | tt | ss_cold | ff_hot |
|---|---|---|---|
| +-0.125 uA, common | -0.0487 (-0.0951) | +0.0019 (+0.1681) | -0.0524 (-0.2590) |
| +-0.125 uA, differential | -0.0407 (+0.0722) | +0.0036 (+0.0179) | -0.0496 (+0.1746) |
| +-0.9 FS, common | -0.0168 (-0.0692) | +0.0478 (+0.2193) | -0.0178 (-0.2495) |
| +-0.9 FS, differential | -0.0090 (+0.1739) | +0.0355 (+0.0897) | -0.0019 (+0.3640) |

The fitted model is closer to the transistors than the ideal model in every part at every corner, and its
worst difference is 1.9 to 34 times smaller than the ideal model's (1.9 at tt, +-0.125 uA).
The zero rows still miss where the transistors themselves lie within the reading-error limits of the ideal
loop: at tt (0.167 and 0.243 % FS) and at ss_cold half scale (0.186 % FS). That is a property of the circuit
at those corners, not of the model, and the rows' limits were left as the reading errors give them; the misses
stand in signoff/pending. ngspice took 1188, 1194 and 1155 CPU-seconds at tt, ss_cold and ff_hot (651
macro clocks, the cell pair deck about 120 s, the DAC deck under a second), in 550, 528 and 511 s of wall
time, against 1390 to 1671 CPU-seconds in one serial session before.

What was wrong, and the fix (each a design failure, section 5, items 5 to 7): at ff_hot RHO came from the
open loop with the DAC parked, whose off switches leak 11.3 nA into each node (0.46 % a clock more leak than
the converting loop); at tt the cell's gain error was put on the input alone, while the tracking cell holds
input and DAC alike; near full scale one cell's HD2 was added to the input, while the loop holds a pair's
difference. The runs before the fix (same corners, same day) gave resid_diff_half_pct 0.1525, 0.0827 and
0.2737 and resid_diff_09_pct 0.1806, 0.2594 and 0.6146 at tt, ss_cold and ff_hot.

At exactly +-FS/2 the ideal loop's state returns to s = 0 every fourth clock, so the limit cycle that a run
falls into ({0.75, 0.5, 0.25, 0} uA or {-0.25, 0.5, 0.25, 0} uA) follows the sign of a sub-nA residual, and the
leak then acts on a different mean s (about 0.06 % FS at tt between the two cycles). The macro also leaves
reset with BS = 1 (seen in every run past full scale and at +0.125 uA), where the model holds BS at 0.

### 4. Linearity

`make linearity` (benches/linearity.py) runs the model bench at tt and then the model in Icarus with the
parameters that run printed (trim code 32, offset +0.1536 nA, RHO 0.997866, gain error -0.023 %, HD2
-1.33e-5, DAC weight error -0.026 %) at 33 levels from -FS to +FS, 65536 clocks each from reset. The run of
2026-12-24 08:02 UTC (benches/linearity.py on the log of the tt model-bench run of section 3) wrote
doc/linearity.csv (count ratio, residue-corrected ratio and INL at each level) and doc/linearity.png. Source:
model. No level failed or overloaded. The largest |INL| is 0.104 % FS at +FS and 0.065 % FS at -FS, 0.061 %
FS at zero input, and within 0.023 % FS elsewhere.

The ends: with the cell's gain now on input and DAC alike, only the DAC weight error (-0.026 %) sets the
range, so at +-FS the input meets a DAC 0.06 nA weaker than itself and the loop sits at the edge of overload,
where the leak, not the DAC, holds s. The dip at zero is the leak's dead zone: near zero input the loop
settles into alternating bits, and a leak of 0.21 % a clock takes up an input of up to about (1 - RHO) FS / 2
(0.27 nA), so the ratio stays at zero while the offset of +0.15 nA would move it.

### 5. Design failures met

1. The residue reader refused the +0.9 FS run on the macro: "the A+ copy reads 1.513 uA at window 2, outside
   0.5 to 1.5 uA" (tt). Cause: from reset the loop's |s| reaches 2 FS + 2 |i| = 0.95 uA at 0.9 FS, so a copy
   carries J + 0.475 uA plus its own gain error, past the reader's 1.5 J. Fix: argic.residue takes an optional
   copy range, and the bench reads its +-0.9 FS runs with 0.4 to 1.6 J (a dead or stuck copy still fails;
   tests/test_model.py).
2. The first cell staircase (levels alternating in sign, two clocks each, read at both clocks) fitted with a
   residual of 189 pA against a quadratic term of about 70 pA: the first clock after a step of 250 to 500 nA
   carried a transient of 0.15 to 0.5 nA. Fix: a monotonic staircase up and down, read at each level's
   second clock. The two passes then agreed within 0.02 nA, and the residual fell to 45 pA (tt).
3. The cell deck at reltol 1e-6 took 229 s at tt; 1e-5 took 121 s and gave the same gain error and HD2
   within 0.3 %. The deck runs at 1e-5.
4. `make linearity` first stopped after the model bench, because `signoff sim` exits non-zero when a row is
   missed (model_zero_half at tt). The target now reads the bench's own printout and lets
   benches/linearity.py fail on any missing figure.
5. RHO at ff_hot was 0.9922 against about 0.9970 from a scratch least-squares fit of the closed-loop steps of
   the same run (resid rows missed at ff_hot). Cause: it came from the open loop with FBEN low, where the DAC
   parks its output at VDD and its off switches leak 11.3 nA into each node, falling 23 nS with the node
   voltage (a scratch DC run of argic_fbdac with argic_bias at ff_hot, not kept), a leak the converting loop
   never has.
   Fix: RHO from the macro with FBEN high driven past full scale (FS + 16 nA, code 32, 12 clocks), where BS
   stays high and the DAC sinks FS every phase; ff_hot now reads 0.99753. The negative side can't be used:
   the macro leaves reset with BS = 1, so at -(FS + 16 nA) the first step was -1.03 uA and the A+ copy fell to
   0.39 uA at window 8 (tt, refused by the reader).
6. At tt the fitted model was no closer than the ideal one (0.153 against 0.167 % FS): its differential part
   was 0.107 % FS low. Cause: the cell's gain error (-0.16 %) was put on the input alone, while the tracking
   cell holds the sum of input, trim and DAC, so the gain error scales them alike and cancels in the ratio.
   Fix: the model puts (1 + GAIN_ERR) on the whole sum; the tt differential error fell to -0.041 % FS.
7. Near full scale the model added one cell's HD2 to the input (+0.21 % FS at ff_hot), while the loop holds
   s = a+ - a- of a pair fed +-i, whose second-order terms cancel. Fix: the cell deck reads both cells (an
   ammeter on A- as on A+) and fits the half-difference; its HD2 is 17, 26 and 40 dB below one cell's at tt,
   ss_cold and ff_hot.
8. Cost: the bench took 1390 to 1671 CPU-seconds a corner in one serial session (697.5 macro clocks). Fix: the
   macro runs in up to three ngspice processes at once on one deck and seed (mismatch signatures compared),
   the two open-loop leak runs replaced by one run past full scale, and the +-0.9 FS runs at 48 clocks: 651
   clocks, 1155 to 1194 CPU-seconds and about 9 minutes of wall time a corner.
