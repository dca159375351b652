"""The two stretch rows (axeron/comparator/stretch.py) at tt_27 on the schematic netlist:
the delay slope against log10(dVin) and its independent check against bench.run at 1 mV,
two planted errors that change the slope and are caught, the kickback at 10 kOhm and
1 kOhm, and each checker at its limits (a case just past each limit fails)."""
import math
import re
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from axeron import kit
from axeron.comparator import bench, stretch
from axeron.comparator.generator import CELL, write_netlist
from axeron.corners import corner
from axeron.spice import parse_log

TT = "tt_27"
CONF = bench.BenchConf(cycles=4)   # bench.run's short form: comparisons 2..4 counted
PLANT_POINTS = (0.1, 1.0, 10.0)    # the planted unit error's sweep, kept short
JOBS = 2                           # at most 2 ngspice runs at once


def _slope(net, folder, points, v_per_mv):
    """delay_slope in a worker process of its own, with the deck's unit knob set
    (1e-3 V per mV is right; 1.0 is the planted error: the values applied in V)."""
    saved = stretch.V_PER_MV
    stretch.V_PER_MV = v_per_mv
    try:
        return stretch.delay_slope(net, CELL, TT, folder, CONF, points_mv=points, progress=lambda s: None)
    finally:
        stretch.V_PER_MV = saved


def _bench(net, folder):
    return bench.run(net, CELL, corner(TT), folder, CONF)


