"""The independent model of every reported figure (covast/sizing/ladder21_model.py) against the bench.

The bench's figures of a sign-off at the CI corners (tests/cases/independent: both views'
results, the sizing they were made with, the extraction's capacitances and the wiring
resistance of each switch's path on the R+C view, written by make_cases.py) are held against
the model's predictions within the specification's tolerances, through the generic driver
(covast/independent.py) that `make sim` and `make pex` run on the fresh sign-off. Then each
planted error on a copy of the bench's output must fail: a factor of 2 on each figure, the
sign of dev_mid swapped, the domains swapped, each domain's least and greatest values
swapped; and a missing or garbled results file, a record the model cannot predict, a failed
bench run, a figure without a tolerance, a missing record, or a model that does not load;
an extraction whose wiring cannot be read (no resistor under an R+C report, a switch finger
or a capacitor unit missing, a garbled resistor line, a path cut, a report of another mode).
Without the wiring the R+C view's slow corners fail: the stored network carries it.
The model's device figures come from ngspice (covast.sizing.devchar.characterise_model).
"""
import copy
import json
import shutil
from pathlib import Path

import pytest

from covast import independent as ind
from covast import spec as S
from covast.sizing import ladder21_model as model

CASES = Path(__file__).resolve().parent / "cases" / "independent"
CELL = "ladder21"
VIEWS = ("sch", "pex")
FIGURES = model.FIGURES
PLANT_AT = ("ss_m40", "imb_p10")      # where single-figure errors are planted


def _wiring_lines(wiring: dict) -> list:
    """An R+C network equivalent to the stored wiring: each switch's fingers (the stored sizing's)
    between a source node and a drain node of their own, a resistor from the rail's port to the
    source node and one from the drain node to the plate node that holds the flying capacitor's
    units. Its resistance between the model's terminal groups is the stored value exactly."""
    sz = json.loads((CASES / "sizing.json").read_text())
    lines, n = [], 0
    for name, (drain, rail, kind, _dom, _ph) in model.SWITCHES.items():
        d = sz["devices"][model.SWITCH_CLASS[name]]
        src, drn = f"{rail}.s{name}", f"{drain}.d{name}"
        for _ in range(d["nf"]):
            lines.append(f"X{n} {drn} G{name} {src} {rail} {d['model']} w={d['w_finger']} l={d['L']}")
            n += 1
        lines.append(f"R{name}s {rail} {src} {wiring[name]['source']}")
        lines.append(f"R{name}d {drn} {drain}.plate {wiring[name]['drain']}")
    for top, bottom in model.FLYING:
        for _ in range(sz["caps"]["CF"]["count"]):
            lines.append(f"X{n} {top}.plate {bottom}.plate sky130_fd_pr__cap_mim_m3_1 l=25 w=25")
            n += 1
    return lines


def _write_pex(build: Path):
    """The extraction report and netlist the model reads, made from the stored capacitances and
    (R+C view) an equivalent network of the stored wiring resistances."""
    caps = json.loads((CASES / "pex_caps.json").read_text())["corners"]
    (build / CELL / "signoff").mkdir(parents=True, exist_ok=True)
    (build / CELL / "pex").mkdir(parents=True, exist_ok=True)
    for rc, c in caps.items():
        net = build / CELL / "pex" / f"{CELL}_pex_{rc}.spice"
        lines = [f"* capacitors of the extraction at {rc} (test case)", f".subckt {CELL} VTOP VMID VSS P1U P2U P1L P2L"]
        lines += [f"C{i} {a} {b} {v}f" for i, (a, b, v) in enumerate(c["pairs"])]
        if c["mode"] == "R+C":
            lines += _wiring_lines(c["wiring_ohm"])
        lines += [".ends"]
        net.write_text("\n".join(lines) + "\n")
        rep = {"gate": "pex", "cell": CELL, "rc_corner": rc, "passed": True, "output": str(net), "mode": c["mode"],
               "substrate_node": c["substrate_node"], "per_net": c["per_net"]}
        (build / CELL / "signoff" / f"pex_{rc}.json").write_text(json.dumps(rep))


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("build")
    for v in VIEWS:
        (b / CELL / v).mkdir(parents=True)
        shutil.copy(CASES / f"{v}_results.json", b / CELL / v / "results.json")
    _write_pex(b)
    mp = pytest.MonkeyPatch()
    mp.setenv("COVAST_BUILD", str(b))
    mp.setattr(model, "SIZING_FILE", CASES / "sizing.json")
    # the planted copies change the bench's figures, not the model's inputs: each prediction
    # is made once per view, build folder, corner and case
    real, memo = model.predict, {}

    def predict(ctx, corner, case):
        key = (ctx["view"], str(ctx["build_root"]), corner, case)
        if key not in memo:
            memo[key] = real(ctx, corner, case)
        return dict(memo[key])
    mp.setattr(model, "predict", predict)
    yield b
    mp.undo()


