"""The quantizer's divider (cell qdiv): sizing, drawing, bench measures, model, layout plan (fast).

The simulations, DRC, LVS and extraction run in the flow (make signoff CELL=qdiv) and in
tests/test_faults.py (the planted faults); here only the pure parts and the quick tools
(xschem netlisting, the layout generator without DRC).
"""
from __future__ import annotations

import copy
import json
import math

import numpy as np
import pytest

from covast import spec as spec_mod
from covast.benches import qdiv as bench
from covast.sizing import qdiv as q
from covast.sizing import qdiv_model as model
from covast.sizing import qdiv_sch


@pytest.fixture(scope="module")
def sizing():
    return q.load_sizing()


# --------------------------------------------------------------------------- sizing file
def test_committed_sizing_reads(sizing):
    assert sizing["cell"] == "qdiv"
    assert sizing["ports"] == list(q.PORTS)
    assert sizing["t_clk_s"] < sizing["t_en_s"] < sizing["t_q_s"] == 10e-6


@pytest.mark.parametrize("garble", [
    lambda s: s.pop("t_clk_s"),
    lambda s: s.__setitem__("t_clk_s", s["t_en_s"] * 2),
    lambda s: s["string"].__setitem__("taps", [1, 2, 3, 4]),            # not falling
    lambda s: s["string"].__setitem__("N", s["string"]["taps"][0]),     # T1 at the top
    lambda s: s["reference"].__setitem__("a", s["reference"]["M"]),
    lambda s: s["string"].__setitem__("dummies", s["string"]["dummies"] + 1),
    lambda s: s["unit"].__setitem__("model", "sky130_fd_pr__res_high_po_5p73"),
    lambda s: s["devices"]["MP"].__setitem__("nf", 0),
    lambda s: s["devices"].pop("MR"),
    lambda s: s.__setitem__("cell", "ladder21"),
])
def test_garbled_sizing_file_fails(sizing, tmp_path, garble):
    s = copy.deepcopy(sizing)
    garble(s)
    p = tmp_path / "sizing.json"
    p.write_text(json.dumps(s))
    with pytest.raises(q.SizingError):
        q.load_sizing(p)


