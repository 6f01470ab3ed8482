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
from covast import spec as S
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


@pytest.fixture(scope="module")
def spec():
    return corners.load_spec()


@pytest.fixture(scope="module")
def bench(spec):
    return run.load_bench("ladder21", spec)


def test_bench_definition_is_checked(spec, tmp_path, monkeypatch):
    good = run.load_bench("ladder21", spec)
    assert good["testbench_path"].suffix == ".sch" and good["control_path"].is_file()
    assert good["ports"] == ["vtop", "vmid", "vss", "p1u", "p2u", "p1l", "p2l"]
    d = tmp_path / "benches" / "ladder21"
    d.mkdir(parents=True)
    monkeypatch.setattr(paths, "REPO", tmp_path)
    with pytest.raises(run.BenchError, match="testbench"):
        run.load_bench("ladder21", spec)
    shutil.copy(good["testbench_path"], d / good["testbench_path"].name)
    with pytest.raises(run.BenchError, match="control"):
        run.load_bench("ladder21", spec)
    with pytest.raises(run.BenchError, match="no cell"):
        run.load_bench("nokit", spec)


def test_switching_comes_from_the_file_the_specification_names(spec, tmp_path, monkeypatch):
    sizing = json.loads((paths.CELLS / "ladder21" / "sizing.json").read_text())
    assert run.switching("ladder21", spec) == (sizing["f_sw_hz"], sizing["t_dead_s"])
    cond = spec["cells"]["ladder21"]["conditions"]
    assert cond["f_switch"]["from"] == cond["dead_time"]["from"] == "cells/ladder21/sizing.json"
    # the file garbled, a key missing, a value not positive: each fails
    (tmp_path / "cells" / "ladder21").mkdir(parents=True)
    monkeypatch.setattr(paths, "REPO", tmp_path)
    f = tmp_path / "cells" / "ladder21" / "sizing.json"
    for text in ("{", json.dumps({k: v for k, v in sizing.items() if k != "t_dead_s"}),
                 json.dumps(dict(sizing, f_sw_hz=0)), json.dumps(dict(sizing, t_dead_s="2n"))):
        f.write_text(text)
        with pytest.raises(run.BenchError):
            run.switching("ladder21", spec)
    f.unlink()
    with pytest.raises(run.BenchError, match="cannot be read"):
        run.switching("ladder21", spec)


# --------------------------------------------------------------------------- ngspice output
@pytest.fixture(scope="module")
def ok_text():
    return (CASES / "ngspice_ok.out.txt").read_text()


def test_parse_clean_output(ok_text, bench):
    values, problems = run.parse_output(ok_text, run.declared_names(bench))
    assert problems == []
    for k in run.declared_names(bench) + run.WINDOW_KEYS:
        assert isinstance(values[k], float)
    # the sample output holds the load currents measured through the sense sources
    assert values["aux_i_load_up"] == pytest.approx(200e-6) and values["aux_i_load_lo"] == pytest.approx(140e-6)


