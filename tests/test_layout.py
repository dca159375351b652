"""Layout sign-off of the comparator cell with the real tools (Magic, netgen, ngspice).

Every test draws what it needs in its own tmp_path folder. The verdicts come from parsed
artifacts (drc.txt, netgen report + JSON, ngspice log), never from exit codes.
"""
import json
import re
from pathlib import Path

import pytest

from axeron import lvs as lvs_mod
from axeron import magic
from axeron import spec as specmod
from axeron.comparator import layout as L
from axeron.comparator import signoff
from axeron.comparator.bench import run as bench_run
from axeron.comparator.generator import CELL, PORTS, CompParams, Dev, ports_of, subckt_ports, write_netlist
from axeron.corners import corner

CASES = Path(__file__).parent / "cases" / "lvs"
# the spec the flow loads (flow.SPEC), named by path so that this module does not import the flow
SPEC = Path(L.__file__).parent / "spec.yaml"


def schematic(folder: Path) -> Path:
    """The netlist the benches simulate, written the same way they write it."""
    return write_netlist(folder / "schematic" / f"{CELL}.spice", CompParams())


def assert_relative_scripts(folder: Path):
    """The written scripts name no absolute path: only files of their run folder."""
    scripts = list(folder.rglob("*.tcl"))
    assert scripts
    for tcl in scripts:
        for tok in re.findall(r"\S+", tcl.read_text()):
            assert not tok.lstrip("\"'{").startswith("/"), f"{tcl}: absolute path {tok}"


def test_good_layout_drc_lvs_area(tmp_path):
    lay = signoff.layout(CompParams(), tmp_path / "layout")
    assert lay["gds"].is_file() and lay["mag"].is_file()
    assert 0 < lay["area_um2"] < 800, lay["bbox"]
    d = signoff.drc(tmp_path / "layout")
    assert d["count"] == 0, d["reasons"]
    # the style Magic reports it ran (read back with `drc list style`), not the one asked for
    assert d["style"] == "drc(full)"
    assert (tmp_path / "layout" / "drc.txt").read_text().splitlines()[0] == "style drc(full)"
    v = signoff.lvs(tmp_path / "layout", schematic(tmp_path))
    assert v["match"], v["reasons"]
    assert_relative_scripts(tmp_path)


def test_fault_short_di_fails_lvs(tmp_path):
    signoff.layout(CompParams(), tmp_path / "layout", fault="short_di")
    v = signoff.lvs(tmp_path / "layout", schematic(tmp_path))
    assert v["match"] is False
    assert v["reasons"]


def test_fault_open_net_fails_lvs(tmp_path):
    """The OUTP metal1 line cut between the output inverter's drains: full DRC stays
    clean (an open is LVS's to catch) and LVS reports one net more in the layout, the
    unmatched net being OUTP."""
    lay = signoff.layout(CompParams(), tmp_path / "layout", fault="open_net")
    assert "OUTP" in lay["notes"]["open_net"]
    d = signoff.drc(tmp_path / "layout")
    assert d["style"] == "drc(full)"
    assert d["count"] == 0, d["reasons"]
    v = signoff.lvs(tmp_path / "layout", schematic(tmp_path))
    assert v["match"] is False
    counts = [re.fullmatch(r"net counts differ: layout (\d+) vs schematic (\d+)", r) for r in v["reasons"]]
    counts = [(int(m.group(1)), int(m.group(2))) for m in counts if m]
    assert len(counts) == 1 and counts[0][0] == counts[0][1] + 1, v["reasons"]
    top = json.loads(v["json"].read_text())[-1]
    assert "OUTP" in json.dumps(top["badnets"]), top["badnets"]
    assert_relative_scripts(tmp_path)


def test_unknown_fault_is_refused_before_any_tool(tmp_path):
    with pytest.raises(L.LayoutError) as e:
        signoff.layout(CompParams(), tmp_path / "layout", fault="open_nte")
    msg = str(e.value)
    assert "\n" not in msg and "open_nte" in msg and "open_net" in msg
    assert not (tmp_path / "layout").exists()