def test_unreadable_sizing_file_fails(tmp_path):
    with pytest.raises(q.SizingError):
        q.load_sizing(tmp_path / "missing.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(q.SizingError):
        q.load_sizing(tmp_path / "bad.json")


def test_parameter_file_follows_the_sizing(sizing, tmp_path):
    assert q.check_params_file(sizing) is None
    p = tmp_path / "qdiv_sizes.spice"
    p.write_text(q.param_text(sizing).replace("RU_L=", "RU_L=1"))
    assert "differs" in q.check_params_file(sizing, p)
    assert "does not exist" in q.check_params_file(sizing, tmp_path / "none.spice")


def test_drawing_follows_the_sizing(sizing):
    assert (q.CELLS / "qdiv" / "qdiv.sch").read_text() == qdiv_sch.draw_schematic(sizing)
    assert (q.CELLS / "qdiv" / "qdiv.sym").read_text() == qdiv_sch.draw_symbol()


def test_expected_devices_count_matches_structure(sizing):
    exp = q.expected_devices(sizing)
    cnt = q.expected_counts(sizing)
    res = [k for k, v in exp.items() if "res_xhigh" in v[0]]
    assert len(exp) == cnt["mos"] + cnt["res"] and len(res) == cnt["res"]
    # every unit of the tap string once, chained from VSS to TOP
    N = sizing["string"]["N"]
    units = [v for k, v in exp.items() if k.startswith("XRS")]
    assert len(units) == N
    ends = {}
    for _m, nets, _p in units:
        for n in nets[:2]:
            ends[n] = ends.get(n, 0) + 1
    assert ends["VSS"] == 1 and ends["TOP"] == 1
    assert all(ends[f"T{i}"] == 2 for i in range(1, 5))


# --------------------------------------------------------------------------- thresholds
def test_thresholds_from_the_statemap_file(tmp_path):
    thr, src = q.read_thresholds()
    assert thr == tuple(sorted(thr)) and len(thr) == 4 and "statemap" in src
    data = {"four_threshold_map": {"thresholds": [{"name": f"T{i}", "vin": v}
                                                  for i, v in enumerate((1.7, 2.1, 2.4, 2.5), 1)]}}
    p = tmp_path / "statemap.json"
    p.write_text(json.dumps(data))
    assert q.read_thresholds(p)[0] == (1.7, 2.1, 2.4, 2.5)
    bad = copy.deepcopy(data)
    bad["four_threshold_map"]["thresholds"][2]["vin"] = 2.0         # not rising
    p.write_text(json.dumps(bad))
    with pytest.raises(q.SizingError):
        q.read_thresholds(p)
    bad = copy.deepcopy(data)
    bad["four_threshold_map"]["thresholds"].pop()                    # T4 missing
    p.write_text(json.dumps(bad))
    with pytest.raises(q.SizingError):
        q.read_thresholds(p)
    p.write_text("{}")
    with pytest.raises(q.SizingError):
        q.read_thresholds(p)
    # no statemap yet: the brief's provisional thresholds, said so
    thr, src = q.read_thresholds(tmp_path / "none.json")
    assert thr == q.PROVISIONAL_THRESHOLDS and "provisional" in src


def test_budget_is_read_and_checked(tmp_path):
    assert q.read_budget() == 0.0045
    p = tmp_path / "qdiv.yaml"
    p.write_text("qdiv:\n  budgets:\n    ratio_err: {value: 0.0045, unit: V, derived: true}\n")
    with pytest.raises(q.SizingError):
        q.read_budget(p)
    p.write_text("qdiv:\n  budgets: {}\n")
    with pytest.raises(q.SizingError):
        q.read_budget(p)


def test_ratio_sigma_formula():
    # k of n units: sigma = s_u sqrt((n - k) / (n k)); half the string: s_u / sqrt(n)
    assert math.isclose(q.ratio_sigma(50, 100, 0.01), 0.01 / 10)
    assert q.ratio_sigma(10, 100, 0.01) > q.ratio_sigma(90, 100, 0.01)


def test_threshold_sigma_is_exported_and_within_budget(sizing):
    rel = q.threshold_sigma_rel(sizing)
    volts = q.threshold_sigma_v(sizing)
    assert len(rel) == len(volts) == 4 and all(0 < r < 0.0045 / 3 for r in rel)
    # Monte Carlo by hand with the same unit sigma: the estimate's own check
    N, taps = sizing["string"]["N"], sizing["string"]["taps"]
    M, a = sizing["reference"]["M"], sizing["reference"]["a"]
    s_u = sizing["predicted"]["sigma_unit_rel"]
    rng = np.random.default_rng(1200)
    draws = 4000
    rt = 1 + s_u * rng.standard_normal((draws, N))
    rr = 1 + s_u * rng.standard_normal((draws, M))
    rho = rr[:, :a].sum(1) / rr.sum(1)
    for i, n in enumerate(taps):
        thr = rho / (rt[:, :n].sum(1) / rt.sum(1))
        assert abs(np.std(thr / np.mean(thr)) / rel[i] - 1) < 0.06


def test_sizing_total_within_the_budget(sizing):
    p = sizing["predicted"]
    assert all(t <= p["budget_rel"] / (1 + p["design_margin"]) + 1e-12 for t in p["ratio_err_total_rel"])
    # realized thresholds near the statemap's, rising
    r = p["thresholds_realized_v"]
    assert r == sorted(r)
    assert all(abs(d) <= q.ROUND_MAX + 0.0005 for d in p["threshold_distance_rel"])


def test_thresholds_of_closed_form():
    # no switches: Vin_i = VDD a/M N / n_i
    th = q.thresholds_of(100, [50, 40, 30, 20], 3, 2, 1000.0, lambda v: 0.0, 0.0, vdd=1.2)
    assert th == pytest.approx([0.8 * 100 / n for n in (50, 40, 30, 20)])
    # a switch on top raises every threshold
    th2 = q.thresholds_of(100, [50, 40, 30, 20], 3, 2, 1000.0, lambda v: 1000.0, 0.0, vdd=1.2)
    assert all(b > a for a, b in zip(th, th2))


@pytest.mark.parametrize("units", [2, 7, 97, 266, 331])
def test_row_plan(units):
    p = q.row_plan(units)
    ru, rows = p["row_units"], p["rows"]
    assert (rows - 1) * ru < units <= rows * ru
    assert units - (rows - 1) * ru >= 2 or rows == 1
    assert p["dummies"] == 2 * rows + rows * ru - units


# --------------------------------------------------------------------------- schematic netlist
def test_schematic_netlist_agrees_with_the_sizing(sizing):
    from covast.sim import netlist as nl
    path, _ = nl.netlist_schematic("qdiv")
    counts = nl.check_devices(path.read_text(), sizing, "qdiv")
    assert counts["mos"] == 3 and counts["res"] == q.expected_counts(sizing)["res"]


# --------------------------------------------------------------------------- bench measures
def test_bench_plans_and_params(sizing):
    cond = bench.load_conditions()
    tim = bench.load_timing()
    for case in bench.CASES:
        plan = bench.case_plan(case, cond, tim)
        p = bench.deck_params(plan, cond, tim)
        n = len(plan["levels"])
        assert p["n_pulses"] == n and p["t_stop"] > p[f"tp{n - 1}_next"]
        for k in range(n):
            assert p[f"tp{k}"] < p[f"tp{k}_clk"] < p[f"tp{k}_end"] < p[f"tp{k}_next"]
    with pytest.raises(bench.BenchError):
        bench.case_plan("nonsense", cond, tim)


def test_bench_conditions_missing_or_garbled_fail():
    spec = spec_mod.load_spec()
    s = copy.deepcopy(spec)
    del s["cells"]["qdiv"]["conditions"]["vin_stress"]
    with pytest.raises(bench.BenchError):
        bench.load_conditions(s)
    s = copy.deepcopy(spec)
    s["cells"]["qdiv"]["conditions"]["c_tap"]["value"] = -1.0
    with pytest.raises(bench.BenchError):
        bench.load_conditions(s)


def _out(names, extra=""):
    vals = "\n".join(f"{n} = 1.0e-01" for n in names)
    return (f"COVAST_SETTINGS num_threads=1 ngbehavior=hsa\nCOVAST_FIGURES_BEGIN\n{vals}\n"
            f"COVAST_FIGURES_END\n{extra}" + "COVAST_FIGURES_BEGIN\nCOVAST_FIGURES_END\n" * 3 + "COVAST_END\n")


def test_parse_output_good_and_garbled():
    names = bench.expected_names(2)
    v, probs = bench.parse_output(_out(names), 2)
    assert not probs and set(v) == set(names)
    for text, why in ((_out(names).replace("COVAST_END\n", ""), "end sentinel"),
                      (_out(names).replace("num_threads=1", "num_threads=2"), "settings"),
                      (_out(names, "Error: timestep too small\n"), "ngspice output"),
                      (_out(names).replace(f"{names[0]} = 1.0e-01", "garbage line"), "unparsed"),
                      (_out(names).replace("COVAST_FIGURES_BEGIN\nCOVAST_FIGURES_END\n", "", 1), "blocks")):
        _, probs = bench.parse_output(text, 2)
        assert any(why in p for p in probs), (why, probs)


def _settle_values(err_by_node):
    """Measured values of a settle run: final 1.0 at every node; value at t_clk = final + err."""
    m = {}
    for k in (0, 1):
        for n in bench.NODES:
            m[f"m_{n}_fin_{k}"] = {"t1": 0.8, "t2": 0.6, "t3": 0.5, "t4": 0.4, "vref": 0.83}[n] * (1 + k)
            m[f"m_{n}_clk_{k}"] = m[f"m_{n}_fin_{k}"] + err_by_node.get((n, k), 0.0)
    return m


def _flat_waves(m, p):
    t = np.linspace(0, p["t_stop"], 2001)
    w = {"time": t}
    for n in bench.NODES:
        w[n] = np.where(t < p["tp1"], m[f"m_{n}_fin_0"], m[f"m_{n}_fin_1"])
    return w


@pytest.mark.parametrize("order", [(("t1", 0), ("t4", 1)), (("t4", 1), ("t1", 0))])
def test_settle_err_max_is_the_largest_magnitude_in_both_orders(order):
    cond, tim = bench.load_conditions(), bench.load_timing()
    plan = bench.case_plan("settle", cond, tim)
    p = bench.deck_params(plan, cond, tim)
    errs = {order[0]: -3e-5, order[1]: 1e-6}          # the negative one is the larger magnitude
    m = _settle_values(errs)
    f, bad, det = bench.figures("settle", m, plan, _flat_waves(m, p), p, 1e-4)
    assert not bad and f["settle_err_max"] == pytest.approx(3e-5)


def test_settle_time_on_a_synthetic_waveform():
    t = np.linspace(0, 4e-6, 4001)
    tau = 0.2e-6
    v = 1.0 - np.exp(-t / tau)
    ts = bench.settle_time(t, v, 1.0, 0.0, 4e-6, 1e-4)
    assert ts == pytest.approx(tau * math.log(1e4), rel=2e-3)
    assert bench.settle_time(t, np.ones_like(t), 1.0, 0.0, 4e-6, 1e-4) == 0.0
    # still outside at the end: the whole window
    assert bench.settle_time(t, np.zeros_like(t), 1.0, 0.0, 4e-6, 1e-4) == pytest.approx(4e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_t_settle_max_is_the_longest_in_both_orders(swap):
    cond, tim = bench.load_conditions(), bench.load_timing()
    plan = bench.case_plan("settle", cond, tim)
    p = bench.deck_params(plan, cond, tim)
    m = _settle_values({})
    w = _flat_waves(m, p)
    t = w["time"]
    slow, fast = ("t2", "t3") if not swap else ("t3", "t2")
    for n, tau in ((slow, 0.3e-6), (fast, 0.1e-6)):
        fin = m[f"m_{n}_fin_0"]
        sel = (t >= p["tp0"]) & (t < p["tp1"])
        w[n] = w[n].copy()
        w[n][sel] = fin * (1 - np.exp(-(t[sel] - p["tp0"]) / tau))
    f, bad, det = bench.figures("settle", m, plan, w, p, 1e-4)
    assert f["t_settle_max"] == pytest.approx(det[f"t_settle_{slow}_{bench._tag(plan['levels'][0])}"])
    assert f["t_settle_max"] > 0.3e-6 * math.log(1e3)


@pytest.mark.parametrize("order", [("t1", "vref"), ("vref", "t1")])
def test_tap_max_is_the_greatest_in_both_orders(order):
    plan = {"levels": [3.0, 3.0], "vdd": 1.3}
    m = {f"m_{n}_max": 0.5 for n in bench.NODES}
    m[f"m_{order[0]}_max"] = 1.47
    m[f"m_{order[1]}_max"] = 1.30
    f, bad, _ = bench.figures("stress", m, plan)
    assert not bad and f["tap_max"] == 1.47


def test_stress_sanity_fails_a_tap_above_vin():
    m = {f"m_{n}_max": 3.5 for n in bench.NODES}
    _, bad, _ = bench.figures("stress", m, {"levels": [3.0, 3.0], "vdd": 1.3})
    assert bad


def test_ratios_figures_and_sanity():
    plan = {"levels": [1.7, 2.1, 2.4, 2.5], "vdd": 1.2}
    m = {}
    for k, (vin, r) in enumerate(zip(plan["levels"], (0.49, 0.395, 0.343, 0.330))):
        m[f"m_vin_end_{k}"] = vin
        m[f"m_t{k + 1}_end_{k}"] = vin * r
        m[f"m_vref_end_{k}"] = 0.8333
        m[f"m_vdd_end_{k}"] = 1.2
    f, bad, _ = bench.figures("ratios", m, plan)
    assert not bad and f["thr1"] == pytest.approx(0.8333 / 0.49) and f["vref_frac"] == pytest.approx(0.8333 / 1.2)
    m["m_t1_end_0"], m["m_t2_end_1"] = m["m_t2_end_1"] / 2.1 * 1.7, m["m_t1_end_0"] / 1.7 * 2.1
    _, bad, _ = bench.figures("ratios", m, plan)
    assert any("rising" in b for b in bad)


def test_current_figures_signs_and_sanity():
    plan = {"levels": [3.0, 3.0, 2.4], "vdd": 1.2}
    m = {"m_ivin_avg_0": -2e-6, "m_ivin_avg_2": -1.6e-6, "m_ivin_off": -1e-11, "m_ivdd_avg_0": -3e-6}
    f, bad, _ = bench.figures("current", m, plan)
    assert not bad and f["i_vin_avg_3v0"] == 2e-6 and f["i_vin_avg_2v4"] == 1.6e-6 and f["i_vin_leak_3v0"] == 1e-11
    m["m_ivin_off"] = -5e-6
    _, bad, _ = bench.figures("current", m, plan)
    assert bad


def test_compare_tolerances_just_inside_and_outside():
    assert not bench.compare({"m_t1_clk_0": 1.0 + 1.9e-6}, {"m_t1_clk_0": 1.0})
    assert bench.compare({"m_t1_clk_0": 1.0 + 2.1e-6}, {"m_t1_clk_0": 1.0})
    i = 1e-6
    assert not bench.compare({"m_ivin_avg_0": i * 1.0019}, {"m_ivin_avg_0": i})
    assert bench.compare({"m_ivin_avg_0": i * 1.0025}, {"m_ivin_avg_0": i})
    assert not bench.compare({"m_ivin_avg_0": i * 1.5}, {"m_ivin_avg_0": i}, currents=False)
    assert bench.compare({}, {"m_t1_clk_0": 1.0})


def test_average_is_the_trapezoid():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])
    # 0.5..1: 1 -> 2 (0.75), 1..2: 2 (2.0), 2..2.5: 2 -> 1 (0.75): 3.5 over 2
    assert bench._avg(t, y, 0.5, 2.5) == pytest.approx(1.75)
    assert bench._avg(t, y, 1.0, 2.0) == pytest.approx(2.0)


