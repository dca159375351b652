"""Layout of the comparator cell `axeron_dbcomp`: Python that writes a Magic Tcl script.

Devices come only from the kit's generators (`magic::gencell_makecell
sky130::sky130_fd_pr__nfet_01v8 / pfet_01v8 / cap_mim_m3_1`); everything else (vias,
gate straps, wires, rails, taps, n-well, labels and ports) is painted by the script
written here. Sizes (w total, l, nf) and connectivity are read from the Hdl21 module
that generator.comparator(params) builds, so the layout follows CompParams, and a
device the floorplan does not place is an error.

Floorplan, bottom to top (FLOORPLAN):
  row PRE (pre-amp NMOS)   M3B   MCP M2 | M3A | M1 MCN   MCKN
  channel A                p+ tap / VSS rail, tracks
  row LAT (latch NMOS)     MOPN M9 M6 | M8 | M7 M10 MONN
  channel B                p+ tap / VSS rail, tracks, n+ tap / VDD rail (n-well)
  row P (PMOS)             MOPP M11 M13 M15 M5 | M4 M16 M14 M12 MONP   MCKP
Every device leaves all its terminals on one side of its row (the "escape" side):
its S/D contact columns get a via1 at that end (metal1 covers only that end), the gate
contacts are strapped in metal1 out to a via1 beyond the outer S/D strip. Terminals
drop vertical metal2 stubs into the channel, where nets run on horizontal metal1
tracks (one via1 per stub). Nets that join two channels cross the row between them in
metal2 feed-through slots. Two metal2 straps at the cell edges join the VSS rails.

Mirror symmetry: each row is built as its right half and mirrored about x = 0
(MIRROR_DEV, MIRROR_NET: M1<->M2, din<->dip, INP<->INN, ...), and the channel router
puts each net and its mirror on the same track with mirrored spans; nets that are
their own mirror (CLK, clkb, vcap, cs, lt) get spans symmetric about the axis. The
Di+/Di- nodes and the latch nodes therefore see mirror-image wiring, so parasitics do
not skew the offset (a 0.06 fF CLK-to-ln/lp imbalance alone moves it by ~0.5 mV).
The cross-coupled latch nets (ln/lp) must cross each other: each is split into left,
centre and right parts; the outer parts share mirror-symmetric tracks and only the
short centre parts sit on tracks of their own, joined by four mirrored doglegs of
equal length. Unpaired devices (M3B, the clock inverter MCKN/MCKP) sit at the row
ends, END_GAP away from the pairs.

The MIM Ctail (bottom plate metal3 = VSS, top plate metal4 = vcap) is centred on the
axis over channel B and row P, with its metal3 made symmetric. Its top plate reaches
the vcap track of channel A through a via3/via2/via1 stack kept capm.11 clear of the
capm; the bottom plate drops to the latch VSS rail through via2/via1 stacks.

Planted faults for tests: fault="short_di" adds a metal1 piece joining the dip and din
tracks; fault="cut_spacing" stretches the vcap metal3 landing towards the MIM until it
is closer than capm.11 allows.

Coordinates are integers in nm (Magic's sky130 grid is 5 nm); rules are named below.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import magic
from .generator import CELL, PORTS, CompParams, comparator

# ------------------------------------------------------------------ design rules (um)
# (sky130 rule names; Magic's contact areas include the cut and its minimum enclosure)
LI_S = 0.17           # li.3   local interconnect spacing
LICON_W = 0.17        # licon.1 contact size
LI_LICON_EXT = 0.08   # li.5   li overlap of licon in one direction
TAP_LICON_ENC = 0.12  # licon.7 tap overlap of licon (one direction; used all round)
MCON_W = 0.17         # mcon.1
MCON_M1_EXT = 0.06    # met1.5 metal1 overlap of mcon in one direction
MET1_S = 0.14         # met1.2
VIA1_W = 0.26         # via.1a + 2*via.4a (Magic via1 area: 0.15 cut + 0.055 each side)
VIA1_EXT = 0.03       # via.5a - via.4a / met2.5 - met2.4 (one direction, m1 and m2)
VIA1_S = 0.06         # via.2 - 2*via.4a (Magic via1 area spacing)
MET2_S = 0.14         # met2.2
VIA2_W = 0.28         # via2.1a + 2*via2.4
VIA2_M2_EXT = 0.045   # via2.4a met2 overlap of via2 (one direction)
VIA2_M3_ENC = 0.025   # met3.4 met3 overlap of via2
MET3_PAD = 0.50       # met3.6 min area 0.24 um2 -> 0.5 x 0.5 landing pad
VIA3_W = 0.32         # via3.1 + 2*via3.4
MET4_WIRE = 0.50      # met4.1 is 0.30; a wide leg to the MIM top plate
CAPM_11 = 1.34        # capm.11 spacing of capm to unrelated metal3
CAPM_8 = 0.10         # capm.8 spacing of via2 to capm
DIFF_S = 0.27         # difftap.3 diffusion spacing
POLY_S = 0.21         # poly.2
TAP_DIFF_S = 0.27     # difftap.3 tap to diffusion
TAP_PC_S = 0.235      # licon.9 + psdm.5a poly contact to p-diffusion (> licon.14 0.19)
NWELL_ENC = 0.18      # difftap.8 / difftap.10 n-well enclosure of p-diff and n-tap
NDIFF_NWELL_S = 0.34  # difftap.9 n-diff to n-well spacing
PSD_NWELL_S = 0.13    # difftap.11 p-tap to n-well spacing (Magic: spacing *psd allnwell)

MET1_W = 0.14         # met1.1 / met2.1: plain wire runs between via landings
# derived routing dimensions
WIRE = VIA1_W                         # metal1 track and metal2 stub width: a via fits exactly
PAD = VIA1_W + 2 * VIA1_EXT           # via1 with its one-direction extensions (0.32)
TRACK_PITCH = PAD + MET2_S            # 0.46: stubs from both sides on adjacent tracks clear met2.2
STUB_PITCH = WIRE + MET2_S            # 0.40: closer stubs of different nets conflict
RAIL_W = LICON_W + 2 * TAP_LICON_ENC  # 0.41 tap strip and its metal1 rail
STACK_M2 = VIA2_W + 2 * VIA2_M2_EXT   # 0.37 metal2 under a via2, in its extension direction

GRID = 5  # nm
SD_M1_COVER = 30   # percent of each S/D contact column under metal1 (gencell viasrc/viadrn)

# placement margins (um): not rules, but the slack this generator keeps on top of them
EDGE_MARGIN = 0.2     # cell edge beyond the outermost shape (the VSS straps)
SLACK = 0.05          # extra clearance on computed minimums (capm.11 / capm.8 placements)
PAD_SLACK = 0.01      # extra shift when a pad breaks a routing conflict
STRIP_TOUCH = 0.07    # a metal1 tile belongs to a contact strip within this distance
FEED_REACH = 1.0      # candidate feed-through slot beyond the last device of a half row
FREE_SPACE = 0.3      # packing gap for an item sharing no layer with what is placed
PLATE_INSET = 0.5     # via stacks keep this far inside the cell / the MIM top-plate overlap
SCAN_STEP = 0.005     # search step for free columns
LABEL_INSET = 0.6     # rail labels: distance from the cell's left edge
LABEL_HALF = 0.05     # half height of a port label box (inside a 0.14 um wire)
CUT_BY = 0.4          # fault cut_spacing: how far inside capm.11 the landing pad reaches


def nm(x_um: float) -> int:
    v = int(round(x_um * 1000))
    if v % GRID:
        raise ValueError(f"{x_um} um is off the {GRID} nm grid")
    return v


def snap(v: float) -> int:
    return int(round(v / GRID)) * GRID


def um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else f"{v // 1000}"


class LayoutError(RuntimeError):
    pass


class CycleError(LayoutError):
    """Cyclic vertical constraints in a channel; `facings` lists (top pin, bottom pin,
    extra x distance that would clear them) among the nets of the cycle."""

    def __init__(self, msg, facings):
        super().__init__(msg)
        self.facings = facings


# ------------------------------------------------------------------ device templates
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

LAYER_GROUPS = {  # Magic .mag types -> extent groups used for spacing
    "diff": ("ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos"),
    "poly": ("poly", "polycont", "nmos", "pmos"),
    "li": ("locali", "ndiffc", "pdiffc", "polycont", "viali"),
    "m1": ("metal1", "viali"),
    "nwell": ("nwell",),
    "pc": ("polycont",),
}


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


def gen_args(dev: Device, escape: str) -> str:
    """gencell arguments (w is per finger in gencell); gate contacts on the escape side."""
    if dev.kind == "c":
        return f"w {dev.w:g} l {dev.l:g}"
    wf = dev.w / dev.nf
    topc, botc = (1, 0) if escape == "up" else (0, 1)
    # metal1 on the S/D contacts only at the escape end ('-': top, '+': bottom anchored):
    # less drain-source and drain-substrate wiring capacitance than full-length strips
    cov = f"{'-' if escape == 'up' else '+'}{SD_M1_COVER}"
    return (f"w {wf:g} l {dev.l:g} nf {dev.nf} m 1 guard 0 topc {topc} botc {botc} "
            f"viasrc {cov} viadrn {cov}")


def gen_key(dev: Device, escape: str) -> str:
    return f"{dev.model}|{gen_args(dev, escape)}"


@dataclass
class Template:
    """Geometry of one generated cell, nm, in the cell's own coordinates."""
    cell: str
    rects: dict          # mag type -> [(x0, y0, x1, y1)]

    def group(self, g):
        out = []
        for t in LAYER_GROUPS[g]:
            out += self.rects.get(t, [])
        return out

    def extent(self, g):
        rs = self.group(g)
        return _bbox(rs) if rs else None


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


