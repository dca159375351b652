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
    for side, pin in (("dip", "TP"), ("din", "TN")):
        b = bank[side]
        assert b["caps"] == p.trim_bits and b["plates"] == p.trim_bits
        # each capacitor's plate (drain = source) is its code pin
        assert b["code_pins"] == [f"{pin}{k}" for k in range(p.trim_bits)]
        # binary: bit k has 2^k unit fingers, so the total is (2^bits - 1) units
        unit = p.trim_cap.w * p.trim_cap.l
        assert b["cap_area_um2"] == pytest.approx(unit * (2 ** p.trim_bits - 1))
    assert bank["dip"]["cap_area_um2"] == bank["din"]["cap_area_um2"]


def test_a_netlist_without_bank_has_empty_sides(tmp_path):
    p = dataclasses.replace(CompParams(), trim_bits=1)
    n = write_netlist(tmp_path / "n.spice", p)
    assert trim.bank_of(n, CELL)["dip"]["caps"] == 1
    text = n.read_text()
    # remove the bank's capacitors: the bank is gone, the code pins alone are no bank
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


def test_a_floating_plate_is_no_code_pin(tmp_path):
    """A capacitor whose plate is an internal net (a floating plate) is not a built bank
    bit: flow.trim_bank_of's `built` turns false."""
    from axeron.comparator.flow import trim_bank_of
    n = write_netlist(tmp_path / f"{CELL}.spice")
    assert trim_bank_of(n)["built"]
    lines = n.read_text().splitlines()
    i = next(j for j, ln in enumerate(lines) if ln.startswith("xMTPC0"))
    assert lines[i + 1].split()[1:4] == ["TP0", "dip", "TP0"]
    lines[i + 1] = lines[i + 1].replace("TP0", "bp0")
    (tmp_path / "floating.spice").write_text("\n".join(lines) + "\n")
    b = trim_bank_of(tmp_path / "floating.spice")
    assert b["dip"]["code_pins"] == ["TP1", "TP2", "TP3", "TP4"] and not b["built"]


def test_code_bits_and_bench_nodes():
    assert trim_code_bits("TP0", 5, 0) == 1 and trim_code_bits("TP1", 5, 0) == 0 and trim_code_bits("TP2", 5, 0) == 1
    assert trim_code_bits("TN4", 0, 16) == 1 and trim_code_bits("TN3", 0, 16) == 0
    assert trim_code_bits("INP") is None
    ports = list(BASE_PORTS) + list(trim_ports(2))
    # active low: a set bit ties its pin (the capacitor's plate) to VSS, a clear bit to VDD
    assert dut_nodes(ports, 2, 1) == ["vdd", "vss", "clk", "inp", "inn", "outp", "outn", "vdd", "vss", "vss", "vdd"]
    other = {"VDD": "a", "VSS": "b", "CLK": "c", "INP": "d", "INN": "e", "OUTP": "f", "OUTN": "g"}
    assert dut_nodes(ports, 3, 0, other)[-4:] == ["b", "b", "a", "a"]


def test_every_bench_deck_drives_the_code_pins():
    ports = list(BASE_PORTS) + list(trim_ports(5))
    conf = BenchConf(trim_p=31, trim_n=0)
    text = bench.deck(Path("net.spice"), CELL, corner("tt_27"), conf, ports)
    x = [l for l in text.splitlines() if l.startswith("XDUT")][0].split()
    assert x[8:13] == ["vss"] * 5 and x[13:18] == ["vdd"] * 5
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
