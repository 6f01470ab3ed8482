"""Figures of the ladder bench computed in Python from the saved waveforms.

Pure functions, no file or tool access, so they can be tested on synthetic waveforms.
The runner computes every figure twice, with ngspice's `meas` and here, and fails a run
whose two answers differ by more than `TOLERANCE`.

Waveforms are a mapping of name -> 1-D array on a common time axis:
  'time'; node voltages by lower-case node name ('vtop', 'vmid', 'vss', 'p1u', 'p2u',
  'p1l', 'p2l'); source currents as ngspice names them ('i(vtop)', 'i(bp1u)',
  'i(bp2u)', 'i(bp1l)', 'i(bp2l)'). A source current is positive flowing into the
  source's + node, so the power a source delivers is -v * i.

Conditions (mapping): 't_start', 't_stop' (the measurement window, last n_win periods),
't_prev_start', 't_prev_stop' (the window before it, for the settling check), 'i_up',
'i_lo' (the load currents, A).

Averages follow what ngspice's `meas ... AVG` does: the trapezoid integral over the
samples with t_start <= t <= t_stop (no interpolation at the window's ends), divided
by the time those samples span. Minimum and maximum are over the same samples.
"""
from __future__ import annotations

import math

import numpy as np

FIGURES = ("v_upper_min", "v_upper_max", "v_lower_min", "v_lower_max",
           "v_upper_mean", "v_lower_mean", "dev_mid",
           "ripple_upper_hpp", "ripple_lower_hpp", "eff_ladder")

# Largest allowed |ngspice - python| per figure. ngspice's meas results carry 7
# significant digits, so voltages agree to about 1e-6 V; these bounds are a few times
# that and far below a factor of 2, a swapped sign or a min taken for a max.
TOLERANCE = {
    "v_upper_min": 1e-5, "v_upper_max": 1e-5, "v_lower_min": 1e-5, "v_lower_max": 1e-5,
    "v_upper_mean": 1e-5, "v_lower_mean": 1e-5, "dev_mid": 1e-5,
    "ripple_upper_hpp": 1e-5, "ripple_lower_hpp": 1e-5,
    # efficiency integrates spiky source currents: ngspice's meas and the trapezoid over the
    # saved points differ by up to about 4e-5 with 1 nF of load decoupling
    "eff_ladder": 2e-4,
}

PHASE_SOURCES = (("i(bp1u)", "p1u", "vmid"), ("i(bp2u)", "p2u", "vmid"),
                 ("i(bp1l)", "p1l", "vss"), ("i(bp2l)", "p2l", "vss"))


class MeasureError(ValueError):
    """Waveforms or conditions that cannot give a figure (never a silent zero)."""


def _window(time: np.ndarray, t0: float, t1: float) -> np.ndarray:
    if not (math.isfinite(t0) and math.isfinite(t1)) or not t1 > t0:
        raise MeasureError(f"window [{t0}, {t1}] is empty or not finite")
    # bounds widened by a relative 1e-12 so that a sample on a bound computed in a
    # different floating-point order (ngspice's window ends exactly on the last sample)
    # counts on both sides alike
    eps = 1e-12 * max(abs(t0), abs(t1))
    idx = np.nonzero((time >= t0 - eps) & (time <= t1 + eps))[0]
    if idx.size < 2:
        raise MeasureError(f"window [{t0}, {t1}] holds {idx.size} samples; need at least 2")
    if time[idx[0]] - t0 > 0.01 * (t1 - t0) or t1 - time[idx[-1]] > 0.01 * (t1 - t0):
        raise MeasureError(f"the waveforms do not cover the window [{t0}, {t1}]")
    return idx


def average(time, y, t0: float, t1: float) -> float:
    """Trapezoid mean of y over the samples in [t0, t1] (as ngspice's meas AVG)."""
    time = np.asarray(time, float)
    y = np.asarray(y, float)
    idx = _window(time, t0, t1)
    t = time[idx]
    return float(np.trapezoid(y[idx], t) / (t[-1] - t[0]))


def minimum(time, y, t0: float, t1: float) -> float:
    idx = _window(np.asarray(time, float), t0, t1)
    return float(np.min(np.asarray(y, float)[idx]))


def maximum(time, y, t0: float, t1: float) -> float:
    idx = _window(np.asarray(time, float), t0, t1)
    return float(np.max(np.asarray(y, float)[idx]))


def _get(waves, name):
    if name not in waves:
        raise MeasureError(f"waveform {name!r} missing")
    a = np.asarray(waves[name], float)
    if a.ndim != 1 or a.size != np.asarray(waves["time"]).size:
        raise MeasureError(f"waveform {name!r} has the wrong shape")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"waveform {name!r} holds non-finite values")
    return a


def _cond(conditions, key):
    v = conditions.get(key)
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        raise MeasureError(f"condition {key!r} missing or not a number")
    return float(v)


