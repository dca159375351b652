"""The comparator's main job, one step at a time or all in order:

  netlist -> sim (schematic, every corner, plus the independent bench) -> layout -> drc
  -> lvs -> pex (extraction + the same benches on the extracted netlist) -> faults
  (the brief's planted faults through the real tools) -> check (spec table + ledger)

Each step writes into build/comparator/<step>.new/ and replaces build/comparator/<step>/
only when it has finished (axeron/steps.py): a failed or interrupted step leaves the last
complete results in place. Each result records the hashes of its inputs; a later step and
`check` refuse a result whose inputs changed, naming the step to rerun. A lock stops a
second run in the same build folder. A step whose gate fails (DRC errors, LVS mismatch,
an ideal element, a disagreeing independent simulation, an uncaught fault) keeps its
result and exits 1; an ordinary error prints one line and exits 2 (AXERON_DEBUG=1 for
the traceback).

Usage: python -m axeron.comparator.flow [--corners SET|C1,C2,..] [--set KEY=VALUE ...] STEP...
  STEP: netlist sim layout drc lvs pex faults check all
"""
import argparse
import dataclasses
import os
import re
import shutil
import sys
import time
from pathlib import Path

from .. import kit
from .. import spec as specmod
from ..corners import CornerError, corner, corner_set, table as corner_table
from ..spice import run_many
from ..steps import (FlowError, GateFailure, build_lock, load_result, result_or_none, save_json,
                     sha_files, sha_obj, stale_inputs, step_folder)
from . import bench, xbench
from .generator import CELL, CompParams, Dev, ports_of, subckt_ports, write_netlist

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BUILD = ROOT / "build" / "comparator"
SPEC = HERE / "spec.yaml"
STEPS = ["netlist", "sim", "layout", "drc", "lvs", "pex", "hand", "offset", "trim", "noise", "stretch", "faults",
         "check"]
# make target that remakes each step's result
TARGET = {s: s for s in STEPS}


# ----------------------------------------------------------------------------- inputs
def params_with(overrides) -> CompParams:
    """CompParams with 'name=value' or 'dev.field=value' overrides (e.g. ctail_w=6, pair.w=4)."""
    p = CompParams()
    for ov in overrides or ():
        if "=" not in ov:
            raise FlowError(f"--set '{ov}' is not KEY=VALUE (e.g. ctail_w=6 or pair.w=4)")
        key, val = ov.split("=", 1)
        parts = key.strip().split(".")
        try:
            num = int(val) if re.fullmatch(r"[-+]?\d+", val.strip()) else float(val)
        except ValueError:
            raise FlowError(f"--set {key}: '{val}' is not a number") from None
        fields = {f.name for f in dataclasses.fields(p)}
        if parts[0] not in fields:
            raise FlowError(f"--set {key}: CompParams has no '{parts[0]}' (have {', '.join(sorted(fields))})")
        if len(parts) == 1:
            p = dataclasses.replace(p, **{parts[0]: num})
        elif len(parts) == 2 and isinstance(getattr(p, parts[0]), Dev) and parts[1] in ("w", "l", "nf"):
            d = dataclasses.replace(getattr(p, parts[0]), **{parts[1]: num})
            p = dataclasses.replace(p, **{parts[0]: d})
        else:
            raise FlowError(f"--set {key}: not a CompParams field or <device>.w|l|nf")
    return p


def source_hashes() -> dict:
    """Hashes of the code that makes each kind of result."""
    return {
        "generator": sha_files([HERE / "generator.py"]),
        "layout_src": sha_files([HERE / "layout.py", HERE / "signoff.py"]),
        "bench": sha_files([HERE / "bench.py", HERE / "xbench.py"]),
        "stretch_src": sha_files([HERE / "stretch.py"]),
        "hand_src": sha_files([HERE / "hand.py"]),
        "offset_src": sha_files([HERE / "offset.py"]),
        "trim_src": sha_files([HERE / "trim.py", HERE / "offset.py"]),
        "noise_src": sha_files([HERE / "noise.py"]),
    }


def current_inputs(ctx) -> dict:
    cur = dict(source_hashes())
    cur["params"] = sha_obj(dataclasses.asdict(ctx["params"]))
    cur["conf"] = sha_obj(dataclasses.asdict(ctx["conf"]))
    cur["mc"] = sha_obj(mc_plan(ctx))
    cur["sweep"] = sha_obj(noise_plan(ctx))
    return cur


def freshness(build: Path, ctx) -> dict:
    """{step: [changed inputs]} for every stored result whose inputs changed since it was
    made (a step with no result is absent). Also fills in the netlist and layout hashes
    of fresh upstream results, which later steps record as their inputs."""
    cur = current_inputs(ctx)
    stale = {}
    for step, out_key, files in (("netlist", "netlist", lambda d: [d / f"{CELL}.spice"]),
                                 ("layout", "layout", lambda d: sorted(d.glob("*.mag"))),
                                 ("pex", "pex_netlist", lambda d: [d / PEX_REL])):
        r = result_or_none(build, step)
        if r is None:
            continue
        ch = stale_inputs(r["inputs"], cur)
        fs = files(build / step)
        if not ch and (not fs or not all(f.is_file() for f in fs) or sha_files(fs) != r["outputs"][out_key]):
            ch = [f"{out_key} files (edited or deleted since the step ran)"]
        if ch:
            stale[step] = ch
        else:
            cur[out_key] = r["outputs"][out_key]
    for step in ("sim", "drc", "lvs", "hand", "offset", "trim", "noise", "stretch", "faults"):
        r = result_or_none(build, step)
        if r is not None:
            ch = stale_inputs(r["inputs"], cur)
            if ch:
                stale[step] = ch
    ctx["_current"] = cur
    return stale


_WHAT = {"params": "generator parameters", "generator": "generator.py", "layout_src": "layout code",
         "bench": "bench code", "conf": "bench conditions in spec.yaml", "netlist": "netlist",
         "layout": "layout", "pex_netlist": "extracted netlist", "stretch_src": "stretch bench code",
         "hand_src": "hand analysis code", "offset_src": "offset bench code", "mc": "Monte Carlo count or seed",
         "noise_src": "noise bench code", "sweep": "noise sweep counts", "trim_src": "trim bench code"}


def stale_line(stale: dict) -> str:
    steps = [s for s in STEPS if s in stale]
    why = sorted({_WHAT.get(i.split()[0], i) for s in steps for i in stale[s]})
    return (f"stale results: {', '.join(steps)} (made before the {', '.join(why)} changed): "
            f"rerun `make {' '.join(TARGET[s] for s in steps)}`")


def require_fresh(build: Path, ctx, needs, for_step: str) -> dict:
    """Refuse to run `for_step` on an absent or stale upstream result; return current hashes."""
    stale = freshness(build, ctx)
    for n in needs:
        load_result(build, n, TARGET[n])
        if n in stale:
            raise FlowError(f"{for_step} needs {n}, whose result is stale ({', '.join(stale[n])} changed): "
                            f"run `make {TARGET[n]}` first")
    return ctx["_current"]


PEX_REL = Path("layout") / "pex" / f"{CELL}_pex.spice"   # inside the pex step's folder


def netlist_path(build: Path = BUILD) -> Path:
    return build / "netlist" / f"{CELL}.spice"


def views(build: Path):
    """(view, netlist) of the two views every bench runs on: the schematic the benches and
    LVS share, and the extracted netlist of the pex step."""
    return [("schematic", netlist_path(build)), ("extracted", build / "pex" / PEX_REL)]


def _rel(p: Path, base: Path) -> str:
    return str(Path(p).relative_to(base))


