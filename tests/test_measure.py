"""The Python figures (covast.sim.measure) on synthetic waveforms, computed by the figure
definitions of the specification's bench section, and the comparison that fails a run when
ngspice and Python disagree."""
import copy
import math

import numpy as np
import pytest

from covast import spec as S
from covast.sim import measure as m

T = 100e-9                      # one period at 10 MHz
COND = {"t_start": 30 * T, "t_stop": 40 * T, "t_prev_start": 20 * T, "t_prev_stop": 30 * T}
PHASES = (("bp1u", "p1u", "vmid"), ("bp2u", "p2u", "vmid"), ("bp1l", "p1l", "vss"), ("bp2l", "p2l", "vss"))


@pytest.fixture(scope="module")
def bench():
    return S.load_spec()["cells"]["ladder21"]["bench"]


def grid(seed=1, n=8000):
    """A non-uniform, increasing time grid from 0 to 40 periods, holding both window ends."""
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate([rng.uniform(0, 40 * T, n), [0.0, 20 * T, 30 * T, 40 * T]]))
    return np.unique(t)


def waves(t, vmid, vtop=None, i_top=-170e-6, i_ph=0.0, v_ph=1.2, i_up=200e-6, i_lo=140e-6):
    vtop = np.full_like(t, 2.4) if vtop is None else vtop
    w = {"time": t, "vtop": vtop, "vmid": vmid, "vss": np.zeros_like(t),
         "i(vtop)": np.full_like(t, i_top) if np.isscalar(i_top) else i_top,
         "i(vsense_up)": np.full_like(t, i_up) if np.isscalar(i_up) else i_up,
         "i(vsense_lo)": np.full_like(t, i_lo) if np.isscalar(i_lo) else i_lo}
    for cur, node, ref in PHASES:
        w[node] = w[ref] + v_ph
        w[f"i({cur})"] = np.full_like(t, 0.0)
    w["i(bp1u)"] = np.full_like(t, i_ph)
    return w


def ngspice_style_avg(t, y, a, b):
    """The averaging rule written out as a plain loop (samples a <= t <= b, trapezoids,
    divided by the span of those samples): an independent statement of the rule."""
    acc = span = 0.0
    prev = None
    for ti, yi in zip(t, y):
        if ti < a or ti > b:
            continue
        if prev is not None:
            acc += 0.5 * (yi + prev[1]) * (ti - prev[0])
            span += ti - prev[0]
        prev = (ti, yi)
    return acc / span


# --------------------------------------------------------------------------- figures
def test_figures_on_a_sine_with_offset(bench):
    t = grid()
    vmid = 1.21 + 0.005 * np.sin(2 * np.pi * t / T)
    f = m.measure(waves(t, vmid), COND, bench)
    win = (t >= COND["t_start"]) & (t <= COND["t_stop"])
    lo = vmid[win]
    assert f["v_lower_max"] == pytest.approx(lo.max(), abs=1e-15)
    assert f["v_lower_min"] == pytest.approx(lo.min(), abs=1e-15)
    assert f["v_upper_max"] == pytest.approx(2.4 - lo.min(), abs=1e-15)
    assert f["v_upper_min"] == pytest.approx(2.4 - lo.max(), abs=1e-15)
    assert f["v_lower_mean"] == pytest.approx(1.21, abs=2e-6)      # whole periods of a sine
    assert f["v_upper_mean"] == pytest.approx(1.19, abs=2e-6)
    assert f["dev_mid"] == pytest.approx(0.01, abs=2e-6)            # signed: lower above half
    assert f["ripple_lower_hpp"] == pytest.approx(0.005, rel=1e-3)
    assert f["ripple_upper_hpp"] == pytest.approx(0.005, rel=1e-3)
    assert f["v_lower_mean"] == pytest.approx(ngspice_style_avg(t, vmid, COND["t_start"], COND["t_stop"]),
                                              abs=1e-14)
    # the previous window's mean is over the window before
    assert f["aux_v_lower_mean_prev"] == pytest.approx(
        ngspice_style_avg(t, vmid, COND["t_prev_start"], COND["t_prev_stop"]), abs=1e-14)