@pytest.fixture(scope="module")
def spec():
    return S.load_spec()


def _results(view):
    return json.loads((CASES / f"{view}_results.json").read_text())


def _run(build, spec, view, results=None, tmp=None, corners="ci"):
    """The driver on the stored results, or on a planted copy of them."""
    path = None
    if results is not None:
        path = tmp / f"{view}_planted.json"
        path.write_text(json.dumps(results))
    return ind.run(CELL, view, corners, results=path, spec=spec, build_root=build)


def _record(res, corner, case):
    return next(r for r in res["records"] if r["corner"] == corner and r["case"] == case)


def _failing(rep):
    return {(r["corner"], r["case"]) for r in rep["records"] if r["problems"]}


# --------------------------------------------------------------------------- agreement
@pytest.mark.parametrize("view", VIEWS)
def test_every_bench_figure_agrees_with_the_model(build, spec, view):
    rep = _run(build, spec, view)
    assert rep["problems"] == []
    assert len(rep["records"]) == 25
    for r in rep["records"]:
        assert r["problems"] == [], (r["corner"], r["case"], r["problems"])
        assert set(r["tolerance"]) == set(FIGURES) == set(r["bench"])
        assert all(t["passed"] for t in r["tolerance"].values())
    assert rep["passed"] is True


def test_the_model_sees_the_bottom_plate_offset_on_the_extracted_view_only(build, spec):
    """At zero imbalance the schematic's middle node sits at half the stack and the extracted
    view's about 2 mV low (the bottom plates are charged from VMID): both in the model too."""
    ctx = {v: model.prepare(spec, v, build) for v in VIEWS}
    sch = model.predict(ctx["sch"], "tt_27", "imb_0")["dev_mid"]
    pex = model.predict(ctx["pex"], "tt_27", "imb_0")["dev_mid"]
    assert abs(sch) < 0.05e-3
    assert -2.5e-3 < pex < -1.5e-3


def test_report_file_format(build, spec, tmp_path, monkeypatch):
    monkeypatch.setattr(ind.paths, "build_dir", lambda: build)
    out = tmp_path / "independent.json"
    assert ind.main(["--cell", CELL, "--view", "sch", "--corners", "ci", "--out", str(out)]) == 0
    rep = json.loads(out.read_text())
    assert set(rep) == {"cell", "view", "command", "commit", "model", "records", "problems", "passed"}
    assert rep["model"] == "covast.sizing.ladder21_model"
    r = rep["records"][0]
    assert set(r) == {"corner", "case", "bench", "predicted", "tolerance", "problems"}
    assert set(r["tolerance"]["v_upper_max"]) == {"compared", "bench", "predicted", "difference", "allowed",
                                                   "abs", "rel", "passed"}
    assert r["tolerance"]["v_upper_max"]["compared"] == "v_upper_max - v_upper_mean"


# --------------------------------------------------------------------------- planted errors
@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("fig", FIGURES)
def test_a_factor_of_2_on_any_figure_fails(build, spec, tmp_path, view, fig):
    res = _results(view)
    rec = _record(res, *PLANT_AT)
    rec["figures"][fig] *= 2
    rep = _run(build, spec, view, res, tmp_path)
    assert rep["passed"] is False
    assert _failing(rep) == {PLANT_AT}
    assert any(p.startswith(f"{fig}:") for p in _record(rep, *PLANT_AT)["problems"])


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("domain", ["upper", "lower"])
@pytest.mark.parametrize("side", ["min", "max"])
def test_a_doubled_excursion_fails(build, spec, tmp_path, view, domain, side):
    """A factor of 2 on how far the least or greatest value lies from the mean (the absolute
    level barely moves: 0.2-0.47 mV on 1.2 V). The tolerance (0.12 mV + 10 %) catches it
    wherever the excursion exceeds 0.133 mV: here, at 30 % imbalance, with some room."""
    where = ("ss_m40", "imb_m30")
    res = _results(view)
    f = _record(res, *where)["figures"]
    mean = f[f"v_{domain}_mean"]
    assert abs(f[f"v_{domain}_{side}"] - mean) > 0.15e-3
    f[f"v_{domain}_{side}"] = mean + 2 * (f[f"v_{domain}_{side}"] - mean)
    rep = _run(build, spec, view, res, tmp_path)
    assert _failing(rep) == {where}
    assert any(p.startswith(f"v_{domain}_{side}:") for p in _record(rep, *where)["problems"])
    assert rep["passed"] is False


