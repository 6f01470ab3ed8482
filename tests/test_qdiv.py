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
    lambda s: s["string"]["segments"].reverse(),                        # T1 below T4
    lambda s: s["string"]["segments"].pop(),                            # no segment to TOP
    lambda s: s["reference"]["segments"][0].__setitem__("top", "VDD"),
    lambda s: s["string"]["segments"][0].__setitem__("count", 0),
    lambda s: s["string"]["segments"][2].__setitem__("L", -1.0),
    lambda s: s["string"]["segments"][1].__setitem__("count", 2.0),     # not an integer
    lambda s: s["strip"].__setitem__("model", "sky130_fd_pr__res_high_po_5p73"),
    lambda s: s["caps"].__setitem__("tap_units", 0),
    lambda s: s["caps"].__setitem__("model", "sky130_fd_pr__cap_mim_m4_2"),
    lambda s: s.pop("dummy"),
    lambda s: s["devices"]["MP"].__setitem__("nf", 0),
    lambda s: s["devices"].pop("MR"),
    lambda s: s.__setitem__("cell", "ladder21"),
    lambda s: s.pop("isolation"),                                      # no reference nodes
    lambda s: s["isolation"]["segments"].pop(),                        # R4 missing
    lambda s: s["isolation"]["segments"][1].__setitem__("top", "R1"),   # R2's device to R1
    lambda s: s["isolation"]["segments"][0].__setitem__("bot", "RB"),   # not from VREF
    lambda s: s["isolation"]["segments"][3].__setitem__("count", 2),    # two devices, not one
    lambda s: s["isolation"]["segments"][2].__setitem__("L", 0),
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
    p.write_text(q.param_text(sizing).replace("RS0_L=", "RS0_L=1"))
    assert "differs" in q.check_params_file(sizing, p)
    assert "does not exist" in q.check_params_file(sizing, tmp_path / "none.spice")


def test_drawing_follows_the_sizing(sizing):
    assert (q.CELLS / "qdiv" / "qdiv.sch").read_text() == qdiv_sch.draw_schematic(sizing)
    assert (q.CELLS / "qdiv" / "qdiv.sym").read_text() == qdiv_sch.draw_symbol()


def test_expected_devices_count_matches_structure(sizing):
    exp = q.expected_devices(sizing)
    cnt = q.expected_counts(sizing)
    res = [k for k, v in exp.items() if "res_xhigh" in v[0]]
    caps = [k for k, v in exp.items() if "cap_mim" in v[0]]
    assert len(exp) == cnt["mos"] + cnt["res"] + cnt["cap"] and len(res) == cnt["res"] and len(caps) == cnt["cap"]
    # every device of the tap string once, chained from VSS to TOP, each of its segment's length
    segs = sizing["string"]["segments"]
    units = [v for k, v in exp.items() if k.startswith("XRS")]
    assert len(units) == sum(g["count"] for g in segs)
    ends = {}
    for _m, nets, _p in units:
        for n in nets[:2]:
            ends[n] = ends.get(n, 0) + 1
    assert ends["VSS"] == 1 and ends["TOP"] == 1
    assert all(ends[f"T{i}"] == 2 for i in range(1, 5))
    for g in segs:
        assert {v[2]["L"] for k, v in exp.items() if k.startswith(f"X{g['name']}")} == {g["L"]}
    # the MIM units: VREF holds four times a tap's; each reference node Ri as many as its tap Ti
    node_units = {}
    for k in caps:
        node_units[exp[k][1][0]] = node_units.get(exp[k][1][0], 0) + 1
    assert node_units["VREF"] == 4 * node_units["T1"] and len({node_units[f"T{i}"] for i in range(1, 5)}) == 1
    assert all(node_units[f"R{i}"] == node_units[f"T{i}"] for i in range(1, 5))
    # each reference node hangs from VREF on one device, whose length carries Ti's device capacitance
    by = {g["name"]: g["L"] for g in segs}
    beside = {1: ("RS4", "RS3"), 2: ("RS3", "RS2"), 3: ("RS2", "RS1"), 4: ("RS1", "RS0")}
    for i in range(1, 5):
        m, nets, p = exp[f"XRI{i}"]
        assert nets == ("VREF", f"R{i}", "VSS")
        base = by[beside[i][0]] + by[beside[i][1]] + q.ISO_HEAD_UM
        assert p["L"] == pytest.approx(base + q.ISO_KICK_UM[i - 1] + q.ISO_WIRE_UM[i - 1], abs=q.L_GRID)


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


def test_device_sigma_formula():
    # the body alone (no heads): A_R / sqrt(W L); longer is better matched
    assert math.isclose(q.device_sigma(100.0, 1e4, 0.0, 5.73), q.A_R / math.sqrt(573.0))
    assert q.device_sigma(50.0, 1e4, 30.0) > q.device_sigma(100.0, 2e4, 30.0)


