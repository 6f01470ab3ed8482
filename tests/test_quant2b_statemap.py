"""The state map (covast/sizing/quant2b_statemap.py) against closed forms, energy and charge conservation,
an independent grid search, and the committed cells/quant2b/statemap.json.

Closed forms held (balanced loads I, ideal switches and capacitors):
- series, gearbox r step-down on rails VMID..VTOP: ladder current (1 - r)/(1 + r) I,
  efficiency 2.4 (1 + r) / (2 r VIN), 1.0 at VIN = 2.8 V for r = 3/4;
- series, gearbox r step-down on rails VSS..VMID: efficiency 2.4 / (2 r VIN);
- series, gearbox r step-up on rails VMID..VTOP: 1.2 (1 + r) / VIN; on rails VSS..VTOP: 2.4 r / VIN;
- parallel, gearbox r step-down: 1.2 / (r VIN); regulated direct: stack / VIN; direct: 1;
- a switch state (the two as one): 1 inside its direct window (series 2.32 .. 2.48 V), stack / VIN above.
"""
import copy
import functools
import itertools
import json
import shutil
from fractions import Fraction

import numpy as np
import pytest

from covast import spec as specmod
from covast.sizing import quant2b_statemap as sm

SPEC = specmod.load_spec()
INP = sm.read_inputs(SPEC)
CAND = {s.sid: s for s in sm.candidate_states(INP.ratios)}                   # the candidates (switch states merged)
PARTS = {s.sid: s for s in sm.candidate_states(INP.ratios, merged=False) if s.kind in ("direct", "direct_reg")}
STATES = {**CAND, **PARTS}                        # every state by name: candidates and the switch states' parts
I = INP.i_load


@pytest.fixture(scope="module")
def data():
    return sm.compute(INP)


@pytest.fixture(scope="module")
def an():
    return sm.analyse(INP)


@pytest.fixture(scope="module")
def an_d():
    """The analysis the detected map is searched on: a breakpoint at the placement distance inside
    every serving edge."""
    return sm.analyse(INP, offset=INP.placement)


@pytest.fixture(scope="module")
def an_split():
    """The switch states split into their two parts (the regulated-only reference map's candidates)."""
    return sm.analyse(INP, offset=INP.placement, merged=False)


def gb(config, bot, out, direction, r):
    return STATES[f"{config}.gb_{bot}_{out}_{direction}_{r.numerator}_{r.denominator}"]


# --------------------------------------------------------------------------- inputs
def test_inputs_come_from_the_specification():
    assert INP.window == (specmod.row_limit(SPEC, 1)["min"], specmod.row_limit(SPEC, 1)["max"])
    assert INP.row5_limit == specmod.row_limit(SPEC, 5)["max"]
    assert INP.share_quantizer == specmod.budget_share(SPEC, "quantizer_threshold")
    assert INP.ratios == (Fraction(1, 2), Fraction(2, 3), Fraction(3, 4))
    assert (INP.vin_high, INP.vin_low) == (3.0, 1.3) and INP.target == 1.2
    assert set(INP.sources) >= {"target", "window", "ratios", "row5_limit", "headroom"}


# --------------------------------------------------------------------------- closed forms
@pytest.mark.parametrize("r", [Fraction(1, 2), Fraction(2, 3), Fraction(3, 4)])
@pytest.mark.parametrize("vin", [2.8, 2.9, 3.0])
def test_vmid_referenced_step_down_closed_form(r, vin):
    st = gb("series", "vmid", "vtop", "down", r)
    cf = sm.charge_flow(st, sm.operating_voltages(st, vin, INP), I, I)
    ladder = st.elements[1]
    a = ladder.charge_vector()
    i_from_vtop = a[ladder.terminals.index("VTOP")] * cf["throughput"]["ladder"]
    assert abs(i_from_vtop) == pytest.approx(float((1 - r) / (1 + r)) * I, rel=1e-12)
    assert cf["efficiency"] == pytest.approx(2.4 * float(1 + r) / (2 * float(r) * vin), rel=1e-12)


def test_vmid_referenced_three_quarter_is_lossless_at_2v8():
    st = gb("series", "vmid", "vtop", "down", Fraction(3, 4))
    assert sm.efficiency(st, 2.8, INP) == pytest.approx(1.0, rel=1e-12)
    assert sm.no_load_voltages(st, 2.8)["VMID"] == pytest.approx(1.2, rel=1e-12)


@pytest.mark.parametrize("r", [Fraction(1, 2), Fraction(2, 3), Fraction(3, 4)])
@pytest.mark.parametrize("vin", [1.7, 2.5, 3.0])
def test_other_closed_forms(r, vin):
    rf = float(r)
    cases = [(gb("series", "vss", "vmid", "down", r), 2.4 / (2 * rf * vin)),
             (gb("series", "vmid", "vtop", "up", r), 1.2 * (1 + rf) / vin),
             (gb("series", "vss", "vtop", "up", r), 2.4 * rf / vin),
             (gb("parallel", "vss", "vdom", "down", r), 1.2 / (rf * vin)),
             (STATES["series.direct_reg"], 2.4 / vin), (STATES["parallel.direct_reg"], 1.2 / vin),
             (STATES["series.direct"], 1.0)]
    lo, hi = 2 * INP.direct_band[0], 2 * INP.direct_band[1]
    cases += [(STATES["series.switch"], 1.0 if lo <= vin <= hi else 2.4 / vin), (STATES["parallel.switch"], 1.2 / vin)]
    for st, want in cases:
        if st.kind == "switch" and not sm.serves(st, vin, INP):
            continue
        assert sm.efficiency(st, vin, INP) == pytest.approx(want, rel=1e-12), st.sid


@pytest.mark.parametrize("vin,want", [(2.32, 1.0), (2.4, 1.0), (2.472, 1.0), (2.48, 1.0), (2.48 + 1e-6, 2.4 / (2.48 + 1e-6)),
                                      (2.9, 2.4 / 2.9)])
def test_switch_state_is_the_better_part_inside_its_window_and_regulated_above(vin, want):
    """Inside the direct window (2.32 .. 2.48 V; the regulated part also serves from 2.472 V) the direct
    part is the better one; just above the window the regulated part runs."""
    st = STATES["series.switch"]
    assert sm.efficiency(st, vin, INP) == pytest.approx(want, rel=1e-12)
    assert sm.in_direct_window(st, vin, INP) is (vin <= 2.48 + 1e-12)
    both = [sm.efficiency(p, vin, INP) for p in st.parts if sm.serves(p, vin, INP)]
    assert sm.efficiency(st, vin, INP) == pytest.approx(max(both), rel=1e-12)


