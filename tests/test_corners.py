"""Corner tokens, the specification's corner sets and the flat model includes."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from covast import corners

# The statement of work's corner sets as the benches use them: here ONLY to check that
# the specification holds these values (the code reads them from the specification).
CI_FALLBACK = ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"]
RELEASE_FALLBACK = {f"{p}_{t}" for p in ("tt", "ss", "ff", "sf", "fs") for t in ("m40", "27", "125")}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset strict_errorhandling\n"


# --------------------------------------------------------------------------- tokens
@pytest.mark.parametrize("token,proc,temp", [("tt_27", "tt", 27), ("ss_m40", "ss", -40),
                                             ("ff_125", "ff", 125), ("sf_27", "sf", 27), ("fs_m40", "fs", -40),
                                             ("tt_0", "tt", 0)])
def test_parse_and_format_round_trip(token, proc, temp):
    c = corners.parse(token)
    assert (c.process, c.temp, c.token) == (proc, temp, token)
    assert corners.format_corner(proc, temp) == token


@pytest.mark.parametrize("bad", ["tt27", "tt_", "_27", "TT_27", "tt_m0", "tt_027", "nokit_27",
                                 "tt_-40", "tt_27 ", "ttt_27", "", "tt_27,ss_m40"])
def test_bad_tokens_fail(bad):
    with pytest.raises(corners.CornerError):
        corners.parse(bad)


@pytest.mark.parametrize("proc,temp", [("tt", 27.5), ("t", 27), ("nokit", 27), ("tt", True)])
def test_bad_format_fails(proc, temp):
    with pytest.raises(corners.CornerError):
        corners.format_corner(proc, temp)


# --------------------------------------------------------------------------- sets
def test_spec_corner_sets_equal_what_the_benches_use():
    ci = [c.token for c in corners.corner_set("ci")]
    release = [c.token for c in corners.corner_set("release")]
    assert ci == CI_FALLBACK
    assert set(release) == RELEASE_FALLBACK and len(release) == len(RELEASE_FALLBACK)
    # the runner's argument goes through the same path
    assert [c.token for c in corners.expand("ci")] == CI_FALLBACK


def test_expand_token_list_and_errors():
    assert [c.token for c in corners.expand("tt_27,ss_m40")] == ["tt_27", "ss_m40"]
    for bad in ("tt_27,tt_27", "", ",", "nokit", "tt_27,nokit_27"):
        with pytest.raises(corners.CornerError):
            corners.expand(bad)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.load_spec(tmp_path / "covast.yaml")


def test_process_table_names_devices_nfet_first():
    table = corners.processes()
    for tok, row in table.items():
        speed = {"t": "typical", "s": "slow", "f": "fast"}
        assert row["nfet"] == speed[tok[0]] and row["pfet"] == speed[tok[1]]


# --------------------------------------------------------------------------- model includes
def test_section_lines_are_absolute_and_exist():
    for sec in ("tt", "ss", "ff", "sf", "fs"):
        lines = corners.section_lines(sec)
        incs = [l for l in lines if l.startswith(".include")]
        assert len(incs) >= 5
        for l in incs:
            p = Path(re.match(r'\.include "(.+)"', l).group(1))
            assert p.is_absolute() and p.is_file()
        assert not any(l.lower().startswith((".lib", ".endl")) for l in lines)


def test_unknown_section_fails():
    with pytest.raises(corners.CornerError):
        corners.section_lines("nokit")
    with pytest.raises(corners.CornerError):
        corners.model_include("nokit", Path("/nonexistent"))


def test_garbled_library_fails(tmp_path):
    lib = corners.library_file()
    text = lib.read_text()
    # a section without its .endl
    cut = tmp_path / "no_endl.lib.spice"
    cut.write_text(re.sub(r"(?m)^\.endl tt\s*$", "", text))
    with pytest.raises(corners.CornerError):
        corners.section_lines("tt", cut)
    # a section whose include points nowhere (relative to a folder without the files)
    moved = tmp_path / "sky130.lib.spice"
    moved.write_text(text)
    with pytest.raises(corners.CornerError):
        corners.section_lines("tt", moved)
    # a missing library
    with pytest.raises(corners.CornerError):
        corners.section_lines("tt", tmp_path / "none.lib.spice")


def test_model_include_written_once_with_token_to_section_mapping(tmp_path):
    p = corners.model_include("sf", tmp_path)
    # token sf = slow nFET / fast pFET, which the kit keeps in its section fs
    assert p.name == "sky130_fs.spice"
    assert "parameters_fet_fs.spice" in p.read_text()
    assert corners.model_include("tt", tmp_path).name == "sky130_tt.spice"
    assert not list((tmp_path / "models").glob(".*tmp"))


# --------------------------------------------------------------------------- with ngspice
def _ngspice():
    exe = shutil.which("ngspice")
    assert exe, "ngspice not found: this check cannot run, so it fails"
    return exe


def _op_currents(tmp_path: Path, name: str, model_line: str) -> tuple[str, str]:
    """(nFET drain current, pFET drain current) printed to 15 digits, W=4 nf=2, |Vgs|=|Vds|=1.8."""
    d = tmp_path / name
    d.mkdir()
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / "op.cir").write_text(f"""* device currents
{model_line}
.temp 27
Vd d 0 1.8
Vg g 0 1.8
Vdp dp 0 0
Vgp gp 0 0
Vs s 0 1.8
XN d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
XP dp gp s s sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
.control
op
set numdgt=15
echo COVAST_OP_BEGIN
print -i(vd) i(vdp)
echo COVAST_OP_END
quit 0
.endc
.end
""")
    r = subprocess.run([_ngspice(), "-b", "op.cir"], cwd=d, capture_output=True, text=True, timeout=300,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"COVAST_OP_BEGIN\s*\n-i\(vd\) = (\S+)\s*\ni\(vdp\) = (\S+)\s*\nCOVAST_OP_END", r.stdout)
    assert m, r.stdout[-2000:]
    return m.group(1), m.group(2)


def test_flat_include_gives_the_same_operating_point_as_lib(tmp_path):
    flat = corners.section_include("tt", tmp_path)
    a = _op_currents(tmp_path, "flat", f'.include "{flat}"')
    b = _op_currents(tmp_path, "lib", f'.lib "{corners.library_file()}" tt')
    assert a == b            # identical to every printed digit
    assert float(a[0]) > 0 and float(a[1]) > 0


def test_skewed_sections_and_tokens(tmp_path):
    """The kit's section sf has fast nFETs and slow pFETs (its header comment says the
    opposite); the project's token sf (slow nFET, fast pFET) therefore loads section fs."""
    cur = {}
    for sec in ("tt", "sf", "fs"):
        f = corners.section_include(sec, tmp_path)
        n, p = _op_currents(tmp_path, f"sec_{sec}", f'.include "{f}"')
        cur[sec] = (float(n), float(p))
    n_tt, p_tt = cur["tt"]
    assert cur["sf"][0] > 1.02 * n_tt and cur["sf"][1] < 0.98 * p_tt      # section sf: fast n, slow p
    assert cur["fs"][0] < 0.98 * n_tt and cur["fs"][1] > 1.02 * p_tt      # section fs: slow n, fast p
    # through the specification's table: token sf = slow nFET / fast pFET
    tok = corners.model_include("sf", tmp_path / "tok")
    n, p = (float(x) for x in _op_currents(tmp_path, "tok_sf", f'.include "{tok}"'))
    assert n < 0.98 * n_tt and p > 1.02 * p_tt
    tok = corners.model_include("fs", tmp_path / "tok")
    n, p = (float(x) for x in _op_currents(tmp_path, "tok_fs", f'.include "{tok}"'))
    assert n > 1.02 * n_tt and p < 0.98 * p_tt
