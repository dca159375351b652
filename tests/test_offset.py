"""The Monte Carlo offset bench (axeron/comparator/offset.py).

ngspice runs (tt_27, schematic; at most 2 at once; one fixture): two processes of the same
seed give the same offset and a second seed another; decisions re-run in one process at
the same input do not redraw the mismatch; the bisection on the half-width M1 fault (a
large offset, mismatch off) widens its bracket and lands within 0.1 mV (bracket width) of a
threshold confirmed by two direct decisions at offset -+0.2 mV in another process; the widening limit and an early
read (before the latch resolves) are reported, not taken as a result; the slow ramp
agrees with the bisection. Pure-function tests: statistics on a planted list, the
decision and agreement limits with cases just past them, the trace check, decks, nokit,
and run_mc's reduction with planted samples.

Tests use 2 cycles per decision (cycle 2 is the first steady one): cycles 2, 3 and 5 gave
identical offsets on two samples; run_mc's default is 3."""
import json
import math
import re
from pathlib import Path

import pytest

from axeron import kit
from axeron.comparator import offset as O
from axeron.comparator.bench import BenchConf
from axeron.comparator.generator import CELL, write_netlist
from axeron.corners import corner
from axeron.spice import run_many

TT = corner("tt_27")
CONF = BenchConf()
FAST = O.OffsetConf(cycles=2)                          # full resolution 0.1 mV
COARSE = O.OffsetConf(cycles=2, resolution_mv=5.0)     # the second seed: only "differs" is asked
HALF = O.OffsetConf(cycles=2, bracket_mv=10.0)         # the fault's offset (~30 mV) lies outside +-10 mV
HALF_NOWIDEN = O.OffsetConf(cycles=2, bracket_mv=5.0, widen_max=1)   # +-5, one widening: 10 mV
EARLY = O.OffsetConf(cycles=2, read_before_fall_ns=CONF.period_ns / 2 - 0.2)  # 0.2 ns after CLK rises
SEED_A, SEED_B = O.sample_seed(1, 0), O.sample_seed(1, 1)
D = 0.2          # mV: the direct decisions at offset -+ D
RAMP_WIN, RAMP_STEP = 0.3, 0.1


# ------------------------------------------------------------------ pure functions
def test_offset_stats_on_a_planted_list():
    xs = [1.0, -3.0, 2.0, 0.5]
    st = O.offset_stats(xs)
    assert st["offset_mean_mv"] == pytest.approx(0.125)
    # sample sigma (ddof=1): sum of squared deviations 14.1875 over 3
    assert st["offset_sigma_mv"] == pytest.approx(math.sqrt(14.1875 / 3))
    assert st["offset_sigma_mv"] != pytest.approx(math.sqrt(14.1875 / 4))  # not the population sigma
    assert st["offset_worst_mv"] == 3.0                   # largest |x|, the worst is negative
    assert st["offset_worst_signed_mv"] == -3.0
    assert st["offset_worst_index"] == 1
    with pytest.raises(ValueError):
        O.offset_stats([1.0, float("nan"), 2.0])          # a failed sample is never averaged


def test_decision_needs_half_vdd():
    assert O.decision(0.9, 1.8) == 1
    assert O.decision(-0.9, 1.8) == -1
    assert O.decision(0.899, 1.8) == 0                    # just short of VDD/2: unresolved
    assert O.decision(-0.899, 1.8) == 0
    assert O.decision(float("nan"), 1.8) == 0


def test_ramp_agreement_limit():
    tol = 2 * 0.1 + 0.1
    assert O.ramp_agrees(10.0, 10.0 + tol - 1e-6, 0.1, 0.1)
    assert O.ramp_agrees(10.0, 10.0 - tol + 1e-6, 0.1, 0.1)
    assert not O.ramp_agrees(10.0, 10.0 + tol + 1e-3, 0.1, 0.1)   # just past it
    assert not O.ramp_agrees(10.0, 10.0 - tol - 1e-3, 0.1, 0.1)
    assert not O.ramp_agrees(10.0, float("nan"), 0.1, 0.1)


