"""Specification tables as data, and the check of a flow's measured figures against them.

One spec file per block (e.g. axeron/comparator/spec.yaml) holds every row of the client's
table. `load(path)` reads and validates it; `check(spec, summary)` holds the figures that
the flow measured (the summary, e.g. build/<block>/summary.json) against it.

    python -m axeron.spec axeron/comparator/spec.yaml build/comparator/summary.json

prints the table, the gates, then `not yet met:` with one row id per line (or
`not yet met: none`), and exits 0 or 1 by the rules below.

Spec file (YAML; axeron/comparator/spec.yaml is the reference)
--------------------------------------------------------------
    block: comparator
    cell: axeron_dbcomp
    release: 0                      # releases cut so far (int >= 0)
    conditions: {vdd_v, vcm_v, clock_mhz, corner_set, typical_corner,
                 extreme_corners: {sections: [...], temperatures: [...]},
                 monte_carlo: {samples, seed}, ...further data...}
    gates:
      drc: {errors_max: 0, deck: full, reason}
      lvs: {match: true, unique: true, property_errors_max: 0, pins_equal: true, reason}
      wrong_decisions: {max: 0, vin_mv: 1.0, reason}
    rows:                           # each:
      - id, name, kind (binding|stretch), unit, max | min, conditions (non-empty mapping),
        brief: {text: <the brief's line>, value: <its number in the row's unit, or null>},
        figure (key the flow reports), views (subset of schematic/extracted/layout),
        corners: {typical: tt_27, extremes: 2} | none (layout figures), reason (one line),
        revision: {reason} (only, and then required, when the limit differs from the brief)

Validation refuses, naming the file and the row: an unknown or missing key, a missing unit,
an unknown kind, a binding row without exactly one of min/max, a row with both, a binding
row without the brief's number, a limit further than a factor of 2 from the brief's figure
(or different from it without a revision reason), a duplicate id or figure key, an unknown
view or corner, a corner requirement the block's corner set cannot meet.

Summary (JSON, written by the flow)
-----------------------------------
    {"cell": "axeron_dbcomp",                       # must equal the spec's cell
     "figures": [                                    # one entry per row x corner x view
        {"figure": "energy_fj",                      # the row's figure key (names the row)
         "row": "energy",                            # optional; if given, must be that row's id
         "corner": "tt_27",                          # null for a layout figure (area)
         "view": "schematic",                        # schematic | extracted | layout
         "value": 89.7, "unit": "fJ",                # value in the row's unit (NaN = failed run)
         "samples": 40, "seed": 1,                   # required on Monte Carlo rows only
         "note": "..."},                             # optional
        ...],
     "drc": {"errors": 0, "deck": "full"},           # Magic DRC: error count and deck used
     "lvs": {"match": true, "unique": true, "property_errors": 0,
             "pins_equal": true, "reasons": []},     # netgen; reasons = problems found
     "wrong_decisions": {"tt_27/schematic": 0, ...}, # wrong-sign decisions per corner/view
     "info": [{"figure": "peer_energy_fj", "value": 120.0, "unit": "fJ",   # figures that are
               "corner": "tt_27", "view": "schematic", "note": "..."},  # no spec row's:
              ...]}                                  # printed, gate nothing (corner/view/note optional)
Only `cell` and `figures` are required; `drc`, `lvs`, `wrong_decisions` absent mean the gate
was not run. The area is a figure (corner null, view layout), not a top-level key.
Any other key, an unknown figure key, a row id that is not the figure's row, a view the
row does not list, an unknown corner, a duplicate row/corner/view or a unit that is not the
row's unit is refused with an error (units are compared as written, with µ/μ/u and ²/^2/2
spelled alike: no conversion).

Rules
-----
- A binding row is met when every measured value is within its limit (inclusive), in every
  view it lists, at the typical corner and at least `extremes` extreme corners (section in
  extreme_corners.sections and temperature in extreme_corners.temperatures, and, when
  extremes >= the number of those sections, every such section among them); a layout row
  needs one layout value. A Monte Carlo row's value counts only with the spec's seed and at
  least its number of samples.
- Every binding row that is not met stands in ONE list, `not_yet_met`, with a reason; so
  does a gate that was not run. With `release: 0` the list is printed and not fatal; with
  release >= 1 a non-empty list fails (exit 1).
- Gates (DRC error count, LVS match/unique/property errors/pins/reasons, wrong decisions)
  that were run and fail always fail (exit 1).
- Stretch rows are printed (value or `not measured`) and gate nothing.
- The limit is printed with the brief's figure beside it.
"""
from __future__ import annotations

import functools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import corners as _corners

KINDS = ("binding", "stretch")
VIEWS = ("schematic", "extracted", "layout")
MAX_FACTOR = 2.0  # a limit may differ from the brief's figure by this factor at most

_TOP_KEYS = {"block", "cell", "release", "conditions", "gates", "rows"}
_ROW_REQUIRED = ("id", "name", "kind", "unit", "conditions", "brief", "figure", "views",
                 "corners", "reason")
_ROW_KEYS = set(_ROW_REQUIRED) | {"max", "min", "revision", "held"}
_COND_REQUIRED = ("vdd_v", "vcm_v", "clock_mhz", "corner_set", "typical_corner",
                  "extreme_corners", "monte_carlo")
