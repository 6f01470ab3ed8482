"""The sizing model against an independent calculation, and the committed sizing against the code.

The independent calculation integrates the ideal switched network of the ladder
(two interleaved flying capacitors, switch resistances, the middle node's
capacitance, a fixed imbalance current) exactly over each phase with a matrix
exponential, solves for the periodic steady state, and reads the middle node's mean
deviation. What is asserted:
- slow-switching limit: the closed form within 0.5 %, and the sign (VMID rises when the
  upper load is the larger), both ways round;
- fast-switching limit: the closed form within 1 %; a factor of 2 and a closed form that
  drops the dead time (4 % off here) both fall outside it; swapping the pFET and nFET
  resistances leaves the deviation unchanged (each flying capacitor conducts through the
  pFETs in one phase and the nFETs in the other), so the sizing cannot and need not tell
  them apart by it;
- between the limits: the square-root combination within 15 %;
- less middle-node capacitance lowers the mean deviation (the closed form, for infinite
  decoupling, is the upper bound);
- the bottom-plate offset of the extracted view: the sizing's -alpha_off V / 4 against the
  exact periodic solution of the network with bottom-plate capacitances (the model module's
  solver, covast/sizing/ladder21_model.py), within 2 %, where I_bp R_out would be 10 % or
  more off.
"""
import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from covast.sizing import ladder21 as ladder

VTOP = 2.4


def _segment(phase, c_a, c_b, c_mid, rp, rn, i_imb):
    """dx/dt = M x + b for x = [vA, vB, vMID] in one phase (1, 2, or 0 = dead time)."""
    m = np.zeros((3, 3))
    b = np.zeros(3)
    b[2] = i_imb / c_mid

    def up(idx, r, c):
        # cap idx across the upper domain: VTOP -r- top, bottom -r- VMID
        # i = (VTOP - VMID - v) / (2r) charges the cap and enters VMID
        m[idx, idx] += -1 / (2 * r * c)
        m[idx, 2] += -1 / (2 * r * c)
        b[idx] += VTOP / (2 * r * c)
        m[2, idx] += -1 / (2 * r * c_mid)
        m[2, 2] += -1 / (2 * r * c_mid)
        b[2] += VTOP / (2 * r * c_mid)

    def down(idx, r, c):
        # cap idx across the lower domain: top -r- VMID, bottom -r- VSS
        # i = (v - VMID) / (2r) leaves the cap and enters VMID
        m[idx, idx] += -1 / (2 * r * c)
        m[idx, 2] += 1 / (2 * r * c)
        m[2, idx] += 1 / (2 * r * c_mid)
        m[2, 2] += -1 / (2 * r * c_mid)

    if phase == 1:
        up(0, rp, c_a)
        down(1, rn, c_b)
    elif phase == 2:
        down(0, rn, c_a)
        up(1, rp, c_b)
    return m, b


def _advance(x, m, b, t, steps=1):
    """Exact solution of dx/dt = M x + b over t, returned at `steps` equal sub-steps."""
    n = len(x)
    aug = np.zeros((n + 1, n + 1))
    aug[:n, :n] = m
    aug[:n, n] = b
    e = expm(aug * (t / steps))
    out = []
    y = np.append(x, 1.0)
    for _ in range(steps):
        y = e @ y
        out.append(y[:n].copy())
    return out


def _period_map(segs, c_a, c_b, c_mid, rp, rn, i_imb):
    """The affine map x -> A x + d over one whole period."""
    a, d = np.eye(3), np.zeros(3)
    for ph, t in segs:
        m, b = _segment(ph, c_a, c_b, c_mid, rp, rn, i_imb)
        aug = np.zeros((4, 4))
        aug[:3, :3] = m
        aug[:3, 3] = b
        e = expm(aug * t)
        a, d = e[:3, :3] @ a, e[:3, :3] @ d + e[:3, 3]
    return a, d


def ladder_deviation(c_tot, rp, rn, f, t_dead, i_imb, c_mid=400e-12):
    """Mean of VMID - VTOP/2 over one period in the exact periodic steady state."""
    c_a = c_b = c_tot / 2
    t_half = 1 / (2 * f)
    segs = [(1, t_half - t_dead), (0, t_dead), (2, t_half - t_dead), (0, t_dead)]
    segs = [(ph, t) for ph, t in segs if t > 0]
    a, d = _period_map(segs, c_a, c_b, c_mid, rp, rn, i_imb)
    x = np.linalg.solve(np.eye(3) - a, d)      # fixed point: the periodic steady state
    samples, weights = [], []
    for ph, t in segs:
        m, b = _segment(ph, c_a, c_b, c_mid, rp, rn, i_imb)
        pts = _advance(x, m, b, t, steps=200)
        samples += [p[2] for p in pts]
        weights += [t / 200] * 200
        x = pts[-1]
    return float(np.average(samples, weights=weights)) - VTOP / 2