def test_ramp_offset_reduction():
    xs = [0.0, 0.0, 0.0, 0.1, 0.2, 0.3, 0.4]
    decs = [1.8, -1.8, -1.8, -1.8, 1.8, 1.8, 1.8]          # cycle 1 (from DC) is skipped
    est, changes, unres = O.ramp_offset(xs, decs, 1.8)
    assert est == pytest.approx(0.15) and changes == 1 and unres == 0
    decs_u = [1.8, -1.8, -1.8, -1.8, 0.3, 1.8, 1.8]        # one unresolved cycle: counted, no sign
    est, changes, unres = O.ramp_offset(xs, decs_u, 1.8)
    assert unres == 1 and est == pytest.approx(0.2)
    assert math.isnan(O.ramp_offset(xs, [-1.8] * 7, 1.8)[0])  # no sign change: no offset


def test_check_trace_catches_a_non_monotonic_or_misread_trace():
    def e(n, x, dout, d):
        return {"n": n, "x_mv": x, "dout_v": dout, "dout_prev_v": dout, "ddi_v": 0.0, "d": d}
    good = [e(1, -40, -1.8, -1), e(2, 40, 1.8, 1), e(3, 0, 1.8, 1), e(4, -0.05, -1.8, -1)]
    assert O.check_trace(good, -0.05, 0.0, 1.8) == []
    bad = good + [e(5, 20, -1.8, -1)]                    # above hi but decided -1
    assert O.check_trace(bad, -0.05, 0.0, 1.8)
    misread = [e(1, -40, -0.5, -1), e(2, 40, 1.8, 1)]    # |dout| < VDD/2 taken as a sign
    assert O.check_trace(misread, -40, 40, 1.8)


def test_sample_seed_is_a_function_of_base_and_index():
    assert O.sample_seed(1, 0) == 1 * O.SEED_STRIDE + 1
    seeds = {O.sample_seed(b, i) for b in (1, 2, 3) for i in range(40)}
    assert len(seeds) == 120                              # bases never share a sample seed
    with pytest.raises(ValueError):
        O.sample_seed(1, O.SEED_STRIDE)


def test_decks_seed_section_and_paths(tmp_path):
    net = write_netlist(tmp_path / "net.spice")
    lib = str(kit.spice_lib())
    d = O.bisect_deck(net, CELL, TT, CONF, FAST, 123)
    assert f'.lib "{lib}" tt_mm' in d and ".option seed=123" in d
    assert "alter vinp dc" in d and "alter vinn dc" in d
    assert f'.lib "{lib}" ff_mm' in O.bisect_deck(net, CELL, corner("ff_125"), CONF, FAST, 1)
    assert f'.lib "{lib}" tt\n' in O.bisect_deck(net, CELL, TT, CONF, FAST, None, mismatch=False)
    decks = [d, O.points_deck(net, CELL, TT, CONF, FAST, 123, [0.0, 1.0]),
             O.ramp_deck(net, CELL, TT, CONF, 123, O.ramp_inputs(0.0, 0.3, 0.1))]
    for text in decks:
        for line in text.splitlines():
            if re.search(r'(^|["\s(=])/\w', line) and not line.startswith("*"):
                assert line.startswith((".lib ", ".include ")), line   # no other absolute path
        assert ".option seed=123" in text


def test_unknown_kit_is_nokit(tmp_path, monkeypatch):
    net = write_netlist(tmp_path / "net.spice")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.NoKit, match="^nokit:"):
        O.bisect_deck(net, CELL, TT, CONF, FAST, 1)


def _fake(offsets, statuses=None):
    """Stand-in for offset._sample: planted per-sample results, no ngspice."""
    def fake(netlist, cell, c, folder, conf, seed, oconf, mismatch, tag, progress):
        i = int(tag[1:])
        st = (statuses or {}).get(i, "ok")
        return {"status": st, "offset_mv": offsets[i] if st == "ok" else float("nan"),
                "evals": 12, "widenings": 0, "unsettled": 0, "seed": seed, "runtime_s": 1.0,
                "problems": [] if st == "ok" else [f"planted {st}"]}
    return fake


