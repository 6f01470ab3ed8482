"""The specification file and its strict loader (covast/spec.py)."""
import itertools
import re
from decimal import Decimal
from pathlib import Path

import pytest

from covast import paths
from covast import spec as S

CASES = Path(__file__).resolve().parent / "cases" / "spec"
PLANTED = sorted((CASES / "planted").glob("*.yaml"))
SPEC_TEXT = (paths.SPEC_DIR / "covast.yaml").read_text(encoding="utf-8")


def _with_fragments(folder: Path, text: str) -> Path:
    """folder/covast.yaml holding `text`, beside a copy of the real cell fragments (spec/cells/),
    so an edited copy of the specification loads with every cell the real one has."""
    import shutil
    p = folder / "covast.yaml"
    p.write_text(text, encoding="utf-8")
    real = paths.SPEC_DIR / S.CELLS_SUBDIR
    if real.is_dir():
        shutil.copytree(real, folder / S.CELLS_SUBDIR)
    return p


# The statement of work as the repository holds it (copied unchanged from shared/; a test
# below holds the copy byte-equal to the original). The specification is compared with this
# copy, so the comparison never depends on a folder outside the repository, and a missing
# copy fails (find_statement raises), never passes.
FIXTURE_REF = Path(__file__).resolve().parent / "fixtures" / "reference"


@pytest.fixture(scope="module")
def spec():
    return S.load_spec(reference=FIXTURE_REF)


def _statement_lines():
    title = S.strict_yaml(SPEC_TEXT)["source"]["title"]
    return S.find_statement(title, FIXTURE_REF).read_text(encoding="utf-8").splitlines()


# ---------------------------------------------------------------------------
# The real specification
# ---------------------------------------------------------------------------
def test_real_spec_loads(spec):
    assert list(spec) == ["schema", "source", "binding", "stretch", "corners", "imbalance",
                          "window_budget", "items", "cells"]
    assert list(spec["cells"]["ladder21"]) == ["item", "ports", "bench", "conditions", "corners", "views",
                                               "checks", "gates", "independent", "faults"]
    assert spec["cells"]["ladder21"]["bench"]["kind"] == "periodic"


def test_each_binding_row_is_the_statements_line(spec):
    """Read the statement's lines here, independently of the loader's parser."""
    lines = _statement_lines()
    head = lines.index("Binding table (two 200 uA loads):")
    table = lines[head + 1:head + 7]
    assert [r["id"] for r in spec["binding"]] == [1, 2, 3, 4, 5, 6]
    for row, line in zip(spec["binding"], table):
        assert f"{row['id']}. {row['text']}" == line
    assert lines[head + 7] == ""


@pytest.mark.parametrize("rid, limit, unit", [
    (1, {"min": 1.1, "max": 1.3}, "V"),
    (2, {"min": 0.85}, "1"),
    (3, {"min": 0.55}, "1"),
    (4, {"max": 30e-6}, "A"),
    (5, {"max": 25e-3}, "V"),
    (6, {"max": 0.6}, "mm2"),
])
def test_binding_limits_and_sides(spec, rid, limit, unit):
    assert S.row_limit(spec, rid) == limit
    assert S.binding_row(spec, rid)["unit"] == unit


def test_stretch_rows(spec):
    ids = [r["id"] for r in spec["stretch"]]
    assert ids == ["output_ripple", "eff_imb30", "sensor_inaccuracy", "process_code_spread"]
    for r in spec["stretch"]:
        assert r["gates"] is False
        if r["limit"] == "none_stated":
            assert "states no limit" in r["limit_reason"]
    assert S.stretch_row(spec, "output_ripple")["limit"] == "none_stated"
    assert S.stretch_row(spec, "eff_imb30")["limit"] == "none_stated"
    assert S.stretch_row(spec, "process_code_spread")["limit"] == "none_stated"
    assert S.stretch_row(spec, "sensor_inaccuracy")["limit"] == {"min": -2, "max": 2}


