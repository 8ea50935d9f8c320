"""Figures from waveforms, as pure functions of lists of floats."""

from __future__ import annotations

import math
from pathlib import Path

T90_FRACTION = 0.9
SETTLE_DELAY_S = 20e-6


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short to measure."""


def read_waveform(path: Path, columns: list[str]) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in the header {' '.join(lines[0])}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name repeats in the header {' '.join(lines[0])}")
    data: dict[str, list[float]] = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} values, the header has {len(names)}")
        for name, text in zip(names, fields):
            try:
                value = float(text)
            except ValueError:
                raise WaveformError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} = {text} is not finite")
            data[name].append(value)
    if len(data[names[0]]) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    time = data[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveformError(f"{path}: the first column ({names[0]}) does not rise at every point")
    return {"time": time, **{name: data[name.lower()] for name in columns}}


def pair_means(time: list[float], values: list[float]) -> tuple[list[float], list[float]]:
    """Means of neighbouring points, at the midpoints of their times.

    Trapezoidal integration can leave a current alternating about its value from one point to
    the next on a settled run; the mean of two neighbours cancels it and moves a smooth waveform
    by no more than its curvature over one step.
    """
    if len(time) != len(values) or len(time) < 2:
        raise WaveformError(f"{len(time)} times and {len(values)} values: need two or more of each, equal")
    mid_time = [(a + b) / 2 for a, b in zip(time, time[1:])]
    mid_values = [(a + b) / 2 for a, b in zip(values, values[1:])]
    return mid_time, mid_values


def smallest(ratios: list[list[float]]) -> list[float]:
    """The smallest of several waveforms at each point."""
    if not ratios or len({len(r) for r in ratios}) != 1:
        raise WaveformError("the waveforms are missing or of unequal length")
    return [min(column) for column in zip(*ratios)]


def t90_us(time: list[float], ratios: list[list[float]], ramp_end_s: float) -> float:
    """Time after ramp_end_s at which the smallest ratio last rises through 0.9, in us.

    0 if it is never below 0.9 or last crosses before ramp_end_s. If it is still below 0.9 at
    the end, the run's length after the ramp: a fail by construction.
    """
    smoothed = [pair_means(time, r) for r in ratios]
    mid_time = smoothed[0][0]
    low = smallest([values for _, values in smoothed])
    below = [value < T90_FRACTION for value in low]
    if not any(below):
        return 0.0
    last = max(k for k, flag in enumerate(below) if flag)
    if last == len(low) - 1:
        return 1e6 * (time[-1] - ramp_end_s)
    t0, t1 = mid_time[last], mid_time[last + 1]
    r0, r1 = low[last], low[last + 1]
    crossing = t0 + (T90_FRACTION - r0) * (t1 - t0) / (r1 - r0)
    return max(0.0, 1e6 * (crossing - ramp_end_s))


def settle_pct(time: list[float], ratios: list[list[float]], ramp_end_s: float) -> float:
    """Largest |ratio - 1| of any output from 20 us after ramp_end_s to the end, in percent.

    The window's first value is interpolated at its start. The deck's steps are loose there, and
    the first point after the start would read a decaying error up to one step late, and low.
    """
    start = ramp_end_s + SETTLE_DELAY_S
    worst = None
    for r in ratios:
        mid_time, values = pair_means(time, r)
        window = [abs(v - 1) for t, v in zip(mid_time, values) if t >= start]
        if not window:
            raise WaveformError(f"the run ends at {time[-1]:.3g} s, before its settling window at {start:.3g} s")
        after = next(k for k, t in enumerate(mid_time) if t >= start)
        if after > 0:
            t0, t1 = mid_time[after - 1], mid_time[after]
            v0, v1 = values[after - 1], values[after]
            window.append(abs(v0 + (v1 - v0) * (start - t0) / (t1 - t0) - 1))
        worst = max(window) if worst is None else max(worst, max(window))
    return 100 * worst


def settled_before_pct(time: list[float], ratios: list[list[float]], end_s: float) -> float:
    """Largest |ratio - 1| of any output up to end_s, in percent: how far a run that should begin
    in the normal state is from it."""
    worst = None
    for r in ratios:
        window = [abs(v - 1) for t, v in zip(*pair_means(time, r)) if t <= end_s]
        if not window:
            raise WaveformError(f"no point before {end_s:.3g} s")
        worst = max(window) if worst is None else max(worst, max(window))
    if worst is None:
        raise WaveformError("no waveforms")
    return 100 * worst


def peak_pct(time: list[float], ratios: list[list[float]], ramp_end_s: float) -> float:
    """Largest ratio of any output up to ramp_end_s, in percent of I_op."""
    peaks = [value for r in ratios for t, value in zip(*pair_means(time, r)) if t <= ramp_end_s]
    if not peaks:
        raise WaveformError(f"no point before the ramp's end at {ramp_end_s:.3g} s")
    return 100 * max(peaks)


def overshoot_pct(time: list[float], ratios: list[list[float]], ramp_end_s: float) -> float:
    """Largest ratio of any output from ramp_end_s to the end, in percent over I_op; 0 if none
    rises above it."""
    after = [value for r in ratios for t, value in zip(*pair_means(time, r)) if t >= ramp_end_s]
    if not after:
        raise WaveformError(f"no point after the ramp's end at {ramp_end_s:.3g} s")
    return max(0.0, 100 * (max(after) - 1))


def rail_excursion_mv(vdd: list[float], nets: list[list[float]]) -> float:
    """Largest excursion of any net above VDD or below VSS (0 V), in mV; 0 inside the rails."""
    if not nets or any(len(v) != len(vdd) for v in nets):
        raise WaveformError("the nets are missing or not as long as VDD")
    worst = 0.0
    for v in nets:
        worst = max(worst, max(max(x - top, -x) for x, top in zip(v, vdd)))
    return 1000 * worst


# ---- the bench's supply and the core resistor's top ----

# a net this far outside the rails is the solver's, not the circuit's
RAIL_MARGIN_V = 0.2
# a table's vdd column further than this from the bench's supply is garbled
SUPPLY_TOLERANCE_V = 1e-3
SUPPLY_VARIABLE = "SIGNOFF_VDD"
SUPPLY_RANGE_V = (0.5, 2.0)


class SupplyError(ValueError):
    """A bench supply that is missing or not a number of volts."""


def supply(value) -> float:
    """value as the bench's supply in V, a finite number within SUPPLY_RANGE_V."""
    if isinstance(value, bool):
        raise SupplyError(f"the supply {value!r} is not a number of volts")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise SupplyError(f"the supply {value!r} is not a number of volts") from None
    low, high = SUPPLY_RANGE_V
    if not (math.isfinite(volts) and low <= volts <= high):
        raise SupplyError(f"the supply {value!r} is outside {low} to {high} V")
    return volts


