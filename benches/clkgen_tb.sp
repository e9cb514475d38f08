ARGIC clkgen_tb: clock generator phases, gaps, reset and supply current
* ------------------------------------------------------------------------------------------------
* clkgen_tb.sp   clock generator phases, gaps and reset
* ------------------------------------------------------------------------------------------------
* CLK stops low after 12 half periods H, so the second reset is entered and held with no clock.
* Vstp puts breakpoints every 0.5 ns in the first 100 ns after each CLK edge. With 1 ns steps across the
* CLK ramp, Newton landed the flip-flop's latches in their other state (a spurious release at ff_hot).
* Gear integration, because the trapezoidal rule rings on the supply source's current.

* ---- supply and stimulus -----------------------------------------------------------------------
* CLK 32.768 kHz, 5 ns edges, stopped low from 12H to 14H
Vdut vdd_n 0 {vdd}
Vclk clks  0 PWL(
+ 0.000000u 0 0.005000u {vdd}
+ 15.258789u {vdd} 15.263789u 0
+ 30.517578u 0 30.522578u {vdd}
+ 45.776367u {vdd} 45.781367u 0
+ 61.035156u 0 61.040156u {vdd}
+ 76.293945u {vdd} 76.298945u 0
+ 91.552734u 0 91.557734u {vdd}
+ 106.811523u {vdd} 106.816523u 0
+ 122.070312u 0 122.075312u {vdd}
+ 137.329102u {vdd} 137.334102u 0
+ 152.587891u 0 152.592891u {vdd}
+ 167.846680u {vdd} 167.851680u 0
+ 213.623047u 0 213.628047u {vdd}
+ 228.881836u {vdd} 228.886836u 0 )
Rclk clks clk  1k
Vrst rsts 0    PWL(0 0 30.5876u 0 30.5926u {vdd} 183.1755u {vdd} 183.1805u 0 198.4343u 0 198.4393u {vdd})
Rrst rsts rstn 1k
Vstp stp  0    PWL(
+ 0n 0 0.5n 1m 1n 0 1.5n 1m 2n 0 2.5n 1m 3n 0 3.5n 1m 4n 0 4.5n 1m 5n 0 5.5n 1m
+ 6n 0 6.5n 1m 7n 0 7.5n 1m 8n 0 8.5n 1m 9n 0 9.5n 1m 10n 0 10.5n 1m 11n 0 11.5n 1m
+ 12n 0 12.5n 1m 13n 0 13.5n 1m 14n 0 14.5n 1m 15n 0 15.5n 1m 16n 0 16.5n 1m 17n 0 17.5n 1m
+ 18n 0 18.5n 1m 19n 0 19.5n 1m 20n 0 20.5n 1m 21n 0 21.5n 1m 22n 0 22.5n 1m 23n 0 23.5n 1m
+ 24n 0 24.5n 1m 25n 0 25.5n 1m 26n 0 26.5n 1m 27n 0 27.5n 1m 28n 0 28.5n 1m 29n 0 29.5n 1m
+ 30n 0 30.5n 1m 31n 0 31.5n 1m 32n 0 32.5n 1m 33n 0 33.5n 1m 34n 0 34.5n 1m 35n 0 35.5n 1m
+ 36n 0 36.5n 1m 37n 0 37.5n 1m 38n 0 38.5n 1m 39n 0 39.5n 1m 40n 0 40.5n 1m 41n 0 41.5n 1m
+ 42n 0 42.5n 1m 43n 0 43.5n 1m 44n 0 44.5n 1m 45n 0 45.5n 1m 46n 0 46.5n 1m 47n 0 47.5n 1m
+ 48n 0 48.5n 1m 49n 0 49.5n 1m 50n 0 50.5n 1m 51n 0 51.5n 1m 52n 0 52.5n 1m 53n 0 53.5n 1m
+ 54n 0 54.5n 1m 55n 0 55.5n 1m 56n 0 56.5n 1m 57n 0 57.5n 1m 58n 0 58.5n 1m 59n 0 59.5n 1m
+ 60n 0 60.5n 1m 61n 0 61.5n 1m 62n 0 62.5n 1m 63n 0 63.5n 1m 64n 0 64.5n 1m 65n 0 65.5n 1m
+ 66n 0 66.5n 1m 67n 0 67.5n 1m 68n 0 68.5n 1m 69n 0 69.5n 1m 70n 0 70.5n 1m 71n 0 71.5n 1m
+ 72n 0 72.5n 1m 73n 0 73.5n 1m 74n 0 74.5n 1m 75n 0 75.5n 1m 76n 0 76.5n 1m 77n 0 77.5n 1m
+ 78n 0 78.5n 1m 79n 0 79.5n 1m 80n 0 80.5n 1m 81n 0 81.5n 1m 82n 0 82.5n 1m 83n 0 83.5n 1m
+ 84n 0 84.5n 1m 85n 0 85.5n 1m 86n 0 86.5n 1m 87n 0 87.5n 1m 88n 0 88.5n 1m 89n 0 89.5n 1m
+ 90n 0 90.5n 1m 91n 0 91.5n 1m 92n 0 92.5n 1m 93n 0 93.5n 1m 94n 0 94.5n 1m 95n 0 95.5n 1m
+ 96n 0 96.5n 1m 97n 0 97.5n 1m 98n 0 98.5n 1m 99n 0 99.5n 1m 100n 0
+ 15.2587890625u 0 ) r=0
Rstp stp 0 1meg

