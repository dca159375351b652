"""The ledger of the brief (axeron/ledger.yaml): every quote is the brief's, every row of the
spec has its entry, and a part is listed until the summary holds its evidence."""
import copy
import dataclasses
import re
from pathlib import Path

import pytest
import yaml

from axeron import ledger
from axeron import spec as S

from test_spec import SPEC, full_summary  # the summary of a finished block

REPO = Path(__file__).resolve().parents[1]
BRIEF = REPO / "tests" / "fixtures" / "brief.md"


@pytest.fixture(scope="module")
def entries():
    return ledger.load()


@pytest.fixture(scope="module")
def spec():
    return S.load(SPEC)


def norm(t):
    return " ".join(t.split())


def test_the_fixture_is_the_briefs_copy():
    shared = REPO.parent / "shared" / "brief.md"
    if shared.is_file():            # beside a clone as laid out for CI and sessions
        assert shared.read_text() == BRIEF.read_text()


def test_every_quote_is_in_the_brief(entries):
    text = norm(BRIEF.read_text())
    for e in entries:
        assert e.brief in text, f"{e.id}: quote not in the brief: {e.brief!r}"


def test_every_spec_row_has_one_row_entry(entries, spec):
    rows = [e.row for e in entries if e.kind == "row"]
    assert sorted(rows) == sorted(r.id for r in spec.rows)
    assert len(rows) == len(set(rows))


def test_ledger_covers_the_parts_of_the_brief(entries):
    kinds = {}
    for e in entries:
        kinds.setdefault(e.kind, []).append(e.id)
    assert len(kinds["cell"]) == 5 and len(kinds["option"]) == 2
    assert {"fault.ctail", "fault.half_width", "fault.short_di", "fault.cut_mim_spacing",
            "fault.mis_sized", "fault.open_net"} <= set(kinds["fault"])
    assert {"view.symbol", "view.lef", "view.verilog_a", "view.datasheet", "view.liberty"} <= set(kinds["view"])
    assert {"layout.common_centroid", "layout.guard_ring", "layout.trim_bank", "layout.neuron",
            "layout.extracted_every_row", "layout.comparator"} <= set(kinds["layout"])
    assert {"analysis.gain", "analysis.energy", "analysis.energy_proof", "analysis.limits"} <= set(kinds["analysis"])
    assert {"bench.noise_sweep", "bench.monte_carlo", "bench.cal_cosim", "bench.dcosim_verilator",
            "bench.icarus_rtl", "bench.trim_range", "bench.neuron"} <= set(kinds["bench"])


def test_evidence_lives_in_sections_the_summary_allows(entries):
    allowed = S._SUMMARY_KEYS
    for e in entries:
        if isinstance(e.evidence, str):
            assert e.evidence.split(".")[0] in allowed, e.id


def test_finished_summary_builds_every_part(entries, spec):
    res = S.check(dataclasses.replace(spec, release=1), full_summary(spec))
    assert res.parts == [] and res.not_yet_met == [] and res.exit_code == 0
    assert S.verdict(res).startswith("result: pass")


@pytest.mark.parametrize("key", ["cells.trim_bank", "views.lef", "faults.open_net", "hand.gain", "xcheck",
                                 "netlists.schematic.ports"])
def test_missing_evidence_lists_that_part_and_never_passes(entries, spec, key):
    s = copy.deepcopy(full_summary(spec))
    parts = key.split(".")
    cur = s
    for k in parts[:-1]:
        cur = cur[k]
    del cur[parts[-1]]
    for rel in (0, 1):
        res = S.check(dataclasses.replace(spec, release=rel), s)
        ids = [p[0] for p in res.parts]
        hit = [e.id for e in entries if isinstance(e.evidence, str) and
               (e.evidence == key or e.evidence.startswith(key + "."))]
        assert ids == hit and hit
        v = S.verdict(res)
        assert "pass" not in v and f"{len(hit)} part" in v
        assert res.exit_code == rel            # release 0: listed, not fatal; from release 1 a miss fails


def test_wrong_value_is_not_evidence(entries, spec):
    s = copy.deepcopy(full_summary(spec))
    s["faults"]["short_di"]["caught"] = False       # a fault run but not caught: the part and the gate
    res = S.check(spec, s)
    assert [p[0] for p in res.parts] == ["fault.short_di"]
    assert any("short_di" in f for f in res.gate_failures)
    s = copy.deepcopy(full_summary(spec))
    s["lvs"]["match"] = False
    res = S.check(spec, s)
    assert "layout.comparator" in [p[0] for p in res.parts]
    s = copy.deepcopy(full_summary(spec))
    s["cells"]["trim_bank"] = None
    assert [p[0] for p in S.check(spec, s).parts] == ["cell.trim_bank"]


def test_report_lists_parts_with_their_quote(spec, capsys):
    s = copy.deepcopy(full_summary(spec))
    del s["views"]["datasheet"]
    text = S.report(S.check(spec, s))
    lines = text.splitlines()
    i = lines.index("not yet met:")
    assert lines[i + 1].startswith("view.datasheet") and '"and a datasheet"' in lines[i + 1]
    assert re.search(r"^result: 1 part of the brief not yet met \(release 0: listed, not fatal\)$", text, re.M)


@pytest.mark.parametrize("mutate,msg", [
    (lambda d: d["entries"].append(dict(d["entries"][-1])), "duplicate id"),
    (lambda d: d["entries"][-1].pop("brief"), "missing brief"),
    (lambda d: d["entries"][-1].update(kind="wish"), "unknown kind"),
    (lambda d: d["entries"][-1].pop("evidence"), "evidence must be"),
    (lambda d: d["entries"][0].update(evidence="x.y"), "row entry"),
    (lambda d: d["entries"][-1].update(colour="red"), "unknown key"),
])
def test_malformed_ledger_is_refused(tmp_path, mutate, msg):
    d = yaml.safe_load(ledger.LEDGER.read_text())
    mutate(d)
    p = tmp_path / "ledger.yaml"
    p.write_text(yaml.safe_dump(d, allow_unicode=True))
    with pytest.raises(ledger.LedgerError, match=msg):
        ledger.load(p)


def test_a_spec_row_without_a_ledger_entry_is_refused(entries, spec):
    short = [e for e in entries if e.row != "kickback"]
    with pytest.raises(S.SummaryError, match="kickback"):
        S.check(spec, full_summary(spec), ledger=short)