def test_corner_sets(spec):
    sets = S.corner_sets(spec)
    assert [c.token for c in sets["ci"]] == ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"]
    # the short CI form of a new cell: typical and the two extreme corners
    assert [c.token for c in sets["ci_short"]] == ["tt_27", "ss_m40", "ff_125"]
    rel = {(c.process, c.temp) for c in sets["release"]}
    assert rel == set(itertools.product(["tt", "ss", "ff", "sf", "fs"], [-40.0, 27.0, 125.0]))
    assert len(sets["release"]) == 15
    ss = sets["ci"][1]
    assert (ss.process, ss.temp, ss.section) == ("ss", -40.0, "ss")


def test_corners_named_by_what_the_devices_do(spec):
    """The kit's section sf is fast nFET / slow pFET: our token fs loads it, our sf loads section fs."""
    procs = spec["corners"]["processes"]
    assert procs["fs"] == {"nfet": "fast", "pfet": "slow", "section": "sf"}
    assert procs["sf"] == {"nfet": "slow", "pfet": "fast", "section": "fs"}
    for tok, p in procs.items():
        assert (p["nfet"][0], p["pfet"][0]) == (tok[0], tok[1])
    assert "fast nFET / slow pFET" in spec["corners"]["kit_note"]


@pytest.mark.parametrize("tok, temp", [("tt_27", 27.0), ("ss_m40", -40.0), ("ff_125", 125.0), ("fs_0", 0.0)])
def test_parse_corner(tok, temp):
    assert S.parse_corner(tok).temp == temp


@pytest.mark.parametrize("tok", ["tt40", "tt_-40", "nokit_27", "tt_m", "TT_27", "tt_040", "tt_m0", "tt_27c", 27, None])
def test_parse_corner_rejects(tok):
    with pytest.raises(S.SpecError, match="does not parse"):
        S.parse_corner(tok)


def test_monte_carlo_entry(spec):
    mc = S.monte_carlo(spec, "mc_tt_27")
    assert mc["section"] == "tt_mm" and isinstance(mc["seed_base"], int)
    assert mc["count"]["ci"] >= 2 and 5 in mc["used_by_rows"]


@pytest.mark.parametrize("case, upper, lower", [
    ("imb_0", 200e-6, 200e-6),
    ("imb_p10", 200e-6, 180e-6), ("imb_m10", 180e-6, 200e-6),
    ("imb_p30", 200e-6, 140e-6), ("imb_m30", 140e-6, 200e-6),
])
def test_imbalance_each_way_round(spec, case, upper, lower):
    u, lo = S.imbalance_loads(spec, case)
    assert u == pytest.approx(upper, rel=1e-12) and lo == pytest.approx(lower, rel=1e-12)
    assert spec["imbalance"]["definition"] == \
        "x% imbalance means one load at 200 uA and the other at (1-x)*200 uA, each way round."


def test_window_budget(spec):
    b = spec["window_budget"]
    shares = b["shares"]
    assert {k: v["value"] for k, v in shares.items()} == {
        "regulation": 40e-3, "quantizer_threshold": 25e-3, "ladder_static_deviation": 20e-3,
        "ripple_half_pp": 15e-3}
    assert all(v["derived"] is True for v in shares.values())
    assert sum(Decimal(repr(v["value"])) for v in shares.values()) == Decimal("0.1") == Decimal(repr(b["half_width"]))
    assert shares["quantizer_threshold"]["value"] == S.row_limit(spec, 5)["max"]
    assert S.budget_share(spec, "ladder_static_deviation") == 0.02