_GATE_KEYS = {
    "drc": {"errors_max", "deck", "reason"},
    "lvs": {"match", "unique", "property_errors_max", "pins_equal", "reason"},
    "wrong_decisions": {"max", "vin_mv", "reason"},
    "ideal_elements": {"max", "views", "reason"},
    "xcheck": {"tol", "reason"},
    "energy_formula": {"tol", "reason"},
    "faults": {"caught", "reason"},
}
# evidence sections the flow writes from parsed artifacts (the ledger's keys live here)
_EVIDENCE_KEYS = {"netlists", "cells", "benches", "hand", "layout", "faults", "xcheck", "views"}
_SUMMARY_KEYS = {"cell", "figures", "drc", "lvs", "wrong_decisions", "info", "run"} | _EVIDENCE_KEYS
_FIG_REQUIRED = ("figure", "corner", "view", "value", "unit")
_FIG_KEYS = set(_FIG_REQUIRED) | {"row", "samples", "seed", "note"}
_DRC_KEYS = {"errors", "deck"}
_LVS_KEYS = {"match", "unique", "property_errors", "pins_equal", "reasons"}
_INFO_REQUIRED = ("figure", "value", "unit")
_INFO_KEYS = set(_INFO_REQUIRED) | {"corner", "view", "note"}


@functools.lru_cache(maxsize=None)
def _corner(name: str) -> _corners.Corner:
    """axeron.corners.corner, read once per name (the table is parsed on every call there)."""
    return _corners.corner(name)


class SpecError(ValueError):
    """A malformed spec file (the message names the file and the row)."""


class SummaryError(ValueError):
    """A malformed summary or one that does not fit the spec (the message names the entry)."""


# ----------------------------------------------------------------------------- spec


@dataclass(frozen=True)
class Row:
    id: str
    name: str
    kind: str
    unit: str
    max: float | None
    min: float | None
    conditions: dict
    brief_text: str
    brief_value: float | None
    figure: str
    views: tuple
    typical: str | None      # None: a layout figure, no corner
    extremes: int
    reason: str
    revision: dict | None = None
    held: bool = False       # met at every required corner and view once: a miss now fails (ratchet)

    @property
    def side(self) -> str | None:
        return "max" if self.max is not None else ("min" if self.min is not None else None)

    @property
    def limit(self) -> float | None:
        return self.max if self.max is not None else self.min

    @property
    def monte_carlo(self) -> bool:
        return bool(self.conditions.get("monte_carlo", False))

    def within(self, value: float) -> bool:
        if not _finite(value):
            return False
        if self.max is not None and value > self.max:
            return False
        if self.min is not None and value < self.min:
            return False
        return True


@dataclass(frozen=True)
class Spec:
    path: str
    block: str
    cell: str
    release: int
    conditions: dict
    gates: dict
    rows: tuple

    def row(self, rid: str) -> Row:
        for r in self.rows:
            if r.id == rid:
                return r
        raise KeyError(rid)

    def row_of_figure(self, key: str) -> Row | None:
        for r in self.rows:
            if r.figure == key:
                return r
        return None

    @property
    def extreme_sections(self):
        return list(self.conditions["extreme_corners"]["sections"])

    @property
    def extreme_temps(self):
        return [float(t) for t in self.conditions["extreme_corners"]["temperatures"]]

    def is_extreme(self, corner_name: str) -> bool:
        return _extreme(self.conditions, corner_name)


def _extreme(cond: dict, corner_name: str) -> bool:
    """Section among extreme_corners.sections AND temperature among its temperatures."""
    c = _corner(corner_name)
    ext = cond["extreme_corners"]
    return c.section in ext["sections"] and c.temp in [float(t) for t in ext["temperatures"]]


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _is_number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def canon_unit(u: str) -> str:
    """Spelling only (µ/μ/u, ²/^2/2); never a conversion."""
    return (str(u).strip().replace("µ", "u").replace("μ", "u")
            .replace("^2", "2").replace("²", "2"))


