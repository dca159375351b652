"""The short form of the comparator bench at tt and two extreme corners; the bench's
conditions, decision rule and plot; batch ngspice's error reports."""
from pathlib import Path

import numpy as np
import pytest

from axeron import spice
from axeron.spec import load as spec_load
from axeron.comparator import bench
from axeron.comparator.generator import CELL, write_netlist
from axeron.corners import corner, corner_set
from axeron.spice import SpiceError, run_deck, run_many

CONF = bench.BenchConf(cycles=4)  # short form: 3 counted cycles after the first

# the spec's `conditions` (axeron/comparator/spec.yaml), as the flow reads them
SPEC_CONDITIONS = {k: v for k, v in spec_load(Path(bench.__file__).with_name("spec.yaml")).conditions.items()
                   if k in bench.SPEC_KEYS}


def _swap_outputs(net: Path, dest: Path) -> Path:
    """Planted fault: the output inverters drive the other pin."""
    header = "+ VDD VSS CLK INP INN OUTP OUTN"
    good = Path(net).read_text()
    text = good.replace("OUTP", "@").replace("OUTN", "OUTP").replace("@", "OUTN")
    text = text.replace("+ VDD VSS CLK INP INN OUTN OUTP", header)
    assert header in text and text != good
    dest.write_text(text)
    return dest


@pytest.fixture(scope="module")
def short_runs(tmp_path_factory):
    """tt_27 twice (repeatability), the short set's extremes and tt_27 with swapped
    outputs, in parallel (at most 3 at once), one folder each."""
    top = tmp_path_factory.mktemp("bench")
    net = write_netlist(top / "net.spice")
    swapped = _swap_outputs(net, top / "swapped.spice")
    corners = corner_set("short")
    jobs = [(c.name, bench.run, net, CELL, c, top / c.name, CONF) for c in corners]
    jobs.append(("tt_27_again", bench.run, net, CELL, corner("tt_27"), top / "again", CONF))
    jobs.append(("tt_27_swapped", bench.run, swapped, CELL, corner("tt_27"), top / "swapped", CONF))
    res = run_many(jobs, workers=3, progress=lambda s: None)
    return top, net, res


def test_short_set_is_typical_plus_two_extremes():
    names = [c.name for c in corner_set("short")]
    assert "tt_27" in names
    ext = [c for c in corner_set("short") if c.section in ("ss", "ff") and c.temp in (-40, 125)]
    assert len(ext) >= 2


def test_short_form_decides_right_at_every_corner(short_runs):
    _, _, res = short_runs
    for name in ("tt_27", "ss_-40", "ff_125", "tt_27_again"):
        r = res[name]
        assert r["wrong_decisions"] == 0, name
        assert r["per_cycle"]["sign"] == [1, -1, 1, -1]
        assert 0.05 < r["delay_max_ns"] < 20, name   # decided within the comparison half period
        assert 10 < r["energy_fj"] < 1000, name
        # the pre-amp only partly discharges Di (dynamic bias): VD stays above VSS (v7,
        # Ctail ~9 x Cp: 0.35-0.62 V schematic; Ctail shorted discharges it to ~0 V)
        assert 0.2 < r["vd1_v"] < 1.8 and 0.2 < r["vd2_v"] < 1.8, name
        assert r["dec_pos_v"] >= CONF.vdd / 2 and r["dec_neg_v"] <= -CONF.vdd / 2, name


def test_energy_counts_the_clock_pin(short_runs):
    _, _, res = short_runs
    for name in ("tt_27", "ss_-40", "ff_125"):
        r = res[name]
        assert r["e_clk_fj"] > 1.0 and r["e_vdd_fj"] > 1.0, name
        assert r["energy_fj"] == pytest.approx(r["e_vdd_fj"] + r["e_clk_fj"], rel=1e-4), name


def test_delay_is_the_steady_state(short_runs):
    """delay_max_ns and delay_mean_ns come from cycles 2..N; cycle 1 (from the DC point)
    is in the per-cycle list but not in the figures."""
    _, _, res = short_runs
    for name in ("tt_27", "ss_-40", "ff_125"):
        r = res[name]
        d = r["per_cycle"]["delay_ns"]
        assert len(d) == CONF.cycles
        assert r["delay_max_ns"] == max(d[1:]), name
        assert r["delay_mean_ns"] == pytest.approx(sum(d[1:]) / (len(d) - 1)), name
    # at tt the first cycle is the slowest: a figure over 1..N would be larger
    d = res["tt_27"]["per_cycle"]["delay_ns"]
    assert d[0] > max(d[1:]) > 0


