"""The 2-bit quantizer's sizing side: a composition of its blocks, no devices of its own.

    python -m covast.sizing.quant2b            write cells/quant2b/sizing.json and quant2b_sizes.spice
    python -m covast.sizing.quant2b --check    both equal what this module computes (exit 1 if not)

The quantizer is one divider (cell qdiv, instance XDIV) and four clocked comparators (cell clkcmp,
instances XC1..XC4: INP = Ti, INN = Ri, the divider's reference node of comparator i, CLK,
OUTP = Di, OUTN = the named net DiN; VREF is the divider's inner net XDIV.VREF). Its sizes
are the blocks' own, from their sizing files through their sizing modules; this module only
composes them for the flow's netlisting (covast.sim.netlist):

- PARAMS_FILE (cells/quant2b/quant2b_sizes.spice) holds the blocks' .param lines together, since
  the netlist of a hierarchical schematic carries one parameter block; a parameter name given by
  both blocks is an error (each block's name would silently set the other's devices).
- expected_devices(sizing): every flattened device path of the quantizer, the blocks' expected
  devices under their instance names, each block's port nets mapped to the quantizer's nets and
  its inner nets prefixed by the instance (the flow's flattened net names, e.g. XDIV.TOP).
- expected_counts(sizing): the blocks' counts added (the divider's once, the comparator's four
  times).
"""
from __future__ import annotations

import argparse
import importlib
import json
import sys
from pathlib import Path

from covast import paths

CELL = "quant2b"
CELLS = paths.CELLS
SIZING_FILE = CELLS / CELL / "sizing.json"
PARAMS_FILE = CELLS / CELL / f"{CELL}_sizes.spice"
PORTS = ("VIN", "EN", "CLK", "VDD", "VSS", "D1", "D2", "D3", "D4")
N_CMP = 4
DIVIDER = {"cell": "qdiv", "instance": "XDIV",
           "ports": ("VIN", "EN", "VDD", "VSS", "T1", "T2", "T3", "T4", "R1", "R2", "R3", "R4"),
           "nets": ("VIN", "EN", "VDD", "VSS", "T1", "T2", "T3", "T4", "R1", "R2", "R3", "R4")}
