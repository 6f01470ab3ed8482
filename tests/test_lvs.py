"""LVS step: Magic extraction + Netgen + the project's own port-order and device-count checks.

Cases are drawn here (tests/cases/lvs/tiny.py: one nfet_01v8 with its p-tap, ports
D G S B). Each run takes about a second (Magic 0.5 s, Netgen < 0.1 s).
"""
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

from covast_test_cases import path_without

from covast.signoff import lvs

sys.path.insert(0, str(Path(__file__).parent / "cases" / "lvs"))
import tiny  # noqa: E402

# No test here is skipped when a tool is missing: a check that cannot run fails. The
# parser tests below need no tool and run everywhere; every test that runs Magic and
# Netgen takes the `build` fixture, which fails it at once, naming the missing tool.
TOOLS = ("magic", "netgen")


def _missing_tools() -> list:
    return [t for t in TOOLS if shutil.which(t) is None]


def test_tools_are_on_path():
    missing = _missing_tools()
    assert not missing, f"the LVS tests need {' and '.join(missing)} on PATH: not found"


@pytest.fixture
def build(tmp_path, monkeypatch):
    missing = _missing_tools()
    if missing:
        pytest.fail(f"LVS step cannot run: {' and '.join(missing)} not found on PATH", pytrace=False)
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path / "build"))
    return tmp_path


def _case(tmp, sch_text=None, w=1.0, ports=tiny.PORTS, cell="tiny"):
    gds = tiny.draw(tmp / "in" / f"{cell}.gds", w=w, top=cell, ports=ports)
    sch = tmp / "in" / f"{cell}.spice"
    sch.write_text(sch_text if sch_text is not None else tiny.schematic(top=cell))
    return gds, sch


def _no_spec(tmp):
    return None  # the hand-drawn cell is not in the specification: layout against schematic only


def test_clean_match_passes(build):
    gds, sch = _case(build)
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert rep["passed"], rep["reason"]
    assert rep["details"] == {"netgen_match": True, "port_order_match": True, "device_counts_match": True}
    on_disk = json.loads((build / "build" / "tiny" / "signoff" / "lvs.json").read_text())
    assert on_disk["gate"] == "lvs" and on_disk["passed"] is True
    assert (build / "build" / "tiny" / "lvs" / "tiny_lvs.spice").is_file()


# Netgen's tolerance is 1% of the mean of the two values: with the layout at W=1,
# schematic W=1.0100 and 0.9901 are inside, 1.0101 and 0.9900 are the smallest misses
# (0.0001 steps) on each side.
@pytest.mark.parametrize("w_sch,ok", [(1.0100, True), (1.0101, False), (0.9901, True), (0.9900, False)])
def test_w_tolerance_each_side(build, w_sch, ok):
    gds, sch = _case(build, tiny.schematic(w=w_sch))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert rep["passed"] is ok, rep["reason"]
    assert rep["details"]["netgen_match"] is ok
    if not ok:
        assert "property" in rep["netgen"]["reason"].lower()


def test_ports_swapped_in_schematic_fails_by_port_order(build):
    gds, sch = _case(build, tiny.schematic(ports=("G", "D", "S", "B")))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert rep["netgen"]["passed"], "netgen matches top pins by name: it passes a swap"
    assert not rep["port_order"]["passed"]
    assert rep["details"]["port_order_match"] is False
    assert not rep["passed"]


def test_port_order_against_specification(build):
    gds, sch = _case(build)
    rep = lvs.lvs("tiny", gds, sch, ports=["D", "S", "G", "B"])
    assert rep["netgen"]["passed"] and not rep["port_order"]["passed"] and not rep["passed"]
    rep = lvs.lvs("tiny", gds, sch, ports=["D", "G", "S", "B"])
    assert rep["passed"], rep["reason"]


def test_a_cell_the_specification_does_not_hold_fails(build):
    """By default the port list comes from the specification: a cell it lacks cannot pass."""
    gds, sch = _case(build)
    rep = lvs.lvs("tiny", gds, sch)
    assert not rep["passed"] and "LVS could not run" in rep["reason"] and "tiny" in rep["reason"]


def test_spec_ports_are_the_specifications():
    assert lvs.spec_ports("ladder21") == ["VTOP", "VMID", "VSS", "P1U", "P2U", "P1L", "P2L"]


def test_finger_count_differs_fails(build):
    # nf is deleted by the netgen setup, so netgen passes; the device count catches it
    gds, sch = _case(build, tiny.schematic(nf=2))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert rep["netgen"]["passed"]
    assert not rep["device_counts"]["passed"] and not rep["passed"]


