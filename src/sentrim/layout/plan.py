"""The layout plan: which device sits in which row and column, in what order, in which array.

The plan holds names and order only; every size comes from the netlist. check() refuses a plan
device that the netlist lacks and a netlist device that the plan does not place.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sentrim import models

from .netlist import NetlistError, Subckt


class PlanError(ValueError):
    """The plan cannot be read, or does not fit the netlist."""


ROW_KEYS = {"name", "group", "dummy", "gap", "devices", "column", "overhang"}
# a dummy of the row's dummy size in place of a device
SLOT = "-"
# the array's ring and strips: p-tap on VSS round NMOS, n-tap on VDD in one n-well round PMOS
ARRAY_KINDS = {models.MODEL["nfet_01v8_lvt"]: "VSS", models.MODEL["pfet_01v8_lvt"]: "VDD"}


@dataclass
class Row:
    name: str
    devices: list
    group: str = ""
    dummy: str = ""
    gap: float = 0.6
    column: int = 0
    overhang: bool = False

    @property
    def placed(self):
        return [name for name in self.devices if name != SLOT]


@dataclass
class Plan:
    rows: list = field(default_factory=list)
    path: str = ""

    def placed(self):
        return [name for row in self.rows for name in row.placed]

    def groups(self):
        """The arrays by name, each with its rows in order."""
        found = {}
        for row in self.rows:
            if row.group:
                found.setdefault(row.group, []).append(row)
        return found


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
            if device == SLOT:
                continue
            if device in seen:
                raise PlanError(f"{where} ({name}): {device} is placed twice")
            seen.add(device)
        group = entry.get("group", "")
        if not isinstance(group, str):
            raise PlanError(f"{where} ({name}): group must be the name of an array")
        column = entry.get("column", 0)
        if not isinstance(column, int) or isinstance(column, bool) or column < 0:
            raise PlanError(f"{where} ({name}): column must be a whole number from 0")
        earlier = {r.group for r in plan.rows}
        if group and group in earlier and (plan.rows[-1].group, plan.rows[-1].column) != (group, column):
            raise PlanError(f"{where} ({name}): the rows of array {group} must follow one another "
                            "in one column")
        gap = entry.get("gap", 0.6)
        if not isinstance(gap, (int, float)) or gap < 0.5:
            raise PlanError(f"{where} ({name}): gap must be a number of at least 0.5 um")
        dummy = entry.get("dummy", "")
        if not isinstance(dummy, str):
            raise PlanError(f"{where} ({name}): dummy must be a device name")
        if SLOT in devices and not dummy:
            raise PlanError(f"{where} ({name}): a dummy slot {SLOT!r} needs the row's dummy size")
        if all(device == SLOT for device in devices) and not group:
            raise PlanError(f"{where} ({name}): a row of dummy slots only stands in an array")
        if name in {r.name for r in plan.rows}:
            raise PlanError(f"{where}: a second row named {name}")
        overhang = entry.get("overhang", False)
        if not isinstance(overhang, bool):
            raise PlanError(f"{where} ({name}): overhang must be true or false")
        if overhang and group:
            raise PlanError(f"{where} ({name}): a row of an array keeps to its column and does not overhang")
        plan.rows.append(Row(name, list(devices), group, dummy, float(gap), column, overhang))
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
    for group, rows in plan.groups().items():
        models = {subckt.devices[name].model for row in rows
                  for name in row.placed + ([row.dummy] if row.dummy else [])}
        if not any(row.placed for row in rows):
            raise PlanError(f"{plan.path}: array {group} holds dummies only")
        if len(models) != 1 or next(iter(models)) not in ARRAY_KINDS:
            raise PlanError(f"{plan.path}: array {group} holds {', '.join(sorted(models))}; an array "
                            f"holds one of {', '.join(sorted(ARRAY_KINDS))} only")
        rail = ARRAY_KINDS[models.pop()]
        for row in rows:
            for name in row.placed + ([row.dummy] if row.dummy else []):
                body = subckt.devices[name].nets["b"]
                if body != rail:
                    raise PlanError(f"{plan.path}: row {row.name}: {name} has its body on {body}; "
                                    f"the ring of array {group} is on {rail}")


def rail_of(plan: Plan, subckt: Subckt, group: str) -> str:
    """The net of an array's ring and strips."""
    name = next(name for row in plan.groups()[group] for name in row.placed)
    return ARRAY_KINDS[subckt.devices[name].model]
