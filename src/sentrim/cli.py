"""The sentrim command line: exit 0 on a good run, 1 on a failed run or row, 2 on bad input."""

from __future__ import annotations

import argparse
import re
import sys
import traceback
from pathlib import Path

from sentrim import __version__, corners, mc, tables, trim
from sentrim.size import command as size

OK, FAILED, BAD_INPUT = 0, 1, 2

# commands with no code yet
NOT_BUILT = {
    "check": "every figure of results/ against the limits table",
}


def _say(text: str) -> None:
    print(text, file=sys.stderr)


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="sentrim",
        description="Sizes, lays out and signs off the constant-gm bias reference bias_core on SKY130.",
    )
    parser.add_argument("--version", action="version", version=f"sentrim {__version__}")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")

    layout = commands.add_parser(
        "layout",
        help="layout from the netlist and the layout plan -> OUTDIR/bias_core.gds",
        description="Writes the layout of the netlist's cell by the plan into OUTDIR "
        "(sentrim.layout.build).",
    )
    layout.add_argument("netlist", metavar="NETLIST", help="netlist/bias_core.spice, the one source of sizes")
    layout.add_argument("plan", metavar="PLAN", help="layout plan, layout/bias_core_plan.toml")
    layout.add_argument("outdir", metavar="OUTDIR", help="output folder, build/layout")

    corners_parser = commands.add_parser(
        "corners",
        help="benches at corners and temperatures on the kit's ngspice library -> results/corners.json",
        description="Runs the benches at corners and temperatures with headers from the kit's ngspice "
        "library and holds their figures against the rows of the limits table.",
    )
    corners.add_arguments(corners_parser)

    tables_parser = commands.add_parser(
        "tables",
        help="gm/ID sweeps of the kit's devices at corners and temperatures -> build/tables/*.npz",
        description="Sweeps nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt over VGS, VDS, VSB and L "
        "with the kit's ngspice library, one ngspice process a device, corner and temperature.",
    )
    tables.add_arguments(tables_parser)
    size_parser = commands.add_parser(
        "size",
        help="equation sizing from the device tables -> netlist/bias_core.spice",
        description="Sizes bias_core by equations from the device tables for a design spec, writes the "
        "netlist and the model-versus-simulation report.",
    )
    size.add_arguments(size_parser)

    trim_parser = commands.add_parser(
        "trim",
        help="the trim search on one die at 27 C, against the exhaustive 32-code sweep",
        description="Runs one die's 32 codes in one ngspice process with the kit's ngspice library, "
        "picks the code by the successive-approximation search and checks it against the sweep. "
        "Exit 1 when they disagree or the target lies outside the DAC's range.",
    )
    trim.add_arguments(trim_parser)

    mc_parser = commands.add_parser(
        "mc",
        help="the mismatch benches on fixed-seed samples of the kit's ngspice library -> results/mc.json",
        description="Runs the match, dac, untrimmed and trim benches on mismatch samples of one corner, "
        "sample K on ngspice seed S + K - 1, one ngspice process a sample and bench, and holds the "
        "figures against the rows of the limits table that have samples.",
    )
    mc.add_arguments(mc_parser)

    for name, does in NOT_BUILT.items():
        commands.add_parser(name, help=f"{does} (not built yet)", description=f"{does}. Not built yet.")
    return parser


def _join_negative_values(argv: list[str]) -> list[str]:
    """argparse reads a value such as -40,27,85 as an option, so it is joined to its option here."""
    out, index = [], 0
    while index < len(argv):
        token = argv[index]
        if token == "--temps" and index + 1 < len(argv) and re.match(r"-[\d.]", argv[index + 1]):
            out.append(f"{token}={argv[index + 1]}")
            index += 2
            continue
        out.append(token)
        index += 1
    return out


def _status(value: object) -> int:
    """Maps what a command's main returned or raised onto 0, 1 or 2."""
    if value is None or value == 0:
        return OK
    if value == BAD_INPUT:
        return BAD_INPUT
    if isinstance(value, str):
        _say(value)
    return FAILED


def _layout(args: argparse.Namespace) -> int:
    netlist, plan, outdir = Path(args.netlist), Path(args.plan), Path(args.outdir)
    for label, path in (("netlist", netlist), ("plan", plan)):
        if not path.is_file():
            _say(f"sentrim layout: the {label} {path} is not a file")
            return BAD_INPUT
    if outdir.exists() and not outdir.is_dir():
        _say(f"sentrim layout: OUTDIR {outdir} exists and is not a folder")
        return BAD_INPUT
    try:
        from sentrim.layout import build  # lazy: the layout writer loads KLayout and its own modules
    except ImportError as error:
        _say(f"sentrim layout: cannot import sentrim.layout.build: {error}")
        return FAILED
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        status = build.main([str(netlist), str(plan), str(outdir)])
    except SystemExit as stop:
        status = stop.code
    except Exception:  # a crash of the writer is a failed run, with its traceback
        traceback.print_exc()
        _say("sentrim layout: the layout run failed")
        return FAILED
    return _status(status)


def main(argv: list[str] | None = None) -> int:
    parser = _parser()
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        args, extra = parser.parse_known_args(_join_negative_values(argv))
    except SystemExit as stop:  # argparse: 0 after --help or --version, 2 on bad input
        return _status(stop.code)

    if args.command is None:
        parser.print_usage(sys.stderr)
        _say("sentrim: a COMMAND is needed")
        return BAD_INPUT
    if args.command in NOT_BUILT:
        _say(f"not built yet: {args.command}")
        return BAD_INPUT
    if extra:
        _say(f"sentrim {args.command}: unknown arguments: {' '.join(extra)}")
        return BAD_INPUT
    if args.command == "layout":
        return _layout(args)
    if args.command == "corners":
        return corners.main(args, argv)
    if args.command == "tables":
        return tables.main(args)
    if args.command == "size":
        return size.main(args)
    if args.command == "trim":
        return trim.main(args)
    if args.command == "mc":
        return mc.main(args, argv)
    _say(f"sentrim: unknown command {args.command}")
    return BAD_INPUT


if __name__ == "__main__":
    raise SystemExit(main())