def load(path) -> Spec:
    """Read and validate a spec file; raise SpecError naming the file and row."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"spec {path}: no such file") from None
    except yaml.YAMLError as e:
        raise SpecError(f"spec {path}: not valid YAML: {e}") from None
    return from_dict(data, str(path))


def from_dict(data, where: str = "<spec>") -> Spec:
    def err(msg):
        raise SpecError(f"spec {where}: {msg}")

    if not isinstance(data, dict):
        err("top level must be a mapping")
    unknown = set(data) - _TOP_KEYS
    if unknown:
        err(f"unknown top-level key(s) {sorted(unknown)} (allowed: {sorted(_TOP_KEYS)})")
    for k in sorted(_TOP_KEYS):
        if k not in data:
            err(f"missing top-level key '{k}'")
    release = data["release"]
    if not isinstance(release, int) or isinstance(release, bool) or release < 0:
        err(f"release must be an integer >= 0, not {release!r}")
    if not isinstance(data["cell"], str) or not data["cell"]:
        err("cell must be a non-empty string")

    cond = _check_conditions(data["conditions"], err)
    gates = _check_gates(data["gates"], err)

    rows_in = data["rows"]
    if not isinstance(rows_in, list) or not rows_in:
        err("rows must be a non-empty list")
    rows, ids, figs = [], {}, {}
    for i, r in enumerate(rows_in, start=1):
        row = _check_row(r, i, cond, err)
        if row.id in ids:
            err(f"row '{row.id}' (#{i}): duplicate id (first at row #{ids[row.id]})")
        if row.figure in figs:
            err(f"row '{row.id}' (#{i}): figure key '{row.figure}' already used by row '{figs[row.figure]}'")
        ids[row.id], figs[row.figure] = i, row.id
        rows.append(row)
    return Spec(where, str(data["block"]), data["cell"], release, cond, gates, tuple(rows))


def _check_conditions(cond, err) -> dict:
    if not isinstance(cond, dict):
        err("conditions must be a mapping")
    for k in _COND_REQUIRED:
        if k not in cond:
            err(f"conditions: missing '{k}'")
    for k in ("vdd_v", "vcm_v", "clock_mhz"):
        if not _finite(cond[k]) or cond[k] <= 0:
            err(f"conditions: {k} must be a positive number, not {cond[k]!r}")
    try:
        table = _corners.table()
        cset = [c.name for c in _corners.corner_set(cond["corner_set"])]
        if "short_corner_set" in cond:
            _corners.corner_set(cond["short_corner_set"])
        typ = _corner(str(cond["typical_corner"])).name
    except _corners.CornerError as e:
        err(f"conditions: {e}")
    ext = cond["extreme_corners"]
    if not isinstance(ext, dict) or set(ext) != {"sections", "temperatures"}:
        err("conditions: extreme_corners must be {sections: [...], temperatures: [...]}")
    for s in ext["sections"]:
        if s not in table["sections"]:
            err(f"conditions: extreme section '{s}' is not in the corner table {table['sections']}")
    for t in ext["temperatures"]:
        if float(t) not in [float(x) for x in table["temperatures"]]:
            err(f"conditions: extreme temperature {t} is not in the corner table {table['temperatures']}")
    mc = cond["monte_carlo"]
    if (not isinstance(mc, dict) or set(mc) != {"samples", "seed"}
            or not isinstance(mc["samples"], int) or mc["samples"] < 1 or not isinstance(mc["seed"], int)):
        err("conditions: monte_carlo must be {samples: int >= 1, seed: int}")
    if typ not in cset:
        err(f"conditions: corner set '{cond['corner_set']}' lacks the typical corner {typ}")
    cond = dict(cond)
    cond["typical_corner"] = typ
    cond["_corner_set_names"] = cset
    return cond


def _check_gates(gates, err) -> dict:
    if not isinstance(gates, dict):
        err("gates must be a mapping")
    if set(gates) != set(_GATE_KEYS):
        err(f"gates must be exactly {sorted(_GATE_KEYS)}, not {sorted(gates)}")
    for g, keys in _GATE_KEYS.items():
        gd = gates[g]
        if not isinstance(gd, dict) or set(gd) != keys:
            err(f"gate '{g}': keys must be {sorted(keys)}, not {sorted(gd) if isinstance(gd, dict) else gd!r}")
        if not isinstance(gd["reason"], str) or not gd["reason"].strip():
            err(f"gate '{g}': reason must be one non-empty line")
    for g, k in (("drc", "errors_max"), ("lvs", "property_errors_max"), ("wrong_decisions", "max")):
        v = gates[g][k]
        if not isinstance(v, int) or isinstance(v, bool) or v < 0:
            err(f"gate '{g}': {k} must be an integer >= 0, not {v!r}")
    for k in ("match", "unique", "pins_equal"):
        if not isinstance(gates["lvs"][k], bool):
            err(f"gate 'lvs': {k} must be true or false")
    if gates["lvs"]["match"] is not True:
        err("gate 'lvs': match must be true")
    v = gates["ideal_elements"]["max"]
    if not isinstance(v, int) or isinstance(v, bool) or v < 0:
        err(f"gate 'ideal_elements': max must be an integer >= 0, not {v!r}")
    views = gates["ideal_elements"]["views"]
    if not isinstance(views, list) or not views or any(x not in VIEWS for x in views):
        err(f"gate 'ideal_elements': views must be a list among {list(VIEWS)}")
    tol = gates["xcheck"]["tol"]
    if not _finite(tol) or not 0 < tol < 1:
        err(f"gate 'xcheck': tol must be a relative tolerance between 0 and 1, not {tol!r}")
    tol = gates["energy_formula"]["tol"]
    if not _finite(tol) or not 0 < tol < 1:
        err(f"gate 'energy_formula': tol must be a relative tolerance between 0 and 1, not {tol!r}")
    if gates["faults"]["caught"] is not True:
        err("gate 'faults': caught must be true")
    return gates


def _check_row(r, i, cond, err) -> Row:
    if not isinstance(r, dict):
        err(f"row #{i}: must be a mapping")
    rid = r.get("id")
    tag = f"row '{rid}' (#{i})" if rid else f"row #{i}"
    if not isinstance(rid, str) or not rid.strip():
        err(f"{tag}: missing id")
    unknown = set(r) - _ROW_KEYS
    if unknown:
        err(f"{tag}: unknown key(s) {sorted(unknown)} (allowed: {sorted(_ROW_KEYS)})")
    for k in _ROW_REQUIRED:
        if k not in r or r[k] is None or (isinstance(r[k], str) and not r[k].strip()):
            err(f"{tag}: missing {k}")
    kind = r["kind"]
    if kind not in KINDS:
        err(f"{tag}: unknown kind '{kind}' (must be one of {', '.join(KINDS)})")
    has_max, has_min = r.get("max") is not None, r.get("min") is not None
    if has_max and has_min:
        err(f"{tag}: has both min and max; a row has one limit")
    if kind == "binding" and not (has_max or has_min):
        err(f"{tag}: a binding row needs a limit (min or max), it has neither")
    limit = r["max"] if has_max else (r["min"] if has_min else None)
    if limit is not None and not _finite(limit):
        err(f"{tag}: limit must be a number, not {limit!r}")
    if not isinstance(r["conditions"], dict) or not r["conditions"]:
        err(f"{tag}: conditions must be a non-empty mapping")
    if not isinstance(r["reason"], str) or "\n" in r["reason"].strip():
        err(f"{tag}: reason must be one line")

    brief = r["brief"]
    if not isinstance(brief, dict) or set(brief) != {"text", "value"}:
        err(f"{tag}: brief must be {{text: <the brief's line>, value: <number or null>}}")
    if not isinstance(brief["text"], str) or not brief["text"].strip():
        err(f"{tag}: brief.text must be the brief's line")
    bval = brief["value"]
    if bval is not None and not _finite(bval):
        err(f"{tag}: brief.value must be a number or null, not {bval!r}")
    if kind == "binding" and bval is None:
        err(f"{tag}: a binding row needs the brief's figure (brief.value)")
    revision = r.get("revision")
    if limit is not None and bval is not None:
        if bval == 0 or limit == 0 or (limit > 0) != (bval > 0):
            if limit != bval:
                err(f"{tag}: limit {limit:g} cannot be compared by ratio with the brief's figure {bval:g}")
        else:
            ratio = limit / bval
            if ratio > MAX_FACTOR or ratio < 1 / MAX_FACTOR:
                err(f"{tag}: limit {limit:g} {r['unit']} is more than a factor of {MAX_FACTOR:g} "
                    f"from the brief's figure {bval:g} {r['unit']}")
        if limit != bval and (not isinstance(revision, dict) or not str(revision.get("reason", "")).strip()):
            err(f"{tag}: limit {limit:g} differs from the brief's figure {bval:g}; "
                f"it needs revision: {{reason: ...}} (from hand analysis)")
    elif revision is not None:
        err(f"{tag}: revision given but there is no limit and brief figure to revise")

    views = r["views"]
    if not isinstance(views, list) or not views or len(set(views)) != len(views):
        err(f"{tag}: views must be a non-empty list without repeats")
    for v in views:
        if v not in VIEWS:
            err(f"{tag}: unknown view '{v}' (must be one of {', '.join(VIEWS)})")

    creq = r["corners"]
    if creq == "none":
        if views != ["layout"]:
            err(f"{tag}: corners: none is for layout figures only (views: [layout])")
        typical, extremes = None, 0
    else:
        if "layout" in views:
            err(f"{tag}: a layout figure has no corner; use corners: none and views: [layout]")
        if not isinstance(creq, dict) or set(creq) != {"typical", "extremes"}:
            err(f"{tag}: corners must be {{typical: <corner>, extremes: <int>}} or none")
        try:
            typical = _corner(str(creq["typical"])).name
        except _corners.CornerError as e:
            err(f"{tag}: corners: {e}")
        extremes = creq["extremes"]
        if not isinstance(extremes, int) or isinstance(extremes, bool) or extremes < 0:
            err(f"{tag}: corners.extremes must be an integer >= 0")
        avail = [c for c in cond["_corner_set_names"] if _extreme(cond, c)]
        if extremes > len(avail):
            err(f"{tag}: needs {extremes} extreme corners but corner set "
                f"'{cond['corner_set']}' has {len(avail)} ({', '.join(avail) or 'none'})")
    if r.get("held") not in (None, True, False):
        err(f"{tag}: held must be true or false")
    if r.get("held") and kind != "binding":
        err(f"{tag}: only a binding row can be held")
    if r["conditions"].get("monte_carlo") not in (None, True, False):
        err(f"{tag}: conditions.monte_carlo must be true or false")
    return Row(id=rid, name=str(r["name"]), kind=kind, unit=str(r["unit"]),
               max=r["max"] if has_max else None, min=r["min"] if has_min else None,
               conditions=dict(r["conditions"]), brief_text=brief["text"].strip(),
               brief_value=bval, figure=str(r["figure"]), views=tuple(views),
               typical=typical, extremes=extremes, reason=r["reason"].strip(), revision=revision,
               held=bool(r.get("held", False)))


# ----------------------------------------------------------------------------- check


@dataclass
class Line:
    row: str
    kind: str
    corner: str
    view: str
    measured: str
    limit: str
    brief: str
    status: str        # pass | FAIL | not measured; stretch rows: measured | miss (stretch)
    note: str = ""


@dataclass
class Margin:
    row: str
    view: str
    worst: float       # the worst measured value over the corners (max for a max limit, min for min)
    corner: str        # where the worst lies
    limit: float
    margin: float      # limit - worst (max) or worst - limit (min): negative is a miss
    unit: str


def margin_of(row: "Row", view: str, entries) -> "Margin | None":
    """The row's margin in one view over its finite measured entries, or None."""
    ev = [f for f in entries if f["view"] == view and _finite(f["value"])]
    if row.limit is None or not ev:
        return None
    if row.side == "max":
        w = max(ev, key=lambda f: f["value"])
        m = row.limit - w["value"]
    else:
        w = min(ev, key=lambda f: f["value"])
        m = w["value"] - row.limit
    return Margin(row.id, view, w["value"], w["corner"] or "-", row.limit, m, row.unit)


