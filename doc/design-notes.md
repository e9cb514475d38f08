# ARGIC design notes

Each note gives a design failure met while building the macro: what failed, its cause, its fix and the run that
shows it. "Seen here" means on this machine with ngspice-45 and sky130A; a scratch run is one outside signoff that
was not kept. Figures are from the schematic unless a note names the extracted core or the model.

## 1. Comparator (argic_cmp)

cmp_tb (`signoff sim signoff/argic.toml cmp_tb --corner C`) makes 14 decisions down to +-0.1 mV, all right at
tt, ss_cold and ff_hot, in 6.35, 9.61 and 5.11 ns, at the common mode of the core's replica cell (0.723, 0.765
and 0.686 V).

1. A plain StrongARM held its sample on the input-pair gates alone, which gave up the pair's inversion charge:
   SP and SN fell from 0.70 to 0.47 V (tt) and no decision came. Fix: 120 fF of PMOS accumulation capacitance on
   each held node; the gates now drop 30 to 90 mV.
2. Clock switches between the pair and the latch gave a gain of about 1, so the latch's mismatch was input-
   referred 1:1. Fix: the tail topology with the capacitors of item 1, a gain of about 10 at tt.
3. An SR latch driven straight from OM and OP loaded them unequally, and every small decision repeated the last
   (over 1 mV of offset). Fix: equal low-trip inverters (PMOS 0.42/1, NMOS 1/0.15) between them.
4. Minimum-length 1 um PMOS in the logic leaked about 50 nA each at ff_hot. Fix: PMOS 0.84/0.3 and 0.42/0.3.
5. At reltol 1e-3 decisions of 1 mV and below came out wrong or hung: the solver's node tolerance is of the
   order of the latch's differential. cmp_tb runs at 1e-6 (1e-5 gives the same decisions).
6. cmp_tb judged common modes that the macro never reaches (H5): 1.05 V below 1.7 V and 0.45 V above 1.9 V,
   against summing nodes at 0.77 V (ss_cold) and 0.69 V (ff_hot); the 73 ns settling at ff_hot came from the
   0.45 V case. Fix: vcm from argic_bias and the core's replica cell on the bench supply, as in dac_tb. Run:
   cmp_tb at the three corners, figures above, no wrong decision.
7. H3: the StrongARM's offset, as summing-node current at the replica's node voltage, reads sigma 42.9 nA over 10
   samples at tt (3sigma -134.6 to +122.8 nA against +-15; cmp_tb at e293ed1); the trim's null moves by 1/32 of
   it. Attempts on branch cmp, each `cmp_tb --corner tt --samples 10`, 3sigma: an auto-zeroed preamplifier
   ahead of the StrongARM (8592b28) -34.7 to +38.8 nA; offset storage on MIM couplers at its output (2767840)
   -52.3 to +42.4; common-mode diodes of 128 um^2 a side (2fc1df1) -69.3 to +62.0; a sampled-load
   preamplifier, gain about 10 (8caeb0f) -16.4 to +13.5; that with pair and loads at L=2 and its diodes at L=16
   (2e8d785) -9.6 to +10.1 at tt, -10.1 to +8.1 at ff_hot, -21.5 to +29.1 at ss_cold. Not taken: in the macro
   deck at reltol 1e-4 its regenerated latch flipped late in phase 2, as the input short opened (loop bench at
   tt: BS changed away from a decision at 8 or more instants at +0.125 uA; offset sample 2 lost a DAC step), which reltol
   1e-5 does not do (scratch decks). The StrongARM stays, and cmp_offset_na stays pending.

## 2. Clock generator (argic_clkgen)

clkgen_tb (`signoff sim signoff/argic.toml clkgen_tb --corner C`) reads gaps of 16.18, 25.66 and 12.40 ns, advances
of 11.38, 14.34 and 10.24 ns and supply currents of 0.038, 0.031 and 0.068 uA at tt, ss_cold and ff_hot.

1. Delay too short (advance 1.7 ns at ff_hot); a longer channel then kicked the line node to VDD + 0.76 V by its
   Miller charge. Fix: L = 4/2 inverters into a 4x4 capacitor, within -0.19 V and VDD + 0.05 V.