def _hand_mc(tap, ref, r_slope, r_off, heads, draws=4000, seed=1200):
    """Monte Carlo by hand of the ideal divider: every device's body and heads drawn."""
    rng = np.random.default_rng(seed)

    def draw(segs):
        out = []
        for j, g in enumerate(segs):
            for _ in range(g["count"]):
                body = r_slope * g["L"] + r_off - heads
                rb = body * (1 + q.A_R / math.sqrt(q.W_U * g["L"]) * rng.standard_normal(draws))
                rh = heads * (1 + q.A_HEAD / math.sqrt(q.W_U) * rng.standard_normal(draws))
                out.append((j, rb + rh))
        return out

    td, rd = draw(tap), draw(ref)
    r_tot = sum(r for _j, r in td)
    rho = sum(r for j, r in rd if j == 0) / sum(r for _j, r in rd)
    return [rho * r_tot / sum(r for j, r in td if j < 4 - i) for i in range(4)]


def test_threshold_sigma_is_exported_and_within_budget(sizing):
    rel = q.threshold_sigma_rel(sizing)
    volts = q.threshold_sigma_v(sizing)
    assert len(rel) == len(volts) == 4 and all(0 < r < 0.0045 / 3 for r in rel)
    p = sizing["predicted"]
    thr = _hand_mc(sizing["string"]["segments"], sizing["reference"]["segments"], p["r_slope_ohm_per_um"],
                   p["r_off_ohm"], p["r_head_pair_ohm"])
    for i in range(4):
        assert abs(np.std(thr[i] / np.mean(thr[i])) / rel[i] - 1) < 0.06


def test_sizing_total_within_the_budget(sizing):
    p = sizing["predicted"]
    assert all(t <= p["budget_rel"] / (1 + p["design_margin"]) + 1e-12 for t in p["ratio_err_total_rel"])
    # realized thresholds near the statemap's, rising
    r = p["thresholds_realized_v"]
    assert r == sorted(r)
    assert all(abs(d) <= q.ROUND_MAX_V for d in p["threshold_distance_v"])
    assert p["device_length_spread"] < 1.35


def _flat_dev():
    return {"r_slope_5p73": 350.0, "r_off_5p73": 30.0}


def test_chain_nodes_against_the_closed_form():
    dev = _flat_dev()
    lengths = [100.0, 100.0, 50.0]
    nodes, i_a = q.chain_nodes(dev, lengths, 1.0, 0.0, 0.0)
    r = [350 * L + 30 for L in lengths]
    # the kit's factors are within 0.2 % of 1 at these voltages (substrate coefficient at 1 V)
    assert i_a == pytest.approx(1.0 / sum(r), rel=3e-3)
    assert nodes[0] == 0.0 and nodes[-1] == pytest.approx(1.0, abs=1e-9)
    assert nodes[1] == pytest.approx(r[0] / sum(r), rel=3e-3)


def test_res_factor_is_the_kit_formula():
    # no voltage across, r1 at the substrate: 1; the substrate coefficient lowers the resistance
    # of a device whose upper end is higher (v(sub, r1) more negative)
    assert q.res_factor(0.0, 0.0, 100.0) == pytest.approx(1.0)
    assert q.res_factor(0.0, 2.0, 100.0) < q.res_factor(0.0, 1.0, 100.0) < 1.0
    # the voltage coefficient: bp2 < 0 so a larger |V| lowers it, by little on a long device
    assert q.res_factor(1.0, 0.0, 10.0) < q.res_factor(1.0, 0.0, 100.0) < 1.0


def test_thresholds_follow_the_segments():
    dev = dict(_flat_dev(), rho_n_lv=1e3)
    mk = q._segs
    tap = mk(q.TAP_SEGS, q.TAP_NETS, [1, 1, 1, 1, 1], [100.0, 100.0, 100.0, 100.0, 100.0])
    ref = mk(q.REF_SEGS, q.REF_NETS, [2, 1], [100.0, 100.0])
    th = q.thresholds_all(dev, tap, ref, lambda v: 0.0, 0.0)
    # equal devices: T_i = VREF * 5 / (5 - i + 1), VREF = 1.2 * 2 / 3 (within the kit factors)
    assert th == pytest.approx([0.8 * 5 / n for n in (4, 3, 2, 1)], rel=5e-3)
    th2 = q.thresholds_all(dev, tap, ref, lambda v: 1000.0, 0.0)
    assert all(b > a for a, b in zip(th, th2))


def test_choose_counts_keeps_lengths_close():
    counts, lt = q.choose_counts([600.0, 235.0, 92.0, 112.0, 1090.0, 204.0, 92.0])
    ls = [x / c for x, c in zip([600.0, 235.0, 92.0, 112.0, 1090.0, 204.0, 92.0], counts)]
    assert max(ls) / min(ls) < 1.35 and all(c >= 1 for c in counts)


# --------------------------------------------------------------------------- schematic netlist
def test_schematic_netlist_agrees_with_the_sizing(sizing):
    from covast.sim import netlist as nl
    path, _ = nl.netlist_schematic("qdiv")
    counts = nl.check_devices(path.read_text(), sizing, "qdiv")
    assert counts["mos"] == 3 and counts["res"] == q.expected_counts(sizing)["res"]
    assert counts["cap"] == q.expected_counts(sizing)["cap"]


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
            m[f"m_{n}_fin_{k}"] = {"t1": 0.8, "t2": 0.6, "t3": 0.5, "t4": 0.4, "r1": 0.83, "r2": 0.83, "r3": 0.83,
                                   "r4": 0.83}[n] * (1 + k)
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


