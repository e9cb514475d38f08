ARGIC sw_tb: on-resistance of the memory-gate switch of argic_sicore (R6)
* ------------------------------------------------------------------------------------------------
* sw_tb.sp   memory-gate switch on-resistance over the node range
* ------------------------------------------------------------------------------------------------
* The dummies carry no DC current and are left out.
* sw_tau_us = C (Ron + 1/gm) with C = 2.1 pF is an upper bound on a tracking cell's settling, because the
* summing node moves to push the tracking current through Ron, and the small-signal settling is C/gm.

* ---- supplies and gates ------------------------------------------------------------------------
VDD    vdd 0  {vdd}
VBENCH vb  0  {vdd}
* switch gates on, through 1 kOhm
RGN    vdd gn 1k
RGP    0   gp 1k

* ---- switch 1 ----------------------------------------------------------------------------------
* node swept, 1 mV across it
VN  na 0  0.75
VSW nb na 1m
XSN nb gn na 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP nb gp na vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- memory NMOS copies ------------------------------------------------------------------------
* diodes at 1 uA, and 0.95, 1.05 uA for gm
IMD    vb dg   1u
XMDA   dg   dg   0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB   dg   dg   0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
IMDL   vb dgl  0.95u
XMDLA  dgl  dgl  0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDLB  dgl  dgl  0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
IMDH   vb dgh  1.05u
XMDHA  dgh  dgh  0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDHB  dgh  dgh  0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5 uA, the top of a cell's range
IMD15  vb dg15 1.5u
XMD15A dg15 dg15 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD15B dg15 dg15 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- switch 2 ----------------------------------------------------------------------------------
* at the memory node's voltage
ENODE nc 0  dg 0 1
VSW2  nd nc 1m
XSN2  nd gn nc 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2  nd gp nc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- switch 3 ----------------------------------------------------------------------------------
* at the 1.5 uA node voltage
ENODE3 ne 0  dg15 0 1
VSW3   nf ne 1m
XSN3   nf gn ne 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3   nf gp ne vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- simulation --------------------------------------------------------------------------------
.options klu
.control
dc VN 0.5 1.05 0.05
let ron_k = 1e-3 / abs(i(VSW)) / 1e3
let vnode = v(na)
let npt = length(ron_k)
let k = 0
echo "switch on-resistance over the node voltage (kOhm):"
while k < npt
  let vk = vnode[k]
  let rk = ron_k[k]
  echo "  node $&vk V : $&rk kOhm"
  let k = k + 1
end
let sw_ron_max_kohm = vecmax(ron_k)
let kmax = 0
let k = 0
while k < npt
  if ron_k[k] >= sw_ron_max_kohm
    let kmax = k
  end
  let k = k + 1
end
let sw_ron_max_at_v = vnode[kmax]
let sw_vnode_v = v(dg)[0]
let sw_ron_at_node_kohm = 1e-3 / abs(i(VSW2)[0]) / 1e3
let sw_vnode_hi_v = v(dg15)[0]
let sw_ron_at_node_hi_kohm = 1e-3 / abs(i(VSW3)[0]) / 1e3
let sw_gm_us = 0.1e-6 / (v(dgh)[0] - v(dgl)[0]) * 1e6
let sw_tau_us = 2.1e-12 * (sw_ron_at_node_kohm * 1e3 + 1 / (sw_gm_us * 1e-6)) * 1e6
let sw_tau_gm_us = 2.1e-12 / (sw_gm_us * 1e-6) * 1e6
let sw_phase_over_tau = 15 / sw_tau_us
let over = 0
let k = 0
while k < npt
  if ron_k[k] > 50
    let over = over + 1
  end
  let k = k + 1
end
let sw_points_over_50k = over
echo "sw_ron_max_kohm = $&sw_ron_max_kohm"
echo "sw_ron_max_at_v = $&sw_ron_max_at_v"
echo "sw_points_over_50k = $&sw_points_over_50k"
echo "sw_vnode_v = $&sw_vnode_v"
echo "sw_ron_at_node_kohm = $&sw_ron_at_node_kohm"
echo "sw_vnode_hi_v = $&sw_vnode_hi_v"
echo "sw_ron_at_node_hi_kohm = $&sw_ron_at_node_hi_kohm"
echo "sw_gm_us = $&sw_gm_us"
echo "sw_tau_us = $&sw_tau_us"
echo "sw_tau_gm_us = $&sw_tau_gm_us"
echo "sw_phase_over_tau = $&sw_phase_over_tau"
.endc
.end