def test_wiring_miss_fails(build):
    gds, sch = _case(build, tiny.schematic().replace("XM1 D G S B", "XM1 D D S B"))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["netgen"]["passed"] and not rep["passed"]


def test_plain_element_in_schematic_fails(build):
    gds, sch = _case(build, tiny.schematic(extra="C1 D S 1f\n"))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"]


def test_missing_gds_fails(build):
    gds, sch = _case(build)
    gds.unlink()
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"] and "not found" in rep["reason"]
    assert json.loads((build / "build" / "tiny" / "signoff" / "lvs.json").read_text())["passed"] is False


def test_missing_netlist_fails(build):
    gds, sch = _case(build)
    sch.unlink()
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"] and "not found" in rep["reason"]


def test_gds_without_the_cell_fails(build):
    gds, sch = _case(build)
    tiny.draw(gds, top="other")
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"] and "not found" in rep["reason"]


def test_garbled_gds_fails(build):
    gds, sch = _case(build)
    gds.write_bytes(b"this is no GDS")
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"]


def test_missing_netgen_fails(build, monkeypatch):
    gds, sch = _case(build)
    monkeypatch.setenv("PATH", path_without(build, "netgen"))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"] and "netgen not found" in rep["reason"]


def test_missing_magic_fails(build, monkeypatch):
    gds, sch = _case(build)
    monkeypatch.setenv("PATH", path_without(build, "magic"))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"] and "magic not found" in rep["reason"]


def test_stale_outputs_are_removed(build):
    gds, sch = _case(build)
    assert lvs.lvs("tiny", gds, sch, ports=_no_spec(build))["passed"]
    gds.unlink()
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"]
    assert not (build / "build" / "tiny" / "lvs" / "tiny_lvs.spice").exists()


def test_cli_exit_status(build, monkeypatch):
    gds, sch = _case(build)
    # the CLI always holds the port order against the specification: the hand-drawn cell is
    # not in it, so the CLI fails it ...
    assert lvs.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch)]) == 1
    # ... and with a port list for it, passes a match and fails a miss
    monkeypatch.setattr(lvs, "spec_ports", lambda cell, spec_file=None: list(tiny.PORTS))
    assert lvs.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch)]) == 0
    sch.write_text(tiny.schematic(w=0.98))
    assert lvs.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch)]) == 1


# ---------------------------------------------------------------- report parsing
def _real_report(build, w_sch=1.0):
    gds, sch = _case(build, tiny.schematic(w=w_sch))
    lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    d = build / "build" / "tiny" / "lvs"
    return d / "tiny_netgen.txt", d / "tiny_netgen.json"


def test_truncated_report_fails(build):
    rep, js = _real_report(build)
    text = rep.read_text()
    assert lvs.judge_netgen(rep, js, "tiny")["passed"]
    cut = text[:text.index("Final result")]
    rep.write_text(cut)
    v = lvs.judge_netgen(rep, js, "tiny")
    assert not v["passed"] and "Final result" in v["reason"]
    rep.write_text("")
    assert not lvs.judge_netgen(rep, js, "tiny")["passed"]
    rep.unlink()
    assert not lvs.judge_netgen(rep, js, "tiny")["passed"]


def test_report_cut_after_final_line_still_fails_on_json(build):
    # property errors are printed after the final line; the JSON still shows them
    rep, js = _real_report(build, w_sch=0.98)
    text = rep.read_text()
    keep = text[:text.index("Final result")]
    rep.write_text(keep + "Final result: Circuits match uniquely.\n")
    v = lvs.judge_netgen(rep, js, "tiny")
    assert not v["passed"] and "property" in v["json"]["reason"]


def test_missing_or_garbled_json_fails(build):
    rep, js = _real_report(build)
    js.write_text("[ {")
    assert not lvs.judge_netgen(rep, js, "tiny")["passed"]
    js.unlink()
    assert not lvs.judge_netgen(rep, js, "tiny")["passed"]


MATCH = "Final result: Circuits match uniquely.\n"
NOMATCH = "Final result: Netlists do not match.\n"


@pytest.mark.parametrize("text", [MATCH + "more\n" + NOMATCH, NOMATCH + "more\n" + MATCH])
def test_match_and_mismatch_in_both_orders_fail(text):
    assert not lvs.parse_netgen_report(text)["passed"]


def test_last_final_result_decides():
    v = lvs.parse_netgen_report("Final result: Circuits match uniquely.\nFinal result: Circuits differ.\n")
    assert not v["passed"] and v["final_results"][-1] == "Circuits differ."


