"""The noise bench (axeron/comparator/noise.py): the Gaussian-CDF fit on synthetic
decisions (and a planted factor 2 in its sigma scaling), the gates beside their broken
cases, the noise-source transform on the schematic and on a freshly extracted netlist,
the .noise sizing, the same seed giving the same decisions, and the injected-noise
validation (device noise off, 1 mV rms at the input: the fit returns it within 10 %).

ngspice work (at most 2 processes at once): the sizing, the noiseless centre and two
one-decision device-noise runs in one pool, then the validation sweep (4 points x 250
decisions, forced-step noiseless runs, ~0.06 s per cycle). About 65 s on 2 cores."""
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from axeron.comparator import noise, signoff
from axeron.comparator.bench import BenchConf
from axeron.comparator.generator import CELL, CompParams, write_netlist
from axeron.corners import corner
from axeron.spice import parse_log

TT = corner("tt_27")
CONF = BenchConf()
JOBS = 2
K_B = 1.380649e-23

# validation: 1 mV rms injected, 4 points at mu0 +- 1.2 and +- 1.8 sigma (where a
# decision tells most about sigma), 250 decisions each: 1000 in all, the fit's sigma
# has a standard error of about 4.2 %, the gate is 10 %; two rounds of two runs
VAL_SIGMA_MV = 1.0
VAL_OFFSETS, VAL_DECISIONS = (-1.8, -1.2, 1.2, 1.8), 250
# same-seed check: device noise with fixed densities (the sizing is tested apart)
SEED_DECISIONS = 1


# ------------------------------------------------------------------ fit (no ngspice)
def _synthetic(mu, sigma, dv, n, seed):
    """Binomial counts of decisions drawn by numpy with P(1) = Phi((dv - mu)/sigma)."""
    rng = np.random.default_rng(seed)
    dv = np.asarray(dv, dtype=float)
    return rng.binomial(n, norm.cdf((dv - mu) / sigma))


DV = np.linspace(-2.5, 2.5, 9) * 1.3 + 0.2     # mV: +-2.5 sigma around mu
MU, SIGMA, N = 0.2, 1.3, 400


def test_fit_recovers_known_mu_and_sigma():
    k = _synthetic(MU, SIGMA, DV, N, seed=7)
    f = noise.fit_cdf(DV, k, [N] * len(DV))
    lo, hi = f["sigma_ci_mv"]
    assert lo < SIGMA < hi, f
    assert lo < f["sigma_mv"] < hi
    assert abs(f["mu_mv"] - MU) < 3 * f["mu_se_mv"], f
    # the profile interval and Fisher's agree roughly (symmetric case, many decisions)
    assert (hi - lo) == pytest.approx(2 * 1.96 * f["sigma_se_mv"], rel=0.25)
    assert noise.validation_ok(f["sigma_mv"], SIGMA)


def test_fit_covers_the_truth_over_seeds():
    """20 synthetic data sets: the 95 % profile interval holds the true sigma in most."""
    hits = 0
    for seed in range(20):
        k = _synthetic(MU, SIGMA, DV, 150, seed=100 + seed)
        lo, hi = noise.fit_cdf(DV, k, [150] * len(DV))["sigma_ci_mv"]
        hits += lo <= SIGMA <= hi
    assert hits >= 16, hits


def test_planted_factor_two_in_sigma_scaling_fails(monkeypatch):
    """A factor 2 planted in the model's z (so the fitted sigma is half the truth): the
    CI no longer holds the true sigma and the validation gate fails."""
    k = _synthetic(MU, SIGMA, DV, N, seed=7)
    monkeypatch.setattr(noise, "_z", lambda dv, mu, s: (dv - mu) / (2 * s))
    f = noise.fit_cdf(DV, k, [N] * len(DV))
    lo, hi = f["sigma_ci_mv"]
    assert not (lo <= SIGMA <= hi), f
    assert not noise.validation_ok(f["sigma_mv"], SIGMA)
    assert f["sigma_mv"] == pytest.approx(SIGMA / 2, rel=0.15)


