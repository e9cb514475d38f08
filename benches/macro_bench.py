# ---------------------------------------------------------------------------------------------------------
# benches/macro_bench.py: deck and timing shared by the macro benches
# ---------------------------------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- timing from reset ----
# CLK rises at (k + 1/2) T and RSTN at 1.5 T + 2 us; the clock generator releases the analog reset at 2 T, so
# decision n is taken as P1 falls at (2 + n) T.  The decimator's reset leaves through two flops: its edge m
# (m = 1..256) at (3.5 + m) T counts decision m + 1, and its first window closes at 259.5 T.
T = 1.0 / 32768.0
T_RSTN = 1.5 * T + 2e-6
WINDOW = 256


def t_decision(n):
    """Time at which decision n (1-based) has been taken and BS has settled (P1 falls at (2 + n) T)."""
    return (2 + n) * T + 3e-6


def t_window_end(clocks=WINDOW):
    """A stop time just after the decimator's first window of `clocks` counts (256 x 2^win_sel) has closed."""
    return (3.5 + clocks) * T + 2e-6


# The outside reference: 1.0 uA through a PMOS mirror from the bench supply, so the IREF pin can never rise
# above VBENCH (an ideal source with 1 GOhm let the operating point park the pin at 974 V, the bias's
# zero-current state). W=4 L=8 units: ~1% mismatch sigma; its channel-length error scales J and the DAC
# alike.
IREF_SOURCE = """* reference: 1.0 uA from a PMOS mirror on the bench supply (compliance up to VBENCH)
IREFS irs 0 1u
XIRD irs irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO iref irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIREF iref 0 50f"""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: this bench runs under signoff (signoff sim / signoff run)")
    return value


def bench_env():
    """What signoff gives a command bench: header, netlist, run folder, temperature and supply."""
    return (env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR")), float(env("SIGNOFF_TEMP")),
            float(env("SIGNOFF_VDD")))


def cost_line():
    """The bench's cost, printed as a comment line for the CPU table (doc/cpu_table.py): its completed
    transient runs, simulated clocks and time points, and the CPU time of its finished child processes."""
    import resource
    from argic import NgspiceSession
    totals = NgspiceSession.totals()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cost: {totals['runs']} runs, {totals['seconds'] / T:.1f} simulated clocks, "
          f"{totals['points']} time points, CPU {cpu.ru_utime + cpu.ru_stime:.1f} s", flush=True)


