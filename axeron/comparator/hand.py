"""Hand analysis of the dynamic-bias comparator, as code, recomputed for SKY130 parasitics.

The brief: "pre-amp gain 2.Ctail/Cp, and energy 2.Cp.VDD^2 - VDD.Cp.(VD1+VD2), both
recomputed for SKY130 parasitics ... Prove the energy formula by comparing it with the
integrated supply charge, using VD1 and VD2 read from the same transient." Every number
below is parsed from an ngspice log (named scalars, axeron.spice.run_deck) or, for the
mismatch constants, read from the kit's model files; no result is typed in (the
constants below are choices: thresholds, tolerances, gamma).

What is measured, and where each reference point is:

1. Capacitances (`op_caps`, one ngspice run per corner, deck `op_deck`).
   a. Comparison-start operating point: CLK = VDD, INP = INN = VCM, and bench sources
      hold Di+ (xdut.dip) and Di- (xdut.din) at VDD and VCAP (xdut.vcap) at 0 V. That is
      the circuit at the instant the clock rises: the precharge PMOS have just left Di at
      VDD, M3B has emptied Ctail during reset, M3A joins CS to the empty Ctail, the latch
      tail is on (a 0 V source holds ln = lp: the latch's balanced point, from which it
      regenerates). It is where the pre-amp starts to integrate, so its Cp is the one
      that sets the gain gm.t/Cp and the charge the formula counts. Each connected device's
      capacitance is read from the kit's BSIM4 instance inside the sky130_fd_pr__
      subcircuit (`@m.xdut.<inst>.msky130_fd_pr__nfet_01v8[...]`). In ngspice's BSIM4
      cgg/cdd/css are the intrinsic (charge model) terms only; overlaps (cgdo, cgso,
      cgbo) and junctions (capbd, capbs) are separate vectors. A terminal's capacitance
      to AC ground is therefore
          gate:   cgg + cgdo + cgso + cgbo
          drain:  cdd + cgdo + capbd
          source: css + cgso + capbs
      (intrinsic and overlap terms swapped for a device in reversed mode, vds < 0, as
      half of Magic's extracted fingers are: see terminal_cap) and a node's C is the sum over the device terminals on it (`node_caps`). Ctail is
      the MIM's own value (`@c.xdut.<inst>.c1[capacitance]`, cap_mim_m3_1 w x l) plus the
      device terminals on VCAP; CS (joined to VCAP through M3A during comparison) is
      reported apart (c_cs_ff).
      The same run repeats the operating point with Di+ and Di- held at OP_LEVELS (VDD
      down to 0 V) to give Cp(V) (the MOS capacitor leaves inversion below its Vth), and
      closes with an AC check at VDD: a 1 V AC on the holding source of one Di node at
      AC_CHECK_HZ, C = -Im(I)/(2.pi.f), with every other node free to move (cp_ac_ff): an
      independent reading of the same node capacitance (it also contains the extracted
      wiring C when the netlist is the extracted one).
   b. Extracted netlist: the op above on the extracted netlist gives the device part;
      `with_extracted` adds signoff.net_caps(pex)[net] (every extracted capacitor that
      touches the net) for dip, din, vcap, cs, ln and lp. The trim plates are code pins
      (driven): Di's extracted coupling to them is part of Di's C like any other.
   c. From the transient (below): Cp_charge = charge drawn through the precharge devices
      per cycle / (VDD-VD1 + VDD-VD2). Printed for comparison ONLY: the formula is
      proven with the Cp of (a) or (a)+(b), never with Cp_charge (that would be circular).
2. Gain (`split_bench`): formula 2.Ctail/Cp; measured `gain_decision` =
   [dDi(+) - dDi(-)]/(2.vin), dDi = v(dip)-v(din) at the decision instant, the mean
   over the steady-state cycles of each input sign (the difference of the two signs
   removes any systematic Di split, e.g. kickback). Decision instant: the first time after
   the clock edge that |v(ln) - v(lp)| exceeds DECISION_SPLIT_V = 50 mV. Until then the
   latch nodes still follow Di; past it the cross-coupled pair regenerates on its own
   (design-facts.md: the latch commits ~100 ps after the edge at gain ~1.3, the 50 mV
   split comes at ~330 ps at gain ~3.4), so later Di development no longer changes the
   decision. t_int = decision instant - CLK rising through VDD/2.
3. Energy formula proof (`split_bench`, deck `split_deck`): `split_precharge_supply`
   moves the source of the precharge PMOS (pfet, gate CLK, one channel terminal on dip
   or din, the other on VDD; bulk stays on VDD) to a new port VDDP appended to the
   subcircuit's ports; the bench drives VDDP at VDD. Stimulus as bench.py: +-vin
   alternating per cycle (sign +1 first), input changed 5 ns into each reset half, CLK
   low for the first half of each period, edges starting on round times, N cycles.
   E_measured = VDD x charge from VDDP over the whole cycles 2..N (window [T, N.T]) /
   (N-1). That window holds the reset halves of cycles 2..N, which restore the
   discharges of comparisons 1..N-1, so VD1 and VD2 are read at the end of comparisons
   1..N-1 (t_f(k) - 0.1 ns, bench.py's point) and averaged; Cp from 1a (1a+1b when
   extracted). The formula's Cp (cp_formula_ff) leaves out c_ret_ff, the Di C whose
   charge the latch itself returns in reset: the latch input devices' gate C (their
   channel, at ~0 V when the latch has decided, rises to VDD - Vth in reset with xn/xp,
   further than Di rises, so the gate gives up its inversion charge to Di instead of
   drawing it from the precharge) and, extracted, Di's coupling to the latch nets
   (LATCH_RET_NETS). Measured (v4, 4 cycles, schematic tt / ss -40 C): with the whole Cp
   the formula over-predicted by +14 / +18 % (+22 % extracted at ss -40 C), and with all
   trim bits on (plates grounded, no floating plate left) by +19 / +24 %: the excess is
   a charge (~3 fC a cycle), not a fraction of the bank, and it matches the latch input
   gates' inversion charge (1.0 x 0.3 um: Cox.W.L.(VDi - Vth) ~ 2.5 fC a side).
   E_formula = 2.Cp.VDD^2 - VDD.Cp.(VD1+VD2);
   energy_formula_err = (E_formula - E_measured)/E_measured; gate `formula_agrees`.
   The same run also gives VDD x charge from VDD (latch, inverters, clock inverter) and
   the clock pin's VDD x charge in (bench.py's definition), so the hand total is
   E_formula + e_vdd_rest + e_clk against the 150 fJ row.
4. Offset (`offset_budget`): sigma(dVth) of each matched pair from the kit's mismatch
   model: the delvto expression of the sky130_fd_pr__nfet_01v8 / pfet_01v8 subcircuits
   in libs.tech/combined/continuous/models_fet.spice with sw_mm_vth0_* of
   continuous/models_global.spice (3.356e-3 V.um nfet, 5.856e-3 V.um pfet in this kit),
   evaluated per device (the nfet multiplies the Pelgrom term by W/L-dependent factors,
   so there is no single Avt: `kit_sigma_vth` evaluates the kit's own expression);
   `mismatch_mc` checks it with a fixed-seed Monte Carlo of single devices in the
   `<section>_mm` library (delvto of each instance read back). Referred to the input:
   input pair G = 1; latch pairs (M6/M7, M9/M10, M11/M12) G = gain_decision; the
   precharge pair's Vth mismatch injects a charge mismatch Cox.W.L.dVth/2 onto Di at
   turn-off (Di split Cox.W.L.dVth/(2.Cp), then / gain_decision); the MOS capacitors'
   Vth mismatch shifts their C(V): dC = |dC/dV|.dVth, a Di split dV_dec.dC/Cp at the
   decision (dV_dec = VDD - Di common mode at the decision instant), then / gain_decision.
   sigma_in = sqrt(sum (sigma_k.to_di_k/G_k)^2).
5. Noise (`noise_budget`): kT/C of the Di nodes, sqrt(2kT/Cp) differential, / G; the input
   pair's channel noise integrated over the comparison. A dynamic integrator with
   time-varying gm builds signal G = int(gm dt)/Cp and, from white drain noise
   S = 4kT.gamma.gm per device (single-sided), a differential output variance
   4kT.gamma.int(gm dt)/Cp^2; input-referred v_n^2 = 4kT.gamma/(G.Cp) with the measured
   G (used: it needs no assumption on gm(t)). The textbook form with gm at the op,
   per device (4kT.gamma/gm)/(2.t_int), both devices: 4kT.gamma/(gm.t_int), is printed
   beside it (it assumes gm stays at its start value, so it is optimistic).
   gamma = GAMMA = 1 (short-channel excess noise; 2/3 long-channel would give 18 % less).
   The latch's share is not estimated (its devices at the comparison-start op say
   nothing about its noise while it decides): the noise bench measures it. Printed
   beside the noise bench later.
6. `limits`: for each binding row of the brief, whether the hand numbers say the limit
   can hold on SKY130 at 1.8 V and at what cost. Noise by the brief's method: each
   source sized at the comparison-start gm and kept for the whole integration t_int,
   sqrt(4kT.gamma.gm0.t_int)/(G.Cp) for the pair (it falls as 1/sqrt(pre-amp energy)),
   held against PREAMP_NOISE_SHARE of the row. Energy: the latch, clocks, inverters and
   clock pin as measured plus the pre-amp scaled to what that noise share needs; where it
   exceeds the row, a revision is proposed (needed x 1.2, at most x2 the brief). No limit
   is changed here: spec.yaml carries a revision with its reason.
7. `ctail_faults`: the energy faults planted in the generator (ENERGY_FAULTS), predicted
   and run. Hand prediction with the nominal run's rest (e_vdd_rest + e_clk) plus the
   pre-amp:
   - ctail_open: VCAP keeps only its parasitic C_par (the device terminals on VCAP);
     the charge Di gives up is C_par.Vq instead of Ctail.Vq, Vq the quench voltage
     measured on VCAP at the end of the nominal comparison, so E_pre = VDD.C_par.Vq:
     energy FALLS (and the gain with it: delay, decisions).
   - ctail_short: VCAP is VSS, the pair never quenches and Di discharges to 0:
     E_pre = 2.Cp.VDD^2 (the formula with VD1 = VD2 = 0; the charge through Cp(V) from 0
     to VDD is printed beside it).
   - ckn_gate_vdd: MCKN's gate on VDD (a net short): in reset MCKP and MCKN both conduct;
     E = the nominal pre-amp + VDD.I_static.(T/2 - edge), I_static from a DC operating
     point of the fault netlist with CLK low.
   The brief's planted fault "Ctail disconnected, so energy rises past its limit ...
   or picks another fault that does": Ctail disconnected (ctail_open) lowers the energy
   and is caught by the gates that see its lost gain. Up to v6 (Ctail ~3 x Cp, Di left
   near 1.2 V) ctail_short rose past the 150 fJ row; from v7 (Ctail ~9 x Cp, Di already
   near 0.4 V at the end of a comparison, the row revised to 300 fJ) it adds only the
   last ~0.4 V of Di's swing and stays under the row, so the hand analysis picks
   ckn_gate_vdd (`confirmed_by`: predicted and measured past the row). All three run in
   bench.run (energy, delay, decisions; when a fault leaves a delay unmeasured, the same
   run's energy lines are read from its log); the two Ctail faults also in the
   split-supply bench (the pre-amp's own energy, e_pre_fj; SPLIT_FAULTS).
   The MIM's floating top plate in ctail_open makes ngspice's DC operating point
   singular ("singular matrix: check node xdut.ctail_float"); ngspice then takes its
   transient operating point and the run completes with every figure printed.
"""
import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..corners import Corner, corner as corner_by_name, corner_set
from ..spice import SpiceError, logical_lines, parse_log, run_deck, run_many, subckt_body
from . import bench as main_bench
from .bench import BenchConf
from .generator import CELL, CompParams, dut_nodes, subckt_ports, write_netlist
from ..plots import save_png