def test_fit_rejects_bad_counts():
    with pytest.raises(ValueError):
        noise.fit_cdf([0.0, 1.0], [3, 11], [10, 10])
    with pytest.raises(ValueError):
        noise.fit_cdf([0.0], [3], [10])


def test_gates_and_their_broken_cases():
    assert noise.validation_ok(1.099, 1.0) and noise.validation_ok(0.901, 1.0)
    assert not noise.validation_ok(1.101, 1.0) and not noise.validation_ok(0.899, 1.0)
    assert not noise.validation_ok(float("nan"), 1.0)
    assert noise.reset_noise_ok(114.9, 100.0) and noise.reset_noise_ok(85.1, 100.0)
    assert not noise.reset_noise_ok(115.1, 100.0) and not noise.reset_noise_ok(84.9, 100.0)


def test_reset_noise_reduction():
    """reset_noise(): pooled std with each run's mean removed, against sqrt(2kT/Cp)."""
    kT = K_B * 300.15
    cp = 20e-15
    s = math.sqrt(2 * kT / cp)
    rng = np.random.default_rng(3)
    pts = [{"rdi_v": list(0.004 * i + rng.normal(0, s, 400))} for i in range(4)]  # offsets removed
    r = noise.reset_noise(pts, 20.0, 20.0, 27.0)
    assert r["expected_uv"] == pytest.approx(s * 1e6, rel=1e-9)
    assert r["ratio"] == pytest.approx(1.0, abs=0.06) and r["ok"]
    pts2 = [{"rdi_v": list(np.asarray(p["rdi_v"]) * 1.2)} for p in pts]   # 20 % too much: fails
    assert not noise.reset_noise(pts2, 20.0, 20.0, 27.0)["ok"]


