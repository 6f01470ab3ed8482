"""The state map (covast/sizing/quant2b_statemap.py) against closed forms, energy and charge conservation,
an independent grid search, and the committed cells/quant2b/statemap.json.

Closed forms held (balanced loads I, ideal switches and capacitors):
- series, gearbox r step-down on rails VMID..VTOP: ladder current (1 - r)/(1 + r) I,
  efficiency 2.4 (1 + r) / (2 r VIN), 1.0 at VIN = 2.8 V for r = 3/4;
- series, gearbox r step-down on rails VSS..VMID: efficiency 2.4 / (2 r VIN);
- series, gearbox r step-up on rails VMID..VTOP: 1.2 (1 + r) / VIN; on rails VSS..VTOP: 2.4 r / VIN;
- parallel, gearbox r step-down: 1.2 / (r VIN); regulated direct: stack / VIN; direct: 1.
"""
import copy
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
STATES = {s.sid: s for s in sm.candidate_states(INP.ratios)}
I = INP.i_load


@pytest.fixture(scope="module")
def data():
    return sm.compute(INP)


@pytest.fixture(scope="module")
def an():
    return sm.analyse(INP)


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
    for st, want in cases:
        assert sm.efficiency(st, vin, INP) == pytest.approx(want, rel=1e-12), st.sid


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


def test_headroom_moves_the_edge():
    more = sm.Inputs(**{**INP.__dict__, "headroom": 0.06})
    st = STATES["series.direct_reg"]
    assert sm.serving_range(st, more)[0] > sm.serving_range(st, INP)[0]


# --------------------------------------------------------------------------- the maps
def test_map_covers_the_discharge_with_no_hole(data, an):
    for key in ("map", "four_threshold_map"):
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
        sm.check_cover(an, [("series.direct", lo, hi) if k == 0 else s for k, s in enumerate(seq)])


def test_best_map_is_pointwise_best(an):
    seq = sm.best_map(an)
    for vin in np.linspace(INP.vin_low, INP.vin_high, 341):
        # at a change point both neighbours hold the point; the better of them counts
        here = [s for s, lo, hi in seq if lo - 1e-9 <= vin <= hi + 1e-9]
        sid = max(here, key=lambda s: sm.efficiency(STATES[s], vin, INP))
        e = sm.efficiency(STATES[sid], vin, INP)
        for st in STATES.values():
            if sm.serves(st, vin, INP):
                assert sm.efficiency(st, vin, INP) <= e * (1 + 1e-9), (vin, st.sid, sid)


def _grid_search(max_changes, step=2e-3):
    """Independent: best assignment of serving states to grid cells with at most max_changes changes
    (dynamic programme over the cells), its energy-weighted average by the midpoint rule."""
    edges = np.arange(INP.vin_low, INP.vin_high + step / 2, step)
    mids = 0.5 * (edges[1:] + edges[:-1])
    sts = list(STATES.values())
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


def test_four_threshold_search_against_a_grid_search(data):
    grid = _grid_search(4)
    exact = data["four_threshold_map"]["average_efficiency"]
    assert grid <= exact + 1e-6
    assert grid >= exact - 2e-3          # the grid loses at most its cells at the change points
    assert _grid_search(7) == pytest.approx(data["map"]["average_efficiency"], abs=2e-3)


def test_restriction_costs_and_is_reported(data):
    free, four = data["map"]["average_efficiency"], data["four_threshold_map"]["average_efficiency"]
    assert four <= free
    assert data["four_threshold_map"]["cost_against_map"] == pytest.approx(free - four, abs=1e-9)


def test_average_by_an_independent_integration(data):
    """The trapezoid rule on each segment over the efficiency written in the file's own terms
    (direct: 1; a regulated state: its efficiency at the segment's top times top / VIN)."""
    for key in ("map", "four_threshold_map"):
        num = 0.0
        for s in data[key]["segments"]:
            st = STATES[s["state"]]
            vs = np.linspace(s["vin_low"], s["vin_high"], 4001)
            top = sm.efficiency(st, s["vin_high"], INP)
            eff = np.ones_like(vs) if st.kind == "direct" else top * s["vin_high"] / vs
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


