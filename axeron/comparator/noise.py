"""Input-referred noise of the comparator, found as the paper does: a ΔVin sweep whose
decision probability is fitted with a Gaussian CDF; the transient device-noise sources
are sized from ngspice `.noise` at the comparison-start operating point.

Works on any netlist and cell name (the schematic from generator.write_netlist or the
extracted netlist, whose devices may be split into fingers); the Di nodes are reached as
xdut.dip / xdut.din in both. Conditions (VDD, VCM, clock, edges, output load, max step)
come from a bench.BenchConf, as the main bench's do.

1. Sizing (size_densities, ONE ngspice process). Operating points:
   - comparison start ("cmp"): the DUT in a DC operating point with CLK at VDD, Di+/Di-
     held at VDD and vcap at 0 V by bench sources, i.e. the instant the clock has risen:
     the precharge PMOS M4/M5 and the latch reset PMOS are off, M3A joins the pair's
     source to the empty Ctail, so the input pair conducts its largest (starting)
     current, and the latch, tail on and inputs at VDD, sits at its symmetric DC point
     (every latch device conducting: the point it regenerates from). Each hold is a DC
     source behind a 1 GH inductor: a short at DC, open at every analysis frequency
     (|Z| = 6e15 Ohm at 1 MHz), so it fixes the bias and adds nothing to the AC/noise.
   - reset ("rst"): CLK at 0 V (the same holds; they agree with the circuit's own DC
     point, Di at VDD through M4/M5 and vcap at 0 through M3B): the precharge and latch
     reset PMOS are on in triode, the pair and latch tail off.
   For each distinct drain-source node pair (a, b) of the noisy devices, at each point:
   - `ac`: a 1 A AC current source across (a, b) (all others at 0, switched with alter),
     H(f) = v(a, b) (Ohm);
   - `noise` with output v(a, b): ngspice writes one vector per device and generator
     (`onoise.m.xdut.<inst>.m<model>` and its `.id`, `.1overf`, `.rd`, `.rs`, `.rb*`,
     V/sqrt(Hz), squares adding up); the device's white noise is its total minus its
     flicker (1overf) part, so S_id(f) = (total^2 - 1overf^2)/|H(f)|^2 (A^2/Hz,
     single-sided): the drain-current noise as seen across drain-source, the channel's
     `.id` (99.7 % of it for the pair) plus its series and body resistances (which bring
     the triode precharge PMOS from 0.65 to 0.85 of 4kT/R). S_id is the median over the
     sweep (1 MHz .. 1 GHz; max/min returned as spread_*, 1.00 to 1.01 for every device
     that conducts). The flicker corner at the comparison start (1overf^2 = white^2,
     from the 1 MHz point, assuming 1/f) is returned too: flicker is left out, as the
     brief asks (white part); the pair's corner is ~30 MHz.
   - Cp of each Di node at the reset point: Y = -1/H of a 1 A AC source from Di to VSS,
     Cp = Im(Y)/w, R = 1/Re(Y) (the precharge on-resistance), at 100 MHz.
   - the differential Di noise at the comparison start (output v(dip, din)): each
     device group's share of the white density at 1 GHz, to show which devices matter
     for the pre-amp: the pair 99.99 %, the tail M3A ~1e-33 (common mode), the Di MOS
     capacitors ~1e-4 (drain = source: no channel noise across them).
   Noisy devices (device_group): every nfet_01v8/pfet_01v8 instance with drain != source
   that touches a decision net: the input pair (gate INP/INN), the precharge PMOS
   (Di to VDD), every latch device (ln, lp, xn, xp, lt: M6..M16 with the tail M8) and
   the tail switch M3A (cs to vcap). Not noisy: the Di MOS capacitors (drain = source:
   a drain-source source is shorted), M3B (vcap, off during comparison), the clock and
   output inverters (after the latch).

2. add_noise_sources: a text transform of the netlist; inside the DUT subcircuit, per
   noisy MOS instance (each finger of the extracted netlist is its own instance, sized
   from its own .noise), a unit gaussian w(t) = TRRANDOM(2 TS 0 1 0) (held for TS,
   seeded by `.option seed=N`; TRNOISE cannot be seeded) and ONE current source across
   drain-source, I = sqrt(S_id/(2 TS)) w(t) (a B source: an I source with TRRANDOM is
   broken in ngspice 45, see add_noise_sources). S_id follows the clock, so the noise is
   cyclostationary like the devices': S_rst while CLK is low, S_cmp while it is high,
   linear in v(CLK)/VDD on the edges. With S_cmp alone the off pair would inject
   during reset (and into the floating cs), and the off precharge PMOS would give no
   reset (kT/C) noise at all. A single float density gives a constant amplitude.
   The latch has a clock of its own (clkd, the delayed clock of generator.py): its
   tail turns on only when clkd rises, ~0.8-1.3 ns after CLK; until then, with CLK high
   (resets off) and clkd low (tail off), every latch device is off and quiet. The DC
   sizing point has clkd at VDD (DC settles the delay chain), i.e. the latch's own
   comparison start, so a latch device's S_cmp is switched on by v(CLK)/VDD x
   v(clkd)/VDD: S = S_rst (1 - c) + S_cmp c d (latch_clock_net finds clkd; a cell
   without it keeps the CLK-only form). With CLK-only gating the latch devices injected
   their regeneration-point noise into the floating latch nodes for the whole ~1 ns
   wait: 3.3 mV at ff_125 from the latch alone, against 1.1 mV gated by clkd.
   TS (default TS_PS = 20 ps): the held samples are white up to ~1/(2 TS) = 25 GHz
   (sinc^2 -1 dB at 5 GHz), well above the comparator's bands: the reset RC of Di
   (R_on(M4/5) Cp ~ 90 ps at tt: at a sample boundary the variance is kT/C
   (1 - (TS/2tau)^2/3), 0.4 % low; between boundaries it dips by 2 th (1 - th) TS/tau
   at a fraction th of the sample, so what the clock edge freezes on Di is up to 3 %
   low in rms, a small part of the total once divided by the pre-amp gain) and the
   pre-amp's integration before the latch commits (>= 100 ps, five samples or more).
   TRRANDOM sets a breakpoint every TS, after which ngspice cuts its step to a tenth:
   ~4.5 steps per TS (10 k time points per 40 ns cycle at 20 ps), so the run time goes
   as 1/TS: ~2.2 s per cycle at 20 ps (tt schematic, 23 noise sources), ~4.7 s at 10
   ps. A clock edge on a sample instant aborts with "Timestep too small" (seen at a
   5 ps offset with TS 40 ps): the clock is delayed by TS/2.

3. Sweep (run_point, one ngspice run per ΔVin point, each with its own seed, run in
   parallel by axeron.spice.run_many): constant DC input INP = VCM + dv/2,
   INN = VCM - dv/2 over decisions+1 clock cycles of bench.py's clock (low for the first
   half period, rising at t_r(k) = T/2 + (k-1)T + off, falling at t_f(k) = kT + off,
   off = TS/2). Reference points of the per-cycle `meas` lines (cycles 2..N+1; cycle 1
   starts from the DC point and is dropped):
   - dec_k: OUTP-OUTN at t_f(k) - 1 ns; the decision is OUTP=1 when dec_k > 0, and a
     |dec_k| below VDD/2 is counted as undecided (reported; its sign still counts);
   - rdi_k: v(dip)-v(din) at t_r(k) - TS/2, just before the clock edge starts, on a
     noise sample boundary: the reset noise on Di (the check below). Held samples give
     an RC node the variance kT/C (1 - 2 th (1 - th) TS/tau) at a fraction th of a sample
     (first order): at th = 1/2 it would read 5.7 % low (TS 20 ps, tau 90 ps), at the
     boundary (th = 0) it is exact to (TS/2tau)^2/3;
   - vin_k (only with injected input noise): v(inp)-v(inn) at t_r(k), the input the
     comparison sees, read back from the circuit.
   Centre (find_center, one ngspice run): a noiseless bisection of the deterministic
   threshold on the netlist without noise sources, unrolled in the .control block (each
   step a 2-cycle tran, decision of cycle 2), over +-CENTER_RANGE_MV.
   Noiseless runs (the centre and the injected-noise validation) cannot lean on the
   noise breakpoints for their time step; a 10 ps maximum step over the whole period is
   ~14x slower than needed, so they use a 0.5 ns maximum step with breakpoints forced
   every FORCE_STEP_PS from 50 ps before to FORCE_WINDOW_NS after each rising edge (a
   dummy PWL source on its own node): ~4 to 16 ps steps while the pre-amp and latch
   decide, ~230 time points per cycle (a 10 ps maximum step: 4000). The noiseless
   threshold moves by at most 8 uV against a 10 ps maximum step (extracted netlist,
   tt_27, ss_125, ff_-40). (A plain 200 ps maximum step decided +1 mV wrongly.)

4. Fit (fit_cdf): maximum likelihood of P(OUTP=1) = Phi((dv - mu)/sigma) on the counts
   (binomial, scipy). The confidence interval of sigma is the profile likelihood's
   (2 (l_max - l_p(sigma)) = chi2_1(0.95) = 3.84, mu re-fitted at each sigma); the
   Fisher-information standard errors are returned beside it. noise_mv = sigma.

5. Checks: reset noise on Di before the edge (pooled standard deviation of rdi_k, each
   run's mean removed) against sqrt(kT/Cp+ + kT/Cp-) (reset_noise_ok, RESET_TOL);
   injected-noise validation (validation_ok: the fit returns a known input sigma within
   VALIDATION_TOL with the device noise off).
"""
from __future__ import annotations