* ---- clock generator and loads -----------------------------------------------------------------
Xdut clk rstn p1 p1b p1a p1ab p2 p2b p2a p2ab rsti vdd_n 0 argic_clkgen

C1 p1   0 30f
C2 p1b  0 30f
C3 p1a  0 30f
C4 p1ab 0 30f
C5 p2   0 30f
C6 p2b  0 30f
C7 p2a  0 30f
C8 p2ab 0 30f
C9 rsti 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd_n) v(clk) v(rstn) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) v(rsti) i(vdut)
tran 1n 229.03u 0 1u
let vd = v(vdd_n)[0]
let vh = 0.5*vd
let vlo = 0.1*vd
let vhi = 0.9*vd

* Crossings are trig/targ differences, since an absolute time near 100 us keeps only 7 digits.

* ---- CLK rise at 6H ----------------------------------------------------------------------------
* P2A, P2 fall, then P1A, P1 rise
meas tran adv2_s trig v(p2a) val=$&vh fall=1 td=91.5u targ v(p2) val=$&vh fall=1 td=91.5u
meas tran gap21_s trig v(p2) val=$&vh fall=1 td=91.5u targ v(p1) val=$&vh rise=1 td=91.5u
meas tran lead1_s trig v(p2) val=$&vh fall=1 td=91.5u targ v(p1a) val=$&vh rise=1 td=91.5u
meas tran sk0_s trig v(p2a) val=$&vh fall=1 td=91.5u targ v(p2ab) val=$&vh rise=1 td=91.5u
meas tran sk1_s trig v(p2) val=$&vh fall=1 td=91.5u targ v(p2b) val=$&vh rise=1 td=91.5u
meas tran sk2_s trig v(p1a) val=$&vh rise=1 td=91.5u targ v(p1ab) val=$&vh fall=1 td=91.5u
meas tran sk3_s trig v(p1) val=$&vh rise=1 td=91.5u targ v(p1b) val=$&vh fall=1 td=91.5u

* ---- CLK fall at 7H ----------------------------------------------------------------------------
* P1A, P1 fall, then P2A, P2 rise
meas tran adv1_s trig v(p1a) val=$&vh fall=1 td=106.7u targ v(p1) val=$&vh fall=1 td=106.7u
meas tran gap12_s trig v(p1) val=$&vh fall=1 td=106.7u targ v(p2) val=$&vh rise=1 td=106.7u
meas tran lead2_s trig v(p1) val=$&vh fall=1 td=106.7u targ v(p2a) val=$&vh rise=1 td=106.7u
meas tran tail1_s trig v(clk) val=$&vh fall=1 td=106.7u targ v(p1) val=$&vh fall=1 td=106.7u
meas tran sk4_s trig v(p1a) val=$&vh fall=1 td=106.7u targ v(p1ab) val=$&vh rise=1 td=106.7u
meas tran sk5_s trig v(p1) val=$&vh fall=1 td=106.7u targ v(p1b) val=$&vh rise=1 td=106.7u
meas tran sk6_s trig v(p2a) val=$&vh rise=1 td=106.7u targ v(p2ab) val=$&vh fall=1 td=106.7u
meas tran sk7_s trig v(p2) val=$&vh rise=1 td=106.7u targ v(p2b) val=$&vh fall=1 td=106.7u

let gap21_ns = gap21_s*1e9
let gap12_ns = gap12_s*1e9
let adv1_ns = adv1_s*1e9
let adv2_ns = adv2_s*1e9
let lead1_ns = lead1_s*1e9
let lead2_ns = lead2_s*1e9
let p1_tail_ns = tail1_s*1e9
let sk = vector(8)
let sk[0] = abs(sk0_s)
let sk[1] = abs(sk1_s)
let sk[2] = abs(sk2_s)
let sk[3] = abs(sk3_s)
let sk[4] = abs(sk4_s)
let sk[5] = abs(sk5_s)
let sk[6] = abs(sk6_s)
let sk[7] = abs(sk7_s)
let skew_ns = maximum(sk)*1e9

