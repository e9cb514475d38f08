# ARGIC: a switched-current coulomb-counter front end on SKY130

ARGIC is an analog hard macro for the always-on battery monitor of a power-management chip. It turns the
signed sense current of a shunt transconductor, +-0.25 uA full scale (FS), into a bitstream BS and a count,
on SKY130 (sky130A) from 1.62 to 1.98 V over -40 to 85 C, at about 7 uA. It is a first-order current-mode
delta-sigma loop whose integrator is made of second-generation switched-current memory cells: no op-amp and
no precision capacitor. The 32.768 kHz clock and the 1.0 uA reference current come from outside. A production
trim (six bits, a sign search at zero input, 27 C, 1.8 V) nulls the offset; the decimator rtl/argic_dec.sv
counts BS up and down and gives a window count.

State: first cut at transistor level (schematics; nothing is drawn yet). What is met and what is open is in
the results table below and in signoff/pending.

## Block diagram

```
            IREF 1.0 uA                                         CLK 32.768 kHz   RSTN
                |                                                    |             |
          +-----v------+   VBP VBPC VBNC (VBN = IREF)     +---------v-------------v--+
          | argic_bias |------------------+               | argic_clkgen             | P1 P2 P1A P2A
          | cascoded   |---------+        |               | non-overlapping phases,  |--- (+ complements)
          | mirror     |         |        |               | RSTI released in a gap   |    RSTI
          +------------+         |        |               +--------------------------+
 T0..T5 ---> +---------------+   |        |
 FBEN -----> | argic_trimdac |---+ (code-32) x 2.2 nA, half-LSB sink while FBEN low
             +---------------+   |
 IIN (+-0.25 uA) ----------------+--> +-------------------------------------+  NP,NN  +-----------+
                                      | argic_integ = argic_steer           |-------->| argic_cmp |--+--> BS
                 +------------------->|   + argic_sicore (A+ B+ A- B-,      |         | sample on |  |
                 |  DAC current       |     CM feedforward, replica)        |         | P1A, latch|  |
                 |                    +-------------------------------------+         +-----------+  |
           +-----+-------+                                                                           |
           | argic_fbdac |<-- Y (FBEN = 1); parked on VDD while FBEN = 0 or RSTI = 0 ----------------+
           | 0.25 uA     |
           +-------------+      BS, CLK, RSTN --> rtl/argic_dec.sv: acc, win_count, win_valid
```

Per clock the differential state s = a+ - a- moves as s[n+1] = rho s[n] + 2 (i_in + i_trim) - 2 I_FB y[n],
with I_FB = FS = IREF/4 and y = BS; the count ratio (ups - downs)/N is the input in units of FS.

## Files

| path | what |
|---|---|
| cells/argic_bias.spice, argic_sicore.spice, argic_steer.spice, argic_cmp.spice, argic_fbdac.spice, argic_trimdac.spice, argic_clkgen.spice | the leaf blocks, hand-written SPICE on sky130_fd_pr nfet_01v8 / pfet_01v8, each device's size explained beside it |
| cells/argic_integ.spice, cells/argic_top.spice | the levels above (leaves only) |
| rtl/argic_dec.sv | the decimator (synthesisable SystemVerilog) |
| argic/ | product Python: THD extraction (thd), production trim search over a device interface (trim), ngspice session and trim device (ngspice) |
| benches/ | ngspice decks and command benches; benches/macro_bench.py is the shared macro deck |
| signoff/argic.toml, signoff/argic.limits.toml, signoff/pending | the sign-off configuration, the locked limits (an unchanged copy), the open items |
| tests/ | pytest tests of argic/; tests/cases/ the small decks they use |
| doc/design-notes.md, doc/design_review.rst | design failures (cause and fix); the second review's cases |

## Port changes against the architecture

- argic_bias: `IREF VBP VBPC VBNC VDD VSS`. VBN is the IREF pin itself (the gate of the cascoded IREF
  diode), so the macro's VBN net is IREF.
