"""Hdl21 generator of the dynamic-bias comparator core (Bindra et al., Fig. 2).

Pre-amplifier: input pair M1/M2 on a common source node CS, clocked tail switch M3a
(CS to VCAP, on while CLK is high), M3b discharging the tail capacitor Ctail in reset
(gate CLKB), Ctail as a cap_mim_m3_1 from VCAP to VSS, precharge PMOS M4/M5 pulling
Di-/Di+ to VDD while CLK is low. During comparison Di+/Di- discharge into Ctail; the
rising VCAP quenches the pair, so Di+/Di- only partly discharge.

Second stage: a StrongARM latch whose NMOS input pair M6/M7 is driven by Di+/Di-,
cross-coupled inverters M9..M12, reset PMOS M13..M16 on the outputs and the internal
nodes, a long-L tail M8 (weak, so the pre-amp builds gain before the latch fires;
design-facts.md: a hard tail samples the pre-amp's reversed first transient), and two
output inverters. A clock inverter makes CLKB for M3b.

Naming: INP > INN makes M1 conduct more, so Di- (M1's drain, net `din`) falls faster,
Di+ (`dip`) stays higher, latch node LN (under M6, gate Di+) falls, and OUTP = NOT LN
goes high. Sign convention: OUTP=1 means INP > INN.

The subcircuit written here is the one every bench simulates and LVS compares against.
Module names are explicit and stable (cell name shared with Magic and netgen).
"""
from pathlib import Path

import hdl21 as h
from sky130_hdl21.pdk_data import MosParams, Sky130MimParams
from sky130_hdl21.primitives.primitives import NMOS_1p8V_STD, PMOS_1p8V_STD
from sky130_hdl21.primitives.prim_dicts import caps as _caps

from ..spice import logical_lines

MIM = _caps["MIM_M3"]
CELL = "axeron_dbcomp"  # subcircuit == Magic cell == netgen cell


@h.paramclass
class Dev:
    """One MOSFET's drawn size (um). w is the total width; w/nf is the finger width."""

    w = h.Param(dtype=float, desc="total width, um", default=1.0)
    l = h.Param(dtype=float, desc="length, um", default=0.15)
    nf = h.Param(dtype=int, desc="fingers", default=1)


@h.paramclass
class CompParams:
    """Sizes of the dynamic-bias comparator. Defaults are the signed-off design point;
    the reasons are in axeron/comparator/README.md and axeron/comparator/hand.py."""

    pair = h.Param(dtype=Dev, desc="M1/M2 input pair (Pelgrom: 9.7 mV.um/sqrt(WL) per pair); W/L 8: the "
                   "overdrive that puts the half-width fault outside the trim range at every corner",
                   default=Dev(w=4.0, l=0.5, nf=2))
    tail = h.Param(dtype=Dev, desc="M3a clocked tail switch CS->VCAP; narrow: it limits the pair's "
                   "starting current (lower start-point noise density, less clock load)",
                   default=Dev(w=0.42, l=0.15))
    tailrst = h.Param(dtype=Dev, desc="M3b Ctail discharge in reset (gate CLKB)", default=Dev(w=0.42, l=0.15))
    ctail_w = h.Param(dtype=float, desc="Ctail MIM width, um; 8 (v7): Ctail ~9 x Cp keeps the pair's current "
                      "flat until the latch decides (noise by the brief's method, gain for the offset window)",
                      default=8.0)
    ctail_l = h.Param(dtype=float, desc="Ctail MIM length, um", default=8.0)
    pre = h.Param(dtype=Dev, desc="M4/M5 Di precharge PMOS (gate CLK)", default=Dev(w=0.42, l=0.15))
    cdi = h.Param(dtype=Dev, desc="MOS capacitor on each Di node (nfet, S/D/B at VSS); the smallest "
                  "device: Cp is left to the pair, the latch inputs and the bank (v5)",
                  default=Dev(w=0.42, l=0.15))
    ckn = h.Param(dtype=Dev, desc="MCKN, NMOS of the clock inverter CLK -> clkb", default=Dev(w=0.42, l=0.15))
    ckp = h.Param(dtype=Dev, desc="MCKP, PMOS of the clock inverter CLK -> clkb", default=Dev(w=0.42, l=0.15))
    dlyn = h.Param(dtype=Dev, desc="MDN, NMOS of the delay inverter clkb -> clkd (fast fall)",
                   default=Dev(w=0.42, l=0.15))
    dlyp = h.Param(dtype=Dev, desc="MDP, PMOS of the delay inverter clkb -> clkd: long L, a slow rise "
                   "that holds the latch tail off while the pre-amp builds gain", default=Dev(w=0.42, l=2.0))
    lstack = h.Param(dtype=Dev, desc="M8S latch tail switch (gate CLK) stacked on M8: off at once when "
                     "CLK falls, so the latch never fights its reset", default=Dev(w=0.42, l=0.15))
    ltail = h.Param(dtype=Dev, desc="M8 latch tail NMOS (gate clkd, the delayed clock)",
                    default=Dev(w=0.42, l=0.15))
    lin = h.Param(dtype=Dev, desc="M6/M7 latch input NMOS (gates Di+/Di-)", default=Dev(w=1.0, l=0.2))
    lxn = h.Param(dtype=Dev, desc="M9/M10 latch cross-coupled NMOS", default=Dev(w=0.64, l=0.2))
    lxp = h.Param(dtype=Dev, desc="M11/M12 latch cross-coupled PMOS", default=Dev(w=0.64, l=0.2))
    lrst = h.Param(dtype=Dev, desc="M13..M16 latch reset PMOS (gate CLK)", default=Dev(w=0.42, l=0.15))
    invn = h.Param(dtype=Dev, desc="output inverters, NMOS (L 0.25: leakage)", default=Dev(w=0.42, l=0.25))
    invp = h.Param(dtype=Dev, desc="output inverters, PMOS (L 0.25: leakage)", default=Dev(w=0.55, l=0.25))
    trim_bits = h.Param(dtype=int, desc="trim bank bits per side (binary, code pins TP<k>/TN<k>)", default=5)
    trim_cap = h.Param(dtype=Dev, desc="trim unit MOS capacitor (nfet, gate on Di, drain = source = its "
                       "code pin); bit k is 2^k units wide. L 0.18: the extracted range at ss -40 C "
                       "clears 20 mV while the schematic range at ff -40 C stays under the half-width "
                       "fault's offset", default=Dev(w=0.42, l=0.18))
    trim_finger_w = h.Param(dtype=float, desc="widest finger of a trim capacitor, um: bit k is 2^k unit "
                            "widths in as few fingers as this allows (each finger's gate head and its "
                            "share of the Di bar are wiring C on Di)", default=1.68)


