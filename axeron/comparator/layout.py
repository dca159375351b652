"""Layout of the comparator cell `axeron_dbcomp`: Python that writes a Magic Tcl script.

Devices come only from the kit's generators (`magic::gencell_makecell
sky130::sky130_fd_pr__nfet_01v8 / pfet_01v8 / cap_mim_m3_1`), drawn with local
interconnect (li1) on their contacts only (viasrc/viadrn/viagate 0, and no gate contacts
at all on the four devices whose gates are joined by poly); everything else (poly
columns, contacts, vias, wires, taps, n-wells, labels, ports) is painted by the script
written here. Sizes (w total, l, nf) and connectivity are read from the Hdl21 module that
generator.comparator(params) builds, so the layout follows CompParams; positions are
packed from the generated cells' own extents and the rules below.

Floorplan (y grows upwards; mirror-symmetric about x = 0, left = Di+ / LN side, except the
centre column, the clock block and the balance trims named below):

  VDD rail (n-tap)    -----------------------------------------------------------------
  CLK line (li1)      gates of M5 M13 M15 | M16 M14 M4; one via stack on the axis, and
                      CLK runs down the axis in metal3 to M8S's gate bar
  row C (PMOS)        M5 MOPP M13 M15 M11 | M12 M16 M14 MONP M4
  gap B/C             the LN/LP crossing (two ~1 um metal1 lines at the axis), poly
                      gate columns, the xn/xp and OUTP/OUTN risers
  row B (NMOS)            MOPN     M6 M9 | M10 M7     MONN
  region A            the lt bar (metal1) under row B; the tail stack on the axis,
                      rotated: M8S (gate CLK, lt strip up) over M8 (gate clkd, VSS strip
                      down); under it the clock block:
                        row PK (n-well island)  n-tap  MCKP  MDP
                        row NK                  MCKN   M3A   M3B   MDN
                      then the VSS tap rail (0.35 um further down than the rules ask)
  row P (pre-amp)         MCP M2 | M1 MCN     (Di bars on top, the cs bar below)
  trim bank           one row per capacitor part, biggest bit on top, right-aligned near
                      the axis: MTPC<k> | MTNC<k> (v5: no switches, the plate is the pin);
                      vcap (metal3) runs down the axis between the halves; the bank's
                      VSS rail under it
  bottom              MIM Ctail (drawn mirrored), vcap's via3 just under the bank's rail
  edges               metal2 straps at both edges (mirror images): VDD from the top rail
                      down to the clock block's VDD line (metal3 across the cell), and
                      below it at the same x, VSS from region A's rail to the bank's rail

Latch cluster. The cross-coupled inverters sit on the axis as two columns: M9 under M11
(gates joined by one poly column, no contact heads), M10 under M12 mirrored. Their drains
(the inner strips) are joined by a metal2 riser per side; LN runs in metal1 from its
riser to a single poly contact on the M10/M12 column, LP mirrored, one pad pitch higher:
the two lines cross once, under each other's riser, within ~1 um of the axis. M6 (xn
with M9 by a li1 bridge) and M15 (xn, li1 riser; its inner strip placed over M6's) stand
outside them; M13's drain joins LN by metal2 along row C; the output inverter is a third
column (MOPN under MOPP, poly gate column, one poly contact fed in li1 from M13's drain
strip; OUTP straight up in metal1).
The crossing is not mirror-symmetric (LN's line lies lower, LP's nearer row C's n-well),
and Magic's sidewall coupling goes to the nearest facing edge over micrometres. Two
measured corrections: metal1 tabs on the bottom of M9's and M10's drains (ln left, lp
right, CROSS_TAB_W, short of their gate poly) hide the crossing from the lt bar below,
so lt and CLK couple to ln and lp alike; and ln's metal2 runs LN_TRIM um beyond M13's
drain (over its VDD source) to give ln the supply capacitance lp has more (without it the
extracted cell's delays alternate with the input sign: an offset of the order of the
bench's 1 mV).
Tail. lt - M8S - ls - M8 - VSS as a rotated stack on the axis: M8S's lt strip faces the
slot between M9 and M10; a metal1 stub up the axis joins the lt bar, which reaches M6/M7's
outer strips; the two ls strips are joined in li1. M8S's two gate contacts carry a metal2
bar (CLK arrives on its middle from the axis metal3, leaves from its left pad into the
block); M8's right gate contact takes clkd in metal1, its source goes down in metal1
across row PK to M3B's source.
Clock block (under the tail). Row PK: an n-tap (VDD, li1 to MCKP's source, via stack to
the VDD metal3 line), MCKP (gate contact up, CLK), MDP (its 2 um gate's contact down: a
li1 clkb bus; its source by a li1 stub over its gate to a second VDD via stack); row NK,
gate contacts up: MCKN, M3A (joined by a li1 CLK lane), M3B, MDN (a li1 clkb lane, joined
to MDP's contact above). CLK: metal2 from M8S's bar (left pad) down and left to MCKP's
contact, on down past MCKP to the NK lane and right to M3A's contact. clkb: MCKP's drain by a li1 jog to MDP's contact, MCKN's
drain by metal1 up to that jog. clkd: metal1 from M8's gate contact right and down to
MDN's drain, MDP's drain joins it: about 4 um in all. vcap: the M3A-M3B li1 bridge, a via
stack, metal3 down the axis to the MIM. cs: from the cs bar under the pair up the axis in
metal2 to M3A's drain. VSS: MCKN's and MDN's sources down to the rail in metal1.
Pre-amp: each pair's drains (the inner strips of M1/M2) join in a li1 bar on top that
also takes the MOS capacitor's gate and rises in li1 at the row end to the precharge
PMOS (M5/M4); from that outer riser a li1 jog at M6's gate contact level (under MOPN and
M6's outer strip) reaches M6's gate: no Di riser beside the clock block, whose nets
differ left and right. A VSS li1 line along MOPN's source drop stands between that outer
riser and the block. The pair's sources join on a metal1 cs bar below.
Trim bank (per side, mirrored): Di leaves the Di bar at its outer end and runs down the
outer side in metal1, with a metal1 stub to each row's li1 bar over the capacitor's gate
contacts (above, and below too where the kit alternates them, L < 0.26); a capacitor of
more than BANK_MAX_NF fingers is drawn as parallel parts (netgen sums them), one row
each, BANK_AXIS_GAP (plus a pad) from the axis. The code pin TP<k> is a metal1 strap over
the capacitor's strips (its drain = source, the plate; parts of one bit joined at their
inner strip), labelled as the pin on its inner end.
MIM (bottom plate metal3 = VSS, top plate metal4 = vcap) below everything, away from
every latch node; vcap lands on a metal3 pad and via3 kept capm.11 clear; the bottom
plate reaches the bank's rail through a via2 in its wide margin and metal2.

Mirror symmetry: the left half's devices and wiring are drawn once and mirrored with
MIRROR_DEV / MIRROR_NET; the LN/LP crossing, the tail, the clock block, the axis wiring,
the MIM and the two balance trims are drawn whole.

Planted faults for tests (FAULTS): fault="short_di" adds li1 joining the dip and din
bars; fault="cut_spacing" stretches the vcap metal3 landing towards the MIM until it is
closer than capm.11 allows; fault="open_net" cuts the OUTP metal1 line between the output
inverter's NMOS and PMOS drains (a gap of met1.2 + slack just above the OUTP label, both
pieces kept above met1.6), so MOPP's drain is a net of its own: an open for LVS, not a
DRC error. The self-check runs on the layout as designed; the cut is made after it, and
a second self-check must then find that one open (OUTP in two pieces) and nothing else.

Coordinates are integers in nm (Magic's sky130 grid is 5 nm); rules are named below.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import magic
from .generator import CELL, CompParams, comparator, ports_of

# ------------------------------------------------------------------ design rules (um)
# (sky130 rule names; Magic's contact areas include the cut and its minimum enclosure)
LI_W = 0.17           # li.1   local interconnect width
LI_S = 0.17           # li.3   local interconnect spacing
LICON_W = 0.17        # licon.1 contact size
LI_LICON_EXT = 0.08   # li.5   li overlap of licon in one direction
TAP_LICON_ENC = 0.12  # licon.7 tap overlap of licon (one direction; used all round)
MCON_W = 0.17         # ct.1
MCON_M1_ENC = 0.03    # met1.4  metal1 overlap of mcon
MCON_M1_EXT = 0.06    # met1.5  metal1 overlap of mcon in one direction
MET1_W = 0.14         # met1.1
MET1_S = 0.14         # met1.2
VIA1_W = 0.26         # via.1a + 2*via.4a (Magic via1 area: 0.15 cut + 0.055 each side)
VIA1_EXT = 0.03       # via.5a - via.4a / met2.5 - met2.4 (one direction, m1 and m2)
MET2_W = 0.14         # met2.1
MET2_S = 0.14         # met2.2
VIA2_W = 0.28         # via2.1a + 2*via2.4
VIA2_M2_EXT = 0.045   # via2.4a met2 overlap of via2 (one direction)
MET3_S = 0.30         # met3.2
MET3_PAD = 0.50       # met3.6 min area 0.24 um2 -> 0.5 x 0.5 landing pad
VIA3_W = 0.32         # via3.1 + 2*via3.4
MET4_WIRE = 0.50      # met4.1 is 0.30; a wide leg to the MIM top plate
CAPM_11 = 1.34        # capm.11 spacing of capm to unrelated metal3
CAPM_8 = 0.10         # capm.8 spacing of via2 to capm
DIFF_S = 0.27         # difftap.3 diffusion spacing
POLY_S = 0.21         # poly.2
POLY_DIFF_S = 0.075   # poly.4 poly to diffusion
TAP_DIFF_S = 0.27     # difftap.3 tap to diffusion
TAP_PC_S = 0.235      # licon.9 + psdm.5a poly contact to p-diffusion (p-tap, PMOS)
POLY_TAP_S = 0.055    # poly.5 poly to tap
PC_DIFF_S = 0.19      # licon.14 poly contact to diffusion
PC_POLY_ENC = 0.05    # licon.8 poly overlap of a poly licon
PC_POLY_EXT = 0.08    # licon.8a poly overlap of a poly licon in one direction
MET1_AREA = 0.083     # met1.6 minimum metal1 area (um2)
NWELL_ENC = 0.18      # difftap.8 / difftap.10 n-well enclosure of p-diff and n-tap
NDIFF_NWELL_S = 0.34  # difftap.9 n-diff to n-well spacing
PSD_NWELL_S = 0.13    # difftap.11 p-tap to n-well spacing
NSDM_S = 0.38         # nsdm.1 / nsdm.2 implant spacing and width
SDM_ENC = 0.125       # psd.5a / nsd.5a implant enclosure of diffusion and tap (Magic's GDS)

# derived dimensions (um)
PAD = VIA1_W + 2 * VIA1_EXT            # via1 landing in its extension direction (0.32)
MCON_PAD_W = MCON_W + 2 * MCON_M1_ENC  # metal1 on an mcon, narrow side (0.23)
MCON_PAD_L = MCON_W + 2 * MCON_M1_EXT  # metal1 on an mcon, long side (0.29)
RAIL_W = LICON_W + 2 * TAP_LICON_ENC   # tap strip and its metal1 rail (0.41)
STACK_M2 = VIA2_W + 2 * VIA2_M2_EXT    # metal2 under a via2, in its extension direction

GRID = 5  # nm

# placement margins (um): not rules, but the slack this generator keeps on top of them
SLACK = 0.05          # extra clearance on computed minimums
MID_GAP = 0.67        # diffusion gap between M9 and M10 (and M11, M12) on the axis: their drains
                      # face each other there (ln-lp coupling)
EDGE_MARGIN = 0.20    # cell edge beyond the outermost shape
LABEL_HALF = 0.05     # half size of a label box
CUT_BY = 0.40         # fault cut_spacing: how far inside capm.11 the landing pad reaches
OPEN_GAP = MET1_S + SLACK   # fault open_net: the gap cut in the OUTP metal1 line
BANK_ROW_GAP = 0.30   # between two trim bank rows (li1 0.17 plus the metal1 pads on the contacts)
TAIL_STUB = 0.40      # the tail stack's VSS and lt bars this far from their strips (clear of the
                      # gate contact pads beside the strips)
MET3_W = 0.30         # met3.1
LN_TRIM = 0.30        # ln's metal2 this much beyond M13's drain: the LN/LP crossing gives lp more
                      # supply capacitance; measured: 0.2 / 0.3 / 0.5 um leave ln-lp totals of
                      # -4 / +6 / +30 aF and tt delays alternating 1.59-1.65 / 1.61-1.62 / 1.59-1.68 ns
CROSS_TAB_W = 0.55    # the ln / lp tabs under row B: their outer ends this far from the axis (less W/2),
                      # short of M9's / M10's gate poly (the other side's net: ln-lp coupling)
BLOCK_RAIL_GAP = 0.35  # region A's rail this much further below the clock block's row NK than the
                      # rules ask: the Di bars under the rail see less of the block (mirror couplings)
BANK_AXIS_GAP = 0.35  # the trim bank's inner li1 (plus a metal1 pad) this far from the axis


def nm(x_um: float) -> int:
    v = int(round(x_um * 1000))
    if v % GRID:
        raise ValueError(f"{x_um} um is off the {GRID} nm grid")
    return v


def snap(v: float) -> int:
    return int(round(v / GRID)) * GRID


def snap_up(v: float) -> int:
    return -int((-v) // GRID) * GRID


def snap_dn(v: float) -> int:
    return int(v // GRID) * GRID


def um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else f"{v // 1000}"


class LayoutError(RuntimeError):
    pass


FAULTS = ("short_di", "cut_spacing", "open_net")


def check_fault(fault) -> None:
    """None or one of FAULTS, else a one-line LayoutError (before any tool runs)."""
    if fault is not None and fault not in FAULTS:
        raise LayoutError(f"unknown fault {fault!r}; known faults: {', '.join(FAULTS)}")


# ------------------------------------------------------------------ devices
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_NAME = "CT"

MAX_BITS = 8   # generator.trim_bits is 1..8
MIRROR_DEV = {"M1": "M2", "MCN": "MCP", "M7": "M6", "M10": "M9", "MONN": "MOPN", "M4": "M5",
              "M16": "M15", "M14": "M13", "M12": "M11", "MONP": "MOPP"}
MIRROR_DEV.update({f"MTNC{k}": f"MTPC{k}" for k in range(MAX_BITS)})
RIGHT_NETS = {"din": "dip", "INP": "INN", "lp": "ln", "xp": "xn", "OUTN": "OUTP"}
RIGHT_NETS.update({f"TN{k}": f"TP{k}" for k in range(MAX_BITS)})
MIRROR_NET = {**RIGHT_NETS, **{v: k for k, v in RIGHT_NETS.items()}}
LEFT_DEV = {v: k for k, v in MIRROR_DEV.items()}   # left-half device -> right partner
CENTRE = ("M8", "M8S")
CLOCK_CLUSTER = ("MCKN", "MCKP", "M3A", "M3B", "MDN", "MDP")
BANK_MAX_NF = 8       # a trim capacitor of more fingers is drawn as parallel parts of this many

# gate contact sides of each device as drawn (before rotation): (top, bottom)
GATE_SIDES = {
    "M1": (0, 1), "M2": (0, 1),          # pair: INP/INN below, Di above
    "M3A": (1, 0), "M3B": (1, 0),        # clock block row NK: gate lane above the row
    "M4": (1, 0), "M5": (1, 0),          # CLK line above row C
    "M6": (0, 1), "M7": (0, 1),          # Di from the pair below
    "M8": (1, 1), "M8S": (1, 1),         # rotated tail stack: contacts left and right
    "M9": (0, 0), "M10": (0, 0),         # inverter columns: gates joined by a poly column
    "M11": (0, 0), "M12": (0, 0),        # (one poly contact where LP / LN lands)
    "M13": (1, 0), "M14": (1, 0), "M15": (1, 0), "M16": (1, 0),
    "MOPN": (0, 0), "MONN": (0, 0), "MOPP": (0, 0), "MONP": (0, 0),   # output inverter columns
    "MCKN": (1, 0), "MDN": (1, 0),       # row NK: CLK (MCKN, M3A) and clkb (M3B, MDN) lanes above
    "MCKP": (1, 0),                      # row PK: CLK from above
    "MDP": (0, 1),                       # row PK: its long gate's contact below (the clkb bus)
    "MCP": (1, 0), "MCN": (1, 0),
}
for _k in range(MAX_BITS):
    for _s in "PN":
        GATE_SIDES[f"MT{_s}C{_k}"] = (1, 0)   # Di bar above (and below, where the kit alternates)
ROTATED = {"M8": "90", "M8S": "90"}


def base_name(name: str) -> str:
    """Schematic device of a drawn part: MTPC4_1 -> MTPC4."""
    return name.split("_")[0]


def mnet(n):
    return MIRROR_NET.get(n, n)


@dataclass
class Device:
    """One schematic device read from the Hdl21 module."""
    name: str
    model: str
    w: float = 0.0    # total width (MOS) or MIM width, um
    l: float = 0.0
    nf: int = 1
    nets: dict = field(default_factory=dict)

    @property
    def kind(self):
        return MOS_MODELS.get(self.model, "c")


def devices_of(params: CompParams) -> dict:
    """{name: Device} from generator.comparator(params): sizes and nets as simulated."""
    mod = comparator(params)
    out = {}
    for name, inst in mod.instances.items():
        model = inst.of.module.name
        nets = {k: v.name for k, v in inst.conns.items()}
        p = inst.of.params
        if model in MOS_MODELS:
            out[name] = Device(name, model, float(p.w), float(p.l), int(p.nf), nets)
        elif model == MIM_MODEL:
            if int(p.mf) != 1:
                raise LayoutError(f"{name}: MIM mf={p.mf} is not drawn (one plate only)")
            out[name] = Device(name, model, float(p.w), float(p.l), 1, nets)
        else:
            raise LayoutError(f"{name}: no layout for model {model}")
    return out


# poly heads of adjacent fingers on one side need poly.2 between them: the kit draws them
# on one side only when L + (finger pitch - L) - head width >= poly.2, i.e. from this L
FINGER_PITCH_EXTRA = 0.29   # strip pitch minus L for these generators (contact + 2 x gate spacing)
HEAD_W = LICON_W + 2 * LI_LICON_EXT   # poly head width (0.33)
ONE_SIDED_MIN_L = HEAD_W + POLY_S - FINGER_PITCH_EXTRA   # 0.25


def gen_args(name: str, dev: Device) -> str:
    """gencell arguments (w is per finger in gencell): li1 only on the contacts."""
    if dev.kind == "c":
        return f"w {dev.w:g} l {dev.l:g}"
    wf = dev.w / dev.nf
    top, bot = GATE_SIDES[base_name(name)]
    extra = ""
    if dev.nf > 1 and top != bot and dev.l + 1e-9 >= ONE_SIDED_MIN_L:
        extra = " min_allc 0"   # every gate contact on one side (room for poly.2 between them)
    return (f"w {wf:g} l {dev.l:g} nf {dev.nf} m 1 guard 0 topc {top} botc {bot} "
            f"viasrc 0 viadrn 0 viagate 0{extra}")


def gen_key(name: str, dev: Device) -> str:
    return f"{dev.model}|{gen_args(name, dev)}"


# ------------------------------------------------------------------ templates
@dataclass
class Template:
    """Geometry of one generated cell, nm, in the cell's own coordinates."""
    cell: str
    rects: dict          # mag type -> [(x0, y0, x1, y1)]