# ----------------------------------------------------------------------------- netlist
def step_netlist(build: Path, params: CompParams, ctx, **_):
    from .. import netcheck
    cur = current_inputs(ctx)
    with step_folder(build, "netlist") as d:
        p = write_netlist(d / f"{CELL}.spice", params)
        bad = netcheck.ideal_elements(p)
        res = {"inputs": {k: cur[k] for k in ("params", "generator")},
               "outputs": {"netlist": sha_files([p])},
               "ports": subckt_ports(p, CELL), "params": dataclasses.asdict(params),
               "ideal_elements": len(bad), "offending": [f"line {n}: {t} ({w})" for n, t, w in bad],
               "trim_bank": trim_bank_of(p)}
        save_json(d / "result.json", res)
    print(f"  netlist: {_rel(netlist_path(build), build)}; ports {' '.join(res['ports'])};"
          f" ideal elements {len(bad)}")
    if bad:
        raise GateFailure(f"netlist holds {len(bad)} ideal element(s): {res['offending'][0]}")


def trim_bank_of(netlist: Path) -> dict:
    """The trim bank parsed from a netlist (trim.bank_of), with `built` true when both Di
    sides hold capacitors and every plate is a code pin of the cell."""
    from . import trim
    bank = trim.bank_of(netlist, CELL)
    bank["built"] = all(v["caps"] > 0 and v["plates"] == len(v["code_pins"]) > 0 for v in bank.values())
    return bank


# ----------------------------------------------------------------------------- benches
def xcheck_corners(corners, spec) -> list:
    """The independent bench runs at the typical corner and one extreme (the last extreme
    corner of the run, ff_125 in the short and signoff sets: the costliest in energy)."""
    typ = spec.conditions["typical_corner"]
    ext = [c for c in corners if spec.is_extreme(c.name)]
    out = [c for c in corners if c.name == typ]
    return out + ext[-1:]


def _bench_one(netlist, c, folder, conf, view):
    r = bench.run(netlist, CELL, c, folder, conf)
    bench.plot(folder, folder / "wave.png", f"{CELL} {view} {c.name}")
    r.update(corner=c.name)
    save_json(folder / "result.json", r)
    return r


def _xbench_one(netlist, c, folder, conf):
    return xbench.run(netlist, CELL, c, folder, conf)


def sim_view(folder: Path, view: str, netlist: Path, corners, conf, spec) -> dict:
    """The main bench at each corner and the independent bench at tt and one extreme, in
    parallel (one folder each); returns {corners: {name: result}, xcheck: {...}}."""
    jobs = [(f"{view}/{c.name}", _bench_one, netlist, c, folder / c.name, conf, view) for c in corners]
    xc = xcheck_corners(corners, spec)
    jobs += [(f"{view}/{c.name}/independent", _xbench_one, netlist, c, folder / "independent" / c.name, conf)
             for c in xc]
    res = run_many(jobs)
    tol = spec.gates["xcheck"]["tol"]
    main = {c.name: res[f"{view}/{c.name}"] for c in corners}
    xcheck = {}
    for c in xc:
        ind = res[f"{view}/{c.name}/independent"]
        bad = xbench.compare(main[c.name], ind, tol)
        xcheck[f"{c.name}/{view}"] = {
            "agree": not bad, "disagreements": bad, "tol": tol,
            "main": {k: main[c.name][k] for k in ("energy_fj", "delay_max_ns", "dec_pos_v", "dec_neg_v")},
            "independent": {k: ind[k] for k in ("energy_fj", "delay_max_ns", "dec_pos_v", "dec_neg_v")}}
    return {"corners": main, "order": [c.name for c in corners], "xcheck": xcheck}


def _print_sims(view, out):
    for name in out["order"]:
        r = out["corners"][name]
        print(f"  {view:9s} {name:7s} delay {r['delay_max_ns']:.3g} ns  energy {r['energy_fj']:.3g} fJ"
              f" (VDD {r['e_vdd_fj']:.3g} + clock pin {r['e_clk_fj']:.3g})  wrong {r['wrong_decisions']}")
    for k, x in out["xcheck"].items():
        m, i = x["main"], x["independent"]
        print(f"  independent bench {k}: energy {i['energy_fj']:.3g} fJ (main {m['energy_fj']:.3g}),"
              f" delay {i['delay_max_ns']:.3g} ns (main {m['delay_max_ns']:.3g}):"
              f" {'agree' if x['agree'] else 'DISAGREE: ' + '; '.join(x['disagreements'])}")


def _xcheck_gate(out):
    bad = [f"{k}: {'; '.join(x['disagreements'])}" for k, x in out["xcheck"].items() if not x["agree"]]
    if bad:
        raise GateFailure("independent simulation disagrees: " + " | ".join(bad))


def step_sim(build: Path, ctx, **_):
    cur = require_fresh(build, ctx, ["netlist"], "sim")
    with step_folder(build, "sim") as d:
        out = sim_view(d, "schematic", netlist_path(build), ctx["corners"], ctx["conf"], ctx["spec"])
        out["inputs"] = {k: cur[k] for k in ("netlist", "bench", "conf")}
        out["corner_set"] = ctx["corner_set"]
        save_json(d / "result.json", out)
    _print_sims("schematic", out)
    _xcheck_gate(out)


# ----------------------------------------------------------------------------- layout
def _copy_mags(src: Path, dst: Path):
    dst.mkdir(parents=True, exist_ok=True)
    for f in sorted(Path(src).glob("*.mag")):
        shutil.copyfile(f, dst / f.name)


def step_layout(build: Path, params: CompParams, ctx, **_):
    from . import signoff
    from .. import gds
    cur = current_inputs(ctx)
    with step_folder(build, "layout") as d:
        r = signoff.layout(params, d)
        kl = gds.area_um2(gds.bbox_um(r["gds"], CELL, d / "klayout"))
        if not gds.area_agrees(r["area_um2"], kl):
            raise FlowError(f"Magic's area {r['area_um2']:.1f} µm² disagrees with KLayout's {kl:.1f} µm² "
                            f"read from {r['gds'].name}: inspect {d}")
        save_json(d / "result.json", {
            "inputs": {k: cur[k] for k in ("params", "generator", "layout_src")},
            "outputs": {"layout": sha_files(sorted(d.glob("*.mag")))},
            "area_um2": r["area_um2"], "area_klayout_um2": kl, "bbox": r["bbox"], "gds": r["gds"].name})
    print(f"  layout: {r['gds'].name}, bbox {r['bbox']}, area {r['area_um2']:.3g} µm²"
          f" (KLayout reads {kl:.3g} µm² from the GDS)")


def step_drc(build: Path, ctx, **_):
    from . import signoff
    cur = require_fresh(build, ctx, ["layout"], "drc")
    with step_folder(build, "drc") as d:
        _copy_mags(build / "layout", d)
        r = signoff.drc(d)
        save_json(d / "result.json", {"inputs": {"layout": cur["layout"]}, "count": r["count"],
                                      "style": r["style"], "reasons": r["reasons"]})
    print(f"  drc (style {r['style']}, flattened): {r['count']} errors")
    for n, why in r["reasons"]:
        print(f"    {n:4d}  {why}")
    deck = ctx["spec"].gates["drc"]["deck"]
    if r["count"] > ctx["spec"].gates["drc"]["errors_max"] or r["style"] != deck:
        raise GateFailure(f"DRC: {r['count']} errors with style {r['style']} (gate: 0 errors, {deck}): "
                          f"see {_rel(build / 'drc' / 'drc.txt', build.parent.parent)}")


def step_lvs(build: Path, ctx, **_):
    from . import signoff
    cur = require_fresh(build, ctx, ["layout", "netlist"], "lvs")
    with step_folder(build, "lvs") as d:
        _copy_mags(build / "layout", d)
        v = signoff.lvs(d, netlist_path(build))
        out = {k: v[k] for k in ("match", "unique", "property_errors", "pins_equal", "reasons")}
        out["inputs"] = {"layout": cur["layout"], "netlist": cur["netlist"]}
        out["schematic"] = netlist_path(build).name
        save_json(d / "result.json", out)
    print(f"  lvs vs {netlist_path(build).name}: {'match' if v['match'] else 'MISMATCH'}"
          f"{'' if v['match'] else ': ' + '; '.join(v['reasons'])}")
    if not v["match"]:
        raise GateFailure(f"LVS mismatch: {'; '.join(v['reasons'])[:300]}: "
                          f"see {_rel(build / 'lvs' / 'lvs' / 'lvs.report', build.parent.parent)}")


