"""Device check: kit devices only, and no device over its kit rating between any two pins (thin
oxide 1.8 V on every pair; thick oxide g5v0d10v5 5.0 V on the gate pairs and 10.5 V on the
others; resistors and MIM capacitors: no rating documented, nothing checked)."""
import itertools
import json

import numpy as np
import pytest

from covast.signoff import devices as dv

CELL = """\
.subckt cell A B VSS
XM1 A G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM2 B G A VSS sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 m=1
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""


def _check(text, allow=False, cell="cell"):
    return dv.check_kit_devices(dv.parse_spice(text), cell, allow)


# ------------------------------------------------------------- kit devices only
def test_kit_devices_pass_and_are_counted():
    r = _check(CELL)
    assert r["passed"], r["problems"]
    assert r["devices"] == {"sky130_fd_pr__cap_mim_m3_1": 1.0, "sky130_fd_pr__nfet_01v8": 1.0,
                            "sky130_fd_pr__pfet_01v8": 2.0}


@pytest.mark.parametrize("line", [
    "R1 A B 1k", "C1 A B 1p", "L1 A B 1n", "E1 A B G 0 1", "F1 A B V1 1", "G1 A B G 0 1m",
    "H1 A B V1 1", "B1 A B V=v(G)", "S1 A B G 0 sw", "W1 A B V1 wsw", "V1 A B 0", "M1 A G B B nmos",
])
def test_each_plain_element_fails(line):
    r = _check(CELL.replace(".ends", line + "\n.ends"))
    assert not r["passed"]
    assert r["problems"][0]["element"] == line.split()[0]


def test_plain_capacitor_fails():
    assert not _check(CELL.replace(".ends", "C9 A B 10p\n.ends"))["passed"]


def test_unknown_model_fails():
    r = _check(CELL.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_nokit"))
    assert not r["passed"] and "neither a kit device" in r["problems"][0]["why"]
    r = _check(CELL.replace("sky130_fd_pr__pfet_01v8", "my_switch"))
    assert not r["passed"]


def test_subcircuit_of_the_same_netlist_is_walked():
    text = CELL.replace(".ends", "XI1 A B inv\n.ends") + (
        ".subckt inv I O\nXN O I 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")
    assert _check(text)["passed"]
    bad = text.replace("XN O I 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1", "R1 I O 1k")
    r = _check(bad)
    assert not r["passed"] and r["problems"][0]["element"] == "XI1.R1"


def test_wrong_pin_count_fails():
    assert not _check(CELL.replace("XM1 A G VSS VSS", "XM1 A G VSS"))["passed"]


def test_missing_top_and_stray_lines_fail():
    assert not _check(CELL, cell="other")["passed"]
    assert not _check(CELL + "R1 a b 1k\n")["passed"]
    assert not _check(".subckt cell A\n.ends\n")["passed"]  # no device at all


MAGIC_PARASITICS = ("C0 A B 0.02306f\nC1 G.t0 VSS 0.00485f **FLOATING\nC2 A VSS 0.43794p\n"
                    "C3 B G 0\nR0 A A.t0 224.929\n")


def test_parasitics_allowed_only_with_the_flag():
    text = CELL.replace(".ends", MAGIC_PARASITICS + ".ends")
    assert not _check(text)["passed"]
    r = _check(text, allow=True)
    assert r["passed"], r["problems"]
    assert r["parasitics"] == {"C": 4, "R": 1}


@pytest.mark.parametrize("line", [
    "Cload A B 0.1f", "C5 A B 1", "C5 A B 1e-12", "C5 A B 0.1f m=2", "C5 A B cmod 0.1f", "R5 A B 1k",
    "R5 A B rmod 10", "L5 A B 1n", "E5 A B G 0 1",
])
def test_non_magic_parasitics_fail_even_with_the_flag(line):
    r = _check(CELL.replace(".ends", line + "\n.ends"), allow=True)
    assert not r["passed"]


def test_parser_reads_continuations_and_quotes():
    nl = dv.parse_spice(".subckt c A\nXM1 A A 0 0 sky130_fd_pr__nfet_01v8 L=0.15\n"
                        "+ W=1 ad='1 * 2' as = 3\n.ends\n")
    el = nl.subckts["c"].elements[0]
    assert el.params == {"l": "0.15", "w": "1", "ad": "'1 * 2'", "as": "3"}
    with pytest.raises(dv.NetlistError):
        dv.parse_spice(".subckt c A\nXM1 A A 0 0 m L='0.15\n.ends\n")


def test_kit_library_names():
    kit = dv.kit_subckts()
    assert kit["sky130_fd_pr__nfet_01v8"] == ("d", "g", "s", "b")
    assert kit["sky130_fd_pr__cap_mim_m3_1"] == ("c0", "c1")
    assert dv.is_thin_oxide("sky130_fd_pr__pfet_01v8_hvt")
    assert not dv.is_thin_oxide("sky130_fd_pr__nfet_g5v0d10v5")


# ------------------------------------------------------------------- 1.8 V stress
ONE = ".subckt cell D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n"
PINS = ("d", "g", "s", "b")


def _leaves(text=ONE, cell="cell"):
    return dv.flatten(dv.parse_spice(text), cell)[0]


def _waves(v: dict, n=5, at=2):
    """Node waves, each constant 0 except sample `at` holding the given value."""
    t = np.linspace(0, 1e-6, n)
    out = {"time": t}
    for k, val in v.items():
        w = np.zeros(n)
        w[at] = val
        out[k] = w
    return out


@pytest.mark.parametrize("pair", list(itertools.combinations(PINS, 2)))
@pytest.mark.parametrize("value,ok", [(1.801, False), (1.799, True)])
def test_one_pair_just_past_or_inside_the_limit(pair, value, ok):
    # the chosen pair sees `value`; the two other pins sit half-way, so every other
    # pair sees value/2 (or 0)
    volts = {p: value / 2 for p in PINS}
    volts[pair[0]], volts[pair[1]] = value, 0.0
    waves = _waves({p: volts[p] for p in PINS})
    r = dv.stress_check(_leaves(), {"tt_imb_0": waves})
    assert r["passed"] is ok, r
    assert r["worst"]["pair"] == f"{pair[0]}-{pair[1]}"
    assert r["worst"]["value"] == pytest.approx(value)
    if not ok:
        assert [o["pair"] for o in r["over_limit"]] == [f"{pair[0]}-{pair[1]}"]


@pytest.mark.parametrize("at", [0, 4])
@pytest.mark.parametrize("sign", [1, -1])
def test_max_over_time_in_both_orders_and_signs(at, sign):
    waves = _waves({"d": sign * 1.9, "g": 0.0, "s": 0.0, "b": 0.0}, at=at)
    r = dv.stress_check(_leaves(), {"run": waves})
    assert not r["passed"]
    assert r["worst"]["value"] == pytest.approx(1.9)
    assert r["worst"]["time"] == pytest.approx(waves["time"][at])


GOOD = ["XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=1", "XM2 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=1"]
BAD = "XM9 X G S B sky130_fd_pr__nfet_01v8 L=0.15 W=1"


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_device_fails_while_the_rest_pass_in_both_orders(bad_first):
    body = [BAD] + GOOD if bad_first else GOOD + [BAD]
    text = ".subckt cell D G S B\n" + "\n".join(body) + "\n.ends\n"
    waves = _waves({"d": 1.0, "g": 1.0, "s": 0.0, "b": 0.0, "x1.x": 1.85})
    r = dv.stress_check(_leaves(text), {"run": waves})
    assert not r["passed"] and r["devices_checked"] == 3
    # XM9's drain X at 1.85 V: d-s and d-b over the limit, d-g (0.85 V) inside
    assert sorted((o["device"], o["pair"]) for o in r["over_limit"]) == [("XM9", "d-b"), ("XM9", "d-s")]
    assert r["worst"]["device"] == "XM9" and r["worst"]["value"] == pytest.approx(1.85)
    assert r["worst_per_device"]["XM1"]["value"] == pytest.approx(1.0)


@pytest.mark.parametrize("bad_run", ["a_run", "z_run"])
def test_one_run_fails_while_the_rest_pass_in_both_orders(bad_run):
    good = _waves({"d": 1.0, "g": 0.5, "s": 0.0, "b": 0.0})
    bad = _waves({"d": 1.81, "g": 0.5, "s": 0.0, "b": 0.0})
    runs = {"a_run": good, "z_run": good, bad_run: bad}
    r = dv.stress_check(_leaves(), runs)
    assert not r["passed"] and r["over_limit"][0]["run"] == bad_run
    assert r["worst"]["run"] == bad_run


def test_missing_node_fails_never_skipped():
    waves = _waves({"d": 1.0, "g": 0.5, "s": 0.0})  # no 'b'
    r = dv.stress_check(_leaves(), {"run": waves})
    assert not r["passed"] and r["problems"][0]["node"] == "b"


def test_no_runs_fail():
    assert not dv.stress_check(_leaves(), {})["passed"]


def test_garbled_waves_fail():
    assert not dv.stress_check(_leaves(), {"run": {"d": np.zeros(3)}})["passed"]  # no time
    w = _waves({"d": 1.0, "g": 0.5, "s": 0.0, "b": 0.0})
    w["g"][1] = np.nan
    assert not dv.stress_check(_leaves(), {"run": w})["passed"]


def test_hierarchy_and_port_names():
    text = (".subckt cell VTOP VSS\nXI1 VTOP N1 VSS inv\n.ends\n"
            ".subckt inv VDD O GND2\nXP O MID VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1\n"
            "XN O MID 0 GND2 sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")
    lv = _leaves(text)
    names = {lf.name: {p: dv.node_name(n, "x1", {"VSS": "0"}) for p, n in lf.pins.items()} for lf in lv}
    assert names["XI1.XP"] == {"d": "x1.n1", "g": "x1.xi1.mid", "s": "vtop", "b": "vtop"}
    assert names["XI1.XN"] == {"d": "x1.n1", "g": "x1.xi1.mid", "s": "0", "b": "0"}
    waves = _waves({"vtop": 2.4, "x1.n1": 0.5, "x1.xi1.mid": 1.2})
    r = dv.stress_check(lv, {"run": waves}, port_nodes={"VSS": "0"})
    assert not r["passed"]
    assert {(o["device"], o["pair"]) for o in r["over_limit"]} == {("XI1.XP", "d-s"), ("XI1.XP", "d-b")}
    # without the override VSS is looked up as node 'vss', which these waves lack
    r = dv.stress_check(lv, {"run": waves})
    assert any(p.get("node") == "vss" for p in r["problems"])


def test_cli_with_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path / "build"))
    net = tmp_path / "cell.spice"
    net.write_text(ONE)
    runs = tmp_path / "build" / "cell" / "sch" / "runs"
    for name, d in (("tt_imb_0", 1.7), ("ss_imb_p10", 1.75)):
        (runs / name).mkdir(parents=True)
        w = _waves({"d": d, "g": 0.9, "s": 0.0, "b": 0.0})
        np.savez(runs / name / "nodes.npz", **w)
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--view", "sch"]) == 0
    rep = json.loads((tmp_path / "build" / "cell" / "signoff" / "devices.json").read_text())
    assert rep["gate"] == "devices_sch" and rep["passed"] is True
    assert rep["details"]["runs"] == 2 and rep["details"]["worst_pair_V"] == pytest.approx(1.75)
    w = _waves({"d": 1.81, "g": 0.9, "s": 0.0, "b": 0.0})
    np.savez(runs / "tt_imb_0" / "nodes.npz", **w)
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--view", "sch"]) == 1
    (runs / "tt_imb_0" / "nodes.npz").unlink()  # a run folder without waveforms fails
    np.savez(runs / "ss_imb_p10" / "nodes.npz", **_waves({"d": 1.0, "g": 0.9, "s": 0.0, "b": 0.0}))
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--view", "sch"]) == 1
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--view", "nosuchview"]) == 1


def test_cli_plain_capacitor_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path / "build"))
    net = tmp_path / "cell.spice"
    net.write_text(ONE.replace(".ends", "Cload D S 1p\n.ends"))
    run = tmp_path / "run"
    run.mkdir()
    np.savez(run / "nodes.npz", **_waves({"d": 1.0, "g": 0.9, "s": 0.0, "b": 0.0}))
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--runs", str(run)]) == 1
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--runs", str(run),
                    "--allow-parasitics"]) == 1  # not named as Magic names its capacitors


# ------------------------------------------------------- parameters and hierarchy
PARAM_CELL = """\
.param NW=2 NL=0.15 NNF=2 ALIAS={NW}
.subckt cell A B VSS
XD A B VSS drv
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.subckt drv I O LO
XM1 MID I LO LO sky130_fd_pr__nfet_01v8 L={NL} W={NW} nf={NNF} ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM2 O MID LO LO sky130_fd_pr__nfet_01v8 L='NL' W=ALIAS nf=1 m=1
.ends
"""


def test_global_parameters_are_resolved_exactly():
    nl = dv.parse_spice(PARAM_CELL)
    assert nl.params == {"nw": "2", "nl": "0.15", "nnf": "2", "alias": "{NW}"}
    leaves, problems = dv.flatten(nl, "cell")
    assert not problems
    by = {lf.name: lf for lf in leaves}
    assert by["XD.XM1"].params["w"] == "2" and by["XD.XM1"].params["l"] == "0.15"
    assert by["XD.XM1"].params["nf"] == "2"
    assert by["XD.XM1"].params["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"   # expressions kept as written
    assert by["XD.XM2"].params["w"] == "2" and by["XD.XM2"].params["l"] == "0.15"
    r = _check(PARAM_CELL)
    assert r["passed"], r["problems"]
    assert r["devices"] == {"sky130_fd_pr__cap_mim_m3_1": 1.0, "sky130_fd_pr__nfet_01v8": 3.0}


@pytest.mark.parametrize("v,out", [("{NW}", "2"), ("NW", "2"), ("'NW'", "2"), ("{ NW }", "2"),
                                   ("3.5", "3.5"), ("{NW*2}", "{NW*2}"), ("{NOPE}", "{NOPE}"),
                                   ("'int((nf+1)/2)'", "'int((nf+1)/2)'")])
def test_resolve_value(v, out):
    assert dv.resolve_value(v, {"nw": "2"}) == out


def test_a_parameter_loop_fails():
    with pytest.raises(dv.NetlistError, match="refers to itself"):
        dv.resolve_value("{A}", {"a": "{B}", "b": "A"})


def test_an_unresolved_finger_count_fails_the_count():
    text = PARAM_CELL.replace(" NNF=2", "")
    leaves, _ = dv.flatten(dv.parse_spice(text), "cell")
    with pytest.raises(dv.NetlistError, match="NNF"):
        dv.device_counts(leaves)


@pytest.mark.parametrize("bad", [".param NW=3\n", ".param NW\n", ".param =3\n"])
def test_a_conflicting_or_garbled_parameter_fails(bad):
    with pytest.raises(dv.NetlistError):
        dv.parse_spice(PARAM_CELL + bad)


def test_a_repeated_equal_parameter_is_read():
    assert dv.parse_spice(PARAM_CELL + ".param NW=2\n").params["nw"] == "2"


@pytest.mark.parametrize("text", [
    PARAM_CELL.replace("XD A B VSS drv", "XD A B VSS drv NW=3"),                    # value passed down
    PARAM_CELL.replace(".subckt drv I O LO", ".subckt drv I O LO NW=3"),           # block default
    PARAM_CELL.replace(".subckt drv I O LO", ".subckt drv I O LO params: NW=3"),
    PARAM_CELL.replace(".subckt drv I O LO\n", ".subckt drv I O LO\n.param NW=3\n"),  # local .param
])
def test_block_parameters_are_refused(text):
    leaves, problems = dv.flatten(dv.parse_spice(text), "cell")
    assert [p["element"] for p in problems] == ["XD"]
    assert "subcircuit parameters" in problems[0]["why"]
    assert not _check(text)["passed"]


def test_block_multiplier_is_not_a_parameter():
    text = PARAM_CELL.replace("XD A B VSS drv", "XD A B VSS drv m=2")
    leaves, problems = dv.flatten(dv.parse_spice(text), "cell")
    assert not problems
    assert {lf.name: lf.mult for lf in leaves}["XD.XM1"] == 2


def test_stress_check_maps_block_nets_to_bench_names():
    """A block's internal net is the bench node <dut>.<block>.<net>; its ports are the
    parent's nets; the device is named by its instance path."""
    leaves, _ = dv.flatten(dv.parse_spice(PARAM_CELL), "cell")
    names = {lf.name: {p: dv.node_name(n, "x1", {}) for p, n in lf.pins.items()} for lf in leaves}
    assert names["XD.XM1"] == {"d": "x1.xd.mid", "g": "a", "s": "vss", "b": "vss"}
    assert names["XD.XM2"] == {"d": "b", "g": "x1.xd.mid", "s": "vss", "b": "vss"}
    good = _waves({"a": 1.2, "b": 1.2, "vss": 0.0, "x1.xd.mid": 1.2})
    r = dv.stress_check(leaves, {"run": good})
    assert r["passed"], r
    bad = _waves({"a": 1.2, "b": 1.2, "vss": 0.0, "x1.xd.mid": 1.81})
    r = dv.stress_check(leaves, {"run": bad})
    assert not r["passed"]
    assert {(o["device"], o["pair"]) for o in r["over_limit"]} == {
        ("XD.XM1", "d-s"), ("XD.XM1", "d-b"), ("XD.XM2", "g-s"), ("XD.XM2", "g-b")}
    missing = _waves({"a": 1.2, "b": 1.2, "vss": 0.0})
    r = dv.stress_check(leaves, {"run": missing})
    assert not r["passed"] and any(p.get("node") == "x1.xd.mid" for p in r["problems"])