def test_threshold_margins_on_a_made_up_pair_both_ways(an):
    """series.direct leaves the window at VIN 2.2 and 2.6; the regulated direct states never leave it
    above their start. Above/below swapped, the margin follows the other side."""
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
    f = data["four_threshold_map"]
    segs, th = f["segments"], f["thresholds"]
    assert [s["code"] for s in segs] == ["UNDER", 0, 1, 2, 3]
    for k, t in enumerate(th):
        assert segs[k]["vin_high"] == t["vin"] == segs[k + 1]["vin_low"]
        assert segs[k]["state"] == t["state_below"] and segs[k + 1]["state"] == t["state_above"]
        # a VIN just above threshold k+1 sets k+1 comparators high: code k
        d = [1 if t["vin"] + 1e-6 > u["vin"] else 0 for u in th]
        assert sm.decode(d) == k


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
    for sid in ("series.direct_reg", "parallel.direct_reg", "series.gb_vmid_vtop_up_2_3"):
        assert sm.quantizer_view(STATES[sid], t, INP)["trips_at"] == pytest.approx(t)


@pytest.mark.parametrize("t,reads", [(2.4 - 1e-6, 1), (2.4 + 1e-6, 0), (2.32, 1), (2.48, 0)])
def test_quantizer_in_the_series_direct_state_is_blind_either_side_of_2v4(t, reads):
    """With the stack on VIN the supply is VIN / 2: the comparator's reading is the same all along
    the discharge, 1 for a threshold just under twice the target and 0 just over."""
    q = sm.quantizer_view(STATES["series.direct"], t, INP)
    assert q == {"trips_at": None, "constant": reads}


def test_follows_tells_a_seen_exit_from_a_blind_one(an):
    blind = sm.follows(an, "series.direct", "series.gb_vmid_vtop_up_2_3", 2.32)
    seen = sm.follows(an, "series.direct_reg", "series.direct", 2.48)
    assert (blind["exit_seen"], blind["entry_holds"]) == (False, True)
    assert (seen["exit_seen"], seen["entry_holds"]) == (True, True)
    # the state below reading 1 just under the threshold would send the map back up
    back = sm.follows(an, "series.direct_reg", "series.direct", 2.30)
    assert back["entry_holds"] is False


def test_regulated_only_map(data, an):
    g = data["four_threshold_map_regulated_states"]
    assert g["quantizer_follows"] is True
    assert all(STATES[s["state"]].regulator is not None for s in g["segments"])
    assert g["average_efficiency"] <= data["four_threshold_map"]["average_efficiency"] + 1e-12
    assert data["four_threshold_map"]["quantizer_follows"] is False
    seq = list(reversed([(s["state"], s["vin_low"], s["vin_high"]) for s in g["segments"]]))
    sm.check_cover(an, seq)


def test_no_ratio_ranges_and_regulated_direct_stretches(data, an):
    assert data["no_ratio_ranges"] == []
    for vin in np.linspace(INP.vin_low, INP.vin_high, 171):
        assert any(sm.serves(s, vin, INP) for s in STATES.values() if s.kind == "gearbox"), vin
    for r in data["direct_reg_in_map"]:
        assert r["best_gearbox_state"] is not None
        for k in (0, 1):
            assert r["best_gearbox_efficiency"][k] <= r["efficiency"][k] * (1 + 1e-9)
    # with the step-up states left out a stretch opens where no ratio serves
    no_up = sm.analyse(INP, allow=lambda s: not (s.kind == "gearbox" and s.direction == "up"))
    gaps = sm.no_ratio_ranges(no_up)
    assert gaps and all("series.direct_reg" in g["served_by"] or "series.direct" in g["served_by"]
                        or "parallel.direct_reg" in g["served_by"] for g in gaps)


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
        bps = sm.analyse(INP).breakpoints
        assert min(abs(b - x0) for b in bps) < 1e-9