def measure(waveforms, conditions) -> dict:
    """All figures of one run plus auxiliary sums (keys beginning with 'aux_').

    upper = V(vtop) - V(vmid), lower = V(vmid) - V(vss);
    dev_mid = mean(lower) - mean(V(vtop) - V(vss)) / 2 (signed);
    ripple_*_hpp = (max - min) / 2 over the window;
    eff_ladder = (P_upper_load + P_lower_load) / (P from the VTOP source + P from the
    four phase sources), each a mean over the window."""
    if "time" not in waveforms:
        raise MeasureError("waveform 'time' missing")
    t = np.asarray(waveforms["time"], float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time axis is not increasing")
    t0, t1 = _cond(conditions, "t_start"), _cond(conditions, "t_stop")
    i_up, i_lo = _cond(conditions, "i_up"), _cond(conditions, "i_lo")
    vtop, vmid, vss = _get(waveforms, "vtop"), _get(waveforms, "vmid"), _get(waveforms, "vss")
    up, lo, stack = vtop - vmid, vmid - vss, vtop - vss
    f = {
        "v_upper_min": minimum(t, up, t0, t1),
        "v_upper_max": maximum(t, up, t0, t1),
        "v_lower_min": minimum(t, lo, t0, t1),
        "v_lower_max": maximum(t, lo, t0, t1),
        "v_upper_mean": average(t, up, t0, t1),
        "v_lower_mean": average(t, lo, t0, t1),
    }
    v_stack_mean = average(t, stack, t0, t1)
    f["dev_mid"] = f["v_lower_mean"] - v_stack_mean / 2
    f["ripple_upper_hpp"] = (f["v_upper_max"] - f["v_upper_min"]) / 2
    f["ripple_lower_hpp"] = (f["v_lower_max"] - f["v_lower_min"]) / 2
    p_top = average(t, -vtop * _get(waveforms, "i(vtop)"), t0, t1)
    p_ph_w = np.zeros_like(t)
    for cur, node, ref in PHASE_SOURCES:
        p_ph_w += -(_get(waveforms, node) - _get(waveforms, ref)) * _get(waveforms, cur)
    p_ph = average(t, p_ph_w, t0, t1)
    p_load = average(t, up * i_up + lo * i_lo, t0, t1)
    p_in = p_top + p_ph
    if not p_in > 0:
        raise MeasureError(f"input power {p_in:.4g} W is not positive: efficiency undefined")
    f["eff_ladder"] = p_load / p_in
    f["aux_v_stack_mean"] = v_stack_mean
    f["aux_p_src_top"] = p_top
    f["aux_p_src_ph"] = p_ph
    f["aux_p_load"] = p_load
    f["aux_i_src_top"] = average(t, -_get(waveforms, "i(vtop)"), t0, t1)
    if "t_prev_start" in conditions:
        f["aux_v_lower_mean_prev"] = average(t, lo, _cond(conditions, "t_prev_start"),
                                             _cond(conditions, "t_prev_stop"))
    return f


def compare(reference: dict, independent: dict, tolerance: dict | None = None) -> list[str]:
    """Differences between two sets of figures beyond the tolerance, as readable lines.

    A figure missing or non-finite on either side is a difference too."""
    tolerance = TOLERANCE if tolerance is None else tolerance
    out = []
    for k in FIGURES:
        a, b = reference.get(k), independent.get(k)
        if not _finite(a) or not _finite(b):
            out.append(f"{k}: ngspice {a!r}, python {b!r}")
            continue
        if abs(a - b) > tolerance[k]:
            out.append(f"{k}: ngspice {a:.7g}, python {b:.7g} (|diff| {abs(a - b):.3g} > {tolerance[k]:.3g})")
    return out


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def settling(v_mean_last: float, v_mean_prev: float, tol_v: float) -> str | None:
    """None when the last two windows' means agree within tol_v, else the reason."""
    if not (_finite(v_mean_last) and _finite(v_mean_prev)):
        return f"settling check: window means {v_mean_last!r}, {v_mean_prev!r}"
    d = abs(v_mean_last - v_mean_prev)
    if d > tol_v:
        return (f"not settled: lower-domain mean moved {d * 1e3:.3f} mV between the last two "
                f"windows (> {tol_v * 1e3:.3f} mV)")
    return None


def energy_balance(f: dict, i_up: float, i_lo: float, rel_tol: float = 1e-3) -> str | None:
    """Consistency of input power, load power and currents; None when consistent.

    * loss = P_in - P_loads >= -rel_tol * P_in: over a settled window the cell cannot
      give out more energy than it takes in (also catches a source power counted with
      the wrong sign);
    * ladder input current (VTOP source current minus the upper load) >= the ideal 2:1
      value (i_lo - i_up) / 2 minus rel_tol * (i_up + i_lo): a 2:1 ladder moves charge
      between the domains at that ratio, and its drivers and parasitics only add to what
      it draws from the top."""
    p_in = f["aux_p_src_top"] + f["aux_p_src_ph"]
    loss = p_in - f["aux_p_load"]
    if loss < -rel_tol * p_in:
        return f"energy balance: loads take {f['aux_p_load']:.6g} W, more than the {p_in:.6g} W put in"
    i_ladder = f["aux_i_src_top"] - i_up
    ideal = (i_lo - i_up) / 2
    if i_ladder < ideal - rel_tol * (i_up + i_lo):
        return (f"charge balance: ladder input current {i_ladder * 1e6:.3f} uA is below the ideal "
                f"2:1 value {ideal * 1e6:.3f} uA")
    return None
