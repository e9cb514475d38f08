# ARGIC corner notes

These notes close the corners of the macro's analog blocks: the start-up of the bias, the stability of a
memory cell's tracking loop, and one run of each block's shortest bench at the crossings of process,
supply and temperature that the specification's ranges allow. Every figure here comes from the schematic
(ngspice-45, sky130A); nothing was extracted.

## 1. Bias start-up

argic_bias is a cascode mirror fed by IREF. Every branch is driven from the IREF pin, so a reference that
can lift the pin starts it. Two devices make this hold for any reference. XSU, a diode from the pin into
VBNC, lifts VBNC and so the IREF diode's cascode whenever the pin stands a threshold above it. In
operation the pin sits 0.24 to 0.29 V below VBNC, and XSU then carries 29 fA at ff_hot. XCL, an off
PMOS, clamps the pin at about VDD + 0.6 V and carries under 1 fA in operation. The weak diode that sets
VBNC is two W=0.42 L=10 NMOS in series (section 4.1).

The bench benches/startup_tb.sp loads the bias with the whole macro (argic_top, held in reset with CLK
low). It solves the operating point with no ramp first. It then ramps VDD (through 1 Ohm), the bench
supply and the reference together from 0.4 V to {vdd} in 10 us. IREF comes from the benches' PMOS
mirror on the ramped bench supply. A second bias on its own supply is fed the review's ideal 1 uA with
1 GOhm across it, whose compliance reaches far above the supply. Settling times count from the start of
the ramp and end when VBNC, VBP and VBPC stay within 1 % of their values at 300 us.

The table below gives the nominal figures at each locked corner, with the range over 10 mismatch samples
(seeds 1 to 10) in parentheses. Runs: `signoff sim signoff/argic.toml startup_tb --corner C --samples 10`
on an export of commit e43eb98 (schematic).

| corner | settle_max_us | vbnc_v | vbp_v | vbpc_v | iref_v | op_dev_pct | op_vbnc_ideal (V) | bias_idd_ua | mem_drain_min_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.80 (10.75 to 10.82) | 0.897 (0.886 to 0.919) | 0.698 | 0.495 | 0.618 | 8e-5 | 0.898 (0.887 to 0.908) | 0.770 (0.757 to 0.778) | 0.282 |
| ss_cold | 11.08 (11.06 to 11.09) | 0.937 (0.925 to 0.960) | 0.408 | 0.243 | 0.676 | 1.2e-4 | 0.937 (0.926 to 0.948) | 0.763 (0.747 to 0.772) | 0.258 |
| ff_hot | 10.99 (10.93 to 11.01) | 0.858 (0.847 to 0.879) | 0.977 | 0.757 | 0.569 | 3e-5 | 0.858 (0.847 to 0.868) | 0.776 (0.764 to 0.784) | 0.297 |

The bias follows the ramp, so it settles within about 1 us of the ramp's end. op_dev_pct is the largest
difference between the operating point and the settled ramp over the three nets and the ideal-fed copy's
VBNC: the state that ngspice finds first is the working state at every corner and sample. The rows
startup_settle (20 us), startup_vbnc_min and _max (0.8 to 1.1 V), startup_op (1 %), startup_op_ideal
(0.8 V) and bias_idd (0.8 uA) hold these figures in signoff/argic.toml.

Rows that read the bias were rerun after the change (`signoff sim` on an export of commit 252c5be,
schematic): idd at tt 7.02 uA and at ss_cold 6.86 uA, with no spurious BS change in either run
(40 clocks through the clock edges); trim_tb DNL 0.172 / 0.134 LSB and half-LSB sink 0.516 / 0.554 LSB
at ss_cold / ff_hot; cm_tb 0.053 / 0.035 uA at ss_cold / ff_hot. The loop bench was not rerun.

