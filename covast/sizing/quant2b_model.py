"""The quantizer's independent checks: every figure of its bench predicted without the bench.

prepare(spec, view, build_root) -> ctx and predict(ctx, corner, case) -> {figure: value}, for
covast.independent. Shares no code with the bench (covast.benches.quant2b) or its measures;
it reads the blocks' sizing files (through their sizing modules, the hand analysis of each
block) and, for the ramp only, the bench's own bisection figures as the thing to agree with.

- thresholds (each corner, no mismatch): threshold i = the divider's realized threshold at
  VDD 1.2 V times (1 + the divider's predicted shift at that corner) (qdiv's hand analysis:
  ratios and the switches' on-resistances), plus the comparator's own mean offset times
  thr_i / VREF (zero for the symmetric schematic). err_i = that minus the realized threshold.
- mc: each threshold's sigma = sqrt((divider ratio sigma_i * thr_i)^2 + (comparator offset
  sigma * thr_i / VREF)^2), Pelgrom estimates of both blocks' sizing (qdiv: the tap's and the
  reference's ratio sigma, covast.sizing.qdiv.threshold_sigma_rel; clkcmp: the input pair's and the
  latch's offset sigma). Comparator i compares Ti with its own reference node Ri, which hangs from
  VREF through one device RIi and carries no DC current: RIi's value does not enter Ri's DC
  level, so the divider's DC estimate has no term of it (its mismatch and the MIM units' move only
  the kick balance, a dynamic part left out here as the kickback is). The mean error
  is the tt_27 prediction of the thresholds case; err_3sig_i = |mean| + 3 sigma and
  thr_err_3sig_max the greatest of the four.
- ramp: the thresholds the bench found by bisection at the same corner (its thresholds record
  in results.json): a second method must land on the same switching points.
- code: no wrong code (0).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

N_THR = 4


class ModelError(RuntimeError):
    pass


def _block(cell: str):
    import importlib
    mod = importlib.import_module(f"covast.sizing.{cell}")
    from covast import paths
    return mod, mod.load_sizing(paths.CELLS / cell / "sizing.json")


def prepare(spec: dict, view: str, build_root) -> dict:
    qmod, qs = _block("qdiv")
    _cmod, cs = _block("clkcmp")
    p = qs["predicted"]
    realized = [float(x) for x in p["thresholds_realized_v"]]
    if len(realized) != N_THR:
        raise ModelError(f"the divider's sizing gives {len(realized)} thresholds, not {N_THR}")
    vref = float(p["rho"]) * float(qs["vdd_nominal_v"])
    sig_div_rel = [float(x) for x in qmod.threshold_sigma_rel(qs)]
    cp = cs["predicted"]
    ctx = {
        "view": view, "build_root": Path(build_root), "realized": realized, "vref": vref,
        "shift_rel": {k: [float(x) for x in v] for k, v in p["corner_shift_rel"].items()},
        "sigma_div_rel": sig_div_rel,
        "sigma_cmp": float(cp["offset_sigma_v"]), "mean_cmp": float(cp["offset_mean_v"]),
        "nominal": spec["corners"]["nominal"],
    }
    return ctx


def thresholds(ctx: dict, corner: str) -> list[float]:
    shift = ctx["shift_rel"].get(corner)
    if corner == ctx["nominal"] and shift is None:
        shift = [0.0] * N_THR          # the realized thresholds are the nominal corner's
    if shift is None:
        raise ModelError(f"the divider's sizing predicts no shift at corner {corner}")
    return [r * (1 + s) + ctx["mean_cmp"] * r / ctx["vref"] for r, s in zip(ctx["realized"], shift)]


def sigmas(ctx: dict) -> list[float]:
    return [math.hypot(sd * r, ctx["sigma_cmp"] * r / ctx["vref"])
            for sd, r in zip(ctx["sigma_div_rel"], ctx["realized"])]


def _bench_thresholds(ctx: dict, corner: str) -> list[float]:
    f = ctx["build_root"] / "quant2b" / ctx["view"] / "results.json"
    try:
        data = json.loads(f.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ModelError(f"the bench's results {f} cannot be read: {e}") from None
    recs = [r for r in data.get("records", []) if r.get("corner") == corner and r.get("case") == "thresholds"]
    if len(recs) != 1 or recs[0].get("status") != "ok":
        raise ModelError(f"no single ok thresholds record at {corner} to compare the ramp with")
    figs = recs[0]["figures"]
    return [float(figs[f"thr{i + 1}"]) for i in range(N_THR)]


def predict(ctx: dict, corner: str, case: str) -> dict:
    if case == "thresholds":
        thr = thresholds(ctx, corner)
        out = {f"thr{i + 1}": thr[i] for i in range(N_THR)}
        out.update({f"err{i + 1}": thr[i] - ctx["realized"][i] for i in range(N_THR)})
        return out
    if case == "mc":
        mean = [t - r for t, r in zip(thresholds(ctx, ctx["nominal"]), ctx["realized"])]
        sig = sigmas(ctx)
        out = {}
        for i in range(N_THR):
            out[f"err_mean_{i + 1}"] = mean[i]
            out[f"err_sigma_{i + 1}"] = sig[i]
            out[f"err_3sig_{i + 1}"] = abs(mean[i]) + 3 * sig[i]
        out["thr_err_3sig_max"] = max(out[f"err_3sig_{i + 1}"] for i in range(N_THR))
        return out
    if case == "ramp":
        thr = _bench_thresholds(ctx, corner)
        return {f"thr{i + 1}_ramp": thr[i] for i in range(N_THR)}
    if case == "code":
        return {"code_errors": 0.0}
    raise ModelError(f"unknown case {case!r}")