def test_items(spec):
    items = {it["id"]: it for it in spec["items"]}
    assert items["test.memory_pattern"]["status"] == "not_applicable"
    assert "no memory array" in items["test.memory_pattern"]["reason"]
    assert items["m1.ladder_reconfigurable"]["status"] == "not_built"
    assert items["m1.ladder21_small"]["status"] == "by_signoff"
    assert items["m1.ladder21_small"]["cell"] == "ladder21"
    groups = {it["group"] for it in spec["items"]}
    assert groups == set(S.ITEM_GROUPS)
    for need in ("fault.ladder_cap_halved", "fault.divider_cut_10pct", "fault.fsm_swap",
                 "fault.guard_ring_dropped", "ci_fault.device_missized", "ci_fault.net_shorted",
                 "ci_fault.net_opened", "ci_fault.spacing_cut", "ci_fault.wl_past_tolerance",
                 "ci_fault.ports_swapped", "m2.temp_sensor", "m2.process_monitor", "m2.fsm_process_code",
                 "m3.symbol", "m3.lef", "m3.verilog_a", "m3.datasheet", "m3.four_load_stack",
                 "proof.pex_resim", "proof.fsm_model_agrees", "cosim.fsm", "m1.fsm_python_model"):
        assert need in items, need
    for it in spec["items"]:
        assert it["status"] in S.ITEM_STATUSES


def test_ladder21_cell(spec):
    c = S.cell_spec(spec, "ladder21")
    assert c["ports"] == ["VTOP", "VMID", "VSS", "P1U", "P2U", "P1L", "P2L"]
    assert c["views"] == ["sch", "pex"]
    assert c["corners"] == ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"]
    assert c["cases"] == ["imb_0", "imb_p10", "imb_m10", "imb_p30", "imb_m30"]
    assert c["conditions"]["vtop"] == {"value": 2.4, "unit": "V", "held_by": "bench"}
    assert c["conditions"]["f_switch"]["from"] == "cells/ladder21/sizing.json"
    chk = {ch["name"]: ch for ch in c["checks"]}
    assert chk["domain_window"]["limit"] == {"min": 1.1, "max": 1.3}
    assert chk["domain_window"]["basis"] == "specification" and chk["domain_window"]["gates"]
    assert chk["ladder_share"]["limit"] == {"abs_max": 0.02}
    assert chk["ladder_share"]["basis"] == "derived" and chk["ladder_share"]["gates"]
    assert chk["eff_ladder_imb10"]["gates"] is False and chk["eff_ladder_imb10"]["partial_for_row"] == 2
    assert chk["eff_ladder_imb10"]["cases"] == ["imb_p10", "imb_m10"]
    assert chk["ripple_hpp"]["gates"] is False and chk["ripple_hpp"]["stretch"] == "output_ripple"
    assert [g["id"] for g in c["gates"]] == ["drc", "lvs", "pex", "ring", "devices_sch", "devices_pex"]
    faults = {f["id"]: f["must_fail"] for f in c["faults"]}
    assert faults == {
        "ladder_flying_cap_halved": "spec_pex", "ladder_switch_half_width_layout": "lvs",
        "ladder_w_past_tolerance": "lvs", "ladder_l_past_tolerance": "lvs",
        "ladder_ports_swapped": "lvs", "ladder_net_shorted": "lvs",
        "ladder_net_opened": "lvs", "ladder_spacing_cut": "drc", "ladder_ring_dropped": "ring",
        "ladder_ideal_capacitor": "devices_sch",
        "ladder_npc_deleted": "drc", "ladder_npc_enclosure_cut": "drc", "ladder_pdiff_moved": "drc"}


# ---------------------------------------------------------------------------
# The YAML reader
# ---------------------------------------------------------------------------
def test_yaml_exponent_numbers():
    assert S.strict_yaml("a: 30e-6\nb: 1.5E+3\nc: -2e-3\nd: tt_27\n") == \
        {"a": 30e-6, "b": 1500.0, "c": -2e-3, "d": "tt_27"}


@pytest.mark.parametrize("text", ["a: 1\na: 2\n", "x:\n  b: 1\n  c: 2\n  b: 3\n", "- {k: 1, k: 1}\n"])
def test_yaml_duplicate_keys(text):
    with pytest.raises(S.SpecError, match="duplicate key"):
        S.strict_yaml(text)


def test_yaml_merge_key_refused():
    with pytest.raises(S.SpecError, match="merge keys"):
        S.strict_yaml("base: &b {x: 1}\nother:\n  <<: *b\n  y: 2\n")


