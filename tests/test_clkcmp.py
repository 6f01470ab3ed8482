"""The clocked comparator (`clkcmp`): sizing check, schematic netlist against the sizing, the bench's
parsers and bisection on synthetic inputs (garbled ones must fail), the independent model against
its closed forms, and the layout gates on the unpatched design."""
from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from covast import paths
from covast import spec as spec_mod
from covast.benches import clkcmp as bench
from covast.sim import netlist as nl
from covast.sizing import clkcmp as sizing
from covast.sizing import clkcmp_model as model

CELL_SPEC = paths.REPO / "spec" / "cells" / "clkcmp.yaml"


def cell_spec() -> dict:
    return spec_mod.strict_yaml(CELL_SPEC.read_text(), str(CELL_SPEC))["clkcmp"]


def spec_ports() -> tuple:
    return tuple(p["name"] for p in cell_spec()["ports"])


# --------------------------------------------------------------------------- sizing
def test_sizing_check_passes_from_the_cache():
    assert sizing.main(["--check"]) == 0


def test_sizing_check_fails_without_a_cached_measurement(tmp_path, monkeypatch):
    doc = json.loads(sizing.MEAS_FILE.read_text())
    key = next(k for k, v in doc["runs"].items() if v["name"] == "decision_worst")
    del doc["runs"][key]
    f = tmp_path / "m.json"
    f.write_text(json.dumps(doc))
    monkeypatch.setattr(sizing, "MEAS_FILE", f)
    m = sizing.Meter(cache_file=f, simulate=False)
    with pytest.raises(sizing.MeasureError, match="not in"):
        sizing.size(m, sizing.sizing_inputs())


def test_sizing_check_fails_on_a_changed_committed_file(tmp_path):
    out = tmp_path / "cell"
    shutil.copytree(paths.CELLS / "clkcmp", out)
    assert sizing.main(["--check", "--out", str(out)]) == 0
    p = out / "clkcmp_sizes.spice"
    p.write_text(p.read_text().replace("PAIR_W=40", "PAIR_W=39"))
    assert sizing.main(["--check", "--out", str(out)]) == 1


@pytest.mark.parametrize("garble", ["missing", "notjson", "othercell", "badnf", "extra"])
def test_sizing_file_reader_rejects_garbled_files(tmp_path, garble):
    d = json.loads((paths.CELLS / "clkcmp" / "sizing.json").read_text())
    f = tmp_path / "sizing.json"
    if garble == "notjson":
        f.write_text("{not json")
    elif garble != "missing":
        if garble == "othercell":
            d["cell"] = "ladder21"
        elif garble == "badnf":
            d["devices"]["PAIR"]["nf"] = 2.5
        elif garble == "extra":
            d["devices"]["EXTRA"] = dict(d["devices"]["TAIL"])
        f.write_text(json.dumps(d))
    with pytest.raises(sizing.SizingError):
        sizing.load_sizing(f)


def test_pelgrom_fit_and_offset_sigma_closed_forms():
    # sigma = A / sqrt(WL) exactly -> the fit returns A
    pts = [(a, 5e-3 / math.sqrt(a)) for a in (8.0, 16.0, 64.0)]
    assert sizing.pelgrom_fit(pts) == pytest.approx(5e-3, rel=1e-12)
    s = sizing.offset_sigma(5e-3, 25.0, 7e-3, 0.1, 8e-3, 0.01)
    assert s["pair"] == pytest.approx(1e-3)
    assert s["total"] == pytest.approx(math.sqrt(1e-6 + 0.49e-6 + 0.0064e-6))
    with pytest.raises(sizing.SizingError):
        sizing.pelgrom_fit([(8.0, 1e-3)])


