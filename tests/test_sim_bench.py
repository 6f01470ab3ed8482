"""The bench runner: conditions from the specification, ngspice output checks, the raw
reader, and real runs on the schematic netlist in both roles (sch and pex)."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from covast import corners, paths
from covast.sim import measure as meas
from covast.sim import run

CASES = Path(__file__).parent / "cases" / "sim"

# The statement of work's bench conditions: here ONLY to check that the specification
# holds these values and the runner uses them (the runner reads the specification).
CASES_FALLBACK = {"imb_0": (200e-6, 200e-6), "imb_p10": (200e-6, 180e-6), "imb_m10": (180e-6, 200e-6),
                  "imb_p30": (200e-6, 140e-6), "imb_m30": (140e-6, 200e-6)}
CI_FALLBACK = ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"]
RECORD_KEYS = {"corner", "case", "status", "reason", "figures", "rc_corner"}
DUT_NODES = {"vtop", "vmid", "vss", "p1u", "p2u", "p1l", "p2l", "x1.ta", "x1.ba", "x1.tb", "x1.bb",
             "x1.g1u", "x1.g1ub", "x1.g2u", "x1.g2ub", "x1.g1l", "x1.g1lb", "x1.g2l", "x1.g2lb"}


# --------------------------------------------------------------------------- conditions
def test_plan_uses_the_specification_values():
    spec = corners.load_spec()
    p = run.plan("ladder21", "ci", "all", spec)
    assert [c.token for c in p["corners"]] == CI_FALLBACK
    assert list(p["cases"]) == list(CASES_FALLBACK)
    for case, (i_up, i_lo) in CASES_FALLBACK.items():
        assert p["cases"][case] == pytest.approx((i_up, i_lo), rel=1e-12), case
    assert p["vtop_v"] == 2.4
    assert list(run.plan("ladder21", "tt_27", "imb_m30", spec)["cases"]) == ["imb_m30"]
    for bad in ("imb_40", "imb_0,imb_0", ""):
        with pytest.raises(run.BenchError):
            run.plan("ladder21", "tt_27", bad, spec)
    with pytest.raises(run.BenchError):
        run.plan("nokit", "tt_27", "all", spec)


def test_bench_definition_is_checked(tmp_path, monkeypatch):
    good = run.load_bench("ladder21")
    assert good["n_win"] >= 1 and good["steps_per_period"] >= 10
    d = tmp_path / "benches" / "ladder21"
    d.mkdir(parents=True)
    for f in ("ladder21_bench.spice", "ladder21_control.spice"):
        shutil.copy(paths.BENCHES / "ladder21" / f, d / f)
    monkeypatch.setattr(paths, "BENCHES", tmp_path / "benches")
    for mutate in (lambda b: b.pop("n_win"), lambda b: b.update(n_settle=0), lambda b: b.update(t_off_periods=1.5),
                   lambda b: b.update(body="none.spice"), lambda b: b.update(nokit=1)):
        b = dict(good)
        mutate(b)
        (d / "bench.json").write_text(json.dumps(b))
        with pytest.raises(run.BenchError):
            run.load_bench("ladder21")
    (d / "bench.json").write_text("{")
    with pytest.raises(run.BenchError):
        run.load_bench("ladder21")


# --------------------------------------------------------------------------- ngspice output
@pytest.fixture(scope="module")
def ok_text():
    return (CASES / "ngspice_ok.out.txt").read_text()


def test_parse_clean_output(ok_text):
    values, problems = run.parse_output(ok_text)
    assert problems == []
    for k in meas.FIGURES + run.AUX_KEYS + run.WINDOW_KEYS:
        assert isinstance(values[k], float)


@pytest.mark.parametrize("garble,expect", [
    (lambda t: re.sub(r"(?m)^v_upper_max = .*\n", "", t), "figure v_upper_max missing"),
    (lambda t: re.sub(r"(?m)^eff_ladder = \S+", "eff_ladder = nan", t), "eff_ladder is nan"),
    (lambda t: re.sub(r"(?m)^dev_mid = \S+", "dev_mid = 8.9e-03x", t), "not a number"),
    (lambda t: t.replace("COVAST_FIGURES_END", "COVAST_FIGURES_END\nv_upper_min = 1.0\nstray text"), None),
    (lambda t: t.replace("COVAST_FIGURES_BEGIN\n", "COVAST_FIGURES_BEGIN\nsomething odd\n"), "unparsed line"),
    (lambda t: t.replace("COVAST_END\n", ""), "end sentinel missing"),
    (lambda t: t.replace("ngbehavior=hsa", "ngbehavior="), "settings line"),
    (lambda t: t.replace("num_threads=1", "num_threads=2"), "settings line"),
    (lambda t: t.replace("Initial Transient Solution", "doAnalyses: TRAN:  Timestep too small; time = 1e-9"),
     "Timestep too small"),
    (lambda t: t + "\nError: measure  v_upper_min  :  out of interval\n", "Error"),
    (lambda t: t + "\nWarning: source stepping failed\n", "failed"),
    (lambda t: re.sub(r"(?s)COVAST_FIGURES_BEGIN.*COVAST_FIGURES_END\n", "", t), "figure block missing"),
])
def test_parse_output_catches_garbled_output(ok_text, garble, expect):
    values, problems = run.parse_output(garble(ok_text))
    if expect is None:       # lines after the block are ignored, but an error-like line would not be
        assert problems == []
        return
    assert any(expect in p for p in problems), problems


# --------------------------------------------------------------------------- raw reader
def _ngspice():
    exe = shutil.which("ngspice")
    assert exe, "ngspice not found: this check cannot run, so it fails"
    return exe


def test_read_raw_round_trip(tmp_path):
    shutil.copy(CASES / "rc_raw.cir", tmp_path / "rc_raw.cir")
    (tmp_path / ".spiceinit").write_text(run.SPICEINIT)
    r = subprocess.run([_ngspice(), "-b", "rc_raw.cir"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120, stdin=subprocess.DEVNULL)
    assert r.returncode == 0 and "COVAST_END" in r.stdout
    w = run.read_raw(tmp_path / "rc.raw")
    t = w["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(40e-9) and np.all(np.diff(t) > 0)
    assert {"v(in)", "v(out)", "i(v1)"} <= set(w)
    # the RC output lags the input and stays between its rails
    assert w["v(out)"].max() < w["v(in)"].max() and w["v(out)"].min() >= -1e-9
    # a truncated file is refused
    data = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-16])
    with pytest.raises(run.BenchError):
        run.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: nothing\n")
    with pytest.raises(run.BenchError):
        run.read_raw(tmp_path / "text.raw")


# --------------------------------------------------------------------------- real runs
@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def sch_run(build):
    """One real run on the schematic netlist: tt_27, imb_p30."""
    mp = pytest.MonkeyPatch()
    mp.setenv("COVAST_BUILD", str(build))
    try:
        rc = run.main(["--cell", "ladder21", "--view", "sch", "--corners", "tt_27", "--cases", "imb_p30",
                       "--jobs", "1"])
    finally:
        mp.undo()
    return rc, build / "ladder21" / "sch"


def test_sch_run_is_ok_and_records_have_the_exact_shape(sch_run):
    rc, view = sch_run
    res = json.loads((view / "results.json").read_text())
    assert rc == 0, res
    assert set(res) == {"cell", "view", "command", "commit", "records"}
    assert res["cell"] == "ladder21" and res["view"] == "sch"
    assert res["command"].startswith("python -m covast.sim.run --cell ladder21 --view sch")
    assert res["commit"] == "uncommitted" or re.fullmatch(r"[0-9a-f]{40}", res["commit"])
    (rec,) = res["records"]
    assert set(rec) == RECORD_KEYS
    assert (rec["corner"], rec["case"], rec["status"], rec["reason"]) == ("tt_27", "imb_p30", "ok", "")
    assert set(rec["figures"]) == set(meas.FIGURES)
    f = rec["figures"]
    # physical sense: the heavier upper load pulls the upper domain down
    assert f["v_upper_mean"] < 1.2 < f["v_lower_mean"] and f["dev_mid"] > 0
    assert f["v_upper_min"] < f["v_upper_mean"] < f["v_upper_max"]
    assert 0 < f["ripple_upper_hpp"] < 0.1 and 0.5 < f["eff_ladder"] < 1


def test_nodes_file(sch_run):
    _, view = sch_run
    run_dir = view / "runs" / "tt_27_imb_p30"
    with np.load(run_dir / "nodes.npz") as z:
        keys = set(z.files)
        t = z["time"]
        vmid = z["vmid"]
    assert "time" in keys and DUT_NODES <= keys
    assert all(k == k.lower() and "#" not in k for k in keys)
    assert not keys & {"ph1", "ph2"}                     # bench-only nodes are left out
    info = json.loads((run_dir / "run.json").read_text())
    assert t[0] == 0 and t[-1] == pytest.approx(info["conditions"]["t_stop"], rel=1e-12)
    assert vmid[0] == pytest.approx(1.2, abs=1e-6)       # started at half the stack
    assert not (run_dir / "tran.raw").exists()           # removed after a good run


def test_planted_disagreements_on_real_waveforms(sch_run):
    """ngspice's values with one figure garbled: the run's check must fail it."""
    _, view = sch_run
    run_dir = view / "runs" / "tt_27_imb_p30"
    info = json.loads((run_dir / "run.json").read_text())
    waves = {}
    for f in ("nodes.npz", "sources.npz"):
        with np.load(run_dir / f) as z:
            waves.update({k: z[k] for k in z.files})
    bench = run.load_bench("ladder21")
    good = info["ngspice_values"]
    _, problems = run.check_run(good, waves, info["conditions"], bench)
    assert problems == []
    for key, val in (("dev_mid", 2 * good["dev_mid"]), ("dev_mid", -good["dev_mid"]),
                     ("v_upper_max", good["v_upper_min"]), ("ripple_lower_hpp", 2 * good["ripple_lower_hpp"]),
                     ("eff_ladder", 0.5 * good["eff_ladder"]), ("t_w2a", good["t_w1a"])):
        _, problems = run.check_run(dict(good, **{key: val}), waves, info["conditions"], bench)
        assert len(problems) >= 1 and any(p.startswith(key) or key in p for p in problems), (key, problems)
    # a window that has not settled by the bench's count of periods
    _, problems = run.check_run(good, waves, info["conditions"], dict(bench, settle_tol_v=1e-9))
    assert any("not settled" in p for p in problems)


def test_same_bench_on_the_pex_role(sch_run, build, monkeypatch):
    """The extracted view's run, fed the schematic netlist: same bench files, same figures."""
    _, sch_view = sch_run
    monkeypatch.setenv("COVAST_BUILD", str(build))
    dut = sch_view.parent / "netlist" / "ladder21.spice"
    rc = run.main(["--cell", "ladder21", "--view", "pex", "--corners", "tt_27", "--cases", "imb_p30",
                   "--netlist", str(dut)])
    pex_view = build / "ladder21" / "pex"
    res = json.loads((pex_view / "results.json").read_text())
    assert rc == 0, res
    sch = json.loads((sch_view / "results.json").read_text())
    assert res["records"][0]["figures"] == sch["records"][0]["figures"]
    # the decks differ only in the model folder of the view
    a = (sch_view / "runs" / "tt_27_imb_p30" / "deck.cir").read_text()
    b = (pex_view / "runs" / "tt_27_imb_p30" / "deck.cir").read_text()
    assert a.replace("/sch/models/", "/pex/models/") == b


