"""Figures judged against the rows of the limits table, and the verdict tables."""

from __future__ import annotations

import math
from dataclasses import dataclass

from sentrim import measure, spec


def margin(row: spec.Row, value: float, as_printed: tuple[str, ...] = ()) -> float:
    """How far value is inside the row's limits; negative outside."""
    if not math.isfinite(value):
        return -math.inf
    margins = []
    if row.min is not None:
        margins.append(value - row.min)
    if row.max is not None:
        margins.append(row.max - value)
        # signoff fails a figure that meets a lone max only by being negative
        if row.min is None and value < 0 and row.value_name not in as_printed:
            margins.append(value)
    return min(margins) if margins else math.inf


def worst_of(row: spec.Row, values: list[float], as_printed: tuple[str, ...] = ()) -> float:
    """The value with the least margin; on equal margins the lower value, whatever the order."""
    if row.min is None and row.max is None:
        return max(values)
    return min(values, key=lambda value: (margin(row, value, as_printed), value))


def judge(row: spec.Row, values: list[float], as_printed: tuple[str, ...] = ()) -> tuple[float | None, str]:
    if not values:
        return None, "no figure"
    worst = worst_of(row, values, as_printed)
    if row.min is None and row.max is None:
        return worst, "printed"
    return worst, "met" if margin(row, worst, as_printed) >= 0 else "miss"


def applies(row: spec.Row, corner: spec.Corner, temp: float | None) -> bool:
    if row.corners is not None and corner.name not in row.corners:
        return False
    if temp is None:
        return True
    return math.isclose(temp, corner.temp, abs_tol=1e-9) or any(
        math.isclose(temp, other, abs_tol=1e-9) for other in row.at_temp)


# ---- a row at one point ----

class Binding:
    """A verdict fails only where its row binds and is not met; a stretch row is printed."""
    row: spec.Row
    status: str

    @property
    def binding(self) -> bool:
        return not self.row.stretch

    @property
    def fails(self) -> bool:
        return self.binding and self.status != "met"


@dataclass
class Verdict(Binding):
    row: spec.Row
    corner: str
    temp: float | None
    values: list[float]
    worst: float | None
    status: str
    note: str = ""


# ---- a row over mismatch samples ----

@dataclass
class Judged(Binding):
    row: spec.Row
    runs: int
    count: int
    mean: float | None
    sigma: float | None
    worst: float | None
    worst_sample: int | None
    status: str
    note: str = ""
    low: float | None = None
    high: float | None = None


def spread(values: list[float]) -> tuple[float | None, float | None]:
    """Mean and sample sigma, no sigma below two values."""
    if not values:
        return None, None
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, None
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def samples(row: spec.Row, values: list[float], owners: list[int], runs: int,
            as_printed: tuple[str, ...] = ()) -> Judged:
    """One row over every sample's values, by the worst sample or, for a 3sigma row, by mean +- 3
    sigma. owners[i] is the sample that printed values[i]."""
    if len(owners) != len(values):
        raise ValueError(f"{len(values)} values and {len(owners)} owners")
    mean, sigma = spread(values)
    worst, status = judge(row, values, as_printed)
    at = owners[values.index(worst)] if worst is not None else None
    judged = Judged(row, runs, len(values), mean, sigma, worst, at, status)
    if not values:
        return judged
    if row.statistic == "3sigma":
        try:
            found = measure.three_sigma(values, row.max)
        except measure.MatchError as error:
            judged.status, judged.note = "too few samples", str(error)
            return judged
        judged.low, judged.high = found["low"], found["high"]
        judged.status = "met" if found["holds"] else "miss"
    elif row.statistic is not None:
        judged.status, judged.note = "not built", f"no statistic {row.statistic!r} is judged here"
        return judged
    if judged.status == "met" and runs < row.samples:
        judged.status, judged.note = "short", f"{runs} of the row's {row.samples} samples"
    return judged


# ---- tables ----

def limit_text(row: spec.Row) -> str:
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        if row.min == row.max:
            return f"= {row.min:g}{unit}"
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.max is not None:
        return f"<= {row.max:g}{unit}"
    if row.min is not None:
        return f">= {row.min:g}{unit}"
    return "none"


def status_text(binding: bool, status: str) -> str:
    if binding:
        return {"met": "met", "miss": "MISS", "no figure": "MISS (no figure)",
                "job failed": "FAILED (job)"}.get(status, status.upper())
    return f"{status} (stretch)"


def number(value: float | None) -> str:
    return "-" if value is None else f"{value:.5g}"


def columns(lines: list[tuple[str, ...]]) -> str:
    """Rows of cells in aligned columns, the first row the head."""
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


def samples_table(judged: list[Judged]) -> str:
    head = ("row", "figure", "samples", "mean", "sigma", "worst", "mean +- 3 sigma", "limit", "verdict")
    lines = [head]
    for item in judged:
        worst = number(item.worst) + (f" (sample {item.worst_sample})" if item.worst_sample else "")
        ends = "" if item.low is None else f"{item.low:.4g} to {item.high:.4g}"
        count = f"{item.runs}" if item.count in (0, item.runs) else f"{item.runs} ({item.count} values)"
        verdict = status_text(item.binding, item.status) + (f", {item.note}" if item.note else "")
        lines.append((item.row.name, item.row.figure, count, number(item.mean), number(item.sigma), worst,
                      ends, limit_text(item.row), verdict))
    return columns(lines)


def print_not_judged(not_judged: list[tuple[spec.Row, str]]) -> None:
    if not not_judged:
        return
    print("\nnot judged here:")
    reasons: dict[str, list[str]] = {}
    for row, reason in not_judged:
        reasons.setdefault(reason, []).append(row.name)
    for reason, rows in reasons.items():
        print(f"  {reason}: {', '.join(rows)}")