def bench_supply(environ) -> float:
    """The supply that signoff or sentrim set the bench to, from SIGNOFF_VDD of a post script's
    environment. There is no default: a post that guessed it would bound nr by the wrong rail."""
    text = environ.get(SUPPLY_VARIABLE)
    if text is None or not text.strip():
        raise SupplyError(f"${SUPPLY_VARIABLE} is not set: the bench's supply bounds nr")
    try:
        return supply(text.strip())
    except SupplyError as error:
        raise SupplyError(f"${SUPPLY_VARIABLE}: {error}") from None


def rail_excursion_v(volts: float, vdd: float) -> float:
    """How far volts lies above vdd or below 0 V; negative inside the rails."""
    return max(volts - vdd, -volts)


def false_root(nr: float, vdd: float) -> bool:
    """nr, the top of the core resistor, more than RAIL_MARGIN_V outside the rails: a false DC
    root of the resistor's body, not a state of the circuit."""
    return rail_excursion_v(nr, vdd) > RAIL_MARGIN_V


def read_point_nr(path: Path, vdd: float) -> float:
    """nr from the one-row wrdata file of an operating point, such as startup_op_c16.txt of
    benches/startup.sp, checked against the rails of the supply vdd."""
    try:
        vdd = supply(vdd)
    except SupplyError as error:
        raise WaveformError(str(error)) from None
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such operating point file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2:
        raise WaveformError(f"{path}: {len(lines)} lines, expected a header and one row")
    names = [name.lower() for name in lines[0]]
    if len(names) != 2 or names[1] != "nr" or len(lines[1]) != 2:
        raise WaveformError(f"{path}: header {' '.join(lines[0])!r} and row {' '.join(lines[1])!r}, "
                            "expected the scale and nr")
    try:
        nr = float(lines[1][1])
    except ValueError:
        raise WaveformError(f"{path}: nr {lines[1][1]!r} is not a number") from None
    if not math.isfinite(nr):
        raise WaveformError(f"{path}: nr {lines[1][1]} is not finite")
    if false_root(nr, vdd):
        raise WaveformError(f"{path}: nr at {nr:.6g} V, more than {RAIL_MARGIN_V} V outside the rails "
                            f"of {vdd:g} V: a false DC solution")
    return nr