def test_parasitic_strip_keeps_parameters():
    text = PARAM_CELL.replace("XC1 A B", "C0 A B 0.1f\nXC1 A B")
    nl, counts = dv.strip_parasitics(dv.parse_spice(text), "cell")
    assert counts == {"C": 1, "R": 0} and nl.params["nw"] == "2"
    assert _check(text, allow=True)["passed"]


# ------------------------------------------------------------- ratings by device class
THICK = ".subckt cell D G S B\nXM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1\n.ends\n"
THICK_P = ".subckt cell D G S B\nXM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1\n.ends\n"
GATE_PAIRS = [("d", "g"), ("g", "s"), ("g", "b")]
DRAIN_PAIRS = [("d", "s"), ("d", "b"), ("s", "b")]


@pytest.mark.parametrize("text", [THICK, THICK_P], ids=["nfet", "pfet"])
def test_a_thick_device_at_3v_passes_where_a_thin_one_fails(text):
    """Every pair at up to 3.0 V (the storage capacitor's highest voltage): inside the thick
    oxide's ratings, over the thin oxide's."""
    waves = _waves({"d": 3.0, "g": 3.0, "s": 0.0, "b": 0.0})
    thick = dv.stress_check(_leaves(text), {"run": waves})
    assert thick["passed"], thick
    assert thick["least_margin"]["limit"] == 5.0 and thick["least_margin"]["value"] == pytest.approx(3.0)
    thin = dv.stress_check(_leaves(ONE), {"run": waves})
    assert not thin["passed"]
    assert {o["pair"] for o in thin["over_limit"]} == {"d-s", "d-b", "g-s", "g-b"}


