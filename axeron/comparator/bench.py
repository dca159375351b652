"""Transient bench of the comparator: a plain ngspice deck written by Python.

Conditions (spec.yaml `conditions`, through BenchConf.from_spec): VDD 1.8 V, VCM 0.9 V,
25 MHz clock, differential input alternating +vin / -vin (1 mV) from cycle to cycle,
2 fF on each output, clock edges of 100 ps, a fixed number of cycles.

Clock edges (clk_edge_ps, default 100 ps, rise and fall, 0-100 % linear ramps). A real
clock comes from a standard-cell clock buffer, not an ideal step. The CLK pin's load, from
e_clk/VDD^2 at tt_27, is about 13 fF on the schematic and 23 fF on the extracted cell.
The kit's Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib, input slew 53 ps, output transition
20-80 %) gives for sky130_fd_sc_hd__clkbuf_4: 65 ps rise / 50 ps fall into 16.1 fF and
35 / 30 ps into 5.1 fF, i.e. about 57 / 45 ps into 13 fF (linear interpolation), a 0-100 %
ramp of 95 / 75 ps; clkbuf_2 into 11.9 fF: 75 / 55 ps (125 / 91 ps 0-100 %). 100 ps is
such a buffer's edge into the schematic's load; the extracted load slows it (clkbuf_4 into
23 fF: about 84 ps 20-80 %, 140 ps 0-100 %). The value is a spec condition
(clock_edge_ps), read through BenchConf.from_spec.

Timing: CLK is low (reset) for the first half of each period T and high (comparison) for
the second. Cycle k (1-based) compares on the rising edge that starts at
t_r(k) = T/2 + (k-1)T and ends at the falling edge that starts at t_f(k) = kT. Edges start
on round times: a start at T/2 - tr/2 aborted ngspice with "Timestep too small" at the
third edge (floating-point breakpoint collisions). The input for cycle k is set 5 ns into
its reset half, so it is settled at t_r(k): INP = vcm + (s.vin + vos)/2,
INN = vcm - (s.vin + vos)/2, s = +-1 the cycle's sign and vos a bench-only offset
(default 0; |vos| < vin, so the sign of INP-INN is s).
The run ends 1 ns after N.T, past the VDD/2 point of the last falling edge.

Figures (each is a named scalar printed by the deck; Python requires them all):
- delay_k: CLK crossing VDD/2 on the edge CLK_EDGE (RISE; trigger) to |OUTP-OUTN| rising
  through VDD/2 (target), cycle k. delay_max_ns and delay_mean_ns are the steady state:
  cycles 2..N only (cycle 1 starts from the DC point); delay_max_ns = DELAY_REDUCE(...).
- dec_k: OUTP-OUTN at t_f(k) - 1 ns, the settled decision of cycle k. A decision is right
  when sign x dec >= VDD/2 (decision_right); wrong_decisions counts every cycle 1..N.
  dec_pos_v / dec_neg_v: mean dec over the counted cycles 2..N with INP>INN / INP<INN.
- vd1_k, vd2_k: Di+ and Di- at t_f(k) - 0.1 ns, the end of comparison.
- Energy per comparison over whole cycles 2..N (the window [T, N.T]; cycle 1 starts from
  the DC point and has no recharge), divided by N-1:
  e_vdd = VDD x charge drawn from the comparator's VDD source;
  e_clk = VDD x charge the clock source pushes INTO the CLK pin (positive part of the
  current into the pin): what a CMOS clock driver on the same VDD draws for the pin's load;
  energy = e_vdd + e_clk. The input sources deliver (almost) no energy: bench sources.

Fault-planting knobs (module attributes, read at call time; tests monkeypatch them to
show that xbench.compare catches each fault): CLK_EDGE (trigger edge of the delay meas),
DELAY_REDUCE (reduction of the steady-state per-cycle delays), _signs (intended sign per
cycle, used by the reduction and, through _applied_signs, by the deck) and _applied_signs
(the sign the deck applies; defaults to _signs).
"""
import math
from dataclasses import dataclass, fields
from pathlib import Path

from .. import kit
from ..corners import Corner
from ..spice import run_deck
from .generator import check_code, dut_nodes, subckt_ports
from ..plots import save_png

PERIOD_NS = 40.0  # 25 MHz