def test_sizing_meets_its_targets():
    sz = sizing.load_sizing()
    b = sizing.sizing_inputs()
    pr = json.loads((paths.CELLS / "clkcmp" / "sizing.json").read_text())["predicted"]
    assert 3 * pr["offset_sigma_v"] <= b["offset_3sig"] / (1 + sizing.MARGIN_OFFSET)
    assert 0 < pr["decision_time_worst_s"] <= b["decision_time"] / (1 + sizing.MARGIN_TIME)
    assert sz["devices"]["PAIR"]["nf"] == 8


# --------------------------------------------------------------------------- schematic netlist
@pytest.fixture(scope="module")
def sch_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("nl") / "clkcmp.spice"
    path, counts = nl.netlist_schematic("clkcmp", out=out)
    return path.read_text(), counts


def test_netlist_devices_equal_the_sizing(sch_netlist, monkeypatch):
    text, counts = sch_netlist
    assert counts["mos"] == 20
    monkeypatch.setattr(nl, "spec_ports", lambda cell: spec_ports())
    got = nl.check_devices(text, sizing.load_sizing(), "clkcmp")
    assert got["mos"] == sizing.expected_counts(sizing.load_sizing())["mos"]


@pytest.mark.parametrize("edit", [("PAIR_W=40", "PAIR_W=39.5"),
                                  ("XLNN RSTB SETB XN VSS", "XLNN RSTB SETB XP VSS"),
                                  ("XSRP SETB OUTN OUTP VDD VSS", "XSRP OUTN SETB OUTP VDD VSS")])
def test_netlist_check_fails_on_an_edited_netlist(sch_netlist, monkeypatch, edit):
    text, _ = sch_netlist
    assert edit[0] in text
    monkeypatch.setattr(nl, "spec_ports", lambda cell: spec_ports())
    with pytest.raises(nl.NetlistError):
        nl.check_devices(text.replace(edit[0], edit[1]), sizing.load_sizing(), "clkcmp")


def test_netlist_port_order_is_the_specifications(sch_netlist, monkeypatch):
    text, _ = sch_netlist
    monkeypatch.setattr(nl, "spec_ports", lambda cell: spec_ports())
    nl.check_ports(text, "clkcmp")
    swapped = text.replace(".subckt clkcmp INP INN", ".subckt clkcmp INN INP")
    with pytest.raises(nl.NetlistError):
        nl.check_ports(swapped, "clkcmp")


# --------------------------------------------------------------------------- bench: parsers
GOOD = """COVAST_SETTINGS num_threads=1 ngbehavior=hsa
some ngspice chatter
COVAST_FIGURES_BEGIN
e_two = 7.9e-13
energy_per_decision = 3.95e-13
COVAST_FIGURES_END
COVAST_END
"""


def test_parse_output_reads_good_output():
    v, probs = bench.parse_output(GOOD, ["e_two", "energy_per_decision"])
    assert probs == []
    assert v["energy_per_decision"] == pytest.approx(3.95e-13)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("COVAST_END\n", ""),                                     # cut short
    lambda t: t.replace("energy_per_decision = 3.95e-13", "energy_per_decision = nan"),
    lambda t: t.replace("energy_per_decision = 3.95e-13", "energy_per_decision = 3.9x5"),
    lambda t: t.replace("e_two = 7.9e-13\n", ""),                                # missing
    lambda t: t.replace("e_two = 7.9e-13\n", "e_two = 7.9e-13\ne_two = 7.9e-13\n"),   # twice
    lambda t: t.replace("some ngspice chatter", "Error: no such vector x"),      # error line
    lambda t: t.replace("num_threads=1", "num_threads=2"),                       # settings
    lambda t: t.replace("e_two = 7.9e-13", "garbled line here"),                 # unparsed
    lambda t: t.replace("COVAST_FIGURES_BEGIN\n", ""),
    lambda t: "",
])
def test_parse_output_fails_garbled_output(garble):
    _, probs = bench.parse_output(garble(GOOD), ["e_two", "energy_per_decision"])
    assert probs