@dataclass
class GateLine:
    gate: str
    measured: str
    limit: str
    status: str        # pass | FAIL | not run


@dataclass
class Result:
    spec: Spec
    lines: list
    gates: list
    not_yet_met: list                 # binding row ids (and gates not run), in spec order
    reasons: dict                     # id -> why it is not yet met
    gate_failures: list               # gate name -> text
    info: list = field(default_factory=list)
    parts: list = field(default_factory=list)          # ledger entries not built: (id, kind, brief, why)
    stretch_unmeasured: list = field(default_factory=list)   # (row id, why): printed, gate nothing
    run: dict = field(default_factory=dict)            # the run's conditions, for the report header
    holdable: list = field(default_factory=list)       # met everywhere, not yet held: record `held: true`
    margins: list = field(default_factory=list)        # Margin per limited row and view measured

    @property
    def open_items(self) -> int:
        """Everything in the one `not yet met` list: binding rows, gates not run, parts."""
        return len(self.not_yet_met) + len(self.parts)

    @property
    def ok(self) -> bool:
        return self.exit_code == 0

    @property
    def exit_code(self) -> int:
        if self.gate_failures:
            return 1
        if self.spec.release >= 1 and self.open_items:
            return 1
        return 0


def _fmt(v) -> str:
    """Three significant figures (integers of more digits stay whole)."""
    if not _finite(v):
        return str(v)
    if abs(v) >= 1000:
        return f"{v:.0f}"
    return f"{v:.3g}"


def _limit_text(side, value, unit) -> str:
    if side is None or value is None:
        return "-"
    return f"{'<=' if side == 'max' else '>='} {_fmt(value)} {unit}"