def _mos(d: Dev) -> MosParams:
    """Kit MOS parameters; m and mult are written equal (m multiplies, mult scales mismatch)."""
    return MosParams(w=d.w, l=d.l, nf=d.nf, m=1, mult=1)


def nmos(d: Dev):
    return NMOS_1p8V_STD(_mos(d))


def pmos(d: Dev):
    return PMOS_1p8V_STD(_mos(d))


# Planted schematic faults (the brief's): name -> what changes. Used by the flow's faults step.
FAULTS = {
    "half_width_m1": "M1 (the INP input device) at half its width: a key device mis-sized",
    # Ctail faults (hand.py ctail_faults predicts and measures their energy)
    "ctail_open": "Ctail's top plate disconnected from VCAP: the MIM stays, its top plate on a "
                  "floating net (ctail_float); VCAP keeps only M3A/M3B's parasitic C, so the pair "
                  "quenches at once and Di hardly discharges",
    "ctail_short": "VCAP merged into VSS (a net merge, no added element): M3A ties CS to VSS in "
                   "comparison, M3B and the MIM have both terminals on VSS; the pair never "
                   "quenches and Di discharges fully",
    # the energy fault the hand analysis picks (v7, hand.py energy_faults): a net short
    "ckn_gate_vdd": "MCKN's gate shorted to VDD (a net merge: the clock inverter's NMOS gate on VDD): "
                    "while CLK is low, MCKP and MCKN both conduct, a static path from VDD to VSS "
                    "for the whole reset half period",
}


