"""Fast tests of the quantizer's bench measures, its stimuli, its sizing composition and its model
(no simulator): parsers on synthetic and garbled output, the bisection replayed in both
directions and outside its bracket, statistics on unequal draws in both orders, ramp and code
judgements, the stimuli's timing."""
from __future__ import annotations

import math

import numpy as np
import pytest

from covast.benches import quant2b as qb

TM = qb.Timing(t_q=10e-6, t_en=2.1e-6, t_clk=2e-6)
CENTRES = [1.698, 2.108, 2.428, 2.524]


# --------------------------------------------------------------------------- helpers
def sar_decisions(true_thr, centres=CENTRES, half=qb.BRACKET_HALF_V, steps=qb.STEPS):
    """Decision records of an ideal comparator (D = VIN > threshold) under the bisection rule,
    computed here independently of the bench's replay: threshold i's block of steps + 1 periods,
    the first at its centre, then its tests."""
    dec = []
    for i in range(4):
        x = centres[i]
        dec.append({"p": len(dec), "vin": x, "d": [int(x > t) for t in true_thr], "vdd": 1.2, "problems": []})
        for m in range(steps):
            vin = x
            d = [int(vin > t) for t in true_thr]
            dec.append({"p": len(dec), "vin": vin, "d": d, "vdd": 1.2, "problems": []})
            x = vin - half / 2 ** (m + 1) if d[i] else vin + half / 2 ** (m + 1)
    assert len(dec) == qb.n_periods_sar(steps)
    return dec


# --------------------------------------------------------------------------- bisection
@pytest.mark.parametrize("offset", [+0.0123, -0.0271, +0.00001, -0.079, +0.0799])
def test_bisection_both_directions(offset):
    true = [c + offset for c in CENTRES]
    found, problems = qb.replay_bisection(sar_decisions(true), CENTRES, qb.BRACKET_HALF_V, qb.STEPS)
    assert problems == []
    res = qb.BRACKET_HALF_V / 2 ** qb.STEPS
    for f, t in zip(found, true):
        assert abs(f - t) <= res + 1e-12
    assert res < 0.05e-3          # well under 0.1 mV


@pytest.mark.parametrize("offset", [+0.0801, -0.0801])
def test_bisection_outside_bracket_fails(offset):
    true = [c + offset for c in CENTRES]
    _found, problems = qb.replay_bisection(sar_decisions(true), CENTRES, qb.BRACKET_HALF_V, qb.STEPS)
    assert len(problems) == 4 and all("outside" in p for p in problems)


def test_bisection_wrong_vin_or_undecided_fails():
    dec = sar_decisions([c + 0.01 for c in CENTRES])
    dec[qb.sar_period(1, 2, qb.STEPS)]["vin"] += 2e-6
    _f, problems = qb.replay_bisection(dec, CENTRES, qb.BRACKET_HALF_V, qb.STEPS)
    assert any("the bisection asks" in p for p in problems)
    dec = sar_decisions([c + 0.01 for c in CENTRES])
    dec[qb.sar_period(1, 3, qb.STEPS)]["d"][1] = None
    _f, problems = qb.replay_bisection(dec, CENTRES, qb.BRACKET_HALF_V, qb.STEPS)
    assert any("undecided" in p for p in problems)
    _f, problems = qb.replay_bisection(dec[:10], CENTRES, qb.BRACKET_HALF_V, qb.STEPS)
    assert any("missing" in p for p in problems)


