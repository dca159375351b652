"""The comparator's two stretch rows: delay slope (ps/decade) and kickback at the inputs.

Both are plain ngspice decks written here, on any netlist (schematic or extracted) and
cell name; the Di nodes are reached as xdut.dip / xdut.din in both views. Conditions
(VDD, VCM, clock frequency and edge time, output load, max time step) come from a
bench.BenchConf, as the main bench's do. The clock is bench.py's: low (reset) for the
first half of each period T, rising at t_r(k) = T/2 + (k-1)T (comparison k), falling at
t_f(k) = kT; edges are 0-100 % linear ramps of clk_edge_ps starting on round times.
These rows are measured and printed; they gate nothing.

1. delay_slope(): the steady-state CLK-Q delay against the input, ONE ngspice process.
   DC inputs INP = VCM + d/2, INN = VCM - d/2, d = s.dv for each dv in points_mv (default
   0.1, 0.3, 1, 3, 10, 30, 100 mV) and each sign s = +1, -1; a .control loop (foreach over
   the signed values) alters the two DC sources, runs `tran` over `cycles` clock periods
   and measures each comparison k = 2..N:
   - delay_k: trigger CLK rising through VDD/2 after t_r(k) (edge k); target
     |OUTP-OUTN| rising through VDD/2, its first crossing after t_r(k) (as bench.py, the
     spec's definition). Cycle 1 starts from the DC operating point and is not counted.
   - dec_k: OUTP-OUTN at t_f(k) - 1 ns (bench.py's decision instant); right when
     s.dec >= VDD/2.
   - vdin: v(inp)-v(inn) read back from the circuit at t_r(2), the applied input, so a
     unit error in the deck shows in the artifact.
   Per point and sign: the mean over cycles 2..N. Per point: the MEAN of the two signs
   (it cancels the first-order shift of an input offset, which slows one sign and
   speeds the other); the worse (larger) of the two is reported beside it.
   Fit: least squares of delay (ps) against log10(dv / 1 mV) -> slope in ps/decade
   (negative: a larger input decides faster), intercept = the fit's delay at 1 mV (ps),
   and r^2. A second, independent reduction of the same points, the Theil-Sen slope
   (median of the pairwise slopes in log10), is held against the fit by check_slope().
   Independent check (xcheck_delay): the sweep's measured delay at 1 mV, the worse of
   the two signs, against bench.run's delay_max_ns at the same corner (another deck:
   PWL inputs alternating +-1 mV from cycle to cycle, crossings counted from t = 0, the
   worst steady-state cycle) within 10 %.

2. kickback(): the inputs are driven from ideal sources VCM +- dvin/2 (dvin = conf.vin_mv,
   DC, INP > INN) through r_source_ohm each (default 10 kOhm: the membrane side of the
   neuron that drives this comparator); an optional capacitance c_in_ff from each input
   node to ground (default 0: none added). Over one steady-state period, the window
   [(N-1)T, NT] (the falling edge that starts reset at (N-1)T, then the rising edge at
   (N-1)T + T/2 that starts comparison N):
   - differential disturbance kd = (v(inp) - v(inn)) - (v(vsp) - v(vsn)), where vsp/vsn
     are the ideal sources' nodes: its peak |kd| is kickback_mv;
   - common-mode disturbance kc = (v(inp) + v(inn))/2 - (v(vsp) + v(vsn))/2, its peak |kc|
     is kickback_cm_mv (printed apart);
   each peak found separately in the half window after the falling edge
   [(N-1)T, (N-1)T + T/2] and after the rising edge [(N-1)T + T/2, NT], with its instant
   (MAX_AT); the instant is reported after that edge's VDD/2 crossing (edge start + tr/2).
   The same peaks are recomputed in numpy from the waveforms (kickback_np_mv,
   kickback_cm_np_mv) as an internal check.
   Independent check (check_kickback): the same run at two source resistances. At the
   fast (rising) edge M3A joins the pair's source CS to the empty Ctail and pulls a
   charge Q through the pair's gate capacitance Cin within about the edge time te. A
   first-order model, a current Q/te for te into R || Cin, gives a peak
   (Q/te).R.(1 - exp(-te/(R.Cin))): proportional to R when R.Cin << te, bounded by Q/Cin
   when R.Cin >> te. So the disturbance must fall with R: from 10 kOhm to 1 kOhm by a
   factor above 1 and at most the ratio of the resistances (10).

Fault-planting knobs (module attributes read at call time; tests monkeypatch them): V_PER_MV
(the unit of points_mv when the deck is written: 1e-3; a planted unit error sets 1.0) and
FIT_X (the fit's abscissa: "log10"; planted "linear" fits against dv in mV).
"""
import argparse
import json
import math
import time
from pathlib import Path

import numpy as np

