# ARGIC: a switched-current coulomb-counter front end on SKY130

ARGIC is an analog hard macro for the always-on battery monitor of a power-management chip. It turns the
signed sense current of a shunt transconductor, +-0.25 uA full scale (FS), into a bitstream BS and a count,
on SKY130 (sky130A) from 1.62 to 1.98 V over -40 to 85 C, at about 7 uA. It is a first-order current-mode
delta-sigma loop whose integrator is made of second-generation switched-current memory cells: no op-amp and
no precision capacitor. The 32.768 kHz clock and the 1.0 uA reference current come from outside. A production
trim (six bits, a sign search at zero input, 27 C, 1.8 V) nulls the offset; the decimator rtl/argic_dec.sv
counts BS up and down and gives a window count.

State: every block at transistor level; the memory core argic_sicore is drawn (layout/argic_sicore.tcl) and
every bench simulates its extraction. What is met and what is open is in the results table below and in
signoff/pending. The real-number model, the decimator's benches and flow and the datasheet are not built.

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
| layout/argic_sicore.tcl, layout/plot_layout.py | the core's layout (Magic, the kit's device generators); the generator of doc/argic_sicore_layout.png |
| signoff/argic_sicore.toml, signoff/argic_sicore.limits.toml | the drawn core's sign-off (DRC, LVS, extracted THD) and its locked limits |
| tests/faults/ | the planted faults (patches applied to a copy by signoff) |
| doc/design-notes.md, doc/design_review.rst | design failures (cause and fix); the review table |

## Port and sizing changes against the architecture

No change to the architecture was made. Block-level changes:

- argic_sicore: the memory NMOS, its gate capacitor and the J PMOS are two units a cell (common centroid in
  the layout); the memory NMOS is two W=2 L=16 units, the W/L of one W=2 L=8 (doc/design-notes.md).
- argic_bias: its VBNC diode is two W=0.42 L=10 in series (the L=20 model bin misbehaves at ss), with a
  start-up diode and a pin clamp, so that it leaves its zero-current state by construction (F6).

- argic_bias: `IREF VBP VBPC VBNC VDD VSS`. VBN is the IREF pin itself (the gate of the cascoded IREF
  diode), so the macro's VBN net is IREF.
- argic_steer: `IIN NP NN P1 P1B P2 P2B VDD VSS`: no RSTN; reset reaches it as P1 = P2 = 0 (the clock
  generator holds both low in reset), which sends the input to both nodes.
- argic_trimdac: `T0..T5 FBEN OUT VBN VBNC VDD VSS`: no VBP, VBPC (the bit sources have their own diode);
  VBNC added for its cascoded sinks. Its half-LSB cell is a sink while FBEN is low (second review, case 1).
- argic_cmp's RSTN and argic_fbdac's RSTN are fed RSTI, the clock generator's reset released in a gap.

## Sign-off

`signoff` is a tool this project needs: CI runs `signoff run` whole on each configuration in signoff/
(signoff/argic_sicore.toml, then signoff/argic.toml) and prints signoff/pending. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which holds every unmet figure and every part not built yet.

- `make test`: what .ci/run calls (after installing numpy and pytest): the Python tests, `signoff lock`, the
  core's layout, then both sign-offs, each of which must end PASS or OPEN.
- `make layout`, `make signoff-core`: the core's layout and its own sign-off.
- `make run`: the macro at typical: the production trim on the transistor-level macro at 27 C, 1.8 V, then
  256 clocks from reset at +0.125 uA and at -0.125 uA; prints trim_code, ratio_pos, ratio_neg,
  ratio_err_pct and cm_peak_ua.
- `make blocks`, `make offset` (the offset bench, 10 samples at each corner, also in CI), `make offset-blocks`
  (the offset before trim split by block, not in CI), `make equivalence` (reltol 1e-4 against 1e-5, not in
  CI), `make pytest`.

## Results

Every figure below comes from one run: `bash .ci/run` in a fresh clone of this repository at a111d80
(2026-12-24, CI=true, empty HOME), which ran `signoff run` on both configurations; 57 min 50 s on 8 cores
(394 CPU-minutes). Source: the memory core argic_sicore is its **extracted layout** in every bench; the other
blocks (bias, clock generator, steering, comparator, DACs) are **schematic**, so signoff labels each row
"met on the schematic". Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C).

