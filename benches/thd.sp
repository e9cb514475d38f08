ARGIC thd bench: one memory cell of the core as a track-and-hold
* ------------------------------------------------------------------------------------------------
* thd.sp   memory-cell THD, cell A+ into a tracking cell
* ------------------------------------------------------------------------------------------------
* A- gets the same input inverted with B- as its load, so the common-mode feedforward sits at zero as in
* the integrator. Driven on one side only, the B nodes carried microamps of common-mode current.
* Gear integration, because the trapezoidal rule rang the ammeter current by +-1.5 uA.

* ---- supplies and reference --------------------------------------------------------------------
.param tclk=30.517578125u fsig=1024 isig=0.25u
VDD    vdd  0 {vdd}
VBENCH vb   0 {vdd}
* 1.0 uA from a PMOS mirror on the bench supply
IREFS  irs  0 1u
XIRD   irs  irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO   iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF  iref 0 50f

* ---- clocks, bias and core ---------------------------------------------------------------------
VCLK clks 0    pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
RCLK clks clk  1k
VRST rsts 0    pwl(0 0 {1.5*tclk+2u} 0 {1.5*tclk+2.005u} {vdd})
RRST rsts rstn 1k
* rotation held at R2R1R0 = 111 (unit 2), its DAC unit drawn from the bench supply
XB   iref vbp  vbpc vbnc vb   vdd vdd vdd 0 0 0 vdd 0    argic_bias
XCK  clk  rstn p1   p1b  p1a p1ab p2  p2b  p2a p2ab rsti vdd  0    argic_clkgen
XC   nap  nbp  nan  nbn  p1a p1ab p2a p2ab p2  p2b  vbp  vbpc iref vbnc vdd 0 argic_sicore

* ---- input -------------------------------------------------------------------------------------
* sine into NAP on phase 1, the dump on phase 2
IIN    0     iin sin(0 {isig} {fsig} {3*tclk})
RIIN   iin   0   10G
CIIN   iin   0   100f
XS     iin   nap dump  p1 p1b p2 p2b vdd 0 argic_steer
VDUMP  dump  0   0.7
IINM   0     iinm sin(0 {-isig} {fsig} {3*tclk})
RIINM  iinm  0   10G
CIINM  iinm  0   100f
XSM    iinm  nan dumpm p1 p1b p2 p2b vdd 0 argic_steer
VDUMPM dumpm 0   0.7

* ---- load --------------------------------------------------------------------------------------
* A+ into B+ on phase 2 through the ammeter VAM
VAM  nap nam 0
XTN  nam p2  nbp 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP  nam p2b nbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTNM nan p2  nbn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPM nan p2b nbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- simulation --------------------------------------------------------------------------------
* reltol 1e-4: at 1e-3 an extra P2A pulse at ff_hot gave THD -27 dBc
.options klu method=gear reltol=1e-4
.save i(VAM) v(p2a)
.tran 1u {3*tclk + 5*32*tclk}
.control
run
wrdata thd.dat i(VAM) v(p2a)
echo "thd_run_end = 1"
.endc
.end
