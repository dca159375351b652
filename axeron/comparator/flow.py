"""The comparator's main job, one step at a time or all in order:

  netlist -> sim (schematic, every corner) -> layout -> drc -> lvs -> pex
  (extraction + the same bench on the extracted netlist) -> check (spec table)

Each step prints a line as it starts and ends, writes its result as JSON in its own
folder under build/comparator/, and reads earlier steps' results from there, so a
finished step survives a crash of a later one. `check` assembles
build/comparator/summary.json from those files and holds it against spec.yaml.

Usage: python -m axeron.comparator.flow [--corners SET] STEP [STEP ...]
  STEP: netlist sim layout drc lvs pex check all
"""
import argparse
import json
import sys
import time
from pathlib import Path

from .. import kit
from ..corners import corner_set
from ..spice import run_many
from . import bench
from .generator import CELL, CompParams, write_netlist

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BUILD = ROOT / "build" / "comparator"
SPEC = HERE / "spec.yaml"
STEPS = ["netlist", "sim", "layout", "drc", "lvs", "pex", "check"]


def netlist_path(build: Path = BUILD) -> Path:
    return build / "netlist" / f"{CELL}.spice"


def _save(path: Path, obj) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(obj, indent=1))
    tmp.replace(path)


def _load(path: Path, step: str):
    if not path.is_file():
        raise SystemExit(f"flow: {path} is missing: run `make {step}` first")
    return json.loads(path.read_text())


def step_netlist(build: Path, params: CompParams, **_):
    p = write_netlist(netlist_path(build), params)
    print(f"  netlist: {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}")


def _sim_view(build: Path, view: str, netlist: Path, corners, conf: bench.BenchConf):
    """Run the bench at each corner in parallel; one folder and one result file each."""
    jobs = []
    for c in corners:
        folder = build / "sim" / view / c.name
        result = folder / "result.json"
        if result.exists():
            result.unlink()
        jobs.append((f"{view}/{c.name}", _sim_one, netlist, c, folder, conf))
    return run_many(jobs)


def _sim_one(netlist, c, folder, conf):
    r = bench.run(netlist, CELL, c, folder, conf)
    x = bench.recompute(folder, conf)
    bad = bench.xcheck(r, x)
    if bad:
        raise RuntimeError(f"{folder}: figures disagree with the waveforms: {'; '.join(bad)}")
    r.update(corner=c.name, netlist=str(netlist.name), cycles=conf.cycles, vin_mv=conf.vin_mv,
             xcheck={k: float(x[k]) for k in ("delay_max_ns", "energy_fj")})
    bench.plot(folder, folder / "wave.png", f"{CELL} {netlist.name} {c.name}")
    _save(folder / "result.json", r)
    return r


def step_sim(build: Path, corners, conf, **_):
    net = netlist_path(build)
    if not net.is_file():
        raise SystemExit(f"flow: {net} is missing: run `make netlist` first")
    res = _sim_view(build, "schematic", net, corners, conf)
    for k, r in sorted(res.items()):
        print(f"  {k:22s} delay {r['delay_max_ns']:.3f} ns  energy {r['energy_fj']:.1f} fJ"
              f"  clock pin {r['e_clk_fj']:.1f} fJ  wrong {r['wrong_decisions']}")


def step_layout(build: Path, params: CompParams, **_):
    from . import signoff
    from .. import gds
    res = build / "layout" / "result.json"
    if res.exists():
        res.unlink()
    r = signoff.layout(params, build / "layout")
    kl = gds.area_um2(gds.bbox_um(r["gds"], CELL, build / "layout" / "klayout"))
    if not gds.area_agrees(r["area_um2"], kl):
        raise RuntimeError(f"Magic's area {r['area_um2']:.1f} um2 disagrees with KLayout's {kl:.1f} um2")
    _save(res, {"area_um2": r["area_um2"], "area_klayout_um2": kl, "bbox": r["bbox"], "gds": Path(r["gds"]).name})
    print(f"  layout: {Path(r['gds']).name}, bbox {r['bbox']}, area {r['area_um2']:.1f} um2"
          f" (KLayout reads {kl:.1f} um2 from the GDS)")


def step_drc(build: Path, **_):
    from . import signoff
    res = build / "drc" / "result.json"
    if res.exists():
        res.unlink()
    r = signoff.drc(build / "layout")
    _save(res, {"count": r["count"], "reasons": r["reasons"], "deck": "drc(full)"})
    print(f"  drc (full deck, flattened): {r['count']} errors")
    for n, why in r["reasons"]:
        print(f"    {n:4d}  {why}")


def step_lvs(build: Path, **_):
    from . import signoff
    res = build / "lvs" / "result.json"
    if res.exists():
        res.unlink()
    v = signoff.lvs(build / "layout", netlist_path(build))
    out = {k: v[k] for k in ("match", "unique", "property_errors", "pins_equal", "reasons")}
    out["schematic"] = netlist_path(build).name
    _save(res, out)
    print(f"  lvs vs {netlist_path(build).name}: {'match' if v['match'] else 'MISMATCH'}"
          f"{'' if v['match'] else ': ' + '; '.join(v['reasons'])}")