@pytest.mark.parametrize("order", [("t1", "r4"), ("r4", "t1")])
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
        for i in range(1, 5):
            m[f"m_r{i}_end_{k}"] = 0.8333 if i != 2 else 0.8300     # R2 apart: each comparator's own node
        m[f"m_vdd_end_{k}"] = 1.2
    f, bad, _ = bench.figures("ratios", m, plan)
    assert not bad and f["thr1"] == pytest.approx(0.8333 / 0.49) and f["ref_frac1"] == pytest.approx(0.8333 / 1.2)
    # threshold 2 and ref_frac2 read R2 (not R1, not another node), at pulse 2
    assert f["thr2"] == pytest.approx(0.8300 / 0.395) and f["ref_frac2"] == pytest.approx(0.8300 / 1.2)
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
def _model_sizing():
    return {"string": {"segments": q._segs(q.TAP_SEGS, q.TAP_NETS, [1, 1, 1, 1, 1], [1.0] * 5)},
            "reference": {"segments": q._segs(q.REF_SEGS, q.REF_NETS, [2, 1], [1.0, 1.0])},
            "isolation": {"segments": [{"name": n, "bot": "VREF", "top": r, "count": 1, "L": 1.0}
                                       for n, r in zip(q.ISO_SEGS, q.ISO_NETS)]}}


def test_network_solve_against_the_closed_form():
    sz = _model_sizing()
    e = {"r_seg": {"RS0": 2000.0, "RS1": 1000.0, "RS2": 1000.0, "RS3": 1000.0, "RS4": 5000.0,
                   "RR0": 1000.0, "RR1": 1000.0}, "r_r": 100.0}
    v = model.solve_network(sz, e, 500.0, 3.0, 1.2)
    tot = 10000.0 + 500.0
    for name, below in (("T4", 2000.0), ("T3", 3000.0), ("T2", 4000.0), ("T1", 5000.0)):
        assert v[name] == pytest.approx(3.0 * below / tot, rel=1e-6)
    assert v["VREF"] == pytest.approx(1.2 * (2000 + 100) / (3000 + 100), rel=1e-6)
    assert v["RB"] == pytest.approx(1.2 * 100 / 3100, rel=1e-6)


def test_model_settling_of_one_rc():
    # one device, its far end held: a single RC from 0 to the source through r_top
    t_last, err = model.settle([(1e3, 0.0)], 1e-3, 1e3, 1.0, 0.0, {1: 1e-10}, 0.0, [1], 1e-4, 1e-6, 2e-6)
    # node 1 between two 1k resistors to ground and to 1 V: final 0.5 V, tau 50 ns
    assert t_last == pytest.approx(50e-9 * math.log(0.5 / 1e-4), rel=0.03)
    assert 0 < err < 1e-8          # 20 time constants: 0.5 exp(-20) = 1e-9 (backward Euler a little slower)


def _ctx(sizing):
    ctx = model.prepare(spec_mod.load_spec(), "sch", q.REPO / "build")
    segs = q.all_segments(sizing)
    e = {"r_seg": {g["name"]: 352.0 * g["L"] + 32.0 for g in segs}, "r_pu": 4.2e5, "r_r": 60.0, "r_n": 3e3,
         "c_per_um": 0.66e-15, "c_m": 0.2e-12, "q_g": 8e-14, "r_p": {v: 500.0 for v in ctx["vins"]}}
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
    net.write_text(".subckt qdiv VIN EN VDD VSS T1 T2 T3 T4 R1 R2 R3 R4\n"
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
    segs = sizing["string"]["segments"] + sizing["reference"]["segments"]
    assert list(info["blocks"]) == [g["name"] for g in segs]
    # blocks side by side, left to right, none overlapping
    xs = [info["blocks"][g["name"]] for g in segs]
    assert all(a[2] < b[0] for a, b in zip(xs, xs[1:]))
    assert set(info["caps_bbox_um"]) == {"CT1", "CT2", "CT3", "CT4", "CR1", "CR2", "CR3", "CR4", "CV"}
    # the isolation block below the array, inside the guard ring
    iso, arr, ring = info["isolation_block_um"], info["array_bbox_um"], info["guard_ring_um"]
    assert iso[3] < arr[1] and iso[1] > ring[1]


# --------------------------------------------------------------------------- specification
def test_specification_fragment(sizing):
    spec = spec_mod.load_spec()
    c = spec_mod.cell_spec(spec, "qdiv")
    assert [p["name"] for p in spec["cells"]["qdiv"]["ports"]] == list(q.PORTS)
    lim = {ch["name"]: ch["limit"] for ch in c["checks"]}
    assert lim["settle_budget"] == {"max": 1e-4} and lim["tap_stress"] == {"max": 1.8}
    # every budget is derived, never a specification limit
    assert all(b["derived"] is True for b in spec["cells"]["qdiv"]["budgets"].values())