K_B = 1.380649e-23          # J/K
GAMMA = 1.0                 # channel-noise factor (see the docstring, part 5)
DECISION_SPLIT_V = 0.05     # |v(ln)-v(lp)| that defines the decision instant (part 2)
END_BEFORE_FALL_NS = 0.1    # VD1/VD2 and Vq read t_f(k) - 0.1 ns (bench.py's point)
OP_LEVELS = (1.8, 1.5, 1.2, 0.9, 0.6, 0.3, 0.0)  # Di levels of the Cp(V) curve (V); the first is VDD
AC_CHECK_HZ = 1e8           # AC check of the Di node capacitance
# energy-formula gate: |E_formula - E_measured|/E_measured <= FORMULA_TOL. Measured with
# this module (4 cycles, Cp of part 1a / 1a+1b) at tt/ss/ff x -40/27/125 C: schematic
# -4.3 to -6.7 %, extracted -9.6 to -13.4 %, always an under-prediction. Most of it is
# the clock's full swing through the precharge PMOS' gate overlap (e_feedthrough_fj:
# adding it leaves -2.7 to -5.6 % on the schematic); the extracted view adds Di's wiring
# couplings to CLK, CS and the latch (design-facts.md: 2-11 % from leakage, clock
# feedthrough and kickback). 20 % holds the worst measured corner with 6.6 points of
# margin, while a factor of 2 in the formula (+100 %, or -50 % for a halved one) fails.
FORMULA_TOL = 0.20
MC_SAMPLES = 60            # instances per size in mismatch_mc (tests, --mc)
# kit mismatch expression vs a fixed-seed Monte Carlo of MC_SAMPLES devices: the sampling
# error of a standard deviation is 1/sqrt(2(n-1)), 9 % at n = 60; 35 % is ~4 of those, and
# a factor of 2 (+100 % / -50 %) fails
MC_TOL = 0.35
LIMIT_FJ = 150.0            # the brief's energy row (ctail_faults' default)
# noise row's share for the pre-amp by the brief's method (limits): measured on v6 the
# bench's noise was ~1.4 x this hand form's pre-amp figure; 0.7 of the row leaves
# sqrt(1 - 0.7^2) = 0.71 of it (rss) for the latch and that excess
PREAMP_NOISE_SHARE = 0.7
ENERGY_MARGIN = 0.2         # a proposed energy limit: needed x (1 + margin), rounded up to 10 fJ
REVISION_MAX = 2.0          # brief: a limit is revised by a factor of 2 at most
BRIEF_ROWS = {"noise_mv": 1.0, "energy_fj": 150.0, "delay_ns": 2.0, "trim_range_mv": 30.0,
              "residual_offset_mv": 1.0, "area_um2": 800.0}
DI = ("dip", "din")
NODES = ("dip", "din", "vcap", "cs", "ln", "lp")   # nets whose device C is read
MOS_Q = ("cgg", "cdd", "css", "cgdo", "cgso", "cgbo", "capbd", "capbs", "gm", "vth", "id", "vds")
NFET, PFET, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"
PORT_NODE = {"VDD": "vdd", "VSS": "vss", "CLK": "clk", "INP": "inp", "INN": "inn",
             "OUTP": "outp", "OUTN": "outn", "VDDP": "vddp"}


class HandError(RuntimeError):
    pass


# ------------------------------------------------------------------ netlist parsing
@dataclass
class Device:
    """One kit device instance of the cell's subcircuit."""
    name: str            # instance name as written (xM1, X4)
    model: str           # kit subcircuit
    nets: dict           # terminal -> net, lower case (d g s b; MIM: p n)
    params: dict = field(default_factory=dict)

    @property
    def kind(self) -> str:
        return {NFET: "nfet", PFET: "pfet", MIM: "mim"}.get(self.model.lower(), "other")

    def num(self, key, default=1.0) -> float:
        try:
            return float(self.params.get(key, default))
        except ValueError:
            raise HandError(f"device {self.name}: parameter {key}={self.params[key]!r} is not a number")

    def vector(self, q: str) -> str:
        """ngspice vector of quantity q of this device inside XDUT."""
        if self.kind == "mim":
            return f"@c.xdut.{self.name.lower()}.c1[capacitance]"
        return f"@m.xdut.{self.name.lower()}.m{self.model.lower()}[{q}]"

    def terminals_on(self, net: str):
        return [t for t, n in self.nets.items() if n == net]


_PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")
_FIRST_PARAM = re.compile(r"\s\w+\s*=")


def subckt_devices(netlist: Path, cell: str = CELL):
    """Kit devices (x instances of nfet_01v8, pfet_01v8, cap_mim_m3_1) of `.subckt cell`,
    continuation lines joined; works on the Hdl21 netlist and on Magic's extraction."""
    out = []
    try:
        body = subckt_body(netlist, cell)
    except SpiceError as e:
        raise HandError(str(e)) from None
    for line in body:
        if line.split()[0][0].lower() != "x":
            continue
        m = _FIRST_PARAM.search(line)
        pos = (line[:m.start()] if m else line).split()
        params = {k.lower(): v.strip("'\"{}") for k, v in _PARAM.findall(line[m.start():])} if m else {}
        model = pos[-1]
        terms = pos[1:-1]
        if model.lower() in (NFET, PFET):
            names = ("d", "g", "s", "b")
        elif model.lower() == MIM:
            names = ("p", "n")
        else:
            continue
        if len(terms) != len(names):
            raise HandError(f"{netlist}: device {pos[0]} has {len(terms)} terminals, expected {len(names)}")
        out.append(Device(pos[0], model, {k: v.lower() for k, v in zip(names, terms)}, params))
    return out


# roles of the matched pairs: role -> what it is (sides found by classify)
PAIR_ROLES = {
    "input_pair": "input pair M1/M2 (gates INP/INN)",
    "latch_in": "latch inputs M6/M7 (gates Di+/Di-)",
    "latch_xn": "cross-coupled NMOS M9/M10",
    "latch_xp": "cross-coupled PMOS M11/M12",
    "precharge": "precharge PMOS M4/M5 (gate CLK)",
    "mos_cap": "MOS capacitors MCP/MCN on Di",
}


def classify(devs) -> dict:
    """{role: {side_net: [Device, ...]}} by connectivity (names differ between views).
    Sides: the Di net (input pair, precharge, MOS cap, latch inputs) or ln/lp (latch)."""
    roles = {r: {} for r in PAIR_ROLES}
    roles["ctail"] = {}
    roles["trim_cap"] = {}
    for d in devs:
        n = d.nets
        ch = {n.get("d"), n.get("s")}
        side, role = None, None
        if d.kind == "nfet" and n["g"] in ("inp", "inn"):
            role, side = "input_pair", next((x for x in DI if x in ch), n["g"])
        elif d.kind == "pfet" and n["g"] == "clk" and "vdd" in ch and ch & set(DI):
            role, side = "precharge", (ch & set(DI)).pop()
        elif d.kind == "nfet" and n["g"] in DI and n["d"] == n["s"] == n["b"] == "vss":
            role, side = "mos_cap", n["g"]
        elif d.kind == "nfet" and n["g"] in DI and n["d"] == n["s"]:
            role, side = "trim_cap", n["g"]        # trim bank capacitor: S/D on its code pin (the plate)
        elif d.kind == "nfet" and n["g"] in DI:
            role, side = "latch_in", n["g"]
        elif d.kind in ("nfet", "pfet") and n["g"] in ("ln", "lp") and ch & {"ln", "lp"}:
            role, side = ("latch_xn" if d.kind == "nfet" else "latch_xp"), (ch & {"ln", "lp"}).pop()
        elif d.kind == "mim":
            role, side = "ctail", n["p"]
        if role:
            roles[role].setdefault(side, []).append(d)
    return roles


# ------------------------------------------------------------------ split-supply transform
def split_precharge_supply(netlist_path: Path, cell: str, dest: Path) -> dict:
    """Write a copy of `netlist_path` to `dest` in which the precharge PMOS (pfet, gate
    CLK, one channel terminal on dip or din and the other on VDD) take that VDD terminal
    from a new port VDDP, appended to `.subckt cell`'s ports. Bulk stays on VDD. Works on
    the Hdl21 schematic (continuation lines) and on Magic's extraction (either channel
    terminal may be the one on VDD). Continuation lines are joined in the copy.
    Returns {"dest", "moved": [instance names], "devices": count in the subcircuit}."""
    dest = Path(dest)
    out, moved, inside, header, count = [], [], False, False, 0
    for line in logical_lines(netlist_path):
        tok = line.split()
        head = tok[0].lower() if tok else ""
        if head == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside, header = True, True
            if any(t.upper() == "VDDP" for t in tok[2:]):
                raise HandError(f"{netlist_path}: .subckt {cell} already has a port VDDP")
            k = next((i for i, t in enumerate(tok) if i >= 2 and "=" in t), len(tok))
            out.append(" ".join(tok[:k] + ["VDDP"] + tok[k:]))
            continue
        if head == ".ends":
            inside = False
        if inside and head.startswith("x"):
            count += 1
            m = _FIRST_PARAM.search(line)
            pos = (line[:m.start()] if m else line).split()
            rest = line[m.start():] if m else ""
            if len(pos) == 6 and pos[-1].lower() == PFET:
                d, g, s, b = pos[1:5]
                ch = {d.lower(), s.lower()}
                if g.lower() == "clk" and "vdd" in ch and ch & set(DI):
                    k = 1 if d.lower() == "vdd" else 3
                    pos[k] = "VDDP"
                    moved.append(pos[0])
                    line = " ".join(pos) + rest
        out.append(line)
    if not header:
        raise HandError(f"no .subckt {cell} in {netlist_path}")
    if not moved:
        raise HandError(f"{netlist_path}: no precharge PMOS (pfet, gate CLK, VDD to dip/din) found in {cell}")
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(out) + "\n")
    return {"dest": str(dest), "moved": moved, "devices": count}


# ------------------------------------------------------------------ 1a: the op deck
def _v(name, expr):
    return [f"let {name} = {expr}", f"echo {name} = $&{name}"]


def _keep(name, expr):
    """Evaluate `expr` now and keep it in a global ngspice variable (echoed at the end:
    the convergence notes ngspice writes on stderr during later analyses can cut a
    stdout line that is still in the buffer)."""
    return [f"let {name} = {expr}", f"set {name} = $&{name}"]