def step_pex(build: Path, ctx, **_):
    from . import signoff
    from .. import netcheck
    cur = require_fresh(build, ctx, ["layout"], "pex")
    with step_folder(build, "pex") as d:
        _copy_mags(build / "layout", d / "layout")
        ext = Path(signoff.pex(d / "layout", ports_of(ctx["params"])))
        bad = netcheck.ideal_elements(ext)
        print(f"  extracted: {ext.name} (C to substrate and coupling, cthresh 0); ideal elements {len(bad)}")
        out = sim_view(d / "sim", "extracted", ext, ctx["corners"], ctx["conf"], ctx["spec"])
        out.update(inputs={k: cur[k] for k in ("layout", "bench", "conf")}, corner_set=ctx["corner_set"],
                   outputs={"pex_netlist": sha_files([ext])},
                   netlist=_rel(ext, d), ports=subckt_ports(ext, CELL), ideal_elements=len(bad),
                   trim_bank=trim_bank_of(ext),
                   offending=[f"line {n}: {t} ({w})" for n, t, w in bad])
        save_json(d / "result.json", out)
    _print_sims("extracted", out)
    if bad:
        raise GateFailure(f"extracted netlist holds {len(bad)} ideal element(s): {out['offending'][0]}")
    _xcheck_gate(out)


# ----------------------------------------------------------------------------- hand analysis
def step_hand(build: Path, ctx, **_):
    """The hand analysis as code (hand.py): Cp and Ctail from the kit's device capacitances
    at the comparison-start operating point (plus extracted wiring C), gain 2.Ctail/Cp
    beside the gain at the decision instant, the energy formula against the pre-amp's own
    supply charge, offset and noise budgets, and whether each binding limit can hold."""
    from . import hand, signoff
    cur = require_fresh(build, ctx, ["netlist", "pex"], "hand")
    conf = dataclasses.replace(ctx["conf"], cycles=4)    # 4 cycles: steady state from cycle 2
    with step_folder(build, "hand") as d:
        out = {"inputs": {k: cur[k] for k in ("netlist", "pex_netlist", "conf", "hand_src")},
               "corner_set": ctx["corner_set"], "order": [c.name for c in ctx["corners"]], "views": {}}
        for view, net in views(build):
            caps = signoff.net_caps(net) if view == "extracted" else None
            pairs = signoff.coupling_caps(net) if view == "extracted" else None
            r = hand.analyse(net, CELL, ctx["corners"], d / view, conf, extracted_caps=caps,
                             progress=lambda m: None, couplings=pairs)
            out["views"][view] = hand.jsonable(r)
        save_json(d / "result.json", out)
    tol = ctx["spec"].gates["energy_formula"]["tol"]
    bad = []
    for view, r in out["views"].items():
        for cn in out["order"]:
            f = r["corners"][cn]
            ok = abs(f["energy_formula_err"]) <= tol
            print(f"  {view:9s} {cn:7s} Cp {f['cp_ff']:.3g} fF  Ctail {f['ctail_ff']:.3g} fF  gain 2Ctail/Cp "
                  f"{f['gain_formula']:.3g} vs {f['gain_decision']:.3g} at the decision;  pre-amp energy formula "
                  f"{f['e_formula_fj']:.3g} vs {f['e_pre_meas_fj']:.3g} fJ measured ({100 * f['energy_formula_err']:+.3g} %)"
                  f"  offset budget {f['offset']['sigma_in_mv']:.3g} mV  noise budget {f['noise']['preamp_mv']:.3g} mV")
            if not ok:
                bad.append(f"{cn}/{view}: {100 * f['energy_formula_err']:+.3g} %")
        for row, l in r["limits"].items():
            print(f"  {view:9s} limit {row:16s} {'holds' if l['holds'] else 'DOES NOT HOLD'}: {l['basis']}")
    if bad:
        raise GateFailure(f"the energy formula disagrees with the pre-amp's supply charge by more than "
                          f"{100 * tol:g} %: {', '.join(bad)}")


# ----------------------------------------------------------------------------- Monte Carlo offset
def mc_plan(ctx) -> dict:
    """Samples and seed of the offset Monte Carlo: the spec's (40, seed 1), or the corner
    set's own count from axeron/corners.yaml (CI's short form)."""
    mc = ctx["spec"].conditions["monte_carlo"]
    table = corner_table()["monte_carlo"]
    by_set = table.get("samples_by_set", {})
    ts = table.get("tstep_ps_by_set", {}).get(ctx["corner_set"])
    return {"samples": int(by_set.get(ctx["corner_set"], mc["samples"])), "seed": int(mc["seed"]),
            "tstep_ps": float(ts) if ts is not None else None}


def bisect_conf(ctx):
    """The offset and trim bisections' settings: 2 cycles a decision (2, 3 and 5 gave the
    same offsets: offset.py's tests), the corner set's max step (mc_plan)."""
    from . import offset
    return offset.OffsetConf(cycles=2, tstep_ps=mc_plan(ctx)["tstep_ps"])


def step_offset(build: Path, ctx, **_):
    """Raw input-referred offset under the kit's local mismatch (offset.py): a fixed-seed
    Monte Carlo at every corner of the run, both views, each sample one ngspice process
    bisecting a DC input on the steady-state decision; the worst sample of the typical
    corner is cross-checked by a slow input ramp (a separately written deck)."""
    from . import offset
    cur = require_fresh(build, ctx, ["netlist", "pex"], "offset")
    plan = mc_plan(ctx)
    oconf = bisect_conf(ctx)
    typ = ctx["spec"].conditions["typical_corner"]
    with step_folder(build, "offset") as d:
        out = {"inputs": dict({k: cur[k] for k in ("netlist", "pex_netlist", "conf", "offset_src")},
                              mc=sha_obj(plan)),
               "corner_set": ctx["corner_set"], "order": [c.name for c in ctx["corners"]], "plan": plan,
               "runs": {}, "ramp": {}}
        for view, net in views(build):
            for c in ctx["corners"]:
                print(f"  {view} {c.name}: {plan['samples']} samples, seed {plan['seed']}", flush=True)
                r = offset.run_mc(net, CELL, c, d / view / c.name, ctx["conf"], samples=plan["samples"],
                                  seed=plan["seed"], oconf=oconf, progress=lambda m: None)
                out["runs"][f"{view}/{c.name}"] = {k: r[k] for k in (
                    "offset_mean_mv", "offset_sigma_mv", "offset_worst_mv", "offset_worst_signed_mv",
                    "offset_worst_sample", "samples", "seed", "seeds", "offsets_mv", "statuses", "failures",
                    "runtime_mean_s")}
                if r["failures"]:
                    raise GateFailure(f"offset Monte Carlo {view} {c.name}: {len(r['failures'])} sample(s) failed: "
                                      f"{r['failures'][0]}")
                print(f"  {view:9s} {c.name:7s} offset mean {r['offset_mean_mv']:+.3g} mV, sigma "
                      f"{r['offset_sigma_mv']:.3g} mV, worst {r['offset_worst_signed_mv']:+.3g} mV"
                      f" ({r['samples']} samples, {r['runtime_mean_s']:.0f} s each)", flush=True)
                if c.name == typ:
                    i = r["offset_worst_sample"]
                    # the ramp at the bench's own step: it also checks a coarser short-form step
                    rc = offset.ramp_check(net, CELL, c, d / view / "ramp", ctx["conf"], seed=r["seeds"][i],
                                           oconf=offset.OffsetConf(cycles=2),
                                           bisected={"status": "ok", "problems": [],
                                                                  "offset_mv": r["offsets_mv"][i]})
                    out["ramp"][f"{view}/{c.name}"] = {k: rc[k] for k in (
                        "offset_bisect_mv", "offset_ramp_mv", "diff_mv", "tol_mv", "agree")}
                    print(f"  {view:9s} {c.name:7s} ramp cross-check of sample {i}: bisection "
                          f"{rc['offset_bisect_mv']:+.4g} mV, ramp {rc['offset_ramp_mv']:+.4g} mV "
                          f"({'agree' if rc['agree'] else 'DISAGREE'} within {rc['tol_mv']:g} mV)", flush=True)
        save_json(d / "result.json", out)
    bad = [k for k, x in out["ramp"].items() if not x["agree"]]
    if bad:
        raise GateFailure(f"offset bisection disagrees with the slow ramp at {', '.join(bad)}")


