# ---------------------------------------------------------------------------------------------------------
# benches/core_source.py: which netlist of the memory core a run used
# ---------------------------------------------------------------------------------------------------------

from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- layout files ----
LAYOUT_SCRIPT = ROOT / "layout" / "argic_sicore.tcl"
LAYOUT_BUILT = ROOT / "build" / "layout" / "argic_sicore.gds"
EXTRACTED_MARK = "argic_sicore, extracted by"


def _stamp(path):
    return datetime.fromtimestamp(path.stat().st_mtime).strftime("%Y-%m-%d %H:%M:%S")


def core_source(netlist):
    """A line naming the source of the run's argic_sicore block; SystemExit when it is missing, is the schematic
    while a layout script exists, or is older than the built layout."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SystemExit(f"core netlist: {netlist} does not exist")
    lines = netlist.read_text(errors="replace").splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "argic_sicore"]]
    if len(starts) != 1:
        raise SystemExit(f"core netlist: {len(starts)} argic_sicore blocks in {netlist}, not one")
    head = " ".join(lines[max(0, starts[0] - 3):starts[0]])
    extracted = EXTRACTED_MARK in head
    if not LAYOUT_SCRIPT.is_file():
        if extracted:
            raise SystemExit("core netlist: an extraction, but layout/argic_sicore.tcl does not exist")
        return f"schematic (cells/argic_sicore.spice, no layout) in {netlist.name}"
    if not extracted:
        raise SystemExit(f"core netlist: the schematic, though layout/argic_sicore.tcl exists ({netlist})")
    if not LAYOUT_BUILT.is_file():
        raise SystemExit(f"core netlist: {LAYOUT_BUILT.relative_to(ROOT)} is not built")
    if netlist.stat().st_mtime < LAYOUT_BUILT.stat().st_mtime:
        raise SystemExit(f"core netlist: {netlist} ({_stamp(netlist)}) is older than the layout "
                         f"({_stamp(LAYOUT_BUILT)})")
    if LAYOUT_BUILT.stat().st_mtime < LAYOUT_SCRIPT.stat().st_mtime:
        raise SystemExit("core netlist: build/layout/argic_sicore.gds is older than layout/argic_sicore.tcl")
    return (f"extracted layout (build/layout/argic_sicore.gds of {_stamp(LAYOUT_BUILT)}; "
            f"netlist {netlist.name} of {_stamp(netlist)})")
