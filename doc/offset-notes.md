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