@pytest.mark.parametrize("pair", GATE_PAIRS)
@pytest.mark.parametrize("sign", [1, -1], ids=["pos", "neg"])
@pytest.mark.parametrize("value,ok", [(5.001, False), (4.999, True)])
def test_thick_gate_pair_just_past_or_inside_5v(pair, sign, value, ok):
    """The gate-oxide limit on one gate pair, each polarity; the other pins sit half-way, so
    every other pair sees at most half the value."""
    volts = {p: sign * value / 2 for p in PINS}
    volts[pair[0]], volts[pair[1]] = sign * value, 0.0
    r = dv.stress_check(_leaves(THICK), {"run": _waves(volts)})
    assert r["passed"] is ok, r
    over = [(o["pair"], o["limit"]) for o in r["over_limit"]]
    assert over == ([] if ok else [(f"{pair[0]}-{pair[1]}", 5.0)])


@pytest.mark.parametrize("pair", DRAIN_PAIRS)
@pytest.mark.parametrize("sign", [1, -1], ids=["pos", "neg"])
@pytest.mark.parametrize("value,over", [(10.501, True), (10.499, False)])
def test_thick_drain_pair_just_past_or_inside_10v5(pair, sign, value, over):
    """The drain limit on one non-gate pair, each polarity. The gate sits half-way, so it is
    itself over the 5.0 V gate limit to both ends (no gate voltage keeps every gate pair within
    5.0 V across 10.5 V): the judged pair is listed over its own 10.5 V limit only past it."""
    volts = {p: sign * value / 2 for p in PINS}
    volts[pair[0]], volts[pair[1]] = sign * value, 0.0
    r = dv.stress_check(_leaves(THICK), {"run": _waves(volts)})
    assert not r["passed"]
    listed = {o["pair"]: o["limit"] for o in r["over_limit"]}
    key = f"{pair[0]}-{pair[1]}"
    assert (key in listed) is over
    if over:
        assert listed[key] == 10.5
    # every other non-gate pair sees half the value: inside 10.5 V
    assert all(lim == 5.0 for k, lim in listed.items() if k != key)


