"""axeron.netcheck: no ideal element in a signed-off netlist.

Planted cases in tests/cases/ideal/ (README there): two clean netlists and one broken
netlist per kind of offender, each caught at its line; then the project's real netlists
(generator.write_netlist, and the LVS and parasitic extractions of the real layout)."""
import re
from pathlib import Path

import pytest

from axeron import netcheck
from axeron.comparator import signoff
from axeron.comparator.generator import CELL, CompParams, write_netlist

CASES = Path(__file__).parent / "cases" / "ideal"

# file -> [(line number, element name at the start of the line, words of the reason)]
BROKEN = {
    "b_source.spice": [(6, "B1", "behavioural source")],
    "e_source.spice": [(7, "E1", "voltage-controlled voltage source")],
    "s_switch.spice": [(6, "S1", "switch"), (8, ".model", ".model")],
    "behavioural_r.spice": [(7, "R2", "behavioural resistor")],
    "c_expression.spice": [(6, "C1", "behavioural capacitor")],
    "unknown_subckt.spice": [(6, "Xcmp", "ideal_comparator")],
    "nested_g.spice": [(4, "G1", "voltage-controlled current source")],
    "mos_level1.spice": [(5, "M1", "nmos_l1")],
}


@pytest.mark.parametrize("name", ["clean_schematic.spice", "clean_extracted.spice"])
def test_clean_cases_pass(name):
    assert netcheck.ideal_elements(CASES / name) == []
    # not vacuous: the elements were read (continuations joined, comments dropped)
    elems = [t for _, t in netcheck.elements(CASES / name) if not t.startswith(".")]
    assert len(elems) >= 4
    assert not any(t.lstrip().startswith(("B", "E", "*")) for t in elems)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_case_caught_at_its_line(name):
    got = netcheck.ideal_elements(CASES / name)
    assert [n for n, _, _ in got] == [n for n, _, _ in BROKEN[name]], got
    for (no, text, why), (_, elem, words) in zip(got, BROKEN[name]):
        assert text.split()[0] == elem, (no, text)
        assert words.lower() in why.lower(), why
        # the reported line number is where the element starts in the file
        assert (CASES / name).read_text().splitlines()[no - 1].split()[0] == elem


def test_continuation_line_joined_into_the_element():
    (no, text, _), = netcheck.ideal_elements(CASES / "behavioural_r.spice")
    assert no == 7 and "V(CLK)" in text and text.startswith("R2 OUTP VSS")


def test_allowed_subckts():
    assert netcheck.ideal_elements(CASES / "unknown_subckt.spice", allowed_subckts=["ideal_comparator"]) == []
    assert len(netcheck.ideal_elements(CASES / "unknown_subckt.spice", allowed_subckts=["other"])) == 1


def test_plain_number():
    for ok in ("0", "1", "12.5", "0.07274f", "1.2e-15", "10k", "1MEG", "3pF", "-2.5u", ".5n"):
        assert netcheck.plain_number(ok), ok
    for bad in ("{c*2}", "'1k'", "V(a)", "1k+2", "cload", "1e", "2*3", ""):
        assert not netcheck.plain_number(bad), bad


def test_inline_comments_and_comment_lines(tmp_path):
    f = tmp_path / "c.spice"
    f.write_text("* V1 a 0 1\nR1 a b 1k ; B1 a 0 V=1\nC1 a b 1p $ E1 a 0 b 0 2\nR2 a b 2k$x\n")
    assert netcheck.ideal_elements(f) == [(4, "R2 a b 2k$x", "resistor value 2k$x is not a plain number")]


def _count(path, letter):
    return sum(1 for _, t in netcheck.elements(path) if t[:1].upper() == letter)


def test_real_netlists_hold_no_ideal_element(tmp_path):
    """The schematic netlist the benches simulate and both extractions of the real
    layout are clean; a B line planted into a copy of the extracted one is caught."""
    sch = write_netlist(tmp_path / "schematic" / f"{CELL}.spice", CompParams())
    assert netcheck.ideal_elements(sch) == []
    assert _count(sch, "X") >= 20
    signoff.layout(CompParams(), tmp_path / "layout")
    lvs_net = signoff.extract_lvs_netlist(tmp_path / "layout")
    pex = signoff.pex(tmp_path / "layout")
    for p in (lvs_net, pex):
        assert netcheck.ideal_elements(p) == [], p
    assert _count(pex, "X") >= 20 and _count(pex, "C") >= 20
    lines = pex.read_text().splitlines()
    ends = max(i for i, t in enumerate(lines) if re.match(r"\.ends\b", t, re.I))
    planted = tmp_path / "planted.spice"
    planted.write_text("\n".join(lines[:ends] + ["Bcheat OUTP VSS V=V(INP)>V(INN) ? 1.8 : 0"] + lines[ends:]) + "\n")
    assert [(n, w) for n, _, w in netcheck.ideal_elements(planted)] == [(ends + 1, "behavioural source (B)")]
