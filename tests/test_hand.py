"""The hand analysis (axeron/comparator/hand.py) at tt_27: the split-supply transform on
both views, Cp from the operating point against the AC check and the charge drawn, the
energy formula's proof and its gate (a planted factor of 2 fails), the gain at the
decision, the kit's mismatch against a fixed-seed Monte Carlo, and the Ctail faults.
ngspice runs: 3 (schematic op, split bench, Monte Carlo) + 2 (extracted op, split bench)
+ 4 (two faults, main and split bench), at most 2 at once."""
import math
import shutil
from pathlib import Path

import pytest

from axeron import spec as S
from axeron.comparator import hand, signoff
from axeron.comparator.bench import BenchConf
from axeron.comparator.generator import CELL, CompParams, subckt_ports, write_netlist
from axeron.corners import corner

CONF = BenchConf(cycles=4)           # short form: steady state from cycle 2
SPEC = S.load(Path(__file__).resolve().parents[1] / "axeron/comparator/spec.yaml")
LIMIT_FJ = SPEC.row("energy").max    # the energy row as revised (issue 7: 300 fJ, the brief's 150)
TT = corner("tt_27")
WORKERS = 2
BUILD_PEX = Path(__file__).resolve().parents[1] / "build/comparator/pex/layout/pex/axeron_dbcomp_pex.spice"
# the charge-derived Cp (a circular reference) exceeds the op's by the clock feedthrough
# and wiring couplings: measured 5-13 % over all corners and both views; a factor 1.25
CP_CHARGE_FACTOR = 1.25


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    return tmp_path_factory.mktemp("hand")


@pytest.fixture(scope="module")
def sch(top):
    return write_netlist(top / "schematic" / f"{CELL}.spice")


@pytest.fixture(scope="module")
def pex(top):
    """The extracted netlist the flow left in build/, copied to scratch; when there is
    none (a fresh checkout), extracted here as the flow does (Magic)."""
    dest = top / "pex" / f"{CELL}_pex.spice"
    dest.parent.mkdir(parents=True, exist_ok=True)
    if BUILD_PEX.is_file():
        shutil.copy(BUILD_PEX, dest)
        return dest
    signoff.layout(CompParams(), top / "layout")
    shutil.copy(signoff.pex(top / "layout"), dest)
    return dest


@pytest.fixture(scope="module")
def sch_tt(sch, top):
    return hand.analyse(sch, CELL, [TT], top / "sch_tt", CONF, workers=WORKERS,
                        mc_samples=hand.MC_SAMPLES, progress=lambda s: None)


@pytest.fixture(scope="module")
def pex_tt(pex, top):
    return hand.analyse(pex, CELL, [TT], top / "pex_tt", CONF, extracted_caps=signoff.net_caps(pex),
                        workers=WORKERS, progress=lambda s: None, couplings=signoff.coupling_caps(pex))


@pytest.fixture(scope="module")
def faults(sch_tt, top):
    return hand.ctail_faults(top / "faults", TT, CONF, CompParams(), limit_fj=LIMIT_FJ, workers=WORKERS,
                             progress=lambda s: None, nominal=sch_tt["corners"]["tt_27"])


# ------------------------------------------------------------------ split-supply transform
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_split_moves_exactly_the_two_precharge_devices(view, sch, pex, tmp_path):
    net = sch if view == "schematic" else pex
    before = hand.subckt_devices(net, CELL)
    res = hand.split_precharge_supply(net, CELL, tmp_path / "split.spice")
    after = hand.subckt_devices(tmp_path / "split.spice", CELL)
    assert res["devices"] == len(before) == len(after)
    assert subckt_ports(tmp_path / "split.spice", CELL) == subckt_ports(net, CELL) + ["VDDP"]
    assert len(res["moved"]) == 2
    changed = [(a, b) for a, b in zip(before, after) if a.nets != b.nets]
    assert sorted(b.name for _, b in changed) == sorted(res["moved"])
    for a, b in changed:
        assert a.kind == "pfet" and a.nets["g"] == "clk" and b.nets["b"] == "vdd"
        assert "vddp" in b.nets.values() and "vdd" not in (b.nets["d"], b.nets["s"])
        assert {b.nets["d"], b.nets["s"]} - {"vddp"} <= {"dip", "din"}
    assert sorted({(set(b.nets.values()) & {"dip", "din"}).pop() for _, b in changed}) == ["din", "dip"]
    assert [d.params for d in before] == [d.params for d in after]