- argic_steer: `IIN NP NN P1 P1B P2 P2B VDD VSS`: no RSTN; reset reaches it as P1 = P2 = 0 (the clock
  generator holds both low in reset), which sends the input to both nodes.
- argic_trimdac: `T0..T5 FBEN OUT VBN VBNC VDD VSS`: no VBP, VBPC (the bit sources have their own diode);
  VBNC added for its cascoded sinks. Its half-LSB cell is a sink while FBEN is low (second review, case 1).
- argic_cmp's RSTN and argic_fbdac's RSTN are fed RSTI, the clock generator's reset released in a gap.

## Sign-off

`signoff` is a tool this project needs: CI runs `signoff run signoff/argic.toml`, whole, and prints
signoff/pending. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which holds every unmet figure and every part not built yet.

- `make test`: what .ci/run calls (after installing numpy and pytest): the Python tests, `signoff lock`,
  then the whole sign-off, which must end PASS or OPEN.
- `make run`: the macro at typical: the production trim on the transistor-level macro at 27 C, 1.8 V, then
  256 clocks from reset at +0.125 uA and at -0.125 uA; prints trim_code, ratio_pos, ratio_neg,
  ratio_err_pct and cm_peak_ua.
- `make blocks`, `make offset` (the offset bench, 10 samples at each corner, also in CI), `make offset-blocks`
  (the offset before trim split by block, not in CI), `make pytest`.

## Results

Every figure below comes from one run, `signoff run signoff/argic.toml` in this tree on 2026-12-23 (the
whole configuration, 14 minutes on 8 cores), and its source is the **schematic** (hand-written netlists with
junction areas and estimated wire loads; nothing is drawn or extracted yet). Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C). The offset figures come from a separate run, named
in their row.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| ratio_tt: count ratio error after trim, +-0.125 uA, 256 clocks | <= 1.5 % FS (tt) | 1.5625 (ratio 0.5000 / -0.4844, trim code 32) | | | missed by one count (pending) |
| ratio_corners: the same, every corner | <= 3 % FS, extracted | 1.5625 | 1.5625 (0.5156 / -0.5000, code 32) | 0.0000 (0.5000 / -0.5000, code 32) | met on the schematic; extraction pending |
| idd_tt: supply current while converting | <= 12 uA | 7.05 | | | met |
| thd_cell: memory-cell THD, 0.25 uA at 1.024 kHz on 1 uA | <= -50 dBc, extracted | -80.9 | -71.8 | -57.1 | met on the schematic; extraction pending |
| thd_cell_stretch | <= -60 dBc | | | -57.1 | missed (stretch) |
| offset_after_trim (10 samples a corner) | <= 2 % FS | 0.0034 to 1.4286 (10 samples) | 0.1067 to 1.7881 in 7 samples; 25.54 (sample 5, trim code 0); samples 4 and 9 stopped | 0.1094 to 1.5310 (9 samples; sample 6 re-read 0.4929) | met at tt; missed at ss_cold (pending); separate `signoff sim` runs, doc/design-notes.md |
| model_ratio, dec_* | | | | | not built (pending) |

The project's own rows, same run:

