"""The flow: its steps, their results (hashed, atomic, locked), its errors (one line), and
the summary it hands the checker (every failure it carries must fail the check)."""
import json
import os
import shutil

import pytest

from axeron import spec as specmod
from axeron import steps
from axeron.comparator import flow
from axeron.comparator.generator import CELL, CompParams


def run(build, *args, corners="short"):
    return flow.main(["--build", str(build), "--corners", corners, *args])


def lines_of(text):
    return [l for l in text.splitlines() if l.strip()]


# ----------------------------------------------------------------------------- the short flow
def test_short_flow_figures_go_through_the_check(tmp_path, capsys):
    build = tmp_path / "build"
    rc = run(build, "--cycles", "4", "netlist", "sim", "check")   # a short run: 4 cycles
    out = capsys.readouterr().out
    assert rc == 0, out      # release 0: misses are listed, not fatal; no gate failed
    for step in ("netlist", "sim", "check"):
        assert f"== {step}: start" in out and f"== {step}: done" in out
    s = json.loads((build / "summary.json").read_text())
    got = {(f["figure"], f["corner"], f["view"]) for f in s["figures"]}
    for c in ("tt_27", "ss_-40", "ff_125"):
        assert ("energy_fj", c, "schematic") in got and ("delay_max_ns", c, "schematic") in got
        assert s["wrong_decisions"][f"{c}/schematic"] == 0
    # energy counts the clock pin: energy = VDD part + clock-pin part, both printed
    info = {(e["figure"], e["corner"], e["view"]): e["value"] for e in s["info"]}
    for f in s["figures"]:
        if f["figure"] == "energy_fj":
            k = (f["corner"], f["view"])
            assert info[("e_clk_fj", *k)] > 10
            assert f["value"] == pytest.approx(info[("e_vdd_fj", *k)] + info[("e_clk_fj", *k)], rel=1e-4)
    # the independent bench ran at tt and one extreme, and agreed
    assert sorted(s["xcheck"]) == ["ff_125/schematic", "tt_27/schematic"]
    assert all(x["agree"] for x in s["xcheck"].values())
    assert s["netlists"]["schematic"]["ideal_elements"] == 0
    res = specmod.check(specmod.load(flow.SPEC), s)
    status = {(l.row, l.corner, l.view): l.status for l in res.lines}
    assert status[("delay", "ff_125", "schematic")] == "pass"
    # not yet extracted, laid out or measured: those rows and parts stand in the one list
    for row in ("noise", "trim_range", "residual_offset", "area", "drc", "lvs"):
        assert row in res.not_yet_met
    assert len(res.not_yet_met) + len(res.parts) >= 20
    text = (build / "report.txt").read_text()
    assert "not yet met:" in text and "corners run: short (schematic: tt_27, ss_-40, ff_125)" in text
    assert "ΔVin ±1 mV" in text and "2 fF on each output" in text and "4 cycles" in text
    verdict = next(l for l in text.splitlines() if l.startswith("result:"))
    assert "pass" not in verdict and "not yet met" in verdict
    # the same inputs give the same summary; other bench conditions make the results stale
    assert run(build, "--cycles", "4", "check") == 0
    assert json.loads((build / "summary.json").read_text()) == s
    assert run(build, "check") == 2        # the spec's 8 cycles are not what ran
    assert "stale results: sim (made before the bench conditions" in capsys.readouterr().err
    assert json.loads((build / "summary.json").read_text()) == s
    assert (build / "sim" / "tt_27" / "wave.png").is_file()


# ----------------------------------------------------------------------------- stale results
@pytest.fixture(scope="module")
def laid_out(tmp_path_factory):
    """netlist + layout + lvs once (real tools), copied per test."""
    build = tmp_path_factory.mktemp("flow") / "build"
    assert run(build, "netlist", "layout", "lvs") == 0
    return build


def copy_build(src, dst):
    shutil.copytree(src, dst)
    return dst