def _validate_summary(spec: Spec, summary) -> dict:
    def err(msg):
        raise SummaryError(f"summary: {msg}")

    if not isinstance(summary, dict):
        err("must be a mapping")
    unknown = set(summary) - _SUMMARY_KEYS
    if unknown:
        err(f"unknown key(s) {sorted(unknown)} (allowed: {sorted(_SUMMARY_KEYS)})")
    for k in ("cell", "figures"):
        if k not in summary:
            err(f"missing '{k}'")
    if summary["cell"] != spec.cell:
        err(f"cell '{summary['cell']}' is not the spec's cell '{spec.cell}'")
    if not isinstance(summary["figures"], list):
        err("figures must be a list")
    by_row, seen = {r.id: [] for r in spec.rows}, set()
    for i, f in enumerate(summary["figures"]):
        tag = f"figures[{i}]"
        if not isinstance(f, dict):
            err(f"{tag}: must be a mapping")
        tag = f"figures[{i}] ({f.get('figure')}, corner {f.get('corner')}, view {f.get('view')})"
        unknown = set(f) - _FIG_KEYS
        if unknown:
            err(f"{tag}: unknown key(s) {sorted(unknown)} (allowed: {sorted(_FIG_KEYS)})")
        for k in _FIG_REQUIRED:
            if k not in f:
                err(f"{tag}: missing '{k}'")
        row = spec.row_of_figure(f["figure"])
        if row is None:
            err(f"{tag}: figure '{f['figure']}' is no spec row's figure "
                f"({', '.join(r.figure for r in spec.rows)}); report it under info")
        if "row" in f and f["row"] != row.id:
            err(f"{tag}: row '{f['row']}' is not the row of figure '{f['figure']}' ('{row.id}')")
        if f["view"] not in row.views:
            err(f"{tag}: view '{f['view']}' is not one of row '{row.id}''s views {list(row.views)}")
        if canon_unit(f["unit"]) != canon_unit(row.unit):
            err(f"{tag}: unit '{f['unit']}' is not the row's unit '{row.unit}' (no conversion is done)")
        if not _is_number(f["value"]):
            err(f"{tag}: value must be a number, not {f['value']!r}")
        if row.typical is None:
            if f["corner"] is not None:
                err(f"{tag}: row '{row.id}' is a layout figure with no corner; corner must be null")
            cname = None
        else:
            try:
                cname = _corner(str(f["corner"])).name
            except _corners.CornerError as e:
                err(f"{tag}: {e}")
        key = (row.id, cname, f["view"])
        if key in seen:
            err(f"{tag}: duplicate entry for row '{row.id}' at {cname}/{f['view']}")
        seen.add(key)
        for k in ("samples", "seed"):
            if k in f and (not isinstance(f[k], int) or isinstance(f[k], bool)):
                err(f"{tag}: {k} must be an integer")
        if row.monte_carlo and not ("samples" in f and "seed" in f):
            err(f"{tag}: row '{row.id}' is a Monte Carlo figure; samples and seed are required")
        by_row[row.id].append(dict(f, corner=cname))

    for sec in sorted(_EVIDENCE_KEYS):
        if sec in summary and not isinstance(summary[sec], dict):
            err(f"{sec} must be a mapping")
    for name, f in summary.get("faults", {}).items():
        if not isinstance(f, dict) or not isinstance(f.get("caught"), bool) or not f.get("by"):
            err(f"faults.{name} must be {{caught: true|false, by: <check>, detail: ...}}")
    for key, x in summary.get("xcheck", {}).items():
        if not isinstance(x, dict) or not isinstance(x.get("agree"), bool):
            err(f"xcheck['{key}'] must be {{agree: true|false, disagreements: [...], ...}}")
    if "run" in summary and not isinstance(summary["run"], dict):
        err("run must be a mapping")
    if "drc" in summary:
        d = summary["drc"]
        if not isinstance(d, dict) or set(d) != _DRC_KEYS:
            err(f"drc must be {{errors: int, deck: str}}, not {d!r}")
        if not isinstance(d["errors"], int) or isinstance(d["errors"], bool) or d["errors"] < 0:
            err(f"drc.errors must be an integer >= 0, not {d['errors']!r}")
    if "lvs" in summary:
        d = summary["lvs"]
        if not isinstance(d, dict) or set(d) != _LVS_KEYS:
            err(f"lvs keys must be {sorted(_LVS_KEYS)}, not {sorted(d) if isinstance(d, dict) else d!r}")
        for k in ("match", "unique", "pins_equal"):
            if not isinstance(d[k], bool):
                err(f"lvs.{k} must be true or false")
        if not isinstance(d["property_errors"], int) or isinstance(d["property_errors"], bool) \
                or d["property_errors"] < 0:
            err("lvs.property_errors must be an integer >= 0")
        if not isinstance(d["reasons"], list):
            err("lvs.reasons must be a list of strings")
    wd = {}
    if "wrong_decisions" in summary:
        d = summary["wrong_decisions"]
        if not isinstance(d, dict):
            err("wrong_decisions must be a mapping '<corner>/<view>' -> count")
        for k, n in d.items():
            parts = str(k).split("/")
            if len(parts) != 2 or parts[1] not in VIEWS:
                err(f"wrong_decisions: key '{k}' is not '<corner>/<view>' with view in {list(VIEWS)}")
            try:
                cn = _corner(parts[0]).name
            except _corners.CornerError as e:
                err(f"wrong_decisions['{k}']: {e}")
            if not isinstance(n, int) or isinstance(n, bool) or n < 0:
                err(f"wrong_decisions['{k}']: count must be an integer >= 0, not {n!r}")
            wd[f"{cn}/{parts[1]}"] = n
    info = summary.get("info", [])
    if not isinstance(info, list):
        err("info must be a list")
    for i, e in enumerate(info):
        if not isinstance(e, dict) or any(k not in e for k in _INFO_REQUIRED) or set(e) - _INFO_KEYS:
            err(f"info[{i}]: must have {list(_INFO_REQUIRED)} and only {sorted(_INFO_KEYS)}")
        if spec.row_of_figure(e["figure"]) is not None:
            err(f"info[{i}]: '{e['figure']}' is a spec row's figure; it belongs in figures")
    return {"by_row": by_row, "wrong_decisions": wd, "info": info}