def step_pex(build: Path, corners, conf, **_):
    from . import signoff
    res = build / "pex" / "result.json"
    if res.exists():
        res.unlink()
    ext = Path(signoff.pex(build / "layout"))
    _save(res, {"netlist": str(ext)})
    print(f"  extracted: {ext.name} (C to substrate and coupling, cthresh 0)")
    rs = _sim_view(build, "extracted", ext, corners, conf)
    for k, r in sorted(rs.items()):
        print(f"  {k:22s} delay {r['delay_max_ns']:.3f} ns  energy {r['energy_fj']:.1f} fJ  wrong {r['wrong_decisions']}")


def summary(build: Path, corners) -> dict:
    """Collect every step's stored result into the summary the checker reads."""
    figs, info, wrong = [], [], {}
    for view in ("schematic", "extracted"):
        for c in corners:
            f = build / "sim" / view / c.name / "result.json"
            if not f.is_file():
                continue
            r = json.loads(f.read_text())
            figs += [
                {"row": "energy", "figure": "energy_fj", "corner": c.name, "view": view,
                 "value": r["energy_fj"], "unit": "fJ"},
                {"row": "delay", "figure": "delay_max_ns", "corner": c.name, "view": view,
                 "value": r["delay_max_ns"], "unit": "ns"},
            ]
            info += [
                {"figure": "e_clk_fj", "corner": c.name, "view": view, "value": r["e_clk_fj"], "unit": "fJ",
                 "note": "energy from the ideal clock source (clock pin load), not in energy_fj"},
                {"figure": "vd1_v", "corner": c.name, "view": view, "value": r["vd1_v"], "unit": "V"},
                {"figure": "vd2_v", "corner": c.name, "view": view, "value": r["vd2_v"], "unit": "V"},
                {"figure": "delay_mean_ns", "corner": c.name, "view": view, "value": r["delay_mean_ns"], "unit": "ns"},
            ]
            wrong[f"{c.name}/{view}"] = r["wrong_decisions"]
    out = {"cell": CELL, "figures": figs, "info": info, "wrong_decisions": wrong}
    lay = build / "layout" / "result.json"
    if lay.is_file():
        a = json.loads(lay.read_text())["area_um2"]
        figs.append({"row": "area", "figure": "area_um2", "corner": None, "view": "layout", "value": a, "unit": "um2",
                     "note": "bounding box of the cell"})
    d = build / "drc" / "result.json"
    if d.is_file():
        out["drc"] = {"errors": json.loads(d.read_text())["count"], "deck": "full"}
    lv = build / "lvs" / "result.json"
    if lv.is_file():
        r = json.loads(lv.read_text())
        out["lvs"] = {k: r[k] for k in ("match", "unique", "property_errors", "pins_equal", "reasons")}
    return out


def step_check(build: Path, corners, **_):
    from .. import spec as specmod
    s = summary(build, corners)
    _save(build / "summary.json", s)
    sp = specmod.load(SPEC)
    res = specmod.check(sp, s)
    note = ("energy_fj: VDD x charge drawn from the comparator's VDD over whole cycles 2..N, per cycle;"
            " CLK, INP and INN are ideal bench sources, so the clock pin's energy is printed apart"
            " (e_clk_fj)")
    text = side_by_side(s) + "\n" + note + "\n\n" + specmod.report(res)
    (build / "report.txt").write_text(text + "\n")
    print(text)
    print(f"  summary: {build / 'summary.json'}; report: {build / 'report.txt'};"
          f" waveforms: {build / 'sim'}/<view>/<corner>/wave.png")
    return res


def side_by_side(s: dict) -> str:
    """Schematic and extracted figures per corner, with the extracted-minus-schematic change."""
    vals = {}
    for f in s["figures"] + s["info"]:
        if f.get("view") in ("schematic", "extracted"):
            vals.setdefault((f["figure"], f["corner"], f["unit"]), {})[f["view"]] = f["value"]
    lines = [f"{'figure':15s} {'corner':8s} {'schematic':>10s} {'extracted':>10s} {'change':>8s}"]
    for (fig, c, unit), v in sorted(vals.items()):
        a, b = v.get("schematic"), v.get("extracted")
        ch = f"{100 * (b - a) / a:+.1f}%" if a and b is not None else "-"
        fa = f"{a:.3f}" if a is not None else "-"
        fb = f"{b:.3f}" if b is not None else "-"
        lines.append(f"{fig:15s} {c:8s} {fa:>10s} {fb:>10s} {ch:>8s}  {unit}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("steps", nargs="+", choices=STEPS + ["all"])
    ap.add_argument("--corners", default="signoff", help="corner set of axeron/corners.yaml")
    ap.add_argument("--cycles", type=int, default=bench.BenchConf.cycles)
    ap.add_argument("--build", type=Path, default=BUILD)
    a = ap.parse_args(argv)
    try:
        kit.kit()
        corners = corner_set(a.corners)
    except Exception as e:
        print(str(e), file=sys.stderr)
        return 2
    conf = bench.BenchConf(cycles=a.cycles)
    steps = STEPS if "all" in a.steps else a.steps
    ctx = dict(build=a.build, params=CompParams(), corners=corners, conf=conf)
    fns = {s: globals()[f"step_{s}"] for s in STEPS}
    res = None
    for s in steps:
        t0 = time.time()
        print(f"== {s}: start", flush=True)
        res = fns[s](**ctx)
        print(f"== {s}: done ({time.time() - t0:.1f} s)", flush=True)
    if "check" in steps and res is not None:
        return 0 if res.ok else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