def test_self_check_sees_a_cut_wire(tmp_path):
    """The builder's self-check is not weakened by the open_net fault: on the layout as
    designed, removing the OUTP line is an open it reports; the fault's own re-check
    finds exactly that open and nothing else."""
    templates = L.probe(CompParams(), tmp_path)
    b = L.build(CompParams(), templates)
    assert not b.problems["opens"] and not b.problems["shorts"]
    b.shapes.remove(b.outp_line)
    assert b.check()["opens"] == {"OUTP": 2}
    f = L.build(CompParams(), templates, "open_net")
    assert f.outp_line not in f.shapes
    assert f.fault_problems["opens"] == {"OUTP": 2} and not f.fault_problems["shorts"]
    assert not f.problems["opens"]   # the check of the layout before the cut


def test_fault_cut_spacing_fails_drc(tmp_path):
    signoff.layout(CompParams(), tmp_path / "layout", fault="cut_spacing")
    d = signoff.drc(tmp_path / "layout")
    assert d["count"] >= 1
    assert any("capm.11" in r for _, r in d["reasons"]), d["reasons"]


def test_half_width_input_device_in_schematic_fails_lvs(tmp_path):
    sch = schematic(tmp_path)
    text = sch.read_text()
    m = re.search(r"^xM1\n(?:\+.*\n)+", text, re.M)
    w = CompParams().pair.w
    assert m and f"w='{w:g}'" in m.group(0)
    half = tmp_path / "schematic" / "half_m1.spice"
    half.write_text(text[:m.start()] + m.group(0).replace(f"w='{w:g}'", f"w='{w / 2:g}'", 1) + text[m.end():])
    signoff.layout(CompParams(), tmp_path / "layout")
    v = signoff.lvs(tmp_path / "layout", half)
    assert v["match"] is False
    assert any("propert" in r for r in v["reasons"]), v["reasons"]


# extracted C budgets (fF, sum of every capacitor touching the net) the layout is drawn to.
# Measured on the v5 layout (tt extraction): CLK 4.95, clkd 0.97, clkb 1.71, ln/lp 2.15/2.14,
# dip/din 9.94/9.93 (v4: 4.99, 0.97, 1.71, 2.26/2.25, 11.78/11.76); each clock fF costs 3.24 fJ a comparison, clkd's also
# delay (about 0.1 ns per fF). clkb stays over the 1.5 fF target: MDP's 2 um gate poly alone
# (contact head and end caps over the n-well) is about 0.9 fF of it.
NET_C_MAX = {"ln": 3.0, "lp": 3.0, "xn": 2.0, "xp": 2.0, "clkb": 2.0, "clkd": 1.5, "CLK": 7.0,
             "dip": 12.5, "din": 12.5}
MIRROR = {"dip": "din", "INP": "INN", "ln": "lp", "xn": "xp", "OUTP": "OUTN"}
MIRROR.update({f"TP{k}": f"TN{k}" for k in range(8)})     # trim code pins (the bank's plates)
MIRROR.update({b: a for a, b in MIRROR.items()})
LATCH_SIDE = {"dip", "din", "ln", "lp", "xn", "xp", "OUTP", "OUTN"}
SUPPLIES = {"VDD", "VSS"}
COUPLING_ASYM_MAX = 0.010  # fF: ~0.15 mV of offset per aF of CLK-ln imbalance