import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..corners import Corner
from ..spice import SpiceError, first_error, logical_lines, run_deck, run_many, subckt_body
from .bench import BenchConf
from .generator import subckt_ports
from ..plots import save_png

K_B = 1.380649e-23                      # J/K
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
GROUPS = ("pair", "precharge", "tail", "latch")
LATCH_NETS = ("ln", "lp", "xn", "xp", "lt", "ls")
DI_NETS = ("dip", "din")
# top-level node of each DUT port in every deck of this module
NODE = {"VDD": "vdd", "VSS": "vss", "CLK": "clk", "INP": "inp", "INN": "inn",
        "OUTP": "outp", "OUTN": "outn"}

TS_PS = 20.0                 # noise sample time (module docstring, item 2)
L_HOLD_H = 1e9               # inductor of the DC holds in the sizing deck
SIZE_F_START, SIZE_F_STOP = 1e6, 1e9   # .ac / .noise sweep, one point per decade
CP_F_HZ = 1e8                # frequency of the Cp read-out
SHARE_F_HZ = 1e9             # frequency of the Di noise shares
DEC_BEFORE_FALL_NS = 1.0     # decision instant before the falling clock edge
FORCE_STEP_PS = 40.0         # forced breakpoints in noiseless runs
FORCE_WINDOW_NS = 3.0        # ... up to this long after each rising edge (the latch waits ~1-1.5 ns for the pre-amp)
NOISELESS_TMAX_NS = 0.5      # max step of noiseless runs outside the forced windows
CENTER_RANGE_MV = 5.0        # bisection bracket +-, mV
CENTER_STEPS = 12            # bisection steps (resolution 2*range/2^steps)
CHI2_1_95 = 3.841458820694124
RESET_TOL = 0.15             # reset-noise check: |measured/expected - 1| <= 15 %
VALIDATION_TOL = 0.10        # injected-noise validation: |fit/injected - 1| <= 10 %
# short form for CI: points x decisions (module docstring; README of the result)
SHORT = {"points": 5, "decisions_per_point": 40}
# Windowed noise (window_ns): the unit noise w(t) of each source is a numpy-seeded PWL,
# one sample every TS (linear between), drawn only from WINDOW_NS[0] before to WINDOW_NS[1] after each rising
# clock edge and zero elsewhere. What a comparison decides depends only on the noise in
# that window: the kT/C on Di is set by the last few reset time constants before the edge
# (tau ~90 ps: 1 ns is 11 tau) and the pre-amp and latch decide within ~1.2 ns of it.
# Outside the windows the simulator takes 0.5 ns steps instead of one every TS/4.5.
WINDOW_NS = (1.0, 2.0)


# --------------------------------------------------------------------------- devices
@dataclass(frozen=True)
class Mos:
    """One MOS instance of the DUT subcircuit (names as written in the netlist)."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str

    @property
    def key(self) -> str:
        return self.name.lower()


def mos_instances(netlist: Path, cell: str) -> list:
    """Every nfet_01v8 / pfet_01v8 X instance inside `.subckt cell` (continuation lines
    joined), in netlist order."""
    out = []
    for ln in subckt_body(netlist, cell):
        tok = ln.split()
        if tok[0].lower().startswith("x") and len(tok) >= 6 and tok[5].lower() in MOS_MODELS:
            out.append(Mos(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5].lower()))
    return out


def device_group(m: Mos):
    """'pair', 'precharge', 'tail', 'latch' or None (not noisy); see the docstring."""
    d, s, g = m.d.lower(), m.s.lower(), m.g.upper()
    if d == s:
        return None                       # MOS capacitor: the d-s source is shorted
    nets = {d, s}
    if g in ("INP", "INN"):
        return "pair"
    if nets & set(LATCH_NETS):
        return "latch"
    if nets & set(DI_NETS):
        return "precharge"
    if "cs" in nets:
        return "tail"
    return None


def noisy_devices(netlist: Path, cell: str, groups=GROUPS) -> list:
    return [m for m in mos_instances(netlist, cell) if device_group(m) in groups]


def _node(net: str, ports) -> str:
    """Top-level name of a DUT net: a port's bench node, else xdut.<net>."""
    for p in ports:
        if net.lower() == p.lower():
            return NODE[p.upper()]
    return f"xdut.{net.lower()}"


def _xdut(ports, cell: str, conf: BenchConf) -> str:
    return f"XDUT {conf.dut_pins(ports)} {cell}"


def _head(title: str, netlist: Path, corner: Corner) -> list:
    return [f"* {title}",
            f'.lib "{kit.spice_lib()}" {corner.section}',
            f'.include "{Path(netlist).resolve()}"',
            f".temp {corner.temp:g}"]


# --------------------------------------------------------------------------- sizing
def _dev_vec(m: Mos, gen: str = "") -> str:
    """ngspice's noise vector of one device (generator gen: 'id', '1overf', '' = total)."""
    base = f"onoise.m.xdut.{m.key}.m{m.model}"
    return f"{base}.{gen}" if gen else base