@pytest.mark.parametrize("view,where", [("sch", PLANT_AT), ("pex", PLANT_AT), ("sch", ("ff_125", "imb_m30")),
                                        ("pex", ("tt_27", "imb_0"))])
def test_dev_mid_with_its_sign_swapped_fails(build, spec, tmp_path, view, where):
    res = _results(view)
    f = _record(res, *where)["figures"]
    f["dev_mid"] = -f["dev_mid"]
    rep = _run(build, spec, view, res, tmp_path)
    assert _failing(rep) == {where}
    assert any(p.startswith("dev_mid:") for p in _record(rep, *where)["problems"])
    assert rep["passed"] is False


@pytest.mark.parametrize("view", VIEWS)
def test_the_domains_swapped_fail(build, spec, tmp_path, view):
    """The upper domain's figures reported as the lower's and the reverse (the wrong sense of
    the imbalance): the means and dev_mid fail."""
    res = _results(view)
    f = _record(res, "ss_m40", "imb_p30")["figures"]
    g = copy.deepcopy(f)
    for k in ("min", "max", "mean"):
        f[f"v_upper_{k}"], f[f"v_lower_{k}"] = g[f"v_lower_{k}"], g[f"v_upper_{k}"]
    f["dev_mid"] = -g["dev_mid"]
    rep = _run(build, spec, view, res, tmp_path)
    probs = _record(rep, "ss_m40", "imb_p30")["problems"]
    assert _failing(rep) == {("ss_m40", "imb_p30")}
    for fig in ("dev_mid", "v_upper_mean", "v_lower_mean"):
        assert any(p.startswith(f"{fig}:") for p in probs)


@pytest.mark.parametrize("view,where", [("sch", PLANT_AT), ("pex", PLANT_AT), ("pex", ("ss_m40", "imb_0"))])
@pytest.mark.parametrize("domain", ["upper", "lower"])
def test_least_and_greatest_swapped_fail(build, spec, tmp_path, view, where, domain):
    res = _results(view)
    f = _record(res, *where)["figures"]
    f[f"v_{domain}_min"], f[f"v_{domain}_max"] = f[f"v_{domain}_max"], f[f"v_{domain}_min"]
    rep = _run(build, spec, view, res, tmp_path)
    probs = _record(rep, *where)["problems"]
    assert _failing(rep) == {where}
    assert any(p.startswith(f"v_{domain}_min:") for p in probs)
    assert any(p.startswith(f"v_{domain}_max:") for p in probs)


# --------------------------------------------------------------------------- the tolerance itself
TOL = {"abs": 1e-4, "rel": 0.1, "why": "test"}


@pytest.mark.parametrize("sign", [+1, -1])
def test_tolerance_holds_at_its_edge_and_fails_just_past_it_on_each_side(sign):
    pred = {"x": 2e-3}
    allowed = 1e-4 + 0.1 * 2e-3
    assert ind.compare("x", {"x": 2e-3 + sign * allowed * 0.999}, pred, TOL)["passed"] is True
    assert ind.compare("x", {"x": 2e-3 + sign * allowed * 1.001}, pred, TOL)["passed"] is False


@pytest.mark.parametrize("sign", [+1, -1])
def test_excursion_and_center_forms_just_past_on_each_side(sign):
    pred = {"v": 1.2005, "m": 1.2}
    allowed = 1e-4 + 0.1 * 0.5e-3
    t = dict(TOL, **{"from": "m"})
    assert ind.compare("v", {"v": 1.2005 + sign * allowed * 0.99, "m": 1.2}, pred, t)["passed"] is True
    assert ind.compare("v", {"v": 1.2005 + sign * allowed * 1.01, "m": 1.2}, pred, t)["passed"] is False
    t = dict(TOL, center=1.2)
    assert ind.compare("v", {"v": 1.2005 + sign * allowed * 0.99}, pred, t)["passed"] is True
    assert ind.compare("v", {"v": 1.2005 + sign * allowed * 1.01}, pred, t)["passed"] is False


