"""The design spec of specs/*.toml and its checks."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sentrim import netlist, spec as config, tables
from sentrim.tables import TableError


class SizeError(ValueError):
    """Bad input: exit 2, nothing written."""


def _positive(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) \
        and value > 0


def _share(value) -> bool:
    return _positive(value) and value < 1


def _count(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def _temperature(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and -273.15 < value < 500


def _size(value) -> bool:
    return isinstance(value, list) and len(value) == 2 and all(_positive(item) for item in value)


def _text(value) -> bool:
    return isinstance(value, str) and bool(value)


def _millivolts(value) -> bool:
    return isinstance(value, dict) and all(
        isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
        for item in value.values())


SCHEMA = {
    "": {"kit": _text},
    "target": {"output_ua": _positive, "outputs": _count, "vdd": _positive, "vdd_min": _positive,
               "temp_min": _temperature, "trim_bits": _count, "supply_max_ua": _positive,
               "supply_goal_ua": _positive},
    "line": {"core_pct_per_v": _positive, "dac_pct_per_v": _positive, "sinks_pct_per_v": _positive},
    "matching": {"untrimmed_sigma_pct": _positive, "branch_sigma_pct": _positive,
                 "estimate_factor": _positive, "pelgrom_nmos_mv_um": _positive,
                 "pelgrom_pmos_mv_um": _positive, "pelgrom_resistor_um": _positive,
                 "share_core": _share, "share_feed": _share, "share_diode": _share,
                 "share_pair": _share},
    "startup": {"corner": _text, "temp": _temperature, "settle_us": _positive},
    "devices": {"nmos": _text, "pmos": _text, "native": _text, "resistor": _text},
    "core": {"branch_ua": _positive, "k": _count, "gm_id_nmos": _positive, "gm_id_pmos": _positive,
             "resistor_w": _positive, "resistor_segments": _count},
    "cascode": {"l": _positive, "gm_id": _positive, "gm_id_pmos": _positive, "corner": _text, "bias_ratio": _positive,
                "bias_pmos_l": _positive, "bias_l": _positive},
    "pcas": {"mbn1_ratio": _positive, "mbn1_l": _positive, "mbp1": _size},
    "sinks": {"fingers": _count, "gm_id": _positive},
    "startup_devices": {"native": _size, "pullup": _size, "sense": _size, "pulldown": _size,
                        "hold_charge": _size, "hold_cap": _size, "hold_pullup": _size},
    "load": {"pmos": _size},
    "dac": {"spread_low": _share, "spread_high": _positive, "untrimmed_sigma_pct": _positive,
            "widen_sigmas": _positive, "model_error_pct": _positive,
            "lsb_step_ua": _positive, "half_lsb_max_pct": _positive, "dnl_sigma_lsb": _positive,
            "base_fingers": _count, "switch": _size, "switch_drop_mv": _positive,
            "inverter_n": _size, "inverter_p": _size},
    "refine": {"evaluations": _count, "seed": _count, "optimiser": _text, "margin_mv": _positive,
               "library_ss_mv": _millivolts, "library_sf_mv": _millivolts, "line_max_pct_per_v": _positive,
               "gmr_drift_max_pct": _positive, "sense_native_max": _positive, "area_weight": _positive,
               "startup_ratio_min": _positive, "second_start_current": _share, "release_max_us": _positive},
}
DEVICE_KINDS = {"nmos": "nfet_01v8_lvt", "pmos": "pfet_01v8_lvt", "native": "nfet_03v3_nvt",
                "resistor": "res_xhigh_po"}


@dataclass(frozen=True)
class DesignSpec:
    path: Path
    data: dict

    def __getitem__(self, section: str) -> dict:
        return self.data[section]


def load_spec(path: str | Path) -> DesignSpec:
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no such design spec")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not TOML: {error}") from None
    for section, keys in SCHEMA.items():
        where = f"{path}" + (f" [{section}]" if section else "")
        entry = data if not section else data.get(section)
        if not isinstance(entry, dict):
            raise SizeError(f"{where}: missing section")
        known = set(keys) | (set(SCHEMA) - {""} if not section else set())
        unknown = sorted(set(entry) - known)
        if unknown:
            raise SizeError(f"{where}: unknown key {', '.join(unknown)}")
        for key, valid in keys.items():
            if key not in entry:
                raise SizeError(f"{where}: missing key {key}")
            if not valid(entry[key]):
                raise SizeError(f"{where}: {key} = {entry[key]!r} is not valid here")
    spec = DesignSpec(path, data)
    _check_spec(spec)
    return spec


# the widths at which Magic draws res_xhigh_po, as its fixed-width cells
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def _check_spec(spec: DesignSpec) -> None:
    where = str(spec.path)
    if spec["core"]["resistor_w"] not in RESISTOR_WIDTHS:
        raise SizeError(f"{where} [core]: resistor_w {spec['core']['resistor_w']} um is not a width the "
                        f"layout draws ({', '.join(f'{w:g}' for w in RESISTOR_WIDTHS)} um)")
    if spec.data["kit"] != tables.KIT:
        raise SizeError(f"{where}: kit {spec.data['kit']!r} is not on this machine; sentrim sizes for "
                        f"{tables.KIT}")
    for kind, expected in DEVICE_KINDS.items():
        name = spec["devices"][kind]
        if name != expected:
            known = ", ".join(sorted(set(tables.DEVICES) | {"res_xhigh_po"}))
            raise SizeError(f"{where} [devices]: {kind} = {name!r} is no device the equations know "
                            f"as {kind} (known devices: {known})")
    target = spec["target"]
    if target["vdd_min"] > target["vdd"]:
        raise SizeError(f"{where} [target]: vdd_min {target['vdd_min']} V is above vdd {target['vdd']} V")
    ratio = target["output_ua"] / spec["core"]["branch_ua"]
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise SizeError(f"{where}: output_ua / branch_ua = {ratio:g} is not a whole feed-mirror ratio")
    if spec["target"]["trim_bits"] != netlist.BITS:
        raise SizeError(f"{where} [target]: trim_bits = {spec['target']['trim_bits']}, but the netlist writer "
                        f"draws a {netlist.BITS}-bit DAC")
    if spec["dac"]["spread_high"] <= 1:
        raise SizeError(f"{where} [dac]: spread_high = {spec['dac']['spread_high']} is the high corner over tt, "
                        "above 1")
    shares = spec["matching"]
    if shares["share_core"] + shares["share_feed"] + shares["share_diode"] >= 1:
        raise SizeError(f"{where} [matching]: the variance shares add up to 1 or more")
    if spec["startup"]["corner"] not in _corner_names():
        raise SizeError(f"{where} [startup]: corner {spec['startup']['corner']!r} is not a corner of "
                        f"{tables.CONFIG}")
    if spec["cascode"]["corner"] not in _corner_names():
        raise SizeError(f"{where} [cascode]: corner {spec['cascode']['corner']!r} is not a corner of "
                        f"{tables.CONFIG}")
    sizes = {"pcas.mbp1": ("pmos", spec["pcas"]["mbp1"]),
             "startup_devices.native": ("native", spec["startup_devices"]["native"]),
             "startup_devices.pullup": ("pmos", spec["startup_devices"]["pullup"]),
             "startup_devices.sense": ("nmos", spec["startup_devices"]["sense"]),
             "startup_devices.pulldown": ("nmos", spec["startup_devices"]["pulldown"]),
             "startup_devices.hold_charge": ("pmos", spec["startup_devices"]["hold_charge"]),
             "startup_devices.hold_cap": ("nmos", spec["startup_devices"]["hold_cap"]),
             "startup_devices.hold_pullup": ("pmos", spec["startup_devices"]["hold_pullup"]),
             "load.pmos": ("pmos", spec["load"]["pmos"]),
             "dac.switch": ("pmos", spec["dac"]["switch"]),
             "dac.inverter_n": ("nmos", spec["dac"]["inverter_n"]),
             "dac.inverter_p": ("pmos", spec["dac"]["inverter_p"])}
    lengths = {"cascode.l": ("nmos", spec["cascode"]["l"]), "cascode.bias_l": ("nmos", spec["cascode"]["bias_l"]),
               "cascode.bias_pmos_l": ("pmos", spec["cascode"]["bias_pmos_l"]),
               "pcas.mbn1_l": ("nmos", spec["pcas"]["mbn1_l"])}
    try:
        for key, (kind, (w, l)) in sizes.items():
            tables.check_size(DEVICE_KINDS[kind], float(w), float(l))
        for key, (kind, l) in lengths.items():
            tables.check_size(DEVICE_KINDS[kind], 1.0, float(l))
    except TableError as error:
        raise SizeError(f"{where}: {key}: {error}") from None


def _corner_names() -> set[str]:
    try:
        return {corner.name for corner in config.load(tables.CONFIG).corners}
    except Exception as error:  # the configuration is the project's; a broken one is bad input here
        raise SizeError(f"cannot read the corners of {tables.CONFIG}: {error}") from None