# ----------------------------------------------------------------------------- trim range
def step_trim(build: Path, ctx, **_):
    """Trim range (trim.py) at every corner of the run, both views: offsets at code 0 and
    at the full code each way (no mismatch); the brief's half-width fault's offset beside
    it (schematic); the offset against the signed code for Monte Carlo sample 0 at the
    typical corner (short set: 0, single bits, full); the full-TP offset cross-checked by
    a slow ramp (another deck) at the typical corner, both views."""
    from . import offset, trim
    cur = require_fresh(build, ctx, ["netlist", "pex"], "trim")
    params = ctx["params"]
    bits = params.trim_bits
    typ = ctx["spec"].conditions["typical_corner"]
    short = ctx["corner_set"] == ctx["spec"].conditions.get("short_corner_set")
    seed0 = offset.sample_seed(mc_plan(ctx)["seed"], 0)
    oconf = bisect_conf(ctx)
    with step_folder(build, "trim") as d:
        hw = write_netlist(d / "half_width" / f"{CELL}.spice", params, fault="half_width_m1")
        jobs = []
        for view, net in views(build):
            for c in ctx["corners"]:
                jobs += trim.range_jobs(f"{view}/{c.name}", net, CELL, c, d / view / c.name, ctx["conf"], bits,
                                        oconf)
        for c in ctx["corners"]:
            jobs.append((f"hw/{c.name}", offset.bisect, hw, CELL, c, d / "half_width" / c.name, ctx["conf"], None,
                         oconf, False))
        codes = trim.sweep_codes(bits, short)
        jobs += trim.sweep_jobs("sweep", netlist_path(build), CELL, corner(typ), d / "sweep", ctx["conf"], seed0,
                                codes, oconf)
        print(f"  {len(jobs)} bisections: code 0 and full code each way at {len(ctx['corners'])} corners x 2 views,"
              f" the half-width fault, a sweep of {len(codes)} codes", flush=True)
        res = run_many(jobs, progress=lambda m: print(m, flush=True) if "FAILED" in m else None)
        runs, hwres = {}, {}
        for view, _ in views(build):
            for c in ctx["corners"]:
                k = f"{view}/{c.name}"
                runs[k] = trim.trim_range(res[f"{k}/0"], res[f"{k}/p"], res[f"{k}/n"])
        for c in ctx["corners"]:
            r = res[f"hw/{c.name}"]
            if r["status"] != "ok":
                raise GateFailure(f"half-width fault at {c.name}: bisection ended '{r['status']}'")
            t = runs[f"schematic/{c.name}"]
            hwres[c.name] = {"offset_mv": r["offset_mv"], "shift_mv": r["offset_mv"] - t["offset_code0_mv"],
                             "trim_range_mv": t["trim_range_mv"],
                             "caught": trim.half_width_caught(r["offset_mv"], t["offset_code0_mv"], t["trim_range_mv"])}
        sw = [res[f"sweep/{c}"]["offset_mv"] for c in codes]
        steps = trim.code_steps(codes, sw)
        trim.plot_sweep(codes, sw, d / "trim_sweep.png",
                        f"{CELL} schematic {typ}, Monte Carlo sample 0 (seed {seed0}): offset vs trim code")
        xc = {}
        for view, net in views(build):
            k = f"{view}/{typ}"
            if k in runs:
                xc[k] = trim.ramp_xcheck(net, CELL, corner(typ), d / view / "ramp", ctx["conf"], bits,
                                         runs[k]["offset_full_p_mv"])
        out = {"inputs": {k: cur[k] for k in ("netlist", "pex_netlist", "conf", "trim_src", "params", "mc")},
               "corner_set": ctx["corner_set"], "order": [c.name for c in ctx["corners"]], "bits": bits,
               "runs": runs, "half_width": hwres,
               "sweep": {"codes": codes, "offsets_mv": sw, "seed": seed0, "corner": typ, **steps}, "xcheck": xc}
        save_json(d / "result.json", out)
    for k, r in runs.items():
        print(f"  {k:20s} trim range {r['trim_range_mv']:.3g} mV (full TP {r['shift_p_mv']:+.3g}, full TN "
              f"{r['shift_n_mv']:+.3g} mV from code 0 at {r['offset_code0_mv']:+.3g} mV)", flush=True)
    for cn, h in hwres.items():
        print(f"  half-width M1 at {cn:7s} offset {h['shift_mv']:+.3g} mV vs trim range {h['trim_range_mv']:.3g} mV:"
              f" {'outside (caught)' if h['caught'] else 'INSIDE the trim range (not caught)'}", flush=True)
    print(f"  code sweep at {typ} (sample 0): {'monotonic' if steps['monotonic'] else 'NOT monotonic'}, "
          f"mean LSB {steps['lsb_mean_mv']:.3g} mV/code, steps {steps['step_min_mv']:.3g}..{steps['step_max_mv']:.3g}",
          flush=True)
    for k, x in xc.items():
        print(f"  {k:20s} ramp cross-check of the full-TP offset: bisection {x['offset_bisect_mv']:+.4g}, ramp "
              f"{x['offset_ramp_mv']:+.4g} mV ({'agree' if x['agree'] else 'DISAGREE'} within {x['tol_mv']:g})")
    bad = [k for k, x in xc.items() if not x["agree"]]
    if bad:
        raise GateFailure(f"trim range bisection disagrees with the slow ramp at {', '.join(bad)}")


# ----------------------------------------------------------------------------- noise
def noise_plan(ctx) -> dict:
    """The ΔVin sweep by count, from the noise row's conditions in spec.yaml: the full
    sweep, or the short form for the short corner set (CI)."""
    cond = ctx["spec"].row("noise").conditions
    short = ctx["corner_set"] == ctx["spec"].conditions.get("short_corner_set")
    return dict(cond["short_sweep" if short else "sweep"], form="short" if short else "full")


def _noise_one(netlist, c, folder, conf, view, plan):
    from . import noise
    r = noise.run(netlist, CELL, c, folder, conf, decisions_per_point=plan["decisions_per_point"],
                  points=plan["points"], seed=plan["seed"], jobs=1, ts_ps=plan["ts_ps"],
                  sigma_guess_mv=plan["sigma_guess_mv"],
                  window_ns=tuple(plan["window_ns"]), progress=lambda m: None)
    keep = ("noise_mv", "noise_ci_mv", "ci_method", "noise_se_mv", "mu_mv", "counts", "reset_noise",
            "ts_ps", "decisions", "runtime_s")
    out = {k: r[k] for k in keep if k in r}
    out["png"] = Path(r["png"]).name if r.get("png") else None
    out["decisions"] = int(sum(r["counts"]["n"]))
    return out