def _kick(net, folder, r):
    return stretch.kickback(net, CELL, TT, folder, CONF, r_source_ohm=r, progress=lambda s: None)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("stretch")
    net = write_netlist(top / "net.spice")
    jobs = {   # the long sweep first, so the other runs fill the second worker
        "slope": (_slope, net, top / "slope", stretch.POINTS_MV, 1e-3),
        "bench": (_bench, net, top / "bench"),
        "kick_10k": (_kick, net, top / "kick_10k", 10e3),
        "kick_1k": (_kick, net, top / "kick_1k", 1e3),
        "slope_in_v": (_slope, net, top / "slope_in_v", PLANT_POINTS, 1.0),
    }
    with ProcessPoolExecutor(max_workers=JOBS, mp_context=multiprocessing.get_context("fork")) as ex:
        futs = {k: ex.submit(fn, *args) for k, (fn, *args) in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    return top, net, res


def _replay(monkeypatch, folder: Path):
    """stretch.run_deck stand-in for a fault planted in the reduction (the deck is the
    same): the values of the finished run in `folder`, after checking that the deck text
    is the very one that ran there."""
    def replay(text, f, name="bench", expect=()):
        assert Path(f) == folder
        assert (folder / f"{name}.cir").read_text() == text, "planted deck differs from the run replayed"
        values = parse_log((folder / f"{name}.log").read_text())
        assert all(k in values for k in expect)
        return values
    monkeypatch.setattr(stretch, "run_deck", replay)


# ------------------------------------------------------------------ delay slope


def test_slope_is_negative_and_the_fit_is_good(runs):
    _, _, res = runs
    r = res["slope"]
    assert stretch.check_slope(r) == []
    assert r["delay_slope_ps_dec"] < -20          # ps per decade: a larger input decides faster
    assert r["r2"] >= stretch.R2_MIN
    assert r["runs"] == 2 * len(stretch.POINTS_MV) and r["wrong_decisions"] == 0
    d = r["delay_ps"]
    assert all(a > b for a, b in zip(d, d[1:]))   # monotonic: every decade is faster
    # the fit's value at 1 mV (the intercept) is near the measured 1 mV point
    assert r["intercept_ps"] == pytest.approx(r["delay_1mv_ns"] * 1e3, rel=0.05)
    # the applied input read back from the circuit is the requested one, both signs
    for p, (a, b) in zip(r["points_mv"], r["dvin_applied_mv"]):
        assert a == pytest.approx(p, rel=1e-3) and b == pytest.approx(-p, rel=1e-3)


def test_sweep_ran_in_one_ngspice_process_with_a_control_loop(runs):
    top, _, res = runs
    deck = (top / "slope" / "slope.cir").read_text()
    assert deck.count("\ntran ") == 0 and deck.count("  tran ") == 1 and "foreach vd " in deck
    log = (top / "slope" / "slope.log").read_text()
    assert log.count("No. of Data Rows") == res["slope"]["runs"]


def test_delay_at_1mv_agrees_with_bench_run(runs):
    _, _, res = runs
    assert stretch.xcheck_delay(res["slope"], res["bench"]) == []
    assert res["bench"]["wrong_decisions"] == 0


def test_planted_unit_error_changes_the_slope_and_is_caught(runs):
    """The deck applies the values in V instead of mV: 0.1, 1, 10 V."""
    top, _, res = runs
    good, bad = res["slope"], res["slope_in_v"]
    assert "foreach vd 0.1 -0.1 1 -1 10 -10" in (top / "slope_in_v" / "slope.cir").read_text()
    assert abs(bad["delay_slope_ps_dec"] - good["delay_slope_ps_dec"]) > 0.3 * abs(good["delay_slope_ps_dec"])
    problems = stretch.check_slope(bad)
    assert any(p.startswith("dvin_applied_mv: 1000 mV applied for +1 mV") for p in problems), problems
    assert [p.split(":")[0] for p in stretch.xcheck_delay(bad, res["bench"])] == ["delay_1mv_worst_ns"]


def test_planted_fit_against_dvin_changes_the_slope_and_is_caught(runs, monkeypatch):
    """The same run reduced with the fit against dVin in mV instead of log10(dVin)."""
    top, net, res = runs
    _replay(monkeypatch, top / "slope")
    same = stretch.delay_slope(net, CELL, TT, top / "slope", CONF, progress=lambda s: None)
    assert same["delay_slope_ps_dec"] == res["slope"]["delay_slope_ps_dec"]   # replay is faithful
    monkeypatch.setattr(stretch, "FIT_X", "linear")
    bad = stretch.delay_slope(net, CELL, TT, top / "slope", CONF, progress=lambda s: None)
    assert bad["delay_ps"] == same["delay_ps"]
    assert abs(bad["delay_slope_ps_dec"] - same["delay_slope_ps_dec"]) > 0.5 * abs(same["delay_slope_ps_dec"])
    kinds = {p.split(":")[0] for p in stretch.check_slope(bad)}
    assert "delay_slope_ps_dec" in kinds, kinds


def test_check_slope_at_its_limits(runs):
    good = runs[2]["slope"]
    ts = good["theil_sen_ps_dec"]
    kinds = lambda r: [p.split(":")[0] for p in stretch.check_slope(r)]
    assert kinds(dict(good, r2=stretch.R2_MIN)) == []
    assert kinds(dict(good, r2=stretch.R2_MIN - 1e-4)) == ["r2"]
    assert kinds(dict(good, r2=float("nan"))) == ["r2"]
    assert kinds(dict(good, delay_slope_ps_dec=ts * 1.249)) == []
    assert kinds(dict(good, delay_slope_ps_dec=ts * 1.251)) == ["delay_slope_ps_dec"]
    assert kinds(dict(good, delay_slope_ps_dec=ts * 0.749)) == ["delay_slope_ps_dec"]
    assert kinds(dict(good, delay_slope_ps_dec=-ts, theil_sen_ps_dec=-ts)) == ["delay_slope_ps_dec"]  # positive
    pts = good["points_mv"]
    ok = [[p * 1.0099, -p * 1.0099] for p in pts]
    off = [[p * 1.0101, -p] for p in pts]
    assert kinds(dict(good, dvin_applied_mv=ok)) == []
    assert set(kinds(dict(good, dvin_applied_mv=off))) == {"dvin_applied_mv"}
    assert kinds(dict(good, wrong_decisions=1)) == ["wrong_decisions"]


def test_xcheck_delay_at_its_limits():
    ref = {"delay_max_ns": 1.0}
    kinds = lambda a: [p.split(":")[0] for p in stretch.xcheck_delay({"delay_1mv_worst_ns": a}, ref)]
    assert kinds(1.099) == [] and kinds(0.901) == []
    assert kinds(1.101) == ["delay_1mv_worst_ns"] and kinds(0.899) == ["delay_1mv_worst_ns"]
    assert kinds(float("nan")) == ["delay_1mv_worst_ns"]
    assert kinds(None) == ["delay_1mv_worst_ns"]


def test_fit_log_recovers_a_known_line():
    pts = [0.1, 1.0, 10.0, 100.0]
    f = stretch.fit_log(pts, [700 - 100 * math.log10(p) for p in pts])
    assert f["slope"] == pytest.approx(-100) and f["intercept"] == pytest.approx(700)
    assert f["r2"] == pytest.approx(1.0)
    assert stretch.theil_sen_ps_dec(pts, [700 - 100 * math.log10(p) for p in pts]) == pytest.approx(-100)
    with pytest.raises(ValueError):
        stretch.fit_log(pts, [1.0, float("nan"), float("nan"), 2.0])


def test_slope_plot_is_written(runs, tmp_path):
    png = stretch.plot_slope(runs[2]["slope"], tmp_path / "slope.png", "tt_27 schematic")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size > 10_000


# ------------------------------------------------------------------ kickback


def test_kickback_is_finite_positive_and_smaller_through_1k(runs):
    _, _, res = runs
    hi, lo = res["kick_10k"], res["kick_1k"]
    for r in (hi, lo):
        assert 0 < r["kickback_mv"] < 100 and math.isfinite(r["kickback_mv"])
        assert 0 < r["kickback_cm_mv"] < 900
        assert abs(r["kd_rest_mv"]) < 0.05 * r["kickback_mv"]      # settled before the window
        # the CM kick comes at the rising edge (M3A joins CS to the empty Ctail) and
        # pulls the inputs down, within a few edge times
        assert r["kickback_cm_edge"] == "rise" and r["kickback_cm_signed_mv"] < 0
        assert 0 < r["kickback_cm_after_edge_ps"] < 1000
    assert lo["kickback_mv"] < hi["kickback_mv"]
    assert lo["kickback_cm_mv"] < hi["kickback_cm_mv"]
    assert stretch.check_kickback(hi, lo) == []


def test_check_kickback_at_its_limits(runs):
    _, _, res = runs
    hi, lo = res["kick_10k"], res["kick_1k"]
    kinds = lambda a, b: [p.split(":")[0] for p in stretch.check_kickback(a, b)]
    # the sense: the same disturbance at both resistances, or more through 1k, fails
    assert kinds(dict(hi, kc_rise_mv=lo["kc_rise_mv"]), lo) == ["kc_rise_mv"]
    assert kinds(dict(hi, kc_rise_mv=lo["kc_rise_mv"] * 1.001), lo) == []
    assert kinds(lo, hi) == ["r_source_ohm"]          # the high and low resistance swapped
    # at most the ratio of the resistances (x slack)
    top = 10 * stretch.R_RATIO_SLACK
    assert kinds(dict(hi, kd_rise_mv=lo["kd_rise_mv"] * top * 0.999), lo) == []
    assert kinds(dict(hi, kd_rise_mv=lo["kd_rise_mv"] * top * 1.001), lo) == ["kd_rise_mv"]
    # meas against the numpy recomputation
    assert kinds(dict(hi, kickback_mv=hi["kickback_np_mv"] * 1.019), lo) == []
    assert kinds(dict(hi, kickback_mv=hi["kickback_np_mv"] * 1.021), lo) == ["kickback_mv at 10000 Ohm"]
    assert kinds(dict(hi, kickback_cm_mv=float("nan")), lo) == ["kickback_cm_mv at 10000 Ohm"]
    assert kinds(hi, dict(lo, kickback_mv=0.0)) == ["kickback_mv at 1000 Ohm"]


def test_kickback_plot_is_written(runs, tmp_path):
    top, _, res = runs
    png = stretch.plot_kickback(top / "kick_10k", res["kick_10k"], tmp_path / "kick.png", "tt_27 schematic", CONF)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size > 10_000


def test_kickback_deck_source_resistance_and_optional_cap(tmp_path):
    net = write_netlist(tmp_path / "net.spice")
    d = stretch.kickback_deck(net, CELL, corner(TT), CONF, 1e3)
    assert "RSP vsp inp 1000" in d and "RSN vsn inn 1000" in d and "CINP" not in d
    d = stretch.kickback_deck(net, CELL, corner(TT), CONF, 10e3, c_in_ff=5)
    assert "RSP vsp inp 10000" in d and "CINP inp 0 5f" in d and "CINN inn 0 5f" in d


# ------------------------------------------------------------------ decks


def test_decks_name_only_the_kit_and_the_netlist_by_absolute_path(tmp_path):
    net = write_netlist(tmp_path / "net.spice")
    for d in (stretch.slope_deck(net, CELL, corner(TT), CONF, stretch.POINTS_MV),
              stretch.kickback_deck(net, CELL, corner(TT), CONF, 10e3)):
        paths = re.findall(r'(?:^|[\s"\'=(])(/[^\s"\')]+)', d, re.M)
        assert paths == [str(kit.spice_lib()), str(net.resolve())]


def test_unknown_kit_is_nokit(tmp_path, monkeypatch):
    net = write_netlist(tmp_path / "net.spice")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.NoKit, match="^nokit:.*nokit"):
        stretch.slope_deck(net, CELL, corner(TT), CONF, stretch.POINTS_MV)
    with pytest.raises(kit.NoKit, match="^nokit:"):
        stretch.kickback_deck(net, CELL, corner(TT), CONF, 10e3)