def test_yaml_syntax_error():
    with pytest.raises(S.SpecError, match="does not parse"):
        S.strict_yaml("a: [1, 2\n")


# ---------------------------------------------------------------------------
# Planted faults: each case file edits a copy of the real specification
# ---------------------------------------------------------------------------
def test_planted_cases_exist():
    assert len(PLANTED) >= 30


@pytest.mark.parametrize("case", PLANTED, ids=[p.stem for p in PLANTED])
def test_planted_spec_fails(case, tmp_path):
    c = S.strict_yaml(case.read_text(encoding="utf-8"), str(case))
    text = SPEC_TEXT
    for e in c["edits"]:
        assert text.count(e["old"]) == 1, f"{case.name}: edit target not found once in the specification"
        text = text.replace(e["old"], e["new"])
    assert text != SPEC_TEXT
    p = _with_fragments(tmp_path, text)
    with pytest.raises(S.SpecError) as ei:
        S.load_spec(p)
    assert re.search(c["expect"], str(ei.value)), f"{case.name}: message was {ei.value}"


def test_statement_missing(tmp_path):
    with pytest.raises(S.SpecError, match="no document titled"):
        S.load_spec(reference=tmp_path)
    with pytest.raises(S.SpecError, match="does not exist"):
        S.load_spec(reference=tmp_path / "nowhere")


def test_statement_row_altered(tmp_path):
    """The comparison runs both ways: a statement whose row differs fails the real spec."""
    lines = _statement_lines()
    i = next(k for k, line in enumerate(lines) if line.startswith("5. "))
    lines[i] = lines[i].replace("25 mV", "20 mV")
    (tmp_path / "sow.txt").write_text("\n".join(lines) + "\n", encoding="utf-8")
    with pytest.raises(S.SpecError, match="binding row 5: text differs"):
        S.load_spec(reference=tmp_path)


def test_spec_missing_file(tmp_path):
    with pytest.raises(S.SpecError, match="cannot read"):
        S.load_spec(tmp_path / "none.yaml")


def test_unknown_cell(spec):
    with pytest.raises(KeyError):
        S.cell_spec(spec, "nocell")


def test_sizing_inputs(spec):
    from covast.sizing import ladder21 as sizing_mod
    s = sizing_mod.sizing_inputs(spec, "ladder21")
    assert s["corners"] == [c.token for c in S.corner_sets(spec)["release"]]
    assert s["nominal_corner"] == "tt_27"
    assert s["budget"] == {"ladder_deviation": 0.02, "ripple": 0.015}
    assert s["i_load"] == 200e-6
    assert s["imbalance_max"] == 0.30 and s["imbalance_nominal"] == 0.10


@pytest.mark.parametrize("text, limit, unit", [
    ("stays between 1.1 and 1.3 V over", {"min": Decimal("1.1"), "max": Decimal("1.3")}, "V"),
    ("is at least 85% with", {"min": Decimal("0.85")}, "1"),
    ("is at most 30 uA on average", {"max": Decimal("0.000030")}, "A"),
    ("is at most 25 mV (3 sigma", {"max": Decimal("0.025")}, "V"),
    ("is at most 0.6 mm2, flying", {"max": Decimal("0.6")}, "mm2"),
    ("inaccuracy within 2 C from -20 to 85 C", {"min": Decimal(-2), "max": Decimal(2)}, "C"),
])
def test_limit_from_text(text, limit, unit):
    assert S.limit_from_text(text) == (limit, unit)


@pytest.mark.parametrize("text", ["output ripple", "at least 85% and at most 95%", "at most 30 uF"])
def test_limit_from_text_refuses(text):
    with pytest.raises(S.SpecError, match="cannot read one limit"):
        S.limit_from_text(text)


