# ARGIC memory core layout notes

The memory core argic_sicore is drawn by layout/argic_sicore.tcl (`make layout`), a Magic script that places
the kit's nfet_01v8 and pfet_01v8 generators in rows and routes them on two metals. It is signed off by
signoff/argic_sicore.toml (DRC in the kit's KLayout deck and Magic's full rules, LVS with netgen, extracted
THD). The plot is doc/argic_sicore_layout.png (`make layout-png`). Design failures met on the way follow
the description, each with its cause and fix.


## 1. Floor plan

The cell is 148.6 x 207.3 um. Rows run bottom to top as listed in the following table.

| Row | Devices | Placement |
|---|---|---|
| 1, 2 | memory NMOS, two W=2 L=16 units a cell | A+ B- B+ A- / A- B+ B- A+, a dummy at each end |
| 3, 4 | gate capacitors, two W=8 L=15 units a cell | same centroid and dummies |
| 5 | replica memory diode, common-mode taps | RM1 TAPP TAPN RM2 |
| 6 | common-mode sinks | CMSP1 CMSN1 CMSN2 CMSP2 |
| 7 | NMOS cascodes, replica cascode, common-mode output switches | |
| 8 | memory-gate switches, NMOS halves with their dummies | dummy beside its switch, cells 3.4 um apart |
| 9 | memory-gate switches, PMOS halves with their dummies | as row 8 |
| 10 | J cascodes, common-mode cascodes and switches | |
| 11 | common-mode diode and mirrors, replica J | |
| 12, 13 | J PMOS, two W=4 L=4 nf=2 units a cell | same centroid as rows 1 and 2, dummies at the ends |

Dummies have gate, drain and source on their rail (VSS or VDD), so LVS drops them. Rows 1 to 8 sit in a
substrate ring on VSS and rows 9 to 13 in one n-well with its ring on VDD. Between every two rows a tap rung
crosses the ring, so every diffusion lies within the 15 um latch-up distance of a tap.


## 2. Routing

Each gate leaves its device upward and each diffusion strip downward, as a metal1 stub, to a metal2 track in
the channel between two rows. The summing-node strip of a short switch steps 1.4 um aside and goes upward
instead, away from the switch's gate-side strip; a net has one track in each channel that it reaches. Nets that reach more than
one channel meet on a vertical metal1 trunk at the left. VSS runs on the substrate ring's left side and VDD on
the n-well ring's right side, with contacts along the ring. A grounded shield track lies on each side of every
memory-gate (gap, gbp, gan, gbn) and summing-node (NAP, NBP, NAN, NBN) track, and a grounded column on each side
of their trunks. Every port is labelled on metal in the top cell, as are gap, gbp, gan, gbn and VCMR. VBN is
unused inside the core and has a labelled metal2 pad of its own.


## 3. Results

The following table gives the last `signoff run signoff/argic_sicore.toml`, extracted core, capacitance only.
thd_core comes from benches/thd_core.sp, which drives the drawn core alone (section 7).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | zero errors |
| LVS, netgen | match, 81 devices, dummies dropped |
| Extracted wiring | about 2.5 pF in all; 131 to 148 fF on each memory gate, 48 fF on NAP |
| thd_core, tt | -76.9 dBc |
| thd_core, ss_cold | -63.1 dBc (schematic -71.6) |
| thd_core, ff_hot | -57.6 dBc |
| faults, sicore_mmap2_gate | caught by lvs (section 8) |

thd_core is limited to -50 dBc and is met at every corner on the extracted core.

## 4. Build script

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


## 5. DRC

- LU.2 and LU.3 (every diffusion within 15 um of a tap): the rings alone left the middle of the 100 um rows
  too far. A tap rung in li crosses each ring between every two rows and joins the ring at both sides.
- metal1 enclosure of mcon (m1.4, m1.5) at contacts on a ring: a 0.17 um contact needs 0.06 um of metal1 on two
  adjacent sides. Every such contact gets a 0.29 um metal1 pad.
- The switch short-channel devices have their two diffusion strips 0.44 um apart. A 0.26 um stub (the via1
  width) on each strip leaves 0.18 um, so stubs are exactly the via width and never wider.


## 6. Extraction and THD

- thd_core at ss_cold fell from -71.7 dBc (schematic) to -41.5 dBc on the first extraction. The memory-gate
  tracks ran side by side over the full 100 um rows in four channels and the gate trunks lay 0.8 um apart:
  gap to gbn and gap to gan were 33 fF each, so a tracking B gate moved the held A gate by 1.6% of its own
  step. A grounded shield (metal2 track or metal1 column tied to VSS) now lies on each side of every memory
  gate and summing node track and trunk. Coupling fell to under 1 fF and thd_core at ss_cold to -56.5 dBc.
- The remaining HD2 came from 1.2 to 2.3 fF between each summing node and its own memory gate, from the
  switch's two strips running down together to their tracks. With those four capacitors taken out of the
  netlist, HD2 went from -57.5 to -70.8 dBc; with every coupling capacitor out, the netlist gave the
  schematic's -71.8 dBc. The summing-node strip of every short switch now leaves sideways by 1.4 um at the
  strip's foot before it turns down, and rows with switches are spaced 3.4 um. NAP to gap fell to 0.74 fF and
  thd_core at ss_cold rose to -61.7 dBc (HD2 -62.0, HD3 -73.4).
