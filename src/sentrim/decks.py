"""Bench decks composed for a corner, temperature and sample, each run in a folder of its own."""

from __future__ import annotations

import math
import os
import re
import shlex
import shutil
import signal
import subprocess
from pathlib import Path
from typing import Callable

from sentrim import ngspice, spec
from sentrim.ngspice import RunError

SCHEMATIC = Path("netlist/bias_core.spice")
EXTRACTED = Path("build/extracted/bias_core.spice")
EXTRACT_COMMAND = "signoff extract signoff/bias_core.toml"
HEADER_RECORD = {"kind": ngspice.HEADER_KIND, "library": f"$PDK_ROOT/{ngspice.KIT}/libs.tech/ngspice"}

INCLUDE_RE = re.compile(r"""^\s*\.(lib|include|inc)\s+(?:"([^"]*)"|'([^']*)'|(\S+))(.*)$""", re.IGNORECASE)
TEMP_LINE_RE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
PARAM_LINE_RE = re.compile(r"^\s*\.param\b", re.IGNORECASE)
VDD_PARAM_RE = re.compile(r"(?<![\w.])(vdd\s*=\s*)(\{[^}]*\}|[^\s{}]+)", re.IGNORECASE)
# signoff's name for the project's root in a deck's include lines
ROOT_RE = re.compile(r"\$(ROOT\b|\{ROOT\})")


class DeckError(ValueError):
    """A deck, a netlist or a list of names that cannot be run: bad input."""


# ---- names ----

def parse_names(text: str, option: str) -> list[str]:
    names = [item.strip() for item in text.split(",")]
    if any(not name for name in names):
        raise DeckError(f"--{option} {text!r}: an empty name in the list")
    if len(set(names)) != len(names):
        raise DeckError(f"--{option} {text!r}: a name given twice")
    return names


def parse_temps(text: str, option: str = "temps") -> list[float]:
    temps = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise DeckError(f"--{option} {text!r}: {item.strip()!r} is not a temperature in C") from None
        if not math.isfinite(value) or value < -273.15:
            raise DeckError(f"--{option} {text!r}: {item.strip()!r} is not a temperature in C")
        temps.append(value)
    if len(set(temps)) != len(temps):
        raise DeckError(f"--{option} {text!r}: a temperature given twice")
    return temps


def temp_text(temp: float | None) -> str:
    if temp is None:
        return "own"
    return str(int(temp)) if float(temp).is_integer() else f"{temp:g}"


def temp_tag(temp: float | None) -> str:
    text = temp_text(temp)
    return "m" + text[1:] if text.startswith("-") else text


def relative(path: Path, root: Path) -> str:
    path = Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


# ---- the netlist under test ----

def choose_netlist(root: Path, kind: str) -> tuple[Path, str, int, list[str]]:
    """The schematic or the extracted netlist, its text with Magic's resistor cells mapped, the
    count mapped, and a note when the extraction is older than the schematic."""
    notes = []
    schematic = root / SCHEMATIC
    if not schematic.is_file():
        raise DeckError(f"the schematic netlist {SCHEMATIC} does not exist")
    if kind == "extracted":
        source = root / EXTRACTED
        if not source.is_file():
            raise DeckError(f"the extracted netlist {EXTRACTED} does not exist: run `{EXTRACT_COMMAND}`")
        if source.stat().st_mtime < schematic.stat().st_mtime:
            notes.append(f"{EXTRACTED} is older than {SCHEMATIC}: the layout may not hold the netlist's "
                         f"sizes (make design, then {EXTRACT_COMMAND})")
    else:
        source = schematic
    text, cells_mapped = ngspice.map_resistors(source.read_text())
    return source, text, cells_mapped, notes


def netlist_record(kind: str, source: Path, simulated: Path, cells_mapped: int, root: Path) -> dict:
    return {"kind": kind, "source": relative(source, root), "simulated": relative(simulated, root),
            "resistor_cells_mapped": cells_mapped}


# ---- composing ----

def _header_block(header_text: str, corner: spec.Corner, options: str | None) -> list[str]:
    lines = header_text.rstrip("\n").splitlines()
    if options:
        lines.append(f".options {options}")
    lines += [f".param {name}={value!r}" for name, value in corner.params.items()]
    return lines


