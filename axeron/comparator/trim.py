"""Trim-range bench of the comparator's binary switched-MOS-capacitor bank.

What is measured (reference points as offset.py: the steady-state decision of a DC input,
bisected to OffsetConf.resolution_mv; no mismatch unless a seed is given):
- offset_0: the input-referred offset at code 0 (TP = TN = 0: no capacitor switched in);
- offset_p: at the full TP code (every bit of the Di+ bank on): Di+ falls slower, OUTP is
  favoured, the threshold moves NEGATIVE;
- offset_n: at the full TN code: the threshold moves POSITIVE.
trim_range_mv = min(offset_0 - offset_p, offset_n - offset_0), the smaller one-sided shift
(the spec's `trim_range` row: the range is +- this figure). A shift of the wrong sign is a
NEGATIVE side (the bank pulls the wrong way), so the figure fails the row.

The brief's fault "one input device at half width, so the offset falls outside the trim
range": the schematic with M1 at half width (generator fault half_width_m1), offset at
code 0 without mismatch; caught at a corner when |offset_hw - offset_0| > trim_range_mv
there (the bank cannot null it).

Code sweep (one mismatch sample): the offset at signed codes c (c > 0: TP = c, c < 0:
TN = -c), to show the bank monotonic and its steps; `code_steps` gives the step between
consecutive codes of the sweep per code unit.

Independent check (a separately written deck): the full-TP offset re-measured by
offset.ramp (a slow input staircase in one transient, PWL inputs, decisions read per
cycle) around the bisected value: they must agree within 2 x resolution + one step.
"""
import math
from dataclasses import replace
from pathlib import Path

from ..plots import save_png
from . import offset
from .bench import BenchConf

CELL = "axeron_dbcomp"


def full_code(bits: int) -> int:
    return 2 ** int(bits) - 1


def confs(conf: BenchConf, bits: int) -> dict:
    """BenchConf per code of the trim-range bench: '0', 'p' (full TP), 'n' (full TN)."""
    f = full_code(bits)
    return {"0": replace(conf, trim_p=0, trim_n=0), "p": replace(conf, trim_p=f, trim_n=0),
            "n": replace(conf, trim_p=0, trim_n=f)}


def range_jobs(key: str, netlist: Path, cell: str, corner, folder: Path, conf: BenchConf, bits: int,
               oconf=None):
    """run_many jobs (key/code, fn, args...) of the three bisections at one corner."""
    oconf = oconf or offset.OffsetConf(cycles=2)
    return [(f"{key}/{code}", offset.bisect, netlist, cell, corner, Path(folder) / f"code_{code}", c, None,
             oconf, False) for code, c in confs(conf, bits).items()]


def trim_range(res0: dict, resp: dict, resn: dict) -> dict:
    """The figure from the three bisections (offset.bisect results)."""
    for name, r in (("code 0", res0), ("full TP", resp), ("full TN", resn)):
        if r["status"] != "ok":
            raise offset.SpiceError(f"trim bench {name}: bisection ended '{r['status']}': {'; '.join(r['problems'])}")
    o0, op, on = res0["offset_mv"], resp["offset_mv"], resn["offset_mv"]
    shift_p, shift_n = o0 - op, on - o0
    return {"trim_range_mv": min(shift_p, shift_n), "offset_code0_mv": o0, "offset_full_p_mv": op,
            "offset_full_n_mv": on, "shift_p_mv": shift_p, "shift_n_mv": shift_n}


def half_width_caught(offset_hw_mv: float, offset0_mv: float, trim_range_mv: float) -> bool:
    """The half-width fault is caught when the bank cannot null its offset."""
    return math.isfinite(offset_hw_mv) and abs(offset_hw_mv - offset0_mv) > trim_range_mv


