# ---------------------------------------------------------------------------------------------------------
# benches/model.py: real-number model against the transistors, one corner
# ---------------------------------------------------------------------------------------------------------

import concurrent.futures
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

import macro_bench as mb  # noqa: E402
import model_run as mr  # noqa: E402
import offset as ob  # noqa: E402
from core_source import core_source  # noqa: E402
from argic import NgspiceSession, SimError, TrimError, residue, search  # noqa: E402

# The leak is read with FBEN high just past full scale (BS held high, the DAC sinking FS every phase), not in
# the open loop: with FBEN low the parked DAC leaks about 11 nA into each node at ff_hot.

# ---- settings ----
FS = mr.FS
PROCESSES = 3                  # ngspice processes at once, one thread each
CLOCKS_OPEN = 16
CLOCKS_OVER = 12
OVER_DELTA = 16e-9             # past full scale: s moves 2 x 16 nA a clock
OVER_CODE = 32
OVER_STEPS_MIN = 8
CASES = {                      # name: (input current, clocks)
    "pos": (+0.125e-6, 256),
    "neg": (-0.125e-6, 256),
    "p09": (+0.9 * FS, 48),
    "n09": (-0.9 * FS, 48),
}
HALF = ("pos", "neg")
NEAR_FS = ("p09", "n09")
SESSIONS = (("pos",), ("neg",), ("p09", "n09"))   # closed-loop cases by process
CELL_STEP = 0.25 * mr.HD2_AMP      # staircase step, up to i/Idc = 0.25
CELL_HALF_STEPS = 4
# At 0.9 FS the loop's |s| reaches 2 FS + 2 |i| = 0.95 uA: a copy carries up to J + 0.475 uA and its own gain
# error on top (1.513 uA read at tt), past argic.residue's default 1.5 J.
COPY_RANGE_NEAR_FS = (0.4 * residue.J, 1.6 * residue.J)
# Past full scale BS starts low from reset, so the first step is 2 (i + FS), about 1.06 uA, and s then ramps by
# 2 OVER_DELTA a clock: a copy carries up to J + 0.53 + 0.19 uA by the last clock, and J is about 5 % high at
# ff_hot (1.605 uA read in window 1, 1.701 in window 11). The fit takes only the steps after BS settles.
COPY_RANGE_OVER = (0.2 * residue.J, 1.8 * residue.J)
DAC_NODES = (0.6, 0.75, 0.9)
DAC_NODE = 0.75


# ---- memory cell pair: gain error and HD2 ----

def cell_staircase():
    """[(level in A, clocks)]: settle at zero, then up and down through the levels, so that a memory of the
    previous level enters the two passes with opposite signs and cancels in the fit."""
    up = [k * CELL_STEP for k in range(-CELL_HALF_STEPS, CELL_HALF_STEPS + 1)]
    return [(0.0, 3), (up[0], 3)] + [(x, 2) for x in up[1:]] + [(up[-1], 1)] + [(x, 2) for x in up[-2::-1]]