# --------------------------------------------------------------------------- independent model
def test_network_solve_against_the_closed_form():
    v = model.solve_network(100, [60, 40, 30, 20], 3, 2, 1000.0, 500.0, 100.0, 3.0, 1.2)
    for i, n in enumerate((60, 40, 30, 20)):
        assert v[f"T{i + 1}"] == pytest.approx(3.0 * n * 1000 / (100 * 1000 + 500))
    assert v["VREF"] == pytest.approx(1.2 * (2000 + 100) / (3000 + 100))
    assert v["RB"] == pytest.approx(1.2 * 100 / 3100)


def _ctx(sizing):
    ctx = model.prepare(spec_mod.load_spec(), "sch", q.REPO / "build")
    e = {"r_u": sizing["predicted"]["r_unit_ohm"], "r_pu": 4.2e5, "r_r": 60.0, "r_n": 3e3, "c_u": 7e-15,
         "q_g": 8e-14, "r_p": {v: 500.0 for v in ctx["vins"]}}
    ctx["cache"]["tt_27"] = e
    return ctx


def test_model_predicts_every_case_and_figure(sizing):
    ctx = _ctx(sizing)
    spec = spec_mod.load_spec()
    tol = spec["cells"]["qdiv"]["independent"]["tolerances"]
    figs = {f["name"] for f in spec["cells"]["qdiv"]["bench"]["figures"]}
    assert set(tol) == figs
    got = set()
    for case in bench.CASES:
        got |= set(model.predict(ctx, "tt_27", case))
    assert got == figs
    with pytest.raises(model.ModelError):
        model.predict(ctx, "tt_27", "nonsense")
    r = model.predict(ctx, "tt_27", "ratios")
    assert [r[f"thr{i}"] for i in range(1, 5)] == sorted(r[f"thr{i}"] for i in range(1, 5))


