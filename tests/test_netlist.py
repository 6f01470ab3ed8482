"""The drawn schematic, its parameter file, xschem netlisting and the netlist's own checks."""
import copy
import json
import re
import shutil

import pytest

from covast import paths
from covast.sim import netlist as nl
from covast.sizing import ladder21 as cellmod

CELL = "ladder21"
CELL_DIR = paths.CELLS / CELL
PORT_LINE = ".subckt ladder21 VTOP VMID VSS P1U P2U P1L P2L"
SPEC_PORTS = ("VTOP", "VMID", "VSS", "P1U", "P2U", "P1L", "P2L")


@pytest.fixture(scope="module")
def sizing():
    return nl.load_sizing(CELL)


@pytest.fixture(scope="module")
def sch_netlist(tmp_path_factory):
    """The committed schematic netlisted by xschem into a private folder."""
    out = tmp_path_factory.mktemp("netlist") / "ladder21.spice"
    path, counts = nl.netlist_schematic(CELL, out=out, against_sizing=True)
    return path.read_text(), counts


def _copy_cell(tmp_path):
    """The cell's drawing (schematic, blocks, symbols) in a private cells/<cell> folder with
    the project's xschem settings beside it (they make their own folder the symbol library)."""
    d = tmp_path / "cells" / CELL
    d.mkdir(parents=True)
    for f in list(CELL_DIR.glob("*.sch")) + list(CELL_DIR.glob("*.sym")):
        shutil.copy(f, d / f.name)
    shutil.copy(paths.CELLS / "xschemrc", d.parent / "xschemrc")
    return d


# --------------------------------------------------------------------------- the drawing
def test_schematic_is_drawn_with_wires_blocks_and_a_title():
    text = (CELL_DIR / "ladder21.sch").read_text()
    wires = re.findall(r"(?m)^N ", text)
    labels = re.findall(r"(?m)^C \{devices/lab_pin\.sym\}", text)
    blocks = re.findall(r"(?m)^C \{ladder21/ladder21_drv\.sym\} .*\{name=(XDRV_\w+)\}", text)
    assert len(wires) >= 80, "the power path and the drivers are drawn with wires"
    assert len(labels) <= 24, "labels only for ports and long runs (gate nets, plate names)"
    assert sorted(blocks) == sorted(f"XDRV_{p}" for p in cellmod.PHASES)
    assert "{devices/title.sym}" in text and "author=\"COVAST ladder21" in text
    assert "Generated" not in text
    # the driver block is itself drawn with wires
    drv = (CELL_DIR / "ladder21_drv.sch").read_text()
    assert len(re.findall(r"(?m)^N ", drv)) >= 15
    assert not re.findall(r"(?m)^C \{devices/lab_pin\.sym\}", drv)


def test_devices_read_their_sizes_from_parameters():
    """Every MOS and MIM instance of the drawing takes W, L (and nf) from a parameter."""
    for f in ("ladder21.sch", "ladder21_drv.sch"):
        text = (CELL_DIR / f).read_text()
        insts = re.findall(r"(?ms)^C \{sky130_fd_pr/(\w+)\.sym\} [^{]*\{(.*?)(?<!\\)\}$", text)
        assert insts
        for sym, attrs in insts:
            for k in ("W", "L") + (("nf",) if "fet" in sym else ()):
                m = re.search(rf"(?m)(?:^|\s){k}=(\S+)", attrs)
                assert m and re.fullmatch(r"\\\{[A-Z0-9]+_(W|L|NF)\\\}", m.group(1)), (f, attrs[:40], k)


def test_symbol_pin_order_is_the_specifications():
    sym = (CELL_DIR / "ladder21.sym").read_text()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=", sym)
    assert tuple(pins) == SPEC_PORTS
    assert nl.spec_ports(CELL) == SPEC_PORTS


# --------------------------------------------------------------------------- parameter file
def test_parameter_file_equals_the_sizing(sizing):
    assert cellmod.check_params_file(sizing) is None
    assert cellmod.PARAMS_FILE == nl.params_path(CELL)