def test_same_inputs_same_figures(short_runs):
    _, _, res = short_runs
    assert res["tt_27"] == res["tt_27_again"]


def test_figures_agree_with_waveform_recomputation(short_runs):
    top, _, res = short_runs
    for name in ("tt_27", "ss_-40", "ff_125"):
        x = bench.recompute(top / name, CONF)
        assert bench.xcheck(res[name], x) == [], name
        assert x["e_clk_fj"] == pytest.approx(res[name]["e_clk_fj"], rel=0.05), name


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


def test_swapped_outputs_are_wrong_decisions(short_runs):
    """Planted fault: the output inverters drive the other pin; every decision is wrong."""
    _, _, res = short_runs
    r = res["tt_27_swapped"]
    assert r["wrong_decisions"] == CONF.cycles
    assert r["dec_pos_v"] < 0 < r["dec_neg_v"]


def test_plot_zooms_on_one_steady_state_comparison(short_runs, tmp_path):
    top, _, res = short_runs
    w = bench.load_wave(top / "tt_27")
    T = CONF.period_ns * 1e-9
    # the input of cycle 2 (sign -1) is in wave.txt: INP-INN = -vin
    at = np.searchsorted(w["time"], 1.5 * T)
    assert (w["inp"][at] - w["inn"][at]) * 1e3 == pytest.approx(-CONF.vin_mv, rel=1e-3)
    png = bench.plot(top / "tt_27", tmp_path / "wave.png", "axeron_dbcomp schematic tt_27", CONF)
    assert png.is_file() and png.stat().st_size > 10_000
    with open(png, "rb") as f:
        assert f.read(8) == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------- decision rule, conditions

def test_decision_right_at_the_limit_on_each_side():
    vdd = 1.8
    assert bench.decision_right(1, vdd / 2, vdd)            # exactly VDD/2: right
    assert bench.decision_right(-1, -vdd / 2, vdd)
    assert not bench.decision_right(1, vdd / 2 - 1e-9, vdd)  # just under: wrong
    assert not bench.decision_right(-1, -vdd / 2 + 1e-9, vdd)
    assert not bench.decision_right(1, -vdd, vdd)           # wrong sign: wrong
    assert not bench.decision_right(-1, vdd, vdd)


def _line(text, start):
    found = [l for l in text.splitlines() if l.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def _deck(conf):
    ports = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]
    return bench.deck(Path("net.spice"), CELL, corner("tt_27"), conf, ports)


def test_from_spec_reads_the_conditions():
    assert set(SPEC_CONDITIONS) == set(bench.SPEC_KEYS)
    assert bench.BenchConf.from_spec(SPEC_CONDITIONS) == bench.BenchConf()   # the defaults are the spec's
    base = bench.BenchConf.from_spec(SPEC_CONDITIONS, cycles=4)
    assert base == CONF
    d0 = _deck(base)
    assert _line(d0, "VCLK ") == "VCLK clk 0 PULSE(0 1.8 20n 0.1n 0.1n 19.9n 40n)"
    cases = {  # condition, new value, the source line that must carry it
        "vdd_v": (1.7, "VDD ", "VDD vdd 0 1.7"),
        "vcm_v": (0.8, "VINP ", "VINP inp 0 PWL(0.0000n 0.8005000"),
        "clock_mhz": (20, "VCLK ", "VCLK clk 0 PULSE(0 1.8 25n 0.1n 0.1n 24.9n 50n)"),
        "output_load_ff": (3.0, "CLP ", "CLP outp 0 3f"),
        "clock_edge_ps": (50, "VCLK ", "VCLK clk 0 PULSE(0 1.8 20n 0.05n 0.05n 19.95n 40n)"),
        "vin_mv": (0.5, "VINP ", "VINP inp 0 PWL(0.0000n 0.9002500"),
    }
    for key, (value, start, expect) in cases.items():
        conf = bench.BenchConf.from_spec(dict(SPEC_CONDITIONS, **{key: value}), cycles=4)
        d1 = _deck(conf)
        assert _line(d1, start) != _line(d0, start), key
        assert _line(d1, start).startswith(expect), (key, _line(d1, start))
    longer = _deck(bench.BenchConf.from_spec(dict(SPEC_CONDITIONS, cycles=5)))
    assert _line(longer, "tran ") == "tran 0.0100n 201.0000n 0 0.0100n"   # 5 cycles + 1 ns