# --------------------------------------------------------------------------- what cannot run fails
def test_missing_results_file_fails(build, spec, tmp_path):
    rep = ind.run(CELL, "sch", "ci", results=tmp_path / "none.json", spec=spec, build_root=build)
    assert rep["passed"] is False and rep["records"] == []
    assert "no bench results" in rep["problems"][0]


@pytest.mark.parametrize("text", ['{"cell": "ladder21", "view": "sch", "records": [', "", "[]",
                                  '{"cell": "ladder21", "view": "sch", "records": []}',
                                  '{"cell": "ladder21", "view": "pex", "records": [{}]}'])
def test_garbled_results_file_fails(build, spec, tmp_path, text):
    p = tmp_path / "r.json"
    p.write_text(text)
    rep = ind.run(CELL, "sch", "ci", results=p, spec=spec, build_root=build)
    assert rep["passed"] is False and rep["problems"]


@pytest.mark.parametrize("corner,case", [("nokit_27", "imb_0"), ("tt_27", "imb_p50")])
def test_a_record_the_model_cannot_predict_fails(build, spec, tmp_path, corner, case):
    res = _results("sch")
    extra = copy.deepcopy(_record(res, "tt_27", "imb_0"))
    extra["corner"], extra["case"] = corner, case
    res["records"].append(extra)
    rep = _run(build, spec, "sch", res, tmp_path)
    assert _failing(rep) == {(corner, case)}
    assert "cannot predict" in _record(rep, corner, case)["problems"][0]
    assert rep["passed"] is False


def test_a_failed_bench_run_fails(build, spec, tmp_path):
    res = _results("pex")
    _record(res, *PLANT_AT)["status"] = "failed"
    rep = _run(build, spec, "pex", res, tmp_path)
    assert _failing(rep) == {PLANT_AT} and rep["passed"] is False


def test_a_figure_without_tolerance_or_value_fails(build, spec, tmp_path):
    res = _results("sch")
    _record(res, *PLANT_AT)["figures"]["extra_figure"] = 1.0
    del _record(res, "tt_27", "imb_0")["figures"]["eff_ladder"]
    rep = _run(build, spec, "sch", res, tmp_path)
    assert _failing(rep) == {PLANT_AT, ("tt_27", "imb_0")}
    assert any("no tolerance" in p for p in _record(rep, *PLANT_AT)["problems"])
    assert any("eff_ladder" in p for p in _record(rep, "tt_27", "imb_0")["problems"])


def test_a_missing_record_fails(build, spec, tmp_path):
    res = _results("sch")
    res["records"] = [r for r in res["records"] if (r["corner"], r["case"]) != PLANT_AT]
    rep = _run(build, spec, "sch", res, tmp_path)
    assert rep["passed"] is False
    assert rep["problems"] == [f"{PLANT_AT[0]} {PLANT_AT[1]}: no bench record"]


def test_a_missing_extraction_report_fails(build, spec, tmp_path):
    b = tmp_path / "b"
    shutil.copytree(build / CELL / "pex", b / CELL / "pex")
    (b / CELL / "signoff").mkdir()
    rep = ind.run(CELL, "pex", "ci", spec=spec, build_root=b)
    assert rep["passed"] is False
    assert all(any("no extraction report" in p for p in r["problems"]) for r in rep["records"])


def test_an_extraction_report_that_disagrees_with_its_netlist_fails(build, spec, tmp_path):
    b = tmp_path / "b"
    shutil.copytree(build / CELL, b / CELL)
    f = b / CELL / "signoff" / "pex_hrhc.json"
    rep = json.loads(f.read_text())
    rep["per_net"]["BA"]["ground_fF"] *= 1.01
    rep["output"] = str(b / CELL / "pex" / f"{CELL}_pex_hrhc.spice")
    f.write_text(json.dumps(rep))
    out = ind.run(CELL, "pex", "ci", spec=spec, build_root=b)
    assert {r["corner"] for r in out["records"] if r["problems"]} == {"ss_m40", "ss_125"}


def _edit_netlist(build: Path, tmp_path: Path, rc: str, edit, mode=None) -> Path:
    """A copy of the build folder whose netlist at RC corner rc is edit(lines) (and its report's mode)."""
    b = tmp_path / "b"
    shutil.copytree(build / CELL, b / CELL)
    net = b / CELL / "pex" / f"{CELL}_pex_{rc}.spice"
    net.write_text("\n".join(edit(net.read_text().splitlines())) + "\n")
    f = b / CELL / "signoff" / f"pex_{rc}.json"
    rep = json.loads(f.read_text())
    rep["output"] = str(net)
    if mode:
        rep["mode"] = mode
    f.write_text(json.dumps(rep))
    return b