def test_verdict_on_next_line_is_read():
    assert lvs.parse_netgen_report("Final result: \nCircuits match uniquely.\n.\n")["passed"]
    assert not lvs.parse_netgen_report("Final result: \n\n")["passed"]


@pytest.mark.parametrize("phrase", lvs.FAIL_PHRASES)
def test_each_failure_phrase_fails(phrase):
    text = f"Subcircuit pins:\nA  |B {phrase}\n" + MATCH
    assert not lvs.parse_netgen_report(text)["passed"]
    assert lvs.parse_netgen_report("Subcircuit pins:\nA  |A\n" + MATCH)["passed"]


def test_compare_ports_and_counts():
    assert lvs.compare_ports(["A", "B"], ["A", "B"], None)["passed"]
    assert not lvs.compare_ports(["B", "A"], ["A", "B"], None)["passed"]
    assert not lvs.compare_ports(["A", "B"], ["A", "B"], ["B", "A"])["passed"]
    assert lvs.compare_counts({"n": 2.0}, {"n": 2.0})["passed"]
    assert not lvs.compare_counts({"n": 2.0}, {"n": 3.0})["passed"]
    assert not lvs.compare_counts({"n": 3.0}, {"n": 2.0})["passed"]
    assert not lvs.compare_counts({}, {})["passed"]


# ------------------------------------------------------- parameters and hierarchy
def _param_hier(w="1", l="0.15", nf="1"):
    """The tiny cell drawn as the project's schematics are: the device inside a block the
    layout does not have, its sizes read from global .param lines."""
    return (f".param M_W={w} M_L={l} M_NF={nf}\n"
            ".subckt tiny D G S B\nXBLK D G S B tinyblk\n.ends\n"
            ".subckt tinyblk D G S B\n"
            "XM1 D G S B sky130_fd_pr__nfet_01v8 L={M_L} W={M_W} nf={M_NF} "
            "ad='int((nf+1)/2) * W/nf * 0.29' m=1\n.ends\n")


def test_parameters_in_a_block_the_layout_lacks_pass(build):
    gds, sch = _case(build, _param_hier())
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert rep["passed"], rep["reason"]
    assert rep["device_counts"]["schematic"] == {"sky130_fd_pr__nfet_01v8": 1.0}


# Netgen reads the sizes through the .param lines: just past its 1% tolerance on either
# side of the layout's W=1 or L=0.15 fails, just inside passes.
@pytest.mark.parametrize("w,l,ok", [("1.0100", "0.15", True), ("1.0101", "0.15", False),
                                    ("0.9901", "0.15", True), ("0.9900", "0.15", False),
                                    ("1", "0.1485", False), ("1", "0.1515", True), ("1", "0.1516", False)])
def test_parameter_sizes_reach_netgen_each_side(build, w, l, ok):
    gds, sch = _case(build, _param_hier(w=w, l=l))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert rep["passed"] is ok, rep["reason"]
    if not ok:
        assert "Property errors were found" in rep["netgen"]["reason"]


def test_l_just_past_tolerance_fails(build):
    """L as the planted fault plants it: 0.1485 against the layout's 0.15 (1.005 % of the mean)."""
    gds, sch = _case(build, tiny.schematic(l=0.1485))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"] and "property" in rep["netgen"]["reason"].lower()
    gds, sch = _case(build, tiny.schematic(l=0.1486))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert rep["passed"], rep["reason"]


def test_finger_count_through_a_parameter_is_counted(build):
    gds, sch = _case(build, _param_hier(nf="2"))
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert rep["netgen"]["passed"], "nf is deleted by the setup"
    assert rep["device_counts"]["schematic"] == {"sky130_fd_pr__nfet_01v8": 2.0}
    assert not rep["device_counts"]["passed"] and not rep["passed"]


def test_a_block_parameter_passed_down_fails(build):
    """Netgen sizes a flattened block from its defaults, not from an X line's values: the
    project's count refuses the schematic (and says why)."""
    text = (".subckt tiny D G S B\nXBLK D G S B tinyblk WX=1\n.ends\n"
            ".subckt tinyblk D G S B WX=2\n"
            "XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=WX nf=1\n.ends\n")
    gds, sch = _case(build, text)
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["device_counts"]["passed"] and not rep["passed"]
    assert "subcircuit parameters" in json.dumps(rep["device_counts"]["problems"])


def test_a_missing_parameter_fails(build):
    text = _param_hier().replace(" M_W=1 ", " ")
    gds, sch = _case(build, text)
    rep = lvs.lvs("tiny", gds, sch, ports=_no_spec(build))
    assert not rep["passed"] and not rep["device_counts"]["passed"]
    assert "XBLK.XM1 w={M_W}" in rep["device_counts"]["reason"]
