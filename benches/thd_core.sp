ARGIC thd_core bench: the drawn memory core alone as a track-and-hold
* ------------------------------------------------------------------------------------------------
* thd_core.sp   memory-cell THD, core only, bench bias and clocks
* ------------------------------------------------------------------------------------------------
* argic_sicore is the only block. Bias, clocks and input steering are the bench's own fixtures of kit
* devices and sources, so the figure belongs to the drawn core alone.

* ---- timing ------------------------------------------------------------------------------------
.param tclk=30.517578125u fsig=1024 isig=0.25u
.param tr=5n                   $ source edges
.param ck=2.5n                 $ CLK 50% after edge start
.param dadv=2.5n               $ CLK to advanced fall
.param dlate=13.9n             $ CLK to late fall
.param dalead=15.2n            $ CLK to advanced rise
.param dlrise=30.0n            $ CLK to late rise

* ---- supplies ----------------------------------------------------------------------------------
VDD    vdd 0 {vdd}
VBENCH vb  0 {vdd}

* ---- reference ---------------------------------------------------------------------------------
* 1.0 uA from a PMOS mirror
IREFS irs 0 1u
XIRD  irs irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO  vbn irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF vbn 0 50f

* ---- bias fixture ------------------------------------------------------------------------------
* argic_bias's devices, copied, on the bench supply
* VBN: four 0.25 uA diode units, cascoded on VBNC
XBN0  yb   vbn  0    0  sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58
XBN1  yb   vbn  0    0  sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58
XBN2  yb   vbn  0    0  sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58
XBN3  yb   vbn  0    0  sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58
* cascode: sinks' current density
XBNC  vbn  vbnc yb   0  sky130_fd_pr__nfet_01v8 w=2    l=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
* VBP: quarter-J diode, J's length
XBS1  vbp  vbn  0    0  sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58
XBPB  pb   vbp  vb   vb sky130_fd_pr__pfet_01v8 w=2    l=4  ad=0.58   as=0.58   pd=4.58  ps=4.58
XBPBC vbp  vbpc pb   vb sky130_fd_pr__pfet_01v8 w=2    l=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
* VBPC: weak PMOS diode, Vdsat below
XBS2  vbpc vbn  0    0  sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58
XBPC  vbpc vbpc vb   vb sky130_fd_pr__pfet_01v8 w=0.5  l=10 ad=0.145  as=0.145  pd=1.58  ps=1.58
* VBNC: quarter-J into weak NMOS diode, two L=10 in series (the L=20 bin has Pclm < 0 at ss)
XBP3  vbnc vbp  vb   vb sky130_fd_pr__pfet_01v8 w=2    l=4  ad=0.58   as=0.58   pd=4.58  ps=4.58
XBND1 vbnc vbnc nd   0  sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBND2 nd   vbnc 0    0  sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* decoupling: 0.8 pF against clock kicks
XBCN  0    vbn  0    0  sky130_fd_pr__nfet_01v8 w=10   l=10 ad=2.9    as=2.9    pd=20.58 ps=20.58
XBCNC 0    vbnc 0    0  sky130_fd_pr__nfet_01v8 w=10   l=10 ad=2.9    as=2.9    pd=20.58 ps=20.58
XBCP  vb   vbp  vb   vb sky130_fd_pr__pfet_01v8 w=10   l=10 ad=2.9    as=2.9    pd=20.58 ps=20.58
XBCPC vb   vbpc vb   vb sky130_fd_pr__pfet_01v8 w=10   l=10 ad=2.9    as=2.9    pd=20.58 ps=20.58
* start-up: pin diode into VBNC, and pin clamp near the supply
XBSU  vbn  vbn  vbnc 0  sky130_fd_pr__nfet_01v8 w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBCL  vbn  vb   vb   vb sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---- clocks ------------------------------------------------------------------------------------
* argic_clkgen's tt edges, through 1 kOhm
* Reset ends at the CLK fall at 2 tclk. P2A starts one clock early, so its falls match the thd bench.
* advanced phase 1: low from CLK fall + dadv to CLK rise + dalead
VP1A  p1as  0    pulse({vdd} 0 {2*tclk+ck+dadv-tr/2} {tr} {tr} {tclk/2+dalead-dadv-tr} {tclk})
VP1AB p1abs 0    pulse(0 {vdd} {2*tclk+ck+dadv-tr/2} {tr} {tr} {tclk/2+dalead-dadv-tr} {tclk})
* late phase 1: high from CLK rise + dlrise to CLK fall + dlate
VP1   p1s   0    pulse(0 {vdd} {2.5*tclk+ck+dlrise-tr/2} {tr} {tr} {tclk/2+dlate-dlrise-tr} {tclk})
VP1B  p1bs  0    pulse({vdd} 0 {2.5*tclk+ck+dlrise-tr/2} {tr} {tr} {tclk/2+dlate-dlrise-tr} {tclk})
* advanced phase 2: low from CLK rise + dadv to CLK fall + dalead
VP2A  p2as  0    pulse({vdd} 0 {1.5*tclk+ck+dadv-tr/2} {tr} {tr} {tclk/2+dalead-dadv-tr} {tclk})
VP2AB p2abs 0    pulse(0 {vdd} {1.5*tclk+ck+dadv-tr/2} {tr} {tr} {tclk/2+dalead-dadv-tr} {tclk})
* late phase 2: high from CLK fall + dlrise to CLK rise + dlate
VP2   p2s   0    pulse(0 {vdd} {2*tclk+ck+dlrise-tr/2} {tr} {tr} {tclk/2+dlate-dlrise-tr} {tclk})
VP2B  p2bs  0    pulse({vdd} 0 {2*tclk+ck+dlrise-tr/2} {tr} {tr} {tclk/2+dlate-dlrise-tr} {tclk})
RP1A  p1as  p1a  1k
RP1AB p1abs p1ab 1k
RP1   p1s   p1   1k
RP1B  p1bs  p1b  1k
RP2A  p2as  p2a  1k
RP2AB p2abs p2ab 1k
RP2   p2s   p2   1k
RP2B  p2bs  p2b  1k