def op_deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, ports, devs,
            levels=OP_LEVELS) -> tuple:
    """ngspice deck of the comparison-start operating point (CLK = VDD, INP = INN = VCM,
    Di+/Di- held at each of `levels` in turn, the first being VDD, VCAP held at 0 V when
    the cell has a VCAP net) printing each connected device's capacitances, then the AC
    check of each Di node at VDD. Returns (deck text, expected names, the devices read)."""
    nets = {n for d in devs for n in d.nets.values()}
    has_vcap = "vcap" in nets
    plates = trim_plates(devs)
    watched = [d for d in devs if set(d.nets.values()) & (set(NODES) | set(plates))]
    lines = [
        f"* {cell}: comparison-start operating point, corner {corner.name}, Di at {len(levels)} levels",
        f'.lib "{kit.spice_lib()}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f"VDD vdd 0 {conf.vdd:g}",
        "VSS vss 0 0",
        f"VCLK clk 0 {conf.vdd:g}",         # CLK high: the comparison phase
        f"VINP inp 0 {conf.vcm:g}",
        f"VINN inn 0 {conf.vcm:g}",
        f"XDUT {' '.join(dut_nodes(ports, conf.trim_p, conf.trim_n, PORT_NODE))} {cell}",
        # bench sources holding the Di nodes (precharged) and the empty Ctail
        f"VHP xdut.dip 0 DC {levels[0]:g} AC 0",
        f"VHN xdut.din 0 DC {levels[0]:g} AC 0",
    ]
    if has_vcap:
        lines.append("VHC xdut.vcap 0 0")
    if {"ln", "lp"} <= nets:
        # the latch held at its metastable point (ln = lp), the state it regenerates from;
        # without it a slightly asymmetric (extracted) latch can settle latched, gm ~ 0
        lines.append("VLL xdut.ln xdut.lp 0")
    lines.append(".control")
    names = []
    for i, lv in enumerate(levels):
        lines += [f"alter @vhp[dc] = {lv:g}", f"alter @vhn[dc] = {lv:g}", "op"]
        for node in ("cs", "ln", "lp"):
            if node in nets:
                lines += _keep(f"l{i}_v_{node}", f"v(xdut.{node})")
                names.append(f"l{i}_v_{node}")
        for j, d in enumerate(watched):
            qs = ("capacitance",) if d.kind == "mim" else MOS_Q
            if i > 0 and d.kind == "mim":
                continue
            for q in qs:
                nm = f"l{i}_d{j}_{q}"
                lines += _keep(nm, d.vector(q))
                names.append(nm)
    lines += [f"alter @vhp[dc] = {levels[0]:g}", f"alter @vhn[dc] = {levels[0]:g}",
              "alter @vhp[acmag] = 1", f"ac lin 1 {AC_CHECK_HZ:g} {AC_CHECK_HZ:g}"]
    # AC check: C = -Im(I)/(2 pi f), I the current INTO the holding source's + terminal
    lines += _keep("cp_ac_p", f"-imag(i(vhp))/(2*pi*{AC_CHECK_HZ:g})")
    lines += ["alter @vhp[acmag] = 0", "alter @vhn[acmag] = 1", f"ac lin 1 {AC_CHECK_HZ:g} {AC_CHECK_HZ:g}"]
    lines += _keep("cp_ac_n", f"-imag(i(vhn))/(2*pi*{AC_CHECK_HZ:g})")
    names += ["cp_ac_p", "cp_ac_n"]
    lines += [f"echo {nm} = ${nm}" for nm in names]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names, watched


def terminal_cap(raw: dict, key: str, term: str) -> float:
    """C (F) of one MOS terminal to AC ground from the BSIM4 vectors (see the docstring).
    ngspice's BSIM4 reports the intrinsic (cdd, css) and overlap (cgdo, cgso) terms in
    its internal roles: a device whose netlist drain is its low side (vds < 0: reversed
    mode, as Magic's extraction writes half the fingers) has them swapped, while the
    junctions (capbd, capbs) stay with the netlist terminals (checked on the extracted
    pair: the dip-side finger of either orientation reads the same total)."""
    g = lambda q: raw[f"{key}_{q}"]
    rev = raw.get(f"{key}_vds", 0.0) < 0
    cd, cs_ = ("css", "cdd") if rev else ("cdd", "css")
    od, os_ = ("cgso", "cgdo") if rev else ("cgdo", "cgso")
    if term == "g":
        return g("cgg") + g("cgdo") + g("cgso") + g("cgbo")
    if term == "d":
        return g(cd) + g(od) + g("capbd")
    if term == "s":
        return g(cs_) + g(os_) + g("capbs")
    raise HandError(f"no terminal capacitance for terminal {term}")


def trim_plates(devs) -> dict:
    """{plate net: [trim capacitor Devices]} of the trim bank: nfets whose gate is on a Di
    net and whose drain and source share a net other than VSS (the plate: its code pin);
    an extracted bit may be several devices (fingers) on one plate."""
    out = {}
    for d in devs:
        if d.kind == "nfet" and d.nets["g"] in DI and d.nets["d"] == d.nets["s"] and d.nets["d"] != "vss":
            out.setdefault(d.nets["d"], []).append(d)
    return out


def _plate_driven(plate: str) -> bool:
    """True when a trim plate is a code pin of the cell (v5: the pin drives the plate, so
    for AC it is ground whatever the code)."""
    from .generator import trim_code_bits
    return trim_code_bits(plate) is not None


def node_caps(raw: dict, watched, level: int = 0) -> dict:
    """{net: {"total_ff", "parts": {instance.terminal: fF}}} for NODES at one op level.
    A device with two channel terminals on one net is refused (its node C is not the sum
    of diagonal terms); the MIM counts on its top plate. A trim capacitor (gate on Di,
    drain = source = its plate, a code pin) counts on Di as its gate C at the op: the code
    pins' levels (set in the op deck from the bench's trim codes) decide whether its channel is
    inverted (pin at VSS) or empty (pin at VDD). A plate that is not a code pin (a
    floating plate) is refused: its C would be in series with the plate's."""
    out = {n: {"total_ff": 0.0, "parts": {}} for n in NODES}
    plates = trim_plates(watched)
    idx = {id(d): j for j, d in enumerate(watched)}
    caps_of_plates = {id(d) for ds in plates.values() for d in ds}
    for plate, ds in plates.items():
        if not _plate_driven(plate):
            raise HandError(f"trim capacitor plate '{plate}' is not a code pin (floating plates are not modelled)")
        net = ds[0].nets["g"]
        cg = sum(terminal_cap(raw, f"l{level}_d{idx[id(d)]}", "g") for d in ds)
        out[net]["parts"][f"{plate}.plate"] = cg * 1e15
        out[net]["total_ff"] += cg * 1e15
    for j, d in enumerate(watched):
        key = f"l{level}_d{j}"
        if id(d) in caps_of_plates:
            continue
        for net in NODES:
            terms = d.terminals_on(net)
            if not terms:
                continue
            if d.kind == "mim":  # read once, at the first level (a MIM has no bias dependence here)
                c = raw[f"l0_d{j}_capacitance"]
                out[net]["parts"][f"{d.name}.{terms[0]}"] = c * 1e15
                out[net]["total_ff"] += c * 1e15
                continue
            if len(terms) > 1:
                raise HandError(f"device {d.name} has terminals {terms} on net {net}: not a sum of terminal C")
            c = terminal_cap(raw, key, terms[0])
            out[net]["parts"][f"{d.name}.{terms[0]}"] = c * 1e15
            out[net]["total_ff"] += c * 1e15
    return out


def _gate_part(parts: dict, devs) -> float:
    """Sum (fF) of the gate terminals of `devs` in a node_caps parts breakdown."""
    names = {f"{d.name}.g" for d in devs}
    return sum(v for k, v in parts.items() if k in names)


def op_caps(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf = BenchConf(),
            levels=OP_LEVELS) -> dict:
    """Part 1a: one ngspice run. Returns (fF unless named otherwise):
    cp_p_ff, cp_n_ff (Di+ / Di- at the comparison start), cp_ff (their mean),
    ctail_ff (MIM + devices on VCAP), mim_ff, c_vcap_dev_ff, c_cs_ff, c_ln_ff, c_lp_ff,
    cp_ac_p_ff / cp_ac_n_ff (AC check), cp_curve {"v": levels, "cp_ff": mean Di C},
    mos_cap_cgg_ff (per level, mean of the two MOS caps), gm_pair_s (sum of gm of the
    input-pair devices on one side, S), vth_pair_v, id_pair_a, gm_latch_in_s, gm_latch_x_s
    (M9+M11 on one side, at the balanced latch), c_pre_ov_ff (precharge PMOS gate overlap
    per side), mos_cap_wl_um2, parts (per-terminal breakdown at VDD, fF), node_v (cs, ln,
    lp at VDD)."""
    devs = subckt_devices(netlist, cell)
    ports = subckt_ports(netlist, cell)
    text, names, watched = op_deck(netlist, cell, corner, conf, ports, devs, levels)
    raw = run_deck(text, folder, "op", expect=names)
    nc = [node_caps(raw, watched, i) for i in range(len(levels))]
    roles = classify(devs)
    idx = {d.name: j for j, d in enumerate(watched)}

    def role_sum(role, q, level=0):
        sides = roles[role]
        vals = [sum(raw[f"l{level}_d{idx[d.name]}_{q}"] for d in ds) for ds in sides.values()]
        return sum(vals) / len(vals) if vals else float("nan")

    mos = roles["mos_cap"]
    mos_cgg = [role_sum("mos_cap", "cgg", i) * 1e15 for i in range(len(levels))]
    mim = sum(raw[f"l0_d{idx[d.name]}_capacitance"] for ds in roles["ctail"].values() for d in ds
              if d.nets["p"] == "vcap") * 1e15
    c_vcap = nc[0]["vcap"]["total_ff"]
    res = {
        "cp_p_ff": nc[0]["dip"]["total_ff"],
        "cp_n_ff": nc[0]["din"]["total_ff"],
        "ctail_ff": c_vcap,
        "mim_ff": mim,
        "c_vcap_dev_ff": c_vcap - mim,
        "c_cs_ff": nc[0]["cs"]["total_ff"],
        "c_ln_ff": nc[0]["ln"]["total_ff"],
        "c_lp_ff": nc[0]["lp"]["total_ff"],
        "cp_ac_p_ff": raw["cp_ac_p"] * 1e15,
        "cp_ac_n_ff": raw["cp_ac_n"] * 1e15,
        "cp_curve": {"v": list(levels),
                     "cp_ff": [(n["dip"]["total_ff"] + n["din"]["total_ff"]) / 2 for n in nc]},
        "mos_cap_cgg_ff": mos_cgg,
        "mos_cap_wl_um2": (sum(d.num("w") * d.num("l") * d.num("m", 1) for d in next(iter(mos.values())))
                           if mos else float("nan")),
        # precharge PMOS gate overlap (CLK to Di), mean per side: clock feedthrough
        "c_pre_ov_ff": role_sum("precharge", "cgdo") * 1e15,
        "gm_pair_s": role_sum("input_pair", "gm"),
        "vth_pair_v": role_sum("input_pair", "vth"),
        "id_pair_a": role_sum("input_pair", "id"),
        "gm_latch_in_s": role_sum("latch_in", "gm"),
        "gm_latch_x_s": role_sum("latch_xn", "gm") + role_sum("latch_xp", "gm"),
        "parts": {n: nc[0][n]["parts"] for n in NODES},
        # Di capacitance whose charge the latch returns in reset (the latch input gates):
        # the formula's Cp leaves it out (part 3)
        "c_ret_p_ff": _gate_part(nc[0]["dip"]["parts"], roles["latch_in"].get("dip", [])),
        "c_ret_n_ff": _gate_part(nc[0]["din"]["parts"], roles["latch_in"].get("din", [])),
        "node_v": {n: raw.get(f"l0_v_{n}") for n in ("cs", "ln", "lp")},
    }
    res["cp_ff"] = (res["cp_p_ff"] + res["cp_n_ff"]) / 2
    return res


