# ARGIC offset measurement and results

## 1. Measurement

The offset is read in closed loop from the count and the integrator's residue. Over N clocks from reset,
the loop equation sums to

    offset = (2 FS sum(y[0..N-1]) + s[N] - s[0]) / 2N

with FS = 0.25 uA, y = +1 or -1 from BS, and s = a+ - a- the A cells' held difference. The count alone
resolves FS/N (1.95 nA at N = 128); the residue closes the rest. argic/residue.py is the reader, with its
tests in tests/test_residue.py.

s is read through two bench copies of the memory NMOS (two units W=2 L=16, drains at 0.3 V) whose gates follow
the A+ and A- memory gates. Each copy carries J + a, so s = I(A+ copy) - I(A- copy). The reader takes s and BS
at the middle of every phase-2 window, while the A cells hold. The first complete window after reset gives
s[0] and y[0]. The sign was checked on the macro: +50 nA into IIN read +50.33 nA over 10 clocks, and each step
of s was -400 nA after y = +1 and +600 nA after y = -1 (2 i - 2 FS y).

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

## 2. Benches

benches/offset.py is the signoff command bench, one mismatch sample a run, in one ngspice session of the macro
deck without the decimator (y is read from BS). The steps are:

| step | conditions | clocks |
|---|---|---|
| production trim (argic.search, SpiceTrimDevice) | 27 C, 1.8 V, FBEN low, 8 readings of 16 clocks | 144 |
| offset before trim: open-loop residue at code 32, plus the half-LSB sink | corner, FBEN low | 18.5 |
| offset after trim: closed loop at the found code, zero input | corner, FBEN high | 130.5 |
| at tt only: open-loop residue at the found code (the trim's null) | tt, FBEN low | 18.5 |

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

## 3. Results

RESULTS_PLACEHOLDER

## 4. Open- and closed-loop nulls (R2)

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

## 5. Offset before trim by block

BLOCKS_PLACEHOLDER

## 6. Design failures met

Each item gives what was seen, its cause and the fix.

1. Bench decks outside signoff stopped at the first run with "Vsat at current temperature = -486381 is not
   positive" on a fingered trim DAC PMOS (xdut.xtrim.xb2). Cause: the kit's models need ngspice's
   `ngbehavior=hsa`, which signoff writes into each run folder's .spiceinit and a bare run folder lacks. Fix:
   scratch runs copy signoff's .spiceinit; the benches themselves run only under signoff.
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
7. `signoff sim ... --samples 1` is refused (0, or 2 or more); the first sample was taken from the 10-sample
   run at tt.
