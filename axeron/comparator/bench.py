"""Transient bench of the comparator: a plain ngspice deck written by Python.

Conditions (from spec.yaml): VDD 1.8 V, VCM 0.9 V, 25 MHz clock, differential input
alternating +1 mV / -1 mV from cycle to cycle, a fixed number of cycles.

Timing: CLK is low (reset) for the first half of each 40 ns period and high
(comparison) for the second. Cycle k (1-based) compares on the rising edge at
t_r(k) = T/2 + (k-1)T and ends at the falling edge t_f(k) = kT. The input for cycle k
is set 5 ns into its reset half, so it is settled at t_r(k).

Figures (each is a named scalar printed by the deck; Python requires them all):
- delay_k: CLK rising through VDD/2 (trigger) to |OUTP-OUTN| rising through VDD/2
  (target), cycle k.
- dec_k: OUTP-OUTN at t_f(k) - 1 ns, i.e. the settled decision of cycle k; its sign must
  equal the input's sign (OUTP=1 means INP > INN).
- vd1_k, vd2_k: Di+ and Di- at t_f(k) - 0.1 ns, the end of comparison.
- q_vdd: charge drawn from the comparator's VDD source over whole cycles 2..N (the
  window [T, N.T]; cycle 1 starts from the DC point and has no recharge, so it is left
  out). energy = VDD.q_vdd/(N-1).
- e_clk: VDD times the charge the ideal clock source pushes into the CLK pin over the
  same window, per cycle: what a CMOS clock driver on the same VDD would draw for the
  clock pin's load. Reported apart: it is not drawn from the comparator's VDD.
  The input sources deliver (almost) no energy and are bench sources too.
"""
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..corners import Corner
from ..spice import run_deck
from .generator import subckt_ports

PERIOD_NS = 40.0  # 25 MHz


@dataclass
class BenchConf:
    vdd: float = 1.8
    vcm: float = 0.9
    freq_hz: float = 25e6
    vin_mv: float = 1.0      # |INP - INN|, alternating sign from cycle to cycle
    cycles: int = 8          # fixed number of cycles (short form)
    cload_ff: float = 2.0    # load on each output (a digital gate input)
    tstep_ps: float = 10.0   # max internal step (toolchain.md: 10 ps converged)
    trise_ps: float = 50.0   # clock edges


def _signs(n):
    return [1 if k % 2 == 1 else -1 for k in range(1, n + 1)]


def deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, subckt_ports) -> str:
    T = 1e9 / conf.freq_hz  # ns
    n = conf.cycles
    tr = conf.trise_ps / 1000.0
    # differential input as two PWL sources around VCM
    pts_p, pts_n = [(0.0, conf.vcm + 0.5e-3 * conf.vin_mv)], [(0.0, conf.vcm - 0.5e-3 * conf.vin_mv)]
    for k, s in enumerate(_signs(n), start=1):
        t0 = (k - 1) * T + 5.0
        v = 0.5e-3 * conf.vin_mv * s
        pts_p += [(t0, pts_p[-1][1]), (t0 + 0.1, conf.vcm + v)]
        pts_n += [(t0, pts_n[-1][1]), (t0 + 0.1, conf.vcm - v)]
    pwl = lambda pts: " ".join(f"{t:.4f}n {v:.6f}" for t, v in pts)
    tstop = n * T
    lines = [
        f"* {cell} transient bench, corner {corner.name}: VDD {conf.vdd} V, VCM {conf.vcm} V,"
        f" {conf.freq_hz/1e6:g} MHz, +-{conf.vin_mv} mV alternating, {n} cycles",
        f'.lib "{kit.spice_lib()}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f"VDD vdd 0 {conf.vdd}",
        "VSS vss 0 0",
        # clock: low for the first half period (reset), rises at T/2 (comparison)
        # (edges start on round times: a start at T/2 - tr/2 gave "Timestep too small" at the
        # third edge, from floating-point breakpoint collisions)
        f"VCLK clk 0 PULSE(0 {conf.vdd} {T/2:g}n {tr:g}n {tr:g}n {T/2 - tr:g}n {T:g}n)",
        f"VINP inp 0 PWL({pwl(pts_p)})",
        f"VINN inn 0 PWL({pwl(pts_n)})",
        f"XDUT {' '.join({'VDD':'vdd','VSS':'vss','CLK':'clk','INP':'inp','INN':'inn','OUTP':'outp','OUTN':'outn'}[p] for p in subckt_ports)} {cell}",
        f"CLP outp 0 {conf.cload_ff}f",
        f"CLN outn 0 {conf.cload_ff}f",
        ".control",
        f"tran {conf.tstep_ps/1000:.4f}n {tstop:.4f}n 0 {conf.tstep_ps/1000:.4f}n",
        "let dabs = abs(v(outp)-v(outn))",
        "let dout = v(outp)-v(outn)",
    ]
    half = conf.vdd / 2
    for k in range(1, n + 1):
        tf = k * T
        lines += [
            # trigger: CLK rising through VDD/2 (cycle k); target: |OUTP-OUTN| rising through VDD/2
            f"meas tran delay_{k} TRIG v(clk) VAL={half} RISE={k} TARG dabs VAL={half} RISE={k}",
            f"meas tran dec_{k} FIND dout AT={tf - 1.0:.4f}n",
            f"meas tran vd1_{k} FIND v(xdut.dip) AT={tf - 0.1:.4f}n",
            f"meas tran vd2_{k} FIND v(xdut.din) AT={tf - 0.1:.4f}n",
        ]
    lines += [
        # charge drawn from VDD over whole cycles 2..N (i(VDD) is negative when sourcing)
        f"meas tran q_vdd_neg INTEG i(vdd) FROM={T:.4f}n TO={tstop:.4f}n",
        # clock pin: charge the clock source pushes INTO the pin (a CMOS driver on the same
        # VDD draws it from its supply), i.e. the positive part of -i(vclk)
        "let iclk = -i(vclk)",
        "let iclk_in = (iclk + abs(iclk))/2",
        f"meas tran q_clk INTEG iclk_in FROM={T:.4f}n TO={tstop:.4f}n",
        "let q_vdd = -q_vdd_neg",
        f"let energy = {conf.vdd}*q_vdd/{n - 1}",
        f"let e_clk = {conf.vdd}*q_clk/{n - 1}",
        # waveforms for the independent recomputation (recompute()) and the plots
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(clk) v(outp) v(outn) i(vdd) v(xdut.dip) v(xdut.din)",
        "echo q_vdd = $&q_vdd",
        "echo energy = $&energy",
        "echo e_clk = $&e_clk",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def expected_names(n):
    names = ["q_vdd", "energy", "e_clk"]
    for k in range(1, n + 1):
        names += [f"delay_{k}", f"dec_{k}", f"vd1_{k}", f"vd2_{k}"]
    return names


def run(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf = BenchConf()) -> dict:
    """Run the bench at one corner in its own folder and reduce it to figures.

    Returns delay_max_ns (worst cycle), delay_mean_ns, energy_fj, e_clk_fj,
    wrong_decisions (count), vd1/vd2 means (V), and the per-cycle values."""
    ports = subckt_ports(netlist, cell)  # schematic and extracted netlists may order pins apart
    text = deck(netlist, cell, corner, conf, ports)
    raw = run_deck(text, folder, "tran", expect=expected_names(conf.cycles))
    n = conf.cycles
    signs = _signs(n)
    delays = [raw[f"delay_{k}"] * 1e9 for k in range(1, n + 1)]
    decs = [raw[f"dec_{k}"] for k in range(1, n + 1)]
    # a decision is right when OUTP-OUTN has the input's sign and is at least VDD/2 in size
    wrong = sum(1 for s, d in zip(signs, decs) if s * d < conf.vdd / 2)
    counted = range(2, n + 1)
    return {
        "delay_max_ns": max(delays),
        "delay_mean_ns": sum(delays) / n,
        "energy_fj": raw["energy"] * 1e15,
        "e_clk_fj": raw["e_clk"] * 1e15,
        "wrong_decisions": wrong,
        "vd1_v": sum(raw[f"vd1_{k}"] for k in counted) / len(counted),
        "vd2_v": sum(raw[f"vd2_{k}"] for k in counted) / len(counted),
        "per_cycle": {"delay_ns": delays, "dec_v": decs, "sign": signs,
                      "vd1_v": [raw[f"vd1_{k}"] for k in range(1, n + 1)],
                      "vd2_v": [raw[f"vd2_{k}"] for k in range(1, n + 1)]},
    }


def load_wave(folder: Path):
    """Columns of wave.txt (time, clk, outp, outn, ivdd, dip, din) as numpy arrays."""
    import numpy as np
    f = Path(folder) / "wave.txt"
    if not f.is_file():
        raise FileNotFoundError(f"{f} missing: the bench did not write its waveforms")
    d = np.loadtxt(f, skiprows=1)
    keys = ["time", "clk", "outp", "outn", "ivdd", "dip", "din"]
    return {k: d[:, i] for i, k in enumerate(keys)}


def _crossings(t, y, level, rising=True):
    import numpy as np
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def recompute(folder: Path, conf: BenchConf = BenchConf()) -> dict:
    """Delay and energy recomputed in numpy from the raw waveforms, apart from the deck's
    `meas` lines: an independent check of the reported figures (sign, edge, window)."""
    import numpy as np
    w = load_wave(folder)
    t, T = w["time"], 1.0 / conf.freq_hz
    half = conf.vdd / 2
    clk_up = _crossings(t, w["clk"], half, True)
    d_up = _crossings(t, np.abs(w["outp"] - w["outn"]), half, True)
    delays = []
    for tc in clk_up:
        later = d_up[(d_up > tc) & (d_up < tc + T / 2)]
        delays.append((later[0] - tc) * 1e9 if len(later) else float("nan"))
    m = (t >= T) & (t <= conf.cycles * T)
    q = -np.trapezoid(w["ivdd"][m], t[m]) if hasattr(np, "trapezoid") else -np.trapz(w["ivdd"][m], t[m])
    return {"delay_max_ns": max(delays), "energy_fj": conf.vdd * q / (conf.cycles - 1) * 1e15,
            "delays_ns": delays}


XCHECK_TOL = 0.05  # meas vs numpy recomputation: catches a factor 2, a wrong edge or window


def xcheck(reported: dict, recomputed: dict, tol: float = XCHECK_TOL):
    """Disagreements (list of text) between the deck's figures and the recomputation."""
    bad = []
    for k in ("delay_max_ns", "energy_fj"):
        a, b = reported[k], recomputed[k]
        if not (abs(a - b) <= tol * abs(b)):
            bad.append(f"{k}: meas {a:.4g} vs waveform {b:.4g}")
    return bad


def plot(folder: Path, png: Path, title: str) -> Path:
    """Waveform PNG of one bench run: CLK, OUTP/OUTN, Di+/Di-, VDD current."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = load_wave(folder)
    t = w["time"] * 1e9
    fig, ax = plt.subplots(3, 1, figsize=(9, 7), sharex=True)
    ax[0].plot(t, w["clk"], label="CLK")
    ax[0].plot(t, w["outp"], label="OUTP")
    ax[0].plot(t, w["outn"], label="OUTN", ls="--")
    ax[1].plot(t, w["dip"], label="Di+")
    ax[1].plot(t, w["din"], label="Di-", ls="--")
    ax[2].plot(t, -w["ivdd"] * 1e6, label="I(VDD)")
    ax[0].set_ylabel("V")
    ax[1].set_ylabel("V")
    ax[2].set_ylabel("uA")
    ax[2].set_xlabel("time (ns)")
    for a in ax:
        a.legend(loc="upper right", fontsize=8)
        a.grid(alpha=0.3)
    ax[0].set_title(title)
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    plt.close(fig)
    return png