def test_changed_parameter_makes_old_results_stale(laid_out, tmp_path, capsys):
    build = copy_build(laid_out, tmp_path / "b")
    capsys.readouterr()
    assert run(build, "--set", "ctail_w=6", "netlist", "check") == 2
    err = capsys.readouterr().err
    assert len(lines_of(err)) == 1
    assert "stale results: layout, lvs" in err and "make layout lvs" in err
    # lvs refuses the stale layout and exits non-zero
    assert run(build, "--set", "ctail_w=6", "lvs") == 2
    assert "lvs needs layout, whose result is stale" in capsys.readouterr().err
    # back to the parameters the layout was made with: the netlist is stale now, until remade
    assert run(build, "check") == 2
    assert "stale results: netlist" in capsys.readouterr().err
    assert run(build, "netlist", "check") == 0


def test_edited_netlist_is_stale(laid_out, tmp_path, capsys):
    build = copy_build(laid_out, tmp_path / "b")
    net = build / "netlist" / f"{CELL}.spice"
    w = CompParams().pair.w
    assert f"w='{w:g}'" in net.read_text()
    net.write_text(net.read_text().replace(f"w='{w:g}'", f"w='{w + 1:g}'", 1))
    assert run(build, "check") == 2
    assert "stale results: netlist" in capsys.readouterr().err


def test_lvs_mismatch_fails_its_target(laid_out, tmp_path, capsys, monkeypatch):
    """The layout drawn with a Di short: `make lvs` exits 1 and keeps the failing verdict."""
    build = copy_build(laid_out, tmp_path / "b")
    from axeron.comparator import signoff
    real = signoff.layout
    monkeypatch.setattr(signoff, "layout", lambda p, f, fault=None: real(p, f, fault="short_di"))
    assert run(build, "layout") == 0
    assert run(build, "lvs") == 1
    out = capsys.readouterr().out
    assert "FAILED its gate: LVS mismatch" in out
    assert json.loads((build / "lvs" / "result.json").read_text())["match"] is False


# ----------------------------------------------------------------------------- nothing lost
def test_interrupted_step_keeps_the_last_results(laid_out, tmp_path, capsys, monkeypatch):
    build = copy_build(laid_out, tmp_path / "b")
    before = (build / "layout" / "result.json").read_text()
    from axeron.comparator import signoff

    def interrupted(*a, **k):
        raise KeyboardInterrupt
    monkeypatch.setattr(signoff, "layout", interrupted)
    assert run(build, "layout") == 130
    assert "interrupted in step layout; the last complete results are kept" in capsys.readouterr().err
    assert (build / "layout" / "result.json").read_text() == before
    assert (build / f"layout" / f"{CELL}.mag").is_file()

    def broken(*a, **k):
        raise RuntimeError("magic crashed")
    monkeypatch.setattr(signoff, "layout", broken)
    assert run(build, "layout") == 2
    err = capsys.readouterr().err
    assert len(lines_of(err)) == 1 and "magic crashed" in err and "AXERON_DEBUG=1" in err
    assert (build / "layout" / "result.json").read_text() == before


def test_a_second_run_is_locked_out(tmp_path, capsys):
    build = tmp_path / "b"
    with steps.build_lock(build):
        assert run(build, "netlist") == 2
    err = capsys.readouterr().err
    assert "another run" in err and ".lock" in err
    assert run(build, "netlist") == 0          # the lock is released


# ----------------------------------------------------------------------------- clear errors
def test_unknown_kit_stops_the_flow_with_nokit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_such_root"))
    monkeypatch.setenv("PDK", "nokit")
    rc = flow.main(["--build", str(tmp_path / "build"), "netlist"])
    err = capsys.readouterr().err
    assert rc == 2
    assert err.startswith("nokit:") and "nokit" in err and len(lines_of(err)) == 1
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("corners,ok", [("short", True), ("tt_27,ss_-40", True), ("short all", False),
                                        ("nosuchset", False), ("tt_27, ss_-40", False), ("tt_99", False),
                                        ("", False)])
def test_corners_take_one_set_or_a_list(corners, ok):
    if ok:
        name, cs = flow.parse_corners(corners)
        assert cs and all(c.name in corners or name == corners for c in cs)
    else:
        with pytest.raises(steps.FlowError) as e:
            flow.parse_corners(corners)
        assert "\n" not in str(e.value) and "CORNERS=" in str(e.value)