def test_conditions_read_and_reject(tmp_path):
    sec = cell_spec()
    c = bench.conditions(sec)
    assert c["overdrives"] == [1e-3, 10e-3, 100e-3]
    bad = json.loads(json.dumps(sec))
    del bad["conditions"]["vcm"]
    with pytest.raises(bench.BenchError):
        bench.conditions(bad)
    bad = json.loads(json.dumps(sec))
    bad["conditions"]["t_step"]["value"] = -1
    with pytest.raises(bench.BenchError):
        bench.conditions(bad)


def test_od_tag():
    assert bench.od_tag(1e-3) == "1mv" and bench.od_tag(0.1) == "100mv"
    with pytest.raises(bench.BenchError):
        bench.od_tag(1.5e-3)


# --------------------------------------------------------------------------- bench: bisection
@pytest.mark.parametrize("true_offset", [1.234e-3, -2.71e-3, 0.0])
def test_bisection_converges_both_directions(true_offset):
    lo, hi = bench.bisect_reference(lambda vd: vd > true_offset, -0.02, 0.02, 12)
    assert hi - lo == pytest.approx(0.04 / 2 ** 12)
    assert lo <= true_offset <= hi


def _mc_values(offsets_a, offsets_b, rng=0.02, steps=12, vdd=1.2, break_=None):
    v = {}
    for k, (oa, ob) in enumerate(zip(offsets_a, offsets_b), start=1):
        v[f"rp_{k}"] = vdd
        v[f"rn_{k}"] = 0.0
        for ps, off in (("a", oa), ("b", ob)):
            lo, hi = bench.bisect_reference(lambda vd, o=off: vd > o, -rng, rng, steps)
            v[f"lo_{ps}_{k}"], v[f"hi_{ps}_{k}"] = lo, hi
            v[f"clo_{ps}_{k}"], v[f"chi_{ps}_{k}"] = 0.0, vdd
    if break_:
        break_(v)
    return v


def test_offset_from_values_and_statistics():
    a, b = [1e-3, -2e-3, 0.5e-3], [1.1e-3, -1.9e-3, 0.6e-3]
    offs, hys, probs = bench.offset_from_values(_mc_values(a, b), 3, 0.02, 12, 1.2)
    assert probs == []
    for o, x, y in zip(offs, a, b):
        assert o == pytest.approx((x + y) / 2, abs=1e-5)
    assert hys[0] == pytest.approx(-0.05e-3, abs=1e-5)
    st = bench.offset_stats(offs, hys)
    assert st["n_draws"] == 3
    assert st["offset_3sig"] == pytest.approx(abs(np.mean(offs)) + 3 * np.std(offs, ddof=1))


def test_offset_statistics_use_abs_mean_in_both_orders():
    x = [-3e-3, -1e-3, -2e-3]
    s1, s2 = bench.offset_stats(x, [0, 0, 0]), bench.offset_stats(x[::-1], [0, 0, 0])
    assert s1 == s2
    assert s1["offset_mean"] < 0 and s1["offset_3sig"] == pytest.approx(2e-3 + 3 * 1e-3)


@pytest.mark.parametrize("break_", [
    lambda v: v.update(rp_2=0.0),                       # +range decided 0: offset outside
    lambda v: v.update(rn_1=1.2),                       # -range decided 1
    lambda v: v.update(lo_a_1=v["lo_a_1"] - 1e-4),      # final interval of the wrong width
    lambda v: v.update(chi_b_3=0.0),                    # repeat check: the draw changed
    lambda v: v.update(lo_a_2=-0.02, hi_a_2=-0.02 + 0.04 / 2 ** 12),   # ended at the edge
])
def test_offset_from_values_fails_broken_runs(break_):
    _, _, probs = bench.offset_from_values(_mc_values([1e-3] * 3, [1e-3] * 3, break_=break_), 3, 0.02, 12, 1.2)
    assert probs


