"""Netlisting of a cell's schematic with xschem, and the netlist's own checks (any cell).

``python -m covast.sim.netlist --cell CELL [--against-sizing]`` netlists the drawn schematic
``cells/<cell>/<cell>.sch`` (with the blocks it places as ``<cell>/<block>.sym``) with xschem
in batch mode into ``<build>/<cell>/netlist/<cell>.spice`` and checks the result itself:
xschem's exit status is not a verdict. The old netlist is deleted first. xschem reads the
project's ``cells/xschemrc`` (the kit's settings, then ``cells/`` as a symbol library); a
placed symbol xschem cannot find (it writes "IS MISSING" and leaves the instance out) fails.

The netlist is self-contained: it carries, before xschem's text, the ``.param`` lines of the
cell's parameter file ``cells/<cell>/<cell>_sizes.spice``, which the cell's sizing code writes
from its sizing file. The schematic's devices read their sizes from them (``W={S1_W}``).
Every tool reads the same file: ngspice evaluates the parameters; Netgen evaluates global
``.param`` values referenced by a device (measured with netgen 1.5: a device inside an
unmatched subcircuit that reads ``W={NAME}`` is compared at the parameter's value), but not
values passed down on an X line (it uses the subcircuit's defaults), so the schematics use
global parameters only and the check below fails any subcircuit parameter; the project's
SPICE reader (covast.signoff.devices), used by the device check and LVS's device counts,
resolves each reference exactly to the parameter's value.

Checks of every netlisting: ``.subckt <cell>`` defined once; the hierarchy flattens to kit
devices; every device's W, L, nf and m resolve to numbers. The port order is held by the
bench (it connects by position) and by LVS (against the layout and the specification's
port list), each with its own message, so netlisting does not judge it.

``--against-sizing`` (``make sizing-check``) also holds the netlist against the cell's
sizing: the ports in the specification's order (``spec/covast.yaml`` cells.<cell>.ports),
the ``.param`` values equal to the sizing file's, and every flattened unit device (path,
model, nets, W, L, nf) equal to the cell's expectation, no more and no fewer.

The cell's side comes from its sizing module ``covast.sizing.<cell>``, loaded by name. It
provides ``load_sizing(path=None)``, ``SizingError``, ``PARAMS_FILE``, ``param_values(sizing)``,
``expected_devices(sizing)`` (flattened instance path -> (model, nets, sizes)) and
``expected_counts(sizing)`` ({'mos', 'cap'[, 'res']}, counted from the cell's structure;
'res', the kit's resistors sky130_fd_pr__res_*, is 0 when not given).
"""
from __future__ import annotations

import argparse
import importlib
import math
import re
import sys
from pathlib import Path

from covast import paths, xschem
from covast.signoff import devices as dv

MIM_SUFFIX = "cap_mim_m3_1"


class NetlistError(RuntimeError):
    """Netlisting failed or the netlist does not hold the expected circuit."""


class SizingError(ValueError):
    """The cell's sizing module or sizing file cannot be read."""


# --------------------------------------------------------------------------- the cell's side
def cell_module(cell: str):
    """The cell's sizing module covast.sizing.<cell>."""
    if not cell or not cell.replace("_", "").isalnum():
        raise NetlistError(f"not a cell name: {cell!r}")
    try:
        return importlib.import_module(f"covast.sizing.{cell}")
    except ModuleNotFoundError as e:
        if e.name in (f"covast.sizing.{cell}",):
            raise NetlistError(f"cell {cell!r} has no sizing module covast.sizing.{cell}") from None
        raise


def sizing_path(cell: str) -> Path:
    return paths.CELLS / cell / "sizing.json"


def load_sizing(cell: str, path: Path | None = None) -> dict:
    """The cell's sizing file, read and checked by the cell's own reader."""
    mod = cell_module(cell)
    try:
        return mod.load_sizing(path or sizing_path(cell))
    except mod.SizingError as e:
        raise SizingError(str(e)) from None


def params_path(cell: str) -> Path:
    """The cell's parameter file (the .param lines its schematic reads)."""
    return Path(getattr(cell_module(cell), "PARAMS_FILE", paths.CELLS / cell / f"{cell}_sizes.spice"))


def spec_ports(cell: str) -> tuple[str, ...]:
    """The specification's port list of the cell (its symbol's pin order)."""
    from covast import spec as spec_mod
    try:
        return tuple(p.upper() for p in spec_mod.cell_ports(cell))
    except KeyError as e:
        raise NetlistError(f"the specification has no ports for cell {cell!r}: {e}") from None


