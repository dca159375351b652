"""Monte Carlo bench of the comparator's RAW input-referred offset under local mismatch.

What is measured
----------------
For each Monte Carlo sample (one mismatch draw), the differential DC input x at which the
comparator's steady-state decision changes sign: INP = VCM + x/2, INN = VCM - x/2, and the
offset is the x where OUTP-OUTN turns from negative (x below the offset) to positive.
Sign: a positive offset means INP must sit above INN for OUTP to win (the comparator
favours OUTN). No trim, no calibration: this is the raw offset the trim bank must cover.

Mismatch (kit sections)
-----------------------
The combined library's `<section>_mm` sections (tt_mm, ss_mm, ff_mm) load the corner's own
process parameters (continuous/parameters_fet_<section>.spice) with MC_MM_SWITCH=1 and
MC_PR_SWITCH=0: the corner's global process plus local mismatch only. The `mc` section
loads the tt parameters whatever the corner (its global `*_mc` spread is zero in the
ngspice library: the `vary` lines are comments), so `mc` + `.param MC_MM_SWITCH=1` is tt
plus mismatch and cannot give ss or ff. This bench therefore uses `<section>_mm`.
The kit draws AGAUSS per device instance when the deck is parsed, inside the
sky130_fd_pr__nfet_01v8 / pfet_01v8 subcircuits (sigma ~ 1/sqrt(l.w.mult)); the extracted
netlist's devices are X instances of those subcircuits, so they draw mismatch too (each
extracted finger draws its own value; four fingers of w/4 give the same sigma as one
device of w). Draws are reproducible only with `.option seed=N` in the deck.

Seeds: sample i (0-based) of a run with base seed s uses `.option seed=sample_seed(s, i)`
= s * SEED_STRIDE + i + 1 (SEED_STRIDE = 100003; distinct bases never share a sample seed
for i < SEED_STRIDE). One ngspice process per sample (its own run folder).

One decision (reference points)
-------------------------------
A transient of OffsetConf.cycles clock cycles (BenchConf's clock: period 1/freq, edges
clk_edge_ps, CLK low for the first half of each period, rising at T/2 + (k-1)T, falling at
kT; loads cload_ff on OUTP/OUTN; max step tstep_ps) at a CONSTANT input x. The decision is
read in the LAST cycle N (cycle 1 starts from the DC operating point): dout = OUTP-OUTN at
t = N.T - read_before_fall_ns (default 1 ns before the clock's falling edge starts).
Decision +1 when dout >= VDD/2, -1 when dout <= -VDD/2; otherwise UNRESOLVED, which stops
the sample with status `unresolved` (never taken as a sign). The previous cycle's dout
(same reference, cycle N-1) and Di+ - Di- at the read time are logged for diagnosis.

Bisection (one ngspice process per sample)
------------------------------------------
A .control loop (state machine) `alter`s the DC values of VINP/VINN, runs `tran`, reads
the decision with `meas`, and echoes one `offset_eval` trace line per transient. It starts
from the bracket [-bracket_mv, +bracket_mv]; when both ends give the same decision it
widens the side beyond which the threshold lies by x2 (the old end becomes the other end),
at most widen_max times (else status `no_bracket`); a decision of +1 at -bracket and -1 at
+bracket is status `reversed`. Then it halves [lo, hi] (lo decides -1, hi decides +1)
until hi - lo <= resolution_mv; the offset is (lo + hi)/2, within resolution_mv/2 of the
threshold. AGAUSS is drawn once when the deck is parsed, so every `tran` of the loop sees
the same mismatch (checked: the same x twice gives the same dout and Di split; the
one-process offset is confirmed by another process at offset -+ 2 x resolution; two
processes of one seed give the same bracket, tests/test_offset.py).
Python re-checks the trace: every evaluated x <= lo decided -1, every x >= hi +1.
Checked while building it (tt_27, schematic): 2, 3 and 5 cycles per decision gave the same
offset (cycle 1, from the DC point, decides differently near the threshold, so it is never
read); a 5 ps step moved one sample's offset by 0.16 mV against 10 ps, 20 ps by 1.6 mV, so
BenchConf's 10 ps is kept; ramps up and down switched between the same two inputs (no
hysteresis from the previous decision).

Ramp cross-check (a separately written deck)
--------------------------------------------
One transient with the input stepped by step_mv every cycle (the new value set 5 ns into
the cycle's reset half, as bench.py) across [centre - window, centre + window] after
RAMP_SETTLE cycles at the first value; decisions read at k.T - read_before_fall_ns for every
cycle k. The offset is the midpoint between the last input deciding -1 and the first
deciding +1. It must agree with the bisection within 2 x resolution + one step.

Figures (run_mc): offset_mean_mv, offset_sigma_mv (sample standard deviation, ddof=1),
offset_worst_mv (largest |offset|, mV, >= 0) with offset_worst_signed_mv and its sample,
samples, seed, the per-sample lists, and a histogram PNG with the fitted Gaussian.
"""
import json
import math
import re
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import kit
from ..corners import Corner, corner as corner_by_name
from ..spice import SpiceError, first_error, run_deck, run_many
from .bench import BenchConf
from .generator import subckt_ports
from ..plots import save_png