def cell_deck(header, netlist, staircase):
    """One cell of the core as a track-and-hold (benches/thd.sp's circuit), fed a staircase of DC levels
    that change in the middle of phase 2, from 3 T on.  Returns the deck, its stop time, the PWL knots and
    the time of the P2A fall that ends the hold of each level's last clock."""
    t = mb.T
    knots = [(0.0, 0.0)]
    ends = []
    clock = 3
    for level, clocks in staircase:
        start = (clock + 0.25) * t
        knots += [(start, knots[-1][1]), (start + 100e-9, level)]
        clock += clocks
        ends.append((clock + 0.5) * t)
    stop = (clock + 1) * t
    pwl = " ".join(f"{x:.12g} {y:.12g}" for x, y in knots)
    pwl_neg = " ".join(f"{x:.12g} {-y:.12g}" for x, y in knots)
    knots_t, knots_i = (np.array(v) for v in zip(*knots))
    return f"""* ARGIC model bench: one memory cell of the core, DC staircase (written by benches/model.py)
.include {header}
.include {netlist}
.param tclk={t:.12g}
VDD vdd 0 {{vdd}}
VBENCH vb 0 {{vdd}}
{mb.IREF_SOURCE}
VCLK clks 0 pulse(0 {{vdd}} {{tclk/2}} 5n 5n {{tclk/2-5n}} {{tclk}})
RCLK clks clk 1k
VRST rsts 0 pwl(0 0 {mb.T_RSTN:.12g} 0 {mb.T_RSTN + 5e-9:.12g} {{vdd}})
RRST rsts rstn 1k
* rotation held at R2R1R0 = 111 (unit 2), its DAC unit drawn from the bench supply
XB iref vbp vbpc vbnc vb vdd vdd vdd 0 0 0 vdd 0 argic_bias
XCK clk rstn p1 p1b p1a p1ab p2 p2b p2a p2ab rsti vdd 0 argic_clkgen
XC nap nbp nan nbn p1a p1ab p2a p2ab p2 p2b vbp vbpc iref vbnc vdd 0 argic_sicore
* input: into NAP on phase 1, into a 0.7 V dump on phase 2; A- gets the same inverted (common mode quiet)
IIN 0 iin pwl({pwl})
RIIN iin 0 10G
CIIN iin 0 100f
XS iin nap dump p1 p1b p2 p2b vdd 0 argic_steer
VDUMP dump 0 0.7
IINM 0 iinm pwl({pwl_neg})
RIINM iinm 0 10G
CIINM iinm 0 100f
XSM iinm nan dumpm p1 p1b p2 p2b vdd 0 argic_steer
VDUMPM dumpm 0 0.7
* phase 2: A+ and A- give their held currents to B+ and B-, which track them, through VAM and VAMM
VAM nap nam 0
XTN nam p2 nbp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP nam p2b nbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VAMM nan namm 0
XTNM namm p2 nbn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPM namm p2b nbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reltol 1e-5: the quadratic term is ~70 pA of 1.25 uA at tt; 1e-6 gave the same fit within 0.3 % (tt)
.options klu method=gear reltol=1e-5 abstol=1e-14
.save i(VAM) i(VAMM) v(p2a)
.end
""", stop, (knots_t, knots_i), ends


def cell_parameters(run_dir, header, netlist, temp):
    """(pair fit, A+ fit, levels) from the cell deck at the corner.  Each level is read 1 us before the
    P2A fall that ends the hold of its last clock (A+ and A- tracked +-level in the phase 1 before).  The
    loop holds s = a+ - a-, so the pair's half-difference is what it sees: the halves' second-order terms
    cancel in it, and what is left of HD2 is their difference."""
    staircase = cell_staircase()
    text, stop, _, ends = cell_deck(header, netlist, staircase)
    deck = run_dir / "cell.sp"
    deck.write_text(text)
    path = run_dir / "cell.dat"
    with NgspiceSession(deck, cwd=run_dir, timeout_s=1800) as session:
        session.set_temp(temp)
        session.tran(0.1e-6, stop)
        path.unlink(missing_ok=True)
        session.command(f"wrdata {path} i(VAM) i(VAMM) v(p2a)")
    try:
        data = np.loadtxt(path)
        t, iam, iamm, p2a = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    except (OSError, ValueError, IndexError) as error:
        raise SimError(f"cell: can't read the record back: {error}") from None
    vdd = float(mb.env("SIGNOFF_VDD"))
    high = p2a > vdd / 2
    falls = t[1:][high[:-1] & ~high[1:]]
    levels, held, held_minus = [], [], []
    for (level, _), end in list(zip(staircase, ends))[1:]:
        near = falls[np.abs(falls - end) < 0.1 * mb.T]
        if len(near) != 1:
            raise SimError(f"cell: {len(near)} P2A falls near {end / mb.T:.2f} T, not one")
        levels.append(level)
        # A+ holds J + i against its J source, so the current out of its node through VAM is -i.
        held.append(-float(np.interp(near[0] - 1e-6, t, iam)))
        held_minus.append(-float(np.interp(near[0] - 1e-6, t, iamm)))
    pair = (np.array(held) - np.array(held_minus)) / 2
    return mr.cell_fit(levels, pair), mr.cell_fit(levels, held), levels


# ---- feedback DAC: weight against FS ----

# The rotation's five states (R0, R1, R2), one for each unit of the bias's diode (argic_dem's Johnson count).
DAC_STATES = ((0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 1), (0, 0, 1))


