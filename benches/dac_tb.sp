ARGIC dac_tb: feedback DAC current against IREF/4 over a whole rotation
* ------------------------------------------------------------------------------------------------
* dac_tb.sp   feedback DAC current against IREF/4 over a rotation
* ------------------------------------------------------------------------------------------------
* The summing nodes are held by behavioural sources at the voltage of a memory-cell replica (J copy
* into the memory NMOS as a diode, 1 uA), so the node voltage follows the corner as in the core.
* argic_dem steps its pointers as in the macro (P2A, then P1A), five steps with y = 1 and five with
* y = 0; each step's DAC current is read against the IREF pin's own current, which divides out the
* bench reference's mismatch. The figure is the mean over the ten steps: every unit in both directions.
.param tstep = 10u
.param trst  = 1u
VDD    vdd 0 {vdd}
VDDL   vddl 0 {vdd}
VBENCH vb  0 {vdd}

* ---- reference ---------------------------------------------------------------------------------
* 1.0 uA from a PMOS mirror on the bench supply (compliance up to VBENCH)
IREFS irs  0    1u
XIRD  irs irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO  irm irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIREF irm  iref 0
CIREF iref 0    50f
XB    iref vbp  vbpc vbnc dacd r0 r1 r2 r0b r1b r2b vdd 0 argic_bias

* ---- summing-node replica ----------------------------------------------------------------------
* the core's replica cell: two J units and cascode into a cascoded memory-geometry diode
XRJ1A rj    vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ1B rj    vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ2A rj    vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJ2B rj    vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRJC vnode vbpc  rj  vdd sky130_fd_pr__pfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMC vnode vbnc  rx  0   sky130_fd_pr__nfet_01v8 w=8 l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM1 rx    vnode 0   0   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRM2 rx    vnode 0   0   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- summing nodes -----------------------------------------------------------------------------
* ammeters VNP, VNN: current out of the held node into the DAC
ENP np0 0  vnode 0 1
VNP np0 np 0
ENN nn0 0  vnode 0 1
VNN nn0 nn 0

* ---- controls ----------------------------------------------------------------------------------
* DAC steering static in phase 1: y = 1 takes NP, y = 0 takes NN
VP1  p1   0   {vdd}
VP1B p1b  0   0
VP2  p2   0   0
VP2B p2b  0   {vdd}
VFB  fben 0   {vdd}
* reset until trst, then at each step's start P2A (master) and P1A (slaves) for 1 us each
VRN  rstn 0   pwl(0 0 {trst} 0 {trst+5n} {vdd})
VP2A p2a  0   pulse(0 {vdd} {trst+tstep+0.2u} 5n 5n 1u    {tstep})
VP2AB p2ab 0  pulse({vdd} 0 {trst+tstep+0.2u} 5n 5n 1u    {tstep})
VP1A p1a  0   pulse(0 {vdd} {trst+tstep+1.5u} 5n 5n 1u    {tstep})
VP1AB p1ab 0  pulse({vdd} 0 {trst+tstep+1.5u} 5n 5n 1u    {tstep})
* y = 1 for steps 0 to 4, y = 0 from step 5 on (after its pointer step)
VY   yy   0   pwl(0 {vdd} {trst+5*tstep+3u} {vdd} {trst+5*tstep+3u+5n} 0)
VYB  yyb  0   pwl(0 0 {trst+5*tstep+3u} 0 {trst+5*tstep+3u+5n} {vdd})
XM   yy   rstn p1a p1ab p2a p2ab r0 r1 r2 r0b r1b r2b vddl 0 argic_dem
XD   yy   yyb fben rstn p1 p1b p2 p2b np nn dacd vbnc vdd 0 argic_fbdac

.options reltol=1e-6 abstol=1e-15 method=gear
.save i(VNP) i(VNN) i(VIREF) i(VDDL) v(vnode) v(r0) v(r1) v(r2)
.tran 20n {trst+10*tstep}

.control
run
* ---- each step: DAC and pin currents, unit in use --------------------------------------------
* R2R1R0 to unit: 000 0, 001 1, 011 2, 111 2, 110 3, 100 4
let w     = vector(10)
let unit  = vector(10)
let leak  = vector(10)
let idac  = vector(10)
let k = 0
repeat 10
  let t1 = 1e-6 + k * 10e-6 + 7e-6
  let t2 = 1e-6 + k * 10e-6 + 9.5e-6
  meas tran np$&k  avg i(VNP)   from=$&t1 to=$&t2
  meas tran nn$&k  avg i(VNN)   from=$&t1 to=$&t2
  meas tran ir$&k  avg i(VIREF) from=$&t1 to=$&t2
  meas tran ra$&k  find v(r0)   at=$&t2
  meas tran rb$&k  find v(r1)   at=$&t2
  meas tran rc$&k  find v(r2)   at=$&t2
  let code = (ra$&k gt 0.8) + 2 * (rb$&k gt 0.8) + 4 * (rc$&k gt 0.8)
  let u = -1
  if code eq 0
    let u = 0
  end
  if code eq 1
    let u = 1
  end
  if code eq 3
    let u = 2
  end
  if code eq 7
    let u = 2
  end
  if code eq 6
    let u = 3
  end
  if code eq 4
    let u = 4
  end
  let unit[k] = u
  if k lt 5
    let idac[k] = np$&k
    let leak[k] = abs(nn$&k)
  else
    let idac[k] = nn$&k
    let leak[k] = abs(np$&k)
  end
  let w[k] = idac[k] / (ir$&k / 4)
  let k = k + 1
end

* ---- figures -----------------------------------------------------------------------------------
let dac_weight = mean(w)
let dac_err_pct = (dac_weight - 1) * 100
let dac_err_abs_pct = abs(dac_err_pct)
let dac_unit_worst_pct = vecmax(abs(w - 1)) * 100
let dac_ua = mean(idac) * 1e6
let iref_ua = ir0 * 1e6
let leak_na = vecmax(leak) * 1e9
let vnode_v = v(vnode)[length(v(vnode)) - 1]
* distinct units seen in each direction
let seen_up = 0
let seen_dn = 0
let j = 0
repeat 5
  let hit_up = 0
  let hit_dn = 0
  let k = 0
  repeat 10
    if unit[k] eq j
      if k lt 5
        let hit_up = 1
      else
        let hit_dn = 1
      end
    end
    let k = k + 1
  end
  let seen_up = seen_up + hit_up
  let seen_dn = seen_dn + hit_dn
  let j = j + 1
end
let dac_rot_units = seen_up
if seen_dn lt seen_up
  let dac_rot_units = seen_dn
end
meas tran iddl avg i(VDDL) from=$&t1 to=$&t2
let dem_idd_ua = -iddl * 1e6
echo "# units in use by step (y = 1 then y = 0): $&unit"
echo "# weights by step: $&w"
echo "iref_ua = $&iref_ua"
echo "vnode_v = $&vnode_v"
echo "dac_ua = $&dac_ua"
echo "dac_weight = $&dac_weight"
echo "dac_err_pct = $&dac_err_pct"
echo "dac_err_abs_pct = $&dac_err_abs_pct"
echo "dac_unit_worst_pct = $&dac_unit_worst_pct"
echo "dac_rot_units = $&dac_rot_units"
echo "dac_off_leak_na = $&leak_na"
echo "dem_idd_ua = $&dem_idd_ua"
.endc
.end
