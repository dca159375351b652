"""Sign-off of the comparator layout: layout (GDS + .mag + area), Magic full DRC,
netgen LVS against the netlist the benches simulate, and parasitic extraction.

Each step runs in a folder the caller gives; every result is parsed from a file the
tools write (Magic, netgen and ngspice exit 0 on failure). Usage:

    python -m axeron.comparator.signoff build/comparator/signoff
"""
import re
from pathlib import Path

from .. import lvs as lvs_mod
from .. import magic
from ..spice import logical_lines
from . import layout as L
from .generator import CELL, PORTS, CompParams, subckt_ports, write_netlist


class SignoffError(RuntimeError):
    pass


def layout(params: CompParams, folder: Path, fault: str = None) -> dict:
    """Draw the cell in `folder`: writes layout.tcl, <cell>.mag (+ device cells) and
    <cell>.gds; returns {gds, mag, script, area_um2, bbox, notes} with the bounding box
    read back from Magic (`select top cell; box values`). `fault` is None or one of
    layout.FAULTS (planted faults for tests); any other name raises a one-line
    LayoutError before a tool runs."""
    L.check_fault(fault)
    folder = Path(folder)
    script, b = L.write_script(params, folder, fault)
    gds, mag = f"{CELL}.gds", f"{CELL}.mag"
    magic.run(script.read_text(), folder, "layout", expect=[gds, mag, "bbox.txt"])
    kv = magic.parse_kv(folder / "bbox.txt")
    return {"gds": folder / gds, "mag": folder / mag, "script": script, "bbox": [float(v) for v in kv["bbox"]],
            "area_um2": magic.bbox_area(kv), "notes": b.notes}


def drc(folder: Path) -> dict:
    """Magic full DRC on a flattened copy of the cell in `folder` (from layout()).
    Writes drc.txt (count, reasons and the DRC style Magic reports it used); returns
    {count, reasons, style}."""
    folder = Path(folder)
    if not (folder / f"{CELL}.mag").is_file():
        raise SignoffError(f"no {CELL}.mag in {folder}: run layout() first")
    magic.run(magic.tcl_full_drc(CELL, f"{CELL}_flat", "drc.txt"), folder, "drc", expect=["drc.txt"])
    return magic.parse_drc(folder / "drc.txt")


def extract_lvs_netlist(folder: Path) -> Path:
    """Hierarchical extraction for LVS: extract all; ext2spice lvs -> <cell>_lvs.spice."""
    folder = Path(folder)
    out = f"{CELL}_lvs.spice"
    script = "\n".join([
        f"load {CELL}",
        "select top cell",
        "extract all",
        "ext2spice lvs",
        f"ext2spice -o {out}",
        "quit -noprompt",
    ])
    magic.run(script, folder, "extract_lvs", expect=[out])
    return folder / out


def lvs(folder: Path, schematic_netlist: Path) -> dict:
    """Extract the layout in `folder` and compare it with `schematic_netlist` (the very
    file the benches simulate) in netgen. Returns the verdict {match, reasons} plus the
    report and JSON paths."""
    folder = Path(folder)
    schematic_netlist = Path(schematic_netlist)
    if not schematic_netlist.is_file():
        raise SignoffError(f"schematic netlist {schematic_netlist} does not exist")
    lay = extract_lvs_netlist(folder)
    res = lvs_mod.run_netgen(lay, CELL, schematic_netlist, CELL, folder / "lvs", "lvs")
    verdict = lvs_mod.verdict_from_files(res["report"], res["json"])
    verdict.update(report=res["report"], json=res["json"])
    return verdict