def sizing_deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, devices, ports):
    """The sizing deck and its plan [(phase, pair index, (a, b), [devices])]."""
    pairs = []
    for m in devices:
        ab = (_node(m.d, ports), _node(m.s, ports))
        if ab not in [p for p, _ in pairs]:
            pairs.append((ab, []))
        [lst for p, lst in pairs if p == ab][0].append(m)
    allmos = mos_instances(netlist, cell)
    vdd = conf.vdd
    lines = _head(f"{cell} noise sizing, corner {corner.name}: .ac + .noise at the comparison-start"
                  " and reset operating points", netlist, corner) + [
        f"VDD vdd 0 {vdd:g}",
        "VSS vss 0 0",
        f"VCLK clk 0 DC {vdd:g}",
        f"VINP inp 0 DC {conf.vcm:g} AC 0",
        f"VINN inn 0 DC {conf.vcm:g}",
        _xdut(ports, cell, conf),
        f"CLP outp 0 {conf.cload_ff:g}f",
        f"CLN outn 0 {conf.cload_ff:g}f",
        # holds: Di+/Di- at VDD and vcap at 0 V at DC, open at AC (1 GH)
        f"VHP hp 0 {vdd:g}", f"LHP hp xdut.dip {L_HOLD_H:g}",
        f"VHN hn 0 {vdd:g}", f"LHN hn xdut.din {L_HOLD_H:g}",
        "VHC hc 0 0", f"LHC hc xdut.vcap {L_HOLD_H:g}",
    ]
    for k, ((a, b), _) in enumerate(pairs):
        lines.append(f"IINJ{k} {a} {b} DC 0 AC 0")
    lines += ["ICPP xdut.dip vss DC 0 AC 0", "ICPN xdut.din vss DC 0 AC 0"]
    sweep = f"dec 1 {SIZE_F_START:g} {SIZE_F_STOP:g}"   # noise: a trailing 1 (points per summary)
    # makes ngspice keep one vector per device and generator
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    plan, nnoise = [], 0
    for phase, vclk in (("cmp", vdd), ("rst", 0.0)):
        lines += [f"alter @vclk[dc] = {vclk:g}", "op",
                  # the operating point, for the record (cs, latch tail, latch node, hold currents)
                  f"let {phase}_cs = v(xdut.cs)", f"let {phase}_lt = v(xdut.lt)", f"let {phase}_ln = v(xdut.ln)",
                  f"let {phase}_ihn = -i(vhn)", f"let {phase}_ihp = -i(vhp)"]
        lines += [f"echo op_{phase}_{q} = $&{phase}_{q}" for q in ("cs", "lt", "ln", "ihn", "ihp")]
        for k, ((a, b), devs) in enumerate(pairs):
            lines += [f"alter @iinj{k}[acmag] = 1", f"ac {sweep}",
                      f"let hre = real(v({a},{b}))", f"let him = imag(v({a},{b}))",
                      f"wrdata h_{phase}_{k}.txt hre him",
                      f"alter @iinj{k}[acmag] = 0",
                      f"noise v({a},{b}) vinp {sweep} 1"]
            nnoise += 1
            vecs = " ".join(f"{_dev_vec(m)} {_dev_vec(m, 'id')} {_dev_vec(m, '1overf')}" for m in devs)
            lines += [f"setplot noise{2 * nnoise - 1}", f"wrdata n_{phase}_{k}.txt {vecs}"]
            plan.append((phase, k, (a, b), devs))
        if phase == "cmp":
            # differential Di noise at the comparison start: every MOS's white share
            lines += [f"noise v(xdut.dip,xdut.din) vinp {sweep} 1"]
            nnoise += 1
            vecs = " ".join(f"{_dev_vec(m)} {_dev_vec(m, '1overf')}" for m in allmos)
            lines += [f"setplot noise{2 * nnoise - 1}", f"wrdata di_share.txt {vecs}"]
        else:
            for side, src in (("p", "icpp"), ("n", "icpn")):
                lines += [f"alter @{src}[acmag] = 1", f"ac {sweep}",
                          f"let hre = real(v(xdut.di{side}))", f"let him = imag(v(xdut.di{side}))",
                          f"wrdata cp_{side}.txt hre him", f"alter @{src}[acmag] = 0"]
    lines += ["echo sizing_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan, allmos


def _load(f: Path):
    d = np.loadtxt(f, skiprows=1, ndmin=2)
    return d


def size_densities(netlist: Path, cell: str, corner: Corner, folder: Path,
                   conf: BenchConf = BenchConf(), groups=GROUPS) -> dict:
    """Run the sizing deck (one ngspice process) in `folder` and reduce it.

    Returns {"devices": {inst: {group, d, s, s_cmp, s_rst (A^2/Hz), spread_cmp,
    spread_rst, flicker_corner_cmp_hz}}, "op": {...}, "cp_dip_ff", "cp_din_ff",
    "r_pre_dip_ohm", "r_pre_din_ohm", "tau_reset_ps", "di_share" {group: fraction of the
    white differential Di noise density at SHARE_F_HZ, comparison start},
    "freq_hz", "runtime_s"}."""
    folder = Path(folder)
    ports = subckt_ports(netlist, cell)
    devices = noisy_devices(netlist, cell, groups)
    if not devices:
        raise ValueError(f"{netlist}: no noisy device in groups {groups}")
    text, plan, allmos = sizing_deck(netlist, cell, corner, conf, devices, ports)
    for f in folder.glob("*.txt") if folder.is_dir() else []:
        f.unlink()
    t0 = time.perf_counter()
    ops = [f"op_{p}_{q}" for p in ("cmp", "rst") for q in ("cs", "lt", "ln", "ihn", "ihp")]
    raw = run_deck(text, folder, "sizing", expect=["sizing_done"] + ops)
    runtime = time.perf_counter() - t0
    files = [f"{w}_{ph}_{k}.txt" for ph, k, _, _ in plan for w in ("h", "n")] + ["cp_p.txt", "cp_n.txt",
                                                                               "di_share.txt"]
    missing = [f for f in files if not (folder / f).is_file()]
    if missing:   # ngspice goes on after a failed wrdata: the artifact decides
        log = (folder / "sizing.log").read_text(errors="replace")
        raise SpiceError(f"ngspice wrote no {missing[0]} ({len(missing)} of {len(files)} missing) in {folder}: "
                         f"{first_error(log) or 'no error line in the log'}")
    dev = {m.key: {"name": m.name, "group": device_group(m), "d": m.d, "s": m.s, "model": m.model}
           for m in devices}
    freq = None
    for phase, k, _, devs in plan:
        h = _load(folder / f"h_{phase}_{k}.txt")
        nz = _load(folder / f"n_{phase}_{k}.txt")
        freq = h[:, 0]
        h2 = h[:, 1] ** 2 + h[:, 2] ** 2
        if nz.shape != (len(freq), 1 + 3 * len(devs)):
            raise SpiceError(f"{folder}/n_{phase}_{k}.txt: {nz.shape}, expected {len(freq)} x {1 + 3 * len(devs)}")
        for j, m in enumerate(devs):
            tot2, id2, fl2 = (nz[:, 1 + 3 * j + q] ** 2 for q in range(3))
            white = np.maximum(tot2 - fl2, 0.0)          # every generator but flicker (V^2/Hz)
            s_w = white / h2                              # A^2/Hz across d-s, per frequency point
            dev[m.key][f"s_{phase}"] = float(np.median(s_w))
            dev[m.key][f"spread_{phase}"] = float(s_w.max() / s_w.min()) if s_w.min() > 0 else float("inf")
            dev[m.key][f"id_frac_{phase}"] = float(np.median(id2 / np.maximum(white, 1e-300)))
            if phase == "cmp":
                dev[m.key]["flicker_corner_cmp_hz"] = float(freq[0] * fl2[0] / max(white[0], 1e-300))
    out = {"devices": dev, "freq_hz": [float(f) for f in freq],
           "op": {k[3:]: raw[k] for k in ops}, "runtime_s": runtime}
    for side in ("p", "n"):
        c = _load(folder / f"cp_{side}.txt")
        i = int(np.argmin(np.abs(c[:, 0] - CP_F_HZ)))
        y = -1.0 / (c[i, 1] + 1j * c[i, 2])          # the source pulls current out of Di
        out[f"cp_di{side}_ff"] = float(y.imag / (2 * math.pi * c[i, 0]) * 1e15)
        out[f"r_pre_di{side}_ohm"] = float(1.0 / y.real)
    out["tau_reset_ps"] = float(out["r_pre_dip_ohm"] * out["cp_dip_ff"] * 1e-3)
    # the model's reset noise of the precharge against Nyquist: S_rst x R / 4kT (1 = 4kT/R)
    kT = K_B * (corner.temp + 273.15)
    for side in ("p", "n"):
        s_pre = sum(v["s_rst"] for v in dev.values() if v["group"] == "precharge" and f"di{side}" in
                    (v["d"].lower(), v["s"].lower()))
        out[f"pre_nyquist_ratio_di{side}"] = float(s_pre * out[f"r_pre_di{side}_ohm"] / (4 * kT))
    sh = _load(folder / "di_share.txt")
    i = int(np.argmin(np.abs(sh[:, 0] - SHARE_F_HZ)))
    p2 = np.maximum(sh[i, 1::2] ** 2 - sh[i, 2::2] ** 2, 0.0)   # white part of each MOS
    tot = float(p2.sum()) or 1.0
    share = {}
    for m, v in zip(allmos, p2):
        g = device_group(m) or ("mos_cap" if m.d.lower() == m.s.lower() else "other")
        share[g] = share.get(g, 0.0) + float(v) / tot
    out["di_share"] = share
    out["di_density_nv_rthz"] = float(math.sqrt(tot) * 1e9)
    return out


# --------------------------------------------------------------------- noise sources
def _amp(s_a2hz: float, ts_s: float) -> float:
    """Sample sigma (A) of a white single-sided density S held for TS: sqrt(S/(2 TS))."""
    return math.sqrt(max(s_a2hz, 0.0) / (2.0 * ts_s))


def add_noise_sources(netlist: Path, cell: str, dest: Path, densities: dict, ts_ps: float = TS_PS,
                      vdd: float = 1.8, global_units: bool = False) -> Path:
    """Copy `netlist` to `dest` with one noise current source across drain-source of
    each MOS instance named in `densities` (instance name, case-insensitive), inserted
    before the `.ends` of `.subckt cell`.

    densities[inst] is S_id (A^2/Hz, single-sided), either a float (a constant amplitude,
    I = sqrt(S/(2 TS)) w(t)) or {"cmp": S, "rst": S} (the amplitude follows v(CLK)/vdd
    from the reset to the comparison density). Either way the source is a B current
    source, BNZ_<inst> from drain to source, driven by a unit TRRANDOM voltage source
    VNW_<inst> on its own node nw_<inst>, w(t) = TRRANDOM(2 TS 0 1 0): in ngspice 45 two current sources with TRRANDOM came out perfectly
    correlated (0.999999) and with unequal amplitudes, while TRRANDOM voltage sources are
    independent (correlation 0.004 over 1e5 samples) and of unit sigma. Returns dest.
    global_units: no unit source inside the subcircuit; each B source reads the global
    node nwg_<inst> that the deck drives (windowed noise: sweep_deck writes those PWLs;
    unit_tags(dest) lists them)."""
    netlist, dest = Path(netlist), Path(dest)
    mos = {m.key: m for m in mos_instances(netlist, cell)}
    unknown = sorted(set(k.lower() for k in densities) - set(mos))
    if unknown:
        raise ValueError(f"{netlist}: no MOS instance {unknown[0]!r} in .subckt {cell}")
    ports = subckt_ports(netlist, cell)
    pclk = next(p for p in ports if p.upper() == "CLK")
    pvss = next(p for p in ports if p.upper() == "VSS")
    ts = ts_ps * 1e-12
    add = [f"* axeron.comparator.noise: {len(densities)} device noise sources, TRRANDOM TS = {ts_ps:g} ps,"
           " I = sqrt(S_id/(2 TS)) w(t), w unit gaussian held for TS (seeded by .option seed)"]
    for key in sorted(densities, key=lambda k: list(mos).index(k.lower())):
        m = mos[key.lower()]
        s = densities[key]
        tag = m.key.replace("#", "_")
        unit = f"v(nwg_{tag})" if global_units else f"v(nw_{tag},{pvss})"
        src = [] if global_units else [f"VNW_{tag} nw_{tag} {pvss} DC 0 TRRANDOM(2 {ts_ps:g}p 0 1 0)"]
        if isinstance(s, dict) and s.get("cmp_gate"):
            # a latch device: its comparison density only once the latch's own clock
            # (the delayed clkd) has risen; with CLK high and clkd low the latch is off
            a_r, a_c = _amp(s["rst"], ts), _amp(s["cmp"], ts)
            c = f"min(max(v({pclk},{pvss})/{vdd:g}, 0), 1)"
            g = f"min(max(v({s['cmp_gate']},{pvss})/{vdd:g}, 0), 1)"
            add += [f"* {m.name}: S_id {s['cmp']:.4g} A2/Hz comparison (from {s['cmp_gate']} rising), "
                    f"{s['rst']:.4g} A2/Hz reset"] + src + [
                    f"BNZ_{tag} {m.d} {m.s} I = {unit} * ({a_r:.6e} * (1 - {c}) + {a_c:.6e} * {c} * {g})"]
        elif isinstance(s, dict):
            a_r, a_c = _amp(s["rst"], ts), _amp(s["cmp"], ts)
            add += [f"* {m.name}: S_id {s['cmp']:.4g} A2/Hz comparison, {s['rst']:.4g} A2/Hz reset"] + src + [
                    f"BNZ_{tag} {m.d} {m.s} I = {unit} * ({a_r:.6e} + {a_c - a_r:.6e}"
                    f" * min(max(v({pclk},{pvss})/{vdd:g}, 0), 1))"]
        else:
            add += [f"* {m.name}: S_id {float(s):.4g} A2/Hz"] + src + [
                    f"BNZ_{tag} {m.d} {m.s} I = {unit} * {_amp(float(s), ts):.6e}"]
    raw = netlist.read_text().splitlines()
    out, inside, done = [], False, False
    for line in raw:
        tok = line.split()
        t0 = tok[0].lower() if tok else ""
        if t0 == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
        if t0 == ".ends" and inside and not done:
            out += add
            done, inside = True, False
        out.append(line)
    if not done:
        raise RuntimeError(f"{netlist}: .subckt {cell} has no .ends")
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(out) + "\n")
    return dest