COMPARATOR = {"cell": "clkcmp", "ports": ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")}


class SizingError(ValueError):
    """The quantizer's sizing or one of its blocks' cannot be read or composed."""


def comparator_nets(i: int) -> tuple[str, ...]:
    """The quantizer's nets on comparator i's ports (i = 1..4)."""
    return (f"T{i}", f"R{i}", "CLK", f"D{i}", f"D{i}N", "VDD", "VSS")


def instances() -> list[tuple[str, str, tuple, tuple]]:
    """(instance, block cell, block ports, quantizer nets) of every block."""
    out = [(DIVIDER["instance"], DIVIDER["cell"], DIVIDER["ports"], DIVIDER["nets"])]
    out += [(f"XC{i}", COMPARATOR["cell"], COMPARATOR["ports"], comparator_nets(i)) for i in range(1, N_CMP + 1)]
    return out


def block_module(cell: str):
    try:
        return importlib.import_module(f"covast.sizing.{cell}")
    except ModuleNotFoundError as e:
        raise SizingError(f"block {cell}: no sizing module covast.sizing.{cell} ({e})") from None


def block_sizing(cell: str) -> dict:
    mod = block_module(cell)
    try:
        return mod.load_sizing(CELLS / cell / "sizing.json")
    except (mod.SizingError, OSError, ValueError) as e:
        raise SizingError(f"block {cell}: its sizing cannot be read: {e}") from None


def compute() -> dict:
    """The quantizer's sizing record: its blocks and their instances (sizes stay the blocks')."""
    return {
        "cell": CELL,
        "generated_by": "python -m covast.sizing.quant2b",
        "note": "No device of its own: one qdiv and four clkcmp; sizes are the blocks' sizing files.",
        "ports": list(PORTS),
        "blocks": [{"instance": inst, "cell": cell, "ports": list(bp), "nets": list(nets)}
                   for inst, cell, bp, nets in instances()],
    }


def load_sizing(path: Path | None = None) -> dict:
    p = Path(path) if path else SIZING_FILE
    try:
        s = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise SizingError(f"{p}: {e}") from None
    if s != compute():
        raise SizingError(f"{p} is not what covast.sizing.quant2b computes (run python -m covast.sizing.quant2b)")
    return s


def param_values(s: dict | None = None) -> dict:
    """The blocks' .param values together; a name given by two blocks is an error."""
    out, owner = {}, {}
    for cell in (DIVIDER["cell"], COMPARATOR["cell"]):
        vals = block_module(cell).param_values(block_sizing(cell))
        for k, v in vals.items():
            if k.upper() in owner:
                raise SizingError(f".param {k} is given by both {owner[k.upper()]} and {cell}")
            owner[k.upper()] = cell
            out[k] = v
    return out


def param_text(s: dict | None = None) -> str:
    """The parameter file: each block's own parameter file, in turn (their text, unchanged)."""
    param_values(s)                         # refuses a name given twice
    parts = ["* quant2b: the .param lines of its blocks, written by `python -m covast.sizing.quant2b`",
             "* (each block's own parameter file, unchanged); `make sizing-check` holds it. Do not edit."]
    for cell in (DIVIDER["cell"], COMPARATOR["cell"]):
        f = Path(getattr(block_module(cell), "PARAMS_FILE", CELLS / cell / f"{cell}_sizes.spice"))
        try:
            text = f.read_text()
        except OSError as e:
            raise SizingError(f"block {cell}: parameter file {f}: {e}") from None
        parts.append(f"* ---- from cells/{cell}/{f.name}")
        parts += [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    return "\n".join(parts) + "\n"


def expected_devices(s: dict | None = None) -> dict:
    """path -> (model, nets, sizes) of every device of the flattened quantizer."""
    exp = {}
    for inst, cell, bports, nets in instances():
        sub = block_module(cell).expected_devices(block_sizing(cell))
        pmap = {p.upper(): n for p, n in zip(bports, nets)}
        for path, (model, pins, sizes) in sub.items():
            mapped = tuple(pmap.get(n.upper(), f"{inst}.{n}".upper()) if n.upper() != "0" else "0" for n in pins)
            exp[f"{inst}.{path}".upper()] = (model, mapped, dict(sizes))
    return exp


def expected_counts(s: dict | None = None) -> dict:
    total = {}
    for _inst, cell, _bp, _n in instances():
        for k, v in block_module(cell).expected_counts(block_sizing(cell)).items():
            total[k] = total.get(k, 0) + v
    return total


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.sizing.quant2b", description=__doc__.split("\n\n")[0])
    ap.add_argument("--check", action="store_true", help="the committed files equal what is computed")
    args = ap.parse_args(argv)
    try:
        want_json = json.dumps(compute(), indent=1) + "\n"
        want_par = param_text()
    except SizingError as e:
        print(f"SIZING FAILED: {e}", file=sys.stderr)
        return 1
    if args.check:
        bad = [str(f.relative_to(paths.REPO)) for f, w in ((SIZING_FILE, want_json), (PARAMS_FILE, want_par))
               if not f.is_file() or f.read_text() != w]
        if bad:
            print(f"SIZING CHECK FAILED: {', '.join(bad)} differ from what covast.sizing.quant2b computes",
                  file=sys.stderr)
            return 1
        print("SIZING CHECK OK quant2b (composition of qdiv and clkcmp)")
        return 0
    SIZING_FILE.write_text(want_json)
    PARAMS_FILE.write_text(want_par)
    print(f"wrote {SIZING_FILE.relative_to(paths.REPO)} and {PARAMS_FILE.relative_to(paths.REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