def test_pex_view_needs_its_netlist_with_the_port_order(build, tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path / "b"))
    assert run.main(["--cell", "ladder21", "--view", "pex", "--corners", "tt_27"]) == 1
    assert not (tmp_path / "b" / "ladder21" / "pex" / "results.json").exists()
    sch_net = (build / "ladder21" / "netlist" / "ladder21.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(sch_net.replace(".subckt ladder21 VTOP VMID VSS P1U P2U P1L P2L",
                                       ".subckt ladder21 VTOP VSS VMID P1U P2U P1L P2L"))
    assert run.main(["--cell", "ladder21", "--view", "pex", "--corners", "tt_27", "--netlist", str(swapped)]) == 1


def test_a_dut_that_ngspice_refuses_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path))
    rc = run.main(["--cell", "ladder21", "--view", "pex", "--corners", "tt_27", "--cases", "imb_0",
                   "--netlist", str(CASES / "dut_unknown_model.spice")])
    assert rc == 1
    res = json.loads((tmp_path / "ladder21" / "pex" / "results.json").read_text())
    (rec,) = res["records"]
    assert rec["status"] == "failed" and "exit status" in rec["reason"] and "unknown subckt" in rec["reason"]


def test_a_hung_run_is_killed_and_failed(sch_run, tmp_path):
    _, view = sch_run
    folder = tmp_path / "run"
    shutil.copytree(view / "runs" / "tt_27_imb_p30", folder)
    info = json.loads((folder / "run.json").read_text())
    job = {"folder": folder, "corner": corners.parse("tt_27"), "case": "imb_p30",
           "conditions": info["conditions"], "bench": run.load_bench("ladder21"), "dut": info["dut"],
           "dut_sha256": info["dut_sha256"], "timeout_s": 0.3}
    rec = run.run_one(job)
    assert rec["status"] == "failed" and "killed" in rec["reason"]


