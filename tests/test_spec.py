"""The comparator's spec (axeron/comparator/spec.yaml), the checker (axeron/spec.py), the
corner table and the kit lookup. No simulator or layout tool is needed: the summaries are
built here, as the flow would write them."""
import copy
import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from axeron import corners, kit, ledger
from axeron import spec as S

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "axeron" / "comparator" / "spec.yaml"
BRIEF = REPO / "tests" / "fixtures" / "brief.md"
CASES = REPO / "tests" / "cases" / "spec"
GOOD_CORNERS = ("tt_27", "ss_-40", "ff_125")


@pytest.fixture(scope="module")
def spec():
    return S.load(SPEC)


def at_release(spec, n):
    return dataclasses.replace(spec, release=n)


def inside(row):
    """A value comfortably inside the row's limit (or any value for a row without one)."""
    if row.max is not None:
        return 0.5 * row.max
    if row.min is not None:
        return 1.5 * row.min
    return 1.0


def entry(row, corner, view, value, **kw):
    e = {"row": row.id, "figure": row.figure, "corner": corner, "view": view,
         "value": value, "unit": row.unit}
    if row.monte_carlo:
        e.update(samples=40, seed=1)
    e.update(kw)
    return e


def put(summary, key, value):
    cur = summary
    parts = key.split(".")
    for k in parts[:-1]:
        cur = cur.setdefault(k, {})
    cur[parts[-1]] = value


def full_summary(spec, kinds=("binding", "stretch")):
    """Every row of the given kinds measured inside its limit in every view at tt_27 and
    two extremes (one ss, one ff), clean gates, and the evidence of every part of the
    ledger: the summary of a finished block."""
    figs = []
    for row in spec.rows:
        if row.kind not in kinds:
            continue
        for view in row.views:
            for c in ([None] if row.typical is None else GOOD_CORNERS):
                figs.append(entry(row, c, view, inside(row)))
    s = {"cell": spec.cell, "figures": figs,
         "drc": {"errors": 0, "deck": "drc(full)"},
         "lvs": {"match": True, "unique": True, "property_errors": 0, "pins_equal": True,
                 "reasons": []},
         "wrong_decisions": {f"{c}/{v}": 0 for c in GOOD_CORNERS for v in ("schematic", "extracted")},
         "netlists": {v: {"ports": ["VDD"], "ideal_elements": 0, "offending": []}
                      for v in ("schematic", "extracted")}}
    for e in ledger.load():
        if e.kind != "row" and isinstance(e.evidence, str) and ledger.lookup(s, e.evidence) is ledger._MISSING:
            if e.evidence == "hand.energy_formula_err":
                put(s, e.evidence, {"tt_27/schematic": -0.05, "tt_27/extracted": -0.11})
            elif e.evidence == "xcheck":
                put(s, "xcheck", {"tt_27/schematic": {"agree": True, "disagreements": []}})
            elif e.evidence.startswith("faults."):
                put(s, e.evidence.rsplit(".", 1)[0], {"caught": True, "by": "test", "detail": ""})
            else:
                put(s, e.evidence, e.expect if e.expect is not ledger._MISSING else {"checked": True})
    return s


def set_value(summary, row_id, value, corner="tt_27", view="schematic"):
    s = copy.deepcopy(summary)
    hits = [f for f in s["figures"] if f["row"] == row_id and f["corner"] == corner and f["view"] == view]
    assert len(hits) == 1
    hits[0]["value"] = value
    return s


def drop(summary, row_id, keep=lambda f: False):
    s = copy.deepcopy(summary)
    s["figures"] = [f for f in s["figures"] if f["row"] != row_id or keep(f)]
    return s


# ------------------------------------------------------------------ the base case


def test_full_summary_passes_at_release_1(spec):
    res = S.check(at_release(spec, 1), full_summary(spec))
    assert res.not_yet_met == []
    assert res.gate_failures == []
    assert res.exit_code == 0
    assert all(l.status == "pass" for l in res.lines if l.kind == "binding")
    assert all(g.status == "pass" for g in res.gates)


# ------------------------------------------------------------------ rows: each side, just past / just inside