def test_fixture_statement_equals_the_shared_copy():
    """tests/fixtures/reference holds the statement of work copied unchanged from shared/.
    The original must be there to compare with (shared/reference beside the repository, as
    CI lays it, or COVAST_REFERENCE): without it this check cannot run, and it fails."""
    import os
    from covast import paths
    fixture = FIXTURE_REF / "statement-of-work.txt"
    assert fixture.is_file(), f"the statement's copy {fixture} is missing"
    shared = Path(os.environ.get("COVAST_REFERENCE") or paths.REPO.parent / "shared" / "reference")
    original = shared / "statement-of-work.txt"
    assert original.is_file(), (f"the original statement of work {original} is not there, so its copy in "
                                f"tests/fixtures cannot be held against it (lay shared/ beside the repository "
                                f"or set COVAST_REFERENCE)")
    # the shared copy is the original; the fixture must not drift from it
    assert fixture.read_bytes() == original.read_bytes()


def test_spec_comparison_fails_without_the_statement(tmp_path):
    """The specification's comparison with the statement fails when the statement is absent,
    and runs on the fixture copy."""
    with pytest.raises(S.SpecError, match="no document titled"):
        S.load_spec(reference=tmp_path)
    assert S.load_spec(reference=FIXTURE_REF)["binding"][0]["id"] == 1


# ---------------------------------------------------------------------------
# A cell's bench: testbench, saved currents, timing, figures, balances, run table
# ---------------------------------------------------------------------------
def _edited(tmp_path, edits):
    text = SPEC_TEXT
    for old, new in edits:
        assert text.count(old) == 1, f"edit target not found once: {old!r}"
        text = text.replace(old, new)
    return _with_fragments(tmp_path, text)


def test_real_bench_section(spec):
    b = spec["cells"]["ladder21"]["bench"]
    assert b["testbench"].endswith(".sch") and b["dut_instance"] == "x1"
    assert {"vsense_up", "vsense_lo"} <= set(b["currents"])
    names = [f["name"] for f in S.figure_order(b)]
    # every expr comes after what it reads
    for f in S.figure_order(b):
        if "expr" in f:
            assert all(names.index(n) < names.index(f["name"]) for n in S.expr_names(f["expr"]))
    # load power from the sense sources' measured currents, not from the intended values
    (p_load,) = [f for f in b["aux"] if "power_into" in f]
    assert {t["source"] for t in p_load["power_into"]} == {"vsense_up", "vsense_lo"}
    # every figure a check judges is one the bench reports, and the run table shows them
    reported = set(S.bench_figures(spec["cells"]["ladder21"]))
    for ch in spec["cells"]["ladder21"]["checks"]:
        figs = ch.get("figures", []) + [ch[k] for k in ("figure",) if k in ch] + \
            [t[k] for t in ch.get("terms", []) for k in ("min_figure", "max_figure")]
        assert set(figs) <= reported, ch["name"]
    assert {c["figure"] for c in b["run_table"]} <= reported