def test_parameter_file_follows_the_sizing(sizing, tmp_path):
    s = copy.deepcopy(sizing)
    s["devices"]["S3"]["nf"] = 5
    text = cellmod.param_text(s)
    assert ".param S3_W=25 S3_L=0.15 S3_NF=5" in text
    assert cellmod.param_text(sizing) == cellmod.param_text(copy.deepcopy(sizing))
    p = tmp_path / "sizes.spice"
    p.write_text(text)
    assert "differs" in cellmod.check_params_file(sizing, p)
    assert "does not exist" in cellmod.check_params_file(sizing, tmp_path / "none.spice")


def test_param_numbers_are_exact():
    assert [cellmod._param_number(x) for x in (70.0, 0.15, 2.77, 0.42 * 1, 1e-3)] == ["70", "0.15", "2.77", "0.42", "0.001"]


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
        nl.load_sizing(CELL, _write(tmp_path, d))


def test_missing_or_garbled_sizing_fails(tmp_path):
    with pytest.raises(nl.SizingError):
        nl.load_sizing(CELL, tmp_path / "none.json")
    with pytest.raises(nl.SizingError):
        nl.load_sizing(CELL, _write(tmp_path, '{"devices": '))


# --------------------------------------------------------------------------- xschem netlist
def test_xschem_netlist_ports_and_counts(sch_netlist, sizing):
    text, counts = sch_netlist
    subckt = re.findall(r"(?im)^\.subckt\b.*$", text)
    assert [l.strip() for l in subckt] == [PORT_LINE, ".subckt ladder21_drv IN OUTB OUT VDD VSS"]
    n_caps = 2 * sizing["caps"]["CF"]["count"] + 2 * sizing["caps"]["CD"]["count"]
    assert counts == {"mos": 24, "cap": n_caps, "res": 0, "total": 24 + n_caps}
    # counted straight from the text too: 8 switches and 4 driver blocks of 4 MOS
    insts = [l for l in text.splitlines() if l[:1].upper() == "X"]
    assert sum("cap_mim_m3_1" in l for l in insts) == n_caps
    assert sum(re.search(r"[np]fet_01v8", l) is not None for l in insts) == 8 + 4
    assert sum(l.split()[-1] == "ladder21_drv" for l in insts) == 4
    # the parameters travel with the netlist
    s1 = sizing["devices"]["S1"]
    w = s1["w_finger"] * s1["nf"]
    assert re.search(rf"(?m)^\.param S1_W={w:g} S1_L={s1['L']:g} S1_NF={s1['nf']}$", text)


def _class_of(path):
    """Sizing class of a flattened instance path, read from its name alone."""
    name = path.split(".")[-1]
    if name.startswith("XINV"):
        return name[1:]
    m = re.fullmatch(r"X(S[1-4])[AB]", name)
    if m:
        return m.group(1)
    m = re.fullmatch(r"X(CF|CD)[ABUL]\[\d+\]", name)
    return m.group(1)


def test_every_device_size_in_the_flattened_netlist_equals_the_sizing_file(sch_netlist):
    """Read apart from the cell's expectation table: each flattened device's W, L, nf against
    sizing.json itself (read here as plain JSON)."""
    raw = json.loads((CELL_DIR / "sizing.json").read_text())
    flat, problems, non_kit = nl.flat_devices(sch_netlist[0], CELL)
    assert not problems and not non_kit
    assert len(flat) == 24 + 2 * raw["caps"]["CF"]["count"] + 2 * raw["caps"]["CD"]["count"]
    for path, lf in flat.items():
        cls = _class_of(path)
        if cls in raw["devices"]:
            d = raw["devices"][cls]
            assert float(lf.params["w"]) == pytest.approx(d["w_finger"] * d["nf"], rel=1e-12), path
            assert float(lf.params["l"]) == pytest.approx(d["L"], rel=1e-12), path
            assert int(float(lf.params["nf"])) == d["nf"], path
        else:
            c = raw["caps"][cls]
            assert float(lf.params["w"]) == pytest.approx(c["W"], rel=1e-12), path
            assert float(lf.params["l"]) == pytest.approx(c["L"], rel=1e-12), path
        assert lf.mult == 1