@pytest.mark.parametrize("row_id,value,ok", [
    ("energy", 300.1, False), ("energy", 299.9, True), ("energy", 300.0, True),   # max row (inclusive; revised 150 -> 300)
    ("delay", 2.001, False), ("delay", 1.999, True),
    ("noise", 1.01, False), ("residual_offset", 1.01, False), ("residual_offset", 0.99, True),
    ("trim_range", 19.9, False), ("trim_range", 20.1, True), ("trim_range", 20.0, True),  # min row (revised 30 -> 20)
    ("energy", float("nan"), False),                                              # a failed measurement
])
def test_row_limit_edges_release_1(spec, row_id, value, ok):
    for corner in GOOD_CORNERS:
        for view in ("schematic", "extracted"):
            res = S.check(at_release(spec, 1), set_value(full_summary(spec), row_id, value, corner, view))
            assert (res.exit_code == 0) is ok, (corner, view, res.reasons)
            assert (row_id in res.not_yet_met) is (not ok)
            line = [l for l in res.lines if l.row == row_id and l.corner == corner and l.view == view]
            assert [l.status for l in line] == (["pass"] if ok else ["FAIL"])
            if spec.row(row_id).held and not ok:   # the ratchet: a held row's miss fails like a gate
                assert len(res.gate_failures) == 1 and f"held row '{row_id}' missed" in res.gate_failures[0]
            else:
                assert res.gate_failures == []   # a row miss is not a gate failure


@pytest.mark.parametrize("value,ok", [(800.1, False), (799.9, True)])
def test_area_edges_release_1(spec, value, ok):
    s = full_summary(spec)
    [f] = [f for f in s["figures"] if f["row"] == "area"]
    assert f["corner"] is None and f["view"] == "layout"
    f["value"] = value
    res = S.check(at_release(spec, 1), s)
    assert (res.exit_code == 0) is ok
    assert ("area" in res.not_yet_met) is (not ok)


def test_release_0_lists_misses_and_unmeasured_but_exits_0(spec):
    # (residual_offset: an unheld row; a held row's miss fails at release 0, see below)
    s = drop(set_value(full_summary(spec), "residual_offset", 1.01), "noise")
    res = S.check(at_release(spec, 0), s)
    assert res.not_yet_met == ["noise", "residual_offset"]
    assert "not measured in schematic" in res.reasons["noise"]
    assert "FAIL at tt_27/schematic" in res.reasons["residual_offset"]
    assert res.exit_code == 0
    res1 = S.check(at_release(spec, 1), s)
    assert res1.not_yet_met == ["noise", "residual_offset"]
    assert res1.exit_code == 1


def test_row_measured_at_tt_only_is_not_yet_met(spec):
    s = drop(full_summary(spec), "delay", keep=lambda f: f["corner"] == "tt_27")
    res = S.check(at_release(spec, 1), s)
    assert res.not_yet_met == ["delay"]
    assert "0 of 2 extreme corners" in res.reasons["delay"]
    assert res.exit_code == 1
    assert S.check(at_release(spec, 0), s).exit_code == 0


@pytest.mark.parametrize("extra,met", [
    (("ss_-40", "ss_125"), False),   # two extremes, but no FF
    (("ss_27", "ff_27"), False),     # SS and FF, but not at a temperature extreme
    (("tt_-40", "tt_125"), False),   # temperature extremes at TT only
    (("ss_125", "ff_-40"), True),
    (("ss_-40", "ff_125"), True),
])
def test_corner_requirement(spec, extra, met):
    s = drop(full_summary(spec), "energy")
    row = spec.row("energy")
    for view in row.views:
        for c in ("tt_27",) + extra:
            s["figures"].append(entry(row, c, view, 100.0))
    res = S.check(at_release(spec, 1), s)
    assert ("energy" in res.not_yet_met) is (not met), res.reasons
    assert (res.exit_code == 0) is met


def test_typical_corner_required(spec):
    s = drop(full_summary(spec), "energy", keep=lambda f: f["corner"] != "tt_27")
    res = S.check(at_release(spec, 1), s)
    assert res.not_yet_met == ["energy"]
    assert "typical tt_27 missing" in res.reasons["energy"]


def test_extracted_view_required(spec):
    s = drop(full_summary(spec), "trim_range", keep=lambda f: f["view"] == "schematic")
    res = S.check(at_release(spec, 1), s)
    assert res.not_yet_met == ["trim_range"]
    assert res.reasons["trim_range"] == "not measured in extracted"


@pytest.mark.parametrize("samples,seed,met", [(40, 1, True), (39, 1, False), (8, 1, False), (40, 2, False)])
def test_monte_carlo_row_counts_only_with_the_spec_samples_and_seed(spec, samples, seed, met):
    s = copy.deepcopy(full_summary(spec))
    for f in s["figures"]:
        if f["row"] == "residual_offset" and f["corner"] == "ff_125" and f["view"] == "extracted":
            f.update(samples=samples, seed=seed)
    res = S.check(at_release(spec, 1), s)
    assert ("residual_offset" in res.not_yet_met) is (not met)