def test_run_mc_reduction_with_planted_samples(tmp_path, monkeypatch):
    xs = [4.0, -9.0, 1.0, 2.5, -0.5]
    monkeypatch.setattr(O, "_sample", _fake(xs))
    lines = []
    r = O.run_mc("net.spice", CELL, TT, tmp_path / "mc", CONF, samples=5, seed=7, jobs=2,
                 progress=lines.append)
    st = O.offset_stats(xs)
    assert r["offsets_mv"] == xs and r["samples"] == 5 and r["seed"] == 7
    assert r["seeds"] == [O.sample_seed(7, i) for i in range(5)]
    assert r["offset_sigma_mv"] == pytest.approx(st["offset_sigma_mv"])
    assert r["offset_worst_mv"] == 9.0 and r["offset_worst_signed_mv"] == -9.0
    assert r["offset_worst_sample"] == 1 and r["failures"] == []
    assert Path(r["histogram"]).stat().st_size > 5000
    assert json.loads((tmp_path / "mc" / "offset_mc.json").read_text())["offset_worst_mv"] == 9.0
    assert lines and lines[0].startswith("offset MC: 5 samples")


def test_run_mc_reports_a_failed_sample(tmp_path, monkeypatch):
    xs = [4.0, -9.0, 1.0]
    monkeypatch.setattr(O, "_sample", _fake(xs, {1: "unresolved"}))
    r = O.run_mc("net.spice", CELL, TT, tmp_path / "mc", CONF, samples=3, seed=1, jobs=1,
                 progress=lambda s: None)
    assert [f["sample"] for f in r["failures"]] == [1] and r["failures"][0]["status"] == "unresolved"
    # the worst sample failed: no figure may pretend the offset is known
    assert math.isnan(r["offset_worst_mv"]) and math.isnan(r["offset_sigma_mv"])
    assert r["offset_stats_ok_only"]["offset_worst_mv"] == 4.0
    assert "histogram" not in r


# ------------------------------------------------------------------ ngspice runs
def _sample_a(net, top):
    """Seed A: bisection, then in ONE new process the inputs offset -D, +D, -D, then the ramp."""
    b = O.bisect(net, CELL, TT, top / "a1", CONF, SEED_A, FAST)
    pts = None
    if b["status"] == "ok":
        o = b["offset_mv"]
        pts = O.decide_points(net, CELL, TT, top / "a1_points", CONF, SEED_A, [o - D, o + D, o - D], FAST)
    rc = O.ramp_check(net, CELL, TT, top / "a1_ramp", CONF, SEED_A, FAST, RAMP_WIN, RAMP_STEP,
                      bisected=b) if b["status"] == "ok" else None
    return {"bisect": b, "points": pts, "ramp": rc}


def _half(net, top):
    """The half-width M1 fault without mismatch: bisection from +-10 mV, then the two
    direct decisions at offset -D and +D in another process."""
    b = O.bisect(net, CELL, TT, top / "half", CONF, None, HALF, mismatch=False)
    pts = None
    if b["status"] == "ok":
        o = b["offset_mv"]
        pts = O.decide_points(net, CELL, TT, top / "half_pts", CONF, None, [o - D, o + D], HALF,
                              mismatch=False)
    return {"bisect": b, "points": pts}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("offset")
    net = write_netlist(top / "net.spice")
    half = write_netlist(top / "half.spice", fault="half_width_m1")
    jobs = [  # longest first (two workers)
        ("a", _sample_a, net, top),
        ("half", _half, half, top),
        ("a2", O.bisect, net, CELL, TT, top / "a2", CONF, SEED_A, FAST),
        ("b", O.bisect, net, CELL, TT, top / "b", CONF, SEED_B, COARSE),
        ("nowiden", O.bisect, half, CELL, TT, top / "nowiden", CONF, None, HALF_NOWIDEN, False),
        ("early", O.bisect, net, CELL, TT, top / "early", CONF, SEED_A, EARLY),
    ]
    return run_many(jobs, workers=2, progress=lambda s: None)


