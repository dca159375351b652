"""The main bench against the independent one (xbench) at tt_27 on the schematic netlist:
the cross-check passes on the unmodified bench, and each fault planted in the main bench
makes compare() report a disagreement."""
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from axeron.comparator import bench, xbench
from axeron.comparator.generator import CELL, write_netlist
from axeron.corners import corner
from axeron.spice import parse_log

TT = "tt_27"
CONF = bench.BenchConf(cycles=4)
VOS_MV = 0.9   # with vin 1 mV: +1.9 mV and -0.1 mV at the input
CONF_VOS = bench.BenchConf(cycles=4, vos_mv=VOS_MV)
JOBS = 3       # at most 3 ngspice runs at once


def _main(plant, net, folder, conf):
    """bench.run with a fault planted in the deck. Runs in a worker process of its own
    pool, so a plant cannot reach another run; restored afterwards all the same."""
    saved = bench.CLK_EDGE, bench._applied_signs
    try:
        if plant == "clk_fall":
            bench.CLK_EDGE = "FALL"
        elif plant == "swapped_sign":   # the deck applies the other sign; the reduction keeps _signs
            bench._applied_signs = lambda n: [-s for s in bench._signs(n)]
        elif plant is not None:
            raise ValueError(plant)
        return bench.run(net, CELL, corner(TT), folder, conf)
    finally:
        bench.CLK_EDGE, bench._applied_signs = saved


