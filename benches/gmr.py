#!/usr/bin/env python3
"""gmr: gm of the IOUT0 load times R of a test res_xhigh_po at -40, 27 and 85 C, one corner."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sentrim import ngspice  # noqa: E402

TEMPS_C = (-40, 27, 85)
REFERENCE_C = 27
NGSPICE_TIMEOUT_S = 900
# R of res_xhigh_po drifts only in the kit's ngspice library; the combined library that signoff's
# headers use drops its body's tc1 (117058 against 117048 ohm from 27 to 85 C at tt).
TEST_CURRENT_A = 1e-6
OUTPUTS = 8
BITS = 5
# the mid code, held until the trim search gives one
CODE = 16

# Deck values, each printed once by `print NAME` in the deck's .control section.
VALUES = ("gmr_iout0", "gmr_vsg0", "gmr_gm", "gmr_r", "gmr_gmr")

class InputError(Exception):
    """A missing or unreadable input: exit 2."""


class RunError(Exception):
    """A void run: exit 1, no figure."""


def temp_tag(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"


def inputs(argv):
    parser = argparse.ArgumentParser(
        description="gm * R of the IOUT0 load at -40, 27 and 85 C (bias_core, one corner).")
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
    return header, netlist, vdd, folder


def deck_text(header, netlist, vdd, temp_c):
    trims = " ".join(f"TRIM{k}" for k in range(BITS))
    outs = " ".join(f"IOUT{k}" for k in range(OUTPUTS))
    bits = " ".join(f"b{k}={(CODE >> k) & 1}" for k in range(BITS))
    loads = []
    for k in range(OUTPUTS):
        loads.append(f"XL{k} g{k} g{k} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1")
        loads.append(f"VI{k} g{k} IOUT{k} 0")
    return "\n".join([
        f"* gmr at {temp_c} C: gm of the IOUT0 load times R of a test res_xhigh_po (benches/gmr.py)",
        f'.include "{header}"',
        "* the deck's temperature: ngspice takes the last .temp line, so this one overrides the header's",
        f".temp {temp_c}",
        f'.include "{netlist}"',
        f"VDD vdd 0 {vdd!r}",
        f"* trim code {CODE}, each TRIM input at 0 or VDD",
        f".param {bits}",
        *(f"ET{k} TRIM{k} 0 vdd 0 {{b{k}}}" for k in range(BITS)),
        f"XDUT vdd 0 {trims} {outs} bias_core",
        "* loads, the receiving block's input diode",
        *loads,
        "* the normal state, as in benches/line.sp",
        ".nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5",
        "* test resistor, the core's size, terminal b on 0, fed 1 uA: R = V/I",
        f"IRT 0 nrt {TEST_CURRENT_A!r}",
        "XRT nrt 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=15.9",
        ".control",
        "set num_threads=1",
        "op",
        "let gmr_iout0 = i(vi0)",
        "let gmr_vsg0 = v(vdd) - v(g0)",
        "let gmr_gm = @m.xl0.msky130_fd_pr__pfet_01v8_lvt[gm]",
        f"let gmr_r = v(nrt)/{TEST_CURRENT_A!r}",
        "let gmr_gmr = gmr_gm*gmr_r",
        *(f"print {name}" for name in VALUES),
        ".endc",
        ".end",
        "",
    ])


def run_deck(folder, name, text, temp_c):
    """One ngspice -b process in DIR/name at temp_c; returns {value name: float}."""
    try:
        found = ngspice.run(text, folder / name, NGSPICE_TIMEOUT_S, expect_temp_c=temp_c)
    except ngspice.RunError as error:
        raise RunError(f"{name}: {error}") from None
    values = {}
    for key in VALUES:
        printed = found.get(key, [])
        if len(printed) != 1:
            raise RunError(f"{name}: {key} printed {len(printed)} times, expected once; see {folder / name}")
        values[key] = printed[0]
    return values


def main(argv=None):
    try:
        header, netlist, vdd, folder = inputs(sys.argv[1:] if argv is None else argv)
    except InputError as error:
        print(f"gmr: {error}", file=sys.stderr)
        return 2
    results = {}
    try:
        for temp_c in TEMPS_C:
            name = f"gmr_{temp_tag(temp_c)}"
            values = run_deck(folder, name, deck_text(header, netlist, vdd, temp_c), temp_c)
            if values["gmr_gm"] <= 0 or values["gmr_r"] <= 0:
                raise RunError(f"{name}: gm = {values['gmr_gm']} S and R = {values['gmr_r']} ohm, "
                               "expected both positive")
            results[temp_c] = values | {"temp_c": temp_c, "deck": f"{name}/run.sp"}
    except RunError as error:
        print(f"gmr: {error}", file=sys.stderr)
        return 1

    reference = results[REFERENCE_C]["gmr_gmr"]
    ratios = {t: results[t]["gmr_gmr"] / reference for t in TEMPS_C}
    drift_pct = 100 * max(abs(ratios[t] - 1) for t in TEMPS_C if t != REFERENCE_C)
    summary = {
        "vdd_v": vdd,
        "code": CODE,
        "header": str(header),
        "netlist": str(netlist),
        "temps": {str(t): {"temp_c": r["temp_c"], "iout0_a": r["gmr_iout0"], "vsg0_v": r["gmr_vsg0"],
                           "gm_s": r["gmr_gm"], "r_ohm": r["gmr_r"], "gm_r": r["gmr_gmr"],
                           "ratio_to_27c": ratios[t], "deck": r["deck"]}
                  for t, r in results.items()},
        "gm_r": reference,
        "gm_r_drift_pct": drift_pct,
    }
    (folder / "gmr.json").write_text(json.dumps(summary, indent=2) + "\n")
    for t in TEMPS_C:
        r = results[t]
        print(f"* gmr {t:+d} C: IOUT0 {r['gmr_iout0']:.6e} A, VSG {r['gmr_vsg0']:.6f} V, "
              f"gm {r['gmr_gm']:.6e} S, R {r['gmr_r']:.6e} ohm, gm*R {r['gmr_gmr']:.6f}, "
              f"ratio to 27 C {ratios[t]:.6f}")
    print(f"gm_r = {reference:.6e}")
    print(f"gm_r_drift_pct = {drift_pct:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
