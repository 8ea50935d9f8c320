#!/usr/bin/env python3
"""gmr: gm of a device biased from an output of bias_core, times R of the kit's res_xhigh_po.

Design review, second round, case 2. The block is meant to make gm of a device biased from an
output track 1/R of res_xhigh_po, so that a Gm-C filter's centre frequency tracks R and C. This
bench measures gm * R at -40, 27 and 85 C at one corner, code held (no trim DAC yet):

  gm     gm of the load of IOUT0 (architecture, Specification, definition 1: diode-connected
         pfet_01v8_lvt W 2 um, L 1 um from VDD through a 0 V source), read from the device as
         @m.xl0.msky130_fd_pr__pfet_01v8_lvt[gm]. The loads are the bench's own devices, so
         their names hold on the extracted netlist too.
  R      V/I of a test resistor sky130_fd_pr__res_xhigh_po w=0.35 l=15.9 (the core's size),
         terminal b on 0, fed 1 uA by an ideal source.

Printed figures (name = value):
  gm_r            gm * R at 27 C, dimensionless
  gm_r_drift_pct  100 * max over T in {-40, 85} C of |gmR(T) / gmR(27 C) - 1|

Each temperature is one plain ngspice deck: the corner's header (models and its own .temp),
then a `.temp T` line. ngspice takes the last .temp of a deck; each run's log must also say
"Doing analysis at TEMP = T", or the run is void. One ngspice process per deck, one thread, the
three one after the other.

Under signoff (command bench): $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_DIR.
Outside it: python3 benches/gmr.py --header FILE --netlist FILE --vdd 1.2 --dir DIR
(an environment variable, when set, wins over its option). A missing input exits 2. A failed
ngspice run, an error line in its log, a value that does not parse or a temperature that did
not take exits 1 and prints no figure. The per-temperature values are written to DIR/gmr.json.

Observed with ngspice 45 and this kit: R of res_xhigh_po is nearly flat in temperature (tt:
117058, 117064, 117048 ohm at -40, 27, 85 C). The body resistor's value depends on its voltage,
so ngspice makes it behavioural and drops the model's tc1; only the heads' tc remains. The
bench records R as simulated and does not correct it.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TEMPS_C = (-40, 27, 85)
REFERENCE_C = 27
NGSPICE_TIMEOUT_S = 900
TEST_CURRENT_A = 1e-6
OUTPUTS = 8

# ngspice's own start-up lines for a run outside signoff, equal to those signoff writes for sky130.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

# Deck values, each printed once by `print NAME` in the deck's .control section.
VALUES = ("gmr_iout0", "gmr_vsg0", "gmr_gm", "gmr_r", "gmr_gmr")

VALUE_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TEMP_RE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
# Lines of ngspice output that void a run.
ERROR_RE = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
    r"unable to open input file|message: .*(failed to|cannot open|mismatched)|"
    r"^\s*too (few|many) parameters for subcircuit|unknown subckt|could not find|singular matrix|"
    r"^\s*warning: can't find|no circuit loaded",
    re.IGNORECASE,
)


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
    outs = " ".join(f"IOUT{k}" for k in range(OUTPUTS))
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
        f"XDUT vdd 0 {outs} bias_core",
        "* loads as in the architecture, Specification, definition 1",
        *loads,
        "* the normal state, as in benches/line.sp",
        ".nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7",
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


def ngspice_environment(folder):
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    if not env.get("SPICE_USERINIT_DIR"):
        init = folder / "spiceinit"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        env["SPICE_USERINIT_DIR"] = str(init)
    return env


def run_deck(folder, name, text, env):
    """One ngspice -b process on DIR/name; returns {value name: float} and the TEMP it ran at."""
    deck = folder / name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    try:
        proc = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish {name} in {NGSPICE_TIMEOUT_S} s") from None
    log.write_text(proc.stdout + ("\n* stderr:\n" + proc.stderr if proc.stderr else "") + "\n")
    text_out = proc.stdout + "\n" + proc.stderr
    errors = [line.strip() for line in text_out.splitlines() if ERROR_RE.search(line)]
    if proc.returncode != 0:
        raise RunError(f"ngspice exited {proc.returncode} on {name}: "
                       + (" | ".join(errors[:4]) or "no error line") + f"; see {log}")
    if errors:
        raise RunError(f"ngspice printed errors on {name}: " + " | ".join(errors[:4]) + f"; see {log}")
    found = {}
    for line in proc.stdout.splitlines():
        m = VALUE_RE.match(line)
        if m and m.group(1).lower() in VALUES:
            found.setdefault(m.group(1).lower(), []).append(m.group(2))
    values = {}
    for key in VALUES:
        texts = found.get(key, [])
        if len(texts) != 1:
            raise RunError(f"{name}: {key} printed {len(texts)} times, expected once; see {log}")
        try:
            value = float(texts[0])
        except ValueError:
            raise RunError(f"{name}: {key} = {texts[0]!r} does not parse; see {log}") from None
        if not math.isfinite(value):
            raise RunError(f"{name}: {key} = {texts[0]} is not finite; see {log}")
        values[key] = value
    temps = TEMP_RE.findall(proc.stdout)
    if not temps:
        raise RunError(f"{name}: no line 'Doing analysis at TEMP = ...' in the log; see {log}")
    try:
        ran = [float(t) for t in temps]
    except ValueError:
        raise RunError(f"{name}: the analysis temperature {temps} does not parse; see {log}") from None
    return values, ran


def main(argv=None):
    try:
        header, netlist, vdd, folder = inputs(sys.argv[1:] if argv is None else argv)
    except InputError as error:
        print(f"gmr: {error}", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("gmr: ngspice is not on PATH", file=sys.stderr)
        return 1
    env = ngspice_environment(folder)
    results = {}
    try:
        for temp_c in TEMPS_C:
            name = f"gmr_{temp_tag(temp_c)}.sp"
            values, ran = run_deck(folder, name, deck_text(header, netlist, vdd, temp_c), env)
            if any(abs(t - temp_c) > 1e-6 for t in ran):
                raise RunError(f"{name} ran at TEMP = {ran} C, not {temp_c} C: the .temp did not take")
            if values["gmr_gm"] <= 0 or values["gmr_r"] <= 0:
                raise RunError(f"{name}: gm = {values['gmr_gm']} S and R = {values['gmr_r']} ohm, "
                               "expected both positive")
            results[temp_c] = values | {"temp_c": ran[0], "deck": name}
    except RunError as error:
        print(f"gmr: {error}", file=sys.stderr)
        return 1

    reference = results[REFERENCE_C]["gmr_gmr"]
    ratios = {t: results[t]["gmr_gmr"] / reference for t in TEMPS_C}
    drift_pct = 100 * max(abs(ratios[t] - 1) for t in TEMPS_C if t != REFERENCE_C)
    summary = {
        "vdd_v": vdd,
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