# --------------------------------------------------------------------------- bench: measures
def test_crossing_and_decision_times():
    t = np.linspace(0, 200e-9, 20001)
    per, vdd = 50e-9, 1.1
    clk = np.where((t % per) > 20e-9, vdd, 0.0)
    outp = np.where(t > per + 20e-9 + 3e-9, vdd, 0.0) * (t < 2 * per + 20e-9 + 2e-9)
    outp = outp.astype(float)
    outn = vdd - outp
    outn[t < per + 20e-9 + 3e-9] = vdd
    outn[(t > per + 20e-9 + 3e-9) & (t < 2 * per + 20e-9 + 5e-9)] = 0.0
    w = {"time": t, "clk": clk, "outp": outp, "outn": outn}
    p, n = bench.decision_times(w, vdd, per)
    assert p == pytest.approx(3e-9, abs=2e-11) and n == pytest.approx(5e-9, abs=2e-11)
    assert bench.larger(p, n) == bench.larger(n, p) == n
    with pytest.raises(bench.RunError):
        bench.crossing(t, np.zeros_like(t), 0.5, True, 0.0)


def test_function_figures_least_margin_in_both_orders():
    samples = [(0, 1, 1.1), (0, 0, 1.1)]
    v = {"op_0": 1.05, "on_0": 0.02, "vd_0": 1.1, "op_1": 0.10, "on_1": 1.1, "vd_1": 1.1}
    f = bench.function_figures(v, samples)
    assert f["function_level"] == pytest.approx(1 - 0.10 / 1.1) and f["function_errors"] == 0
    v2 = {"op_0": 0.10, "on_0": 1.1, "vd_0": 1.1, "op_1": 1.05, "on_1": 0.02, "vd_1": 1.1}
    f2 = bench.function_figures(v2, samples[::-1])
    assert f2 == f
    v["op_1"] = 0.9
    assert bench.function_figures(v, samples)["function_errors"] == 1


def test_function_samples_avoid_the_vdd_step():
    c = bench.conditions(cell_spec())
    s = bench.function_samples(c)
    t0, dt = bench.vdd_step(c)
    assert all(not (t0 <= t <= t0 + dt) for t, _, _ in s)
    assert {v for _, _, v in s} == {1.1, 1.3}
    assert {w for _, w, _ in s} == {0, 1}


def test_replicate_renames_copy_nodes_and_parameters():
    text = ("x1 inp inn clk outp outn vdd vss clkcmp\n"
            "Vsp sp GND PULSE({vcm - vd/2} {vcm + vd/2} 1 2 3 4 5)\n"
            "Rsp sp inp {r_src} m=1\n"
            "Vdd vdd GND DC {vdd_a}\n")
    out = bench.replicate(text, 3)
    assert "x3 inp_3 inn_3 clk outp_3 outn_3 vdd vss clkcmp" in out
    assert "Vsp_2 sp_2 GND PULSE({vcm - vd_2/2} {vcm + vd_2/2} 1 2 3 4 5)" in out
    assert "Rsp_3 sp_3 inp_3 {r_src} m=1" in out
    assert out.count("Vdd ") == 1 and "{vdd_a}" in out


def test_testbench_check_rejects_wrong_port_order():
    bench.check_testbench("x1 inp inn clk outp outn vdd vss clkcmp\n")
    with pytest.raises(bench.BenchError):
        bench.check_testbench("x1 inn inp clk outp outn vdd vss clkcmp\n")
    with pytest.raises(bench.BenchError):
        bench.check_testbench("x2 inp inn clk outp outn vdd vss clkcmp\n")


# --------------------------------------------------------------------------- model: closed forms
V = {"qx": -48e-15, "qo": -24e-15, "ql": -30e-15, "qr": -240e-15, "qt": -75e-15, "i1": 40e-6, "gm1": 0.7e-3,
     "vtn": 0.8, "gmrn": 0.45e-3, "gmrp": 0.05e-3, "gdiff": 0.3e-3, "vt0": 0.6, "vti": 0.1, "vm": 0.7, "tsr": 1.5e-9,
     "vkg": 0.45, "vkg2": 1.45}