CLK_EDGE = "RISE"     # trigger edge of the delay meas (a planted fault sets "FALL")
DELAY_REDUCE = max    # reduction of the per-cycle steady-state delays (planted: min)

# spec `conditions` key -> BenchConf field, and the unit factor
SPEC_KEYS = {
    "vdd_v": ("vdd", 1.0),
    "vcm_v": ("vcm", 1.0),
    "clock_mhz": ("freq_hz", 1e6),
    "vin_mv": ("vin_mv", 1.0),
    "output_load_ff": ("cload_ff", 1.0),
    "clock_edge_ps": ("clk_edge_ps", 1.0),
    "cycles": ("cycles", 1),
}


@dataclass
class BenchConf:
    vdd: float = 1.8
    vcm: float = 0.9
    freq_hz: float = 25e6
    vin_mv: float = 1.0       # |s.vin|, the sign s alternating from cycle to cycle
    cycles: int = 8           # fixed number of cycles (short form: 4)
    cload_ff: float = 2.0     # load on each output (a digital gate input)
    tstep_ps: float = 10.0    # max internal step (toolchain.md: 10 ps converged)
    clk_edge_ps: float = 100.0  # clock rise and fall (0-100 %); see the module docstring
    vos_mv: float = 0.0       # bench-only input offset added to INP-INN (tests)
    trim_p: int = 0           # trim code on TP<k> (bit k at VDD: capacitor k on Di+); 0: no trim
    trim_n: int = 0           # trim code on TN<k> (Di-)

    def __post_init__(self):
        T_ps = 1e12 / self.freq_hz
        if self.cycles < 3:
            raise ValueError(f"BenchConf: cycles must be >= 3 (both signs in cycles 2..N), not {self.cycles}")
        if not 0 < self.clk_edge_ps < T_ps / 2:
            raise ValueError(f"BenchConf: clk_edge_ps must be in (0, T/2), not {self.clk_edge_ps}")
        if self.trim_p < 0 or self.trim_n < 0:
            raise ValueError(f"BenchConf: trim codes must be >= 0, not {self.trim_p}, {self.trim_n}")
        if not abs(self.vos_mv) < self.vin_mv:
            raise ValueError(f"BenchConf: |vos_mv| must be below vin_mv ({self.vin_mv}), not {self.vos_mv}")

    def dut_pins(self, ports) -> str:
        """Bench nodes of the DUT's pins in order; trim code pins tied to vdd/vss by the
        codes (every code pin is driven in every bench)."""
        return " ".join(dut_nodes(ports, self.trim_p, self.trim_n))

    @property
    def period_ns(self) -> float:
        return 1e9 / self.freq_hz

    @classmethod
    def from_spec(cls, spec_conditions: dict, **overrides) -> "BenchConf":
        """Conditions from a spec's `conditions` mapping (keys vdd_v, vcm_v, clock_mhz,
        vin_mv, output_load_ff, clock_edge_ps; a missing key is a ValueError naming it),
        then `overrides` by field name (e.g. cycles=4, vos_mv=0.9)."""
        kw = {}
        for key, (field, unit) in SPEC_KEYS.items():
            if key not in spec_conditions:
                raise ValueError(f"spec conditions have no '{key}' (the bench needs {', '.join(SPEC_KEYS)})")
            kw[field] = int(spec_conditions[key]) if field == "cycles" else float(spec_conditions[key]) * unit
        names = {f.name for f in fields(cls)}
        unknown = sorted(set(overrides) - names)
        if unknown:
            raise ValueError(f"BenchConf has no field {unknown[0]!r}")
        kw.update(overrides)
        return cls(**kw)


def _signs(n):
    """Intended input sign of cycles 1..n: +1, -1, +1, ..."""
    return [1 if k % 2 == 1 else -1 for k in range(1, n + 1)]


def _applied_signs(n):
    """Sign the deck applies at the inputs (the same as the intended one)."""
    return _signs(n)


def decision_right(sign: int, dec_v: float, vdd: float) -> bool:
    """A decision is right when OUTP-OUTN, sign-corrected, is at least VDD/2."""
    return sign * dec_v >= vdd / 2


def _ns(x: float) -> str:
    return f"{x:.10g}n"


def deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, subckt_ports) -> str:
    T = conf.period_ns
    n = conf.cycles
    tr = conf.clk_edge_ps / 1000.0
    applied = _applied_signs(n)
    # differential input as two PWL sources around VCM
    def half_diff(s):
        return 0.5e-3 * (s * conf.vin_mv + conf.vos_mv)
    v0 = half_diff(applied[0])
    pts_p, pts_n = [(0.0, conf.vcm + v0)], [(0.0, conf.vcm - v0)]
    for k, s in enumerate(applied, start=1):
        t0 = (k - 1) * T + 5.0
        v = half_diff(s)
        pts_p += [(t0, pts_p[-1][1]), (t0 + 0.1, conf.vcm + v)]
        pts_n += [(t0, pts_n[-1][1]), (t0 + 0.1, conf.vcm - v)]
    pwl = lambda pts: " ".join(f"{t:.4f}n {v:.7f}" for t, v in pts)
    t_end = n * T  # energy window [T, N.T]: whole cycles 2..N
    tstop = t_end + 1.0  # past the last falling edge's VDD/2 point
    edge = CLK_EDGE
    lines = [
        f"* {cell} transient bench, corner {corner.name}: VDD {conf.vdd:g} V, VCM {conf.vcm:g} V,"
        f" {conf.freq_hz/1e6:g} MHz, clock edges {conf.clk_edge_ps:g} ps, +-{conf.vin_mv:g} mV"
        f" alternating (offset {conf.vos_mv:g} mV), {n} cycles",
        f'.lib "{kit.spice_lib()}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f"VDD vdd 0 {conf.vdd:g}",
        "VSS vss 0 0",
        # clock: low for the first half period (reset), rises at T/2 (comparison); edges
        # start on round times (a start at T/2 - tr/2 gave "Timestep too small")
        f"VCLK clk 0 PULSE(0 {conf.vdd:g} {_ns(T/2)} {_ns(tr)} {_ns(tr)} {_ns(T/2 - tr)} {_ns(T)})",
        f"VINP inp 0 PWL({pwl(pts_p)})",
        f"VINN inn 0 PWL({pwl(pts_n)})",
        f"XDUT {conf.dut_pins(subckt_ports)} {cell}",
        f"CLP outp 0 {conf.cload_ff:g}f",
        f"CLN outn 0 {conf.cload_ff:g}f",
        ".control",
        f"tran {conf.tstep_ps/1000:.4f}n {tstop:.4f}n 0 {conf.tstep_ps/1000:.4f}n",
        "let dabs = abs(v(outp)-v(outn))",
        "let dout = v(outp)-v(outn)",
    ]
    half = conf.vdd / 2
    for k in range(1, n + 1):
        tf = k * T
        lines += [
            # trigger: CLK through VDD/2 on edge k; target: |OUTP-OUTN| rising through VDD/2
            f"meas tran delay_{k} TRIG v(clk) VAL={half:g} {edge}={k} TARG dabs VAL={half:g} RISE={k}",
            f"meas tran dec_{k} FIND dout AT={tf - 1.0:.4f}n",
            f"meas tran vd1_{k} FIND v(xdut.dip) AT={tf - 0.1:.4f}n",
            f"meas tran vd2_{k} FIND v(xdut.din) AT={tf - 0.1:.4f}n",
        ]
    lines += [
        # charge drawn from VDD over whole cycles 2..N (i(VDD) is negative when sourcing)
        f"meas tran q_vdd_neg INTEG i(vdd) FROM={T:.4f}n TO={t_end:.4f}n",
        # clock pin: charge the clock source pushes INTO the pin (a CMOS driver on the same
        # VDD draws it from its supply), i.e. the positive part of -i(vclk)
        "let iclk = -i(vclk)",
        "let iclk_in = (iclk + abs(iclk))/2",
        f"meas tran q_clk INTEG iclk_in FROM={T:.4f}n TO={t_end:.4f}n",
        "let q_vdd = -q_vdd_neg",
        f"let e_vdd = {conf.vdd:g}*q_vdd/{n - 1}",
        f"let e_clk = {conf.vdd:g}*q_clk/{n - 1}",
        "let energy = e_vdd + e_clk",
        # waveforms for the recomputation (recompute()) and the plot
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(clk) v(outp) v(outn) i(vdd) v(xdut.dip) v(xdut.din) v(inp) v(inn) i(vclk)",
        "echo q_vdd = $&q_vdd",
        "echo e_vdd = $&e_vdd",
        "echo e_clk = $&e_clk",
        "echo energy = $&energy",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def expected_names(n):
    names = ["q_vdd", "q_clk", "e_vdd", "e_clk", "energy"]
    for k in range(1, n + 1):
        names += [f"delay_{k}", f"dec_{k}", f"vd1_{k}", f"vd2_{k}"]
    return names


def _mean(xs):
    xs = list(xs)
    return sum(xs) / len(xs) if xs else float("nan")


def run(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf = BenchConf()) -> dict:
    """Run the bench at one corner in its own folder and reduce it to figures.

    Returns delay_max_ns, delay_mean_ns (steady state, cycles 2..N), energy_fj = e_vdd_fj
    + e_clk_fj (per comparison, cycles 2..N), wrong_decisions (cycles 1..N), dec_pos_v,
    dec_neg_v (mean settled OUTP-OUTN over cycles 2..N with INP>INN / INP<INN), vd1_v,
    vd2_v (cycles 2..N) and the per-cycle values."""
    ports = subckt_ports(netlist, cell)  # schematic and extracted netlists may order pins apart
    text = deck(netlist, cell, corner, conf, ports)
    raw = run_deck(text, folder, "tran", expect=expected_names(conf.cycles))
    n = conf.cycles
    signs = _signs(n)
    delays = [raw[f"delay_{k}"] * 1e9 for k in range(1, n + 1)]
    decs = [raw[f"dec_{k}"] for k in range(1, n + 1)]
    wrong = sum(1 for s, d in zip(signs, decs) if not decision_right(s, d, conf.vdd))
    counted = range(1, n)  # 0-based indices of cycles 2..N
    steady = [delays[i] for i in counted]
    return {
        "delay_max_ns": DELAY_REDUCE(steady),
        "delay_mean_ns": _mean(steady),
        "energy_fj": raw["energy"] * 1e15,
        "e_vdd_fj": raw["e_vdd"] * 1e15,
        "e_clk_fj": raw["e_clk"] * 1e15,
        "wrong_decisions": wrong,
        "dec_pos_v": _mean(decs[i] for i in counted if signs[i] > 0),
        "dec_neg_v": _mean(decs[i] for i in counted if signs[i] < 0),
        "vd1_v": _mean(raw[f"vd1_{i + 1}"] for i in counted),
        "vd2_v": _mean(raw[f"vd2_{i + 1}"] for i in counted),
        "per_cycle": {"delay_ns": delays, "dec_v": decs, "sign": signs,
                      "vd1_v": [raw[f"vd1_{k}"] for k in range(1, n + 1)],
                      "vd2_v": [raw[f"vd2_{k}"] for k in range(1, n + 1)]},
    }


WAVE_KEYS = ["time", "clk", "outp", "outn", "ivdd", "dip", "din", "inp", "inn", "iclk"]


def load_wave(folder: Path):
    """Columns of wave.txt (WAVE_KEYS) as numpy arrays."""
    import numpy as np
    f = Path(folder) / "wave.txt"
    if not f.is_file():
        raise FileNotFoundError(f"{f} missing: the bench did not write its waveforms")
    d = np.loadtxt(f, skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(WAVE_KEYS):
        raise ValueError(f"{f}: expected {len(WAVE_KEYS)} columns {WAVE_KEYS}, found {d.shape}")
    return {k: d[:, i] for i, k in enumerate(WAVE_KEYS)}


def _crossings(t, y, level, rising=True):
    import numpy as np
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def _trapz(y, x):
    import numpy as np
    return np.trapezoid(y, x) if hasattr(np, "trapezoid") else np.trapz(y, x)


def recompute(folder: Path, conf: BenchConf = BenchConf()) -> dict:
    """Delay and energy recomputed in numpy from the same waveforms, apart from the deck's
    `meas` lines: an internal consistency check (edge, window, factor). The independent
    cross-check is xbench."""
    import numpy as np
    w = load_wave(folder)
    t, T = w["time"], conf.period_ns * 1e-9
    half = conf.vdd / 2
    clk_up = _crossings(t, w["clk"], half, True)
    d_up = _crossings(t, np.abs(w["outp"] - w["outn"]), half, True)
    delays = []
    for tc in clk_up:
        later = d_up[(d_up > tc) & (d_up < tc + T / 2)]
        delays.append((later[0] - tc) * 1e9 if len(later) else float("nan"))
    m = (t >= T) & (t <= conf.cycles * T)
    e_vdd = conf.vdd * -_trapz(w["ivdd"][m], t[m]) / (conf.cycles - 1) * 1e15
    e_clk = conf.vdd * _trapz(np.maximum(-w["iclk"][m], 0.0), t[m]) / (conf.cycles - 1) * 1e15
    return {"delay_max_ns": max(delays[1:]), "energy_fj": e_vdd + e_clk,
            "e_vdd_fj": e_vdd, "e_clk_fj": e_clk, "delays_ns": delays}


XCHECK_TOL = 0.05  # meas vs numpy recomputation: catches a factor 2, a wrong edge or window


def xcheck(reported: dict, recomputed: dict, tol: float = XCHECK_TOL):
    """Disagreements (list of text) between the deck's figures and the recomputation."""
    bad = []
    for k in ("delay_max_ns", "energy_fj"):
        a, b = reported[k], recomputed[k]
        if not (abs(a - b) <= tol * abs(b)):
            bad.append(f"{k}: meas {a:.4g} vs waveform {b:.4g}")
    return bad


def plot(folder: Path, png: Path, title: str, conf: BenchConf = BenchConf()) -> Path:
    """Waveform PNG zoomed on ONE steady-state comparison (cycle 2's rising clock edge,
    +-2 ns): CLK and OUTP/OUTN; Di+/Di-; INP-INN in mV. The delay (CLK through VDD/2 to
    |OUTP-OUTN| through VDD/2) is marked and annotated. `title` names the view and corner."""
    from ..plots import subplots
    import numpy as np
    w = load_wave(folder)
    t = w["time"]
    T = conf.period_ns * 1e-9
    half = conf.vdd / 2
    t_edge = T / 2 + T  # cycle 2's rising edge starts here
    clk_up = _crossings(t, w["clk"], half, True)
    tc = clk_up[(clk_up >= t_edge - 1e-9)][0]
    dabs = np.abs(w["outp"] - w["outn"])
    d_up = _crossings(t, dabs, half, True)
    later = d_up[(d_up > tc) & (d_up < tc + T / 2)]
    td = later[0] if len(later) else float("nan")
    lo, hi = tc - 2e-9, max(tc + 2e-9, td + 0.5e-9 if math.isfinite(td) else 0)
    m = (t >= lo) & (t <= hi)
    tn = t[m] * 1e9
    fig, ax = subplots(3, 1, figsize=(9, 7.5), sharex=True,
                           gridspec_kw={"height_ratios": [3, 2, 1.4]})
    ax[0].plot(tn, w["clk"][m], label="CLK", color="k", lw=1)
    ax[0].plot(tn, w["outp"][m], label="OUTP")
    ax[0].plot(tn, w["outn"][m], label="OUTN", ls="--")
    ax[0].plot(tn, dabs[m], label="|OUTP-OUTN|", color="0.6", lw=0.8, ls=":")
    ax[0].axhline(half, color="0.7", lw=0.6)
    ax[1].plot(tn, w["dip"][m], label="Di+ (xdut.dip)")
    ax[1].plot(tn, w["din"][m], label="Di- (xdut.din)", ls="--")
    ax[2].plot(tn, (w["inp"][m] - w["inn"][m]) * 1e3, label="INP-INN", color="C2")
    ax[0].set_ylabel("V")
    ax[1].set_ylabel("V")
    ax[2].set_ylabel("mV")
    ax[2].set_xlabel("time (ns)")
    for a in ax:
        a.axvline(tc * 1e9, color="C3", lw=0.8)
        if math.isfinite(td):
            a.axvline(td * 1e9, color="C3", lw=0.8, ls="--")
        a.legend(loc="upper right", fontsize=8)
        a.grid(alpha=0.3)
    if math.isfinite(td):
        ax[0].annotate("", xy=(td * 1e9, half * 1.25), xytext=(tc * 1e9, half * 1.25),
                       arrowprops=dict(arrowstyle="<->", color="C3"))
        ax[0].text((tc + td) / 2 * 1e9, half * 1.3, f"delay {(td - tc) * 1e12:.0f} ps",
                   color="C3", ha="center", va="bottom", fontsize=9)
    else:
        ax[0].text(tc * 1e9, half * 1.3, "no decision within T/2", color="C3", fontsize=9)
    ax[0].set_title(f"{title}: cycle 2 (steady state), CLK edge {conf.clk_edge_ps:g} ps")
    return save_png(fig, png, dpi=90)