def test_extracted_netlist_decides_right(tmp_path):
    """Parasitic extraction: subcircuit named after the cell with its ports (trim pins too), the
    Di nodes reachable as xdut.dip / xdut.din, the latch nets within their C budgets and
    mirror-symmetric, and the bench (tt_27, +-1 mV) decides every cycle right within
    the layout's energy and delay targets."""
    signoff.layout(CompParams(), tmp_path / "layout")
    pex = signoff.pex(tmp_path / "layout")
    assert sorted(subckt_ports(pex, CELL)) == sorted(PORTS)
    nodes = set(re.findall(r"\S+", pex.read_text()))
    assert {"dip", "din"} <= nodes
    assert_relative_scripts(tmp_path / "layout")
    caps = signoff.net_caps(pex)
    over = {n: round(caps.get(n, 0), 2) for n, cmax in NET_C_MAX.items() if caps.get(n, 0) > cmax}
    assert not over, over
    for a in LATCH_SIDE:
        assert abs(caps[a] - caps[MIRROR[a]]) < 0.03 * caps[a], (a, caps[a], caps[MIRROR[a]])
    pairs = signoff.coupling_caps(pex)
    for (a, b), c in pairs.items():
        if {a, b} & LATCH_SIDE and not {a, b} & SUPPLIES:
            mc = pairs.get(tuple(sorted((MIRROR.get(a, a), MIRROR.get(b, b)))), 0.0)
            assert abs(c - mc) <= COUPLING_ASYM_MAX, (a, b, c, mc)
    r = bench_run(pex, CELL, corner("tt_27"), tmp_path / "bench")
    assert r["wrong_decisions"] == 0, r["per_cycle"]
    # v5: extracted 1.38 ns at tt (v4 1.59); the delay row's 2 ns is the budget
    assert 0.3 < r["delay_max_ns"] < 2.0
    # the layout's budgets: the comparator's own VDD energy, and the clock pin's load
    # (v7 extracted 178 fJ and 37 fJ at tt, v5 133 and 36, v4 159 and 38; the sum is the
    # energy row's figure, 300 fJ as revised: the VDD part keeps 70 fJ for the pin and margin)
    assert 50 < r["e_vdd_fj"] < 230
    assert 20 < r["e_clk_fj"] < 90
    assert r["energy_fj"] == r["e_vdd_fj"] + r["e_clk_fj"] or abs(r["energy_fj"] - r["e_vdd_fj"] - r["e_clk_fj"]) < 0.01


# ---------------------------------------------------------------- parsers
def verdict(name, report=None):
    text = (CASES / f"{report or name}.report").read_text()
    return lvs_mod.lvs_verdict(text, json.loads((CASES / f"{name}.json").read_text()))


def test_lvs_verdict_clean_passes():
    v = verdict("clean")
    assert v == {"match": True, "unique": True, "property_errors": 0, "pins_equal": True, "reasons": []}


def test_lvs_verdict_property_errors_fail():
    v = verdict("property")
    assert v["match"] is False and v["unique"] is True and v["property_errors"] >= 1
    assert any("Property errors" in r for r in v["reasons"])
    assert any("property mismatches" in r for r in v["reasons"])


def test_lvs_verdict_unequal_device_counts_fail():
    for report in ("devcount", "devcount_clean_text"):
        v = verdict("devcount", report)
        assert v["match"] is False
        assert any("device counts differ" in r for r in v["reasons"])


def test_lvs_verdict_pin_mismatch_fails():
    v = verdict("pins")
    assert v["match"] is False and v["pins_equal"] is False
    assert any("pins differ" in r for r in v["reasons"])


def test_lvs_verdict_garbage_json_fails():
    assert lvs_mod.lvs_verdict("Circuits match uniquely.", [])["match"] is False
    assert lvs_mod.lvs_verdict("Circuits match uniquely.", [{"pins": []}])["match"] is False


