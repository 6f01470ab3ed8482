"""Schematic generation, xschem netlisting and the netlist's own checks."""
import copy
import json
import re
import shutil

import pytest

from covast import paths
from covast.sim import netlist as nl

PORT_LINE = ".subckt ladder21 VTOP VMID VSS P1U P2U P1L P2L"


@pytest.fixture(scope="module")
def sizing():
    return nl.load_sizing()


@pytest.fixture(scope="module")
def sch_netlist(tmp_path_factory):
    """The committed schematic netlisted by xschem into a private folder."""
    out = tmp_path_factory.mktemp("netlist") / "ladder21.spice"
    path, counts = nl.netlist_schematic(out=out, against_sizing=True)
    return path.read_text(), counts


# --------------------------------------------------------------------------- generator
def test_committed_schematic_equals_generator_output(sizing):
    cell = paths.CELLS / "ladder21"
    assert (cell / "ladder21.sch").read_text() == nl.gen_sch(sizing), \
        "ladder21.sch differs from the sizing file: run python -m covast.sim.netlist --gen-sch"
    assert (cell / "ladder21.sym").read_text() == nl.gen_sym()


def test_generator_follows_the_sizing(sizing):
    s = copy.deepcopy(sizing)
    s["caps"]["CF"]["count"] = 3
    s["devices"]["S1"]["nf"] = 2
    s["devices"]["S1"]["w_finger"] = 1.5
    text = nl.gen_sch(s)
    assert "name=CFA[2:0]" in text and "name=CFB[2:0]" in text
    block = re.search(r"\{name=S1A\n(.*?)\}", text, re.S).group(1)
    assert "W=3\n" in block and "nf=2\n" in block
    # a single unit is a plain instance, not a vector
    s["caps"]["CD"]["count"] = 1
    assert "name=CDU W=" in nl.gen_sch(s)


def test_generator_is_deterministic(sizing):
    assert nl.gen_sch(sizing) == nl.gen_sch(copy.deepcopy(sizing))


def test_fmt_numbers():
    assert [nl.fmt(x) for x in (80.0, 0.15, 5.0 * 14, 0.42 * 3, 1e-3)] == ["80", "0.15", "70", "1.26", "0.001"]


# --------------------------------------------------------------------------- sizing file
def _write(tmp_path, data):
    p = tmp_path / "sizing.json"
    p.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return p


@pytest.mark.parametrize("mutate", [
    lambda d: d["devices"].pop("S3"),
    lambda d: d["devices"]["S1"].update(model="sky130_fd_pr__nfet_01v8"),      # wrong polarity
    lambda d: d["devices"]["INV2N"].update(model="nokit_nfet"),
    lambda d: d["devices"]["S4"].update(nf=0),
    lambda d: d["devices"]["S4"].update(nf=2.5),
    lambda d: d["devices"]["S2"].update(L=-0.15),
    lambda d: d["devices"].update(S9={"model": "sky130_fd_pr__nfet_01v8", "L": 0.15, "w_finger": 1, "nf": 1}),
    lambda d: d["caps"]["CF"].pop("count"),
    lambda d: d["caps"]["CD"].update(model="sky130_fd_pr__cap_mim_m3_2"),
    lambda d: d.pop("f_sw_hz"),
    lambda d: d.update(t_dead_s=0),
])
def test_bad_sizing_fails(tmp_path, sizing, mutate):
    d = copy.deepcopy(sizing)
    mutate(d)
    with pytest.raises(nl.SizingError):
        nl.load_sizing(_write(tmp_path, d))


def test_missing_or_garbled_sizing_fails(tmp_path):
    with pytest.raises(nl.SizingError):
        nl.load_sizing(tmp_path / "none.json")
    with pytest.raises(nl.SizingError):
        nl.load_sizing(_write(tmp_path, '{"devices": '))


# --------------------------------------------------------------------------- xschem netlist
def test_xschem_netlist_ports_and_counts(sch_netlist, sizing):
    text, counts = sch_netlist
    subckt = re.findall(r"(?im)^\.subckt\b.*$", text)
    assert [l.strip() for l in subckt] == [PORT_LINE]
    n_caps = 2 * sizing["caps"]["CF"]["count"] + 2 * sizing["caps"]["CD"]["count"]
    assert counts == {"mos": 24, "cap": n_caps, "total": 24 + n_caps}
    # counted straight from the text too
    insts = [l for l in text.splitlines() if l[:1].upper() == "X"]
    assert sum("cap_mim_m3_1" in l for l in insts) == n_caps
    assert sum(re.search(r"[np]fet_01v8", l) is not None for l in insts) == 24