The review's failing case was the macro's operating point at ss, 27 C, 1.8 V, fed the ideal 1 uA with
1 GOhm. It was rerun with the loop deck of benches/macro_bench.py (its decimator included) in scratch
runs (/tmp/w_f6/loop, `ngspice -b` under signoff's .spiceinit, schematic). The next table gives the
IREF pin and VBNC for seeds 1 to 8.

| seed | before: IREF pin (V) | before: VBNC (V) | after: IREF pin (V) | after: VBNC (V) |
|---|---|---|---|---|
| 1 | 0.636 | 0.910 | 0.636 | 0.927 |
| 2 | 974.4 | 0.0375 | 0.636 | 0.945 |
| 3 | 0.636 | 0.919 | 0.636 | 0.935 |
| 4 | 973.1 | 0.0375 | 0.636 | 0.953 |
| 5 | 978.4 | 0.0375 | 0.636 | 0.945 |
| 6 | 0.636 | 0.915 | 0.636 | 0.932 |
| 7 | 975.5 | 0.0375 | 0.637 | 0.949 |
| 8 | 978.7 | 0.0375 | 0.636 | 0.952 |

"Before" is the bias of commit d7c7aba and "after" that of e43eb98, both with the rest of the macro at
e43eb98 (decks hb_s*.sp and ha_s*.sp); the IREF pin and VBNC came out the same to four digits with the
worktree's uncommitted copy of argic_sicore.spice.

Before the fix the startup_tb bench itself did not show the false state (ss_cold, seeds 1 and 2: VBNC
0.925 and 0.934 V, settled in 11.06 and 11.08 us), because its macro is fed by the PMOS mirror and the
ideal-fed copy is the bias alone. The false state needs the macro's loads on VBNC and a pin free to rise.

## 2. Tracking loop of a memory cell

A cell tracks through its closed gate switch: the node integrates the difference between J, the input and
the memory NMOS's current, and the gate follows the node through the switch onto 2 pF. The loop has two
poles, the node's (tens of fF) and the gate's (switch resistance times 2 pF), so its damping falls as the
switch resistance rises. benches/track_tb.sp holds cell A+ of argic_sicore tracking (P1A high, input
steered by argic_steer on phase 1, 30 fF of wire on the node) and steps the input through a real source
by +0.25 uA and, 40 us later, by -0.25 uA. The cell's current is read through a bench copy of the memory
NMOS on the A+ gate.

The table below gives the step response at each locked corner. Runs: `signoff sim signoff/argic.toml
track_tb --corner C` on an export of commit e43eb98 (schematic).

| corner | step + (uA) | overshoot + (%) | settle + (us) | step - (uA) | overshoot - (%) | settle - (us) |
|---|---|---|---|---|---|---|
| tt | 0.2524 | 0 | 1.35 | 0.2513 | 4e-5 | 1.65 |
| ss_cold | 0.2525 | 0 | 1.48 | 0.2516 | 0 | 1.45 |
| ff_hot | 0.2523 | 0 | 1.48 | 0.2509 | 4e-5 | 1.79 |

Settling is to 0.1 % of the step. The response is first order, with a time constant of about 0.2 us
(C/gm). The rows track_overshoot (10 %) and track_settle (15 us, one phase) hold it.

## 3. Crossings

signoff runs only the locked corners, so each block's shortest bench was run once outside it. For each
bench the run deck of a `signoff sim signoff/argic.toml BENCH --corner tt` run (run.sp and cells.spice
from its tt folder) was copied to /tmp/w_cross, its fet, corner and res/cap includes were switched, and
its .temp and vdd were changed. The copies ran under signoff's .spiceinit (ngspice's hsa mode, one
thread), and each log was checked for "Doing analysis at TEMP" at the crossing's temperature. The thd
copies were then read by benches/thd_post.py. The crossings are listed in the next table.

| crossing | devices | temperature | supply | res/cap |
|---|---|---|---|---|
| ss_m40_1v98 | ss | -40 C | 1.98 V | high |
| ff_85_1v62 | ff | 85 C | 1.62 V | low |
| fs_85_1v62 | fs | 85 C | 1.62 V | low |
| sf_85_1v62 | sf | 85 C | 1.62 V | low |
| ss_m40_1v62_rclow | ss | -40 C | 1.62 V | low (passives against slow devices) |
| ff_85_1v98_rchigh | ff | 85 C | 1.98 V | high (passives against fast devices) |

The decks of the benches that hold argic_sicore (thd, ret_tb, cm_tb, startup_tb, track_tb) come from
an export of commit e43eb98. Those of clkgen_tb, cmp_tb, trim_tb and sw_tb hold no argic_sicore and
come from the worktree at the same commit. Every run completed with no ngspice error. The table below
gives the figures that the project's rows judge, and the state against those rows' limits (section 4
for each miss). All figures are from the schematic.