# nets of the latch whose reset rise exceeds Di's (xn/xp/ln/lp to VDD, lt/ls follow):
# Di's extracted coupling to them is returned by the latch in reset, like the latch input gates
LATCH_RET_NETS = ("xn", "xp", "lt", "ls", "ln", "lp")


def with_extracted(caps: dict, extracted_caps: dict, couplings: dict = None) -> dict:
    """Part 1b: add signoff.net_caps(pex) (fF per net) to the device part of op_caps run
    on the extracted netlist. Returns a copy with *_dev_ff (device part), *_wire_ff
    (extracted) and the totals in the usual keys; the Cp(V) curve is shifted by the
    (voltage-independent) wiring C."""
    out = dict(caps)
    w = {n: float(extracted_caps.get(n, 0.0)) for n in NODES}
    for key, net in (("cp_p_ff", "dip"), ("cp_n_ff", "din"), ("ctail_ff", "vcap"),
                     ("c_cs_ff", "cs"), ("c_ln_ff", "ln"), ("c_lp_ff", "lp")):
        out[key.replace("_ff", "_dev_ff")] = caps[key]
        out[key.replace("_ff", "_wire_ff")] = w[net]
        out[key] = caps[key] + w[net]
    out["c_vcap_dev_ff"] = caps["c_vcap_dev_ff"] + w["vcap"]  # VCAP's parasitic part (no MIM)
    if couplings is not None:
        cc = {}
        for (a, b), c in couplings.items():
            a, b = a.lower(), b.lower()
            cc[(a, b)] = cc.get((a, b), 0.0) + c
            cc[(b, a)] = cc.get((b, a), 0.0) + c
        for key, di in (("p", "dip"), ("n", "din")):
            ret = sum(cc.get((di, n), 0.0) for n in LATCH_RET_NETS)
            out[f"c_ret_{key}_ff"] = caps.get(f"c_ret_{key}_ff", 0.0) + ret
    out["cp_ff"] = (out["cp_p_ff"] + out["cp_n_ff"]) / 2
    wdi = (w["dip"] + w["din"]) / 2
    out["cp_curve"] = {"v": caps["cp_curve"]["v"], "cp_ff": [c + wdi for c in caps["cp_curve"]["cp_ff"]]}
    out["extracted"] = True
    return out


def cp_charge_avg(caps: dict, v_lo: float, v_hi: float) -> float:
    """Mean of Cp(V) (fF) over [v_lo, v_hi] from the op curve (trapezoids, linear
    interpolation): the C that a swing from v_lo to v_hi actually charges."""
    v, c = caps["cp_curve"]["v"], caps["cp_curve"]["cp_ff"]
    pts = sorted(zip(v, c))
    xs = [x for x, _ in pts]
    ys = [y for _, y in pts]

    def at(x):
        for k in range(len(xs) - 1):
            if xs[k] <= x <= xs[k + 1]:
                f = (x - xs[k]) / (xs[k + 1] - xs[k])
                return ys[k] + f * (ys[k + 1] - ys[k])
        return ys[0] if x < xs[0] else ys[-1]

    if v_hi - v_lo <= 1e-9:
        return at(v_hi)
    grid = [v_lo] + [x for x in xs if v_lo < x < v_hi] + [v_hi]
    area = sum((grid[k + 1] - grid[k]) * (at(grid[k]) + at(grid[k + 1])) / 2 for k in range(len(grid) - 1))
    return area / (v_hi - v_lo)


# ------------------------------------------------------------------ 2/3: the split-supply bench
def _ns(x):
    return f"{x:.10g}n"


