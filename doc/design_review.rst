.. ---------------------------------------------------------------------------------------------------------
.. doc/design_review.rst: ARGIC review findings and their tests
.. ---------------------------------------------------------------------------------------------------------

ARGIC design review
===================

1. Scope
--------

The plan was reviewed three times by reading and once by simulation of the first landing. Each finding
below has its failing case, a severity, the fix or the reason for none, and the test or run that covers it.
Severity is high when the macro fails its function or a binding row, medium when a binding row loses its
margin, and low when only a check or a record is weak. Figures name their run in the README's results table
and in doc/design-notes.md.

2. Findings on the plan (R1 to R10)
-----------------------------------

The first review hunted ordinary operation, limits and mode changes, and budgets, by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - NMOS common-mode taps sinking from the B nodes: common mode +1.25 uA after two clocks, B cells cut off
     - high
     - 1/8 taps on the A gates into a PMOS diode, sourced into the B nodes on P2, replica-matched sinks
     - loop bench prints cm_peak_ua in every run (row loop_cm_peak); cm_tb, +0.3 uA start (row cm_decay)
   * - R2
     - comparator regenerating as the A switches open: 1 fC of kick is +-40 nA on s
     - high
     - sampling switches of its own opening with P1A; regeneration on the P1 fall
     - cmp_tb (row cmp_decisions, kick_uv printed); offset bench at tt: the open- and closed-loop nulls agree
       within 0.26 nA in 10 samples
   * - R3
     - DAC and input flowing in reset: s leaves reset at +-125 nA
     - high
     - RSTI parks the DAC, clears the latch, steers input and trim to both nodes; release in a gap
     - loop bench: the trim finds code 32 on the zero-offset macro at every corner; rows clk_reset, cmp_reset
   * - R4
     - sign search truncates: up to 1 LSB left
     - medium
     - half-LSB sink while FBEN is low; DNL within 0.5 LSB at every carry
     - trim_tb (rows trim_dnl, trim_half_lsb_min, trim_half_lsb_max); tests/test_trim.py (nulls between 31
       and 32 in both orders, codes 0 and 63)
   * - R5
     - offset bench reading the trim's own instrument; DAC step left in s
     - high
     - FBEN low parks the DAC; the offset is read in closed loop with the residue
     - offset bench (row offset_after_trim, met at every corner; offset_before_trim printed); row
       trim_null_tt (benches/trim_null.py) and the planted fault cmp_offset_64na, a test copy with 64 nA of
       comparator offset: the trim's null rises from 0.06 to 0.96 % FS and the offset after trim from 0.15
       to 0.92 % FS (doc/design-notes.md, "Offset measurement and results", 9.6)
   * - R6
     - NMOS switches off at ss_cold (threshold with body effect ~1 V against 0.6 V of drive)
     - medium
     - CMOS transmission gates with dummies
     - sw_tb (row sw_ron): met at ff_hot, missed at ss_cold after three attempts (doc/design-notes.md)
   * - R7
     - offset before trim budget too loose for its drift after a 27 C trim
     - medium
     - offset before trim within +-6 nA at 27 C; drift split into temperature and supply
     - offset bench at every corner with the 27 C code (rows offset_before_trim, offset_after_trim); samples
       8 and 9 rerun at the four crossings with their 27 C codes, 0.52 to 1.27 % FS after trim
       (doc/design-notes.md, "Offset measurement and results", 9.5)
   * - R8
     - retention rho ~0.985 from the charge step and gm ro
     - high
     - 2 pF gates, step <= 0.25 mV, cascoded memory and J
     - ret_tb (row ret_rho) at every corner
   * - R9
     - decimator reset needing a clock
     - medium
     - asynchronous assert, release through two flops
     - dec_reset (benches/dec_reset_tb.sv, CLK stopped in reset, row dec_reset); planted fault dec_sync_reset
   * - R10
     - failed or stale simulations passing silently in the trim
     - high
     - readings cleared, stop time checked, bisection ends checked, saturation printed
     - tests/test_ngspice.py, tests/test_trim.py (failing, stalled and garbled devices)

3. Cases from the second reading
--------------------------------

Two cases were raised against the plan and the specification before simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - half-LSB cell as a source: the search leaves -3/2 to -1/2 LSB
     - medium
     - the half-LSB cell is a sink while FBEN is low
     - trim_tb (rows trim_half_lsb_min, trim_half_lsb_max); tests/test_trim.py
   * - 2
     - loop and THD rows still simulating the schematic core once a layout exists
     - high
     - argic_sicore's layout key in signoff/argic.toml; the loop and thd benches print the core's netlist
       source and fail when it is not the extraction of the current layout
     - every loop and thd run