def test_thin_pairs_each_polarity_just_past_1v8():
    for sign in (1, -1):
        r = dv.stress_check(_leaves(ONE), {"run": _waves({"d": sign * 1.801, "g": sign * 0.9, "s": 0.0,
                                                           "b": 0.0})})
        assert [(o["pair"], o["limit"]) for o in r["over_limit"]] == [("d-s", 1.8), ("d-b", 1.8)]


RES_CAP = (".subckt cell A B VSS\nXR1 A B VSS sky130_fd_pr__res_xhigh_po_5p73 L=10 mult=1\n"
           "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n"
           "XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1\n.ends\n")


def test_resistor_and_mim_are_listed_not_rated_and_not_checked():
    """No voltage limit is documented for them: 20 V across them fails nothing, and they are
    listed as not rated, never counted as checked."""
    r = dv.stress_check(_leaves(RES_CAP), {"run": _waves({"a": 4.0, "b": 0.0, "vss": 0.0})})
    assert r["passed"], r
    assert r["devices_checked"] == 1
    assert set(r["not_rated"]) == {"XR1", "XC1"}
    assert "no voltage limit" in r["not_rated"]["XR1"]["class"]
    text = RES_CAP.replace("XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1\n", "")
    r = dv.stress_check(_leaves(text), {"run": _waves({"a": 1.0, "b": 0.0, "vss": 0.0})})
    assert not r["passed"] and "nothing to check is not a pass" in r["problems"][0]["why"]