2. Complement skew of 0.93 ns at ss_cold: P1AB was the loaded AOI output. Fix: P1AB is P1A inverted; 0.40 ns.
3. P1A rose only 0.17 ns after P2 fell (ff_hot). Fix: series AOI NMOS at L = 1; 1.11 ns or more.
4. Leakage of 0.19 to 0.25 uA at ff_hot with L = 0.15 logic. Fix: logic at L = 0.18, 0.068 uA.
5. Release at a CLK rise at ff_hot with CLK stopped: partly ckb at 0.38 V as the master set (fix: a Schmitt
   input), mostly ngspice jumping latches at edges under a 1 us step cap, which a 10 ps cap does not. Fix in the
   bench: breakpoints every 0.5 ns for 100 ns after each CLK edge (0.1 ns agrees within 0.03 ns).
6. Edges of a few ns to cut the cost of a clock (tried, not taken). Each CLK edge of the original cell set off
   bursts of 0.05 to 0.1 ns steps, and its L=0.18 Schmitt trigger took 23 % of the Newton iterations. A cell
   with 5 ns lines, late-phase stages at L=1 to 1.2 and the Schmitt at L=0.5 (scratch branch) met every clk_*
   row and cut CPU by 11 to 21 % (equivalence bench, runs eq_base2 and eq_w1), but at ff_hot 4 decisions
   differed from reltol 1e-5, the held samples drifting apart by 3.5 uV a clock. With P1A and P2A at 1.5 ns
   edges rho fell to 0.99696 at tt (ret_tb, limit 0.9975). Solver options saved at most 9 % (trtol 10).

## 3. Memory core and bias (argic_sicore, argic_bias)

### 3.1 Memory core units

The memory NMOS, its gate capacitor and the J PMOS are two units a cell (common centroid). Two W=1 L=8 units fall
in another kit bin (15 % less current, scratch .op), so the memory device is two W=2 L=16 units in parallel.

### 3.2 Design failures

1. One W=8 L=4 PMOS carried 0.39 uA where four W=2 L=4 fingers carry 1.06 uA (kit binning, scratch .op). Fix: J
   and the replica as fingers of the bias diode's size, drawn as separate devices since 6.2.
2. With VBNC from a W/L 1/20 diode the memory drain sat at 0.12 V against a Vdsat of 0.19 V, and the integrator's
   steps fell from 2.46 to 1.36 nA over 35 clocks. Fix: a 1/48 diode and a W=8 L=1 memory cascode (drain 0.27 V).
3. The IREF/4 common-mode sink did not equal the taps (0.116, not 0.125, of the memory NMOS): the A cells settled
   0.13 to 0.27 uA from J. Fix: a replica cell drives sinks made of tap devices, and the taps are cascoded.
4. Retention at ff_hot (R8): ret_tb read rho 0.9933. A zero-Vsg L=0.15 PMOS from a VDD-level net onto each B node
   leaks 14 nA at ff_hot with a slope of -28 nS, at another node voltage in each phase: 1 - rho = 2 x 28 nS / gm
   = 0.59 %. Fix: those four PMOS and the DAC's park PMOS at L = 1; rho 0.99914 (sign-off run of 2026-12-23).
5. The loop bench read cm_peak_ua 0.80 at ss_cold and 6.73 at ff_hot on the extracted core: the copy on VCMR
   carried up to 7.6 uA for under 0.1 us after each P2 rise, and the read took the peak over P2. Fix: the common
   mode is read 0.5 us before each fall of P2, at most 42 nA (`signoff sim build/loop_CORNER.toml loop`).

## 4. Memory-gate switch at ss_cold (R6, F5): three attempts

Row sw_ron asks for at most 50 kOhm over node voltages of 0.5 to 1.05 V at ss_cold and ff_hot. At ss_cold the
NMOS half (body on VSS) has a threshold near 1 V at a 0.9 V node and the PMOS half's |Vt| is about 1 V, so
between 0.8 and 1.0 V neither half conducts with 1.62 V of drive.

