# ARGIC: a switched-current coulomb-counter front end on SKY130

ARGIC is an analog hard macro for the always-on battery monitor of a power-management chip. It turns the
signed sense current of a shunt transconductor, +-0.25 uA full scale (FS), into a bitstream BS and a count,
on SKY130 (sky130A) from 1.62 to 1.98 V over -40 to 85 C, at about 7 uA. It is a first-order current-mode
delta-sigma loop whose integrator is made of second-generation switched-current memory cells: no op-amp and
no precision capacitor. The 32.768 kHz clock and the 1.0 uA reference current come from outside. A production
trim (six bits, a sign search at zero input, 27 C, 1.8 V) nulls the offset; the decimator rtl/argic_dec.sv
counts BS up and down and gives a window count.

Every block is at transistor level. The memory core argic_sicore is drawn (layout/argic_sicore.tcl) and every
bench simulates its extraction. A real-number model (model/argic_model.sv), the decimator's benches and flow
and the datasheet (doc/datasheet.md) are built. What is open is in signoff/pending.

## 1. Block diagram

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
           | 0.25 uA     |<-- DACD: argic_bias's unit chosen by argic_dem (up and down pointers,   |
           +-------------+    R0..R2, stepped by Y) ----------------------------------------------+
                                BS, CLK, RSTN --> rtl/argic_dec.sv: acc, win_count, win_valid