from .. import kit
from ..corners import Corner, corner as corner_by_name
from ..spice import run_deck
from .bench import BenchConf
from .generator import subckt_ports
from ..plots import save_png

POINTS_MV = (0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
SLOPE_CYCLES = 2          # comparisons 1..N per run, 2..N counted (1 starts from the DC point);
                          # N = 3 at tt_27 (schematic) gave comparison 3 within 0.006 ps of 2
KICK_CYCLES = 3           # window = the third period [2T, 3T]; the falling edge at T follows
                          # comparison 1 (from the DC point): 0.500 against 0.536 mV at tt_27
R_SOURCE_OHM = 10e3       # the neuron's membrane side
R_SOURCE_LOW_OHM = 1e3    # the second resistance of the independent check
DEC_BEFORE_FALL_NS = 1.0  # bench.py's decision instant, t_f(k) - 1 ns

V_PER_MV = 1e-3           # unit of points_mv in the deck (planted fault: 1.0)
FIT_X = "log10"           # abscissa of the fit (planted fault: "linear")

# check limits (each has a case just past it in tests/test_stretch.py)
R2_MIN = 0.95             # the delay must be close to linear in log10(dv)
SLOPE_AGREE = 0.25        # least-squares slope against the Theil-Sen slope, relative
APPLIED_TOL = 0.01        # dv read back from the circuit against the requested one, relative
XCHECK_TOL = 0.10         # sweep's 1 mV delay against bench.run's delay_max_ns, relative
NP_TOL = 0.02             # kickback: meas against the numpy recomputation, relative
R_RATIO_SLACK = 1.05      # kickback ratio (10k / 1k) may exceed R ratio by this factor at most

PINS = {"VDD": "vdd", "VSS": "vss", "CLK": "clk", "INP": "inp", "INN": "inn",
        "OUTP": "outp", "OUTN": "outn"}
KICK_WAVE = ["time", "clk", "inp", "inn", "vsp", "vsn", "dip", "din", "outp", "outn"]


def _as_corner(c) -> Corner:
    return c if isinstance(c, Corner) else corner_by_name(str(c))


def _ns(x: float) -> str:
    return f"{x:.10g}n"


def _head(netlist: Path, cell: str, corner: Corner, conf: BenchConf, title: str):
    """Deck lines shared by both benches: models, netlist, supply and bench.py's clock."""
    T = conf.period_ns
    tr = conf.clk_edge_ps / 1000.0
    return [
        f"* {title}",
        f'.lib "{kit.spice_lib()}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f"VDD vdd 0 {conf.vdd:g}",
        "VSS vss 0 0",
        # clock as bench.py: low (reset) for T/2, rising edge k starts at T/2 + (k-1)T
        f"VCLK clk 0 PULSE(0 {conf.vdd:g} {_ns(T/2)} {_ns(tr)} {_ns(tr)} {_ns(T/2 - tr)} {_ns(T)})",
    ]


def _dut(netlist: Path, cell: str, conf: BenchConf):
    ports = subckt_ports(netlist, cell)   # schematic and extracted may order pins apart
    return [
        f"XDUT {conf.dut_pins(ports)} {cell}",
        f"CLP outp 0 {conf.cload_ff:g}f",
        f"CLN outn 0 {conf.cload_ff:g}f",
    ]


# ------------------------------------------------------------------ 1. delay slope


def signed_points(points_mv):
    """The runs of the sweep in loop order: (index, dv_mv, sign) for +dv then -dv."""
    out = []
    for dv in points_mv:
        for s in (1, -1):
            out.append((len(out), float(dv), s))
    return out


def slope_deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, points_mv,
               cycles: int = SLOPE_CYCLES) -> str:
    """One deck, one ngspice process: a .control foreach loop over the signed inputs."""
    T = conf.period_ns
    half = conf.vdd / 2
    step = conf.tstep_ps / 1000.0
    runs = signed_points(points_mv)
    # the signed differential inputs in volts, in loop order (V_PER_MV: the unit knob)
    vals = " ".join(f"{s * dv * V_PER_MV:.10g}" for _, dv, s in runs)
    lines = _head(netlist, cell, corner, conf,
                  f"{cell} delay against DC input, corner {corner.name}: {len(runs)} runs of "
                  f"{cycles} clock periods in one .control loop")
    lines += [
        f"VINP inp 0 DC {conf.vcm:g}",
        f"VINN inn 0 DC {conf.vcm:g}",
    ] + _dut(netlist, cell, conf) + [
        ".control",
        "set idx = 0",
        f"foreach vd {vals}",
        f"  let vp = {conf.vcm:g} + $vd/2",
        f"  let vn = {conf.vcm:g} - $vd/2",
        "  alter vinp dc = $&vp",
        "  alter vinn dc = $&vn",
        f"  tran {step:.4f}n {cycles * T:.4f}n 0 {step:.4f}n",
        "  let dabs = abs(v(outp)-v(outn))",
        "  let dout = v(outp)-v(outn)",
        # applied input read back from the circuit at comparison 2's rising edge
        "  let vdiff = v(inp)-v(inn)",
        f"  meas tran vdin FIND vdiff AT={T / 2 + T:.4f}n",
        "  echo sl_{$idx}_vdin = $&vdin",
    ]
    for k in range(2, cycles + 1):
        t_r = T / 2 + (k - 1) * T
        t_f = k * T
        lines += [
            # trigger: CLK rising through VDD/2, first crossing after edge k starts (t_r);
            # target: |OUTP-OUTN| rising through VDD/2, first crossing after t_r
            f"  meas tran d{k} TRIG v(clk) VAL={half:g} RISE=1 TD={t_r:.4f}n"
            f" TARG dabs VAL={half:g} RISE=1 TD={t_r:.4f}n",
            "  echo sl_{$idx}_" + f"d{k} = $&d{k}",
            # settled decision 1 ns before the falling edge of comparison k (bench.py's)
            f"  meas tran c{k} FIND dout AT={t_f - DEC_BEFORE_FALL_NS:.4f}n",
            "  echo sl_{$idx}_" + f"c{k} = $&c{k}",
        ]
    lines += [
        # proves the run reached the end of the iteration (a failed delay meas does not)
        "  echo sl_{$idx}_done = 1",
        "  let idx = $idx + 1",
        "  set idx = $&idx",
        "  destroy all",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_log(points_mv, delays_ps, x: str = None) -> dict:
    """Least squares delay = intercept + slope.log10(dv/1 mV): slope (ps/decade),
    intercept (ps, the fit's delay at 1 mV) and r^2. x="linear" fits against dv in mV
    (the planted fault; slope then in ps/mV)."""
    x = x or FIT_X
    dv = np.asarray(points_mv, float)
    y = np.asarray(delays_ps, float)
    ok = np.isfinite(y) & (dv > 0)
    if ok.sum() < 3:
        raise ValueError(f"fit needs 3 finite points, has {int(ok.sum())}")
    xs = np.log10(dv[ok]) if x == "log10" else dv[ok]
    slope, intercept = np.polyfit(xs, y[ok], 1)
    pred = intercept + slope * xs
    ss_res = float(np.sum((y[ok] - pred) ** 2))
    ss_tot = float(np.sum((y[ok] - y[ok].mean()) ** 2))
    r2 = 1.0 - ss_res / ss_tot if ss_tot > 0 else float("nan")
    return {"slope": float(slope), "intercept": float(intercept), "r2": r2, "n": int(ok.sum())}


def theil_sen_ps_dec(points_mv, delays_ps) -> float:
    """Median of the pairwise slopes (ps/decade) of delay against log10(dv): a second
    reduction of the same points, robust and not least squares."""
    x = np.log10(np.asarray(points_mv, float))
    y = np.asarray(delays_ps, float)
    s = [(y[j] - y[i]) / (x[j] - x[i]) for i in range(len(x)) for j in range(i + 1, len(x))
         if x[j] != x[i] and np.isfinite(y[i]) and np.isfinite(y[j])]
    return float(np.median(s)) if s else float("nan")


def delay_slope(netlist: Path, cell: str, corner, folder: Path, conf: BenchConf = BenchConf(),
                points_mv=POINTS_MV, cycles: int = SLOPE_CYCLES, progress=print) -> dict:
    """Sweep the DC input over points_mv (both signs) in one ngspice process in `folder`
    and fit the delay against log10(dv).

    Returns (delays in ps unless named _ns):
      delay_slope_ps_dec  least-squares slope of the per-point delay against log10(dv/1 mV)
      intercept_ps        the fit's delay at dv = 1 mV
      r2                  the fit's coefficient of determination
      theil_sen_ps_dec    median pairwise slope of the same points (second reduction)
      points_mv           the requested |dv| per point
      delay_ps            per point, the mean of the two signs (the fitted value)
      delay_pos_ps, delay_neg_ps  per point and sign, mean over comparisons 2..N
      delay_worst_ps      per point, the larger of the two signs
      dvin_applied_mv     per point and sign [+, -], v(inp)-v(inn) read from the circuit
      dec_v               per point and sign [+, -], mean OUTP-OUTN at t_f(k) - 1 ns
      wrong_decisions     runs x comparisons 2..N whose sign.dec < VDD/2
      delay_1mv_ns        the measured point at 1 mV (mean of the signs), None if absent
      delay_1mv_worst_ns  the worse sign at 1 mV (what xcheck_delay holds against bench.run)
      combine             "mean" (how the two signs make a point)
      corner, cycles, runs, runtime_s"""
    c = _as_corner(corner)
    folder = Path(folder)
    runs = signed_points(points_mv)
    text = slope_deck(netlist, cell, c, conf, points_mv, cycles)
    progress(f"  delay slope {c.name}: {len(runs)} transients of {cycles} periods in one ngspice run ({folder})")
    t0 = time.monotonic()
    expect = [f"sl_{i}_done" for i, _, _ in runs] + [f"sl_{i}_vdin" for i, _, _ in runs]
    raw = run_deck(text, folder, "slope", expect=expect)
    runtime = time.monotonic() - t0
    n = len(points_mv)
    per = {}
    wrong = 0
    for i, dv, s in runs:
        ds = [raw.get(f"sl_{i}_d{k}", float("nan")) * 1e12 for k in range(2, cycles + 1)]
        cs = [raw.get(f"sl_{i}_c{k}", float("nan")) for k in range(2, cycles + 1)]
        # a delay target after the falling edge's start is not this comparison's decision
        limit_ps = (conf.period_ns / 2) * 1e3
        ds = [d if math.isfinite(d) and 0 < d < limit_ps else float("nan") for d in ds]
        wrong += sum(1 for v in cs if not (math.isfinite(v) and s * v >= conf.vdd / 2))
        per[(i // 2, s)] = {"delay_ps": float(np.mean(ds)), "delays_ps": ds,
                            "dec_v": float(np.mean(cs)), "vdin_mv": raw[f"sl_{i}_vdin"] * 1e3}
    pos = [per[(j, 1)]["delay_ps"] for j in range(n)]
    neg = [per[(j, -1)]["delay_ps"] for j in range(n)]
    mean = [(a + b) / 2 for a, b in zip(pos, neg)]
    worst = [max(a, b) for a, b in zip(pos, neg)]
    fit = fit_log(points_mv, mean)
    one = [j for j, dv in enumerate(points_mv) if abs(dv - 1.0) < 1e-9]
    res = {
        "delay_slope_ps_dec": fit["slope"],
        "intercept_ps": fit["intercept"],
        "r2": fit["r2"],
        "fit_x": FIT_X,
        "theil_sen_ps_dec": theil_sen_ps_dec(points_mv, mean),
        "points_mv": [float(p) for p in points_mv],
        "delay_ps": mean,
        "delay_pos_ps": pos,
        "delay_neg_ps": neg,
        "delay_worst_ps": worst,
        "delays_per_cycle_ps": {f"{p:g}": [per[(j, 1)]["delays_ps"], per[(j, -1)]["delays_ps"]]
                                for j, p in enumerate(points_mv)},
        "dvin_applied_mv": [[per[(j, 1)]["vdin_mv"], per[(j, -1)]["vdin_mv"]] for j in range(n)],
        "dec_v": [[per[(j, 1)]["dec_v"], per[(j, -1)]["dec_v"]] for j in range(n)],
        "wrong_decisions": wrong,
        "delay_1mv_ns": mean[one[0]] / 1e3 if one else None,
        "delay_1mv_worst_ns": worst[one[0]] / 1e3 if one else None,
        "combine": "mean",
        "vdd": conf.vdd,
        "corner": c.name,
        "cycles": cycles,
        "runs": len(runs),
        "runtime_s": runtime,
    }
    progress(f"  delay slope {c.name}: {res['delay_slope_ps_dec']:.1f} ps/dec, r2 {res['r2']:.4f},"
             f" {runtime:.1f} s")
    return res


def check_slope(res: dict, r2_min: float = R2_MIN, agree: float = SLOPE_AGREE,
                applied_tol: float = APPLIED_TOL) -> list:
    """Problems (text) with a delay_slope() result: the slope must be negative and
    finite, r^2 >= r2_min, the least-squares slope within `agree` (relative) of the
    Theil-Sen slope of the same points in log10, every applied dv (read back from the
    circuit) within applied_tol of the requested one, and no wrong decision."""
    bad = []
    s, ts, r2 = res["delay_slope_ps_dec"], res["theil_sen_ps_dec"], res["r2"]
    if not (math.isfinite(s) and s < 0):
        bad.append(f"delay_slope_ps_dec: {s:.4g} is not negative (a larger input must decide faster)")
    if not (math.isfinite(r2) and r2 >= r2_min):
        bad.append(f"r2: {r2:.4f} below {r2_min} (delay not linear in log10(dv))")
    if not (math.isfinite(ts) and abs(s - ts) <= agree * abs(ts)):
        bad.append(f"delay_slope_ps_dec: least squares {s:.4g} vs Theil-Sen {ts:.4g} ps/dec "
                   f"(tolerance {agree:.0%})")
    for p, (a_pos, a_neg) in zip(res["points_mv"], res["dvin_applied_mv"]):
        for sign, a in ((1, a_pos), (-1, a_neg)):
            if not abs(a - sign * p) <= applied_tol * p:
                bad.append(f"dvin_applied_mv: {a:.6g} mV applied for {sign * p:+g} mV requested")
    if res["wrong_decisions"]:
        bad.append(f"wrong_decisions: {res['wrong_decisions']}")
    return bad


def xcheck_delay(res: dict, bench_res: dict, tol: float = XCHECK_TOL) -> list:
    """The sweep's delay at 1 mV against bench.run's delay_max_ns at the same corner
    (an independently written deck), within tol relative to bench.run's value. Like is
    held against like: bench.run reports the worst of its steady-state cycles, whose
    input alternates +-1 mV, so the sweep's worse sign at 1 mV (delay_1mv_worst_ns) is
    compared."""
    a = res.get("delay_1mv_worst_ns")
    b = float(bench_res["delay_max_ns"])
    if a is None:
        return ["delay_1mv_worst_ns: the sweep has no 1 mV point"]
    if not abs(a - b) <= tol * abs(b):
        rel = (a - b) / b if b else float("inf")
        return [f"delay_1mv_worst_ns: sweep {a:.4g} ns vs bench.run {b:.4g} ns ({rel:+.1%}, tolerance {tol:.0%})"]
    return []


def plot_slope(res: dict, png: Path, title: str) -> Path:
    """PNG: delay against dv (log x), both signs and their mean, with the fit."""
    from ..plots import subplots
    p = np.asarray(res["points_mv"])
    fig, ax = subplots(figsize=(7, 4.5))
    ax.semilogx(p, res["delay_pos_ps"], "^", color="C0", ms=5, label="INP > INN")
    ax.semilogx(p, res["delay_neg_ps"], "v", color="C1", ms=5, label="INP < INN")
    ax.semilogx(p, res["delay_ps"], "o", color="k", mfc="none", ms=8, label="mean of the signs (fitted)")
    # a point where either sign's settled decision (OUTP-OUTN x sign) is below VDD/2
    half = res["vdd"] / 2
    wrong = [(pt, d) for pt, (cp, cn), d in zip(p, res["dec_v"], res["delay_ps"])
             if not (cp >= half and -cn >= half)]
    if wrong:
        ax.semilogx([w[0] for w in wrong], [w[1] for w in wrong], "x", color="C3", ms=12, mew=2,
                    label="a sign decided wrong")
    xs = np.logspace(np.log10(p.min()), np.log10(p.max()), 50)
    if res.get("fit_x", "log10") == "log10":
        ax.semilogx(xs, res["intercept_ps"] + res["delay_slope_ps_dec"] * np.log10(xs), "-", color="C3",
                    label=f"fit: {res['delay_slope_ps_dec']:.1f} ps/dec, {res['intercept_ps']:.0f} ps at 1 mV,"
                          f" r2 {res['r2']:.3f}")
    ax.set_xlabel("|INP - INN| (mV), DC")
    ax.set_ylabel("CLK-Q delay (ps), cycles 2..N")
    ax.set_title(f"{title}: delay against input")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    return save_png(fig, png, dpi=90)


# ------------------------------------------------------------------ 2. kickback


def kickback_deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, r_source_ohm: float,
                  c_in_ff: float = 0.0, cycles: int = KICK_CYCLES) -> str:
    T = conf.period_ns
    step = conf.tstep_ps / 1000.0
    dv = conf.vin_mv * 1e-3
    t_a = (cycles - 1) * T       # falling edge starts: reset before comparison N
    t_b = t_a + T / 2            # rising edge starts: comparison N
    t_c = cycles * T             # end of the window (next falling edge starts)
    lines = _head(netlist, cell, corner, conf,
                  f"{cell} kickback, corner {corner.name}: DC {conf.vin_mv:g} mV through "
                  f"{r_source_ohm:g} Ohm per input, {c_in_ff:g} fF added per input, window "
                  f"{t_a:g}-{t_c:g} ns")
    lines += [
        # ideal sources VCM +- dv/2 behind the source resistance
        f"VSP vsp 0 DC {conf.vcm + dv / 2:.10g}",
        f"VSN vsn 0 DC {conf.vcm - dv / 2:.10g}",
        f"RSP vsp inp {r_source_ohm:g}",
        f"RSN vsn inn {r_source_ohm:g}",
    ]
    if c_in_ff > 0:
        lines += [f"CINP inp 0 {c_in_ff:g}f", f"CINN inn 0 {c_in_ff:g}f"]
    lines += _dut(netlist, cell, conf) + [
        ".control",
        f"tran {step:.4f}n {t_c:.4f}n 0 {step:.4f}n",
        # differential disturbance: input difference minus the ideal sources' difference
        "let kd = (v(inp)-v(inn)) - (v(vsp)-v(vsn))",
        "let kda = abs(kd)",
        # common-mode disturbance: input mean minus the ideal sources' mean
        "let kc = (v(inp)+v(inn))/2 - (v(vsp)+v(vsn))/2",
        "let kca = abs(kc)",
    ]
    for tag, lo, hi in (("fall", t_a, t_b), ("rise", t_b, t_c)):
        lines += [
            # peak in the half window after the falling (reset) / rising (comparison) edge
            f"meas tran kd_{tag} MAX kda FROM={lo:.4f}n TO={hi:.4f}n",
            f"meas tran kd_{tag}_at MAX_AT kda FROM={lo:.4f}n TO={hi:.4f}n",
            f"meas tran kc_{tag} MAX kca FROM={lo:.4f}n TO={hi:.4f}n",
            f"meas tran kc_{tag}_at MAX_AT kca FROM={lo:.4f}n TO={hi:.4f}n",
        ]
    lines += [
        # the signed CM value at its rising-edge peak (direction of the kick)
        "meas tran kc_rise_signed FIND kc AT=kc_rise_at",
        # settled residue just before the window (the RC has settled from the last kick)
        f"meas tran kd_rest FIND kd AT={t_a - 0.05:.4f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata kwave.txt v(clk) v(inp) v(inn) v(vsp) v(vsn) v(xdut.dip) v(xdut.din) v(outp) v(outn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _window_peaks(w: dict, lo: float, hi: float):
    """numpy: peak |kd| and |kc| (V) and their instants (s) in [lo, hi]."""
    t = w["time"]
    m = (t >= lo) & (t <= hi)
    kd = (w["inp"] - w["inn"]) - (w["vsp"] - w["vsn"])
    kc = (w["inp"] + w["inn"]) / 2 - (w["vsp"] + w["vsn"]) / 2
    out = {}
    for name, y in (("kd", kd), ("kc", kc)):
        a = np.abs(y[m])
        i = int(np.argmax(a))
        out[name] = (float(a[i]), float(t[m][i]))
    return out


def load_kick_wave(folder: Path) -> dict:
    f = Path(folder) / "kwave.txt"
    if not f.is_file():
        raise FileNotFoundError(f"{f} missing: the kickback deck wrote no waveforms")
    d = np.loadtxt(f, skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(KICK_WAVE):
        raise ValueError(f"{f}: expected {len(KICK_WAVE)} columns {KICK_WAVE}, found {d.shape}")
    return {k: d[:, i] for i, k in enumerate(KICK_WAVE)}


def kickback(netlist: Path, cell: str, corner, folder: Path, conf: BenchConf = BenchConf(),
             r_source_ohm: float = R_SOURCE_OHM, c_in_ff: float = 0.0,
             cycles: int = KICK_CYCLES, progress=print) -> dict:
    """Input kickback through r_source_ohm per input, one ngspice run in `folder`.

    Returns (mV unless named otherwise):
      kickback_mv          peak |differential disturbance| over the steady-state period
      kickback_edge        "rise" or "fall": the clock edge whose half window holds that peak
      kickback_after_edge_ps  its instant after that edge's VDD/2 crossing
      kickback_cm_mv, kickback_cm_edge, kickback_cm_after_edge_ps  the same, common mode
      kickback_cm_signed_mv   the CM disturbance at the rising-edge CM peak, with its sign
      kd_rise_mv, kd_fall_mv, kc_rise_mv, kc_fall_mv  peaks per half window
      kickback_np_mv, kickback_cm_np_mv  numpy recomputation from the waveforms
      kd_rest_mv           differential residue just before the window (settling)
      r_source_ohm, c_in_ff, dvin_mv, window_ns, corner, runtime_s"""
    c = _as_corner(corner)
    folder = Path(folder)
    text = kickback_deck(netlist, cell, c, conf, r_source_ohm, c_in_ff, cycles)
    wave = folder / "kwave.txt"
    if wave.exists():
        wave.unlink()
    progress(f"  kickback {c.name}: {r_source_ohm:g} Ohm ({folder})")
    t0 = time.monotonic()
    names = [f"{q}_{e}{x}" for q in ("kd", "kc") for e in ("fall", "rise") for x in ("", "_at")]
    raw = run_deck(text, folder, "kick", expect=names + ["kc_rise_signed", "kd_rest"])
    runtime = time.monotonic() - t0
    T = conf.period_ns * 1e-9
    tr = conf.clk_edge_ps * 1e-12
    t_a = (cycles - 1) * T
    edge_mid = {"fall": t_a + tr / 2, "rise": t_a + T / 2 + tr / 2}   # VDD/2 crossings
    res = {}
    for q, key in (("kd", "kickback"), ("kc", "kickback_cm")):
        e = "rise" if raw[f"{q}_rise"] >= raw[f"{q}_fall"] else "fall"
        res[f"{key}_mv"] = raw[f"{q}_{e}"] * 1e3
        res[f"{key}_edge"] = e
        res[f"{key}_after_edge_ps"] = (raw[f"{q}_{e}_at"] - edge_mid[e]) * 1e12
        for e2 in ("rise", "fall"):
            res[f"{q}_{e2}_mv"] = raw[f"{q}_{e2}"] * 1e3
            res[f"{q}_{e2}_after_edge_ps"] = (raw[f"{q}_{e2}_at"] - edge_mid[e2]) * 1e12
    w = load_kick_wave(folder)
    pk = _window_peaks(w, t_a, cycles * T)
    res.update({
        "kickback_cm_signed_mv": raw["kc_rise_signed"] * 1e3,
        "kickback_np_mv": pk["kd"][0] * 1e3,
        "kickback_cm_np_mv": pk["kc"][0] * 1e3,
        "kd_rest_mv": raw["kd_rest"] * 1e3,
        "r_source_ohm": float(r_source_ohm),
        "c_in_ff": float(c_in_ff),
        "dvin_mv": conf.vin_mv,
        "window_ns": [t_a * 1e9, cycles * T * 1e9],
        "corner": c.name,
        "runtime_s": runtime,
    })
    progress(f"  kickback {c.name} {r_source_ohm:g} Ohm: {res['kickback_mv']:.3f} mV diff "
             f"({res['kickback_edge']} edge), {res['kickback_cm_mv']:.2f} mV CM, {runtime:.1f} s")
    return res


def check_kickback(hi: dict, lo: dict, np_tol: float = NP_TOL, slack: float = R_RATIO_SLACK) -> list:
    """Problems (text) with two kickback() results at a high and a low source resistance
    (same corner): each finite and positive, meas within np_tol of the numpy
    recomputation, and at the fast (rising) edge the CM and the differential disturbance
    must fall with R, by a factor above 1 and at most R_hi/R_lo (x slack)."""
    bad = []
    for r in (hi, lo):
        tag = f"{r['r_source_ohm']:g} Ohm"
        for k, knp in (("kickback_mv", "kickback_np_mv"), ("kickback_cm_mv", "kickback_cm_np_mv")):
            a, b = r[k], r[knp]
            if not (math.isfinite(a) and a > 0):
                bad.append(f"{k} at {tag}: {a!r} is not finite and positive")
            elif not abs(a - b) <= np_tol * abs(b):
                bad.append(f"{k} at {tag}: meas {a:.4g} vs numpy {b:.4g}")
    r_ratio = hi["r_source_ohm"] / lo["r_source_ohm"]
    if not r_ratio > 1:
        bad.append(f"r_source_ohm: {hi['r_source_ohm']:g} is not above {lo['r_source_ohm']:g}")
        return bad
    for k in ("kc_rise_mv", "kd_rise_mv"):
        a, b = hi[k], lo[k]
        ratio = a / b if b > 0 else float("inf")
        if not (1.0 < ratio <= r_ratio * slack):
            bad.append(f"{k}: {a:.4g} mV at {hi['r_source_ohm']:g} Ohm vs {b:.4g} mV at "
                       f"{lo['r_source_ohm']:g} Ohm, ratio {ratio:.3g} not in (1, {r_ratio * slack:.3g}]")
    return bad


def plot_kickback(folder: Path, res: dict, png: Path, title: str, conf: BenchConf = BenchConf()) -> Path:
    """PNG zoomed on one comparison: the falling (reset) edge and the rising (comparison)
    edge of the window, +-1.5 ns / -0.5..+3 ns: CLK and Di; the differential disturbance;
    the common-mode disturbance."""
    from ..plots import subplots
    w = load_kick_wave(folder)
    t = w["time"]
    T = conf.period_ns * 1e-9
    t_a = res["window_ns"][0] * 1e-9
    kd = ((w["inp"] - w["inn"]) - (w["vsp"] - w["vsn"])) * 1e3
    kc = ((w["inp"] + w["inn"]) / 2 - (w["vsp"] + w["vsn"]) / 2) * 1e3
    fig, ax = subplots(3, 2, figsize=(11, 7.5), sharex="col")
    for col, (name, t0) in enumerate((("falling edge (reset)", t_a), ("rising edge (comparison)", t_a + T / 2))):
        m = (t >= t0 - 0.5e-9) & (t <= t0 + 3e-9)
        tn = (t[m] - t0) * 1e9
        ax[0, col].plot(tn, w["clk"][m], color="k", lw=1, label="CLK")
        ax[0, col].plot(tn, w["dip"][m], label="Di+")
        ax[0, col].plot(tn, w["din"][m], ls="--", label="Di-")
        ax[1, col].plot(tn, kd[m], color="C2", label="(INP-INN) - dVin")
        ax[2, col].plot(tn, kc[m], color="C4", label="(INP+INN)/2 - VCM")
        ax[0, col].set_title(f"{name}, t0 = {t0 * 1e9:g} ns")
        ax[2, col].set_xlabel("time after the edge starts (ns)")
        for a in ax[:, col]:
            a.grid(alpha=0.3)
            a.legend(fontsize=7, loc="upper right")
    ax[0, 0].set_ylabel("V")
    ax[1, 0].set_ylabel("differential (mV)")
    ax[2, 0].set_ylabel("common mode (mV)")
    fig.suptitle(f"{title}: kickback through {res['r_source_ohm']:g} Ohm, dVin {res['dvin_mv']:g} mV: "
                 f"{res['kickback_mv']:.3f} mV diff ({res['kickback_edge']}), "
                 f"{res['kickback_cm_mv']:.2f} mV CM ({res['kickback_cm_edge']})", fontsize=10)
    return save_png(fig, png, dpi=90)


# ------------------------------------------------------------------ command line


def measure(netlist: Path, cell: str, corner, folder: Path, conf: BenchConf = BenchConf(),
            view: str = "", progress=print) -> dict:
    """Both rows and their independent checks at one corner: the sweep, bench.run at
    1 mV, kickback at R_SOURCE_OHM and R_SOURCE_LOW_OHM; PNGs in `folder`."""
    from . import bench
    c = _as_corner(corner)
    folder = Path(folder)
    sl = delay_slope(netlist, cell, c, folder / "slope", conf, progress=progress)
    t0 = time.monotonic()
    b = bench.run(netlist, cell, c, folder / "bench", conf)
    b_rt = time.monotonic() - t0
    k_hi = kickback(netlist, cell, c, folder / "kick_hi", conf, R_SOURCE_OHM, progress=progress)
    k_lo = kickback(netlist, cell, c, folder / "kick_lo", conf, R_SOURCE_LOW_OHM, progress=progress)
    title = f"{cell} {view} {c.name}".replace("  ", " ")
    plot_slope(sl, folder / "delay_slope.png", title)
    plot_kickback(folder / "kick_hi", k_hi, folder / "kickback.png", title, conf)
    return {"delay_slope": sl, "bench_delay_max_ns": b["delay_max_ns"], "bench_runtime_s": b_rt,
            "kickback": k_hi, "kickback_low_r": k_lo,
            "problems": check_slope(sl) + xcheck_delay(sl, b) + check_kickback(k_hi, k_lo)}


def main(argv=None):
    from ..spice import run_many
    from .generator import CELL, write_netlist
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="scratch folder (one subfolder per run)")
    ap.add_argument("--corners", default="tt_27,ss_-40,ff_125")
    ap.add_argument("--extracted", help="extracted netlist (omit: schematic only)")
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("--cycles", type=int, default=8, help="bench.run cycles for the 1 mV check")
    a = ap.parse_args(argv)
    out = Path(a.out)
    views = {"schematic": write_netlist(out / "schematic.spice")}
    if a.extracted:
        views["extracted"] = Path(a.extracted)
    conf = BenchConf(cycles=a.cycles)
    jobs = [(f"{v}/{cn}", measure, net, a.cell, cn, out / v / cn, conf, v)
            for v, net in views.items() for cn in a.corners.split(",")]
    res = run_many(jobs)
    for key in sorted(res):
        r = res[key]
        s, k = r["delay_slope"], r["kickback"]
        print(f"{key}: slope {s['delay_slope_ps_dec']:.1f} ps/dec (Theil-Sen {s['theil_sen_ps_dec']:.1f}),"
              f" {s['intercept_ps']:.0f} ps at 1 mV (fit), r2 {s['r2']:.4f}; 1 mV point "
              f"{s['delay_1mv_ns']:.4f} ns (worse sign {s['delay_1mv_worst_ns']:.4f}) vs bench.run {r['bench_delay_max_ns']:.4f} ns; kickback "
              f"{k['kickback_mv']:.3f} mV diff ({k['kickback_edge']} +{k['kickback_after_edge_ps']:.0f} ps), "
              f"{k['kickback_cm_mv']:.2f} mV CM ({k['kickback_cm_edge']}); at 1 kOhm "
              f"{r['kickback_low_r']['kickback_mv']:.3f} / {r['kickback_low_r']['kickback_cm_mv']:.2f} mV;"
              f" problems: {r['problems'] or 'none'}")
    (out / "stretch.json").write_text(json.dumps(res, indent=1, default=str))
    return res


if __name__ == "__main__":
    main()
