"""The layout plan: which device sits in which row, in what order, with which guard ring.

The plan holds names and order only; every size comes from the netlist. check() refuses a plan
device that the netlist lacks and a netlist device that the plan does not place.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .netlist import NetlistError, Subckt


class PlanError(ValueError):
    """The plan cannot be read, or does not fit the netlist."""


ROW_KEYS = {"name", "group", "dummy", "gap", "devices"}
GROUPS = {"array"}


@dataclass
class Row:
    name: str
    devices: list
    group: str = ""
    dummy: str = ""
    gap: float = 0.6


@dataclass
class Plan:
    rows: list = field(default_factory=list)
    path: str = ""

    def placed(self):
        return [name for row in self.rows for name in row.devices]


def parse(text: str, path: str = "<plan>") -> Plan:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise PlanError(f"{path}: not TOML: {err}") from None
    unknown = set(data) - {"row"}
    if unknown:
        raise PlanError(f"{path}: unknown key(s) {', '.join(sorted(unknown))}")
    rows = data.get("row")
    if not isinstance(rows, list) or not rows:
        raise PlanError(f"{path}: no [[row]]")
    plan = Plan(path=path)
    seen = set()
    for index, entry in enumerate(rows):
        where = f"{path}: row {index + 1}"
        unknown = set(entry) - ROW_KEYS
        if unknown:
            raise PlanError(f"{where}: unknown key(s) {', '.join(sorted(unknown))}")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise PlanError(f"{where}: no name")
        devices = entry.get("devices")
        if not isinstance(devices, list) or not devices or not all(isinstance(d, str) for d in devices):
            raise PlanError(f"{where} ({name}): devices must be a list of instance names")
        for device in devices:
            if device in seen:
                raise PlanError(f"{where} ({name}): {device} is placed twice")
            seen.add(device)
        group = entry.get("group", "")
        if group and group not in GROUPS:
            raise PlanError(f"{where} ({name}): group {group!r} is not one of {sorted(GROUPS)}")
        gap = entry.get("gap", 0.6)
        if not isinstance(gap, (int, float)) or gap < 0.5:
            raise PlanError(f"{where} ({name}): gap must be a number of at least 0.5 um")
        dummy = entry.get("dummy", "")
        if not isinstance(dummy, str):
            raise PlanError(f"{where} ({name}): dummy must be a device name")
        plan.rows.append(Row(name, list(devices), group, dummy, float(gap)))
    return plan


def read(path) -> Plan:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise PlanError(f"{path}: cannot read: {err.strerror}") from None
    return parse(text, str(path))


def check(plan: Plan, subckt: Subckt) -> None:
    """Every netlist device is placed once, and every placed device is in the netlist."""
    placed = plan.placed()
    missing = [name for name in placed if name not in subckt.devices]
    if missing:
        raise PlanError(f"{plan.path}: the plan places {', '.join(missing)}, which "
                        f"{subckt.path} does not hold")
    unplaced = [name for name in subckt.devices if name not in placed]
    if unplaced:
        raise PlanError(f"{subckt.path}: {', '.join(unplaced)} not in the plan {plan.path}; "
                        "the layout writer draws only what the plan places")
    for row in plan.rows:
        if row.dummy and row.dummy not in subckt.devices:
            raise PlanError(f"{plan.path}: row {row.name}: dummy size {row.dummy} is not in the netlist")
        if row.group == "array":
            for name in row.devices + ([row.dummy] if row.dummy else []):
                device = subckt.devices[name]
                if device.model != "sky130_fd_pr__nfet_01v8_lvt":
                    raise PlanError(f"{plan.path}: row {row.name}: {name} is {device.model}; an array "
                                    "row holds nfet_01v8_lvt only (its ring is a p-tap)")
                if device.nets["b"] != "VSS":
                    raise PlanError(f"{plan.path}: row {row.name}: {name} has its body on "
                                    f"{device.nets['b']}; the array's ring is on VSS")