def parse_mag(path: Path) -> Template:
    scale = 10.0  # nm per unit at magscale 1 1 (lambda = 0.01 um)
    rects, layer = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("magscale"):
            a, b = (int(v) for v in line.split()[1:3])
            scale = 10.0 * a / b
        elif line.startswith("<<"):
            layer = line.strip("<> ").strip()
        elif line.startswith("rect ") and layer not in (None, "checkpaint"):
            x0, y0, x1, y1 = (snap(int(v) * scale) for v in line.split()[1:5])
            rects.setdefault(layer, []).append((x0, y0, x1, y1))
    return Template(Path(path).stem, rects)


def _touch(a, b, margin=0):
    return a[0] - margin <= b[2] and b[0] - margin <= a[2] and a[1] - margin <= b[3] and b[1] - margin <= a[3]


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _bbox(rs):
    rs = list(rs)
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def _gap(a, b):
    """Euclidean gap between two boxes (0 if they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def mirror_box(b):
    return (-b[2], b[1], -b[0], b[3])


def shift(b, dx, dy=0):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def cx(b):
    return (b[0] + b[2]) // 2


def cy(b):
    return (b[1] + b[3]) // 2


@dataclass
class Geo:
    """What the layout needs of a generated MOS cell (local frame, nm)."""
    diff: tuple
    poly: tuple
    li: tuple
    nwell: tuple
    strips: list    # li1 boxes of the S/D contact columns, sorted by x
    heads: list     # li1 boxes of the gate contacts
    pc: tuple = None   # bounding box of the poly contacts


def geo_of(t: Template) -> Geo:
    r = t.rects
    li = r.get("locali", [])
    diff = _bbox(sum((r.get(k, []) for k in ("ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos")), []))
    poly = _bbox(sum((r.get(k, []) for k in ("poly", "polycont", "nmos", "pmos")), []))
    conts = sorted(r.get("ndiffc", []) + r.get("pdiffc", []))
    strips = []
    for c in conts:
        box = _bbox([c] + [x for x in li if x[0] < c[2] and c[0] < x[2] and _touch(x, c)])
        if strips and box[0] < strips[-1][2]:
            strips[-1] = _bbox([strips[-1], box])
        else:
            strips.append(box)
    heads = sorted(_bbox([pc] + [x for x in li if _touch(x, pc)]) for pc in r.get("polycont", []))
    allli = _bbox(strips + heads)
    nw = _bbox(r["nwell"]) if r.get("nwell") else None
    pc = _bbox(r["polycont"]) if r.get("polycont") else None
    return Geo(diff, poly, allli, nw, strips, heads, pc)


ORIENT = {"r": (1, 0, 0, 1), "h": (-1, 0, 0, 1), "90": (0, 1, -1, 0), "270": (0, -1, 1, 0)}


def tbox(o, b):
    a, bb, c, d = ORIENT[o]
    pts = [(a * x + bb * y, c * x + d * y) for x in (b[0], b[2]) for y in (b[1], b[3])]
    return (min(p[0] for p in pts), min(p[1] for p in pts), max(p[0] for p in pts), max(p[1] for p in pts))


@dataclass
class Inst:
    """A placed device: template geometry, orientation and origin (nm)."""
    name: str
    dev: Device
    key: str
    geo: Geo
    orient: str = "r"
    x: int = 0
    y: int = 0

    def T(self, b):
        return shift(tbox(self.orient, b), self.x, self.y)

    @property
    def diff(self):
        return self.T(self.geo.diff)

    @property
    def poly(self):
        return self.T(self.geo.poly)

    @property
    def li(self):
        return self.T(self.geo.li)

    @property
    def pc(self):
        return self.T(self.geo.pc) if self.geo.pc else None

    @property
    def strips(self):
        """S/D li1 boxes in cell coordinates, ordered left to right (bottom to top if rotated)."""
        bs = [self.T(s) for s in self.geo.strips]
        return sorted(bs, key=(lambda b: b[0]) if self.orient in ("r", "h") else (lambda b: b[1]))

    def strip(self, i):
        return self.strips[i]

    def head(self, side):
        """li1 box of the gate contact on `side` (top, bottom, left, right) in cell coordinates."""
        hs = [self.T(h) for h in self.geo.heads]
        key = {"top": lambda b: -b[3], "bottom": lambda b: b[1], "left": lambda b: b[0], "right": lambda b: -b[2]}[side]
        hs.sort(key=key)
        return hs[0]

    def heads(self):
        return [self.T(h) for h in self.geo.heads]

    def sd_nets(self, first):
        """Nets of the strips in order, alternating from `first` (a net of d or s)."""
        d, s = self.dev.nets["d"], self.dev.nets["s"]
        if first not in (d, s):
            raise LayoutError(f"{self.name}: {first} is neither drain ({d}) nor source ({s})")
        other = s if first == d else d
        return [first if i % 2 == 0 else other for i in range(len(self.geo.strips))]


# ------------------------------------------------------------------ shapes
@dataclass
class Shape:
    layer: str
    box: tuple  # nm
    net: str = None


TCL_LAYERS = ["nwell", "psd", "nsd", "poly", "li", "m1", "m2", "m3", "m4", "psc", "nsc", "pc", "mcon", "via1",
              "via2", "via3"]
SPACING = {"li": LI_S, "m1": MET1_S, "m2": MET2_S, "m3": MET3_S}
CONNECTS = {"mcon": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}


class Builder:
    """Computes the cell: placement, wiring, taps, well, MIM, labels; then writes Tcl."""

    def __init__(self, params: CompParams, templates: dict, fault: str = None):
        check_fault(fault)
        self.params, self.templates, self.fault = params, templates, fault
        self.devs = devices_of(params)
        self.ports = list(ports_of(params))
        self.bits = params.trim_bits
        for r, l in MIRROR_DEV.items():
            if r not in self.devs and l not in self.devs:
                continue
            if r not in self.devs or l not in self.devs:
                raise LayoutError(f"{l} / {r}: only one of the mirror pair is in the schematic")
            want = {t: mnet(n) for t, n in self.devs[r].nets.items()}
            if want != self.devs[l].nets:
                raise LayoutError(f"{l} is not the mirror of {r}: {self.devs[l].nets} vs {want}")
        known = ({n for pair in MIRROR_DEV.items() for n in pair if n in self.devs} | set(CENTRE)
                 | set(CLOCK_CLUSTER) | {MIM_NAME})
        if set(self.devs) != known:
            raise LayoutError(f"floorplan does not match the schematic: unplaced {sorted(set(self.devs) - known)}, "
                              f"unknown {sorted(known - set(self.devs))}")
        # trim capacitors wider than BANK_MAX_NF fingers: parallel parts (netgen sums them)
        self.bank_parts = {}   # left-half cap name -> [part names], the first one carries the pin label
        self.mirror_dev = {r: l for r, l in MIRROR_DEV.items() if r in self.devs}
        for k in range(self.bits):
            for side in "PN":
                name = f"MT{side}C{k}"
                d = self.devs[name]
                n = -(-d.nf // BANK_MAX_NF)
                if n == 1:
                    parts = [name]
                else:
                    del self.devs[name]
                    wf = d.w / d.nf
                    sizes = [d.nf // n + (1 if i < d.nf % n else 0) for i in range(n)]
                    parts = []
                    for i, nf in enumerate(sizes):
                        pn = f"{name}_{i}"
                        self.devs[pn] = Device(pn, d.model, wf * nf, d.l, nf, dict(d.nets))
                        parts.append(pn)
                if side == "P":
                    self.bank_parts[name] = parts
                else:
                    self.mirror_dev.pop(name, None)
                    for pr, pl in zip(parts, self.bank_parts[f"MTPC{k}"]):
                        self.mirror_dev[pr] = pl
        self.left_dev = {v: k for k, v in self.mirror_dev.items()}
        self.shapes: list[Shape] = []
        self.half: list[Shape] = []      # left-half wiring, mirrored onto the right half at the end
        self.labels = []   # (net, layer, box, port index or None)
        self.inst: dict[str, Inst] = {}
        self.instances = []  # (gen key, name, x, y, orient) for Tcl
        self.terms = []      # device terminal li1 boxes with their nets (for the self-check)
        self.notes = {}
        self.net_label = {}

    # ---------------------------------------------------------- primitives
    def add(self, layer, box, net=None, half=False):
        x0, y0, x1, y1 = (snap(v) for v in box)
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box {box}")
        s = Shape(layer, (x0, y0, x1, y1), net)
        (self.half if half else self.shapes).append(s)
        return s

    def mark(self, net, layer, x, y, half=False):
        """Remember a spot on `layer` at (x, y) for the label of an internal net."""
        h = nm(LABEL_HALF)
        for n, xx in ((net, x),) + (((mnet(net), -x),) if half else ()):
            self.net_label.setdefault(n, (layer, (xx - h, y - h, xx + h, y + h)))

    def hline(self, layer, x0, x1, y, w, net, half=False):
        a, b = min(x0, x1), max(x0, x1)
        return self.add(layer, (a - w // 2, y - w // 2, b + w // 2, y + w // 2), net, half)

    def vline(self, layer, x, y0, y1, w, net, half=False):
        a, b = min(y0, y1), max(y0, y1)
        return self.add(layer, (x - w // 2, a - w // 2, x + w // 2, b + w // 2), net, half)

    def mcon(self, x, y, net, half=False, m1_dir="v", li=True, alone=False):
        """mcon centred at (x, y) with its metal1 pad (long side along m1_dir) and an li1 pad;
        `alone`: the pad is all the metal1 there is, so it meets met1.6 by itself."""
        h = nm(MCON_W) // 2
        e1, e2 = nm(MCON_M1_ENC), nm(MCON_M1_EXT)
        if alone:
            e2 = max(e2, snap_up((MET1_AREA / MCON_PAD_W * 1000 - nm(MCON_W)) / 2))
        ex, ey = (e1, e2) if m1_dir == "v" else (e2, e1)
        self.add("m1", (x - h - ex, y - h - ey, x + h + ex, y + h + ey), net, half)
        if li:
            self.add("li", (x - h, y - h, x + h, y + h), net, half)
        self.add("mcon", (x - h, y - h, x + h, y + h), net, half)

    def via1(self, x, y, net, half=False, m1_dir="v", m2_dir="v"):
        h, e = nm(VIA1_W) // 2, nm(VIA1_EXT)
        for layer, d in (("m1", m1_dir), ("m2", m2_dir)):
            ex, ey = (0, e) if d == "v" else (e, 0)
            self.add(layer, (x - h - ex, y - h - ey, x + h + ex, y + h + ey), net, half)
        self.add("via1", (x - h, y - h, x + h, y + h), net, half)

    def via2(self, x, y, net, half=False):
        h2 = nm(VIA2_W) // 2
        self.add("m2", (x - h2, y - nm(STACK_M2) // 2, x + h2, y + nm(STACK_M2) // 2), net, half)
        h3 = nm(MET3_PAD) // 2
        self.add("m3", (x - h3, y - h3, x + h3, y + h3), net, half)
        self.add("via2", (x - h2, y - h2, x + h2, y + h2), net, half)

    def via3(self, x, y, net, half=False):
        h = nm(VIA3_W) // 2
        self.add("via3", (x - h, y - h, x + h, y + h), net, half)

    # ---------------------------------------------------------- placement
    def place(self, name, orient="r", store=True, **at):
        """Place device `name`; `at` fixes its diffusion box: cx/left/right and top/bottom/cy (nm).
        store=False: a probe, not recorded as placed."""
        dev = self.devs[name]
        key = gen_key(name, dev)
        geo = geo_of(self.templates[key])
        inst = Inst(name, dev, key, geo, orient)
        d = tbox(orient, geo.diff)
        if "cx" in at:
            inst.x = snap(at["cx"] - (d[0] + d[2]) / 2)
        elif "left" in at:
            inst.x = snap(at["left"] - d[0])
        elif "right" in at:
            inst.x = snap(at["right"] - d[2])
        if "cy" in at:
            inst.y = snap(at["cy"] - (d[1] + d[3]) / 2)
        elif "top" in at:
            inst.y = snap(at["top"] - d[3])
        elif "bottom" in at:
            inst.y = snap(at["bottom"] - d[1])
        if store:
            self.inst[name] = inst
        return inst

    def pack_left_of(self, right: Inst, name, orient="r", **vert):
        """x for device `name` left of `right` with diffusion, poly and li1 spacing (bbox level)."""
        probe = self.place(name, orient, cx=0, **vert)
        need = []
        pairs = [("diff", "diff", DIFF_S), ("poly", "poly", POLY_S), ("li", "li", LI_S),
                 ("poly", "diff", POLY_DIFF_S), ("diff", "poly", POLY_DIFF_S),
                 ("pc", "diff", PC_DIFF_S), ("diff", "pc", PC_DIFF_S)]
        for ga, gb, sp in pairs:
            a, b = getattr(probe, ga), getattr(right, gb)
            if a is None or b is None:
                continue
            need.append(b[0] - nm(sp) - a[2])
        dx = snap_dn(min(need))
        probe.x += dx
        return probe

    def mirror_inst(self, left: Inst):
        """Place the right partner of a left-half device as its mirror image."""
        name = self.left_dev[left.name]
        dev = self.devs[name]
        key = gen_key(name, dev)
        o = {"r": "h", "h": "r"}[left.orient]
        inst = Inst(name, dev, key, left.geo, o, -left.x, left.y)
        self.inst[name] = inst
        return inst

    # ---------------------------------------------------------- build
    def build(self):
        self._place()
        self._route_latch()
        self._route_pre()
        self._route_clock()
        self._power()
        self._finish_half()
        if self.fault == "short_di":
            self._short_di()
        self._edges()
        self._labels()
        self._bridge()
        for name, i in self.inst.items():
            self.instances.append((i.key, name, i.x, i.y, i.orient))
        self.problems = self.check()
        if self.problems["shorts"] or self.problems["opens"]:
            raise LayoutError(f"layout self-check: {self.problems}")
        if self.fault == "open_net":
            # planted after the self-check of the layout as designed; the check is run
            # again and must see exactly the planted open
            self._open_net()
            self.fault_problems = self.check()
            if self.fault_problems["shorts"] or self.fault_problems["opens"] != {"OUTP": 2}:
                raise LayoutError(f"open_net: self-check after the cut found {self.fault_problems['opens']} "
                                  f"opens and {len(self.fault_problems['shorts'])} shorts, expected only OUTP in 2 pieces")

    def _place(self):
        m = nm
        I = self.inst
        # ---- row B (latch NMOS), diffusion tops at y = 0: the cross-coupled NMOS M9/M10
        # at the axis, then M6/M7, then the output inverters' NMOS
        self.y_B = 0
        m9 = self.place("M9", right=-snap_up(max(m(DIFF_S), m(MID_GAP)) / 2), top=0)
        m6 = self.pack_left_of(m9, "M6", top=0)
        # ---- row C (PMOS): M11 over M9 (inverter column), M15 over M6, then M13, MOPP, M5
        y_cb = self._row_c_bottom()
        wc = m(self.devs["M11"].w / self.devs["M11"].nf)
        self.y_Cb, self.y_Ct = y_cb, y_cb + wc
        m11 = self.place("M11", cx=cx(m9.diff), bottom=self.y_Cb)
        # M15's inner (xn) strip right over M6's: one li1 riser joins them
        m15 = self.place("M15", cx=cx(m6.diff), top=self.y_Ct)
        m15 = self.place("M15", left=m15.diff[0] + cx(m6.strip(1)) - cx(m15.strip(1)), top=self.y_Ct)
        if m15.diff[2] + m(DIFF_S) > m11.diff[0] or m15.li[2] + m(LI_S) > m11.li[0]:
            m15 = self.pack_left_of(m11, "M15", top=self.y_Ct)
        m13 = self.pack_left_of(m15, "M13", top=self.y_Ct)
        mopp = self.pack_left_of(m13, "MOPP", bottom=self.y_Cb)
        # the output inverter's NMOS right under its PMOS (one gate column)
        mopn = self.place("MOPN", cx=cx(mopp.diff), top=0)
        if mopn.diff[2] + m(DIFF_S) > m6.diff[0]:
            raise LayoutError("MOPN under MOPP collides with M6")
        m5 = self.pack_left_of(mopp, "M5", top=self.y_Ct)
        # M5 (taller, its n-well reaching lower) keeps difftap.9 from MOPN's n-diffusion
        nw5 = m5.T(m5.geo.nwell)
        if nw5[1] < mopn.diff[3] + m(NDIFF_NWELL_S):
            dx = nw5[2] - (mopn.diff[0] - m(NDIFF_NWELL_S))
            if dx > 0:
                m5 = self.place("M5", right=m5.diff[2] - snap_up(dx), top=self.y_Ct)
        for i in (m6, m9, mopn, m15, m11, m13, mopp, m5):
            self.mirror_inst(i)
        # ---- region A on the axis: the tail stack (M8S over M8, rotated), then the clock
        # block under it (rows PK and NK) and the VSS tap rail
        self._place_tail()
        self._place_block()
        # ---- row P (pre-amp): pair abutting the axis, MOS caps outside, diffusion tops at y_Pt
        self.y_Pt = self._row_p_top()
        m2 = self.place("M2", right=-snap_up(m(DIFF_S) / 2), top=self.y_Pt)
        mcp = self.pack_left_of(m2, "MCP", top=self.y_Pt)
        for i in (m2, mcp):
            self.mirror_inst(i)
        self.y_Pb = m2.diff[1]
        # ---- below the pair: the cs bar (cs rises from it on the axis to M3A in region A)
        hd = m2.head("bottom")
        self.y_inbar = cy(hd)
        self.gatebar_bottom = hd[1]
        self.y_cs = snap_dn(hd[1] - m(MCON_PAD_L) / 2 + m(MCON_W) / 2 - m(MET1_S) - m(MET1_W) / 2)
        self.x_vs = 0
        # ---- trim bank (left half = Di+; mirrored): one row per capacitor part, below the pair
        self._place_bank()
        # ---- under the bank: its VSS rail, the vcap via3 (vcap comes down the axis in
        # metal3), then the MIM (flipped: its narrow side right)
        hr = m(RAIL_W) // 2
        low = min(min(i.li[1], i.diff[1], i.poly[1]) for n, i in self.inst.items() if n.startswith("MT"))
        low = min(low, self.bank_low)
        self.y_brail = snap_dn(min(low - m(LI_S) - m(LICON_W) // 2 - m(LI_LICON_EXT),
                                   low - m(TAP_DIFF_S) - hr, low - m(MET1_S) - hr) - m(SLACK))
        self.y_vs = self.y_brail
        self._place_mim()

    def _place_block(self):
        """The clock block under the tail stack, on the axis. Row PK (an n-well island):
        MCKP (gate contact up, CLK), an n-tap (VDD), MDP (its long gate's contact down: the
        clkb bus); row NK: MCKN and M3A (CLK lane over them), M3B and MDN (clkb lane). MDP's
        and MDN's drains (clkd) are next to M8's gate: clkd is a short metal1 wire."""
        m = nm
        I = self.inst
        m8 = I["M8"]
        for n in ("MCKP", "MDP", "MCKN", "M3A", "M3B", "MDN"):
            if self.devs[n].nf != 1:
                raise LayoutError(f"{n}: nf={self.devs[n].nf}; the clock block is drawn for single fingers")
        # row PK, diffusion tops aligned at 0 for now: tap | MCKP | MDP, packed from x = 0
        # (MCKP's drain faces MDP's gate contact: a short clkb jog)
        tap_w = m(RAIL_W)
        x_tap0 = 0
        mckp = self.place("MCKP", left=tap_w + m(DIFF_S), top=0)
        mdp = self.place("MDP", left=mckp.diff[2] + m(DIFF_S), top=0)
        nw_up = max(mckp.T(mckp.geo.nwell)[3], mdp.T(mdp.geo.nwell)[3])
        # centre the row on the axis
        x0, x1 = x_tap0, mdp.diff[2]
        dx = -snap((x0 + x1) / 2)
        pk_top = snap_dn(m8.diff[1] - m(NDIFF_NWELL_S) - nw_up - m(SLACK))
        mckp = self.place("MCKP", left=mckp.diff[0] + dx, top=pk_top)
        mdp = self.place("MDP", left=mdp.diff[0] + dx, top=pk_top)
        x_tap0 += dx
        self.tap_box = (x_tap0, mckp.diff[1], x_tap0 + tap_w, mckp.diff[3])
        if mdp.diff[1] != mckp.diff[1] or mdp.diff[3] != mckp.diff[3]:
            raise LayoutError("MCKP and MDP diffusions are not one row (w differ): the block needs equal widths")
        pk_b = mckp.diff[1]
        # row NK: its gate lane (li1, heads up) li.3 under MDP's gate contact / the clkb jog
        y_hd = mdp.head("bottom")[1]
        well_b = min(mckp.T(mckp.geo.nwell)[1], mdp.T(mdp.geo.nwell)[1], self.tap_box[1] - m(NWELL_ENC))
        poly_b = min(mckp.poly[1], mdp.poly[1])
        need = [well_b - m(NDIFF_NWELL_S)]
        for n in ("MCKN", "M3A", "M3B", "MDN"):
            probe = self.place(n, cx=0, top=0, store=False)
            need += [y_hd - m(LI_S) - (probe.head("top")[3] - probe.diff[3]),
                     poly_b - m(POLY_S) - (probe.poly[3] - probe.diff[3])]
        nk_top = snap_dn(min(need))
        # MCKN under MCKP, then M3A, M3B, MDN to the right
        mckn = self.place("MCKN", cx=cx(mckp.diff), top=nk_top)
        prev = mckn
        for name in ("M3A", "M3B", "MDN"):
            d = self.place(name, cx=0, top=nk_top)
            d = self.place(name, left=d.diff[0] + max(prev.diff[2] + m(DIFF_S) - d.diff[0],
                                                      prev.li[2] + m(LI_S) - d.li[0],
                                                      prev.poly[2] + m(POLY_S) - d.poly[0]), top=nk_top)
            prev = d
        self.island = _bbox([mckp.T(mckp.geo.nwell), mdp.T(mdp.geo.nwell),
                             (self.tap_box[0] - m(NWELL_ENC), self.tap_box[1] - m(NWELL_ENC),
                              self.tap_box[2] + m(NWELL_ENC), self.tap_box[3] + m(NWELL_ENC))])
        nk_b = mckn.diff[1]
        hr = m(RAIL_W) // 2
        self.y_tap = snap_dn(min(nk_b - m(TAP_DIFF_S) - hr,
                                 nk_b - m(0.02) - m(LI_S) - m(LICON_W) // 2 - m(LI_LICON_EXT),
                                 nk_b + m(MCON_W) // 2 - m(PAD) // 2 - m(MET1_S) - hr) - m(BLOCK_RAIL_GAP))
        self.y_csj = snap_dn(nk_b + m(MCON_W) // 2 - m(PAD) // 2 - m(MET2_S) - m(MET2_W) // 2)

    def _place_bank(self):
        """Trim bank, left half (Di+): rows top to bottom, biggest bit first; each row a
        capacitor part (gate contacts on the Di li1 bar above, and below where the kit
        alternates them), right-aligned BANK_AXIS_GAP from the axis, its strips strapped
        in metal1 to the code pin at the inner end. Di comes down the outer side in metal1."""
        m = nm
        I = self.inst
        mcp, m2 = I["MCP"], I["M2"]
        # inner limit: the two halves' code-pin straps (metal1) clear of each other and of
        # the cs via on the axis; only vcap (metal3) runs down between them
        x_lim = -m(BANK_AXIS_GAP)
        self.bank_rows = []   # [(cap inst, first part of its bit, bit)]
        y_top = None
        # obstacles above the first row: the pair row and its wiring
        above = [mcp, m2]
        for k in reversed(range(self.bits)):
            for j, pn in enumerate(self.bank_parts[f"MTPC{k}"]):
                cap = self.place(pn, cx=0, top=0)
                cap = self.place(pn, right=x_lim - (cap.li[2] - cap.diff[2]) - m(MCON_PAD_L) // 2 - m(SLACK), top=0)
                hi = max(cap.li[3], cap.poly[3], cap.diff[3])
                lo = min(cap.li[1], cap.poly[1], cap.diff[1])
                if y_top is None:
                    lim = min(self.gatebar_bottom - m(LI_S) - m(0.06), self.y_cs - m(MET1_W) // 2 - m(MET1_S) - m(0.06),
                              min(min(i.poly[1], i.diff[1]) for i in above) - m(DIFF_S))
                    y0 = snap_dn(lim - hi)
                else:
                    y0 = snap_dn(y_top - m(BANK_ROW_GAP) - hi)
                cap.y += y0
                y_top = y0 + lo
                self.bank_rows.append((cap, j == 0, k))
        self.bank_low = y_top
        for cap, _, k in self.bank_rows:
            self.mirror_inst(cap)

    def _place_mim(self):
        """MIM Ctail below the vcap stack, capm centred on the axis, capm.11 clear of the
        stack's metal3 landing; drawn mirrored so that its wide metal3 side is on the left."""
        m = nm
        dev = self.devs[MIM_NAME]
        key = gen_key(MIM_NAME, dev)
        t = self.templates[key]
        o = "h"
        capm = tbox(o, _bbox(t.rects["mimcap"] + t.rects.get("mimcapcontact", [])))
        plate = tbox(o, _bbox(t.rects["metal3"]))
        top_plate = tbox(o, _bbox(t.rects["mimcapcontact"]))
        capm_top = self.y_vs - m(MET3_PAD) // 2 - m(CAPM_11) - m(SLACK)
        mx = snap(self.x_vs - (capm[0] + capm[2]) / 2)
        my = snap(capm_top - capm[3])
        self.inst[MIM_NAME] = Inst(MIM_NAME, dev, key, None, o, mx, my)
        self.capm, self.plate, self.top_plate = shift(capm, mx, my), shift(plate, mx, my), shift(top_plate, mx, my)
        self.capm_top = capm_top

    def _place_tail(self):
        """The latch tail stack on the axis below row B, rotated: M8S (gate CLK) under the
        slot between M9 and M10 with its lt strip up (the lt bar above it, under row B), M8
        (gate clkd) under it with its VSS strip down; their ls strips face each other (joined
        in li1)."""
        m = nm
        I = self.inst
        prev = [I[n] for n in ("M9", "M10", "M6", "M7")]
        for name in ("M8S", "M8"):
            probe = self.place(name, ROTATED[name], cx=0, top=0)
            need = []
            for a in prev:
                for ga, gb, sp in (("diff", "diff", DIFF_S), ("li", "li", LI_S), ("diff", "poly", POLY_DIFF_S),
                                   ("poly", "diff", POLY_DIFF_S), ("poly", "poly", POLY_S), ("diff", "pc", PC_DIFF_S),
                                   ("pc", "diff", PC_DIFF_S), ("pc", "pc", POLY_S)):
                    A, B = getattr(a, ga), getattr(probe, gb)
                    if A is None or B is None:
                        continue
                    if A[0] < B[2] + m(sp) and B[0] < A[2] + m(sp):   # overlapping in x (with the rule)
                        need.append(A[1] - m(sp) - B[3])
            if name == "M8S":
                # the lt bar (metal1) a stub above M8S's upper strip, under row B's li1
                up = cy(probe.strip(1)) + m(TAIL_STUB) + m(MCON_PAD_W) // 2 - probe.diff[3]
                low_m1 = min([a.li[1] for a in prev] + [a.diff[1] for a in prev])
                need.append(low_m1 - up)
            if name == "M8":
                # M8S's gate bar (via1 pads) clear of M8's gate contact pad (clkd, metal1)
                m8s = I["M8S"]
                need.append(cy(m8s.head("left")) - m(PAD) - m(MET2_S) - m(SLACK) - (cy(probe.head("left")) - probe.diff[3]))
            self.place(name, ROTATED[name], cx=0, top=snap_dn(min(need)))
            prev = [I[name]]
        self.ylt_bar = cy(I["M8S"].strip(1)) + m(TAIL_STUB)

    def _row_c_bottom(self):
        """Row C p-diffusion bottom. The cross-coupling runs in the B/C gap at the axis: LN
        (metal1, lower) from LN's metal2 drain riser to the M10/M12 gate column, LP (metal1,
        upper) the mirror image; their pads clear the drain risers' via stacks (met1.2),
        and the n-well clears row B (difftap.9)."""
        m = nm
        I = self.inst
        m9 = I["M9"]
        s_in = m9.strip(1)
        y_stack = s_in[3] - m(MCON_W) // 2              # the drain riser's via stack on M9
        gx = cx(m9.poly)
        # LN's mcon pad on the M10 column clears M10's drain stack (lp) above it, and its
        # poly contact clears M10's diffusion (licon.14)
        xin = abs(cx(s_in))
        self.y_ln = snap_up(max(y_stack + m(PAD) // 2 + m(MET1_S) + m(MCON_PAD_W) // 2,
                                m9.diff[3] + m(PC_DIFF_S) + m(LICON_W) // 2))
        # LP's mcon pad (at gx) clears LN's via pad (at the ln riser, x = -xin)
        if abs(gx) - m(MCON_PAD_L) // 2 < xin + m(PAD) // 2 + m(MET1_S):
            self.y_lp = snap_up(self.y_ln + m(VIA1_W) // 2 + m(MET1_S) + m(MCON_PAD_W) // 2)
        else:
            self.y_lp = snap_up(self.y_ln + m(MET1_W) + m(MET1_S))
        probe = self.place("M11", cx=0, bottom=0)
        nw_off = probe.diff[1] - probe.T(probe.geo.nwell)[1]
        del self.inst["M11"]
        # LP's poly contact on the M9/M11 poly column clears M11's p-diffusion (licon.9)
        y_cb = max(self.y_B + m(NDIFF_NWELL_S) + nw_off,
                   self.y_lp + m(LICON_W) // 2 + m(TAP_PC_S),
                   self.y_lp + m(LICON_W) // 2 + m(PC_POLY_EXT) + m(POLY_DIFF_S))
        return snap_up(y_cb)

    def _row_p_top(self):
        """Row P diffusion top: the Di bar (li1 at the MOS capacitor's gate contact level)
        under region A's VSS tap rail."""
        m = nm
        hr = m(RAIL_W) // 2
        hl = m(LICON_W) // 2 + m(LI_LICON_EXT)
        probe = self.place("MCP", cx=0, top=0)
        h = probe.head("top")
        bar_top = h[3]
        del self.inst["MCP"]
        pc_top = probe.pc[3]
        y_pt = min(self.y_tap - hl - m(LI_S) - bar_top, self.y_tap - hr - m(TAP_DIFF_S),
                   self.y_tap - hr - m(TAP_PC_S) - pc_top)
        return snap_dn(y_pt)

    # ---------------------------------------------------------- helpers for wiring
    def term(self, box, net):
        self.terms.append(Shape("li", box, net))

    def _strip_mcon(self, inst, i, net, where, half):
        """mcon on S/D strip i of `inst` near its 'top' or 'bottom' end; returns (x, y)."""
        s = inst.strip(i)
        x = cx(s)
        h = nm(MCON_W) // 2
        y = s[3] - h if where == "top" else s[1] + h
        self.mcon(x, y, net, half)
        return x, y

    # ---------------------------------------------------------- latch
    def _route_latch(self):
        m = nm
        I = self.inst
        W = m(MET1_W)
        L = m(LI_W)
        m6, m9, mopn, m15, m11, m13, mopp, m5 = (I[n] for n in ("M6", "M9", "MOPN", "M15", "M11", "M13", "MOPP", "M5"))
        m8 = I["M8"]
        # strip nets (left half), outer strip first; the inverter drains face the axis
        self.sdnets = {}
        for inst, outer in ((m9, "xn"), (m6, "lt"), (mopn, "OUTP"), (m11, "VDD"), (m15, "VDD"), (m13, "VDD"),
                            (mopp, "OUTP"), (m5, "VDD")):
            nets = inst.sd_nets(outer)
            self.sdnets[inst.name] = nets
            for b, n in zip(inst.strips, nets):
                self.term(b, n)
                self.term(mirror_box(b), mnet(n))
            g = inst.dev.nets["g"]
            for h in inst.heads():
                self.term(h, g)
                self.term(mirror_box(h), mnet(g))
        # xn: M9 outer strip -- li1 bridge -- M6 inner strip -- li1 riser -- M15 inner strip
        s9o, s6i, s15i = m9.strip(0), m6.strip(1), m15.strip(1)
        if cx(s15i) != cx(s6i):
            raise LayoutError("M15 and M6 strips do not line up")
        yb = snap(min(s9o[3], s6i[3]) - m(LI_W) - nm(0.10))
        self.add("li", (s6i[0], yb - L // 2, s9o[2], yb + L // 2), "xn", True)
        self.add("li", (s6i[0], s6i[3] - L, s6i[2], s15i[1] + L), "xn", True)
        self.mark("xn", "li", cx(s6i), (s6i[3] + s15i[1]) // 2, True)
        # ln: drains of M9 and M11 (inner strips) on a metal2 riser at the axis side, which
        # turns outwards at row C's middle to M13's drain (metal2 over M11 and M15)
        s9i, s11i, s13i = m9.strip(1), m11.strip(1), m13.strip(1)
        xr = cx(s9i)
        self.y_row = cy(s11i)
        _, ya = self._strip_mcon(m9, 1, "ln", "top", True)
        self.via1(xr, ya, "ln", True)
        for s_ in (s11i, s13i):
            self.mcon(cx(s_), self.y_row, "ln", True)
            self.via1(cx(s_), self.y_row, "ln", True)
        self.vline("m2", xr, ya, self.y_row, m(MET2_W), "ln", True)
        self.hline("m2", xr, cx(s13i), self.y_row, m(MET2_W), "ln", True)
        if LN_TRIM:
            # balance: the LN/LP crossing leaves lp with more capacitance to the supplies
            # than ln; ln's metal2 runs on beyond M13's drain over its VDD source (measured)
            self.hline("m2", cx(s13i) - m(LN_TRIM), cx(s13i), self.y_row, m(MET2_W), "ln")
        self.mark("ln", "m2", xr, (ya + self.y_row) // 2, True)
        # lp gate column: M9's gate poly runs on up to M11's gate (one poly column, no
        # contact heads); a poly contact where LP lands (M10/M12 mirrored, LN's contact)
        gx = cx(m9.poly)
        hw = m(self.devs["M9"].l) // 2
        self.add("poly", (gx - hw, m9.poly[3] - hw, gx + hw, m11.poly[1] + hw), "lp", True)
        for net, x, y in (("lp", gx, self.y_lp), ("ln", -gx, self.y_ln)):
            hc, ep, ee = m(LICON_W) // 2, m(PC_POLY_EXT), m(PC_POLY_ENC)
            self.add("poly", (x - hc - ep, y - hc - ee, x + hc + ep, y + hc + ee), net)
            self.add("li", (x - hc - m(LI_LICON_EXT), y - hc, x + hc + m(LI_LICON_EXT), y + hc), net)
            self.add("pc", (x - hc, y - hc, x + hc, y + hc), net)
        # the cross-coupling: LN (metal1, lower) from LN's drain riser to the M10/M12 gate
        # column, LP (metal1, upper) the mirror image; they cross once, on the axis, under
        # each other's metal2 drain riser
        for net, x0, y in (("ln", xr, self.y_ln), ("lp", -xr, self.y_lp)):
            self.via1(x0, y, net, m1_dir="h")
            self.hline("m1", x0, -x0 * abs(gx) // abs(x0), y, W, net)
            self.mcon(-x0 * abs(gx) // abs(x0), y, net, m1_dir="h")
        # the output inverter (MOPN under MOPP): gates joined by a poly column; ln reaches its
        # poly contact from M13's drain strip, down in li1 and across the gap
        g2 = cx(mopn.poly)
        hw2 = m(self.devs["MOPN"].l) // 2
        self.add("poly", (g2 - hw2, mopn.poly[3] - hw2, g2 + hw2, mopp.poly[1] + hw2), "ln", True)
        ypc = self.y_ln
        hc, ep, ee = m(LICON_W) // 2, m(PC_POLY_EXT), m(PC_POLY_ENC)
        self.add("poly", (g2 - hc - ep, ypc - hc - ee, g2 + hc + ep, ypc + hc + ee), "ln", True)
        self.add("pc", (g2 - hc, ypc - hc, g2 + hc, ypc + hc), "ln", True)
        self.add("li", (s13i[0], ypc - L // 2, s13i[2], s13i[1] + L), "ln", True)
        self.add("li", (g2 - hc - m(LI_LICON_EXT), ypc - L // 2, s13i[2], ypc + L // 2), "ln", True)
        # OUTP: MOPN outer strip -- metal1 straight up -- MOPP outer strip
        xo1, yo1 = self._strip_mcon(mopn, 0, "OUTP", "top", True)
        xo2, yo2 = self._strip_mcon(mopp, 0, "OUTP", "bottom", True)
        if xo1 != xo2:
            raise LayoutError("MOPN and MOPP output strips do not line up")
        self.outp_line = self.vline("m1", xo1, yo1, yo2, W, "OUTP", True)
        self.outp_pads = (yo1, yo2)
        yo = (yo1 + yo2) // 2
        self.outp_box = (xo1 - W // 2, yo - W // 2, xo1 + W // 2, yo + W // 2)
        # the tail stack: M8's source (VSS) on its upper strip, under the slot between M9 and
        # M10 (a quiet net below the crossing); ls joins M8's lower and M8S's upper strip in
        # li1; lt on M8S's lower strip, joined to M6/M7's outer strips by metal1 under it
        m8s = I["M8S"]
        nets8, nets8s = self.devs["M8"].nets, self.devs["M8S"].nets
        if {nets8["d"], nets8["s"]} != {"ls", "VSS"} or {nets8s["d"], nets8s["s"]} != {"lt", "ls"}:
            raise LayoutError("the tail stack is not lt - M8S - ls - M8 - VSS")
        s8lo, s8hi = m8.strip(0), m8.strip(1)   # rotated: strips ordered bottom to top
        s8slo, s8shi = m8s.strip(0), m8s.strip(1)
        for b_, n_ in ((s8lo, "VSS"), (s8hi, "ls"), (s8slo, "ls"), (s8shi, "lt")):
            self.term(b_, n_)
        for h in m8.heads():
            self.term(h, "clkd")
        for h in m8s.heads():
            self.term(h, "CLK")
        self.add("li", (-L // 2, s8hi[1], L // 2, s8slo[3]), "ls")
        self.mark("ls", "li", 0, (s8hi[3] + s8slo[1]) // 2)
        # lt: a metal1 stub up the axis from M8S's upper strip to the lt bar under row B
        # (clear of M8S's gate contact pads beside the strip)
        ylt = cy(s8shi)
        ybar = self.ylt_bar
        x6, y6 = self._strip_mcon(m6, 0, "lt", "bottom", True)
        self.vline("m1", x6, y6, ybar, W, "lt", True)
        self.hline("m1", x6, -x6, ybar, W, "lt")
        self.mcon(0, ylt, "lt", False, m1_dir="h")
        self.vline("m1", 0, ylt, ybar, W, "lt")
        # the LN/LP crossing is not mirror-symmetric (LN's line lies lower): metal1 tabs on
        # the bottom of M9's and M10's drains (ln left, lp right) cover the crossing's width,
        # so what the lt bar faces above it is mirror-symmetric (Magic's sidewall coupling
        # goes to the nearest edge)
        if CROSS_TAB_W:
            s9i_ = m9.strip(1)
            yt_ = s9i_[1] + m(MCON_W) // 2
            self.mcon(cx(s9i_), yt_, "ln", True)
            xw = m(CROSS_TAB_W)
            self.hline("m1", -xw, -(W // 2 + m(MET1_S) // 2), yt_, W, "ln", True)
        self.lt_box = (x6, ybar - W // 2, -x6, ybar + W // 2)
        self.mark("lt", "m1", 0, ybar)
        # M8S's gate: a metal2 bar through via1 pads on both contacts (CLK comes down the
        # axis in metal3 onto its middle and leaves from its left pad into the clock block)
        hl, hr_ = m8s.head("left"), m8s.head("right")
        yg = cy(hl)
        for h in (hl, hr_):
            self.mcon(cx(h), yg, "CLK", m1_dir="h")
            self.via1(cx(h), yg, "CLK", m1_dir="h", m2_dir="h")
        self.hline("m2", cx(hl), cx(hr_), yg, m(MET2_W), "CLK")
        self.tail_bars = {"CLK": (cx(hl), yg)}
        # M8's gate: clkd on its right contact only (the block's metal1 comes to it)
        h8 = m8.head("right")
        self.mcon(cx(h8), cy(h8), "clkd", m1_dir="h")
        self.m8_gate = (cx(h8), cy(h8))
        # M8's source (lower strip): an mcon; metal1 goes on down into the block
        self.mcon(0, cy(s8lo), "VSS", False, m1_dir="h")
        self.m8_vss = (0, cy(s8lo))

    # ---------------------------------------------------------- pre-amp
    def _route_pre(self):
        m = nm
        I = self.inst
        L, W = m(LI_W), m(MET1_W)
        m2, mcp, m5, m6 = I["M2"], I["MCP"], I["M5"], I["M6"]
        # strip nets: pair outer strip cs (Di on the inner fingers' strips), cap all VSS
        n2 = m2.sd_nets("cs")
        self.sdnets["M2"] = n2
        for b, n in zip(m2.strips, n2):
            self.term(b, n)
            self.term(mirror_box(b), mnet(n))
        for h in m2.heads():
            self.term(h, "INN")
            self.term(mirror_box(h), "INP")
        for b in mcp.strips:
            self.term(b, "VSS")
            self.term(mirror_box(b), "VSS")
        for h in mcp.heads():
            self.term(h, "dip")
            self.term(mirror_box(h), "din")
        # Di bar (li1) at the MOS capacitor's gate contact level, from the precharge
        # PMOS column (M5's inner strip) to the pair's innermost Di strip
        hcap = mcp.head("top")
        di_strips = [b for b, n in zip(m2.strips, n2) if n == "dip"]
        s5 = m5.strip(1)
        x_rise = cx(s5)
        y0, y1 = hcap[1], hcap[3]
        x_in = max(b[2] for b in di_strips)
        self.add("li", (x_rise - L // 2, y0, x_in, y1), "dip", True)
        self.dibar = (x_rise - L // 2, y0, x_in, y1)
        for b in di_strips:
            self.add("li", (b[0], b[3] - L, b[2], y1), "dip", True)
        # riser to M6's gate contact (li1) and the outer riser to M5's inner strip
        # M6's gate: a li1 jog at its gate contact's level from the outer riser (to M5), under
        # MOPN and M6's outer strip: no Di riser beside the clock block (whose nets differ
        # left and right: Magic's sidewall coupling reaches micrometres)
        h6 = m6.head("bottom")
        self.add("li", (x_rise - L // 2, h6[1], h6[2], h6[3]), "dip", True)
        self.add("li", (x_rise - L // 2, y0, x_rise + L // 2, s5[1] + L), "dip", True)
        # gate bar (li1) joining the pair's gate contacts below it
        hs = sorted(m2.heads())
        self.add("li", (hs[0][0], hs[0][1], hs[-1][2], hs[0][3]), "INN", True)
        # INN pad: an mcon on the gate bar between two cs risers (under a Di strip)
        xi = cx(di_strips[0])
        self.mcon(xi, cy(hs[0]), "INN", True, m1_dir="h", alone=True)
        self.in_pad = (xi - m(MCON_PAD_W) // 2, cy(hs[0]) - m(LABEL_HALF), xi + m(MCON_PAD_W) // 2, cy(hs[0]) + m(LABEL_HALF))
        # cs: metal1 riser from each cs strip down to the cs bar (metal1 across the axis)
        cs_x = []
        for i, n in enumerate(n2):
            if n == "cs":
                x, y = self._strip_mcon(m2, i, "cs", "bottom", True)
                self.vline("m1", x, y, self.y_cs, W, "cs", True)
                cs_x.append(x)
        self.hline("m1", min(cs_x), -min(cs_x), self.y_cs, W, "cs")
        self.mark("cs", "m1", 0, self.y_cs)
        # MCP's strips: metal1 up to the VSS rail
        self.vss_up = []
        for i in range(len(mcp.strips)):
            x, y = self._strip_mcon(mcp, i, "VSS", "top", True)
            self.vss_up.append((x, y, True))
        self._route_bank()

    def _route_bank(self):
        """Trim bank wiring, left half (mirrored): Di metal1 down the outer side from the Di
        bar, a metal1 stub to each row's gate contact bar (li1); TP<k> a metal1 strap over
        the capacitor's strips (parts of one bit joined at their inner strip), the pin's
        label on the strap's inner end."""
        m = nm
        I = self.inst
        L, W = m(LI_W), m(MET1_W)
        mcp = I["MCP"]
        # Di down the outer side: clear of MCP's outer strip pad and the bank's rows
        xs0 = cx(mcp.strip(0))
        x_di = min(self.dibar[0] + L // 2, xs0 - m(MCON_PAD_W) // 2 - m(MET1_S) - m(MCON_PAD_L) // 2)
        for cap, _, k in self.bank_rows:
            x_di = min(x_di, cap.li[0] - m(LI_S) - m(MCON_PAD_L) // 2, cap.diff[0] - m(MCON_PAD_L) // 2 - m(0.1))
        x_di = snap_dn(x_di)
        self.x_di = x_di
        yb = cy(self.dibar)
        if x_di < self.dibar[0]:
            self.add("li", (x_di - L // 2, self.dibar[1], self.dibar[0] + L, self.dibar[3]), "dip", True)
        self.mcon(x_di, yb, "dip", True, m1_dir="h")
        y_low = yb
        self.bank_pins = {}
        prev_inner = None   # (x, y) of the last part's strap end for a bit
        for cap, first, k in self.bank_rows:
            b = f"TP{k}"
            g = cap.dev.nets["g"]
            if g != "dip" or cap.dev.nets["d"] != b or cap.dev.nets["s"] != b:
                raise LayoutError(f"{cap.name} is not a Di+ capacitor on the code pin {b}")
            for st in cap.strips:
                self.term(st, b)
            heads = cap.heads()
            for h in heads:
                self.term(h, "dip")
            dtop, dbot = cap.diff[3], cap.diff[1]
            for side in ("top", "bottom"):
                hs = [h for h in heads if (cy(h) > dtop if side == "top" else cy(h) < dbot)]
                if not hs:
                    continue
                hs.sort()
                y0, y1 = min(h[1] for h in hs), max(h[3] for h in hs)
                self.add("li", (hs[0][0], y0, hs[-1][2], y1), "dip", True)
                yh = (y0 + y1) // 2
                xh = cx(hs[0])
                self.mcon(xh, yh, "dip", True, m1_dir="h")
                self.hline("m1", x_di, xh, yh, W, "dip", True)
                y_low = min(y_low, yh)
            # the code pin's strap across the strips
            ym = cy(cap.diff)
            xs = [cx(st) for st in cap.strips]
            for x in xs:
                self.mcon(x, ym, b, True, m1_dir="h")
            self.hline("m1", min(xs), max(xs), ym, W, b, True)
            self.mark(b, "m1", min(xs), ym, True)
            if first:
                self.bank_pins[b] = (max(xs) - m(LABEL_HALF), ym - m(LABEL_HALF), max(xs) + m(LABEL_HALF),
                                     ym + m(LABEL_HALF))
            if prev_inner is not None and prev_inner[2] == k:
                self.vline("m1", max(xs), prev_inner[1], ym, W, b, True)
                if max(xs) != prev_inner[0]:
                    raise LayoutError(f"{cap.name}: parts of bit {k} are not aligned")
            prev_inner = (max(xs), ym, k)
        self.vline("m1", x_di, yb, y_low, W, "dip", True)

    # ---------------------------------------------------------- clock
    def _route_clock(self):
        m = nm
        I = self.inst
        L, W = m(LI_W), m(MET1_W)
        # CLK line (li1) through the upper gate contacts of row C
        row_c_top = [I[n] for n in ("M15", "M16", "M13", "M14", "M5", "M4")]
        hs = [i.head("top") for i in row_c_top]
        y0, y1 = min(h[1] for h in hs), max(h[3] for h in hs)
        if y1 - y0 != hs[0][3] - hs[0][1]:
            raise LayoutError("row C upper gate contacts are not at one height")
        for i in row_c_top:
            g = i.dev.nets["g"]
            if g != "CLK":
                raise LayoutError(f"{i.name} on the CLK line has gate {g}")
            for h in i.heads():
                self.term(h, "CLK")
        x0 = min(h[0] for h in hs)
        x1 = max(h[2] for h in hs)
        self.add("li", (x0, y0, x1, y1), "CLK")
        self.clk_y = cy(hs[0])
        self.clk_line = (x0, y0, x1, y1)
        # row C's line -- a via stack on the axis -- metal3 down the axis (over the LN/LP
        # crossing, which it meets symmetrically) -- M8S's gate bar (via2 on its middle)
        _, y8s = self.tail_bars["CLK"]
        self.mcon(0, self.clk_y, "CLK", m1_dir="h")
        self.via1(0, self.clk_y, "CLK")
        self.via2(0, self.clk_y, "CLK")
        self.via2(0, y8s, "CLK")
        hw3 = m(MET3_W) // 2
        self.add("m3", (-hw3, y8s, hw3, self.clk_y), "CLK")
        self.clk_pad = (-m(LABEL_HALF), self.clk_y - m(LABEL_HALF), m(LABEL_HALF), self.clk_y + m(LABEL_HALF))
        self._route_block()

    def _route_block(self):
        """Wiring of the clock block (see _place_block): CLK in metal2 from M8S's gate bar
        to MCKP's gate contact and the NK CLK lane (li1: MCKN, M3A); clkb in li1 (MCKP's
        drain -- a jog under row PK -- MDP's gate contact -- the NK clkb lane: M3B, MDN) and
        metal1 from MCKN's drain; clkd in metal1 from M8's gate to MDN's and MDP's drains;
        vcap (M3A--M3B li1 bridge) down the axis in metal3; cs up the axis in metal2 from
        the cs bar to M3A; VSS of M8 down to M3B's source; the sources to region A's rail."""
        m = nm
        I = self.inst
        L, W = m(LI_W), m(MET1_W)
        mckp, mdp, mckn, m3a, m3b, mdn = (I[n] for n in ("MCKP", "MDP", "MCKN", "M3A", "M3B", "MDN"))
        plan = ((mckp, ("VDD", "clkb"), "CLK"), (mdp, ("VDD", "clkd"), "clkb"), (mckn, ("VSS", "clkb"), "CLK"),
                (m3a, ("cs", "vcap"), "CLK"), (m3b, ("vcap", "VSS"), "clkb"), (mdn, ("VSS", "clkd"), "clkb"))
        for inst, nets, g in plan:
            if {inst.dev.nets["d"], inst.dev.nets["s"]} != set(nets) or inst.dev.nets["g"] != g:
                raise LayoutError(f"{inst.name}: terminals {inst.dev.nets} do not fit the clock block "
                                  f"(strips {nets}, gate {g})")
            for b_, n_ in zip(inst.strips, nets):
                self.term(b_, n_)
            for h in inst.heads():
                self.term(h, g)
        # VDD: the n-tap left of MCKP, li1 to MCKP's source, a via stack to the VDD metal3
        # line; MDP's source by its own li1 stub and via stack (below)
        tb = self.tap_box
        xt, yt = cx(tb), cy(tb)
        hc = m(LICON_W) // 2
        self.add("nsd", tb)
        self.add("nsc", (xt - hc, yt - hc, xt + hc, yt + hc), "VDD")
        sp0_, sd0 = mckp.strip(0), mdp.strip(0)
        self.add("li", (xt - hc - m(LI_LICON_EXT), yt - L // 2, sp0_[2], yt + L // 2), "VDD")
        self.mcon(xt, yt, "VDD", m1_dir="h")
        self.via1(xt, yt, "VDD", m1_dir="h")
        self.via2(xt, yt, "VDD")
        # its metal: a li1 stub from MDP's source over MDP's gate, clear of CLK's metal2 drop
        # at M8S's left contact; via1 there, metal2 right to the VDD strap (in _edges)
        xa = self.tail_bars["CLK"][0]
        xvv = max(snap_up(xa + m(MET2_W) // 2 + m(MET2_S) + m(PAD) // 2), cx(sd0))
        self.add("li", (sd0[0], yt - L // 2, max(sd0[2], xvv + m(MCON_W) // 2), yt + L // 2), "VDD")
        self.mcon(xvv, yt, "VDD", m1_dir="h")
        self.via1(xvv, yt, "VDD", m1_dir="h")
        self.via2(xvv, yt, "VDD")
        self.vdd_blk = (xvv, yt)
        self.add("nwell", self.island)
        # clkb: MCKP's drain -- li1 down and a jog at MDP's gate contact level -- MDP's
        # contact (li1 bus) -- a drop to the NK clkb lane (M3B, MDN); MCKN's drain up in metal1
        hd = mdp.head("bottom")
        sp0 = mckp.strip(1)
        self.add("li", (sp0[0], hd[1], sp0[2], sp0[1] + L), "clkb")
        self.add("li", (sp0[0], hd[1], hd[0] + L, hd[3]), "clkb")
        hb, hn = m3b.head("top"), mdn.head("top")
        if not (hd[0] <= hb[0] and hb[2] <= hd[2]):
            # a short MDP: its contact's li1 runs on over M3B's (under MDP's drain strip)
            self.add("li", (min(hd[0], hb[0]), hd[1], max(hd[2], hb[2]), hd[3]), "clkb")
        self.add("li", (hb[0], hb[1], hb[2], hd[1] + L), "clkb")
        self.add("li", (hb[0], hb[1], hn[2], hb[3]), "clkb")
        yjog = cy(hd)
        sn1 = mckn.strip(1)
        if not (sp0[0] <= cx(sn1) <= hd[0]):
            raise LayoutError("MCKN's drain is not under the clkb jog")
        xn_, yn_ = self._strip_mcon(mckn, 1, "clkb", "top", False)
        self.mcon(xn_, yjog, "clkb", m1_dir="h")
        self.vline("m1", xn_, yn_, yjog, W, "clkb")
        self.mark("clkb", "li", cx(hb), (hb[3] + hd[1]) // 2)
        # CLK: metal2 from M8S's bar (left pad) down and left to MCKP's gate contact, on
        # down to the NK lane and right to M3A's contact; the lane (li1) joins MCKN's
        xa, y8s = self.tail_bars["CLK"]
        hp = mckp.head("top")
        xp, yp = cx(hp), cy(hp)
        hk, ha = mckn.head("top"), m3a.head("top")
        yl = cy(ha)
        self.vline("m2", xa, y8s, yp, m(MET2_W), "CLK")
        self.vline("m2", xp, yp, yl, m(MET2_W), "CLK")
        self.hline("m2", xp, cx(ha), yl, m(MET2_W), "CLK")
        self.hline("m2", xa, xp, yp, m(MET2_W), "CLK")
        self.mcon(xp, yp, "CLK", m1_dir="h")
        self.via1(xp, yp, "CLK", m1_dir="h", m2_dir="h")
        self.add("li", (hk[0], hk[1], ha[2], hk[3]), "CLK")
        self.mcon(cx(ha), yl, "CLK", m1_dir="h")
        self.via1(cx(ha), yl, "CLK", m2_dir="h")
        # vcap: M3A's source -- li1 bridge -- M3B's drain; the via stack at the bridge, metal3
        # down the axis to the MIM
        sa1, sb0 = m3a.strip(1), m3b.strip(0)
        ym = cy(m3a.diff)
        self.add("li", (sa1[0], ym - L // 2, sb0[2], ym + L // 2), "vcap")
        xv = snap((cx(sa1) + cx(sb0)) / 2)
        self.mcon(xv, ym, "vcap", m1_dir="h")
        self.via1(xv, ym, "vcap")
        self.via2(xv, ym, "vcap")
        hw3 = m(MET3_W) // 2
        self.add("m3", (-hw3, self.y_vs, hw3, ym + m(MET3_PAD) // 2), "vcap")
        if abs(xv) > m(MET3_PAD) // 2 - hw3:
            self.hline("m3", xv, 0, ym, m(MET3_PAD), "vcap")
        self.mark("vcap", "li", xv, ym)
        # cs: M3A's drain (bottom) -- via1 -- metal2 down, to the axis, down to the cs bar
        xc_, yc_ = self._strip_mcon(m3a, 0, "cs", "bottom", False)
        self.via1(xc_, yc_, "cs")
        self.vline("m2", xc_, yc_, self.y_csj, m(MET2_W), "cs")
        self.hline("m2", xc_, 0, self.y_csj, m(MET2_W), "cs")
        self.vline("m2", 0, self.y_csj, self.y_cs, m(MET2_W), "cs")
        self.via1(0, self.y_cs, "cs")
        # VSS: M3B's source -- li1 -- MDN's source; MCKN's and MDN's sources down to the rail;
        # M8's source down the block to M3B's source
        sb1, sn0 = m3b.strip(1), mdn.strip(0)
        self.add("li", (sb1[0], ym - L // 2, sn0[2], ym + L // 2), "VSS")
        for inst, i in ((mckn, 0), (mdn, 0)):
            x, y = self._strip_mcon(inst, i, "VSS", "bottom", False)
            self.vline("m1", x, y, self.y_tap, W, "VSS")
        # (in metal2: the clkd metal1 below M8 is then free of it whatever MDP's length)
        x8, y8 = self.m8_vss
        xb_, yb_ = self._strip_mcon(m3b, 1, "VSS", "top", False)
        self.via1(x8, y8, "VSS", m1_dir="h", m2_dir="h")
        self.via1(xb_, yb_, "VSS")
        self.hline("m2", x8, xb_, y8, m(MET2_W), "VSS")
        self.vline("m2", xb_, y8, yb_, m(MET2_W), "VSS")
        # clkd: M8's gate contact -- metal1 right and down to MDN's drain; MDP's drain joins it
        xg, yg = self.m8_gate
        xd_, yd_ = self._strip_mcon(mdn, 1, "clkd", "top", False)
        self.hline("m1", xg, xd_, yg, W, "clkd")
        self.vline("m1", xd_, yg, yd_, W, "clkd")
        xq, yq = self._strip_mcon(mdp, 1, "clkd", "top", False)
        self.hline("m1", xd_, xq, yq, W, "clkd")
        self.mark("clkd", "m1", xd_, (yg + yd_) // 2)
        self.mark("cs", "m2", 0, (self.y_csj + self.y_cs) // 2)

    # ---------------------------------------------------------- supplies
    def _power(self):
        m = nm
        I = self.inst
        W = m(MET1_W)
        hr = m(RAIL_W) // 2
        # VDD: metal1 risers from every PMOS supply strip to the rail above the CLK line
        tap_li_half = m(LICON_W) // 2 + m(LI_LICON_EXT)
        self.y_vdd = snap_up(max(self.clk_line[3] + m(LI_S) + tap_li_half,
                                 self.clk_y + m(PAD) // 2 + m(MET1_S) + hr,
                                 max(i.poly[3] for i in self.inst.values() if i.dev.kind == "p") + m(POLY_DIFF_S) + hr))
        for name in ("M15", "M11", "M13", "MOPP", "M5"):
            inst = I[name]
            for i, n in enumerate(self.sdnets[name]):
                if n == "VDD":
                    x, y = self._strip_mcon(inst, i, "VDD", "top", True)
                    self.vline("m1", x, y, self.y_vdd, W, "VDD", True)
        # VSS: metal1 rail over p-tap segments in region A
        for x, y, half in self.vss_up:
            self.vline("m1", x, y, self.y_tap, W, "VSS", half)
        L = m(LI_W)
        # MOPN's source: metal1 down to the rail (the Di jog to M6 passes under it in li1)
        mopn = I["MOPN"]
        x, y = self._strip_mcon(mopn, 1, "VSS", "bottom", True)
        self.vline("m1", x, y, self.y_tap, W, "VSS", True)
        # under the Di jog to M6, a VSS li1 line along that drop down to the rail: it stands
        # between the outer Di riser (to M5) and the clock block, whose nets differ left and
        # right (Magic's li1 sidewall coupling is nearest-edge: the riser then sees VSS)
        h6 = I["M6"].head("bottom")
        ysh = h6[1] - m(LI_S) - m(MCON_W) // 2
        self.mcon(x, ysh, "VSS", True)
        self.add("li", (x - L // 2, self.y_tap, x + L // 2, ysh + m(MCON_W) // 2), "VSS", True)


    def _finish_half(self):
        """Mirror the left-half wiring onto the right half (nets mapped by MIRROR_NET)."""
        for s in self.half:
            self.shapes.append(s)
            self.shapes.append(Shape(s.layer, mirror_box(s.box), mnet(s.net) if s.net else None))
        self.half = []

    # ---------------------------------------------------------- MIM
    def _mim(self):
        m = nm
        dev = self.devs[MIM_NAME]
        vcap, vss = dev.nets["p"], dev.nets["n"]
        x0, y0 = self.x_vs, self.y_vs
        hp = m(MET3_PAD) // 2
        # vcap comes down the axis in metal3: a landing pad, via3, metal4 to the top plate
        self.add("m3", (x0 - hp, y0 - hp, x0 + hp, y0 + hp), vcap)
        if self.fault == "cut_spacing":
            # the landing reaches down to CUT_BY inside capm.11 of the capm's top edge
            bottom = self.capm_top + m(CAPM_11) - m(CUT_BY)
            self.add("m3", (x0 - hp, bottom, x0 + hp, y0 + hp), vcap)
            self.notes["cut_spacing"] = f"vcap landing {(m(CAPM_11) - m(CUT_BY)) / 1000} um from the capm"
        self.via3(x0, y0, vcap)
        hw = m(MET4_WIRE) // 2
        self.add("m4", (x0 - hw, self.top_plate[3] - m(MET4_WIRE), x0 + hw, y0 + m(VIA3_W) // 2 + m(0.06)), vcap)
        # bottom plate (VSS): a via2 in the plate's wide margin (left of the capm), metal2 up
        # to the trim bank's rail
        xs = snap((self.plate[0] + self.capm[0]) / 2)
        ys = snap_dn(self.plate[3] - m(MET3_PAD) // 2)
        if _gap((xs - m(VIA2_W) // 2, ys - m(VIA2_W) // 2, xs + m(VIA2_W) // 2, ys + m(VIA2_W) // 2),
                self.capm) < m(CAPM_8):
            raise LayoutError("the MIM plate's via2 is within capm.8 of the capm")
        self.via2(xs, ys, vss)
        self.vline("m2", xs, ys, self.y_brail, m(MET2_W), vss)
        self.via1(xs, self.y_brail, vss)
        self.notes["mim_origin_um"] = tuple(v / 1000 for v in (self.inst[MIM_NAME].x, self.inst[MIM_NAME].y))
        self.notes["capm_um"] = tuple(v / 1000 for v in self.capm)

    # ---------------------------------------------------------- n-well, taps, rails, edges
    def _edges(self):
        m = nm
        hr = m(RAIL_W) // 2
        boxes = [s.box for s in self.shapes if s.layer not in ("nwell",)]
        for i in self.inst.values():
            if i.geo:
                boxes += [i.diff, i.poly, i.li]
                if i.geo.nwell:
                    boxes.append(i.T(i.geo.nwell))
        boxes.append(self.plate)
        x0 = min(b[0] for b in boxes) - m(EDGE_MARGIN)
        x1 = max(b[2] for b in boxes) + m(EDGE_MARGIN)
        # straps (metal2) at both edges, mirror images: VDD from the top rail down to the clock
        # block's VDD (metal3 across the cell), and below it, at the same x, VSS from region
        # A's rail down to the trim bank's rail (the Di lines of the bank see VSS on both sides)
        xd = max(x1, -x0) + m(PAD) // 2
        x1 = xd + m(PAD) // 2 + m(EDGE_MARGIN)
        x0 = -x1
        self.cell_x = (x0, x1)
        # rails
        self._rail(self.y_vdd, "VDD", "p", x0, x1)
        self._rail(self.y_tap, "VSS", "n", x0, x1, segments=self._tap_segments(x0, x1))
        self._rail(self.y_brail, "VSS", "n", x0, x1)
        xt, yt = self.vdd_blk
        self.add("m3", (-xd - m(MET3_PAD) // 2, yt - m(MET3_W) // 2, xd + m(MET3_PAD) // 2, yt + m(MET3_W) // 2), "VDD")
        for x in (-xd, xd):
            self.via1(x, self.y_vdd, "VDD")
            self.vline("m2", x, yt, self.y_vdd, m(MET2_W), "VDD")
            self.via2(x, yt, "VDD")
            for y in (self.y_brail, self.y_tap):
                self.via1(x, y, "VSS")
            self.vline("m2", x, self.y_brail, self.y_tap, m(MET2_W), "VSS")
        self._mim()
        island = self.island
        # n-well: row C and the n-tap
        pw = [i for i in self.inst.values() if i.geo and i.dev.kind == "p" and i.name not in CLOCK_CLUSTER]
        # one box down to the lowest n-well of the 'short' row C devices; the taller ones
        # (M4/M5: diffusion top-aligned) keep their own well below it, outside row B
        tall = max(i.diff[3] - i.diff[1] for i in pw)
        short = [i for i in pw if i.diff[3] - i.diff[1] < tall] or pw
        box = (x0, min(i.T(i.geo.nwell)[1] for i in short), x1, self.y_vdd + hr + m(NWELL_ENC))
        wells = [box, island] + [i.T(i.geo.nwell) for i in pw]
        for i in self.inst.values():
            if i.geo and i.dev.kind == "n":
                for w in wells:
                    if _gap(i.diff, w) < m(NDIFF_NWELL_S) or _overlap(i.diff, w):
                        raise LayoutError(f"{i.name} n-diffusion within difftap.9 of the n-well")
        self.add("nwell", box)

    def _tap_segments(self, x0, x1):
        """x spans of the p-tap under the VSS rail: away from every foreign li1 crossing."""
        m = nm
        y = self.y_tap
        hl = m(LICON_W) // 2 + m(LI_LICON_EXT)
        band = (x0, y - hl - m(LI_S), x1, y + hl + m(LI_S))
        blocked = []
        for s in self.shapes + self.terms:
            if s.layer == "li" and s.net != "VSS" and _overlap(s.box, band):
                blocked.append((s.box[0] - m(LI_S), s.box[2] + m(LI_S)))
        blocked.sort()
        segs, cur = [], x0 + m(TAP_LICON_ENC)
        for a, b in blocked + [(x1 - m(TAP_LICON_ENC), x1)]:
            if a - cur >= m(LICON_W) + 2 * m(TAP_LICON_ENC):
                segs.append((cur, a))
            cur = max(cur, b)
        return segs

    def _rail(self, yc, net, kind, x0, x1, segments=None):
        """metal1 rail with a tap strip under it (p-tap for kind 'n' rows, n-tap for 'p')."""
        m = nm
        hr, enc = m(RAIL_W) // 2, m(TAP_LICON_ENC)
        tap, cont = ("psd", "psc") if kind == "n" else ("nsd", "nsc")
        self.add("m1", (x0, yc - hr, x1, yc + hr), net)
        if kind == "p-island":
            x1 = x1 - m(PAD)
        elif kind == "p":
            x0, x1 = x0 + m(NWELL_ENC), x1 - m(NWELL_ENC)
        hl = m(LICON_W) // 2
        for a, b in (segments or [(x0, x1)]):
            a, b = max(a, x0), min(b, x1)
            self.add(tap, (a, yc - hr, b, yc + hr))
            self.add("li", (a + enc, yc - hl - m(LI_LICON_EXT), b - enc, yc + hl + m(LI_LICON_EXT)), net)
            self.add(cont, (a + enc, yc - hl, b - enc, yc + hl), net)
            self.add("mcon", (a + enc, yc - m(MCON_W) // 2, b - enc, yc + m(MCON_W) // 2), net)

    # ---------------------------------------------------------- faults, labels
    def _short_di(self):
        b = self.dibar
        self.add("li", (b[2], b[1], -b[2], b[3]), None)
        self.notes["short_di"] = "li1 between the dip and din bars"

    def _open_net(self):
        """Cut the OUTP metal1 line (MOPN drain -- MOPP drain) just above the OUTP label:
        the lower piece keeps the label and the pin, MOPP's drain is left on its own. The
        gap clears met1.2 and both pieces keep met1.6 (pad + stub)."""
        m = nm
        line = self.outp_line
        if line not in self.shapes:
            raise LayoutError("open_net: the OUTP metal1 line is not among the drawn shapes")
        x0, y0, x1, y1 = line.box
        w = x1 - x0
        pad_a = m(MCON_PAD_W) * m(MCON_PAD_L)          # nm2, the mcon pad at each end
        need = snap_up(max(0.0, MET1_AREA * 1e6 - pad_a) / w)   # stub length beyond a pad
        pad_hi_bottom = self.outp_pads[1] - m(MCON_PAD_L) // 2
        lo = max(self.outp_box[3] + m(SLACK), self.outp_pads[0] + m(MCON_PAD_L) // 2 + need)
        hi = pad_hi_bottom - need
        gap = m(OPEN_GAP)
        if hi - lo < gap:
            raise LayoutError(f"open_net: no room for a {OPEN_GAP} um cut in the OUTP line ({(hi - lo) / 1000} um)")
        g0 = snap_dn((lo + hi - gap) / 2)
        g1 = g0 + gap
        self.shapes.remove(line)
        self.add("m1", (x0, y0, x1, g0), "OUTP")
        self.add("m1", (x0, g1, x1, y1), "OUTP")
        self.notes["open_net"] = (f"OUTP metal1 cut at x {x0 / 1000}..{x1 / 1000} um, "
                                  f"y {g0 / 1000}..{g1 / 1000} um (MOPP drain left apart)")

    def _labels(self):
        m = nm
        x0 = self.cell_x[0]
        hr = m(RAIL_W) // 2
        lab = {
            "VDD": ("m1", (x0 + m(0.3), self.y_vdd - m(LABEL_HALF), x0 + m(0.5), self.y_vdd + m(LABEL_HALF))),
            "VSS": ("m1", (x0 + m(0.3), self.y_tap - m(LABEL_HALF), x0 + m(0.5), self.y_tap + m(LABEL_HALF))),
            "CLK": ("m1", self.clk_pad),
            "INN": ("m1", self.in_pad),
            "INP": ("m1", mirror_box(self.in_pad)),
            "OUTP": ("m1", self.outp_box),
            "OUTN": ("m1", mirror_box(self.outp_box)),
        }
        # trim code pins: on the inner end of each bit's metal1 strap
        for net, box in self.bank_pins.items():
            lab[net] = ("m1", box)
            lab[mnet(net)] = ("m1", mirror_box(box))
        for i, p in enumerate(self.ports, start=1):
            layer, b = lab[p]
            self.labels.append((p, layer, b, i))
        d = self.dibar
        yd = cy(d)
        internal = {
            "dip": ("li", (d[2] - m(0.2), yd - m(LABEL_HALF), d[2] - m(0.1), yd + m(LABEL_HALF))),
            "din": ("li", (-d[2] + m(0.1), yd - m(LABEL_HALF), -d[2] + m(0.2), yd + m(LABEL_HALF))),
        }
        for net, box in sorted(self.net_label.items()):
            if net not in internal and net not in self.ports:
                internal[net] = box
        for net, (layer, b) in internal.items():
            self.labels.append((net, layer, b, None))

    def _bridge(self):
        """Fill gaps narrower than the spacing rule between shapes of one net on one layer
        (Magic's spacing rules do not know nets)."""
        for layer, sp in SPACING.items():
            sp = nm(sp)
            shapes = [s for s in self.shapes if s.layer == layer and s.net]
            add = []
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if a.net != b.net:
                        continue
                    A, B = a.box, b.box
                    xg = max(A[0], B[0]) - min(A[2], B[2])   # > 0: gap in x
                    yg = max(A[1], B[1]) - min(A[3], B[3])
                    if 0 < xg < sp and yg < 0:
                        add.append((min(A[2], B[2]), max(A[1], B[1]), max(A[0], B[0]), min(A[3], B[3]), a.net))
                    elif 0 < yg < sp and xg < 0:
                        add.append((max(A[0], B[0]), min(A[3], B[3]), min(A[2], B[2]), max(A[1], B[1]), a.net))
                    elif 0 < xg < sp and 0 < yg < sp:
                        add.append((min(A[2], B[2]), min(A[3], B[3]), max(A[0], B[0]), max(A[1], B[1]), a.net))
            for x0, y0, x1, y1, net in add:
                self.add(layer, (x0, y0, x1, y1), net)

    # ---------------------------------------------------------- self-check
    def check(self):
        """Shorts, opens and metal/li1 spacing among the drawn wiring and the device
        terminals (li1 strips and gate contacts), from this builder's own shapes."""
        shapes = [s for s in self.shapes + self.terms if s.net and s.layer in ("li", "m1", "m2", "m3", "m4")]
        cuts = [s for s in self.shapes if s.layer in CONNECTS]
        n = len(shapes)
        parent = list(range(n + len(cuts)))

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a

        def union(a, b):
            parent[find(a)] = find(b)
        by_layer = {}
        for i, s in enumerate(shapes):
            by_layer.setdefault(s.layer, []).append(i)
        shorts, spacing = [], []
        for layer, idx in by_layer.items():
            sp = nm(SPACING.get(layer, 0.14))
            for a_i, a in enumerate(idx):
                A = shapes[a]
                for b in idx[a_i + 1:]:
                    B = shapes[b]
                    if _touch(A.box, B.box):
                        union(a, b)
                        if A.net != B.net:
                            shorts.append((layer, A.net, B.net, A.box, B.box))
                    elif A.net != B.net and _gap(A.box, B.box) < sp - 1:
                        spacing.append((layer, A.net, B.net, round(_gap(A.box, B.box)), A.box, B.box))
        for k, c in enumerate(cuts):
            lo, hi = CONNECTS[c.layer]
            for i, s in enumerate(shapes):
                if s.layer in (lo, hi) and _overlap(s.box, c.box):
                    union(n + k, i)
        # the gate contacts of one device are joined by its gate poly
        for inst in self.inst.values():
            if inst.geo is None:
                continue
            hs = inst.heads()
            idx = [i for i, s in enumerate(shapes) if s.layer == "li" and any(_overlap(s.box, h) for h in hs)]
            for a, b in zip(idx, idx[1:]):
                union(a, b)
        comps = {}
        for i, s in enumerate(shapes):
            comps.setdefault(s.net, set()).add(find(i))
        opens = {net: len(c) for net, c in comps.items() if len(c) > 1 and net not in ("VSS", "VDD")}
        self.components = {net: [[s.layer + str(s.box) for i, s in enumerate(shapes) if s.net == net and find(i) == r]
                                 for r in c] for net, c in comps.items() if len(c) > 1}
        # VSS/VDD: taps join through the substrate/well only in extraction; require metal
        for net in ("VSS", "VDD"):
            if net in comps and len(comps[net]) > 1:
                opens[net] = len(comps[net])
        return {"shorts": shorts, "opens": opens, "spacing": spacing}

    # ---------------------------------------------------------- Tcl
    def tcl(self, gds: str, bbox_file: str) -> str:
        lines = [
            f"# {CELL}: written by axeron.comparator.layout (regenerate, do not edit)",
            "drc off",
            "snap internal",
            "proc R {layer x0 y0 x1 y1} {box values ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer}",
        ]
        cells = {}
        for key in sorted({i[0] for i in self.instances}):
            model, args = key.split("|")
            cells[key] = f"c{len(cells)}"
            lines.append(f"set {cells[key]} [magic::gencell_makecell sky130::{model} {args}]")
        lines += [f"load {CELL}", "box values 0 0 0 0"]
        for key, inst, x, y, orient in self.instances:
            o = "" if orient == "r" else f" {orient}"
            lines.append(f"box values {um(x)}um {um(y)}um {um(x)}um {um(y)}um")
            lines.append(f"getcell ${cells[key]}{o} child 0 0")
            lines.append(f"identify {inst}")
        for layer in TCL_LAYERS:
            for s in self.shapes:
                if s.layer == layer:
                    lines.append(f"R {layer} " + " ".join(um(v) for v in s.box))
        unknown = {s.layer for s in self.shapes} - set(TCL_LAYERS)
        if unknown:
            raise LayoutError(f"layers without a paint order: {unknown}")
        lines.append("select top cell")
        for net, layer, b, idx in self.labels:
            lines.append(f"box values {um(b[0])}um {um(b[1])}um {um(b[2])}um {um(b[3])}um")
            lines.append(f"label {net} c {layer}")
            if idx is not None:
                cls = {"VDD": "inout", "VSS": "inout", "OUTP": "output", "OUTN": "output"}.get(net, "input")
                use = {"VDD": "power", "VSS": "ground", "CLK": "clock"}.get(net, "signal")
                lines += [f"port {net} make {idx}", f"port {net} class {cls}", f"port {net} use {use}"]
        lines += [
            "select top cell",
            "writeall force",
            f"gds write {gds}",
            magic.tcl_bbox_to_file(CELL, bbox_file),
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ driver
def variants(params: CompParams) -> dict:
    """{gen key: (model, args)} for every generated cell the layout uses."""
    out = {}
    for name, d in Builder(params, {}).devs.items():
        out[gen_key(name, d)] = (d.model, gen_args(name, d))
    return out


def probe_script(keys) -> str:
    """Tcl that generates each device variant once and records its cell name."""
    lines = ["drc off", "set _f [open probe.txt w]"]
    for i, key in enumerate(keys):
        model, args = key.split("|")
        lines += [f"set g [magic::gencell_makecell sky130::{model} {args}]", "load $g", "save $g",
                  f'puts $_f "{i} $g"']
    lines += ["close $_f", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def probe(params: CompParams, folder: Path) -> dict:
    """Run the generators once in folder/probe and parse their geometry: {key: Template}."""
    keys = sorted(variants(params))
    pdir = Path(folder) / "probe"
    magic.run(probe_script(keys), pdir, "probe", expect=["probe.txt"])
    names = {}
    for line in (pdir / "probe.txt").read_text().splitlines():
        i, g = line.split()
        names[keys[int(i)]] = g
    if len(names) != len(keys):
        raise LayoutError(f"probe in {pdir} generated {len(names)} of {len(keys)} cells; "
                          f"log tail:\n{magic.log_tail(pdir / 'probe.log')}")
    out = {}
    for k, g in names.items():
        f = pdir / f"{g}.mag"
        if not f.is_file():
            raise LayoutError(f"probe in {pdir} left no {f.name}; log tail:\n{magic.log_tail(pdir / 'probe.log')}")
        out[k] = parse_mag(f)
    return out


def build(params: CompParams, templates: dict, fault: str = None) -> Builder:
    b = Builder(params, templates, fault)
    b.build()
    return b


def write_script(params: CompParams, folder: Path, fault: str = None, templates: dict = None):
    """Write <folder>/layout.tcl (relative paths only) and return (path, builder)."""
    check_fault(fault)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    templates = templates or probe(params, folder)
    b = build(params, templates, fault)
    path = folder / "layout.tcl"
    path.write_text(b.tcl(f"{CELL}.gds", "bbox.txt"))
    return path, b
