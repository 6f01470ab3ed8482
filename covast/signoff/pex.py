"""Parasitic extraction: the layout as a netlist the benches can simulate.

``python -m covast.signoff.pex --cell <cell> [--gds PATH] [--netlist PATH] [--mode rc|c]
[--corners SET | --rc nominal,hrhc,...]``

Defaults: GDS ``build/<cell>/layout/<cell>.gds``; the schematic netlist
``build/<cell>/netlist/<cell>.spice`` gives the port order. One extraction per RC
corner: by default every RC corner that the corner set (the cell's, or --corners)
pairs with in the specification (corners.rc_pairs; Magic's extraction style
``ngspice(<variant>)``, see RC_VARIANT). Output per RC corner
``build/<cell>/pex/<cell>_pex_<rc>.spice`` (a ``.subckt <cell>`` with exactly the
schematic's port order) and the report ``build/<cell>/signoff/pex_<rc>.json``; the
summary ``build/<cell>/signoff/pex.json`` passes only when every RC corner passed, and
names the view (``view``: extraction, reduction, resistor counts per RC corner before and
after the reduction, the limit). Work files go to ``build/<cell>/pex/extract/<rc>/``
(deleted first); the rest of ``build/<cell>/pex/`` belongs to the simulation of the
parasitic view and is left alone.

The signed-off view is R+C, reduced (``--mode rc``, the default)
    Per RC corner: the C-only extraction (it gives the capacitances, see below), the R+C
    extraction (the resistor network), the C-only capacitances put on the network, the
    exact network reduction of ``covast.signoff.rcnet`` (below), the MIM plate overlap
    removed, the netlist written, read back and checked. Written beside it:
    ``<cell>_pex_<rc>_unreduced.spice``, the same view before the reduction (kept for the
    comparison; it is not simulated by the sign-off).
    Each of these FAILS the step, and nothing falls back to another view: a failed or
    unparsed R+C extraction, a capacitance that does not land on the network, a reduced
    network with more than ``MAX_RC_RESISTORS`` resistors, a reduced network whose DC
    resistance between any two device terminals of a net differs from the unreduced
    one's by more than ``REDUCTION_R_REL_TOL`` or whose capacitance per net pair differs
    by more than ``REDUCTION_C_REL_TOL`` (the reduction is exact: these bound rounding
    only).
    ``--mode c`` is the C-only extraction alone, for comparisons. It is never the
    signed-off view: it writes ``<cell>_pex_<rc>_c_only.spice`` and
    ``pex_<rc>_c_only.json`` (``signed_off`` false, and a ``note`` that says so) and no
    ``pex.json`` (the CLI writes ``pex_c_only.json`` instead); the bench never reads them.

Extraction (Magic, kit magicrc)
    C only: ``extract all``; ``ext2spice cthresh 0 rthresh 0``: every coupling and
    ground capacitance, lumped per net.
    R+C: ``extract do resistance``, ``extract all``, ``extresist tolerance 10``,
    ``extresist all``, ``ext2spice extresist on``: wires become resistor networks.
    Magic's network is large (via and MIM-plate meshes: about 14,000 resistors on the
    first cell, on which one bench run took 9-13 min against 9-14 s on C only; the
    document "Parasitic extraction", section "Measurements", records the runs).

Network reduction (``covast.signoff.rcnet``; the one-sentence form is ``REDUCTION``)
    Nodes that stay: every device terminal node, every port, the substrate node. Every
    other network node is eliminated by the star-mesh transform (Kron reduction: series
    and parallel merging, star-delta, and star-mesh in general), which keeps the DC
    resistance between the remaining nodes exactly; the capacitors of an eliminated node
    go to its neighbours in proportion to their conductances, so each net's capacitance
    to ground and to every other net is kept exactly. Which nodes go is decided by the
    resistor count alone (first every elimination that adds no resistor, repeated; then,
    per net, the elimination order that raises the count least, cut at its fewest
    resistors), ties by the nodes' net, position, type and capacitance in Magic's
    ``.res.ext`` (``node_rank``; Magic numbers the network nodes differently from run to
    run): deterministic, the same on every machine.

What the R+C output takes from each run (Magic 8.3.629, measured)
    Magic's R+C output gets the capacitance wrong in two ways: (1) ``extresist`` gives
    every network node a capacitance whose sum over a net equals the net's coupling
    capacitance, and ``ext2spice`` writes these as capacitors to the substrate on top
    of the couplings it also writes (each coupling counted twice: 53.5 fF more on
    each plate of a 25x25 um MIM unit); (2) for every net that is not a port of the
    cell, labelled or not, the net's own coupling and ground capacitors are dropped.
    So the R+C netlist keeps Magic's devices and resistors only; its capacitors are
    replaced by the C-only extraction's: each coupling between the two nets' main
    nodes (the port / net node, else the network node with the largest extresist
    capacitance), each net's ground capacitance spread over its network nodes in
    proportion to extresist's node capacitances. The step checks that every net
    pair then carries exactly the C-only capacitance.

MIM plate overlap (the project's choice: REMOVED)
    Magic adds a met4-to-met3 overlap capacitance between the two plates of every
    MIM capacitor as if the capm plate were not there (the value is identical with
    and without capm; about 4% of a 25x25 um unit). Inside the capm footprint the
    met4 sits on the capm top plate, at the top plate's potential, so no field from
    met4 reaches met3 there: the kit's MIM model (2 fF/um2 on (W+0.15)(L+0.15), edge
    included) already holds that capacitance. Keeping it would be optimistic, not
    conservative, for this converter: it adds to the flying and decoupling
    capacitors. So it is removed: for every capm shape the coupling Magic computes
    between the top-plate met4 (met4 inside capm that touches a via3 inside capm)
    and met3, both clipped to the capm footprint, is measured with Magic itself on a
    probe layout holding each distinct footprint once; that amount, per MIM device
    (by its w and l), is subtracted from the coupling between the device's two nets.
    The coupling of met4 to met3 outside the footprint stays. A removal larger than
    the coupling Magic wrote FAILS (the assumption behind it no longer holds).

Port order
    Magic orders the ports as the layout's pin labels come; the bench wants the
    schematic's order. When they differ the ``.subckt`` line is written in the
    schematic's order (the nets keep their names, so this is a wrapper without the
    extra level of hierarchy); the written file is read back and its port list
    compared with the schematic's. A port set that differs FAILS.

Units
    ext2spice writes ``w=``/``l=`` (and ``ad``/``as``/``pd``/``ps``) as bare
    micrometre numbers; the combined model library sets ``.option scale=1u`` and wants
    exactly that. The step checks every MOS and MIM line carries bare w and l.

Checks that fail the step: a missing tool or file, Magic not reaching its end, a
port set different from the schematic's, an element other than kit devices and
Magic's C/R lines, device counts per model different from the schematic's, an
unparsed line, and (R+C) the reduction checks above.

Report (``pex_<rc>.json``): ``gate``, ``passed``, ``signed_off``, ``details`` (mode,
ports_match, parasitic_C, parasitic_R), ``mode`` ("R+C", or "C" for --mode c), ``view``
(extraction, reduction, resistors_unreduced, resistors, limit), ``rc`` (the R+C network:
resistor and network-node counts, the Magic R+C capacitance discarded), ``reduction``
(the steps' counts, and the check against the unreduced network: terminal pairs and
net pairs compared, largest differences), ``unreduced`` (its netlist and counts),
``counts``, ``per_net`` (ground, coupling and total capacitance in fF and resistor count
per net), ``substrate_node``, ``substrate_total_fF``, ``mim_overlap_per_unit`` (per capm
size: the amount measured and its spread over the capm shapes), ``mim_overlap`` (per net
pair: coupling before and after), ``magic_port_order``, ``port_wrapper``, ``seconds``,
``command``, ``reason``.

API: ``pex(cell, gds=None, netlist=None, mode="rc", max_rc_resistors=MAX_RC_RESISTORS,
rc_corner="nominal") -> dict``.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from collections import defaultdict
from pathlib import Path

from covast.paths import build_dir
from covast.signoff import devices as dv
from covast.signoff import rcnet
from covast.signoff.magic_util import MagicError, load_cell_tcl, run_magic

SUB = "<substrate>"          # canonical name of the substrate node in comparisons
RC_GUARD_S = 900             # hang guard of the R+C run: hitting it FAILS the step
# The most resistors the reduced network of one RC corner may hold. A count, never a time,
# so the verdict is the same on every machine; chosen from bench runs measured on this
# project's first cell (the document "Parasitic extraction", section "Measurements"): one
# bench run (ngspice alone, two runs at a time on this machine kind) took 9 s on C only,
# 95 s on the reduced R+C network of 2,620 resistors, 157 s on 5,572 and 535 s on the
# unreduced 14,170. At 4,000 resistors a run is about 2 min (between the measured points),
# so the 25 bench runs of the CI corner set on 2 cores stay within about 26 min.
MAX_RC_RESISTORS = 4000
# The reduction is exact; these bound floating point rounding only (the written netlist
# carries 12 significant digits).
REDUCTION_R_REL_TOL = 1e-6   # DC resistance between two device terminals of one net
REDUCTION_R_ABS_TOL = 1e-9   # ohm
REDUCTION_C_REL_TOL = 1e-9   # capacitance per net pair
REDUCTION_C_ABS_TOL_FF = 1e-9
REDUCTION = ("exact: internal network nodes (neither a device terminal nor a port) eliminated "
             "by the star-mesh transform (series, parallel, star-delta), their capacitance moved "
             "to the neighbouring nodes in proportion to conductance, nodes chosen by resistor "
             "count only")
CAP_ABS_TOL_FF = 1e-3        # 1 aF
CAP_REL_TOL = 1e-3
CAP_DROP_FF = 1e-5           # capacitors below 0.01 aF are not written
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# RC corners: Magic's extraction style variants of the kit's sky130A.tech (style ngspice,
# variants (), (hrhc), (lrhc), (hrlc), (lrlc)). The specification's corners.rc_corners
# names the same set and corners.rc_pairs pairs each process with one; a test holds them
# equal.
RC_VARIANT = {"nominal": "", "hrhc": "hrhc", "lrhc": "lrhc", "hrlc": "hrlc", "lrlc": "lrlc"}
_BARE = re.compile(r"^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$")
_UNIT = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


class PexError(RuntimeError):
    pass


# -------------------------------------------------------------------------- Magic
def style_tcl(rc_corner: str) -> str:
    """The Magic extraction style of an RC corner (spec corners.rc_corners: name -> variant)."""
    return f"extract style ngspice({RC_VARIANT[rc_corner]})"


def _magic_body(gds: Path, cell: str, out: Path, rc: bool, rc_corner: str = "nominal") -> str:
    lines = [load_cell_tcl(gds, cell), style_tcl(rc_corner)]
    if rc:
        lines.append("extract do resistance")
    lines.append("extract all")
    if rc:
        lines += ["extresist tolerance 10", "extresist all"]
    lines += ["ext2spice format ngspice", "ext2spice cthresh 0", "ext2spice rthresh 0",
              f"ext2spice extresist {'on' if rc else 'off'}", "ext2spice subcircuit top on",
              f"ext2spice -o {out.name}"]
    return "\n".join(lines)


def extract(gds: Path, cell: str, workdir: Path, rc: bool, guard_s: float | None = None,
            rc_corner: str = "nominal"):
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    out = workdir / f"{cell}_{'rc' if rc else 'c'}.spice"
    kw = {"guard_s": guard_s} if guard_s else {}
    run = run_magic(_magic_body(gds, cell, out, rc, rc_corner), workdir, f"{cell}_{'rc' if rc else 'c'}",
                    outputs=[out], **kw)
    return out, run


def substrate_name(ext_file: Path) -> str:
    for line in ext_file.read_text(errors="replace").splitlines():
        if line.startswith("substrate "):
            return line.split('"')[1]
    raise PexError(f"{ext_file.name} names no substrate node")


def read_res_ext(path: Path) -> dict[str, float]:
    """rnode name -> capacitance in fF from an extresist .res.ext file."""
    return {n: v[0] for n, v in read_rnodes(path).items()}


def read_rnodes(path: Path) -> dict[str, tuple]:
    """rnode name -> (capacitance in fF, x, y, type) from an extresist .res.ext file
    (``rnode "<name>" <r> <cap aF> <x> <y> <type>``). A line that does not read so FAILS."""
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("rnode "):
            parts = line.split('"')
            fields = parts[2].split() if len(parts) == 3 else []
            try:
                out[parts[1]] = (float(fields[1]) * 1e-3, int(fields[2]), int(fields[3]), int(fields[4]))
            except (IndexError, ValueError):
                raise PexError(f"{path.name}: cannot read {line!r}") from None
    return out


def node_rank(rnodes: dict[str, tuple], base) -> dict[str, int]:
    """An order of the network nodes that does not depend on Magic's numbering (Magic
    8.3.629 numbers them differently from run to run, with the same network): by net,
    position, node type and capacitance; the name decides only between nodes equal in all."""
    key = {n: (base(n), v[1], v[2], v[3], v[0], n) for n, v in rnodes.items()}
    return {n: i for i, n in enumerate(sorted(key, key=key.get))}


# ---------------------------------------------------------------- netlist helpers
def cap_ff(value: str) -> float:
    """A capacitance as Magic writes it ('0.123f', '0'), in fF."""
    if value == "0":
        return 0.0
    m = re.match(r"^([0-9.eE+-]+)([afpnu]?)$", value)
    if not m:
        raise PexError(f"cannot read capacitance {value!r}")
    return float(m.group(1)) * _UNIT.get(m.group(2) or "f", 1.0) * (1.0 if m.group(2) else 1e15)


def fmt_ff(v: float) -> str:
    return f"{v:.12g}f"


class Extracted:
    """The top cell of a Magic netlist, split into devices, capacitors and resistors."""

    def __init__(self, path: Path, cell: str):
        self.path = Path(path)
        nl = dv.read_spice(self.path)
        if nl.unparsed or nl.top_elements:
            raise PexError(f"{self.path.name}: lines outside any subcircuit or unparsed")
        top = nl.subckts.get(cell.lower())
        if top is None:
            raise PexError(f"{self.path.name}: no .subckt {cell}")
        self.nl, self.top, self.cell = nl, top, cell
        self.ports = list(top.ports)
        self.devices, self.caps, self.res = [], [], []
        for el in top.elements:
            if el.kind == "X":
                self.devices.append(el)
            elif el.kind in "CR" and dv.is_magic_parasitic(el):
                (self.caps if el.kind == "C" else self.res).append(
                    [el.name, el.nodes[0], el.nodes[1], cap_ff(el.tokens[3]) if el.kind == "C"
                     else float(el.tokens[3])])
            else:
                raise PexError(f"{self.path.name} line {el.lineno}: unexpected element {el.raw!r}")
        self.caps = [x for x in self.caps if x[3] > 0.0]   # Magic's zero-valued couplings

    def others(self):
        return [s for k, s in self.nl.subckts.items() if k != self.cell.lower()]


def cap_by_pair(caps, canon) -> dict[frozenset, float]:
    out: dict[frozenset, float] = defaultdict(float)
    for _n, a, b, v in caps:
        out[frozenset((canon(a), canon(b)))] += v
    return dict(out)


def compare_caps(ref: dict, other: dict) -> list[str]:
    diffs = []
    for k in sorted(set(ref) | set(other), key=lambda s: sorted(s)):
        a, b = ref.get(k, 0.0), other.get(k, 0.0)
        if abs(a - b) > CAP_ABS_TOL_FF + CAP_REL_TOL * max(abs(a), abs(b)):
            diffs.append(f"{'/'.join(sorted(k))}: C-only {a:.6g} fF, R+C {b:.6g} fF")
    return diffs


# ------------------------------------------------------------- R network + C
def base_namer(res_caps: dict[str, float]):
    """Net of a node. extresist names network nodes <net>.t<n> / <net>.n<n> and drops
    the '#' of Magic's generated net names (a_12_34# -> a_12_34.t0), so '#' is dropped
    from every name here."""
    def base(node: str) -> str:
        if node in res_caps:
            m = re.match(r"^(.*)\.[tn]\d+$", node)
            if m:
                return m.group(1).rstrip("#")
        return node.rstrip("#")
    return base


def assemble_rc(c_ex: Extracted, c_sub: str, r_ex: Extracted, res_caps: dict[str, float],
                r_sub: str, rank: dict[str, int] | None = None) -> dict:
    """Put the C-only capacitances on the R+C netlist's resistor networks. In place on r_ex.

    Magic's own capacitors of the R+C output are discarded (module docstring): each
    coupling goes between the two nets' main nodes (the port / net node, else the
    network node with the largest extresist capacitance); each ground capacitance is
    spread over the net's network nodes in proportion to extresist's node capacitances
    (at the main node when the net has none)."""
    base = base_namer(res_caps)
    nodes_of: dict[str, set] = defaultdict(set)
    for el in r_ex.devices:
        for n in el.nodes:
            nodes_of[base(n)].add(n)
    for _n, a, b, _v in r_ex.res:
        nodes_of[base(a)].add(a)
        nodes_of[base(b)].add(b)
    for p in r_ex.ports:
        nodes_of[base(p)].add(p)
    sub_net = base(r_sub)

    def canon(n: str) -> str:
        return SUB if n in (c_sub, "VSUBS") else n.rstrip("#")

    def main_node(net: str) -> str:
        if net == SUB:
            if not nodes_of.get(sub_net):
                return r_sub          # a substrate that touches no device: as in C only
            net = sub_net
        ns = nodes_of.get(net)
        if not ns:
            raise PexError(f"net {net} of the C-only extraction is not in the R+C netlist")
        for cand in (net, net + "#"):
            if cand in ns:
                return cand
        # the first of equals in the order of `rank` (else of the names)
        order = sorted(ns, key=lambda n: ((rank or {}).get(n, len(rank or {})), n))
        return max(order, key=lambda n: res_caps.get(n, 0.0))

    ground: dict[str, float] = defaultdict(float)
    coupling: dict[tuple, float] = defaultdict(float)
    for _n, a, b, v in c_ex.caps:
        ca, cb = canon(a), canon(b)
        if ca == cb:
            raise PexError(f"C-only capacitor between {a} and {b}, one net")
        if SUB in (ca, cb):
            ground[cb if ca == SUB else ca] += v
        else:
            coupling[tuple(sorted((ca, cb)))] += v
    discarded = sum(x[3] for x in r_ex.caps)
    caps = []
    for (a, b), v in sorted(coupling.items()):
        caps.append(["", main_node(a), main_node(b), v])
    sub_node = main_node(SUB)
    spread = 0
    for net, v in sorted(ground.items()):
        ns = sorted(n for n in nodes_of.get(net, ()) if res_caps.get(n, 0.0) > 0)
        tot = sum(res_caps[n] for n in ns)
        if tot > 0:
            caps += [["", n, sub_node, v * res_caps[n] / tot] for n in ns]
            spread += 1
        else:
            caps.append(["", main_node(net), sub_node, v])
    r_ex.caps = [x for x in caps if x[3] > CAP_DROP_FF]
    # the totals per net pair must be those of the C-only extraction
    ref = cap_by_pair(c_ex.caps, canon)
    got = cap_by_pair(r_ex.caps, lambda n: SUB if n == r_sub or base(n) == sub_net else base(n))
    diffs = compare_caps(ref, got)
    if diffs:
        raise PexError(f"R+C capacitance differs from C only in {len(diffs)} net pairs, e.g. {diffs[:3]}")
    return {"magic_rc_capacitance_discarded_fF": discarded, "network_nodes": len(res_caps),
            "nets_with_spread_ground": spread, "resistors": len(r_ex.res), "substrate_main_node": sub_node}


# ----------------------------------------------------------------- MIM overlap
def mim_footprints(gds: Path, cell: str):
    """Per capm shape: (w, l) in um and its clipped top-plate met4 / met3 geometry."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise PexError(f"cell {cell} not in {gds}")

    def region(l, d):
        li = ly.find_layer(l, d)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)).merged()

    capm, m3, m4, v3 = region(89, 44), region(70, 20), region(71, 20), region(70, 44)
    out = []
    for poly in capm.each():
        fp = db.Region(poly)
        bb = poly.bbox()
        top_m4 = (m4 & fp).merged()
        top_m4 = top_m4.interacting(v3 & fp)
        bot_m3 = (m3 & fp).merged()
        shift = db.ICplxTrans(1.0, 0, False, -bb.left, -bb.bottom)
        sig = (tuple(sorted(str(p) for p in top_m4.transformed(shift).each())),
               tuple(sorted(str(p) for p in bot_m3.transformed(shift).each())))
        out.append({"w": round(bb.width() * ly.dbu, 4), "l": round(bb.height() * ly.dbu, 4),
                    "rect": poly.is_box(), "sig": sig, "m4": top_m4.transformed(shift),
                    "m3": bot_m3.transformed(shift), "size": (bb.width(), bb.height())})
    return out, ly.dbu