def pex(folder: Path, ports=PORTS) -> Path:
    """Parasitic (capacitance) extraction of a flattened copy, written as
    <cell>_pex.spice with a subcircuit named <cell> and the cell's ports (`ports`: those
    of the parameters the layout was drawn from; default the signed-off cell's). Internal
    nets keep their labels (dip, din), so a bench reaches them as xdut.dip / xdut.din."""
    folder = Path(folder)
    pdir = folder / "pex"
    pdir.mkdir(parents=True, exist_ok=True)
    out = f"{CELL}_pex.spice"
    flat = f"{CELL}_flat"
    script = "\n".join([
        # read the signed-off layout from the parent folder, flatten, rename back
        "addpath ..",
        f"load {CELL}",
        "select top cell",
        "expand",
        f"flatten {flat}",
        f"load {flat}",
        f"cellname delete {CELL}",
        f"cellname rename {flat} {CELL}",
        f"load {CELL}",
        "select top cell",
        "extract all",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        f"ext2spice -o {out}",
        "quit -noprompt",
    ])
    if not (folder / f"{CELL}.mag").is_file():
        raise SignoffError(f"no {CELL}.mag in {folder}: run layout() first")
    log = magic.run(script, pdir, "pex", expect=[out])
    path = pdir / out
    canonical_caps(path)
    got = subckt_ports(path, CELL)
    if sorted(got) != sorted(ports):
        raise SignoffError(f"extracted {path} has ports {got}, expected {list(ports)}; "
                           f"log tail:\n{magic.log_tail(log)}")
    return path


def canonical_caps(netlist: Path) -> None:
    """Rewrite the extracted capacitors in one order. Magic writes them in an order that
    changes from run to run (the same set), which would change the file's hash and the
    simulator's matrix order; sorted by their two nets and value and renumbered C0.., the
    same layout always gives the same file."""
    lines = Path(netlist).read_text().splitlines()
    idx = [i for i, l in enumerate(lines) if l[:1] in "Cc" and len(l.split()) >= 4]
    if not idx or idx != list(range(idx[0], idx[0] + len(idx))):
        raise SignoffError(f"{netlist}: capacitors are not one block of lines; cannot order them")
    body = sorted((sorted(l.split()[1:3]), l.split()[1:]) for l in (lines[i] for i in idx))
    caps = [f"C{k} " + " ".join(toks) for k, (_, toks) in enumerate(body)]
    lines[idx[0]:idx[-1] + 1] = caps
    Path(netlist).write_text("\n".join(lines) + "\n")


_SI = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6}


def coupling_caps(pex_netlist: Path) -> dict:
    """{(net_a, net_b): C in fF} of the extracted netlist's capacitors (names sorted,
    parallel capacitors summed; continuation lines joined)."""
    pairs = {}
    for line in logical_lines(pex_netlist):
        t = line.split()
        if len(t) < 4 or t[0][0] not in "Cc":
            continue
        m = re.fullmatch(r"([-+\d.eE]+)([fpan]?)[fF]?", t[3])
        if not m:
            raise SignoffError(f"unreadable capacitor value in {pex_netlist}: {line}")
        key = tuple(sorted(t[1:3]))
        pairs[key] = pairs.get(key, 0.0) + float(m.group(1)) * _SI[m.group(2)]
    return pairs


def net_caps(pex_netlist: Path) -> dict:
    """{net: sum in fF of every extracted capacitor touching it}."""
    tot = {}
    for (a, b), c in coupling_caps(pex_netlist).items():
        for n in {a, b}:
            tot[n] = tot.get(n, 0.0) + c
    return tot


def main(argv=None):
    import argparse
    import time
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", default="build/comparator/signoff")
    ap.add_argument("--fault", default=None, choices=L.FAULTS)
    a = ap.parse_args(argv)
    folder = Path(a.folder)
    t0 = time.time()
    sch = write_netlist(folder / "schematic" / f"{CELL}.spice", CompParams())
    lay = layout(CompParams(), folder / "layout", a.fault)
    print(f"layout: {lay['gds']}  bbox {lay['bbox']}  area {lay['area_um2']:.1f} um2")
    d = drc(folder / "layout")
    print(f"drc: style {d['style']}  count {d['count']}")
    for n, r in d["reasons"]:
        print(f"   {n:4d}  {r}")
    v = lvs(folder / "layout", sch)
    print(f"lvs: match {v['match']}  {v['reasons']}")
    p = pex(folder / "layout")
    print(f"pex: {p}")
    caps = net_caps(p)
    print("net C (fF): " + "  ".join(f"{n} {c:.2f}" for n, c in
                                      sorted(caps.items(), key=lambda kv: -kv[1])))
    print(f"({time.time() - t0:.1f} s)")
    ok = d["count"] == 0 and v["match"]
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