| bench | crossing | figures | state |
|---|---|---|---|
| clkgen_tb | ss_m40_1v98 | gap12 11.87 ns, gap21 11.86 ns, adv1 9.52 ns, adv2 9.52 ns, rst_ok 1, idd 0.040 uA | met |
| clkgen_tb | ff_85_1v62 | gap12 19.60 ns, gap21 19.58 ns, adv1 12.99 ns, adv2 12.99 ns, rst_ok 1, idd 0.046 uA | met |
| clkgen_tb | fs_85_1v62 | gap12 23.05 ns, gap21 23.03 ns, adv1 14.49 ns, adv2 14.49 ns, rst_ok 1, idd 0.047 uA | met |
| clkgen_tb | sf_85_1v62 | gap12 23.03 ns, gap21 23.01 ns, adv1 15.68 ns, adv2 15.68 ns, rst_ok 1, idd 0.035 uA | met |
| clkgen_tb | ss_m40_1v62_rclow | gap12 25.66 ns, gap21 25.64 ns, adv1 14.34 ns, adv2 14.33 ns, rst_ok 1, idd 0.031 uA | met |
| clkgen_tb | ff_85_1v98_rchigh | gap12 12.40 ns, gap21 12.40 ns, adv1 10.24 ns, adv2 10.23 ns, rst_ok 1, idd 0.068 uA | met |
| cmp_tb | ss_m40_1v98 | as run (common mode 0.45 V): dec_ok 10, tdec 5922 ns; at 1.05 V: dec_ok 0, tdec 4.50 ns; at 0.77 V: dec_ok 0, tdec 6.37 ns; rst_ok 1, idd 0.005 uA | bench miss (4.3), block met |
| cmp_tb | ff_85_1v62 | as run (1.05 V): dec_ok 0, tdec 5.07 ns; at 0.45 V: dec_ok 0, tdec 60.9 ns; at 0.68 V: dec_ok 0, tdec 6.43 ns; rst_ok 1, idd 0.005 uA | met |
| cmp_tb | fs_85_1v62 | as run (1.05 V): dec_ok 0, tdec 5.53 ns; at 0.70 V: 0, 7.76 ns; at 0.73 V: 0, 6.92 ns; rst_ok 1, idd 0.005 uA | met |
| cmp_tb | sf_85_1v62 | as run (1.05 V): dec_ok 0, tdec 6.32 ns; at 0.70 V: 0, 7.14 ns; at 0.68 V: 0, 7.38 ns; rst_ok 1, idd 0.005 uA | met |
| cmp_tb | ss_m40_1v62_rclow | as run (1.05 V): dec_ok 0, tdec 8.26 ns; at 0.77 V: 0, 9.41 ns; rst_ok 1, idd 0.005 uA | met |
| cmp_tb | ff_85_1v98_rchigh | as run (0.45 V): dec_ok 0, tdec 73.3 ns; at 0.69 V: 0, 5.02 ns; rst_ok 1, idd 0.008 uA | met |
| trim_tb | ss_m40_1v98 | DNL 0.171 LSB, half-LSB sink 0.516 LSB | met |
| trim_tb | ff_85_1v62 | DNL 0.134 LSB, half-LSB sink 0.554 LSB | met |
| trim_tb | fs_85_1v62 | DNL 0.473 LSB, half-LSB sink 0.596 LSB | met, DNL within 0.03 LSB of its limit |
| trim_tb | sf_85_1v62 | DNL 0.437 LSB, half-LSB sink 0.496 LSB | met |
| trim_tb | ss_m40_1v62_rclow | DNL 0.172 LSB, half-LSB sink 0.516 LSB | met |
| trim_tb | ff_85_1v98_rchigh | DNL 0.134 LSB, half-LSB sink 0.554 LSB | met |
| sw_tb | ss_m40_1v98 | Ron max 1.72 kOhm, at the node 0.64 kOhm, tau 0.177 us | met |
| sw_tb | ff_85_1v62 | Ron max 3.51 kOhm, at the node 1.19 kOhm, tau 0.227 us | met |
| sw_tb | fs_85_1v62 | Ron max 4.17 kOhm, at the node 2.09 kOhm, tau 0.232 us | met |
| sw_tb | sf_85_1v62 | Ron max 4.68 kOhm, at the node 1.21 kOhm, tau 0.229 us | met |
| sw_tb | ss_m40_1v62_rclow | Ron max 34.6 kOhm, at the node 3.94 kOhm, tau 0.184 us | met |
| sw_tb | ff_85_1v98_rchigh | Ron max 0.98 kOhm, at the node 0.58 kOhm, tau 0.226 us | met |
| ret_tb | ss_m40_1v98 | rho 0.98815 | missed (4.4) |
| ret_tb | ff_85_1v62 | rho 0.98569 | missed (4.4) |
| ret_tb | fs_85_1v62 | rho 0.98337 | missed (4.4) |
| ret_tb | sf_85_1v62 | rho 0.98604 | missed (4.4) |
| ret_tb | ss_m40_1v62_rclow | rho 0.98845 | missed (4.4) |
| ret_tb | ff_85_1v98_rchigh | rho 0.98550 | missed (4.4) |
| thd | ss_m40_1v98 | THD -67.9 dBc | met |
| thd | ff_85_1v62 | THD -66.0 dBc | met |
| thd | fs_85_1v62 | THD -66.3 dBc | met |
| thd | sf_85_1v62 | THD -63.2 dBc | met |
| thd | ss_m40_1v62_rclow | THD -47.8 dBc (HD2 -48.6) | missed (4.4) |
| thd | ff_85_1v98_rchigh | THD -66.6 dBc | met |
| cm_tb | ss_m40_1v98 | common mode after 8 clocks 0.052 uA | met |
| cm_tb | ff_85_1v62 | 0.035 uA | met |
| cm_tb | fs_85_1v62 | 0.043 uA | met |
| cm_tb | sf_85_1v62 | 0.038 uA | met |
| cm_tb | ss_m40_1v62_rclow | 0.053 uA | met |
| cm_tb | ff_85_1v98_rchigh | 0.035 uA | met |
| startup_tb | ss_m40_1v98 | settle 10.56 us, VBNC 0.940 V, op_dev 7e-5 %, ideal-fed VBNC 0.941 V, bias 0.778 uA, memory drain 0.261 V | met |
| startup_tb | ff_85_1v62 | settle 10.96 us, VBNC 0.854 V, op_dev 7e-5 %, ideal-fed VBNC 0.855 V, bias 0.765 uA, memory drain 0.295 V | met |
| startup_tb | fs_85_1v62 | settle 11.01 us, VBNC 0.940 V, op_dev 5e-5 %, ideal-fed VBNC 0.940 V, bias 0.764 uA, memory drain 0.329 V | met |
| startup_tb | sf_85_1v62 | settle 11.24 us, VBNC 0.854 V, op_dev 1.2e-4 %, ideal-fed VBNC 0.854 V, bias 0.763 uA, memory drain 0.303 V | met |
| startup_tb | ss_m40_1v62_rclow | settle 11.08 us, VBNC 0.937 V, op_dev 1.2e-4 %, ideal-fed VBNC 0.937 V, bias 0.763 uA, memory drain 0.258 V | met |
| startup_tb | ff_85_1v98_rchigh | settle 10.99 us, VBNC 0.858 V, op_dev 3e-5 %, ideal-fed VBNC 0.858 V, bias 0.776 uA, memory drain 0.297 V | met |
| track_tb | ss_m40_1v98 | overshoot 8e-5 %, settle 1.44 us | met |
| track_tb | ff_85_1v62 | overshoot 4e-5 %, settle 1.80 us | met |
| track_tb | fs_85_1v62 | overshoot 4e-5 %, settle 1.85 us | met |
| track_tb | sf_85_1v62 | overshoot 4e-5 %, settle 1.79 us | met |
| track_tb | ss_m40_1v62_rclow | overshoot 0 %, settle 1.48 us | met |
| track_tb | ff_85_1v98_rchigh | overshoot 4e-5 %, settle 1.79 us | met |