def test_bodies_and_nets_in_flattened_netlist(sch_netlist):
    """Bodies as the cell's design note sets them, read from the flattened xschem netlist."""
    flat, _, _ = nl.flat_devices(sch_netlist[0], CELL)

    def nets(p):
        return tuple(nl.net_name(k) for k in flat[p].pins.values())

    upper_n = ["XS3A", "XS3B"] + [f"XDRV_{p}.{s}" for s in ("XINV1N", "XINV2N") for p in ("P1U", "P2U")]
    lower_n = ["XS4A", "XS4B"] + [f"XDRV_{p}.{s}" for s in ("XINV1N", "XINV2N") for p in ("P1L", "P2L")]
    upper_p = ["XS1A", "XS1B"] + [f"XDRV_{p}.{s}" for s in ("XINV1P", "XINV2P") for p in ("P1U", "P2U")]
    lower_p = ["XS2A", "XS2B"] + [f"XDRV_{p}.{s}" for s in ("XINV1P", "XINV2P") for p in ("P1L", "P2L")]
    for names, body, model in ((upper_n, "VMID", "nfet"), (lower_n, "VSS", "nfet"),
                               (upper_p, "VTOP", "pfet"), (lower_p, "VMID", "pfet")):
        for n in names:
            assert nets(n)[3] == body, n
            assert model in flat[n].model, n
    # the switch connections of the design note's device table, and one driver chain
    assert nets("XS1A")[:3] == ("TA", "G1UB", "VTOP")
    assert nets("XS4B")[:3] == ("BB", "G1L", "VSS")
    assert nets("XCFA[0]") == ("TA", "BA")
    assert nets("XDRV_P2L.XINV1N") == ("G2LB", "P2L", "VSS", "VSS")
    assert nets("XDRV_P2L.XINV2P") == ("G2L", "G2LB", "VMID", "VMID")


def _expect_fail(text, sizing, pattern):
    with pytest.raises(nl.NetlistError, match=pattern):
        nl.check_devices(text, sizing, CELL)


def test_check_catches_a_lost_cap(sch_netlist, sizing):
    text = sch_netlist[0]
    lost = re.sub(r"(?m)^XCFB\[0\] .*\n", "", text)
    assert lost != text
    _expect_fail(lost, sizing, r"XCFB\[0\]: missing")


def test_check_catches_an_extra_device(sch_netlist, sizing):
    text = sch_netlist[0].replace(".ends", "XCFB[99] TB BB sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1\n.ends", 1)
    _expect_fail(text, sizing, "unexpected instance")


def test_check_catches_a_wrong_width_in_the_drawing(sch_netlist, sizing):
    text = re.sub(r"(?m)^(XS3A .*?) W=\{S3_W\} ", r"\1 W=19.8 ", sch_netlist[0])
    assert text != sch_netlist[0]
    _expect_fail(text, sizing, "XS3A: W=19.8, expected 20")


def test_check_catches_a_wrong_length_in_a_block(sch_netlist, sizing):
    text = re.sub(r"(?m)^(XINV2N .*?) L=\{INV2N_L\} ", r"\1 L=0.1485 ", sch_netlist[0])
    assert text != sch_netlist[0]
    _expect_fail(text, sizing, r"XDRV_P1U\.XINV2N: L=0\.1485")


def test_check_catches_a_parameter_off_the_sizing(sch_netlist, sizing):
    text = sch_netlist[0].replace(".param S3_W=20 ", ".param S3_W=19.8 ")
    assert text != sch_netlist[0]
    _expect_fail(text, sizing, r"\.param S3_W=19\.8, sizing file gives 20")