def test_a_wrong_closed_form_is_told_apart():
    """The closed form of the VMID-referenced gearbox differs from the VSS-referenced one's: the
    test above would catch the two swapped (20 % apart at r = 3/4)."""
    a = sm.efficiency(gb("series", "vmid", "vtop", "down", Fraction(3, 4)), 2.9, INP)
    b = sm.efficiency(gb("series", "vss", "vmid", "down", Fraction(3, 4)), 2.9, INP)
    assert abs(a - b) / a > 0.1


@pytest.mark.parametrize("x", [0.1, -0.1, 0.3, -0.3])
def test_direct_series_ladder_carries_half_the_imbalance(x):
    st = STATES["series.direct"]
    iu, il = (I, (1 - x) * I) if x >= 0 else ((1 + x) * I, I)
    cf = sm.charge_flow(st, sm.operating_voltages(st, 2.4, INP), iu, il)
    ladder = st.elements[1]
    i_into_vmid = -ladder.charge_vector()[ladder.terminals.index("VMID")] * cf["throughput"]["ladder"]
    assert i_into_vmid == pytest.approx(il - iu, abs=1e-15)     # the ladder makes up the difference
    assert cf["i_in"] == pytest.approx((iu + il) / 2, rel=1e-12)  # and draws half of it from the top
    assert cf["efficiency"] == pytest.approx(1.0, rel=1e-12)


# --------------------------------------------------------------------------- conservation
@pytest.mark.parametrize("sid", sorted(STATES))
def test_energy_and_charge_conservation(sid):
    st = STATES[sid]
    for vin, x in itertools.product((1.3, 1.9, 2.4, 3.0), (0.0, 0.1, -0.3)):
        iu, il = (I, (1 - x) * I) if x >= 0 else ((1 + x) * I, I)
        v = sm.operating_voltages(st, vin, INP)
        cf = sm.charge_flow(st, v, iu, il)
        assert cf["p_in"] - cf["p_load"] == pytest.approx(sum(cf["loss"].values()), abs=1e-12 * cf["p_in"])
        # KCL at every internal node, recomputed here from the element currents and the loads
        for node in st.nodes:
            net = 0.0
            for el in st.elements:
                for ak, t in zip(el.charge_vector(), el.terminals):
                    if t == node:
                        net += ak * cf["throughput"][el.name]
            for top, bot, i in sm._loads(st, iu, il):
                net += i * ((top == node) - (bot == node))
            assert net == pytest.approx(0.0, abs=1e-15)
        if sm.serves(st, vin, INP):
            assert all(loss >= -1e-15 for loss in cf["loss"].values()), sid
            assert 0 < cf["efficiency"] <= 1 + 1e-12


@pytest.mark.parametrize("sid", sorted(s for s in STATES if STATES[s].kind == "gearbox"))
def test_no_loss_where_the_no_load_output_meets_the_target(sid):
    st = STATES[sid]
    c0, c1 = sm._linear(lambda v: sm.no_load_voltages(st, v)["VMID" if st.config == "series" else "VDOM"], INP)
    vin = (INP.target - c0) / c1
    assert sm.efficiency(st, vin, INP) == pytest.approx(1.0, rel=1e-12)
    for el in st.elements:          # and the no-load voltages meet every ratio constraint
        v = sm.no_load_voltages(st, vin)
        assert np.dot(el.charge_vector(), [v[t] for t in el.terminals]) == pytest.approx(0.0, abs=1e-12)


# --------------------------------------------------------------------------- limits of serving
def _edges():
    out = []
    for sid, st in STATES.items():
        rng = sm.serving_range(st, INP)
        if rng is None:
            continue
        for edge, side in ((rng[0], -1), (rng[1], +1)):
            if INP.vin_low < edge < INP.vin_high:
                out.append((sid, edge, side))
    return out


@pytest.mark.parametrize("sid,edge,side", _edges())
def test_a_serving_edge_and_just_past_it(sid, edge, side):
    st = STATES[sid]
    assert sm.serves(st, edge, INP)
    assert sm.serves(st, edge - side * 1e-6, INP)
    assert not sm.serves(st, edge + side * 1e-6, INP)


def test_the_edges_are_the_stated_ones():
    lo, hi = INP.direct_band
    assert (lo, hi) == pytest.approx((1.16, 1.24))
    assert sm.serving_range(STATES["series.direct"], INP) == pytest.approx((2 * lo, 2 * hi))
    h = 1 + INP.headroom
    assert sm.serving_range(STATES["series.direct_reg"], INP)[0] == pytest.approx(2.4 * h)
    assert sm.serving_range(gb("series", "vss", "vmid", "down", Fraction(3, 4)), INP)[0] == pytest.approx(1.2 * h / 0.75)
    # the VMID-referenced gearbox: VMID = r VIN / (1 + r) at no load
    assert sm.serving_range(gb("series", "vmid", "vtop", "down", Fraction(3, 4)), INP)[0] == pytest.approx(2.8 * h)
    # step-up up to its top rail
    assert sm.serving_range(gb("series", "vmid", "vtop", "up", Fraction(1, 2)), INP) == pytest.approx((1.8 * h, 2.4))
    assert sm.serving_range(STATES["parallel.direct"], INP) is None
    # the switch states: from the top down to the direct window's lower edge
    assert sm.serving_range(STATES["series.switch"], INP) == pytest.approx((2 * lo, INP.vin_high))
    assert sm.direct_window(STATES["series.switch"], INP) == pytest.approx((2 * lo, 2 * hi))
    assert sm.serving_range(STATES["parallel.switch"], INP) == pytest.approx((INP.vin_low, INP.vin_high))
    assert sm.direct_window(STATES["parallel.switch"], INP) == pytest.approx((lo, hi))
    assert sm.direct_window(gb("series", "vss", "vmid", "down", Fraction(3, 4)), INP) is None
    assert not any(s.kind in ("direct", "direct_reg") for s in CAND.values())


def test_headroom_moves_the_edge():
    more = sm.Inputs(**{**INP.__dict__, "headroom": 0.06})
    st = STATES["series.direct_reg"]
    assert sm.serving_range(st, more)[0] > sm.serving_range(st, INP)[0]


# --------------------------------------------------------------------------- the maps
def test_map_covers_the_discharge_with_no_hole(data, an):
    for key in ("unconstrained_map", "four_threshold_map"):
        segs = data[key]["segments"]
        seq = [(s["state"], s["vin_low"], s["vin_high"]) for s in segs]
        if key == "four_threshold_map":
            seq = list(reversed(seq))
        assert seq[0][2] == INP.vin_high and seq[-1][1] == INP.vin_low
        for (_, lo, _), (_, _, hi) in zip(seq[:-1], seq[1:]):
            assert lo == hi
        sm.check_cover(an, seq)