def _order(spec: Spec):
    names = spec.conditions["_corner_set_names"]
    def key(f):
        c = f["corner"]
        return (VIEWS.index(f["view"]), names.index(c) if c in names else len(names), c or "")
    return key


_DEFAULT = object()


def check(spec: Spec, summary: dict, ledger=_DEFAULT) -> Result:
    """Hold a summary's figures and gates against the spec (rules: module docstring), and
    the summary's evidence against the ledger of the brief (axeron/ledger.yaml by
    default; pass a list of ledger entries, or [] for the table alone)."""
    from . import ledger as ledger_mod
    ledger_entries = ledger_mod.load() if ledger is _DEFAULT else list(ledger)
    s = _validate_summary(spec, summary)
    mc = spec.conditions["monte_carlo"]
    lines, not_met, reasons = [], [], {}
    unmeasured = {v: [] for v in VIEWS}       # view -> rows not measured there at the required corners
    held_misses = []
    stretch_missing = []
    for row in spec.rows:
        lim = _limit_text(row.side, row.limit, row.unit)
        brf = _limit_text(row.side, row.brief_value, row.unit) if row.brief_value is not None \
            else "(no figure)"
        why = []
        entries = sorted(s["by_row"][row.id], key=_order(spec))
        for view in row.views:
            ev = [f for f in entries if f["view"] == view]
            if not ev:
                lines.append(Line(row.id, row.kind, "-", view, "-", lim, brf, "not measured"))
                why.append(f"not measured in {view}")
                unmeasured[view].append(row.id)
                continue
            counted = []
            for f in ev:
                v = f["value"]
                note = f.get("note", "")
                counts = _finite(v)
                if row.monte_carlo and (f["samples"] < mc["samples"] or f["seed"] != mc["seed"]):
                    counts = False
                    note = (f"Monte Carlo {f['samples']} samples seed {f['seed']}; "
                            f"needs {mc['samples']} seed {mc['seed']}" + (f"; {note}" if note else ""))
                if row.limit is None:
                    status = "measured" if _finite(v) else "not measured"
                elif row.within(v):
                    status = "pass"
                elif row.kind == "stretch":
                    status = "miss (stretch)"
                else:
                    status = "FAIL"
                    why.append(f"FAIL at {f['corner'] or '-'}/{view}: {_fmt(v)} {row.unit}, limit {lim}")
                if counts:
                    counted.append(f["corner"])
                elif status == "pass":
                    why.append(f"{f['corner']}/{view} does not count ({note})")
                shown = _fmt(v)
                if row.limit is not None and _finite(v) and shown == _fmt(row.limit) and v != row.limit:
                    shown = f"{v:.5g}"        # three figures would hide which side of the limit it lies
                lines.append(Line(row.id, row.kind, f["corner"] or "-", view,
                                  f"{shown} {row.unit}", lim, brf, status, note))
            missing = _coverage(spec, row, counted)
            if missing:
                lines.append(Line(row.id, row.kind, "(corners)", view, "-", lim, brf,
                                  "not measured", f"{view}: {missing}"))
                why.append(f"{view}: {missing}")
                unmeasured[view].append(row.id)
        if row.kind == "binding" and why:
            not_met.append(row.id)
            reasons[row.id] = "; ".join(why)
            fails = [w for w in why if w.startswith("FAIL")]
            if row.held and fails:
                held_misses.append(f"held row '{row.id}' missed: {'; '.join(fails)}")
        if row.kind == "stretch" and any(row.id in unmeasured[v] for v in row.views):
            stretch_missing.append((row.id, "; ".join(w for w in why if "FAIL" not in w)))

    gates, failures = _check_gates_summary(spec, summary, s["wrong_decisions"], not_met, reasons)
    failures += held_misses     # the ratchet: a held row's measured miss fails at any release
    rows_known = {e.row for e in ledger_entries if e.kind == "row"}
    if ledger_entries:
        lack = [r.id for r in spec.rows if r.id not in rows_known]
        if lack:
            raise SummaryError(f"the ledger has no row entry for spec row(s) {lack}")
    parts = [(e.id, e.kind, e.brief, why) for e, why in ledger_mod.unbuilt(ledger_entries, summary, unmeasured)]
    holdable = [r.id for r in spec.rows if r.kind == "binding" and not r.held and r.id not in not_met]
    margins = [m for r in spec.rows for v in r.views
               for m in [margin_of(r, v, s["by_row"][r.id])] if m is not None]
    return Result(spec, lines, gates, not_met, reasons, failures, s["info"], parts=parts,
                  stretch_unmeasured=stretch_missing, run=summary.get("run", {}), holdable=holdable,
                  margins=margins)


def _coverage(spec: Spec, row: Row, counted) -> str:
    """'' when the counted corners meet the row's requirement, else what is missing."""
    if row.typical is None:
        return "" if counted else "no layout value"
    miss = []
    if row.typical not in counted:
        miss.append(f"typical {row.typical} missing")
    ext = sorted({c for c in counted if spec.is_extreme(c)})
    if len(ext) < row.extremes:
        miss.append(f"{len(ext)} of {row.extremes} extreme corners ({', '.join(ext) or 'none'})")
    secs = spec.extreme_sections
    if row.extremes >= len(secs) and len(ext) >= row.extremes:
        have = {_corner(c).section for c in ext}
        lack = [x for x in secs if x not in have]
        if lack:
            miss.append(f"no extreme corner of section {', '.join(lack)}")
    return "; ".join(miss)