@pytest.mark.parametrize("sign", [+1, -1])
def test_slow_switching_limit_matches(sign):
    # tiny switch resistance: the charge-multiplier term alone
    c_tot, f, i = 100e-12, 10e6, 60e-6 * sign
    # (well-decoupled middle node, where the deviation is largest)
    dev = ladder_deviation(c_tot, 1.0, 1.0, f, 0.0, i, c_mid=1e-6)
    r, r_ssl, _ = ladder.r_out(c_tot, 1e9, 1e9, 1.0, 1.0, f, t_dead=0.0)
    assert dev == pytest.approx(i * r_ssl, rel=0.005)
    assert dev != pytest.approx(2 * i * r_ssl, rel=0.005)
    # the ladder pushes charge into VMID when the upper load is the larger: VMID rises
    assert math.copysign(1, dev) == sign


def test_closed_form_is_the_upper_bound_over_middle_node_decoupling():
    # less capacitance on the middle node shares the charge packets and lowers the mean
    # deviation: the closed form (infinite decoupling) is the conservative case
    c_tot, f, i = 100e-12, 10e6, 60e-6
    devs = [ladder_deviation(c_tot, 100.0, 50.0, f, 2e-9, i, c_mid=c) for c in (10e-12, 100e-12, 1e-6)]
    assert devs[0] < devs[1] < devs[2]
    assert devs[2] <= i * ladder.r_out(c_tot, 1.0, 1.0, 100.0, 50.0, f)[0] * 1.01


def test_fast_switching_limit_matches():
    # huge capacitors: the switch resistance term alone, with a dead time
    c_tot, f, i, t_dead = 1e-6, 10e6, 60e-6, 2e-9
    rp, rn = 200.0, 50.0
    dev = ladder_deviation(c_tot, rp, rn, f, t_dead, i, c_mid=1e-6)
    # rho/W with W = 1 gives R directly
    _, _, r_fsl = ladder.r_out(c_tot, 1.0, 1.0, rp, rn, f, t_dead=t_dead)
    assert dev == pytest.approx(i * r_fsl, rel=0.01)
    # a factor of 2, or a closed form without the dead time (4 % lower here), falls outside
    _, _, r_fsl_no_dead = ladder.r_out(c_tot, 1.0, 1.0, rp, rn, f, t_dead=0.0)
    assert dev != pytest.approx(2 * i * r_fsl, rel=0.01)
    assert dev != pytest.approx(i * r_fsl_no_dead, rel=0.01)
    # swapping the pFET and nFET resistances leaves this symmetric network unchanged
    assert ladder_deviation(c_tot, rn, rp, f, t_dead, i, c_mid=1e-6) == pytest.approx(dev, rel=1e-6)


def test_between_limits_within_sqrt_approximation():
    c_tot, f, i = 101e-12, 10e6, 60e-6
    rp, rn = 175.0, 66.0
    dev = ladder_deviation(c_tot, rp, rn, f, 2e-9, i)
    r, _, _ = ladder.r_out(c_tot, 1.0, 1.0, rp, rn, f)
    assert dev == pytest.approx(i * r, rel=0.15)


@pytest.mark.parametrize("c_tot,r_sw,t_dead", [(120e-12, 100.0, 2e-9), (120e-12, 10.0, 0.0), (1e-9, 100.0, 2e-9)],
                         ids=["between_limits", "slow_switching", "fast_switching"])