def step_noise(build: Path, ctx, **_):
    """Input-referred noise as the brief says (noise.py): trnoise sources sized from .noise
    at the comparison-start operating point, a ΔVin sweep of decisions, a maximum-
    likelihood Gaussian CDF fit; every corner of the run, both views."""
    cur = require_fresh(build, ctx, ["netlist", "pex"], "noise")
    plan = noise_plan(ctx)
    with step_folder(build, "noise") as d:
        jobs = [(f"{view}/{c.name}", _noise_one, net, c, d / view / c.name, ctx["conf"], view, plan)
                for view, net in views(build) for c in ctx["corners"]]
        print(f"  {len(jobs)} sweeps of {plan['points']} points x {plan['decisions_per_point']} decisions"
              f" ({plan['form']} form, noise sample step {plan['ts_ps']:g} ps, window {plan['window_ns'][0]:g} ns"
              f" before to {plan['window_ns'][1]:g} ns after each rising edge)", flush=True)
        res = run_many(jobs)
        out = {"inputs": dict({k: cur[k] for k in ("netlist", "pex_netlist", "conf", "noise_src")},
                              sweep=sha_obj(plan)),
               "corner_set": ctx["corner_set"], "order": [c.name for c in ctx["corners"]], "plan": plan,
               "runs": res}
        save_json(d / "result.json", out)
    for k, r in res.items():
        lo, hi = r["noise_ci_mv"]
        rn = r.get("reset_noise") or {}
        print(f"  {k:20s} noise {r['noise_mv']:.3g} mV rms (95 % CI {lo:.3g}..{hi:.3g}), centre {r['mu_mv']:+.3g} mV,"
              f" {r['decisions']} decisions" + (f"; reset noise on Di {rn.get('measured_uv', float('nan')):.0f} uV"
                                                 f" vs sqrt(2kT/Cp) {rn.get('expected_uv', float('nan')):.0f} uV"
                                                 if rn else ""))


# ----------------------------------------------------------------------------- stretch rows
def _stretch_one(netlist, c, folder, conf, view, bench_res):
    from . import stretch
    sl = stretch.delay_slope(netlist, CELL, c, folder / "slope", conf, progress=lambda s: None)
    hi = stretch.kickback(netlist, CELL, c, folder / "kick_hi", conf, stretch.R_SOURCE_OHM, progress=lambda s: None)
    lo = stretch.kickback(netlist, CELL, c, folder / "kick_lo", conf, stretch.R_SOURCE_LOW_OHM,
                          progress=lambda s: None)
    title = f"{CELL} {view} {c.name}"
    stretch.plot_slope(sl, folder / "delay_slope.png", title)
    stretch.plot_kickback(folder / "kick_hi", hi, folder / "kickback.png", title, conf)
    # gates: the independent checks of the figures (the sweep's 1 mV delay against the main
    # bench, the slope's fit against Theil-Sen and the applied inputs, kickback's meas
    # against numpy and its sense with R); a wrong decision at 0.1 mV is a fact of the
    # offset there, printed as a note
    slope_notes = stretch.check_slope(sl)
    gate = [b for b in slope_notes if not b.startswith(("wrong_decisions", "r2"))]
    gate += stretch.xcheck_delay(sl, bench_res) + stretch.check_kickback(hi, lo)
    notes = [b for b in slope_notes if b.startswith(("wrong_decisions", "r2"))]
    keep = ("delay_slope_ps_dec", "theil_sen_ps_dec", "r2", "intercept_ps", "points_mv", "delay_ps",
            "delay_worst_ps", "delay_1mv_worst_ns", "wrong_decisions")
    return {"slope": {k: sl[k] for k in keep},
            "kickback": {k: hi[k] for k in ("kickback_mv", "kickback_edge", "kickback_cm_mv", "kickback_cm_edge",
                                             "r_source_ohm")},
            "kickback_low_r": {k: lo[k] for k in ("kickback_mv", "kickback_cm_mv", "r_source_ohm")},
            "problems": gate, "notes": notes}


def step_stretch(build: Path, ctx, **_):
    """The stretch rows (delay slope, kickback) at every corner of the run, both views."""
    cur = require_fresh(build, ctx, ["netlist", "pex", "sim"], "stretch")
    mains = {"schematic": load_result(build, "sim")["corners"], "extracted": load_result(build, "pex")["corners"]}
    with step_folder(build, "stretch") as d:
        jobs = []
        for view, net in views(build):
            for c in ctx["corners"]:
                if c.name not in mains[view]:
                    raise FlowError(f"stretch needs the {view} bench at {c.name}: run `make sim pex` with "
                                    f"these CORNERS first")
                jobs.append((f"{view}/{c.name}", _stretch_one, net, c, d / view / c.name, ctx["conf"], view,
                             mains[view][c.name]))
        res = run_many(jobs)
        out = {"inputs": {k: cur[k] for k in ("netlist", "pex_netlist", "bench", "conf", "stretch_src")},
               "corner_set": ctx["corner_set"], "order": [c.name for c in ctx["corners"]], "runs": res}
        save_json(d / "result.json", out)
    bad = []
    for k, r in res.items():
        print(f"  {k:20s} delay slope {r['slope']['delay_slope_ps_dec']:.3g} ps/dec (r2 {r['slope']['r2']:.3f})"
              f"  kickback {r['kickback']['kickback_mv']:.3g} mV diff, {r['kickback']['kickback_cm_mv']:.3g} mV CM"
              f" through {r['kickback']['r_source_ohm'] / 1e3:g} kOhm"
              + (f"  notes: {'; '.join(r['notes'])}" if r["notes"] else ""))
        bad += [f"{k}: {p}" for p in r["problems"]]
    if bad:
        raise GateFailure("stretch figures disagree with their independent checks: " + " | ".join(bad))


# ----------------------------------------------------------------------------- faults
def _fault_layout_lvs(params, folder, fault, schematic):
    from . import signoff
    signoff.layout(params, folder / "layout", fault=fault)
    v = signoff.lvs(folder / "layout", schematic)
    return {"caught": not v["match"], "by": "lvs",
            "detail": "; ".join(v["reasons"])[:300] or "LVS matched"}


def _fault_layout_drc(params, folder, fault):
    from . import signoff
    signoff.layout(params, folder / "layout", fault=fault)
    r = signoff.drc(folder / "layout")
    rules = sorted({re.sub(r".*\((\S+)\)\s*$", r"\1", why) for _, why in r["reasons"]})
    return {"caught": r["count"] > 0 and any(x.startswith("capm") for x in rules), "by": "drc",
            "detail": f"{r['count']} errors: {', '.join(rules) or 'none'}"}


def _fault_schematic_lvs(params, folder, fault, layout_dir):
    from . import signoff
    sch = write_netlist(folder / "schematic" / f"{CELL}.spice", params, fault=fault)
    _copy_mags(layout_dir, folder / "layout")
    v = signoff.lvs(folder / "layout", sch)
    return {"caught": (not v["match"]) and v["property_errors"] > 0, "by": "lvs",
            "detail": f"{v['property_errors']} property error(s); " + "; ".join(v["reasons"])[:250]}


# name -> (what the brief plants, how it is run)
FAULTS = {
    "short_di": "Di+ shorted to Di- in layout (li1 across the Di bars): LVS",
    "open_net": "a net opened in the layout (a cut wire): LVS",
    "cut_spacing": "a cut MIM spacing (metal3 inside capm.11): DRC",
    "mis_sized": "a key device mis-sized (M1 at half width in the schematic): LVS property error",
    "energy_fault": "the fault the hand analysis picks whose energy rises past the energy row: MCKN's gate "
                    "shorted to VDD (v7; Ctail shorted no longer does with Ctail ~9 x Cp): energy row",
    "ctail_open": "Ctail disconnected (the brief's words: energy FALLS; caught by the gate that sees it)",
}