def test_a_size_without_its_parameter_fails_netlisting(sch_netlist):
    text = re.sub(r"(?m)^\.param S3_W=\S+ ", ".param ", sch_netlist[0])
    with pytest.raises(nl.NetlistError, match=r"XS3A: W=\{S3_W\} does not resolve"):
        nl.structure_counts(text, CELL)


def test_subcircuit_parameters_fail(sch_netlist):
    """Netgen sizes a flattened block from its defaults, not from values passed down: a
    parameter handed to a block is refused (measured with netgen 1.5)."""
    text = sch_netlist[0].replace("XDRV_P1U P1U G1UB G1U VTOP VMID ladder21_drv",
                                  "XDRV_P1U P1U G1UB G1U VTOP VMID ladder21_drv WN=2")
    assert text != sch_netlist[0]
    with pytest.raises(nl.NetlistError, match="subcircuit parameters"):
        nl.structure_counts(text, CELL)
    text = sch_netlist[0].replace(".subckt ladder21_drv IN OUTB OUT VDD VSS",
                                  ".subckt ladder21_drv IN OUTB OUT VDD VSS WN=1")
    with pytest.raises(nl.NetlistError, match="subcircuit parameters"):
        nl.structure_counts(text, CELL)


def test_check_catches_a_wrong_body(sch_netlist, sizing):
    text = re.sub(r"(?m)^XS3A TA G2U VMID VMID ", "XS3A TA G2U VMID VSS ", sch_netlist[0])
    assert text != sch_netlist[0]
    _expect_fail(text, sizing, "XS3A: nets")


def test_check_catches_a_wrong_net_in_a_block(sch_netlist, sizing):
    text = sch_netlist[0].replace("XDRV_P1L P1L G1LB G1L VMID VSS", "XDRV_P1L P1L G1LB G1L VTOP VSS")
    assert text != sch_netlist[0]
    _expect_fail(text, sizing, r"XDRV_P1L\.XINV1P: nets")


def test_check_catches_swapped_ports(sch_netlist, sizing):
    text = sch_netlist[0].replace(PORT_LINE, ".subckt ladder21 VTOP VMID VSS P2U P1U P1L P2L")
    _expect_fail(text, sizing, "ports are")


def test_check_catches_missing_subckt_and_ends(sch_netlist, sizing):
    _expect_fail(sch_netlist[0].replace(PORT_LINE, ".subckt other VTOP VMID VSS P1U P2U P1L P2L"),
                 sizing, "no '.subckt ladder21'")
    _expect_fail(sch_netlist[0].replace(".ends", "", 1), sizing, "does not parse")


def test_check_catches_a_multiplier(sch_netlist, sizing):
    text = re.sub(r"(?m)^(XCDL\[0\] .*) m=1$", r"\1 m=2", sch_netlist[0])
    assert text != sch_netlist[0]
    _expect_fail(text, sizing, r"XCDL\[0\]: m=2")


def test_check_catches_a_plain_element(sch_netlist, sizing):
    text = sch_netlist[0].replace(".ends", "C99 TA BA 1p\n.ends", 1)
    _expect_fail(text, sizing, "C99: plain capacitor")
    # netlisting alone counts it and leaves the verdict to the device check
    assert nl.structure_counts(text, CELL)["other"] == 1


def test_netlisting_a_missing_schematic_fails(tmp_path):
    with pytest.raises(nl.NetlistError, match="does not exist"):
        nl.netlist_schematic(CELL, sch=tmp_path / "ladder21.sch", out=tmp_path / "o" / "ladder21.spice")


def test_netlisting_without_the_parameter_file_fails(tmp_path):
    with pytest.raises(nl.NetlistError, match="parameter file .* does not exist"):
        nl.netlist_schematic(CELL, out=tmp_path / "o" / "ladder21.spice", params_file=tmp_path / "none.spice")
    bad = tmp_path / "bad.spice"
    bad.write_text("* no parameters here\nR1 a b 1\n")
    with pytest.raises(nl.NetlistError, match="more than .param lines"):
        nl.netlist_schematic(CELL, out=tmp_path / "p" / "ladder21.spice", params_file=bad)