def test_from_spec_names_a_missing_key():
    for key in SPEC_CONDITIONS:
        cond = {k: v for k, v in SPEC_CONDITIONS.items() if k != key}
        with pytest.raises(ValueError) as e:
            bench.BenchConf.from_spec(cond)
        assert key in str(e.value) and len(str(e.value).splitlines()) == 1


def test_bench_offset_enters_the_input_sources():
    d = _deck(bench.BenchConf(cycles=4, vos_mv=0.9))
    # cycle 1: INP - INN = +1 + 0.9 mV; cycle 2: -1 + 0.9 mV
    assert _line(d, "VINP ").startswith("VINP inp 0 PWL(0.0000n 0.9009500")
    assert "45.1000n 0.8999500" in _line(d, "VINP ")
    with pytest.raises(ValueError):
        bench.BenchConf(vos_mv=1.0)   # the offset must not flip an input's sign


def test_fault_knobs_reach_the_deck(monkeypatch):
    d0 = _deck(CONF)
    assert "TRIG v(clk) VAL=0.9 RISE=2 " in d0
    monkeypatch.setattr(bench, "CLK_EDGE", "FALL")
    assert "TRIG v(clk) VAL=0.9 FALL=2 " in _deck(CONF)
    monkeypatch.setattr(bench, "CLK_EDGE", "RISE")
    monkeypatch.setattr(bench, "_applied_signs", lambda n: [-s for s in bench._signs(n)])
    swapped = _deck(CONF)
    assert _line(swapped, "VINP ").startswith("VINP inp 0 PWL(0.0000n 0.8995000")
    assert _line(d0, "VINP ").startswith("VINP inp 0 PWL(0.0000n 0.9005000")


# ---------------------------------------------------------------- batch ngspice errors

def test_failed_run_names_the_cause_and_the_folder(tmp_path):
    folder = tmp_path / "unknown_subckt"
    deck = "* a deck with an unknown subcircuit\nV1 a 0 1\nX1 a 0 nosuchcell\nR1 a 0 1k\n" \
           ".control\ntran 1n 10n\n" + "".join(f"meas tran n{i} FIND v(a) AT=5n\n" for i in range(35)) + \
           "quit\n.endc\n.end\n"
    with pytest.raises(SpiceError) as e:
        run_deck(deck, folder, "t", expect=[f"n{i}" for i in range(35)])
    msg = str(e.value)
    first = msg.splitlines()[0]
    assert "unknown subckt" in first.lower() and str(folder) in first
    assert "35 of 35 expected names missing: n0, n1, n2, ..." in msg
    assert "n3," not in msg and "n34" not in msg


def test_failed_meas_is_the_cause_only_when_nothing_else_is(tmp_path):
    folder = tmp_path / "meas_fails"
    deck = "* a meas that cannot be met\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n" \
           "meas tran x1 WHEN v(a)=5\nquit\n.endc\n.end\n"
    with pytest.raises(SpiceError) as e:
        run_deck(deck, folder, "t", expect=["x1"])
    first = str(e.value).splitlines()[0]
    assert "measure" in first.lower() and "x1" in first and str(folder) in first
    # a real error before a failed meas wins; a failed meas alone is the fallback
    log = "Note: x\n meas tran d1 trig v(a) failed!\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    assert "Timestep too small" in spice.first_error(log)
    assert "failed!" in spice.first_error("Note: x\n meas tran d1 trig v(a) failed!\n")
    assert spice.first_error("Note: all fine\nq = 1\n") is None


def test_axeron_jobs_must_be_a_positive_integer(monkeypatch):
    for bad in ("abc", "0", "-2", "1.5"):
        monkeypatch.setenv("AXERON_JOBS", bad)
        with pytest.raises(SpiceError) as e:
            run_many([("a", lambda: 1)], progress=lambda s: None)
        assert str(e.value) == f"AXERON_JOBS must be a positive integer, not '{bad}'"
    monkeypatch.setenv("AXERON_JOBS", "2")
    assert run_many([("a", lambda: 1)], progress=lambda s: None) == {"a": 1}