def _fault_ctail(folder, corner_, conf, params, limit_fj):
    """The energy faults through ngspice (hand.ctail_faults runs the main bench on them):
    the fault the hand analysis picks (energy_fault: the first of hand.ENERGY_FAULTS whose
    measured and predicted energy both rise past the row) and Ctail disconnected, which
    lowers energy and is caught by the gate that sees it (wrong decisions or delay)."""
    from . import hand
    r = hand.jsonable(hand.ctail_faults(folder, corner_, conf, params, limit_fj=limit_fj, workers=1,
                                        progress=lambda m: None))
    op, sh = r["ctail_open"], r["ctail_short"]
    picked = r["confirmed_by"][0] if r["confirmed_by"] else "ckn_gate_vdd"
    pk = r[picked]
    energy = {"caught": picked in r["confirmed_by"],     # measured and predicted past the row
              "by": "spec energy row", "fault": picked,
              "detail": f"{picked} at {corner_.name}: energy {pk['energy_fj']:.3g} fJ (hand {pk['predicted_energy_fj']:.3g})"
                        f" vs limit {limit_fj:g} fJ; nominal {r['nominal']['energy_fj']:.3g} fJ; Ctail shorted"
                        f" {sh['energy_fj']:.3g} fJ (hand {sh['predicted_energy_fj']:.3g}): "
                        f"{'past' if sh['energy_fj'] > limit_fj else 'not past'} the row"}
    by = [b for b, hit in (("spec energy row", op["energy_fj"] > limit_fj),
                           ("wrong_decisions gate", op["wrong_decisions"] > 0),
                           ("spec delay row", not (op["delay_max_ns"] <= 2.0))) if hit]
    opened = {"caught": bool(by), "by": ", ".join(by) or "nothing",
              "detail": f"Ctail open (top plate floating) at {corner_.name}: energy {op['energy_fj']:.3g} fJ "
                        f"(hand {op['predicted_energy_fj']:.3g}, FALLS from {r['nominal']['energy_fj']:.3g}), "
                        f"delay {op['delay_max_ns']:.3g} ns, {op['wrong_decisions']} wrong decisions"}
    return {"energy_fault": energy, "ctail_open": opened, "hand": r}


def step_faults(build: Path, params: CompParams, ctx, **_):
    cur = require_fresh(build, ctx, ["netlist", "layout"], "faults")
    sch = netlist_path(build)
    with step_folder(build, "faults") as d:
        jobs = [("short_di", _fault_layout_lvs, params, d / "short_di", "short_di", sch),
                ("open_net", _fault_layout_lvs, params, d / "open_net", "open_net", sch),
                ("cut_spacing", _fault_layout_drc, params, d / "cut_spacing", "cut_spacing"),
                ("mis_sized", _fault_schematic_lvs, params, d / "mis_sized", "half_width_m1",
                 build / "layout"),
                ("ctail", _fault_ctail, d / "ctail", corner(ctx["spec"].conditions["typical_corner"]),
                 dataclasses.replace(ctx["conf"], cycles=4), params, ctx["spec"].row("energy").max)]
        res = run_many(jobs)
        ct = res.pop("ctail")
        hand_faults = ct.pop("hand")
        res.update(ct)
        out = {"inputs": {k: cur[k] for k in ("params", "generator", "layout_src", "netlist", "layout",
                                               "bench", "hand_src", "conf")},
               "faults": {k: dict(res[k], planted=FAULTS[k]) for k in FAULTS},
               "energy_faults": hand_faults}
        save_json(d / "result.json", out)
    for k, f in out["faults"].items():
        print(f"  fault {k:12s} {'caught by ' + f['by'] if f['caught'] else 'NOT CAUGHT'}: {f['detail'][:110]}")
    missed = [k for k, f in out["faults"].items() if not f["caught"]]
    if missed:
        raise GateFailure(f"planted fault(s) not caught: {', '.join(missed)}")


# ----------------------------------------------------------------------------- summary
def _order_key(order):
    return lambda name: order.index(name) if name in order else len(order)


def view_corner_runs(res: dict):
    """(view, corner, run) for a step result's {"<view>/<corner>": run}: the schematic
    first, corners in the run's set order."""
    key = lambda k: (k.split("/")[0] != "schematic", _order_key(res["order"])(k.split("/")[1]))  # noqa: E731
    for k in sorted(res["runs"], key=key):
        view, cn = k.split("/")
        yield view, cn, res["runs"][k]