def trim_dev(unit: Dev, k: int, finger_w_max: float) -> Dev:
    """Bit k's capacitor: 2^k unit widths (unit.w x unit.nf each) at the unit's length, in
    the fewest fingers no wider than finger_w_max (and no narrower than the unit's)."""
    w = unit.w * unit.nf * 2 ** k
    wf = max(unit.w, finger_w_max)
    nf = max(1, -(-round(w * 1000) // round(wf * 1000)))
    return Dev(w=round(w, 6), l=unit.l, nf=nf)


def trim_ports(bits: int):
    """Code pins of the trim bank: TP0..TP<bits-1> (capacitance on Di+), then TN0.. (Di-).
    Each pin is the plate (drain = source) of its bit's MOS capacitor (bit k: 2^k units),
    driven by the code's driver: ACTIVE LOW. A pin at VSS inverts the capacitor's channel
    (gate on Di, 1.0..1.8 V): its whole gate C is on Di; a pin at VDD holds the channel
    empty (Vgs = Di - VDD <= 0): only overlap and depletion C remain.
    A set TP bit adds capacitance on Di+: Di+ falls slower, OUTP is favoured, so a TP code
    moves the input-referred threshold negative (it cancels a positive offset); TN the
    other way."""
    return tuple(f"TP{k}" for k in range(bits)) + tuple(f"TN{k}" for k in range(bits))


def ports_of(p: CompParams = CompParams()):
    return BASE_PORTS + trim_ports(p.trim_bits)


def comparator(p: CompParams = CompParams(), name: str = CELL, fault: str = None) -> h.Module:
    """Build the comparator core module with the stable name `name`; `fault` plants one
    of FAULTS (never in a signed-off netlist)."""
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown schematic fault '{fault}' (known: {', '.join(FAULTS)})")
    if not 1 <= p.trim_bits <= 8:
        raise ValueError(f"trim_bits must be 1..8, not {p.trim_bits}")
    m1 = Dev(w=p.pair.w / 2, l=p.pair.l, nf=p.pair.nf) if fault == "half_width_m1" else p.pair

    m = h.Module(name=name)
    P = {n: m.add(h.Port(), name=n) for n in ("VDD", "VSS")}
    P.update({n: m.add(h.Input(), name=n) for n in ("CLK", "INP", "INN")})
    P.update({n: m.add(h.Output(), name=n) for n in ("OUTP", "OUTN")})
    P.update({n: m.add(h.Input(), name=n) for n in trim_ports(p.trim_bits)})
    VDD, VSS, CLK, INP, INN, OUTP, OUTN = (P[n] for n in BASE_PORTS)
    sig = lambda n: m.add(h.Signal(), name=n)  # noqa: E731
    dip, din, cs, clkb, clkd = sig("dip"), sig("din"), sig("cs"), sig("clkb"), sig("clkd")
    vcap = VSS if fault == "ctail_short" else sig("vcap")   # planted: VCAP merged into VSS
    ctop = sig("ctail_float") if fault == "ctail_open" else vcap  # planted: MIM top plate floating
    ln, lp, xn, xp, lt, ls = (sig(n) for n in ("ln", "lp", "xn", "xp", "lt", "ls"))

    def add(inst_name, dev, **conns):
        m.add(dev(**conns), name=inst_name)

    # pre-amplifier
    add("M1", nmos(m1), d=din, g=INP, s=cs, b=VSS)
    add("M2", nmos(p.pair), d=dip, g=INN, s=cs, b=VSS)
    add("M3A", nmos(p.tail), d=cs, g=CLK, s=vcap, b=VSS)
    add("M3B", nmos(p.tailrst), d=vcap, g=clkb, s=VSS, b=VSS)
    add("CT", MIM(Sky130MimParams(w=p.ctail_w, l=p.ctail_l, mf=1)), p=ctop, n=VSS)
    add("M4", pmos(p.pre), d=din, g=CLK, s=VDD, b=VDD)
    add("M5", pmos(p.pre), d=dip, g=CLK, s=VDD, b=VDD)
    add("MCP", nmos(p.cdi), d=VSS, g=dip, s=VSS, b=VSS)
    add("MCN", nmos(p.cdi), d=VSS, g=din, s=VSS, b=VSS)
    # trim bank: bit k = a MOS capacitor of 2^k unit widths (trim_dev), gate on Di, drain = source =
    # its code pin (active low: the pin at VSS puts the capacitor on Di)
    for side, di in (("P", dip), ("N", din)):
        for k in range(p.trim_bits):
            u = p.trim_cap
            pin = P[f"T{side}{k}"]
            add(f"MT{side}C{k}", nmos(trim_dev(u, k, p.trim_finger_w)), d=pin, g=di, s=pin, b=VSS)
    # clocks: CLK -> clkb (M3B), clkb -> clkd (slow rise: the latch tail waits for the pre-amp)
    add("MCKN", nmos(p.ckn), d=clkb, g=VDD if fault == "ckn_gate_vdd" else CLK, s=VSS, b=VSS)
    add("MCKP", pmos(p.ckp), d=clkb, g=CLK, s=VDD, b=VDD)
    add("MDN", nmos(p.dlyn), d=clkd, g=clkb, s=VSS, b=VSS)
    add("MDP", pmos(p.dlyp), d=clkd, g=clkb, s=VDD, b=VDD)
    # StrongARM latch; tail = M8S (CLK) over M8 (clkd)
    add("M8S", nmos(p.lstack), d=lt, g=CLK, s=ls, b=VSS)
    add("M8", nmos(p.ltail), d=ls, g=clkd, s=VSS, b=VSS)
    add("M6", nmos(p.lin), d=xn, g=dip, s=lt, b=VSS)
    add("M7", nmos(p.lin), d=xp, g=din, s=lt, b=VSS)
    add("M9", nmos(p.lxn), d=ln, g=lp, s=xn, b=VSS)
    add("M10", nmos(p.lxn), d=lp, g=ln, s=xp, b=VSS)
    add("M11", pmos(p.lxp), d=ln, g=lp, s=VDD, b=VDD)
    add("M12", pmos(p.lxp), d=lp, g=ln, s=VDD, b=VDD)
    add("M13", pmos(p.lrst), d=ln, g=CLK, s=VDD, b=VDD)
    add("M14", pmos(p.lrst), d=lp, g=CLK, s=VDD, b=VDD)
    add("M15", pmos(p.lrst), d=xn, g=CLK, s=VDD, b=VDD)
    add("M16", pmos(p.lrst), d=xp, g=CLK, s=VDD, b=VDD)
    # output inverters: OUTP = NOT LN, OUTN = NOT LP
    add("MOPN", nmos(p.invn), d=OUTP, g=ln, s=VSS, b=VSS)
    add("MOPP", pmos(p.invp), d=OUTP, g=ln, s=VDD, b=VDD)
    add("MONN", nmos(p.invn), d=OUTN, g=lp, s=VSS, b=VSS)
    add("MONP", pmos(p.invp), d=OUTN, g=lp, s=VDD, b=VDD)
    return m


BASE_PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN")
PORTS = ports_of(CompParams())   # the default cell's pins, in subcircuit order
# bench node of each base pin (every bench deck of this package uses these names)
BENCH_NODE = {"VDD": "vdd", "VSS": "vss", "CLK": "clk", "INP": "inp", "INN": "inn",
              "OUTP": "outp", "OUTN": "outn"}


def trim_code_bits(port: str, code_p: int = 0, code_n: int = 0):
    """The level (1 or 0) of a trim code pin for the codes (code_p on TP<k>, code_n on
    TN<k>); None when `port` is not a trim pin."""
    import re
    mt = re.fullmatch(r"T([PN])(\d+)", port.upper())
    if not mt:
        return None
    code = code_p if mt.group(1) == "P" else code_n
    return (int(code) >> int(mt.group(2))) & 1


def dut_nodes(ports, code_p: int = 0, code_n: int = 0, node: dict = None):
    """Bench nodes for the DUT's pins in order: base pins through `node` (default
    BENCH_NODE), trim code pins (active low) tied to the VSS node (bit set: capacitor on
    Di) or the VDD node (bit clear): every code pin is driven in every bench."""
    node = node or BENCH_NODE
    out = []
    for p in ports:
        b = trim_code_bits(p, code_p, code_n)
        if b is None:
            out.append(node[p.upper()])
        else:
            out.append(node["VSS"] if b else node["VDD"])
    return out


def check_code(code: int, bits: int):
    if not 0 <= int(code) < 2 ** bits:
        raise ValueError(f"trim code {code} outside 0..{2 ** bits - 1} ({bits} bits)")


def write_netlist(dest: Path, p: CompParams = CompParams(), name: str = CELL, fault: str = None) -> Path:
    """Write the comparator subcircuit (ngspice/SPICE) to `dest` and return it.
    The file is deleted first and must exist afterwards (artifact guard)."""
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    if dest.exists():
        dest.unlink()
    with open(dest, "w") as f:
        h.netlist(comparator(p, name, fault), f, fmt="spice")
    want = list(ports_of(p))
    if subckt_ports(dest, name) != want:
        raise RuntimeError(f"netlist {dest}: subcircuit {name} lacks ports {want}")
    return dest


def subckt_ports(netlist: Path, name: str = CELL):
    """Port order of `.subckt name` in a SPICE file (continuation lines joined); the
    bench instantiates the schematic and the extracted netlist through this."""
    for ln in logical_lines(netlist):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    raise RuntimeError(f"no .subckt {name} in {netlist}")


if __name__ == "__main__":
    import sys
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/comparator/netlist/axeron_dbcomp.spice")
    print(write_netlist(out))