# --------------------------------------------------------------------------- statistics
def test_mc_statistics_values_and_both_orders():
    rng = np.random.default_rng(3)
    errs = rng.normal(0, 1e-3, size=(32, 4)) * np.array([1, 2, 3, 4]) + np.array([0, 1e-3, -2e-3, 0])
    s = qb.mc_statistics(errs.tolist())
    for i in range(4):
        col = errs[:, i]
        assert math.isclose(s[f"err_mean_{i + 1}"], col.mean(), rel_tol=1e-12)
        assert math.isclose(s[f"err_sigma_{i + 1}"], col.std(ddof=1), rel_tol=1e-12)
        assert math.isclose(s[f"err_3sig_{i + 1}"], abs(col.mean()) + 3 * col.std(ddof=1), rel_tol=1e-12)
    worst = max(s[f"err_3sig_{i + 1}"] for i in range(4))
    assert s["thr_err_3sig_max"] == worst
    assert s["n_draws"] == 32
    # the greatest, whichever threshold holds it (columns reversed: the same greatest)
    s2 = qb.mc_statistics(errs[:, ::-1].tolist())
    assert s2["thr_err_3sig_max"] == worst
    assert s2["err_3sig_1"] == s["err_3sig_4"]
    # a negative mean counts by its magnitude
    neg = (-np.abs(errs) - 5e-3).tolist()
    assert qb.mc_statistics(neg)["thr_err_3sig_max"] > 5e-3


def test_mc_statistics_refuses_bad_input():
    with pytest.raises(qb.BenchError):
        qb.mc_statistics([[0.0] * 4])
    with pytest.raises(qb.BenchError):
        qb.mc_statistics([[0.0] * 3, [0.0] * 3])
    with pytest.raises(qb.BenchError):
        qb.mc_statistics([[0.0] * 4, [float("nan")] * 4])


def test_draws_must_differ():
    assert qb.draws_differ([[1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.00001]]) == ""
    assert "same thresholds" in qb.draws_differ([[1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0]])


# --------------------------------------------------------------------------- ramp and code
def test_ramp_threshold_and_its_failures():
    vins = [1.0 + 0.00025 * k for k in range(10)]
    thr, why = qb.ramp_threshold(vins, [0, 0, 0, 1, 1, 1, 1, 1, 1, 1], 0.00025)
    assert why == "" and math.isclose(thr, vins[3] - 0.000125)
    assert "not monotonic" in qb.ramp_threshold(vins, [0, 0, 1, 0, 1, 1, 1, 1, 1, 1], 0.00025)[1]
    assert "below the ramp" in qb.ramp_threshold(vins, [1] * 10, 0.00025)[1]
    assert "above the ramp" in qb.ramp_threshold(vins, [0] * 10, 0.00025)[1]
    assert "undecided" in qb.ramp_threshold(vins, [0, None] + [1] * 8, 0.00025)[1]


def test_code_plan_expected_codes():
    plan = qb.code_plan(CENTRES)
    judged = [x for k, x in enumerate(plan) if k not in (0, 6)]
    assert [c for _v, _x, c in judged[:5]] == [(1, 1, 1, 1), (0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0)]
    assert {v for v, _x, _c in plan} == {1.1, 1.3}
    # a VIN on a scaled threshold is refused (the expected code would be a guess)
    with pytest.raises(qb.BenchError):
        qb.code_plan([1.5, 2.0, 2.5, 3.0 * 1.2 / 1.3])


def test_decisions_read_levels_and_flag_middle():
    t = np.linspace(0, 2 * TM.t_q, 20001)
    vdd = np.full_like(t, 1.2)
    vin = np.where(t < TM.t_q, 1.8, 2.2)
    d_hi, d_lo, d_mid = np.full_like(t, 1.19), np.full_like(t, 0.01), np.full_like(t, 0.6)
    dec = qb.decisions(t, vin, [d_hi, d_lo, d_mid, d_hi], vdd, TM, 2)
    assert dec[0]["d"] == [1, 0, None, 1] and dec[0]["problems"]
    assert math.isclose(dec[1]["vin"], 2.2)
    with pytest.raises(qb.BenchError):
        qb.decisions(t, vin, [d_hi] * 4, vdd, TM, 3)


