ARGIC trim DAC bench: transfer, DNL at every carry, exact zero, the half-LSB sink (R4, H2)
* ------------------------------------------------------------------------------------------------
* trim_tb.sp   trim DAC transfer, DNL, zero and half-LSB sink
* ------------------------------------------------------------------------------------------------
* OUT is held at 0.72 V, the summing-node voltage it sees through IIN. Bench-only behavioural sources
* turn a swept code voltage into the six bit levels.
.param fb=1
VDD vdd 0 {vdd}

* ---- supply and reference ----------------------------------------------------------------------
* 1.0 uA from a PMOS mirror on the supply
IREFS irs  0   1u
XIRD  irs  irs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO  iref irs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF iref 0   50f
* rotation held at R2R1R0 = 111 (unit 2), its DAC unit drawn from the supply
XB    iref vbp vbpc vbnc vdd  vdd vdd vdd 0 0 0 vdd 0 argic_bias

* ---- code and trim DAC -------------------------------------------------------------------------
VCODE code 0  0
B0    t0   0  v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
B1    t1   0  v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
B2    t2   0  v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
B3    t3   0  v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
B4    t4   0  v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
B5    t5   0  v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
VF    fben 0  {fb*vdd}
XT    t0   t1 t2 t3 t4 t5 fben out iref vbnc vdd 0 argic_trimdac
VO    out  0  0.72
.control
dc VCODE 0 63 1
let ihigh = i(VO)
* transfer for doc/plot_trim.py
wrdata trim_transfer.txt ihigh
let lsb = (ihigh[63] - ihigh[0]) / 63
* DNL over the 63 steps
let steps = abs((ihigh[1,63] - ihigh[0,62]) / lsb - 1)
let dnl = vecmax(steps)
let carry = steps[31]
* the magnitude's 16 carries, codes 15/16 and 47/48
let c16 = max(steps[15], steps[47])
let izero = ihigh[32]
let trim_lsb_na = lsb * 1e9
let trim_range_na = (ihigh[63] - ihigh[0]) * 1e9
let trim_zero_na = izero * 1e9
* code-32 current against the LSB, sign-magnitude zero
let zero = abs(izero) / lsb
echo "trim_lsb_na = $&trim_lsb_na"
echo "trim_range_na = $&trim_range_na"
echo "trim_zero_na = $&trim_zero_na"
echo "trim_dnl_max_lsb = $&dnl"
echo "trim_dnl_carry_lsb = $&carry"
echo "trim_dnl_c16_lsb = $&c16"
echo "trim_zero_lsb = $&zero"
set lsbv = $&lsb
set izv = $&izero
* half-LSB sink at code 32, FBEN low
alterparam fb = 0
reset
dc VCODE 32 32 1
let ilow = i(VO)
let half = ($izv - ilow) / $lsbv
echo "trim_half_sink_lsb = $&half"
.endc
.end
