"""Layout sign-off of the comparator cell with the real tools (Magic, netgen, ngspice).

Every test draws what it needs in its own tmp_path folder. The verdicts come from parsed
artifacts (drc.txt, netgen report + JSON, ngspice log), never from exit codes.
"""
import json
import re
from pathlib import Path

from axeron import lvs as lvs_mod
from axeron import magic
from axeron import spec as specmod
from axeron.comparator.flow import SPEC
from axeron.comparator import layout as L
from axeron.comparator import signoff
from axeron.comparator.bench import run as bench_run
from axeron.comparator.generator import CELL, PORTS, CompParams, Dev, subckt_ports, write_netlist
from axeron.corners import corner

CASES = Path(__file__).parent / "cases" / "lvs"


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
    v = signoff.lvs(tmp_path / "layout", schematic(tmp_path))
    assert v["match"], v["reasons"]
    assert_relative_scripts(tmp_path)


def test_fault_short_di_fails_lvs(tmp_path):
    signoff.layout(CompParams(), tmp_path / "layout", fault="short_di")
    v = signoff.lvs(tmp_path / "layout", schematic(tmp_path))
    assert v["match"] is False
    assert v["reasons"]


def test_fault_cut_spacing_fails_drc(tmp_path):
    signoff.layout(CompParams(), tmp_path / "layout", fault="cut_spacing")
    d = signoff.drc(tmp_path / "layout")
    assert d["count"] >= 1
    assert any("capm.11" in r for _, r in d["reasons"]), d["reasons"]


def test_half_width_input_device_in_schematic_fails_lvs(tmp_path):
    sch = schematic(tmp_path)
    text = sch.read_text()
    m = re.search(r"^xM1\n(?:\+.*\n)+", text, re.M)
    assert m and "w='8'" in m.group(0)
    half = tmp_path / "schematic" / "half_m1.spice"
    half.write_text(text[:m.start()] + m.group(0).replace("w='8'", "w='4'", 1) + text[m.end():])
    signoff.layout(CompParams(), tmp_path / "layout")
    v = signoff.lvs(tmp_path / "layout", half)
    assert v["match"] is False
    assert any("propert" in r for r in v["reasons"]), v["reasons"]


# extracted C budgets (fF, sum of every capacitor touching the net) the layout is drawn to
NET_C_MAX = {"ln": 3.5, "lp": 3.5, "xn": 2.0, "xp": 2.0, "clkb": 3.0, "CLK": 12.0}
MIRROR = {"dip": "din", "INP": "INN", "ln": "lp", "xn": "xp", "OUTP": "OUTN"}
MIRROR.update({b: a for a, b in MIRROR.items()})
LATCH_SIDE = {"dip", "din", "ln", "lp", "xn", "xp", "OUTP", "OUTN"}
SUPPLIES = {"VDD", "VSS"}
COUPLING_ASYM_MAX = 0.010  # fF: ~0.15 mV of offset per aF of CLK-ln imbalance


def test_extracted_netlist_decides_right(tmp_path):
    """Parasitic extraction: subcircuit named after the cell with the seven ports, the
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
    assert 0.3 < r["delay_max_ns"] < 1.2
    assert 50 < r["energy_fj"] < 125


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
    one.write_text("count 1\nwhy 1 Metal1 spacing < 0.14um (met1.2)\nat 0 0 1 1\n")
    zero = tmp_path / "zero.txt"
    zero.write_text("count 0\n")
    r1, r0 = magic.parse_drc(one), magic.parse_drc(zero)
    assert r1["count"] == 1 and r1["reasons"] == [(1, "Metal1 spacing < 0.14um (met1.2)")]
    assert r0["count"] == 0
    # the parsed counts go through the spec's DRC gate (the one the flow uses)
    sp = specmod.load(SPEC)
    for r, ok in ((r1, False), (r0, True)):
        res = specmod.check(sp, {"cell": CELL, "figures": [], "drc": {"errors": r["count"], "deck": "full"}})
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


def test_layout_follows_params():
    """Device sizes come from CompParams: the generator arguments change with them."""
    p = CompParams(pair=Dev(w=6.0, l=0.3, nf=3))
    keys = L.variants(p)
    assert any("w 2 l 0.3 nf 3" in k for k in keys), sorted(keys)
    assert not any("w 2 l 0.25 nf 4" in k for k in keys)
    devs = L.devices_of(p)
    assert (devs["M1"].w, devs["M1"].l, devs["M1"].nf) == (6.0, 0.3, 3)
    assert devs["M2"].nets["d"] == "dip" and devs["M1"].nets["d"] == "din"