def test_model_decision_time_closed_form():
    vdd = 1.2
    r = model.decision_time(V, vdd, 1e-3)
    c_x, c_o = 40e-15, 20e-15
    q = 75e-15 * (0.6 - 0.1) / 0.6 + 2 * 48e-15 + 2 * 24e-15 * (1.2 - 0.7) / 1.2
    assert r["t_dis"] == pytest.approx(q / (2 * 40e-6))
    t_a = c_x * 0.8 / 40e-6
    a_int = 0.7e-3 * t_a / c_x
    tau = (c_o + c_x) / 0.3e-3          # the stack's differential transconductance, not gm_n + gm_p
    assert r["a_int"] == pytest.approx(a_int)
    assert r["tau"] == pytest.approx(tau)
    assert r["t_reg"] == pytest.approx(tau * math.log(0.6 / (a_int * 1e-3)))
    assert r["total"] == pytest.approx(r["t_dis"] + r["t_reg"] + 1.5e-9)
    # the capacitance between the two sides counts twice in the regeneration, not in the discharge
    rc = model.decision_time(V, vdd, 1e-3, c_couple=5e-15)
    assert rc["tau"] == pytest.approx((c_o + c_x + 10e-15) / 0.3e-3)
    assert rc["t_dis"] == pytest.approx(r["t_dis"])
    # a larger overdrive never takes longer; past the gain needed the log term is zero
    assert model.decision_time(V, vdd, 0.1)["total"] <= r["total"]
    assert model.decision_time(V, vdd, 1.0)["t_reg"] == 0.0
    with pytest.raises(model.ModelError):
        model.decision_time(dict(V, i1=0.0), vdd, 1e-3)


def test_model_energy_and_kickback_closed_forms():
    assert model.energy(V, 1.2) == pytest.approx(1.2 * (240e-15 + 24e-15 + 30e-15))
    # the larger of the two edges' kicks, whichever edge it is
    assert model.kickback(V, 0.8) == pytest.approx(0.65)
    w = dict(V, vkg=0.05, vkg2=1.0)
    assert model.kickback(w, 0.8) == pytest.approx(0.75)


def test_model_offset_from_the_sizing(tmp_path, monkeypatch):
    sz = json.loads((paths.CELLS / "clkcmp" / "sizing.json").read_text())
    s = model.offset_sigma(sz["devices"], sz["pelgrom"])
    assert s == pytest.approx(sz["predicted"]["offset_sigma_v"], rel=1e-9)
    spec = spec_mod.load_spec()
    # the model's hysteresis analysis runs on the view's netlist: make the schematic's in a
    # build folder of this test's own (a missing netlist is an error of the model, tested below)
    import os
    import subprocess
    import sys
    env = dict(os.environ, COVAST_BUILD=str(tmp_path))
    subprocess.run([sys.executable, "-m", "covast.sim.netlist", "--cell", "clkcmp"], cwd=paths.REPO,
                   env=env, check=True, capture_output=True, timeout=300)
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path))
    ctx = model.prepare(spec, "sch", tmp_path)
    p = model.predict(ctx, "mc_tt_27", "offset_mc")
    assert p["offset_3sig"] == pytest.approx(3 * s) and p["offset_mean"] == 0.0
    assert p["offset_hyst"] == ctx["hyst"]["hyst"] and ctx["hyst"]["resolution"] > 0
    with pytest.raises(model.ModelError):
        model.predict(ctx, "tt_27", "no_such_case")