def split_deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, ports, has_vcap=True) -> str:
    """Transient deck of the split-supply netlist (precharge PMOS on VDDP, driven at VDD);
    stimulus as bench.py. Per cycle k: vd1_k/vd2_k and vq_k (VCAP) at t_f(k) - 0.1 ns;
    tclk_k (CLK rising through VDD/2, edge k); tdec_k, ddi_k (v(dip)-v(din)) and dcm_k
    (Di common mode) at the decision instant (|v(ln)-v(lp)| rising through 50 mV, first
    time after t_r(k)); delay_k (bench.py's definition). Charges over whole cycles 2..N."""
    T = conf.period_ns
    n = conf.cycles
    tr = conf.clk_edge_ps / 1000.0
    signs = main_bench._signs(n)
    half_diff = lambda s: 0.5e-3 * (s * conf.vin_mv + conf.vos_mv)
    pts_p, pts_n = [(0.0, conf.vcm + half_diff(signs[0]))], [(0.0, conf.vcm - half_diff(signs[0]))]
    for k, s in enumerate(signs, start=1):
        t0 = (k - 1) * T + 5.0   # input changes 5 ns into the reset half
        pts_p += [(t0, pts_p[-1][1]), (t0 + 0.1, conf.vcm + half_diff(s))]
        pts_n += [(t0, pts_n[-1][1]), (t0 + 0.1, conf.vcm - half_diff(s))]
    pwl = lambda pts: " ".join(f"{t:.4f}n {v:.7f}" for t, v in pts)
    half = conf.vdd / 2
    t_end = n * T
    lines = [
        f"* {cell} split-supply bench (precharge PMOS on VDDP), corner {corner.name}, {n} cycles,"
        f" +-{conf.vin_mv:g} mV alternating",
        f'.lib "{kit.spice_lib()}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f"VDD vdd 0 {conf.vdd:g}",
        f"VDDP vddp 0 {conf.vdd:g}",
        "VSS vss 0 0",
        f"VCLK clk 0 PULSE(0 {conf.vdd:g} {_ns(T/2)} {_ns(tr)} {_ns(tr)} {_ns(T/2 - tr)} {_ns(T)})",
        f"VINP inp 0 PWL({pwl(pts_p)})",
        f"VINN inn 0 PWL({pwl(pts_n)})",
        f"XDUT {' '.join(dut_nodes(ports, conf.trim_p, conf.trim_n, PORT_NODE))} {cell}",
        f"CLP outp 0 {conf.cload_ff:g}f",
        f"CLN outn 0 {conf.cload_ff:g}f",
        ".control",
        f"tran {conf.tstep_ps/1000:.4f}n {t_end + 1.0:.4f}n 0 {conf.tstep_ps/1000:.4f}n",
        "let dl = abs(v(xdut.ln)-v(xdut.lp))",
        "let vdi = v(xdut.dip)-v(xdut.din)",
        "let vcmdi = (v(xdut.dip)+v(xdut.din))/2",
        "let dabs = abs(v(outp)-v(outn))",
    ]
    for k in range(1, n + 1):
        tf = k * T                       # falling edge of cycle k starts here
        trise = T / 2 + (k - 1) * T      # rising edge of cycle k starts here
        at = tf - END_BEFORE_FALL_NS     # end of the comparison phase
        lines += [
            f"meas tran vd1_{k} FIND v(xdut.dip) AT={at:.4f}n",
            f"meas tran vd2_{k} FIND v(xdut.din) AT={at:.4f}n",
            # reference of t_int and of the delay: CLK rising through VDD/2, edge k
            f"meas tran tclk_{k} WHEN v(clk)={half:g} RISE={k}",
            # decision instant: |ln-lp| rising through 50 mV, first time after edge k starts
            f"meas tran tdec_{k} WHEN dl={DECISION_SPLIT_V:g} RISE=1 TD={trise:.4f}n",
            f"meas tran ddi_{k} FIND vdi WHEN dl={DECISION_SPLIT_V:g} RISE=1 TD={trise:.4f}n",
            f"meas tran dcm_{k} FIND vcmdi WHEN dl={DECISION_SPLIT_V:g} RISE=1 TD={trise:.4f}n",
            f"meas tran delay_{k} TRIG v(clk) VAL={half:g} RISE={k} TARG dabs VAL={half:g} RISE={k}",
        ]
        if has_vcap:
            lines.append(f"meas tran vq_{k} FIND v(xdut.vcap) AT={at:.4f}n")
    lines += [
        # charges over whole cycles 2..N (a source's current is negative when it sources)
        f"meas tran q_vddp_neg INTEG i(vddp) FROM={T:.4f}n TO={t_end:.4f}n",
        f"meas tran q_vdd_neg INTEG i(vdd) FROM={T:.4f}n TO={t_end:.4f}n",
        "let iclk = -i(vclk)",
        "let iclk_in = (iclk + abs(iclk))/2",   # bench.py: charge pushed INTO the CLK pin
        f"meas tran q_clk INTEG iclk_in FROM={T:.4f}n TO={t_end:.4f}n",
        "let q_vddp = -q_vddp_neg",
        "let q_vdd = -q_vdd_neg",
        "echo q_vddp = $&q_vddp",
        "echo q_vdd = $&q_vdd",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata split_wave.txt v(clk) v(xdut.dip) v(xdut.din) v(xdut.ln) v(xdut.lp) i(vddp) v(outp) v(outn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SPLIT_WAVE = ["time", "clk", "dip", "din", "ln", "lp", "ivddp", "outp", "outn"]


def _mean(xs):
    xs = [x for x in xs if x is not None and math.isfinite(x)]
    return sum(xs) / len(xs) if xs else float("nan")


def split_bench(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf = BenchConf(),
                require_decision: bool = True) -> dict:
    """Parts 2 and 3 (measured side): split the precharge supply, run split_deck, reduce.
    Returns (V, fJ, ns, F):
    vd1_v, vd2_v (means over the comparisons 1..N-1 whose recharge lies in the window),
    vq_v (VCAP at the end of comparison, same cycles; NaN without VCAP),
    e_pre_meas_fj (VDD x VDDP charge per cycle), e_vdd_rest_fj, e_clk_fj, energy_fj (sum),
    cp_charge_ff (circular reference only), gain_decision, t_int_ns, dcm_dec_v,
    delay_max_ns (cycles 2..N), wrong_decisions=None (not judged here), per_cycle."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    split = split_precharge_supply(netlist, cell, folder / "split.spice")
    net = Path(split["dest"])
    ports = subckt_ports(net, cell)
    has_vcap = any("vcap" in d.nets.values() for d in subckt_devices(net, cell))
    n = conf.cycles
    text = split_deck(net, cell, corner, conf, ports, has_vcap)
    expect = ["q_vddp", "q_vdd", "q_clk"] + [f"{x}_{k}" for k in range(1, n + 1) for x in ("vd1", "vd2", "tclk")]
    if has_vcap:
        expect += [f"vq_{k}" for k in range(1, n + 1)]
    if require_decision:
        expect += [f"{x}_{k}" for k in range(2, n + 1) for x in ("tdec", "ddi", "dcm", "delay")]
    raw = run_deck(text, folder, "split", expect=expect)
    signs = main_bench._signs(n)
    rec = range(1, n)            # comparisons 1..N-1: recharged inside the window [T, N.T]
    steady = range(2, n + 1)     # steady-state comparisons 2..N
    g = lambda k, x: raw.get(f"{x}_{k}")
    vd1 = _mean(g(k, "vd1") for k in rec)
    vd2 = _mean(g(k, "vd2") for k in rec)
    e_pre = conf.vdd * raw["q_vddp"] / (n - 1) * 1e15
    e_rest = conf.vdd * raw["q_vdd"] / (n - 1) * 1e15
    e_clk = conf.vdd * raw["q_clk"] / (n - 1) * 1e15
    swing = (conf.vdd - vd1) + (conf.vdd - vd2)
    ddi_pos = _mean(g(k, "ddi") for k in steady if signs[k - 1] > 0)
    ddi_neg = _mean(g(k, "ddi") for k in steady if signs[k - 1] < 0)
    vin = conf.vin_mv * 1e-3
    tint = _mean((g(k, "tdec") - g(k, "tclk")) * 1e9 for k in steady
                 if g(k, "tdec") is not None and g(k, "tclk") is not None)
    delays = [g(k, "delay") * 1e9 if g(k, "delay") is not None else float("nan") for k in steady]
    return {
        "netlist_split": split["dest"],
        "moved": split["moved"],
        "vd1_v": vd1, "vd2_v": vd2,
        "vq_v": _mean(g(k, "vq") for k in rec) if has_vcap else float("nan"),
        "e_pre_meas_fj": e_pre,
        "e_vdd_rest_fj": e_rest,
        "e_clk_fj": e_clk,
        "energy_fj": e_pre + e_rest + e_clk,
        "cp_charge_ff": raw["q_vddp"] / (n - 1) / swing * 1e15 if swing > 0 else float("nan"),
        "gain_decision": (ddi_pos - ddi_neg) / (2 * vin),
        "t_int_ns": tint,
        "dcm_dec_v": _mean(g(k, "dcm") for k in steady),
        "delay_max_ns": max(delays) if all(math.isfinite(d) for d in delays) else float("nan"),
        "per_cycle": {"sign": signs,
                      **{x: [g(k, x) for k in range(1, n + 1)] for x in
                         ("vd1", "vd2", "vq", "tclk", "tdec", "ddi", "dcm", "delay")}},
    }


# ------------------------------------------------------------------ 3: formula and gate
def energy_formula_fj(cp_ff: float, vdd: float, vd1: float, vd2: float) -> float:
    """E = 2.Cp.VDD^2 - VDD.Cp.(VD1+VD2) (fF, V -> fJ): the charge Cp.(VDD-VD) each Di
    node takes back from VDD in reset, times VDD."""
    return 2 * cp_ff * vdd ** 2 - vdd * cp_ff * (vd1 + vd2)


def formula_err(e_formula_fj: float, e_measured_fj: float) -> float:
    """energy_formula_err = (E_formula - E_measured)/E_measured."""
    return (e_formula_fj - e_measured_fj) / e_measured_fj


def formula_agrees(err: float, tol: float = FORMULA_TOL) -> bool:
    """The gate: |energy_formula_err| <= tol (and finite)."""
    return math.isfinite(err) and abs(err) <= tol


# ------------------------------------------------------------------ 4: offset
_MODEL_FILES = ("libs.tech/combined/continuous/models_fet.spice", "libs.tech/combined/continuous/models_global.spice")


def kit_mismatch_model(model: str, kit_name: str = None) -> dict:
    """The kit's local-mismatch expression of `model` (nfet_01v8 / pfet_01v8): the
    delvto expression and the .param expressions of the subcircuit in models_fet.spice,
    and the sw_mm_* constants of models_global.spice. Returns {"delvto", "params",
    "constants", "files"}."""
    root = kit.kit(kit_name)
    fet, glob = (root / f for f in _MODEL_FILES)
    text = fet.read_text(errors="replace")
    m = re.search(r"^\.subckt\s+" + re.escape(model) + r"\s.*?(?=^\.model)", text, re.M | re.S | re.I)
    if not m:
        raise HandError(f"{fet}: no .subckt {model}")
    body = "\n".join(ln for ln in m.group(0).splitlines() if not ln.lstrip().startswith("*"))
    body = body.replace("\n+", " ")
    dv = re.search(r"delvto\s*=\s*\{([^}]*)\}", body, re.I)
    if not dv:
        raise HandError(f"{fet}: no delvto expression in {model}")
    params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", body) if k.lower() != "delvto"}
    consts = {k.lower(): float(v) for k, v in
              re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+\d.eE]+)", glob.read_text(errors="replace"), re.M)}
    return {"delvto": dv.group(1), "params": params, "constants": consts, "files": [str(fet), str(glob)]}


class _Zero(dict):
    def __missing__(self, key):   # corner and process-MC shifts: 0 (they do not vary locally)
        return 0.0


def _eval(expr: str, ns: dict) -> float:
    return float(eval(expr.replace("^", "**"), {"__builtins__": {}}, ns))


def kit_sigma_vth(model: str, w: float, l: float, mult: float = 1.0, mm: dict = None) -> float:
    """sigma of one device's Vth (V) from the kit's local-mismatch term: d(delvto)/dz for
    the unit gaussian z = AGAUSS(0,1,1), with MC_MM_SWITCH = mismatch_factor = 1 and every
    corner/process shift 0. w, l in um (the kit's scale), as in the instance line."""
    mm = mm or kit_mismatch_model(model)

    def delvto(z):
        ns = _Zero(mm["constants"])
        ns.update(w=w, l=l, mult=mult, nf=1, mismatch_factor=1.0, mc_mm_switch=1.0, mc_pr_switch=0.0,
                  sqrt=math.sqrt, agauss=lambda *a: z, AGAUSS=lambda *a: z)
        for k, e in mm["params"].items():
            if "vth" in k:
                ns[k] = _eval(e.lower().replace("agauss", "AGAUSS"), ns)
        return _eval(mm["delvto"].lower().replace("agauss", "AGAUSS"), ns)

    return abs(delvto(1.0) - delvto(0.0))


def pair_sigmas(devs) -> dict:
    """{role: {"sigma_dvth_mv", "sizes"}} for PAIR_ROLES: sigma of the Vth difference of
    the two sides; a side of several instances (extracted fingers) is their mean Vth."""
    roles = classify(devs)
    cache, out = {}, {}
    for role in PAIR_ROLES:
        sides = roles[role]
        if len(sides) != 2:
            raise HandError(f"pair {role}: found {len(sides)} sides ({list(sides)}), expected 2")
        var = 0.0
        sizes, wl = {}, []
        for side, ds in sides.items():
            sig = []
            for d in ds:
                model = d.model.lower()
                if model not in cache:
                    cache[model] = kit_mismatch_model(model)
                sig.append(kit_sigma_vth(model, d.num("w"), d.num("l"), d.num("mult", 1.0), cache[model]))
            var += sum(s * s for s in sig) / len(sig) ** 2
            sizes[side] = [f"{d.name} {d.num('w'):g}/{d.num('l'):g}" for d in ds]
            wl.append(sum(d.num("w") * d.num("l") * d.num("m", 1.0) for d in ds))
        out[role] = {"sigma_dvth_mv": math.sqrt(var) * 1e3, "sizes": sizes, "wl_um2": sum(wl) / len(wl)}
    return out


def mismatch_mc(corner: Corner, folder: Path, sizes: dict, n: int = 60, seed: int = 1) -> dict:
    """Fixed-seed Monte Carlo check of kit_sigma_vth: `n` instances of each
    {label: (model, w, l, nf)} in the `<section>_mm` library (local mismatch on,
    `.option seed`), delvto of each read back after one op. Returns
    {label: {"sigma_dev_mv", "sigma_pair_mv" (x sqrt 2), "n"}}."""
    lines = [f"* mismatch Monte Carlo, {n} instances per size, seed {seed}",
             f'.lib "{kit.spice_lib()}" {corner.section}_mm', f".option seed={seed}", f".temp {corner.temp:g}",
             "VD d 0 0.9", "VG g 0 0.9", "VP p 0 1.8"]
    names = []
    for j, (label, (model, w, l, nf)) in enumerate(sizes.items()):
        for i in range(n):
            nets = "d g 0 0" if "nfet" in model else "d g p p"
            lines.append(f"xmc{j}_{i} {nets} {model} w={w:g} l={l:g} nf={nf:d} mult=1 m=1")
    lines += [".control", "op"]
    for j, (label, (model, w, l, nf)) in enumerate(sizes.items()):
        for i in range(n):
            nm = f"mc{j}_{i}"
            lines += _v(nm, f"@m.xmc{j}_{i}.m{model}[delvto]")
            names.append(nm)
    lines += ["quit", ".endc", ".end"]
    raw = run_deck("\n".join(lines) + "\n", folder, "mc", expect=names)
    out = {}
    for j, label in enumerate(sizes):
        xs = [raw[f"mc{j}_{i}"] for i in range(n)]
        mu = sum(xs) / n
        sd = math.sqrt(sum((x - mu) ** 2 for x in xs) / (n - 1))
        out[label] = {"sigma_dev_mv": sd * 1e3, "sigma_pair_mv": sd * math.sqrt(2) * 1e3, "n": n}
    return out


def mc_agrees(kit_mv: float, mc_mv: float, tol: float = MC_TOL) -> bool:
    """The check of the kit-expression sigma against the Monte Carlo one:
    |kit/mc - 1| <= tol."""
    return math.isfinite(kit_mv) and math.isfinite(mc_mv) and mc_mv > 0 and abs(kit_mv / mc_mv - 1) <= tol


def _slope(xs, ys, x):
    """dy/dx of the piecewise-linear curve (xs, ys) on the segment holding x (end
    segments beyond the range)."""
    pts = sorted(zip(xs, ys))
    k = next((i for i in range(len(pts) - 1) if pts[i][0] <= x <= pts[i + 1][0]),
             0 if x < pts[0][0] else len(pts) - 2)
    (x0, y0), (x1, y1) = pts[k], pts[k + 1]
    return (y1 - y0) / (x1 - x0)


def offset_budget(pairs: dict, caps: dict, meas: dict, vdd: float) -> dict:
    """Part 4: each pair's sigma(dVth), its factor to a Di split (to_di), the gain G that
    refers it to the input, its contribution sigma.to_di/G (mV) and sigma_in (mV)."""
    G = meas["gain_decision"]
    cp = caps["cp_ff"]
    # Cox from the MOS capacitor in inversion at VDD (cgg / W.L); the pfet's oxide is 2 % thicker
    cox = caps["mos_cap_cgg_ff"][0] / caps["mos_cap_wl_um2"]          # fF/um2
    dv_dec = vdd - meas["dcm_dec_v"]                                   # Di fall at the decision
    # |dC/dV| of one MOS capacitor (its cgg over the op levels) at mid-swing, VDD - dv_dec/2
    dcdv = abs(_slope(caps["cp_curve"]["v"], caps["mos_cap_cgg_ff"], vdd - dv_dec / 2))  # fF/V
    out, tot = {}, 0.0
    for role, p in pairs.items():
        if role == "input_pair":
            to_di, g = 1.0, 1.0
            why = "an input voltage"
        elif role == "precharge":
            wl = p["wl_um2"]
            to_di, g = cox * wl / (2 * cp), G
            why = f"charge injection at turn-off: Cox.W.L/(2.Cp) = {cox:.2f}x{wl:.3g}/(2x{cp:.1f})"
        elif role == "mos_cap":
            to_di, g = dcdv * dv_dec / cp, G
            why = f"C(V) shift: |dC/dV|.dV_dec/Cp = {dcdv:.3g} fF/V x {dv_dec:.3f} V / {cp:.1f} fF"
        else:
            to_di, g = 1.0, G
            why = "a Vth step at the latch, referred through the pre-amp gain"
        contrib = p["sigma_dvth_mv"] * to_di / g
        tot += contrib ** 2
        out[role] = {"what": PAIR_ROLES[role], "sigma_dvth_mv": p["sigma_dvth_mv"], "to_di": to_di,
                     "gain": g, "sigma_in_mv": contrib, "basis": why, "sizes": p["sizes"]}
    return {"pairs": out, "sigma_in_mv": math.sqrt(tot), "cox_ff_um2": cox, "dv_dec_v": dv_dec,
            "mos_cap_dcdv_ff_v": dcdv}


# ------------------------------------------------------------------ 5: noise
def noise_budget(caps: dict, meas: dict, temp_c: float, gamma: float = GAMMA) -> dict:
    """Part 5 (mV rms, input-referred, pre-amplifier only): ktc_mv = sqrt(2kT/Cp)/G;
    pair_mv = sqrt(4kT.gamma/(G.Cp)) (used); pair_gm_op_mv = sqrt(4kT.gamma/(gm.t_int))
    with gm at the op (printed beside it); preamp_mv = rss(ktc, pair). The latch's share
    is not in this hand analysis: its gm at the comparison-start op (latch inputs in
    triode under a held, balanced latch) says nothing about its noise while it decides."""
    kT = K_B * (temp_c + 273.15)
    G = meas["gain_decision"]
    cp = caps["cp_ff"] * 1e-15
    tint = meas["t_int_ns"] * 1e-9
    ktc = math.sqrt(2 * kT / cp) / G
    pair = math.sqrt(4 * kT * gamma / (G * cp))
    pair_op = math.sqrt(4 * kT * gamma / (caps["gm_pair_s"] * tint))
    # the brief's method: each source sized at the comparison-start gm and kept for the
    # whole integration, against the signal the falling gm really builds (G.Cp)
    pair_method = math.sqrt(4 * kT * gamma * caps["gm_pair_s"] * tint) / (G * cp)
    return {"ktc_mv": ktc * 1e3, "pair_mv": pair * 1e3, "pair_gm_op_mv": pair_op * 1e3,
            "preamp_mv": math.hypot(ktc, pair) * 1e3,
            "pair_method_mv": pair_method * 1e3, "preamp_method_mv": math.hypot(ktc, pair_method) * 1e3,
            "gm_eff_s": G * cp / tint, "gm_op_s": caps["gm_pair_s"], "gamma": gamma,
            "formula": "ktc sqrt(2kT/Cp)/G; pair sqrt(4kT.gamma/(G.Cp)) = sqrt(4kT.gamma/(gm_eff.t_int)), "
                       "gm_eff = G.Cp/t_int; gm-at-op form sqrt(4kT.gamma/(gm.t_int)); the brief's method "
                       "(sources sized at the start gm for all of t_int) sqrt(4kT.gamma.gm.t_int)/(G.Cp)"}


# ------------------------------------------------------------------ one corner
def corner_figures(caps: dict, meas: dict, pairs: dict, corner: Corner, conf: BenchConf) -> dict:
    """Parts 2-5 at one corner from op_caps (+with_extracted) and split_bench."""
    vdd = conf.vdd
    cp = caps["cp_ff"]
    # the formula's Cp: Di's C less the part the latch returns in reset (latch input gates,
    # extracted couplings to the latch nets; part 3)
    c_ret = (caps.get("c_ret_p_ff", 0.0) + caps.get("c_ret_n_ff", 0.0)) / 2
    cp_f = cp - c_ret
    e_formula = energy_formula_fj(cp_f, vdd, meas["vd1_v"], meas["vd2_v"])
    err = formula_err(e_formula, meas["e_pre_meas_fj"])
    # hand delay: t_int + regeneration of ln-lp from 50 mV to VDD/2, tau = C_ln/(gm9+gm11)
    tau = caps["c_ln_ff"] * 1e-15 / caps["gm_latch_x_s"]
    t_regen = tau * math.log((vdd / 2) / DECISION_SPLIT_V)
    return {
        "corner": corner.name,
        "cp_ff": cp, "cp_p_ff": caps["cp_p_ff"], "cp_n_ff": caps["cp_n_ff"],
        "cp_ac_ff": (caps["cp_ac_p_ff"] + caps["cp_ac_n_ff"]) / 2,
        "cp_charge_ff": meas["cp_charge_ff"],
        "cp_swing_avg_ff": cp_charge_avg(caps, min(meas["vd1_v"], meas["vd2_v"]), vdd),
        "ctail_ff": caps["ctail_ff"], "mim_ff": caps["mim_ff"], "c_cs_ff": caps["c_cs_ff"],
        "gain_formula": 2 * caps["ctail_ff"] / cp,
        "gain_decision": meas["gain_decision"],
        "t_int_ns": meas["t_int_ns"],
        "vd1_v": meas["vd1_v"], "vd2_v": meas["vd2_v"], "vq_v": meas["vq_v"],
        # charge Di gives up / charge Ctail takes (CS is left near VCM - Vth by the pair in
        # reset, so it takes little of Di's charge): about 1 when Ctail is what Di feeds
        "charge_balance": cp * (2 * vdd - meas["vd1_v"] - meas["vd2_v"]) / (caps["ctail_ff"] * meas["vq_v"])
        if math.isfinite(meas["vq_v"]) and meas["vq_v"] > 0 else float("nan"),
        "c_ret_ff": c_ret, "cp_formula_ff": cp_f,
        "e_formula_fj": e_formula,
        "e_formula_whole_cp_fj": energy_formula_fj(cp, vdd, meas["vd1_v"], meas["vd2_v"]),
        # reason for the formula's under-prediction: CLK's full swing through the precharge
        # PMOS' gate overlap kicks each Di by C_ov.VDD/Cp twice a cycle; VDDP pays C_ov.VDD per side
        "e_feedthrough_fj": vdd * 2 * caps["c_pre_ov_ff"] * vdd,
        "energy_formula_err_ft": formula_err(e_formula + vdd * 2 * caps["c_pre_ov_ff"] * vdd, meas["e_pre_meas_fj"]),
        "e_pre_meas_fj": meas["e_pre_meas_fj"],
        "energy_formula_err": err,
        "formula_agrees": formula_agrees(err),
        "e_vdd_rest_fj": meas["e_vdd_rest_fj"], "e_clk_fj": meas["e_clk_fj"],
        "energy_hand_fj": e_formula + meas["e_vdd_rest_fj"] + meas["e_clk_fj"],
        "energy_meas_fj": meas["energy_fj"],
        "delay_meas_ns": meas["delay_max_ns"],
        "tau_latch_ps": tau * 1e12,
        "delay_hand_ns": meas["t_int_ns"] + t_regen * 1e9,
        "offset": offset_budget(pairs, caps, meas, vdd),
        "noise": noise_budget(caps, meas, corner.temp),
    }


# ------------------------------------------------------------------ 6: limits
def limits(figs: dict, devs, conf: BenchConf, rows: dict = BRIEF_ROWS) -> dict:
    """Part 6: {row: {"holds", "basis", "cost"}} from the per-corner figures (worst corner
    of those analysed); energy also {"needed_fj", "floor_fj", "proposal_fj"}. No limit is
    changed here."""
    vdd = conf.vdd
    fs = list(figs.values())
    worst = lambda key: max(fs, key=lambda f: f[key])
    out = {}
    # noise: the pre-amp's share (kT/C + pair) by the brief's method, worst corner; the
    # method's pair term falls as 1/sqrt(pre-amp charge), i.e. as 1/sqrt(its energy)
    share_mv = PREAMP_NOISE_SHARE * rows["noise_mv"]
    fn = max(fs, key=lambda f: f["noise"]["preamp_method_mv"])
    nz = fn["noise"]
    left = math.sqrt(max(rows["noise_mv"] ** 2 - nz["preamp_method_mv"] ** 2, 0.0))
    out["noise"] = {
        "holds": nz["preamp_method_mv"] <= share_mv,
        "basis": f"{fn['corner']}: by the brief's method (start gm {nz['gm_op_s'] * 1e6:.0f} uS for t_int "
                 f"{fn['t_int_ns']:.2f} ns) pair {nz['pair_method_mv']:.2f} + kT/C {nz['ktc_mv']:.2f} mV rss = "
                 f"{nz['preamp_method_mv']:.2f} mV (G {fn['gain_decision']:.2f}, Cp {fn['cp_ff']:.1f} fF; with the "
                 f"falling gm {nz['preamp_mv']:.2f}) vs the pre-amp's share {share_mv:.2f} of {rows['noise_mv']:g} mV, "
                 f"leaving {left:.2f} mV rss for the latch",
        "cost": f"the method's pre-amp noise goes as 1/sqrt(pre-amp energy): {share_mv:.2f} mV needs "
                f"x{(nz['preamp_method_mv'] / share_mv) ** 2:.2f} of today's pre-amp energy "
                f"({fn['e_formula_fj']:.0f} fJ by the formula at {fn['corner']}): a larger Ctail",
    }
    # energy: what the noise row leaves for the rest. Per corner: the latch, clocks and
    # inverters (VDD rest) and the clock pin as measured, plus the pre-amp scaled to the
    # energy its noise share needs (never below today's)
    def need(f):
        x = max(1.0, (f["noise"]["preamp_method_mv"] / share_mv) ** 2)
        return f["e_vdd_rest_fj"] + f["e_clk_fj"] + f["e_formula_fj"] * x
    fe = max(fs, key=need)
    needed = need(fe)
    floor = max(f["e_vdd_rest_fj"] + f["e_clk_fj"] for f in fs)
    holds = needed <= rows["energy_fj"]          # need >= the hand energy at every corner
    proposal = None if holds else min(REVISION_MAX * rows["energy_fj"],
                                      10 * math.ceil(needed * (1 + ENERGY_MARGIN) / 10))
    out["energy"] = {
        "holds": holds,
        "needed_fj": needed, "floor_fj": floor, "proposal_fj": proposal,
        "basis": f"{fe['corner']}: pre-amp (formula) {fe['e_formula_fj']:.1f} + VDD rest "
                 f"{fe['e_vdd_rest_fj']:.1f} + clock pin {fe['e_clk_fj']:.1f} = {fe['energy_hand_fj']:.1f} fJ "
                 f"(measured {fe['energy_meas_fj']:.1f}); with the pre-amp the noise row needs: {needed:.1f} fJ; "
                 f"vs {rows['energy_fj']:g} fJ",
        "cost": f"the pre-amp is {fe['e_formula_fj'] / fe['energy_hand_fj']:.0%} of it; without any pre-amp "
                f"(Cp = 0) the latch, clocks, inverters and clock pin alone cost {floor:.0f} fJ at the worst corner"
                + ("" if holds else
                   f"; the hand analysis proposes {proposal:g} fJ (needed x{1 + ENERGY_MARGIN:g}, at most "
                   f"x{REVISION_MAX:g} the brief's figure)"),
    }
    fd = worst("delay_hand_ns")
    out["delay"] = {
        "holds": fd["delay_hand_ns"] <= rows["delay_ns"],
        "basis": f"{fd['corner']}: t_int {fd['t_int_ns']:.3f} ns + tau {fd['tau_latch_ps']:.0f} ps x "
                 f"ln(VDD/2 / 50 mV) = {fd['delay_hand_ns']:.3f} ns (measured {fd['delay_meas_ns']:.3f}) "
                 f"vs {rows['delay_ns']:g} ns",
        "cost": f"t_int grows about as Cp (G = gm.t/Cp): Cp x{rows['delay_ns'] / fd['delay_hand_ns']:.1f} "
                f"would reach the row at this corner",
    }
    # trim: a one-sided dC on Di shifts the input offset by dV_dec.dC/(Cp.G)
    ft = min(fs, key=lambda f: f["offset"]["dv_dec_v"] / (f["cp_ff"] * f["gain_decision"]))
    mv_per_ff = ft["offset"]["dv_dec_v"] / (ft["cp_ff"] * ft["gain_decision"]) * 1e3
    c_trim = rows["trim_range_mv"] / mv_per_ff
    cox = ft["offset"]["cox_ff_um2"]
    sig = max(f["offset"]["sigma_in_mv"] for f in fs)
    dv_t = vdd - (ft["vd1_v"] + ft["vd2_v"]) / 2
    out["trim_range"] = {
        # the linear model (offset ~ dC/Cp) is kept within dC <= Cp
        "holds": math.isfinite(c_trim) and 0 < c_trim <= ft["cp_ff"],
        "basis": f"{ft['corner']}: {mv_per_ff:.2f} mV per fF of one-sided Di C (dV_dec {ft['offset']['dv_dec_v']:.3f} V / "
                 f"(Cp {ft['cp_ff']:.1f} fF x G {ft['gain_decision']:.2f})): +-{rows['trim_range_mv']:g} mV needs "
                 f"{c_trim:.1f} fF switchable per side (<= Cp {ft['cp_ff']:.1f} fF: linear model kept)",
        "cost": f"{c_trim / cox:.1f} um2 of MOS gate per side at Cox {cox:.2f} fF/um2; full scale switched in costs "
                f"{vdd * dv_t * c_trim:.1f} fJ ({vdd * dv_t:.2f} fJ per fF) and lowers that side's gain by "
                f"{c_trim / (ft['cp_ff'] + c_trim):.0%}",
    }
    lsb = 2 * rows["residual_offset_mv"]              # residual <= LSB/2
    bits = math.ceil(math.log2(2 * rows["trim_range_mv"] / lsb))
    cover = 3 * sig
    out["residual_offset"] = {
        "holds": cover <= rows["trim_range_mv"],
        "basis": f"sigma_in {sig:.2f} mV (worst corner): 3 sigma {cover:.1f} mV vs trim +-{rows['trim_range_mv']:g} mV; "
                 f"residual <= LSB/2 needs LSB <= {lsb:g} mV",
        "cost": f"{bits} bits over +-{rows['trim_range_mv']:g} mV, LSB {lsb / mv_per_ff:.2f} fF; covering 3 sigma "
                f"needs a range of +-{cover:.0f} mV ({cover / mv_per_ff:.0f} fF per side) or sigma_in / "
                f"{max(1.0, cover / rows['trim_range_mv']):.1f} (latch pairs' W.L x{max(1.0, cover / rows['trim_range_mv']) ** 2:.0f}"
                f" or the gain at the decision x{max(1.0, cover / rows['trim_range_mv']):.1f})",
    }
    gate_um2 = sum(d.num("w") * d.num("l") * d.num("m", 1) for d in devs if d.kind in ("nfet", "pfet"))
    diff_um2 = sum(d.num("w") * (d.num("l") + 2 * 0.29) * d.num("m", 1) for d in devs if d.kind in ("nfet", "pfet"))
    mim_um2 = sum(d.num("w") * d.num("l") for d in devs if d.kind == "mim")
    trim_um2 = 2 * c_trim / cox              # switched MOS caps, both sides: gate area (the pins drive the plates)
    tot = diff_um2 + mim_um2 + trim_um2
    out["area"] = {
        "holds": tot * 3 <= rows["area_um2"],
        "basis": f"devices {diff_um2:.1f} um2 (gates {gate_um2:.1f}, 0.29 um diffusion each side) + MIM {mim_um2:.1f} "
                 f"+ trim bank ~{trim_um2:.1f} = {tot:.1f} um2; the row allows x{rows['area_um2'] / tot:.1f} for "
                 f"wiring, wells and spacing (held to x3)",
        "cost": f"Ctail sets most of it: the MIM gives {fs[0]['mim_ff'] / mim_um2:.2f} fF/um2 (op readback), "
                f"the MOS caps {cox:.2f} fF/um2; a Ctail x2 for gain costs {mim_um2:.0f} um2 more",
    }
    return out


# ------------------------------------------------------------------ top level
def _corners(corners):
    if isinstance(corners, str):
        try:
            return corner_set(corners)
        except Exception:
            return [corner_by_name(c) for c in corners.split(",")]
    return [c if isinstance(c, Corner) else corner_by_name(c) for c in corners]


def analyse(netlist: Path, cell: str, corners, folder: Path, conf: BenchConf = BenchConf(cycles=4),
            extracted_caps: dict = None, workers: int = None, mc_samples: int = 0, progress=print,
            couplings: dict = None) -> dict:
    """Run parts 1-6 at each corner (2 ngspice runs per corner: op_caps and split_bench,
    each in its own folder under `folder`) and return one JSON-able dict:
    {"cell", "netlist", "view", "conf", "corners": {name: corner_figures(...) plus
    "caps" (op_caps)}, "offset_sizes", "limits", "mc" (when mc_samples > 0), "plots"}.
    `extracted_caps` = signoff.net_caps(pex) when `netlist` is the extracted one."""
    t0 = time.time()
    cs = _corners(corners)
    folder = Path(folder)
    devs = subckt_devices(netlist, cell)
    pairs = pair_sigmas(devs)
    jobs = []
    for c in cs:
        jobs.append((("op", c.name), op_caps, netlist, cell, c, folder / c.name / "op", conf))
        jobs.append((("tran", c.name), split_bench, netlist, cell, c, folder / c.name / "split", conf))
    if mc_samples:
        sizes = {}
        for role in PAIR_ROLES:
            d = next(iter(classify(devs)[role].values()))[0]
            sizes[role] = (d.model.lower(), d.num("w"), d.num("l"), int(d.num("nf", 1)))
        jobs.append((("mc", cs[0].name), mismatch_mc, cs[0], folder / "mc", sizes, mc_samples, 1))
    progress(f"hand: {len(jobs)} ngspice runs for {cell} at {', '.join(c.name for c in cs)}")
    res = run_many(jobs, workers=workers, progress=progress)
    figs = {}
    for c in cs:
        caps = res[("op", c.name)]
        if extracted_caps is not None:
            caps = with_extracted(caps, extracted_caps, couplings)
        f = corner_figures(caps, res[("tran", c.name)], pairs, c, conf)
        f["caps"] = caps
        f["split"] = {k: v for k, v in res[("tran", c.name)].items()}
        figs[c.name] = f
    out = {"cell": cell, "netlist": str(netlist), "view": "extracted" if extracted_caps is not None else "schematic",
           "conf": {"cycles": conf.cycles, "vin_mv": conf.vin_mv, "vdd": conf.vdd, "vcm": conf.vcm},
           "formula_tol": FORMULA_TOL, "corners": figs, "limits": limits(figs, devs, conf),
           "mismatch_source": kit_mismatch_model(NFET)["files"]}
    if mc_samples:
        mc = res[("mc", cs[0].name)]
        out["mc"] = {}
        for role, sz in sizes.items():
            kit_mv = kit_sigma_vth(*sz[:3]) * math.sqrt(2) * 1e3
            out["mc"][role] = {"kit_formula_pair_mv": kit_mv, **mc[role],
                               "agrees": mc_agrees(kit_mv, mc[role]["sigma_pair_mv"])}
    try:
        out["plots"] = [str(plot(figs, folder / "hand.png", f"{cell} ({out['view']})", conf))]
    except Exception as e:  # a plot is a by-product: say why it is missing
        out["plots"] = [f"plot failed: {e}"]
    out["runtime_s"] = time.time() - t0
    return out


# ------------------------------------------------------------------ 7: Ctail faults
def _bench_run(netlist, cell, corner, folder, conf):
    """bench.run; when a fault leaves a `meas` without a number (bench.run raises: e.g.
    no decision within the half period, so no delay), the same run's log is read with
    spice.parse_log: the energy lines (printed whatever the delays) and dec_k, judged
    with bench.decision_right; a cycle without a delay counts as infinitely slow."""
    try:
        return main_bench.run(netlist, cell, corner, folder, conf)
    except SpiceError as e:
        log = Path(folder) / "tran.log"
        raw = parse_log(log.read_text(errors="replace")) if log.is_file() else {}
        if not all(k in raw for k in ("energy", "e_vdd", "e_clk")):
            raise
        n = conf.cycles
        signs = main_bench._signs(n)
        decs = [raw.get(f"dec_{k}", float("nan")) for k in range(1, n + 1)]
        delays = [raw.get(f"delay_{k}", float("inf")) * 1e9 for k in range(2, n + 1)]
        return {"energy_fj": raw["energy"] * 1e15, "e_vdd_fj": raw["e_vdd"] * 1e15, "e_clk_fj": raw["e_clk"] * 1e15,
                "delay_max_ns": max(delays),
                "wrong_decisions": sum(1 for s_, d in zip(signs, decs) if not main_bench.decision_right(s_, d, conf.vdd)),
                "vd1_v": _mean(raw.get(f"vd1_{k}") for k in range(2, n + 1)),
                "vd2_v": _mean(raw.get(f"vd2_{k}") for k in range(2, n + 1)),
                "bench_error": str(e).splitlines()[0]}


def static_current_deck(netlist: Path, cell: str, corner: Corner, conf: BenchConf, ports) -> str:
    """DC operating point with CLK low (the reset half), inputs at VCM, trim pins at VDD,
    the output loads: prints the current drawn from VDD (A, positive when sourced)."""
    return "\n".join([
        f"* {cell} static supply current in reset, corner {corner.name}",
        f'.lib "{kit.spice_lib()}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f"VDD vdd 0 {conf.vdd:g}", "VSS vss 0 0", "VCLK clk 0 0",
        f"VINP inp 0 {conf.vcm:g}", f"VINN inn 0 {conf.vcm:g}",
        f"XDUT {conf.dut_pins(ports)} {cell}",
        f"CLP outp 0 {conf.cload_ff:g}f", f"CLN outn 0 {conf.cload_ff:g}f",
        ".control", "op", "let i_static = -i(vdd)", "echo i_static = $&i_static", "quit", ".endc", ".end", ""])


def static_current(netlist: Path, cell: str, corner: Corner, folder: Path, conf: BenchConf) -> float:
    """The supply current (A) of `netlist` at its reset DC point (static_current_deck)."""
    raw = run_deck(static_current_deck(netlist, cell, corner, conf, subckt_ports(netlist, cell)),
                   Path(folder), "static", expect=["i_static"])
    return raw["i_static"]


# the faults energy_faults plants: the two Ctail faults (the brief's words) and the net
# short the hand analysis picks when Ctail cannot raise energy past the row (v7)
ENERGY_FAULTS = ("ctail_open", "ctail_short", "ckn_gate_vdd")
# the faults whose pre-amp part (split-supply bench) the prediction is about; the clock
# short's excess is in the clock inverter, its prediction the static current
SPLIT_FAULTS = ("ctail_open", "ctail_short")


def ctail_faults(folder: Path, corner, conf: BenchConf = BenchConf(cycles=4), params: CompParams = CompParams(),
                 limit_fj: float = LIMIT_FJ, workers: int = None, progress=print, nominal: dict = None) -> dict:
    """Write the nominal and the ENERGY_FAULTS netlists with the generator, run bench.run
    (the main bench) and split_bench on each fault, op_caps and split_bench on the
    nominal (and the clock short's static current), and return {fault:
    {"predicted_energy_fj", "predicted_pre_fj", "energy_fj", "e_pre_fj" (measured on
    VDDP), "delay_max_ns", "wrong_decisions", "rises_past_limit"}, "nominal": {...},
    "confirmed_by": [faults past limit_fj, predicted and measured]} (module docstring, 7).
    `nominal`: an analyse() corner entry of the same params, corner and conf (its "caps"
    and "split") to reuse instead of running the nominal op and split bench again."""
    c = corner if isinstance(corner, Corner) else corner_by_name(corner)
    folder = Path(folder)
    nets = {f: write_netlist(folder / f / f"{CELL}.spice", params, CELL, None if f == "nominal" else f)
            for f in ("nominal",) + ENERGY_FAULTS}
    jobs = [] if nominal else [
        (("op", "nominal"), op_caps, nets["nominal"], CELL, c, folder / "nominal" / "op", conf),
        (("split", "nominal"), split_bench, nets["nominal"], CELL, c, folder / "nominal" / "split", conf)]
    for f in ENERGY_FAULTS:
        jobs.append((("bench", f), _bench_run, nets[f], CELL, c, folder / f / "bench", conf))
        if f in SPLIT_FAULTS:
            jobs.append((("split", f), split_bench, nets[f], CELL, c, folder / f / "split", conf, False))
    # the clock short's static current in reset (its hand prediction)
    jobs.append((("static", "ckn_gate_vdd"), static_current, nets["ckn_gate_vdd"], CELL, c,
                 folder / "ckn_gate_vdd" / "static", conf))
    progress(f"ctail_faults: {len(jobs)} ngspice runs at {c.name}")
    res = run_many(jobs, workers=workers, progress=progress)
    if nominal:
        if nominal.get("corner") != c.name:
            raise HandError(f"ctail_faults: the nominal figures are of {nominal.get('corner')}, not {c.name}")
        caps, nom = nominal["caps"], nominal["split"]
    else:
        caps, nom = res[("op", "nominal")], res[("split", "nominal")]
    vdd = conf.vdd
    rest = nom["e_vdd_rest_fj"] + nom["e_clk_fj"]           # latch, inverters, clock pin
    e_pre_nom = energy_formula_fj(caps["cp_ff"], vdd, nom["vd1_v"], nom["vd2_v"])
    c_par = caps["c_vcap_dev_ff"]                            # VCAP without the MIM (CS starts near Vq)
    pre = {
        # open: Di gives up C_par.Vq (Vq = nominal VCAP at the end of comparison)
        "ctail_open": vdd * c_par * nom["vq_v"],
        # short: Di discharges to 0: the formula with VD1 = VD2 = 0
        "ctail_short": energy_formula_fj(caps["cp_ff"], vdd, 0.0, 0.0),
        # clock short: the nominal pre-amp plus VDD x the static reset current for the
        # reset half period (T/2 - one edge), per comparison
        "ckn_gate_vdd": e_pre_nom + vdd * res[("static", "ckn_gate_vdd")]
        * (conf.period_ns / 2 - conf.clk_edge_ps / 1000.0) * 1e-9 * 1e15,
    }
    out = {"corner": c.name, "limit_fj": limit_fj,
           "nominal": {"energy_fj": nom["energy_fj"], "e_pre_fj": nom["e_pre_meas_fj"],
                       "e_pre_formula_fj": e_pre_nom, "rest_fj": rest, "vq_v": nom["vq_v"],
                       "cp_ff": caps["cp_ff"], "ctail_ff": caps["ctail_ff"], "c_par_ff": c_par,
                       "delay_max_ns": nom["delay_max_ns"]}}
    for f in ENERGY_FAULTS:
        b, s = res[("bench", f)], res.get(("split", f), {})
        out[f] = {
            "predicted_pre_fj": pre[f],
            "predicted_energy_fj": rest + pre[f],
            "predicted_pre_cpv_fj": (2 * vdd * cp_charge_avg(caps, 0.0, vdd) * vdd if f == "ctail_short" else None),
            "energy_fj": b["energy_fj"],
            "e_pre_fj": s.get("e_pre_meas_fj"),        # None: not split (SPLIT_FAULTS)
            "vd1_v": b["vd1_v"], "vd2_v": b["vd2_v"],
            "delay_max_ns": b["delay_max_ns"],
            "wrong_decisions": b["wrong_decisions"],
            "rises_past_limit": b["energy_fj"] > limit_fj,
            "bench_note": b.get("bench_error"),
            "predicted_rises_past_limit": rest + pre[f] > limit_fj,
        }
    out["ckn_gate_vdd"]["static_current_ua"] = res[("static", "ckn_gate_vdd")] * 1e6
    out["confirmed_by"] = [f for f in ENERGY_FAULTS
                           if out[f]["rises_past_limit"] and out[f]["predicted_rises_past_limit"]]
    return out


# ------------------------------------------------------------------ plot
def plot(figs: dict, png: Path, title: str, conf: BenchConf = BenchConf()) -> Path:
    """PNG: left, Cp(V) of each corner (op levels) with the comparison-start Cp marked;
    right, the first corner's split-bench cycle 2 (Di+, Di-, ln, lp around the clock
    edge) with the decision instant (|ln-lp| = 50 mV) marked."""
    from ..plots import subplots
    import numpy as np
    fig, ax = subplots(1, 2, figsize=(11, 4.2))
    for name, f in figs.items():
        cv = f["caps"]["cp_curve"]
        ax[0].plot(cv["v"], cv["cp_ff"], marker="o", label=name)
    ax[0].set_xlabel("Di+ = Di- held at (V)")
    ax[0].set_ylabel("Cp per Di node (fF)")
    ax[0].set_title("Cp(V) at the comparison-start op")
    ax[0].grid(alpha=0.3)
    ax[0].legend(fontsize=8)
    first = next(iter(figs.values()))
    wave = Path(first["split"]["netlist_split"]).parent / "split_wave.txt"
    if wave.is_file():
        d = np.loadtxt(wave, skiprows=1)
        w = {k: d[:, i] for i, k in enumerate(SPLIT_WAVE)}
        tc = first["split"]["per_cycle"]["tclk"][1]
        td = first["split"]["per_cycle"]["tdec"][1]
        m = (w["time"] > tc - 0.5e-9) & (w["time"] < tc + 2e-9)
        t = w["time"][m] * 1e9
        for k, ls in (("dip", "-"), ("din", "--"), ("ln", "-"), ("lp", "--")):
            ax[1].plot(t, w[k][m], ls=ls, label=k)
        ax[1].axvline(tc * 1e9, color="k", lw=0.8, label="CLK VDD/2")
        if td:
            ax[1].axvline(td * 1e9, color="C3", lw=0.8, label="decision (|ln-lp| 50 mV)")
        ax[1].set_xlabel("time (ns)")
        ax[1].set_ylabel("V")
        ax[1].set_title(f"{first['corner']}: cycle 2, gain at decision {first['gain_decision']:.2f}")
        ax[1].grid(alpha=0.3)
        ax[1].legend(fontsize=7)
    fig.suptitle(title)
    return save_png(fig, png, dpi=90)


def summary_lines(res: dict):
    """Readable lines of an analyse() result (the __main__ prints them before the JSON)."""
    out = [f"hand analysis of {res['cell']} ({res['view']})"]
    for name, f in res["corners"].items():
        out.append(f"  {name}: Cp {f['cp_ff']:.2f} fF (AC {f['cp_ac_ff']:.2f}, charge {f['cp_charge_ff']:.2f}), "
                   f"Ctail {f['ctail_ff']:.2f} fF, gain formula {f['gain_formula']:.2f} vs decision "
                   f"{f['gain_decision']:.2f} (t_int {f['t_int_ns'] * 1e3:.0f} ps)")
        out.append(f"    energy: formula {f['e_formula_fj']:.2f} fJ vs VDDP {f['e_pre_meas_fj']:.2f} fJ, "
                   f"energy_formula_err {f['energy_formula_err']:+.3f} "
                   f"({'agrees' if f['formula_agrees'] else 'DISAGREES'} within {FORMULA_TOL:.0%}); "
                   f"hand total {f['energy_hand_fj']:.1f} fJ (measured {f['energy_meas_fj']:.1f})")
        o, n = f["offset"], f["noise"]
        out.append("    offset sigma_in %.2f mV: " % o["sigma_in_mv"] +
                   ", ".join(f"{r} {p['sigma_dvth_mv']:.1f}/{p['gain']:.2f}x{p['to_di']:.3g} = {p['sigma_in_mv']:.2f}"
                             for r, p in o["pairs"].items()))
        out.append(f"    noise (pre-amp): kT/C {n['ktc_mv']:.3f}, pair {n['pair_mv']:.3f} (gm-at-op form "
                   f"{n['pair_gm_op_mv']:.3f}), rss {n['preamp_mv']:.3f} mV")
        out.append(f"    delay: hand {f['delay_hand_ns']:.3f} ns (tau {f['tau_latch_ps']:.0f} ps), measured {f['delay_meas_ns']:.3f} ns")
    for row, v in res["limits"].items():
        out.append(f"  {row}: {'holds' if v['holds'] else 'DOES NOT HOLD'}: {v['basis']}; cost: {v['cost']}")
    return out


def main(argv=None):
    import argparse
    from .signoff import net_caps
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", help="scratch folder for the runs")
    ap.add_argument("--netlist", default=None, help="netlist (default: the generator's schematic)")
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("--corners", default="short", help="named set or comma-separated corners")
    ap.add_argument("--extracted", action="store_true", help="the netlist is extracted: add its net C")
    ap.add_argument("--cycles", type=int, default=4)
    ap.add_argument("--mc", type=int, default=0, help="Monte Carlo check of the kit's mismatch (instances)")
    ap.add_argument("--faults", default=None, help="also run ctail_faults at this corner")
    a = ap.parse_args(argv)
    folder = Path(a.folder)
    net = Path(a.netlist) if a.netlist else write_netlist(folder / "netlist" / f"{CELL}.spice")
    conf = BenchConf(cycles=a.cycles)
    res = analyse(net, a.cell, a.corners, folder, conf, net_caps(net) if a.extracted else None, mc_samples=a.mc)
    if a.faults:
        res["ctail_faults"] = ctail_faults(folder / "faults", a.faults, conf)
    for line in summary_lines(res):
        print(line)
    if a.faults:
        for f in ("ctail_open", "ctail_short"):
            r = res["ctail_faults"][f]
            print(f"  {f}: predicted {r['predicted_energy_fj']:.1f} fJ, measured {r['energy_fj']:.1f} fJ "
                  f"(pre-amp {r['e_pre_fj']:.1f}), delay {r['delay_max_ns']:.3f} ns, wrong {r['wrong_decisions']}, "
                  f"past {res['ctail_faults']['limit_fj']:g} fJ: {r['rises_past_limit']}")
    print(json.dumps(jsonable(res), indent=1))
    return 0


def jsonable(x):
    """A copy of x with non-finite floats as strings ("inf", "nan") and paths as text:
    strict JSON."""
    if isinstance(x, dict):
        return {str(k): jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [jsonable(v) for v in x]
    if isinstance(x, float) and not math.isfinite(x):
        return str(x)
    if isinstance(x, (str, int, float, bool)) or x is None:
        return x
    return str(x)


if __name__ == "__main__":
    raise SystemExit(main())