1. W=1 halves, bodies on the rails (as built): 1060 kOhm at 0.90 V (sw_tb, signoff run of 2026-12-23).
2. Wider halves, bodies on the rails (scratch sweeps, sw_tb's method): W=4 with W=16 gave 147 kOhm at 0.90 V.
3. Bodies on the summing node, W=2 halves: 34.6 kOhm at ss_cold and 0.98 kOhm at ff_hot (sw_tb), met, but
   ret_tb at ff_hot read rho 0.9836 against 0.9975: the gate's diffusion then conducts with the signal at
   85 C (`signoff sim ... ret_tb --corner ff_hot`). The bodies went back to the rails (N1).

At the node's own 0.76 and 0.80 V the switch is 112 and 294 kOhm, and the cell settles to 0.1 % within 1.8 us
(track_tb). Open: a PMOS well that follows the node while tracking (stage 2, S2); sw_ron stays pending.

## 5. Trim DAC and feedback DAC

1. The trim DAC's half-LSB cell at ff_hot: its L=0.15 park PMOS leaked about 1.8 nA into the 1 nA mirror, and
   trim_tb read trim_half_sink_lsb -0.17. Fix: park PMOS and bit dumps at L = 1; +0.554 (ff_hot), +0.537 (tt).
2. dac_tb (F10) failed at first with "no such variable": `reset` drops the first operating point's vectors, now
   kept in control variables.
3. H1, J1: one DAC sink copying the IREF diode read -2.23 to +4.06 % of IREF/4 over 10 samples at tt (5ffa735).
   Fix: argic_dem takes the DAC's unit in turn among five W=2 L=8 units of the IREF diode (the other four are
   the diode), with one Johnson pointer for up decisions and one for down, so each unit serves equally often
   in each direction, and the alternating bitstream at zero input meets an odd count. dac_tb reads the mean
   over a rotation: at most 0.042, 0.052 and 0.036 % over 10 samples at tt, ss_cold and ff_hot (clean-clone CI
   at 37c0952, doc/dac_rotation.png), single units up to 4.0 %.
4. The pointers' static latches with a weak L=4 feedback held the master against its input at ss_cold. Fix:
   feedback clocked off while a latch is open.
5. With the pointers in the macro the offset bench failed in 9 of 10 samples at tt and the loop bench read a
   ratio error of 4.69 % FS and cm_peak 0.48 uA (runs at 886b63e): at reltol 1e-4 single solver steps flipped
   the pointers' latches at rest. Sample 9's U pointer read 010, which decodes two DAC units, and its A+ copy
   fell to 0.168 uA. Its deck at reltol 1e-5 kept every state valid over 260 us, at 1e-4 without chgtol 23
   invalid states remained (scratch decks). Fix: about 35 fF of gate on each latch node; no invalid state.
6. J2: the planted faults are a cascode gate on VDD, which every rotation state shares (dac_tb +2.12 % at tt,
   the model's DAC deck +2.23 %), and a stopped rotation (0.15 to 3.42 % over 10 samples at tt, 7 outside).
7. The gain window (gain_mc) at +0.125 uA stopped on "the A+ copy reads 1.529 uA": there |s| reaches 2 FS + 2 i.
   Fix: copies of 0.4 to 1.6 J accepted there (13.3, 1); gain_err_pct -0.47 to +0.02 % over 10 samples at tt.
8. Sign-magnitude trim DAC (H2), first cut: PMOS switches took the source bus to the 1:1 PMOS mirror, whose
   node sits near 0.92 V (PMOS Vt about 0.9 V at a few nA); the body-biased switches starved it, and codes 33
   to 63 all read about 2 nA (trim_dnl 1.36 LSB, `signoff sim signoff/argic.toml trim_tb --corner tt`). Fix:
   NMOS switches throughout, every off gate under its source: DNL 0.020 LSB, code 32 at 0.004 LSB.
9. The trim DAC's inverters at L=0.15 leaked 37 nA each through the PMOS at ff_hot: 542 nA at code 63 (scratch
   trim_tb deck). Fix: PMOS L=0.3, 281 nA at ff_hot and 92 to 238 nA at tt over the codes.
10. W=2 L=8 NMOS units read a 30-sample DNL of 0.377 LSB at ss_cold, and the W=0.42 L=4 half-LSB mirror 0.762
    LSB (`trim_tb --samples 30`). Fix: units W=2 L=16, mirror W=2 L=8: 0.259 LSB and 0.46 to 0.58 LSB; over 10
    samples a corner trim_dnl 0.131 / 0.159 / 0.121 LSB and trim_zero 0.005 / 0.004 / 0.008 LSB (CI at 37c0952).

## 6. Corners: bias start-up, tracking step, crossings

startup_tb ramps the supplies and the reference from 0.4 V (ngspice finds no initial point below about 0.3 V)
with the whole macro as load: over 10 samples a corner the bias settled in 10.75 to 11.09 us and the first
operating point was the working state in every case (`signoff sim signoff/argic.toml startup_tb --corner C
--samples 10`, e43eb98). track_tb settles a 0.25 uA step to 0.1 % in 1.35 to 1.79 us. Each block's shortest
bench was also run at six crossings of process, supply, temperature and passives (tt run decks with the
includes, .temp and vdd switched, /tmp/w_cross); every block met its rows there except as in 6.3.