def test_monte_carlo_row_needs_samples_and_seed(spec):
    s = copy.deepcopy(full_summary(spec))
    f = next(f for f in s["figures"] if f["row"] == "residual_offset")
    del f["samples"]
    with pytest.raises(S.SummaryError, match="samples and seed are required"):
        S.check(spec, s)


# ------------------------------------------------------------------ stretch rows gate nothing


def test_stretch_rows_never_gate(spec):
    stretch = [r for r in spec.rows if r.kind == "stretch"]
    assert len(stretch) == 4
    base = full_summary(spec, kinds=("binding",))
    res = S.check(at_release(spec, 1), base, ledger=[])           # the table alone: not measured at all
    assert res.exit_code == 0 and res.not_yet_met == []
    assert [rid for rid, _ in res.stretch_unmeasured] == [r.id for r in stretch]
    for r in stretch:
        assert {l.status for l in res.lines if l.row == r.id} == {"not measured"}
    # the ledger still lists them: "extracted re-simulation of every row" is not built
    full = S.check(at_release(spec, 1), base)
    part = [p for p in full.parts if p[0] == "layout.extracted_every_row"]
    assert part and all(r.id in part[0][3] for r in stretch)
    assert full.exit_code == 1 and "pass" not in S.verdict(full)
    s = copy.deepcopy(base)
    for r in stretch:
        s["figures"].append(entry(r, "tt_27", "schematic", 1e9))   # wild value, tt only
    res = S.check(at_release(spec, 1), s, ledger=[])
    assert res.exit_code == 0 and res.not_yet_met == []
    for r in stretch:
        assert [l.status for l in res.lines if l.row == r.id and l.corner == "tt_27"] == ["measured"]


def test_stretch_row_with_a_limit_misses_without_gating(spec):
    raw = yaml.safe_load(SPEC.read_text())
    row = next(r for r in raw["rows"] if r["id"] == "kickback")
    row["max"] = 5.0
    sp = at_release(S.from_dict(raw, "kickback-with-limit"), 1)
    s = full_summary(sp)
    s = set_value(s, "kickback", 5.1)
    res = S.check(sp, s)
    assert res.exit_code == 0 and "kickback" not in res.not_yet_met
    assert [l.status for l in res.lines if l.row == "kickback" and l.corner == "tt_27"
            and l.view == "schematic"] == ["miss (stretch)"]
    # the same value on a binding row fails: the difference is the kind alone
    row["kind"], row["brief"]["value"] = "binding", 5.0
    sp2 = at_release(S.from_dict(raw, "kickback-binding"), 1)
    s2 = full_summary(sp2)
    s2["figures"] = [f for f in s2["figures"] if not (f["row"] == "kickback" and f["corner"] == "tt_27"
                                                      and f["view"] == "schematic")]
    s2["figures"].append(entry(sp2.row("kickback"), "tt_27", "schematic", 5.1))
    assert S.check(sp2, s2).exit_code == 1


# ------------------------------------------------------------------ gates


@pytest.mark.parametrize("release", [0, 1])
@pytest.mark.parametrize("drc,ok", [({"errors": 1, "deck": "drc(full)"}, False),
                                    ({"errors": 0, "deck": "drc(full)"}, True),
                                    ({"errors": 0, "deck": "drc(fast)"}, False)])
def test_drc_gate(spec, release, drc, ok):
    s = dict(full_summary(spec), drc=drc)
    res = S.check(at_release(spec, release), s)
    assert (res.exit_code == 0) is ok
    assert bool(res.gate_failures) is (not ok)
    assert [g.status for g in res.gates if g.gate == "drc"] == (["pass"] if ok else ["FAIL"])


LVS_OK = {"match": True, "unique": True, "property_errors": 0, "pins_equal": True, "reasons": []}


@pytest.mark.parametrize("release", [0, 1])
@pytest.mark.parametrize("change,ok", [
    ({}, True),
    ({"match": False, "reasons": ["netlists do not match"]}, False),   # mismatch
    ({"match": False}, False),
    ({"property_errors": 1}, False),                                    # a device size differs
    ({"unique": False}, False),
    ({"pins_equal": False}, False),
    ({"reasons": ["black box: axeron_dbcomp_trim"]}, False),
])
def test_lvs_gate(spec, release, change, ok):
    s = dict(full_summary(spec), lvs=dict(LVS_OK, **change))
    res = S.check(at_release(spec, release), s)
    assert (res.exit_code == 0) is ok
    assert [g.status for g in res.gates if g.gate == "lvs"] == (["pass"] if ok else ["FAIL"])
    assert any(x.startswith("lvs:") for x in res.gate_failures) is (not ok)