def test_bottom_plate_offset_matches_the_exact_network(c_tot, r_sw, t_dead):
    """Bottom plates (0.5 % of the flying capacitance each, to VSS), no load imbalance, a
    well-decoupled middle node: the exact periodic solution's middle node sits at the sizing's
    bp_offset within 2 %, whatever the switch resistance; I_bp R_out is 10 % or more off except
    in the slow-switching limit."""
    from covast.sizing import ladder21_model as exact
    f = 10e6
    c_bp = 0.005 * c_tot / 2
    p = {"vtop": VTOP, "f_sw": f, "t_dead": t_dead, "c_fly": c_tot / 2, "c_up": 1e-6, "c_lo": 1e-6,
         "c_pairs": {("BA", "VSS"): c_bp, ("BB", "VSS"): c_bp}, "c_d": {"n": 1e-16, "p": 1e-16},
         "g_on": {(k, d): 1 / r_sw for k in "np" for d in ("upper", "lower")}, "g_off": {"n": 1e-12, "p": 1e-12},
         "delay": {"p_on": 0.0, "p_off": 0.0, "n_on": 0.0, "n_off": 0.0},
         "i_vmid": 0.0, "i_up": 0.0, "i_lo": 0.0, "i_top_other": 0.0, "p_ph": 0.0}
    dev = exact.solve(p)["dev_mid"]
    alpha_off = 2 * c_bp / c_tot
    off = ladder.bp_offset(c_tot, f, alpha_off, v=VTOP / 2)
    assert off < 0
    assert dev == pytest.approx(off, rel=0.02)
    r, r_ssl, _ = ladder.r_out(c_tot, 1.0, 1.0, r_sw, r_sw, f, t_dead=t_dead)
    if r > 1.1 * r_ssl:
        assert dev != pytest.approx(-ladder.i_bottom_plate(c_tot, f, alpha_off, v=VTOP / 2) * r, rel=0.1)


def test_worst_corner_is_the_highest_resistance_in_both_orders():
    a = {"rho_n": 1000.0, "rho_p": 8000.0}
    b = {"rho_n": 1200.0, "rho_p": 15000.0}
    assert ladder.worst_corner({"x_1": a, "y_2": b}) == "y_2"
    assert ladder.worst_corner({"y_2": b, "x_1": a}) == "y_2"


def test_fingers_round_up():
    assert ladder.fingers(20.0, 5.0) == 4
    assert ladder.fingers(20.01, 5.0) == 5
    assert ladder.fingers(0.1, 5.0) == 1


def test_committed_sizing_agrees_with_the_code():
    """The committed sizing.json is what the sizing code computes (it runs ngspice)."""
    from covast.sizing.ladder21 import main
    assert main(["--check"]) == 0


def test_sizing_meets_its_own_constraint():
    from covast import spec as spec_mod
    share = spec_mod.budget_share(spec_mod.load_spec(), "ladder_static_deviation")
    s = json.loads((ladder.CELLS / "ladder21" / "sizing.json").read_text())
    p = s["predicted"]
    assert p["r_out_worst_ohm"] <= p["r_target_ohm"]
    assert p["dev_worst_v"] * (1 + ladder.MARGIN) <= share * (1 + 1e-9)
    # the worst deviation holds the bottom-plate offset on the side where it adds
    assert p["bp_offset_v"] < 0
    i_max = 0.3 * spec_mod.load_spec()["imbalance"]["nominal_load"]
    assert p["dev_worst_v"] == pytest.approx(i_max * p["r_out_worst_ohm"] - p["bp_offset_v"], rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda d: d.update(f_sw_hz=d["f_sw_hz"] * 2),
    lambda d: d.update(t_dead_s=d["t_dead_s"] / 2),
    lambda d: d["devices"]["S3"].update(nf=d["devices"]["S3"]["nf"] + 1),
    lambda d: d["caps"]["CF"].update(count=d["caps"]["CF"]["count"] // 2),
    lambda d: d["caps"]["CD"].update(count=d["caps"]["CD"]["count"] + 1),
    lambda d: d["devices"]["INV1P"].update(w_finger=d["devices"]["INV1P"]["w_finger"] + 0.01),
    lambda d: d["devices"]["S1"].update(L=0.18),
], ids=["f_sw", "t_dead", "S3_nf", "CF_count", "CD_count", "INV1P_w_finger", "S1_L"])
def test_sizing_check_fails_on_an_edited_sizing_file(tmp_path, edit):
    """The committed-sizing check holds every design output the bench, schematic and layout
    read, not only the device table."""
    d = json.loads((ladder.CELLS / "ladder21" / "sizing.json").read_text())
    edit(d)
    (tmp_path / "sizing.json").write_text(json.dumps(d))
    assert ladder.main(["--check", "--out", str(tmp_path)]) == 1


def test_sizing_check_fails_on_a_garbled_sizing_file(tmp_path):
    (tmp_path / "sizing.json").write_text('{"devices": ')
    assert ladder.main(["--check", "--out", str(tmp_path)]) == 1