def test_group_resistance_of_a_small_network():
    """The wiring routine on a network worked by hand: a port P, 1 ohm to a node a, then 2 ohm
    to each of two terminals t1, t2 of one device (joined) and 3 ohm from t2 on to t3."""
    net = [("P", "a", 1.0), ("a", "t1", 2.0), ("a", "t2", 2.0), ("t2", "t3", 3.0)]
    assert model.group_resistance(net, {"P"}, {"t1", "t2"}) == pytest.approx(2.0, rel=1e-12)
    assert model.group_resistance(net, {"t1"}, {"t2"}) == pytest.approx(4.0, rel=1e-12)
    assert model.group_resistance(net, {"P"}, {"t1", "t3"}) == pytest.approx(1 + 1 / (1 / 2 + 1 / 5), rel=1e-12)
    for a, b in (({"P"}, {"x"}), ({"P"}, set()), ({"P"}, {"P", "t1"})):
        with pytest.raises(model.ModelError):
            model.group_resistance(net, a, b)
    with pytest.raises(model.ModelError):              # two pieces: not joined
        model.group_resistance(net + [("u", "v", 1.0)], {"P"}, {"u"})


def test_the_stored_wiring_is_what_the_slow_corners_need(build, spec, tmp_path):
    """Without the wiring (each RC corner read as C only, its resistors and devices dropped), the
    R+C view's bench figures leave their tolerances at ss_m40 and ss_125 (dev_mid at the 10 % and
    30 % cases): the wiring is needed, and the test's stored network carries it."""
    b = tmp_path / "b"
    shutil.copytree(build / CELL, b / CELL)
    for rc in ("nominal", "hrhc", "lrlc"):
        net = b / CELL / "pex" / f"{CELL}_pex_{rc}.spice"
        net.write_text("\n".join(x for x in net.read_text().splitlines() if x[:1] not in ("R", "X")) + "\n")
        f = b / CELL / "signoff" / f"pex_{rc}.json"
        rep = json.loads(f.read_text())
        rep["output"], rep["mode"] = str(net), "C"
        f.write_text(json.dumps(rep))
    out = ind.run(CELL, "pex", "ci", spec=spec, build_root=b)
    bad = {r["corner"] for r in out["records"] if any(p.startswith("dev_mid:") for p in r["problems"])}
    assert {"ss_m40", "ss_125"} <= bad
    assert out["passed"] is False


@pytest.mark.parametrize("rc,corners,edit,words", [
    ("hrhc", {"ss_m40", "ss_125"},                               # an R+C report, no resistor in the netlist
     lambda ls: [x for x in ls if not x.startswith("R")], "holds no resistor"),
    ("hrhc", {"ss_m40", "ss_125"},                               # one finger of S1A missing
     lambda ls: [x for x in ls if not x.startswith("X0 ")], "um of width"),
    ("nominal", {"tt_27"},                                       # a resistor line garbled
     lambda ls: [x.replace(" ", " 1 ", 1) if x.startswith("RS1As") else x for x in ls], "resistor line not understood"),
    ("lrlc", {"ff_m40", "ff_125"},                               # S3A's drain wiring cut
     lambda ls: [x for x in ls if not x.startswith("RS3Ad")], "wiring of S3A"),
    ("lrlc", {"ff_m40", "ff_125"},                               # one flying capacitor unit missing
     lambda ls: [x for x in ls if "TB.plate BB.plate" not in x] +
                [x for x in ls if "TB.plate BB.plate" in x][1:], "capacitor units"),
])
def test_an_extraction_whose_wiring_cannot_be_read_fails(build, spec, tmp_path, rc, corners, edit, words):
    b = _edit_netlist(build, tmp_path, rc, edit)
    out = ind.run(CELL, "pex", "ci", spec=spec, build_root=b)
    assert {r["corner"] for r in out["records"] if r["problems"]} == corners
    assert all(any(words in p for p in r["problems"]) for r in out["records"] if r["corner"] in corners)


@pytest.mark.parametrize("mode", ["C", None, "RC"])
def test_an_extraction_report_of_another_mode_fails(build, spec, tmp_path, mode):
    """A report that says C only over a netlist with resistors, or no or an unknown mode."""
    b = _edit_netlist(build, tmp_path, "nominal", lambda ls: ls, mode=mode or "absent")
    if mode is None:
        f = b / CELL / "signoff" / "pex_nominal.json"
        rep = json.loads(f.read_text())
        del rep["mode"]
        f.write_text(json.dumps(rep))
    out = ind.run(CELL, "pex", "ci", spec=spec, build_root=b)
    assert {r["corner"] for r in out["records"] if r["problems"]} == {"tt_27"}