def _inside_point(poly):
    import klayout.db as db
    for part in db.Region(poly).decompose_convex_to_region().each():
        c = part.bbox().center()
        if part.inside(c):
            return c
    raise PexError("cannot place a label inside a polygon")


def measure_mim_overlap(gds: Path, cell: str, workdir: Path, rc_corner: str = "nominal") -> dict:
    """{(w, l): {"fF": mean, "min":, "max":, "count":}} of Magic's plate-overlap coupling."""
    import klayout.db as db
    fps, dbu = mim_footprints(gds, cell)
    if not fps:
        return {}
    sigs: dict = {}
    for f in fps:
        sigs.setdefault(f["sig"], f)
    ly = db.Layout()
    ly.dbu = dbu
    probe = ly.create_cell("mimprobe")
    l3, l4 = ly.layer(70, 20), ly.layer(71, 20)
    t3, t4 = ly.layer(70, 5), ly.layer(71, 5)
    pitch = max(max(f["size"]) for f in fps) + int(round(100 / dbu))
    names = {}
    for k, (sig, f) in enumerate(sigs.items()):
        dx = db.Trans(k * pitch, 0)
        for j, p in enumerate(f["m3"].each()):
            probe.shapes(l3).insert(p.transformed(dx))
            probe.shapes(t3).insert(db.Text(f"B{k}_{j}", db.Trans(_inside_point(p))).transformed(dx))
        for j, p in enumerate(f["m4"].each()):
            probe.shapes(l4).insert(p.transformed(dx))
            probe.shapes(t4).insert(db.Text(f"T{k}_{j}", db.Trans(_inside_point(p))).transformed(dx))
        names[sig] = k
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    pg = workdir / "mimprobe.gds"
    ly.write(str(pg))
    out = workdir / "mimprobe.spice"
    body = "\n".join([load_cell_tcl(pg, "mimprobe"), style_tcl(rc_corner), "extract all", "ext2spice format ngspice",
                      "ext2spice cthresh 0", "ext2spice rthresh 0", f"ext2spice -o {out.name}"])
    run_magic(body, workdir, "mimprobe", outputs=[out])
    per_k: dict[int, float] = defaultdict(float)
    pat = re.compile(r"^([TB])(\d+)_\d+$")
    for line in out.read_text().splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][0] in "Cc":
            ma, mb = pat.match(t[1]), pat.match(t[2])
            if ma and mb and ma.group(1) != mb.group(1) and ma.group(2) == mb.group(2):
                per_k[int(ma.group(2))] += cap_ff(t[3])
    by_size: dict = defaultdict(list)
    for f in fps:
        if f["m4"].is_empty() or f["m3"].is_empty():
            raise PexError(f"a capm shape of {f['w']}x{f['l']} um has no met4 top plate or no met3")
        by_size[(f["w"], f["l"])].append(per_k.get(names[f["sig"]], 0.0))
    return {k: {"fF": sum(v) / len(v), "min": min(v), "max": max(v), "count": len(v)}
            for k, v in by_size.items()}