def dac_deck(header, netlist):
    return f"""* ARGIC model bench: feedback DAC sink current with its bias (written by benches/model.py)
.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}
VBENCH vb 0 {{vdd}}
* reference: 1.0 uA from a PMOS mirror on the bench supply, read by VIREF
IREFS irs 0 1u
XIRD irs irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRO irefm irs vb vb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIREF irefm iref 0
CIREF iref 0 50f
* rotation state from sources, stepped by the bench
VR0 r0 0 0
VR1 r1 0 0
VR2 r2 0 0
VR0B r0b 0 {{vdd}}
VR1B r1b 0 {{vdd}}
VR2B r2b 0 {{vdd}}
XB iref vbp vbpc vbnc dacd r0 r1 r2 r0b r1b r2b vdd 0 argic_bias
* y = 1, phase 1: the DAC sinks from NP
VY y 0 {{vdd}}
VYB yb 0 0
VFB fben 0 {{vdd}}
VRS rstn 0 {{vdd}}
VP1 p1 0 {{vdd}}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {{vdd}}
VNP np 0 {DAC_NODE}
VNN nn 0 {DAC_NODE}
XD y yb fben rstn p1 p1b p2 p2b np nn dacd vbnc vdd 0 argic_fbdac
.options reltol=1e-6 abstol=1e-15
.end
"""


def dac_parameters(run_dir, header, netlist):
    """{node voltage: DAC current (A)} and the IREF pin current (A), by operating points at the corner.  Each
    current is the mean over the rotation's five states, as the loop sees it, each state's DAC current scaled
    to the mean IREF pin current by its own pin reading."""
    deck = run_dir / "dac.sp"
    deck.write_text(dac_deck(header, netlist))
    vdd = float(mb.env("SIGNOFF_VDD"))
    per_state = {vnode: [] for vnode in DAC_NODES}
    irefs = []
    with NgspiceSession(deck, cwd=run_dir, timeout_s=600) as session:
        for state in DAC_STATES:
            session.command("\n".join(f"alter VR{k} dc={bit * vdd:.6g}\nalter VR{k}B dc={(1 - bit) * vdd:.6g}"
                                      for k, bit in enumerate(state)))
            for vnode in DAC_NODES:
                session.command(f"alter VNP dc={vnode:.6g}\nalter VNN dc={vnode:.6g}")
                session.command("destroy all")
                session.command("op")
                i_np = session.value_at_end("i(VNP)")
                i_nn = session.value_at_end("i(VNN)")
                iref_state = session.value_at_end("i(VIREF)")
                if abs(i_nn) > 1e-3 * abs(i_np):
                    raise SimError(f"dac: NN carries {i_nn * 1e9:.4g} nA while the DAC is steered to NP")
                if not 0.5e-6 < iref_state < 1.5e-6:
                    raise SimError(f"dac: the IREF pin reads {iref_state!r} A in state {state}")
                # the sink draws current out of VNP's + terminal
                per_state[vnode].append((-i_np, iref_state))
                if vnode == DAC_NODE:
                    irefs.append(iref_state)
    iref = float(np.mean(irefs))
    currents = {vnode: float(np.mean([i * iref / pin for i, pin in rows])) for vnode, rows in per_state.items()}
    for vnode, current in currents.items():
        if not 0.5 * FS < current < 1.5 * FS:
            raise SimError(f"dac: the sink reads {current * 1e9:.4g} nA at {vnode} V: not a sink of about FS")
    return currents, iref


# ---- the macro ----