| row | figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| loop_cm_peak (R1) | common-mode peak, uA | 0.039 | 0.038 | 0.049 | <= 0.1 |
| cm_decay (R1) | cm 8 clocks after a +0.3 uA start, uA | 0.047 | 0.059 | 0.038 | <= 0.1 |
| loop_cmp_wrong | decisions against the state's sign | 0 | 0 | 0 | 0 |
| ret_rho (R8) | retention a clock | 0.99933 | 0.99933 | 0.99914 | >= 0.9975 |
| sw_ron (R6) | switch on-resistance over 0.5-1.05 V, kOhm | | 1060.6 | 3.70 | <= 50 (missed at ss_cold, pending) |
| clk gaps | P1-P2 / P2-P1 gap, ns | 16.2 / 16.2 | 25.7 / 25.6 | 12.4 / 12.4 | 5 to 50 |
| clk_adv1, clk_adv2 | P1A, P2A ahead of P1, P2, ns | 11.4 | 14.3 | 10.2 | >= 3 |
| cmp_decisions (R2) | wrong decisions, +-100 mV to +-0.1 mV | 0 | 0 | 0 | 0 |
| trim_dnl (R4) | largest DNL over the 63 steps, LSB | 0.002 | 0.17 | 0.13 | <= 0.5 |
| trim_half_lsb (R4, second review case 1) | half-LSB sink while FBEN low, LSB | 0.54 | 0.52 | 0.55 | 0.25 to 0.75 |
| vr_offset / vr_gain / vr_hd2 | measured over the reference's expression (eqs. 3.20, 3.22, 3.15) | 1.013 / 1.101 / 1.54 | 1.015 / 1.143 / 1.43 | 1.011 / 1.097 / 1.66 | 0.9-1.1 / 0.9-1.25 / 1.0-2.0 |

The vr bench reproduces the three error expressions of "Distortion Analysis of Switched Current Circuits"
(sections 3.1 to 3.3) with a 10 mV threshold shift set on M2 (delvto): the offset within 1.5 %; the gain error
10 to 15 % and HD2 1.4 to 1.7 times above the square-law expressions, because the memory device runs in
moderate inversion at Vgst ~0.2 V (doc/design-notes.md).

The trim DAC step is 2.24 nA at tt (1.81 ss_cold, 2.62 ff_hot), so its range is about +-70 nA.

## Design review: findings R1 to R10 and what shows each handled

The findings of ../shared/design-review.md (the review of the plan) and the test or run of this project that
shows each one handled; where that test is not built or not met, its row in signoff/pending.

| # | finding | test or run here | state |
|---|---|---|---|
| R1 | common-mode feedforward sign | loop bench prints cm_peak_ua in every run (row loop_cm_peak, <= 0.1 uA); cm_tb: +0.3 uA forced start, cm_after8_ua (row cm_decay) | met |
| R2 | comparator kickback | cmp_tb (decisions to 0.1 mV, kick_uv); the offset bench prints the closed- and open-loop nulls at tt (null_diff_na) | the nulls agree within 0.26 nA in 10 samples at tt: met (doc/design-notes.md) |
| R3 | reset did not give s = 0 | the loop bench's trim on the macro finds code 32 at every corner (no mismatch: zero offset by construction); clk_reset, cmp_reset rows | met |
| R4 | sign search truncates | trim_tb: DNL at every carry (trim_dnl), half-LSB sink (trim_half_lsb_*); tests/test_trim.py: nulls between 31 and 32 in both orders, codes 0 and 63 | met (see results) |
| R5 | offset bench used the trim's instrument | benches/offset.py: closed loop at zero input, 128 clocks at the found code, read from count and residue (argic/residue.py); FBEN low parks the DAC (argic_fbdac) | offset bench in CI; the 64 nA comparator-offset test copy not built (pending) |
| R6 | NMOS switches off at ss_cold | CMOS transmission gates throughout; sw_tb (row sw_ron) | missed at ss_cold (pending) |
| R7 | offset before trim too loose | offset bench, offset_before_pct over 10 samples a corner | in CI; at tt sigma 5.48 nA, largest 12.45 nA, against +-6 nA (printed, stretch row) |
| R8 | retention | ret_tb: rho over 64 clocks (row ret_rho) | met |
| R9 | decimator reset needs a clock | rtl/argic_dec.sv: asynchronous assert, two-flop release | reset test not built (pending) |
| R10 | failed runs pass silently | argic/ngspice.py (tran clears old vectors, must reach its stop time), argic/trim.py (end checks); tests/test_ngspice.py, tests/test_trim.py with failing, stalled and garbled devices | met (pytest) |