LATCH_CLOCK = "clkd"   # the latch tail's delayed clock net (generator.py)


def latch_clock_net(netlist: Path, cell: str):
    """The delayed latch clock net when the cell has one (a device of the cell has its gate
    on it), else None: the latch devices' comparison noise then starts when it rises."""
    for m in mos_instances(netlist, cell):
        if m.g.lower() == LATCH_CLOCK:
            return m.g
    return None


def unit_tags(netlist: Path) -> list:
    """The global unit-noise nodes (nwg_<tag>) a global_units netlist reads, in order."""
    return re.findall(r"v\(nwg_(\S+?)\)", Path(netlist).read_text())


def window_pwl(seed: int, index: int, starts_ns, n_samples: int, ts_ps: float) -> str:
    """PWL text of one unit gaussian sample every TS over each window (starts_ns[k] + j TS,
    j < n_samples), linear between samples and zero between windows; numpy-seeded by
    (seed, index). Linear interpolation of white samples has the held samples' density at
    low frequency (sigma^2 TS, flat to ~1/(4 TS) = 12.5 GHz at 20 ps), with one breakpoint
    per sample instead of two (a held step is two: the simulator cuts its step at each)."""
    rng = np.random.default_rng([int(seed), int(index)])
    ts = ts_ps * 1e-3
    pts = ["0 0"]
    for t0 in starts_ns:
        w = rng.standard_normal(n_samples)
        w[0] = w[-1] = 0.0                  # the window opens and closes at zero
        pts += [f"{t0 + j * ts:.6f}n {x:.5f}" for j, x in enumerate(w)]
    return " ".join(pts)