SEED_STRIDE = 100003

# status codes written by the deck's state machine -> names
STATUS = {1: "ok", 2: "unresolved", 3: "no_bracket", 4: "reversed", 5: "eval_limit", 6: "sim_error"}


@dataclass
class OffsetConf:
    """Settings of the offset search (BenchConf gives the electrical conditions)."""
    bracket_mv: float = 40.0        # first bracket [-b, +b]
    widen_max: int = 4              # at most this many x2 widenings (40 mV -> 640 mV)
    resolution_mv: float = 0.1      # stop when hi - lo <= this
    cycles: int = 3                 # clock cycles per decision; the decision is cycle N's
    read_before_fall_ns: float = 1.0  # decision read this long before the clock falls
    tstep_ps: float = None          # max internal step; None: BenchConf.tstep_ps

    def __post_init__(self):
        if self.cycles < 2:
            raise ValueError(f"OffsetConf: cycles must be >= 2 (cycle 1 starts from the DC point), not {self.cycles}")
        if not self.resolution_mv > 0 or not self.bracket_mv > self.resolution_mv:
            raise ValueError("OffsetConf: need bracket_mv > resolution_mv > 0")
        if self.widen_max < 0:
            raise ValueError("OffsetConf: widen_max must be >= 0")

    def max_evals(self) -> int:
        """Upper bound on transients per sample: 2 ends, widenings, halvings."""
        width = 2 * self.bracket_mv * 2 ** self.widen_max
        return 2 + self.widen_max + math.ceil(math.log2(width / self.resolution_mv)) + 1


def sample_seed(base: int, i: int) -> int:
    """`.option seed` of sample i (0-based) of a run with base seed `base`."""
    if base < 0 or not 0 <= i < SEED_STRIDE:
        raise ValueError(f"need base >= 0 and 0 <= i < {SEED_STRIDE} (base {base}, i {i})")
    s = base * SEED_STRIDE + i + 1
    if s >= 2 ** 31:
        raise ValueError(f"seed {s} out of range: base seed {base} too large")
    return s


def _corner(c) -> Corner:
    return c if isinstance(c, Corner) else corner_by_name(str(c))


def lib_section(c: Corner, mismatch: bool = True) -> str:
    """Library section: the corner's `<section>_mm` (its process + local mismatch), or
    the plain section without mismatch (systematic offset only)."""
    return f"{c.section}_mm" if mismatch else c.section


def _ns(x: float) -> str:
    return f"{x:.10g}n"


def _step_ns(conf: BenchConf, oconf: OffsetConf) -> float:
    return (oconf.tstep_ps if oconf.tstep_ps is not None else conf.tstep_ps) / 1000.0


def _read_times(conf: BenchConf, oconf: OffsetConf):
    """(t_read, t_prev) in ns: cycle N's and cycle N-1's decision instants."""
    T, n = conf.period_ns, oconf.cycles
    if not 0 < oconf.read_before_fall_ns < T:
        raise ValueError(f"read_before_fall_ns must be in (0, T), not {oconf.read_before_fall_ns}")
    return n * T - oconf.read_before_fall_ns, (n - 1) * T - oconf.read_before_fall_ns


