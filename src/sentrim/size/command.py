"""The `sentrim size` command, which writes the netlist and the model's report."""

from __future__ import annotations

import sys
from pathlib import Path

from sentrim import tables
from sentrim.netlist import DesignError
from sentrim.size import proof, refine, versions
from sentrim.size.design_spec import DEVICE_KINDS, DesignSpec, SizeError, load_spec
from sentrim.size.header import netlist_text
from sentrim.size.kit import Kit, ModelError
from sentrim.size.sizing import size
from sentrim.tables import TableError

OK, FAILED, BAD_INPUT = 0, 1, 2
NETLIST = Path("netlist/bias_core.spice")
REPORT = Path("reports/model_vs_sim.md")
WORK = Path("build/size/refine")


def add_arguments(parser) -> None:
    parser.add_argument("spec", metavar="SPEC", help="design spec, specs/bias_1u.toml")
    parser.add_argument("--netlist", default=str(NETLIST), metavar="FILE",
                        help=f"netlist to write, default {NETLIST}")
    parser.add_argument("--report", default=str(REPORT), metavar="FILE",
                        help=f"model-versus-simulation report to write, default {REPORT}")
    parser.add_argument("--no-report", action="store_true",
                        help="write the netlist only, without the ngspice runs of the report")
    parser.add_argument("--tables", default=str(tables.FOLDER), metavar="DIR",
                        help=f"device tables, default {tables.FOLDER}; missing ones are built")
    parser.add_argument("--samples", type=int, default=40, metavar="N",
                        help="mismatch samples of the report, default 40")
    parser.add_argument("--jobs", type=int, metavar="N", help="ngspice runs at once (default: the cores)")
    parser.add_argument("--evaluations", type=int, metavar="N",
                        help="the refinement's count of evaluations, default the design spec's")
    parser.add_argument("--work", default=str(WORK), metavar="DIR",
                        help=f"the refinement's sessions and proof runs, default {WORK}")


TABLE_POINTS = (("tt", 27.0), ("sf", -40.0), ("ss", -40.0))


def needed_tables(spec: DesignSpec) -> list[tuple[str, str, float]]:
    points = set(TABLE_POINTS) | {(spec["cascode"]["corner"], spec["target"]["temp_min"])}
    wanted = [(device, corner, temp) for device in (DEVICE_KINDS["nmos"], DEVICE_KINDS["pmos"])
              for corner, temp in sorted(points)]
    start = (spec["startup"]["corner"], float(spec["startup"]["temp"]))
    wanted += [(DEVICE_KINDS["native"], *start), (DEVICE_KINDS["nmos"], *start)]
    return wanted


def main(args) -> int:
    try:
        spec = load_spec(args.spec)
        if args.samples < 2:
            raise SizeError(f"--samples {args.samples}: a sigma needs at least 2 samples")
        if args.jobs is not None and args.jobs < 1:
            raise SizeError(f"--jobs {args.jobs}: not a count of runs")
        if args.evaluations is not None and args.evaluations < 1:
            raise SizeError(f"--evaluations {args.evaluations}: not a count")
        stale = versions.mismatches()
        if stale:
            raise SizeError("the refinement runs only under the pinned releases of pyproject.toml, "
                            "and here " + "; ".join(stale) + " (make venv installs them)")
        folder = Path(args.tables)
        tables.ensure_each(needed_tables(spec), folder=folder, workers=args.jobs)
    except (SizeError, TableError) as error:
        print(f"sentrim size: {error}", file=sys.stderr)
        return BAD_INPUT
    except Exception as error:  # a failed table run
        print(f"sentrim size: the device tables could not be built: {error}", file=sys.stderr)
        return FAILED
    kit = Kit(folder)
    work = Path(args.work)
    try:
        equations, sized_for = size(spec, kit)
        print(f"sentrim size: equations done, refining against ngspice", file=sys.stderr)
        refined = refine.refine(equations, spec, kit, work / "sessions", count=args.evaluations)
        design = refined.design
        if refined.loads != len(refined.corners):
            raise refine.RefineError(f"{refined.loads} model loads for {len(refined.corners)} corners")
        text = netlist_text(design, Path(args.spec), refinement_lines(refined))
    except (ModelError, DesignError, TableError, refine.RefineError) as error:
        print(f"sentrim size: {error}", file=sys.stderr)
        return FAILED
    out = Path(args.netlist)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"sentrim size: wrote {out}")
    try:
        checked = refine.prove(refined.best, out, spec, work / "proof", workers=args.jobs)
    except refine.RefineError as error:
        print(f"sentrim size: {error}", file=sys.stderr)
        return FAILED
    print(f"sentrim size: refined by {refined.optimiser} in {refined.evaluations} evaluations, best at "
          f"{refined.best_at}, supply {refined.best.figures['supply_ua']:.4f} uA at tt, 27 C, code 31; "
          f"the batch runs agree within {checked.worst:.2g} relative")
    if args.no_report:
        return OK
    try:
        report = proof.report(design, spec, kit, out, sized_for, samples=args.samples, workers=args.jobs,
                              refined=(equations, refined, checked))
    except Exception as error:  # a failed, timed-out or unparsed run fails the command
        print(f"sentrim size: the report's runs failed: {error}", file=sys.stderr)
        return FAILED
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report.text)
    print(f"sentrim size: wrote {path}")
    for line in report.misses:
        print(f"sentrim size: miss: {line}")
    return OK


def refinement_lines(refined: refine.Refinement) -> list[str]:
    r = refined
    return [f"Refined against ngspice by {r.optimiser}: {r.evaluations} evaluations, best at {r.best_at},",
            f"one session a corner ({', '.join(r.corners)}), under {versions.text()}."]
