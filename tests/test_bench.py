"""The short form of the comparator bench at tt and two extreme corners."""
from pathlib import Path

import pytest

from axeron.comparator import bench
from axeron.comparator.generator import CELL, write_netlist
from axeron.corners import corner, corner_set
from axeron.spice import run_many

CONF = bench.BenchConf(cycles=4)  # short form: 3 counted cycles after the first


@pytest.fixture(scope="module")
def short_runs(tmp_path_factory):
    """tt_27 twice (repeatability) plus the short set's extremes, in parallel, one folder each."""
    top = tmp_path_factory.mktemp("bench")
    net = write_netlist(top / "net.spice")
    corners = corner_set("short")
    jobs = [(c.name, bench.run, net, CELL, c, top / c.name, CONF) for c in corners]
    jobs.append(("tt_27_again", bench.run, net, CELL, corner("tt_27"), top / "again", CONF))
    res = run_many(jobs, progress=lambda s: None)
    return top, net, res


def test_short_set_is_typical_plus_two_extremes():
    names = [c.name for c in corner_set("short")]
    assert "tt_27" in names
    ext = [c for c in corner_set("short") if c.section in ("ss", "ff") and c.temp in (-40, 125)]
    assert len(ext) >= 2


def test_short_form_decides_right_at_every_corner(short_runs):
    _, _, res = short_runs
    for name, r in res.items():
        assert r["wrong_decisions"] == 0, name
        assert r["per_cycle"]["sign"] == [1, -1, 1, -1]
        assert 0.05 < r["delay_max_ns"] < 20, name   # decided within the comparison half period
        assert 10 < r["energy_fj"] < 1000, name
        # the pre-amp only partly discharges Di (dynamic bias): VD stays well above VSS
        assert 0.6 < r["vd1_v"] < 1.8 and 0.6 < r["vd2_v"] < 1.8, name


def test_same_inputs_same_figures(short_runs):
    _, _, res = short_runs
    assert res["tt_27"] == res["tt_27_again"]


def test_figures_agree_with_waveform_recomputation(short_runs):
    top, _, res = short_runs
    for name in ("tt_27", "ss_-40", "ff_125"):
        x = bench.recompute(top / name, CONF)
        assert bench.xcheck(res[name], x) == [], name


def test_xcheck_catches_factor_two_and_wrong_edge(short_runs):
    top, _, res = short_runs
    x = bench.recompute(top / "tt_27", CONF)
    doubled = dict(res["tt_27"], energy_fj=2 * res["tt_27"]["energy_fj"])
    assert any("energy_fj" in b for b in bench.xcheck(doubled, x))
    # a delay read from the falling clock edge would be off by half a period
    wrong_edge = dict(res["tt_27"], delay_max_ns=res["tt_27"]["delay_max_ns"] + 20.0)
    assert any("delay_max_ns" in b for b in bench.xcheck(wrong_edge, x))
    just_inside = dict(res["tt_27"], energy_fj=x["energy_fj"] * 1.049)
    assert bench.xcheck(just_inside, x) == []
    just_past = dict(res["tt_27"], energy_fj=x["energy_fj"] * 1.051)
    assert bench.xcheck(just_past, x) != []


def test_swapped_outputs_are_wrong_decisions(short_runs, tmp_path):
    """Planted fault: the output inverters drive the other pin; every decision is wrong."""
    _, net, _ = short_runs
    header = "+ VDD VSS CLK INP INN OUTP OUTN"
    good = Path(net).read_text()
    text = good.replace("OUTP", "@").replace("OUTN", "OUTP").replace("@", "OUTN")
    text = text.replace("+ VDD VSS CLK INP INN OUTN OUTP", header)
    assert header in text and text != good
    bad = tmp_path / "swapped.spice"
    bad.write_text(text)
    r = bench.run(bad, CELL, corner("tt_27"), tmp_path / "run", CONF)
    assert r["wrong_decisions"] == CONF.cycles