def test_unknown_corner_set_is_refused(tmp_path, capsys):
    rc = flow.main(["--build", str(tmp_path / "build"), "--corners", "nosuchset", "netlist"])
    assert rc == 2
    err = capsys.readouterr().err
    assert "nosuchset" in err and len(lines_of(err)) == 1


@pytest.mark.parametrize("jobs", ["abc", "0", "-1", "2.5"])
def test_bad_job_count_is_one_line(tmp_path, capsys, monkeypatch, jobs):
    monkeypatch.setenv("AXERON_JOBS", jobs)
    assert run(tmp_path / "b", "netlist") == 2
    err = capsys.readouterr().err
    assert f"AXERON_JOBS='{jobs}' must be a positive integer" in err and len(lines_of(err)) == 1


def test_malformed_spec_stops_before_any_simulation(tmp_path, capsys, monkeypatch):
    bad = tmp_path / "spec.yaml"
    bad.write_text(flow.SPEC.read_text().replace("  - id: energy\n", "  - id: noise\n", 1))
    monkeypatch.setattr(flow, "SPEC", bad)
    assert run(tmp_path / "b", "netlist", "sim") == 2
    err = capsys.readouterr().err
    assert "duplicate id" in err and str(bad) in err and len(lines_of(err)) == 1
    assert not (tmp_path / "b" / "sim").exists() and not (tmp_path / "b" / "netlist").exists()


def test_step_before_its_inputs_names_the_target(tmp_path, capsys):
    assert run(tmp_path / "b", "sim") == 2
    err = capsys.readouterr().err
    assert "make netlist" in err and len(lines_of(err)) == 1
    assert run(tmp_path / "b", "drc") == 2
    assert "make layout" in capsys.readouterr().err


def test_debug_shows_the_traceback(tmp_path, monkeypatch):
    monkeypatch.setenv("AXERON_DEBUG", "1")
    with pytest.raises(steps.FlowError):
        run(tmp_path / "b", "sim")


def test_unknown_parameter_is_one_line(tmp_path, capsys):
    assert run(tmp_path / "b", "--set", "ctial_w=6", "netlist") == 2
    err = capsys.readouterr().err
    assert "ctial_w" in err and len(lines_of(err)) == 1


# ----------------------------------------------------------------------------- the summary carries failures
def put_result(build, step, obj):
    steps.save_json(build / step / "result.json", obj)


def base_build(build):
    put_result(build, "layout", {"inputs": {}, "outputs": {"layout": "x"}, "area_um2": 276.0,
                                 "area_klayout_um2": 276.1, "bbox": [0, 0, 1, 1], "gds": "x.gds"})
    put_result(build, "drc", {"inputs": {}, "count": 0, "style": "drc(full)", "reasons": []})
    put_result(build, "lvs", {"inputs": {}, "match": True, "unique": True, "property_errors": 0,
                              "pins_equal": True, "reasons": [], "schematic": "x"})


def check_of(build, release=0):
    import dataclasses
    sp = dataclasses.replace(specmod.load(flow.SPEC), release=release)
    return specmod.check(sp, flow.summary(build))


def test_summary_carries_drc_lvs_and_area_failures(tmp_path):
    build = tmp_path / "b"
    base_build(build)
    res = check_of(build)
    assert res.gate_failures == [] and "area" not in res.not_yet_met
    # a DRC count of 1
    put_result(build, "drc", {"inputs": {}, "count": 1, "style": "drc(full)", "reasons": [[1, "x (met1.2)"]]})
    res = check_of(build)
    assert any(f.startswith("drc:") for f in res.gate_failures) and res.exit_code == 1
    # a DRC run in another style is no sign-off
    put_result(build, "drc", {"inputs": {}, "count": 0, "style": "drc(fast)", "reasons": []})
    assert any(f.startswith("drc:") for f in check_of(build).gate_failures)
    put_result(build, "drc", {"inputs": {}, "count": 0, "style": "drc(full)", "reasons": []})
    # an LVS mismatch, then a property error alone
    put_result(build, "lvs", {"inputs": {}, "match": False, "unique": False, "property_errors": 0,
                              "pins_equal": True, "reasons": ["net counts differ"], "schematic": "x"})
    assert any(f.startswith("lvs:") for f in check_of(build).gate_failures)
    put_result(build, "lvs", {"inputs": {}, "match": False, "unique": True, "property_errors": 2,
                              "pins_equal": True, "reasons": ["property mismatches: 2"], "schematic": "x"})
    res = check_of(build)
    assert any("2 property errors" in f for f in res.gate_failures) and res.exit_code == 1
    # a missing area: the row is listed, and fails from release 1 on
    shutil.rmtree(build / "lvs")
    shutil.rmtree(build / "layout")
    res = check_of(build)
    assert "area" in res.not_yet_met and "lvs" in res.not_yet_met
    assert check_of(build, release=1).exit_code == 1


