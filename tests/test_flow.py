"""The flow's schematic path: netlist -> short-form sims -> summary.json -> spec check."""
import json

from axeron import spec as specmod
from axeron.comparator import flow


def test_short_flow_figures_go_through_the_check(tmp_path, capsys):
    build = tmp_path / "build"
    rc = flow.main(["--build", str(build), "--corners", "short", "--cycles", "4", "netlist", "sim", "check"])
    out = capsys.readouterr().out
    assert rc == 0, out      # release 0: misses are listed, not fatal; no gate failed
    for step in ("netlist", "sim", "check"):
        assert f"== {step}: start" in out and f"== {step}: done" in out
    s = json.loads((build / "summary.json").read_text())
    got = {(f["figure"], f["corner"], f["view"]) for f in s["figures"]}
    for c in ("tt_27", "ss_-40", "ff_125"):
        assert ("energy_fj", c, "schematic") in got and ("delay_max_ns", c, "schematic") in got
        assert s["wrong_decisions"][f"{c}/schematic"] == 0
    res = specmod.check(specmod.load(flow.SPEC), s)
    status = {(l.row, l.corner, l.view): l.status for l in res.lines}
    assert status[("energy", "tt_27", "schematic")] == "pass"
    assert status[("delay", "ff_125", "schematic")] == "pass"
    # not yet extracted, laid out or measured: those rows stand in the one list
    for row in ("noise", "trim_range", "residual_offset", "area", "drc", "lvs"):
        assert row in res.not_yet_met
    assert "not yet met:" in out


def test_unknown_kit_stops_the_flow_with_nokit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_such_root"))
    monkeypatch.setenv("PDK", "sky130A")
    rc = flow.main(["--build", str(tmp_path / "build"), "netlist"])
    err = capsys.readouterr().err
    assert rc == 2
    assert err.startswith("nokit:") and "sky130A" in err
    assert not (tmp_path / "build").exists()


def test_unknown_corner_set_is_refused(tmp_path, capsys):
    rc = flow.main(["--build", str(tmp_path / "build"), "--corners", "nosuchset", "netlist"])
    assert rc == 2
    assert "nosuchset" in capsys.readouterr().err