def _check_gates_summary(spec, summary, wd, not_met, reasons):
    g, lines, failures = spec.gates, [], []

    def fail(name, text):
        failures.append(f"{name}: {text}")

    if "drc" not in summary:
        lines.append(GateLine("drc", "-", f"<= {g['drc']['errors_max']} errors, {g['drc']['deck']} deck", "not run"))
        not_met.append("drc")
        reasons["drc"] = "DRC not run"
    else:
        d = summary["drc"]
        bad = []
        if d["deck"] != g["drc"]["deck"]:
            bad.append(f"deck '{d['deck']}', the {g['drc']['deck']} deck is required")
        if d["errors"] > g["drc"]["errors_max"]:
            bad.append(f"{d['errors']} errors > {g['drc']['errors_max']}")
        lines.append(GateLine("drc", f"{d['errors']} errors, {d['deck']} deck",
                              f"<= {g['drc']['errors_max']} errors, {g['drc']['deck']} deck",
                              "FAIL" if bad else "pass"))
        if bad:
            fail("drc", "; ".join(bad))
    lvs_lim = (f"match{', unique' if g['lvs']['unique'] else ''}, <= {g['lvs']['property_errors_max']}"
               f" property errors{', pins equal' if g['lvs']['pins_equal'] else ''}")
    if "lvs" not in summary:
        lines.append(GateLine("lvs", "-", lvs_lim, "not run"))
        not_met.append("lvs")
        reasons["lvs"] = "LVS not run"
    else:
        d = summary["lvs"]
        bad = []
        if not d["match"]:
            bad.append("circuits do not match")
        if g["lvs"]["unique"] and not d["unique"]:
            bad.append("match is not unique")
        if d["property_errors"] > g["lvs"]["property_errors_max"]:
            bad.append(f"{d['property_errors']} property errors")
        if g["lvs"]["pins_equal"] and not d["pins_equal"]:
            bad.append("pins differ")
        bad += [str(x) for x in d["reasons"]]
        meas = (f"{'match' if d['match'] else 'MISMATCH'}, {'unique' if d['unique'] else 'not unique'}, "
                f"{d['property_errors']} property errors, pins {'equal' if d['pins_equal'] else 'differ'}")
        lines.append(GateLine("lvs", meas, lvs_lim, "FAIL" if bad else "pass"))
        if bad:
            fail("lvs", "; ".join(bad))
    # no ideal element (B, E, F, G, H, S, W, sources, behavioural R/C) in a signed-off netlist
    gi = g["ideal_elements"]
    nets = summary.get("netlists", {})
    for view in gi["views"]:
        d = nets.get(view)
        if not isinstance(d, dict) or "ideal_elements" not in d:
            lines.append(GateLine(f"ideal_elements {view}", "-", f"<= {gi['max']}", "not run"))
            not_met.append(f"ideal_elements_{view}")
            reasons[f"ideal_elements_{view}"] = f"the {view} netlist was not checked for ideal elements"
            continue
        n = d["ideal_elements"]
        ok = isinstance(n, int) and not isinstance(n, bool) and n <= gi["max"]
        lines.append(GateLine(f"ideal_elements {view}", str(n), f"<= {gi['max']}", "pass" if ok else "FAIL"))
        if not ok:
            fail("ideal_elements", f"{n} ideal element(s) in the {view} netlist: "
                                   f"{'; '.join(map(str, d.get('offending', [])[:3]))}")
    # the independent simulation agrees with the main bench
    order = spec.conditions["_corner_set_names"]
    xorder = lambda kv: (VIEWS.index(kv[0].split("/")[-1]) if kv[0].split("/")[-1] in VIEWS else 9,
                         order.index(kv[0].split("/")[0]) if kv[0].split("/")[0] in order else 99, kv[0])
    for key, x in sorted(summary.get("xcheck", {}).items(), key=xorder):
        ok = isinstance(x, dict) and x.get("agree") is True
        lines.append(GateLine(f"xcheck {key}", "agree" if ok else "DISAGREE",
                              f"within {_fmt(100 * g['xcheck']['tol'])} %", "pass" if ok else "FAIL"))
        if not ok:
            fail("xcheck", f"{key}: {'; '.join(map(str, (x or {}).get('disagreements', ['no verdict'])))}")
    # the energy formula agrees with the integrated supply charge of the pre-amplifier
    tol = g["energy_formula"]["tol"]
    for key, e in sorted(summary.get("hand", {}).get("energy_formula_err", {}).items(), key=xorder):
        ok = _finite(e) and abs(e) <= tol
        lines.append(GateLine(f"energy_formula {key}", f"{100 * e:+.3g} %" if _finite(e) else str(e),
                              f"within {_fmt(100 * tol)} %", "pass" if ok else "FAIL"))
        if not ok:
            fail("energy_formula", f"{key}: formula off the measured pre-amp energy by {e!r} (tol {tol})")
    # every planted fault that was run is caught
    for name, f in sorted(summary.get("faults", {}).items()):
        ok = isinstance(f, dict) and f.get("caught") is True
        lines.append(GateLine(f"fault {name}", f"caught by {f.get('by')}" if ok else "NOT CAUGHT",
                              "caught", "pass" if ok else "FAIL"))
        if not ok:
            fail("faults", f"planted fault '{name}' was not caught: {(f or {}).get('detail', '')}")
    lim = f"<= {g['wrong_decisions']['max']} at +-{_fmt(g['wrong_decisions']['vin_mv'])} mV"
    if not wd:
        lines.append(GateLine("wrong_decisions", "-", lim, "not run"))
        not_met.append("wrong_decisions")
        reasons["wrong_decisions"] = "no decision-sign check reported"
    else:
        for k, n in wd.items():
            ok = n <= g["wrong_decisions"]["max"]
            lines.append(GateLine(f"wrong_decisions {k}", str(n), lim, "pass" if ok else "FAIL"))
            if not ok:
                fail("wrong_decisions", f"{n} wrong decisions at {k}")
    return lines, failures


# ----------------------------------------------------------------------------- report


def _table(headers, rows) -> list:
    w = [max(len(str(x)) for x in col) for col in zip(headers, *rows)]
    out = ["  ".join(str(x).ljust(n) for x, n in zip(headers, w)).rstrip()]
    out.append("  ".join("-" * n for n in w))
    out += ["  ".join(str(x).ljust(n) for x, n in zip(r, w)).rstrip() for r in rows]
    return out


