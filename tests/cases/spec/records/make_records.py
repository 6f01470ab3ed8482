"""Writes ladder21_sch.json and ladder21_pex.json: synthetic result records for the verdict,
unmet and datasheet tests; independent_sch.json and independent_pex.json: synthetic independent
predictions of every figure of those records (each the record's value plus a small offset that
differs per figure); pex_signoff.json: a synthetic extraction report naming an R+C view
(run: python tests/cases/spec/records/make_records.py).

Every figure is inside its limit; each figure's values are spread over the 50 corner x case x
view records by a different permutation, so each worst value is unique and sits at a different
record. dev_mid takes both signs; its worst magnitude is negative.
"""
import json
from pathlib import Path

CORNERS = ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"]
CASES = ["imb_0", "imb_p10", "imb_m10", "imb_p30", "imb_m30"]
VIEWS = ["sch", "pex"]
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def figures(d):
    # a different permutation (multiplier coprime with 50, and offset) for each figure
    p = [(d * m + o) % 50 for m, o in ((17, 5), (23, 11), (29, 19), (31, 2), (37, 41), (41, 29), (43, 7),
                                       (47, 33), (3, 13))]
    return {
        "v_upper_min": round(1.15 + p[0] * 1e-4, 7),
        "v_upper_max": round(1.25 - p[1] * 1e-4, 7),
        "v_lower_min": round(1.16 + p[2] * 1e-4, 7),
        "v_lower_max": round(1.24 + p[3] * 1e-4, 7),
        "v_upper_mean": round(1.20 + p[8] * 1e-5, 7),
        "v_lower_mean": round(1.20 - p[8] * 1e-5, 7),
        "dev_mid": round((p[4] - 30) * 2e-4 + 1e-5, 7),
        "ripple_upper_hpp": round(0.004 + p[5] * 2e-5, 7),
        "ripple_lower_hpp": round(0.005 + p[6] * 1e-5, 7),
        "eff_ladder": round(0.93 + p[7] * 1e-4, 7),
    }


def main():
    here = Path(__file__).resolve().parent
    for k, view in enumerate(VIEWS):
        recs = []
        for i, corner in enumerate(CORNERS):
            for j, case in enumerate(CASES):
                d = (i * 5 + j) * 2 + k
                recs.append({"corner": corner, "case": case, "status": "ok", "figures": figures(d)})
        doc = {"cell": "ladder21", "view": view,
               "command": f"make -C benches/ladder21 VIEW={view} (synthetic test records)",
               "commit": COMMIT, "records": recs}
        (here / f"ladder21_{view}.json").write_text(json.dumps(doc, indent=1) + "\n")
        ind = []
        for r in recs:
            pred = {k: round(v + 1e-5 * (1 + n), 9) for n, (k, v) in enumerate(r["figures"].items())}
            ind.append({"corner": r["corner"], "case": r["case"], "bench": r["figures"], "predicted": pred,
                        "tolerance": {k: {"compared": k, "bench": r["figures"][k], "predicted": pred[k],
                                          "difference": round(r["figures"][k] - pred[k], 12),
                                          "allowed": 1e-3, "abs": 1e-3, "rel": 0.0, "passed": True}
                                      for k in pred},
                        "problems": []})
        idoc = {"cell": "ladder21", "view": view, "command": f"independent steady state, view {view} (synthetic)",
                "commit": COMMIT, "records": ind, "passed": True}
        (here / f"independent_{view}.json").write_text(json.dumps(idoc, indent=1) + "\n")
    pex = {"gate": "pex", "cell": "ladder21", "passed": True, "details": {},
           "view": {"extraction": "R+C", "reduction": "exact series and parallel merging (synthetic)",
                    "resistors_unreduced": {"nominal": 14000, "hrhc": 14000, "lrlc": 14000},
                    "resistors": {"nominal": 900, "hrhc": 900, "lrlc": 900}, "limit": 2000}}
    (here / "pex_signoff.json").write_text(json.dumps(pex, indent=1) + "\n")


if __name__ == "__main__":
    main()
