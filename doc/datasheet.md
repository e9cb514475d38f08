# ARGIC switched-current coulomb-counter front end

SKY130 analog hard macro, 1.62 to 1.98 V, -40 to 85 C, about 7 uA.


## 1. Description

ARGIC turns the signed sense current of a shunt transconductor into a bitstream and a count. Full scale (FS)
is +-0.25 uA. The macro is a first-order current-mode delta-sigma loop whose integrator is made of
second-generation switched-current memory cells, so it needs no op-amp and no precision capacitor. A 1.0 uA
reference current and a 32.768 kHz clock come from outside. The mean of 2 BS - 1 over a window is the input
in units of FS, and the decimator rtl/argic_dec.sv counts BS up and down over windows of 256 to 32768 clocks.

Each clock the differential integrator state s moves as

    s[n+1] = rho s[n] + 2 (i_in + i_trim) - 2 I_FB y[n]

with I_FB = IREF/4 = FS and y = BS. I_FB comes from one of five equal units of the IREF diode, taken in turn
by two rotation pointers, one stepped after up decisions and one after down, so the units' mismatch averages
out over a rotation (dynamic element matching). A six-bit trim DAC, sign-magnitude inside, adds (code - 32) x
2.2 nA to the input and nulls the offset in production, at zero input, 27 C and 1.8 V; code 32 gives none.

The memory core argic_sicore is drawn in Magic and every figure of the macro below uses its extracted layout.
The bias, clock generator, input steering, comparator, rotation pointers and the two DACs are simulated from
their schematics.


## 2. Block diagram

The figure below shows the blocks and the nets between them.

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

The A cells track on phase 1 and the B cells on phase 2. The input, trim and DAC currents are steered into
the positive summing node NP on phase 1 and into NN on phase 2. A common-mode feedforward keeps at most 0.75 of
the common mode each clock.


## 3. Pins

The macro argic_top has the following pins.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| IREF | input, current | 1.0 uA sourced into the pin, the gate of the bias's NMOS diode |
| IIN | input, current | signal current into the pin, +-0.25 uA full scale |
| CLK | input | 32.768 kHz clock, phase 1 while CLK is high |
| RSTN | input | asynchronous reset, active low, released by the clock generator in a gap |
| FBEN | input | 1 closes the loop, 0 parks the feedback DAC and turns on the half-LSB sink for the trim |
| T0..T5 | input | trim code, offset binary, T5 the MSB, 32 gives zero trim current |
| BS | output | bitstream, CMOS level, 1 when the integrator state is positive |

The decimator rtl/argic_dec.sv is a separate block with the ports clk, rst_n, bs, win_sel[2:0], acc[31:0],
win_count[16:0] and win_valid.


## 4. Operating conditions

The macro is specified over the following conditions.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Reference current IREF | | 1.0 | | uA |
| Clock frequency | | 32.768 | | kHz |
| Input current IIN | -0.25 | | 0.25 | uA |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). The
input pin sits at the summing-node voltage, 0.69 V at ff_hot, 0.72 V at tt and 0.77 V at ss_cold (replica cell
in run C), and the source that drives IIN sees that voltage.


## 5. Electrical characteristics

The runs named in the table below are these seven.