def fmt(x: float) -> str:
    """Compact, stable number text (80.0 -> '80', 0.15 -> '0.15')."""
    x = round(float(x), 9)
    if x == int(x):
        return str(int(x))
    return format(x, ".10g")


# --------------------------------------------------------------------------- SPICE reading
def parse_subckts(text: str) -> dict:
    """{name: Subckt} of a netlist, read by the project's one SPICE reader
    (covast.signoff.devices.parse_spice); each Subckt's elements carry name, nodes, model
    (the subcircuit of an X line, None otherwise) and params."""
    try:
        return {sub.name: sub for sub in dv.parse_spice(text).subckts.values()}
    except dv.NetlistError as e:
        raise NetlistError(f"netlist does not parse: {e}") from None


def _parse(text: str) -> dv.Netlist:
    try:
        return dv.parse_spice(text)
    except dv.NetlistError as e:
        raise NetlistError(f"netlist does not parse: {e}") from None


def _num(v: str | None, what: str) -> float:
    try:
        return float(v)
    except (TypeError, ValueError):
        raise NetlistError(f"{what}: {v!r} is not a number (after parameter substitution)") from None


def check_ports(text: str, cell: str) -> dv.Subckt:
    """The netlist defines `.subckt <cell>` once with exactly the specification's port order."""
    subs = [s for s in parse_subckts(text).values() if s.name.lower() == cell.lower()]
    if not subs:
        raise NetlistError(f"no '.subckt {cell}' in the netlist")
    sub = subs[0]
    ports = spec_ports(cell)
    if tuple(p.upper() for p in sub.ports) != ports:
        raise NetlistError(f".subckt {cell} ports are {' '.join(sub.ports)}; expected {' '.join(ports)}")
    return sub


def net_name(key: tuple) -> str:
    """A flattened net key as text: a port or top-level net by name, a net inside a block as
    'XBLK.NET', ground as '0'."""
    if key[0] == "gnd":
        return "0"
    if key[0] == "port":
        return key[1].upper()
    _, path, name = key
    return ".".join(tuple(path) + (name,)).upper()


def flat_devices(text: str, cell: str) -> tuple[dict, list, list]:
    """The cell's netlist flattened to kit devices: {PATH: Leaf} (upper-case instance paths,
    parameters resolved), the problems that stop a netlisting (subcircuit parameters, a
    call with the wrong pin count, a size that does not resolve to a number, an instance
    twice), and the elements that are not kit devices (the device check judges and names
    those)."""
    nl = _parse(text)
    if not any(s.name.lower() == cell.lower() for s in nl.subckts.values()):
        raise NetlistError(f"no '.subckt {cell}' in the netlist")
    try:
        leaves, problems = dv.flatten(nl, cell)
    except dv.NetlistError as e:
        raise NetlistError(str(e)) from None
    non_kit = [f"{p.get('element', '?')}: {p['why']}" for p in problems
                if p.get("kind") != "X" or "neither a kit device" in p["why"]]
    problems = [f"{p.get('element', '?')}: {p['why']}" for p in problems
                if not (p.get("kind") != "X" or "neither a kit device" in p["why"])]
    out = {}
    for lf in leaves:
        key = lf.name.upper()
        if key in out:
            problems.append(f"{lf.name}: instance appears twice")
        out[key] = lf
        for k in ("w", "l", "nf", "m"):
            if k in lf.params:
                try:
                    float(lf.params[k])
                except ValueError:
                    problems.append(f"{lf.name}: {k.upper()}={lf.params[k]} does not resolve to a number")
        # a width-binned resistor (e.g. res_xhigh_po_5p73) carries its width in its name: the
        # kit's symbol writes its L only
        need = ("l",) if re.search(r"__res_\w+_\d+p\d+$", lf.model) else ("w", "l")
        for k in need:
            if k not in lf.params:
                problems.append(f"{lf.name}: no {k.upper()}")
    return out, problems, non_kit