def noise_sources_in(netlist: Path, cell: str) -> dict:
    """{instance: (d, s)} of the noise current sources add_noise_sources wrote (read back
    from the file: the transform's own check)."""
    out = {}
    inside = False
    for ln in logical_lines(netlist):
        tok = ln.split()
        if not tok:
            continue
        t0 = tok[0].lower()
        if t0 == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
        elif t0 == ".ends":
            inside = False
        elif inside and t0.startswith("bnz_"):
            out[tok[0][4:].lower()] = (tok[1], tok[2])
    return out


# ----------------------------------------------------------------------------- decks
def _ns(x: float) -> str:
    return f"{x:.10g}n"


def _clock(conf: BenchConf, off_ns: float) -> str:
    T, tr = conf.period_ns, conf.clk_edge_ps / 1000.0
    # low for the first half period, rising at T/2 + off, falling at T + off (bench.py's, delayed)
    return f"VCLK clk 0 PULSE(0 {conf.vdd:g} {_ns(T / 2 + off_ns)} {_ns(tr)} {_ns(tr)} {_ns(T / 2 - tr)} {_ns(T)})"


def _forcer(conf: BenchConf, off_ns: float, cycles: int) -> list:
    """Dummy PWL source whose corners force time steps while the comparator decides."""
    T, sp = conf.period_ns, FORCE_STEP_PS / 1000.0
    pts = []
    for k in range(1, cycles + 1):
        tr = (k - 1) * T + T / 2 + off_ns
        n = int(round((FORCE_WINDOW_NS + 0.05) / sp))
        pts += [tr - 0.05 + j * sp for j in range(n + 1)]
    body = [f"{t:.5f}n {0.001 * (i % 2):g}" for i, t in enumerate(pts)]  # corners, not flat
    out = ["* forced breakpoints (noiseless run): a dummy source on its own node", "VFRC frc 0 PWL(0 0"]
    out += ["+ " + " ".join(body[i:i + 12]) for i in range(0, len(body), 12)]
    out[-1] += ")"
    out.append("RFRC frc 0 1k")
    return out


def sweep_deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, ports, dv_mv: float,
               decisions: int, seed: int, ts_ps=None, input_noise_mv: float = 0.0,
               window_ns=None, tags=()) -> str:
    """One ΔVin point: decisions+1 cycles at DC input vcm +- dv/2. ts_ps: the device-noise
    sample time of the netlist's sources (None: a noiseless netlist, forced steps)."""
    T = conf.period_ns
    cycles = decisions + 1
    off = (ts_ps if ts_ps else TS_PS) / 2000.0        # clock delay TS/2 (ns): off the sample grid
    tstop = cycles * T + off - DEC_BEFORE_FALL_NS + 0.5
    vp, vn = conf.vcm + dv_mv * 0.5e-3, conf.vcm - dv_mv * 0.5e-3
    lines = _head(f"{cell} noise sweep point, corner {corner.name}: dv {dv_mv:+.5f} mV, {decisions} decisions,"
                  f" seed {seed}, device noise {'TS ' + format(ts_ps, 'g') + ' ps' if ts_ps else 'off'},"
                  f" input noise {input_noise_mv:g} mV", netlist, corner) + [
        f".option seed={int(seed)}",
        f"VDD vdd 0 {conf.vdd:g}",
        "VSS vss 0 0",
        _clock(conf, off),
        f"VINN inn 0 DC {vn:.9f}",
    ]
    if input_noise_mv:
        # gaussian input noise in series with INP, one sample per clock period, changing
        # at T/4 + kT (mid reset), so comparison k sees one sample
        lines += [f"VINP inp0 0 DC {vp:.9f}",
                  f"VNIN inp inp0 DC 0 TRRANDOM(2 {_ns(T)} {_ns(T / 4)} {input_noise_mv * 1e-3:.6e} 0)"]
    else:
        lines.append(f"VINP inp 0 DC {vp:.9f}")
    lines += [_xdut(ports, cell, conf), f"CLP outp 0 {conf.cload_ff:g}f", f"CLN outn 0 {conf.cload_ff:g}f"]
    if ts_ps and window_ns:
        # windowed noise: each source's unit noise from numpy (seeded by the point's seed and
        # the source's index), on the TS grid without the clock's TS/2 offset, so no clock
        # edge falls on a sample instant
        pre, post = window_ns
        n = int(round((pre + post) * 1000.0 / ts_ps))
        starts = [(k - 1) * T + T / 2 - pre for k in range(1, cycles + 1)]
        lines.append(".global " + " ".join(f"nwg_{t}" for t in tags))
        lines += [f"VNW_{t} nwg_{t} 0 PWL({window_pwl(seed, i, starts, n, ts_ps)})" for i, t in enumerate(tags)]
        tmax = NOISELESS_TMAX_NS
    elif ts_ps:
        tmax = conf.tstep_ps / 1000.0
    else:
        lines += _forcer(conf, off, cycles)
        tmax = NOISELESS_TMAX_NS
    lines += [".control",
              "save v(outp) v(outn) v(xdut.dip) v(xdut.din) v(inp) v(inn)",
              f"tran {conf.tstep_ps / 1000:.4f}n {tstop:.4f}n 0 {tmax:.4f}n",
              "let dd = v(outp)-v(outn)",
              "let ddi = v(xdut.dip)-v(xdut.din)",
              "let dvin = v(inp)-v(inn)"]
    for k in range(2, cycles + 1):
        t_r = (k - 1) * T + T / 2 + off
        t_f = k * T + off
        lines += [
            # decision: OUTP-OUTN 1 ns before the falling edge of cycle k starts
            f"meas tran dec_{k} FIND dd AT={t_f - DEC_BEFORE_FALL_NS:.5f}n",
            # reset noise: Di+ - Di- TS/2 before the rising edge of cycle k starts (a
            # noise sample boundary: the clock is delayed by TS/2 off the sample grid)
            f"meas tran rdi_{k} FIND ddi AT={t_r - off:.5f}n",
        ]
        if input_noise_mv:
            # the input comparison k sees (DC + injected sample), read back at its edge
            lines.append(f"meas tran vin_{k} FIND dvin AT={t_r:.5f}n")
    lines += ["let npts = length(time)", "echo sweep_points = $&npts", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_point(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf, dv_mv: float,
              decisions: int, seed: int, ts_ps=None, input_noise_mv: float = 0.0, window_ns=None) -> dict:
    """One sweep point in its own folder: {dv_mv, n, ones, undecided, dec_v, rdi_v, vin_v,
    seed, points (time points), runtime_s}."""
    ports = subckt_ports(netlist, cell)
    text = sweep_deck(netlist, cell, corner, conf, ports, dv_mv, decisions, seed, ts_ps, input_noise_mv,
                      window_ns, unit_tags(netlist) if window_ns else ())
    ks = range(2, decisions + 2)
    expect = ["sweep_points"] + [f"dec_{k}" for k in ks] + [f"rdi_{k}" for k in ks]
    if input_noise_mv:
        expect += [f"vin_{k}" for k in ks]
    t0 = time.perf_counter()
    raw = run_deck(text, folder, "sweep", expect=expect)
    runtime = time.perf_counter() - t0
    dec = [raw[f"dec_{k}"] for k in ks]
    return {"dv_mv": dv_mv, "n": decisions, "ones": int(sum(1 for d in dec if d > 0)),
            "undecided": int(sum(1 for d in dec if abs(d) < conf.vdd / 2)),
            "dec_v": dec, "rdi_v": [raw[f"rdi_{k}"] for k in ks],
            "vin_v": [raw[f"vin_{k}"] for k in ks] if input_noise_mv else [],
            "seed": seed, "points": int(raw["sweep_points"]), "runtime_s": runtime}


def center_deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, ports,
                range_mv: float = CENTER_RANGE_MV, steps: int = CENTER_STEPS) -> str:
    """Noiseless bisection of the decision threshold, unrolled: the two bracket ends,
    then `steps` halvings; each step a 2-cycle tran, decision = OUTP-OUTN of cycle 2 at
    t_f(2) - 1 ns. $lo/$hi are .control variables; cmid_j echoes the input tried."""
    T = conf.period_ns
    off = TS_PS / 2000.0
    t_dec = 2 * T + off - DEC_BEFORE_FALL_NS
    lines = _head(f"{cell} noiseless threshold bisection, corner {corner.name}", netlist, corner) + [
        f"VDD vdd 0 {conf.vdd:g}", "VSS vss 0 0", _clock(conf, off),
        f"VINP inp 0 DC {conf.vcm:g}", f"VINN inn 0 DC {conf.vcm:g}",
        _xdut(ports, cell, conf), f"CLP outp 0 {conf.cload_ff:g}f", f"CLN outn 0 {conf.cload_ff:g}f"]
    lines += _forcer(conf, off, 2)
    tran = f"tran {conf.tstep_ps / 1000:.4f}n {t_dec + 0.5:.4f}n 0 {NOISELESS_TMAX_NS:.4f}n"
    r = range_mv * 1e-3
    lines += [".control", f"set lo = {-r:.6e}", f"set hi = {r:.6e}"]

    def step(name, mid_expr):
        return [f"let mid = {mid_expr}",
                f"alter @vinp[dc] = {conf.vcm:g} + mid/2", f"alter @vinn[dc] = {conf.vcm:g} - mid/2",
                tran, "let dd = v(outp)-v(outn)",
                f"meas tran {name} FIND dd AT={t_dec:.5f}n",
                f"let mid = {mid_expr}", f"echo {name.replace('cdec', 'cmid')} = $&mid"]
    lines += step("cdec_lo", "$lo") + ["destroy all"] + step("cdec_hi", "$hi") + ["destroy all"]
    for j in range(steps):
        lines += step(f"cdec_{j}", "($lo + $hi)/2")
        lines += [f"if cdec_{j} > 0", ' set hi = "$&mid"', "else", ' set lo = "$&mid"', "end", "destroy all"]
    lines += ["echo center_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def find_center(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf = BenchConf(),
                range_mv: float = CENTER_RANGE_MV, steps: int = CENTER_STEPS) -> dict:
    """The noiseless decision threshold (mV) by bisection in one ngspice run; the
    bisection is replayed in Python from the logged decisions (it must agree)."""
    ports = subckt_ports(netlist, cell)
    text = center_deck(netlist, cell, corner, conf, ports, range_mv, steps)
    names = ["center_done", "cdec_lo", "cdec_hi"] + [f"cdec_{j}" for j in range(steps)] + \
            [f"cmid_{j}" for j in range(steps)]
    t0 = time.perf_counter()
    raw = run_deck(text, folder, "center", expect=names)
    runtime = time.perf_counter() - t0
    if not (raw["cdec_lo"] < 0 < raw["cdec_hi"]):
        raise SpiceError(f"{folder}: threshold not within +-{range_mv:g} mV (decision at -{range_mv:g} mV: "
                         f"{raw['cdec_lo']:+.3g} V, at +{range_mv:g} mV: {raw['cdec_hi']:+.3g} V)")
    lo, hi = -range_mv, range_mv
    for j in range(steps):
        mid = (lo + hi) / 2
        if abs(raw[f"cmid_{j}"] * 1e3 - mid) > 1e-3 * range_mv:
            raise SpiceError(f"{folder}: bisection step {j} tried {raw[f'cmid_{j}'] * 1e3:.5f} mV, expected {mid:.5f}")
        if raw[f"cdec_{j}"] > 0:
            hi = mid
        else:
            lo = mid
    return {"mu0_mv": (lo + hi) / 2, "resolution_mv": hi - lo, "runtime_s": runtime}