def test_summary_carries_uncaught_faults_and_disagreements(tmp_path):
    build = tmp_path / "b"
    base_build(build)
    put_result(build, "faults", {"inputs": {}, "faults": {
        "short_di": {"caught": True, "by": "lvs", "detail": "", "planted": ""},
        "open_net": {"caught": False, "by": "lvs", "detail": "LVS matched", "planted": ""}}})
    res = check_of(build)
    assert any("open_net" in f for f in res.gate_failures)
    assert "fault.open_net" in [p[0] for p in res.parts] and "fault.short_di" not in [p[0] for p in res.parts]


def _noise_result(ones, sigma=0.64):
    run = {"noise_mv": sigma, "noise_ci_mv": [0.0, 2.9], "ci_method": "lr", "mu_mv": 0.2, "decisions": 100,
           "counts": {"dv_mv": [-3.75, -1.9, 0.0, 1.9, 3.75], "ones": ones, "n": [20] * 5}}
    return {"inputs": {}, "corner_set": "x", "order": ["tt_27"], "plan": {"form": "short"},
            "runs": {"schematic/tt_27": run}}


def test_unresolved_noise_sweep_is_no_measurement(tmp_path):
    """Broken case: the short sweep's points 5 mV apart around a ~1 mV noise leave one split
    point (0, 0, 7, 20, 20 ones of 20): the fit's sigma is unbounded below, so the figure
    must not reach the table; two split points make it a measurement."""
    build = tmp_path / "b"
    base_build(build)
    put_result(build, "noise", _noise_result([0, 0, 7, 20, 20]))
    s = flow.summary(build)
    assert not [f for f in s["figures"] if f["row"] == "noise"]
    assert [i for i in s["info"] if i["figure"] == "noise_unresolved_mv"]
    assert "noise" in check_of(build).not_yet_met
    # just past the rule: exactly two split points (9 and 18 of 20) make it a measurement
    put_result(build, "noise", _noise_result([0, 0, 9, 18, 20], sigma=1.4))
    s = flow.summary(build)
    got = [f for f in s["figures"] if f["row"] == "noise"]
    assert len(got) == 1 and got[0]["value"] == 1.4


def test_figure_of_merit_is_energy_times_noise_squared():
    figs = [{"row": "energy", "figure": "energy_fj", "corner": "tt_27", "view": "extracted", "value": 200.0},
            {"row": "noise", "figure": "noise_mv", "corner": "tt_27", "view": "extracted", "value": 2.0},
            {"row": "energy", "figure": "energy_fj", "corner": "ss_-40", "view": "extracted", "value": 180.0}]
    got = flow.figure_of_merit(figs)
    # only where both were measured; a factor of 2 in noise would give 4x
    assert [(g["corner"], g["value"]) for g in got] == [("tt_27", 800.0)]


# ----------------------------------------------------------------------------- revisions
@pytest.mark.parametrize("row,lim,ok", [
    ("energy", {"holds": False, "needed_fj": 299.9}, True),     # the revised 300 fJ holds the need
    ("energy", {"holds": False, "needed_fj": 300.0}, True),
    ("energy", {"holds": False, "needed_fj": 300.1}, False),    # just past the revised limit
    ("energy", {"holds": False}, False),                         # no need computed: not settled
    ("noise", {"holds": False}, False),                          # not revised: only holding confirms it
    ("delay", {"holds": False, "needed_fj": 1.0}, False),
])
def test_a_revision_settles_only_what_its_limit_holds(row, lim, ok):
    sp = specmod.load(flow.SPEC)
    assert sp.row("energy").max == 300 and sp.row("energy").brief_value == 150
    assert flow.revision_fits(sp, row, lim) is ok