# --------------------------------------------------------------------------- ngspice output
GOOD = """ngspice banner
COVAST_SETTINGS num_threads=1 ngbehavior=hsa
COVAST_DRAW_BEGIN 3
thr1 = 1.698
thr2 = 2.108
COVAST_DRAW_END 3
COVAST_END
"""


def test_parse_output_good():
    vals, problems = qb.parse_output(GOOD, ("thr1", "thr2"), [3])
    assert problems == [] and vals == {3: {"thr1": 1.698, "thr2": 2.108}}


@pytest.mark.parametrize("garble,needle", [
    (lambda s: s.replace("COVAST_SETTINGS num_threads=1", "COVAST_SETTINGS num_threads=2"), "settings"),
    (lambda s: s.replace("COVAST_END\n", ""), "end sentinel"),
    (lambda s: s.replace("thr2 = 2.108", "thr2 = nan"), "thr2 is nan"),
    (lambda s: s.replace("thr2 = 2.108", "thr2 = two"), "not a number"),
    (lambda s: s.replace("thr2 = 2.108", "thr2 2.108"), "unparsed"),
    (lambda s: s.replace("thr2 = 2.108\n", ""), "thr2 missing"),
    (lambda s: s.replace("COVAST_DRAW_END 3", "COVAST_DRAW_END 4"), "no output block"),
    (lambda s: s.replace("ngspice banner", "Error: timestep too small"), "ngspice output"),
    (lambda s: s[: len(s) // 2], "end sentinel"),
    (lambda s: "", "settings"),
])
def test_parse_output_garbled_fails(garble, needle):
    _vals, problems = qb.parse_output(garble(GOOD), ("thr1", "thr2"), [3])
    assert problems and any(needle in p for p in problems), problems


def test_parse_output_unknown_or_repeated_block():
    text = GOOD.replace("COVAST_END", "COVAST_DRAW_BEGIN 9\nthr1 = 1\nthr2 = 2\nCOVAST_DRAW_END 9\nCOVAST_END")
    assert any("unknown circuits" in p for p in qb.parse_output(text, ("thr1", "thr2"), [3])[1])
    text = GOOD.replace("COVAST_END", "COVAST_DRAW_BEGIN 3\nthr1 = 1\nthr2 = 2\nCOVAST_DRAW_END 3\nCOVAST_END")
    assert any("printed twice" in p for p in qb.parse_output(text, ("thr1", "thr2"), [3])[1])


# --------------------------------------------------------------------------- stimuli and timing
def test_timing_checks():
    TM.check()
    with pytest.raises(qb.BenchError):
        qb.Timing(10e-6, 2.1e-6, 2.2e-6).check()        # CLK after EN falls
    qb.Timing(10e-6, 8.85e-6, 8.75e-6).check()          # EN low 1.15 us: room enough
    with pytest.raises(qb.BenchError):
        qb.Timing(10e-6, 10e-6 - 199e-9, 2e-6).check()  # EN low for less than 100 edges
    qb.Timing(10e-6, 10e-6 - 200e-9, 2e-6).check()      # just enough
    a, b = TM.sample(0)
    assert TM.en_fall(0) < a < b < TM.t_q


def test_sar_stimulus_structure():
    text = qb.sar_stimulus(CENTRES, 0.04, 3, TM)
    assert text.count("\nCb") == 12 and ".subckt quant2b_stim VIN D1 D2 D3 D4 VDD VSS" in text
    assert text.rstrip().endswith(".ends quant2b_stim")
    assert "Vw15 " in text and "Vw16 " not in text           # periods 0..15 (four blocks of 1 + 3)
    assert [qb.sar_period(i, 0, 3) for i in range(4)] == [1, 5, 9, 13]
    with pytest.raises(qb.BenchError):
        qb.sar_stimulus(CENTRES[:3], 0.04, 3, TM)


def test_staircase_and_ramp_values():
    vals = qb.ramp_values(2.0)
    assert vals[0] == vals[1] and math.isclose(vals[-1], 2.0 + qb.RAMP_HALF_V)
    assert all(math.isclose(b - a, qb.RAMP_STEP_V) for a, b in zip(vals[1:], vals[2:]))
    text = qb.staircase_stimulus([1.0, 2.0, 3.0], TM, "x")
    assert "PWL(" in text and "Vvin VIN VSS" in text
    with pytest.raises(qb.BenchError):
        qb.staircase_stimulus([], TM, "x")


def test_strip_and_check_testbench():
    tb = ("x1 vin en clk vdd vss d1 d2 d3 d4 quant2b\nxstim vin d1 d2 d3 d4 vdd vss quant2b_stim\n"
          ".subckt quant2b VIN EN CLK VDD VSS D1 D2 D3 D4\n.ends\n.end\n")
    body = qb.strip_subckts(tb)
    assert ".subckt" not in body
    qb.check_testbench(body)
    with pytest.raises(qb.BenchError):
        qb.check_testbench(body.replace("vin en clk", "en vin clk"))
    with pytest.raises(qb.BenchError):
        qb.strip_subckts(".subckt a\nx\n")


# --------------------------------------------------------------------------- sizing composition
def test_sizing_composes_the_blocks():
    from covast.sizing import clkcmp as sc
    from covast.sizing import qdiv as sq
    from covast.sizing import quant2b as s
    vals = s.param_values()
    assert set(vals) == set(sq.param_values(sq.load_sizing())) | set(sc.param_values(sc.load_sizing(
        s.CELLS / "clkcmp" / "sizing.json")))
    exp = s.expected_devices()
    n_q = len(sq.expected_devices(sq.load_sizing()))
    n_c = len(sc.expected_devices(sc.load_sizing(s.CELLS / "clkcmp" / "sizing.json")))
    assert len(exp) == n_q + 4 * n_c
    assert all(k.split(".")[0] in ("XDIV", "XC1", "XC2", "XC3", "XC4") for k in exp)
    # comparator i's input devices sit on Ti and its own reference node Ri (VREF is the
    # divider's inner net); its inner nets carry the instance
    nets_c1 = {n for k, (_m, nets, _s) in exp.items() if k.startswith("XC1.") for n in nets}
    assert {"T1", "R1", "CLK", "D1", "D1N", "VDD", "VSS"} <= nets_c1
    assert not {"T2", "D2", "R2", "VREF", "INP", "OUTP"} & nets_c1
    nets_div = {n for k, (_m, nets, _s) in exp.items() if k.startswith("XDIV.") for n in nets}
    assert {"R1", "R2", "R3", "R4", "XDIV.VREF"} <= nets_div and "VREF" not in nets_div
    assert any(n.startswith("XC1.") for n in nets_c1)
    counts = s.expected_counts()
    cq = sq.expected_counts(sq.load_sizing())
    cc = sc.expected_counts(sc.load_sizing(s.CELLS / "clkcmp" / "sizing.json"))
    assert counts == {k: cq.get(k, 0) + 4 * cc.get(k, 0) for k in set(cq) | set(cc)}


def test_sizing_refuses_a_parameter_of_both_blocks(monkeypatch):
    from covast.sizing import clkcmp as sc
    from covast.sizing import qdiv as sq
    from covast.sizing import quant2b as s
    name = next(iter(sq.param_values(sq.load_sizing())))
    monkeypatch.setattr(sc, "param_values", lambda _s: {name: 1.0})
    with pytest.raises(s.SizingError, match="given by both"):
        s.param_values()


def test_sizing_file_is_what_is_computed(tmp_path):
    from covast.sizing import quant2b as s
    assert s.load_sizing() == s.compute()
    bad = tmp_path / "sizing.json"
    bad.write_text('{"cell": "quant2b"}')
    with pytest.raises(s.SizingError):
        s.load_sizing(bad)
    assert s.main(["--check"]) == 0


# --------------------------------------------------------------------------- independent model
def _model_ctx(tmp_path):
    from covast.sizing import quant2b_model as m
    spec = {"corners": {"nominal": "tt_27"}}
    return m, m.prepare(spec, "sch", tmp_path)


def test_model_thresholds_and_sigma(tmp_path):
    from covast.sizing import clkcmp as sc
    from covast.sizing import qdiv as sq
    m, ctx = _model_ctx(tmp_path)
    qs = sq.load_sizing()
    real = qs["predicted"]["thresholds_realized_v"]
    p = m.predict(ctx, "tt_27", "thresholds")
    assert [p[f"thr{i + 1}"] for i in range(4)] == pytest.approx(real, abs=1e-9)
    # the sigma of threshold 4 by hand: divider and comparator parts, independent
    from covast import paths
    cs = sc.load_sizing(paths.CELLS / "clkcmp" / "sizing.json")
    sig_c = cs["predicted"]["offset_sigma_v"]
    vref = ctx["vref"]
    want = math.sqrt((sq.threshold_sigma_rel(qs)[3] * real[3]) ** 2 + (sig_c * real[3] / vref) ** 2)
    mc = m.predict(ctx, "tt_27", "mc")
    assert mc["err_sigma_4"] == pytest.approx(want, rel=1e-9)
    assert mc["thr_err_3sig_max"] == max(mc[f"err_3sig_{i}"] for i in range(1, 5))
    assert mc["err_sigma_4"] > mc["err_sigma_1"]            # the higher threshold, the larger T/VREF
    with pytest.raises(m.ModelError):
        m.predict(ctx, "tt_27", "nonsense")
    with pytest.raises(m.ModelError):
        m.predict(ctx, "xx_99", "thresholds")


def test_model_ramp_reads_the_bisection(tmp_path):
    import json as _json
    m, ctx = _model_ctx(tmp_path)
    with pytest.raises(m.ModelError):
        m.predict(ctx, "tt_27", "ramp")
    d = tmp_path / "quant2b" / "sch"
    d.mkdir(parents=True)
    rec = {"corner": "tt_27", "case": "thresholds", "status": "ok",
           "figures": {"thr1": 1.7, "thr2": 2.1, "thr3": 2.4, "thr4": 2.5}}
    (d / "results.json").write_text(_json.dumps({"records": [rec]}))
    assert m.predict(ctx, "tt_27", "ramp")["thr3_ramp"] == 2.4
    rec["status"] = "failed"
    (d / "results.json").write_text(_json.dumps({"records": [rec]}))
    with pytest.raises(m.ModelError):
        m.predict(ctx, "tt_27", "ramp")


def test_tolerances_catch_a_factor_of_two():
    """Each Monte Carlo sigma's tolerance (the specification's) refuses the prediction doubled
    or halved; the ramp's refuses a quarter-step bias of the resolution twice over."""
    from covast import spec as spec_mod
    from covast import paths
    doc = spec_mod.strict_yaml((paths.SPEC_DIR / "cells" / "quant2b.yaml").read_text(), "quant2b.yaml")
    tol = doc["quant2b"]["independent"]["tolerances"]
    for i in range(1, 5):
        t = tol[f"err_sigma_{i}"]
        for p in (2.5e-3, 3.9e-3):                  # the predicted range of the four sigmas
            for bench in (2 * p, p / 2):
                assert abs(bench - p) > t["abs"] + t["rel"] * p
        for name in (f"err_3sig_{i}", "thr_err_3sig_max"):
            t = tol[name]
            for p in (7.5e-3, 11.5e-3):             # the predicted range of |mean| + 3 sigma
                for bench in (2 * p, p / 2):
                    assert abs(bench - p) > t["abs"] + t["rel"] * p
    assert tol["thr1_ramp"]["abs"] < qb.RAMP_STEP_V + qb.BRACKET_HALF_V / 2 ** qb.STEPS + 0.1e-3


# --------------------------------------------------------------------------- layout
def test_layout_pins_in_port_order_and_ring():
    from covast.layout import quant2b as lq
    cv, info = lq.build()
    assert [t for (_m, _b, t) in cv.pins] == lq.PORTS
    assert lq.PORTS == [p.upper() for p in qb.PORTS]
    # the guard ring holds both blocks
    g = info["guard_ring_um"]
    for bb in [info["qdiv_bbox_um"]] + info["clkcmp_bbox_um"]:
        assert g[0] < bb[0] and g[1] < bb[1] and bb[2] < g[2] and bb[3] < g[3]
    # one label per net name
    names = [t for (_m, _p, t) in cv.labels]
    assert len(names) == len(set(names))


def test_code_plan_threshold_above_the_top_at_high_vdd():
    """At VDD 1.3 V a threshold of 2.934 V at 1.2 V scales to 3.18 V, above VIN 3.0 V: the
    expected code at 3.0 V is 1110 there (and 1111 at VDD 1.1 V)."""
    plan = qb.code_plan([1.698, 1.904, 2.110, 2.934])
    at_top = {vdd: code for vdd, vin, code in plan if vin == 3.0}
    assert at_top == {1.1: (1, 1, 1, 1), 1.3: (1, 1, 1, 0)}


def test_mc_bisection_resolution_and_bracket(tmp_path):
    """The Monte Carlo's coarser bisection around the nominal corner's threshold: its last
    bracket far below row 5's 25 mV, its bracket at least 4 of the largest Pelgrom sigma (a draw
    beyond it fails the run), each draw recovered within its resolution in both directions; the
    thresholds case (which measures the systematic error) keeps the fine bisection over a bracket
    wider than the limit."""
    res = qb.MC_BRACKET_HALF_V / 2 ** qb.MC_STEPS
    assert res <= 0.35e-3
    m, ctx = _model_ctx(tmp_path)
    assert qb.MC_BRACKET_HALF_V >= 4 * max(m.sigmas(ctx))
    assert qb.BRACKET_HALF_V / 2 ** qb.STEPS < 0.05e-3 and qb.BRACKET_HALF_V > 0.025
    for offset in (+0.0073, -0.0121, +0.0190, -0.0190):
        true = [c + offset for c in CENTRES]
        dec = sar_decisions(true, half=qb.MC_BRACKET_HALF_V, steps=qb.MC_STEPS)
        found, problems = qb.replay_bisection(dec, CENTRES, qb.MC_BRACKET_HALF_V, qb.MC_STEPS)
        assert problems == [] and all(abs(f - t) <= res + 1e-12 for f, t in zip(found, true))
    for offset in (+0.0201, -0.0201):
        dec = sar_decisions([c + offset for c in CENTRES], half=qb.MC_BRACKET_HALF_V, steps=qb.MC_STEPS)
        _f, problems = qb.replay_bisection(dec, CENTRES, qb.MC_BRACKET_HALF_V, qb.MC_STEPS)
        assert len(problems) == 4 and all("outside" in p for p in problems)


def test_mc_circuits_use_the_mc_bisection():
    tm = qb.Timing(10e-6, 8.85e-6, 8.75e-6)
    c = qb.sar_circuit("d", CENTRES, tm, 1200, qb.MC_BRACKET_HALF_V, qb.MC_STEPS)
    assert c.n_periods == 4 * (qb.MC_STEPS + 1) and c.info["steps"] == qb.MC_STEPS
    assert f"+-{qb.MC_BRACKET_HALF_V!r} V" in c.stimulus
    t = qb.sar_circuit("t", CENTRES, tm, None)
    assert t.n_periods == 4 * (qb.STEPS + 1) and t.info["half"] == qb.BRACKET_HALF_V
    assert c.info["centres"] == CENTRES