def test_split_refuses_a_netlist_without_precharge(sch, tmp_path):
    """Broken case: the precharge PMOS' gates on VSS instead of CLK: nothing to move."""
    text = sch.read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace("+ din CLK VDD VDD", "+ din VSS VDD VDD").replace("+ dip CLK VDD VDD", "+ dip VSS VDD VDD"))
    assert bad.read_text() != text
    with pytest.raises(hand.HandError, match="no precharge PMOS"):
        hand.split_precharge_supply(bad, CELL, tmp_path / "out.spice")


# ------------------------------------------------------------------ Cp
def test_cp_from_the_op_is_sane_and_agrees(sch_tt, pex_tt):
    s, x = sch_tt["corners"]["tt_27"], pex_tt["corners"]["tt_27"]
    for f in (s, x):
        assert 8 < f["cp_ff"] < 80       # v5: pair drains, precharge, latch inputs, the bank's off C, wiring
        assert f["cp_p_ff"] == pytest.approx(f["cp_n_ff"], rel=0.02)
        # the AC admittance of the Di node reads the same C (wiring included when extracted)
        assert f["cp_ac_ff"] == pytest.approx(f["cp_ff"], rel=0.03)
        # the charge-derived Cp (comparison only) is below the op's: the latch returns its
        # input gates' charge in reset, so the formula's Cp leaves them out and lies nearer
        # (v7: Di swings ~1.4 V, and SKY130's junctions grow as Di falls: the charge over the
        # swing then reads the swing-averaged Cp(V) within 10 %, a little above Cp at VDD)
        assert 1 / CP_CHARGE_FACTOR <= f["cp_charge_ff"] / f["cp_ff"] < CP_CHARGE_FACTOR
        assert f["cp_charge_ff"] == pytest.approx(f["cp_swing_avg_ff"], rel=0.10)
        assert f["cp_formula_ff"] < f["cp_ff"]
        assert f["cp_formula_ff"] == pytest.approx(f["cp_ff"] - f["c_ret_ff"])
        assert 1.0 < f["c_ret_ff"] < 6.0      # two latch input gates' worth (1.0 x 0.2 um: ~1.8 fF)
        # the MIM (~2 fF/um2 with its edge) plus the devices on vcap
        p = CompParams()
        assert 1.8 * p.ctail_w * p.ctail_l < f["ctail_ff"] < 2.6 * p.ctail_w * p.ctail_l
        assert f["mim_ff"] < f["ctail_ff"]
    # the extracted Cp is the device part plus the extracted wiring C of the Di nets
    cx = x["caps"]
    # (v5: the trim plates are code pins, so Di's wiring to them is plain Di capacitance)
    assert cx["cp_p_ff"] == pytest.approx(cx["cp_p_dev_ff"] + cx["cp_p_wire_ff"])
    assert "cp_p_plate_fix_ff" not in cx
    assert cx["cp_p_wire_ff"] > 0.5 and x["cp_ff"] > s["cp_ff"]


# ------------------------------------------------------------------ energy formula
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_energy_formula_agrees_with_the_precharge_supply(view, sch_tt, pex_tt):
    f = (sch_tt if view == "schematic" else pex_tt)["corners"]["tt_27"]
    assert f["energy_formula_err"] == pytest.approx(hand.formula_err(f["e_formula_fj"], f["e_pre_meas_fj"]))
    assert f["e_formula_fj"] == pytest.approx(
        2 * f["cp_formula_ff"] * CONF.vdd ** 2 - CONF.vdd * f["cp_formula_ff"] * (f["vd1_v"] + f["vd2_v"]))
    # with the whole Cp (the latch's returned charge counted) it over-predicts by more
    assert f["e_formula_whole_cp_fj"] > f["e_formula_fj"]
    assert hand.formula_agrees(f["energy_formula_err"]) and f["formula_agrees"]
    # VD1/VD2 from the same transient: Di only partly discharged (dynamic bias; v7 with
    # Ctail ~9 x Cp: 0.37 V schematic, 0.71 V extracted at tt; Ctail shorted: ~0 V)
    assert 0.2 < f["vd1_v"] < 1.7 and 0.2 < f["vd2_v"] < 1.7
    # the hand total and the measured total use the same rest: they differ by the formula's error
    assert f["energy_meas_fj"] - f["energy_hand_fj"] == pytest.approx(f["e_pre_meas_fj"] - f["e_formula_fj"])


def test_formula_gate_limits():
    """Just past the tolerance fails on each side; a factor of 2 either way fails."""
    tol = hand.FORMULA_TOL
    assert hand.formula_agrees(0.99 * tol) and hand.formula_agrees(-0.99 * tol)
    assert not hand.formula_agrees(1.01 * tol) and not hand.formula_agrees(-1.01 * tol)
    assert not hand.formula_agrees(float("nan"))