4. Review of the first landing (F1 to F10)
------------------------------------------

One reader reran the first landing's decks with mismatch at every corner, then reviewed the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - at reltol 1e-3 and trtol 7 the comparator latch flipped late in phase 2 with nothing driving it
     - high
     - macro decks at reltol 1e-4
     - rows loop_spurious_bs, idd_spurious_bs, offset_spurious_bs (BS changes more than 1 us after a
       decision edge, argic.bitstream); `make equivalence`: 256 clocks at 1e-4 against 1e-5 at each corner;
       the chgtol 5e-14 study (doc/design-notes.md, "Truncation-error charge floor"): the same decisions as
       the setting without it, with one marginal pair at tt (decision 166, -43 uV at 1e-5) in both
   * - F2
     - the decision check read BS 2 us after the decision only
     - medium
     - replaced by F1's count over the whole phase
     - F1's rows
   * - F3
     - the binding offset row was never judged
     - high
     - offset from the count plus the integrator's residue, 64 clocks, in CI with 10 samples a corner
     - offset bench in signoff/argic.toml, 10 samples a corner, every CI run; tests/test_residue.py; row
       residue_known (+5 nA read within 0.22 nA at tt over 64 clocks, clean-clone CI at 496ecde)
   * - F4
     - offset before trim 3.5 times its budget; trim at 27 C only
     - high
     - code held at every corner in CI; the offset split by block where the row misses
     - offset_after_trim met at ss_cold and ff_hot with the 27 C code (worst 1.34 % FS); the by-block split in
       doc/design-notes.md (the trim DAC dominates the offset before trim)
   * - F5
     - memory-gate switch nearly off at ss_cold
     - medium
     - wider halves and bodies on the node tried; neither kept every row (doc/design-notes.md)
     - sw_tb (row sw_ron), ret_tb at ff_hot
   * - F6
     - the bias's zero-current state found by the operating point at ss with an ideal IREF source
     - high
     - IREF from a PMOS mirror in every bench; a start-up path in argic_bias
     - startup_tb rows at every corner with mismatch samples; every offset sample runs at ss_cold
   * - F7
     - the residue read lost in extraction: the A gates unlabelled
     - high
     - A gates and every probed net labelled on metal; the reader fails on a dead copy
     - offset bench on the extracted core; tests/test_residue.py
   * - F8
     - CI budget summed low
     - medium
     - 16-clock open-loop before-trim residue, 64-clock after window, faults at short benches
     - CI time and the CPU table by bench in the README, 2.1 (45 min 15 s and 263.5 CPU-minutes on 8 cores,
       clean-clone CI at 496ecde)
   * - F9
     - model_ratio cannot tell a real model from an empty one
     - high
     - residue-corrected ratios at +-0.125 uA and +-0.9 FS; a test with every parameter at zero
     - model bench rows model_resid_half, model_resid_09 (met at every corner), model_zero_half, model_zero_09;
       the ideal model is told apart at ff_hot, and at ss_cold near full scale; at tt, and at ss_cold at half
       scale, the transistors lie within the reading errors of the ideal loop, and both zero rows stand out of
       reach after three attempts (doc/design-notes.md, "Real-number model", 13.4); tests/test_model.py
   * - F10
     - a circuit fault in the drawn core reaches only LVS
     - medium
     - circuit faults in blocks that stay schematic; the core's fault in the layout script
     - [[fault]] trimdac_bit4_fingers (row trim_dnl), fbdac_cascode_gate (row dac_weight of dac_tb, the
       model's DAC weight) and fbdac_rotation_stop (dac_weight over samples); the layout fault in
       signoff/argic_sicore.toml

5. Findings since
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - memory-gate switch bodies on the summing node (to close the ss_cold gap): the gate's diffusion sits
       at zero bias to its body, and at ff_hot that junction conducts with the signal; rho 0.984
     - high
     - bodies back on the rails; sw_ron stays missed at ss_cold
     - ret_tb at ff_hot (row ret_rho)
   * - N2
     - a PMOS finger of W <= 1.1 um at L = 8 written with nf > 1 is binned into a kit bin with negative Vsat
       and Pclm (ngspice's model check, which signoff's .spiceinit turns off): the trim DAC's bits 1 and 2,
       and the J sources of the core's schematic
     - medium
     - those devices as separate unit devices (W=1 L=8, W=2 L=4), the form the layout draws
     - a scan of every device geometry of cells/ and the extraction with the model check on, five processes,
       -40 and 85 C (doc/design-notes.md, "Corners", 6.2); trim_tb rows; `make signoff-core` (LVS)
   * - N3
     - the feedback DAC, parked with its output at VDD (FBEN low), leaks about 11 nA through its off switches
       into each summing node at ff_hot: the open-loop drift that the trim and the model read holds a leak
       the converting loop does not have
     - medium
     - none in the circuit yet; the model takes its leak as described in doc/design-notes.md, "Real-number
       model"
     - the model bench's rows (model_resid_half, model_resid_09) at ff_hot


6. Review of the stage-2 plan (G1 to G5)
----------------------------------------

One reader reviewed the stage-2 plan by reading, with a numpy model of the chopped loop on the real cell
connections. Rows that name a part of the plan (architecture.md, "Stage 2") are open until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - cross switches in the B cells' outputs carry the cell current through transmission gates: 112 to
       1060 kOhm at ss_cold against 0.07 V of cascode headroom, so the holding cell leaves saturation and rho
       and the ratio fail at ss_cold
     - high
     - swap by switched cascodes, a memory and a J cascode toward each node; no switch in the current path
     - open, closed by S3 (chopped integrator): CHOP low and high at ss_cold, +-0.9 FS, every cascode's Vds
       margin and rho printed; every stage-1 row with CHOP low
   * - G2
     - chop_offset at code 32 without trim out of reach with the trim DAC steered by c: its code-32 output,
       up to 10.5 nA, would integrate against 1.25 nA allowed
     - high
     - with CHOP high the trim DAC feeds NP in both phases (part of E)
     - open, closed by S3 (chopped integrator): chop_offset over 10 samples at every corner; a known-answer
       run, 10 nA into NBP in phase 2 only
   * - G3
     - 180 CPU-minutes not reachable by the means first named; the after-trim window's reading error
       mis-scaled
     - medium
     - the cost of a clock first, window 64, bound 220 and aim 180, a CPU table by bench
     - .ci/run prints its own CPU-minutes against 220; the README's CPU table by bench (doc/cpu_table.py);
       the offset bench's after-trim window at 64 clocks, with residue_known checked at 64 (0.2165 nA); the
       clean-clone CI at 496ecde took 263.5 CPU-minutes (392 at 8cb9efb). Open:
       a clock generator with few-ns edges cut the iterations a clock by 14 to 22 % but failed F1's
       equivalence run at ff_hot (4 decisions differ), so it was not taken (doc/design-notes.md, 2, item 6);
       the CPU figure stays in signoff/pending (ci-cpu) while it is above 220
   * - G4
     - a bootstrapped memory-gate switch fails in reset (boost capacitors never charged with CLK stopped) and
       puts node + VDD, up to 3 V, on a diffusion
     - high
     - a PMOS half whose well follows the node only while tracking: static, no net above VDD
     - open, closed by S2 (memory-gate switch): sw_ron at ss_cold and ff_hot; a VDD ramp with RSTN low and
       CLK stopped, then release, s[0] within +-3 nA at every corner
   * - G5
     - the drawn top would never be simulated: only leaves carry layout keys, so the clock routes and their
       coupling to the summing nodes reach no figure
     - medium
     - argic_top's own configuration with a layout key; planted faults change a size or a connection
     - open, closed by S4 (whole macro drawn): the loop row on the whole extracted macro at every corner;
       each layout fault caught

7. Circuit review of the landed macro (H1 to H6)
------------------------------------------------

One reader reviewed the leaf netlists and benches, with short runs of dac_tb and trim_tb over the kit's
mismatch and of track_tb's measure lines. H1 and H2 are built; H3's comparator is pending (cmp_offset_na).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - the loop's gain is one DAC unit copying the IREF diode: -2.2 to +4.2 % against IREF/4 over 12 samples
       at tt, against 0.15 %, and no row has samples
     - high
     - a weight exact over mismatch: dynamic element matching of the DAC's mirror (argic_dem, five units of
       the IREF diode)
     - dac_tb over a whole rotation, rows dac_weight_tt and dac_weight with 10 samples at tt, ss_cold and
       ff_hot (the worst single unit printed); row gain_mc from the offset bench's gain window at +0.125 uA,
       10 samples at tt (doc/design-notes.md, 5)
   * - H2
     - the trim DAC's zero and its 31/32 carry hold on nominal devices only: trim_dnl over 0.5 LSB at the
       carry in 3 of 12 samples
     - medium
     - sign-magnitude trim DAC: code 32 is no current, the large carry at +-16 LSB
     - trim_tb, rows trim_dnl and trim_zero with 10 samples at tt, ss_cold and ff_hot; the planted fault
       trimdac_bit4_fingers fails trim_dnl
   * - H3
     - the comparator's offset biases the trim about four times its budget (offset/32 after 16 clocks;
       40 to 70 nA sigma estimated against 15 nA)
     - medium
     - a comparator whose offset as node current is within 15 nA at 3 sigma
     - cmp_tb's offset search at the replica's node voltage, row cmp_offset_na (3 sigma, 10 samples, three
       corners): missed on the StrongARM and pending, with six attempts on branch cmp (doc/design-notes.md, 1
       item 7); row null_diff_na over the offset bench's 10 samples at tt
   * - H4
     - track_settle cannot fail: the error is masked to zero at 35 us, so the last crossing is always found
       at the mask edge (a cell with tau = 20 us read 15.002 us)
     - low
     - hold the step about 60 us, final value at its end, error read exactly 15 us after the step
     - benches/track_tb.sp reads the error exactly 15 us after the step in % of the step, the final value at
       the end of a 60 us hold; the planted layout fault sicore_slow_track (tests/faults/sicore_slow_track.patch
       on layout/argic_sicore.tcl, build "make layout") fails track_settle at ss_cold
   * - H5
     - cmp_tb judges common modes that the macro never reaches (1.05 V and 0.45 V against the nodes' 0.69 to
       0.77 V)
     - low
     - vcm from a replica cell at each corner, as dac_tb
     - cmp_tb takes vcm from a replica cell at each corner: rows cmp_decisions and cmp_settle at the real
       node voltages
   * - H6
     - startup_tb reads nets the layout does not label; thd_core's bias fixture uses a W=0.42 L=20 diode in
       the kit bin with Pclm < 0 at ss
     - low
     - probe only labelled nets; the fixture uses the bias's own diode
     - startup_tb probes only labelled nets; thd_core's bias fixture uses argic_bias's own diode