The summing node of a tracking A cell sits at 0.77 V (ss, -40 C), 0.73 V (fs), and 0.68 to 0.69 V (ff
and sf, 85 C), read from the track_tb copies at 19 us. The cmp_tb reruns at those common modes, and at
the common modes that the bench uses at the locked corners of the same process, are separate copies of
the same deck with only vcm changed.

## 4. Design failures and open items

Each item gives the cause and the fix, or says plainly that it is open.

### 4.1 False bias state (fixed)

The VBNC diode was one W=0.42 L=20 NMOS. That length is the long end of its kit bin (L 8 to 20.2 um), where
the bin's length terms make Pclm negative at ss ("Fatal: Pclm = -0.0043 is not positive" once ngspice's
model check is on; signoff's .spiceinit turns the check off). The device then carried 4.8 uA at
Vgs = 37 mV with a gds of -8 mS, and VBNC sat on that false branch at 0.0375 V with the IREF diode's
cascode off (section 1, 5 of 8 samples). A start-up diode alone did not help: with XSU added and the old
diode, 3 of 4 samples parked at VBNC 0.038 V with the pin at 0.93 V. Fix: the diode is two W=0.42 L=10
in series (W/L 1/48 as before; L=10 to 16 passes the model check at ss in 4 mismatch seeds, L=19 and 20
fail), with XSU and XCL kept so that no reference can park the pin. VBNC rose by 13 mV at tt (0.884 to
0.897 V). docs/design-notes.md keeps the same item under the memory core and bias.

