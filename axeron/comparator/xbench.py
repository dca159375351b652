"""Independent second bench of the comparator: a cross-check of bench.py's figures.

Written apart from bench.py: its own deck, its own stimulus and timing, its own reduction
(numpy on wrdata columns, no `.meas`). From the project it takes only BenchConf (the
conditions), generator.subckt_ports (pin order), axeron.kit and axeron.spice.run_deck.

Stimulus: one ngspice run per input sign, DC inputs INP = vcm + d/2, INN = vcm - d/2 with
d = sign.vin + vos (the same vos for both signs), so every cycle of a run compares the same
input. Clock: the same period, 50 % duty and edge time as bench.py (the edge time is a
spec condition), but shifted: the first rising edge starts at FIRST_RISE_NS = 13 ns
(bench.py: T/2), falling edges start T/2 after each rising edge. CYCLES comparisons per
run; comparison k is the one on rising edge k, and 2..N are the steady state.

Reduction (per sign):
- delay: CLK rising through VDD/2 to |OUTP-OUTN| rising through VDD/2 (the spec's
  definition), the larger over comparisons 2..N;
- decision: OUTP-OUTN 1 ns before the falling clock edge's VDD/2 crossing, mean over 2..N;
- energy: a window from the falling edge's VDD/2 crossing of comparison 1 to that of
  comparison N (N-1 whole periods, each a reset half then comparison k), divided by N-1:
  e_vdd = VDD x charge drawn from VDD, e_clk = VDD x charge pushed into the CLK pin
  (positive part of the pin current), energy = e_vdd + e_clk.
run() combines the two signs: delay_max_ns the larger, energies the mean of the two.
compare() lists disagreements with bench.run's result.
"""
from pathlib import Path

import numpy as np

from .. import kit
from ..spice import run_deck
from .bench import BenchConf
from .generator import dut_nodes, subckt_ports

FIRST_RISE_NS = 13.0
CYCLES = 4
DEC_BEFORE_FALL_NS = 1.0
COLUMNS = ["t", "ck", "op", "on", "i_sup", "i_ck"]
NODE = {"VDD": "nsup", "VSS": "ngnd", "CLK": "nck", "INP": "nip", "INN": "nim",
        "OUTP": "nop", "OUTN": "non"}


def _t(x_ns: float) -> str:
    return f"{x_ns:.10g}n"