def compile_decimator(run_dir):
    """Compile the decimator and its d_cosim wrapper into run_dir (each run its own copy: no cache)."""
    vvp = Path(run_dir) / "argic_dec_cosim.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/argic_dec.sv"),
           str(ROOT / "benches/argic_dec_cosim.sv")]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise SystemExit(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return vvp


def deck_text(header, netlist, vvp, extra="", params=None):
    """The macro deck. params: initial .param values (t0..t5, fben, iin, ws0..ws2). vvp None: no decimator
    (the trim session: ngspice-45's Icarus shim does not survive a reset, see DECIMATOR_NOTE)."""
    p = {"t0": 0, "t1": 0, "t2": 0, "t3": 0, "t4": 0, "t5": 1, "fben": 1, "iin": 0.0, "ws0": 0, "ws1": 0, "ws2": 0}
    p.update(params or {})
    plist = " ".join(f"{k}={v:.12g}" for k, v in p.items())
    return f"""* ARGIC macro bench deck, written by benches/macro_bench.py
.include {header}
.include {netlist}
.include {ROOT}/cells/argic_integ.spice
.include {ROOT}/cells/argic_top.spice
.param {plist}
.param tclk={T:.12g}
* Gear integration with the truncation-error tolerance at ngspice's analog default (7; XSPICE would cut it
* to 1, a 2.7x slower run). With the trapezoidal rule at 7, 18 of 69 comparator decisions came out wrong in
* simulation (states of up to 0.35 uA, 33 mV); gear at 7 and the trapezoidal rule at 1 got all right. KLU:
* 1.6x faster on this ~300-device deck. The loop bench counts wrong decisions in every run.
* rshunt: 1 TOhm from every node to ground (0.7 pA at a memory gate: 5 nV of droop a phase); without it the
* operating point at ss reported a singular matrix at the latch output and VBNC.
* reltol 1e-4: at the default 1e-3 the comparator's latch flipped late in phase 2 with nothing driving it
* (every such clock counts with no feedback); 1e-4, 1e-5 and trtol 1 gave the same decisions.
* chgtol 5e-14: the charge floor of the truncation-error test, so it loosens only nodes holding under 50 fC
* (gates and clock wiring; a memory gate holds 1.6 pC). A third less CPU; against reltol 1e-5 at default
* chgtol it gave the same decisions as the setting without it, and offsets within 2 pA.
.options reltol=1e-4 xtrtol=7 trtol=7 method=gear klu rshunt=1e12 chgtol=5e-14
* supplies: VDD feeds the macro only
VDD vdd 0 {{vdd}}
VBENCH vb 0 {{vdd}}
{IREF_SOURCE}
* input current into IIN, 10 GOhm and 100 fF across the source
IIN 0 iin {{iin}}
RIIN iin 0 10G
CIIN iin 0 100f
* clock and reset through 1 kOhm, 5 ns edges
VCLK clks 0 pulse(0 {{vdd}} {{tclk/2}} 5n 5n {{tclk/2-5n}} {{tclk}})
RCLK clks clk 1k
VRST rsts 0 pwl(0 0 {T_RSTN:.12g} 0 {T_RSTN + 5e-9:.12g} {{vdd}})
RRST rsts rstn 1k
* static controls through 1 kOhm
VFB fbs 0 {{fben*vdd}}
RFB fbs fben 1k
VT0 t0s 0 {{t0*vdd}}
RT0 t0s t0 1k
VT1 t1s 0 {{t1*vdd}}
RT1 t1s t1 1k
VT2 t2s 0 {{t2*vdd}}
RT2 t2s t2 1k
VT3 t3s 0 {{t3*vdd}}
RT3 t3s t3 1k
VT4 t4s 0 {{t4*vdd}}
RT4 t4s t4 1k
VT5 t5s 0 {{t5*vdd}}
RT5 t5s t5 1k
* the macro
XDUT vdd 0 iref iin clk rstn fben t0 t1 t2 t3 t4 t5 bs argic_top
CBS bs 0 10f
{decimator_text(vvp) if vvp else "* no decimator in this deck"}
{extra}
.end
"""


def decimator_text(vvp):
    """The decimator's lines. The compiled file is named relative to the run folder, ngspice's working folder:
    ngspice lowercases the .model line, quotes and all, so a full path with capitals was not found."""
    bits_wc = " ".join(f"wc{b}" for b in range(16, -1, -1))
    bits_acc = " ".join(f"acc{b}" for b in range(13, -1, -1))
    awc = " ".join(f"awc{b}" for b in range(16, -1, -1))
    return f"""* the decimator (d_cosim, Icarus); win_sel from the params ws2 ws1 ws0
VWS0 ws0a 0 {{ws0*vdd}}
VWS1 ws1a 0 {{ws1*vdd}}
VWS2 ws2a 0 {{ws2*vdd}}
abrg [clk rstn bs ws2a ws1a ws0a] [dclk drstn dbs ws2 ws1 ws0] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
adec [dclk drstn dbs ws2 ws1 ws0] [wv {bits_wc} {bits_acc}] argic_dec
.model argic_dec d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"]
aout [wv {bits_wc}] [awv {awc}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1"""


DECIMATOR_NOTE = """ngspice-45's Icarus shim (d_cosim, ivlng) loads Icarus once per process: after a reset the co-simulator
has no ports ("mismatched XSPICE/co-simulator input counts: 3/0", seen here) and the next run gives nothing. So a
run that reads the decimator is the first and only run of its ngspice process: the trim runs in a session of
the deck without the decimator, and each closed-loop run in a fresh session of the deck with it. The sessions of
one sample read the same deck with the same .option seed, so they draw the same mismatch; mismatch_signature()
reads it back in each, and the bench fails unless they agree."""

# Devices of blocks that stay schematic: the extracted core's devices are renumbered.
SIGNATURE_DEVICES = [("xdut.xbias.xmn0", "nfet"), ("xdut.xbias.xmpb", "pfet"), ("xdut.xbias.xms1", "nfet"),
                     ("xdut.xtrim.xref", "nfet"), ("xdut.xbias.xmn4", "nfet")]


def mismatch_signature(session):
    """Threshold shifts (delvto, V) of a few devices: equal in every session of one sample."""
    from argic import SimError
    values = []
    for dev, kind in SIGNATURE_DEVICES:
        name = f"@m.{dev}.msky130_fd_pr__{kind}_01v8[delvto]"
        found = re.findall(r"=\s*(\S+)\s*$", session.command(f"print {name}"), re.M)
        try:
            values.append(float(found[-1]))
        except (IndexError, ValueError):
            raise SimError(f"can't read {name}") from None
    return values


def closed_loop_session(run_dir, name, header, netlist, vvp, params, stop, temp, extra=""):
    """One closed-loop run in a fresh ngspice process (the decimator's only run in it). Returns the session
    after the run, for readings; the caller closes it. Fails unless the run was at `temp`."""
    from argic import NgspiceSession, SimError
    if vvp is not None and Path(vvp).resolve().parent != Path(run_dir).resolve():
        raise SimError(f"{name}: the decimator {vvp} is not in the run folder {run_dir}, where ngspice looks")
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text(deck_text(header, netlist, vvp, extra=extra, params=params))
    session = NgspiceSession(deck, cwd=run_dir, timeout_s=1800)
    try:
        out = session.tran(1e-6, stop)
        temps = [float(x) for x in re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", out)]
        if not temps or any(abs(t - temp) > 1e-6 for t in temps):
            raise SimError(f"{name}: the run was at TEMP {temps}, not {temp}")
        if any("mismatched XSPICE/co-simulator" in line for line in session.log):
            raise SimError(f"{name}: the decimator's co-simulation lost its ports")
    except Exception:
        session.close()
        raise
    return session


def code_params(code):
    return {f"t{bit}": (code >> bit) & 1 for bit in range(6)}


def win_count_expr():
    """An ngspice vector expression for the signed 17-bit win_count from the DAC-bridged bits."""
    terms = [f"(v(awc{b}) gt 0.5)*{2 ** b}" for b in range(16)]
    return "(" + " + ".join(terms) + f") - (v(awc16) gt 0.5)*{2 ** 16}"


def spurious_bs(session, run_dir, name, vdd):
    """BS changes more than 1 us after the last decision edge over the run (argic.bitstream)."""
    import numpy as np
    from argic import SimError
    from argic.bitstream import late_changes
    path = Path(run_dir) / f"{name}_bs.dat"
    session.command(f"wrdata {path} v(bs) v(xdut.p1) v(xdut.p1a)")
    try:
        data = np.loadtxt(path)
        count, times = late_changes(data[:, 0], data[:, 1], data[:, 3], data[:, 5], vdd)
    except (OSError, ValueError, IndexError) as error:
        raise SimError(f"{name}: can't read BS, P1 and P1A back: {error}") from None
    return count, times