### 4.2 Supply ramp from 0 V (bench)

ngspice finds no initial point for the macro with its supplies below about 0.3 V: the internal drain and
body nodes of the off devices are singular (also with uic, with KLU or Sparse, with gmin 1e-10 and with
rshunt 1e10). startup_tb therefore ramps from 0.4 V, where every device is below threshold at ss and
near it at ff. The fast corners' start from 0.4 V is a little easier than from 0 V.

### 4.3 Kit bins with Pclm < 0 at ss (open)

Every device geometry in cells/ (52) was checked with the model check on, one device per deck, at tt,
ss, ff, sf and fs (scratch /tmp/w_f6/scan). After the fix of 4.1 only the trim DAC's PMOS fail, and only
at ss: the W=1 fingers at L=8 (XPD, XB0 to XB5) and XH (W=1 L=16), Pclm = -0.0088. W=0.84, 1.5 and 2 at
L=8, and W=1 at L=4, pass. The trim DAC meets its rows at ss_cold and at both ss crossings, so nothing has
failed yet, but a false low-voltage branch like that of 4.1 is not excluded for these devices. Not mended
here, because no crossing run fails and the block is not this work's: refingering at W=0.84 or 2 is the
likely fix.

### 4.4 Retention and THD of the memory core (open, not from the bias)

ret_tb misses rho >= 0.9975 at every crossing (0.9834 to 0.9884), and thd misses -50 dBc at
ss_m40_1v62_rclow (-47.8 dBc). The same decks miss at the locked corners too: ret_tb at tt reads 0.98823
and thd at ss_cold -47.78 dBc (`signoff sim` on the export of e43eb98). With the bias of commit d7c7aba
in the same decks (scratch /tmp/w_ret_chk, /tmp/w_thd_chk) they read 0.98817 and -48.04 dBc, so the
bias change is not the cause. Both follow the memory-gate switch with its bodies on the summing node
(commit 4e2ba87), which is being changed separately. A copy of argic_sicore.spice with W=1 switch halves
and bodies on the rails, present uncommitted in this worktree during these runs, gave rho 0.99894 to
0.99943 and THD -61.9 to -81.1 dBc at the same crossings (-56.6 dBc at ff_85_1v98_rchigh with reltol
1e-4). Left open for that change; ret_rho and thd_cell are the rows that will show it.

### 4.5 Comparator bench common mode at ss and 1.98 V (bench, open)

cmp_tb picks its common mode from the supply alone: 1.05 V below 1.7 V (slow and cold), 0.45 V above
1.9 V (fast and hot). At ss, -40 C and 1.98 V it drove the slow input pair at 0.45 V, where that pair is
off: 10 wrong decisions and a 5.9 us decision. The summing node there sits at 0.77 V, and at 0.77 V and
1.05 V every decision is right within 6.4 ns. This is the bench, not the block. The deck sees only vdd,
not the process, so it is left as is; the locked corners are not affected.

### 4.6 THD bench at the default tolerance (mended)

At ff_85_1v98_rchigh, with ngspice's default reltol (1e-3), the clock generator's RSTI fell to 0 V for
about 1 ns on a CLK fall at 4150.39 us with RSTN high. P2A then pulsed twice in one clock, one held
sample was lost, and THD read -29.5 dBc. Reruns of the same deck at reltol 1e-4 and 1e-5 kept RSTI at
1.978 V and gave the same -56.6 dBc, so the event is the solver's (as in the macro decks' comparator
latch), not the circuit's. Mend: benches/thd.sp runs at reltol 1e-4, like the macro decks. At tt the
figure moves from -68.47 to -69.07 dBc and the run from 61 to 151 s. The crossing runs of the table were
made before the mend; their P2A edges were checked, and none had an extra pulse.

### 4.7 Margins

trim_tb's DNL at fs_85_1v62 is 0.473 LSB against 0.5. The bias current is 0.75 to 0.78 uA against its
0.8 uA budget over every corner, sample and crossing.
