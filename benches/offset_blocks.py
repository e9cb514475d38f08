# ---------------------------------------------------------------------------------------------------------
# benches/offset_blocks.py: offset before trim, split by block
# ---------------------------------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro_bench as mb  # noqa: E402
import offset as ob  # noqa: E402
from argic import NgspiceSession, SimError, residue  # noqa: E402

# The kit's mismatch is a threshold shift (delvto) on each device: the sample's shifts are read from one
# session, and given back one block at a time with `alter` in a session with mismatch off.  The comparator's
# offset never reaches s but moves the trim's null by offset / 32; cmp_trim_bias_na is found by bisection.

# ---- blocks: device path patterns ----
CORE = r"m\.xdut\.xint\.xcore\."
BLOCKS = [
    ("bias", r"m\.xdut\.xbias\."),
    ("clkgen", r"m\.xdut\.xclk\."),
    ("core_a", CORE + r"x\w*a[pn]\d?\."),
    ("core_b", CORE + r"x\w*b[pn]\d?\."),
    ("core_cm", CORE + r"x(tap|cmd|r|cmo|cms|os|od|ks|kd)\w*\."),
    ("steer", r"m\.xdut\.xint\.xsteer\."),
    ("cmp", r"m\.xdut\.xcmp\."),
    ("fbdac", r"m\.xdut\.xdac\."),
    ("dem", r"m\.xdut\.xdem\."),
    ("trimdac", r"m\.xdut\.xtrim\."),
    ("bench", r"m\.x(ird|iro|cp)\w*\."),
]
DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+\.msky130_fd_pr__[np]fet_01v8)\s", re.M)


def shifts(session):
    """{device: delvto} for every MOSFET of the deck."""
    names = sorted(set(DEVICE.findall(session.command("listing e"))))
    if len(names) < 100:
        raise SimError(f"the expanded listing names {len(names)} MOSFETs: not the macro deck")
    values = {}
    for name in names:
        text = session.command(f"print @{name}[delvto]")
        found = re.findall(r"=\s*(\S+)\s*$", text, re.M)
        try:
            values[name] = float(found[-1])
        except (IndexError, ValueError):
            raise SimError(f"can't read the delvto of {name}") from None
    return values


def grouped(names):
    groups = {block: [] for block, _ in BLOCKS}
    for name in names:
        owners = [block for block, pattern in BLOCKS if re.match(pattern, name)]
        if len(owners) != 1:
            raise SimError(f"{name} belongs to {owners or 'no block'}")
        groups[owners[0]].append(name)
    return groups


def before(session, run_dir, name, vdd, alters=()):
    reading, half, _ = ob.residue_run(session, run_dir, name, 32, 0, 0.0, ob.CLOCKS_BEFORE, vdd, alters)
    return reading.offset + half


def trim_bias(session, run_dir, vdd, alters, steps=6, span=8e-9):
    """The input-referred total (A) at which BS after 16 open-loop clocks at code 32 changes sign."""
    def reads(iin, name):
        reading, _, _ = ob.residue_run(session, run_dir, name, 32, 0, iin, ob.CLOCKS_BEFORE, vdd, alters)
        bs = session.value_at_end("v(bs)")
        if 0.2 * vdd < bs < 0.8 * vdd:
            raise SimError(f"{name}: v(bs) = {bs:.3g} V at the end, neither low nor high")
        return int(bs >= 0.8 * vdd), reading.offset
    lo, hi = -span, span
    (bs_lo, total_lo), (bs_hi, total_hi) = reads(lo, "cmp_lo"), reads(hi, "cmp_hi")
    if not (bs_lo == 0 and bs_hi == 1):
        raise SimError("comparator bias: the bisection's ends do not read opposite signs")
    for step in range(steps):
        mid = (lo + hi) / 2
        bs, total = reads(mid, f"cmp_{step}")
        if bs:
            hi, total_hi = mid, total
        else:
            lo, total_lo = mid, total
    return (total_lo + total_hi) / 2


def main():
    header, netlist, run_dir, temp, vdd = mb.bench_env()
    header = Path(header)
    text = header.read_text()
    if not re.search(r"(?m)^\.param MC_MM_SWITCH=1\s*$", text):
        print("offset_blocks: the header holds no mismatch (MC_MM_SWITCH=1): run it with samples",
              file=sys.stderr)
        return 1
    nominal_header = run_dir / "header_nominal.spice"
    nominal_header.write_text(re.sub(r"(?m)^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", text))
    results = {}
    try:
        with ob.open_session(run_dir, str(header), netlist, "sample_deck") as session:
            session.set_temp(temp)
            values = shifts(session)
            results["sample"] = before(session, run_dir, "sample", vdd)
        groups = grouped(values)
        deck = run_dir / "nominal_deck.sp"
        deck.write_text(mb.deck_text(str(nominal_header), netlist, None, extra=ob.PROBE))
        with NgspiceSession(deck, cwd=run_dir, timeout_s=1800) as session:
            session.set_temp(temp)
            results["nominal"] = before(session, run_dir, "nominal", vdd)
            for block, _ in BLOCKS:
                alters = [(f"@{name}[delvto]", values[name]) for name in groups[block]]
                results[block] = before(session, run_dir, block, vdd, alters)
            every = [(f"@{name}[delvto]", value) for name, value in values.items()]
            results["every_block"] = before(session, run_dir, "every_block", vdd, every)
            comparator = [(f"@{name}[delvto]", values[name]) for name in groups["cmp"]]
            cmp_bias = trim_bias(session, run_dir, vdd, comparator)
    except (SimError, residue.ResidueError) as error:
        print(f"offset_blocks failed: {error}", file=sys.stderr)
        return 1

    base = results["nominal"]
    print(f"sample_na = {results['sample'] * 1e9:.4f}")
    print(f"nominal_na = {base * 1e9:.4f}")
    print(f"every_block_na = {results['every_block'] * 1e9:.4f}")
    for block, _ in BLOCKS:
        print(f"block_{block}_na = {(results[block] - base) * 1e9:.4f}")
    parts = sum(results[block] - base for block, _ in BLOCKS)
    print(f"sum_of_blocks_na = {parts * 1e9:.4f}")
    print(f"cmp_trim_bias_na = {cmp_bias * 1e9:.4f}")
    print(f"# devices per block: {', '.join(f'{b} {len(groups[b])}' for b, _ in BLOCKS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