def sweep_codes(bits: int, short: bool = False):
    """Signed codes of the sweep: every code (short: 0, each single bit, full), both sides."""
    f = full_code(bits)
    mags = sorted({0, f} | {2 ** k for k in range(bits)}) if short else list(range(f + 1))
    return sorted({-m for m in mags} | set(mags))


def sweep_jobs(key: str, netlist: Path, cell: str, corner, folder: Path, conf: BenchConf, seed, codes,
               oconf=None):
    oconf = oconf or offset.OffsetConf(cycles=2)
    jobs = []
    for c in codes:
        cc = replace(conf, trim_p=c if c > 0 else 0, trim_n=-c if c < 0 else 0)
        jobs.append((f"{key}/{c}", offset.bisect, netlist, cell, corner, Path(folder) / f"c{c:+d}", cc, seed,
                     oconf, seed is not None))
    return jobs


def code_steps(codes, offsets_mv) -> dict:
    """Monotonic (the offset falls as the signed code rises) and the step per code unit
    between consecutive sweep codes (mV/code): min, max, mean."""
    pts = sorted(zip(codes, offsets_mv))
    steps = [(o2 - o1) / (c2 - c1) for (c1, o1), (c2, o2) in zip(pts, pts[1:])]
    return {"monotonic": all(s < 0 for s in steps), "step_min_mv": min(steps, key=abs),
            "step_max_mv": max(steps, key=abs), "lsb_mean_mv": (pts[-1][1] - pts[0][1]) / (pts[-1][0] - pts[0][0])}


def plot_sweep(codes, offsets_mv, png: Path, title: str) -> Path:
    from ..plots import subplots
    fig, ax = subplots(figsize=(7, 4.2))
    pts = sorted(zip(codes, offsets_mv))
    ax.plot([c for c, _ in pts], [o for _, o in pts], "o-", ms=3)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("signed trim code (+: TP on Di+, -: TN on Di-)")
    ax.set_ylabel("input-referred offset (mV)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    return save_png(fig, png)


def ramp_xcheck(netlist: Path, cell: str, corner, folder: Path, conf: BenchConf, bits: int, bisected_mv: float,
                step_mv: float = 0.1, window_mv: float = 1.0) -> dict:
    """Full-TP offset by offset.ramp (another deck) against the bisection."""
    oconf = offset.OffsetConf(cycles=2)
    c = confs(conf, bits)["p"]
    r = offset.ramp(netlist, cell, corner, folder, c, None, bisected_mv, window_mv, step_mv, 1, False, oconf)
    tol = 2 * oconf.resolution_mv + step_mv
    return {"offset_bisect_mv": bisected_mv, "offset_ramp_mv": r["offset_mv"], "diff_mv": r["offset_mv"] - bisected_mv,
            "tol_mv": tol, "agree": offset.ramp_agrees(bisected_mv, r["offset_mv"], oconf.resolution_mv, step_mv)}


def bank_of(netlist: Path, cell: str = CELL) -> dict:
    """The trim bank as a netlist holds it (schematic or extracted): per Di side, the
    capacitors (nfet, gate on the Di net, drain = source = a plate node) with their total
    gate area, their plate nets, and `code_pins`: the plates that are trim code pins of
    the cell (TP<k> on Di+, TN<k> on Di-: the pin drives the plate). Empty sides when
    there is no bank."""
    from .generator import subckt_ports, trim_code_bits
    from .hand import classify, subckt_devices
    devs = subckt_devices(netlist, cell)
    caps = classify(devs)["trim_cap"]
    pins = {p.lower() for p in subckt_ports(netlist, cell) if trim_code_bits(p) is not None}
    out = {}
    for side in ("dip", "din"):
        ds = caps.get(side, [])
        plates = {d.nets["d"] for d in ds}
        out[side] = {"caps": len(ds), "plates": len(plates),
                     "cap_area_um2": sum(d.num("w") * d.num("l") * d.num("m", 1.0) for d in ds),
                     "code_pins": sorted(p.upper() for p in plates & pins)}
    return out