def compose_deck(text: str, deck_path: Path, header_text: str, netlist_path: Path, schematic_path: Path,
                 corner: spec.Corner, options: str | None = None, root: Path | None = None) -> str:
    """The bench deck with its model lines replaced by the header, its netlist include by
    netlist_path, its vdd by the corner's and $ROOT by the project's root (default the deck's
    folder's parent)."""
    lines = text.splitlines()
    if not lines:
        raise DeckError(f"{deck_path} is empty")
    root = Path(root) if root is not None else Path(deck_path).resolve().parent.parent
    pdk_root = ngspice.library_folder().parents[2].resolve()
    block = _header_block(header_text, corner, options)
    vdd = repr(float(corner.vdd))
    out, header_at, netlists, vdds = [lines[0]], None, 0, 0
    for number, line in enumerate(lines[1:], 2):
        match = INCLUDE_RE.match(line)
        if match:
            keyword = match.group(1).lower()
            target = next(group for group in match.group(2, 3, 4) if group is not None)
            target = ROOT_RE.sub(lambda _: str(root.resolve()), target)
            path = Path(os.path.expandvars(target))
            path = (path if path.is_absolute() else deck_path.parent / path).resolve()
            if keyword == "lib" or path.is_relative_to(pdk_root):
                if header_at is None:
                    header_at = len(out)
                    out += block
                continue
            if path == schematic_path.resolve():
                netlists += 1
                out.append(f'.include "{netlist_path}"')
                continue
            if not path.is_file():
                raise DeckError(f"{deck_path}:{number}: {target} does not exist")
            out.append(f'.{keyword} "{path}"{match.group(5)}')
            continue
        if TEMP_LINE_RE.match(line):
            raise DeckError(f"{deck_path}:{number}: the deck sets its own .temp, which would "
                            "override the corner's temperature")
        if PARAM_LINE_RE.match(line) and VDD_PARAM_RE.search(line):
            line = VDD_PARAM_RE.sub(lambda found: found.group(1) + vdd, line)
            vdds += 1
        out.append(line)
    if netlists != 1:
        raise DeckError(f"{deck_path}: {netlists} lines include {schematic_path}, expected one")
    if header_at is None:
        header_at = 1
        out[1:1] = block
    if vdds == 0:
        out.insert(header_at + len(block), f".param vdd={vdd}")
    return "\n".join(out) + "\n"


def bench_deck(root: Path, config: spec.Spec, bench: spec.Bench, corner: spec.Corner, temp: float,
               netlist_path: Path, seed: int | None = None) -> str:
    """The bench's deck at corner and temp, on sample seed's die when a seed is given."""
    deck_path = Path(root) / bench.deck
    if not deck_path.is_file():
        raise DeckError(f"bench {bench.name}: the deck {bench.deck} does not exist")
    return compose_deck(deck_path.read_text(), deck_path, ngspice.header(corner, temp, seed=seed), netlist_path,
                        Path(root) / SCHEMATIC, corner, config.spice_options, root=root)


# ---- running ----

def plain_environment() -> dict[str, str]:
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    env["OMP_NUM_THREADS"] = "1"
    return env


def fresh(folder: Path) -> None:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def run_script(command: str, root: Path, env: dict[str, str], log: Path, timeout_s: float,
               what: str) -> dict[str, list[float]]:
    """Runs command in bash from root; returns the `name = value` lines it printed."""
    # its own process group, so that a time-out also ends the ngspice runs it started
    with subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", command], cwd=root, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          start_new_session=True) as process:
        try:
            stdout, stderr = process.communicate(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise RunError(f"{what} `{command}` did not finish in {timeout_s:g} s") from None
    log.write_text(f"$ {command}\n" + stdout + ("\n* stderr\n" + stderr if stderr else ""))
    if process.returncode != 0:
        last = (stderr.strip().splitlines() or ["no message"])[-1]
        raise RunError(f"{what} `{command}` exited {process.returncode}: {last}; see {log}")
    return ngspice.parse_values(stdout, str(log))


def deck_work(root: Path, bench: spec.Bench, corner: spec.Corner, temp: float, deck_text: str,
              folder: Path, init: tuple[str, ...], seed: int | None = None
              ) -> Callable[[], dict[str, list[float]]]:
    def work():
        fresh(folder)
        timeout_s = bench.minutes * 60
        figures = ngspice.run(deck_text, folder, timeout_s, expect_temp_c=temp, init=init)
        if bench.post:
            env = plain_environment() | {
                "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner.name,
                "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": repr(corner.vdd),
                "SIGNOFF_TEMP": temp_text(temp),
            }
            if seed is not None:
                env["SIGNOFF_SEED"] = str(seed)
            more = run_script(bench.post, root, env, folder / "post.log", timeout_s, "post")
            for name, values in more.items():
                figures.setdefault(name, []).extend(values)
        if not figures:
            raise RunError(f"the run printed no figure; see {folder}")
        return figures
    return work


def command_work(root: Path, bench: spec.Bench, corner: spec.Corner, header_text: str, netlist: Path,
                 folder: Path) -> Callable[[], dict[str, list[float]]]:
    def work():
        fresh(folder)
        header_file = folder / "header.spice"
        header_file.write_text(header_text)
        command = (f"{bench.command} --header {shlex.quote(str(header_file))} "
                   f"--netlist {shlex.quote(str(netlist))} --vdd {corner.vdd!r} "
                   f"--dir {shlex.quote(str(folder))}")
        figures = run_script(command, root, plain_environment(), folder / "command.log",
                             bench.minutes * 60, "command")
        if not figures:
            raise RunError(f"the command printed no figure; see {folder}")
        return figures
    return work


def bench_job(root: Path, config: spec.Spec, bench: spec.Bench, corner: spec.Corner, temp: float | None,
              netlist_path: Path, folder: Path, name: str, seed: int | None = None) -> ngspice.Job:
    """One run of a bench in its own folder: a deck at corner, temp and seed, or a command bench at
    the corner's own temperature."""
    if bench.command:
        if seed is not None:
            raise DeckError(f"bench {bench.name} runs its own ngspice processes by a command, one a corner")
        header = ngspice.header(corner, corner.temp)
        return ngspice.Job(name, folder, command_work(root, bench, corner, header, netlist_path, folder))
    text = bench_deck(root, config, bench, corner, temp, netlist_path, seed)
    return ngspice.Job(name, folder, deck_work(root, bench, corner, temp, text, folder, config.spice_init, seed))