def _x(net, folder, conf, sign):
    return xbench.run_sign(net, CELL, corner(TT), folder, conf, sign)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("xbench")
    net = write_netlist(top / "net.spice")
    jobs = {
        "main": (_main, None, net, top / "main", CONF),
        "x_pos": (_x, net, top / "x_pos", CONF, 1),
        "x_neg": (_x, net, top / "x_neg", CONF, -1),
        "main_vos": (_main, None, net, top / "main_vos", CONF_VOS),
        "x_vos_pos": (_x, net, top / "x_vos_pos", CONF_VOS, 1),
        "x_vos_neg": (_x, net, top / "x_vos_neg", CONF_VOS, -1),
        "main_clk_fall": (_main, "clk_fall", net, top / "main_clk_fall", CONF),
        "main_swapped_sign": (_main, "swapped_sign", net, top / "main_swapped_sign", CONF),
    }
    with ProcessPoolExecutor(max_workers=JOBS, mp_context=multiprocessing.get_context("fork")) as ex:
        futs = {k: ex.submit(fn, *args) for k, (fn, *args) in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    res["x"] = xbench.combine(res["x_pos"], res["x_neg"])
    res["x_vos"] = xbench.combine(res["x_vos_pos"], res["x_vos_neg"])
    return top, net, res


def _replay(monkeypatch, folder: Path):
    """bench.run_deck stand-in for a fault planted in the reduction (the deck is the same):
    the values of the finished run in `folder`, after checking that the deck text is the
    very one that ran there. Saves an ngspice run; the repeatability test of test_bench.py
    shows that the same deck gives the same figures."""
    def replay(text, f, name="bench", expect=()):
        assert Path(f) == folder
        assert (folder / f"{name}.cir").read_text() == text, "planted deck differs from the run replayed"
        values = parse_log((folder / f"{name}.log").read_text())
        assert all(k in values for k in expect)
        return values
    monkeypatch.setattr(bench, "run_deck", replay)


def test_cross_check_passes_on_the_unmodified_bench(runs):
    _, _, res = runs
    assert xbench.compare(res["main"], res["x"]) == []
    assert xbench.compare(res["main_vos"], res["x_vos"]) == []
    assert res["main"]["wrong_decisions"] == 0
    x = res["x"]
    assert x["dec_pos_v"] > CONF.vdd / 2 and x["dec_neg_v"] < -CONF.vdd / 2
    assert 0.05 < x["delay_max_ns"] < 20 and x["e_clk_fj"] > 1.0
    assert x["energy_fj"] == pytest.approx(x["e_vdd_fj"] + x["e_clk_fj"])


def test_replay_gives_the_run_it_replays(runs, monkeypatch):
    top, net, res = runs
    _replay(monkeypatch, top / "main")
    assert bench.run(net, CELL, corner(TT), top / "main", CONF) == res["main"]
    with pytest.raises(AssertionError):   # another deck is refused
        bench.run(net, CELL, corner(TT), top / "main", CONF_VOS)


def test_planted_energy_factor_two_is_caught(runs, monkeypatch):
    top, net, res = runs
    _replay(monkeypatch, top / "main")
    real = bench.run

    def doubled(*args, **kw):
        r = real(*args, **kw)
        return dict(r, energy_fj=2 * r["energy_fj"])
    monkeypatch.setattr(bench, "run", doubled)
    r = bench.run(net, CELL, corner(TT), top / "main", CONF)
    bad = xbench.compare(r, res["x"])
    assert [b.split(":")[0] for b in bad] == ["energy_fj"], bad


def test_planted_wrong_clock_edge_is_caught(runs):
    top, _, res = runs
    assert "FALL=2" in (top / "main_clk_fall" / "tran.cir").read_text()
    bad = xbench.compare(res["main_clk_fall"], res["x"])
    assert any(b.startswith("delay_max_ns") for b in bad), bad


def test_planted_swapped_input_sign_is_caught(runs):
    top, _, res = runs
    r = res["main_swapped_sign"]
    # the deck applied the other sign, the reduction kept the intended one
    assert r["per_cycle"]["sign"] == [1, -1, 1, -1]
    vinp = [l for l in (top / "main_swapped_sign" / "tran.cir").read_text().splitlines() if l.startswith("VINP")]
    assert vinp[0].startswith("VINP inp 0 PWL(0.0000n 0.8995000")
    bad = xbench.compare(r, res["x"])
    assert {b.split(":")[0] for b in bad} >= {"dec_pos_v", "dec_neg_v"}, bad


def test_planted_min_for_max_is_caught_with_an_offset(runs, monkeypatch):
    """DELAY_REDUCE = min instead of max. At zero offset the steady-state cycles have equal
    delays (+vin and -vin alike, the circuit being symmetric), so min and max only differ
    with an offset: both benches get vos_mv = 0.9 (inputs +1.9 mV and -0.1 mV), which
    makes the two signs' delays differ by well over 10 %."""
    top, net, res = runs
    x, xv = res["x"], res["x_vos"]
    assert abs(x["delay_pos_ns"] - x["delay_neg_ns"]) < 0.01 * x["delay_max_ns"]
    assert abs(xv["delay_pos_ns"] - xv["delay_neg_ns"]) > 0.15 * xv["delay_max_ns"]
    _replay(monkeypatch, top / "main_vos")
    monkeypatch.setattr(bench, "DELAY_REDUCE", min)
    r = bench.run(net, CELL, corner(TT), top / "main_vos", CONF_VOS)
    bad = xbench.compare(r, xv)
    assert [b.split(":")[0] for b in bad] == ["delay_max_ns"], bad
    # the same plant at zero offset goes unseen: why the offset is needed
    _replay(monkeypatch, top / "main")
    assert xbench.compare(bench.run(net, CELL, corner(TT), top / "main", CONF), x) == []


def test_compare_at_its_limits():
    ref = {"energy_fj": 100.0, "delay_max_ns": 1.0, "dec_pos_v": 1.8, "dec_neg_v": -1.8}
    assert xbench.compare(dict(ref), ref) == []
    assert xbench.compare(dict(ref, energy_fj=109.9), ref) == []
    assert [b.split(":")[0] for b in xbench.compare(dict(ref, energy_fj=110.1), ref)] == ["energy_fj"]
    assert xbench.compare(dict(ref, delay_max_ns=0.901), ref) == []
    assert [b.split(":")[0] for b in xbench.compare(dict(ref, delay_max_ns=0.899), ref)] == ["delay_max_ns"]
    assert xbench.compare(dict(ref, dec_pos_v=0.01), ref) == []          # same sign, any size
    assert [b.split(":")[0] for b in xbench.compare(dict(ref, dec_pos_v=-0.01), ref)] == ["dec_pos_v"]
    assert [b.split(":")[0] for b in xbench.compare(dict(ref, dec_neg_v=0.0), ref)] == ["dec_neg_v"]
    assert [b.split(":")[0] for b in xbench.compare(dict(ref, delay_max_ns=float("nan")), ref)] == ["delay_max_ns"]