def test_a_device_class_without_a_rating_entry_fails():
    text = ".subckt cell D G S B\nXM1 D G S B sky130_fd_pr__nfet_05v0_nvt L=0.9 W=1\n" \
           "XM2 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n"
    r = dv.stress_check(_leaves(text), {"run": _waves({"d": 1.0, "g": 0.5, "s": 0.0, "b": 0.0})})
    assert not r["passed"]
    assert r["problems"][0]["device"] == "XM1" and "cannot be judged" in r["problems"][0]["why"]


def test_rating_names_its_source():
    assert "libs.tech/xschem/sky130_fd_pr/README.md" in dv.RATING_SOURCE
    cls, lim = dv.rating("sky130_fd_pr__pfet_g5v0d10v5", ["d", "g", "s", "b"])
    assert lim == {("d", "g"): 5.0, ("d", "s"): 10.5, ("d", "b"): 10.5, ("g", "s"): 5.0, ("g", "b"): 5.0,
                   ("s", "b"): 10.5}
    assert dv.rating("sky130_fd_pr__res_xhigh_po_0p35", ["r0", "r1", "sub"])[1] == {}
    assert dv.rating("sky130_fd_pr__cap_mim_m3_2", ["c0", "c1"])[1] == {}
    assert dv.rating("sky130_fd_pr__pnp_05v5_W0p68L0p68", ["c", "b", "e"])[1] is None