# ---- trim DAC ----

DAC_CODES = 32
CODE_COLUMNS = ("code", "mean", "vdd", "nr")


class CodeTableError(ValueError):
    """A DAC code table that is missing, garbled or incomplete."""


def read_codes(path: Path, vdd: float) -> list[float]:
    """Mean output current at each code 0 to 31, from the wrdata file of benches/dac.sp run at the
    supply vdd. nr, the top of the core resistor, must lie within RAIL_MARGIN_V of its rails at
    every code, and the table's own vdd column within SUPPLY_TOLERANCE_V of vdd."""
    try:
        vdd = supply(vdd)
    except SupplyError as error:
        raise CodeTableError(str(error)) from None
    path = Path(path)
    if not path.is_file():
        raise CodeTableError(f"{path}: no such code table")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise CodeTableError(f"{path}: empty")
    header_number, header = lines[0]
    if [name.lower() for name in header] != list(CODE_COLUMNS):
        raise CodeTableError(f"{path}:{header_number}: header {' '.join(header)!r}, expected "
                             f"{' '.join(CODE_COLUMNS)!r}")
    found: dict[int, float] = {}
    for number, fields in lines[1:]:
        if len(fields) != len(CODE_COLUMNS):
            raise CodeTableError(f"{path}:{number}: {len(fields)} values, expected {len(CODE_COLUMNS)}")
        try:
            code, current, column_vdd, nr = (float(field) for field in fields)
        except ValueError:
            raise CodeTableError(f"{path}:{number}: {' '.join(fields)!r} is not all numbers") from None
        if not all(math.isfinite(value) for value in (code, current, column_vdd, nr)):
            raise CodeTableError(f"{path}:{number}: {' '.join(fields)} is not finite")
        if code != round(code) or not 0 <= code < DAC_CODES:
            raise CodeTableError(f"{path}:{number}: code {fields[0]} is not one of 0 to {DAC_CODES - 1}")
        if int(code) in found:
            raise CodeTableError(f"{path}:{number}: code {int(code)} again")
        if abs(column_vdd - vdd) > SUPPLY_TOLERANCE_V:
            raise CodeTableError(f"{path}:{number}: vdd {fields[2]} V against the bench's {vdd:g} V: "
                                 "a garbled table")
        if false_root(nr, vdd):
            raise CodeTableError(f"{path}:{number}: nr at {nr:.6g} V at code {int(code)}, more than "
                                 f"{RAIL_MARGIN_V} V outside the rails of {vdd:g} V: a false DC solution")
        found[int(code)] = current
    missing = [code for code in range(DAC_CODES) if code not in found]
    if missing:
        raise CodeTableError(f"{path}: {len(found)} codes, missing {', '.join(map(str, missing))}")
    return [found[code] for code in range(DAC_CODES)]