def check_params(text: str, cell: str, sizing: dict) -> None:
    """The netlist's global .param values equal the cell's sizing (every one, nothing else)."""
    want = cell_module(cell).param_values(sizing)
    got = _parse(text).params
    errors = []
    for k, v in want.items():
        g = got.get(k.lower())
        if g is None:
            errors.append(f".param {k} missing")
            continue
        g = dv.resolve_value(g, got)
        try:
            ok = math.isclose(float(g), float(v), rel_tol=1e-12, abs_tol=0)
        except ValueError:
            ok = False
        if not ok:
            errors.append(f".param {k}={g}, sizing file gives {fmt(v)}")
    for k in got:
        if k.upper() not in {w.upper() for w in want}:
            errors.append(f".param {k} is not a size of the sizing file")
    if errors:
        raise NetlistError("netlist parameters differ from the sizing file:\n  " + "\n  ".join(errors))


def check_devices(text: str, sizing: dict, cell: str) -> dict:
    """Ports in the specification's order, parameters equal to the sizing, and every expected
    unit device present once in the flattened netlist with its model, nets and sizes; nothing
    else. Returns counts {'mos': n, 'cap': n, 'res': n, 'total': n}. Raises NetlistError listing
    every difference found."""
    check_ports(text, cell)
    check_params(text, cell, sizing)
    mod = cell_module(cell)
    exp = {k.upper(): v for k, v in mod.expected_devices(sizing).items()}
    flat, errors, non_kit = flat_devices(text, cell)
    errors += non_kit
    counts = {"mos": 0, "cap": 0, "res": 0}
    for key, lf in flat.items():
        if key not in exp:
            errors.append(f"{lf.name}: unexpected instance")
            continue
        model, nets, params = exp[key]
        if lf.model != model.lower():
            errors.append(f"{lf.name}: model {lf.model}, expected {model}")
        got_nets = tuple(net_name(n) for n in lf.pins.values())
        if got_nets != tuple(n.upper() for n in nets):
            errors.append(f"{lf.name}: nets {' '.join(got_nets)}, expected {' '.join(nets)}")
        for k, v in params.items():
            got = lf.params.get(k.lower())
            if got is None:
                errors.append(f"{lf.name}: parameter {k} missing")
                continue
            try:
                ok = math.isclose(float(got), v, rel_tol=1e-9, abs_tol=0)
            except ValueError:
                ok = False
            if not ok:
                errors.append(f"{lf.name}: {k}={got}, expected {fmt(v)}")
        if lf.mult != 1:
            errors.append(f"{lf.name}: m={fmt(lf.mult)}, expected 1")
        counts[device_kind(lf.model)] += 1
    for key in exp:
        if key not in flat:
            errors.append(f"{key}: missing from the netlist")
    want = mod.expected_counts(sizing)
    if counts["mos"] != want["mos"] or counts["cap"] != want["cap"] or counts["res"] != want.get("res", 0):
        errors.append(f"device count: {counts['mos']} MOS, {counts['cap']} caps and {counts['res']} resistors; "
                      f"expected {want['mos']}, {want['cap']} and {want.get('res', 0)}")
    if errors:
        raise NetlistError("netlist check failed:\n  " + "\n  ".join(errors))
    counts["total"] = counts["mos"] + counts["cap"] + counts["res"]
    return counts


def device_kind(model: str) -> str:
    """'cap' (MIM capacitor), 'res' (the kit's resistors, sky130_fd_pr__res_*) or 'mos'."""
    m = model.lower()
    if m.endswith(MIM_SUFFIX) or m.startswith("sky130_fd_pr__cap_mim_"):
        return "cap"
    if m.startswith("sky130_fd_pr__res_"):
        return "res"
    return "mos"


def structure_counts(text: str, cell: str) -> dict:
    """The netlist defines `.subckt <cell>` once, flattens to kit devices whose sizes resolve
    to numbers, and holds devices: counts by kind.

    Netlisting checks only this. Whether the schematic agrees with the sizing file is a
    separate gate (--against-sizing, `make sizing-check`); the port order is checked by the
    bench and by LVS."""
    subs = [sub for sub in parse_subckts(text).values() if sub.name.lower() == cell.lower()]
    if len(subs) != 1:
        raise NetlistError(f"the netlist defines '.subckt {cell}' {len(subs)} times, expected once")
    flat, problems, non_kit = flat_devices(text, cell)
    if problems:
        raise NetlistError("netlist check failed:\n  " + "\n  ".join(problems))
    counts = {"mos": 0, "cap": 0, "res": 0, "other": 0}
    for lf in flat.values():
        kind = device_kind(lf.model)
        counts[kind if kind != "mos" or "fet" in lf.model else "other"] += 1
    # an element that is not a kit device (an ideal part, say) is the device check's to judge
    # and name (make devices); here it is counted
    counts["other"] += len(non_kit)
    if counts["mos"] + counts["cap"] + counts["res"] == 0:
        raise NetlistError(f".subckt {cell} holds no devices")
    counts["total"] = counts["mos"] + counts["cap"] + counts["res"] + counts["other"]
    return counts