def remove_mim_overlap(ex: Extracted, overlap: dict, base) -> dict:
    """Subtract each MIM device's measured plate overlap from its nets' coupling. In place."""
    want: dict[frozenset, float] = defaultdict(float)
    n = 0
    for el in ex.devices:
        if el.model.lower() != MIM_MODEL:
            continue
        w, l = float(el.params["w"]), float(el.params["l"])
        key = next((k for k in overlap if (abs(k[0] - w) < 1e-3 and abs(k[1] - l) < 1e-3)
                    or (abs(k[0] - l) < 1e-3 and abs(k[1] - w) < 1e-3)), None)
        if key is None:
            raise PexError(f"MIM device {el.name} ({w}x{l}) has no capm shape of that size in the GDS")
        want[frozenset((base(el.nodes[0]), base(el.nodes[1])))] += overlap[key]["fF"] * dv._num(el.params.get("m"))
        n += 1
    report = {}
    for pair, amount in want.items():
        if len(pair) != 2:
            report["/".join(sorted(pair))] = {"removed_fF": 0.0, "note": "both plates on one net"}
            continue
        lines = [x for x in ex.caps if frozenset((base(x[1]), base(x[2]))) == pair]
        have = sum(x[3] for x in lines)
        if have < amount - (CAP_ABS_TOL_FF + CAP_REL_TOL * amount):
            raise PexError(f"plate overlap to remove between {'/'.join(sorted(pair))} is {amount:.6g} fF "
                           f"but Magic wrote only {have:.6g} fF there")
        scale = max(have - amount, 0.0) / have if have else 0.0
        for x in lines:
            x[3] *= scale
        report["/".join(sorted(pair))] = {"coupling_before_fF": have, "removed_fF": amount,
                                          "coupling_after_fF": have - amount}
    ex.caps = [x for x in ex.caps if x[3] > 0.0]
    return {"devices": n, "per_pair": report}