def test_model_reads_the_extracted_wiring(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt qdiv VIN EN VDD VSS T1 T2 T3 T4 VREF\n"
                   "X0 a b VSS sky130_fd_pr__res_xhigh_po_5p73 l=10\n"
                   "X1 b T1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=10\n"
                   "X2 VSS a VSS sky130_fd_pr__res_xhigh_po_5p73 l=10\n"
                   "C0 b VSS 4.0f\nC1 b.n1 T2 1.0f\nC2 T1 VSS 0.05p\nC3 a VSS 2f\n.ends\n")
    w = model.wiring(net, "sky130_fd_pr__res_xhigh_po_5p73")
    assert w["node_mean"] == pytest.approx((5e-15 + 2e-15) / 2)
    assert w["named"]["T1"] == pytest.approx(5e-14) and w["named"]["T2"] == pytest.approx(1e-15)
    with pytest.raises(model.ModelError):
        model.wiring(tmp_path / "missing.spice", "x")


# --------------------------------------------------------------------------- layout plan
def test_layout_builds_with_pins_in_port_order(sizing):
    from covast.layout import qdiv as lay
    cv, info = lay.build(sizing)
    assert [p[2] for p in cv.pins] == list(q.PORTS)
    lo, hi = info["ref_slots"]
    assert hi - lo + 1 == sizing["reference"]["M"]
    # the reference block sits among the tap string's rows, not at an end
    assert 0 < lo and hi < sizing["string"]["N"] + sizing["reference"]["M"] - 1
    assert info["rows"] == sizing["string"]["rows"]


# --------------------------------------------------------------------------- specification
def test_specification_fragment(sizing):
    spec = spec_mod.load_spec()
    c = spec_mod.cell_spec(spec, "qdiv")
    assert [p["name"] for p in spec["cells"]["qdiv"]["ports"]] == list(q.PORTS)
    lim = {ch["name"]: ch["limit"] for ch in c["checks"]}
    assert lim["settle_budget"] == {"max": 1e-4} and lim["tap_stress"] == {"max": 1.8}
    # every budget is derived, never a specification limit
    assert all(b["derived"] is True for b in spec["cells"]["qdiv"]["budgets"].values())