8. Review of the two-core and mismatch work (J1 to J6)
------------------------------------------------------

One reader reviewed the work for the two-core sign-off and for mismatch against the leaf netlists, the
configuration and signoff's rules, with short runs of cmp_tb and trim_tb. The rows named below were judged in
the clean-clone CI at 37c0952, whose figures the README's results give.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - a DAC rotation stepped every clock does not average: about 1 % FS of offset at zero input with an
       even number of units, about 1.5 % gain error where the bitstream shares the rotation's period
     - high
     - one pointer for up decisions and one for down
     - row gain_mc over 10 samples at tt; offset_after_trim at zero input. Each pointer steps only on its own
       decisions, so every unit serves once in five of them whatever the bitstream's period; a sampled loop
       run at 0.15 uA (period 5) is not built and stands in signoff/pending
   * - J2
     - the model-moving circuit fault stops working once the DAC rotates: a unit 15 % weak moves the mean by
       0.12 %, inside dac_weight_tt
     - low
     - re-aim the fault at a slip that every rotation state shares; the rotation-stop fault a second one
     - planted faults fbdac_cascode_gate (cascode gate on VDD, +2.12 % at tt on nominal devices, the model's
       DAC deck +2.23 %) and fbdac_rotation_stop (7 of 10 samples outside), both failing dac_weight
   * - J3
     - a row with samples and no corners key is judged at tt alone, so dac_weight would lose ss_cold and
       ff_hot
     - medium
     - every sampled row wanted at every corner names corners = ["tt", "ss_cold", "ff_hot"]
     - signoff/argic.toml: dac_weight, trim_dnl, trim_zero and cmp_offset_na name samples = 10 and the three
       corners; signoff's table lists them at each
   * - J4
     - loop and model cannot become one bench (the locked rows name both); track_settle's planted slip in
       the schematic could not reach a bench
     - medium
     - keep two benches and cut the cost of a clock; plant the slow cell in layout/argic_sicore.tcl
     - loop and model stay two benches (the locked rows name both); the README's CPU table; the planted
       layout fault sicore_slow_track fails track_settle at ss_cold, as for H4
   * - J5
     - the mismatch work adds 40 to 55 % of devices to every macro deck, which the CPU budget did not count
     - medium
     - the rotation's logic with the fewest switching devices, stepped in a gap; points and CPU-s a clock
       measured with the new circuits before samples are added
     - the loop bench's "# cost:" line with the new circuits and the README's CPU table; CI above 220
       CPU-minutes stands in signoff/pending (ci-cpu)
   * - J6
     - the loop's gain over mismatch is judged by no row: -4.1 to +0.6 % in 9 samples at tt, -5.1 nA at
       +0.125 uA, 2.1 % FS against ratio_tt's 1.5 %
     - high
     - H1's fix, judged on the loop
     - row gain_mc: the offset bench's 64-clock gain window at +0.125 uA after trim against the IREF pin's
       own current, 10 samples at tt