def test_drc_count_parser_gate(tmp_path):
    one = tmp_path / "one.txt"
    one.write_text("style drc(full)\ncount 1\nwhy 1 Metal1 spacing < 0.14um (met1.2)\nat 0 0 1 1\n")
    zero = tmp_path / "zero.txt"
    zero.write_text("style drc(full)\ncount 0\n")
    fast = tmp_path / "fast.txt"
    fast.write_text("style drc(fast)\ncount 0\n")
    r1, r0, rf = magic.parse_drc(one), magic.parse_drc(zero), magic.parse_drc(fast)
    assert r1["count"] == 1 and r1["reasons"] == [(1, "Metal1 spacing < 0.14um (met1.2)")]
    assert r0["count"] == 0 and rf["count"] == 0
    assert r1["style"] == r0["style"] == "drc(full)" and rf["style"] == "drc(fast)"
    # the parsed counts and styles go through the spec's DRC gate (the one the flow uses):
    # zero errors on the fast deck is not a pass
    sp = specmod.load(SPEC)
    for r, ok in ((r1, False), (r0, True), (rf, False)):
        res = specmod.check(sp, {"cell": CELL, "figures": [], "drc": {"errors": r["count"], "deck": r["style"]}})
        assert [g.status for g in res.gates if g.gate == "drc"] == (["pass"] if ok else ["FAIL"])
        assert res.ok is ok
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    try:
        magic.parse_drc(empty)
    except magic.MagicError:
        pass
    else:
        raise AssertionError("a DRC file without a count must not read as zero")
    # a count without the style Magic ran is refused too (also an empty style)
    for text in ("count 0\n", "style\ncount 0\n"):
        nostyle = tmp_path / "nostyle.txt"
        nostyle.write_text(text)
        with pytest.raises(magic.MagicError, match="style"):
            magic.parse_drc(nostyle)


def test_full_drc_script_reads_the_style_back():
    tcl = magic.tcl_full_drc(CELL, f"{CELL}_flat", "drc.txt").splitlines()
    asked = tcl.index("drc style drc(full)")
    read = tcl.index("set _style [drc list style]")
    assert asked < read < tcl.index("drc check")
    assert 'puts $_f "style $_style"' in tcl


def test_layout_follows_params():
    """Device sizes come from CompParams: the generator arguments change with them."""
    p = CompParams(pair=Dev(w=6.0, l=0.3, nf=3))
    keys = L.variants(p)
    assert any("w 2 l 0.3 nf 3" in k for k in keys), sorted(keys)
    assert not any("w 2 l 0.25 nf 4" in k for k in keys)
    devs = L.devices_of(p)
    assert (devs["M1"].w, devs["M1"].l, devs["M1"].nf) == (6.0, 0.3, 3)
    assert devs["M2"].nets["d"] == "dip" and devs["M1"].nets["d"] == "din"


def test_extraction_keeps_the_pins_of_the_params(tmp_path):
    """A cell drawn from other parameters (a 2-bit bank) extracts with its own pins, and
    the default cell's pin list is refused for it."""
    p = CompParams(trim_bits=2)
    signoff.layout(p, tmp_path / "layout")
    pex = signoff.pex(tmp_path / "layout", ports_of(p))
    assert sorted(subckt_ports(pex, CELL)) == sorted(ports_of(p))
    with pytest.raises(signoff.SignoffError, match="has ports"):
        signoff.pex(tmp_path / "layout")


def test_extraction_is_repeatable(tmp_path):
    """Two extractions of one layout give the same file (Magic's capacitor order varies
    from run to run; signoff.canonical_caps fixes it), so its hash marks real changes only."""
    signoff.layout(CompParams(), tmp_path / "layout")
    import shutil
    for k in (1, 2):
        (tmp_path / f"x{k}").mkdir()
        for f in (tmp_path / "layout").glob("*.mag"):
            shutil.copyfile(f, tmp_path / f"x{k}" / f.name)
    a = signoff.pex(tmp_path / "x1").read_text()
    b = signoff.pex(tmp_path / "x2").read_text()
    assert a == b
    caps = [l for l in a.splitlines() if l.startswith("C")]
    assert caps and [c.split()[0] for c in caps] == [f"C{k}" for k in range(len(caps))]


def test_canonical_caps_refuses_a_split_block(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(".subckt a b c\nC0 b c 1f\nX1 b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC1 c b 2f\n.ends\n")
    try:
        signoff.canonical_caps(f)
    except signoff.SignoffError as e:
        assert "one block" in str(e)
    else:
        raise AssertionError("a netlist whose capacitors are not one block must be refused")