# ------------------------------------------------------------------------- writing
def hashless(ex: Extracted) -> dict[str, str]:
    """Names without Magic's trailing '#' (a_12_34# -> a_12_34, as extresist names them).

    The bench runner leaves out every node whose name holds '#' (ngspice's device-internal
    nodes), so a net named a_12_34# would have no waveform."""
    names = {n for el in ex.devices for n in el.nodes} | {n for x in ex.caps + ex.res for n in x[1:3]}
    names |= set(ex.ports)
    ren = {n: n.rstrip("#") for n in names if n.endswith("#")}
    clash = [n for n, m in ren.items() if m in names or "#" in m]
    if clash:
        raise PexError(f"cannot drop the '#' of {clash[:3]}: the name is taken or keeps a '#'")
    return ren


def write_netlist(ex: Extracted, ports: list[str], out: Path, header: list[str]):
    ren = hashless(ex)

    def r(n):
        return ren.get(n, n)
    lines = [f"* {h}" for h in header]
    for s in ex.others():
        lines.append(f".subckt {s.name} {' '.join(s.ports)}")
        lines += [el.raw for el in s.elements]
        lines.append(".ends")
    lines.append(f".subckt {ex.cell} {' '.join(ports)}")
    for el in ex.devices:
        k = len(el.nodes)
        lines.append(" ".join([el.tokens[0]] + [r(n) for n in el.tokens[1:1 + k]] + el.tokens[1 + k:]))
    for k, (name, a, b, v) in enumerate(ex.caps):
        lines.append(f"C{k} {r(a)} {r(b)} {fmt_ff(v)}")
    for k, (name, a, b, v) in enumerate(ex.res):
        lines.append(f"R{k} {r(a)} {r(b)} {v:.12g}")
    lines.append(".ends")
    out.write_text("\n".join(lines) + "\n")