def test_one_corner_fails_while_the_other_passes(build, tmp_path, monkeypatch):
    """The ss model file garbled, tt good: exactly one failed record and a non-zero exit."""
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path))
    real = corners.model_include

    def garbled(process, build_dir, spec=None):
        p = real(process, build_dir, spec)
        if process == "ss":
            p.write_text(p.read_text().replace("models_fet.spice", "models_fet_nokit.spice"))
        return p
    monkeypatch.setattr(run.corners_mod, "model_include", garbled)
    dut = build / "ladder21" / "netlist" / "ladder21.spice"
    rc = run.main(["--cell", "ladder21", "--view", "pex", "--corners", "tt_27,ss_m40", "--cases", "imb_0",
                   "--netlist", str(dut), "--jobs", "2"])
    assert rc == 1
    res = json.loads((tmp_path / "ladder21" / "pex" / "results.json").read_text())
    status = {(r["corner"], r["case"]): r["status"] for r in res["records"]}
    assert status == {("tt_27", "imb_0"): "ok", ("ss_m40", "imb_0"): "failed"}


def test_old_output_is_deleted_first(tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path))
    view = tmp_path / "ladder21" / "pex"
    (view / "runs" / "old_run").mkdir(parents=True)
    (view / "results.json").write_text('{"stale": true}')
    assert run.main(["--cell", "ladder21", "--view", "pex", "--corners", "tt_27",
                     "--netlist", str(tmp_path / "none.spice")]) == 1
    assert not (view / "results.json").exists() and not (view / "runs").exists()


def test_cli_rejects_bad_arguments(tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path))
    assert run.main(["--cell", "nokit", "--view", "sch", "--corners", "tt_27"]) == 2
    assert run.main(["--cell", "ladder21", "--view", "sch", "--corners", "tt_27", "--jobs", "0"]) == 2
    assert run.main(["--cell", "ladder21", "--view", "sch", "--corners", "nokit_27"]) == 1
