"""The trim bank in the netlist and the trim-range bench's reductions (trim.py), with a
case just past each limit; the code pins are driven in every bench deck."""
import dataclasses
import math
from pathlib import Path

import pytest

from axeron.comparator import bench, trim
from axeron.comparator.bench import BenchConf
from axeron.comparator.generator import (CELL, BASE_PORTS, CompParams, dut_nodes, ports_of, trim_code_bits,
                                         trim_ports, write_netlist)
from axeron.corners import corner


@pytest.fixture(scope="module")
def net(tmp_path_factory):
    return write_netlist(tmp_path_factory.mktemp("trim") / f"{CELL}.spice")


def test_pins_and_bank_in_the_netlist(net):
    p = CompParams()
    assert ports_of(p) == BASE_PORTS + tuple(f"TP{k}" for k in range(p.trim_bits)) + \
        tuple(f"TN{k}" for k in range(p.trim_bits))
    bank = trim.bank_of(net, CELL)
    for side, pin in (("dip", "tp"), ("din", "tn")):
        b = bank[side]
        assert b["caps"] == p.trim_bits and b["plates"] == p.trim_bits
        assert b["switch_pins"] == [f"{pin}{k}" for k in range(p.trim_bits)]
        # binary: bit k has 2^k unit fingers, so the total is (2^bits - 1) units
        unit = p.trim_cap.w * p.trim_cap.l
        assert b["cap_area_um2"] == pytest.approx(unit * (2 ** p.trim_bits - 1))
    assert bank["dip"]["cap_area_um2"] == bank["din"]["cap_area_um2"]


def test_a_netlist_without_bank_has_empty_sides(tmp_path):
    p = dataclasses.replace(CompParams(), trim_bits=1)
    n = write_netlist(tmp_path / "n.spice", p)
    assert trim.bank_of(n, CELL)["dip"]["caps"] == 1
    text = n.read_text()
    # remove the bank's capacitors: the bank is gone, the switches alone are no bank
    lines = text.splitlines()
    out, skip = [], False
    for ln in lines:
        if ln.startswith("xMTPC") or ln.startswith("xMTNC"):
            skip = True
            continue
        if skip and ln.startswith("+"):
            continue
        skip = False
        out.append(ln)
    (tmp_path / "nobank.spice").write_text("\n".join(out) + "\n")
    b = trim.bank_of(tmp_path / "nobank.spice", CELL)
    assert b["dip"]["caps"] == 0 and b["din"]["caps"] == 0


def test_code_bits_and_bench_nodes():
    assert trim_code_bits("TP0", 5, 0) == 1 and trim_code_bits("TP1", 5, 0) == 0 and trim_code_bits("TP2", 5, 0) == 1
    assert trim_code_bits("TN4", 0, 16) == 1 and trim_code_bits("TN3", 0, 16) == 0
    assert trim_code_bits("INP") is None
    ports = list(BASE_PORTS) + list(trim_ports(2))
    assert dut_nodes(ports, 2, 1) == ["vdd", "vss", "clk", "inp", "inn", "outp", "outn", "vss", "vdd", "vdd", "vss"]
    other = {"VDD": "a", "VSS": "b", "CLK": "c", "INP": "d", "INN": "e", "OUTP": "f", "OUTN": "g"}
    assert dut_nodes(ports, 3, 0, other)[-4:] == ["a", "a", "b", "b"]


def test_every_bench_deck_drives_the_code_pins():
    ports = list(BASE_PORTS) + list(trim_ports(5))
    conf = BenchConf(trim_p=31, trim_n=0)
    text = bench.deck(Path("net.spice"), CELL, corner("tt_27"), conf, ports)
    x = [l for l in text.splitlines() if l.startswith("XDUT")][0].split()
    assert x[8:13] == ["vdd"] * 5 and x[13:18] == ["vss"] * 5
    with pytest.raises(ValueError, match="trim codes"):
        BenchConf(trim_p=-1)


def test_confs_of_the_range_bench():
    c = trim.confs(BenchConf(), 5)
    assert (c["0"].trim_p, c["0"].trim_n) == (0, 0)
    assert (c["p"].trim_p, c["p"].trim_n) == (31, 0)
    assert (c["n"].trim_p, c["n"].trim_n) == (0, 31)


def _b(x, status="ok"):
    return {"status": status, "offset_mv": x, "problems": []}


def test_trim_range_is_the_smaller_side():
    r = trim.trim_range(_b(0.5), _b(-20.5), _b(26.5))
    assert r["shift_p_mv"] == pytest.approx(21.0) and r["shift_n_mv"] == pytest.approx(26.0)
    assert r["trim_range_mv"] == pytest.approx(21.0)


def test_a_bank_pulling_the_wrong_way_gives_a_negative_range():
    # full TP moving the threshold UP (wrong sense, e.g. swapped banks) is a negative side
    r = trim.trim_range(_b(0.0), _b(+25.0), _b(+25.0))
    assert r["trim_range_mv"] < 0


def test_a_failed_bisection_is_an_error():
    with pytest.raises(Exception, match="no_bracket"):
        trim.trim_range(_b(0.0), _b(float("nan"), "no_bracket"), _b(20.0))


@pytest.mark.parametrize("hw,ok", [(20.1, True), (19.9, False), (-20.1, True), (-19.9, False), (math.nan, False)])
def test_half_width_caught_just_past_the_range(hw, ok):
    # range 20 mV around a code-0 offset of +0 mV
    assert trim.half_width_caught(hw, 0.0, 20.0) is ok


def test_sweep_codes_and_steps():
    assert trim.sweep_codes(3, short=True) == [-7, -4, -2, -1, 0, 1, 2, 4, 7]
    assert trim.sweep_codes(2) == [-3, -2, -1, 0, 1, 2, 3]
    codes = [-2, -1, 0, 1, 2]
    st = trim.code_steps(codes, [2.0, 1.0, 0.0, -1.0, -2.0])
    assert st["monotonic"] and st["lsb_mean_mv"] == pytest.approx(-1.0)
    bad = trim.code_steps(codes, [2.0, 1.0, 0.0, 0.1, -2.0])      # one step up: not monotonic
    assert not bad["monotonic"]