def summary(build: Path, ctx=None) -> dict:
    """Collect every step's stored result into the summary the checker reads. Keys of
    evidence (the ledger's) are written only from parsed results."""
    figs, info, wrong = [], [], {}
    out = {"cell": CELL, "figures": figs, "info": info, "wrong_decisions": wrong,
           "run": {"corners": {}}, "netlists": {}, "xcheck": {}, "faults": {}, "layout": {},
           "benches": {}, "cells": {}}
    tran = []
    for view, step in (("schematic", "sim"), ("extracted", "pex")):
        r = result_or_none(build, step)
        if r is None:
            continue
        out["run"]["corner_set"] = r["corner_set"]
        out["run"]["corners"][view] = list(r["order"])
        for name in r["order"]:
            c = r["corners"][name]
            figs += [
                {"row": "energy", "figure": "energy_fj", "corner": name, "view": view,
                 "value": c["energy_fj"], "unit": "fJ"},
                {"row": "delay", "figure": "delay_max_ns", "corner": name, "view": view,
                 "value": c["delay_max_ns"], "unit": "ns"},
            ]
            info += [
                {"figure": "e_vdd_fj", "corner": name, "view": view, "value": c["e_vdd_fj"], "unit": "fJ",
                 "note": "part of energy_fj: drawn from the comparator's VDD"},
                {"figure": "e_clk_fj", "corner": name, "view": view, "value": c["e_clk_fj"], "unit": "fJ",
                 "note": "part of energy_fj: VDD x charge into the CLK pin"},
                {"figure": "vd1_v", "corner": name, "view": view, "value": c["vd1_v"], "unit": "V"},
                {"figure": "vd2_v", "corner": name, "view": view, "value": c["vd2_v"], "unit": "V"},
                {"figure": "delay_mean_ns", "corner": name, "view": view, "value": c["delay_mean_ns"],
                 "unit": "ns"},
            ]
            wrong[f"{name}/{view}"] = c["wrong_decisions"]
            tran.append(f"{name}/{view}")
        for k, x in r["xcheck"].items():
            out["xcheck"][k] = x
            cn = k.split("/")[0]
            info += [{"figure": "energy_fj_independent", "corner": cn, "view": view,
                      "value": x["independent"]["energy_fj"], "unit": "fJ", "note": "xbench.py: DC inputs"},
                     {"figure": "delay_max_ns_independent", "corner": cn, "view": view,
                      "value": x["independent"]["delay_max_ns"], "unit": "ns", "note": "xbench.py: DC inputs"}]
        if view == "schematic":
            out["run"]["bench"] = ctx and dataclasses.asdict(ctx["conf"]) or None
    if tran:
        out["benches"]["transient"] = {"corners": tran}
    hd = result_or_none(build, "hand")
    if hd:
        sp = ctx["spec"] if ctx else specmod.load(SPEC)
        hand_ev = {"gain": {}, "energy": {}, "energy_formula_err": {}, "limits": {}}
        holds = True
        for view in ("schematic", "extracted"):
            r = hd["views"].get(view)
            if not r:
                continue
            for cn in hd["order"]:
                f = r["corners"][cn]
                k = f"{cn}/{view}"
                hand_ev["gain"][k] = {"formula": f["gain_formula"], "decision": f["gain_decision"],
                                      "cp_ff": f["cp_ff"], "ctail_ff": f["ctail_ff"]}
                hand_ev["energy"][k] = {"formula_fj": f["e_formula_fj"], "measured_fj": f["e_pre_meas_fj"],
                                        "vd1_v": f["vd1_v"], "vd2_v": f["vd2_v"]}
                hand_ev["energy_formula_err"][k] = f["energy_formula_err"]
                for fig, val, unit, note in (
                        ("cp_ff", f["cp_ff"], "fF", "Di node C: kit device C at the comparison start (+ wiring)"),
                        ("ctail_ff", f["ctail_ff"], "fF", "MIM + devices on vcap"),
                        ("gain_2ctail_cp", f["gain_formula"], "V/V", "hand: 2.Ctail/Cp"),
                        ("gain_decision", f["gain_decision"], "V/V", "transient: d(Di+-Di-)/dVin at |ln-lp| = 50 mV"),
                        ("energy_formula_err", 100 * f["energy_formula_err"], "%",
                         "pre-amp: 2Cp.VDD^2-VDD.Cp(VD1+VD2) vs VDD x charge of its own supply"),
                        ("offset_budget_mv", f["offset"]["sigma_in_mv"], "mV", "Pelgrom per pair, referred through the gain"),
                        ("noise_budget_mv", f["noise"]["preamp_mv"], "mV", "pre-amp kT/C + pair channel noise")):
                    info.append({"figure": fig, "corner": cn, "view": view, "value": val, "unit": unit, "note": note})
            hand_ev["limits"][view] = r["limits"]
            holds = holds and all(l["holds"] or revision_fits(sp, row, l) for row, l in r["limits"].items())
        # the table is confirmed (or revised) when every binding limit holds in the hand
        # analysis at the brief's figure, or is revised in spec.yaml to a limit that holds
        hand_ev["limits_confirmed"] = bool(holds and len(hand_ev["limits"]) == 2)
        out["hand"] = hand_ev
    nz = result_or_none(build, "noise")
    if nz:
        from . import noise
        for view, cn, r in view_corner_runs(nz):
            lo, hi = r["noise_ci_mv"]
            if not noise.resolved(r["counts"]):   # the recorded counts decide, not a stored flag
                # one split point or none: the fit does not bound sigma; the row stays unmeasured here
                info.append({"figure": "noise_unresolved_mv", "corner": cn, "view": view, "value": r["noise_mv"],
                             "unit": "mV", "note": f"NOT a measurement: {noise.informative_points(r['counts'])} split sweep point(s) of "
                                                   f"{len(r['counts']['n'])}, 95 % CI {lo:.3g}..{hi:.3g}; the sweep's "
                                                   f"sigma_guess_mv in spec.yaml must come nearer the noise"})
                continue
            figs.append({"row": "noise", "figure": "noise_mv", "corner": cn, "view": view, "value": r["noise_mv"],
                         "unit": "mV", "note": f"CDF fit of {r['decisions']} decisions, 95 % CI {lo:.3g}..{hi:.3g}"
                                               f" ({nz['plan']['form']} sweep)"})
            if hd and view in hd["views"] and cn in hd["views"][view]["corners"]:
                budget = hd["views"][view]["corners"][cn]["noise"]["preamp_mv"]
                info.append({"figure": "noise_over_preamp_budget", "corner": cn, "view": view,
                             "value": r["noise_mv"] / budget, "unit": "x",
                             "note": f"noise bench / hand's pre-amp budget {budget:.3g} mV (the rest is the latch)"})
        out["benches"]["noise"] = {"runs": sorted(nz["runs"]), "plan": nz["plan"]}
        out["benches"]["noise_sizing"] = {"runs": sorted(nz["runs"]), "source": ".noise + AC at the comparison start"}
    of = result_or_none(build, "offset")
    if of:
        full = of["plan"]["samples"] >= (ctx["spec"].conditions["monte_carlo"]["samples"] if ctx else 40)
        ran = []
        for view, cn, r in view_corner_runs(of):
            ran.append(f"{view}/{cn}")
            note = f"{r['samples']} samples, seed {r['seed']}, raw (before trim)"
            info += [{"figure": "offset_mean_mv", "corner": cn, "view": view, "value": r["offset_mean_mv"],
                      "unit": "mV", "note": note},
                     {"figure": "offset_sigma_mv", "corner": cn, "view": view, "value": r["offset_sigma_mv"],
                      "unit": "mV", "note": note},
                     {"figure": "offset_worst_mv", "corner": cn, "view": view, "value": r["offset_worst_mv"],
                      "unit": "mV", "note": note + "; largest |offset|"}]
            if hd and view in hd["views"] and cn in hd["views"][view]["corners"]:
                budget = hd["views"][view]["corners"][cn]["offset"]["sigma_in_mv"]
                info.append({"figure": "offset_sigma_over_budget", "corner": cn, "view": view,
                             "value": r["offset_sigma_mv"] / budget, "unit": "x",
                             "note": f"Monte Carlo sigma / hand budget {budget:.3g} mV"})
        for key, x in of["ramp"].items():
            view, cn = key.split("/")
            info.append({"figure": "offset_ramp_minus_bisect_mv", "corner": cn, "view": view,
                         "value": x["diff_mv"], "unit": "mV", "note": f"one sample: slow ramp vs bisection (tol {x['tol_mv']:g})"})
        ev = {"samples": of["plan"]["samples"], "seed": of["plan"]["seed"], "runs": ran}
        out["benches"]["monte_carlo" if full else "monte_carlo_short"] = ev
    tm = result_or_none(build, "trim")
    if tm:
        for view, cn, r in view_corner_runs(tm):
            figs.append({"row": "trim_range", "figure": "trim_range_mv", "corner": cn, "view": view,
                         "value": r["trim_range_mv"], "unit": "mV",
                         "note": f"full code: TP {r['shift_p_mv']:+.3g}, TN {r['shift_n_mv']:+.3g} mV from code 0"})
        for cn, h in tm["half_width"].items():
            info.append({"figure": "half_width_offset_mv", "corner": cn, "view": "schematic", "value": h["shift_mv"],
                         "unit": "mV", "note": f"M1 at half width vs trim range {h['trim_range_mv']:.3g} mV: "
                                               f"{'outside' if h['caught'] else 'INSIDE'}"})
        sw = tm["sweep"]
        info.append({"figure": "trim_lsb_mv", "corner": sw["corner"], "view": "schematic", "value": sw["lsb_mean_mv"],
                     "unit": "mV", "note": f"mean step per code, sample seed {sw['seed']}; "
                                           f"{'monotonic' if sw['monotonic'] else 'NOT monotonic'}"})
        out["benches"]["trim_range"] = {"runs": sorted(tm["runs"]), "bits": tm["bits"],
                                        "xcheck": {k: x["agree"] for k, x in tm["xcheck"].items()}}
        hw = tm["half_width"]
        out["faults"]["half_width_offset"] = {
            "caught": bool(hw) and all(h["caught"] for h in hw.values()), "by": "spec trim_range row",
            "detail": "; ".join(f"{cn}: {h['shift_mv']:+.3g} mV vs +-{h['trim_range_mv']:.3g}" for cn, h in hw.items())}
    st = result_or_none(build, "stretch")
    if st:
        for view, cn, r in view_corner_runs(st):
            figs += [{"row": "delay_slope", "figure": "delay_slope_ps_dec", "corner": cn, "view": view,
                      "value": r["slope"]["delay_slope_ps_dec"], "unit": "ps/dec",
                      "note": f"fit over {min(r['slope']['points_mv']):g}-{max(r['slope']['points_mv']):g} mV,"
                              f" r2 {r['slope']['r2']:.3f}"},
                     {"row": "kickback", "figure": "kickback_mv", "corner": cn, "view": view,
                      "value": r["kickback"]["kickback_mv"], "unit": "mV",
                      "note": f"differential peak through {r['kickback']['r_source_ohm'] / 1e3:g} kOhm"
                              f" ({r['kickback']['kickback_edge']} edge)"}]
            info.append({"figure": "kickback_cm_mv", "corner": cn, "view": view,
                         "value": r["kickback"]["kickback_cm_mv"], "unit": "mV",
                         "note": f"common-mode peak through {r['kickback']['r_source_ohm'] / 1e3:g} kOhm"})
    nl = result_or_none(build, "netlist")
    if nl:
        out["netlists"]["schematic"] = {"ports": nl["ports"], "ideal_elements": nl["ideal_elements"],
                                        "offending": nl["offending"]}
        if nl.get("trim_bank", {}).get("built"):
            out["cells"]["trim_bank"] = nl["trim_bank"]
    px = result_or_none(build, "pex")
    if px:
        out["netlists"]["extracted"] = {"ports": px["ports"], "ideal_elements": px["ideal_elements"],
                                        "offending": px["offending"]}
    lay = result_or_none(build, "layout")
    if lay:
        figs.append({"row": "area", "figure": "area_um2", "corner": None, "view": "layout",
                     "value": lay["area_um2"], "unit": "µm²", "note": "bounding box of the cell (Magic)"})
        out["layout"]["area_um2"] = lay["area_um2"]
        out["layout"]["area_klayout_um2"] = lay["area_klayout_um2"]
    d = result_or_none(build, "drc")
    if d:
        out["drc"] = {"errors": d["count"], "deck": d["style"]}
    lv = result_or_none(build, "lvs")
    if lv:
        out["lvs"] = {k: lv[k] for k in ("match", "unique", "property_errors", "pins_equal", "reasons")}
        # the laid-out bank: parsed from the extracted netlist, and LVS matched the cell with it
        if lv["match"] and px and px.get("trim_bank", {}).get("built"):
            out["layout"]["trim_bank"] = px["trim_bank"]
    fl = result_or_none(build, "faults")
    if fl:
        out["faults"].update({k: {"caught": f["caught"], "by": f["by"], "detail": f["detail"]}
                              for k, f in fl["faults"].items()})
    info.extend(figure_of_merit(figs))
    if not out["run"]["corners"]:
        out["run"] = {"corners": {}}
    if out["run"].get("bench") is None:
        out["run"].pop("bench", None)
    return out