def test_planted_factor_2_in_the_formula_fails(sch_tt, monkeypatch):
    f = sch_tt["corners"]["tt_27"]
    good = hand.energy_formula_fj
    for k in (2.0, 0.5):
        monkeypatch.setattr(hand, "energy_formula_fj", lambda *a, k=k: k * good(*a))
        pairs = hand.pair_sigmas(hand.subckt_devices(sch_tt["netlist"], CELL))
        planted = hand.corner_figures(f["caps"], f["split"], pairs, TT, CONF)
        assert not planted["formula_agrees"], k
        assert abs(planted["energy_formula_err"]) > 0.4


# ------------------------------------------------------------------ gain
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_gain_at_the_decision(view, sch_tt, pex_tt):
    f = (sch_tt if view == "schematic" else pex_tt)["corners"]["tt_27"]
    assert f["gain_formula"] == pytest.approx(2 * f["ctail_ff"] / f["cp_ff"])
    # 2.Ctail/Cp is the gain of a finished quench; v7's Ctail (~9 x Cp) keeps the pair's
    # current flat and the latch decides long before the quench ends: the gain at the
    # decision lies under the formula's ceiling (6.85 against 18.1 at tt), and the
    # extracted Cp lowers the formula more than the decision's gain (13.3 against 6.75)
    assert 0.25 * f["gain_formula"] < f["gain_decision"] < f["gain_formula"]
    assert 0.05 < f["t_int_ns"] < f["delay_meas_ns"]
    # each steady-state cycle's Di split at the decision has the input's sign
    pc = f["split"]["per_cycle"]
    for s, d in list(zip(pc["sign"], pc["ddi"]))[1:]:
        assert s * d > 0


# ------------------------------------------------------------------ offset and noise
def test_kit_mismatch_agrees_with_monte_carlo(sch_tt):
    mc = sch_tt["mc"]
    assert set(mc) == set(hand.PAIR_ROLES)
    for role, m in mc.items():
        assert m["n"] == hand.MC_SAMPLES
        assert hand.mc_agrees(m["kit_formula_pair_mv"], m["sigma_pair_mv"]), role
        # planted: a factor of 2 in the kit-derived sigma, either way, fails the check
        assert not hand.mc_agrees(2 * m["kit_formula_pair_mv"], m["sigma_pair_mv"]), role
        assert not hand.mc_agrees(0.5 * m["kit_formula_pair_mv"], m["sigma_pair_mv"]), role
    assert hand.mc_agrees(1.0, 1.0 / (1 + 0.99 * hand.MC_TOL)) and not hand.mc_agrees(1.0, 1.0 / (1 + 1.01 * hand.MC_TOL))


def test_offset_budget_refers_each_pair(sch_tt):
    f = sch_tt["corners"]["tt_27"]
    o = f["offset"]
    pairs = o["pairs"]
    assert pairs["input_pair"]["gain"] == 1.0 and pairs["input_pair"]["sigma_in_mv"] == pairs["input_pair"]["sigma_dvth_mv"]
    for role in ("latch_in", "latch_xn", "latch_xp"):
        assert pairs[role]["sigma_in_mv"] == pytest.approx(pairs[role]["sigma_dvth_mv"] / f["gain_decision"])
    assert o["sigma_in_mv"] == pytest.approx(math.sqrt(sum(p["sigma_in_mv"] ** 2 for p in pairs.values())))
    # the kit's mismatch: a wider input pair matches better than the minimum latch devices
    assert pairs["input_pair"]["sigma_dvth_mv"] < pairs["latch_in"]["sigma_dvth_mv"] < pairs["latch_xn"]["sigma_dvth_mv"]


def test_noise_budget(sch_tt):
    f = sch_tt["corners"]["tt_27"]
    n = f["noise"]
    kT = hand.K_B * (27 + 273.15)
    assert n["ktc_mv"] == pytest.approx(math.sqrt(2 * kT / (f["cp_ff"] * 1e-15)) / f["gain_decision"] * 1e3)
    assert n["pair_mv"] == pytest.approx(math.sqrt(4 * kT * hand.GAMMA / (f["gain_decision"] * f["cp_ff"] * 1e-15)) * 1e3)
    assert 0.05 < n["ktc_mv"] < n["preamp_mv"] < 5


