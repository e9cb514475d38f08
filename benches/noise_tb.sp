ARGIC noise_tb: sampled noise of one memory cell, an estimate from .noise
* ------------------------------------------------------------------------------------------------
* noise_tb.sp   memory-cell sampled noise, estimated from .noise
* ------------------------------------------------------------------------------------------------
* This is an estimate, not a simulation of sampling: ngspice has no periodic noise analysis. One cell
* of the core (A+) is built from its own device lines and held in track (switch closed). .noise gives
* the gate-voltage density S(f) from 1 Hz to 10 GHz; the held current is gm times the gate voltage,
* with gm = 1/|H| of the node current to the gate at 1 Hz.
* A held sample is read half a clock (Th) after it was taken, and the cell's own slow noise is present
* at both times, so it cancels: the sample's variance is gm^2 * integral of S(f) * 4 sin^2(pi f Th).
* Above f = 1/(4 Th) the weight is taken as its mean, 2 (the points are too sparse for the sine).
* Per clock, four cells sample once each and s moves by 2 i_in, so the count ratio over N clocks has
* a noise of sigma/(FS sqrt(N)): the same as one cell's sample noise averaged over N.
* noise_plain_* is the unweighted integral (no cancellation), printed beside it as a bound.
* Bias noise is common to the four cells and leaves the differential state: the bias nets reach the
* cell through noiseless 1 GOhm and 1 uF low-passes. No klu: it breaks .noise.
VDD    vdd 0 {vdd}
VBENCH vb  0 {vdd}

* ---- reference and bias ------------------------------------------------------------------------
* 1.0 uA from a PMOS mirror on the bench supply (compliance up to VBENCH)
IREFS irs  0    1u
XIRD  irs  irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO  iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF iref 0    50f
* rotation held at R2R1R0 = 111 (unit 2), its DAC unit drawn from the bench supply
XB    iref vbp0 vbpc0 vbnc0 vb   vdd vdd vdd 0 0 0 vdd 0 argic_bias

* ---- noiseless bias low-pass -------------------------------------------------------------------
RFP  vbp0  vbp  1G noisy=0
CFP  vbp   vdd  1u
RFPC vbpc0 vbpc 1G noisy=0
CFPC vbpc  vdd  1u
RFNC vbnc0 vbnc 1G noisy=0
CFNC vbnc  0    1u

* ---- cell A+ in track --------------------------------------------------------------------------
XMJ1A jap vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJ1B jap vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJ2A jap vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJ2B jap vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJC nap vbpc jap vdd sky130_fd_pr__pfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMC  nap vbnc xap 0   sky130_fd_pr__nfet_01v8 w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMM1 xap gap  0   0   sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMM2 xap gap  0   0   sky130_fd_pr__nfet_01v8 w=2   l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
XCG1 0   gap  0   0   sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
XCG2 0   gap  0   0   sky130_fd_pr__nfet_01v8 w=8   l=15   ad=2.32  as=2.32  pd=16.58 ps=16.58
XSN  nap vdd  gap 0   sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSP  nap 0    gap vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDN  gap 0    gap 0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDP  gap vdd  gap vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- node load ---------------------------------------------------------------------------------
* summing-node wire and switches, as in the integrator benches
CNAP nap 0   30f
IIN  0   nap dc 0 ac 1

.control
noise v(gap) IIN dec 20 1 10G
setplot noise1
let f = frequency
let n = length(f)
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
let gm = 1 / gain
let s2 = onoise_spectrum * onoise_spectrum
let tclk = 30.517578125e-6
let nclk = 256
let fs = 0.25e-6
let th = tclk / 2
let w = 4 * sin(pi * f * th) * sin(pi * f * th)
let hi = f gt (0.25 / th)
let w = w * (1 - hi) + 2 * hi
let df = f[1, n - 1] - f[0, n - 2]
let ws = w * s2
let pw = (ws[1, n - 1] + ws[0, n - 2]) / 2 * df
let pp = (s2[1, n - 1] + s2[0, n - 2]) / 2 * df
let var_w = mean(pw) * length(pw)
let var_p = mean(pp) * length(pp)
let noise_sample_na = gm * sqrt(var_w) * 1e9
let noise_plain_sample_na = gm * sqrt(var_p) * 1e9
let noise_gm_us = gm * 1e6
let noise_sample_pct = noise_sample_na * 1e-9 / fs * 100
let noise_256_pct = noise_sample_pct / sqrt(nclk)
let noise_plain_256_pct = noise_plain_sample_na * 1e-9 / fs * 100 / sqrt(nclk)
echo "noise_gm_us = $&noise_gm_us"
echo "noise_sample_na = $&noise_sample_na"
echo "noise_plain_sample_na = $&noise_plain_sample_na"
echo "noise_sample_pct = $&noise_sample_pct"
echo "noise_256_pct = $&noise_256_pct"
echo "noise_plain_256_pct = $&noise_plain_256_pct"
.endc
.end