def revision_fits(sp, row: str, lim: dict) -> bool:
    """A hand-analysis row that does not hold at the brief's figure is settled when
    spec.yaml revises that row (with its reason) to a limit the hand's own need meets:
    energy's needed_fj (the noise row's pre-amp plus the rest) at or under the revised max."""
    try:
        r = sp.row(row)
    except KeyError:
        return False
    if not r.revision or r.limit == r.brief_value:
        return False
    if row == "energy" and lim.get("needed_fj") is not None and r.max is not None:
        return lim["needed_fj"] <= r.max
    return False


def figure_of_merit(figs) -> list:
    """E.sigma_n^2 (fJ.mV^2), the comparator's figure of merit, wherever the energy and
    the (resolved) noise were measured at the same corner and view: the paper's silicon
    reached about 6 fJ.mV^2 at 65 nm. Information, not a row."""
    by = {}
    for f in figs:
        if f["figure"] in ("energy_fj", "noise_mv"):
            by.setdefault((f["corner"], f["view"]), {})[f["figure"]] = f["value"]
    out = []
    for (cn, view), v in by.items():
        if "energy_fj" in v and "noise_mv" in v:
            out.append({"figure": "fom_fj_mv2", "corner": cn, "view": view,
                        "value": v["energy_fj"] * v["noise_mv"] ** 2, "unit": "fJ.mV^2",
                        "note": f"E.sigma_n^2: {v['energy_fj']:.3g} fJ x ({v['noise_mv']:.3g} mV)^2 (paper: ~6 at 65 nm)"})
    return out


def step_check(build: Path, ctx, **_):
    stale = freshness(build, ctx)
    if stale:
        raise FlowError(stale_line(stale))
    s = summary(build, ctx)
    res = specmod.check(ctx["spec"], s)
    text = side_by_side(s) + "\n\n" + specmod.report(res)
    save_json(build / "summary.json", s)
    (build / "report.txt").write_text(text + "\n")
    print(text)
    print(f"  summary: {_rel(build / 'summary.json', ROOT) if build.is_relative_to(ROOT) else build / 'summary.json'};"
          f" report: report.txt; waveforms: sim/<corner>/wave.png, pex/sim/<corner>/wave.png")
    if res.exit_code:
        raise GateFailure(specmod.verdict(res))


def side_by_side(s: dict) -> str:
    """Schematic and extracted figures per corner (in the run's corner order), with the
    extracted-minus-schematic change; three significant figures."""
    order = []
    for cl in s.get("run", {}).get("corners", {}).values():
        order += [c for c in cl if c not in order]
    vals, figs_order = {}, []
    for f in s["figures"] + s["info"]:
        if f.get("view") in ("schematic", "extracted"):
            key = (f["figure"], f["corner"], f["unit"])
            if key not in vals:
                figs_order.append(key)
            vals.setdefault(key, {})[f["view"]] = f["value"]
    figs = []
    for k in figs_order:
        if k[0] not in figs:
            figs.append(k[0])
    keys = sorted(figs_order, key=lambda k: (figs.index(k[0]), _order_key(order)(k[1])))
    fmt = specmod._fmt
    lines = [f"{'figure':24s} {'corner':8s} {'schematic':>10s} {'extracted':>10s} {'change':>8s}"]
    for (fig, c, unit) in keys:
        v = vals[(fig, c, unit)]
        a, b = v.get("schematic"), v.get("extracted")
        ch = f"{100 * (b - a) / abs(a):+.3g}%" if a and b is not None else "-"
        lines.append(f"{fig:24s} {c:8s} {fmt(a) if a is not None else '-':>10s} "
                     f"{fmt(b) if b is not None else '-':>10s} {ch:>8s}  {unit}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------- main
def parse_corners(text: str):
    """A named set of axeron/corners.yaml, or a comma-separated list of corner names."""
    text = (text or "").strip()
    sets = sorted(corner_table()["sets"])
    if text in sets:
        return text, corner_set(text)
    if text and re.fullmatch(r"[A-Za-z0-9_.+-]+(,[A-Za-z0-9_.+-]+)*", text):
        try:
            cs = [corner(n) for n in text.split(",")]
        except CornerError as e:
            raise FlowError(f"CORNERS='{text}': {e} (sets: {', '.join(sets)})") from None
        return "list", cs
    raise FlowError(f"CORNERS='{text}' is neither a corner set ({', '.join(sets)}) nor a comma-separated "
                    f"list of corners (e.g. tt_27,ss_-40)")


def check_jobs():
    v = os.environ.get("AXERON_JOBS", "")
    if v and not (v.isdigit() and int(v) >= 1):
        raise FlowError(f"AXERON_JOBS='{v}' must be a positive integer (parallel ngspice runs), or unset")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("steps", nargs="+", choices=STEPS + ["all"])
    ap.add_argument("--corners", default="signoff", help="a corner set of axeron/corners.yaml or c1,c2,...")
    ap.add_argument("--cycles", type=int, default=None, help="transient cycles (default: spec.yaml)")
    ap.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                    help="override a generator parameter (ctail_w=6, pair.w=4)")
    ap.add_argument("--build", type=Path, default=BUILD)
    a = ap.parse_args(argv)
    debug = os.environ.get("AXERON_DEBUG") == "1"
    current = "start"
    try:
        kit.kit()
        check_jobs()
        sp = specmod.load(SPEC)           # validated before anything runs
        cs_name, corners = parse_corners(a.corners)
        conf = bench.BenchConf.from_spec(sp.conditions, **({"cycles": a.cycles} if a.cycles else {}))
        params = params_with(a.set)
        steps = STEPS if "all" in a.steps else [s for s in STEPS if s in a.steps]
        ctx = dict(build=a.build, params=params, corners=corners, corner_set=cs_name, conf=conf, spec=sp)
        ctx["ctx"] = ctx
        fns = {s: globals()[f"step_{s}"] for s in STEPS}
        with build_lock(a.build):
            for s in steps:
                current = s
                t0 = time.time()
                print(f"== {s}: start", flush=True)
                fns[s](**ctx)
                print(f"== {s}: done ({time.time() - t0:.1f} s)", flush=True)
        return 0
    except GateFailure as e:
        print(f"== {current}: FAILED its gate: {e}", flush=True)
        print(f"flow: {current}: {e}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"flow: interrupted in step {current}; the last complete results are kept", file=sys.stderr)
        return 130
    except Exception as e:  # one line naming the cause; the traceback with AXERON_DEBUG=1
        if debug:
            raise
        msg = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        known = (FlowError, kit.NoKit, CornerError, specmod.SpecError, specmod.SummaryError)
        prefix = "" if isinstance(e, kit.NoKit) else f"flow: {current}: "
        if not isinstance(e, known):
            msg = f"{type(e).__name__}: {msg} (AXERON_DEBUG=1 shows the traceback)"
        print(prefix + msg, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