def dac_figures(currents: list[float]) -> dict:
    """Rising steps, DNL in LSB and the LSB of a 32-code curve, LSB = (I(31) - I(0)) / 31.

    A curve with I(31) <= I(0) has no LSB to count DNL in, so it raises rather than divide by
    zero or flip the sign of every DNL; the rows that read the figures then fail as unrun.
    """
    if len(currents) != DAC_CODES:
        raise CodeTableError(f"{len(currents)} currents, expected {DAC_CODES}")
    if not all(math.isfinite(value) for value in currents):
        raise CodeTableError("a current is not finite")
    lsb = (currents[-1] - currents[0]) / (DAC_CODES - 1)
    if lsb <= 0:
        raise CodeTableError(f"I(31) = {currents[-1]:.6g} is not above I(0) = {currents[0]:.6g}: no LSB")
    steps = [b - a for a, b in zip(currents, currents[1:])]
    dnl = [step / lsb - 1 for step in steps]
    return {
        "lsb": lsb,
        "rising_steps": sum(step > 0 for step in steps),
        "dnl": dnl,
        "dnl_abs_max_lsb": max(abs(value) for value in dnl),
    }


# ---- matching ----

MATCH_OUTPUTS = 8
MATCH_LIMIT_PCT = 4.5


class MatchError(ValueError):
    """Outputs that are missing, garbled or not eight."""


def read_outputs(path: Path, vdd: float) -> list[float]:
    """IOUT0 to IOUT7 in A from the one-row wrdata file of benches/match.sp run at the supply
    vdd, whose nr must lie within RAIL_MARGIN_V of its rails."""
    try:
        vdd = supply(vdd)
    except SupplyError as error:
        raise MatchError(str(error)) from None
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"{path}: no such output table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2:
        raise MatchError(f"{path}: {len(lines)} lines, expected a header and one row")
    names = [name.lower() for name in lines[0]]
    wanted = [f"out{k}" for k in range(MATCH_OUTPUTS)] + ["nr"]
    if len(lines[1]) != len(names) or names[1:] != wanted:
        raise MatchError(f"{path}: header {' '.join(lines[0])!r}, expected the scale and {' '.join(wanted)}")
    try:
        values = [float(text) for text in lines[1][1:]]
    except ValueError:
        raise MatchError(f"{path}: {' '.join(lines[1])!r} is not all numbers") from None
    *currents, nr = values
    if not math.isfinite(nr):
        raise MatchError(f"{path}: nr {lines[1][-1]} is not finite")
    if false_root(nr, vdd):
        raise MatchError(f"{path}: nr at {nr:.6g} V, more than {RAIL_MARGIN_V} V outside the rails of "
                         f"{vdd:g} V: a false DC solution")
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise MatchError(f"{path}: an output is not a finite positive current: {' '.join(lines[1][1:-1])}")
    return currents


def match_devs(currents: list[float]) -> list[float]:
    """100 sqrt(n/(n-1)) (I_k / mean - 1) for each of the n outputs, in percent. The factor undoes
    the k-th output's own share of the mean, so the figure's sigma is one branch's."""
    if len(currents) != MATCH_OUTPUTS:
        raise MatchError(f"{len(currents)} outputs, expected {MATCH_OUTPUTS}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in currents):
        raise MatchError("an output is not a finite positive current")
    n = len(currents)
    mean = sum(currents) / n
    return [100 * math.sqrt(n / (n - 1)) * (value / mean - 1) for value in currents]


def three_sigma(values: list[float], limit_pct: float = MATCH_LIMIT_PCT) -> dict:
    """Mean, sample sigma and both 3 sigma ends of one output's devs over the samples; holds when
    mean - 3 sigma and mean + 3 sigma both lie within +-limit_pct. An offset counts."""
    if len(values) < 2:
        raise MatchError(f"{len(values)} samples, need two or more for a sigma")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MatchError("a sample is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    low, high = mean - 3 * sigma, mean + 3 * sigma
    return {"mean": mean, "sigma": sigma, "low": low, "high": high,
            "holds": -limit_pct <= low and high <= limit_pct}
