"""Layout of the comparator cell `axeron_dbcomp`: Python that writes a Magic Tcl script.

Devices come only from the kit's generators (`magic::gencell_makecell
sky130::sky130_fd_pr__nfet_01v8 / pfet_01v8 / cap_mim_m3_1`); everything else
(vias, straps, wires, rails, taps, n-well, labels and ports) is painted by the script
written here. Sizes and connectivity are read from the Hdl21 module that
generator.comparator(params) builds, so the layout follows CompParams.

Floorplan (bottom to top): channel B | row PRE (pre-amp NMOS, gates up) | channel G |
row LAT (latch NMOS, gates down) | channel M | row P (PMOS, gates up) | channel T.
Each row escapes its gates to one side and its sources/drains to the other. A power
rail on a tap strip (p+ for NMOS rows, n+ in the n-well for the PMOS row) runs along
the source/drain edge of each row. Terminals drop vertical metal2 stubs into the
channels, where nets run on horizontal metal1 tracks (constrained left-edge channel
router, one via1 per stub); nets that span channels cross rows in reserved metal2
feed-through slots. A metal2 strap at the left edge joins the two VSS rails. The MIM
Ctail (metal3 bottom plate = VSS, metal4 top plate = vcap) sits over the pre-amp; its
plates reach the routing through via stacks kept clear of the capm.11 spacing.

Two planted faults for tests: fault="short_di" adds a metal piece joining Di+ (dip) and
Di- (din); fault="cut_spacing" moves the vcap metal3 landing closer to the MIM than
capm.11 allows.

Coordinates are integers in nm (Magic's sky130 grid is 5 nm); rules are named below.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import magic
from .generator import CELL, PORTS, CompParams, comparator

# ------------------------------------------------------------------ design rules (um)
# (sky130 names; Magic's contact areas include the cut plus the minimum enclosure)
LI_S = 0.17           # li.3   local interconnect spacing
LICON_W = 0.17        # licon.1 contact size
LI_LICON_EXT = 0.08   # li.5   li overlap of licon in one direction
TAP_LICON_ENC = 0.12  # licon.7 tap overlap of licon (one direction; used all round)
MCON_W = 0.17         # mcon.1
MCON_M1_EXT = 0.06    # met1.5 met1 overlap of mcon in one direction
MET1_W = 0.14         # met1.1
MET1_S = 0.14         # met1.2
VIA1_W = 0.26         # via.1a + 2*via.4a (Magic via1 area)
VIA1_EXT = 0.03       # via.5a - via.4a / met2.5 - met2.4 (one direction, m1 and m2)
MET2_S = 0.14         # met2.2
VIA2_W = 0.28         # via2.1a + 2*via2.4
VIA2_M2_EXT = 0.045   # via2.4a met2 overlap of via2 (one direction)
VIA2_M3_ENC = 0.025   # met3.4 met3 overlap of via2
MET3_S = 0.30         # met3.2
MET3_AREA_SIDE = 0.50  # met3.6 min area 0.24 um2 -> 0.5 x 0.5 landing pad
VIA3_W = 0.32         # via3.1 + 2*via3.4
VIA3_M3_EXT = 0.03    # via3.4 met3 overlap of via3 (one direction)
MET4_WIRE = 0.50      # met4.1 is 0.30; a wide strap to the MIM top plate
CAPM_11 = 1.34        # capm.11 spacing of capm to unrelated metal3
CAPM_8 = 0.10         # capm.8 spacing of via2 to capm
DIFF_S = 0.27         # difftap.3 diffusion spacing
POLY_S = 0.21         # poly.2
TAP_DIFF_S = 0.27     # difftap.3 tap to diffusion
TAP_PC_S = 0.235      # licon.9 + psdm.5a poly contact to p-diffusion (> licon.14 0.19)
NWELL_ENC = 0.18      # difftap.8 / difftap.10 n-well enclosure of p-diff and n-tap
NDIFF_NWELL_S = 0.34  # difftap.9 n-diff to n-well spacing
PSD_NWELL_S = 0.13    # difftap.? p-tap to n-well spacing (Magic: spacing *psd allnwell)

# derived routing dimensions
WIRE = VIA1_W                       # m1 track and m2 stub width: a via fits exactly
PAD = VIA1_W + 2 * VIA1_EXT         # via1 landing with its one-direction extensions
TRACK_PITCH = PAD + MET2_S          # 0.46: opposite stubs on adjacent tracks clear met2.2
STUB_PITCH = WIRE + MET2_S          # 0.40: closer stubs of different nets conflict
RAIL_W = LICON_W + 2 * TAP_LICON_ENC  # 0.41 tap strip and its metal1 rail
STACK_M2 = VIA2_W + 2 * VIA2_M2_EXT   # 0.37 metal2 under a via2 (both directions)

GRID = 5  # nm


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


def gen_args(dev: Device, gates: str) -> str:
    """gencell arguments (w is per finger in gencell)."""
    if dev.kind == "c":
        return f"w {dev.w:g} l {dev.l:g}"
    wf = dev.w / dev.nf
    topc, botc = (1, 0) if gates == "up" else (0, 1)
    return f"w {wf:g} l {dev.l:g} nf {dev.nf} m 1 guard 0 topc {topc} botc {botc}"


def gen_key(dev: Device, gates: str) -> str:
    return f"{dev.model}|{gen_args(dev, gates)}"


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
        if not rs:
            return None
        return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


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
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def mos_terminals(t: Template):
    """S/D strips (sorted by x) as metal1 boxes, and gate pads (metal1 boxes) split
    into 'top' and 'bottom' by their side of the channel."""
    m1 = t.group("m1")
    cont = sorted(t.rects.get("ndiffc", []) + t.rects.get("pdiffc", []))
    strips = []
    for c in cont:
        parts = [r for r in m1 if r[0] < c[2] and c[0] < r[2] and _touch(r, c, nm(0.07))]
        strips.append(_bbox(parts))
    # merge strips split into several contact tiles
    merged = []
    for s in sorted(strips):
        if merged and s[0] < merged[-1][2]:
            merged[-1] = _bbox([merged[-1], s])
        else:
            merged.append(s)
    dy = t.extent("diff")
    ymid = (dy[1] + dy[3]) // 2
    pads = {"top": [], "bottom": []}
    for pc in t.rects.get("polycont", []):
        parts = [r for r in m1 if _touch(r, pc, 0)]
        box = _bbox(parts)
        pads["top" if (pc[1] + pc[3]) // 2 > ymid else "bottom"].append(box)
    for k in pads:
        pads[k].sort()
    return merged, pads


# ------------------------------------------------------------------ floorplan
@dataclass
class RowSpec:
    name: str
    kind: str            # n or p
    gates: str           # 'up': gate contacts on top, S/D escape down; 'down': mirrored
    devices: list
    flip: tuple = ()     # devices whose first S/D strip takes the source instead of the drain


FLOORPLAN = [  # bottom to top; symmetric halves around the input pair / latch axis
    RowSpec("PRE", "n", "up", ["M3B", "MCP", "M2", "M3A", "M1", "MCN"], flip=("M1",)),
    RowSpec("LAT", "n", "down", ["MCKN", "MOPN", "M9", "M6", "M8", "M7", "M10", "MONN"],
            flip=("M6", "M9", "MONN")),
    RowSpec("P", "p", "up", ["MCKP", "MOPP", "M11", "M13", "M15", "M5", "M4", "M16", "M14", "M12", "MONP"],
            flip=("MOPP", "M11", "M13", "M15", "M5")),
]
POWER = {"n": "VSS", "p": "VDD"}
MIM_NAME = "CT"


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
    side: str        # 'top' or 'bottom' edge of the channel the stub enters from
    y0: int          # where the stub starts (device via or feed-through end); None: no stub
    owner: str = ""
    half: int = None  # half width of the metal2 at the pin (default: a stub, WIRE/2)


@dataclass
class Placed:
    dev: Device
    tpl: Template
    x: int = 0
    y: int = 0
    gates: str = "up"
    strips: list = field(default_factory=list)   # [(net, box)] placed
    pads: dict = field(default_factory=dict)     # side -> [box] placed
    extra: list = field(default_factory=list)    # shapes drawn for this device (vias, straps)
    gate_x: int = 0                              # x of the gate stub
    ext: dict = field(default_factory=dict)      # group -> box (placed, incl. extras)


def shift(b, dx, dy):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


class Builder:
    """Computes the whole cell: placement, routing, shapes, labels; then writes Tcl."""

    def __init__(self, params: CompParams, templates: dict, fault: str = None):
        if fault not in (None, "short_di", "cut_spacing"):
            raise LayoutError(f"unknown fault '{fault}'")
        self.params, self.templates, self.fault = params, templates, fault
        self.devs = devices_of(params)
        placed = [d for r in FLOORPLAN for d in r.devices] + [MIM_NAME]
        missing = sorted(set(self.devs) - set(placed))
        unknown = sorted(set(placed) - set(self.devs))
        if missing or unknown:
            raise LayoutError(f"floorplan does not match the schematic: unplaced {missing}, unknown {unknown}")
        self.shapes: list[Shape] = []
        self.labels = []   # (net, layer, box, port_index or None)
        self.placed: dict[str, Placed] = {}
        self.notes = {}

    # ---------------------------------------------------------- helpers
    def add(self, layer, box, owner=None, net=None):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box {box}")
        s = Shape(layer, (snap(x0), snap(y0), snap(x1), snap(y1)), net)
        (owner.extra if owner is not None else self.shapes).append(s)
        return s

    def via1(self, x, y, owner=None, ext="ns", net=None):
        """via1 centred at (x, y) with its 0.03 um one-direction m1/m2 extensions."""
        h, e = nm(VIA1_W) // 2, nm(VIA1_EXT)
        v = (x - h, y - h, x + h, y + h)
        if ext == "ns":
            self.add("m1", (x - h, y - h - e, x + h, y + h + e), owner, net)
            self.add("m2", (x - h, y - h - e, x + h, y + h + e), owner, net)
        else:
            self.add("m1", (x - h - e, y - h, x + h + e, y + h), owner, net)
            self.add("m2", (x - h - e, y - h, x + h + e, y + h), owner, net)
        self.add("via1", v, owner, net)

    # ---------------------------------------------------------- devices
    def make_device(self, row: RowSpec, name: str) -> Placed:
        dev = self.devs[name]
        if dev.kind != row.kind:
            raise LayoutError(f"{name} ({dev.model}) placed in {row.kind}-row {row.name}")
        tpl = self.templates[gen_key(dev, row.gates)]
        strips, pads = mos_terminals(tpl)
        if len(strips) != dev.nf + 1:
            raise LayoutError(f"{name}: {len(strips)} S/D strips for nf={dev.nf} in {tpl.cell}")
        p = Placed(dev, tpl, gates=row.gates)
        d, s = dev.nets["d"], dev.nets["s"]
        order = (s, d) if name in row.flip else (d, s)
        p.strips = [(order[i % 2], b) for i, b in enumerate(strips)]
        p.pads = pads
        self._device_wiring(p)
        return p

    def _device_wiring(self, p: Placed):
        """Vias on S/D strips (at the escape end), gate straps and the gate via, in the
        template's coordinates (moved with the device later)."""
        up = p.gates == "up"
        gside, oside = ("top", "bottom") if up else ("bottom", "top")
        h, e = nm(VIA1_W) // 2, nm(VIA1_EXT)
        p.sd_vias = []
        for net, b in p.strips:
            cx = (b[0] + b[2]) // 2
            if b[3] - b[1] < nm(PAD):
                raise LayoutError(f"{p.dev.name}: S/D strip shorter than a via1 landing")
            cy = b[1] + e + h if up else b[3] - e - h   # escape end (away from the gates)
            self.via1(cx, cy, p, net=net)
            p.sd_vias.append((net, cx, cy))
        gpads = p.pads[gside]
        opads = p.pads[oside]
        if not gpads:
            raise LayoutError(f"{p.dev.name}: no gate contact on the {gside} side")
        # strap the gate-side pads, and the opposite pads (alternating contacts for
        # short multi-finger gates) through a side bar beyond the last S/D strip
        gy0 = min(b[1] for b in gpads)
        gy1 = max(b[3] for b in gpads)
        gx0 = min(b[0] for b in gpads)
        gx1 = max(b[2] for b in gpads)
        if opads:
            right = max(b[2] for _, b in p.strips) + (nm(WIRE) - (p.strips[-1][1][2] - p.strips[-1][1][0])) // 2
            bx0 = right + nm(MET1_S)
            bx1 = bx0 + nm(WIRE)
            oy0 = min(b[1] for b in opads)
            oy1 = max(b[3] for b in opads)
            ox0 = min(b[0] for b in opads)
            self.add("m1", (ox0, oy0, bx1, oy1), p)
            self.add("m1", (gx0, gy0, bx1, gy1), p)
            self.add("m1", (bx0, min(oy0, gy0), bx1, max(oy1, gy1)), p)
        elif len(gpads) > 1:
            self.add("m1", (gx0, gy0, gx1, gy1), p)
        # gate via: on the pad's inner edge, extending away from the device
        cx = snap((gx0 + gx1) / 2) if len(gpads) > 1 or opads else (gpads[0][0] + gpads[0][2]) // 2
        if up:
            cy = gy0 + e + h
            self.add("m1", (cx - h, gy0, cx + h, gy0 + nm(PAD)), p)
        else:
            cy = gy1 - e - h
            self.add("m1", (cx - h, gy1 - nm(PAD), cx + h, gy1), p)
        self.via1(cx, cy, p, net=p.dev.nets["g"])
        p.gate_via = (p.dev.nets["g"], cx, cy)

    def extents(self, p: Placed):
        """Per-group extents of a device incl. its extra shapes, in template coords."""
        ext = {}
        for g in LAYER_GROUPS:
            e = p.tpl.extent(g)
            if e:
                ext[g] = e
        for s in p.extra:
            g = {"m1": "m1", "via1": "m1", "m2": "m2"}.get(s.layer)
            if g:
                ext[g] = _bbox([ext[g], s.box]) if g in ext else s.box
        return ext

    # ---------------------------------------------------------- rows
    SPACING = {"diff": DIFF_S, "poly": POLY_S, "li": LI_S, "m1": MET1_S, "m2": MET2_S}

    def place_row(self, row: RowSpec, feeds: dict):
        """x placement of one row; `feeds` = {gap index: [net, ...]} feed-through slots
        (gap k is left of device k). Returns [(kind, name/net, Placed or x)] in order."""
        items = []
        devs = [self.make_device(row, n) for n in row.devices]
        right = {}   # group -> max right edge so far
        x_cursor = 0
        seq = []
        for k in range(len(devs) + 1):
            for net in feeds.get(k, []):
                seq.append(("feed", net))
            if k < len(devs):
                seq.append(("dev", devs[k]))
        for kind, obj in seq:
            if kind == "feed":
                ext = {"m2": (-nm(WIRE) // 2, 0, nm(WIRE) // 2, 0)}
            else:
                ext = self.extents(obj)
            x = None
            for g, sp in self.SPACING.items():
                if g in ext and g in right:
                    need = right[g] + nm(sp) - ext[g][0]
                    x = need if x is None else max(x, need)
            if x is None:
                x = -min(e[0] for e in ext.values())
            x = snap(x)
            for g, e in ext.items():
                if g in self.SPACING:
                    right[g] = max(right.get(g, -10**9), e[2] + x)
            if kind == "feed":
                items.append(("feed", obj, x))
            else:
                obj.x = x
                obj.ext_rel = ext
                items.append(("dev", obj.dev.name, obj))
        width = max(right.values())
        lefts = []
        for it in items:
            if it[0] == "dev":
                lefts.append(min(e[0] for e in it[2].ext_rel.values()) + it[2].x)
            else:
                lefts.append(it[2] - nm(WIRE) // 2)
        return items, min(lefts), width

    # ---------------------------------------------------------- build
    def build(self):
        rows = FLOORPLAN
        nch = len(rows) + 1
        # pass 1: place rows without feed-throughs to learn pin positions
        feeds = [dict() for _ in rows]
        for it in range(3):
            placement = [self.place_row(r, feeds[i]) for i, r in enumerate(rows)]
            # centre rows on a common axis
            widths = [pl[2] - pl[1] for pl in placement]
            W = max(widths)
            offsets = [snap((W - w) / 2) - pl[1] for w, pl in zip(widths, placement)]
            chan_nets = self._channel_nets(rows, placement, offsets)
            new_feeds = self._choose_feeds(rows, placement, offsets, chan_nets)
            if new_feeds == feeds:
                break
            feeds = new_feeds
        self.rows_placed = placement
        self.row_offsets = offsets
        self.feeds = feeds
        self._assemble(rows, placement, offsets)

    def _row_pins(self, row: RowSpec, items, xoff):
        """Pins a row offers: [(net, x, side_of_row, y_rel, owner)]; side_of_row is
        'top' or 'bottom' (which row edge the stub leaves from). y_rel is relative to
        the row's reference line (filled in _assemble)."""
        out = []
        for kind, name, obj in items:
            if kind != "dev":
                continue
            p = obj
            gside, oside = ("top", "bottom") if row.gates == "up" else ("bottom", "top")
            for net, cx, cy in p.sd_vias:
                out.append((net, cx + p.x + xoff, oside, cy, p))
            net, cx, cy = p.gate_via
            out.append((net, cx + p.x + xoff, gside, cy, p))
        return out

    def _channel_nets(self, rows, placement, offsets):
        """{net: {channel index: [x...]}} from device pins (channel i is below row i)."""
        nets = {}
        for i, (row, pl) in enumerate(zip(rows, placement)):
            for net, x, side, _, _ in self._row_pins(row, pl[0], offsets[i]):
                ch = i + 1 if side == "top" else i
                nets.setdefault(net, {}).setdefault(ch, []).append(x)
        nets.pop("VSS", None)
        nets.pop("VDD", None)
        if MIM_NAME in self.devs:  # vcap reaches the MIM from channel 0 (see _mim)
            nets.setdefault(self.devs[MIM_NAME].nets["p"], {}).setdefault(0, [])
        return nets

    def _choose_feeds(self, rows, placement, offsets, chan_nets):
        feeds = [dict() for _ in rows]
        for net, chs in sorted(chan_nets.items()):
            lo, hi = min(chs), max(chs)
            for r in range(lo, hi):
                # row r lies between channels r and r+1: aim at the pins on both sides
                xs = chs.get(r, []) + chs.get(r + 1, [])
                if not xs:
                    xs = [x for v in chs.values() for x in v]
                target = sorted(xs)[len(xs) // 2]
                items = placement[r][0]
                # gaps: before each device and after the last one
                devx = [it[2].x + offsets[r] for it in items if it[0] == "dev"]
                gaps = []
                for k in range(len(devx) + 1):
                    if k == 0:
                        gx = devx[0] - nm(1.0)
                    elif k == len(devx):
                        gx = devx[-1] + nm(1.0)
                    else:
                        gx = (devx[k - 1] + devx[k]) // 2
                    gaps.append((abs(gx - target), k))
                k = min(gaps)[1]
                feeds[r].setdefault(k, []).append(net)
        return feeds

    # ---------------------------------------------------------- assembly
    def _assemble(self, rows, placement, offsets):
        nrow = len(rows)
        # pins per channel
        chan_pins = [[] for _ in range(nrow + 1)]
        row_geo = []
        for i, (row, pl) in enumerate(zip(rows, placement)):
            items = pl[0]
            xoff = offsets[i]
            pins = self._row_pins(row, items, xoff)
            # reference: gate-pad inner edge at y=0 for every device of the row
            for kind, name, obj in items:
                if kind == "dev":
                    gp = obj.pads["top" if row.gates == "up" else "bottom"]
                    obj.yref = -(min(b[1] for b in gp) if row.gates == "up" else max(b[3] for b in gp))
            row_geo.append((row, items, xoff, pins))
        # vertical extents of each row relative to its reference line
        rowext = []
        for row, items, xoff, pins in row_geo:
            ext = {}
            for kind, name, obj in items:
                if kind != "dev":
                    continue
                for g, e in obj.ext_rel.items():
                    e2 = (e[0], e[1] + obj.yref, e[2], e[3] + obj.yref)
                    ext[g] = _bbox([ext[g], e2]) if g in ext else e2
            rowext.append(ext)

        # channel routing (track order) before vertical sizes are known
        self.channels = []
        for c in range(nrow + 1):
            below = row_geo[c - 1] if c > 0 else None
            above = row_geo[c] if c < nrow else None
            pins = []
            if below:
                row, items, xoff, rp = below
                pins += [Pin(n, x, "bottom", None, o) for n, x, s, _, o in rp if s == "top"]
                for kind, net, x in [it for it in items if it[0] == "feed"]:
                    pins.append(Pin(net, x + xoff, "bottom", None, "feed"))
            if above:
                row, items, xoff, rp = above
                pins += [Pin(n, x, "top", None, o) for n, x, s, _, o in rp if s == "bottom"]
                for kind, net, x in [it for it in items if it[0] == "feed"]:
                    pins.append(Pin(net, x + xoff, "top", None, "feed"))
            rails = []
            if below and below[0].gates == "down":
                rails.append(("bottom", POWER[below[0].kind], below[0].kind))
            if above and above[0].gates == "up":
                rails.append(("top", POWER[above[0].kind], above[0].kind))
            self.channels.append({"pins": pins, "rails": rails})
        self._plan_mim(row_geo)
        for c, ch in enumerate(self.channels):
            ch["tracks"] = route_channel(ch["pins"], {r[1] for r in ch["rails"]}, f"channel {c}")

        # vertical stacking
        y = 0
        self.row_y = []
        self.chan_geo = []
        m = nm
        for c in range(nrow + 1):
            ch = self.channels[c]
            lo_ext = rowext[c - 1] if c > 0 else None
            ymin_ch = y  # start of channel region (top of the row below, or 0)
            cur = y
            rail_y = {}
            bottom_rails = [r for r in ch["rails"] if r[0] == "bottom"]
            top_rails = [r for r in ch["rails"] if r[0] == "top"]
            half_rail = m(RAIL_W) // 2
            if lo_ext is not None:
                top_m1, top_m2 = lo_ext["m1"][3] + self.row_y[-1], lo_ext.get("m2", lo_ext["m1"])[3] + self.row_y[-1]
                top_li, top_diff = lo_ext["li"][3] + self.row_y[-1], lo_ext["diff"][3] + self.row_y[-1]
                top_pc = lo_ext["pc"][3] + self.row_y[-1] if "pc" in lo_ext else top_diff
            for side, net, kind in bottom_rails:
                c_y = max(top_m1 + m(MET1_S), top_li + m(LI_S), top_diff + m(TAP_DIFF_S),
                          top_pc + m(TAP_PC_S)) + half_rail
                rail_y[net] = snap(c_y)
                top_m1 = rail_y[net] + half_rail
                top_li = top_diff = rail_y[net] + half_rail
            # first track
            nt = len(ch["tracks"])
            if lo_ext is not None:
                t0 = top_m1 + m(MET1_S) + m(WIRE) // 2
                if bottom_rails:
                    t0 = max(t0, rail_y[bottom_rails[0][1]] + m(TRACK_PITCH))
            else:
                t0 = m(WIRE) // 2
            t0 = snap(t0)
            # tracks are listed top first
            track_y = [t0 + (nt - 1 - k) * m(TRACK_PITCH) for k in range(nt)]
            top_used = (track_y[0] + m(WIRE) // 2) if nt else t0 - m(WIRE) // 2
            for side, net, kind in top_rails:
                c_y = snap(max(top_used + m(MET1_S) + half_rail, (track_y[0] if nt else t0) + m(TRACK_PITCH)))
                rail_y[net] = c_y
                top_used = c_y + half_rail
            ch["track_y"] = track_y
            ch["rail_y"] = rail_y
            ch["y0"] = ymin_ch
            if c < nrow:
                ext = rowext[c]
                # place row c so its bottom edges clear the channel top
                need = [top_used + m(MET1_S) - ext["m1"][1]]
                if "m2" in ext:
                    need.append(top_used + m(MET1_S) - ext["m2"][1])
                if top_rails:
                    need.append(top_used + m(TAP_DIFF_S) - ext["diff"][1])
                    need.append(top_used + m(LI_S) - ext["li"][1])
                    if "pc" in ext:
                        need.append(top_used + m(TAP_PC_S) - ext["pc"][1])
                if rows[c].kind == "p" and top_rails:
                    pass
                ry = snap(max(need))
                self.row_y.append(ry)
                y = ry
            ch["y1"] = top_used
        self.row_geo = row_geo
        self.rowext = rowext
        self._emit(rows)

    # ---------------------------------------------------------- MIM planning
    def _plan_mim(self, row_geo):
        """Reserve the vcap landing in channel 0 as a pin (top+bottom so no stub of another
        net may pass it), and remember the MIM's position relative to the cell."""
        if MIM_NAME not in self.devs:
            return
        dev = self.devs[MIM_NAME]
        tpl = self.templates[gen_key(dev, "up")]
        capm = _bbox(tpl.rects["mimcap"] + tpl.rects.get("mimcapcontact", []))
        plate = _bbox(tpl.rects["metal3"])
        self.mim = {"tpl": tpl, "capm": capm, "plate": plate, "net_top": dev.nets["p"], "net_bot": dev.nets["n"]}
        # cell x extent: the widest row, rows are centred on [0, W]
        xs = []
        for row, items, xoff, pins in row_geo:
            for kind, name, obj in items:
                if kind == "dev":
                    xs += [obj.ext_rel[g][2] + obj.x + xoff for g in obj.ext_rel]
        W = max(xs)
        # MIM plate right edge at the cell's right edge; landing left of the capm
        mx = W - plate[2]
        land_x = snap(mx + capm[0] - nm(CAPM_11) - nm(MET3_AREA_SIDE) // 2 - nm(0.1))
        if self.fault == "cut_spacing":
            pass  # the landing stays; its metal3 pad is stretched towards the capm in _emit
        self.mim.update(x=mx, land_x=land_x)
        ch0 = self.channels[0]
        net = dev.nets["p"]
        ch0["pins"].append(Pin(net, land_x, "top", None, "mim", nm(STACK_M2) // 2))
        ch0["pins"].append(Pin(net, land_x, "bottom", None, "mim", nm(STACK_M2) // 2))

    # ---------------------------------------------------------- emission
    def _emit(self, rows):
        m = nm
        nrow = len(rows)
        self.instances = []
        xs0, xs1 = [], []
        # devices
        for r, (row, items, xoff, pins) in enumerate(self.row_geo):
            ry = self.row_y[r]
            for kind, name, obj in items:
                if kind != "dev":
                    continue
                ox, oy = obj.x + xoff, obj.yref + ry
                self.instances.append((obj.tpl.cell, name, ox, oy))
                for s in obj.extra:
                    self.shapes.append(Shape(s.layer, shift(s.box, ox, oy), s.net))
                for g, e in obj.ext_rel.items():
                    xs0.append(e[0] + ox)
                    xs1.append(e[2] + ox)
                obj.abs = (ox, oy)
        cell_x0 = min(xs0) - m(0.3)
        cell_x1 = max(xs1) + m(0.3)
        # VSS strap at the left edge joining the rails of the n rows
        strap_x = snap(cell_x0 - m(WIRE) // 2 - m(MET2_S))
        cell_x0 = strap_x - m(PAD) // 2 - m(0.2)
        self.cell_x = (cell_x0, cell_x1)

        # channels: tracks, stubs, rails
        self.track_of = {}
        for c, ch in enumerate(self.channels):
            for k, tr in enumerate(ch["tracks"]):
                y = ch["track_y"][k]
                for net, (a, b) in tr.items():
                    self.add("m1", (a - m(PAD) // 2, y - m(WIRE) // 2, b + m(PAD) // 2, y + m(WIRE) // 2), net=net)
                    self.track_of[(c, net)] = (y, a, b)
            for side, net, kind in ch["rails"]:
                self._rail(ch["rail_y"][net], net, kind, cell_x0, cell_x1)
        # stubs from device pins
        for r, (row, items, xoff, pins) in enumerate(self.row_geo):
            ry = self.row_y[r]
            for net, x, side, cy, p in pins:
                yv = cy + p.abs[1]
                c = r + 1 if side == "top" else r
                ch = self.channels[c]
                ty = ch["rail_y"][net] if net in ch["rail_y"] else self.track_of[(c, net)][0]
                self._stub(x, yv, ty, net=net)
            # feed-throughs: from the track below to the track above
            for kind, net, x in [it for it in items if it[0] == "feed"]:
                ya = self.track_of[(r, net)][0]
                yb = self.track_of[(r + 1, net)][0]
                self._stub(x + xoff, ya, yb, via_a=True, net=net)
        # left VSS strap
        vss_rails = [ch["rail_y"]["VSS"] for ch in self.channels if "VSS" in ch["rail_y"]]
        if len(vss_rails) > 1:
            self._stub(strap_x, min(vss_rails), max(vss_rails), via_a=True, net="VSS")
        # n-well over the PMOS row and its n-tap rail
        self._nwell(rows)
        # MIM
        if MIM_NAME in self.devs:
            self._mim()
        self._bridge()
        # labels and ports
        self._labels()
        if self.fault == "short_di":
            self._short_di()
        # cell bounding box check
        self.notes["cell_x"] = (cell_x0, cell_x1)

    BRIDGE = {"m1": MET1_S, "m2": MET2_S, "via1": 0.06}  # via.2 - 2*via.4a for Magic's via1

    def _bridge(self):
        """Fill gaps narrower than the spacing rule between shapes of the same net and
        layer (stubs of one net meeting the same track from both sides), so the layout
        has no same-net spacing errors; vias that close merge into one contact area."""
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
                    if 0 < xg < m(sp) and yg < -m(0.13):
                        add.append((min(A[2], B[2]), max(A[1], B[1]), max(A[0], B[0]), min(A[3], B[3]), a.net))
                    elif 0 < yg < m(sp) and xg < -m(0.13):
                        add.append((max(A[0], B[0]), min(A[3], B[3]), min(A[2], B[2]), max(A[1], B[1]), a.net))
            for x0, y0, x1, y1, net in add:
                self.add(layer, (x0, y0, x1, y1), net=net)

    def _stub(self, x, ya, yb, via_a=False, net=None):
        """Vertical metal2 stub at x from a via at ya (already drawn unless via_a) to a via
        on the track at yb; both ends extend VIA1_EXT past their vias."""
        h, e = nm(VIA1_W) // 2, nm(VIA1_EXT)
        lo, hi = min(ya, yb), max(ya, yb)
        self.add("m2", (x - h, lo - h - e, x + h, hi + h + e), net=net)
        self.add("via1", (x - h, yb - h, x + h, yb + h), net=net)
        if via_a:
            self.add("via1", (x - h, ya - h, x + h, ya + h), net=net)

    def _rail(self, yc, net, kind, x0, x1):
        """metal1 rail on a tap strip: tap diffusion, licon strip, li, mcon strip."""
        m = nm
        hr = m(RAIL_W) // 2
        enc = m(TAP_LICON_ENC)
        tap, cont = ("psd", "psc") if kind == "n" else ("nsd", "nsc")
        if kind == "p":  # the n-tap sits inside the n-well, which spans [x0, x1]
            x0, x1 = x0 + m(NWELL_ENC), x1 - m(NWELL_ENC)
        self.add(tap, (x0, yc - hr, x1, yc + hr))
        self.add("li", (x0 + enc, yc - m(LICON_W) // 2 - m(LI_LICON_EXT), x1 - enc, yc + m(LICON_W) // 2 + m(LI_LICON_EXT)))
        self.add("m1", (x0, yc - hr, x1, yc + hr), net=net)
        self.add(cont, (x0 + enc, yc - m(LICON_W) // 2, x1 - enc, yc + m(LICON_W) // 2))
        self.add("mcon", (x0 + enc, yc - m(MCON_W) // 2, x1 - enc, yc + m(MCON_W) // 2))
        self.rail_boxes = getattr(self, "rail_boxes", []) + [(net, (x0, yc - hr, x1, yc + hr))]

    def _nwell(self, rows):
        m = nm
        x0, x1 = self.cell_x
        for r, row in enumerate(rows):
            if row.kind != "p":
                continue
            boxes = []
            for kind, name, obj in self.row_geo[r][1]:
                if kind == "dev":
                    e = obj.tpl.extent("nwell")
                    if e:
                        boxes.append(shift(e, *obj.abs))
            nb = _bbox(boxes)
            # include the rail tap of the channel on the S/D side
            c = r if row.gates == "up" else r + 1
            yc = self.channels[c]["rail_y"]["VDD"]
            hr = m(RAIL_W) // 2
            lo = min(nb[1], yc - hr - m(NWELL_ENC))
            hi = max(nb[3], yc + hr + m(NWELL_ENC))
            self.add("nwell", (x0, lo, x1, hi))

    def _mim(self):
        m = nm
        mi = self.mim
        tpl, capm, plate = mi["tpl"], mi["capm"], mi["plate"]
        ch0 = self.channels[0]
        rail = ch0["rail_y"]["VSS"]
        # vertical: capm bottom clears a via2 on the channel-0 VSS rail by capm.8
        my = snap(rail + m(VIA2_W) // 2 + m(CAPM_8) + m(0.05) - capm[1])
        mx = mi["x"]
        self.instances.append((tpl.cell, MIM_NAME, mx, my))
        capm_a = shift(capm, mx, my)
        plate_a = shift(plate, mx, my)
        # VSS: metal3 tongue from the bottom plate down to a via2+via1 stack on the rail
        sx = self._free_x(rail, (plate_a[0] + m(0.5), plate_a[2] - m(0.5)), mi["net_bot"])
        self._stack12(sx, rail, mi["net_bot"])
        h3 = m(VIA2_W) // 2 + m(VIA2_M3_ENC)
        self.add("m3", (sx - h3, rail - h3, sx + h3, plate_a[1] + m(0.01)))
        # vcap: metal4 from the top plate to a via3/via2/via1 stack on the vcap track
        net = mi["net_top"]
        ty, a, b = self.track_of[(0, net)]
        lx = mi["land_x"]
        self._stack12(lx, ty, net)
        hp = m(MET3_AREA_SIDE) // 2
        grow = 0
        if self.fault == "cut_spacing":
            # planted fault: the landing pad reaches towards the capm, 0.4 um inside capm.11
            grow = capm_a[0] - m(CAPM_11) + m(0.4) - (lx + hp)
        self.add("m3", (lx - hp, ty - hp, lx + hp + grow, ty + hp))
        hv = m(VIA3_W) // 2
        self.add("via3", (lx - hv, ty - hv, lx + hv, ty + hv))
        hw = m(MET4_WIRE) // 2
        top_plate = shift(_bbox(tpl.rects["mimcapcontact"]), mx, my)
        # horizontal at the landing, then up into the top plate's left edge
        self.add("m4", (lx - hw, ty - hw, top_plate[0] + m(1.0), ty + hw) if False else
                 (lx - hw, ty - hw, lx + hw, top_plate[1] + m(1.0)))
        self.add("m4", (lx - hw, top_plate[1] + m(0.5), top_plate[0] + m(1.0), top_plate[1] + m(1.0)))
        self.notes["mim_at"] = (mx, my)

    def _stack12(self, x, y, net=None):
        """via1 + via2 stacked at (x, y): metal2 pad covering both enclosures."""
        m = nm
        h1, h2 = m(VIA1_W) // 2, m(VIA2_W) // 2
        hm = m(STACK_M2) // 2
        self.add("m1", (x - h1 - m(VIA1_EXT), y - h1, x + h1 + m(VIA1_EXT), y + h1), net=net)
        self.add("m2", (x - hm, y - h2, x + hm, y + h2), net=net)   # via2.4a: 0.045 east/west
        h3 = h2 + m(VIA2_M3_ENC)
        self.add("m3", (x - h3, y - h3, x + h3, y + h3), net=net)
        self.add("via1", (x - h1, y - h1, x + h1, y + h1), net=net)
        self.add("via2", (x - h2, y - h2, x + h2, y + h2), net=net)

    def _free_x(self, y, span, net):
        """An x in span where a metal2 pad of `net` at height y clears every metal2 shape
        of another net crossing y."""
        m = nm
        occupied = []
        for s in self.shapes:
            if s.layer == "m2" and s.net != net and s.box[1] <= y + m(STACK_M2) and s.box[3] >= y - m(STACK_M2):
                occupied.append((s.box[0], s.box[2]))
        clear = m(STACK_M2) // 2 + m(MET2_S)
        x = span[0]
        while x <= span[1]:
            if all(x + clear <= a or x - clear >= b for a, b in occupied):
                return snap(x)
            x += m(0.05)
        raise LayoutError(f"no free x for a via stack at y={y} in {span}")

    def _labels(self):
        m = nm
        # ports: on rails (VDD, VSS) and on tracks (signals)
        where = {}
        for net, box in getattr(self, "rail_boxes", []):
            where.setdefault(net, box)
        for (c, net), (y, a, b) in sorted(self.track_of.items()):
            if net not in where:
                where[net] = (a - m(WIRE) // 2, y - m(WIRE) // 2, a + m(WIRE) // 2, y + m(WIRE) // 2)
        for i, p in enumerate(PORTS, start=1):
            if p not in where:
                raise LayoutError(f"port {p} has no rail or track to label")
            b = where[p]
            if b[2] - b[0] > m(1.0):  # rails: a small label box at the left end
                b = (b[0] + m(0.5), b[1], b[0] + m(0.5) + m(WIRE), b[3])
            self.labels.append((p, "m1", b, i))
        for net in ("dip", "din"):
            if net in where:
                self.labels.append((net, "m1", where[net], None))

    def _short_di(self):
        """Planted fault: a metal2 bar with via1 at both ends joining the dip and din
        tracks of the channel where both run, at an x clear of other metal2."""
        m = nm
        for c in range(len(self.channels)):
            if (c, "dip") in self.track_of and (c, "din") in self.track_of:
                ya, a1, b1 = self.track_of[(c, "dip")]
                yb, a2, b2 = self.track_of[(c, "din")]
                lo, hi = max(a1, a2), min(b1, b2)
                if lo > hi:
                    continue
                ymin, ymax = min(ya, yb), max(ya, yb)
                occupied = [(s.box[0], s.box[2]) for s in self.shapes
                            if s.layer == "m2" and s.box[1] <= ymax + m(0.3) and s.box[3] >= ymin - m(0.3)]
                clear = m(PAD) // 2 + m(MET2_S)
                x = lo
                while x <= hi:
                    if all(x + clear <= a or x - clear >= b for a, b in occupied):
                        self._stub(snap(x), ya, yb, via_a=True)
                        self.notes["short_di"] = (c, x)
                        return
                    x += m(0.05)
        raise LayoutError("fault short_di: no place to join dip and din")

    # ---------------------------------------------------------- Tcl
    def tcl(self, gds: str, bbox_file: str) -> str:
        lines = [
            f"# {CELL}: written by axeron.comparator.layout (do not edit; regenerate)",
            "drc off",
            "snap internal",
            "proc R {layer x0 y0 x1 y1} {box values ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer}",
        ]
        cells = {}
        for key in sorted(self.used_keys):
            model, args = key.split("|")
            var = f"c{len(cells)}"
            cells[key] = var
            lines.append(f"set {var} [magic::gencell_makecell sky130::{model} {args}]")
        lines.append(f"load {CELL}")
        lines.append("box values 0 0 0 0")
        for cellname, inst, x, y in self.instances:
            key = self.inst_key[inst]
            lines.append(f"box values {um(x)}um {um(y)}um {um(x)}um {um(y)}um")
            lines.append(f"getcell ${cells[key]} child 0 0")
            lines.append(f"identify {inst}")
        order = ["nwell", "psd", "nsd", "li", "m1", "m2", "m3", "m4", "psc", "nsc", "mcon", "via1", "via2", "via3"]
        for layer in order:
            for s in self.shapes:
                if s.layer == layer:
                    lines.append(f"R {layer} " + " ".join(um(v) for v in s.box))
        lines.append("select top cell")
        for net, layer, b, idx in self.labels:
            lines.append(f"box values {um(b[0])}um {um(b[1])}um {um(b[2])}um {um(b[3])}um")
            lines.append(f"label {net} c {layer}")
            if idx is not None:
                cls = {"VDD": "inout", "VSS": "inout", "OUTP": "output", "OUTN": "output"}.get(net, "input")
                use = {"VDD": "power", "VSS": "ground", "CLK": "clock"}.get(net, "signal")
                lines.append(f"port {net} make {idx}")
                lines.append(f"port {net} class {cls}")
                lines.append(f"port {net} use {use}")
        lines += [
            "select top cell",
            "writeall force",
            f"gds write {gds}",
            magic.tcl_bbox_to_file(CELL, bbox_file),
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ channel router
def route_channel(pins, rail_nets, label=""):
    """Constrained left-edge track assignment, no doglegs.

    pins: [Pin]; nets on rails (VSS/VDD) are not routed on tracks. Returns tracks
    listed top first, each {net: (xmin, xmax)}. A stub from the top edge of net A
    and one from the bottom edge of net B closer than STUB_PITCH force A's track above
    B's; a cycle is an error naming the nets."""
    nets = {}
    for p in pins:
        if p.net in rail_nets:
            continue
        nets.setdefault(p.net, []).append(p)
    span = {n: (min(p.x for p in ps), max(p.x for p in ps)) for n, ps in nets.items()}
    above = {n: set() for n in nets}  # above[n]: nets that must be above n
    tops = [p for p in pins if p.side == "top" and p.net in nets]
    bots = [p for p in pins if p.side == "bottom" and p.net in nets]
    def half(p):
        return p.half if p.half is not None else nm(WIRE) // 2
    for t in tops:
        for b in bots:
            if t.net != b.net and abs(t.x - b.x) < half(t) + half(b) + nm(MET2_S):
                above[b.net].add(t.net)
    gap = nm(PAD) + nm(MET1_S)
    tracks = []
    left = set(nets)
    while left:
        ready = sorted((n for n in left if not (above[n] & left)), key=lambda n: span[n])
        if not ready:
            raise LayoutError(f"{label}: cyclic vertical constraints among {sorted(left)}")
        tr, last = {}, None
        for n in ready:
            a, b = span[n]
            if last is None or a >= last + gap:
                # a net must not share a track with one it has to sit above/below
                tr[n] = (a, b)
                last = b
        tracks.append(tr)
        left -= set(tr)
    return tracks


# ------------------------------------------------------------------ driver
def variants(params: CompParams) -> dict:
    """{gen key: (model, args)} for every generated cell the layout uses."""
    devs = devices_of(params)
    out = {}
    gates_of = {n: r.gates for r in FLOORPLAN for n in r.devices}
    for name, d in devs.items():
        g = gates_of.get(name, "up")
        out[gen_key(d, g)] = (d.model, gen_args(d, g))
    return out


def probe_script(keys) -> str:
    """Tcl that generates each device variant and records its cell name."""
    lines = ["drc off", "set _f [open probe.txt w]"]
    for i, key in enumerate(sorted(keys)):
        model, args = key.split("|")
        lines.append(f"set g [magic::gencell_makecell sky130::{model} {args}]")
        lines.append(f"load $g")
        lines.append(f"save $g")
        lines.append(f'puts $_f "{i} $g"')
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
        raise LayoutError(f"probe in {pdir} generated {len(names)} of {len(keys)} cells")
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
    gates_of = {n: r.gates for r in FLOORPLAN for n in r.devices}
    b.inst_key = {n: gen_key(d, gates_of.get(n, "up")) for n, d in b.devs.items()}
    b.used_keys = set(b.inst_key.values())
    return b


def write_script(params: CompParams, folder: Path, fault: str = None, templates: dict = None):
    """Write <folder>/layout.tcl (relative paths only) and return (path, builder)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    templates = templates or probe(params, folder)
    b = build(params, templates, fault)
    text = b.tcl(f"{CELL}.gds", "bbox.txt")
    path = folder / "layout.tcl"
    path.write_text(text)
    return path, b
