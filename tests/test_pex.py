"""Parasitic extraction: port order, extresist correction, MIM overlap, units, the reduced
R+C view and its failures (no fallback to C only), the network reduction itself, and the
reduced network of the cell held against the unreduced one.

Nothing here skips: a missing tool fails the test that needs it, with a message."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from covast.paths import pdk_root
from covast.signoff import devices as dv
from covast.signoff import pex, rcnet
from covast.signoff.magic_util import MagicError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "lvs"))
import tiny  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pex"
SCH_ORDER = ("S", "G", "D", "B")   # Magic writes D G S B (label order): the wrapper must reorder


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path / "build"))
    return tmp_path


def need(tool_name):
    """A tool the machine must provide: missing, the test FAILS (never skips)."""
    assert shutil.which(tool_name), (f"{tool_name} is not on PATH: this test needs it (a tool the machine "
                                     "must provide)")


def _tiny(tmp, ports=SCH_ORDER, sch_text=None):
    need("magic")
    gds = tiny.draw(tmp / "in" / "tiny.gds")
    sch = tmp / "in" / "tiny.spice"
    sch.write_text(sch_text if sch_text is not None else tiny.schematic(ports=ports))
    return gds, sch


def _mim(tmp, size=25.0, **kw):
    need("magic")
    gds = tiny.draw_mim(tmp / "in" / "mim.gds", size=size, **kw)
    sch = tmp / "in" / "mim.spice"
    sch.write_text(tiny.mim_schematic(size=size))
    return gds, sch


def test_rc_extraction_with_schematic_port_order(build):
    gds, sch = _tiny(build)
    rep = pex.pex("tiny", gds, sch)
    assert rep["passed"] and rep["signed_off"], rep["reason"]
    assert rep["mode"] == "R+C"
    assert rep["view"] == {"extraction": "R+C", "reduction": pex.REDUCTION, "resistors_unreduced": 4,
                           "resistors": rep["counts"]["R"], "limit": pex.MAX_RC_RESISTORS}
    assert Path(rep["unreduced"]["netlist"]).is_file() and rep["unreduced"]["counts"]["R"] == 4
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


def _planted_extract(monkeypatch, plant, corners=None):
    """Wrap pex.extract: `plant(out_path)` runs on the R+C output of the given RC corners."""
    real = pex.extract

    def wrapped(gds_, cell, workdir, rc, guard_s=None, rc_corner="nominal"):
        out, run_ = real(gds_, cell, workdir, rc, guard_s, rc_corner)
        if rc and (corners is None or rc_corner in corners):
            plant(out)
        return out, run_
    monkeypatch.setattr(pex, "extract", wrapped)


def _garble(out: Path):
    text = out.read_text()
    k = text.rindex(".ends")
    out.write_text(text[:k] + (CASES / "garbled_rc_tail.spice").read_text() + text[k:])


def _no_outputs(rep, cell="tiny", rc="nominal"):
    assert not Path(rep["output"]).exists()
    assert not pex.unreduced_netlist(cell, rc).exists()
    assert not pex.c_only_netlist(cell, rc).exists()      # nothing else is put in its place


def test_rc_failure_fails_and_nothing_falls_back(build, monkeypatch):
    gds, sch = _tiny(build)
    real = pex.extract

    def broken(gds_, cell, workdir, rc, guard_s=None, rc_corner="nominal"):
        if rc:
            raise MagicError("planted R+C failure")
        return real(gds_, cell, workdir, rc, guard_s, rc_corner)
    monkeypatch.setattr(pex, "extract", broken)
    rep = pex.pex("tiny", gds, sch)
    assert not rep["passed"] and not rep["signed_off"]
    assert "planted R+C failure" in rep["reason"]
    _no_outputs(rep)
    assert json.loads((build / "build" / "tiny" / "signoff" / "pex_nominal.json").read_text())["passed"] is False
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch), "--rc", "nominal"]) == 1


@pytest.mark.parametrize("plant", ["garbled", "no_resistors", "no_res_ext", "empty"])
def test_garbled_rc_output_fails(build, monkeypatch, plant):
    gds, sch = _tiny(build)

    def do(out: Path):
        if plant == "garbled":
            _garble(out)
        elif plant == "no_resistors":            # an R+C output that is C only
            out.write_text("\n".join(ln for ln in out.read_text().splitlines() if not ln.startswith("R")) + "\n")
        elif plant == "no_res_ext":
            (out.parent / "tiny.res.ext").unlink()
        else:
            out.write_text("")
    _planted_extract(monkeypatch, do)
    rep = pex.pex("tiny", gds, sch)
    assert not rep["passed"] and rep["reason"].startswith("PEX failed")
    _no_outputs(rep)


def test_reduced_network_just_past_the_limit_fails(build):
    gds, sch = _tiny(build)
    n = pex.pex("tiny", gds, sch)["view"]["resistors"]
    assert n >= 1
    at = pex.pex("tiny", gds, sch, max_rc_resistors=n)          # at the limit: passes
    assert at["passed"] and at["view"]["limit"] == n and at["view"]["resistors"] == n
    over = pex.pex("tiny", gds, sch, max_rc_resistors=n - 1)    # limit + 1 resistors: fails
    assert not over["passed"] and f"{n} resistors" in over["reason"] and f"limit of {n - 1}" in over["reason"]
    assert over["view"]["resistors"] == n and over["view"]["limit"] == n - 1
    _no_outputs(over)


def test_c_only_mode_is_never_the_signed_off_view(build):
    gds, sch = _tiny(build)
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch), "--rc", "nominal",
                     "--mode", "c"]) == 0
    sig = build / "build" / "tiny" / "signoff"
    assert not (sig / "pex.json").exists() and not (sig / "pex_nominal.json").exists()
    assert not pex.pex_netlist("tiny", "nominal").exists()     # the bench's netlist is not written
    rep = json.loads((sig / "pex_nominal_c_only.json").read_text())
    summ = json.loads((sig / "pex_c_only.json").read_text())
    for r in (rep, summ):
        assert r["signed_off"] is False and "NOT the signed-off view" in r["view"]["note"]
    assert "C ONLY" in pex.c_only_netlist("tiny", "nominal").read_text()


def test_missing_magic_fails_with_a_clear_message(build, monkeypatch, tmp_path):
    gds, sch = _tiny(build)
    empty = tmp_path / "nobin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    rep = pex.pex("tiny", gds, sch)
    assert not rep["passed"] and "magic not found on PATH" in rep["reason"]
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch), "--rc", "nominal"]) == 1


def test_one_rc_corner_failing_fails_the_summary(build, monkeypatch):
    """Planted: the R+C output of hrhc alone is garbled; nominal and lrlc pass; the summary fails."""
    gds, sch = _tiny(build)
    _planted_extract(monkeypatch, _garble, corners=("hrhc",))
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch),
                     "--rc", "nominal,hrhc,lrlc"]) == 1
    sig = build / "build" / "tiny" / "signoff"
    summ = json.loads((sig / "pex.json").read_text())
    assert summ["passed"] is False and summ["signed_off"] is False and summ["failed_rc_corners"] == ["hrhc"]
    assert {k: v["passed"] for k, v in summ["details"].items()} == {"nominal": True, "hrhc": False, "lrlc": True}
    assert summ["view"]["resistors"]["nominal"] >= 1 and summ["view"]["resistors"]["hrhc"] is None
    assert pex.pex_netlist("tiny", "lrlc").exists() and not pex.pex_netlist("tiny", "hrhc").exists()
    # and without the plant every corner passes
    monkeypatch.undo()
    monkeypatch.setenv("COVAST_BUILD", str(build / "build"))
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch),
                     "--rc", "nominal,hrhc,lrlc"]) == 0
    summ = json.loads((sig / "pex.json").read_text())
    assert summ["passed"] and summ["signed_off"] and summ["failed_rc_corners"] == []
    assert set(summ["view"]) == {"extraction", "reduction", "resistors_unreduced", "resistors", "limit"}
    assert summ["view"]["extraction"] == "R+C" and set(summ["view"]["resistors"]) == {"nominal", "hrhc", "lrlc"}


def test_summary_needs_every_corner():
    ok = {"rc_corner": "nominal", "passed": True, "mode": "R+C", "output": "x", "reason": "",
          "view": {"resistors_unreduced": 4, "resistors": 3}}
    assert pex.summarize("c", ["nominal"], [ok])["passed"]
    assert not pex.summarize("c", ["nominal", "hrhc"], [ok])["passed"]   # a corner not run
    assert not pex.summarize("c", [], [])["passed"]
    assert not pex.summarize("c", ["nominal"], [ok], mode="c")["signed_off"]


def test_cli_exit_status(build):
    gds, sch = _tiny(build)
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch), "--rc", "nominal"]) == 0
    gds.unlink()
    assert pex.main(["--cell", "tiny", "--gds", str(gds), "--netlist", str(sch), "--rc", "nominal"]) == 1


def test_units_give_the_schematic_current(build):
    """The extracted device (w=1 l=0.15, bare micrometres) against an instance written
    as the schematic writes W and L (W=1 L=0.15) under the library's scale=1u, with the
    extracted diffusion areas (the schematic's own ad/as/nrd estimates are a modelling
    difference, not a unit one): same current for the C-only view (capacitors do not
    change DC), a little less for R+C (series resistance)."""
    need("ngspice")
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


# ------------------------------------------------------------ the network reduction
def _reff(resistors, a, b):
    """DC resistance between a and b, computed here by dense nodal analysis (independent of
    rcnet): inject 1 A at a, take it out at b, ground b, read v(a)."""
    import numpy as np
    nodes = sorted({n for r in resistors for n in r[:2]})
    ix = {n: i for i, n in enumerate(nodes)}
    m = np.zeros((len(nodes), len(nodes)))
    for x, y, ohm in resistors:
        g = 1.0 / ohm
        m[ix[x], ix[x]] += g
        m[ix[y], ix[y]] += g
        m[ix[x], ix[y]] -= g
        m[ix[y], ix[x]] -= g
    keep = [i for i in range(len(nodes)) if i != ix[b]]
    rhs = np.zeros(len(nodes))
    rhs[ix[a]] = 1.0
    v = np.linalg.solve(m[np.ix_(keep, keep)], rhs[keep])
    return float(v[keep.index(ix[a])])


def _caps(caps):
    out = {}
    for a, b, v in caps:
        k = tuple(sorted((a, b)))
        out[k] = out.get(k, 0.0) + v
    return out


def test_reduce_series():
    r, c, st = rcnet.reduce([("A", "m", 1.0), ("m", "B", 2.0)], [("m", "GND", 3.0)], {"A", "B", "GND"})
    assert r == [("A", "B", pytest.approx(3.0))]
    # the 3 fF of m split by conductance: 1 S toward A, 0.5 S toward B
    assert _caps(c) == {("A", "GND"): pytest.approx(2.0), ("B", "GND"): pytest.approx(1.0)}
    assert st["resistors_in"] == 2 and st["resistors_out"] == 1 and st["internal_nodes_left"] == 0


def test_reduce_parallel_and_dangling():
    r, c, _ = rcnet.reduce([("A", "B", 2.0), ("B", "A", 2.0), ("B", "d", 5.0), ("d", "e", 1.0)],
                           [("e", "X", 1.5)], {"A", "B", "X"})
    assert r == [("A", "B", pytest.approx(1.0))]               # 2 || 2; the dangling branch d-e is gone
    assert _caps(c) == {("B", "X"): pytest.approx(1.5)}        # ...and its capacitance sits on B


def test_reduce_star_to_delta():
    arms = {"A": 1.0, "B": 2.0, "C": 3.0}
    res = [(k, "s", v) for k, v in arms.items()]
    r, c, _ = rcnet.reduce(res, [("s", "G", 6.0)], {"A", "B", "C", "G"})
    got = {(a, b): v for a, b, v in r}
    num = 1 * 2 + 2 * 3 + 3 * 1
    assert got == {("A", "B"): pytest.approx(num / 3), ("A", "C"): pytest.approx(num / 2),
                   ("B", "C"): pytest.approx(num / 1)}
    g = {k: 1 / v for k, v in arms.items()}
    tot = sum(g.values())
    assert _caps(c) == {(k, "G"): pytest.approx(6.0 * g[k] / tot) for k in arms}
    for a, b in (("A", "B"), ("A", "C"), ("B", "C")):
        assert _reff(r, a, b) == pytest.approx(_reff(res, a, b), rel=1e-12)


def test_reduce_keeps_a_device_terminal():
    # t is a device terminal in the middle of a chain: it stays, the other two inner nodes go
    res = [("A", "x", 1.0), ("x", "t", 1.0), ("t", "y", 1.0), ("y", "B", 1.0)]
    r, c, st = rcnet.reduce(res, [("x", "Z", 1.0), ("t", "Z", 1.0), ("y", "Z", 1.0)], {"A", "B", "t", "Z"})
    assert sorted(r) == [("A", "t", pytest.approx(2.0)), ("B", "t", pytest.approx(2.0))]
    assert _caps(c) == {("A", "Z"): pytest.approx(0.5), ("B", "Z"): pytest.approx(0.5),
                        ("Z", "t"): pytest.approx(2.0)}


def _grid(n, r=1.0):
    res = []
    for i in range(n):
        for j in range(n):
            if i + 1 < n:
                res.append((f"g{i}_{j}", f"g{i + 1}_{j}", r * (1 + 0.1 * j)))
            if j + 1 < n:
                res.append((f"g{i}_{j}", f"g{i}_{j + 1}", r * (1 + 0.07 * i)))
    return res


def test_reduce_mesh_conserves_resistance_and_capacitance():
    """A 7x7 mesh (the kind of via and plate mesh Magic writes) with five terminals, a
    coupling to another net and ground capacitance on every node: fewer resistors, every
    terminal-pair resistance and every net-pair capacitance kept."""
    res = _grid(7)
    nodes = sorted({n for x in res for n in x[:2]})
    caps = [(n, "SUB", 0.1 + 0.01 * k) for k, n in enumerate(nodes)] + [("g3_3", "OTHER", 2.0), ("g0_6", "OTHER", 0.5)]
    terms = {"g0_0", "g6_6", "g0_6", "g6_0", "g3_2"}
    r, c, st = rcnet.reduce(res, caps, terms | {"SUB", "OTHER"})
    assert st["resistors_out"] < len(res) and st["resistors_out"] == len(r)
    for a in sorted(terms):
        for b in sorted(terms):
            if a < b:
                assert _reff(r, a, b) == pytest.approx(_reff(res, a, b), rel=1e-9)
    net = lambda n: n if n in ("SUB", "OTHER") else "W"     # noqa: E731
    want, got = rcnet.net_capacitance(caps, net), rcnet.net_capacitance(c, net)
    assert set(want) == set(got)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-12)
    # every node left is a terminal or a node that still carries resistors (none dangling)
    left = {n for x in r for n in x[:2]}
    assert terms <= left


def test_reduce_is_deterministic():
    res = _grid(6)
    caps = [("g2_2", "SUB", 1.0), ("g4_1", "SUB", 2.0)]
    terms = {"g0_0", "g5_5", "g0_5", "SUB"}
    a = rcnet.reduce(res, caps, terms)
    assert rcnet.reduce(res, caps, terms) == a                 # the same input: the same output
    # input in another order: the same nodes eliminated (the choice goes by counts and
    # names), values equal up to the rounding of sums taken in another order
    b = rcnet.reduce(list(reversed(res)), list(reversed(caps)), set(sorted(terms, reverse=True)))
    assert [x[:2] for x in a[0]] == [x[:2] for x in b[0]] and a[2] == b[2]
    assert [x[2] for x in a[0]] == pytest.approx([x[2] for x in b[0]], rel=1e-12)
    assert [x[:2] for x in a[1]] == [x[:2] for x in b[1]]


def test_reduce_refuses_what_it_cannot_keep():
    with pytest.raises(rcnet.ReductionError):                  # a capacitor inside one net
        rcnet.reduce([("A", "m", 1.0), ("m", "B", 1.0)], [("m", "A", 1.0)], {"A", "B"})
    with pytest.raises(rcnet.ReductionError):
        rcnet.reduce([("A", "B", 0.0)], [], {"A", "B"})
    with pytest.raises(rcnet.ReductionError):
        rcnet.reduce([("A", "B", -1.0)], [], {"A", "B"})


def test_effective_resistances_against_nodal_analysis():
    res = _grid(5) + [("g0_0", "t", 0.5)]
    terms = ["g0_0", "g4_4", "g2_3", "t"]
    got = rcnet.effective_resistances(res, terms)
    assert len(got) == 6
    for (a, b), v in got.items():
        assert v == pytest.approx(_reff(res, a, b), rel=1e-10)
    assert rcnet.effective_resistances([("a", "b", 1.0), ("c", "d", 2.0)], ["a", "c"]) == {}   # two pieces


# ------------------------------------------- the cell's reduced network against the unreduced
CELL = "ladder21"
# the nets that carry the load current: the stack's rails and the flying-capacitor plates
POWER_NETS = ("VTOP", "VMID", "VSS", "TA", "TB", "BA", "BB")
REDUCED_R_TOL = 0.01          # 1 %: the bound this test holds on every terminal pair's DC resistance


@pytest.fixture(scope="module")
def cell_pex(tmp_path_factory):
    """The cell's schematic netlist, GDS and R+C extraction at the nominal RC corner, made
    afresh in a temporary build folder."""
    need("magic")
    root = tmp_path_factory.mktemp("cellpex") / "build"
    env = {**__import__("os").environ, "COVAST_BUILD": str(root)}
    py = sys.executable
    for cmd in ([py, "-m", "covast.sim.netlist", "--cell", CELL], [py, "-m", f"covast.layout.{CELL}"],
                [py, "-m", "covast.signoff.pex", "--cell", CELL, "--rc", "nominal"]):
        p = subprocess.run(cmd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                           cwd=Path(__file__).parent.parent)
        assert p.returncode == 0, f"{' '.join(cmd[2:])} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    rep = json.loads((root / CELL / "signoff" / "pex_nominal.json").read_text())
    return rep, Path(rep["unreduced"]["netlist"]), Path(rep["output"])


def _net(node):
    return re.sub(r"\.[tn]\d+$", "", node)


def _terminal_resistances(ex, net):
    """DC resistance between every pair of device terminals on one net: the net's
    conductance matrix, written here (sparse LU, the first terminal grounded)."""
    import numpy as np
    import scipy.sparse as sps
    import scipy.sparse.linalg as spl
    res = [(a, b, v) for _n, a, b, v in ex.res if _net(a) == net]
    assert all(_net(b) == net for _a, b, _v in res), f"a resistor of {net} leaves the net"
    terms = sorted({n for el in ex.devices for n in el.nodes if _net(n) == net})
    nodes = sorted({n for r in res for n in r[:2]} | set(terms))
    ix = {n: i for i, n in enumerate(nodes)}
    i_, j_, g_ = [], [], []
    for a, b, v in res:
        g = 1.0 / v
        i_ += [ix[a], ix[b], ix[a], ix[b]]
        j_ += [ix[a], ix[b], ix[b], ix[a]]
        g_ += [g, g, -g, -g]
    lap = sps.coo_matrix((g_, (i_, j_)), shape=(len(nodes),) * 2).tocsc()
    ref = ix[terms[0]]
    rest = [i for i in range(len(nodes)) if i != ref]
    pos = {i: k for k, i in enumerate(rest)}
    lu = spl.splu(lap[rest][:, rest].tocsc())
    cols = [pos[ix[t]] for t in terms[1:]]
    rhs = np.zeros((len(rest), len(cols)))
    for k, c in enumerate(cols):
        rhs[c, k] = 1.0
    z = lu.solve(rhs)
    zz = z[cols, :]                      # potentials at the terminals, per injected terminal
    out = {}
    for a in range(len(terms)):
        for b in range(a + 1, len(terms)):
            if a == 0:
                r = zz[b - 1, b - 1]
            else:
                r = zz[a - 1, a - 1] + zz[b - 1, b - 1] - 2 * zz[a - 1, b - 1]
            out[(terms[a], terms[b])] = float(r)
    return out


def test_cell_reduced_network_keeps_terminal_resistance_and_capacitance(cell_pex):
    rep, unreduced, reduced = cell_pex
    u, r = pex.Extracted(unreduced, CELL), pex.Extracted(reduced, CELL)
    assert rep["view"]["resistors"] == len(r.res) < rep["view"]["resistors_unreduced"] == len(u.res)
    assert len(r.res) <= pex.MAX_RC_RESISTORS
    assert sorted(el.raw for el in u.devices) == sorted(el.raw for el in r.devices)
    worst = {}
    for net in POWER_NETS:
        ru, rr = _terminal_resistances(u, net), _terminal_resistances(r, net)
        assert len(ru) > 10 and set(ru) == set(rr), net
        for k, v in ru.items():
            assert v > 0 and abs(rr[k] - v) <= REDUCED_R_TOL * v, (net, k, v, rr[k])
        worst[net] = max(abs(rr[k] - v) / v for k, v in ru.items())
    # the total capacitance of each net, and per net pair, is kept exactly (rounding only)
    def totals(ex):
        per_net, per_pair = {}, {}
        for _n, a, b, v in ex.caps:
            na, nb = _net(a), _net(b)
            assert na != nb
            for n in (na, nb):
                per_net[n] = per_net.get(n, 0.0) + v
            k = tuple(sorted((na, nb)))
            per_pair[k] = per_pair.get(k, 0.0) + v
        return per_net, per_pair
    (nu, pu), (nr, pr) = totals(u), totals(r)
    assert set(nu) == set(nr) and set(pu) == set(pr)
    for k in nu:
        assert nr[k] == pytest.approx(nu[k], rel=1e-9, abs=1e-9), k
    for k in pu:
        assert pr[k] == pytest.approx(pu[k], rel=1e-9, abs=1e-9), k
    assert set(POWER_NETS) <= set(nu)
    # the step's own check agrees
    assert rep["reduction"]["check"]["largest_rel_dR"] < 1e-6
    print("largest relative DC-resistance difference per power net:", worst)


def test_node_rank_does_not_depend_on_magics_numbering(tmp_path):
    a = tmp_path / "a.res.ext"
    a.write_text('scale 1000 1 500000\nrnode "N.t1" 0 5.0 10 20 0\nrnode "N.n0" 0 3.0 10 20 0\n'
                 'rnode "N.n1" 0 3.0 5 20 0\nrnode "M.n0" 0 1.0 0 0 0\n')
    b = tmp_path / "b.res.ext"            # the same network, Magic's other numbering
    b.write_text('scale 1000 1 500000\nrnode "N.t7" 0 5.0 10 20 0\nrnode "N.n9" 0 3.0 10 20 0\n'
                 'rnode "N.n4" 0 3.0 5 20 0\nrnode "M.n2" 0 1.0 0 0 0\n')
    ra = pex.node_rank(pex.read_rnodes(a), pex.base_namer(pex.read_res_ext(a)))
    rb = pex.node_rank(pex.read_rnodes(b), pex.base_namer(pex.read_res_ext(b)))
    assert [n for n in sorted(ra, key=ra.get)] == ["M.n0", "N.n1", "N.n0", "N.t1"]
    assert [n for n in sorted(rb, key=rb.get)] == ["M.n2", "N.n4", "N.n9", "N.t7"]
    assert pex.read_res_ext(a)["N.t1"] == pytest.approx(5e-3)          # attofarad -> fF
    bad = tmp_path / "bad.res.ext"
    bad.write_text('rnode "N.t1" 0 5.0 10\n')
    with pytest.raises(pex.PexError):
        pex.read_rnodes(bad)


SHORT_PERIODS = 4              # the short transient: the last period is compared
# Tolerances, each about 4-20 times the difference measured (the document "Parasitic
# extraction", section "Measurements"): the reduction moves capacitance between nodes of
# one net, which shows in the edges' local peaks more than in the means.
SHORT_MEAN_TOL = 0.5e-3        # V, each kept power-net terminal's mean voltage (measured 0.12 mV)
SHORT_PEAK_TOL = 5e-3          # V, its least and greatest voltage (measured 2.33 mV)
SHORT_Q_REL_TOL = 1e-4         # the charge drawn from the stack's source (measured 5.5e-6)


def _short_run(folder: Path, dut: Path, nodes: list[str], model: Path) -> subprocess.Popen:
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                                       "set strict_errorhandling\noptran 1 1 1 0 0 0\n")
    t0, t1 = (SHORT_PERIODS - 1) * 100e-9, SHORT_PERIODS * 100e-9
    meas = [f"meas tran q_top INTEG i(vtop) from={t0} to={t1}"]
    for k, n in enumerate(nodes):
        v = f"v(x1.{n.lower()})"
        meas += [f"meas tran a{k} AVG {v} from={t0} to={t1}", f"meas tran x{k} MAX {v} from={t0} to={t1}",
                 f"meas tran n{k} MIN {v} from={t0} to={t1}"]
    bench = (CASES / "short_bench.spice").read_text().replace("DUT_CELL", CELL)
    (folder / "deck.cir").write_text(
        f"* short transient, reduced against unreduced\n.include \"{model}\"\n.include \"{dut}\"\n"
        ".param vtop_v=2.4 i_up=200e-6 i_lo=140e-6 c_load=1e-9 f_sw=10e6 t_dead=2e-9\n.temp 27\n"
        f"{bench}\n.control\ntran 1n {t1} 0 1n\n" + "\n".join(meas) + "\necho SHORT_END\nquit 0\n.endc\n.end\n")
    return subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)


def test_cell_reduced_network_short_transient(cell_pex, tmp_path):
    """The cheap CI check of the dynamics (the full bench on the unreduced network takes
    about 10 min a run, so that comparison is a recorded run, see the document "Parasitic
    extraction", section "Measurements"): a short transient of both networks at tt_27 with
    30 % imbalance; over the last period, every kept device terminal on a power net has the
    same mean voltage within SHORT_MEAN_TOL and the same least and greatest voltage within
    SHORT_PEAK_TOL, and the charge drawn from the stack agrees within SHORT_Q_REL_TOL."""
    need("ngspice")
    from covast import corners as corners_mod
    rep, unreduced, reduced = cell_pex
    r = pex.Extracted(reduced, CELL)
    nodes = sorted({n for el in r.devices for n in el.nodes if _net(n) in POWER_NETS})
    assert len(nodes) > 100
    model = corners_mod.model_include("tt", tmp_path / "models")
    procs = {name: _short_run(tmp_path / name, dut, nodes, model)
             for name, dut in (("unreduced", unreduced), ("reduced", reduced))}
    vals = {}
    for name, p in procs.items():
        out, _ = p.communicate(timeout=1800)
        assert p.returncode == 0 and "SHORT_END" in out, f"{name}: ngspice failed\n{out[-3000:]}"
        got = dict(re.findall(r"^(q_top|[axn]\d+)\s*=\s*(\S+)", out, re.M))
        assert len(got) == 1 + 3 * len(nodes), f"{name}: {len(got)} measures of {1 + 3 * len(nodes)}"
        vals[name] = {k: float(v) for k, v in got.items()}
    u, d = vals["unreduced"], vals["reduced"]
    assert abs(d["q_top"] - u["q_top"]) <= SHORT_Q_REL_TOL * abs(u["q_top"]), (u["q_top"], d["q_top"])
    for kind, tol in (("a", SHORT_MEAN_TOL), ("x", SHORT_PEAK_TOL), ("n", SHORT_PEAK_TOL)):
        diff, key = max((abs(d[k] - u[k]), k) for k in u if k[0] == kind)
        node = nodes[int(key[1:])]
        print(f"{'mean' if kind == 'a' else 'greatest' if kind == 'x' else 'least'}: largest difference "
              f"{diff * 1e3:.4f} mV at {node} ({u[key]:.6f} V unreduced)")
        assert diff <= tol, f"{node}: {kind} differs by {diff * 1e3:.4f} mV, more than {tol * 1e3:g} mV"
    print(f"charge from the stack: {u['q_top']:.6e} C unreduced, {d['q_top']:.6e} C reduced")


def _pair_netlists(tmp, r_red=3.0, c_red=1.0):
    un = tmp / "un.spice"
    un.write_text(".subckt c A B\nX0 A.t0 B.t0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
                  "C0 A.n0 B.t0 1f\nR0 A A.n0 1\nR1 A.n0 A.t0 2\nR2 B B.t0 4\n.ends\n")
    red = tmp / "red.spice"
    red.write_text(".subckt c A B\nX0 A.t0 B.t0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
                   f"C0 A B.t0 {c_red * 2 / 3:.15g}f\nC1 A.t0 B.t0 {c_red / 3:.15g}f\n"
                   f"R0 A A.t0 {r_red:.15g}\nR1 B B.t0 4\n.ends\n")
    return un, red


def test_check_reduction_just_past_its_tolerances(tmp_path):
    base = lambda n: re.sub(r"\.[tn]\d+$", "", n)     # noqa: E731
    ok = pex.check_reduction(*_pair_netlists(tmp_path), "c", base)
    assert ok["terminal_pairs"] == 2 and ok["net_pairs"] == 1
    rt, ct = pex.REDUCTION_R_REL_TOL, pex.REDUCTION_C_REL_TOL
    pex.check_reduction(*_pair_netlists(tmp_path, r_red=3.0 * (1 + 0.5 * rt)), "c", base)
    with pytest.raises(pex.PexError, match="DC resistance"):
        pex.check_reduction(*_pair_netlists(tmp_path, r_red=3.0 * (1 + 2 * rt)), "c", base)
    pex.check_reduction(*_pair_netlists(tmp_path, c_red=1.0 + 0.5 * (ct + pex.REDUCTION_C_ABS_TOL_FF)), "c", base)
    with pytest.raises(pex.PexError, match="capacitance"):
        pex.check_reduction(*_pair_netlists(tmp_path, c_red=1.0 + 2 * (ct + pex.REDUCTION_C_ABS_TOL_FF)),
                            "c", base)