@pytest.mark.parametrize("release", [0, 1])
@pytest.mark.parametrize("count,ok", [(1, False), (0, True)])
def test_wrong_decisions_gate(spec, release, count, ok):
    s = full_summary(spec)
    s["wrong_decisions"]["ff_125/extracted"] = count
    res = S.check(at_release(spec, release), s)
    assert (res.exit_code == 0) is ok
    assert any("ff_125/extracted" in x for x in res.gate_failures) is (not ok)


@pytest.mark.parametrize("gate", ["drc", "lvs", "wrong_decisions"])
def test_gate_not_run_is_not_yet_met(spec, gate):
    s = full_summary(spec)
    del s[gate]
    assert S.check(at_release(spec, 0), s).not_yet_met == [gate]
    assert S.check(at_release(spec, 0), s).exit_code == 0
    assert S.check(at_release(spec, 1), s).exit_code == 1


# ------------------------------------------------------------------ summary errors


@pytest.mark.parametrize("mutate,msg", [
    (lambda s: s["figures"][0].update(unit="pJ"), "unit 'pJ' is not the row's unit"),
    (lambda s: s["figures"][0].update(corner="xx_27"), "unknown corner 'xx_27'"),
    (lambda s: s["figures"][0].update(corner="tt_99"), "temperature 99"),
    (lambda s: s["figures"][0].update(figure="energy_pj"), "figure 'energy_pj' is no spec row's figure"),
    (lambda s: s["figures"][0].update(row="energy"), "row 'energy' is not the row of figure 'noise_mv'"),
    (lambda s: s.update(info=[{"figure": "energy_fj", "value": 1.0, "unit": "fJ"}]), "belongs in figures"),
    (lambda s: s.update(info=[{"name": "e_clk_fj", "value": 1.0, "unit": "fJ"}]), "info[0]: must have"),
    (lambda s: s["figures"][0].update(view="layout"), "view 'layout'"),
    (lambda s: s["figures"][0].update(value="89.7"), "value must be a number"),
    (lambda s: s["figures"].append(dict(s["figures"][0])), "duplicate entry"),
    (lambda s: s.update(area_um2=412.0), "unknown key"),
    (lambda s: s.update(cell="other"), "not the spec's cell"),
    (lambda s: next(f for f in s["figures"] if f["row"] == "area").update(corner="tt_27"), "no corner"),
    (lambda s: s["wrong_decisions"].update({"tt_27": 0}), "<corner>/<view>"),
    (lambda s: s["lvs"].pop("pins_equal"), "lvs keys"),
])
def test_malformed_summary_is_refused(spec, mutate, msg):
    s = copy.deepcopy(full_summary(spec))
    s["figures"].sort(key=lambda f: f["row"] != "noise")   # figures[0] is a noise entry
    mutate(s)
    with pytest.raises(S.SummaryError) as e:
        S.check(spec, s)
    assert msg in str(e.value)


def test_row_key_is_optional_and_info_is_printed_only(spec, tmp_path, capsys):
    s = full_summary(spec)
    for f in s["figures"]:
        del f["row"]
    s["info"] = [{"figure": "peer_energy_fj", "value": 1e6, "unit": "fJ", "corner": "tt_27",
                  "view": "schematic", "note": "double-tail peer"}]
    res = S.check(at_release(spec, 1), s)
    assert res.ok and res.not_yet_met == []
    assert run_cli(SPEC, s, tmp_path) == 0
    out = capsys.readouterr().out
    assert "peer_energy_fj" in out and "1000000 fJ" in out and "double-tail peer" in out


def test_unit_spellings_are_alike_but_not_converted(spec):
    s = full_summary(spec)
    next(f for f in s["figures"] if f["row"] == "area")["unit"] = "um^2"
    assert S.check(at_release(spec, 1), s).exit_code == 0
    next(f for f in s["figures"] if f["row"] == "area")["unit"] = "mm2"
    with pytest.raises(S.SummaryError, match="mm2"):
        S.check(spec, s)


# ------------------------------------------------------------------ malformed spec files