def _header(netlist, cell, c: Corner, conf: BenchConf, seed, mismatch, title, ports):
    T = conf.period_ns
    tr = conf.clk_edge_ps / 1000.0
    node = {"VDD": "vdd", "VSS": "vss", "CLK": "clk", "INP": "inp", "INN": "inn",
            "OUTP": "outp", "OUTN": "outn"}
    lines = [
        f"* {title}",
        f'.lib "{kit.spice_lib()}" {lib_section(c, mismatch)}',
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [
        f'.include "{Path(netlist).resolve()}"',
        f".temp {c.temp:g}",
        f"VDD vdd 0 {conf.vdd:g}",
        "VSS vss 0 0",
        # bench.py's clock: low (reset) for the first half period, rising at T/2; edges on round times
        f"VCLK clk 0 PULSE(0 {conf.vdd:g} {_ns(T/2)} {_ns(tr)} {_ns(tr)} {_ns(T/2 - tr)} {_ns(T)})",
    ]
    return lines, node


def _dut(cell, ports, node, conf: BenchConf):
    return [
        f"XDUT {conf.dut_pins(ports)} {cell}",
        f"CLP outp 0 {conf.cload_ff:g}f",
        f"CLN outn 0 {conf.cload_ff:g}f",
    ]


def _eval_lines(conf: BenchConf, oconf: OffsetConf):
    """Control lines: one transient at the current x (const vector), its decision into d
    (+1, -1, or 0 = unresolved) and one trace line. x, d, nev must already exist."""
    step = _step_ns(conf, oconf)
    t_read, t_prev = _read_times(conf, oconf)
    tstop = t_read + 0.1  # just past the read point: the last falling edge is not needed
    half = conf.vdd / 2
    return [
        f"  alter vinp dc = {conf.vcm:.9g} + x/2",
        f"  alter vinn dc = {conf.vcm:.9g} - x/2",
        f"  tran {_ns(step)} {_ns(tstop)} 0 {_ns(step)}",
        "  let dout = v(outp)-v(outn)",
        "  let ddi = v(xdut.dip)-v(xdut.din)",
        # decision: OUTP-OUTN 1 ns (read_before_fall_ns) before cycle N's clock falls
        f"  meas tran dd FIND dout AT={_ns(t_read)}",
        # the same reference point in cycle N-1 (diagnosis: settled from cycle to cycle?)
        f"  meas tran dp FIND dout AT={_ns(t_prev)}",
        # pre-amp output Di+ - Di- at the decision instant (diagnosis)
        f"  meas tran dq FIND ddi AT={_ns(t_read)}",
        "  let tend = time[length(time)-1]",
        "  let nev = nev + 1",
        "  let d = 0",
        f"  if dd ge {half:.9g}",
        "    let d = 1",
        "  end",
        f"  if dd le {-half:.9g}",
        "    let d = -1",
        "  end",
        f"  if tend lt {(tstop - 0.01) * 1e-9:.9g}",
        "    let d = 9",
        "  end",
        "  echo offset_eval $&nev $&x $&dd $&dp $&dq $&d",
        "  destroy all",
    ]


def bisect_deck(netlist, cell, corner, conf: BenchConf, oconf: OffsetConf, seed,
                mismatch: bool = True, ports=None) -> str:
    """ngspice deck: the whole bisection of one sample in one process (module docstring)."""
    c = _corner(corner)
    ports = ports or subckt_ports(netlist, cell)
    b = oconf.bracket_mv * 1e-3
    res = oconf.resolution_mv * 1e-3
    head, node = _header(netlist, cell, c, conf, seed, mismatch,
                         f"{cell} offset bisection, {c.name} ({lib_section(c, mismatch)}), seed {seed},"
                         f" bracket +-{oconf.bracket_mv:g} mV, resolution {oconf.resolution_mv:g} mV,"
                         f" {oconf.cycles} cycles per decision", ports)
    lines = head + [
        f"VINP inp 0 DC {conf.vcm:g}",
        f"VINN inn 0 DC {conf.vcm:g}",
    ] + _dut(cell, ports, node, conf) + [
        ".save v(outp) v(outn) v(xdut.dip) v(xdut.din)",
        ".control",
        # state (const-plot vectors, defined before the first tran so that they survive it)
        # stage 0: evaluate lo; 1: evaluate hi; 2: evaluate a widened end; 3: bisect; 4: done
        # status 0 running, 1 ok, 2 unresolved, 3 no bracket, 4 reversed, 5 eval limit, 6 sim error
        f"let lo = {-b:.9g}",
        f"let hi = {b:.9g}",
        "let dlo = 0",
        "let dhi = 0",
        "let x = lo",
        "let d = 0",
        "let stage = 0",
        "let status = 0",
        "let nev = 0",
        "let nwid = 0",
        "let side = 0",
        "let classify = 0",
        "while stage lt 4",
    ] + _eval_lines(conf, oconf) + [
        "  let classify = 0",
        "  if d eq 9",
        "    let status = 6",
        "    let stage = 4",
        "  end",
        "  if d eq 0",
        "    let status = 2",
        "    let stage = 4",
        "  end",
        "  if stage eq 3",
        "    if d eq 1",
        "      let hi = x",
        "    end",
        "    if d eq -1",
        "      let lo = x",
        "    end",
        "  end",
        "  if stage eq 2",
        "    if side lt 0",
        "      let dlo = d",
        "    else",
        "      let dhi = d",
        "    end",
        "    let classify = 1",
        "  end",
        "  if stage eq 1",
        "    let dhi = d",
        "    let classify = 1",
        "  end",
        "  if stage eq 0",
        "    let dlo = d",
        "    let x = hi",
        "    let stage = 1",
        "  end",
        "  if classify eq 1",
        "    if dlo eq -1 and dhi eq 1",
        "      let stage = 3",
        "    end",
        "    if dlo eq 1 and dhi eq -1",
        "      let status = 4",
        "      let stage = 4",
        "    end",
        "    if dlo eq dhi",
        f"      if nwid ge {oconf.widen_max}",
        "        let status = 3",
        "        let stage = 4",
        "      else",
        "        let nwid = nwid + 1",
        "        let stage = 2",
        "        if dlo eq 1",
        # threshold below lo: lo (decides +1) becomes hi, lo moves out x2
        "          let hi = lo",
        "          let dhi = 1",
        "          let lo = 2*lo",
        "          let x = lo",
        "          let side = -1",
        "        else",
        # threshold above hi: hi (decides -1) becomes lo, hi moves out x2
        "          let lo = hi",
        "          let dlo = -1",
        "          let hi = 2*hi",
        "          let x = hi",
        "          let side = 1",
        "        end",
        "      end",
        "    end",
        "  end",
        "  if stage eq 3",
        f"    if hi - lo le {res * (1 + 1e-9):.12g}",
        "      let status = 1",
        "      let stage = 4",
        "    else",
        "      let x = (lo + hi)/2",
        "    end",
        "  end",
        f"  if nev ge {oconf.max_evals()} and stage lt 4",
        "    let status = 5",
        "    let stage = 4",
        "  end",
        "end",
        "echo offset_status = $&status",
        "echo offset_evals = $&nev",
        "echo offset_widenings = $&nwid",
        "echo offset_lo = $&lo",
        "echo offset_hi = $&hi",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def points_deck(netlist, cell, corner, conf: BenchConf, oconf: OffsetConf, seed, xs_mv,
                mismatch: bool = True, ports=None) -> str:
    """ngspice deck: the decision at each x of xs_mv (mV), one transient each, in ONE
    process (the same evaluation block as the bisection)."""
    c = _corner(corner)
    ports = ports or subckt_ports(netlist, cell)
    head, node = _header(netlist, cell, c, conf, seed, mismatch,
                         f"{cell} offset decisions at fixed inputs, {c.name}, seed {seed}", ports)
    lines = head + [
        f"VINP inp 0 DC {conf.vcm:g}",
        f"VINN inn 0 DC {conf.vcm:g}",
    ] + _dut(cell, ports, node, conf) + [
        ".save v(outp) v(outn) v(xdut.dip) v(xdut.din)",
        ".control",
        "let x = 0",
        "let d = 0",
        "let nev = 0",
    ]
    for xm in xs_mv:
        lines += [f"let x = {xm * 1e-3:.12g}"] + _eval_lines(conf, oconf)
    lines += [f"echo offset_points = {len(xs_mv)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


_EVAL = re.compile(r"^offset_eval\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_trace(text: str):
    """The `offset_eval` lines of a log: [{n, x_mv, dout_v, dout_prev_v, ddi_v, d}].
    A field that is not a number (a failed meas echoes its name) is NaN."""
    def num(s):
        try:
            return float(s)
        except ValueError:
            return float("nan")
    out = []
    for line in text.splitlines():
        m = _EVAL.match(line.strip())
        if m:
            n, x, dd, dp, dq, d = (num(g) for g in m.groups())
            out.append({"n": int(n) if math.isfinite(n) else -1, "x_mv": x * 1e3, "dout_v": dd,
                        "dout_prev_v": dp, "ddi_v": dq, "d": int(d) if math.isfinite(d) else 0})
    return out


def decision(dout_v: float, vdd: float) -> int:
    """+1 / -1 when |OUTP-OUTN| >= VDD/2 with that sign, 0 (unresolved) otherwise."""
    if not math.isfinite(dout_v):
        return 0
    if dout_v >= vdd / 2:
        return 1
    if dout_v <= -vdd / 2:
        return -1
    return 0


def check_trace(trace, lo_mv: float, hi_mv: float, vdd: float):
    """Disagreements (text) between a finished bisection's bracket and its trace: each
    decision recomputed from dout must equal the deck's, every x <= lo must decide -1 and
    every x >= hi +1 (a non-monotonic or mis-read decision)."""
    bad = []
    tol = 1e-6  # mV: x and the bracket are echoed with 6 significant digits
    for e in trace:
        d = decision(e["dout_v"], vdd)
        if d != e["d"]:
            bad.append(f"eval {e['n']}: dout {e['dout_v']:+.4g} V is decision {d}, deck said {e['d']}")
        if e["x_mv"] <= lo_mv + tol * max(1, abs(lo_mv)) and d != -1:
            bad.append(f"eval {e['n']}: x {e['x_mv']:+.4f} mV <= lo {lo_mv:+.4f} mV decided {d}, not -1")
        if e["x_mv"] >= hi_mv - tol * max(1, abs(hi_mv)) and d != 1:
            bad.append(f"eval {e['n']}: x {e['x_mv']:+.4f} mV >= hi {hi_mv:+.4f} mV decided {d}, not +1")
    return bad


def bisect(netlist, cell, corner, folder, conf: BenchConf = BenchConf(), seed: int = None,
           oconf: OffsetConf = OffsetConf(), mismatch: bool = True) -> dict:
    """One sample's offset by bisection in ONE ngspice process (run folder `folder`).

    Returns status ('ok', 'unresolved', 'no_bracket', 'reversed', 'eval_limit',
    'sim_error', 'inconsistent'), offset_mv ((lo+hi)/2, NaN unless ok), lo_mv, hi_mv,
    evals (transients), widenings, unsettled (transients whose cycle N-1 decided otherwise
    than cycle N), seed, section, runtime_s (wall clock of the ngspice run), trace (list
    of evaluations, see parse_trace) and problems (text)."""
    c = _corner(corner)
    text = bisect_deck(netlist, cell, c, conf, oconf, seed, mismatch)
    t0 = time.monotonic()
    raw = run_deck(text, folder, "offset", expect=["offset_status", "offset_evals", "offset_lo",
                                                    "offset_hi", "offset_widenings"])
    runtime = time.monotonic() - t0
    log = (Path(folder) / "offset.log").read_text(errors="replace")
    trace = parse_trace(log)
    status = STATUS.get(int(raw["offset_status"]), f"code_{raw['offset_status']:g}")
    lo, hi = raw["offset_lo"] * 1e3, raw["offset_hi"] * 1e3
    problems = []
    if len(trace) != int(raw["offset_evals"]):
        problems.append(f"{len(trace)} trace lines for {int(raw['offset_evals'])} evaluations")
    if status == "ok":
        problems += check_trace(trace, lo, hi, conf.vdd)
        if hi - lo > oconf.resolution_mv * (1 + 1e-6):
            problems.append(f"bracket {hi - lo:.4g} mV wider than the resolution {oconf.resolution_mv:g} mV")
        if problems:
            status = "inconsistent"
    if status == "sim_error":
        problems.append(first_error(log) or "a transient stopped before its end")
    if status == "unresolved" and trace:
        e = trace[-1]
        problems.append(f"unresolved decision at x {e['x_mv']:+.4f} mV: |OUTP-OUTN| = {abs(e['dout_v']):.3g} V"
                        f" < VDD/2 = {conf.vdd / 2:g} V")
    # transients whose cycle N-1 decided otherwise than cycle N (not yet settled at N-1)
    unsettled = sum(1 for e in trace if decision(e["dout_prev_v"], conf.vdd) != e["d"])
    return {
        "status": status,
        "offset_mv": (lo + hi) / 2 if status == "ok" else float("nan"),
        "lo_mv": lo, "hi_mv": hi,
        "evals": int(raw["offset_evals"]), "widenings": int(raw["offset_widenings"]),
        "unsettled": unsettled,
        "seed": seed, "section": lib_section(c, mismatch), "corner": c.name,
        "runtime_s": runtime, "trace": trace, "problems": problems,
    }


def decide_points(netlist, cell, corner, folder, conf: BenchConf = BenchConf(), seed: int = None,
                  xs_mv=(0.0,), oconf: OffsetConf = OffsetConf(), mismatch: bool = True) -> list:
    """Decisions at the inputs xs_mv (mV), all in ONE ngspice process: the list of trace
    entries (x_mv, dout_v, dout_prev_v, ddi_v, d with d = +1/-1/0 unresolved)."""
    text = points_deck(netlist, cell, _corner(corner), conf, oconf, seed, list(xs_mv), mismatch)
    run_deck(text, folder, "points", expect=["offset_points"])
    trace = parse_trace((Path(folder) / "points.log").read_text(errors="replace"))
    if len(trace) != len(xs_mv):
        raise SpiceError(f"{folder}: {len(trace)} decisions for {len(xs_mv)} inputs")
    return trace


# ---------------------------------------------------------------- ramp cross-check
RAMP_SETTLE = 2   # cycles at the first input before the ramp starts
RAMP_SET_NS = 5.0  # the new input is applied 5 ns into the cycle's reset half (bench.py)


def ramp_inputs(centre_mv: float, window_mv: float, step_mv: float, direction: int = 1):
    """Input of each cycle (mV): RAMP_SETTLE cycles at the first value, then one step per
    cycle from centre - window to centre + window (reversed for direction -1)."""
    n = int(round(2 * window_mv / step_mv))
    xs = [centre_mv - window_mv + j * step_mv for j in range(n + 1)]
    if direction < 0:
        xs = xs[::-1]
    return [xs[0]] * RAMP_SETTLE + xs


def ramp_deck(netlist, cell, corner, conf: BenchConf, seed, xs_mv, mismatch: bool = True,
              read_before_fall_ns: float = 1.0, tstep_ps: float = None, ports=None) -> str:
    """ngspice deck of the slow ramp: cycle k (1-based) compares xs_mv[k-1]; the value is
    set by two PWL sources 5 ns into the cycle's reset half; dec_k = OUTP-OUTN at
    k.T - read_before_fall_ns."""
    c = _corner(corner)
    ports = ports or subckt_ports(netlist, cell)
    T = conf.period_ns
    n = len(xs_mv)
    head, node = _header(netlist, cell, c, conf, seed, mismatch,
                         f"{cell} offset ramp, {c.name}, seed {seed}, {n} cycles", ports)
    vp = lambda xm: conf.vcm + xm * 1e-3 / 2
    vn = lambda xm: conf.vcm - xm * 1e-3 / 2
    pp, pn = [(0.0, vp(xs_mv[0]))], [(0.0, vn(xs_mv[0]))]
    for k in range(2, n + 1):
        t0 = (k - 1) * T + RAMP_SET_NS
        pp += [(t0, pp[-1][1]), (t0 + 0.1, vp(xs_mv[k - 1]))]
        pn += [(t0, pn[-1][1]), (t0 + 0.1, vn(xs_mv[k - 1]))]
    pwl = lambda pts: " ".join(f"{t:.4f}n {v:.9f}" for t, v in pts)
    step = (tstep_ps if tstep_ps is not None else conf.tstep_ps) / 1000.0
    tstop = n * T - read_before_fall_ns + 0.1
    lines = head + [
        f"VINP inp 0 PWL({pwl(pp)})",
        f"VINN inn 0 PWL({pwl(pn)})",
    ] + _dut(cell, ports, node, conf) + [
        ".save v(outp) v(outn) v(inp) v(inn)",
        ".control",
        f"tran {_ns(step)} {_ns(tstop)} 0 {_ns(step)}",
        "let dout = v(outp)-v(outn)",
        "let din = v(inp)-v(inn)",
    ]
    for k in range(1, n + 1):
        # cycle k's decision: 1 ns before its falling edge; and the input actually applied
        lines += [f"meas tran rdec_{k} FIND dout AT={_ns(k * T - read_before_fall_ns)}",
                  f"meas tran rin_{k} FIND din AT={_ns(k * T - read_before_fall_ns)}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_offset(xs_mv, decs_v, vdd: float, skip: int = RAMP_SETTLE):
    """Offset (mV) from a ramp's per-cycle inputs and decisions, cycles after `skip`:
    the midpoint between the last input deciding -1 and the first deciding +1 of the
    first sign change. Returns (offset_mv or NaN, number of sign changes, unresolved count)."""
    pairs = [(x, decision(d, vdd)) for x, d in zip(xs_mv[skip:], decs_v[skip:])]
    unresolved = sum(1 for _, d in pairs if d == 0)
    res = [(x, d) for x, d in pairs if d != 0]
    changes = [(a, b) for a, b in zip(res, res[1:]) if a[1] != b[1]]
    if not changes:
        return float("nan"), 0, unresolved
    a, b = changes[0]
    lo = a[0] if a[1] < 0 else b[0]
    hi = b[0] if b[1] > 0 else a[0]
    return (lo + hi) / 2, len(changes), unresolved


def ramp(netlist, cell, corner, folder, conf: BenchConf = BenchConf(), seed: int = None,
         centre_mv: float = 0.0, window_mv: float = 1.0, step_mv: float = 0.1, direction: int = 1,
         mismatch: bool = True, oconf: OffsetConf = OffsetConf()) -> dict:
    """The slow-ramp offset of one sample (one ngspice run in `folder`)."""
    xs = ramp_inputs(centre_mv, window_mv, step_mv, direction)
    n = len(xs)
    text = ramp_deck(netlist, cell, corner, conf, seed, xs, mismatch,
                     oconf.read_before_fall_ns, oconf.tstep_ps)
    t0 = time.monotonic()
    names = [f"rdec_{k}" for k in range(1, n + 1)] + [f"rin_{k}" for k in range(1, n + 1)]
    raw = run_deck(text, folder, "ramp", expect=names)
    runtime = time.monotonic() - t0
    decs = [raw[f"rdec_{k}"] for k in range(1, n + 1)]
    applied = [raw[f"rin_{k}"] * 1e3 for k in range(1, n + 1)]
    # the input the deck applied must be the one intended (PWL timing and sign)
    off = max(abs(a - b) for a, b in zip(applied, xs))
    if off > 1e-3:
        raise SpiceError(f"{folder}: the ramp applied an input {off:.3g} mV off the intended one")
    est, changes, unresolved = ramp_offset(xs, decs, conf.vdd)
    return {"offset_mv": est, "sign_changes": changes, "unresolved": unresolved,
            "inputs_mv": xs, "decs_v": decs, "step_mv": step_mv, "runtime_s": runtime}


def ramp_agrees(bisect_mv: float, ramp_mv: float, resolution_mv: float, step_mv: float) -> bool:
    """True when the two offsets differ by at most 2 x resolution + one ramp step."""
    return (math.isfinite(bisect_mv) and math.isfinite(ramp_mv)
            and abs(bisect_mv - ramp_mv) <= 2 * resolution_mv + step_mv + 1e-9)


def ramp_check(netlist, cell, corner, folder, conf: BenchConf = BenchConf(), seed: int = None,
               oconf: OffsetConf = OffsetConf(), window_mv: float = 1.0, step_mv: float = 0.1,
               mismatch: bool = True, bisected: dict = None) -> dict:
    """Bisection (or `bisected`, a finished bisect() result) and the slow ramp of the same
    sample: offset_bisect_mv, offset_ramp_mv, diff_mv, tol_mv, agree, and both results."""
    folder = Path(folder)
    b = bisected or bisect(netlist, cell, corner, folder / "bisect", conf, seed, oconf, mismatch)
    if b["status"] != "ok":
        raise SpiceError(f"bisection of seed {seed} ended '{b['status']}': {'; '.join(b['problems'])}")
    r = ramp(netlist, cell, corner, folder / "ramp", conf, seed, b["offset_mv"], window_mv, step_mv,
             1, mismatch, oconf)
    tol = 2 * oconf.resolution_mv + step_mv
    return {"offset_bisect_mv": b["offset_mv"], "offset_ramp_mv": r["offset_mv"],
            "diff_mv": r["offset_mv"] - b["offset_mv"], "tol_mv": tol,
            "agree": ramp_agrees(b["offset_mv"], r["offset_mv"], oconf.resolution_mv, step_mv),
            "bisect": b, "ramp": r}


# ---------------------------------------------------------------- statistics and MC
def offset_stats(offsets_mv) -> dict:
    """mean, sample standard deviation (ddof=1) and the largest |offset| of a list (mV):
    offset_mean_mv, offset_sigma_mv, offset_worst_mv (>= 0), offset_worst_signed_mv,
    offset_worst_index (position in the list)."""
    xs = [float(x) for x in offsets_mv]
    if len(xs) < 2 or not all(math.isfinite(x) for x in xs):
        raise ValueError(f"offset_stats needs >= 2 finite offsets, got {xs}")
    n = len(xs)
    mean = sum(xs) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in xs) / (n - 1))
    i = max(range(n), key=lambda k: abs(xs[k]))
    return {"offset_mean_mv": mean, "offset_sigma_mv": sigma, "offset_worst_mv": abs(xs[i]),
            "offset_worst_signed_mv": xs[i], "offset_worst_index": i}


def _sample(netlist, cell, c, folder, conf, seed, oconf, mismatch, tag, progress):
    """One Monte Carlo sample (a run_many job) with its progress line."""
    r = bisect(netlist, cell, c, folder, conf, seed, oconf, mismatch)
    progress(f"  {tag} seed {seed}: {r['status']} {r['offset_mv']:+.3f} mV"
             f" ({r['evals']} transients, {r['runtime_s']:.1f} s)")
    return r


def run_mc(netlist, cell, corner, folder, conf: BenchConf = BenchConf(), samples: int = 40,
           seed: int = 1, jobs: int = None, progress=print, oconf: OffsetConf = OffsetConf(),
           png: bool = True) -> dict:
    """Monte Carlo of the raw offset: `samples` bisections (sample i with
    .option seed=sample_seed(seed, i)), in parallel through axeron.spice.run_many (at most
    `jobs` at once; None: AXERON_JOBS or one per core), each in folder/sNNN.

    Returns: corner, section, cell, netlist, samples, seed, seeds, resolution_mv,
    offsets_mv (per sample, NaN where failed), statuses, evals, widenings, unsettled,
    runtime_s (per sample, s),
    runtime_mean_s, failures ([{sample, seed, status, problems}]), samples_ok, and the
    figures offset_mean_mv, offset_sigma_mv, offset_worst_mv, offset_worst_signed_mv,
    offset_worst_sample (NaN / None when any sample failed: a failure is reported, never
    averaged away; offset_stats_ok_only then holds the statistics of the others),
    histogram (PNG path). Also written to folder/offset_mc.json."""
    c = _corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    seeds = [sample_seed(seed, i) for i in range(samples)]
    progress(f"offset MC: {samples} samples, base seed {seed}, {c.name} ({lib_section(c)}), {cell},"
             f" bracket +-{oconf.bracket_mv:g} mV, resolution {oconf.resolution_mv:g} mV")
    t0 = time.monotonic()
    job_list = [(f"s{i:03d}", _sample, netlist, cell, c, folder / f"s{i:03d}", conf, s, oconf, True,
                 f"s{i:03d}", progress) for i, s in enumerate(seeds)]
    # _sample prints each finished sample; run_many's own lines only for a failed run
    res = run_many(job_list, workers=jobs, progress=lambda line: progress(line) if "FAILED" in line else None)
    per = [res[f"s{i:03d}"] for i in range(samples)]
    offsets = [p["offset_mv"] for p in per]
    failures = [{"sample": i, "seed": p["seed"], "status": p["status"], "problems": p["problems"]}
                for i, p in enumerate(per) if p["status"] != "ok"]
    ok = [x for x, p in zip(offsets, per) if p["status"] == "ok"]
    out = {
        "corner": c.name, "section": lib_section(c), "cell": cell, "netlist": str(netlist),
        "samples": samples, "seed": seed, "seeds": seeds, "resolution_mv": oconf.resolution_mv,
        "offsets_mv": offsets, "statuses": [p["status"] for p in per],
        "evals": [p["evals"] for p in per], "widenings": [p["widenings"] for p in per],
        "unsettled": [p["unsettled"] for p in per],
        "runtime_s": [p["runtime_s"] for p in per],
        "runtime_mean_s": sum(p["runtime_s"] for p in per) / samples,
        "wall_s": time.monotonic() - t0,
        "failures": failures, "samples_ok": len(ok), "oconf": asdict(oconf),
    }
    if not failures:
        st = offset_stats(offsets)
        out.update({k: v for k, v in st.items() if k != "offset_worst_index"})
        out["offset_worst_sample"] = st["offset_worst_index"]
    else:
        out.update({"offset_mean_mv": float("nan"), "offset_sigma_mv": float("nan"),
                    "offset_worst_mv": float("nan"), "offset_worst_signed_mv": float("nan"),
                    "offset_worst_sample": None,
                    "offset_stats_ok_only": offset_stats(ok) if len(ok) >= 2 else None})
        progress(f"offset MC: {len(failures)} of {samples} samples FAILED: "
                 + "; ".join(f"s{f['sample']:03d} {f['status']}" for f in failures[:5]))
    if png and not failures:
        out["histogram"] = str(plot_histogram(out, folder / "offset_hist.png",
                                              f"{cell} raw offset, {c.name}"))
    (folder / "offset_mc.json").write_text(json.dumps(out, indent=1, default=str))
    if not failures:
        progress(f"offset MC {c.name}: mean {out['offset_mean_mv']:+.2f} mV, sigma {out['offset_sigma_mv']:.2f} mV,"
                 f" worst {out['offset_worst_signed_mv']:+.2f} mV (sample {out['offset_worst_sample']}),"
                 f" {out['runtime_mean_s']:.1f} s per sample")
    return out


def plot_histogram(result: dict, png, title: str) -> Path:
    """Histogram of result['offsets_mv'] with the Gaussian of the sample mean and sigma
    (scaled to counts) and the worst |offset| marked."""
    from ..plots import subplots
    import numpy as np
    xs = np.array(result["offsets_mv"], dtype=float)
    mu, sg = result["offset_mean_mv"], result["offset_sigma_mv"]
    fig, ax = subplots(figsize=(7, 4.2))
    nb = max(6, int(round(math.sqrt(len(xs)))) + 2)
    counts, edges, _ = ax.hist(xs, bins=nb, color="C0", alpha=0.7, edgecolor="k",
                               label=f"{len(xs)} samples (seed {result['seed']})")
    bw = edges[1] - edges[0]
    g = np.linspace(min(edges[0], mu - 4 * sg), max(edges[-1], mu + 4 * sg), 300)
    ax.plot(g, len(xs) * bw * np.exp(-0.5 * ((g - mu) / sg) ** 2) / (sg * math.sqrt(2 * math.pi)),
            color="C3", label=f"Gaussian: mean {mu:+.2f} mV, sigma {sg:.2f} mV")
    w = result["offset_worst_signed_mv"]
    k = result["offset_worst_sample"]
    ax.axvline(w, color="k", ls="--", lw=1)
    ax.set_ylim(0, max(counts) * 1.45)  # room for the legend and the label
    ax.annotate(f"worst {w:+.1f} mV\n(sample {k}, seed {result['seeds'][k]})", xy=(w, max(counts) * 1.12),
                xytext=(5 if w < mu else -5, 0), textcoords="offset points",
                ha="left" if w < mu else "right", va="center", fontsize=8,
                bbox=dict(boxstyle="round", fc="white", ec="0.6"))
    ax.set_xlabel("raw input-referred offset (mV), INP-INN at the decision threshold")
    ax.set_ylabel("samples")
    ax.set_title(title)
    ax.legend(fontsize=8, loc="upper left")
    ax.grid(alpha=0.3)
    return save_png(fig, png, dpi=90)