def test_model_output_parser_rejects_garbled():
    good = "MODEL_BEGIN\na = 1.0\nb = 2.0\nMODEL_END\n"
    assert model.parse_model_output(good, ["a", "b"]) == {"a": 1.0, "b": 2.0}
    for bad in (good.replace("MODEL_END\n", ""), good.replace("b = 2.0\n", ""),
                good.replace("b = 2.0", "b = 2.0\nb = 3.0"), good.replace("2.0", "nan")):
        with pytest.raises(model.ModelError):
            model.parse_model_output(bad, ["a", "b"])


def test_independent_tolerances_cover_every_figure():
    sec = cell_spec()
    figs = {f["name"] for f in sec["bench"]["figures"]}
    tol = sec["independent"]["tolerances"]
    assert set(tol) == figs
    for k, t in tol.items():
        assert t["why"] and t["abs"] >= 0 and 0 <= t["rel"] < 0.5, k


# --------------------------------------------------------------------------- layout gates
def test_layout_gates_pass(tmp_path, monkeypatch):
    """The unpatched layout: DRC (three sections), LVS (netgen, port order, counts) and ring pass."""
    from covast.layout import clkcmp as lay
    from covast.signoff import drc, lvs, ring
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path))
    assert lay.main(["--out", str(tmp_path / "clkcmp" / "layout")]) == 0
    nl.netlist_schematic("clkcmp", out=tmp_path / "clkcmp" / "netlist" / "clkcmp.spice")
    gds = tmp_path / "clkcmp" / "layout" / "clkcmp.gds"
    d = drc.run("clkcmp", gds, tmp_path / "signoff")
    assert d["passed"], d["reason"]
    r = lvs.lvs("clkcmp", gds=gds, netlist=tmp_path / "clkcmp" / "netlist" / "clkcmp.spice", ports=list(spec_ports()))
    assert r["passed"], r["reason"]
    g = ring.check(gds, "clkcmp")
    assert g["passed"], g["reason"]


# --------------------------------------------------------------------------- model: extracted netlist
PEX_TEXT = """.subckt clkcmp INP INN CLK OUTP OUTN VDD VSS
X1 OUTP.t1 OUTN.t2 a_1_0.t0 VSS.t1 sky130_fd_pr__nfet_01v8 w=6 l=0.15
X2 a_1_0.t1 SETB.t1 VSS.t2 VSS.t3 sky130_fd_pr__nfet_01v8 w=6 l=0.15
X3 VSS.t4 RSTB.t1 a_2_0.t1 VSS.t5 sky130_fd_pr__nfet_01v8 w=6 l=0.15
X4 SETB.t2 RSTB.t2 XP.t1 VSS.t6 sky130_fd_pr__nfet_01v8 w=3 l=0.15
C1 XP.t1 XN 2f
C2 XP VSS 10f
C3 a_1_0.t1 VSS 3f
C4 a_2_0 OUTN 4f
C5 XN.n2 XP.t3 1.5f
.ends
"""


def test_model_net_capacitance_and_coupling():
    tot = model.net_capacitance(PEX_TEXT)
    assert tot["XP"] == pytest.approx(13.5e-15) and tot["XN"] == pytest.approx(3.5e-15)
    assert model.net_capacitance(PEX_TEXT, between=("XP", "XN")) == pytest.approx(3.5e-15)
    assert model.net_capacitance(PEX_TEXT, between=("XN", "XP")) == pytest.approx(3.5e-15)
    with pytest.raises(model.ModelError):
        model.net_capacitance(PEX_TEXT.replace("10f", "ten"))