```

Per clock the differential state s = a+ - a- moves as s[n+1] = rho s[n] + 2 (i_in + i_trim) - 2 I_FB y[n],
with I_FB = FS = IREF/4 and y = BS; the count ratio (ups - downs)/N is the input in units of FS.

## 2. Results

Every figure below comes from one run: `bash .ci/run` in a fresh clone at 37c0952 (2026-12-25, CI=true, empty
HOME), which took 64 min 20 s on 8 cores and 449.1 CPU-minutes, and exited 0.
signoff/argic_sicore.toml ended SIGNOFF PASS and signoff/argic.toml SIGNOFF OPEN: every failed item stands in
signoff/pending, and all seven planted faults were caught. Source: the memory core is its **extracted layout**
in every bench; the other blocks are **schematic**; model rows compare the **model** (Icarus) with the
transistors.

The specification's rows, in that run:

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| ratio_tt / ratio_corners: count ratio error after trim, +-0.125 uA, 256 clocks | <= 1.5 / 3 % FS | 0.0 (code 32) | 0.0 | 0.0 | met |
| offset_after_trim, 10 samples a corner, 27 C code held | <= 2 % FS | max 1.05 | max 1.45 | max 0.75 | met (30 samples, 0.012 to 1.45) |
| offset_before_trim (reported) | | | | | 0.016 to 3.40 over 30 samples |
| offset_tt_stretch | <= 0.5 % FS | max 1.05 | | | missed (stretch) |
| thd_cell | <= -50 dBc | -77.3 | -63.2 | -57.3 | met (stretch -60 missed at ff_hot) |
| idd_tt | <= 12 uA | 6.98 | | | met |
| model_ratio: model against transistors | <= 2 % FS | 0.0 | 0.0 | 0.0 | met |
| dec_bench / dec_reset | 0 | 0 / 0 | | | met |
| dec_setup / dec_hold / dec_route (slow and fast Liberty corners, 5 % derate) | >= 0 / >= 0 / 0 | 24398 ns / 0.115 ns / 0 | | | met |
| thd_core (signoff/argic_sicore.toml) | <= -50 dBc | -77.5 | -63.0 | -57.7 | met, SIGNOFF PASS |

The rows over mismatch samples of the blocks made exact over mismatch (doc/design-notes.md, 1 and 5), in the
same run:

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| dac_weight_tt / dac_weight: feedback DAC, mean over a rotation, 10 samples | <= 0.15 / 0.65 % FS | max 0.042 | max 0.052 | max 0.036 | met |
| gain_mc: loop gain against the IREF pin, 64 clocks at +0.125 uA, 10 samples | +-0.5 % | -0.469 to +0.025 | | | met |
| trim_dnl / trim_zero: trim DAC, 10 samples | <= 0.5 / 0.5 LSB | 0.131 / 0.0046 | 0.159 / 0.0039 | 0.121 / 0.0083 | met |
| null_diff_na: R2's null difference, 10 samples | +-1 nA | -0.389 to +0.440 | | | met |
| cmp_offset_na: comparator offset as node current, 3 sigma of 10 samples | +-15 nA | -82.0 / +54.1 | -94.1 / +62.7 | -74.3 / +48.8 | missed, pending (six attempts) |
| dac_rotation / dem_idd | 5 units / <= 0.05 uA | 5 / 0.00015 | 0.00011 | 0.00032 | met |

The project's own rows in the same run include: trim_null_tt 0.047 % FS (<= 0.6, R5; its planted fault, 64 nA
of comparator offset, was caught); model_resid_half 0.079 / 0.084 / 0.033 % FS (<= 0.2) and model_resid_09 0.024 / 0.027 / 0.087 (<= 0.3);
model_zero_half 0.136 / 0.108 / 0.158 (>= 0.2) and model_zero_09 0.192 / 0.125 / 0.274 (>= 0.3), missed at every corner and out of reach after
three recorded attempts (doc/attempts/, printed as unmet and pending); residue_known 0.21 nA (<= 0.3, 64
clocks); ret_rho 0.99834 / 0.99843 / 0.99800; loop_cm_peak 0.032 / 0.032 / 0.037 uA; every spurious_bs row 0;
track_settle 0.018 / 0.005 / 0.029 % of the step 15 us after it (<= 0.1; its planted slow cell in the layout
was caught); cmp_settle 6.3 / 9.6 / 5.1 ns at the summing nodes' replica common mode; noise_256 0.030 % FS, an
estimate from .noise; sw_ron 1060.5 kOhm at ss_cold (<= 50, pending after three attempts). `make linearity`
(model, tt parameters): largest INL 0.104 % FS (doc/linearity.csv, doc/linearity.png).

Against the run at 496ecde, the rotated feedback DAC and the sign-magnitude trim DAC moved every trim code and
offset: the largest offset after trim went from 0.98 / 1.47 / 1.49 to 1.05 / 1.45 / 0.75 % FS, so the aim of
1 % FS at every corner is missed at tt and ss_cold; the per-sample figures are in doc/offset_samples.csv.

### 2.1 CI time

CI's bound is 220 CPU-minutes (aim 180), so that a run lands within 120 minutes on a two-core machine. This
run took 449.1 CPU-minutes, over the bound: the figure stands in signoff/pending (ci-cpu) with the three means
tried, and CI does not fail on it. The rotation pointers and the sign-magnitude trim DAC (J5) added about 200
devices to every macro deck: the time points a clock grew by 8 % (loop bench 276 to 297 at tt) and the CPU a
clock more than doubled. The table below gives the cost of each macro bench in that run, from the "# cost:"
line that each prints (`python3 doc/cpu_table.py build/signoff/argic --ci-cpu-s 26947`); the rest is the block
decks, layout, DRC, LVS, extraction, the decimator's flow, the faults' other reruns, the tests and the installs.

| bench | runs | clocks a run | time points a clock | CPU-s a clock | CPU-s | CPU-minutes |
|---|---|---|---|---|---|---|
| offset | 30 | 247 | 288 | 1.91 | 14128 | 235.5 |
| loop | 3 | 664 | 297 | 2.30 | 4587 | 76.4 |
| model | 3 | 694 | 346 | 1.89 | 3928 | 65.5 |
| residue_tb | 1 | 133 | 305 | 2.23 | 297 | 5.0 |
| trim_null | 1 | 148 | 278 | 1.96 | 291 | 4.8 |
| faults/cmp_offset_64na: trim_null | 1 | 148 | 279 | 1.35 | 200 | 3.3 |
| macro benches listed | | | | | 23431 | 390.5 |
| the rest | | | | | 3516 | 58.6 |
| whole CI | | | | | 26947 | 449.1 |

The offset bench's sample is the trim's eight readings of 18.5 clocks (148), 64 clocks closed loop after trim,
at tt a second 64-clock window at +0.125 uA (gain_mc), and at ss_cold and ff_hot the 16-clock open-loop reading
before trim with its lead-in. The macro decks run at reltol 1e-4 with gear, KLU and chgtol 5e-14, with the same
decisions as reltol 1e-5 (doc/design-notes.md, 8). The run at 496ecde took 263.5 CPU-minutes before the
rotated DAC and the sign-magnitude trim DAC.

## 3. Getting started and sign-off

Two commands, from a fresh clone on a machine with the EDA tools listed below (ngspice 45 with d_cosim and
Icarus, Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts at FLOW_HOME, sky130A at PDK_ROOT):

| command | what it does |
|---|---|
| `make run` | installs the Python packages the benches import (requirements.txt), builds the core's layout, then runs the main job: the production trim on the transistor-level macro at 27 C and 1.8 V, then 256 clocks from reset at +0.125 uA and at -0.125 uA at tt; prints trim_code, ratio_pos, ratio_neg, ratio_err_pct and cm_peak_ua |
| `make test` | the test command, which .ci/run calls: the same set-up, the Python tests, `signoff lock`, the core's layout, then both sign-offs side by side, each of which must end PASS or OPEN |

`signoff` is a tool this project needs: `make test` runs `signoff run` whole on each configuration in signoff/
(signoff/argic_sicore.toml and signoff/argic.toml) and prints signoff/pending. Only a last line of **SIGNOFF
PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, which holds every
unmet figure and every part not built yet. .ci/run installs the Debian packages it uses, runs `make test` and
prints its own CPU-minutes (user and system time, children included) against the bound of 220.

Other targets:

- `make layout`, `make signoff-core`: the core's layout and its own sign-off.
- `make blocks`, `make offset` (the offset bench, 10 samples at each corner, also in CI), `make offset-blocks`
  (the offset before trim split by block, not in CI), `make equivalence` (reltol 1e-4 against 1e-5, not in
  CI), `make linearity` (the model over 33 levels x 65536 clocks, not in CI), `make pytest`.
- `python3 doc/cpu_table.py build/signoff/argic --ci-cpu-s N`: the CPU table by bench from a sign-off run.

## 4. Files

| path | what |
|---|---|
| cells/argic_bias.spice, argic_sicore.spice, argic_steer.spice, argic_cmp.spice, argic_fbdac.spice, argic_dem.spice, argic_trimdac.spice, argic_clkgen.spice | the leaf blocks, hand-written SPICE on sky130_fd_pr nfet_01v8 / pfet_01v8, each device's size explained beside it |
| cells/argic_integ.spice, cells/argic_top.spice | the levels above (leaves only) |
| rtl/argic_dec.sv | the decimator (synthesisable SystemVerilog) |
| argic/ | product Python: THD extraction (thd), production trim search over a device interface (trim), ngspice session and trim device (ngspice) |
| benches/ | ngspice decks and command benches; benches/macro_bench.py is the shared macro deck |
| signoff/argic.toml, signoff/argic.limits.toml, signoff/pending | the sign-off configuration, the locked limits (an unchanged copy), the open items |
| tests/ | pytest tests of argic/; tests/cases/ the small decks they use |
| layout/argic_sicore.tcl, layout/plot_layout.py | the core's layout (Magic, the kit's device generators); the generator of doc/argic_sicore_layout.png |
| signoff/argic_sicore.toml, signoff/argic_sicore.limits.toml | the drawn core's sign-off (DRC, LVS, extracted THD) and its locked limits |
| tests/faults/ | the planted faults (patches applied to a copy by signoff): trim DAC bit 4, feedback DAC cascode gate on VDD, a stopped DAC rotation, comparator offset of 64 nA (R5), core layout (a memory unit on a neighbour's gate; a memory-gate switch half on the wrong phase line, H4), decimator reset |
| model/argic_model.sv, benches/model.py, benches/model_run.py, benches/linearity.py | the real-number model, its bench against the transistors, `make linearity` |
| benches/dec_*.sh, benches/dec_*_tb.sv | the decimator's self-checking bench, reset test and stock OpenROAD flow |
| doc/datasheet.md, doc/*.png, doc/*.csv, doc/plot_*.py | the datasheet, its plots (offset, THD, linearity, DAC rotation, trim DAC transfer and DNL, layout), their data and their generators |
| doc/design-notes.md, doc/design_review.rst | design failures (cause and fix); the review table |

## 5. Port and sizing changes against the architecture

No change to the architecture was made. Block-level changes:

- argic_sicore: the memory NMOS, its gate capacitor and the J PMOS are two units a cell (common centroid in
  the layout); the memory NMOS is two W=2 L=16 units, the W/L of one W=2 L=8 (doc/design-notes.md).
- argic_bias: its VBNC diode is two W=0.42 L=10 in series (the L=20 model bin misbehaves at ss), with a
  start-up diode and a pin clamp, so that it leaves its zero-current state by construction (F6).

- argic_bias: `IREF VBP VBPC VBNC DACD R0 R1 R2 R0B R1B R2B VDD VSS`. VBN is the IREF pin itself (the gate
  of the cascoded IREF diode), so the macro's VBN net is IREF. The diode is five W=2 L=8 units: four form the
  diode and the fifth, chosen by R0..R2, sinks for the feedback DAC at DACD.
- argic_fbdac: `Y YB FBEN RSTN P1 P1B P2 P2B NP NN DACD VBNC VDD VSS`: its sink is the bias's rotated unit
  below its own W=2 L=2 cascode, so DACD replaces VBN.
- argic_dem (new): `Y RSTN P1A P1AB P2A P2AB R0 R1 R2 R0B R1B R2B VDD VSS`, the rotation pointers: two
  five-step Johnson counters, one stepped after up decisions and one after down, R the one that Y selects.
- argic_steer: `IIN NP NN P1 P1B P2 P2B VDD VSS`: no RSTN; reset reaches it as P1 = P2 = 0 (the clock
  generator holds both low in reset), which sends the input to both nodes.
- argic_trimdac: `T0..T5 FBEN OUT VBN VBNC VDD VSS`: no VBP, VBPC (the bit sources have their own diode);
  VBNC added for its cascoded sinks. Its half-LSB cell is a sink while FBEN is low (second review, case 1).
  It is sign-magnitude inside: T5 steers a five-bit magnitude of NMOS units to source (through a 1:1 PMOS
  mirror) or sink, with one more unit on while T5 is low, so code 32 gives no current and the pins stay
  offset binary.
- argic_cmp's RSTN and argic_fbdac's RSTN are fed RSTI, the clock generator's reset released in a gap.

## 6. Design review

doc/design_review.rst holds every finding (R1 to R10, the second reading's cases, F1 to F10 and those found
since) with its failing case, severity, fix and the test or run that covers it. Findings whose test is not
built stand in signoff/pending.