The specification's rows, in that run:

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| ratio_tt: count ratio error after trim, +-0.125 uA, 256 clocks | <= 1.5 % FS | 0.0 (0.5000 / -0.5000, code 32) | | | met |
| ratio_corners | <= 3 % FS | 0.0 | 0.0 (code 32) | 0.0 (code 32) | met |
| offset_after_trim, 10 samples a corner, code found at 27 C held | <= 2 % FS | 0.056 to 0.830 | 0.072 to 1.343 | 0.018 to 1.328 | met |
| offset_before_trim (reported) | | 0.045 to 4.81 (over all 30 samples) | | | printed |
| offset_tt_stretch | <= 0.5 % FS | 5 of 10 above, worst 0.830 | | | missed (stretch) |
| thd_cell: memory-cell THD, 0.25 uA at 1.024 kHz on 1 uA | <= -50 dBc | -77.3 | -63.1 | -57.4 | met |
| thd_cell_stretch | <= -60 dBc | | | -57.4 | missed (stretch) |
| idd_tt: supply current while converting | <= 12 uA | 7.04 | | | met |
| thd_core (signoff/argic_sicore.toml, core-only bench, extracted layout) | <= -50 dBc | -76.9 | -63.1 | -57.6 | met; that configuration ends SIGNOFF PASS (DRC clean, LVS match, layout fault caught) |
| model_ratio, dec_bench, dec_reset, dec_setup, dec_hold, dec_route | | | | | not built (pending) |

The project's own rows, same run:

| row | figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| loop_cm_peak (R1) | held common mode, uA | 0.032 | 0.032 | 0.042 | <= 0.1 |
| cm_decay (R1) | cm 8 clocks after a +0.3 uA start, uA | 0.042 | 0.056 | 0.033 | <= 0.1 |
| loop/idd/offset_spurious_bs (F1) | BS changes > 1 us after a decision edge | 0 | 0 | 0 | 0 |
| residue_known (F3, F7) | +5 nA read less zero input, error nA | 0.19 | | | <= 0.3 |
| ret_rho (R8) | retention a clock | 0.99834 | 0.99843 | 0.99800 | >= 0.9975 |
| sw_ron (R6) | switch on-resistance over 0.5-1.05 V, kOhm | | 1060.5 | 3.70 | <= 50 (missed at ss_cold, pending) |
| clk gaps | P1-P2 / P2-P1 gap, ns | 16.2 | 25.7 | 12.4 | 5 to 50 |
| cmp_decisions (R2) | wrong decisions, +-100 mV to +-0.1 mV | 0 | 0 | 0 | 0 |
| trim_dnl (R4) | largest DNL over the 63 steps, LSB | 0.002 | 0.17 | 0.13 | <= 0.5 |
| trim_half_lsb (R4) | half-LSB sink while FBEN low, LSB | 0.54 | 0.52 | 0.55 | 0.25 to 0.75 |
| startup_settle (F6), 10 samples at tt | bias nets within 1 % after a 10 us ramp, us | 10.75 to 10.81 | | | <= 20 |
| track_settle | memory cell, 0.25 uA step to 0.1 %, us | 1.75 | 1.48 | 1.89 | <= 15 |
| vr_offset / vr_gain / vr_hd2 | measured over the reference's expression | 1.013 / 1.101 / 1.54 | 1.015 / 1.143 / 1.43 | 1.011 / 1.097 / 1.66 | 0.9-1.1 / 0.9-1.25 / 1.0-2.0 |

At tt the open- and closed-loop nulls of the offset bench agree within 0.26 nA in all 10 samples (R2). The vr
bench reproduces the three error expressions of "Distortion Analysis of Switched Current Circuits" (sections
3.1 to 3.3): the offset within 1.5 %, the gain error 10 to 15 % and HD2 1.4 to 1.7 times above the square-law
expressions, because the memory device runs in moderate inversion (doc/design-notes.md).

CI time, the whole of .ci/run in a fresh clone on 8 cores: 57 min 50 s in the run above and 64 min 24 s in a
second run at d8fccc7 (same figures, SIGNOFF PASS for the core and SIGNOFF OPEN for the macro), against a bound
of 60 and an aim of 30: the bound is missed in the second run (signoff/pending, ci-time). The offset bench (30 samples of ~300 simulated clocks, 430 to 570 CPU-seconds each) and the loop bench
(3 runs of ~670 clocks) take most of it; the whole macro runs at 1.5 to 1.8 s a simulated clock at reltol 1e-4
on the schematic core and 1.9 s with the extracted core at every corner (1.90 at ss_cold; the offset samples of
the run above, doc/design-notes.md).

## Design review

doc/design_review.rst holds every finding (R1 to R10, the second reading's cases, F1 to F10 and those found
since) with its failing case, severity, fix and the test or run that covers it. Findings whose test is not
built stand in signoff/pending.