def test_model_nand_stack_nets():
    assert model.nand_stack_nets(PEX_TEXT) == ["A_1_0", "A_2_0"]
    # a NAND's lower nFET missing, or two candidates for one gate: not found
    with pytest.raises(model.ModelError):
        model.nand_stack_nets(PEX_TEXT.replace("X3 VSS.t4 RSTB.t1", "X3 VDD.t4 RSTB.t1"))
    with pytest.raises(model.ModelError):
        model.nand_stack_nets(PEX_TEXT + "X9 VSS SETB a_9_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


# --------------------------------------------------------------------------- bench: Monte Carlo seeds, overdrive order
def test_offset_deck_seeds_each_draw_before_its_circuit():
    cond = bench.conditions(cell_spec())
    deck, circuit, prints, _ = bench.deck_offset(cond, Path("/m.spice"), Path("/d.spice"),
                                                 "x1 inp inn clk outp outn vdd vss clkcmp\n", [1200, 1201, 1202])
    lines = [ln.strip() for ln in deck.splitlines()]
    seeds = [i for i, ln in enumerate(lines) if ln.startswith("setseed")]
    sources = [i for i, ln in enumerate(lines) if ln == "source circuit.cir"]
    trans = [i for i, ln in enumerate(lines) if ln.startswith("tran ")]
    removes = [i for i, ln in enumerate(lines) if ln == "remcirc"]
    assert [lines[i] for i in seeds] == ["setseed 1200", "setseed 1201", "setseed 1202"]
    assert len(sources) == 3 and len(removes) == 2
    for k in range(3):
        # each draw: its seed, then its circuit, then its transients, removed before the next seed
        assert seeds[k] + 1 == sources[k]
        end = seeds[k + 1] if k < 2 else len(lines)
        assert any(sources[k] < t < end for t in trans)
        if k < 2:
            assert sources[k] < removes[k] < seeds[k + 1]
    assert circuit.count("clkcmp") >= 1 and "x2" not in circuit.lower().split()
    assert {f"lo_a_{k}" for k in (1, 2, 3)} <= set(prints)


def test_overdrive_order_both_orders():
    ods = [1e-3, 10e-3, 100e-3]
    good = {"decision_time_1mv": 5e-9, "decision_time_10mv": 4e-9, "decision_time_100mv": 3e-9}
    assert bench.overdrive_order_problems(good, ods) == []
    assert bench.overdrive_order_problems(good, ods[::-1]) == []
    # the 1 mV time halved falls below the 10 mV and 100 mV times: caught
    half = dict(good, decision_time_1mv=2.5e-9)
    assert len(bench.overdrive_order_problems(half, ods)) == 2
    swapped = dict(good, decision_time_10mv=3e-9, decision_time_100mv=4e-9)
    assert len(bench.overdrive_order_problems(swapped, ods)) == 1


# --------------------------------------------------------------------------- model: hysteresis staircase
HYST_COND = {"vdd": 1.2, "mc_t_reset": 5e-9, "mc_t_decide": 20e-9}


def _staircase_run(tmp_path, name, decisions, direction, vdd=1.2, garble=None):
    """A synthetic staircase folder: OUTP at each sample time is VDD for a 1, 0 for a 0."""
    per = HYST_COND["mc_t_reset"] + HYST_COND["mc_t_decide"]
    n = len(decisions)
    ramp = [direction * (-model.HYST_SPAN + i * model.HYST_STEP) for i in range(n)]
    t0 = 2 * per + per - 0.5e-9
    rows = ["time v(outp)"]
    for k, d in enumerate(decisions):
        ts = t0 + 2 * k * per
        for dt in (-1e-9, 0.0, 1e-9):
            rows.append(f"{ts + dt!r} {vdd * d!r}")
    folder = tmp_path / name
    folder.mkdir()
    text = "\n".join(rows) + "\n"
    if garble:
        text = garble(text)
    (folder / "outp.txt").write_text(text)
    (folder / "done").write_text("ok\n")
    return (folder, ramp, t0)


def _both(tmp_path, up, down, **kw):
    return {1: _staircase_run(tmp_path, "up", up, 1, **kw), -1: _staircase_run(tmp_path, "down", down, -1, **kw)}


def test_model_staircase_switching_points_and_sign(tmp_path):
    per = HYST_COND["mc_t_reset"] + HYST_COND["mc_t_decide"]
    st = model.HYST_STEP
    # upwards the change between levels 30 and 31 (+55 uV), downwards between 29 and 30 (-45 uV)
    r = model._read_staircases(_both(tmp_path, [0] * 31 + [1] * 20, [1] * 30 + [0] * 21), HYST_COND, per)
    assert r["up"] == pytest.approx(-model.HYST_SPAN + 30.5 * st) == pytest.approx(55e-6)
    assert r["down"] == pytest.approx(model.HYST_SPAN - 29.5 * st) == pytest.approx(-45e-6)
    assert r["hyst"] == pytest.approx(50e-6) and r["offset"] == pytest.approx(5e-6)
    assert r["resolution"] == pytest.approx(st / 2)
    # the switching points swapped (up below down): the hysteresis changes sign
    (tmp_path / "b").mkdir()
    r2 = model._read_staircases(_both(tmp_path / "b", [0] * 21 + [1] * 30, [1] * 20 + [0] * 31), HYST_COND, per)
    assert r2["up"] == pytest.approx(-45e-6) and r2["down"] == pytest.approx(55e-6)
    assert r2["hyst"] == pytest.approx(-50e-6)


def test_model_staircase_mixed_band(tmp_path):
    per = HYST_COND["mc_t_reset"] + HYST_COND["mc_t_decide"]
    # a band of 3 mixed levels (first 1 to last 0) is accepted: the middle of the band, resolution widened ...
    up = [0] * 30 + [1, 0, 0] + [1] * 18
    down = [1] * 25 + [0] * 26
    r = model._read_staircases(_both(tmp_path, up, down), HYST_COND, per)
    assert r["mixed_levels"][1] == 3 and r["resolution"] == pytest.approx(model.HYST_STEP / 2 * 4)
    assert r["up"] == pytest.approx(-model.HYST_SPAN + 31 * model.HYST_STEP)
    # ... one of 4 (just past) is not
    (tmp_path / "b").mkdir()
    up = [0] * 30 + [1, 0, 0, 0] + [1] * 17
    with pytest.raises(model.ModelError):
        model._read_staircases(_both(tmp_path / "b", up, down), HYST_COND, per)


@pytest.mark.parametrize("up,down", [
    ([0] * 51, [1] * 25 + [0] * 26),          # upwards never switches inside the span
    ([1] * 51, [1] * 25 + [0] * 26),          # upwards switched before the span
    ([0] * 25 + [1] * 26, [0] * 51),          # downwards switched before the span
    ([0] * 25 + [1] * 26, [1] * 51),          # downwards never switches
])
def test_model_staircase_switching_outside_span_fails(tmp_path, up, down):
    per = HYST_COND["mc_t_reset"] + HYST_COND["mc_t_decide"]
    with pytest.raises(model.ModelError):
        model._read_staircases(_both(tmp_path, up, down), HYST_COND, per)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("e-", "x-", 3),                       # unparsed number
    lambda t: "\n".join(t.splitlines()[: len(t.splitlines()) // 2]) + "\n",   # run ended early
    lambda t: "",                                            # empty output
])
def test_model_staircase_garbled_output_fails(tmp_path, garble):
    per = HYST_COND["mc_t_reset"] + HYST_COND["mc_t_decide"]
    with pytest.raises(model.ModelError):
        model._read_staircases(_both(tmp_path, [0] * 25 + [1] * 26, [1] * 25 + [0] * 26, garble=garble),
                               HYST_COND, per)


def test_model_staircase_missing_output_fails(tmp_path):
    per = HYST_COND["mc_t_reset"] + HYST_COND["mc_t_decide"]
    runs = _both(tmp_path, [0] * 25 + [1] * 26, [1] * 25 + [0] * 26)
    (runs[-1][0] / "outp.txt").unlink()
    with pytest.raises(model.ModelError):
        model._read_staircases(runs, HYST_COND, per)