BENCH_FAULTS = [
    # (what, edits (old, new), expected message)
    ("unknown bench key", [("      dut_instance: x1\n", "      dut_instance: x1\n      probe: x2\n")],
     r"bench: unknown key 'probe'"),
    ("bench key missing", [("      dut_instance: x1\n", "")], r"bench: missing key 'dut_instance'"),
    ("testbench outside the bench folder", [("      testbench: ladder21_tb.sch\n", "      testbench: ../ladder21_tb.sch\n")],
     r"bench.testbench: absolute paths"),
    ("testbench not a schematic", [("      testbench: ladder21_tb.sch\n", "      testbench: ladder21_tb.spice\n")],
     r"xschem schematic"),
    ("unknown timing key", [("n_win: 10, t_off_periods", "n_win: 10, n_wins: 3, t_off_periods")],
     r"timing: unknown key 'n_wins'"),
    ("timing count not whole", [("n_win: 10, t_off_periods", "n_win: 10.5, t_off_periods")], r"timing.n_win"),
    ("timing offset past a period", [("t_off_periods: 0.25", "t_off_periods: 1.25")], r"below one period"),
    ("unknown figure key", [("{name: v_upper_min, min: [vtop, vmid], tol: 1e-5}",
                             "{name: v_upper_min, min: [vtop, vmid], tol: 1e-5, unit: V}")],
     r"figures\[0\]: unknown key 'unit'"),
    ("two kinds in one figure", [("{name: v_upper_min, min: [vtop, vmid], tol: 1e-5}",
                                 "{name: v_upper_min, min: [vtop, vmid], max: [vtop, vmid], tol: 1e-5}")],
     r"exactly one of"),
    ("figure without a tolerance", [("{name: v_upper_min, min: [vtop, vmid], tol: 1e-5}",
                                     "{name: v_upper_min, min: [vtop, vmid]}")], r"missing key 'tol'"),
    ("figure declared twice", [("{name: v_upper_max, max: [vtop, vmid], tol: 1e-5}",
                                "{name: v_upper_min, max: [vtop, vmid], tol: 1e-5}")], r"declared twice"),
    ("node pair of one node", [("{name: v_upper_min, min: [vtop, vmid], tol: 1e-5}",
                                "{name: v_upper_min, min: [vtop, vtop], tol: 1e-5}")], r"two different node names"),
    ("expr names an unknown figure", [('expr: "v_lower_mean - aux_v_stack_mean / 2"',
                                       'expr: "v_lower_mean - aux_v_stack_avg / 2"')], r"aux_v_stack_avg"),
    ("expr calls a function", [('expr: "v_lower_mean - aux_v_stack_mean / 2"',
                                'expr: "abs(v_lower_mean) - aux_v_stack_mean / 2"')], r"only numbers"),
    ("expr that does not parse", [('expr: "v_lower_mean - aux_v_stack_mean / 2"',
                                   'expr: "v_lower_mean - / 2"')], r"does not parse"),
    ("expr cycle", [('expr: "(v_upper_max - v_upper_min) / 2"', 'expr: "(v_upper_max - ripple_lower_hpp) / 2"'),
                    ('expr: "(v_lower_max - v_lower_min) / 2"', 'expr: "(v_lower_max - ripple_upper_hpp) / 2"')],
     r"depends on itself"),
    ("power of a source whose current is not saved", [("{source: vsense_up, across: [vtop, vmid]}",
                                                       "{source: iup, across: [vtop, vmid]}")],
     r"not among the bench's saved currents"),
    ("current of a source not saved", [("current_into: vsense_lo,", "current_into: ilo,")],
     r"not among the bench's saved currents"),
    ("settle figure unknown", [("settle: {figure: v_lower_mean,", "settle: {figure: v_lower_avg,")],
     r"settle.figure"),
    ("balance names an unknown figure", [('value: "aux_i_src_top - aux_i_load_up"',
                                          'value: "aux_i_src_top - i_up"')], r"balances\[1\].value: 'i_up'"),
    ("run table column not reported", [("{figure: dev_mid, heading:", "{figure: aux_p_load, heading:")],
     r"run_table\[4\].figure"),
    ("run table format not a number format", [('scale: 1e3, format: "+.2f"}', 'scale: 1e3, format: "mV"}')],
     r"not a number format"),
    ("check judges a figure the bench does not report", [("        figure: dev_mid\n", "        figure: dev_middle\n")],
     r"'dev_middle' is not a figure of the bench"),
    ("dead time from outside the repository", [("      dead_time:\n        from: cells/ladder21/sizing.json\n",
                                                 "      dead_time:\n        from: /tmp/sizing.json\n")],
     r"dead_time.from"),
    ("unknown dead time key", [("        key: t_dead_s\n", "        key: t_dead_s\n        unit: s\n")],
     r"dead_time: unknown key 'unit'"),
]


@pytest.mark.parametrize("what, edits, expect", BENCH_FAULTS, ids=[f[0] for f in BENCH_FAULTS])
def test_bench_section_faults_fail(tmp_path, what, edits, expect):
    p = _edited(tmp_path, edits)
    with pytest.raises(S.SpecError) as ei:
        S.load_spec(p)
    assert re.search(expect, str(ei.value)), f"{what}: message was {ei.value}"