def test_dev_mid_sign_follows_the_middle_node(bench):
    t = grid()
    assert m.measure(waves(t, np.full_like(t, 1.19)), COND, bench)["dev_mid"] == pytest.approx(-0.01, abs=1e-12)
    assert m.measure(waves(t, np.full_like(t, 1.20)), COND, bench)["dev_mid"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_min_and_max_in_both_orders(bench, rising):
    """A ramp through the window: the least value first (rising) or last (falling)."""
    t = grid()
    x = (t - COND["t_start"]) / (COND["t_stop"] - COND["t_start"])
    ramp = 0.02 * x if rising else 0.02 * (1 - x)
    vmid = 1.19 + ramp
    f = m.measure(waves(t, vmid), COND, bench)
    win = (t >= COND["t_start"]) & (t <= COND["t_stop"])
    assert f["v_lower_min"] == pytest.approx(vmid[win].min(), abs=1e-15)
    assert f["v_lower_max"] == pytest.approx(vmid[win].max(), abs=1e-15)
    assert f["v_lower_min"] == pytest.approx(1.19, abs=1e-5)
    assert f["v_lower_max"] == pytest.approx(1.21, abs=1e-5)
    assert f["v_upper_min"] < f["v_upper_max"]
    assert f["ripple_lower_hpp"] == pytest.approx(0.01, abs=1e-5)


def test_upper_and_lower_unequal(bench):
    """VTOP moves too, so the two domains are not mirror images."""
    t = grid()
    vtop = 2.4 + 0.01 * np.cos(2 * np.pi * t / T)
    vmid = 1.2 + 0.002 * np.sin(2 * np.pi * t / T)
    f = m.measure(waves(t, vmid, vtop=vtop), COND, bench)
    win = (t >= COND["t_start"]) & (t <= COND["t_stop"])
    up = (vtop - vmid)[win]
    assert f["v_upper_max"] == pytest.approx(up.max(), abs=1e-15)
    assert f["v_upper_min"] == pytest.approx(up.min(), abs=1e-15)
    assert f["ripple_upper_hpp"] != pytest.approx(f["ripple_lower_hpp"], rel=0.1)


def test_efficiency_and_source_signs(bench):
    t = grid()
    vmid = np.full_like(t, 1.2)
    # 2.4 V x 170 uA in, 1.2 V x (200 + 140) uA out: lossless
    f = m.measure(waves(t, vmid), COND, bench)
    assert f["eff_ladder"] == pytest.approx(1.0, abs=1e-12)
    # a phase source that delivers 1 uA at 1.2 V adds 1.2 uW to the input
    f = m.measure(waves(t, vmid, i_ph=-1e-6), COND, bench)
    assert f["aux_p_src_ph"] == pytest.approx(1.2e-6, rel=1e-12)
    assert f["eff_ladder"] == pytest.approx(408e-6 / 409.2e-6, rel=1e-12)
    # the source current's sign: VTOP taking current in is negative input power
    f = m.measure(waves(t, vmid, i_top=+170e-6), COND, bench)
    assert f["aux_p_src_top"] < 0 and f["eff_ladder"] < 0


def test_load_power_is_the_measured_current(bench):
    """The load power follows the current measured through each sense source, not the case's
    intended value: a load that draws 10 % less than intended shows 10 % less power."""
    t = grid()
    vmid = np.full_like(t, 1.2)
    f0 = m.measure(waves(t, vmid), COND, bench)
    f1 = m.measure(waves(t, vmid, i_up=180e-6), COND, bench)
    assert f0["aux_p_load"] == pytest.approx(1.2 * 340e-6, rel=1e-12)
    assert f1["aux_p_load"] == pytest.approx(1.2 * 320e-6, rel=1e-12)
    assert f1["aux_i_load_up"] == pytest.approx(180e-6, rel=1e-12)
    # a sense current that is spiky: its mean, not its nominal value, is the load's
    spiky = np.where(np.sin(2 * np.pi * t / T) > 0, 300e-6, 100e-6)
    f2 = m.measure(waves(t, vmid, i_lo=spiky), COND, bench)
    win = (t >= COND["t_start"]) & (t <= COND["t_stop"])
    assert f2["aux_i_load_lo"] == pytest.approx(ngspice_style_avg(t, spiky, COND["t_start"], COND["t_stop"]),
                                                rel=1e-12)
    assert not math.isclose(f2["aux_i_load_lo"], 140e-6, rel_tol=1e-3) and win.any()


def test_average_matches_the_rule_on_a_spiky_signal():
    t = grid(seed=7)
    y = np.where(np.sin(2 * np.pi * t / T * 3) > 0.95, 1e-3, 1e-6)
    for a, b in ((30 * T, 40 * T), (30.3 * T, 39.7 * T)):
        assert m.average(t, y, a, b) == pytest.approx(ngspice_style_avg(t, y, a, b), rel=1e-12)


# --------------------------------------------------------------------------- generic definitions
SYNTH = {
    "figures": [
        {"name": "a_min", "min": ["n1", "0"], "tol": 1e-6},
        {"name": "a_max", "max": ["n1", "0"], "tol": 1e-6},
        {"name": "half_span", "expr": "(a_max - a_min) / 2", "tol": 1e-6},
        {"name": "gain", "expr": "p_out / p_in", "tol": 1e-6},
    ],
    "aux": [
        {"name": "p_in", "power_from": [{"source": "vs", "across": ["n1", "0"]}], "tol": 1e-9},
        {"name": "p_out", "power_into": [{"source": "vsense", "across": ["n1", "n2"]}], "tol": 1e-9},
        {"name": "i_in", "current_from": "vs", "tol": 1e-9},
        {"name": "a_prev", "avg": ["n1", "0"], "window": "previous", "tol": 1e-6},
    ],
    "balances": [{"name": "energy", "value": "p_in - p_out", "at_least": "0", "note": "-"}],
    "settle": {"figure": "a_max", "previous": "a_prev", "tol": 1e-3},
}


def test_a_bench_of_another_cell():
    """Definitions that name no ladder node: the measure is generic."""
    t = grid()
    n1 = 1.0 + 0.1 * np.sin(2 * np.pi * t / T)
    w = {"time": t, "n1": n1, "n2": np.full_like(t, 0.5), "i(vs)": np.full_like(t, -1e-3),
         "i(vsense)": np.full_like(t, 0.5e-3)}
    f = m.measure(w, COND, SYNTH)
    assert f["a_min"] == pytest.approx(0.9, abs=1e-6) and f["a_max"] == pytest.approx(1.1, abs=1e-6)
    assert f["half_span"] == pytest.approx(0.1, abs=1e-6)
    assert f["p_in"] == pytest.approx(1e-3, rel=1e-5)           # mean of -v*i with v averaging 1.0
    assert f["p_out"] == pytest.approx(0.25e-3, rel=1e-5)       # mean of (v - 0.5) * 0.5 mA
    assert f["gain"] == pytest.approx(0.25, rel=1e-5)
    assert f["i_in"] == pytest.approx(1e-3, rel=1e-12)
    assert m.balances(f, SYNTH) == []
    assert "energy" in m.balances(dict(f, p_out=2e-3), SYNTH)[0]
    assert m.reported(SYNTH) == ("a_min", "a_max", "half_span", "gain")


def test_definitions_with_a_cycle_or_unknown_name_fail():
    bad = copy.deepcopy(SYNTH)
    bad["figures"][2]["expr"] = "gain + 1"
    bad["figures"][3]["expr"] = "half_span * 2"
    with pytest.raises(m.MeasureError, match="itself"):
        m.definitions(bad)
    bad = copy.deepcopy(SYNTH)
    bad["figures"][2]["expr"] = "a_max - nokit_figure"
    with pytest.raises(m.MeasureError, match="nokit_figure"):
        m.definitions(bad)


# --------------------------------------------------------------------------- bad inputs
def test_bad_waveforms_fail(bench):
    t = grid()
    good = waves(t, np.full_like(t, 1.2))
    for mutate in (
        lambda w: w.pop("vmid"),
        lambda w: w.pop("i(bp2l)"),
        lambda w: w.pop("i(vsense_lo)"),
        lambda w: w.update(vmid=np.full(5, 1.2)),
        lambda w: w.update(vmid=np.where(t > 35 * T, np.nan, 1.2)),
        lambda w: w.update(time=w["time"][::-1].copy()),
        lambda w: w.pop("time"),
    ):
        w = dict(good)
        mutate(w)
        with pytest.raises(m.MeasureError):
            m.measure(w, COND, bench)


def test_bad_windows_fail(bench):
    t = grid()
    w = waves(t, np.full_like(t, 1.2))
    for cond in ({**COND, "t_stop": 50 * T}, {**COND, "t_start": 40 * T}, {**COND, "t_start": math.nan},
                 {k: v for k, v in COND.items() if k != "t_prev_stop"}, {**COND, "t_stop": "4u"}):
        with pytest.raises(m.MeasureError):
            m.measure(w, cond, bench)


def test_zero_input_power_is_an_error_not_a_figure(bench):
    t = grid()
    w = waves(t, np.full_like(t, 1.2), i_top=0.0)
    with pytest.raises(m.MeasureError, match="division by zero"):
        m.measure(w, COND, bench)


# --------------------------------------------------------------------------- comparison
def _figs(bench):
    t = grid()
    return m.measure(waves(t, 1.205 + 0.004 * np.sin(2 * np.pi * t / T), i_top=-172e-6), COND, bench)


def test_compare_accepts_equal_and_rounded_values(bench):
    py = _figs(bench)
    assert m.compare(py, py, bench) == []
    ng = {k: float(f"{v:.7g}") for k, v in py.items()}        # ngspice prints 7 digits
    assert m.compare(ng, py, bench) == []


@pytest.mark.parametrize("key,plant", [
    ("dev_mid", lambda f: 2 * f["dev_mid"]),                         # factor 2
    ("dev_mid", lambda f: -f["dev_mid"]),                            # swapped sign
    ("v_upper_min", lambda f: f["v_upper_max"]),                     # max taken for min
    ("v_lower_max", lambda f: f["v_lower_min"]),                     # min taken for max
    ("ripple_upper_hpp", lambda f: 2 * f["ripple_upper_hpp"]),       # peak-to-peak, not half
    ("eff_ladder", lambda f: f["eff_ladder"] / 2),
    ("v_lower_mean", lambda f: f["v_upper_mean"]),                   # domains swapped
    ("aux_p_load", lambda f: 2 * f["aux_p_load"]),
    ("aux_i_load_lo", lambda f: f["aux_i_load_up"]),                 # loads swapped
    ("eff_ladder", lambda f: math.nan),
    ("v_upper_max", lambda f: None),
])
def test_compare_catches_planted_errors(bench, key, plant):
    py = _figs(bench)
    ng = dict(py)
    ng[key] = plant(py)
    diffs = m.compare(ng, py, bench)
    assert len(diffs) == 1 and diffs[0].startswith(key)


@pytest.mark.parametrize("sign", [+1, -1])
def test_compare_tolerance_edges(bench, sign):
    py = _figs(bench)
    for d in bench["figures"] + bench["aux"]:
        k, tol = d["name"], d["tol"]
        inside = dict(py, **{k: py[k] + sign * 0.9 * tol})
        outside = dict(py, **{k: py[k] + sign * 1.1 * tol})
        assert m.compare(inside, py, bench) == [], k
        assert len(m.compare(outside, py, bench)) == 1, k


def test_compare_flags_one_figure_among_good_ones(bench):
    py = _figs(bench)
    ng = dict(py, v_lower_min=py["v_lower_min"] + 1e-3)
    diffs = m.compare(ng, py, bench)
    assert [d.split(":")[0] for d in diffs] == ["v_lower_min"]


# --------------------------------------------------------------------------- settling, balances
def test_settling_edges(bench):
    s = bench["settle"]
    tol = s["tol"]
    for last, prev, ok in ((1.2, 1.2 + 0.9 * tol, True), (1.2 + 0.9 * tol, 1.2, True),
                           (1.2, 1.2 + 1.1 * tol, False), (1.2 + 1.1 * tol, 1.2, False)):
        r = m.settling({s["figure"]: last, s["previous"]: prev}, s)
        assert (r is None) == ok, (last, prev, r)
        if not ok:
            assert "not settled" in r
    assert m.settling({s["figure"]: math.nan, s["previous"]: 1.2}, s) is not None
    assert m.settling({}, s) is not None


def _energy(p_top, p_ph, p_load, i_top, i_up, i_lo):
    return {"aux_p_src_top": p_top, "aux_p_src_ph": p_ph, "aux_p_load": p_load, "aux_i_src_top": i_top,
            "aux_i_load_up": i_up, "aux_i_load_lo": i_lo}


def test_energy_and_charge_balance_on_measured_currents(bench):
    i_up, i_lo = 200e-6, 140e-6
    ok = _energy(2.4 * 174e-6, 1e-7, 0.4075e-3, 174e-6, i_up, i_lo)
    assert m.balances(ok, bench) == []
    # loads take more than what goes in, just past the tolerance (each side)
    p_in = 2.4 * 170e-6
    assert m.balances(_energy(p_in, 0, p_in * (1 + 0.9e-3), 170e-6, i_up, i_lo), bench) == []
    bad = m.balances(_energy(p_in, 0, p_in * (1 + 1.1e-3), 170e-6, i_up, i_lo), bench)
    assert len(bad) == 1 and bad[0].startswith("energy balance")
    # upper load heavier: an ideal 2:1 ladder returns 30 uA to the top, so the VTOP source
    # gives 170 uA; a ladder that needs less than that is impossible (each side of the bound)
    tol = 1e-3 * (i_up + i_lo)
    assert m.balances(_energy(p_in, 0, 0.9 * p_in, 170e-6 - 0.9 * tol, i_up, i_lo), bench) == []
    bad = m.balances(_energy(p_in, 0, 0.9 * p_in, 170e-6 - 1.1 * tol, i_up, i_lo), bench)
    assert len(bad) == 1 and bad[0].startswith("charge balance")
    # lower load heavier: the ladder draws 30 uA from the top, the source gives 140 + 30 uA
    assert m.balances(_energy(p_in, 0, 0.9 * p_in, 170e-6, i_lo, i_up), bench) == []
    assert m.balances(_energy(p_in, 0, 0.9 * p_in, 170e-6 - 1.1 * tol, i_lo, i_up), bench)
    # the bound follows the MEASURED load currents: with the upper load measured at 180 uA
    # (lower 140 uA) an ideal ladder needs 180 + (140 - 180)/2 = 160 uA from the top
    assert m.balances(_energy(p_in, 0, 0.9 * p_in, 150e-6, 180e-6, 140e-6), bench)[0].startswith("charge balance")
    assert m.balances(_energy(p_in, 0, 0.9 * p_in, 160e-6, 180e-6, 140e-6), bench) == []
    # a balance that cannot be evaluated fails
    assert "cannot be evaluated" in m.balances({}, bench)[0]