| Run | What was run |
|---|---|
| A | `bash .ci/run` in a fresh clone at a111d80, `signoff run` on signoff/argic_sicore.toml and signoff/argic.toml |
| B | the same in a fresh clone at d8fccc7, with the same figures as A (per-sample offsets in doc/offset_samples.csv) |
| D | `bash .ci/run` in a fresh clone at 4e54c0d (trim DAC bits 1 and 2 as unit devices, macro decks with chgtol 5e-14); its figures agree with A where both exist, offsets after trim 0.003 to 1.47 % FS over the 30 samples |
| E | `bash .ci/run` in a fresh clone at 8cb9efb (the R5 row trim_null_tt and its planted fault added; offset bench at tt reading its open-loop figures from the trim's runs); every figure it shares with D is equal, and it exited 0 |
| F | `bash .ci/run` in a fresh clone at 496ecde (2026-12-25; the offset bench's window after trim at 64 clocks, track_tb read 15 us after the step, cmp_tb at the replica's common mode); every trim code and offset before trim equals E's, the offsets after trim moved by -0.19 to +0.19 nA |
| C | `signoff sim signoff/argic.toml BENCH --corner C` at tt, ss_cold and ff_hot for noise_tb, and at tt for thd, at ca58844 (no device of theirs has changed since) |
| G | `bash .ci/run` in a fresh clone at 37c0952 (2026-12-25; the rotated feedback DAC, the sign-magnitude trim DAC, the rows over mismatch samples of H1 to H3); trim codes and offsets moved with the new DACs (doc/offset_samples.csv, doc/dac_samples.csv and doc/trim_samples.csv hold this run's samples) |

The source names what was simulated. "Extracted core" means the memory core from its extracted layout
(capacitance only) with every other block from its schematic. Figures are at tt unless a corner is named.
Offsets are input-referred and absolute. The last rows compare the real-number model with the transistors.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Count ratio error after trim | +-0.125 uA, 256 clocks from reset, tt, ss_cold, ff_hot, code 32 | | 0.0 | | % FS | extracted core | A |
| Offset after trim | 10 mismatch samples a corner, 27 C code held, tt | 0.012 | | 1.049 | % FS | extracted core | G |
| Offset after trim | ss_cold | 0.083 | | 1.451 | % FS | extracted core | G |
| Offset after trim | ff_hot | 0.018 | | 0.754 | % FS | extracted core | G |
| Offset left by the trim | nominal devices, 27 C, 1.8 V, residue at the found code | | 0.047 | | % FS | extracted core | G |
| Offset before trim | code 32, 30 samples over the three corners | 0.016 | | 3.40 | % FS | extracted core | G |
| Loop gain error against the IREF pin's current | +0.125 uA less zero input, 64 clocks after trim, 10 samples, tt | -0.469 | | +0.025 | % | extracted core | G |
| Open- less closed-loop null | at the found code, 10 samples, tt | -0.389 | | +0.440 | nA | extracted core | G |
| Memory-cell THD | 0.25 uA at 1.024 kHz on 1 uA, tt | | -77.3 | | dBc | extracted core | G, C |
| Memory-cell THD | ss_cold | | -63.2 | | dBc | extracted core | G |
| Memory-cell THD | ff_hot | | -57.3 | | dBc | extracted core | G |
| Supply current | converting at zero input, 1.8 V, 27 C | | 6.98 | | uA | extracted core | G |
| Feedback DAC current against IREF/4 | mean over a rotation, 10 mismatch samples, tt | -0.042 | | +0.015 | % FS | schematic | G |
| Feedback DAC current against IREF/4 | ss_cold / ff_hot, 10 samples each | -0.052 | | +0.016 | % FS | schematic | G |
| Feedback DAC single unit against IREF/4 | 10 samples a corner, every unit (averaged by the rotation) | -3.97 | | +3.62 | % | schematic | G |
| Comparator offset as summing-node current | 3 sigma over 10 samples, replica node voltage, tt | -82.0 | | +54.1 | nA | schematic | G |
| Comparator offset as summing-node current | ss_cold / ff_hot | -94.1 | | +62.7 | nA | schematic | G |
| Sampled noise, count over 256 clocks | estimate from .noise, tt, ss_cold, ff_hot | | 0.030 | | % FS rms | schematic | C |
| Retention rho | open loop, 64 clocks, worst corner ff_hot | 0.99800 | 0.99834 | | per clock | extracted core | G |
| Common-mode peak | loop runs, worst corner ff_hot | | 0.032 | 0.037 | uA | extracted core | G |
| Trim DAC step | 10 mismatch samples, tt | 2.11 | | 2.52 | nA | schematic | G |
| Trim DAC step | ss_cold / ff_hot, 10 samples each | 1.65 | | 2.95 | nA | schematic | G |
| Trim DAC range | code 0 to 63, 10 samples, tt | 133.1 | | 159.0 | nA | schematic | G |
| Trim DAC DNL | every step, 10 samples a corner, worst corner ss_cold | | | 0.159 | LSB | schematic | G |
| Trim DAC current at code 32 | 10 samples a corner | | | 0.008 | LSB | schematic | G |
| Half-LSB sink | FBEN low, code 32 | 0.52 | 0.54 | 0.55 | LSB | schematic | A |
| Memory-gate switch on-resistance | node 0.5 to 1.05 V, ff_hot | | 3.70 | | kOhm | switch devices in the bench | A |
| Memory-gate switch on-resistance | node 0.5 to 1.05 V, ss_cold | | 1060 | | kOhm | switch devices in the bench | A |
| Memory-cell tracking settling | 0.25 uA step to 0.1 %, worst corner ff_hot | | 1.75 | 1.89 | us | extracted core | A |
| Memory-cell tracking error 15 us after a 0.25 uA step | against the end of a 60 us hold, every cell, both signs, summing nodes loaded as in the macro; tt / ss_cold / ff_hot | | 0.018 / 0.005 / 0.029 | 0.1 | % of step | extracted core | F, G |
| Bias start-up | bias nets within 1 % after a 10 us supply ramp, 10 samples, macro as load | | 10.75 | 10.81 | us | extracted core | A |
| Model count ratio against transistors | +-0.125 uA, same code, every corner | | 0.0 | | % FS | model against extracted core | G |
| Model residue-corrected ratio against transistors | +-0.125 uA / +-0.9 FS, worst corner | | 0.084 / 0.087 | | % FS | model against extracted core | G |
| Model INL | 33 levels, 65536 clocks each, tt parameters | | | 0.104 | % FS | model | `make linearity` |

The switch on-resistance at ss_cold is far above its 50 kOhm budget (signoff/pending, sw_ron), but the memory
cell still settles within 1.5 us there. The offset after trim at tt misses the 0.5 % FS stretch goal in 6 of
10 samples, the comparator's offset misses its +-15 nA at every corner (signoff/pending, cmp_offset_na), and the THD at ff_hot misses the -60 dBc stretch goal. The noise figure is an estimate, made by
weighting the .noise density of a cell in track with the cancellation of its slow noise over half a clock
(benches/noise_tb.sp, doc/design-notes.md), since ngspice has no periodic noise analysis.

The spectrum of the held memory-cell samples at tt is plotted in doc/thd_spectrum.png (run C, 128 samples,
generator doc/plot_thd.py with its input doc/thd_samples_tt.csv).

![Memory-cell THD spectrum at tt](thd_spectrum.png)

The offset of each mismatch sample before and after trim is plotted in doc/offset_trim.png (run G, generator
doc/plot_offset.py with its input doc/offset_samples.csv). The dashed lines are the 2 % FS limit after trim.

![Offset before and after trim](offset_trim.png)

The feedback DAC's ten rotation steps and their mean, for each sample and corner, are plotted in
doc/dac_rotation.png (run G, generator doc/plot_dac.py with its input doc/dac_samples.csv); the trim DAC's
transfer and DNL over its samples in doc/trim_dnl.png (run G, doc/plot_trim.py, doc/trim_samples.csv).

![Feedback DAC rotation steps and mean](dac_rotation.png)

![Trim DAC transfer and DNL](trim_dnl.png)

The count ratio and its INL against the input are plotted in doc/linearity.png, which `make linearity` makes
from the real-number model (33 levels, 65536 clocks each).

![Count ratio and INL against input, model](linearity.png)


## 6. Trim procedure

The trim is a six-bit sign search at zero input, 27 C and 1.8 V, run by argic.trim on a tester or on a
simulated device. Each reading resets the macro with FBEN low, so the feedback DAC is parked and the trim DAC
also sinks half an LSB. The integrator then drifts open loop for 16 clocks, and BS gives the sign of the total
input. BS = 1 means the code is too high.

1. Set IIN to zero, FBEN low and the code to 0.
2. From T5 down to T0, set the bit, read BS, and clear the bit again when BS = 1.
3. Read the found code c and c + 1 again. c must read 0 and c + 1 must read 1.
4. Report c = 63 reading 0 or c = 0 reading 1 as saturated.
5. Store the code on T0..T5 and set FBEN high for conversion.

The half-LSB sink makes the search round to the nearest code rather than truncate. The code is held over supply
and temperature. In run G the code found at 27 C kept the offset after trim within 1.451 % FS at ss_cold and
0.754 % FS at ff_hot. The comparator's own offset, referred to the state s, moves the null by 1/32 of itself, since s is read
after 16 clocks of 2 i each: a test copy with 64 nA of comparator offset left 2.40 nA after trim where the
product leaves 0.16 nA (doc/design-notes.md, "Offset measurement and results", 9.6).


## 7. Timing

The clock generator makes two non-overlapping phases from CLK. Phase 1 (P1) starts after the CLK rise and
phase 2 (P2) after the CLK fall. The advanced phases P1A and P2A fall before P1 and P2, so each memory gate
opens before the steering moves. The comparator samples NP and NN while P1A is high and decides when P1
falls. At the summing nodes' own common mode (0.723, 0.765 and 0.686 V at tt, ss_cold and ff_hot, from a
replica cell) cmp_tb reads BS settled 5.1 to 9.6 ns after P1 falls, over inputs down to +-0.1 mV, inside the
12 to 26 ns gap; a smaller input takes longer, and the B cells sample only at the end of phase 2.

The following table gives the clock generator's timing and the comparator's settling in run G.

| Parameter | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| Gap P1 fall to P2 rise | 16.2 | 25.7 | 12.4 | 5 to 50 | ns |
| Gap P2 fall to P1 rise | 16.2 | 25.6 | 12.4 | 5 to 50 | ns |
| P1A fall ahead of P1 fall | 11.4 | 14.3 | 10.2 | at least 3 | ns |
| BS settled after P1 falls, replica common mode | 6.3 | 9.6 | 5.1 | at most 1000 | ns |

RSTN low resets the clock generator, the comparator and the DAC at once. All four cells then track on their
own J sources, and the input and trim currents reach both summing nodes. The internal reset RSTI is released
on the next CLK fall, in a gap. The decimator counts BS on each rising CLK edge, and its own reset is released
through two flip-flops.


## 8. Layout

The memory core argic_sicore is drawn by layout/argic_sicore.tcl with the kit's device generators (`make
layout`). It measures 148.6 x 207.3 um. The memory NMOS, gate capacitors and J PMOS are placed as unit devices
in common centroid (A+ B- B+ A- / A- B+ B- A+) with dummies at both ends. Rows 1 to 8 sit in a substrate ring
on VSS and rows 9 to 13 in one n-well ringed on VDD. Shield tracks on VSS run beside every memory-gate and
summing-node track.

The core's own sign-off (signoff/argic_sicore.toml, run F) ends SIGNOFF PASS. DRC is clean in the kit's
KLayout deck and in Magic's full rules, LVS matches 81 devices, and the core-only THD on the extracted core is
-77.5, -63.0 and -57.7 dBc at tt, ss_cold and ff_hot (its bias fixture copies argic_bias's own devices since
run F). Only the memory core is drawn.

The plot below is doc/argic_sicore_layout.png, generated by layout/plot_layout.py (`make layout-png`).

![argic_sicore layout](argic_sicore_layout.png)
