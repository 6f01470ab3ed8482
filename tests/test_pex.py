"""Parasitic extraction: port order, extresist correction, MIM overlap, units, failures."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from covast.paths import pdk_root
from covast.signoff import devices as dv
from covast.signoff import pex
from covast.signoff.magic_util import MagicError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "lvs"))
import tiny  # noqa: E402

pytestmark = pytest.mark.skipif(not shutil.which("magic"), reason="needs magic")
SCH_ORDER = ("S", "G", "D", "B")   # Magic writes D G S B (label order): the wrapper must reorder


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path / "build"))
    return tmp_path


def _tiny(tmp, ports=SCH_ORDER, sch_text=None):
    gds = tiny.draw(tmp / "in" / "tiny.gds")
    sch = tmp / "in" / "tiny.spice"
    sch.write_text(sch_text if sch_text is not None else tiny.schematic(ports=ports))
    return gds, sch


def _mim(tmp, size=25.0, **kw):
    gds = tiny.draw_mim(tmp / "in" / "mim.gds", size=size, **kw)
    sch = tmp / "in" / "mim.spice"
    sch.write_text(tiny.mim_schematic(size=size))
    return gds, sch


def test_rc_extraction_with_schematic_port_order(build):
    gds, sch = _tiny(build)
    rep = pex.pex("tiny", gds, sch)
    assert rep["passed"], rep["reason"]
    assert rep["mode"] == "R+C" and rep["fallback_reason"] is None
    assert rep["magic_port_order"] == ["D", "G", "S", "B"] and rep["port_wrapper"]
    out = Path(rep["output"])
    assert pex.Extracted(out, "tiny").ports == list(SCH_ORDER)
    assert rep["counts"]["R"] > 0 and rep["counts"]["C"] > 0
    assert json.loads((build / "build" / "tiny" / "signoff" / "pex_nominal.json").read_text())["passed"]
    text = out.read_text()
    assert "FLOATING" not in text
    # the output is a signed-off netlist with Magic's parasitics: allowed only with the flag
    nl = dv.read_spice(out)
    assert dv.check_kit_devices(nl, "tiny", allow_parasitics=True)["passed"]
    assert not dv.check_kit_devices(nl, "tiny")["passed"]


def test_rc_carries_the_c_only_capacitance(build):
    # Magic's R+C capacitors are replaced by the C-only ones, placed on the network
    gds, sch = _tiny(build)
    c = pex.pex("tiny", gds, sch, mode="c")
    assert c["passed"] and c["mode"] == "C" and c["counts"]["R"] == 0
    rc = pex.pex("tiny", gds, sch, mode="rc")
    assert rc["passed"] and rc["rc"]["magic_rc_capacitance_discarded_fF"] > 0
    for net in ("D", "G", "S"):
        for k in ("ground_fF", "coupling_fF"):
            assert rc["per_net"][net][k] == pytest.approx(c["per_net"][net][k], rel=1e-6, abs=1e-9)
    assert rc["counts"]["R"] > 0


def _ex(tmp, text, cell="c"):
    f = tmp / "x.spice"
    f.write_text(text)
    return pex.Extracted(f, cell)


def test_assemble_rc_spreads_ground_and_keeps_totals(tmp_path):
    c_ex = _ex(tmp_path, ".subckt c A S\nX0 a_1_2# A S S sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                         "C0 A a_1_2# 3f\nC1 a_1_2# S 4f\nC2 A S 1f\n.ends\n")
    r_ex = _ex(tmp_path, ".subckt c A S\nX0 a_1_2.t0 A.t0 S.t0 S.t0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                         "C0 a_1_2.t0 S 3f\nR0 a_1_2.t0 a_1_2.n1 5\nR1 A A.t0 7\nR2 S S.t0 1\n.ends\n")
    res = {"a_1_2.t0": 1.0, "a_1_2.n1": 3.0, "A": 0.0, "A.t0": 3.0, "S": 0.0, "S.t0": 0.0}
    info = pex.assemble_rc(c_ex, "S", r_ex, res, "S")
    assert info["magic_rc_capacitance_discarded_fF"] == pytest.approx(3.0)
    caps = {(a, b): v for _n, a, b, v in r_ex.caps}
    assert caps[("A", "a_1_2.n1")] == pytest.approx(3.0)        # coupling at the main nodes
    assert caps[("a_1_2.t0", "S")] == pytest.approx(1.0)        # 4 fF ground spread 1:3
    assert caps[("a_1_2.n1", "S")] == pytest.approx(3.0)
    assert caps[("A.t0", "S")] == pytest.approx(1.0)            # A's weight is all on A.t0
    bad = _ex(tmp_path, ".subckt c A S\nX0 A A S S sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                        "C0 A b_9_9# 3f\n.ends\n")
    with pytest.raises(pex.PexError):                           # a net the R+C netlist lacks
        pex.assemble_rc(bad, "S", _ex(tmp_path, ".subckt c A S\nX0 A A S S sky130_fd_pr__nfet_01v8 "
                                                "w=1 l=0.15\n.ends\n"), {}, "S")


def test_mim_plate_overlap_removed(build):
    gds, sch = _mim(build)
    c = pex.pex("mim", gds, sch, mode="c")
    assert c["passed"], c["reason"]
    pair = c["mim_overlap"]["per_pair"]["BOT/TOP"]
    # met4 24x24 um over met3 at 84.03 aF/um2 (the kit's value) is 48.4 fF: the area part alone
    assert pair["removed_fF"] > 0.9 * 84.03e-3 * 24 * 24
    assert 0 < pair["coupling_after_fF"] < 0.1 * pair["coupling_before_fF"]
    assert c["per_net"]["TOP"]["coupling_fF"] == pytest.approx(pair["coupling_after_fF"], rel=1e-3)
    rc = pex.pex("mim", gds, sch, mode="rc")
    assert rc["passed"], rc["reason"]
    assert rc["per_net"]["TOP"]["total_fF"] == pytest.approx(c["per_net"]["TOP"]["total_fF"], rel=1e-3)


def test_overlap_larger_than_coupling_fails(tmp_path):
    ex = _ex(tmp_path, ".subckt c A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 w=25 l=25\nC0 A B 10f\n.ends\n")
    with pytest.raises(pex.PexError):
        pex.remove_mim_overlap(ex, {(25.0, 25.0): {"fF": 51.4}}, lambda n: n)
    ex = _ex(tmp_path, ".subckt c A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 w=20 l=25\nC0 A B 60f\n.ends\n")
    with pytest.raises(pex.PexError):   # no capm shape of that size
        pex.remove_mim_overlap(ex, {(25.0, 25.0): {"fF": 51.4}}, lambda n: n)


def test_missing_capm_fails_on_device_counts(build):
    gds, sch = _mim(build, with_capm=False)
    rep = pex.pex("mim", gds, sch, mode="c")
    assert not rep["passed"] and not Path(rep["output"]).exists()


def test_port_set_differs_fails(build):
    gds, sch = _tiny(build, ports=("S", "G", "D", "B", "X"))
    rep = pex.pex("tiny", gds, sch)
    assert not rep["passed"] and "ports" in rep["reason"]


@pytest.mark.parametrize("what", ["gds", "netlist", "garbled"])
def test_missing_or_garbled_input_fails(build, what):
    gds, sch = _tiny(build)
    if what == "gds":
        gds.unlink()
    elif what == "netlist":
        sch.unlink()
    else:
        gds.write_bytes(b"\0\0garbage")
    rep = pex.pex("tiny", gds, sch)
    assert not rep["passed"]
    assert json.loads((build / "build" / "tiny" / "signoff" / "pex_nominal.json").read_text())["passed"] is False


def test_rc_failure_falls_back_to_c_and_says_so(build, monkeypatch):
    gds, sch = _tiny(build)
    real = pex.extract

    def broken(gds_, cell, workdir, rc, guard_s=None, rc_corner="nominal"):
        if rc:
            raise MagicError("planted R+C failure")
        return real(gds_, cell, workdir, rc, guard_s, rc_corner)
    monkeypatch.setattr(pex, "extract", broken)
    rep = pex.pex("tiny", gds, sch)
    assert rep["passed"] and rep["mode"] == "C"
    assert "C ONLY" in rep["fallback_reason"] and "planted" in rep["fallback_reason"]
    assert "C ONLY" in Path(rep["output"]).read_text()
    assert not pex.pex("tiny", gds, sch, mode="rc")["passed"]


def test_large_rc_network_falls_back_to_c_by_count(build):
    gds, sch = _tiny(build)
    rep = pex.pex("tiny", gds, sch, max_rc_resistors=3)     # tiny's network has 4 resistors
    assert rep["passed"] and rep["mode"] == "C" and rep["counts"]["R"] == 0
    assert "4 resistors, more than 3" in rep["fallback_reason"]
    rc = Path(rep["rc_netlist"]["netlist"])
    assert rep["rc_netlist"]["counts"]["R"] == 4 and pex.Extracted(rc, "tiny").ports == list(SCH_ORDER)
    assert "C ONLY" in Path(rep["output"]).read_text()
    assert pex.pex("tiny", gds, sch, max_rc_resistors=4)["mode"] == "R+C"
    assert pex.pex("tiny", gds, sch, mode="rc", max_rc_resistors=3)["mode"] == "R+C"


def test_cli_exit_status(build):
    gds, sch = _tiny(build)
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch), "--rc", "nominal"]) == 0
    gds.unlink()
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch), "--rc", "nominal"]) == 1


@pytest.mark.skipif(not shutil.which("ngspice"), reason="needs ngspice")
def test_units_give_the_schematic_current(build):
    """The extracted device (w=1 l=0.15, bare micrometres) against an instance written
    as the schematic writes W and L (W=1 L=0.15) under the library's scale=1u, with the
    extracted diffusion areas (the schematic's own ad/as/nrd estimates are a modelling
    difference, not a unit one): same current for the C-only view (capacitors do not
    change DC), a little less for R+C (series resistance)."""
    gds, sch = _tiny(build)
    c = Path(pex.pex("tiny", gds, sch, mode="c")["output"])
    c_text = c.read_text().replace(".subckt tiny ", ".subckt tiny_c ")
    rc = Path(pex.pex("tiny", gds, sch, mode="rc")["output"])
    rc_text = rc.read_text()
    m = re.search(r"^X0 .* (ad=\S+ pd=\S+ as=\S+ ps=\S+) w=1 l=0.15$", c.read_text(), re.M)
    assert m, c.read_text()
    sch_inst = tiny.schematic(top="tiny_s", ports=SCH_ORDER, params=m.group(1), end=False)
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = build / "units.sp"
    deck.write_text(
        f"* units\n.lib {lib} tt\n{c_text}\n{rc_text}\n{sch_inst}\n"
        "vg g 0 1.8\nvd1 d1 0 1.8\nvd2 d2 0 1.8\nvd3 d3 0 1.8\n"
        "xs 0 g d1 0 tiny_s\nxc 0 g d2 0 tiny_c\nxr 0 g d3 0 tiny\n"
        ".control\nset num_threads=1\nop\nprint i(vd1) i(vd2) i(vd3)\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=build,
                       stdin=subprocess.DEVNULL, timeout=300)
    vals = dict(re.findall(r"^i\((vd\d)\)\s*=\s*(\S+)", p.stdout, re.M))
    assert set(vals) == {"vd1", "vd2", "vd3"}, p.stdout + p.stderr
    i_s, i_c, i_r = (-float(vals[k]) for k in ("vd1", "vd2", "vd3"))
    assert 1e-4 < i_s < 1e-3                   # about 0.48 mA for W=1 L=0.15 at 1.8 V
    assert i_c == pytest.approx(i_s, rel=1e-6)
    assert 0.7 * i_s < i_r < i_s


def test_rc_keeps_the_capacitance_of_an_unlabelled_net(build):
    # Magic 8.3.629's own R+C output drops the capacitors of a net that is not a port
    # (here the drain, without a label); the assembled netlist has the C-only values
    gds = tiny.draw(build / "in" / "t2.gds", top="t2", ports=("G", "S", "B"))
    sch = build / "in" / "t2.spice"
    sch.write_text(".subckt t2 G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")
    c = pex.pex("t2", gds, sch, mode="c")
    rc = pex.pex("t2", gds, sch)
    assert rc["passed"] and rc["mode"] == "R+C", rc["reason"]
    assert "#" not in Path(c["output"]).read_text()   # the bench runner drops nodes named with '#'
    raw = (build / "build" / "t2" / "pex" / "extract" / "nominal" / "rc" / "t2_rc.spice").read_text()
    assert not re.search(r"^C\S* a_\S+ (S|G) ", raw, re.M)   # the loss this step repairs
    d = [n for n in c["per_net"] if n.startswith("a_")][0]
    assert rc["per_net"][d.rstrip("#")]["total_fF"] == pytest.approx(c["per_net"][d]["total_fF"], rel=1e-6)


def test_rc_corners_are_the_specifications():
    """The RC corners the flow can extract are the specification's names, and every pair exists."""
    from covast import spec as spec_mod
    sp = spec_mod.load_spec()
    assert tuple(pex.RC_VARIANT) == spec_mod.RC_CORNERS
    for proc, rc in sp["corners"]["rc_pairs"].items():
        assert rc in pex.RC_VARIANT
    # slow devices with high RC, fast with low RC: the pairing the specification states
    assert sp["corners"]["rc_pairs"]["ss"] == "hrhc" and sp["corners"]["rc_pairs"]["ff"] == "lrlc"
    assert pex.style_tcl("nominal") == "extract style ngspice()"
    assert pex.style_tcl("hrhc") == "extract style ngspice(hrhc)"


def test_rc_corners_needed_by_the_ci_set():
    assert pex.rc_corners_needed("ladder21", "ci") == ["nominal", "hrhc", "lrlc"]
    assert pex.rc_corners_needed("ladder21", "tt_27") == ["nominal"]
    assert pex.rc_corners_needed("ladder21", "ss_m40,ff_125") == ["hrhc", "lrlc"]