def verdict(res: Result) -> str:
    """The closing line: what holds. Never `pass` while the not-yet-met list holds a row."""
    row_ids = {r.id for r in res.spec.rows}
    n_rows = sum(1 for x in res.not_yet_met if x in row_ids)
    n_gates = len(res.not_yet_met) - n_rows
    n_parts = len(res.parts)
    what = []
    if n_rows:
        what.append(f"{n_rows} binding row{'s' if n_rows != 1 else ''}")
    if n_gates:
        what.append(f"{n_gates} gate{'s' if n_gates != 1 else ''} not run")
    if n_parts:
        what.append(f"{n_parts} part{'s' if n_parts != 1 else ''} of the brief")
    held = (", ".join(what[:-1]) + " and " + what[-1] if len(what) > 1 else "".join(what)) + " not yet met" \
        if what else ""
    if res.gate_failures:
        gates = sorted({f.split(':')[0] for f in res.gate_failures})
        return f"result: FAIL (gate failures: {', '.join(gates)})" + (f"; {held}" if held else "")
    if held:
        rel = res.spec.release
        tail = "listed, not fatal" if rel == 0 else "fatal from release 1"
        return f"result: {held} (release {rel}: {tail})"
    return "result: pass (every row of the table met, every part of the brief built)"


def _header(res: Result) -> list:
    sp, run = res.spec, res.run or {}
    c = sp.conditions
    out = [f"spec {sp.path}: block {sp.block}, cell {sp.cell}, release {sp.release}"]
    cs = run.get("corner_set")
    corners = run.get("corners", {})
    ran = "; ".join(f"{v}: {', '.join(cl)}" for v, cl in corners.items() if cl) or "none"
    out.append(f"corners run: {cs or '-'} ({ran}); required: typical {c['typical_corner']} "
               f"and extremes of {'/'.join(sp.extreme_sections)} at "
               f"{'/'.join(f'{t:g}' for t in sp.extreme_temps)} C")
    b = run.get("bench")
    if b:
        out.append(f"bench: VDD {b['vdd']:g} V, VCM {b['vcm']:g} V, {b['freq_hz'] / 1e6:g} MHz clock with "
                   f"{b['clk_edge_ps']:g} ps edges, ΔVin ±{b['vin_mv']:g} mV alternating, "
                   f"{b['cload_ff']:g} fF on each output, {b['cycles']} cycles (cycle 1 from the DC point "
                   f"is not counted)")
    else:
        out.append(f"bench: VDD {c['vdd_v']:g} V, VCM {c['vcm_v']:g} V, {c['clock_mhz']:g} MHz (no bench run)")
    mc = run.get("monte_carlo")
    if mc:
        out.append(f"Monte Carlo: {mc['samples']} samples, seed {mc['seed']} ({mc.get('where', '')})")
    return out


def report(res: Result) -> str:
    out = _header(res) + [""]
    out += _table(["row", "kind", "corner", "view", "measured", "limit", "brief's figure", "status", "note"],
                  [[l.row, l.kind, l.corner, l.view, l.measured, l.limit, l.brief, l.status, l.note]
                   for l in res.lines])
    if res.margins:
        out += ["", "margins (limit - worst over the corners run; negative: a miss):"]
        out += _table(["row", "view", "worst", "at", "limit", "margin"],
                      [[m.row, m.view, f"{_fmt(m.worst)} {m.unit}", m.corner, f"{_fmt(m.limit)} {m.unit}",
                        f"{m.margin:+.3g} {m.unit} ({m.margin / abs(m.limit):+.0%})" if m.limit else f"{m.margin:+.3g}"]
                       for m in res.margins])
    out += [""] + _table(["gate", "measured", "limit", "status"],
                         [[g.gate, g.measured, g.limit, g.status] for g in res.gates])
    if res.info:
        out += ["", "printed only (gate nothing):"]
        out += _table(["figure", "corner", "view", "value", "note"],
                      [[e["figure"], e.get("corner") or "-", e.get("view") or "-",
                        f"{_fmt(e['value'])} {e['unit']}", e.get("note", "")] for e in res.info])
    out.append("")
    if res.stretch_unmeasured:
        out.append("stretch rows not measured (printed, gate nothing):")
        out += [f"  {rid}    ({why})" for rid, why in res.stretch_unmeasured]
    held = [r.id for r in res.spec.rows if r.held]
    out.append(f"held rows (a miss fails at any release): {', '.join(held) or 'none'}")
    if res.holdable:
        out.append(f"met at every required corner and view, not yet held: {', '.join(res.holdable)}"
                   f" (record `held: true` in {res.spec.path})")
    out.append("gate failures: " + ("none" if not res.gate_failures else ""))
    out += [f"  {x}" for x in res.gate_failures]
    out.append(verdict(res))
    if res.open_items:
        out.append("not yet met:")
        out += [f"{rid}    ({res.reasons[rid]})" for rid in res.not_yet_met]
        out += [f"{pid}    [{kind}] \"{brief}\": {why}" for pid, kind, brief, why in res.parts]
    else:
        out.append("not yet met: none")
    return "\n".join(out)


format_report = report


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m axeron.spec <spec.yaml> <summary.json>", file=sys.stderr)
        return 2
    try:
        spec = load(argv[0])
        try:
            summary = json.loads(Path(argv[1]).read_text())
        except FileNotFoundError:
            raise SummaryError(f"summary {argv[1]}: no such file") from None
        except json.JSONDecodeError as e:
            raise SummaryError(f"summary {argv[1]}: not valid JSON: {e}") from None
        try:
            res = check(spec, summary)
        except SummaryError as e:
            raise SummaryError(f"{argv[1]}: {e}") from None
    except (SpecError, SummaryError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(report(res))
    return res.exit_code


if __name__ == "__main__":
    sys.exit(main())