def test_bodies_and_sizes_in_netlist(sch_netlist, sizing):
    """Bodies as the cell's design note sets them, read from the xschem netlist."""
    sub = nl.check_ports(sch_netlist[0])
    by = {i.name.upper(): i for i in sub.elements}
    upper_n = ["XS3A", "XS3B"] + [f"X{s}_{p}" for s in ("INV1N", "INV2N") for p in ("P1U", "P2U")]
    lower_n = ["XS4A", "XS4B"] + [f"X{s}_{p}" for s in ("INV1N", "INV2N") for p in ("P1L", "P2L")]
    upper_p = ["XS1A", "XS1B"] + [f"X{s}_{p}" for s in ("INV1P", "INV2P") for p in ("P1U", "P2U")]
    lower_p = ["XS2A", "XS2B"] + [f"X{s}_{p}" for s in ("INV1P", "INV2P") for p in ("P1L", "P2L")]
    for names, body, model in ((upper_n, "VMID", "nfet"), (lower_n, "VSS", "nfet"),
                               (upper_p, "VTOP", "pfet"), (lower_p, "VMID", "pfet")):
        for n in names:
            assert by[n].nodes[3] == body, n
            assert model in by[n].model, n
    s1 = sizing["devices"]["S1"]
    assert float(by["XS1A"].params["w"]) == pytest.approx(s1["w_finger"] * s1["nf"])
    assert int(by["XS1A"].params["nf"]) == s1["nf"]
    # the switch connections of the design note's device table
    assert tuple(by["XS1A"].nodes[:3]) == ("TA", "G1UB", "VTOP")
    assert tuple(by["XS4B"].nodes[:3]) == ("BB", "G1L", "VSS")
    assert tuple(by["XCFA[0]"].nodes) == ("TA", "BA")


def _expect_fail(text, sizing, pattern):
    with pytest.raises(nl.NetlistError, match=pattern):
        nl.check_devices(text, sizing)


def test_check_catches_a_lost_cap(sch_netlist, sizing):
    text = sch_netlist[0]
    lost = re.sub(r"(?m)^XCFB\[0\] .*\n", "", text)
    assert lost != text
    _expect_fail(lost, sizing, r"XCFB\[0\]: missing")


def test_check_catches_an_extra_device(sch_netlist, sizing):
    text = sch_netlist[0].replace(".ends", "XCFB[99] TB BB sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1\n.ends")
    _expect_fail(text, sizing, "unexpected instance")


def test_check_catches_a_wrong_width(sch_netlist, sizing):
    w = nl.fmt(sizing["devices"]["S3"]["w_finger"] * sizing["devices"]["S3"]["nf"])
    text = re.sub(rf"(?m)^(XS3A .*?) W={re.escape(w)} ", rf"\1 W={w}1 ", sch_netlist[0])
    _expect_fail(text, sizing, "XS3A: W=")


def test_check_catches_a_wrong_body(sch_netlist, sizing):
    text = re.sub(r"(?m)^XS3A TA G2U VMID VMID ", "XS3A TA G2U VMID VSS ", sch_netlist[0])
    _expect_fail(text, sizing, "XS3A: nets")


def test_check_catches_swapped_ports(sch_netlist, sizing):
    text = sch_netlist[0].replace(PORT_LINE, ".subckt ladder21 VTOP VMID VSS P2U P1U P1L P2L")
    _expect_fail(text, sizing, "ports are")


def test_check_catches_missing_subckt_and_ends(sch_netlist, sizing):
    _expect_fail(sch_netlist[0].replace(PORT_LINE, ".subckt other VTOP VMID VSS P1U P2U P1L P2L"),
                 sizing, "no '.subckt ladder21'")
    _expect_fail(sch_netlist[0].replace(".ends", ""), sizing, "no .ends")


def test_check_catches_a_multiplier(sch_netlist, sizing):
    text = re.sub(r"(?m)^(XCDL\[0\] .*) m=1$", r"\1 m=2", sch_netlist[0])
    _expect_fail(text, sizing, r"XCDL\[0\]: m=2")


def test_netlisting_a_missing_schematic_fails(tmp_path):
    with pytest.raises(nl.NetlistError, match="does not exist"):
        nl.netlist_schematic(sch=tmp_path / "ladder21.sch", out=tmp_path / "o" / "ladder21.spice")


def test_netlisting_a_garbled_schematic_fails(tmp_path):
    """A schematic with one instance dropped: xschem writes a netlist, the check fails."""
    sch = tmp_path / "ladder21.sch"
    text = (paths.CELLS / "ladder21" / "ladder21.sch").read_text()
    cut = re.sub(r"C \{sky130_fd_pr/nfet_01v8.sym\} [^{]*\{name=S4B\n.*?\}\n", "", text, flags=re.S)
    assert cut != text
    sch.write_text(cut)
    shutil.copy(paths.CELLS / "ladder21" / "ladder21.sym", tmp_path / "ladder21.sym")
    with pytest.raises(nl.NetlistError, match="XS4B: missing"):
        nl.netlist_schematic(sch=sch, out=tmp_path / "o" / "ladder21.spice", against_sizing=True)
    # netlisting alone checks the structure only: the dropped device shows in the counts
    _, counts = nl.netlist_schematic(sch=sch, out=tmp_path / "p" / "ladder21.spice")
    assert counts["mos"] == 23


def test_old_netlist_is_deleted_first(tmp_path):
    out = tmp_path / "o" / "ladder21.spice"
    out.parent.mkdir()
    out.write_text("stale\n")
    sch = tmp_path / "ladder21.sch"
    sch.write_text("this is not a schematic\n")
    with pytest.raises(nl.NetlistError):
        nl.netlist_schematic(sch=sch, out=out)
    assert not out.exists() or "stale" not in out.read_text()


def test_cli_rejects_unknown_cell():
    assert nl.main(["--cell", "nokit"]) == 2