BROKEN = {
    "missing_unit": "row 'energy' (#1): missing unit",
    "both_limits": "row 'energy' (#1): has both min and max",
    "no_limit": "row 'energy' (#1): a binding row needs a limit",
    "unknown_kind": "row 'energy' (#1): unknown kind 'optional'",
    "factor_too_far": "row 'energy' (#1): limit 301 fJ is more than a factor of 2",
    "factor_too_far_low": "row 'energy' (#1): limit 74 fJ is more than a factor of 2",
    "revised_without_reason": "row 'energy' (#1): limit 200 differs from the brief's figure 150",
    "duplicate_id": "row 'energy' (#2): duplicate id",
    "missing_conditions": "row 'energy' (#1): missing conditions",
    "missing_reason": "row 'energy' (#1): missing reason",
    "unknown_corner": "row 'energy' (#1): corners: unknown corner 'xx_27'",
    "too_many_extremes": "row 'energy' (#1): needs 5 extreme corners",
    "layout_with_corner": "row 'area' (#2): a layout figure has no corner",
    "binding_without_brief_figure": "row 'energy' (#1): a binding row needs the brief's figure",
    "misspelt_key": "row 'energy' (#1): unknown key(s) ['maximum']",
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_malformed_spec_raises_clear_error(name):
    path = CASES / f"{name}.yaml"
    with pytest.raises(S.SpecError) as e:
        S.load(path)
    assert f"{name}.yaml" in str(e.value)
    assert BROKEN[name] in str(e.value)


def test_case_files_are_all_covered():
    assert {p.stem for p in CASES.glob("*.yaml")} == set(BROKEN) | {"minimal_ok", "revised_ok"}


def test_base_of_the_broken_cases_loads():
    sp = S.load(CASES / "minimal_ok.yaml")
    assert [r.id for r in sp.rows] == ["energy", "area"]
    rev = S.load(CASES / "revised_ok.yaml")
    assert rev.row("energy").max == 300 and rev.row("energy").brief_value == 150


@pytest.mark.parametrize("limit,ok", [(15.0, True), (14.9, False), (60.0, True), (60.1, False)])
def test_factor_of_two_on_a_min_row(limit, ok):
    raw = yaml.safe_load(SPEC.read_text())
    row = next(r for r in raw["rows"] if r["id"] == "trim_range")
    row["min"], row["revision"] = limit, {"reason": "hand analysis"}
    if ok:
        assert S.from_dict(raw, "x").row("trim_range").min == limit
    else:
        with pytest.raises(S.SpecError, match="row 'trim_range' .* more than a factor of 2"):
            S.from_dict(raw, "x")


def test_min_row_checks_the_min_side(spec):
    raw = yaml.safe_load(SPEC.read_text())
    row = next(r for r in raw["rows"] if r["id"] == "trim_range")
    assert "max" not in row and row["min"] == 20 and row["brief"]["value"] == 30 and row["revision"]["reason"]
    r = spec.row("trim_range")
    assert r.within(20.0) and not r.within(19.999) and r.within(1e6)
    e = spec.row("energy")
    assert e.max == 300 and e.brief_value == 150 and e.revision["reason"]   # revised once (issue 7)
    assert e.within(300.0) and not e.within(300.001) and e.within(0.0)
    assert not e.within(math.nan) and not r.within(math.nan)


# ------------------------------------------------------------------ the spec holds the brief


def brief_rows(text):
    """{kind: [bullet text]} from the brief's 'Binding rows' and 'Stretch rows' lists."""
    out = {}
    for kind, head in (("binding", "Binding rows"), ("stretch", "Stretch rows")):
        m = re.search(rf"^{head}.*?:\n((?:- .*\n)+)", text, re.M)
        assert m, head
        out[kind] = [l[2:].strip() for l in m.group(1).splitlines()]
    return out


LIMIT_RE = re.compile(r"(≤|≥)\s*±?(\d+(?:\.\d+)?)\s*(\S+)")


def test_spec_holds_every_row_of_the_brief(spec):
    text = BRIEF.read_text()
    rows = brief_rows(text)
    assert len(rows["binding"]) == 6 and len(rows["stretch"]) == 4
    by_text = {r.brief_text: r for r in spec.rows}
    assert len(spec.rows) == len(rows["binding"]) + len(rows["stretch"])
    for kind, bullets in rows.items():
        for b in bullets:
            assert b in by_text, f"brief row not in spec: {b}"
            r = by_text[b]
            assert r.kind == kind
            m = LIMIT_RE.search(b)
            if kind == "stretch":
                assert m is None and r.brief_value is None
                continue
            sign, num, unit = m.groups()
            assert r.side == ("max" if sign == "≤" else "min"), b
            assert r.brief_value == float(num), b
            assert S.canon_unit(r.unit) == S.canon_unit(unit.rstrip(".")), b
            # a limit equals the brief's figure, or differs by a factor of 2 at most with a reason
            assert 0.5 <= r.limit / float(num) <= 2.0
            assert r.limit == float(num) or r.revision["reason"]


def test_spec_rows_are_complete(spec):
    for r in spec.rows:
        assert r.unit and r.conditions and r.reason and r.figure and r.views, r.id
        assert r.kind in ("binding", "stretch")
        if r.kind == "binding":
            assert r.limit is not None
    ids = {r.id: r for r in spec.rows}
    assert ids["area"].views == ("layout",) and ids["area"].typical is None
    assert ids["delay"].conditions["vin_mv"] == 1.0
    assert "VDD/2" in ids["delay"].conditions["measure"]
    assert ids["residual_offset"].monte_carlo
    for r in spec.rows:
        if r.id != "area":
            assert r.views == ("schematic", "extracted") and r.typical == "tt_27" and r.extremes >= 2


def test_spec_figure_keys_are_the_flows(spec):
    keys = {r.id: (r.figure, r.unit) for r in spec.rows}
    assert keys == {
        "noise": ("noise_mv", "mV"), "energy": ("energy_fj", "fJ"), "delay": ("delay_max_ns", "ns"),
        "trim_range": ("trim_range_mv", "mV"), "residual_offset": ("residual_offset_mv", "mV"),
        "area": ("area_um2", "µm²"), "delay_slope": ("delay_slope_ps_dec", "ps/dec"),
        "kickback": ("kickback_mv", "mV"), "neuron_threshold_error": ("neuron_threshold_err_mv", "mV"),
        "spike_rate_linearity": ("spike_rate_linearity", "%")}
    # the transient bench reports the energy and delay figures under these keys
    bench = (REPO / "axeron" / "comparator" / "bench.py").read_text()
    for k in ("energy_fj", "delay_max_ns", "wrong_decisions"):
        assert f'"{k}"' in bench


def test_spec_conditions_are_the_briefs(spec):
    text = BRIEF.read_text()
    m = re.search(r"at VCM (\d+(?:\.\d+)?) V and a (\d+) MHz clock", text)
    assert m
    assert spec.conditions["vcm_v"] == float(m.group(1)) == 0.9
    assert spec.conditions["clock_mhz"] == float(m.group(2)) == 25
    assert spec.conditions["vdd_v"] == float(re.search(r"SKY130 (\d+(?:\.\d+)?) V devices", text).group(1))
    n = int(re.search(r"over a (\d+)-sample fixed-seed Monte Carlo", text).group(1))
    assert spec.conditions["monte_carlo"]["samples"] == n == 40
    assert spec.conditions["monte_carlo"]["seed"] == 1
    assert spec.gates["drc"]["errors_max"] == 0 and spec.gates["drc"]["deck"] == "drc(full)"
    assert spec.gates["lvs"]["unique"] and spec.gates["lvs"]["pins_equal"]
    assert spec.gates["lvs"]["property_errors_max"] == 0
    assert spec.gates["wrong_decisions"]["max"] == 0
    assert spec.gates["wrong_decisions"]["vin_mv"] == spec.row("delay").conditions["vin_mv"]
    assert isinstance(spec.release, int) and spec.release >= 0


def test_spec_agrees_with_the_corner_table(spec):
    t = corners.table()
    assert spec.conditions["vdd_v"] == t["vdd"]
    assert spec.conditions["monte_carlo"] == {k: t["monte_carlo"][k] for k in ("samples", "seed")}
    # the short form's own count is smaller (CI), never the sign-off set's
    assert set(t["monte_carlo"]["samples_by_set"]) <= {spec.conditions["short_corner_set"]}
    # so is its coarser bisection step (measured: 20 ps moves an offset by <= 0.16 mV)
    assert set(t["monte_carlo"].get("tstep_ps_by_set", {})) <= {spec.conditions["short_corner_set"]}
    assert all(10 <= v <= 20 for v in t["monte_carlo"].get("tstep_ps_by_set", {}).values())
    for name in (spec.conditions["corner_set"], spec.conditions["short_corner_set"]):
        names = [c.name for c in corners.corner_set(name)]
        assert "tt_27" in names
        ext = [c for c in names if spec.is_extreme(c)]
        assert len(ext) >= 2 and {corners.corner(c).section for c in ext} == {"ss", "ff"}


# ------------------------------------------------------------------ corner table and kit


def test_corner_table():
    t = corners.table()
    assert t["sections"] == ["tt", "ss", "ff"]
    assert t["temperatures"] == [-40, 27, 125]
    assert {"signoff", "short"} <= set(t["sets"])
    assert len(corners.corner_set("all")) == 9
    c = corners.corner("ss_-40")
    assert (c.section, c.temp, c.vdd) == ("ss", -40.0, 1.8)


@pytest.mark.parametrize("name,msg", [("xx_27", "section 'xx'"), ("tt_99", "temperature 99"),
                                      ("tt", "not <section>_<temp>")])
def test_unknown_corner_is_an_error(name, msg):
    with pytest.raises(corners.CornerError) as e:
        corners.corner(name)
    assert name in str(e.value) and msg in str(e.value)


def test_unknown_corner_set_is_an_error():
    with pytest.raises(corners.CornerError, match="unknown corner set 'nightly'"):
        corners.corner_set("nightly")


def test_unknown_kit_bogus_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk_here"))
    monkeypatch.delenv("PDK", raising=False)
    for fn in (kit.kit, kit.spice_lib, kit.magicrc, kit.netgen_setup):
        with pytest.raises(kit.NoKit) as e:
            fn()
        assert str(e.value).startswith("nokit:") and "sky130A" in str(e.value)


def test_unknown_kit_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    for fn in (kit.kit, kit.spice_lib, kit.magicrc):
        with pytest.raises(kit.NoKit) as e:
            fn()
        assert str(e.value).startswith("nokit:") and "nokit" in str(e.value)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(kit.NoKit) as e:
        kit.kit()
    assert str(e.value).startswith("nokit:") and "sky130A" in str(e.value)


# ------------------------------------------------------------------ the command line


def run_cli(spec_path, summary, tmp_path):
    p = tmp_path / "summary.json"
    p.write_text(json.dumps(summary))
    return S.main([str(spec_path), str(p)])


def not_yet_met_block(out):
    lines = out.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("not yet met:"))
    if lines[i] == "not yet met: none":
        return []
    return [l.split()[0] for l in lines[i + 1:] if l.strip()]