# ------------------------------------------------------------ transform (no ngspice)
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The schematic (generator) and an extracted netlist (Magic, written here)."""
    top = tmp_path_factory.mktemp("noise_nets")
    sch = write_netlist(top / "sch.spice")
    signoff.layout(CompParams(), top / "layout")
    ext = signoff.pex(top / "layout")
    return {"schematic": sch, "extracted": ext}


# noisy devices per group: schematic M1/M2, M4/M5, M3A, M6..M16 with the stacked tail
# M8S; the extraction splits each input device into its fingers (M3A is one finger)
EXPECTED = {"schematic": {"pair": 2, "precharge": 2, "tail": 1, "latch": 12},
            "extracted": {"pair": 2 * CompParams().pair.nf, "precharge": 2, "tail": 1, "latch": 12}}


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_transform_inserts_one_source_per_noisy_device(netlists, view, tmp_path):
    net = netlists[view]
    devs = noise.noisy_devices(net, CELL)
    groups = {}
    for m in devs:
        groups[noise.device_group(m)] = groups.get(noise.device_group(m), 0) + 1
    assert groups == EXPECTED[view]
    dens = {m.name: {"cmp": 1e-24 * (i + 1), "rst": 3e-25} for i, m in enumerate(devs)}
    out = noise.add_noise_sources(net, CELL, tmp_path / "noisy.spice", dens, ts_ps=20.0)
    src = noise.noise_sources_in(out, CELL)
    assert set(src) == {m.key for m in devs}
    for m in devs:
        assert src[m.key] == (m.d, m.s), m      # across that device's drain and source
    text = out.read_text()
    assert text.count("TRRANDOM(2 20p 0 1 0)") == len(devs)
    # the amplitude written for the first device: sqrt(S/(2 TS))
    m0 = devs[0]
    line = next(ln for ln in text.splitlines() if ln.startswith(f"BNZ_{m0.key} "))
    a_c = math.sqrt(1e-24 / (2 * 20e-12))
    a_r = math.sqrt(3e-25 / (2 * 20e-12))
    assert f"{a_r:.6e}" in line and f"{a_c - a_r:.6e}" in line
    # nothing else changed: the original file with one block inserted before the cell's .ends
    orig, lines = net.read_text().splitlines(), text.splitlines()
    start = next(i for i, ln in enumerate(orig) if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
                 and ln.split()[1] == CELL)
    end = next(i for i in range(start, len(orig)) if orig[i].strip().lower().startswith(".ends"))
    n_add = len(lines) - len(orig)
    assert lines[:end] == orig[:end] and lines[end + n_add:] == orig[end:]
    assert all(ln.startswith(("* ", "VNW_", "BNZ_")) for ln in lines[end:end + n_add])
    assert n_add == 1 + 3 * len(devs)          # a header, then comment, unit noise, source each
    # a float density: a constant amplitude sqrt(S/(2 TS)) on the unit TRRANDOM
    out2 = noise.add_noise_sources(net, CELL, tmp_path / "plain.spice", {m0.name: 2e-24}, ts_ps=10.0)
    plain = [ln for ln in out2.read_text().splitlines() if ln.startswith(("BNZ_", "VNW_"))]
    vss = next(p for p in noise.subckt_ports(net, CELL) if p.upper() == "VSS")
    assert plain == [f"VNW_{m0.key} nw_{m0.key} {vss} DC 0 TRRANDOM(2 10p 0 1 0)",
                     f"BNZ_{m0.key} {m0.d} {m0.s} I = v(nw_{m0.key},{vss}) * {math.sqrt(2e-24 / 20e-12):.6e}"]


def test_transform_refuses_an_unknown_device(netlists, tmp_path):
    with pytest.raises(ValueError, match="no MOS instance"):
        noise.add_noise_sources(netlists["schematic"], CELL, tmp_path / "x.spice", {"xM99": 1e-24})
    with pytest.raises(RuntimeError, match="no .subckt"):
        noise.add_noise_sources(netlists["schematic"], "nocell", tmp_path / "x.spice", {"xM1": 1e-24})


# ------------------------------------------------------------------- ngspice: stage 1
@pytest.fixture(scope="module")
def stage1(netlists, tmp_path_factory):
    """In one pool of 2: the .noise sizing, the noiseless centre and two one-decision
    device-noise runs with the same seed, of the schematic at tt_27."""
    top = tmp_path_factory.mktemp("noise_runs")
    sch = netlists["schematic"]
    devs = noise.noisy_devices(sch, CELL)
    # fixed densities (the sizing's own result is checked apart): 3e-23 A^2/Hz on the
    # pair, 3e-24 elsewhere in comparison, 3e-24 on everything in reset
    dens = {m.name: {"cmp": 3e-23 if noise.device_group(m) == "pair" else 3e-24, "rst": 3e-24} for m in devs}
    noisy = noise.add_noise_sources(sch, CELL, top / "noisy.spice", dens, ts_ps=noise.TS_PS)
    pt = lambda name, seed: (noise.run_point, noisy, CELL, TT, top / name, CONF, 0.0, SEED_DECISIONS, seed,
                              noise.TS_PS)
    jobs = {"sizing": (noise.size_densities, sch, CELL, TT, top / "sizing", CONF),
            "center": (noise.find_center, sch, CELL, TT, top / "center", CONF),
            "seed5": pt("seed5", 5), "seed5_again": pt("seed5_again", 5)}
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        futs = {k: ex.submit(fn, *args) for k, (fn, *args) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_sizing_from_noise_analysis(stage1):
    sz = stage1["sizing"]
    dev = sz["devices"]
    by = lambda g: [v for v in dev.values() if v["group"] == g]
    pair, pre = by("pair"), by("precharge")
    assert len(pair) == 2 and len(pre) == 2
    for v in pair:
        # on at the comparison start (80 uA), off in reset; white (flat over 1 MHz..1 GHz)
        assert 5e-24 < v["s_cmp"] < 2e-22 and v["s_rst"] < 1e-3 * v["s_cmp"], v
        assert v["spread_cmp"] < 1.05
    for v in pre:
        # the precharge PMOS: off when the clock has risen, on (triode) in reset
        assert v["s_cmp"] < 1e-3 * v["s_rst"], v
    # in reset its density is the model's thermal noise of the on-resistance: near 4kT/R
    assert 0.7 < sz["pre_nyquist_ratio_dip"] < 1.05, sz
    assert 0.7 < sz["pre_nyquist_ratio_din"] < 1.05, sz
    # v4: the MOS capacitor and the trim bank's off capacitors, about 41 fF
    assert 10 < sz["cp_dip_ff"] < 60 and sz["cp_din_ff"] == pytest.approx(sz["cp_dip_ff"], rel=0.02)
    assert 1e3 < sz["r_pre_dip_ohm"] < 2e4
    assert 10 < sz["tau_reset_ps"] < 800   # v4: Cp ~41 fF, ~435 ps at tt
    # the comparison-start point: the pair conducts, the holds carry its current
    assert 20e-6 < sz["op"]["cmp_ihn"] < 300e-6 and sz["op"]["rst_ihn"] < 1e-8
    # at Di the pair's noise is nearly all (the tail is common mode, the MOS caps shorted)
    assert sz["di_share"]["pair"] > 0.99 and sz["di_share"].get("tail", 0.0) < 1e-6


def test_center_is_the_noiseless_threshold(stage1):
    c = stage1["center"]
    assert abs(c["mu0_mv"]) < 0.1          # the symmetric schematic
    assert c["resolution_mv"] < 0.01


def test_same_seed_gives_the_same_decisions(stage1):
    a, b = stage1["seed5"], stage1["seed5_again"]
    assert len(a["dec_v"]) == SEED_DECISIONS
    assert a["dec_v"] == b["dec_v"] and a["rdi_v"] == b["rdi_v"]   # to the last printed digit
    assert a["ones"] == b["ones"]
    for r in (a, b):
        assert all(abs(d) >= CONF.vdd / 2 for d in r["dec_v"])       # settled decisions
        assert 0 < abs(r["rdi_v"][0]) < 0.01                         # mV-scale reset noise


# ------------------------------------------------------------------- ngspice: stage 2
@pytest.fixture(scope="module")
def validation(netlists, stage1, tmp_path_factory):
    top = tmp_path_factory.mktemp("noise_val")
    return noise.run(netlists["schematic"], CELL, TT, top, CONF, VAL_DECISIONS, len(VAL_OFFSETS), seed=21,
                     jobs=JOBS, sigma_guess_mv=VAL_SIGMA_MV, offsets_sigmas=VAL_OFFSETS, groups=(),
                     input_noise_mv=VAL_SIGMA_MV, center_mv=stage1["center"]["mu0_mv"], progress=lambda s: None)


def test_injected_noise_is_recovered(validation):
    r = validation
    assert r["ts_ps"] is None and "densities" not in r                # device noise off
    assert sum(p["n"] for p in r["points"]) == len(VAL_OFFSETS) * VAL_DECISIONS
    # the TRRANDOM input source gave the sigma asked for (read back from the circuit)
    assert r["injected"]["readback_mv"] == pytest.approx(VAL_SIGMA_MV, rel=0.06)
    assert r["injected"]["fit_ok"] and noise.validation_ok(r["noise_mv"], VAL_SIGMA_MV)
    lo, hi = r["noise_ci_mv"]
    assert lo < VAL_SIGMA_MV < hi
    assert abs(r["mu_mv"] - r["center"]["mu0_mv"]) < 0.2
    assert r["undecided"] == 0
    assert Path(r["png"]).is_file() and Path(r["png"]).stat().st_size > 10_000


def test_other_seeds_draw_other_noise(validation):
    """Each point has its own seed: the injected samples the runs read back differ."""
    top = Path(validation["png"]).parent
    seqs = []
    for i, p in enumerate(validation["points"]):
        v = parse_log((top / f"pt{i:02d}" / "sweep.log").read_text())
        assert p["seed"] == 21 + i
        seqs.append(np.array([v[f"vin_{k}"] for k in range(2, p["n"] + 2)]) * 1e3 - p["dv_mv"])
    for i in range(1, len(seqs)):
        assert abs(np.corrcoef(seqs[0], seqs[i])[0, 1]) < 0.2


def test_validation_decisions_follow_the_readback_input(validation):
    """Device noise off: every decision is the sign of the input the comparison saw (read
    back from the circuit) against the noiseless threshold."""
    top = Path(validation["png"]).parent
    mu0 = validation["center"]["mu0_mv"]
    wrong = 0
    for i, p in enumerate(validation["points"]):
        v = parse_log((top / f"pt{i:02d}" / "sweep.log").read_text())
        for k in range(2, p["n"] + 2):
            wrong += (v[f"vin_{k}"] * 1e3 > mu0) != (v[f"dec_{k}"] > 0)
    assert wrong <= 2, wrong
    assert json.loads((top / "noise.json").read_text())["noise_mv"] == pytest.approx(validation["noise_mv"])


def test_windowed_unit_noise_is_seeded_and_zero_between_windows():
    """The windowed unit noise: the same (seed, source) gives the same PWL, another source or
    seed another one; the samples are unit gaussian; it is zero between the windows."""
    import numpy as np
    from axeron.comparator import noise
    starts = [19.0, 59.0, 99.0]
    a = noise.window_pwl(3, 0, starts, 75, 40.0)
    assert a == noise.window_pwl(3, 0, starts, 75, 40.0)
    assert a != noise.window_pwl(3, 1, starts, 75, 40.0) and a != noise.window_pwl(4, 0, starts, 75, 40.0)
    tok = a.split()
    t = np.array([float(x.rstrip("n")) for x in tok[0::2]])
    v = np.array([float(x) for x in tok[1::2]])
    assert np.all(np.diff(t) > 0)                      # a valid PWL: time strictly increasing
    inside = v[1:]
    assert abs(np.std(inside) - 1.0) < 0.15 and len(inside) == 3 * 75
    for t0 in starts:                                  # each window opens and closes at zero
        i0 = int(np.argmin(abs(t - t0)))
        assert v[i0] == 0.0 and v[i0 + 74] == 0.0
    # a window sample instant never coincides with a clock edge (edges are TS/2 off the grid)
    off = 40.0 / 2000.0
    for t0 in starts:
        edge = t0 + 1.0 + off
        assert np.min(abs(t - edge)) >= off - 1e-9


def test_latch_noise_starts_with_the_latch_clock(tmp_path):
    """A latch device's comparison density is gated by clkd (the latch is off while CLK is
    high and clkd low); a pre-amp device's follows CLK alone."""
    from axeron.comparator.generator import write_netlist
    net = write_netlist(tmp_path / "n.spice")
    assert noise.latch_clock_net(net, CELL).lower() == "clkd"
    dens = {"xM9": {"cmp": 1e-22, "rst": 1e-24, "cmp_gate": "clkd"}, "xM1": {"cmp": 1e-22, "rst": 1e-24}}
    out = noise.add_noise_sources(net, CELL, tmp_path / "nz.spice", dens, 20.0, 1.8)
    lines = {l.split()[0]: l for l in out.read_text().splitlines() if l.startswith("BNZ_")}
    assert "v(clkd,VSS)" in lines["BNZ_xm9"] and "v(CLK,VSS)" in lines["BNZ_xm9"]
    assert "clkd" not in lines["BNZ_xm1"] and "v(CLK,VSS)" in lines["BNZ_xm1"]
    # the old design (no clkd net) has no gate
    old = tmp_path / "old.spice"
    old.write_text(net.read_text().replace("clkd", "clk_x"))
    assert noise.latch_clock_net(old, CELL) is None