def test_eval_expr():
    assert S.eval_expr("(a - b) / 2", {"a": 3, "b": 1}) == 1.0
    assert S.eval_expr("-a * 1e3", {"a": 2e-3}) == pytest.approx(-2.0)
    for text, vals, msg in (("a / b", {"a": 1, "b": 0}, "division by zero"), ("a + c", {"a": 1}, "not a number"),
                            ("a ** 2", {"a": 1}, "only numbers"), ("a + True", {"a": 1}, "only numbers"),
                            ("__import__('os')", {}, "only numbers"), ("a", {"a": float("nan")}, "not a number")):
        with pytest.raises(S.SpecError, match=msg):
            S.eval_expr(text, vals)


# ---------------------------------------------------------------------------
# Cell fragments (spec/cells/<cell>.yaml) and script benches
# ---------------------------------------------------------------------------
SCRIPT = CASES / "script"
SCRIPT_PLANTED = sorted((SCRIPT / "planted").glob("*.yaml"))
TCELL = (SCRIPT / "tcell.yaml").read_text(encoding="utf-8")
# the test cell's item, added to a copy of the specification
TCELL_ITEM = ("  - id: m1.controller\n",
              "  - id: m1.test_cell\n    group: m1_block\n    name: \"a cell of the tests\"\n"
              "    status: by_signoff\n    cell: tcell\n  - id: m1.controller\n")


def _tcell_spec(tmp_path, fragment=TCELL, spec_edits=(TCELL_ITEM,)):
    """A copy of the specification with the test cell's item, and the fragment in cells/."""
    text = SPEC_TEXT
    for old, new in spec_edits:
        assert text.count(old) == 1, f"edit target not found once: {old!r}"
        text = text.replace(old, new)
    p = _with_fragments(tmp_path, text)
    (tmp_path / S.CELLS_SUBDIR).mkdir(exist_ok=True)
    (tmp_path / S.CELLS_SUBDIR / "tcell.yaml").write_text(fragment, encoding="utf-8")
    return p


def test_script_fragment_loads_and_resolves(tmp_path):
    spec = S.load_spec(_tcell_spec(tmp_path), reference=FIXTURE_REF)
    assert "ladder21" in spec["cells"] and "tcell" in spec["cells"]
    c = S.cell_spec(spec, "tcell")
    assert c["kind"] == "script" and c["corner_set"] == "ci_short"
    assert c["corners"] == ["tt_27", "ss_m40", "ff_125"]
    assert c["cases"] == ["err_mc", "decision", "settle"]
    assert c["monte_carlo"] == "mc_tt_27"
    assert S.case_corners(c, "err_mc") == ["mc_tt_27"]
    assert S.case_corners(c, "decision") == ["tt_27", "ss_m40", "ff_125"]
    assert S.case_corners(c, "settle") == ["ss_m40"]
    assert S.expected_records(c) == [("mc_tt_27", "err_mc"), ("tt_27", "decision"), ("ss_m40", "decision"),
                                     ("ff_125", "decision"), ("ss_m40", "settle")]
    chk = {ch["name"]: ch for ch in c["checks"]}
    assert chk["err_budget"]["limit"] == {"max": 4e-3} and chk["err_budget"]["basis"] == "derived"
    assert "derived budget of cell tcell: err_3sig" in chk["err_budget"]["limit_source"]
    assert chk["row5"]["limit"] == {"max": 25e-3} and chk["row5"]["basis"] == "specification"
    assert chk["out_high"]["limit"] == {"min": 1.1} and chk["out_high"]["basis"] == "specification"
    assert chk["err_share"]["limit"] == {"abs_max": 4e-3}
    assert chk["err_window"]["limit"] == {"abs_max": 25e-3} and chk["err_window"]["basis"] == "derived"
    assert chk["delay_report"]["cases"] == ["decision", "settle"]
    assert chk["delay_budget"]["cases"] == ["decision", "settle"]
    assert c["budgets"]["delay_max"]["value"] == 2e-9
    # the periodic cell is unchanged by the fragment beside it
    lc = S.cell_spec(spec, "ladder21")
    assert lc["kind"] == "periodic" and S.case_corners(lc, "imb_0") == lc["corners"]


