"""The ledger of the brief (axeron/ledger.yaml): every part the client asked for, and
whether the flow's summary holds the evidence that it is built.

    entries = load()                       # validated; LedgerError names the entry
    missing = unbuilt(entries, summary, rows_measured)   # [(entry, why)]

An entry's evidence is a dotted key of the summary (written by the flow from a parsed
artifact), optionally with the value it must have; or {rows_in_view: VIEW}, judged from
the spec check. Row entries (kind: row) name a spec row and are judged by the spec check.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

LEDGER = Path(__file__).with_name("ledger.yaml")
KINDS = ("row", "cell", "option", "bench", "analysis", "layout", "view", "fault")
_MISSING = object()


class LedgerError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    id: str
    kind: str
    brief: str
    evidence: object = None      # dotted key (str) or {"rows_in_view": view}
    expect: object = _MISSING
    row: str | None = None


def load(path: Path = LEDGER) -> list:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise LedgerError(f"ledger {path}: no such file") from None
    except yaml.YAMLError as e:
        raise LedgerError(f"ledger {path}: not valid YAML ({str(e).splitlines()[0]})") from None
    if not isinstance(data, dict) or set(data) != {"entries"} or not isinstance(data["entries"], list):
        raise LedgerError(f"ledger {path}: must be a mapping with one key, entries: [...]")
    out, seen = [], set()
    for i, e in enumerate(data["entries"], start=1):
        tag = f"ledger {path}: entry #{i} ({e.get('id') if isinstance(e, dict) else e!r})"
        if not isinstance(e, dict):
            raise LedgerError(f"{tag}: must be a mapping")
        extra = set(e) - {"id", "kind", "brief", "evidence", "expect", "row"}
        if extra:
            raise LedgerError(f"{tag}: unknown key(s) {sorted(extra)}")
        for k in ("id", "kind", "brief"):
            if not isinstance(e.get(k), str) or not e[k].strip():
                raise LedgerError(f"{tag}: missing {k}")
        if e["id"] in seen:
            raise LedgerError(f"{tag}: duplicate id")
        seen.add(e["id"])
        if e["kind"] not in KINDS:
            raise LedgerError(f"{tag}: unknown kind '{e['kind']}' (one of {', '.join(KINDS)})")
        if e["kind"] == "row":
            if not isinstance(e.get("row"), str) or "evidence" in e:
                raise LedgerError(f"{tag}: a row entry names its spec row (row: <id>) and no evidence")
        else:
            ev = e.get("evidence")
            ok = (isinstance(ev, str) and ev.strip()) or (
                isinstance(ev, dict) and set(ev) == {"rows_in_view"} and isinstance(ev["rows_in_view"], str))
            if not ok or "row" in e:
                raise LedgerError(f"{tag}: evidence must be a dotted summary key or {{rows_in_view: VIEW}}")
        out.append(Entry(id=e["id"], kind=e["kind"], brief=" ".join(e["brief"].split()),
                         evidence=e.get("evidence"), expect=e.get("expect", _MISSING), row=e.get("row")))
    return out


def lookup(summary: dict, key: str):
    """summary['a']['b']... for key 'a.b...'; _MISSING when any step is absent. A list step
    is indexed by a number or, for a list of mappings, matched by the mapping's 'id'."""
    cur = summary
    for part in key.split("."):
        if isinstance(cur, dict) and part in cur:
            cur = cur[part]
        else:
            return _MISSING
    return cur


def why_unbuilt(entry: Entry, summary: dict, rows_measured: dict) -> str | None:
    """None when the entry is built, else the reason. rows_measured: {view: [row ids
    that the spec row lists in that view but are not measured there at the required
    corners]} (from spec.check)."""
    ev = entry.evidence
    if isinstance(ev, dict):
        view = ev["rows_in_view"]
        lack = rows_measured.get(view, [])
        return f"rows not measured in {view}: {', '.join(lack)}" if lack else None
    v = lookup(summary, ev)
    if v is _MISSING:
        return f"no evidence: summary has no {ev}"
    if entry.expect is not _MISSING:
        return None if v == entry.expect else f"{ev} is {v!r}, needs {entry.expect!r}"
    if v is None or v is False or v == [] or v == {} or v == "":
        return f"{ev} is {v!r}"
    return None


def unbuilt(entries, summary: dict, rows_measured: dict) -> list:
    """[(entry, why)] for every non-row entry whose evidence is absent or wrong."""
    out = []
    for e in entries:
        if e.kind == "row":
            continue
        why = why_unbuilt(e, summary, rows_measured)
        if why:
            out.append((e, why))
    return out
