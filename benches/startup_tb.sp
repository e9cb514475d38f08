ARGIC startup_tb: bias start-up from a supply ramp
* ------------------------------------------------------------------------------------------------
* startup_tb.sp   bias start-up, whole macro as load
* ------------------------------------------------------------------------------------------------
* The operating point is solved with the supplies at their DC value {vdd}, the state ngspice finds with no
* ramp. The ramp then starts at 0.4 V, because ngspice finds no initial point below about 0.3 V.
* A second bias is fed an ideal 1 uA with 1 GOhm across it, whose compliance reaches far above the
* supply, and its operating point must find the working state too.
.include cells/argic_integ.spice
.include cells/argic_top.spice

* ---- supplies ----------------------------------------------------------------------------------
* 10 us ramps, both biases through 1 Ohm
VDDS   vdds  0    dc {vdd} pwl(0 0.4 10u {vdd})
RVDD   vdds  vdd  1
VBENCH vb    0    dc {vdd} pwl(0 0.4 10u {vdd})
VDDIS  vddis 0    dc {vdd} pwl(0 0.4 10u {vdd})
RVDDI  vddis vddi 1

* ---- reference ---------------------------------------------------------------------------------
* 1.0 uA from a PMOS mirror on the ramped supply
IREFS irs  0 dc 1u pwl(0 0 10u 1u)
XIRD  irs  irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO  iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF iref 0 50f

* ---- macro -------------------------------------------------------------------------------------
* in reset, CLK low, code 32, no input
IIN  0   iin  0
RIIN iin 0    10G
CIIN iin 0    100f
RCLK 0   clk  1k
RRST 0   rstn 1k
RFB  vb  fben 1k
RTL  0   tlo  1k
RTH  vb  thi  1k
XDUT vdd 0    iref iin clk rstn fben tlo tlo tlo tlo tlo thi bs argic_top
CBS  bs  0    10f

* ---- second bias -------------------------------------------------------------------------------
* ideal 1 uA with 1 GOhm
IREFI  vb    irefi dc    1u    pwl(0 0 10u 1u)
RIREFI vb    irefi 1G
CIREFI irefi 0     50f
* rotation held at R2R1R0 = 111 (unit 2), its DAC unit drawn from the bench supply, outside bias_idd
XBI    irefi vbpi  vbpci vbnci vb   vddi vddi vddi 0 0 0 vddi 0 argic_bias

.options reltol=1e-4 method=gear klu rshunt=1e12
.save v(xdut.xint.xcore.gap) v(xdut.xint.xcore.gbp) v(xdut.xint.xcore.gan) v(xdut.xint.xcore.gbn) v(xdut.np) v(xdut.nn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(iref) v(vbnci) v(vbpi) v(vbpci) v(irefi) i(VDDIS)
.tran 0.1u 300u

.control

* ---- operating point, no ramp ------------------------------------------------------------------
op
let op_vbnc   = v(xdut.vbnc)
let op_vbp    = v(xdut.vbp)
let op_vbpc   = v(xdut.vbpc)
let op_iref_v = v(iref)
let op_vbnc_ideal   = v(vbnci)
let op_iref_v_ideal = v(irefi)
let op_bias_idd_ua  = -i(VDDIS)*1e6
echo "op_vbnc = $&op_vbnc"
echo "op_vbp = $&op_vbp"
echo "op_vbpc = $&op_vbpc"
echo "op_iref_v = $&op_iref_v"
echo "op_vbnc_ideal = $&op_vbnc_ideal"
echo "op_iref_v_ideal = $&op_iref_v_ideal"
echo "op_bias_idd_ua = $&op_bias_idd_ua"
set opa = $&op_vbnc
set opb = $&op_vbp
set opc = $&op_vbpc
set opd = $&op_vbnc_ideal

* ---- supply ramp -------------------------------------------------------------------------------
run
meas tran fin_vbnc   find v(xdut.vbnc) at=300u
meas tran fin_vbp    find v(xdut.vbp)  at=300u
meas tran fin_vbpc   find v(xdut.vbpc) at=300u
meas tran fin_iref_v find v(iref)      at=300u
meas tran fin_vbnci  find v(vbnci)     at=300u
meas tran fin_idd    avg  i(VDDIS)     from=250u to=300u
let e_vbnc  = abs(v(xdut.vbnc)/fin_vbnc - 1)
let e_vbp   = abs(v(xdut.vbp)/fin_vbp - 1)
let e_vbpc  = abs(v(xdut.vbpc)/fin_vbpc - 1)
let e_vbnci = abs(v(vbnci)/fin_vbnci - 1)
meas tran ts_vbnc  when e_vbnc=0.01  cross=last
meas tran ts_vbp   when e_vbp=0.01   cross=last
meas tran ts_vbpc  when e_vbpc=0.01  cross=last
meas tran ts_vbnci when e_vbnci=0.01 cross=last
let settle_vbnc_us  = ts_vbnc*1e6
let settle_vbp_us   = ts_vbp*1e6
let settle_vbpc_us  = ts_vbpc*1e6
let settle_ideal_us = ts_vbnci*1e6
let settle_max_us   = settle_vbnc_us
if settle_vbp_us > settle_max_us
  let settle_max_us = settle_vbp_us
end
if settle_vbpc_us > settle_max_us
  let settle_max_us = settle_vbpc_us
end
let bias_idd_ua     = -fin_idd*1e6
echo "vbnc_v = $&fin_vbnc"
echo "vbp_v = $&fin_vbp"
echo "vbpc_v = $&fin_vbpc"
echo "iref_v = $&fin_iref_v"
echo "settle_vbnc_us = $&settle_vbnc_us"
echo "settle_vbp_us = $&settle_vbp_us"
echo "settle_vbpc_us = $&settle_vbpc_us"
echo "settle_max_us = $&settle_max_us"
echo "settle_ideal_us = $&settle_ideal_us"
echo "bias_idd_ua = $&bias_idd_ua"
* memory gates and summing nodes, nets the drawn core labels: 0 V in the false state
meas tran mg_ap find v(xdut.xint.xcore.gap) at=300u
meas tran mg_bp find v(xdut.xint.xcore.gbp) at=300u
meas tran mg_an find v(xdut.xint.xcore.gan) at=300u
meas tran mg_bn find v(xdut.xint.xcore.gbn) at=300u
meas tran sn_p  find v(xdut.np)             at=300u
meas tran sn_n  find v(xdut.nn)             at=300u
let mem_gate_min_v = mg_ap
if mg_bp < mem_gate_min_v
  let mem_gate_min_v = mg_bp
end
if mg_an < mem_gate_min_v
  let mem_gate_min_v = mg_an
end
if mg_bn < mem_gate_min_v
  let mem_gate_min_v = mg_bn
end
let node_min_v = sn_p
if sn_n < node_min_v
  let node_min_v = sn_n
end
echo "mem_gate_min_v = $&mem_gate_min_v"
echo "node_min_v = $&node_min_v"

* ---- operating point against ramp --------------------------------------------------------------
* worst net
let d1 = abs($opa/fin_vbnc - 1)
let d2 = abs($opb/fin_vbp - 1)
let d3 = abs($opc/fin_vbpc - 1)
let d4 = abs($opd/fin_vbnci - 1)
let op_dev_pct = d1
if d2 > op_dev_pct
  let op_dev_pct = d2
end
if d3 > op_dev_pct
  let op_dev_pct = d3
end
if d4 > op_dev_pct
  let op_dev_pct = d4
end
let op_dev_pct = 100*op_dev_pct
echo "op_dev_pct = $&op_dev_pct"
.endc
.end
