ARGIC sw_tb: on-resistance of the memory-gate switch of argic_sicore (R6)
* The switch as drawn in argic_sicore (XSNAP/XSPAP): NMOS and PMOS W=1 L=0.15 in parallel, NMOS gate at
* VDD, PMOS gate at 0 (both on), NMOS body on VSS and PMOS body on VDD as in the cell. The dummies (drain
* and source shorted) carry no DC current and are left out. The gates are DC (through 1 kOhm, no current).
* A DC sweep moves the switch's node from 0.5 to 1.05 V in 0.05 V steps with 1 mV across it (VSW):
* Ron = 1 mV / I(VSW). The budget (architecture.md, Switches) is 50 kOhm over that range at ss_cold and ff_hot.
* The memory node's own voltage: the Vgs of the memory NMOS (two units W=2 L=16) at 1 uA, from a diode-connected copy
* fed 1 uA (XMD; its drain is at Vgs here, at ~0.35 V under the cascode in the cell: L=16, a small
* difference). Two more copies at 0.95 and 1.05 uA give gm by a central difference. A second switch (XSN2,
* XSP2) sits at that voltage (ENODE copies it, so the diode's 1 uA is not loaded) with 1 mV across it:
* sw_ron_at_node_kohm; a third (XSN3, XSP3) at the Vgs at 1.5 uA, the top of a cell's range (J + 0.5 uA):
* sw_ron_at_node_hi_kohm. sw_tau_us = C (Ron + 1/gm) with C = 2.1 pF, the settling time constant of a
* tracking cell through its switch, against the 15 us phase. (It is an upper bound: the summing node is a
* high-impedance node that moves to push the tracking current through Ron, so the small-signal settling of a
* tracking cell is C/gm; Ron adds the node excursion i Ron and, in series, the time constant printed.)
VDD vdd 0 {vdd}
VBENCH vb 0 {vdd}
* gates: NMOS halves on VDD, PMOS halves on 0, through 1 kOhm
RGN vdd gn 1k
RGP 0 gp 1k
* ---- switch 1: node swept, 1 mV across it
VN na 0 0.75
VSW nb na 1m
XSN nb gn na 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP nb gp na vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- memory NMOS copies, diode-connected, fed 1 uA (and 0.95, 1.05 uA for gm) from VBENCH
IMD vb dg 1u
XMDA dg dg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB dg dg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
IMDL vb dgl 0.95u
XMDLA dgl dgl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDLB dgl dgl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
IMDH vb dgh 1.05u
XMDHA dgh dgh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDHB dgh dgh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* and at 1.5 uA, the top of a cell's range (J + 0.5 uA): the highest node voltage in operation
IMD15 vb dg15 1.5u
XMD15A dg15 dg15 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD15B dg15 dg15 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- switch 2: at the memory node's voltage, 1 mV across it
ENODE nc 0 dg 0 1
VSW2 nd nc 1m
XSN2 nd gn nc 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 nd gp nc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- switch 3: at the 1.5 uA node voltage
ENODE3 ne 0 dg15 0 1
VSW3 nf ne 1m
XSN3 nf gn ne 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 nf gp ne vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