track_tb could not fail (H4): its error was masked to zero at 35 us and the final value was averaged inside the
same window, so the last 0.1 % crossing was always at the mask edge, and a cell with tau = 20 us read 15.002 us.
Fix: every cell of the core takes a step of each sign from the feedback DAC's own IREF/4, with the summing nodes
loaded by argic_steer, argic_cmp and argic_fbdac; each level is held 60 us, the final value is the last 1 us,
and the error is read exactly 15 us after the step in % of the step (row track_settle, at most 0.1 %). The
product reads 0.0184, 0.0048 and 0.0292 % at tt, ss_cold and ff_hot; the planted layout fault
sicore_slow_track (A+'s PMOS switch half on P1A, its dummy on P1AB) reads 2.49 % at ss_cold, where that half is
barely on in the hold phase (`signoff run build/track_fault.toml --only faults`, a copy holding track_tb, its
rows and the fault). LVS of the core also catches that slip.

startup_tb probed the memory drains xap to xbn, which the layout does not label (H6). Fix: it probes the
labelled gates and NP, NN; its judged rows were unchanged at the three corners. thd_core's bias fixture used a
W=0.42 L=20 diode from the kit bin with Pclm < 0 (H6), which held VBNC 13 to 16 mV low. Fix: the fixture copies
argic_bias's devices; VBNC now equals argic_bias's own and THD reads -77.5, -63.0 and -57.7 dBc (was -76.9,
-63.1 and -57.6; `signoff sim signoff/argic_sicore.toml thd --corner C`).

### 6.1 False bias state (F6, fixed)

The VBNC diode was one W=0.42 L=20 NMOS, at the long end of its kit bin, where Pclm is negative at ss. It carried
4.8 uA at Vgs = 37 mV, and the macro's operating point at ss, 27 C, 1.8 V with an ideal 1 uA parked the IREF pin
at 973 to 979 V with VBNC at 0.0375 V in 5 of 8 seeds (loop deck, /tmp/w_f6/loop). Fix: two W=0.42 L=10 in
series, a start-up diode XSU and a pin clamp XCL; the same seeds read VBNC 0.927 to 0.953 V, the pin 0.636 V.

### 6.2 Kit bins with Pclm < 0 (mended)

A scan of every device geometry with ngspice's model check on (five processes, -40 and 85 C) found that a PMOS
finger of W <= 1.1 um at L = 8 written with nf > 1 falls in a bin with negative Vsat and Pclm: the trim DAC's
bits 1 and 2 and the core schematic's J sources (W=4 L=4 nf=2). Fix: separate W=1 L=8 and W=2 L=4 devices, as
drawn; every geometry then passes, trim_tb read DNL 0.004, 0.341 and 0.263 LSB and `make signoff-core` passed.

### 6.3 Misses at the crossings (mended)

1. ret_tb missed rho >= 0.9975 at every crossing (0.9834 to 0.9884) and thd read -47.8 dBc at ss, -40 C, 1.62 V,
   from the switch bodies on the summing node (section 4, attempt 3); with bodies on the rails the same
   crossings gave rho 0.99894 to 0.99943 and THD -61.9 to -81.1 dBc.
2. At ss, -40 C, 1.98 V cmp_tb drove the slow pair at 0.45 V, chosen from the supply alone, where it is off
   (10 wrong decisions); at the node's own 0.77 V every decision is right within 6.4 ns (review finding H5).
3. At ff, 85 C, 1.98 V and reltol 1e-3 RSTI fell to 0 V for about 1 ns, P2A pulsed twice and THD read
   -29.5 dBc; at 1e-4 and 1e-5 the deck gave -56.6 dBc. The event is the solver's: thd.sp runs at 1e-4.

## 7. Macro benches and test software

1. d_cosim with Icarus passes at most 32 bits a port (33 crashed the run) and does not survive `reset` (a second
   loop run read win_count = 0). Fix: one 32-bit output {win_valid, win_count, acc[13:0]}, one run a process.
2. The thd bench's ammeter jumped by +-1.5 uA between samples under the trapezoidal rule (THD -0.7 dBc), and at
   trtol 7 the same rule put 18 of 69 macro decisions against the state's sign. Fix: gear (-81 dBc, 47 of 47).
3. `reset` restores the deck's .temp, so a temperature set before it was lost. Fix: argic's session sets it
   after each reset, and every run checks "Doing analysis at TEMP".
4. The "singular matrix" warning was an error pattern, but the macro's operating point at ss prints it before
   gmin stepping recovers (the loop bench failed at ss_cold). A run that does not recover fails by its stop time.
5. The trim's end checks (R10) reused the search's own readings of c and c + 1 and so always passed. Fix: both
   ends are read afresh (tests/test_trim.py).
6. In the clean-clone CI run at 7061614, in a folder with capitals, every loop run failed with "Unable to open
   input file": ngspice lowercases the .model line. Fix: the compiled decimator is named relative to the run
   folder (`signoff sim signoff/argic.toml loop --corner tt` in /tmp/runs/UpperCase).

## 8. Simulation accuracy (F1)

At reltol 1e-3 and trtol 7 the comparator latch flipped late in phase 2 with nothing driving it, and each such
clock counted with no feedback. Fix: the macro decks run at reltol 1e-4 with gear, and every closed-loop run
counts BS changes more than 1 us after a decision edge (rows *_spurious_bs). `make equivalence` (`signoff sim
build/eq_CORNER.toml equivalence`, 2026-12-24) runs 256 clocks at +30 nA against reltol 1e-5: 0, 1 and 1
decisions differ at tt (extracted core), ss_cold and ff_hot, the one being the first after reset.

### 8.1 Cost of a simulated clock

Every macro bench prints its cost (runs, clocks, time points, CPU of its child processes); doc/cpu_table.py sums
them into the README's CPU table. The original cell takes about 285 time points and 2100 Newton iterations a
clock (equivalence bench); eight runs at once cost 28 % more CPU each than one alone. Device bypass saved a
third but made 26 to 58 decisions differ from reltol 1e-5, so was not taken. Faster edges: 2, item 6.

### 8.2 Truncation-error charge floor (chgtol)

The macro decks run with chgtol = 5e-14 C (default 1e-14), which acts only on nodes holding less charge (gates,
switch nodes, clock wiring); a memory gate holds about 1.6 pC. Each floor was compared on the equivalence run
against the stored reltol 1e-5 runs (scratch /tmp/eqfast) and on offset samples 8 and 9 at two crossings
(scratch copy of benches/), as the next table shows.

| chgtol | decisions differing (tt / ss_cold / ff_hot) | NP - NN difference, uV | largest offset change | CPU, offset run |
|---|---|---|---|---|
| 1e-14 (default) | 2 / 0 / 0 | 75 / 4.5 / 60 | | 612 s |
| 3e-14 | 2 / 0 / 0 | 64 / 4.8 / 182 | 0.005 nA | 494 s |
| 5e-14 (taken) | 2 / 0 / 0 | 200 / 5.6 / 395 | 0.002 nA | 415 s |
| 1e-13 | 2 / 0 / 0 | 266 / 28 / 676 | 0.021 nA, s[0] 3 nA off | 361 s |

The two at tt are one marginal pair in every setting: decision 166 is sampled at -43 uV at reltol 1e-5 and at
+19 to +218 uV at 1e-4, decision 167 makes up for it, and every run counts 143 ones.

## 9. Offset measurement and results

### 9.1 Measurement and failures

Over N clocks the loop sums to offset = (2 FS sum(y[0..N-1]) + s[N] - s[0]) / 2N, s = a+ - a- read through bench
copies on the A gates (argic/residue.py). benches/offset.py runs the production trim at 27 C and 1.8 V, the
open-loop residue at code 32 (before trim) and the closed loop at the found code (after trim). residue_tb reads
+5 nA within 0.1225 nA over 128 clocks (row residue_known, `signoff sim signoff/argic.toml residue_tb --corner
tt`). The window after trim is 64 clocks since the CPU work: residue_tb then read 0.2165 nA (known 5.1947, zero
0.4112 nA, limit 0.3), and the nominal offset bench at tt 0.4112 nA after trim against 0.3854 at 128 clocks.

1. `reset` drops every `alter` (5 mV set, 0 read back). Fix: residue_run() resets first and then alters.
2. Two nominal runs read 0.96 and 0.37 nA (an earlier core, rho 0.987): the loop cycled between s = 0 and -2 FS,
   and the leak adds (1 - rho) |mean s| / 2. No fix: the error is at most (1 - rho) x 125 nA, 0.2 nA at rho 0.9985.
3. A closed-loop leak fit read rho 0.92 to 0.99 where the open loop read 0.9985, since s follows y there and
   leak and DAC weight look alike. Fix: the leak is fitted in open loop only.
4. ff_hot sample 6 stopped in the reader: a 7 ns runt of P2 at the release was taken as a window. Fix: windows
   shorter than half the median are skipped.
5. ss_cold sample 5 trimmed to code 0 and read -63.85 nA after trim: at 27 C it sat in the bias's zero-current
   state (VBNC 0.039 V, copies at 17.24 uA, scratch session), and BS alone can't tell a dead macro from a large
   offset. Fixed with the bias (6.1).
6. ss_cold samples 4 and 9 stopped with "timestep too small" at 320.45 us, the ninth clock after reset.

### 9.2 Results

`signoff sim signoff/argic.toml offset --corner C --samples 10` (run folders build/sim_offset_tt10, _ss10,
_ff10; schematic core) gave the figures below, after trim with the 27 C code.

| corner | trim codes | before trim | after trim, % FS | CPU a sample |
|---|---|---|---|---|
| tt | 26 to 37 | mean +0.75 nA, sigma 5.48 nA, largest 12.45 nA | 0.0034 to 1.4286 | 432 to 528 s |
| ss_cold | 0 to 37 | largest 11.28 nA | 0.1067 to 1.7881 in 7; 25.54 in sample 5 | 429 to 564 s |
| ff_hot | 26 to 36 | largest 13.45 nA | 0.1094 to 1.5310 (sample 6 read again) | 452 to 536 s |

### 9.3 Open- and closed-loop nulls (R2)

At tt the open-loop residue at the found code and the closed-loop offset agree within 0.26 nA in all ten
samples (null_diff_na -0.2594 to +0.1253), so R2's 1 nA holds; with the rotated DAC and the sign-magnitude trim
DAC, -0.389 to +0.440 nA in the samples of `offset --corner tt --samples 10` at 67cda4a (row null_diff_na). In samples 1, 3, 9 and 10 the search read BS
against the sign the residue predicts: a comparator offset V, referred to s, moves the null by V/32, and sample
10 needs |V| > 82 nA, sample 3 more than 53 nA, against the budget's 15 nA.

### 9.4 Offset before trim by block

benches/offset_blocks.py (`make offset-blocks`) gives one block a sample's delvto values in a nominal session
(scratch runs on tt samples 1 and 3). Less the nominal +0.2025 nA, the trim DAC gave -1.3447 and +10.4754 nA,
the core's common-mode circuit -0.4929 and +1.4171 nA, its A and B cells up to 0.22 nA and every other block
under 0.005 nA; the blocks sum to -1.8275 and +12.0503 nA against -1.8726 and +12.2506 nA with all altered. The
trim DAC's reference sink and its copy (72 nA each, code 32 their difference) carry most of it. With sample 3's
comparator alone, BS after 16 clocks changes sign at -2.1357 nA: the comparator biases the trim.

### 9.5 The worst samples at the crossings (R7)

Samples 9 and 8 (largest offset before and after trim) were run at four crossings (ss -40 C 1.98 V; ff, fs and
sf 85 C 1.62 V) with the code found there at 27 C and 1.8 V (benches/offset.py outside signoff on signoff's tt
header with the includes switched, /tmp/r7, extracted core). After trim sample 9 read 0.52, 0.85, 1.10 and
0.73 % FS (codes 27, 27, 26, 28) and sample 8 read 1.27, 0.83, 0.90 and 0.82 % FS (code 32), all within 2 % FS.

### 9.6 Comparator offset through the trim: the test copy (R5)

tests/faults/cmp_offset_64na.patch puts 6.24 mV in series with the SP gate: at 0.0975 mV per nA of s (open-loop
runs at tt, scratch) that is 64 nA of s, and the trim's null moves by 2 nA. `signoff sim signoff/argic.toml
offset --corner tt --samples 0` (extracted core) gave the figures below.

| netlist | trim code | before, nA | after, nA | after, % FS | null_open_na |
|---|---|---|---|---|---|
| product | 32 | +0.1556 | +0.3854 | 0.154 | +0.1556 |
| test copy, 64 nA | 33 | +0.1547 | +2.3071 | 0.923 | +2.4026 |

benches/trim_null.py runs the trim alone (row trim_null_tt, 0.6 % FS; a fault on the whole offset bench made CI
take 59 min 15 s at 7061614): 0.062 % FS on the product, 0.961 % FS on the test copy (`signoff sim ... trim_null`).

## 10. Memory core layout

layout/argic_sicore.tcl (`make layout`) draws the core in 148.6 x 207.3 um; signoff/argic_sicore.toml gives zero
DRC errors, an LVS match (81 devices) and, extracted, thd_core -76.9, -63.1 and -57.6 dBc (tt, ss_cold, ff_hot).

1. Rows moved with `select area` and `move` left their generated devices behind, and the measuring pass left
   metal1 bars (14 area and 9 spacing errors). Fix: each row is measured once, then placed at its position.
2. `save build/layout/NAME.mag` put the path in the GDS cell name. Fix: `cellname filepath` and a bare save.
3. LU.2 and LU.3: the rings left mid-row diffusion over 15 um from a tap. Fix: a tap rung between every two rows.
4. thd_core at ss_cold fell from -71.7 dBc (schematic) to -41.5 dBc on the first extraction, from 33 fF between
   parallel gate tracks. Fix: grounded shields beside every gate and summing-node track (-56.5 dBc), and each
   switch's summing-node strip led away from its gate strip (NAP to gap 0.50 fF, -63.1 dBc).
5. The planted fault sicore_mmap2_gate (a memory unit on its neighbour's gate) fails LVS (36 against 35 nfets).

## 11. Decimator (rtl/argic_dec.sv)

dec_reset and dec_bench read 0 failures, and dec_flow (OpenROAD, sky130hd) a setup slack of 24397.9 ns and a hold
slack of 0.115 ns with no route violation (`signoff sim signoff/argic.toml dec_flow --corner tt` at 5164319).

1. A shorter win_sel in mid-window ran on to the 15-bit phase wrap (dec_bench: failures = 18949). Fix: the
   window closes on phase >= last.
2. The clock uncertainty on hold left 165 hold endpoints at up to -0.865 ns. Fix: uncertainty on setup only.
3. In the CI run at 4e54c0d dec_flow failed with "No rule to make target ... 2_1_floorplan.sdc": the flow's make
   joined `make test`'s -j2 job server. Fix: benches/dec_flow.sh clears MAKEFLAGS and its kin.
4. The planted fault dec_sync_reset (synchronous reset) reads unknown_outputs = 409.

## 12. Sampled noise of a memory cell (estimate)

ngspice has no periodic noise analysis, so benches/noise_tb.sp weights the .noise density of cell A+ in track
by 4 sin^2(pi f Th), the cancellation of slow noise over the half clock between sample and read (no KLU, which
breaks .noise): 0.030 % FS over 256 clocks at every corner (`signoff sim ... noise_tb`), under row noise_256.

## 13. Real-number model

### 13.1 Model and comparison

model/argic_model.sv is the loop in real numbers, one update a clock, its defaults the ideal loop:

    s[n+1] = RHO s[n] + 2 (1 + GAIN_ERR) (i_in + K2 i_in^2 + i_trim - I_FB (1 + DAC_ERR) y[n]) + 2 OFFSET

with K2 = 2 HD2 / (0.25 uA). benches/model.py reads OFFSET from the macro in open loop, RHO from the macro with
FBEN high just past full scale, GAIN_ERR and HD2 from a cubic fit of the core's cell pair and DAC_ERR from the
DAC at DC. It trims the model and runs model, ideal model and macro at that code, +-0.125 uA over 256 clocks and
+-0.9 FS over 48, comparing residue-corrected ratios (sum(y) + (s[N] - s[0]) / 2 FS) / N. The limits are the
parameters' reading errors: offset 0.10 % FS (9.3), residue reader 0.05, DAC weight 0.05, so 0.2 % FS at
+-0.125 uA, and 0.3 % FS near full scale, where the DAC part doubles and the pair's HD2 adds 0.05.

### 13.2 Results

Runs of 2026-12-24, one corner at a time (`signoff sim signoff/argic.toml model --corner tt`, copies
build/model_CORNER.toml at ss_cold and ff_hot; extracted core, no mismatch, 1155 to 1194 CPU-seconds a corner)
gave the parameters and differences (% FS) below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_na / rho | +0.1536 / 0.997866 | -0.4026 / 0.997446 | +0.5915 / 0.99753 |
| gain_err_pct / dac_err_pct | -0.0234 / -0.026 | -0.0464 / -0.216 | +0.2234 / +0.147 |
| hd2, cell pair (one cell) | -1.33e-5 (-9.04e-5) | -3.17e-5 (+6.15e-4) | -1.34e-5 (+1.31e-3) |
| resid_diff_half_pct (<= 0.2) / resid_diff_09_pct (<= 0.3) | 0.0895 / 0.0258 | 0.0055 / 0.0833 | 0.1020 / 0.0197 |
| zero_diff_half_pct (>= 0.2) / zero_diff_09_pct (>= 0.3) | 0.1673 / 0.2432 | 0.1860 / 0.3090 | 0.4336 / 0.6135 |

Split into a common part (offset) and a differential part (gain, DAC weight, leak), the fitted model is closer
to the transistors than the ideal one in every part at every corner. `make linearity` (tt parameters, 33 levels
of 65536 clocks) gives a largest |INL| of 0.104 % FS, at +FS (doc/linearity.png).

### 13.3 Design failures

1. The reader refused the +0.9 FS run ("the A+ copy reads 1.513 uA"): from reset |s| reaches 0.95 uA there.
   Fix: those runs accept copies of 0.4 to 1.6 J (a dead or stuck copy still fails; tests/test_model.py).
2. A staircase alternating in sign fitted with 189 pA of residual against a 70 pA quadratic term (transients
   after each step). Fix: up and down monotonically, read at each level's second clock; 45 pA.
3. RHO at ff_hot read 0.9922 against about 0.9970 from the closed-loop steps: in open loop the parked DAC's off
   switches leak 11.3 nA into each node (N3). Fix: RHO with FBEN high past full scale, 0.99753.
4. At tt the fitted model was no closer than the ideal one (0.153 against 0.167 % FS): the cell's gain error was
   put on the input alone, while the cell holds input, trim and DAC alike. Fix: (1 + GAIN_ERR) on the sum.
5. Near full scale one cell's HD2 was added (+0.21 % FS at ff_hot), while the loop holds a pair's difference.
   Fix: the pair's half-difference is fitted, 17 to 40 dB below one cell. Before fixes 3 to 5 the corners read
   resid_diff_half_pct 0.1525, 0.0827, 0.2737 and resid_diff_09_pct 0.1806, 0.2594, 0.6146.
6. 1390 to 1671 CPU-seconds a corner in one serial session. Fix: three processes on one deck and seed (mismatch
   signatures compared), one past-full-scale run, 48 clocks at +-0.9 FS.

### 13.4 Rows model_zero_half and model_zero_09: three attempts

The ideal model differs from the transistors by the offset, the leak and the DAC weight (the gain error
cancels). Near full scale the mean state is about 2 i, so the leak reads as a gain error of 1 - RHO, at tt
0.19 % FS at 0.9 FS less the DAC's 0.023 %, and the offset (0.061 % FS) adds on one side only. At +-0.125 uA,
exactly +-FS/2, the state returns to zero every fourth clock, and the limit cycle (mean s of 0.125 or 0.375 uA)
follows a sub-nA residual, so the leak gives 0.05 to 0.16 % FS. At ss_cold the DAC weight (-0.216 %) nearly
cancels the leak, and the offset (-0.161 % FS) is left. Three attempts, none easing a limit:

1. The reading as it stands (256 clocks at +-0.125 uA, 48 at +-0.9 FS): zero_diff_half_pct 0.1673 (tt) and
   0.1860 (ss_cold), zero_diff_09_pct 0.2432 (tt) in the runs of 13.2; 0.1679, 0.1858 and 0.244 in the
   clean-clone CI runs at 4e54c0d and 8cb9efb.
2. Longer windows, so that the reset transient weighs less and the limit cycle can drift: benches/model.py with
   +-0.125 uA over 512 clocks and +-0.9 FS over 256, one process a case, in a copy of signoff/argic.toml
   (`signoff sim build/attempt/argic_w256.toml model --corner tt`, then `--corner ss_cold`, 2026-12-24 and 25;
   tt again as argic_w256t.toml for its full log, same figures). zero_diff_half_pct read 0.1634 (tt) and 0.1839
   (ss_cold), zero_diff_09_pct 0.2359 and 0.3010; the fitted model 0.0708 / 0.0087 and 0.0035 / 0.1010.
3. The differential part alone (split_*_diff_zero_err_pct), free of the offset's reading error, whose own
   limits would be 0.10 and 0.20 % FS: +0.0722 and +0.0179 at +-0.125 uA (tt, ss_cold) and +0.1739 at +-0.9 FS
   (tt) in the runs of 13.2, and +0.0725, +0.0197 and +0.1688 in those of attempt 2.

The transistors lie within the reading errors of the ideal loop at tt, and at ss_cold at half scale, so both
rows carry out_of_reach with these records and stay in signoff/pending. No limit and no bench was changed.