def deck(netlist: Path, cell: str, corner, conf: BenchConf, ports, sign: int,
         cycles: int = CYCLES) -> str:
    """ngspice deck of one sign's run (DC inputs, shifted clock, waveforms to xwave.txt)."""
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, not {sign}")
    per = 1e9 / conf.freq_hz
    edge = conf.clk_edge_ps * 1e-3
    d_v = (sign * conf.vin_mv + conf.vos_mv) * 1e-3
    t_end = FIRST_RISE_NS + (cycles - 1) * per + per / 2 + 2.0  # 2 ns past the last falling edge's start
    step = conf.tstep_ps * 1e-3
    pins = " ".join(dut_nodes(ports, conf.trim_p, conf.trim_n, NODE))
    return "\n".join([
        f"* xbench: {cell}, {corner.name}, DC input {d_v*1e3:+.4g} mV, {cycles} clock cycles from {FIRST_RISE_NS:g} ns",
        f'.lib "{kit.spice_lib()}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f"Vsup nsup 0 DC {conf.vdd:g}",
        "Vgnd ngnd 0 DC 0",
        f"Vck nck 0 PULSE(0 {conf.vdd:g} {_t(FIRST_RISE_NS)} {_t(edge)} {_t(edge)} {_t(per/2 - edge)} {_t(per)})",
        f"Vip nip 0 DC {conf.vcm + d_v / 2:.9f}",
        f"Vim nim 0 DC {conf.vcm - d_v / 2:.9f}",
        f"Xc {pins} {cell}",
        f"Cop nop 0 {conf.cload_ff * 1e-15:.6e}",
        f"Con non 0 {conf.cload_ff * 1e-15:.6e}",
        ".control",
        f"tran {_t(step)} {_t(t_end)} 0 {_t(step)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata xwave.txt v(nck) v(nop) v(non) i(vsup) i(vck)",
        "let xb_points = length(time)",
        "let xb_tend = time[length(time)-1]",
        "echo xb_points = $&xb_points",
        "echo xb_tend = $&xb_tend",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def _cross(t, y, level, up):
    """Times where y crosses level going up (or down), linearly interpolated."""
    s = np.sign(y - level)
    if up:
        i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    y0, y1 = y[i] - level, y[i + 1] - level
    return t[i] - y0 * (t[i + 1] - t[i]) / (y1 - y0)


def _charge(t, i, t0, t1):
    """Integral of i over [t0, t1] (trapezoid, end points interpolated)."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)


def reduce_wave(wave: Path, conf: BenchConf, cycles: int = CYCLES) -> dict:
    """One sign's figures from its xwave.txt."""
    d = np.loadtxt(wave, skiprows=1)
    w = {k: d[:, j] for j, k in enumerate(COLUMNS)}
    t = w["t"]
    mid = conf.vdd / 2
    per = 1.0 / conf.freq_hz
    up = _cross(t, w["ck"], mid, True)
    down = _cross(t, w["ck"], mid, False)
    if len(up) != cycles or len(down) != cycles:
        raise RuntimeError(f"{wave}: {len(up)} rising and {len(down)} falling clock crossings, expected {cycles} each")
    diff = w["op"] - w["on"]
    split = _cross(t, np.abs(diff), mid, True)
    delays, decs = [], []
    for k in range(cycles):
        hit = split[(split > up[k]) & (split < down[k])]
        delays.append((hit[0] - up[k]) * 1e9 if len(hit) else float("inf"))
        decs.append(float(np.interp(down[k] - DEC_BEFORE_FALL_NS * 1e-9, t, diff)))
    t0, t1 = down[0], down[cycles - 1]
    if not abs((t1 - t0) - (cycles - 1) * per) < 1e-3 * per:
        raise RuntimeError(f"{wave}: energy window {t1 - t0:.4g} s is not {cycles - 1} periods")
    q_sup = -_charge(t, w["i_sup"], t0, t1)
    q_ck = _charge(t, np.clip(-w["i_ck"], 0.0, None), t0, t1)
    n = cycles - 1
    e_vdd = conf.vdd * q_sup / n * 1e15
    e_clk = conf.vdd * q_ck / n * 1e15
    return {"delay_ns": max(delays[1:]), "delays_ns": delays, "dec_v": float(np.mean(decs[1:])),
            "decs_v": decs, "e_vdd_fj": e_vdd, "e_clk_fj": e_clk, "energy_fj": e_vdd + e_clk}


def run_sign(netlist: Path, cell: str, corner, folder: Path, conf: BenchConf, sign: int,
             cycles: int = CYCLES) -> dict:
    """One ngspice run (one sign) in its own folder, reduced to figures."""
    folder = Path(folder)
    text = deck(netlist, cell, corner, conf, subckt_ports(netlist, cell), sign, cycles)
    wave = folder / "xwave.txt"
    if wave.exists():
        wave.unlink()
    raw = run_deck(text, folder, "xbench", expect=["xb_points", "xb_tend"])
    t_end = FIRST_RISE_NS + (cycles - 1) * 1e9 / conf.freq_hz + 0.5e9 / conf.freq_hz + 2.0
    if not wave.is_file() or abs(raw["xb_tend"] * 1e9 - t_end) > 1e-3:
        raise RuntimeError(f"{folder}: the transient did not reach {t_end:g} ns or wrote no xwave.txt")
    return dict(reduce_wave(wave, conf, cycles), sign=sign)


def combine(pos: dict, neg: dict) -> dict:
    """The two signs' runs as one result (keys as bench.run's where they share a meaning)."""
    return {
        "delay_max_ns": max(pos["delay_ns"], neg["delay_ns"]),
        "delay_pos_ns": pos["delay_ns"],
        "delay_neg_ns": neg["delay_ns"],
        "energy_fj": (pos["energy_fj"] + neg["energy_fj"]) / 2,
        "e_vdd_fj": (pos["e_vdd_fj"] + neg["e_vdd_fj"]) / 2,
        "e_clk_fj": (pos["e_clk_fj"] + neg["e_clk_fj"]) / 2,
        "dec_pos_v": pos["dec_v"],
        "dec_neg_v": neg["dec_v"],
    }


def run(netlist: Path, cell: str, corner, folder: Path, conf: BenchConf = BenchConf(),
        cycles: int = CYCLES) -> dict:
    """Both signs, one after the other, in folder/pos and folder/neg."""
    pos = run_sign(netlist, cell, corner, Path(folder) / "pos", conf, 1, cycles)
    neg = run_sign(netlist, cell, corner, Path(folder) / "neg", conf, -1, cycles)
    return combine(pos, neg)


def compare(main: dict, indep: dict, tol: float = 0.10) -> list:
    """Disagreements (text) between bench.run's result and this bench's: energy_fj and
    delay_max_ns differing by more than tol relative to this bench's value, and any
    difference in the sign of dec_pos_v or dec_neg_v (zero or non-finite has no sign)."""
    bad = []
    for k in ("energy_fj", "delay_max_ns"):
        a, b = float(main[k]), float(indep[k])
        if not abs(a - b) <= tol * abs(b):
            rel = (a - b) / b if b else float("inf")
            bad.append(f"{k}: main bench {a:.4g} vs independent bench {b:.4g} ({rel:+.1%}, tolerance {tol:.0%})")
    for k in ("dec_pos_v", "dec_neg_v"):
        a, b = float(main[k]), float(indep[k])
        sa, sb = np.sign(a), np.sign(b)
        if not (np.isfinite(a) and np.isfinite(b) and sa != 0 and sa == sb):
            bad.append(f"{k}: sign differs, main bench {a:+.3g} V vs independent bench {b:+.3g} V")
    return bad