# ------------------------------------------------------------------------------- fit
def _z(dv, mu, sigma):
    """Standardised input of the CDF model (a planted factor in the tests goes here)."""
    return (dv - mu) / sigma


def _nll(mu, log_s, dv, k, n):
    from scipy.special import log_ndtr
    z = _z(dv, mu, math.exp(log_s))
    return -float(np.sum(k * log_ndtr(z) + (n - k) * log_ndtr(-z)))


def fit_cdf(dv_mv, ones, n, level_chi2: float = CHI2_1_95) -> dict:
    """Maximum-likelihood fit of P(OUTP=1) = Phi((dv - mu)/sigma) to binomial counts.

    Returns mu_mv, sigma_mv, sigma_ci_mv (lo, hi: the profile-likelihood interval,
    2 (l_max - l_p) <= level_chi2, 95 % by default), mu_se_mv and sigma_se_mv (Fisher
    information, the observed Hessian), nll and the method's name."""
    from scipy.optimize import brentq, minimize, minimize_scalar
    dv, k, n = (np.asarray(x, dtype=float) for x in (dv_mv, ones, n))
    if not (len(dv) == len(k) == len(n) >= 2) or np.any(k < 0) or np.any(k > n):
        raise ValueError("fit_cdf: need >= 2 points with 0 <= ones <= n")
    span = float(dv.max() - dv.min()) or 1.0
    p = k / n
    mu0 = float(np.interp(0.5, p, dv)) if np.all(np.diff(p) >= 0) else float(np.mean(dv))
    lo_s, hi_s = math.log(1e-4 * span), math.log(1e3 * span)
    best = None
    for s0 in (0.05, 0.2, 0.5, 1.0):
        x0 = [mu0, math.log(s0 * span)]
        r = minimize(lambda x: _nll(x[0], min(max(x[1], lo_s), hi_s), dv, k, n), x0, method="Nelder-Mead",
                     options={"xatol": 1e-9, "fatol": 1e-10, "maxiter": 4000})
        if best is None or r.fun < best.fun:
            best = r
    mu, ls = float(best.x[0]), float(min(max(best.x[1], lo_s), hi_s))
    nll0 = _nll(mu, ls, dv, k, n)

    def prof(log_s):
        r = minimize_scalar(lambda m: _nll(m, log_s, dv, k, n), bracket=(mu - span, mu + span))
        return r.fun

    def g(log_s):
        return 2.0 * (prof(log_s) - nll0) - level_chi2

    def bound(a, b):
        try:
            return math.exp(brentq(g, a, b, xtol=1e-6)) if g(a) * g(b) < 0 else None
        except ValueError:
            return None
    ci_lo = bound(lo_s, ls) if ls > lo_s + 1e-9 else None
    ci_hi = bound(ls, hi_s)
    # Fisher: observed information by central differences in (mu, sigma)
    s = math.exp(ls)
    f = lambda m, sg: _nll(m, math.log(sg), dv, k, n)
    hm, hs = 1e-3 * s, 1e-3 * s
    H = np.empty((2, 2))
    H[0, 0] = (f(mu + hm, s) - 2 * f(mu, s) + f(mu - hm, s)) / hm ** 2
    H[1, 1] = (f(mu, s + hs) - 2 * f(mu, s) + f(mu, s - hs)) / hs ** 2
    H[0, 1] = H[1, 0] = (f(mu + hm, s + hs) - f(mu + hm, s - hs) - f(mu - hm, s + hs) + f(mu - hm, s - hs)) / (4 * hm * hs)
    try:
        cov = np.linalg.inv(H)
        se_mu, se_s = (math.sqrt(cov[i, i]) if cov[i, i] > 0 else float("nan") for i in (0, 1))
    except np.linalg.LinAlgError:
        se_mu = se_s = float("nan")
    return {"mu_mv": mu, "sigma_mv": s,
            "sigma_ci_mv": (ci_lo if ci_lo is not None else 0.0, ci_hi if ci_hi is not None else float("inf")),
            "mu_se_mv": se_mu, "sigma_se_mv": se_s, "nll": nll0,
            "ci_method": f"profile likelihood, 2(l_max - l_p(sigma)) <= {level_chi2:.3f} (95 %)"}


