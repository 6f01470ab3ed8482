"""A cell's bench figures computed in Python from the saved waveforms, as the specification
declares them (the `figures` and `aux` lists of the cell's bench section).

Pure functions, no file or tool access, so they can be tested on synthetic waveforms. The runner
computes every figure twice, with the control script's `meas` lines and here, and fails a run
whose two answers differ by more than each figure's `tol`.

Waveforms are a mapping of name -> 1-D array on a common time axis: 'time'; node voltages by
lower-case node name; source currents as ngspice names them ('i(<source>)'). A source current is
positive flowing into the source's + node and through it, so the power a source delivers is
-v * i and the power behind a 0 V sense source (the current measured through a load) is +v * i.

Conditions (mapping): 't_start', 't_stop' (the measurement window, last n_win periods) and
't_prev_start', 't_prev_stop' (the window before it, for the settling check).

Figure kinds (covast.spec.FIGURE_KINDS): min / max / avg of v(a) - v(b) ('0' is ground);
power_from / power_into: the mean of a sum of -v(a,b) i(source) / +v(a,b) i(source);
current_from / current_into: the mean of -i(source) / +i(source); expr: arithmetic of other
figures. Averages follow what ngspice's `meas ... AVG` does: the trapezoid integral over the
samples with t_start <= t <= t_stop (no interpolation at the window's ends), divided by the time
those samples span. Minimum and maximum are over the same samples.
"""
from __future__ import annotations

import math

import numpy as np

from covast import spec as spec_mod


class MeasureError(ValueError):
    """Waveforms, conditions or definitions that cannot give a figure (never a silent zero)."""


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


def _node(waves, n):
    return np.zeros_like(np.asarray(waves["time"], float)) if n == "0" else _get(waves, n)


def _diff(waves, pair):
    a, b = pair
    return _node(waves, a) - _node(waves, b)


def _cond(conditions, key):
    v = conditions.get(key)
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        raise MeasureError(f"condition {key!r} missing or not a number")
    return float(v)


def definitions(bench: dict) -> list:
    """The bench's figure definitions in an order where each expr follows what it reads."""
    try:
        return spec_mod.figure_order(bench)
    except (spec_mod.SpecError, KeyError, TypeError) as e:
        raise MeasureError(f"figure definitions unusable: {e}") from None


def reported(bench: dict) -> tuple:
    """Names of the reported figures (the records' figures), in the specification's order."""
    return tuple(f["name"] for f in bench["figures"])


def one(defn: dict, waves, t0: float, t1: float, done: dict) -> float:
    """One figure from its definition over the window [t0, t1] (done: figures already computed)."""
    t = np.asarray(waves["time"], float)
    if "min" in defn:
        return minimum(t, _diff(waves, defn["min"]), t0, t1)
    if "max" in defn:
        return maximum(t, _diff(waves, defn["max"]), t0, t1)
    if "avg" in defn:
        return average(t, _diff(waves, defn["avg"]), t0, t1)
    for kind, sign in (("power_from", -1.0), ("power_into", 1.0)):
        if kind in defn:
            p = np.zeros_like(t)
            for term in defn[kind]:
                p += sign * _diff(waves, term["across"]) * _get(waves, f"i({term['source']})")
            return average(t, p, t0, t1)
    for kind, sign in (("current_from", -1.0), ("current_into", 1.0)):
        if kind in defn:
            return average(t, sign * _get(waves, f"i({defn[kind]})"), t0, t1)
    if "expr" in defn:
        try:
            return spec_mod.eval_expr(defn["expr"], done, f"figure {defn['name']}")
        except spec_mod.SpecError as e:
            raise MeasureError(str(e)) from None
    raise MeasureError(f"figure {defn.get('name')!r}: no kind of computation given")


def measure(waveforms, conditions, bench: dict) -> dict:
    """Every figure (reported and auxiliary) of one run, by the bench's definitions."""
    if "time" not in waveforms:
        raise MeasureError("waveform 'time' missing")
    t = np.asarray(waveforms["time"], float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time axis is not increasing")
    windows = {"last": (_cond(conditions, "t_start"), _cond(conditions, "t_stop"))}
    out: dict = {}
    for d in definitions(bench):
        w = d.get("window", "last")
        if w not in windows:
            windows[w] = (_cond(conditions, "t_prev_start"), _cond(conditions, "t_prev_stop"))
        out[d["name"]] = one(d, waveforms, *windows[w], out)
    return out


def compare(reference: dict, independent: dict, bench: dict) -> list[str]:
    """Differences between two sets of figures beyond each figure's tol, as readable lines.

    Every declared figure (reported and auxiliary) is compared; one missing or non-finite on
    either side is a difference too."""
    out = []
    for d in list(bench["figures"]) + list(bench["aux"]):
        k, tol = d["name"], d["tol"]
        a, b = reference.get(k), independent.get(k)
        if not _finite(a) or not _finite(b):
            out.append(f"{k}: ngspice {a!r}, python {b!r}")
            continue
        if abs(a - b) > tol:
            out.append(f"{k}: ngspice {a:.7g}, python {b:.7g} (|diff| {abs(a - b):.3g} > {tol:.3g})")
    return out


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def settling(figures: dict, settle: dict) -> str | None:
    """None when the settle figure agrees with its value one window earlier within tol."""
    last, prev, tol = figures.get(settle["figure"]), figures.get(settle["previous"]), settle["tol"]
    if not (_finite(last) and _finite(prev)):
        return f"settling check: {settle['figure']} {last!r}, {settle['previous']} {prev!r}"
    d = abs(last - prev)
    if d > tol:
        return (f"not settled: {settle['figure']} moved {d:.4g} between the last two windows "
                f"(> {tol:.4g})")
    return None


def balances(figures: dict, bench: dict) -> list[str]:
    """Every declared balance that does not hold (value >= at_least), as readable lines."""
    out = []
    for b in bench["balances"]:
        try:
            v = spec_mod.eval_expr(b["value"], figures, b["name"])
            lim = spec_mod.eval_expr(b["at_least"], figures, b["name"])
        except spec_mod.SpecError as e:
            out.append(f"{b['name']}: cannot be evaluated ({e})")
            continue
        if v < lim:
            out.append(f"{b['name']}: {b['value']} = {v:.6g} is below {b['at_least']} = {lim:.6g}")
    return out