def check_units(ex: Extracted) -> list[str]:
    probs = []
    for el in ex.devices:
        m = el.model.lower()
        if "fet" in m or m == MIM_MODEL:
            for p in ("w", "l"):
                v = el.params.get(p)
                if v is None or not _BARE.match(v):
                    probs.append(f"{el.name}: {p}={v!r} is not a bare micrometre number")
                elif not 0.01 <= float(v) <= 1000:
                    probs.append(f"{el.name}: {p}={v} is not a plausible size in micrometres")
    return probs


def per_net(ex: Extracted, base, sub: str, nets: list[str]) -> dict:
    out = {n: {"ground_fF": 0.0, "coupling_fF": 0.0, "resistors": 0} for n in nets}
    for _n, a, b, v in ex.caps:
        ba, bb = base(a), base(b)
        for x, y in ((ba, bb), (bb, ba)):
            if x in out:
                out[x]["ground_fF" if y == sub else "coupling_fF"] += v
    for _n, a, b, v in ex.res:
        if base(a) in out:
            out[base(a)]["resistors"] += 1
    for d in out.values():
        d["total_fF"] = d["ground_fF"] + d["coupling_fF"]
    return out


# ----------------------------------------------------------------------------- run
def finish(ex: Extracted, base, sub: str, sch, cell: str, sch_ports: list[str], overlap: dict,
           out: Path, header: list[str]) -> dict:
    """Remove the MIM overlap, write `ex` with the schematic's port order, read it back
    and check it. Returns the figures of the written netlist."""
    if set(ex.ports) != set(sch_ports) or len(ex.ports) != len(sch_ports):
        raise PexError(f"extracted ports {ex.ports} are not the schematic's {sch_ports}")
    magic_order = list(ex.ports)
    mim = {"treatment": "removed", **remove_mim_overlap(ex, overlap, base)}
    units = check_units(ex)
    if units:
        raise PexError("; ".join(units[:5]))
    out.parent.mkdir(parents=True, exist_ok=True)
    write_netlist(ex, sch_ports, out, header)
    final = Extracted(out, cell)
    if final.ports != sch_ports:
        raise PexError(f"written ports {final.ports} != schematic {sch_ports}")
    kit = dv.check_kit_devices(dv.read_spice(out), cell, allow_parasitics=True)
    if not kit["passed"]:
        raise PexError(f"device check of {out.name}: {kit['problems'][:3]}")
    sch_counts = dv.device_counts(dv.flatten(sch, cell)[0])
    if kit["devices"] != sch_counts:
        raise PexError(f"device counts {kit['devices']} differ from the schematic's {sch_counts}")
    def fbase(n):                        # net of a node of the written netlist
        return base(n).rstrip("#")
    bsub = fbase(sub)
    nets = [n for n in sorted({fbase(x) for e in final.caps for x in e[1:3]} | set(sch_ports)) if n != bsub]
    return {"netlist": str(out), "magic_port_order": magic_order, "port_wrapper": magic_order != sch_ports,
            "mim_overlap": mim, "substrate_node": bsub,
            "counts": {"devices": kit["devices"], "C": len(final.caps), "R": len(final.res)},
            "total_parasitic_C_fF": sum(x[3] for x in final.caps),
            "substrate_total_fF": sum(x[3] for x in final.caps if bsub in (fbase(x[1]), fbase(x[2]))),
            "per_net": per_net(final, fbase, bsub, nets)}


