"""The Python figures (covast.sim.measure) on synthetic waveforms, and the comparison
that fails a run when ngspice and Python disagree."""
import math

import numpy as np
import pytest

from covast.sim import measure as m

T = 100e-9                      # one period at 10 MHz
COND = {"t_start": 30 * T, "t_stop": 40 * T, "t_prev_start": 20 * T, "t_prev_stop": 30 * T,
        "i_up": 200e-6, "i_lo": 140e-6}


def grid(seed=1, n=8000):
    """A non-uniform, increasing time grid from 0 to 40 periods, holding both window ends."""
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate([rng.uniform(0, 40 * T, n), [0.0, 20 * T, 30 * T, 40 * T]]))
    return np.unique(t)


def waves(t, vmid, vtop=None, i_top=-170e-6, i_ph=0.0, v_ph=1.2):
    vtop = np.full_like(t, 2.4) if vtop is None else vtop
    w = {"time": t, "vtop": vtop, "vmid": vmid, "vss": np.zeros_like(t),
         "i(vtop)": np.full_like(t, i_top) if np.isscalar(i_top) else i_top}
    for cur, node, ref in m.PHASE_SOURCES:
        w[node] = w[ref] + v_ph
        w[cur] = np.full_like(t, 0.0)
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
def test_figures_on_a_sine_with_offset():
    t = grid()
    vmid = 1.21 + 0.005 * np.sin(2 * np.pi * t / T)
    f = m.measure(waves(t, vmid), COND)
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


