ARGIC idd bench: supply current of the whole macro while converting
* ------------------------------------------------------------------------------------------------
* idd.sp   macro supply current while converting
* ------------------------------------------------------------------------------------------------
* The bench's own sources hang from VBENCH, so VDD carries the macro's current alone.
.include cells/argic_integ.spice
.include cells/argic_top.spice

* ---- supplies and reference --------------------------------------------------------------------
.param tclk=30.517578125u
VDD    vdd  0 {vdd}
VBENCH vb   0 {vdd}
* 1.0 uA from a PMOS mirror on the bench supply
IREFS  irs  0 1u
XIRD   irs  irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO   iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF  iref 0 50f

* ---- input, clocks and controls ----------------------------------------------------------------
IIN  0    iin  0
RIIN iin  0    10G
CIIN iin  0    100f
VCLK clks 0    pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
RCLK clks clk  1k
VRST rsts 0    pwl(0 0 {1.5*tclk+2u} 0 {1.5*tclk+2.005u} {vdd})
RRST rsts rstn 1k
VFB  fbs  0    {vdd}
RFB  fbs  fben 1k
VTL  tls  0    0
RTL  tls  tlo  1k
VTH  ths  0    {vdd}
RTH  ths  thi  1k

* ---- macro -------------------------------------------------------------------------------------
XDUT vdd 0 iref iin clk rstn fben tlo tlo tlo tlo tlo thi bs argic_top
CBS  bs  0 10f

* ---- simulation --------------------------------------------------------------------------------
* reltol 1e-4 keeps the latch from flipping late in phase 2
* chgtol as in the other macro decks (benches/macro_bench.py)
.options reltol=1e-4 xtrtol=7 trtol=7 method=gear klu rshunt=1e12 chgtol=5e-14
.save i(VDD) v(bs) v(xdut.p1) v(xdut.p1a)
.tran 1u 1.3m
.control
run
* clocks 8 to 40 after release
meas tran iavg avg i(VDD) from=305.17578125u to=1281.73828125u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
wrdata idd_bs.dat v(bs) v(xdut.p1) v(xdut.p1a)
.endc
.end
