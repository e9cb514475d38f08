ARGIC thd bench: one memory cell of the core as a track-and-hold
* Cell A+ of argic_sicore tracks the input on phase 1 and holds on phase 2, when its output current
* flows through the ammeter VAM into cell B+, which tracks it (the load: "a cell in track").
* Input: 0.25 uA at 1.024 kHz (no DC) from a current source with 10 GOhm and 100 fF across it, steered by
* argic_steer into A+'s node NAP on phase 1 and into a dump (a 0.7 V source, standing for the other
* node) on phase 2. A+ carries J + i = 1 uA + 0.25 uA sin: i/Idc = 0.25.
* Clocks from argic_clkgen (CLK 32.768 kHz, 5 ns edges, through 1 kOhm), bias from argic_bias (1 uA IREF from a PMOS mirror).
* Cell A- gets the same input inverted and B- is its load, so the pair is driven differentially and the
* common-mode feedforward (taps on the A gates) sits at zero as it does in the integrator; driven on
* one side only, the idle pair takes the whole feedforward and the B nodes carry microamps of CM current.
* Written for the post: thd.dat (time, ammeter current,
* P2A); benches/thd_post.py takes one held sample at the end of each phase 2 and extracts the harmonics
* (argic.thd) over 4 whole signal periods (128 samples) after one period of settling.
* Gear integration: with the trapezoidal rule the ammeter current rang by +-1.5 uA from sample to sample.
* reltol 1e-4: at the default 1e-3 the clock generator's RSTI fell for 1 ns on a CLK edge (ff, 85 C, 1.98 V)
* and P2A pulsed twice in one clock (THD -29.5 dBc); 1e-4 and 1e-5 agree (-56.6 dBc), as in the macro decks.
.param tclk=30.517578125u fsig=1024 isig=0.25u
VDD vdd 0 {vdd}
VBENCH vb 0 {vdd}
* reference: 1.0 uA from a PMOS mirror on the bench supply (compliance up to VBENCH)
IREFS irs 0 1u
XIRD irs irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF iref 0 50f
VCLK clks 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
RCLK clks clk 1k
VRST rsts 0 pwl(0 0 {1.5*tclk+2u} 0 {1.5*tclk+2.005u} {vdd})
RRST rsts rstn 1k
XB iref vbp vbpc vbnc vdd 0 argic_bias
XCK clk rstn p1 p1b p1a p1ab p2 p2b p2a p2ab rsti vdd 0 argic_clkgen
XC nap nbp nan nbn p1a p1ab p2a p2ab p2 p2b vbp vbpc iref vbnc vdd 0 argic_sicore
* input: sine current into the steering block, which sends it to NAP on phase 1 and the dump on phase 2
IIN 0 iin sin(0 {isig} {fsig} {3*tclk})
RIIN iin 0 10G
CIIN iin 0 100f
XS iin nap dump p1 p1b p2 p2b vdd 0 argic_steer
VDUMP dump 0 0.7
IINM 0 iinm sin(0 {-isig} {fsig} {3*tclk})
RIINM iinm 0 10G
CIINM iinm 0 100f
XSM iinm nan dumpm p1 p1b p2 p2b vdd 0 argic_steer
VDUMPM dumpm 0 0.7
* phase 2: A+'s node joins B+'s through a kit CMOS switch (W=1 L=0.15), via the ammeter VAM
VAM nap nam 0
XTN nam p2 nbp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP nam p2b nbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTNM nan p2 nbn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPM nan p2b nbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reltol 1e-4: at the default 1e-3 the clock generator gave an extra P2A pulse at ff_hot (THD -27 dBc)
.options klu method=gear reltol=1e-4
.save i(VAM) v(p2a)
.tran 1u {3*tclk + 5*32*tclk}
.control
run
wrdata thd.dat i(VAM) v(p2a)
echo "thd_run_end = 1"
.endc
.end
