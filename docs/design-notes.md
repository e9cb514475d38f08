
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
  sentinel. The error patterns include the "singular matrix" warning, as the brief asks. That is strict: a deck
  whose operating point needs gmin stepping will fail the session. "Note: Transient op started" (a failed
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