def test_cli_release_0_and_1(spec, tmp_path, capsys):
    s = drop(set_value(full_summary(spec), "residual_offset", 1.01, "ff_125", "extracted"), "kickback")
    s = drop(s, "noise")
    assert run_cli(SPEC, s, tmp_path) == 0          # the committed spec is at release 0
    out = capsys.readouterr().out
    # dropping a row in the extracted view also leaves "extracted re-simulation of every row" unbuilt
    assert not_yet_met_block(out) == ["noise", "residual_offset", "layout.extracted_every_row"]
    row = next(l for l in out.splitlines() if l.startswith("residual_offset") and "ff_125" in l and "extracted" in l)
    assert "1.01 mV" in row and "<= 1 mV" in row and row.split()[-1] == "FAIL"
    assert "brief's figure" in out
    rel1 = tmp_path / "spec_release1.yaml"
    text = SPEC.read_text()
    assert text.count("\nrelease: 0") == 1
    rel1.write_text(text.replace("\nrelease: 0", "\nrelease: 1"))
    assert run_cli(rel1, s, tmp_path) == 1
    assert not_yet_met_block(capsys.readouterr().out) == ["noise", "residual_offset", "layout.extracted_every_row"]
    assert run_cli(rel1, full_summary(spec), tmp_path) == 0
    out = capsys.readouterr().out
    assert out.rstrip().endswith("not yet met: none")