def test_a_map_with_a_hole_fails(an):
    seq = sm.best_map(an)
    sid, lo, hi = seq[1]
    with pytest.raises(sm.StatemapError):
        sm.check_cover(an, [seq[0], (sid, lo, hi - 1e-3)] + seq[2:])
    with pytest.raises(sm.StatemapError):   # a state outside its serving range
        sm.check_cover(an, [("series.gb_vss_vmid_down_1_2", lo, hi) if k == 0 else s for k, s in enumerate(seq)])


def test_best_map_is_pointwise_best(an):
    seq = sm.best_map(an)
    for vin in np.linspace(INP.vin_low, INP.vin_high, 341):
        # at a change point both neighbours hold the point; the better of them counts
        here = [s for s, lo, hi in seq if lo - 1e-9 <= vin <= hi + 1e-9]
        sid = max(here, key=lambda s: sm.efficiency(STATES[s], vin, INP))
        e = sm.efficiency(STATES[sid], vin, INP)
        for st in STATES.values():      # the parts too: a switch state is at least as good as either
            if sm.serves(st, vin, INP):
                assert sm.efficiency(st, vin, INP) <= e * (1 + 1e-9), (vin, st.sid, sid)


def _grid_search(max_changes, step=2e-3):
    """Independent: best assignment of serving states to grid cells with at most max_changes changes
    (dynamic programme over the cells), its energy-weighted average by the midpoint rule."""
    edges = np.arange(INP.vin_low, INP.vin_high + step / 2, step)
    mids = 0.5 * (edges[1:] + edges[:-1])
    sts = list(CAND.values())
    val = np.full((len(mids), len(sts)), -np.inf)
    for j, st in enumerate(sts):
        rng = sm.serving_range(st, INP)
        if rng is None:
            continue
        for k, (a, b) in enumerate(zip(edges[:-1], edges[1:])):
            if rng[0] <= a + 1e-12 and b <= rng[1] + 1e-12:
                val[k, j] = sm.efficiency(st, mids[k], INP) * mids[k] * step
    best = np.full((max_changes + 1, len(sts)), -np.inf)
    best[0] = val[0]
    for k in range(1, len(mids)):
        new = np.full_like(best, -np.inf)
        for c in range(max_changes + 1):
            stay = best[c]
            move = np.max(best[c - 1]) if c else -np.inf
            new[c] = np.maximum(stay, move) + val[k]
        best = new
    return np.max(best) / ((INP.vin_high ** 2 - INP.vin_low ** 2) / 2)


def test_four_change_search_against_a_grid_search(data, an):
    """The plain four-change search (the regulated-only reference map uses it) against the grid."""
    grid = _grid_search(4)
    exact = sm.map_average(an, sm.constrained_map(an, 4))
    assert grid <= exact + 1e-6
    assert grid >= exact - 2e-3          # the grid loses at most its cells at the change points
    assert _grid_search(7) == pytest.approx(data["unconstrained_map"]["average_efficiency"], abs=2e-3)


def _grid_detected(step=5e-3):
    """Independent of the module's search: a dynamic programme over 5 mV cells from the top of the
    discharge down, over (quantizer changes used, row 2's VIN passed, state), with the detectors'
    rules written out here. A switch state's efficiency in closed form (1 inside its direct window,
    stack / VIN above). The controller carries a switch state's exit only at its direct window's lower
    edge; the quantizer (at most four) a change whose state above is a gearbox state or a switch state
    at least row 5 + the design margin above its direct window (and the same above the window of a
    switch state entered), at least that inside the state above's lower edge and the state below's
    upper edge, above twice the target before row 2's VIN and below it after (what the comparator
    reads in the series direct window, supply at VIN / 2); the series switch state holds row 2's VIN."""
    need, two = INP.placement, 2 * INP.target
    sts = [s for s in CAND.values() if sm.serving_range(s, INP) is not None]
    band = INP.direct_band
    stack = {"series": 2 * INP.target, "parallel": INP.target}
    win = {s.sid: (2 * band[0], 2 * band[1]) if s.config == "series" else band for s in sts if s.kind == "switch"}
    rng = np.array([sm.serving_range(s, INP) for s in sts])
    lo = np.array([sm.serving_edges(s, INP)[0] for s in sts])
    hi = np.array([sm.serving_edges(s, INP)[1] for s in sts])
    sw = np.array([s.kind == "switch" for s in sts])
    wlo = np.array([win[s.sid][0] if s.sid in win else -np.inf for s in sts])
    whi = np.array([win[s.sid][1] if s.sid in win else -np.inf for s in sts])
    kept = np.array([s.sid == "series.switch" for s in sts])

    def eff(st, v):
        if st.kind != "switch":
            return sm.efficiency(st, v, INP)
        return 1.0 if win[st.sid][0] <= v <= win[st.sid][1] else stack[st.config] / v

    edges = INP.vin_high - step * np.arange(int(round((INP.vin_high - INP.vin_low) / step)) + 1)
    n, J = len(edges) - 1, len(sts)
    val = np.full((n, J), -np.inf)
    row2 = [edges[k + 1] - 1e-9 <= INP.row2_vin <= edges[k] + 1e-9 for k in range(n)]
    for k in range(n):
        a, b = edges[k + 1], edges[k]
        mid = 0.5 * (a + b)
        for j, st in enumerate(sts):
            if rng[j, 0] <= a + 1e-9 and b <= rng[j, 1] + 1e-9 and (kept[j] or not row2[k]):
                val[k, j] = eff(st, mid) * mid * step
    best = np.full((5, 2, J), -np.inf)
    best[0, int(row2[0])] = val[0]
    off = ~np.eye(J, dtype=bool)
    for k in range(1, n):
        x = edges[k]
        ctrl = (sw & (np.abs(x - wlo) < 1e-6))[:, None] & off
        above_ok = ~sw | (x - whi >= need - 1e-9)
        below_ok = ~sw | (x - whi >= need - 1e-9)
        quant = [(above_ok & (x - lo >= need - 1e-9))[:, None] & (below_ok & (hi - x >= need - 1e-9))[None, :] & off
                 & ((x > two + 1e-9) if f == 0 else (x < two - 1e-9)) for f in (0, 1)]
        new = np.full_like(best, -np.inf)
        for q in range(5):
            for f in (0, 1):
                new[q, f] = np.maximum(new[q, f], best[q, f])          # stay
                for mask, q2 in ((ctrl, q), (quant[f], q + 1)):
                    if q2 > 4:
                        continue
                    m = np.where(mask, best[q, f][:, None], -np.inf).max(axis=0)
                    new[q2, f] = np.maximum(new[q2, f], m)
        new = new + val[k][None, None, :]
        if row2[k]:                                    # row 2's VIN passed in this cell
            new[:, 1] = np.maximum(new[:, 1], new[:, 0])
            new[:, 0] = -np.inf
        best = new
    return np.max(best[:, 1]) / ((INP.vin_high ** 2 - INP.vin_low ** 2) / 2)