def _save(folder, waves):
    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / "nodes.npz", **waves)


def test_cli_reads_every_run_folder_of_every_bench(tmp_path, monkeypatch):
    """Run folders at any depth (a script bench's draws in subfolders), DUT and port names as the
    script benches write them (x1.<node>, ports lower case); a nested run without its nodes fails."""
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path / "build"))
    net = tmp_path / "cell.spice"
    net.write_text(".subckt cell VIN VSS\nXM1 VIN N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1\n"
                   "XM2 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")
    runs = tmp_path / "build" / "cell" / "sch" / "runs"
    ok = _waves({"vin": 3.0, "vss": 0.0, "x1.n1": 1.2})
    _save(runs / "tt_27_decision", ok)
    for i in range(3):
        _save(runs / "mc_tt_27_offset" / f"draw_{i:03d}", ok)
    out = tmp_path / "dev.json"
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--view", "sch", "--out", str(out)]) == 0
    rep = json.loads(out.read_text())
    assert rep["details"]["runs"] == 4
    assert "mc_tt_27_offset/draw_002" in rep["stress"]["runs"]
    # one draw's node over the thin device's rating fails the whole check
    _save(runs / "mc_tt_27_offset" / "draw_001", _waves({"vin": 3.0, "vss": 0.0, "x1.n1": 1.81}))
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--view", "sch", "--out", str(out)]) == 1
    assert "mc_tt_27_offset/draw_001" in json.loads(out.read_text())["reason"]
    _save(runs / "mc_tt_27_offset" / "draw_001", ok)
    # a draw folder holding its run record but no nodes file fails
    (runs / "mc_tt_27_offset" / "draw_002" / "nodes.npz").unlink()
    (runs / "mc_tt_27_offset" / "draw_002" / "run.json").write_text("{}")
    assert dv.main(["--cell", "cell", "--netlist", str(net), "--view", "sch", "--out", str(out)]) == 1
    assert "nodes.npz not found" in json.loads(out.read_text())["reason"]