# ------------------------------------------------------------------ limits
def test_limits_rows_and_a_planted_energy_miss(sch_tt):
    lim = sch_tt["limits"]
    assert set(lim) == {"noise", "energy", "delay", "trim_range", "residual_offset", "area"}
    for row, v in lim.items():
        assert isinstance(v["holds"], bool) and v["basis"] and v["cost"], row
    figs = sch_tt["corners"]
    f = figs["tt_27"]
    brief = hand.BRIEF_ROWS["energy_fj"]
    assert brief == SPEC.row("energy").brief_value      # the hand holds the brief's figures
    need = lim["energy"]["needed_fj"]
    assert lim["energy"]["holds"] == (f["energy_hand_fj"] <= brief and need <= brief)
    assert need >= f["energy_hand_fj"] and lim["energy"]["floor_fj"] < f["energy_hand_fj"]
    devs = hand.subckt_devices(sch_tt["netlist"], CELL)

    def at(total, delay, method_mv=None):
        # the hand energy set to `total` through its VDD rest (the sum the analysis adds up)
        g = dict(f, energy_hand_fj=total, delay_hand_ns=delay,
                 e_vdd_rest_fj=total - f["e_formula_fj"] - f["e_clk_fj"])
        if method_mv is not None:
            g["noise"] = dict(f["noise"], preamp_method_mv=method_mv)
        return {"tt_27": g}
    # planted: the hand energy just past the row, and the delay just past 2 ns: both fail
    lim2 = hand.limits(at(brief + 0.01, 2.001, 0.1), devs, CONF)
    assert not lim2["energy"]["holds"] and not lim2["delay"]["holds"]
    assert lim2["energy"]["proposal_fj"] <= hand.REVISION_MAX * brief
    lim3 = hand.limits(at(brief - 0.01, 1.999, 0.1), devs, CONF)
    assert lim3["energy"]["holds"] and lim3["delay"]["holds"] and lim3["energy"]["proposal_fj"] is None
    # the noise row's share: a pre-amp noisier than its share by the method needs more
    # pre-amp energy, (x / share)^2 of it, and the row fails on that alone
    share = hand.PREAMP_NOISE_SHARE * hand.BRIEF_ROWS["noise_mv"]
    lim4 = hand.limits(at(brief - 0.01, 1.999, 1.2 * share), devs, CONF)
    assert not lim4["noise"]["holds"] and not lim4["energy"]["holds"]
    assert lim4["energy"]["needed_fj"] == pytest.approx(brief - 0.01 + f["e_formula_fj"] * (1.44 - 1), rel=1e-6)
    lim5 = hand.limits(at(brief - 0.01, 1.999, 0.99 * share), devs, CONF)
    assert lim5["noise"]["holds"] and lim5["energy"]["holds"]


# ------------------------------------------------------------------ Ctail faults
def test_the_picked_energy_fault_rises_past_the_limit(faults):
    """v7: with Ctail ~9 x Cp the pre-amp already discharges Di to ~0.4 V, so Ctail shorted
    adds only the rest of the swing and stays under the revised row; the hand analysis
    picks the clock net short (MCKN's gate on VDD: a static path through the whole reset
    half), predicted from its static current and confirmed by the bench."""
    sh, ck, nom = faults["ctail_short"], faults["ckn_gate_vdd"], faults["nominal"]
    assert faults["limit_fj"] == LIMIT_FJ
    # Ctail shorted: Di discharged fully, the pre-amp near 2.VDD.Q(0..VDD) of the Cp(V) curve
    assert sh["vd1_v"] < 0.1 and sh["vd2_v"] < 0.1
    assert sh["e_pre_fj"] == pytest.approx(sh["predicted_pre_cpv_fj"], rel=0.25)
    assert nom["energy_fj"] < sh["energy_fj"] < LIMIT_FJ and not sh["rises_past_limit"]
    assert not sh["predicted_rises_past_limit"]
    # the clock short: tens of uA for the whole reset half, far past the row, hand and bench
    assert 10 < ck["static_current_ua"] < 500
    assert ck["rises_past_limit"] and ck["predicted_rises_past_limit"]
    assert ck["energy_fj"] > 2 * LIMIT_FJ > 2 * nom["energy_fj"]
    assert ck["predicted_energy_fj"] == pytest.approx(ck["energy_fj"], rel=0.3)
    assert faults["confirmed_by"] == ["ckn_gate_vdd"]


def test_ctail_open_lowers_the_preamp_part(faults):
    r, nom = faults["ctail_open"], faults["nominal"]
    assert r["e_pre_fj"] < 0.5 * nom["e_pre_fj"]
    assert r["predicted_pre_fj"] < 0.5 * nom["e_pre_formula_fj"]
    assert not r["rises_past_limit"] and r["energy_fj"] < nom["energy_fj"]
    assert r["vd1_v"] > 1.6 and r["vd2_v"] > 1.6     # Di hardly discharges
