"""Guard-ring check: a closed, contacted p+ tap ring on the ground net around every device.

    python -m covast.signoff.ring --cell <cell> [--gds PATH] [--net VSS] [--out DIR]

Reads the GDS with klayout.db and writes <out>/ring.json (default build/<cell>/signoff):
gate, passed, details {rings, closed, contacted, net, devices, outside}, reason.
Exits 0 only when:
- the p+ tap (tap 65/44 under psdm 94/20) has a closed loop (a polygon with a hole);
- the loop is contacted: every point of it lies within CONTACT_REACH of a licon that
  has li over it, in x and in y (each contact grown by the reach with square corners,
  KLayout's default sizing), so along a side two contacts may stand at most twice the
  reach apart;
- one hole of the loop holds every device region: every diff, every gate (diff x poly)
  and every nwell/dnwell that holds a gate;
- the loop is on the ground net (`--net`, by default VSS): traced through
  tap-licon-li-mcon-met1-via-met2-via2-met3-via3-met4 to a pin label of that name
  (a via3 over capm joins met4 to the MIM top plate, not to met3).
A missing or unreadable GDS, a missing top cell, a cell with no device: FAIL.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from klayout import db

from covast import paths
from covast.layout import rules as R

CONTACT_REACH = 2.0      # um: longest stretch of ring from a contact (a choice, well under LU.2)
L = R.LAYERS


class RingError(Exception):
    pass


def _region(ly: db.Layout, top: db.Cell, name: str) -> db.Region:
    l, d = L[name]
    li = ly.find_layer(l, d)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def _ring_net(ly: db.Layout, top: db.Cell, ring: db.Polygon) -> str:
    """Name of the net the ring's tap is on (pin labels on purpose 16 name nets)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(*L[n]), n) for n in
           ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")}
    v3_plain = lay["via3"] - lay["capm"]        # joins met3 and met4
    v3_cap = lay["via3"] & lay["capm"]          # MIM top plate contact: met4 only
    l2n.register(v3_plain, "via3_plain")
    l2n.register(v3_cap, "via3_cap")
    chain = [lay["tap"], lay["licon"], lay["li"], lay["mcon"], lay["met1"], lay["via"], lay["met2"],
             lay["via2"], lay["met3"], v3_plain, lay["met4"]]
    for a in chain + [v3_cap]:
        l2n.connect(a)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(v3_cap, lay["met4"])
    for metal, (l, d) in R.PIN_LAYERS.items():
        pin = l2n.make_layer(ly.layer(l, d), f"{metal}_pin")
        txt = l2n.make_text_layer(ly.layer(l, d), f"{metal}_txt")
        l2n.connect(pin)
        l2n.connect(pin, txt)
        l2n.connect(pin, lay[metal])
    l2n.extract_netlist()
    # a point inside the ring: the centre of one of its trapezoids
    piece = next(db.Region(ring).decompose_trapezoids_to_region().each())
    c = piece.bbox().center()
    net = l2n.probe_net(lay["tap"], db.DPoint(c.x * ly.dbu, c.y * ly.dbu))
    return net.expanded_name() if net is not None else ""


def check(gds: Path, cell: str, net: str = "VSS") -> dict:
    res = {"gate": "ring", "cell": cell, "gds": str(gds), "passed": False, "rings": 0,
           "closed": False, "contacted": False, "net": None, "devices": 0, "outside": None,
           "reason": ""}
    try:
        gds = Path(gds)
        if not gds.is_file():
            raise RingError(f"GDS {gds} missing")
        ly = db.Layout()
        try:
            ly.read(str(gds))
        except RuntimeError as e:
            raise RingError(f"GDS {gds} unreadable: {str(e).splitlines()[0]}")
        top = ly.cell(cell)
        if top is None:
            raise RingError(f"cell {cell} not in {gds}")
        reg = {n: _region(ly, top, n) for n in ("tap", "psdm", "diff", "poly", "nwell", "dnwell", "licon", "li")}
        gates = reg["diff"] & reg["poly"]
        if gates.is_empty():
            raise RingError("no transistor gate (diff x poly) in the cell: nothing to guard")
        wells = reg["nwell"].interacting(gates) + reg["dnwell"].interacting(gates)
        devices = (gates + reg["diff"] + wells).merged()
        res["devices"] = devices.count()
        ptap = (reg["tap"] & reg["psdm"]).merged()
        loops = [p for p in ptap.each() if p.holes() > 0]
        res["rings"] = len(loops)
        if not loops:
            around = [p for p in ptap.each() if (devices - db.Region(p.bbox())).is_empty()]
            raise RingError("p+ tap ring is open (a gap breaks the loop)" if around
                            else "no p+ tap ring around the devices")
        res["closed"] = True
        best = None
        for p in loops:
            for h in range(p.holes()):
                hole = db.Region(db.Polygon([pt for pt in p.each_point_hole(h)]))
                out = (devices - hole).merged()
                if best is None or out.count() < best[0]:
                    best = (out.count(), p, out)
        n_out, ring, out = best
        res["outside"] = n_out
        if n_out:
            bb = out.bbox()
            raise RingError(f"{n_out} device region(s) outside the ring, e.g. near "
                            f"({bb.left * ly.dbu:.3f}, {bb.bottom * ly.dbu:.3f}) um")
        contacts = reg["licon"] & reg["li"] & db.Region(ring)
        reach = int(round(CONTACT_REACH / ly.dbu))
        bare = db.Region(ring) - contacts.sized(reach)
        if contacts.is_empty() or not bare.is_empty():
            raise RingError(f"ring not contacted everywhere: parts lie more than {CONTACT_REACH} um "
                            "from a licon under li")
        res["contacted"] = True
        res["net"] = _ring_net(ly, top, ring)
        if res["net"] != net:
            raise RingError(f"ring is on net {res['net'] or '(unnamed)'}, not {net}")
        res["passed"] = True
        res["reason"] = f"closed, contacted p+ ring on {net} around all {res['devices']} device regions"
    except RingError as e:
        res["reason"] = str(e)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="guard-ring check")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--net", default="VSS")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    out = a.out or paths.build_dir() / a.cell / "signoff"
    out.mkdir(parents=True, exist_ok=True)
    (out / "ring.json").unlink(missing_ok=True)
    gds = a.gds or paths.build_dir() / a.cell / "layout" / f"{a.cell}.gds"
    res = check(gds, a.cell, a.net)
    res["details"] = {k: res[k] for k in ("rings", "closed", "contacted", "net", "devices", "outside")}
    res["command"] = f"python -m covast.signoff.ring --cell {a.cell} --gds {gds} --net {a.net}"
    (out / "ring.json").write_text(json.dumps(res, indent=2) + "\n")
    print(f"RING {a.cell}: {'PASS' if res['passed'] else 'FAIL'} ({res['reason']})")
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