def checked_tran(session, name, stop, temp):
    """A transient from the last reset; fails unless it ran at `temp`."""
    out = session.tran(1e-6, stop)
    temps = [float(x) for x in re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", out)]
    if not temps or any(abs(x - temp) > 1e-6 for x in temps):
        raise SimError(f"{name}: the run was at TEMP {temps}, not {temp}")


def record(session, run_dir, name, clocks, vdd, copy_range):
    """s[0..clocks], y[0..clocks] at the phase-2 windows after reset (argic.residue)."""
    stop = ob.stop_time(clocks)
    path = Path(run_dir) / f"{name}.dat"
    path.unlink(missing_ok=True)
    session.command(f"wrdata {path} i(vcpa) i(vcpn) v(bs) v(xdut.p2)")
    try:
        data = np.loadtxt(path)
        t, i_plus, i_minus, bs, p2 = data[:, 0], -data[:, 1], -data[:, 3], data[:, 5], data[:, 7]
    except (OSError, ValueError, IndexError) as error:
        raise SimError(f"{name}: can't read the record back: {error}") from None
    if t[-1] < stop * (1 - 1e-9):
        raise SimError(f"{name}: the record ends at {t[-1]:.6g} s, before {stop:.6g} s")
    return (t, i_plus, i_minus, bs, p2), residue.states(t, i_plus, i_minus, bs, p2, vdd, clocks,
                                                         start=mb.T_RSTN, copy_range=copy_range)


def setup(session, code, fben, iin, vdd):
    for key, value in dict(mb.code_params(code), fben=fben, iin=iin, vdd=vdd).items():
        session.alterparam(key, value)
    session.reset()


def late_bs(session, run_dir, name, vdd):
    late, times = mb.spurious_bs(session, run_dir, name, vdd)
    if late:
        print(f"# {name}: BS changed away from a decision at {', '.join(f'{x * 1e6:.2f}' for x in times[:8])} us")
    return late


def over_run(session, run_dir, name, sign, vdd, temp):
    """Past full scale with FBEN high: BS holds at `sign` and the DAC sinks FS every phase, so the steps of s
    are the drift 2 (i - FS y) + 2 e less the leak (1 - rho) s, the DAC converting as in the loop.  The steps
    after BS settles are fitted (argic.residue.leak_fit).  Returns (rho, drift at s = 0, late BS changes)."""
    iin = sign * (FS + OVER_DELTA)
    setup(session, OVER_CODE, 1, iin, vdd)
    checked_tran(session, name, ob.stop_time(CLOCKS_OVER), temp)
    _, (s, y) = record(session, run_dir, name, CLOCKS_OVER, vdd, COPY_RANGE_OVER)
    off = np.nonzero(y[:CLOCKS_OVER] != sign)[0]
    first = int(off[-1]) + 1 if len(off) else 0
    steps = np.diff(s)[first:]
    if len(steps) < OVER_STEPS_MIN:
        raise SimError(f"{name}: BS held {sign:+d} over {len(steps)} steps only, not {OVER_STEPS_MIN}")
    if np.ptp(s[first:-1]) < residue.FIT_SPAN or np.any(np.abs(steps - np.mean(steps)) > residue.STEP_TOL):
        raise SimError(f"{name}: the steps of s are not a drift past full scale")
    rho, at_zero = residue.leak_fit(s[first:-1], steps)
    late = late_bs(session, run_dir, name, vdd)
    print(f"# {name}: code {OVER_CODE}, {CLOCKS_OVER} clocks at {iin * 1e9:+.1f} nA, BS {sign:+d} from step "
          f"{first}: rho {rho:.5f}, drift at s = 0 {at_zero * 1e9:+.4f} nA "
          f"(s {s[first] * 1e9:+.2f} -> {s[-1] * 1e9:+.2f} nA)", flush=True)
    return rho, at_zero, late


def closed_run(session, run_dir, name, code, iin, clocks, vdd, temp, copy_range):
    """One closed-loop run from reset, read as benches/offset.py's residue_run reads it, with the copies'
    accepted range widened near full scale.  Returns (Residue, late BS changes)."""
    setup(session, code, 1, iin, vdd)
    checked_tran(session, name, ob.stop_time(clocks), temp)
    _, (s, y) = record(session, run_dir, name, clocks, vdd, copy_range)
    reading = residue.offset(s, y)
    late = late_bs(session, run_dir, name, vdd)
    print(f"# {name}: code {code}, {clocks} clocks at {iin * 1e9:+.1f} nA: {reading.offset * 1e9:+.4f} nA "
          f"(count {reading.count}, s {reading.s_first * 1e9:+.2f} -> {reading.s_last * 1e9:+.2f} nA, "
          f"worst step off {reading.worst_step * 1e9:.2f} nA)", flush=True)
    return reading, late


def in_session(deck, run_dir, temp, work):
    """work(session) in a fresh ngspice process on the shared deck; returns (result, mismatch signature)."""
    with NgspiceSession(deck, cwd=run_dir, timeout_s=1800) as session:
        session.set_temp(temp)
        result = work(session)
        return result, mb.mismatch_signature(session)


def main():
    header, netlist, run_dir, temp, vdd = mb.bench_env()
    corner = mb.env("SIGNOFF_CORNER")
    core = core_source(netlist)
    wall = time.monotonic()
    deck = run_dir / "model_deck.sp"
    deck.write_text(mb.deck_text(header, netlist, None, extra=ob.PROBE))
    clocks = 0
    late = 0
    signatures = {}

    try:
        dac, iref = dac_parameters(run_dir, header, netlist)
        print("# dac: " + ", ".join(f"{v:g} V {i * 1e9:.4f} nA" for v, i in dac.items())
              + f"; IREF pin {iref * 1e9:.3f} nA", flush=True)
        with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
            cell_job = pool.submit(cell_parameters, run_dir, header, netlist, temp)
            over_job = pool.submit(in_session, deck, run_dir, temp,
                                   lambda session: over_run(session, run_dir, "over_pos", +1, vdd, temp))
            open_job = pool.submit(in_session, deck, run_dir, temp,
                                   lambda session: ob.residue_run(session, run_dir, "open_zero", 32, 0, 0.0,
                                                                  CLOCKS_OPEN, vdd))
            pair, cell_a, levels = cell_job.result()
            (rho, drift_over, late_over), signatures["over_pos"] = over_job.result()
            (zero_open, half, _), signatures["open_zero"] = open_job.result()
        clocks += 2 * 2.5 + CLOCKS_OVER + CLOCKS_OPEN
        print(f"# cell pair: {len(levels)} settled levels, fit residual {pair.rms_error * 1e12:.2f} pA, "
              f"held offset {pair.offset * 1e9:+.3f} nA; A+ alone: HD2 {cell_a.hd2:+.3e}", flush=True)
        late += late_over
        params = {"OFFSET": zero_open.offset + half, "RHO": rho, "GAIN_ERR": pair.gain_err, "HD2": pair.hd2,
                  "DAC_ERR": dac[DAC_NODE] / FS - 1}
        # The parameters make the model; the trim searches it, as it would a die.
        result = search(mr.ModelTrimDevice(mr.Model(run_dir, params, "model_trim")))
        code = result.code

        def closed_work(names):
            def work(session):
                out = {}
                for name in names:
                    iin, n = CASES[name]
                    wide = COPY_RANGE_NEAR_FS if name in NEAR_FS else None
                    out[name] = closed_run(session, run_dir, f"closed_{name}", code, iin, n, vdd, temp, wide)
                return out
            return work

        readings = {}
        with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
            jobs = [pool.submit(in_session, deck, run_dir, temp, closed_work(names)) for names in SESSIONS]
            for names, job in zip(SESSIONS, jobs):
                out, signatures["+".join(names)] = job.result()
                for name, (reading, late_run) in out.items():
                    readings[name] = reading
                    late += late_run
        clocks += sum(2.5 + n for _, n in CASES.values())
        reference = next(iter(signatures.values()))
        if any(sig != reference for sig in signatures.values()):
            raise SimError(f"the ngspice processes drew different mismatch: {signatures}")

        model = mr.Model(run_dir, params, "model_fit")
        zero = mr.Model(run_dir, None, "model_zero")
        ratio_m, ratio_t, corr_m, corr_z, corr_t = {}, {}, {}, {}, {}
        for name, (iin, n) in CASES.items():
            run_m = model.run(code, 1, iin, n, trace=True)
            run_z = zero.run(code, 1, iin, n, trace=True)
            reading = readings[name]
            ratio_m[name], corr_m[name] = run_m.ratio, run_m.corrected
            corr_z[name] = run_z.corrected
            ratio_t[name] = reading.count / reading.clocks
            corr_t[name] = mr.corrected_ratio(reading.count, reading.s_first, reading.s_last, reading.clocks)
        keys = list(CASES)
        ratio_diff = mr.differences_pct(ratio_m, ratio_t, keys)
        corr_diff = mr.differences_pct(corr_m, corr_t, keys)
        zero_diff = mr.differences_pct(corr_z, corr_t, keys)
        parts = {label: {source: mr.split(values, pair_keys) for source, values in
                         (("model", corr_m), ("zero", corr_z), ("tr", corr_t))}
                 for label, pair_keys in (("half", HALF), ("09", NEAR_FS))}
    except (SimError, TrimError, residue.ResidueError, mr.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# corner {corner}; sources: parameters and ratios 'model' from model/argic_model.sv in Icarus; "
          f"'transistors' from the macro deck and the cell and DAC decks in ngspice, memory core {core}, "
          "every other block schematic")
    print(f"# {len(signatures)} macro processes, one mismatch signature: {reference}")
    print(f"trim_code = {result.code}")
    print(f"trim_saturated = {1 if result.saturated else 0}")
    print(f"# trim on the model: {result.status}; readings (code, bs): {result.readings}")
    print("# parameters (transistors: offset from the macro in open loop, rho from the macro past full scale "
          "with FBEN high, gain error and HD2 from the cell pair deck, DAC weight from the DAC deck)")
    print(f"offset_na = {params['OFFSET'] * 1e9:.4f}")
    print(f"half_sink_na = {half * 1e9:.4f}")
    print(f"rho = {params['RHO']:.6f}")
    print(f"drift_over_na = {drift_over * 1e9:.4f}")
    print(f"gain_err_pct = {params['GAIN_ERR'] * 100:.5f}")
    print(f"hd2 = {params['HD2']:.4e}")
    print(f"hd2_db = {mr.hd2_db(params['HD2']):.2f}")
    print(f"hd2_sign = {1 if params['HD2'] >= 0 else -1}")
    print(f"hd2_cell_a = {cell_a.hd2:.4e}")
    print(f"gain_err_cell_a_pct = {cell_a.gain_err * 100:.5f}")
    print(f"dac_err_pct = {params['DAC_ERR'] * 100:.4f}")
    for vnode, current in dac.items():
        print(f"dac_na_{int(round(vnode * 100)):03d} = {current * 1e9:.4f}")
    print(f"dac_vs_iref_pct = {(dac[DAC_NODE] / (iref / 4) - 1) * 100:.4f}")
    print("# count ratios (model, transistors) and residue-corrected ratios (model, zero model, transistors)")
    for name in keys:
        print(f"ratio_{name}_model = {ratio_m[name]:.6f}")
        print(f"ratio_{name}_tr = {ratio_t[name]:.6f}")
        print(f"corr_{name}_model = {corr_m[name]:.6f}")
        print(f"corr_{name}_zero = {corr_z[name]:.6f}")
        print(f"corr_{name}_tr = {corr_t[name]:.6f}")
        print(f"corr_diff_{name}_pct = {corr_diff[name]:.4f}")
        print(f"zero_diff_{name}_pct = {zero_diff[name]:.4f}")
    print("# residue-corrected ratios split into a common part (offset: (r+ + r-) / 2) and a differential part "
          "(gain, DAC weight, leak: (r+ - r-) / 2), % FS; diff = model (or zero model) less transistors")
    for label, by_source in parts.items():
        for part in ("common", "diff"):
            for source in ("model", "zero", "tr"):
                print(f"split_{label}_{part}_{source}_pct = {by_source[source][part] * 100:.4f}")
            for source in ("model", "zero"):
                print(f"split_{label}_{part}_{source}_err_pct = "
                      f"{(by_source[source][part] - by_source['tr'][part]) * 100:.4f}")
    print(f"ratio_diff_pct = {mr.worst(ratio_diff, HALF):.4f}")
    print(f"resid_diff_half_pct = {mr.worst(corr_diff, HALF):.4f}")
    print(f"resid_diff_09_pct = {mr.worst(corr_diff, NEAR_FS):.4f}")
    print(f"zero_diff_half_pct = {mr.worst(zero_diff, HALF):.4f}")
    print(f"zero_diff_09_pct = {mr.worst(zero_diff, NEAR_FS):.4f}")
    print(f"spurious_bs = {late}")
    print(f"# {clocks:g} simulated macro clocks in {len(signatures)} processes, at most {PROCESSES} at once; "
          f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s; wall {time.monotonic() - wall:.0f} s")
    mb.cost_line()
    return 0


if __name__ == "__main__":
    sys.exit(main())