def test_dev_mid_sign_follows_the_middle_node():
    t = grid()
    assert m.measure(waves(t, np.full_like(t, 1.19)), COND)["dev_mid"] == pytest.approx(-0.01, abs=1e-12)
    assert m.measure(waves(t, np.full_like(t, 1.20)), COND)["dev_mid"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_min_and_max_in_both_orders(rising):
    """A ramp through the window: the least value first (rising) or last (falling)."""
    t = grid()
    x = (t - COND["t_start"]) / (COND["t_stop"] - COND["t_start"])
    ramp = 0.02 * x if rising else 0.02 * (1 - x)
    vmid = 1.19 + ramp
    f = m.measure(waves(t, vmid), COND)
    win = (t >= COND["t_start"]) & (t <= COND["t_stop"])
    assert f["v_lower_min"] == pytest.approx(vmid[win].min(), abs=1e-15)
    assert f["v_lower_max"] == pytest.approx(vmid[win].max(), abs=1e-15)
    assert f["v_lower_min"] == pytest.approx(1.19, abs=1e-5)
    assert f["v_lower_max"] == pytest.approx(1.21, abs=1e-5)
    assert f["v_upper_min"] < f["v_upper_max"]
    assert f["ripple_lower_hpp"] == pytest.approx(0.01, abs=1e-5)


def test_upper_and_lower_unequal():
    """VTOP moves too, so the two domains are not mirror images."""
    t = grid()
    vtop = 2.4 + 0.01 * np.cos(2 * np.pi * t / T)
    vmid = 1.2 + 0.002 * np.sin(2 * np.pi * t / T)
    f = m.measure(waves(t, vmid, vtop=vtop), COND)
    win = (t >= COND["t_start"]) & (t <= COND["t_stop"])
    up = (vtop - vmid)[win]
    assert f["v_upper_max"] == pytest.approx(up.max(), abs=1e-15)
    assert f["v_upper_min"] == pytest.approx(up.min(), abs=1e-15)
    assert f["ripple_upper_hpp"] != pytest.approx(f["ripple_lower_hpp"], rel=0.1)


def test_efficiency_and_source_signs():
    t = grid()
    vmid = np.full_like(t, 1.2)
    # 2.4 V x 170 uA in, 1.2 V x (200 + 140) uA out: lossless
    f = m.measure(waves(t, vmid), COND)
    assert f["eff_ladder"] == pytest.approx(1.0, abs=1e-12)
    # a phase source that delivers 1 uA at 1.2 V adds 1.2 uW to the input
    f = m.measure(waves(t, vmid, i_ph=-1e-6), COND)
    assert f["aux_p_src_ph"] == pytest.approx(1.2e-6, rel=1e-12)
    assert f["eff_ladder"] == pytest.approx(408e-6 / 409.2e-6, rel=1e-12)
    # the source current's sign: VTOP taking current in is negative input power
    with pytest.raises(m.MeasureError, match="not positive"):
        m.measure(waves(t, vmid, i_top=+170e-6), COND)


def test_average_matches_the_rule_on_a_spiky_signal():
    t = grid(seed=7)
    y = np.where(np.sin(2 * np.pi * t / T * 3) > 0.95, 1e-3, 1e-6)
    for a, b in ((30 * T, 40 * T), (30.3 * T, 39.7 * T)):
        assert m.average(t, y, a, b) == pytest.approx(ngspice_style_avg(t, y, a, b), rel=1e-12)


# --------------------------------------------------------------------------- bad inputs
def test_bad_waveforms_fail():
    t = grid()
    good = waves(t, np.full_like(t, 1.2))
    for mutate in (
        lambda w: w.pop("vmid"),
        lambda w: w.pop("i(bp2l)"),
        lambda w: w.update(vmid=np.full(5, 1.2)),
        lambda w: w.update(vmid=np.where(t > 35 * T, np.nan, 1.2)),
        lambda w: w.update(time=w["time"][::-1].copy()),
        lambda w: w.pop("time"),
    ):
        w = dict(good)
        mutate(w)
        with pytest.raises(m.MeasureError):
            m.measure(w, COND)


def test_bad_windows_fail():
    t = grid()
    w = waves(t, np.full_like(t, 1.2))
    for cond in ({**COND, "t_stop": 50 * T}, {**COND, "t_start": 40 * T}, {**COND, "t_start": math.nan},
                 {k: v for k, v in COND.items() if k != "i_lo"}, {**COND, "i_up": "200u"}):
        with pytest.raises(m.MeasureError):
            m.measure(w, cond)


# --------------------------------------------------------------------------- comparison
def _figs():
    t = grid()
    return m.measure(waves(t, 1.205 + 0.004 * np.sin(2 * np.pi * t / T), i_top=-172e-6), COND)


def test_compare_accepts_equal_and_rounded_values():
    py = _figs()
    assert m.compare(py, py) == []
    ng = {k: float(f"{v:.7g}") for k, v in py.items()}        # ngspice prints 7 digits
    assert m.compare(ng, py) == []


@pytest.mark.parametrize("key,plant", [
    ("dev_mid", lambda f: 2 * f["dev_mid"]),                         # factor 2
    ("dev_mid", lambda f: -f["dev_mid"]),                            # swapped sign
    ("v_upper_min", lambda f: f["v_upper_max"]),                     # max taken for min
    ("v_lower_max", lambda f: f["v_lower_min"]),                     # min taken for max
    ("ripple_upper_hpp", lambda f: 2 * f["ripple_upper_hpp"]),       # peak-to-peak, not half
    ("eff_ladder", lambda f: f["eff_ladder"] / 2),
    ("v_lower_mean", lambda f: f["v_upper_mean"]),                   # domains swapped
    ("eff_ladder", lambda f: math.nan),
    ("v_upper_max", lambda f: None),
])
def test_compare_catches_planted_errors(key, plant):
    py = _figs()
    ng = dict(py)
    ng[key] = plant(py)
    diffs = m.compare(ng, py)
    assert len(diffs) == 1 and diffs[0].startswith(key)


@pytest.mark.parametrize("sign", [+1, -1])
def test_compare_tolerance_edges(sign):
    py = _figs()
    for k in m.FIGURES:
        tol = m.TOLERANCE[k]
        inside = dict(py, **{k: py[k] + sign * 0.9 * tol})
        outside = dict(py, **{k: py[k] + sign * 1.1 * tol})
        assert m.compare(inside, py) == [], k
        assert len(m.compare(outside, py)) == 1, k


def test_compare_flags_one_figure_among_good_ones():
    py = _figs()
    ng = dict(py, v_lower_min=py["v_lower_min"] + 1e-3)
    diffs = m.compare(ng, py)
    assert [d.split(":")[0] for d in diffs] == ["v_lower_min"]


# --------------------------------------------------------------------------- settling, energy
def test_settling_edges():
    assert m.settling(1.2, 1.2 + 0.9e-4, 1e-4) is None
    assert m.settling(1.2 + 0.9e-4, 1.2, 1e-4) is None
    assert "not settled" in m.settling(1.2, 1.2 + 1.1e-4, 1e-4)
    assert "not settled" in m.settling(1.2 + 1.1e-4, 1.2, 1e-4)
    assert m.settling(math.nan, 1.2, 1e-4) is not None


def _energy(p_top, p_ph, p_load, i_top):
    return {"aux_p_src_top": p_top, "aux_p_src_ph": p_ph, "aux_p_load": p_load, "aux_i_src_top": i_top}


def test_energy_balance():
    i_up, i_lo = 200e-6, 140e-6
    ok = _energy(2.4 * 174e-6, 1e-7, 0.4075e-3, 174e-6)
    assert m.energy_balance(ok, i_up, i_lo) is None
    # loads take more than what goes in, just past the tolerance
    p_in = 2.4 * 170e-6
    assert m.energy_balance(_energy(p_in, 0, p_in * (1 + 0.9e-3), 170e-6), i_up, i_lo) is None
    assert "energy balance" in m.energy_balance(_energy(p_in, 0, p_in * (1 + 1.1e-3), 170e-6), i_up, i_lo)
    # upper load heavier: an ideal 2:1 ladder returns 30 uA to the top, so the VTOP source
    # gives 170 uA; a ladder that needs less than that is impossible (each side of the bound)
    tol = 1e-3 * (i_up + i_lo)
    assert m.energy_balance(_energy(p_in, 0, 0.9 * p_in, 170e-6 - 0.9 * tol), i_up, i_lo) is None
    assert "charge balance" in m.energy_balance(_energy(p_in, 0, 0.9 * p_in, 170e-6 - 1.1 * tol), i_up, i_lo)
    # lower load heavier: the ladder draws 30 uA from the top, the source gives 140 + 30 uA
    assert m.energy_balance(_energy(p_in, 0, 0.9 * p_in, 170e-6), i_lo, i_up) is None
    assert "charge balance" in m.energy_balance(_energy(p_in, 0, 0.9 * p_in, 170e-6 - 1.1 * tol), i_lo, i_up)