# --------------------------------------------------------------------------- netlisting
def netlist_path(cell: str) -> Path:
    return paths.build_dir() / cell / "netlist" / f"{cell}.spice"


def _params_block(cell: str, params_file: Path | None) -> str:
    pf = Path(params_file) if params_file else params_path(cell)
    if not pf.is_file():
        raise NetlistError(f"the cell's parameter file {pf} does not exist")
    text = pf.read_text()
    try:
        nl = dv.parse_spice(text)
    except dv.NetlistError as e:
        raise NetlistError(f"parameter file {pf.name} does not parse: {e}") from None
    if nl.subckts or nl.top_elements or nl.unparsed:
        raise NetlistError(f"parameter file {pf.name} holds more than .param lines")
    if not nl.params:
        raise NetlistError(f"parameter file {pf.name} holds no .param line")
    return f"* ---- the cell's parameters, copied from {pf.name}\n{text.rstrip()}\n* ---- end of parameters\n"


def netlist_schematic(cell: str, sch: Path | None = None, out: Path | None = None,
                      sizing_file: Path | None = None, against_sizing: bool = False,
                      params_file: Path | None = None, rcfile: Path | None = None) -> tuple[Path, dict]:
    """Netlist the schematic with xschem (batch) and check the result. Returns (path, counts)."""
    sch = Path(sch) if sch else paths.CELLS / cell / f"{cell}.sch"
    out = Path(out) if out else netlist_path(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    raw_dir = out.parent / "xschem"
    produced = raw_dir / f"{sch.stem}.spice"
    for p in (out, produced):
        if p.exists():
            p.unlink()
    if not sch.is_file():
        raise NetlistError(f"schematic {sch} does not exist")
    params = _params_block(cell, params_file)
    raw_dir.mkdir(parents=True, exist_ok=True)
    try:
        proc = xschem.run(["-o", raw_dir, sch], workdir=out.parent, log=out.parent / "xschem.out.txt",
                          rcfile=rcfile, tcl="set top_is_subckt 1", cwd=sch.parent)
    except xschem.XschemError as e:
        raise NetlistError(str(e)) from None
    if not produced.is_file():
        raise NetlistError(f"xschem wrote no netlist {produced} (exit {proc.returncode}): {proc.stderr.strip()[-500:]}")
    body = produced.read_text()
    # xschem netlists a placed symbol it cannot find as a comment ("*  XNAME - sym  IS MISSING !!!!")
    missing = [ln.strip("* ").strip() for ln in body.splitlines() if "IS MISSING" in ln.upper()]
    if missing:
        raise NetlistError("xschem could not find a symbol the schematic places: " + "; ".join(missing[:8]))
    text = (f"* {cell}: schematic netlist of {sch.name} (xschem, batch), with the cell's parameters\n"
            + params + body)
    out.write_text(text)
    if against_sizing:
        counts = check_devices(text, load_sizing(cell, sizing_file), cell)
    else:
        counts = structure_counts(text, cell)
    return out, counts


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.sim.netlist", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", required=True, help="the cell (its folder cells/<cell>/ and sizing module)")
    ap.add_argument("--check", metavar="NETLIST", help="only check an existing netlist against the sizing")
    ap.add_argument("--against-sizing", action="store_true",
                    help="also hold the ports, parameters and every device of the netlist against the sizing")
    args = ap.parse_args(argv)
    try:
        cell_module(args.cell)
        if args.check:
            counts = check_devices(Path(args.check).read_text(), load_sizing(args.cell), args.cell)
            print(f"NETLIST OK {args.check}: {counts['mos']} MOS, {counts['cap']} cap units")
            return 0
        out, counts = netlist_schematic(args.cell, against_sizing=args.against_sizing)
        what = "agrees with the sizing file" if args.against_sizing else "structure checked"
        print(f"NETLIST OK {out} ({what}): {counts['mos']} MOS, {counts['cap']} cap units")
        return 0
    except NetlistError as e:
        print(f"NETLIST FAILED: {e}", file=sys.stderr)
        return 2 if "has no sizing module" in str(e) or "not a cell name" in str(e) else 1
    except (SizingError, RuntimeError, OSError) as e:
        print(f"NETLIST FAILED: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