def test_a_model_that_does_not_load_fails(build, spec):
    bad = copy.deepcopy(spec)
    bad["cells"][CELL]["independent"]["module"] = "covast.sizing.no_such_model"
    rep = ind.run(CELL, "sch", "ci", spec=bad, build_root=build)
    assert rep["passed"] is False and rep["problems"]
    del bad["cells"][CELL]["independent"]
    rep = ind.run(CELL, "sch", "ci", spec=bad, build_root=build)
    assert rep["passed"] is False and "names no independent model" in rep["problems"][0]


# --------------------------------------------------------------------------- the specification's key
SPEC_TEXT = (S.paths.SPEC_DIR / "covast.yaml").read_text(encoding="utf-8")


def _statement():
    title = S.strict_yaml(SPEC_TEXT)["source"]["title"]
    return S.find_statement(title).read_text(encoding="utf-8")


@pytest.mark.parametrize("edit", [
    lambda t: t.update(unknown=1),
    lambda t: t["dev_mid"].update(slack=1),
    lambda t: t["dev_mid"].update(abs=0.0, rel=0.0),
    lambda t: t["dev_mid"].update(rel=-0.1),
    lambda t: t["v_upper_max"].update({"from": "no_such_figure"}),
    lambda t: t["v_upper_max"].update(center=1.2),
    lambda t: t["dev_mid"].pop("why"),
], ids=["unknown_figure_key_shape", "unknown_key", "both_zero", "negative", "from_unknown", "from_and_center",
        "no_why"])
def test_spec_rejects_a_bad_tolerance(edit):
    d = S.strict_yaml(SPEC_TEXT)
    tols = d["cells"][CELL]["independent"]["tolerances"]
    edit(tols)
    with pytest.raises(S.SpecError):
        S.validate(d, _statement())


def test_spec_rejects_a_module_outside_covast():
    d = S.strict_yaml(SPEC_TEXT)
    d["cells"][CELL]["independent"]["module"] = "os.path"
    with pytest.raises(S.SpecError):
        S.validate(d, _statement())


def test_main_exits_non_zero_and_writes_a_failed_report(build, tmp_path):
    out = tmp_path / "independent.json"
    assert ind.main(["--cell", CELL, "--view", "sch", "--results", str(tmp_path / "none.json"),
                     "--out", str(out)]) == 1
    rep = json.loads(out.read_text())
    assert rep["passed"] is False and rep["problems"]


def test_an_unreadable_capacitor_line_fails(build, spec, tmp_path):
    b = tmp_path / "b"
    shutil.copytree(build / CELL, b / CELL)
    net = b / CELL / "pex" / f"{CELL}_pex_nominal.spice"
    net.write_text(net.read_text().replace("C0 ", "C0 BA BB 1.0 extra ", 1))
    f = b / CELL / "signoff" / "pex_nominal.json"
    rep = json.loads(f.read_text())
    rep["output"] = str(net)
    f.write_text(json.dumps(rep))
    out = ind.run(CELL, "pex", "ci", spec=spec, build_root=b)
    bad = {r["corner"] for r in out["records"] if r["problems"]}
    assert bad == {"tt_27"}
    assert any("not understood" in p for r in out["records"] for p in r["problems"])


# --------------------------------------------------------------------------- the characterisation's output
GOOD = "\n".join([f"MODELCHAR {k} 1.5e-3" for k in model.devchar.MODEL_KEYS] + ["MODELCHAR_DONE"])


def test_characterisation_output_parses():
    v = model.devchar.parse_model_output(GOOD)
    assert set(v) == set(model.devchar.MODEL_KEYS)


@pytest.mark.parametrize("text", [
    GOOD.replace("MODELCHAR_DONE", ""),                          # ngspice did not reach the end
    GOOD.replace("MODELCHAR i_drv 1.5e-3\n", ""),               # a value missing
    GOOD.replace("MODELCHAR i_drv 1.5e-3", "MODELCHAR i_drv failed"),   # not a number
    GOOD + "\nMODELCHAR q_d_n 2e-3",                             # a value twice
    "",
])
def test_garbled_characterisation_output_fails(text):
    with pytest.raises(RuntimeError):
        model.devchar.parse_model_output(text)