def test_same_seed_same_offset_in_two_processes(runs):
    a1, a2 = runs["a"]["bisect"], runs["a2"]
    assert a1["status"] == a2["status"] == "ok"
    assert a1["hi_mv"] - a1["lo_mv"] <= FAST.resolution_mv + 1e-9
    assert (a1["lo_mv"], a1["hi_mv"]) == (a2["lo_mv"], a2["hi_mv"])
    assert [(e["x_mv"], e["dout_v"], e["ddi_v"]) for e in a1["trace"]] == \
           [(e["x_mv"], e["dout_v"], e["ddi_v"]) for e in a2["trace"]]


def test_two_seeds_differ(runs):
    a, b = runs["a"]["bisect"], runs["b"]
    assert b["status"] == "ok"
    # each offset lies within half its resolution of its own threshold: a difference past
    # the two half-resolutions proves two different thresholds (v7's raw sigma is ~5 mV)
    assert abs(a["offset_mv"] - b["offset_mv"]) > (FAST.resolution_mv + COARSE.resolution_mv) / 2


def test_rerun_in_one_process_does_not_redraw_the_mismatch(runs):
    """Another process, same seed: -D and +D around the bisected offset decide -1 and +1,
    and the same input twice in that process gives the same waveform values."""
    p = runs["a"]["points"]
    assert [e["d"] for e in p] == [-1, 1, -1]
    assert (p[0]["dout_v"], p[0]["ddi_v"]) == (p[2]["dout_v"], p[2]["ddi_v"])
    assert p[0]["ddi_v"] != p[1]["ddi_v"]                 # the inputs did change between them


def test_bisection_on_a_large_known_offset_with_widening(runs):
    h = runs["half"]
    b = h["bisect"]
    assert b["status"] == "ok", b["problems"]
    assert b["widenings"] >= 1 and abs(b["offset_mv"]) > HALF.bracket_mv  # found outside the bracket
    assert b["hi_mv"] - b["lo_mv"] <= 0.1 + 1e-9
    assert O.check_trace(b["trace"], b["lo_mv"], b["hi_mv"], CONF.vdd) == []
    # the threshold lies within D of the offset: two direct decisions in another process
    lo, hi = h["points"]
    assert lo["d"] == -1 and hi["d"] == 1
    assert lo["x_mv"] == pytest.approx(b["offset_mv"] - D, abs=1e-4)
    assert hi["x_mv"] == pytest.approx(b["offset_mv"] + D, abs=1e-4)


def test_widening_limit_is_reported(runs):
    n = runs["nowiden"]
    assert n["status"] == "no_bracket" and math.isnan(n["offset_mv"])
    assert n["widenings"] == HALF_NOWIDEN.widen_max


def test_unresolved_decision_is_reported_not_a_sign(runs):
    e = runs["early"]
    assert e["status"] == "unresolved" and math.isnan(e["offset_mv"])
    last = e["trace"][-1]
    assert last["d"] == 0 and abs(last["dout_v"]) < CONF.vdd / 2
    assert any(re.search(r"unresolved decision", p) for p in e["problems"])


def test_ramp_cross_check_agrees(runs):
    rc = runs["a"]["ramp"]
    r = rc["ramp"]
    assert r["sign_changes"] == 1 and r["unresolved"] == 0
    assert rc["agree"], (rc["offset_bisect_mv"], rc["offset_ramp_mv"])
    assert abs(rc["diff_mv"]) <= rc["tol_mv"]
    # the same comparison with the bisected value moved just past the tolerance must fail
    moved = rc["offset_ramp_mv"] + rc["tol_mv"] + 0.01
    assert not O.ramp_agrees(moved, rc["offset_ramp_mv"], FAST.resolution_mv, RAMP_STEP)
