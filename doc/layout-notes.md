# ARGIC memory core layout notes

Design failures met while drawing argic_sicore, each with its cause and fix. The layout is built by
layout/argic_sicore.tcl (`make layout`) and signed off by signoff/argic_sicore.toml.


## 1. Build script

- The first placement drew every row from x = 0 and then moved each row to the centre with `select area` and
  `move`. The paint moved and the generated device instances did not, so every stub landed beside its device.
  Each row is now measured once (placed and deleted) and then placed at its centred position.
- The measuring pass also painted the metal1 bars that join the gate pads, which were left behind at the
  measuring position (DRC: 14 metal1 area and 9 spacing errors). The bars are painted only when a row is
  placed for good.
- `save build/layout/NAME.mag` renames the cell to its path, and the GDS then held cells named
  "build/layout/...". The script sets the cell's file path (`cellname filepath`) and saves without an argument.
- The generators' own ring (guard 1) puts a tap and metal1 around each device, which blocks straight stubs.
  Devices are drawn with guard 0 and the rings and tap rungs are drawn by the kit's `subconn_guard_draw` and
  `nwell_draw`.


## 2. DRC

- LU.2 and LU.3 (every diffusion within 15 um of a tap): the rings alone left the middle of the 100 um rows
  too far. A tap rung in li crosses each ring between every two rows and joins the ring at both sides.
- metal1 enclosure of mcon (m1.4, m1.5) at contacts on a ring: a 0.17 um contact needs 0.06 um of metal1 on two
  adjacent sides. Every such contact gets a 0.29 um metal1 pad.
- The switch short-channel devices have their two diffusion strips 0.44 um apart. A 0.26 um stub (the via1
  width) on each strip leaves 0.18 um, so stubs are exactly the via width and never wider.


## 3. Extraction and THD

- thd_core at ss_cold fell from -71.7 dBc (schematic) to -41.5 dBc on the first extraction. The memory-gate
  tracks ran side by side over the full 100 um rows in four channels and the gate trunks lay 0.8 um apart:
  gap to gbn and gap to gan were 33 fF each, so a tracking B gate moved the held A gate by 1.6% of its own
  step. A grounded shield (metal2 track or metal1 column tied to VSS) now lies on each side of every memory
  gate and summing node track and trunk. Coupling fell to under 1 fF and thd_core at ss_cold to -56.5 dBc.
- The remaining HD2 came from 1.2 to 2.3 fF between each summing node and its own memory gate, from the
  switch's two strips running down together to their tracks. With those four capacitors taken out of the
  netlist, HD2 went from -57.5 to -70.8 dBc; with every coupling capacitor out, the netlist gave the
  schematic's -71.8 dBc. The summing-node strip of every short switch now leaves sideways by 0.8 um before
  it turns down, and rows with switches are spaced 2.4 um.
- With those four out, HD3 (-61.7 dBc) came from gate-to-gate coupling between cells (0.4 to 1.0 fF for each
  pair): with the couplings among the eight gate and node nets taken out it went to -74 dBc.