def test_detected_map_against_a_grid_search(data):
    grid = _grid_detected()
    exact = data["four_threshold_map"]["average_efficiency"]
    assert grid <= exact + 1e-6
    assert grid >= exact - 3e-3


def test_restriction_costs_and_is_reported(data):
    free, four = data["unconstrained_map"]["average_efficiency"], data["four_threshold_map"]["average_efficiency"]
    assert four <= free
    assert data["four_threshold_map"]["cost_against_map"] == pytest.approx(free - four, abs=1e-9)


def test_average_by_an_independent_integration(data):
    """The trapezoid rule on each segment over the efficiency written in the file's own terms
    (direct: 1; a regulated state: its efficiency at the segment's top times top / VIN; a switch
    state: 1 inside its direct window from the file, its regulated part's closed form above)."""
    wins = {c["id"]: c["direct_window"] for c in data["candidates"]}
    for key in ("unconstrained_map", "four_threshold_map", "regulated_only_map"):
        num = 0.0
        for s in data[key]["segments"]:
            st = STATES[s["state"]]
            w = wins.get(s["state"])
            pieces = [(s["vin_low"], s["vin_high"], st.kind == "direct")]
            if w is not None and w["vin_high"] < s["vin_high"] and w["vin_high"] > s["vin_low"]:
                pieces = [(s["vin_low"], w["vin_high"], True), (w["vin_high"], s["vin_high"], False)]
            elif w is not None and w["vin_low"] <= s["vin_low"] and s["vin_high"] <= w["vin_high"]:
                pieces = [(s["vin_low"], s["vin_high"], True)]
            for a, b, direct in pieces:
                vs = np.linspace(a, b, 4001)
                if direct:
                    eff = np.ones_like(vs)
                else:
                    stack = 2.4 if st.config == "series" and st.kind != "gearbox" else None
                    top = stack / b if stack else sm.efficiency(st, b, INP)
                    if st.kind == "switch" and st.config == "parallel":
                        top = 1.2 / b
                    eff = top * b / vs
                num += np.trapezoid(eff * vs, vs)
        avg = num / ((INP.vin_high ** 2 - INP.vin_low ** 2) / 2)
        assert avg == pytest.approx(data[key]["average_efficiency"], abs=1e-6)


def test_each_threshold_lies_in_both_states_serving_ranges(data):
    th = data["four_threshold_map"]["thresholds"]
    assert len(th) == 4 and [t["vin"] for t in th] == sorted(t["vin"] for t in th)
    for t in th:
        for sid in (t["state_above"], t["state_below"]):
            assert sm.serves(STATES[sid], t["vin"], INP), (t["name"], sid)
        assert t["state_above"] != t["state_below"]
        assert t["both_serve"]["vin_low"] <= t["vin"] <= t["both_serve"]["vin_high"]


def test_threshold_margin_is_the_smaller_side_in_both_orders(data):
    th = data["four_threshold_map"]["thresholds"]
    kinds = set()
    for t in th:
        m = t["margin_window"]
        assert m["margin"] == min(m["down"], m["up"])
        kinds.add(m["down"] < m["up"])
    assert kinds == {True, False}        # one threshold with each side the smaller one


def test_threshold_margins_on_a_made_up_pair_both_ways(an_split):
    """series.direct leaves the window at VIN 2.2 and 2.6; the regulated direct states never leave it
    above their start. Above/below swapped, the margin follows the other side (the switch states'
    parts as states of their own)."""
    an = an_split
    s1 = [("series.direct_reg", 2.45, 3.0), ("series.direct", 1.3, 2.45)]
    m1 = sm.threshold_margins(an, s1, INP.window)[0]
    assert m1["margin_up"] == pytest.approx(2.6 - 2.45) and m1["margin"] == pytest.approx(0.15)
    s2 = [("series.direct", 2.45, 3.0), ("parallel.direct_reg", 1.3, 2.45)]
    m2 = sm.threshold_margins(an, s2, INP.window)[0]
    assert m2["margin_down"] == pytest.approx(2.45 - 2.2) and m2["margin_up"] == pytest.approx(3.0 - 2.45)
    assert m2["margin"] == pytest.approx(0.25)


@pytest.mark.parametrize("margin,ok", [(0.025, True), (0.025 + 1e-9, True), (0.025 - 1e-9, False)])
def test_margin_against_row5_just_past(margin, ok):
    assert sm.margin_covers(margin, INP.row5_limit) is ok


# --------------------------------------------------------------------------- ranking, both orders
def _opt(sid, value, processed=1.0, top=2.4, order=0):
    return {"sid": sid, "value": value, "processed": processed, "top": top, "order": order}


@pytest.mark.parametrize("a,b,winner", [
    (_opt("a", 0.9), _opt("b", 0.8), "a"),                                    # efficiency
    (_opt("a", 0.9, processed=0.5), _opt("b", 0.9, processed=1.0), "a"),      # processed power
    (_opt("a", 0.9, top=1.2), _opt("b", 0.9, top=2.4), "a"),                  # highest node
    (_opt("a", 0.9, order=1), _opt("b", 0.9, order=2), "a"),                  # candidate order
    (_opt("a", 0.9, processed=2.0), _opt("b", 0.9 * (1 - 1e-6), processed=0.1), "a"),  # value first
])
def test_pick_best_in_both_orders(a, b, winner):
    assert sm.pick_best([a, b])["sid"] == winner
    assert sm.pick_best([b, a])["sid"] == winner


def test_pick_best_of_nothing_fails():
    with pytest.raises(sm.StatemapError):
        sm.pick_best([])


# --------------------------------------------------------------------------- code
def test_code_definition():
    pats = list(itertools.product((0, 1), repeat=4))
    codes = {p: sm.decode(p) for p in pats}
    assert codes[(0, 0, 0, 0)] == "UNDER"
    assert [codes[p] for p in ((1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1))] == [0, 1, 2, 3]
    assert sum(c == "INVALID" for c in codes.values()) == 11
    assert sm.decode((1, 1, 0)) == "INVALID" and sm.decode((2, 0, 0, 0)) == "INVALID"


def test_code_segments_follow_the_thresholds(data):
    """The code changes at each quantizer threshold and only there; a controller change keeps it."""
    f = data["four_threshold_map"]
    segs, th = f["segments"], f["thresholds"]
    tv = [t["vin"] for t in th]
    assert segs[0]["code"] == "UNDER" and segs[-1]["code"] == 3
    for lower, upper in zip(segs[:-1], segs[1:]):
        x = lower["vin_high"]
        assert x == upper["vin_low"]
        change = next(c for c in f["changes"] if c["vin"] == x)
        assert upper["exit_detected_by"] == change["detected_by"]
        assert (lower["code"] != upper["code"]) == (change["detected_by"] == sm.QUANTIZER)
        # a VIN just above the change: the comparators' pattern decodes to the upper segment's code
        assert sm.decode([1 if x + 1e-6 > t else 0 for t in tv]) == upper["code"]
    assert segs[0]["exit_detected_by"] is None