def validation_ok(sigma_fit_mv: float, sigma_true_mv: float, tol: float = VALIDATION_TOL) -> bool:
    """Gate of the injected-noise validation: the fit returns the injected sigma within tol."""
    return math.isfinite(sigma_fit_mv) and abs(sigma_fit_mv / sigma_true_mv - 1.0) <= tol


def reset_noise_ok(measured_uv: float, expected_uv: float, tol: float = RESET_TOL) -> bool:
    """Gate of the reset-noise check: sqrt(kT/Cp+ + kT/Cp-) on Di within tol."""
    return math.isfinite(measured_uv) and abs(measured_uv / expected_uv - 1.0) <= tol


def reset_noise(points: list, cp_dip_ff: float, cp_din_ff: float, temp_c: float) -> dict:
    """Pooled standard deviation of v(dip)-v(din) before the clock edge (each run's mean
    removed) against sqrt(kT/Cp+ + kT/Cp-)."""
    resid, dof = [], 0
    for p in points:
        x = np.asarray(p["rdi_v"], dtype=float)
        if len(x) > 1:
            resid.append(x - x.mean())
            dof += len(x) - 1
    r = np.concatenate(resid) if resid else np.array([])
    meas = float(math.sqrt(np.sum(r ** 2) / dof)) if dof else float("nan")
    kT = K_B * (temp_c + 273.15)
    exp = math.sqrt(kT / (cp_dip_ff * 1e-15) + kT / (cp_din_ff * 1e-15))
    return {"measured_uv": meas * 1e6, "expected_uv": exp * 1e6, "ratio": meas / exp, "samples": int(len(r)),
            "cp_dip_ff": cp_dip_ff, "cp_din_ff": cp_din_ff, "ok": reset_noise_ok(meas * 1e6, exp * 1e6)}


# ------------------------------------------------------------------------------ plot
def plot_cdf(result: dict, png: Path, title: str) -> Path:
    """Decision probability per point with binomial (1 sigma) error bars, the fitted
    Gaussian CDF, sigma with its CI and mu in the legend."""
    from ..plots import subplots
    from scipy.stats import norm
    pts = result["points"]
    dv = np.array([p["dv_mv"] for p in pts])
    n = np.array([p["n"] for p in pts], dtype=float)
    p = np.array([p["ones"] for p in pts]) / n
    err = np.sqrt(np.maximum(p * (1 - p), 0.25 / n) / n)
    mu, s = result["mu_mv"], result["noise_mv"]
    lo, hi = result["noise_ci_mv"]
    x = np.linspace(min(dv.min(), mu - 3 * s), max(dv.max(), mu + 3 * s), 300)
    fig, ax = subplots(figsize=(7, 4.5))
    ax.errorbar(dv, p, yerr=err, fmt="o", capsize=3, label=f"P(OUTP=1), {int(n[0])} decisions/point")
    ax.plot(x, norm.cdf((x - mu) / s), "-",
            label=f"ML fit: σ = {s:.3f} mV (95 % CI {lo:.3f} .. {hi:.3f}, profile likelihood)\n"
                  f"        μ = {mu:+.3f} mV")
    ax.axvline(mu, color="0.6", lw=0.8, ls=":")
    ax.set_xlabel("ΔVin = INP - INN (mV)")
    ax.set_ylabel("P(OUTP = 1)")
    ax.set_ylim(-0.05, 1.05)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    ax.set_title(title, fontsize=10)
    return save_png(fig, png, dpi=90)


# ------------------------------------------------------------------------------- run

def informative_points(counts: dict) -> int:
    """Sweep points whose decisions are split (0 < ones < n): only these bound sigma."""
    return sum(1 for o, n in zip(counts["ones"], counts["n"]) if 0 < o < n)


def resolved(counts: dict) -> bool:
    """A CDF fit resolves sigma only when at least two points are split: with one, any
    sigma below the points' spacing fits as well (the 95 % CI then reaches 0)."""
    return informative_points(counts) >= 2