def test_cli_gate_failure_exits_1_at_release_0(spec, tmp_path, capsys):
    s = dict(full_summary(spec), drc={"errors": 1, "deck": "drc(full)"})
    assert run_cli(SPEC, s, tmp_path) == 1
    out = capsys.readouterr().out
    assert "drc: 1 errors > 0" in out and not_yet_met_block(out) == []


def test_cli_errors_name_the_file(spec, tmp_path, capsys):
    s = copy.deepcopy(full_summary(spec))
    s["figures"][0]["unit"] = "pJ"
    assert run_cli(SPEC, s, tmp_path) == 1
    err = capsys.readouterr().err
    assert "summary.json" in err and "pJ" in err
    assert S.main([str(CASES / "missing_unit.yaml"), str(tmp_path / "summary.json")]) == 1
    assert "missing_unit.yaml" in capsys.readouterr().err


def test_cli_as_a_module(spec, tmp_path):
    p = tmp_path / "summary.json"
    p.write_text(json.dumps(drop(full_summary(spec), "area")))
    r = subprocess.run([sys.executable, "-m", "axeron.spec", str(SPEC), str(p)], cwd=REPO,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert not_yet_met_block(r.stdout) == ["area"]


@pytest.mark.parametrize("err,ok", [(0.20, True), (-0.20, True), (0.2001, False), (-0.2001, False),
                                    (1.0, False), (-0.5, False), (float("nan"), False)])
def test_energy_formula_gate_each_side(spec, err, ok):
    """The formula against the pre-amp's supply charge: inside +-tol passes, just past fails
    on either side, and a factor of 2 either way (+100 %, -50 %) fails."""
    assert spec.gates["energy_formula"]["tol"] == 0.20
    s = copy.deepcopy(full_summary(spec))
    s["hand"]["energy_formula_err"]["ff_125/extracted"] = err
    res = S.check(spec, s)
    assert (not any(f.startswith("energy_formula") for f in res.gate_failures)) is ok
    assert [g.status for g in res.gates if g.gate == "energy_formula ff_125/extracted"] == (["pass"] if ok else ["FAIL"])


@pytest.mark.parametrize("value,release,exit_code", [(2.0, 0, 0), (2.001, 0, 1), (1.999, 0, 0), (2.001, 1, 1)])
def test_held_row_miss_fails_before_release_1(spec, value, release, exit_code):
    """The ratchet: delay, area and (v7) energy are held (met once at every required corner
    and view); from then on a measured miss fails even at release 0, just past the limit;
    an unheld row's miss (noise) at release 0 is only listed."""
    assert spec.row("delay").held and spec.row("area").held and not spec.row("noise").held
    res = S.check(at_release(spec, release), set_value(full_summary(spec), "delay", value, "ss_-40", "extracted"))
    assert res.exit_code == exit_code
    assert ("delay" in res.not_yet_met) is (value > 2.0)
    res = S.check(at_release(spec, 0), set_value(full_summary(spec), "noise", 1.01, "ss_-40", "extracted"))
    assert res.exit_code == 0 and "noise" in res.not_yet_met and res.gate_failures == []


@pytest.mark.parametrize("value,exit_code", [(300.01, 1), (300.0, 0), (299.99, 0)])
def test_held_energy_miss_fails_at_release_0(spec, value, exit_code):
    """energy is held (issue 7, v7: met at the revised 300 fJ at every sign-off corner in
    both views): just past the max fails at release 0, at it or under passes."""
    assert spec.row("energy").held
    res = S.check(at_release(spec, 0), set_value(full_summary(spec), "energy", value, "ff_125", "extracted"))
    assert res.exit_code == exit_code
    assert any("held row 'energy' missed" in g for g in res.gate_failures) is (exit_code == 1)


@pytest.mark.parametrize("value,exit_code", [(19.99, 1), (20.0, 0), (20.01, 0)])
def test_held_trim_range_miss_fails_at_release_0(spec, value, exit_code):
    """trim_range is held (issue 7, v6: met in both views at every required corner): a
    range just short of its min fails at release 0, at the limit or past it passes."""
    assert spec.row("trim_range").held
    res = S.check(at_release(spec, 0), set_value(full_summary(spec), "trim_range", value, "ss_-40", "extracted"))
    assert res.exit_code == exit_code
    assert any("held row 'trim_range' missed" in g for g in res.gate_failures) is (exit_code == 1)


def test_only_a_binding_row_can_be_held(spec):
    raw = yaml.safe_load(SPEC.read_text())
    row = next(r for r in raw["rows"] if r["id"] == "kickback")
    row["held"] = True
    with pytest.raises(S.SpecError, match="only a binding row can be held"):
        S.from_dict(raw, "held-stretch")
    row["held"] = "yes"
    with pytest.raises(S.SpecError, match="held must be true or false"):
        S.from_dict(raw, "held-yes")


def test_margins_are_limit_minus_the_worst_corner(spec):
    """The margin of a max row is limit - the largest value, of a min row the smallest
    value - limit; a miss is negative; min for max would pick the wrong corner."""
    s = full_summary(spec)
    s = set_value(s, "energy", 310.0, corner="ff_125", view="extracted")
    s = set_value(s, "energy", 100.0, corner="tt_27", view="extracted")
    s = set_value(s, "trim_range", 22.0, corner="ss_-40", view="extracted")
    res = S.check(spec, s, ledger=[])
    m = {(x.row, x.view): x for x in res.margins}
    e = m[("energy", "extracted")]
    assert (e.worst, e.corner) == (310.0, "ff_125") and e.margin == pytest.approx(-10.0)
    t = m[("trim_range", "extracted")]
    assert t.worst == min(f["value"] for f in s["figures"] if f["row"] == "trim_range" and f["view"] == "extracted")
    assert t.margin == pytest.approx(t.worst - 20.0)
    assert "margins (limit - worst" in S.report(res)