def keep_nodes(ex: Extracted, extra=()) -> set[str]:
    """The nodes the reduction keeps: device terminals, ports (and the given extra nodes)."""
    keep = set(ex.ports) | set(extra)
    for el in ex.devices:
        keep.update(el.nodes)
    return keep


def reduce_network(ex: Extracted, extra_keep=(), rank=None) -> dict:
    """Reduce the R+C network of ``ex`` in place (covast.signoff.rcnet). Returns the steps' counts."""
    res, caps, stats = rcnet.reduce([(a, b, v) for _n, a, b, v in ex.res],
                                    [(a, b, v) for _n, a, b, v in ex.caps], keep_nodes(ex, extra_keep),
                                    rank)
    ex.res = [["", a, b, v] for a, b, v in res]
    ex.caps = [["", a, b, v] for a, b, v in caps if v > 0.0]   # nothing dropped: totals are kept exactly
    return stats


def check_reduction(unreduced: Path, reduced: Path, cell: str, base) -> dict:
    """Hold the written reduced netlist against the written unreduced one: the DC resistance
    between every pair of device terminals (and ports) of one net, and the capacitance per
    net pair. Raises PexError beyond REDUCTION_*_TOL; returns what was compared."""
    u, r = Extracted(unreduced, cell), Extracted(reduced, cell)
    if sorted(el.raw for el in u.devices) != sorted(el.raw for el in r.devices):
        raise PexError("the reduced netlist's devices differ from the unreduced netlist's")
    terms = keep_nodes(u)
    ru = rcnet.effective_resistances([(a, b, v) for _n, a, b, v in u.res], terms)
    rr = rcnet.effective_resistances([(a, b, v) for _n, a, b, v in r.res], terms)
    if set(ru) != set(rr):
        raise PexError(f"terminal pairs joined by resistors differ: {len(ru)} unreduced, {len(rr)} reduced")
    worst, worst_pair = 0.0, None
    for k, v in ru.items():
        d = abs(rr[k] - v)
        if d > REDUCTION_R_ABS_TOL + REDUCTION_R_REL_TOL * abs(v):
            raise PexError(f"DC resistance {k[0]}-{k[1]}: {v:.9g} ohm unreduced, {rr[k]:.9g} ohm reduced")
        rel = d / abs(v) if v else 0.0
        if rel >= worst:
            worst, worst_pair = rel, k
    cu = rcnet.net_capacitance([(a, b, v) for _n, a, b, v in u.caps], base)
    cr = rcnet.net_capacitance([(a, b, v) for _n, a, b, v in r.caps], base)
    cworst = 0.0
    for k in sorted(set(cu) | set(cr), key=lambda x: sorted(x)):
        a, b = cu.get(k, 0.0), cr.get(k, 0.0)
        if abs(a - b) > REDUCTION_C_ABS_TOL_FF + REDUCTION_C_REL_TOL * max(abs(a), abs(b)):
            raise PexError(f"capacitance {'/'.join(sorted(k))}: {a:.12g} fF unreduced, {b:.12g} fF reduced")
        cworst = max(cworst, abs(a - b))
    per_net = defaultdict(int)
    for a, _b in ru:
        per_net[base(a)] += 1
    return {"terminal_pairs": len(ru), "terminal_pairs_per_net": dict(sorted(per_net.items())),
            "largest_rel_dR": worst, "largest_rel_dR_pair": list(worst_pair) if worst_pair else None,
            "net_pairs": len(cu), "largest_dC_fF": cworst,
            "tolerance": {"R_rel": REDUCTION_R_REL_TOL, "R_abs_ohm": REDUCTION_R_ABS_TOL,
                          "C_rel": REDUCTION_C_REL_TOL, "C_abs_fF": REDUCTION_C_ABS_TOL_FF}}


def pex_netlist(cell: str, rc_corner: str) -> Path:
    """The parasitic netlist of one RC corner (the bench picks it by the corner's RC pair)."""
    return build_dir() / cell / "pex" / f"{cell}_pex_{rc_corner}.spice"


def unreduced_netlist(cell: str, rc_corner: str) -> Path:
    return build_dir() / cell / "pex" / f"{cell}_pex_{rc_corner}_unreduced.spice"


def c_only_netlist(cell: str, rc_corner: str) -> Path:
    return build_dir() / cell / "pex" / f"{cell}_pex_{rc_corner}_c_only.spice"


C_ONLY_NOTE = ("C ONLY: --mode c, wire resistance left out; NOT the signed-off view (the signed-off "
               "view is the reduced R+C netlist of --mode rc); the bench never reads this netlist")