- The jogged stub still ran down 1.4 um beside the gate-side stub to tracks 5 um below. It now goes up to the
  channel above, where the next row's summing-node strips also land: NAP to gap fell to 0.50 fF and thd_core
  at ss_cold to -63.1 dBc. Of the 0.50 fF, about 0.17 fF in each switch is the generator's own strips (Magic
  on one W=1 L=0.15 device), which no routing removes.
- With those four out, HD3 (-61.7 dBc) had come from gate-to-gate coupling between cells (0.4 to 1.0 fF for each
  pair): with the couplings among the eight gate and node nets taken out it went to -74 dBc. Spacing the
  switch rows (above) also took HD3 to -73 dBc.
- ff_hot: the extracted core gives -57.5 dBc, and the same netlist with every parasitic capacitor removed gave
  -27.4 dBc, as did the schematic without its former wire-load estimates (-27.2 dBc). In that run
  argic_clkgen gave one extra P2A pulse at 2.289 ms (163 phase-2 ends against 162), which shifts
  thd_post's samples. The thd bench runs at ngspice's default reltol (1e-3); at reltol 1e-4 the same netlist
  gave -56.8 dBc with no extra pulse, so this is the simulator and not the circuit. The bench is left as it
  is here; the figures above are at its own settings.


## 7. Core-only THD bench

benches/thd_core.sp measures what benches/thd.sp measures (cell A+ as a track-and-hold into B+ in track,
0.25 uA at 1.024 kHz on 1 uA, held at 32.768 kHz, post benches/thd_post.py), but argic_sicore is its only
block, so signoff judges thd_core on the extracted core. benches/thd.sp stays in signoff/argic.toml with the
macro's own bias, clock generator and steering. The fixtures are made of kit devices and sources:

- Bias: argic_bias's branches copied as bench devices on the bench supply, fed 1.0 uA from the same PMOS
  mirror as benches/thd.sp's IREF, with the same decoupling.
- Clocks: eight pulse sources through 1 kOhm with 5 ns edges, at argic_clkgen's tt edge times (below). The
  same times serve every corner; the generator's gaps are 25.7 ns at ss_cold and 12.4 ns at ff_hot.
- Steering: argic_steer's four CMOS switches (W=1 L=0.15) on each input, with its 20 fF input load.

The following table gives the bias nets of the fixture (the bench's own figures vbp_v to vbn_v) and those
of argic_bias fed the same way (an operating point of argic_bias alone), in volts.

| Corner | VBP fixture / argic_bias | VBPC | VBNC | VBN |
|---|---|---|---|---|
| tt | 0.69797 / 0.69797 | 0.49436 / 0.49436 | 0.88378 / 0.88378 | 0.61826 / 0.61826 |
| ss_cold | 0.40805 / 0.40805 | 0.24264 / 0.24264 | 0.92035 / 0.92035 | 0.67607 / 0.67607 |
| ff_hot | 0.97738 / 0.97738 | 0.75699 / 0.75699 | 0.84431 / 0.84431 | 0.56893 / 0.56893 |

They agree to the five digits printed, as the fixture is the same circuit on the same supply.

The following table gives the clock edges, 50% to 50%, after the CLK edge that starts them: argic_clkgen
at tt with 30 fF loads (CLK as in benches/thd.sp) against the fixture's sources.

| Edge | argic_clkgen, tt | Fixture |
|---|---|---|
| advanced phase falls (P2A after CLK rise / P1A after CLK fall) | 2.2 / 2.7 ns | 2.5 ns |
| late phase falls (P2 / P1) | 13.6 / 14.1 ns | 13.9 ns |
| other advanced phase rises (P1A / P2A) | 14.9 / 15.5 ns | 15.2 ns |
| other late phase rises (P1 / P2) | 29.7 / 30.3 ns | 30.0 ns |
| complements | 0.2 to 0.3 ns later | same instant |

So the gap between late phases is 16.1 ns and the advanced phases fall 11.4 ns ahead of the late ones.
Reset ends at the CLK fall at 2 tclk as in benches/thd.sp: before it P1A and P2A are high and P1, P2 low.
P2A starts its pulses one clock early, so the post's samples fall at the same clocks in both benches.

The following table compares the two benches on the same extracted core (signoff sim, reltol 1e-4, gear).

| Corner | thd_core.sp THD / HD2 / HD3 (dBc) | thd.sp THD / HD2 / HD3 (dBc) |
|---|---|---|
| tt | -76.95 / -81.29 / -80.93 | -77.03 / -79.91 / -81.88 |
| ss_cold | -63.06 / -63.54 / -73.51 | -63.16 / -63.65 / -73.53 |
| ff_hot | -57.59 / -57.81 / -80.66 | -57.59 / -57.79 / -90.10 |

THD agrees within 0.1 dB at every corner: the distortion is the core's (HD2 from the summing-node to
memory-gate coupling, section 6), not that of the bias, clocks or steering. The harmonics near -80 dBc
differ by up to 1.4 dB at tt, and HD3 at ff_hot by 9 dB, where it lies 23 to 32 dB under HD2 and adds
nothing to THD.


## 8. Planted layout fault

tests/faults/sicore_mmap2_gate.patch (a [[fault]] in signoff/argic_sicore.toml, rebuilt by `make layout`)
gives unit MMAP2 of the second memory row the gate net of its neighbour MMBN2, a copy slip in the common
centroid row: A+'s second memory unit then sits on B-'s gate gbn. On the patched copy lvs fails (netgen:
36 nfet_01v8 in the layout against 35 in the schematic, parallel ones merged, and unmatched nets), so the
faults check passes; the whole run took 2 min 33 s on one core (DRC 56 s, spec 146 s, faults 6 s).