def _bbox(rs):
    rs = list(rs)
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def mirror_box(b):
    return (-b[2], b[1], -b[0], b[3])


def shift(b, dx, dy=0):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def mos_terminals(t: Template):
    """S/D strips (sorted by x) as metal1 boxes, and gate pads (metal1 boxes) split
    into 'top' and 'bottom' by their side of the channel."""
    m1 = t.group("m1")
    cont = sorted(t.rects.get("ndiffc", []) + t.rects.get("pdiffc", []))
    strips = []
    for c in cont:
        parts = [r for r in m1 if r[0] < c[2] and c[0] < r[2] and _touch(r, c, nm(STRIP_TOUCH))]
        x0, _, x1, _ = _bbox(parts)
        # the column's full reach (metal1 may cover only its escape end)
        strips.append((x0, c[1] - nm(MCON_M1_EXT), x1, c[3] + nm(MCON_M1_EXT)))
    merged = []  # a strip split into several contact tiles is one strip
    for s in sorted(strips):
        if merged and s[0] < merged[-1][2]:
            merged[-1] = _bbox([merged[-1], s])
        else:
            merged.append(s)
    dy = t.extent("diff")
    ymid = (dy[1] + dy[3]) // 2
    pads = {"top": [], "bottom": []}
    for pc in t.rects.get("polycont", []):
        box = _bbox(r for r in m1 if _touch(r, pc, 0))
        pads["top" if (pc[1] + pc[3]) // 2 > ymid else "bottom"].append(box)
    for k in pads:
        pads[k].sort()
    return merged, pads


# ------------------------------------------------------------------ floorplan
@dataclass
class RowSpec:
    name: str
    kind: str            # n or p
    escape: str          # 'up' or 'down': the side every terminal of the row leaves from
    center: str          # device on the symmetry axis (or None)
    right: list          # right half, from the axis outwards; the left half is its mirror
    ends: tuple = ((), ())  # unpaired devices at the left and right ends, outwards
    flip: tuple = ()     # devices whose first (leftmost) S/D strip takes the source


FLOORPLAN = [  # bottom to top
    RowSpec("PRE", "n", "up", "M3A", ["M1", "MCN"], ends=(("M3B",), ("MCKN",)), flip=("M1", "MCKN")),
    RowSpec("LAT", "n", "up", "M8", ["M7", "M10", "MONN"], flip=("M7", "M10", "MONN")),
    RowSpec("P", "p", "down", None, ["M4", "M16", "M14", "M12", "MONP"], ends=((), ("MCKP",)),
            flip=("M4", "M16", "M14", "MONP", "MCKP")),
]
ASYM_NETS = set()   # nets routed unmirrored (none: every track is mirror symmetric)
CROSS_WINDOW = 3.0  # um: doglegs of the latch cross-coupling stay this close to the axis
END_GAP = 1.0   # um of extra room before an unpaired end device (keeps its stubs off the Di wiring)
MIRROR_DEV = {"M1": "M2", "MCN": "MCP", "M7": "M6", "M10": "M9", "MONN": "MOPN",
              "M4": "M5", "M16": "M15", "M14": "M13", "M12": "M11", "MONP": "MOPP"}
RIGHT_NETS = {"din": "dip", "INP": "INN", "lp": "ln", "xp": "xn", "OUTN": "OUTP"}
MIRROR_NET = {**RIGHT_NETS, **{v: k for k, v in RIGHT_NETS.items()}}
POWER = {"n": "VSS", "p": "VDD"}
MIM_NAME = "CT"


def mnet(n):
    return MIRROR_NET.get(n, n)


def layout_devices(fp=FLOORPLAN):
    """{device: (row, orientation)} for every device the floorplan places; orientation
    'r' (as generated) or 'h' (mirrored about x)."""
    out = {}
    for row in fp:
        if row.center:
            out[row.center] = (row, "r")
        for d in row.right:
            out[d] = (row, "r")
            out[MIRROR_DEV[d]] = (row, "h")
        for d in row.ends[0] + row.ends[1]:
            out[d] = (row, "r")
    return out


# ------------------------------------------------------------------ geometry containers
@dataclass
class Shape:
    layer: str
    box: tuple  # nm
    net: str = None


@dataclass
class Pin:
    net: str
    x: int
    side: str        # 'top' or 'bottom': the channel edge the stub enters from
    y: int = None    # absolute y of the via the stub starts from (None: no stub)
    half: int = None  # half width of the metal2 at the pin (default WIRE/2)
    owner: tuple = None  # (row, gap k) that moves this pin outwards when padded


@dataclass
class Placed:
    """A device instance: template, origin, orientation and its own wiring."""
    dev: Device
    tpl: Template
    escape: str
    orient: str = "r"
    x: int = 0
    y: int = 0
    extra: list = field(default_factory=list)   # shapes in cell coordinates
    pins: list = field(default_factory=list)    # (net, x, y) in cell coordinates
    ext: dict = field(default_factory=dict)     # group -> box, cell coordinates

    def to_abs(self, b):
        if self.orient == "h":
            b = mirror_box(b)
        return shift(b, self.x, self.y)

    def px(self, x):
        return (-x if self.orient == "h" else x) + self.x


class Builder:
    """Computes the cell: placement, routing, shapes, labels; then writes Tcl."""

    SPACING = {"diff": DIFF_S, "poly": POLY_S, "li": LI_S, "m1": MET1_S, "m2": MET2_S}
    BRIDGE = {"m1": MET1_S, "m2": MET2_S, "via1": VIA1_S}

    def __init__(self, params: CompParams, templates: dict, fault: str = None, fp=FLOORPLAN):
        if fault not in (None, "short_di", "cut_spacing"):
            raise LayoutError(f"unknown fault '{fault}'")
        self.params, self.templates, self.fault, self.fp = params, templates, fault, fp
        self.devs = devices_of(params)
        placed = set(layout_devices(fp)) | {MIM_NAME}
        missing, unknown = sorted(set(self.devs) - placed), sorted(placed - set(self.devs))
        if missing or unknown:
            raise LayoutError(f"floorplan does not match the schematic: unplaced {missing}, unknown {unknown}")
        for r, l in MIRROR_DEV.items():
            want = {t: mnet(n) for t, n in self.devs[r].nets.items()}
            if want != self.devs[l].nets:
                raise LayoutError(f"{l} is not the mirror of {r}: {self.devs[l].nets} vs {want}")
        self.shapes: list[Shape] = []
        self.labels = []   # (net, layer, box, port index or None)
        self.instances = []  # (gen key, name, x, y, orient)
        self.notes = {}

    # ---------------------------------------------------------- primitives
    def add(self, layer, box, owner=None, net=None):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box {box}")
        s = Shape(layer, (snap(x0), snap(y0), snap(x1), snap(y1)), net)
        (owner.extra if owner is not None else self.shapes).append(s)
        return s

    def via1(self, x, y, owner=None, net=None):
        """via1 centred at (x, y), metal1 and metal2 extended north/south."""
        h, e = nm(VIA1_W) // 2, nm(VIA1_EXT)
        self.add("m1", (x - h, y - h - e, x + h, y + h + e), owner, net)
        self.add("m2", (x - h, y - h - e, x + h, y + h + e), owner, net)
        self.add("via1", (x - h, y - h, x + h, y + h), owner, net)

    # ---------------------------------------------------------- devices
    def make_device(self, row: RowSpec, name: str, sides) -> Placed:
        """Generated device plus its own wiring, in cell coordinates. `sides`: where the
        gate via goes ('+' right of the outer S/D strip, '-' left of it)."""
        dev = self.devs[name]
        if dev.kind != row.kind:
            raise LayoutError(f"{name} ({dev.model}) placed in {row.kind}-row {row.name}")
        tpl = self.templates[gen_key(dev, row.escape)]
        strips, pads = mos_terminals(tpl)
        if len(strips) != dev.nf + 1:
            raise LayoutError(f"{name}: {len(strips)} S/D strips for nf={dev.nf} in {tpl.cell}")
        p = Placed(dev, tpl, row.escape)
        d, s = dev.nets["d"], dev.nets["s"]
        order = (s, d) if name in row.flip else (d, s)
        up = row.escape == "up"
        h, e = nm(VIA1_W) // 2, nm(VIA1_EXT)
        # S/D: via1 at the escape end of every strip
        for i, b in enumerate(strips):
            net = order[i % 2]
            if b[3] - b[1] < nm(PAD):
                raise LayoutError(f"{name}: S/D strip shorter than a via1 landing")
            cx = (b[0] + b[2]) // 2
            cy = b[3] - e - h if up else b[1] + e + h
            self.via1(cx, cy, p, net)
            p.pins.append((net, cx, cy))
        # gate: strap the escape-side contacts out to a via beyond the outer strip; the
        # far-side contacts (alternating contacts of short multi-finger gates) join it
        # through a side bar under that via
        gside, oside = ("top", "bottom") if up else ("bottom", "top")
        gp, op = pads[gside], pads[oside]
        if not gp:
            raise LayoutError(f"{name}: no gate contact on the {gside} side")
        g = dev.nets["g"]
        gy0, gy1 = min(b[1] for b in gp), max(b[3] for b in gp)
        xs = []
        for side in sides:
            if side == "+":
                xs.append(max((b[0] + b[2]) // 2 for b in strips) + nm(STUB_PITCH))
            else:
                xs.append(min((b[0] + b[2]) // 2 for b in strips) - nm(STUB_PITCH))
        x0 = min([b[0] for b in gp] + [x - h for x in xs])
        x1 = max([b[2] for b in gp] + [x + h for x in xs])
        self.add("m1", (x0, gy0, x1, gy1), p, g)
        if op:
            oy0, oy1 = min(b[1] for b in op), max(b[3] for b in op)
            ox0 = min([b[0] for b in op] + [x - h for x in xs])
            ox1 = max([b[2] for b in op] + [x + h for x in xs])
            self.add("m1", (ox0, oy0, ox1, oy1), p, g)
            for x in xs:
                self.add("m1", (x - h, min(oy0, gy0), x + h, max(oy1, gy1)), p, g)
        for x in xs:
            if up:
                cy = gy0 + e + h
                self.add("m1", (x - h, gy0, x + h, gy0 + nm(PAD)), p, g)
            else:
                cy = gy1 - e - h
                self.add("m1", (x - h, gy1 - nm(PAD), x + h, gy1), p, g)
            self.via1(x, cy, p, g)
            p.pins.append((g, x, cy))
        # extents (cell coordinates) for spacing
        for grp in LAYER_GROUPS:
            ex = tpl.extent(grp)
            if ex:
                p.ext[grp] = ex
        for sh in p.extra:
            grp = {"m1": "m1", "via1": "m1", "m2": "m2"}.get(sh.layer)
            if grp:
                p.ext[grp] = _bbox([p.ext[grp], sh.box]) if grp in p.ext else sh.box
        return p

    def abs_ext(self, p: Placed):
        return {g: p.to_abs(b) for g, b in p.ext.items()}

    # ---------------------------------------------------------- rows
    def _pack(self, right, ext, x_from_left=True):
        """x for an item with extents `ext` (relative) right of `right` (group -> edge)."""
        x = None
        for g, sp in self.SPACING.items():
            if g in ext and g in right:
                need = right[g] + nm(sp) - ext[g][0]
                x = need if x is None else max(x, need)
        if x is None:
            x = max(right.values()) + nm(FREE_SPACE) - min(e[0] for e in ext.values())
        return snap(x)

    def place_row(self, row: RowSpec, feeds: dict):
        """Place one row symmetrically. feeds: {gap k of the right half: [net, ...]};
        gap k is left of right-half device k (k = len: after the last one). Returns
        {devices: {name: Placed}, feeds: [(net, x)], x0, x1}."""
        out = {}
        right = {}
        if row.center:
            c = self.make_device(row, row.center, "+-")
            c.x = 0
            out[row.center] = c
            for g, b in c.ext.items():
                if g in self.SPACING:
                    right[g] = max(b[2], -b[0])   # symmetric envelope of the centre device
        else:   # the first pair faces its mirror across the axis
            right = {g: -(nm(sp) // 2) for g, sp in self.SPACING.items()}
        seq = []
        for k, name in enumerate(row.right + [None]):
            for item in feeds.get(k, []):
                seq.append(("pad", item[1], k) if isinstance(item, tuple) else ("feed", item, k))
            if name:
                seq.append(("dev", name, k))
        feed_x = []
        for kind, obj, cur_k in seq:
            if kind == "pad":   # extra space that moves pins out of a routing conflict
                for g in right:
                    right[g] += obj
                continue
            if kind == "feed":
                ext = {"m2": (-nm(WIRE) // 2, 0, nm(WIRE) // 2, 0)}
                if obj in ASYM_NETS:   # an unmirrored net keeps END_GAP from the pairs
                    for g in right:
                        right[g] += nm(END_GAP)
            else:
                p = self.make_device(row, obj, "+")
                ext = p.ext
            x = self._pack(right, ext)
            for g, b in ext.items():
                if g in self.SPACING:
                    right[g] = max(right.get(g, -10**9), b[2] + x)
            if kind == "feed":
                feed_x.append((obj, x, cur_k))
                if obj not in ASYM_NETS:
                    feed_x.append((mnet(obj), -x, cur_k))
            else:
                p.x = x
                out[obj] = p
                q = self.make_device(row, obj, "+")   # the mirror partner, drawn mirrored
                q.dev = self.devs[MIRROR_DEV[obj]]
                q.pins = [(mnet(n), x_, y_) for n, x_, y_ in q.pins]
                for sh in q.extra:
                    sh.net = mnet(sh.net)
                q.orient, q.x = "h", -x
                out[q.dev.name] = q
        # unpaired devices at the ends
        lend, rend = row.ends
        if lend or rend:
            for g in right:
                right[g] += nm(END_GAP)
        left = {g: -v for g, v in right.items()}
        for name in rend:
            p = self.make_device(row, name, "+")
            p.x = self._pack(right, p.ext)
            out[name] = p
            for g, b in p.ext.items():
                if g in self.SPACING:
                    right[g] = max(right[g], b[2] + p.x)
        for name in lend:
            p = self.make_device(row, name, "-")
            # pack to the left: mirror the problem
            mext = {g: mirror_box(b) for g, b in p.ext.items()}
            p.x = -self._pack({g: -v for g, v in left.items()}, mext)
            out[name] = p
            for g, b in p.ext.items():
                if g in self.SPACING:
                    left[g] = min(left[g], b[0] + p.x)
        xs0 = [self.abs_ext(p)[g][0] for p in out.values() for g in p.ext] + [x - nm(WIRE) // 2 for _, x, _ in feed_x]
        xs1 = [self.abs_ext(p)[g][2] for p in out.values() for g in p.ext] + [x + nm(WIRE) // 2 for _, x, _ in feed_x]
        return {"devices": out, "feeds": feed_x, "x0": min(xs0), "x1": max(xs1), "spec": row}

    # ---------------------------------------------------------- build
    MAX_PADS = 40   # fixed count of conflict-breaking shifts before giving up

    def build(self):
        fp = self.fp
        pads = [dict() for _ in fp]   # row -> {gap k: [("pad", nm), ...]}
        for attempt in range(self.MAX_PADS + 1):
            feeds = [dict() for _ in fp]
            for _ in range(5):
                merged = [{k: pads[i].get(k, []) + f.get(k, []) for k in set(pads[i]) | set(f)}
                          for i, f in enumerate(feeds)]
                rows = [self.place_row(r, merged[i]) for i, r in enumerate(fp)]
                new = self._choose_feeds(rows)
                if new == feeds:
                    break
                feeds = new
            else:
                raise LayoutError(f"feed-through choice did not settle: {feeds}")
            self.rows, self.feeds = rows, feeds
            try:
                self._channels()
                break
            except CycleError as e:
                self._add_pad(pads, e)
        else:
            raise LayoutError(f"no acyclic channel routing after {self.MAX_PADS} shifts")
        self.notes["pads"] = pads
        self._stack()
        self._emit()

    def _add_pad(self, pads, err):
        """Break a cyclic vertical constraint: find a facing pair of pins among the
        cycle's nets and push the outer device of a right half outwards past it."""
        m = nm
        cand = []
        for t, b, need in err.facings:
            for p in (t, b):
                if p.owner is not None and p.owner[1] is not None:
                    cand.append((need, -abs(p.x), p))
        if not cand:
            raise LayoutError(f"{err}: no movable pin among the facing pins")
        need, _, p = min(cand, key=lambda c: (c[0], c[1]))
        r, k = p.owner
        self.notes.setdefault("pad_log", []).append(f"{err} -> pad row {r} gap {k}")
        pads[r].setdefault(k, []).append(("pad", snap(need) + m(PAD_SLACK)))

    def _row_channel(self, r):
        """Channel index the terminals of row r enter (channel c lies below row c)."""
        return r + 1 if self.fp[r].escape == "up" else r

    def _net_channels(self, rows):
        nets = {}
        for r, rw in enumerate(rows):
            c = self._row_channel(r)
            for p in rw["devices"].values():
                for n, x, y in p.pins:
                    nets.setdefault(n, {}).setdefault(c, []).append(p.px(x))
        for pw in ("VSS", "VDD"):
            nets.pop(pw, None)
        if MIM_NAME in self.devs:
            vcap = self.devs[MIM_NAME].nets["p"]
            if vcap not in nets:
                raise LayoutError(f"MIM net {vcap} reaches no device")
        return nets

    def _choose_feeds(self, rows):
        nets = self._net_channels(rows)
        feeds = [dict() for _ in self.fp]
        for net, chs in sorted(nets.items()):
            if net in MIRROR_NET and net not in RIGHT_NETS:
                continue  # its mirror decides
            lo, hi = min(chs), max(chs)
            for r in range(lo, hi):
                fold = (lambda x: x) if net in ASYM_NETS else abs
                xs = [fold(x) for c in (r, r + 1) for x in chs.get(c, [])] or [fold(x) for v in chs.values() for x in v]
                target = sorted(xs)[len(xs) // 2]
                spec = self.fp[r]
                devs = rows[r]["devices"]
                cx = [0] + [devs[n].x for n in spec.right]
                gaps = []
                for k in range(len(spec.right) + 1):
                    gx = (cx[k] + cx[k + 1]) // 2 if k + 1 < len(cx) else cx[-1] + nm(FEED_REACH)
                    gaps.append((abs(gx - target), k))
                k = min(gaps)[1]
                feeds[r].setdefault(k, []).append(net)
        return feeds

    # ---------------------------------------------------------- channels
    def _channels(self):
        nrow = len(self.fp)
        self.channels = [{"pins": [], "rails": []} for _ in range(nrow + 1)]
        for r, rw in enumerate(self.rows):
            spec = rw["spec"]
            c = self._row_channel(r)
            side = "bottom" if spec.escape == "up" else "top"
            order = {n: k for k, n in enumerate(spec.right)}
            for name, p in rw["devices"].items():
                k = order.get(name)
                if k is None and name in MIRROR_DEV.values():
                    k = order.get({v: kk for kk, v in MIRROR_DEV.items()}[name])
                own = (r, k) if k is not None else None
                for n, x, y in p.pins:
                    self.channels[c]["pins"].append(Pin(n, p.px(x), side, owner=own))
            self.channels[c]["rails"].append((side, POWER[spec.kind], spec.kind))
            for net, x, k in rw["feeds"]:
                self.channels[r]["pins"].append(Pin(net, x, "top", owner=(r, k)))
                self.channels[r + 1]["pins"].append(Pin(net, x, "bottom", owner=(r, k)))
        # the vcap landing of the MIM: on the axis, in the channel of the vcap track
        if MIM_NAME in self.devs:
            vcap = self.devs[MIM_NAME].nets["p"]
            cs = [c for c, ch in enumerate(self.channels) if any(p.net == vcap for p in ch["pins"])]
            self.mim_channel = cs[0]
            for side in ("top", "bottom"):
                self.channels[cs[0]]["pins"].append(Pin(vcap, 0, side, half=nm(STACK_M2) // 2))
        for c, ch in enumerate(self.channels):
            ch["tracks"], ch["parts"], ch["jogs"] = route_channel(ch["pins"], {r[1] for r in ch["rails"]}, f"channel {c}")

    # ---------------------------------------------------------- vertical stacking
    def _stack(self):
        m = nm
        nrow = len(self.fp)
        hr = m(RAIL_W) // 2
        top = None   # absolute top extents (group -> y) of the row below
        self.row_y = []
        for c in range(nrow + 1):
            ch = self.channels[c]
            empty = not ch["pins"] and not ch["tracks"]
            ch["rail_y"], ch["track_y"] = {}, []
            if empty:
                if c < nrow:
                    if top is not None:
                        raise LayoutError(f"rows {c - 1} and {c} face each other without a channel")
                    ext = self._row_ext(c)
                    self.row_y.append(snap(-min(b[1] for b in ext.values())))
                    top = {g: b[3] + self.row_y[-1] for g, b in ext.items()}
                continue
            bottom_rails = [r for r in ch["rails"] if r[0] == "bottom"]
            top_rails = [r for r in ch["rails"] if r[0] == "top"]
            cur_m1 = top["m1"] if top else -m(MET1_S)
            for side, net, kind in bottom_rails:
                yc = max(cur_m1 + m(MET1_S), top["li"] + m(LI_S), top["diff"] + m(TAP_DIFF_S),
                         top.get("pc", top["diff"]) + m(TAP_PC_S)) + hr
                ch["rail_y"][net] = snap(yc)
                cur_m1 = ch["rail_y"][net] + hr
            t0 = cur_m1 + m(MET1_S) + m(WIRE) // 2
            for side, net, kind in bottom_rails:
                t0 = max(t0, ch["rail_y"][net] + m(TRACK_PITCH))
            t0 = snap(t0)
            nt = len(ch["tracks"])
            ch["track_y"] = [t0 + (nt - 1 - k) * m(TRACK_PITCH) for k in range(nt)]  # top first
            used = (ch["track_y"][0] + m(WIRE) // 2) if nt else cur_m1
            for side, net, kind in top_rails:
                yc = max(used + m(MET1_S) + hr, (ch["track_y"][0] + m(TRACK_PITCH)) if nt else 0)
                ch["rail_y"][net] = snap(yc)
                used = ch["rail_y"][net] + hr
            ch["top"] = used
            if c < nrow:
                ext = self._row_ext(c)
                need = [used + m(MET1_S) - ext["m1"][1]]
                if top_rails:
                    need += [used + m(TAP_DIFF_S) - ext["diff"][1], used + m(LI_S) - ext["li"][1]]
                    if "pc" in ext:
                        need.append(used + m(TAP_PC_S) - ext["pc"][1])
                self.row_y.append(snap(max(need)))
                top = {g: b[3] + self.row_y[-1] for g, b in ext.items()}

    def _row_ext(self, r):
        """Extents of row r relative to its own y (devices aligned on the gate-strap edge)."""
        rw = self.rows[r]
        up = rw["spec"].escape == "up"
        ext = {}
        for p in rw["devices"].values():
            # reference: the inner edge of the escape-side gate contacts at y = 0
            _, pads = mos_terminals(p.tpl)
            gp = pads["top" if up else "bottom"]
            p.yref = -(min(b[1] for b in gp) if up else max(b[3] for b in gp))
            for g, b in self.abs_ext(p).items():
                b = (b[0], b[1] + p.yref, b[2], b[3] + p.yref)
                ext[g] = _bbox([ext[g], b]) if g in ext else b
        return ext

    # ---------------------------------------------------------- emission
    def _emit(self):
        m = nm
        xs0, xs1 = [], []
        for r, rw in enumerate(self.rows):
            for name, p in rw["devices"].items():
                p.y = p.yref + self.row_y[r]
                self.instances.append((gen_key(p.dev, rw["spec"].escape), name, p.x, p.y, p.orient))
                for sh in p.extra:
                    self.shapes.append(Shape(sh.layer, p.to_abs(sh.box), sh.net))
                for g, b in self.abs_ext(p).items():
                    xs0.append(b[0])
                    xs1.append(b[2])
            xs0.append(rw["x0"])
            xs1.append(rw["x1"])
        half = max(-min(xs0), max(xs1))
        # VSS straps at both edges join the VSS rails (drawn symmetric)
        strap_x = snap(half + m(MET2_S) + m(WIRE) // 2)
        half = strap_x + m(PAD) // 2 + m(EDGE_MARGIN)
        self.cell_x = (-half, half)
        x0, x1 = self.cell_x
        # tracks
        self.track_of = {}
        for c, ch in enumerate(self.channels):
            for k, tr in enumerate(ch["tracks"]):
                y = ch["track_y"][k]
                for key, (a, b) in tr.items():
                    net = key.split("@")[0]
                    if b > a:   # minimum-width run; the via landings widen it where needed
                        self.add("m1", (a, y - m(MET1_W) // 2, b, y + m(MET1_W) // 2), net=net)
                    self.track_of[(c, key)] = (y, a, b)
            for side, net, kind in ch["rails"]:
                self._rail(ch["rail_y"][net], net, kind, x0, x1)
            for net, x, k1, k2, khi, klo in ch["jogs"]:
                y1, y2 = self.track_of[(c, k1)][0], self.track_of[(c, k2)][0]
                self._stub(x, y1, y2, via_a=True, net=net)
                ylo, yhi = self.track_of[(c, klo)][0], self.track_of[(c, khi)][0]
                h, e = nm(VIA1_W) // 2, nm(VIA1_EXT)
                self.add("m2", (x - h, min(ylo, yhi) - h - e, x + h, max(ylo, yhi) + h + e), net=net)
        # stubs from device pins to their tracks or rails
        for r, rw in enumerate(self.rows):
            c = self._row_channel(r)
            ch = self.channels[c]
            for p in rw["devices"].values():
                for n, x, y in p.pins:
                    ty = ch["rail_y"][n] if n in ch["rail_y"] else self.track_y(c, n, p.px(x))
                    self._stub(p.px(x), y + p.y, ty, net=n)
            for net, x, _ in rw["feeds"]:
                self._stub(x, self.track_y(r, net, x), self.track_y(r + 1, net, x), via_a=True, net=net)
        vss = sorted(ch["rail_y"]["VSS"] for ch in self.channels if "VSS" in ch["rail_y"])
        if len(vss) > 1:
            for sx in (-strap_x, strap_x):
                self._stub(sx, vss[0], vss[-1], via_a=True, net="VSS")
        self._nwell()
        if MIM_NAME in self.devs:
            self._mim()
        if self.fault == "short_di":
            self._short_di()
        self._bridge()
        self._labels()

    def track_y(self, c, net, x):
        """y of the track (part) of `net` in channel c that serves a pin at x."""
        for key, lo, hi in self.channels[c]["parts"][net]:
            if lo <= x < hi or (hi == 10**9 and x >= lo):
                return self.track_of[(c, key)][0]
        raise LayoutError(f"no track of {net} at x={x} in channel {c}")

    def _stub(self, x, ya, yb, via_a=False, net=None):
        """Vertical metal2 at x from a via at ya (drawn here only if via_a) to a via at yb
        on a track or rail; both ends extend VIA1_EXT past their vias."""
        h, e, w = nm(VIA1_W) // 2, nm(VIA1_EXT), nm(MET1_W) // 2
        lo, hi = min(ya, yb), max(ya, yb)
        self.add("m2", (x - w, lo, x + w, hi), net=net)          # minimum-width run
        ends = [yb] + ([ya] if via_a else [])
        for y in ends:   # via landings: metal2 north/south, metal1 east/west (track)
            self.add("m2", (x - h, y - h - e, x + h, y + h + e), net=net)
            self.add("m1", (x - h - e, y - h, x + h + e, y + h), net=net)
            self.add("via1", (x - h, y - h, x + h, y + h), net=net)

    def _rail(self, yc, net, kind, x0, x1):
        """metal1 rail on a tap strip: tap diffusion, licon strip, li, mcon strip."""
        m = nm
        hr, enc = m(RAIL_W) // 2, m(TAP_LICON_ENC)
        tap, cont = ("psd", "psc") if kind == "n" else ("nsd", "nsc")
        self.add("m1", (x0, yc - hr, x1, yc + hr), net=net)
        if kind == "p":  # the n-tap sits inside the n-well, which spans [x0, x1]
            x0, x1 = x0 + m(NWELL_ENC), x1 - m(NWELL_ENC)
        self.add(tap, (x0, yc - hr, x1, yc + hr))
        hl = m(LICON_W) // 2
        self.add("li", (x0 + enc, yc - hl - m(LI_LICON_EXT), x1 - enc, yc + hl + m(LI_LICON_EXT)))
        self.add(cont, (x0 + enc, yc - hl, x1 - enc, yc + hl))
        self.add("mcon", (x0 + enc, yc - m(MCON_W) // 2, x1 - enc, yc + m(MCON_W) // 2))

    def _nwell(self):
        m = nm
        x0, x1 = self.cell_x
        for r, rw in enumerate(self.rows):
            if rw["spec"].kind != "p":
                continue
            boxes = [p.to_abs(p.tpl.extent("nwell")) for p in rw["devices"].values() if p.tpl.extent("nwell")]
            nb = _bbox(boxes)
            yc = self.channels[self._row_channel(r)]["rail_y"]["VDD"]
            hr = m(RAIL_W) // 2
            box = (x0, min(nb[1], yc - hr - m(NWELL_ENC)), x1, max(nb[3], yc + hr + m(NWELL_ENC)))
            # nothing of an n-row may come closer than difftap.9 / the p-tap rule
            for r2, rw2 in enumerate(self.rows):
                if rw2["spec"].kind == "n":
                    for p in rw2["devices"].values():
                        d = p.to_abs(p.ext["diff"])
                        if d[3] > box[1] - m(NDIFF_NWELL_S) and d[1] < box[3] + m(NDIFF_NWELL_S):
                            raise LayoutError(f"{p.dev.name} n-diffusion within difftap.9 of the n-well")
            for ch in self.channels:
                for net, y in ch["rail_y"].items():
                    if net == "VSS" and box[1] - m(PSD_NWELL_S) < y + hr and y - hr < box[3] + m(PSD_NWELL_S):
                        raise LayoutError("p-tap rail within difftap.11 of the n-well")
            self.add("nwell", box)

    # ---------------------------------------------------------- MIM
    def _mim(self):
        m = nm
        dev = self.devs[MIM_NAME]
        tpl = self.templates[gen_key(dev, "up")]
        capm = _bbox(tpl.rects["mimcap"] + tpl.rects.get("mimcapcontact", []))
        plate = _bbox(tpl.rects["metal3"])
        top_plate = _bbox(tpl.rects["mimcapcontact"])
        vcap, vss = dev.nets["p"], dev.nets["n"]
        ly = self.track_y(self.mim_channel, vcap, 0)
        hp = m(MET3_PAD) // 2
        # the capm sits above the landing by capm.11, and clears the via2 stacks on the
        # latch VSS rail (the first VSS rail above the landing) by capm.8
        rails = sorted(ch["rail_y"]["VSS"] for ch in self.channels if "VSS" in ch["rail_y"] and ch["rail_y"]["VSS"] > ly)
        if not rails:
            raise LayoutError("no VSS rail above the vcap landing for the MIM bottom plate")
        ry = rails[0]
        capm_y0 = max(ly + hp + m(CAPM_11), ry + m(STACK_M2) // 2 + m(CAPM_8)) + m(SLACK)
        mx = snap(-(capm[0] + capm[2]) / 2)
        my = snap(capm_y0 - capm[1])
        self.instances.append((gen_key(dev, "up"), MIM_NAME, mx, my, "r"))
        capm_a, plate_a, tp_a = shift(capm, mx, my), shift(plate, mx, my), shift(top_plate, mx, my)
        # symmetric metal3: mirror the plate's contact side onto the other side
        self.add("m3", (-plate_a[2], plate_a[1], plate_a[0] + m(SLACK), plate_a[3]), net=vss)
        # VSS: via2/via1 stacks at +-x on the rail, metal3 tongues up into the plate
        sx = self._free_pair_x(ry, (m(PLATE_INSET), self.cell_x[1] - m(PLATE_INSET)), vss)
        px1 = plate_a[2]                      # the metal3 is symmetric: [-px1, px1]
        h3 = m(VIA2_W) // 2 + m(VIA2_M3_ENC)
        band = m(MET3_PAD)
        for x in (-sx, sx):
            self._stack12(x, ry, vss)
            self.add("m3", (x - h3, ry - h3, x + h3, plate_a[1] + band), net=vss)
            if abs(x) + h3 > px1:  # beyond the plate: a metal3 arm back into it
                a0, a1 = (px1 - band, x + h3) if x > 0 else (x - h3, -px1 + band)
                self.add("m3", (a0, plate_a[1], a1, plate_a[1] + band), net=vss)
        # vcap: via1/via2 stack on the vcap track at x = 0, metal3 pad, via3, metal4 leg up
        # to the top plate along the axis
        self._stack12(0, ly, vcap)
        grow = 0
        if self.fault == "cut_spacing":
            # planted fault: the landing pad reaches up to 0.4 um inside capm.11 of the capm
            grow = (capm_a[1] - m(CAPM_11) + m(CUT_BY)) - (ly + hp)
        self.add("m3", (-hp, ly - hp, hp, ly + hp + grow), net=vcap)
        hv = m(VIA3_W) // 2
        self.add("via3", (-hv, ly - hv, hv, ly + hv), net=vcap)
        hw = m(MET4_WIRE) // 2
        self.add("m4", (-hw, ly - hw, hw, tp_a[1] + m(PLATE_INSET)), net=vcap)
        self.notes["mim_origin_um"] = (mx / 1000, my / 1000)
        self.notes["capm_um"] = tuple(v / 1000 for v in capm_a)

    def _stack12(self, x, y, net):
        """via1 + via2 stacked at (x, y): metal2 0.28 wide, extended north/south for via2."""
        m = nm
        h1, h2 = m(VIA1_W) // 2, m(VIA2_W) // 2
        self.add("m1", (x - h1, y - h1 - m(VIA1_EXT), x + h1, y + h1 + m(VIA1_EXT)), net=net)
        self.add("m2", (x - h2, y - m(STACK_M2) // 2, x + h2, y + m(STACK_M2) // 2), net=net)
        h3 = h2 + m(VIA2_M3_ENC)
        self.add("m3", (x - h3, y - h3, x + h3, y + h3), net=net)
        self.add("via1", (x - h1, y - h1, x + h1, y + h1), net=net)
        self.add("via2", (x - h2, y - h2, x + h2, y + h2), net=net)

    def _free_pair_x(self, y, span, net):
        """x in span such that via stacks of `net` at +x and -x on height y clear every
        metal2 of other nets (the stack's metal2 is VIA2_W wide, STACK_M2 tall)."""
        m = nm
        occ = [(s.box[0], s.box[2]) for s in self.shapes
               if s.layer == "m2" and s.net != net and s.box[1] < y + m(STACK_M2) // 2 + m(MET2_S)
               and s.box[3] > y - m(STACK_M2) // 2 - m(MET2_S)]
        clear = m(VIA2_W) // 2 + m(MET2_S)
        x = span[0]
        while x <= span[1]:
            if all(all(xx + clear <= a or xx - clear >= b for a, b in occ) for xx in (x, -x)):
                return snap(x)
            x += m(SCAN_STEP)
        raise LayoutError(f"no free x pair for via stacks at y={y} in {span}")

    # ---------------------------------------------------------- clean-up, labels, faults
    def _bridge(self):
        """Fill gaps narrower than the spacing rule between shapes of one net on one
        layer (two stubs of a net meeting its track close together): no same-net
        spacing errors, and vias that close merge into one contact area."""
        m = nm
        for layer, sp in self.BRIDGE.items():
            shapes = [s for s in self.shapes if s.layer == layer and s.net]
            add = []
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if a.net != b.net:
                        continue
                    A, B = a.box, b.box
                    xg = max(A[0], B[0]) - min(A[2], B[2])
                    yg = max(A[1], B[1]) - min(A[3], B[3])
                    if 0 < xg < m(sp) and yg < -m(VIA1_W) // 2:
                        add.append((min(A[2], B[2]), max(A[1], B[1]), max(A[0], B[0]), min(A[3], B[3]), a.net))
                    elif 0 < yg < m(sp) and xg < -m(VIA1_W) // 2:
                        add.append((max(A[0], B[0]), min(A[3], B[3]), min(A[2], B[2]), max(A[1], B[1]), a.net))
            for x0, y0, x1, y1, net in add:
                self.add(layer, (x0, y0, x1, y1), net=net)

    def _labels(self):
        m = nm
        where = {}
        for ch in self.channels:
            for net, y in ch["rail_y"].items():
                if net not in where:
                    x0 = self.cell_x[0] + m(LABEL_INSET)
                    where[net] = (x0, y - m(WIRE) // 2, x0 + m(WIRE), y + m(WIRE) // 2)
        for (c, key), (y, a, b) in sorted(self.track_of.items()):
            net = key.split("@")[0]
            if net not in where:   # plain metal1 just east of the first via's cut
                x0 = a + m(VIA1_W) // 2
                where[net] = (x0, y - m(LABEL_HALF), x0 + m(VIA1_EXT), y + m(LABEL_HALF))
        for i, p in enumerate(PORTS, start=1):
            if p not in where:
                raise LayoutError(f"port {p} has no rail or track to label")
            self.labels.append((p, "m1", where[p], i))
        for net in ("dip", "din"):   # the benches probe xdut.dip / xdut.din
            if net not in where:
                raise LayoutError(f"internal net {net} has no track to label")
        for net in sorted(set(where) - set(PORTS)):   # every internal net keeps its name
            self.labels.append((net, "m1", where[net], None))

    def _short_di(self):
        """Planted fault: metal1 joining the dip and din tracks where they share a track
        with nothing of another net between them."""
        m = nm
        for c, ch in enumerate(self.channels):
            for k, tr in enumerate(ch["tracks"]):
                if "dip" in tr and "din" in tr:
                    (a1, b1), (a2, b2) = sorted([tr["dip"], tr["din"]])
                    if any(n not in ("dip", "din") and a < a2 and b > b1 for n, (a, b) in tr.items()):
                        continue
                    y = ch["track_y"][k]
                    self.add("m1", (b1, y - m(WIRE) // 2, a2, y + m(WIRE) // 2))
                    self.notes["short_di"] = f"channel {c} track {k}"
                    return
        raise LayoutError("fault short_di: dip and din share no free track")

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
            o = " h" if orient == "h" else ""
            lines.append(f"box values {um(x)}um {um(y)}um {um(x)}um {um(y)}um")
            lines.append(f"getcell ${cells[key]}{o} child 0 0")
            lines.append(f"identify {inst}")
        order = ["nwell", "psd", "nsd", "li", "m1", "m2", "m3", "m4", "psc", "nsc", "mcon", "via1", "via2", "via3"]
        for layer in order:
            for s in self.shapes:
                if s.layer == layer:
                    lines.append(f"R {layer} " + " ".join(um(v) for v in s.box))
        unknown = {s.layer for s in self.shapes} - set(order)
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


# ------------------------------------------------------------------ channel router
def kmirror(key):
    """Mirror of a routing key: a net, or a net part 'net@L' / 'net@R'."""
    if "@" in key:
        n, side = key.split("@")
        return f"{mnet(n)}@{ {'L': 'R', 'R': 'L', 'C': 'C'}[side] }"
    return mnet(key)


def route_channel(pins, rail_nets, label=""):
    """Symmetric constrained left-edge track assignment.

    pins: [Pin]; nets on rails (VSS/VDD) are not routed on tracks. Returns
    (tracks, parts, jogs): tracks listed top first, each {key: (xmin, xmax)}; parts
    {net: [(key, x_lo, x_hi)]} tells which key serves a pin at x; jogs
    [(net, x, key_left, key_right)] are metal2 doglegs joining the parts of a net.

    A stub entering from the top edge (A) and one from the bottom edge (B) closer
    than their metal2 widths plus met2.2 force A's track above B's. Mirror nets
    (MIRROR_NET) share a track with mirrored spans; self-mirrored nets get spans
    symmetric about x = 0. A mirror pair whose spans overlap (the cross-coupled latch
    nets) cannot keep mirror order on one track each, so each net is split at a free
    column x_j (its mirror at -x_j) into a left and a right part joined by a dogleg.
    A remaining cycle raises CycleError with the facing pins that make it."""
    lim_default = nm(WIRE) // 2

    def half(p):
        return p.half if p.half is not None else lim_default
    routed = [p for p in pins if p.net not in rail_nets]
    nets = {}
    for p in routed:
        nets.setdefault(p.net, []).append(p)
    for n in nets:
        if mnet(n) != n and mnet(n) not in nets:
            raise LayoutError(f"{label}: net {n} has pins but its mirror {mnet(n)} has none")
    INF = 10**9
    parts = {n: [(n, -INF, INF)] for n in nets}
    jogs, order = [], []
    for n in sorted(nets):
        mn = mnet(n)
        if n not in RIGHT_NETS or mn not in nets:
            continue
        a, b = min(p.x for p in nets[n]), max(p.x for p in nets[n])
        c, d = min(p.x for p in nets[mn]), max(p.x for p in nets[mn])
        if b + nm(PAD + MET1_S) <= c or d + nm(PAD + MET1_S) <= a:
            continue  # no crossing
        # crossing pair (n mostly right, mn mostly left, each with pins on the other
        # side): n = n@L | n@C | n@R split at -xb, xa; mn mirrored at -xa, xb. n@R and
        # mn@L share the upper track, n@L and mn@R the lower one (both mirror
        # symmetric); only the short centre parts n@C, mn@C sit on tracks of their own.
        # dogleg columns: clear of the pair's own stubs, and if possible (within
        # CROSS_WINDOW of the axis) of every other stub too
        own = [(p.x, half(p)) for p in nets[n] + nets[mn]]
        others = [(p.x, half(p)) for p in routed if p.net not in (n, mn)]

        def clear(x, pts):
            return all(abs(x - q) >= h + nm(WIRE) // 2 + nm(MET2_S) for q, h in pts)

        def columns(pts):
            xa = (nm(PAD) + nm(MET1_S)) // 2   # n@R and mn@L, ending at +-xa, share a track
            while not (clear(xa, pts) and clear(-xa, pts)):
                xa += GRID
            xb = xa + nm(STUB_PITCH)
            while not (clear(xb, pts) and clear(-xb, pts)):
                xb += GRID
            return xa, xb
        xa, xb = columns(own + others)
        if xb > nm(CROSS_WINDOW):
            xa, xb = columns(own)
        parts[n] = [(f"{n}@L", -INF, -xb), (f"{n}@C", -xb, xa), (f"{n}@R", xa, INF)]
        parts[mn] = [(f"{mn}@L", -INF, -xa), (f"{mn}@C", -xa, xb), (f"{mn}@R", xb, INF)]
        # track order, top to bottom: {n@R, mn@L} > mn@C > n@C > {n@L, mn@R}. Every
        # dogleg spans the whole group (hi track to lo track, vias only where its net
        # changes track), so the four columns are mirror images of each other and a
        # neighbouring stub sees the same metal next to ln as next to lp.
        hi, lo = [f"{n}@R", f"{mn}@L"], [f"{n}@L", f"{mn}@R"]
        jogs += [(n, -xb, f"{n}@L", f"{n}@C", hi[0], lo[0]), (n, xa, f"{n}@C", f"{n}@R", hi[0], lo[0]),
                 (mn, -xa, f"{mn}@L", f"{mn}@C", hi[0], lo[0]), (mn, xb, f"{mn}@C", f"{mn}@R", hi[0], lo[0])]
        order.append((hi, f"{mn}@C", f"{n}@C", lo))

    def key_of(p):
        for k, lo, hi in parts[p.net]:
            if lo <= p.x < hi:
                return k
        raise LayoutError(f"{label}: pin {p} outside its net's parts")
    keyed = {}
    for p in routed:
        keyed.setdefault(key_of(p), []).append(p)
    span = {}
    for k, ps in keyed.items():
        a, b = min(p.x for p in ps), max(p.x for p in ps)
        if kmirror(k) == k and k not in ASYM_NETS:
            r = max(-a, b)
            a, b = -r, r
        span[k] = (a, b)
    # dogleg columns: both parts reach them, and they act as through-pins for the
    # vertical constraints (no other stub may cross a dogleg)
    vpins = []
    for n, x, k1, k2, khi, klo in jogs:
        for k in (k1, k2):
            span[k] = (min(span[k][0], x), max(span[k][1], x)) if k in span else (x, x)
            for side in ("top", "bottom"):
                vpins.append((Pin(n, x, side), k))
        vpins.append((Pin(n, x, "bottom"), khi))   # stubs from the top stop above the group
        vpins.append((Pin(n, x, "top"), klo))      # stubs from the bottom stop below it
    above = {k: set() for k in span}
    for hi, c1, c2, lo in order:
        for k in (c1, c2):
            above[k] |= set(hi)
        above[c2].add(c1)
        for k in lo:
            above[k] |= {c1, c2}
    allp = [(p, key_of(p)) for p in routed] + vpins
    tops = [(p, k) for p, k in allp if p.side == "top"]
    bots = [(p, k) for p, k in allp if p.side == "bottom"]
    facing = {}
    for t, kt in tops:
        for b, kb in bots:
            lim = half(t) + half(b) + nm(MET2_S)
            if t.net != b.net and abs(t.x - b.x) < lim:
                above[kb].add(kt)
                above[kmirror(kb)].add(kmirror(kt))   # keep the constraints symmetric
                facing.setdefault((kt, kb), []).append((t, b, lim - abs(t.x - b.x)))
    gap = nm(PAD) + nm(MET1_S)
    tracks, left = [], set(span)
    while left:
        ready = sorted((k for k in left if not (above[k] & left)), key=lambda k: (span[k], k))
        if not ready:
            cyc = _find_cycle(left, above)
            fac = []
            for i, k in enumerate(cyc):
                up = cyc[(i + 1) % len(cyc)]   # up must sit above k
                fac += facing.get((up, k), []) + facing.get((kmirror(up), kmirror(k)), [])
            raise CycleError(f"{label}: cyclic vertical constraints {' < '.join(cyc)}", fac)
        tr = {}

        def fits(a, b):
            return all(b + gap <= x0 or a >= x1 + gap for x0, x1 in tr.values())
        for k in ready:
            if k in tr:
                continue
            mk = kmirror(k)
            if mk != k:
                (a, b), (c, d) = span[k], span[mk]
                if b + gap <= c or d + gap <= a:      # the pair fits side by side: together
                    if mk in ready and mk not in tr and fits(a, b) and fits(c, d):
                        tr[k], tr[mk] = (a, b), (c, d)
                    continue
                # the two parts cross each other: one at a time (mirror on another track)
            if fits(*span[k]):
                tr[k] = span[k]
        if not tr:
            raise LayoutError(f"{label}: nothing fits a track among {ready}; waiting: "
                              f"{ {kmirror(k): sorted(above.get(kmirror(k), set()) & left) for k in ready} }; "
                              f"spans { {k: span[k] for k in ready} } mirrors { {kmirror(k): span.get(kmirror(k)) for k in ready} }")
        tracks.append(tr)
        left -= set(tr)
    return tracks, parts, jogs


def _find_cycle(nodes, above):
    """A cycle in the graph k -> m for m in above[k] restricted to `nodes`."""
    state = {}
    stack = []

    def dfs(k):
        state[k] = 1
        stack.append(k)
        for m in sorted(above[k] & nodes):
            if state.get(m) == 1:
                return stack[stack.index(m):]
            if m not in state:
                c = dfs(m)
                if c:
                    return c
        stack.pop()
        state[k] = 2
        return None
    for k in sorted(nodes):
        if k not in state:
            c = dfs(k)
            if c:
                return c
    return sorted(nodes)


# ------------------------------------------------------------------ driver
def variants(params: CompParams, fp=FLOORPLAN) -> dict:
    """{gen key: (model, args)} for every generated cell the layout uses."""
    devs = devices_of(params)
    where = layout_devices(fp)
    out = {}
    for name, d in devs.items():
        esc = where[name][0].escape if name in where else "up"
        out[gen_key(d, esc)] = (d.model, gen_args(d, esc))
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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    templates = templates or probe(params, folder)
    b = build(params, templates, fault)
    path = folder / "layout.tcl"
    path.write_text(b.tcl(f"{CELL}.gds", "bbox.txt"))
    return path, b
