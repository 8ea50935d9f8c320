"""The datasheet, doc/datasheet.md, from a signoff run's values and the limits table."""

from __future__ import annotations

import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from sentrim import judge as verdicts, spec, symbol
from sentrim.layout import netlist

CONFIG = "signoff/bias_core.toml"
LIMITS = "signoff/bias_core.limits.toml"
VALUES = "build/signoff/bias_core/spec/values.csv"
REPORT = "build/signoff/bias_core/report.json"
NETLIST = "netlist/bias_core.spice"
OUT = "doc/datasheet.md"
COLUMNS = ("row", "where", "value", "unit", "netlist")
PORTS = {
    "VDD": "supply, 1.2 V (1.1 to 1.4 V)",
    "VSS": "ground",
    "TRIM": "trim code bit, CMOS level, TRIM4 the MSB",
    "IOUT": ("current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. "
             "The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage."),
}
# conditions a row's bench holds that its corner does not name
CONDITIONS = {"psrr": "at trim code 16"}


class DatasheetError(ValueError):
    """An input that is missing or garbled: no datasheet is written."""


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str


def read_values(path: Path) -> dict[str, list[Value]]:
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file; run `signoff run {CONFIG}` first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise DatasheetError(f"{path}: header {rows[0] if rows else 'none'}, expected {','.join(COLUMNS)}")
    found: dict[str, list[Value]] = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        name, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {text} is not finite")
        found.setdefault(name, []).append(Value(where, value, unit))
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


@dataclass(frozen=True)
class Line:
    row: spec.Row
    worst: Value | None
    count: int
    status: str


def judge(row: spec.Row, values: list[Value]) -> Line:
    if not values:
        return Line(row, None, 0, "not measured")
    numbers = [value.value for value in values]
    worst_number, status = verdicts.judge(row, numbers)
    worst = next(value for value in values if value.value == worst_number)
    return Line(row, worst, len(values), {"met": "met", "miss": "missed", "printed": "printed"}[status])


def limit_text(row: spec.Row) -> str:
    unit = f" {row.unit}" if row.unit else ""
    if row.statistic == "3sigma":
        return f"mean +- 3 sigma within {row.min:g} to {row.max:g}{unit}"
    return verdicts.limit_text(row)


def number(value: float) -> str:
    return f"{value:.4g}"


def table(lines: list[Line]) -> list[str]:
    out = ["| row | figure | limit | worst | where | values | status |", "|---|---|---|---|---|---|---|"]
    for line in lines:
        worst = f"{number(line.worst.value)} {line.worst.unit}".strip() if line.worst else ""
        where = line.worst.where if line.worst else ""
        if line.row.name in CONDITIONS:
            where = f"{where}, {CONDITIONS[line.row.name]}".lstrip(", ")
        out.append(f"| {line.row.name} | {line.row.figure} | {limit_text(line.row)} | {worst} | {where} | "
                   f"{line.count} | {line.status} |")
    return out


def ports_table(ports: list[str]) -> list[str]:
    out = ["| port | direction | function |", "|---|---|---|"]
    for port in ports:
        stem = port.rstrip("0123456789")
        out.append(f"| {port} | {symbol.direction(port)} | {PORTS.get(stem, PORTS.get(port, ''))} |")
    return out


def write(root: Path, run: str, values_path: Path, report_path: Path) -> str:
    config = spec.load(root / CONFIG, root)
    specified = {row.name for row in spec.load(root / LIMITS, root).rows}
    values = read_values(values_path)
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: no such report")
    try:
        report = json.loads(report_path.read_text())
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{report_path}: no verdict in it") from None
    subckt = netlist.read(root / NETLIST)
    lines = [judge(row, values.get(row.name, [])) for row in config.rows]
    binding = [line for line in lines if line.row.name in specified and not line.row.stretch]
    stretch = [line for line in lines if line.row.stretch]
    project = [line for line in lines if line.row.name not in specified and not line.row.stretch]
    text = [
        "# bias_core datasheet",
        "",
        f"Written by `make datasheet` (`python -m sentrim.datasheet`) from signoff's values of run {run}",
        "and the limits table. Do not edit.",
        "",
        "bias_core is a constant-gm bias reference on SKY130 at 1.2 V. Eight NMOS sinks, IOUT0 to IOUT7,",
        "each carry 1 uA once the 5-bit trim DAC is set to the code that the trim search finds at 27 C.",
        "The figures below are those of the extracted layout over the nine corners and, where a row says",
        "so, over temperature, supply and 40 mismatch samples, in the kit's combined library. Each",
        "output sinks 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures",
        "hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage.",
        "",
        "## Ports",
        "",
        *ports_table(list(subckt.ports)),
        "",
        f"## Specification, run {run}",
        "",
        f"signoff's verdict: {verdict if str(verdict).startswith('SIGNOFF') else 'SIGNOFF ' + str(verdict)}.",
        "",
        *table(binding),
        "",
        "## The project's own rows",
        "",
        *table(project),
        "",
        "## Stretch rows",
        "",
        *table(stretch),
        "",
        "Every row not met or not built stands on signoff/pending with its reason.",
        "",
    ]
    return "\n".join(text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="sentrim datasheet",
                                     description="Writes doc/datasheet.md from a signoff run's values.")
    parser.add_argument("--run", required=True, help="the run's name in the design notes")
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("sentrim datasheet: --run is empty: name the signoff run, as `make datasheet RUN=DS1`", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        text = write(root, args.run, root / args.values, root / args.report)
    except (DatasheetError, spec.SpecError, netlist.NetlistError) as error:
        print(f"sentrim datasheet: {error}", file=sys.stderr)
        return 2
    out = root / args.out
    out.write_text(text)
    print(f"sentrim datasheet: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
