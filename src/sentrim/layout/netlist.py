"""Read the one subcircuit of a SPICE netlist: each device's name, nets, model and sizes.

The committed netlist is the one source of every size. This reader accepts the plain form that
netlist/bias_core.spice uses: comment lines (*), continuation lines (+), one .subckt ... .ends
pair, and X instances of kit devices with key=value parameters. Anything else is an error that
names the file and line; nothing is guessed or skipped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from sentrim import models


class NetlistError(ValueError):
    """The netlist cannot be read as the layout writer needs it."""


_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


@dataclass
class Device:
    name: str          # instance name as in the netlist, e.g. XM1
    model: str         # kit model name
    nets: dict         # terminal role -> net name
    params: dict       # parameter name -> float (um for w and l)
    line: int          # line number in the file, for messages

    @property
    def w(self) -> float:
        return self.params["w"]

    @property
    def l(self) -> float:
        return self.params["l"]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)   # name -> Device, in netlist order
    path: str = ""


def _logical_lines(text: str):
    """Join continuation lines; yield (first line number, text) without comments."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: a continuation line with nothing to continue")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def parse(text: str, path: str = "<netlist>") -> Subckt:
    subckt = None
    ended = False
    for number, line in _logical_lines(text):
        where = f"{path}:{number}"
        # an inline comment after ';' or '$ ' is not part of the line
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: a second .subckt; one subcircuit per netlist")
            if len(words) < 3:
                raise NetlistError(f"{where}: .subckt needs a name and ports")
            for port in words[2:]:
                if not _NAME.match(port):
                    raise NetlistError(f"{where}: port name {port!r} is not a plain name")
            subckt = Subckt(words[1], words[2:], path=path)
        elif head == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            ended = True
        elif head.startswith("."):
            raise NetlistError(f"{where}: the layout writer does not read {words[0]}")
        elif head.startswith("x"):
            if subckt is None or ended:
                raise NetlistError(f"{where}: an instance outside the subcircuit")
            subckt.devices[words[0]] = _device(words, where, number, subckt)
        else:
            raise NetlistError(f"{where}: cannot read {line!r}: only X instances of kit devices")
    if subckt is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}: .subckt {subckt.name} has no .ends")
    if not subckt.devices:
        raise NetlistError(f"{path}: .subckt {subckt.name} holds no device")
    return subckt


def _device(words, where, number, subckt) -> Device:
    name = words[0]
    if name in subckt.devices:
        raise NetlistError(f"{where}: {name} appears twice")
    nets, params, model = [], {}, None
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            key = key.lower()
            if not _NAME.match(key) or not _NUMBER.match(value):
                raise NetlistError(f"{where}: parameter {word!r} is not key=number")
            params[key] = float(value)
        elif model is None and word in models.TERMINALS:
            model = word
        elif model is not None:
            raise NetlistError(f"{where}: {word!r} after the model name is not key=number")
        else:
            if not _NAME.match(word):
                raise NetlistError(f"{where}: net name {word!r} is not a plain name")
            nets.append(word)
    if model is None:
        raise NetlistError(f"{where}: {name} has no model the layout writer knows "
                           f"(known: {', '.join(sorted(models.TERMINALS))})")
    roles = models.TERMINALS[model]
    if len(nets) != len(roles):
        raise NetlistError(f"{where}: {name} ({model}) needs {len(roles)} nets, has {len(nets)}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}=")
        if params[key] <= 0:
            raise NetlistError(f"{where}: {name} has {key} = {params[key]}, not positive")
    for key in params:
        if key in ("w", "l"):
            continue
        if key in ("m", "nf", "mult") and params[key] == 1:
            continue
        raise NetlistError(f"{where}: {name} has {key}={params[key]:g}; draw each finger as its own "
                           "device (the layout writer reads only w and l)")
    return Device(name, model, dict(zip(roles, nets)), params, number)


def read(path) -> Subckt:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise NetlistError(f"{path}: cannot read: {err.strerror}") from None
    return parse(text, str(path))