# --------------------------------------------------------------------------- storage energy
def test_storage_energy_by_equation_1(data):
    e = data["storage_energy"]
    assert e["stored_j_per_f"] == pytest.approx((3.0 ** 2 - 1.3 ** 2) / 2)
    assert e["delivered_j_per_f"] == pytest.approx(e["stored_j_per_f"] * data["four_threshold_map"]["average_efficiency"])
    assert e["c_store_f_per_j"] * e["delivered_j_per_f"] == pytest.approx(1.0)


# --------------------------------------------------------------------------- the committed files
def test_committed_files_equal_a_fresh_computation():
    assert sm.main(["--check"]) == 0


@pytest.fixture()
def copied(tmp_path):
    for name in (sm.JSON_NAME, sm.MD_NAME):
        shutil.copy(sm.OUT_DIR / name, tmp_path / name)
    return tmp_path


def test_check_fails_on_a_missing_file(copied):
    (copied / sm.JSON_NAME).unlink()
    assert sm.main(["--check", "--out", str(copied)]) == 1


def test_check_fails_on_a_missing_report(copied):
    (copied / sm.MD_NAME).unlink()
    assert sm.main(["--check", "--out", str(copied)]) == 1


def test_check_fails_on_a_garbled_file(copied):
    p = copied / sm.JSON_NAME
    p.write_text(p.read_text()[:-40])
    assert sm.main(["--check", "--out", str(copied)]) == 1


def test_check_fails_on_an_edited_threshold(copied):
    p = copied / sm.JSON_NAME
    d = json.loads(p.read_text())
    d["four_threshold_map"]["thresholds"][2]["vin"] += 1e-3
    p.write_text(json.dumps(d, indent=1, sort_keys=True) + "\n")
    assert sm.main(["--check", "--out", str(copied)]) == 1


def test_load_statemap_rejects_unordered_thresholds(copied):
    p = copied / sm.JSON_NAME
    assert len(sm.load_statemap(p)["four_threshold_map"]["thresholds"]) == 4
    d = json.loads(p.read_text())
    th = d["four_threshold_map"]["thresholds"]
    th[0]["vin"], th[1]["vin"] = th[1]["vin"], th[0]["vin"]
    p.write_text(json.dumps(d))
    with pytest.raises(sm.StatemapError):
        sm.load_statemap(p)


@pytest.mark.parametrize("edit", ["detector", "used"])
def test_load_statemap_rejects_a_threshold_not_the_quantizers(copied, edit):
    p = copied / sm.JSON_NAME
    d = json.loads(p.read_text())
    if edit == "detector":
        d["four_threshold_map"]["thresholds"][1]["detected_by"] = sm.CONTROLLER
    else:
        d["four_threshold_map"]["used"] = False
    p.write_text(json.dumps(d))
    with pytest.raises(sm.StatemapError):
        sm.load_statemap(p)


