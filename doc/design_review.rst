ARGIC design review: cases from a second reading of the plan
=======================================================

Two cases were raised against the plan (architecture.md) and the specification by reading, before
simulation. Each is kept here in short, with what the design now does and the test or run that shows it.

1. The half-LSB trim cell had the wrong sign
--------------------------------------------

The plan's trim DAC *added* 1 nA (half an LSB) while FBEN is low. The search sets each bit from the MSB and
clears it when BS reads 1 (drift positive) after 16 open-loop clocks, so it finds the largest code whose
open-loop total is not above zero. With a +1 nA source in that total, the residue left with FBEN high is
-3/2 to -1/2 LSB (-3 to -1 nA), not within +-1/2 LSB: up to 1.2 % FS of offset instead of 0.4 %.

Held. The cell is a half-LSB *sink* while FBEN is low (cells/argic_trimdac.spice), so the search leaves a
residue within +-1/2 LSB. Shown by:

- trim_tb (benches/trim_tb.sp): trim_half_sink_lsb = +0.54 at tt (+0.52 ss_cold, +0.55 ff_hot); the first
  cut leaked at ff_hot through its park device and read -0.17 there (doc/design-notes.md);
- tests/test_trim.py: the search on a simulated device with the sink, nulls at 31.4 and 31.6 (both
  orders), codes 0 and 63;
- the loop and offset benches, which run the search on the transistor-level macro.

2. Nothing made the loop and THD rows use the extracted core
------------------------------------------------------------

ratio_corners and thd_cell are required with the integrator extracted, but a configuration of kind
"models" simulates whatever netlist a bench names, and the leaf schematics print the same figure names.
A layout coupling (0.3 fF from a clock line onto a 2 pF memory gate is a 0.27 mV step, above the 0.25 mV
budget) would pass DRC and LVS and never reach those rows.

Held; not built yet. The core has no layout. The rule is written into the configuration and the pending
list: once layout/argic_sicore.tcl exists, argic_sicore gets its `layout` key and a configuration of kind
analog, the loop and thd benches load argic_sicore as extracted from that layout in the same CI run,
print the netlist's source, and fail when it is missing or older than the layout. Until then signoff
marks ratio_corners and thd_cell as held on the schematic (their "/schematic" items), and both stand in
signoff/pending.