def run(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf = BenchConf(),
        decisions_per_point: int = 100, points: int = 9, seed: int = 1, jobs: int = None, *,
        sigma_guess_mv: float = 4.0, span_sigmas: float = 2.5, ts_ps: float = TS_PS, groups=GROUPS,
        input_noise_mv: float = 0.0, center_mv: float = None, offsets_sigmas=None, progress=print,
        window_ns=None) -> dict:
    """Input-referred noise of `cell` in `netlist` at `corner`, everything under `folder`.

    Device noise from the devices of `groups` (() = none), sized by size_densities, in
    a copy of the netlist (folder/dut_noise.spice); optional gaussian input noise of
    input_noise_mv (rms, differential) for the validation. Points: centre mu0 (noiseless
    bisection unless center_mv is given) + linspace(-span_sigmas, span_sigmas, points)
    x sigma_guess_mv (or mu0 + offsets_sigmas x sigma_guess_mv: e.g. +-1.2, +-1.8, where
    a decision tells most about sigma); each point decisions_per_point decisions, seed
    seed+i, in parallel (jobs, else AXERON_JOBS, else one per core). sigma_guess_mv
    defaults to 4 mV, about the tt schematic's measured sigma; the result's
    span_fit_sigmas says how far the points reached in units of the fitted sigma.

    Returns noise_mv (sigma, mV rms), noise_ci_mv (lo, hi), ci_method, noise_se_mv
    (Fisher), mu_mv, mu_se_mv, center {mu0_mv, ...}, points [{dv_mv, n, ones, undecided,
    seed, points, runtime_s}], counts (dv_mv, ones, n lists), densities {inst: {group,
    s_cmp, s_rst (A^2/Hz), sigma_cmp_na, sigma_rst_na (per sample)}}, sizing (op, Cp,
    shares, runtime), reset_noise {measured_uv, expected_uv, ratio, ok, ...} (device
    noise with the precharge devices only), injected {sigma_mv, readback_mv, fit_ok}
    (input noise only), ts_ps, groups, decisions, runtime_s, png."""
    t_all = time.perf_counter()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    groups = tuple(groups)
    bad = sorted(set(groups) - set(GROUPS))
    if bad:
        raise ValueError(f"unknown device group {bad[0]!r} (known: {', '.join(GROUPS)})")
    if decisions_per_point < 1 or points < 2:
        raise ValueError("need decisions_per_point >= 1 and points >= 2")
    res = {"netlist": str(netlist), "cell": cell, "corner": corner.name, "groups": list(groups),
           "window_ns": list(window_ns) if (window_ns and groups) else None,
           "ts_ps": ts_ps if groups else None, "input_noise_mv": input_noise_mv,
           "decisions_per_point": decisions_per_point, "seed": seed}
    dut = Path(netlist)
    if groups:
        progress(f"noise: sizing from .noise ({corner.name}) in {folder / 'sizing'}")
        sz = size_densities(netlist, cell, corner, folder / "sizing", conf, groups)
        ts = ts_ps * 1e-12
        gate = latch_clock_net(netlist, cell)
        dens = {k: dict({"cmp": v["s_cmp"], "rst": v["s_rst"]},
                        **({"cmp_gate": gate} if gate and v["group"] == "latch" else {}))
                for k, v in sz["devices"].items()}
        dut = add_noise_sources(netlist, cell, folder / "dut_noise.spice", dens, ts_ps, conf.vdd,
                                global_units=bool(window_ns))
        res["densities"] = {k: {"name": v["name"], "group": v["group"], "s_cmp": v["s_cmp"], "s_rst": v["s_rst"],
                                "sigma_cmp_na": _amp(v["s_cmp"], ts) * 1e9, "sigma_rst_na": _amp(v["s_rst"], ts) * 1e9,
                                "flicker_corner_cmp_hz": v["flicker_corner_cmp_hz"],
                                "spread_cmp": v["spread_cmp"], "spread_rst": v["spread_rst"]}
                            for k, v in sz["devices"].items()}
        res["sizing"] = {k: v for k, v in sz.items() if k != "devices"}
        progress(f"noise: {len(dens)} noise sources, Cp {sz['cp_dip_ff']:.1f}/{sz['cp_din_ff']:.1f} fF,"
                 f" reset tau {sz['tau_reset_ps']:.0f} ps, sizing {sz['runtime_s']:.1f} s")
    if center_mv is None:
        progress(f"noise: noiseless threshold bisection in {folder / 'center'}")
        c = find_center(netlist, cell, corner, folder / "center", conf)
        progress(f"noise: centre {c['mu0_mv']:+.4f} mV ({c['runtime_s']:.1f} s)")
    else:
        c = {"mu0_mv": float(center_mv), "resolution_mv": None, "runtime_s": 0.0}
    res["center"] = c
    offs = np.linspace(-span_sigmas, span_sigmas, points) if offsets_sigmas is None else np.asarray(offsets_sigmas)
    points = len(offs)
    dvs = [c["mu0_mv"] + float(x) * sigma_guess_mv for x in offs]
    res["sigma_guess_mv"] = sigma_guess_mv
    jobs_list = [(f"pt{i:02d}", run_point, dut, cell, corner, folder / f"pt{i:02d}", conf, dv,
                  decisions_per_point, seed + i, ts_ps if groups else None, input_noise_mv,
                  window_ns if groups else None)
                 for i, dv in enumerate(dvs)]
    progress(f"noise: {points} points x {decisions_per_point} decisions, dv {dvs[0]:+.3f} .. {dvs[-1]:+.3f} mV")
    out = run_many(jobs_list, workers=jobs, progress=progress)
    pts = [out[f"pt{i:02d}"] for i in range(points)]
    fit = fit_cdf([p["dv_mv"] for p in pts], [p["ones"] for p in pts], [p["n"] for p in pts])
    res.update({"noise_mv": fit["sigma_mv"], "noise_ci_mv": tuple(fit["sigma_ci_mv"]),
                "ci_method": fit["ci_method"], "noise_se_mv": fit["sigma_se_mv"],
                "mu_mv": fit["mu_mv"], "mu_se_mv": fit["mu_se_mv"],
                "counts": {"dv_mv": [p["dv_mv"] for p in pts], "ones": [p["ones"] for p in pts],
                           "n": [p["n"] for p in pts]},
                "points": [{k: p[k] for k in ("dv_mv", "n", "ones", "undecided", "seed", "points", "runtime_s")}
                           for p in pts]})
    res["undecided"] = int(sum(p["undecided"] for p in pts))
    # how far the points reach in units of the fitted sigma (the design asks ~2.5)
    res["span_fit_sigmas"] = float((max(dvs) - min(dvs)) / 2 / fit["sigma_mv"]) if fit["sigma_mv"] > 0 else float("inf")
    if groups and "precharge" in groups:
        rn = reset_noise(pts, res["sizing"]["cp_dip_ff"], res["sizing"]["cp_din_ff"], corner.temp)
        # the kit's triode noise of the precharge PMOS is pre_nyquist_ratio x 4kT/R
        nyq = 0.5 * (res["sizing"]["pre_nyquist_ratio_dip"] + res["sizing"]["pre_nyquist_ratio_din"])
        rn["expected_model_uv"] = rn["expected_uv"] * math.sqrt(nyq)
        res["reset_noise"] = rn
        progress(f"noise: reset noise on Di before the edge {rn['measured_uv']:.1f} uV rms, sqrt(kT/Cp+ + kT/Cp-) "
                 f"{rn['expected_uv']:.1f} uV (ratio {rn['ratio']:.3f}, {rn['samples']} samples; with the kit's "
                 f"triode noise, {nyq:.3f} x 4kT/R: {rn['expected_model_uv']:.1f} uV)")
    if input_noise_mv:
        # the injected samples as the comparisons saw them (each run's DC input removed)
        rb = np.concatenate([np.asarray(p["vin_v"]) * 1e3 - p["dv_mv"] for p in pts])
        res["injected"] = {"sigma_mv": input_noise_mv, "readback_mv": float(np.std(rb, ddof=1)),
                           "readback_mean_mv": float(np.mean(rb)), "samples": int(len(rb)),
                           "fit_ok": validation_ok(fit["sigma_mv"], input_noise_mv)}
    what = ("device noise (" + ", ".join(groups) + ")") if groups else "no device noise"
    if input_noise_mv:
        what += f", {input_noise_mv:g} mV injected"
    res["png"] = str(plot_cdf(res, folder / "noise_cdf.png",
                              f"{cell} {corner.name}: {what}, TS {ts_ps:g} ps" if groups else
                              f"{cell} {corner.name}: {what}"))
    res["runtime_s"] = time.perf_counter() - t_all
    (folder / "noise.json").write_text(json.dumps(res, indent=1, default=float))
    progress(f"noise: sigma {res['noise_mv']:.3f} mV (95 % CI {res['noise_ci_mv'][0]:.3f} .. "
             f"{res['noise_ci_mv'][1]:.3f}), mu {res['mu_mv']:+.3f} mV, {res['runtime_s']:.0f} s")
    return res


def run_short(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf = BenchConf(),
              seed: int = 1, jobs: int = None, **kw) -> dict:
    """The short form for CI: SHORT points x decisions (see the module's report)."""
    return run(netlist, cell, corner, folder, conf, SHORT["decisions_per_point"], SHORT["points"], seed,
               jobs, **kw)


def main(argv=None):
    import argparse
    from ..corners import corner as corner_of
    ap = argparse.ArgumentParser(description="comparator input-referred noise (ΔVin sweep + Gaussian CDF fit)")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", default="axeron_dbcomp")
    ap.add_argument("--corner", default="tt_27")
    ap.add_argument("--folder", required=True)
    ap.add_argument("--decisions", type=int, default=100)
    ap.add_argument("--points", type=int, default=9)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--sigma-guess-mv", type=float, default=4.0)
    ap.add_argument("--ts-ps", type=float, default=TS_PS)
    ap.add_argument("--groups", default=",".join(GROUPS), help="comma list of " + ",".join(GROUPS) + " or 'none'")
    ap.add_argument("--input-noise-mv", type=float, default=0.0)
    ap.add_argument("--center-mv", type=float, default=None)
    a = ap.parse_args(argv)
    groups = () if a.groups == "none" else tuple(g for g in a.groups.split(",") if g)
    r = run(Path(a.netlist), a.cell, corner_of(a.corner), Path(a.folder), BenchConf(), a.decisions, a.points,
            a.seed, a.jobs, sigma_guess_mv=a.sigma_guess_mv, ts_ps=a.ts_ps, groups=groups,
            input_noise_mv=a.input_noise_mv, center_mv=a.center_mv)
    print(json.dumps({k: r[k] for k in ("noise_mv", "noise_ci_mv", "mu_mv", "noise_se_mv", "runtime_s")
                      if k in r}, default=float))
    if "reset_noise" in r:
        rn = r["reset_noise"]
        print(f"reset noise on Di: measured {rn['measured_uv']:.1f} uV, sqrt(kT/Cp+ + kT/Cp-) "
              f"{rn['expected_uv']:.1f} uV (ratio {rn['ratio']:.3f}, {rn['samples']} samples)")
    if "injected" in r:
        print(f"injected {r['injected']['sigma_mv']:g} mV (read back {r['injected']['readback_mv']:.4f} mV): "
              f"fit {r['noise_mv']:.4f} mV, within {VALIDATION_TOL:.0%}: {r['injected']['fit_ok']}")


if __name__ == "__main__":
    main()