@pytest.mark.parametrize("garble,expect", [
    (lambda t: re.sub(r"(?m)^v_upper_max = .*\n", "", t), "figure v_upper_max missing"),
    (lambda t: re.sub(r"(?m)^aux_p_load = .*\n", "", t), "figure aux_p_load missing"),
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
def test_parse_output_catches_garbled_output(ok_text, bench, garble, expect):
    values, problems = run.parse_output(garble(ok_text), run.declared_names(bench))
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
    assert list(rec["figures"]) == [f["name"] for f in S.load_spec()["cells"]["ladder21"]["bench"]["figures"]]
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


def test_planted_disagreements_on_real_waveforms(sch_run, bench):
    """ngspice's values with one figure garbled: the run's check must fail it."""
    _, view = sch_run
    run_dir = view / "runs" / "tt_27_imb_p30"
    info = json.loads((run_dir / "run.json").read_text())
    waves = {}
    for f in ("nodes.npz", "sources.npz"):
        with np.load(run_dir / f) as z:
            waves.update({k: z[k] for k in z.files})
    good = info["ngspice_values"]
    _, problems = run.check_run(good, waves, info["conditions"], bench)
    assert problems == []
    for key, val in (("dev_mid", 2 * good["dev_mid"]), ("dev_mid", -good["dev_mid"]),
                     ("v_upper_max", good["v_upper_min"]), ("ripple_lower_hpp", 2 * good["ripple_lower_hpp"]),
                     ("eff_ladder", 0.5 * good["eff_ladder"]), ("aux_p_load", 0.5 * good["aux_p_load"]),
                     ("aux_i_load_up", good["aux_i_load_lo"]), ("t_w2a", good["t_w1a"])):
        _, problems = run.check_run(dict(good, **{key: val}), waves, info["conditions"], bench)
        assert len(problems) >= 1 and any(p.startswith(key) or key in p for p in problems), (key, problems)
    # a window that has not settled by the bench's count of periods
    _, problems = run.check_run(good, waves, info["conditions"], dict(bench, settle=dict(bench["settle"], tol=1e-9)))
    assert any("not settled" in p for p in problems)
    # the load power is the measured one: a sense current garbled in the waveforms (the upper
    # load's current halved) changes the Python load power, and the cross-check fails it
    w2 = dict(waves, **{"i(vsense_up)": 0.5 * waves["i(vsense_up)"]})
    _, problems = run.check_run(good, w2, info["conditions"], bench)
    assert any(p.startswith("aux_p_load") for p in problems) and any(p.startswith("eff_ladder") for p in problems)


def test_sense_sources_carry_the_load_currents(sch_run):
    """The currents measured through the sense sources are the case's load currents (ideal
    current sinks), and the measured load power is the domain voltage times them."""
    _, view = sch_run
    run_dir = view / "runs" / "tt_27_imb_p30"
    info = json.loads((run_dir / "run.json").read_text())
    with np.load(run_dir / "sources.npz") as z:
        i_up, i_lo = z["i(vsense_up)"], z["i(vsense_lo)"]
    assert np.allclose(i_up, info["conditions"]["i_up"], rtol=1e-6)
    assert np.allclose(i_lo, info["conditions"]["i_lo"], rtol=1e-6)
    py = info["python_figures"]
    assert py["aux_p_load"] == pytest.approx(py["v_upper_mean"] * 200e-6 + py["v_lower_mean"] * 140e-6, rel=1e-6)


def test_same_bench_on_the_pex_role(sch_run, build, monkeypatch):
    """The extracted view's run, fed the schematic netlist: same testbench netlist, same
    figures; the decks differ only in the view's folder."""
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
    a = (sch_view / "runs" / "tt_27_imb_p30" / "deck.cir").read_text()
    b = (pex_view / "runs" / "tt_27_imb_p30" / "deck.cir").read_text()
    assert a.replace("/sch/", "/pex/") == b
    assert (sch_view / "bench" / "ladder21_tb.spice").read_text() == (pex_view / "bench" / "ladder21_tb.spice").read_text()
    # the command names no absolute path of this machine
    assert str(build) not in res["command"] and "$BUILD/ladder21/netlist/ladder21.spice" in res["command"]


# --------------------------------------------------------------------------- the xschem testbench
def _tb_lines(text):
    return [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]


def test_testbench_netlist_holds_the_bench_and_not_the_dut(sch_run):
    _, view = sch_run
    text = (view / "bench" / "ladder21_tb.spice").read_text()
    lines = _tb_lines(text)
    assert not any(ln.lower().startswith((".subckt", ".ends")) for ln in lines)
    assert not any(re.fullmatch(r"\.end\s*", ln.lower()) for ln in lines)
    (dut,) = [ln for ln in lines if ln.split()[0] == "x1"]
    assert dut.split() == ["x1", "vtop", "vmid", "vss", "p1u", "p2u", "p1l", "p2l", "ladder21"]
    assert ".include ladder21_control.spice" in lines
    assert (view / "bench" / "ladder21_control.spice").read_text() == \
        (paths.BENCHES / "ladder21" / "ladder21_control.spice").read_text()
    # xschem's own netlist, kept beside it, did expand the cell's schematic
    assert ".subckt ladder21 " in (view / "bench" / "ladder21_tb.xschem.spice").read_text()


def test_strip_subckts_refuses_broken_blocks():
    assert run.strip_subckts("a\n.subckt x 1 2\nr 1 2 1\n.ends\nb\n.end\n") == ("a\nb\n", ["x"])
    for bad in ("a\n.subckt x 1\n", ".subckt x 1\n.subckt y 2\n.ends\n.ends\n", ".ends\n"):
        with pytest.raises(run.BenchError):
            run.strip_subckts(bad)


@pytest.mark.parametrize("garble, expect", [
    (lambda s: s.replace("{name=x1}", "{name=x2}"), "DUT instance x1"),
    (lambda s: s.replace("name=Vsense_up ", "name=Vsns_up "), "vsense_up"),
    (lambda s: "", "no netlist|no DUT|parse"),
])
def test_a_garbled_testbench_fails(bench, tmp_path, garble, expect):
    sch = tmp_path / "ladder21_tb.sch"
    sch.write_text(garble(bench["testbench_path"].read_text()))
    b = dict(bench, testbench_path=sch)
    with pytest.raises(run.BenchError, match=expect):
        run.netlist_testbench("ladder21", b, tmp_path / "out")


def test_no_xschem_fails(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(run.shutil, "which", lambda exe: None)
    with pytest.raises(run.BenchError, match="xschem not found"):
        run.netlist_testbench("ladder21", bench, tmp_path / "out")


def test_old_testbench_netlist_is_deleted_first(bench, tmp_path, monkeypatch):
    """xschem that writes nothing: the old netlist must not be taken for a new one."""
    out = tmp_path / "out"
    out.mkdir()
    (out / "ladder21_tb.spice").write_text("* stale\nx1 vtop vmid vss p1u p2u p1l p2l ladder21\n")
    monkeypatch.setattr(run.shutil, "which", lambda exe: "/bin/true")
    with pytest.raises(run.BenchError, match="wrote no netlist"):
        run.netlist_testbench("ladder21", bench, out)
    assert not (out / "ladder21_tb.spice").exists()


def _params(text, values):
    """Evaluate every .param line of a deck or netlist in order (values: dict, updated)."""
    for ln in text.splitlines():
        if not ln.lower().startswith(".param"):
            continue
        for name, val in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", ln[len(".param"):]):
            values[name] = S.eval_expr(val.strip("{}"), values) if val.startswith("{") else float(val)
    return values


def _value(tok, values):
    return S.eval_expr(tok.strip("{}"), values) if tok.startswith("{") else float(tok)


@pytest.mark.parametrize("case", ["imb_0", "imb_p30", "imb_m10"])
def test_testbench_conditions_equal_the_specification(sch_run, spec, bench, tmp_path, case):
    """Read from the netlisted testbench and the deck (not the runner's Python): VTOP, the
    load currents of the case, the decoupling, the temperature of every corner, the switching
    frequency and the dead time equal the specification's and the sizing file's values."""
    _, view = sch_run
    tb = view / "bench" / "ladder21_tb.spice"
    tb_text = tb.read_text()
    cond = spec["cells"]["ladder21"]["conditions"]
    sizing = json.loads((paths.REPO / cond["f_switch"]["from"]).read_text())
    f_sw, t_dead = sizing[cond["f_switch"]["key"]], sizing[cond["dead_time"]["key"]]
    i_up, i_lo = S.imbalance_loads(spec, case)
    f_sw_r, t_dead_r = run.switching("ladder21", spec)
    p = run.plan("ladder21", "release", case, spec)
    for corner in p["corners"]:
        folder = tmp_path / corner.token
        run.write_run_folder(folder, cell="ladder21", corner=corner, case=case, model_file=Path("m.spice"),
                             dut=Path("dut.spice"), testbench=tb, bench=bench, f_sw=f_sw_r, t_dead=t_dead_r,
                             vtop_v=p["vtop_v"], i_up=p["cases"][case][0], i_lo=p["cases"][case][1],
                             c_load=p["c_load"])
        deck = (folder / "deck.cir").read_text()
        (temp,) = re.findall(r"(?m)^\.temp\s+(\S+)$", deck)
        token_temp = corner.token.split("_")[1]
        assert float(temp) == float(token_temp.replace("m", "-")), corner.token
        assert f'.include "{tb}"' in deck
    values = _params(tb_text, _params(deck, {}))
    elems = {ln.split()[0].lower(): ln.split() for ln in _tb_lines(tb_text) if not ln.startswith(".")}
    # VTOP held by the stack source
    v = elems["vtop"]
    assert v[1:3] == ["vtop", "GND"] and v[3] == "DC" and _value(v[4], values) == cond["vtop"]["value"]
    assert elems["vvss"][1:3] == ["vss", "GND"] and _value(elems["vvss"][4], values) == 0
    # each load behind its 0 V sense source, at the case's current
    assert elems["vsense_up"][1:3] == ["vtop", "nload_up"] and _value(elems["vsense_up"][4], values) == 0
    assert elems["iup"][1:3] == ["nload_up", "vmid"] and _value(elems["iup"][4], values) == pytest.approx(i_up, rel=1e-12)
    assert elems["vsense_lo"][1:3] == ["vmid", "nload_lo"] and _value(elems["vsense_lo"][4], values) == 0
    assert elems["ilo"][1:3] == ["nload_lo", "vss"] and _value(elems["ilo"][4], values) == pytest.approx(i_lo, rel=1e-12)
    # each domain's decoupling
    assert elems["cup"][1:3] == ["vtop", "vmid"] and _value(elems["cup"][3], values) == cond["load_decoupling"]["value"]
    assert elems["clo"][1:3] == ["vmid", "vss"] and _value(elems["clo"][3], values) == cond["load_decoupling"]["value"]
    # the phases: period 1/f_sw, and the 50 % points of phase 1 falling and phase 2 rising one
    # dead time apart
    def pulse(name):
        ln = " ".join(elems[name][3:])
        args = re.fullmatch(r"PULSE\((.*)\)", ln).group(1)
        return [_value(a, values) for a in re.findall(r"\{[^}]*\}|\S+", args)]
    p1, p2 = pulse("vph1"), pulse("vph2")
    assert p1[6] == pytest.approx(1 / f_sw, rel=1e-12) and p2[6] == pytest.approx(1 / f_sw, rel=1e-12)
    fall1 = p1[2] + p1[3] / 2          # phase 1 starts high: after its delay, its first edge falls
    rise2 = p2[2] + p2[3] / 2
    assert (p1[0], p1[1], p2[0], p2[1]) == (1, 0, 0, 1)
    assert rise2 - fall1 == pytest.approx(t_dead, rel=1e-9)
    # the other gap: phase 2 falls at the end of its width, phase 1 rises one period later
    fall2 = p2[2] + p2[3] + p2[5] + p2[4] / 2
    rise1 = p1[2] + p1[3] + p1[5] + p1[4] / 2
    assert rise1 - fall2 == pytest.approx(t_dead, rel=1e-9)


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
           "conditions": info["conditions"], "bench": run.load_bench("ladder21", corners.load_spec()),
           "dut": info["dut"],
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


def test_control_script_computes_every_declared_figure(bench):
    """The control file prints every figure the specification declares (each computed there by
    meas or let, apart from the Python definitions) and saves every declared current."""
    text = bench["control_path"].read_text()
    lines = [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.strip().startswith("*")]
    made = {ln.split()[2] for ln in lines if ln.startswith("meas tran ")} | \
        {ln.split()[1] for ln in lines if ln.startswith("let ")}
    printed = {w for ln in lines if ln.startswith("print ") for w in ln.split()[1:]}
    for name in run.declared_names(bench):
        assert name in made, f"{name} is not computed by the control script"
        assert name in printed, f"{name} is not printed by the control script"
    (write,) = [ln for ln in lines if ln.startswith("write ")]
    assert {f"i({s})" for s in bench["currents"]} <= set(write.split()[2:])
    # load power and load currents from the sense sources, never from the intended i_up / i_lo
    assert not re.search(r"\bi_up\b|\bi_lo\b", text)


def test_testbench_schematic_uses_the_cells_symbol(bench):
    sch = bench["testbench_path"].read_text()
    assert re.search(r"(?m)^C \{ladder21/ladder21\.sym\} .*\{name=x1\}", sch)
    assert len(re.findall(r"(?m)^N ", sch)) >= 10          # drawn with wires, not labels only
