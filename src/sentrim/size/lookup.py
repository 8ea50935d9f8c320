"""One device on the tables of one condition."""

from __future__ import annotations

from sentrim import tables
from sentrim.netlist import Device
from sentrim.size.kit import Condition, Kit, ModelError

# the widest swept width's per-um figures stand for wider devices, such as M3 at 14.3 um, whose
# pg the sizing report holds against ngspice
WIDEST_TABLE_W = 8.0
NARROWEST_TABLE_W = 0.84
TOLERANCE_V = 1e-7


class Lookup:
    """The tables of one condition, with sizes in um and currents in A."""

    def __init__(self, kit: Kit, condition: Condition):
        self.kit, self.condition = kit, condition

    def _table(self, device: Device) -> tables.Table:
        return self.kit.table(device.device, self.condition.corner, self.condition.temp)

    @staticmethod
    def _w(device: Device) -> float:
        return min(device.w, WIDEST_TABLE_W)

    @staticmethod
    def _vds(value: float) -> float:
        # a device at the edge of the sweep reads the sweep's first point
        return min(max(value, 0.01), 1.8)

    def vgs(self, device: Device, current: float, vds: float, vsb: float = 0.0) -> float:
        per_um = current / (device.count * device.w)
        return self._table(device).vgs_for("id_w", per_um, w=self._w(device), l=device.l,
                                           vds=self._vds(vds), vsb=max(vsb, 0.0))

    def current(self, device: Device, vgs: float, vds: float, vsb: float = 0.0) -> float:
        per_um = self._table(device).lookup("id_w", w=self._w(device), l=device.l, vgs=vgs,
                                            vds=self._vds(vds), vsb=max(vsb, 0.0))
        return per_um * device.count * device.w

    def quantity(self, name: str, device: Device, vgs: float, vds: float, vsb: float = 0.0) -> float:
        value = self._table(device).lookup(name, w=self._w(device), l=device.l, vgs=vgs,
                                           vds=self._vds(vds), vsb=max(vsb, 0.0))
        return value * device.count * device.w if name.endswith("_w") else value

    def diode_vgs(self, device: Device, current: float) -> float:
        vgs = 0.5
        for _ in range(60):
            updated = self.vgs(device, current, vgs)
            if abs(updated - vgs) < TOLERANCE_V:
                return updated
            vgs = updated
        raise ModelError(f"{self.condition.label}: no diode voltage for {device}")

    def id_w_at(self, device_name: str, gm_id: float, w: float, l: float, vds: float) -> float:
        table = self.kit.table(device_name, self.condition.corner, self.condition.temp)
        # while the search runs through narrow trial widths, the narrowest width that joins its neighbours
        w = min(max(w, NARROWEST_TABLE_W), WIDEST_TABLE_W)
        vgs = table.vgs_for("gm_id", gm_id, w=w, l=l, vds=vds)
        return table.lookup("id_w", w=w, l=l, vgs=vgs, vds=vds)