def test_a_garbled_or_missing_specification_fails(tmp_path):
    bad = tmp_path / "covast.yaml"
    bad.write_text(specmod.DEFAULT_SPEC.read_text()[:5000])
    assert sm.main(["--spec", str(bad), "--out", str(tmp_path)]) == 1
    assert sm.main(["--spec", str(tmp_path / "none.yaml"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / sm.JSON_NAME).exists()


@pytest.mark.parametrize("garble", ["no_ramp", "two_ratios", "share_missing", "row5_text"])
def test_a_garbled_input_in_the_loaded_specification_fails(garble):
    sp = copy.deepcopy(SPEC)
    if garble == "no_ramp":
        del specmod.binding_row(sp, 1)["conditions"]["vin_ramp"]
    elif garble == "two_ratios":
        next(it for it in sp["items"] if it["id"] == "m1.gearbox")["quote"] = "a gearbox with ratios 1/2 and 3/4"
    elif garble == "share_missing":
        del sp["window_budget"]["shares"]["ripple_half_pp"]
    else:
        specmod.binding_row(sp, 5)["limit"] = {"max": "25 mV"}
    with pytest.raises(sm.StatemapError):
        sm.read_inputs(sp)


# --------------------------------------------------------------------------- what the quantizer sees
@pytest.mark.parametrize("t", [1.7, 2.3, 2.9])
def test_quantizer_in_a_regulated_state_trips_at_its_threshold(t):
    for sid in ("series.direct_reg", "parallel.direct_reg", "series.gb_vmid_vtop_up_2_3", "parallel.switch"):
        assert sm.quantizer_view(STATES[sid], t, INP)["trips_at"] == pytest.approx(t)
    # the series switch state pulse-skips above its direct window only: blind at and below 2.48 V
    q = sm.quantizer_view(STATES["series.switch"], t, INP)
    assert q["trips_at"] == (pytest.approx(t) if t > 2.48 else None)
    assert q["direct_window"]["vin_over_vmid"] == pytest.approx(2.0)
    assert q["direct_window"]["reads"] == int(t < 2.4)
    assert sm.quantizer_view(STATES["parallel.switch"], t, INP)["direct_window"]["vin_over_vmid"] == pytest.approx(1.0)


@pytest.mark.parametrize("t,reads", [(2.4 - 1e-6, 1), (2.4 + 1e-6, 0), (2.32, 1), (2.48, 0)])
def test_quantizer_in_the_series_direct_state_is_blind_either_side_of_2v4(t, reads):
    """With the stack on VIN the supply is VIN / 2: the comparator's reading is the same all along
    the discharge, 1 for a threshold just under twice the target and 0 just over."""
    q = sm.quantizer_view(STATES["series.direct"], t, INP)
    assert q == {"trips_at": None, "constant": reads}


def test_follows_tells_a_seen_exit_from_a_blind_one(an, an_split):
    sw_blind = sm.follows(an, "series.switch", "series.gb_vmid_vtop_up_2_3", 2.32)
    sw_seen = sm.follows(an, "series.switch", "parallel.gb_vss_vdom_down_2_3", 2.6)
    assert (sw_blind["exit_seen"], sw_seen["exit_seen"]) == (False, True)
    # entering the series switch state: held low only for a threshold over twice the target
    assert sm.follows(an, "parallel.gb_vss_vdom_down_2_3", "series.switch", 2.45)["entry_holds"] is True
    assert sm.follows(an, "parallel.gb_vss_vdom_down_2_3", "series.switch", 2.35)["entry_holds"] is False
    an = an_split
    blind = sm.follows(an, "series.direct", "series.gb_vmid_vtop_up_2_3", 2.32)
    seen = sm.follows(an, "series.direct_reg", "series.direct", 2.48)
    assert (blind["exit_seen"], blind["entry_holds"]) == (False, True)
    assert (seen["exit_seen"], seen["entry_holds"]) == (True, True)
    # the state below reading 1 just under the threshold would send the map back up
    back = sm.follows(an, "series.direct_reg", "series.direct", 2.30)
    assert back["entry_holds"] is False


def test_reference_maps_are_labelled_not_used(data, an_split):
    an = an_split
    g = data["regulated_only_map"]
    assert g["quantizer_follows"] is True
    assert all(STATES[s["state"]].regulator is not None for s in g["segments"])
    assert g["used"] is False and data["unconstrained_map"]["used"] is False
    assert data["four_threshold_map"]["used"] is True
    assert data["four_threshold_map"]["quantizer_follows"] is True
    seq = list(reversed([(s["state"], s["vin_low"], s["vin_high"]) for s in g["segments"]]))
    sm.check_cover(an, seq)


def test_no_ratio_ranges_and_regulated_direct_stretches(data, an):
    assert data["no_ratio_ranges"] == []
    for vin in np.linspace(INP.vin_low, INP.vin_high, 171):
        assert any(sm.serves(s, vin, INP) for s in STATES.values() if s.kind == "gearbox"), vin
    assert [r["state"] for r in data["switch_regulated_in_map"]] == ["series.switch", "parallel.switch"]
    for r in data["switch_regulated_in_map"]:
        w = sm.direct_window(STATES[r["state"]], INP)
        assert r["vin_low"] >= w[1] - 1e-12          # the pulse-skipping part only
        assert r["best_gearbox_state"] is not None
        for k in (0, 1):
            assert r["best_gearbox_efficiency"][k] <= r["efficiency"][k] * (1 + 1e-9)
    # with the step-up states left out a stretch opens where no ratio serves
    no_up = sm.analyse(INP, allow=lambda s: not (s.kind == "gearbox" and s.direction == "up"))
    gaps = sm.no_ratio_ranges(no_up)
    assert gaps and all("series.switch" in g["served_by"] or "parallel.switch" in g["served_by"] for g in gaps)


def test_crossing_curves_make_a_breakpoint(monkeypatch):
    """No two curves of the present candidates cross (a regulated state stays below 1 / (1 + headroom),
    the direct state is 1); the search still places a breakpoint where two curves would cross,
    here a made-up one, on a sample point and between samples."""
    real = sm.efficiency
    lo = max(sm.serving_range(STATES["series.direct_reg"], INP)[0], sm.serving_range(STATES["parallel.direct_reg"], INP)[0])
    hi = min(sm.serving_range(STATES["series.direct_reg"], INP)[1], sm.serving_range(STATES["parallel.direct_reg"], INP)[1])
    on_sample = float(np.linspace(lo, hi, sm.N_CROSS)[15])
    for x0 in (on_sample, 2.6123):
        def fake(state, vin, inp, imbalance=0.0, x0=x0):
            if state.sid == "series.direct_reg":
                return 0.5 + 0.1 * (vin - x0)
            if state.sid == "parallel.direct_reg":
                return 0.5
            return real(state, vin, inp, imbalance)
        monkeypatch.setattr(sm, "efficiency", fake)
        bps = sm.analyse(INP, merged=False).breakpoints
        assert min(abs(b - x0) for b in bps) < 1e-9


# --------------------------------------------------------------------------- detectors and placement
def test_every_change_has_one_detector_and_four_are_the_quantizers(data):
    f = data["four_threshold_map"]
    assert f["every_change_detected"] is True
    dets = [c["detected_by"] for c in f["changes"]]
    assert set(dets) <= set(sm.DETECTORS) and dets.count(sm.QUANTIZER) == 4
    th = f["thresholds"]
    assert [t["name"] for t in th] == ["T1", "T2", "T3", "T4"]
    assert [t["vin"] for t in th] == sorted(t["vin"] for t in th)
    assert [c["vin"] for c in f["changes"]] == sorted((c["vin"] for c in f["changes"]), reverse=True)


def test_the_quantizer_is_never_asked_to_carry_a_change_out_of_a_direct_window(data, an_d, an_split):
    """In the map: a change out of a switch state inside its direct window is the controller's, every
    quantizer change has a gearbox state above or a switch state pulse-skipping there, at least the
    placement distance above its direct window. In the rule itself: out of the series switch state at
    every breakpoint in its direct window, and out of the unregulated direct part at every breakpoint,
    towards every state, the quantizer is never the answer."""
    need = INP.placement
    for c in data["four_threshold_map"]["changes"]:
        above = STATES[c["state_above"]]
        inside = sm.in_direct_window(above, c["vin"], INP)
        assert (c["detected_by"] == sm.QUANTIZER) == (not inside), c
        if inside:
            assert c["detected_by"] == sm.CONTROLLER
        for sid in (c["state_above"], c["state_below"]):
            w = sm.direct_window(STATES[sid], INP)
            if c["detected_by"] == sm.QUANTIZER and w is not None:
                assert c["vin"] - w[1] >= need - 1e-9, c
    w = sm.direct_window(STATES["series.switch"], INP)
    pts = [t for t in an_d.breakpoints if w[0] - 1e-12 <= t <= w[1] + need - 1e-6]
    assert len(pts) >= 3
    for t in pts:
        for sid in CAND:
            if sid != "series.switch":
                for after in (False, True):
                    assert sm.change_detector(an_d, "series.switch", sid, t, after) != sm.QUANTIZER, (t, sid)
                    assert sm.change_detector(an_d, sid, "series.switch", t, after) != sm.QUANTIZER, (t, sid)
    for t in an_split.breakpoints:
        for sid in an_split.ranges:
            if sid != "series.direct":
                for after in (False, True):
                    assert sm.change_detector(an_split, "series.direct", sid, t, after) != sm.QUANTIZER


def test_the_controller_exits_the_switch_state_only_at_its_window_bound(an_d, an_split):
    edge = sm.direct_window(STATES["series.switch"], INP)[0]
    assert sm.change_detector(an_d, "series.switch", "series.gb_vmid_vtop_up_2_3", edge, True) == sm.CONTROLLER
    for t in (edge + 1e-6, edge + 0.05, 2.472, 2.48):
        assert sm.change_detector(an_d, "series.switch", "series.gb_vmid_vtop_up_2_3", t, True) is None
    # no detector between the switch state's two parts: they are one state, no change at all
    assert all(c["state_above"] != c["state_below"] for c in sm.compute(INP)["four_threshold_map"]["changes"])
    # and the controller carries nothing out of a gearbox state, nor out of the switch state above its window
    assert sm.change_detector(an_d, "parallel.gb_vss_vdom_down_2_3", "series.gb_vmid_vtop_up_2_3", edge, True) \
        != sm.CONTROLLER
    assert sm.change_detector(an_d, "series.switch", "parallel.gb_vss_vdom_down_2_3", 2.6, False) == sm.QUANTIZER
    # the unregulated direct part on its own (split analysis): the controller at its lower edge only
    assert sm.change_detector(an_split, "series.direct", "series.gb_vmid_vtop_up_2_3", edge, True) == sm.CONTROLLER
    assert sm.change_detector(an_split, "series.direct", "series.gb_vmid_vtop_up_2_3", edge + 1e-6, True) is None


def test_the_switch_state_is_kept_at_row_2s_vin_in_its_direct_window(data):
    segs = data["four_threshold_map"]["segments"]
    assert any(s["state"] == "series.switch" and s["vin_low"] <= INP.row2_vin <= s["vin_high"] for s in segs)
    assert sm.in_direct_window(STATES["series.switch"], INP.row2_vin, INP)
    assert INP.row2_vin == specmod.binding_row(SPEC, 2)["conditions"]["vin"]


@pytest.mark.parametrize("vin", [2.6, 2.1, 2.48 + 1e-6, 2.32 - 1e-6])
def test_no_map_when_row_2s_vin_is_outside_the_direct_window(vin):
    """2.6 V: the series switch state serves there, pulse-skipping, but row 2 measures the direct
    connection; 2.1 V: it does not serve; just past each window edge."""
    moved = sm.Inputs(**{**INP.__dict__, "row2_vin": vin})
    with pytest.raises(sm.StatemapError):
        sm.detected_map(sm.analyse(moved, offset=moved.placement))


@pytest.mark.parametrize("vin", [2.48, 2.32])
def test_a_map_when_row_2s_vin_is_on_a_window_edge(vin):
    moved = sm.Inputs(**{**INP.__dict__, "row2_vin": vin})
    assert sm.detected_map(sm.analyse(moved, offset=moved.placement))["seq"]


def test_placement_of_each_threshold(data):
    """Down: at least row 5 + the design margin above the edge where the state above stops serving;
    up: the same below the edge where the state below stops serving; left = margin - need."""
    need = INP.row5_limit + INP.design_margin
    assert data["inputs"]["placement_v"] == pytest.approx(need)
    for t in data["four_threshold_map"]["thresholds"]:
        p = t["placement"]
        assert p["need"] == pytest.approx(need)
        assert p["down"] is not None and p["down"] >= need - 1e-9
        assert p["up"] is None or p["up"] >= need - 1e-9
        assert p["left_down"] == pytest.approx(p["down"] - need, abs=1e-9)
        assert p["window"] is None or (p["window"] >= need - 1e-9 and
                                       p["left_window"] == pytest.approx(p["window"] - need, abs=1e-9))
        lo, hi = t["both_serve"]["vin_low"], t["both_serve"]["vin_high"]
        assert lo < t["vin"] < hi                 # inside, on no serving edge


@pytest.mark.parametrize("side", ["down", "up", "window_exit", "window_entry"])
@pytest.mark.parametrize("past,ok", [(0.0, True), (-1e-6, True), (1e-6, False)])
def test_placement_just_past_its_limit(an_d, side, past, ok):
    """down: series.gb_vmid_vtop_down_3_4 (stops serving at 2.884 V) over the series switch state;
    up: parallel.gb_vss_vdom_down_2_3 over series.gb_vmid_vtop_up_2_3 (stops serving at 2.4 V going up);
    window_exit: the series switch state over parallel.gb_vss_vdom_down_2_3, above its direct window
    (2.48 V); window_entry: parallel.gb_vss_vdom_down_2_3 over the series switch state, the same."""
    need = INP.placement
    w = sm.direct_window(STATES["series.switch"], INP)[1]
    if side == "down":
        t = sm.serving_range(gb("series", "vmid", "vtop", "down", Fraction(3, 4)), INP)[0] + need - past
        got = sm.change_detector(an_d, "series.gb_vmid_vtop_down_3_4", "series.switch", t, False)
    elif side == "up":
        t = sm.serving_range(gb("series", "vmid", "vtop", "up", Fraction(2, 3)), INP)[1] - need + past
        got = sm.change_detector(an_d, "parallel.gb_vss_vdom_down_2_3", "series.gb_vmid_vtop_up_2_3", t, True)
    elif side == "window_exit":
        t = w + need - past
        got = sm.change_detector(an_d, "series.switch", "parallel.gb_vss_vdom_down_2_3", t, False)
    else:
        t = w + need - past
        got = sm.change_detector(an_d, "parallel.gb_vss_vdom_down_2_3", "series.switch", t, False)
    assert got == (sm.QUANTIZER if ok else None)


@pytest.mark.parametrize("m,ok", [({"down": 0.05, "up": 0.2}, True), ({"down": 0.2, "up": 0.05}, True),
                                  ({"down": 0.049, "up": 0.2}, False), ({"down": 0.2, "up": 0.049}, False),
                                  ({"down": 0.05, "up": None}, True), ({"down": None, "up": 0.049}, False),
                                  ({"down": 0.2, "up": 0.2, "window": 0.049}, False),
                                  ({"down": 0.2, "up": None, "window": 0.05}, True),
                                  ({"down": 0.049, "up": None, "window": 0.2}, False)])
def test_placement_ok_takes_the_smaller_side_in_both_orders(m, ok):
    assert sm.placement_ok(m, 0.05) is ok


@pytest.mark.parametrize("t,after,ok", [(2.45, False, True), (2.35, False, False), (2.35, True, True),
                                        (2.45, True, False)])
def test_blind_reading_in_the_direct_state(an_d, t, after, ok):
    """With the supply at VIN / 2 a comparator reads 1 for a threshold under twice the target, 0 over:
    right for a threshold below the direct segment, wrong for one above it, and the other way round."""
    assert sm.blind_reading_ok(an_d, t, after) is ok


def test_the_direct_window_reads_its_code(data):
    """While the series switch state is in its direct window each comparator reads what VIN does
    there (1 for a threshold below the window, 0 above); the file records what each threshold reads
    in each direct window (VIN / VMID = 2 in series, 1 in parallel)."""
    f = data["four_threshold_map"]
    ws = f["direct_windows"]
    assert [w["state"] for w in ws] == ["series.switch"] and ws[0]["consistent"] is True
    assert ws[0]["reads"] == [int(t["vin"] <= ws[0]["vin_low"]) for t in f["thresholds"]]
    assert ws[0]["code"] == sm.decode(ws[0]["reads"])
    assert all(not (ws[0]["vin_low"] < t["vin"] < ws[0]["vin_high"]) for t in f["thresholds"])
    for t in f["thresholds"]:
        r = {x["state"]: x for x in t["reads_in_direct_window"]}
        assert r["series.switch"]["vin_over_vmid"] == pytest.approx(2.0)
        assert r["series.switch"]["reads"] == int(2.0 * INP.target > t["vin"])
        assert r["parallel.switch"]["vin_over_vmid"] == pytest.approx(1.0)
        assert r["parallel.switch"]["reads"] == int(1.0 * INP.target > t["vin"])


def _m(total, changes=(), tie=((1.0, 2.4, 0),)):
    return {"total": total, "changes": tuple(changes), "tie": tuple(tie)}


@pytest.mark.parametrize("a,b", [
    (_m(2.0), _m(1.9)),                                                        # total
    (_m(2.0, [(2.0, "x", "y", "q")]), _m(2.0, [(2.0, "x", "y", "q"), (1.8, "y", "z", "q")])),   # fewer changes
    (_m(2.0, [(1.9, "x", "y", "q")]), _m(2.0, [(2.0, "x", "y", "q")])),      # lower change point
    (_m(2.0, tie=((0.5, 2.4, 3),)), _m(2.0, tie=((1.0, 1.2, 0),))),           # less processed power
    (_m(2.0, tie=((1.0, 1.2, 3),)), _m(2.0, tie=((1.0, 2.4, 0),))),           # lower highest node
    (_m(2.0, [(2.0, "x", "y", "q"), (1.8, "y", "z", "q")]), _m(2.0 * (1 - 1e-6))),   # total first
])
def test_better_map_in_both_orders(a, b):
    assert sm.better_map(a, b) < 0 and sm.better_map(b, a) > 0
    assert sorted([b, a], key=functools.cmp_to_key(sm.better_map))[0] is a


def test_no_threshold_next_to_an_edge_that_does_not_scale(data):
    """Every threshold's two placement edges (the state above's lower, the state below's upper) scale
    with VMID; the only absolute edge next to a threshold is a switch state's direct window, and each
    threshold keeps its distance above it at VMID 1.1, 1.2 and 1.3 V."""
    th = data["four_threshold_map"]["thresholds"]
    for t in th:
        for sid in (t["state_above"], t["state_below"]):
            assert STATES[sid].kind in ("gearbox", "switch")
        r = t["ratiometric"]
        nxt_switch = any(STATES[s].kind == "switch" for s in (t["state_above"], t["state_below"]))
        assert (r is None) == (not nxt_switch), t["name"]
        if r is not None:
            assert r["placement_edges_scale"] is True and r["holds_all"] is True, t["name"]
            assert [a["vmid"] for a in r["at"]] == [1.1, 1.2, 1.3]


def test_ratiometric_check_next_to_a_direct_window(data, an_d, an_split):
    th = {t["name"]: t for t in data["four_threshold_map"]["thresholds"]}
    nxt = [t for t in th.values() if t["ratiometric"] is not None]
    assert nxt
    for t in nxt:
        r = t["ratiometric"]
        at = {a["vmid"]: a for a in r["at"]}
        sw = next(s for s in (t["state_above"], t["state_below"]) if STATES[s].kind == "switch")
        w = sm.direct_window(STATES[sw], INP)[1]
        assert r["window_edge_v"] == pytest.approx(w)
        assert at[1.2]["threshold_vin"] == pytest.approx(t["vin"])
        assert at[1.1]["threshold_vin"] == pytest.approx(t["vin"] * 1.1 / 1.2)
        # the window's edge stays; the threshold and the state above's lower edge (a gearbox) scale
        assert at[1.1]["window"] == pytest.approx(t["vin"] * 1.1 / 1.2 - w)
        assert at[1.3]["down"] == pytest.approx(t["placement"]["down"] * 1.3 / 1.2)
        assert at[1.1]["need_down"] == pytest.approx(INP.placement * 1.1 / 1.2)
        assert at[1.1]["need_window"] == pytest.approx(INP.placement)
        h = r["holds_for_vmid"]
        for v in np.linspace(0.8, 1.4, 61):
            one = sm.ratiometric_check(an_d, t["state_above"], t["state_below"], t["vin"], (v,))
            assert one["at"][0]["holds"] == (h is not None and (h["vmid_low"] is None or h["vmid_low"] - 1e-9 <= v)
                                             and (h["vmid_high"] is None or v <= h["vmid_high"] + 1e-9)), v
    # the window check fails where the threshold comes down to the window: T4 just above it
    w = sm.direct_window(STATES["series.switch"], INP)[1]
    low = sm.ratiometric_check(an_d, "parallel.gb_vss_vdom_down_2_3", "series.switch", w + INP.placement, (1.1, 1.2))
    assert [a["holds"] for a in low["at"]] == [False, True]
    # a pair of gearbox states: ratiometric, nothing to check
    assert sm.ratiometric_check(an_d, "series.gb_vmid_vtop_up_2_3", "series.gb_vmid_vtop_up_1_2", 2.11) is None
    # round 2's finding, kept as a case: a threshold placed against the unregulated direct part's
    # upper edge (absolute) holds at VMID 1.2 V only
    r2 = sm.ratiometric_check(an_split, "parallel.gb_vss_vdom_down_2_3", "series.direct", 2.43)
    assert r2["placement_edges_scale"] is False and r2["holds_all"] is False
    assert [a["holds"] for a in r2["at"]] == [False, True, False]


@pytest.mark.parametrize("th,ok", [
    ([1.698, 1.904, 2.11, 2.934], True),      # the map's thresholds
    ([1.698, 1.904, 2.11, 2.5], True),        # above the window stretch, over twice the target: reads 0
    ([1.698, 1.904, 2.32, 2.934], True),      # at the window stretch's bottom (its exit), under twice the target
    ([1.698, 1.904, 2.11, 2.40], False),      # inside the window stretch: a change crossed there
    ([1.698, 1.904, 2.11, 2.4799], False),    # just inside its top
    ([1.698, 1.904, 2.11, 2.4801], True),     # just above it
])
def test_direct_window_codes_on_made_up_thresholds(an_d, th, ok):
    """The series switch state runs 2.934 .. 2.32 V, its direct window 2.48 .. 2.32 V: a threshold
    inside the window stretch fails, one above it passes."""
    seq = [("series.gb_vmid_vtop_down_3_4", 2.934, 3.0), ("series.switch", 2.32, 2.934),
           ("series.gb_vmid_vtop_up_2_3", 1.3, 2.32)]
    w = sm.direct_window_codes(an_d, seq, th)
    assert [x["state"] for x in w] == ["series.switch"]
    assert w[0]["consistent"] is ok


def test_direct_window_codes_catch_a_wrong_reading(an_d):
    """A threshold below the window stretch but over twice the target would read 0 there, where VIN is
    above it: inconsistent (the map would send the state back up)."""
    seq = [("series.switch", 2.42, 3.0), ("parallel.gb_vss_vdom_down_2_3", 1.3, 2.42)]
    w = sm.direct_window_codes(an_d, seq, [1.7, 1.9, 2.41, 2.9])
    assert w[0]["reads"][2] == 0 and w[0]["expected"][2] == 1 and w[0]["consistent"] is False