* ---- supply current ----------------------------------------------------------------------------
* two whole clocks after release
meas tran qdd_c integ i(vdut) from=60.535u to=121.570u
let idd_ua = -qdd_c/(4*15.2587890625e-6)*1e6

* ---- reset checks ------------------------------------------------------------------------------
let ok = 1
* first reset, CLK running: RSTI low, P1A P2A high, P1 P2 low
meas tran r1_v max v(rsti) from=0.5u to=45.76u
meas tran a1_v min v(p1a) from=0.5u to=45.76u
meas tran a2_v min v(p2a) from=0.5u to=45.76u
meas tran l1_v max v(p1) from=0.5u to=45.76u
meas tran l2_v max v(p2) from=0.5u to=45.76u
if r1_v > vlo | l1_v > vlo | l2_v > vlo | a1_v < vhi | a2_v < vhi
  let ok = 0
  echo "check: reset 1 levels wrong"
end
* release by the CLK fall at 3H = 45.776 us (CLK at 50% to RSTI at 50%: gate delays)
meas tran rel_s trig v(clk) val=$&vh fall=1 td=45.7u targ v(rsti) val=$&vh rise=1 td=45.7u
let rel_ns = rel_s*1e9
if rel_ns < -2 | rel_ns > 10
  let ok = 0
  echo "check: release not on the CLK fall"
end
* P1A and P2A fall at release (both cells hold); P2A rises again and P2 follows after a gap
meas tran dl1_s trig v(rsti) val=$&vh rise=1 td=45.7u targ v(p1a) val=$&vh fall=1 td=45.7u
meas tran dl2_s trig v(rsti) val=$&vh rise=1 td=45.7u targ v(p2a) val=$&vh fall=1 td=45.7u
meas tran pw2a_s trig v(p2a) val=$&vh fall=1 td=45.7u targ v(p2a) val=$&vh rise=1 td=45.7u
meas tran grel_s trig v(p1a) val=$&vh fall=1 td=45.7u targ v(p2) val=$&vh rise=1 td=45.7u
let gaprel_ns = grel_s*1e9
if abs(dl1_s) > 3e-9 | abs(dl2_s) > 3e-9 | pw2a_s < 1e-9 | grel_s < 5e-9
  let ok = 0
  echo "check: P1A/P2A do not fall at release, or P2 starts without a gap"
end
meas tran tr2af_s when v(p2a)=$&vh fall=1 td=45.7u
meas tran tr2ar_s when v(p2a)=$&vh rise=1 td=45.7u
meas tran m2a_v min v(p2a) from=$&tr2af_s to=$&tr2ar_s
meas tran l1r_v max v(p1) from=45.7u to=61u
meas tran l2r_v max v(p2) from=45.7u to=$&tr2ar_s
if m2a_v > vlo | l1r_v > vlo | l2r_v > vlo
  let ok = 0
  echo "check: glitch at release"
end
* second reset, CLK stopped low: RSTI falls at once, levels held through the RSTN rise and the CLK rise
meas tran ent_s trig v(rstn) val=$&vh fall=1 td=183u targ v(rsti) val=$&vh fall=1 td=183u
let ent_ns = ent_s*1e9
meas tran r2_v max v(rsti) from=183.2u to=228.87u
meas tran b1_v min v(p1a) from=183.2u to=228.87u
meas tran b2_v min v(p2a) from=183.2u to=228.87u
meas tran k1_v max v(p1) from=183.2u to=228.87u
meas tran k2_v max v(p2) from=183.2u to=228.87u
if ent_ns < 0 | ent_ns > 5 | r2_v > vlo | k1_v > vlo | k2_v > vlo | b1_v < vhi | b2_v < vhi
  let ok = 0
  echo "check: reset 2 (CLK stopped) wrong"
end
* ... released by the CLK fall at 15H = 228.882 us, then P2 after a gap
meas tran rel2_s trig v(clk) val=$&vh fall=1 td=228.8u targ v(rsti) val=$&vh rise=1 td=228.8u
meas tran grel2_s trig v(rsti) val=$&vh rise=1 td=228.8u targ v(p2) val=$&vh rise=1 td=228.8u
if rel2_s < -2e-9 | rel2_s > 10e-9 | grel2_s < 5e-9
  let ok = 0
  echo "check: second release wrong"
end
let rst_ok = ok

echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "adv1_ns = $&adv1_ns"
echo "adv2_ns = $&adv2_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "skew_ns = $&skew_ns"
echo "p1_tail_ns = $&p1_tail_ns"
echo "rel_ns = $&rel_ns"
echo "ent_ns = $&ent_ns"
echo "gaprel_ns = $&gaprel_ns"
echo "rst_ok = $&rst_ok"
echo "idd_ua = $&idd_ua"
.endc
.end