def test_script_planted_cases_exist():
    assert len(SCRIPT_PLANTED) >= 40


@pytest.mark.parametrize("case", SCRIPT_PLANTED, ids=[p.stem for p in SCRIPT_PLANTED])
def test_script_fragment_planted_fails(case, tmp_path):
    c = S.strict_yaml(case.read_text(encoding="utf-8"), str(case))
    text = TCELL
    for e in c["edits"]:
        assert text.count(e["old"]) == 1, f"{case.name}: edit target {e['old']!r} not found once in tcell.yaml"
        text = text.replace(e["old"], e["new"])
    assert text != TCELL
    with pytest.raises(S.SpecError) as ei:
        S.load_spec(_tcell_spec(tmp_path, text), reference=FIXTURE_REF)
    assert re.search(c["expect"], str(ei.value)), f"{case.name}: message was {ei.value}"


def test_fragment_of_a_cell_given_twice_fails(tmp_path):
    """A fragment whose cell the specification file already holds: a duplicate cell."""
    p = _tcell_spec(tmp_path)
    lad = S.strict_yaml(SPEC_TEXT)["cells"]["ladder21"]
    import yaml
    (tmp_path / S.CELLS_SUBDIR / "ladder21.yaml").write_text(yaml.safe_dump({"ladder21": lad}), encoding="utf-8")
    with pytest.raises(S.SpecError, match="cell 'ladder21' is given twice"):
        S.load_spec(p, reference=FIXTURE_REF)


def test_fragment_named_otherwise_fails(tmp_path):
    p = _tcell_spec(tmp_path)
    (tmp_path / S.CELLS_SUBDIR / "tcell.yaml").rename(tmp_path / S.CELLS_SUBDIR / "tcell2.yaml")
    with pytest.raises(S.SpecError, match="the fragment's cell 'tcell' is not its file's name 'tcell2'"):
        S.load_spec(p, reference=FIXTURE_REF)


def test_fragment_with_two_cells_fails(tmp_path):
    p = _tcell_spec(tmp_path, TCELL + "other:\n  item: m1.test_cell\n")
    with pytest.raises(S.SpecError, match="holds exactly one mapping"):
        S.load_spec(p, reference=FIXTURE_REF)


def test_fragment_duplicate_key_fails(tmp_path):
    p = _tcell_spec(tmp_path, TCELL.replace("  corners: ci_short\n", "  corners: ci_short\n  corners: ci\n"))
    with pytest.raises(S.SpecError, match=r"tcell.yaml: line \d+: duplicate key 'corners'"):
        S.load_spec(p, reference=FIXTURE_REF)


def test_fragment_folder_holds_only_fragments(tmp_path):
    p = _tcell_spec(tmp_path)
    (tmp_path / S.CELLS_SUBDIR / "notes.txt").write_text("x\n")
    with pytest.raises(S.SpecError, match="holds only <cell>.yaml files"):
        S.load_spec(p, reference=FIXTURE_REF)


def test_fragment_without_its_item_fails(tmp_path):
    """A fragment whose item is not by_signoff with its cell (the items of the cells being
    built stay not_built until the cells land)."""
    p = _tcell_spec(tmp_path, spec_edits=())
    with pytest.raises(S.SpecError, match=r"cells.tcell.item: 'm1.test_cell' is not an item with status by_signoff"):
        S.load_spec(p, reference=FIXTURE_REF)


def test_items_of_the_quantizer_cells(spec):
    items = {it["id"]: it for it in spec["items"]}
    for iid, cell in (("m1.clocked_comparator", "clkcmp"), ("m1.quantizer_divider", "qdiv")):
        it = items[iid]
        if it["status"] == "by_signoff":
            assert it["cell"] == cell and cell in spec["cells"]
        else:
            assert it["status"] == "not_built" and f"cell {cell} is being built" in it["note"]
