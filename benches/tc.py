#!/usr/bin/env python3
"""tc: each output's drift from -40 to 85 C at the code held from the 27 C trim search, one corner."""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from held_code import (NGSPICE_TIMEOUT_S, OUTPUTS, REFERENCE_C, InputError, RunError, circuit,  # noqa: E402
                       inputs, nr_inside, search, solve_op)
from sentrim import ngspice  # noqa: E402

LOW_C, HIGH_C, STEP_C = -40, 85, 5
SPAN_C = HIGH_C - LOW_C
TEMPS_C = tuple(range(LOW_C, HIGH_C + 1, STEP_C))
CURVE = "tc_curve.txt"
COLUMNS = ("temp-sweep", *(f"out{k}" for k in range(OUTPUTS)))
# The 27 C operating point repeats the search's own at the held code in the same circuit. A larger
# gap means another code or another die.
REPEAT_TOLERANCE = 1e-6


def tc_ppm_per_c(currents, at_reference, span_c=SPAN_C):
    """(max - min) of currents over at_reference, per span_c, in ppm/C."""
    values = list(currents)
    if len(values) < 2:
        raise ValueError(f"{len(values)} currents, expected two or more")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in [*values, at_reference, span_c]):
        raise ValueError("a current or the span is not a finite number")
    if at_reference <= 0 or span_c <= 0:
        raise ValueError(f"the 27 C current {at_reference} A and the span {span_c} C must be positive")
    return 1e6 * (max(values) - min(values)) / at_reference / span_c


def deck_text(header, netlist, vdd, code):
    return "\n".join([
        f"* tc at code {code}: the 8 outputs from {LOW_C} to {HIGH_C} C (benches/tc.py)",
        f'.include "{header}"',
        f".temp {REFERENCE_C}",
        f'.include "{netlist}"',
        f"VDD vdd 0 {vdd!r}",
        *circuit(code),
        "* as in benches/trim.sp, so that 27 C reads the search's own circuit",
        ".options rshunt=1e12",
        ".control",
        f"dc temp {LOW_C} {HIGH_C} {STEP_C}",
        *nr_inside("the sweep"),
        *(f"let out{k} = i(vi{k})" for k in range(OUTPUTS)),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {CURVE} " + " ".join(f"out{k}" for k in range(OUTPUTS)),
        "* 27 C is off the sweep's 5 C grid, so it gets its own operating point",
        *solve_op(f"code {code} at {REFERENCE_C} C"),
        *(f"let tc_ref{k} = i(vi{k})" for k in range(OUTPUTS)),
        *(f"print tc_ref{k}" for k in range(OUTPUTS)),
        ".endc",
        ".end",
        "",
    ])


def read_curve(path):
    """{temp_c: (8 currents in A)} from the sweep's table."""
    if not path.is_file():
        raise RunError(f"no table {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows or [name.lower() for name in rows[0]] != list(COLUMNS):
        raise RunError(f"{path}: header {' '.join(rows[0]) if rows else ''!r}, expected {' '.join(COLUMNS)!r}")
    if len(rows) - 1 != len(TEMPS_C):
        raise RunError(f"{path}: {len(rows) - 1} rows, expected {len(TEMPS_C)}")
    curve = {}
    for temp_c, fields in zip(TEMPS_C, rows[1:]):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}: {' '.join(fields)!r} is not all numbers") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(v) for v in values):
            raise RunError(f"{path}: row {' '.join(fields)!r} is short or not finite")
        if abs(values[0] - temp_c) > 1e-6:
            raise RunError(f"{path}: a row at {values[0]} C, expected {temp_c} C")
        curve[temp_c] = tuple(values[1:])
    return curve


def sweep(given, code, searched):
    folder = given.folder / "tc"
    try:
        found = ngspice.run(deck_text(given.header, given.netlist, given.vdd, code), folder,
                            NGSPICE_TIMEOUT_S, expect_temp_c=REFERENCE_C)
    except ngspice.RunError as error:
        raise RunError(f"tc: {error}") from None
    reference = []
    for k in range(OUTPUTS):
        printed = found.get(f"tc_ref{k}", [])
        if len(printed) != 1:
            raise RunError(f"tc_ref{k} printed {len(printed)} times, expected once; see {folder}")
        reference.append(printed[0])
    for k, (a, b) in enumerate(zip(searched, reference)):
        if abs(a - b) > REPEAT_TOLERANCE * max(abs(a), abs(b)):
            raise RunError(f"IOUT{k} at {REFERENCE_C} C reads {b:.9e} A, the search's table "
                           f"{a:.9e} A at code {code}; see {folder}")
    return read_curve(folder / CURVE), tuple(reference)


def main(argv=None):
    try:
        given = inputs(sys.argv[1:] if argv is None else argv,
                       f"each output's tc from {LOW_C} to {HIGH_C} C, the code held from the 27 C "
                       "trim search (bias_core, one corner).")
    except InputError as error:
        print(f"tc: {error}", file=sys.stderr)
        return 2
    try:
        trimmed = search(given)
        code = trimmed.code
        curve, reference = sweep(given, code, trimmed.outputs[code])
        outputs = []
        for k in range(OUTPUTS):
            currents = [curve[t][k] for t in TEMPS_C] + [reference[k]]
            try:
                tc = tc_ppm_per_c(currents, reference[k])
            except ValueError as error:
                raise RunError(f"IOUT{k}: {error}") from None
            outputs.append({"at_27c_a": reference[k], "min_a": min(currents), "max_a": max(currents),
                            "tc_ppm_per_c": tc})
    except InputError as error:
        print(f"tc: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"tc: {error}", file=sys.stderr)
        return 1

    summary = {
        "vdd_v": given.vdd,
        "code": code,
        "header": str(given.header),
        "netlist": str(given.netlist),
        "trim": "trim/run.sp",
        "deck": "tc/run.sp",
        "span_c": SPAN_C,
        "outputs": outputs,
        "curve": {str(t): list(curve[t]) for t in TEMPS_C},
    }
    (given.folder / "tc.json").write_text(json.dumps(summary, indent=2) + "\n")
    for k, out in enumerate(outputs):
        print(f"* tc IOUT{k}: {out['min_a']:.6e} to {out['max_a']:.6e} A, "
              f"{out['at_27c_a']:.6e} A at 27 C")
    print(f"code = {code}")
    for out in outputs:
        print(f"tc_ppm_per_c = {out['tc_ppm_per_c']:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
