#!/usr/bin/env python3
"""gmr: gm of the IOUT0 load times R of a test res_xhigh_po at -40, 27 and 85 C, one corner."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from held_code import (NGSPICE_TIMEOUT_S, REFERENCE_C, InputError, RunError, circuit,  # noqa: E402
                       inputs, search, solve_op, temp_tag)
from sentrim import ngspice  # noqa: E402

TEMPS_C = (-40, 27, 85)
# R of res_xhigh_po drifts only in the kit's ngspice library; the combined library that signoff's
# headers use drops its body's tc1 (117058 against 117048 ohm from 27 to 85 C at tt).
TEST_CURRENT_A = 1e-6

# Deck values, each printed once by `print NAME` in the deck's .control section.
VALUES = ("gmr_iout0", "gmr_vsg0", "gmr_gm", "gmr_r", "gmr_gmr")


def deck_text(header, netlist, vdd, temp_c, code):
    return "\n".join([
        f"* gmr at {temp_c} C: gm of the IOUT0 load times R of a test res_xhigh_po (benches/gmr.py)",
        f'.include "{header}"',
        "* the deck's temperature: ngspice takes the last .temp line, so this one overrides the header's",
        f".temp {temp_c}",
        f'.include "{netlist}"',
        f"VDD vdd 0 {vdd!r}",
        *circuit(code),
        "* test resistor, the core's size, terminal b on 0, fed 1 uA: R = V/I",
        f"IRT 0 nrt {TEST_CURRENT_A!r}",
        "XRT nrt 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=15.9",
        ".control",
        "set num_threads=1",
        *solve_op(f"code {code} at {temp_c} C"),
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
        given = inputs(sys.argv[1:] if argv is None else argv,
                       "gm * R of the IOUT0 load at -40, 27 and 85 C, the code held from the "
                       "27 C trim search (bias_core, one corner).")
    except InputError as error:
        print(f"gmr: {error}", file=sys.stderr)
        return 2
    header, netlist, vdd, folder = given.header, given.netlist, given.vdd, given.folder
    results = {}
    try:
        code = search(given).code
        for temp_c in TEMPS_C:
            name = f"gmr_{temp_tag(temp_c)}"
            values = run_deck(folder, name, deck_text(header, netlist, vdd, temp_c, code), temp_c)
            if values["gmr_gm"] <= 0 or values["gmr_r"] <= 0:
                raise RunError(f"{name}: gm = {values['gmr_gm']} S and R = {values['gmr_r']} ohm, "
                               "expected both positive")
            results[temp_c] = values | {"temp_c": temp_c, "deck": f"{name}/run.sp"}
    except InputError as error:
        print(f"gmr: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"gmr: {error}", file=sys.stderr)
        return 1

    reference = results[REFERENCE_C]["gmr_gmr"]
    ratios = {t: results[t]["gmr_gmr"] / reference for t in TEMPS_C}
    drift_pct = 100 * max(abs(ratios[t] - 1) for t in TEMPS_C if t != REFERENCE_C)
    summary = {
        "vdd_v": vdd,
        "code": code,
        "trim": "trim/run.sp",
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
    print(f"code = {code}")
    print(f"gm_r = {reference:.6e}")
    print(f"gm_r_drift_pct = {drift_pct:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