def pex(cell: str, gds: Path | None = None, netlist: Path | None = None, mode: str = "rc",
        max_rc_resistors: int = MAX_RC_RESISTORS, rc_corner: str = "nominal") -> dict:
    if mode not in ("rc", "c"):
        raise ValueError(f"mode {mode!r} (rc: the signed-off R+C view; c: C only, never signed off)")
    if rc_corner not in RC_VARIANT:
        raise ValueError(f"RC corner {rc_corner!r} not one of {', '.join(RC_VARIANT)}")
    root = build_dir() / cell
    gds = Path(gds or root / "layout" / f"{cell}.gds").resolve()
    netlist = Path(netlist or root / "netlist" / f"{cell}.spice").resolve()
    pdir = root / "pex"
    work = pdir / "extract" / rc_corner
    if mode == "rc":
        out = pex_netlist(cell, rc_corner)
        out_un = unreduced_netlist(cell, rc_corner)
        rep_path = root / "signoff" / f"pex_{rc_corner}.json"
        stale = (out, out_un, rep_path)
    else:
        out = c_only_netlist(cell, rc_corner)
        out_un = None
        rep_path = root / "signoff" / f"pex_{rc_corner}_c_only.json"
        stale = (out, rep_path)
    for f in stale:
        if f.exists():
            f.unlink()
    if work.exists():
        shutil.rmtree(work)
    rep: dict = {"gate": "pex", "cell": cell, "rc_corner": rc_corner, "extract_style": style_tcl(rc_corner),
                 "passed": False, "signed_off": False, "gds": str(gds), "netlist": str(netlist),
                 "output": str(out), "mode": "R+C" if mode == "rc" else "C", "seconds": {},
                 "details": {"mode": None, "ports_match": False, "parasitic_C": None, "parasitic_R": None},
                 "command": [], "reason": None}
    if mode == "rc":
        rep["view"] = {"extraction": "R+C", "reduction": REDUCTION, "resistors_unreduced": None,
                       "resistors": None, "limit": max_rc_resistors}
    else:
        rep["note"] = C_ONLY_NOTE
        rep["view"] = {"extraction": "C only", "signed_off": False, "note": C_ONLY_NOTE}
    try:
        for what, p in (("GDS", gds), ("schematic netlist", netlist)):
            if not p.is_file():
                raise FileNotFoundError(f"{what} {p} not found")
        sch = dv.read_spice(netlist)
        sch_top = sch.subckts.get(cell.lower())
        if sch_top is None:
            raise PexError(f"{netlist.name}: no .subckt {cell}")
        sch_ports = list(sch_top.ports)

        # C only: always (the R+C netlist takes its capacitors from it)
        c_out, c_run = extract(gds, cell, work / "c", rc=False, rc_corner=rc_corner)
        rep["seconds"]["magic_c"] = round(c_run.seconds, 2)
        rep["command"].append(f"magic -dnull -noconsole -rcfile <kit magicrc> {c_run.script}")
        c_ex = Extracted(c_out, cell)
        c_sub = substrate_name(work / "c" / f"{cell}.ext")

        overlap = measure_mim_overlap(gds, cell, work / "mimprobe", rc_corner)
        rep["mim_overlap_per_unit"] = {f"{w}x{l}": v for (w, l), v in overlap.items()}
        head = (f"{cell}: parasitic netlist, RC corner {rc_corner} ({style_tcl(rc_corner)}), extracted by "
                f"Magic from {gds.name}")
        tail = "port order of the schematic; MIM plate overlap removed (see covast/signoff/pex.py)"
        if mode == "c":
            fin = finish(c_ex, lambda n: n, c_sub, sch, cell, sch_ports, overlap, out,
                         [head, C_ONLY_NOTE, tail])
        else:
            # R+C: a failure here FAILS the step (no other view is put in its place)
            r_out, r_run = extract(gds, cell, work / "rc", rc=True, guard_s=RC_GUARD_S, rc_corner=rc_corner)
            rep["seconds"]["magic_rc"] = round(r_run.seconds, 2)
            rep["command"].append(f"magic -dnull -noconsole -rcfile <kit magicrc> {r_run.script}")
            r_ex = Extracted(r_out, cell)
            res_file = work / "rc" / f"{cell}.res.ext"
            if not res_file.is_file():
                raise PexError("extresist wrote no .res.ext file")
            rnodes = read_rnodes(res_file)
            res_caps = {n: v[0] for n, v in rnodes.items()}
            if not r_ex.res:
                raise PexError(f"the R+C extraction {r_out.name} holds no resistor")
            r_sub = substrate_name(work / "rc" / f"{cell}.ext")
            rank = node_rank(rnodes, base_namer(res_caps))
            rep["rc"] = assemble_rc(c_ex, c_sub, r_ex, res_caps, r_sub, rank)
            rep["rc"]["capacitance"] = ("from the C-only extraction: ground capacitance spread over "
                                        "each net's resistor network, couplings at each net's main node")
            r_base = base_namer(res_caps)
            un = Extracted.__new__(Extracted)
            un.__dict__.update(r_ex.__dict__)
            un.caps = [list(x) for x in r_ex.caps]
            un.res = [list(x) for x in r_ex.res]
            t0 = time.monotonic()
            rep["reduction"] = {"method": REDUCTION, "module": "covast.signoff.rcnet",
                                **reduce_network(r_ex, (r_sub, rep["rc"]["substrate_main_node"]), rank)}
            rep["seconds"]["reduction"] = round(time.monotonic() - t0, 2)
            n_un, n_red = len(un.res), len(r_ex.res)
            rep["view"].update({"resistors_unreduced": n_un, "resistors": n_red})
            if n_red > max_rc_resistors:
                raise PexError(f"the reduced R+C network has {n_red} resistors ({n_un} before the reduction), "
                               f"more than the limit of {max_rc_resistors}")
            un_fin = finish(un, r_base, r_sub, sch, cell, sch_ports, overlap, out_un,
                            [head, f"R+C as extracted, {n_un} resistors: NOT REDUCED, not the signed-off "
                             f"view (that is {out.name}); kept for the comparison with it", tail])
            rep["unreduced"] = {k: un_fin[k] for k in ("netlist", "counts", "total_parasitic_C_fF")}
            fin = finish(r_ex, r_base, r_sub, sch, cell, sch_ports, overlap, out,
                         [head, f"R+C, reduced from {n_un} to {n_red} resistors: {REDUCTION} "
                          "(covast/signoff/rcnet.py)", tail])
            t0 = time.monotonic()
            rep["reduction"]["check"] = check_reduction(out_un, out, cell,
                                                        lambda n: r_base(n).rstrip("#"))
            rep["seconds"]["reduction_check"] = round(time.monotonic() - t0, 2)
        rep.update({k: v for k, v in fin.items() if k != "netlist"})
        rep["details"] = {"mode": rep["mode"], "ports_match": True, "parasitic_C": fin["counts"]["C"],
                          "parasitic_R": fin["counts"]["R"]}
        rep["passed"] = True
        if mode == "rc":
            rep["signed_off"] = True
            rep["reason"] = (f"R+C extraction reduced from {rep['view']['resistors_unreduced']} to "
                             f"{rep['view']['resistors']} resistors (limit {max_rc_resistors}), written with the "
                             "schematic's port order")
        else:
            rep["reason"] = f"C-only extraction written with the schematic's port order; {C_ONLY_NOTE}"
    except Exception as e:
        for f in (out, out_un):
            if f is not None and f.exists():
                f.unlink()
        rep["passed"] = rep["signed_off"] = False
        rep["reason"] = f"PEX failed: {type(e).__name__}: {e}"
    rep_path.parent.mkdir(parents=True, exist_ok=True)
    rep_path.write_text(json.dumps(rep, indent=1) + "\n")
    return rep


