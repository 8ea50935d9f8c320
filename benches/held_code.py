"""Inputs of the command benches that hold the trim code, and the trim search at 27 C."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from sentrim import decks, ngspice, spec, trim  # noqa: E402

OUTPUTS = 8
BITS = 5
REFERENCE_C = 27
NGSPICE_TIMEOUT_S = 900
TRIM_FOLDER = "trim"
SOLVE_OP = ROOT / "benches" / "solve_op.inc"
NR_RAILS = ROOT / "benches" / "nr_rails.inc"


class InputError(Exception):
    """A missing or unreadable input: exit 2."""


class RunError(Exception):
    """A void run: exit 1, no figure."""


@dataclass(frozen=True)
class Inputs:
    header: Path
    netlist: Path
    vdd: float
    folder: Path


def temp_tag(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"


def inputs(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", help="the corner's models (SIGNOFF_HEADER wins)")
    parser.add_argument("--netlist", help="the bias_core netlist (SIGNOFF_NETLIST wins)")
    parser.add_argument("--vdd", help="the supply in V (SIGNOFF_VDD wins)")
    parser.add_argument("--dir", help="the working folder (SIGNOFF_DIR wins)")
    args = parser.parse_args(argv)

    def pick(env, option, flag):
        value = os.environ.get(env) or option
        if not value:
            raise InputError(f"no {flag}: set ${env} or give {flag}")
        return value

    header = Path(pick("SIGNOFF_HEADER", args.header, "--header")).resolve()
    netlist = Path(pick("SIGNOFF_NETLIST", args.netlist, "--netlist")).resolve()
    vdd_text = pick("SIGNOFF_VDD", args.vdd, "--vdd")
    folder = Path(pick("SIGNOFF_DIR", args.dir, "--dir")).resolve()
    for name, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise InputError(f"the {name} file {path} does not exist")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise InputError(f"the supply {vdd_text!r} is not a number of volts") from None
    if not (math.isfinite(vdd) and 0.5 <= vdd <= 2.0):
        raise InputError(f"the supply {vdd} V is outside 0.5 to 2.0 V")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise InputError(f"cannot make the folder {folder}: {error}") from None
    return Inputs(header, netlist, vdd, folder)


def search(given):
    """benches/trim.sp at 27 C in DIR/trim, all 32 codes in one ngspice process; returns the Trim."""
    corner = spec.Corner(os.environ.get("SIGNOFF_CORNER") or "given",
                         os.environ.get("SIGNOFF_PROCESS") or "tt", given.vdd, REFERENCE_C)
    # the search is defined at 27 C whatever temperature the header sets
    header_text = f'.include "{given.header}"\n.temp {REFERENCE_C}\n'
    try:
        text = trim.deck(ROOT, header_text, given.netlist, corner)
    except (trim.TrimError, decks.DeckError, ngspice.HeaderError) as error:
        raise InputError(f"the trim deck: {error}") from None
    try:
        return trim.run(text, given.folder / TRIM_FOLDER, NGSPICE_TIMEOUT_S, temp_c=REFERENCE_C,
                        vdd=given.vdd)
    except (ngspice.RunError, trim.TrimError) as error:
        raise RunError(f"the trim search at {REFERENCE_C} C: {error}") from None


def circuit(code):
    """The core at code, each TRIM input at 0 or VDD, and a diode load on each output."""
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    trims = " ".join(f"TRIM{k}" for k in range(BITS))
    outs = " ".join(f"IOUT{k}" for k in range(OUTPUTS))
    bits = " ".join(f"b{k}={(code >> k) & 1}" for k in range(BITS))
    loads = []
    for k in range(OUTPUTS):
        loads.append(f"XL{k} g{k} g{k} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1")
        loads.append(f"VI{k} g{k} IOUT{k} 0")
    return [
        f"* trim code {code}, each TRIM input at 0 or VDD",
        f".param {bits}",
        *(f"ET{k} TRIM{k} 0 vdd 0 {{b{k}}}" for k in range(BITS)),
        f"XDUT vdd 0 {trims} {outs} bias_core",
        "* loads, the receiving block's input diode",
        *loads,
        "* the normal state, as in benches/line.sp",
        ".nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5",
    ]


def solve_op(point):
    """Control lines that solve the operating point of the point named, as the bench decks do."""
    return [f'set point = "{point}"', f'.include "{SOLVE_OP}"']


def nr_inside(what):
    """Control lines that fail the run where nr left the rails anywhere in the last analysis."""
    return [f'set point = "{what}"', f'.include "{NR_RAILS}"']