def test_netlisting_a_garbled_schematic_fails(tmp_path):
    """A schematic with one instance dropped: xschem writes a netlist, the check fails."""
    d = _copy_cell(tmp_path)
    sch = d / "ladder21.sch"
    text = sch.read_text()
    cut = re.sub(r"C \{sky130_fd_pr/nfet_01v8.sym\} [^{]*\{name=S4B\n.*?\}\n", "", text, flags=re.S)
    assert cut != text
    sch.write_text(cut)
    rc = d.parent / "xschemrc"
    with pytest.raises(nl.NetlistError, match="XS4B: missing"):
        nl.netlist_schematic(CELL, sch=sch, out=tmp_path / "o" / "ladder21.spice", against_sizing=True, rcfile=rc)
    # netlisting alone checks the structure only: the dropped device shows in the counts
    _, counts = nl.netlist_schematic(CELL, sch=sch, out=tmp_path / "p" / "ladder21.spice", rcfile=rc)
    assert counts["mos"] == 23


def test_a_missing_block_symbol_fails(tmp_path):
    d = _copy_cell(tmp_path)
    # the copy netlists cleanly with its own settings ...
    rc = d.parent / "xschemrc"
    _, counts = nl.netlist_schematic(CELL, sch=d / "ladder21.sch", out=tmp_path / "p" / "ladder21.spice", rcfile=rc)
    assert counts["mos"] == 24
    # ... and fails once its block symbol is gone
    (d / "ladder21_drv.sym").unlink()
    with pytest.raises(nl.NetlistError, match="XDRV_P1U - +ladder21_drv +IS MISSING"):
        nl.netlist_schematic(CELL, sch=d / "ladder21.sch", out=tmp_path / "o" / "ladder21.spice", rcfile=rc)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(nl.NetlistError, match="settings .* do not exist"):
        nl.netlist_schematic(CELL, out=tmp_path / "o" / "ladder21.spice", rcfile=tmp_path / "none")


def test_netlisting_works_from_any_working_directory(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, counts = nl.netlist_schematic(CELL, out=tmp_path / "o" / "ladder21.spice")
    assert counts["mos"] == 24


def test_old_netlist_is_deleted_first(tmp_path):
    out = tmp_path / "o" / "ladder21.spice"
    out.parent.mkdir()
    out.write_text("stale\n")
    sch = tmp_path / "ladder21.sch"
    sch.write_text("this is not a schematic\n")
    with pytest.raises(nl.NetlistError):
        nl.netlist_schematic(CELL, sch=sch, out=out)
    assert not out.exists() or "stale" not in out.read_text()


def test_cli_rejects_unknown_cell():
    assert nl.main(["--cell", "nokit"]) == 2


def test_generic_modules_name_no_cell():
    for mod in ("covast/sim/netlist.py", "covast/signoff/devices.py", "covast/signoff/lvs.py",
                "covast/pictures.py"):
        text = (paths.REPO / mod).read_text().lower()
        assert CELL not in text, mod
        for fig in ("dev_mid", "eff_ladder", "s1a", "cfa"):
            assert fig not in text, (mod, fig)


def test_resistors_are_counted_as_resistors():
    """A divider's kit resistors count as resistors (res), never as MOS or capacitors."""
    text = (".subckt div TOP BOT VSS\nXR1 TOP MID VSS sky130_fd_pr__res_xhigh_po_5p73 L=20 mult=1\n"
            "XR2 MID BOT VSS sky130_fd_pr__res_xhigh_po_5p73 L=20 mult=1\n"
            "XM1 BOT TOP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
            "XC1 MID VSS sky130_fd_pr__cap_mim_m3_2 W=5 L=5 MF=1 m=1\n.ends\n")
    assert nl.structure_counts(text, "div") == {"mos": 1, "cap": 1, "res": 2, "other": 0, "total": 4}
    assert [nl.device_kind(m) for m in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1",
                                        "sky130_fd_pr__pfet_g5v0d10v5")] == ["res", "cap", "mos"]