def rc_corners_needed(cell: str, corners_arg: str | None, spec: dict | None = None) -> list[str]:
    """The RC corners the cell's corner set (or --corners) pairs with, and, for a script bench,
    those its cases' own corner tokens and its Monte Carlo entry (the process of the entry's
    kit section) pair with, in the specification's order."""
    from covast import corners as corners_mod
    from covast import spec as spec_mod
    spec = spec if spec is not None else spec_mod.load_spec()
    sec = spec["cells"][cell]
    arg = corners_arg or sec["corners"]
    pairs = spec["corners"]["rc_pairs"]
    procs = {c.process for c in corners_mod.expand(arg, spec)}
    if sec["bench"]["kind"] == "script":
        for case in sec["bench"]["cases"]:
            if isinstance(case["corners"], list):
                procs |= {corners_mod.parse(t, spec).process for t in case["corners"]}
            elif case["corners"] == "monte_carlo":
                procs.add(spec["corners"]["monte_carlo"][sec["monte_carlo"]]["section"].split("_")[0])
    need = {pairs[p] for p in procs}
    return [r for r in spec["corners"]["rc_corners"] if r in need]


def summarize(cell: str, rcs: list[str], reps: list[dict], mode: str = "rc",
              limit: int = MAX_RC_RESISTORS) -> dict:
    """The summary report: passes only when there is an RC corner and every one passed.
    ``view`` names the view the datasheet prints."""
    ok = bool(reps) and len(reps) == len(rcs) and all(r["passed"] for r in reps)
    if mode == "rc":
        view = {"extraction": "R+C", "reduction": REDUCTION,
                "resistors_unreduced": {r["rc_corner"]: r.get("view", {}).get("resistors_unreduced") for r in reps},
                "resistors": {r["rc_corner"]: r.get("view", {}).get("resistors") for r in reps},
                "limit": limit}
    else:
        view = {"extraction": "C only", "signed_off": False, "note": C_ONLY_NOTE}
    failed = [r["rc_corner"] for r in reps if not r["passed"]]
    return {"gate": "pex", "cell": cell, "passed": ok, "signed_off": ok and mode == "rc", "rc_corners": rcs,
            "view": view, "failed_rc_corners": failed,
            "reason": (f"{len(reps)} RC corner(s) passed" if ok else
                       f"RC corner(s) failed: {', '.join(failed) or 'none run'}"),
            "details": {r["rc_corner"]: {"passed": r["passed"], "mode": r.get("mode"), "output": r["output"],
                                         "reason": r["reason"]} for r in reps}}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Parasitic extraction of a cell with Magic.")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--netlist", type=Path, help="schematic netlist (gives the port order)")
    ap.add_argument("--mode", default="rc", choices=("rc", "c"),
                    help="rc: the signed-off view (R+C, reduced); c: C only, for comparisons, never signed off")
    ap.add_argument("--rc", default=None,
                    help="comma list of RC corners (default: those the corner set pairs with)")
    ap.add_argument("--corners", default=None, help="corner set or tokens whose RC pairs to extract")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    name = "pex.json" if a.mode == "rc" else "pex_c_only.json"
    summary = build_dir() / a.cell / "signoff" / name
    if summary.exists():
        summary.unlink()
    try:
        rcs = [r.strip() for r in a.rc.split(",")] if a.rc else rc_corners_needed(a.cell, a.corners)
    except Exception as e:      # a specification or corner that cannot be used fails the step
        print(f"pex {a.cell}: FAIL: cannot tell the RC corners: {type(e).__name__}: {e}")
        return 1
    reps = []
    for rc in rcs:
        try:
            rep = pex(a.cell, a.gds, a.netlist, a.mode, rc_corner=rc)
        except ValueError as e:   # an RC corner that is not one
            rep = {"rc_corner": rc, "passed": False, "mode": None, "output": None, "reason": f"PEX failed: {e}"}
        reps.append(rep)
        print(f"pex {a.cell} [{rc}]: {'PASS' if rep['passed'] else 'FAIL'} ({rep.get('mode')}): {rep['reason']}")
    rep = summarize(a.cell, rcs, reps, a.mode)
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(rep, indent=1) + "\n")
    if a.mode == "c":
        print(f"pex {a.cell}: {C_ONLY_NOTE}")
    else:
        print(f"pex {a.cell}: view R+C, reduced ({REDUCTION}); resistors per RC corner "
              + ", ".join(f"{k}: {rep['view']['resistors_unreduced'][k]} -> {v}"
                          for k, v in rep["view"]["resistors"].items()) + f"; limit {MAX_RC_RESISTORS}")
    print(f"pex {a.cell}: {'PASS' if rep['passed'] else 'FAIL'} ({len(reps)} RC corner(s), "
          f"{time.monotonic() - t0:.1f} s)")
    print(f"report: {summary}")
    return 0 if rep["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
