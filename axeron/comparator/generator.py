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

    pair = h.Param(dtype=Dev, desc="M1/M2 input pair (Pelgrom: 9.7 mV.um/sqrt(WL) per pair)",
                   default=Dev(w=8.0, l=0.25, nf=4))
    tail = h.Param(dtype=Dev, desc="M3a clocked tail switch CS->VCAP", default=Dev(w=2.0, l=0.15, nf=2))
    tailrst = h.Param(dtype=Dev, desc="M3b Ctail discharge in reset (gate CLKB)", default=Dev(w=0.84, l=0.15))
    ctail_w = h.Param(dtype=float, desc="Ctail MIM width, um", default=5.0)
    ctail_l = h.Param(dtype=float, desc="Ctail MIM length, um", default=5.0)
    pre = h.Param(dtype=Dev, desc="M4/M5 Di precharge PMOS (gate CLK)", default=Dev(w=1.0, l=0.15))
    cdi = h.Param(dtype=Dev, desc="MOS capacitor on each Di node (nfet, S/D/B at VSS) setting Cp",
                  default=Dev(w=2.0, l=1.0))
    lin = h.Param(dtype=Dev, desc="M6/M7 latch input NMOS (gates Di+/Di-)", default=Dev(w=0.84, l=0.15))
    ltail = h.Param(dtype=Dev, desc="M8 latch tail NMOS (gate CLK), long L = late, weak start",
                    default=Dev(w=0.42, l=1.0))
    lxn = h.Param(dtype=Dev, desc="M9/M10 latch cross-coupled NMOS", default=Dev(w=0.55, l=0.15))
    lxp = h.Param(dtype=Dev, desc="M11/M12 latch cross-coupled PMOS", default=Dev(w=0.55, l=0.15))
    lrst = h.Param(dtype=Dev, desc="M13..M16 latch reset PMOS (gate CLK)", default=Dev(w=0.55, l=0.15))
    invn = h.Param(dtype=Dev, desc="output and clock inverters, NMOS (L 0.25: leakage)",
                   default=Dev(w=0.42, l=0.25))
    invp = h.Param(dtype=Dev, desc="output and clock inverters, PMOS (L 0.25: leakage)",
                   default=Dev(w=0.55, l=0.25))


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
}


def comparator(p: CompParams = CompParams(), name: str = CELL, fault: str = None) -> h.Module:
    """Build the comparator core module with the stable name `name`; `fault` plants one
    of FAULTS (never in a signed-off netlist)."""
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown schematic fault '{fault}' (known: {', '.join(FAULTS)})")
    m1 = Dev(w=p.pair.w / 2, l=p.pair.l, nf=p.pair.nf) if fault == "half_width_m1" else p.pair

    @h.module
    class Core:
        VDD, VSS = h.Ports(2)
        CLK, INP, INN = h.Inputs(3)
        OUTP, OUTN = h.Outputs(2)
        # internal nets
        if fault == "ctail_short":  # planted: VCAP merged into VSS
            dip, din, cs, clkb = h.Signals(4)
        else:
            dip, din, cs, vcap, clkb = h.Signals(5)
        if fault == "ctail_open":  # planted: the MIM's top plate on its own floating net
            ctail_float = h.Signal()
        ln, lp, xn, xp, lt = h.Signals(5)

        # pre-amplifier
        M1 = nmos(m1)(d=din, g=INP, s=cs, b=VSS)
        M2 = nmos(p.pair)(d=dip, g=INN, s=cs, b=VSS)
        M3A = nmos(p.tail)(d=cs, g=CLK, s=VSS if fault == "ctail_short" else vcap, b=VSS)
        M3B = nmos(p.tailrst)(d=VSS if fault == "ctail_short" else vcap, g=clkb, s=VSS, b=VSS)
        CT = MIM(Sky130MimParams(w=p.ctail_w, l=p.ctail_l, mf=1))(
            p=VSS if fault == "ctail_short" else ctail_float if fault == "ctail_open" else vcap, n=VSS)
        M4 = pmos(p.pre)(d=din, g=CLK, s=VDD, b=VDD)
        M5 = pmos(p.pre)(d=dip, g=CLK, s=VDD, b=VDD)
        MCP = nmos(p.cdi)(d=VSS, g=dip, s=VSS, b=VSS)
        MCN = nmos(p.cdi)(d=VSS, g=din, s=VSS, b=VSS)
        # clock inverter for M3b
        MCKN = nmos(p.invn)(d=clkb, g=CLK, s=VSS, b=VSS)
        MCKP = pmos(p.invp)(d=clkb, g=CLK, s=VDD, b=VDD)
        # StrongARM latch
        M8 = nmos(p.ltail)(d=lt, g=CLK, s=VSS, b=VSS)
        M6 = nmos(p.lin)(d=xn, g=dip, s=lt, b=VSS)
        M7 = nmos(p.lin)(d=xp, g=din, s=lt, b=VSS)
        M9 = nmos(p.lxn)(d=ln, g=lp, s=xn, b=VSS)
        M10 = nmos(p.lxn)(d=lp, g=ln, s=xp, b=VSS)
        M11 = pmos(p.lxp)(d=ln, g=lp, s=VDD, b=VDD)
        M12 = pmos(p.lxp)(d=lp, g=ln, s=VDD, b=VDD)
        M13 = pmos(p.lrst)(d=ln, g=CLK, s=VDD, b=VDD)
        M14 = pmos(p.lrst)(d=lp, g=CLK, s=VDD, b=VDD)
        M15 = pmos(p.lrst)(d=xn, g=CLK, s=VDD, b=VDD)
        M16 = pmos(p.lrst)(d=xp, g=CLK, s=VDD, b=VDD)
        # output inverters: OUTP = NOT LN, OUTN = NOT LP
        MOPN = nmos(p.invn)(d=OUTP, g=ln, s=VSS, b=VSS)
        MOPP = pmos(p.invp)(d=OUTP, g=ln, s=VDD, b=VDD)
        MONN = nmos(p.invn)(d=OUTN, g=lp, s=VSS, b=VSS)
        MONP = pmos(p.invp)(d=OUTN, g=lp, s=VDD, b=VDD)

    Core.name = name
    return Core


PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN")


def write_netlist(dest: Path, p: CompParams = CompParams(), name: str = CELL, fault: str = None) -> Path:
    """Write the comparator subcircuit (ngspice/SPICE) to `dest` and return it.
    The file is deleted first and must exist afterwards (artifact guard)."""
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    if dest.exists():
        dest.unlink()
    with open(dest, "w") as f:
        h.netlist(comparator(p, name, fault), f, fmt="spice")
    if subckt_ports(dest, name) != list(PORTS):
        raise RuntimeError(f"netlist {dest}: subcircuit {name} lacks ports {PORTS}")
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