* ---- device under test -------------------------------------------------------------------------
XC nap nbp nan nbn p1a p1ab p2a p2ab p2 p2b vbp vbpc vbn vbnc vdd 0 argic_sicore

* ---- input -------------------------------------------------------------------------------------
* 0.25 uA sine, steered
* to NAP while P2 is low, to the dump while P1 is low (argic_steer's switches)
IIN    0     iin sin(0 {isig} {fsig} {3*tclk})
RIIN   iin   0 10G
CIIN   iin   0 100f
CWIN   iin   0 20f
XSPN   iin  p2b nap   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP   iin  p2  nap   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNN   iin  p1b dump  0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP   iin  p1  dump  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VDUMP  dump  0 0.7
* inverted input into NAN
IINM   0     iinm sin(0 {-isig} {fsig} {3*tclk})
RIINM  iinm  0 10G
CIINM  iinm  0 100f
CWINM  iinm  0 20f
XSPNM  iinm p2b nan   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPPM  iinm p2  nan   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNNM  iinm p1b dumpm 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNPM  iinm p1  dumpm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VDUMPM dumpm 0 0.7

* ---- load --------------------------------------------------------------------------------------
* A+ into B+ on phase 2
VAM  nap nam 0
XTN  nam p2  nbp 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP  nam p2b nbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTNM nan p2  nbn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPM nan p2b nbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- analysis ----------------------------------------------------------------------------------
* benches/thd.sp's accuracy
.options klu method=gear reltol=1e-4
.save i(VAM) v(p2a) v(vbp) v(vbpc) v(vbnc) v(vbn)
.tran 1u {3*tclk + 5*32*tclk}
.control
run
wrdata thd.dat i(VAM) v(p2a)
meas tran vbp_v  find v(vbp)  at=5u
meas tran vbpc_v find v(vbpc) at=5u
meas tran vbnc_v find v(vbnc) at=5u
meas tran vbn_v  find v(vbn)  at=5u
echo "thd_run_end = 1"
.endc
.end
