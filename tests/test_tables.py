"""Tests of sentrim.tables: the sweep against direct operating points, look-up, inversion and bad input."""

import dataclasses
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from sentrim import cli, ngspice, spec, tables
from sentrim.ngspice import RunError
from sentrim.tables import Segment, TableError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "bias_core.toml"
LIBRARY = Path("sky130A") / "libs.tech" / "ngspice" / "sky130.lib.spice"
TIMEOUT_S = 600

# small lvt sweeps: one W, two L, two drain and two body points, the full gate sweep
SMALL = {
    name: dataclasses.replace(tables.DEVICES[name], widths=(2.0,), lengths=(1.0, 4.0),
                              vds=(Segment(0.1, 0.1, 0.1), Segment(0.6, 0.6, 0.1)), vsb=(0.0, 0.3))
    for name in ("nfet_01v8_lvt", "pfet_01v8_lvt")
}

# (device, w, l, vgs, vds, vsb): grid points, then points half a gate step off the grid
POINTS = [
    ("nfet_01v8_lvt", 2.0, 4.0, 0.5, 0.6, 0.3),
    ("pfet_01v8_lvt", 2.0, 1.0, 0.6, 0.6, 0.0),
    ("nfet_03v3_nvt", 0.42, 0.8, 0.0, 0.6, 0.15),
    ("nfet_01v8_lvt", 2.0, 4.0, 0.5125, 0.6, 0.3),
    ("pfet_01v8_lvt", 2.0, 1.0, 0.6125, 0.6, 0.0),
    ("nfet_03v3_nvt", 0.42, 0.8, -0.0125, 0.6, 0.15),
]


def check_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the tables load the kit's ngspice library", pytrace=False)
    if not (Path(pdk_root) / LIBRARY).is_file():
        pytest.fail(f"PDK_ROOT={pdk_root}: no {LIBRARY}", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """The native's full table and the two small lvt tables at tt, 27 C."""
    check_environment()
    out = tmp_path_factory.mktemp("tables")
    with pytest.MonkeyPatch.context() as patch:
        for name, sweep in SMALL.items():
            patch.setitem(tables.DEVICES, name, sweep)
        tables.build(corners=["tt"], temps=[27], folder=out, progress=False, config=CONFIG)
    return out


def direct_deck(points, parameters=("gm",)):
    """Each point on a device of its own, one operating point."""
    lines = ["* table points, one device each", ngspice.header(spec.load(CONFIG).corner("tt"), 27)]
    prints = []
    for k, (device, w, l, vgs, vds, vsb) in enumerate(points):
        sweep = tables.DEVICES[device]
        lines.append(f"X{k} d{k} g{k} 0 b{k} {sweep.model} w={w} l={l}")
        if sweep.polarity > 0:
            lines += [f"VG{k} g{k} 0 {vgs}", f"VD{k} d{k} 0 {vds}", f"VB{k} 0 b{k} {vsb}"]
        else:
            lines += [f"VG{k} 0 g{k} {vgs}", f"VD{k} 0 d{k} {vds}", f"VB{k} b{k} 0 {vsb}"]
        prints += [f"let id{k} = abs(i(vd{k}))", f"print id{k}"]
        for parameter in parameters:
            prints += [f"let {parameter}{k} = @m.x{k}.m{sweep.model}[{parameter}]", f"print {parameter}{k}"]
    return "\n".join(lines + [".control", "op", *prints, ".endc", ".end", ""])


def test_table_points_match_direct_operating_points(folder, tmp_path):
    values = ngspice.run(direct_deck(POINTS), tmp_path / "direct", TIMEOUT_S, expect_temp_c=27)
    for k, (device, w, l, vgs, vds, vsb) in enumerate(POINTS):
        table = tables.load(device, "tt", 27, folder)
        point = dict(w=w, l=l, vgs=vgs, vds=vds, vsb=vsb)
        current = table.lookup("id_w", **point) * w
        gm = table.lookup("gm_id", **point) * current
        assert current == pytest.approx(values[f"id{k}"][0], rel=0.01), (device, point)
        assert gm == pytest.approx(values[f"gm{k}"][0], rel=0.01), (device, point)


NFET, PFET, NATIVE = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"
AXES = ("w", "l", "vgs", "vds", "vsb")
ALL = AXES
AROUND = ("vgs", "vds", "vsb")
# moderate and strong inversion, in /V
GM_ID_RANGE = (4.0, 20.0)
VDS_OVER_VDSAT = 0.05

# (device, axes off the grid, w, l, vgs, vds, vsb) on the committed grids. One axis at a time
# with the others on grid lines, then all at once.
OFF_GRID = [
    (NFET, ("w",), 1.4, 2.0, 0.55, 0.6, 0.0),
    (NFET, ("w",), 2.8, 4.0, 0.75, 0.6, 0.0),
    (NFET, ("w",), 5.7, 1.0, 0.6, 0.6, 0.3),
    (NFET, ("l",), 2.0, 1.2, 0.6, 0.6, 0.0),
    (NFET, ("l",), 2.0, 2.5, 0.55, 0.6, 0.0),
    (NFET, ("l",), 2.0, 5.0, 0.7, 0.6, 0.0),
    (NFET, ("l",), 2.0, 10.0, 0.55, 0.6, 0.0),
    (NFET, ("l",), 2.0, 14.0, 0.8, 0.6, 0.0),
    (NFET, ("vgs",), 2.0, 2.0, 0.5125, 0.6, 0.0),
    (NFET, ("vgs",), 2.0, 8.0, 0.5625, 0.6, 0.0),
    (NFET, ("vgs",), 2.0, 1.0, 0.6375, 0.6, 0.0),
    (NFET, ("vgs",), 2.0, 4.0, 0.8125, 0.6, 0.0),
    (NFET, ("vds",), 2.0, 2.0, 0.55, 0.1625, 0.0),
    (NFET, ("vds",), 2.0, 8.0, 0.6, 0.2375, 0.0),
    (NFET, ("vds",), 2.0, 1.0, 0.55, 0.425, 0.0),
    (NFET, ("vds",), 2.0, 4.0, 0.75, 0.875, 0.0),
    (NFET, ("vsb",), 2.0, 2.0, 0.6, 0.6, 0.075),
    (NFET, ("vsb",), 2.0, 4.0, 0.55, 0.6, 0.225),
    (NFET, ("vsb",), 2.0, 8.0, 0.7, 0.6, 0.4),
    (NFET, ("vsb",), 2.0, 1.0, 0.65, 0.6, 0.625),
    (NFET, ALL, 1.4, 10.0, 0.5625, 0.425, 0.225),
    (NFET, ALL, 5.7, 1.2, 0.7125, 0.775, 0.075),
    (NFET, ALL, 2.8, 14.0, 0.6375, 0.2125, 0.4),
    (PFET, ("w",), 1.4, 2.0, 0.6, 0.6, 0.0),
    (PFET, ("w",), 2.8, 8.0, 0.75, 0.6, 0.0),
    (PFET, ("w",), 5.7, 1.0, 0.55, 0.6, 0.3),
    (PFET, ("l",), 2.0, 1.2, 0.65, 0.6, 0.0),
    (PFET, ("l",), 2.0, 2.5, 0.55, 0.6, 0.0),
    (PFET, ("l",), 2.0, 5.0, 0.6, 0.6, 0.0),
    (PFET, ("l",), 2.0, 10.0, 0.8, 0.6, 0.0),
    (PFET, ("l",), 2.0, 14.0, 0.6, 0.6, 0.0),
    (PFET, ("vgs",), 2.0, 2.0, 0.5125, 0.6, 0.0),
    (PFET, ("vgs",), 2.0, 12.0, 0.5875, 0.6, 0.0),
    (PFET, ("vgs",), 2.0, 1.0, 0.6625, 0.6, 0.0),
    (PFET, ("vgs",), 2.0, 4.0, 0.8375, 0.6, 0.0),
    (PFET, ("vds",), 2.0, 2.0, 0.55, 0.1875, 0.0),
    (PFET, ("vds",), 2.0, 8.0, 0.65, 0.2625, 0.0),
    (PFET, ("vds",), 2.0, 1.0, 0.6, 0.475, 0.0),
    (PFET, ("vds",), 2.0, 4.0, 0.8, 1.025, 0.0),
    (PFET, ("vsb",), 2.0, 2.0, 0.6, 0.6, 0.075),
    (PFET, ("vsb",), 2.0, 4.0, 0.55, 0.6, 0.225),
    (PFET, ("vsb",), 2.0, 8.0, 0.7, 0.6, 0.4),
    (PFET, ("vsb",), 2.0, 1.0, 0.65, 0.6, 0.625),
    (PFET, ALL, 1.4, 10.0, 0.6125, 0.425, 0.225),
    (PFET, ALL, 5.7, 1.2, 0.7125, 0.775, 0.075),
    (PFET, ALL, 2.8, 14.0, 0.5625, 0.2125, 0.4),
    (NATIVE, ("vgs",), 0.42, 0.8, 0.1625, 0.6, 0.0),
    (NATIVE, ("vgs",), 1.0, 0.5, 0.0375, 0.6, 0.0),
    (NATIVE, ("vgs",), 0.7, 0.6, 0.2625, 0.6, 0.0),
    (NATIVE, ("vgs",), 4.0, 0.5, 0.1875, 0.6, 0.0),
    (NATIVE, ("vds",), 0.42, 0.8, 0.2, 0.425, 0.0),
    (NATIVE, ("vds",), 1.0, 0.6, 0.1, 0.2125, 0.0),
    (NATIVE, ("vds",), 10.0, 0.5, 0.2, 1.175, 0.0),
    (NATIVE, ("vsb",), 0.42, 0.8, 0.3, 0.6, 0.4),
    (NATIVE, ("vsb",), 0.42, 0.5, 0.1, 0.6, 0.225),
    (NATIVE, ("vsb",), 4.0, 0.5, 0.2, 0.6, 0.625),
    (NATIVE, AROUND, 0.42, 0.8, 0.2375, 0.725, 0.075),
    (NATIVE, AROUND, 0.42, 0.8, 0.5625, 0.625, 0.525),
    (NATIVE, AROUND, 0.7, 0.5, 0.0625, 0.3625, 0.075),
]

# Known misses of the look-up by (device, w, l, vgs, vds, vsb, quantity). The tables stay on
# their grids for now, since a new W or L line re-sizes the netlist.
MISSES = {
    (NFET, 5.7, 1.0, 0.6, 0.6, 0.3, "id_w"):
        "id_w reads 1.86 % under ngspice. At L 1 um the nfet's id/W rises 4 % from W 4 to 5 um and "
        "stays flat to 8 um, where the look-up runs straight in log W",
    (NFET, 2.0, 1.2, 0.6, 0.6, 0.0, "id_w"):
        "id_w reads 1.48 % under ngspice. The nfet's id/W bends between L 1 and 1.5 um, where the "
        "look-up runs straight in log L",
    (NFET, 5.7, 1.2, 0.7125, 0.775, 0.075, "id_w"):
        "id_w reads 1.47 % under ngspice with W between 4 and 8 um and L between 1 and 1.5 um at once",
    (PFET, 5.7, 1.0, 0.55, 0.6, 0.3, "id_w"):
        "id_w reads 1.33 % over ngspice. At L 1 um the pfet's id/W falls 25 % from W 4 to 7 um and "
        "stays flat to 8 um, where the look-up runs straight in log W",
    (PFET, 5.7, 1.2, 0.7125, 0.775, 0.075, "id_w"):
        "id_w reads 1.45 % over ngspice with W between 4 and 8 um at L 1.2 um",
}


def off_grid_axes(device, w, l, vgs, vds, vsb) -> set[str]:
    """The axes on which the point falls between lines of the device's committed grids."""
    grids = tables.DEVICES[device].grids()
    found = set()
    for axis, value in zip(AXES, (w, l, vgs, vds, vsb)):
        grid = grids[axis]
        if not grid[0] <= value <= grid[-1]:
            raise ValueError(f"{device}: {axis} {value:g} is outside the swept {grid[0]:g} to {grid[-1]:g}")
        if np.min(np.abs(grid - value)) > 1e-9:
            found.add(axis)
    return found


def off_grid_cases():
    cases = []
    for point in OFF_GRID:
        device, axes, *where = point
        for quantity in ("id_w", "gm_id"):
            reason = MISSES.get((device, *where, quantity))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            name = "-".join([device, "+".join(axes), *(f"{value:g}" for value in where), quantity])
            cases.append(pytest.param(point, quantity, marks=marks, id=name))
    return cases


@pytest.fixture(scope="module")
def grid_tables(tmp_path_factory):
    """The three devices' tables at tt, 27 C on their committed grids."""
    check_environment()
    out = tmp_path_factory.mktemp("grid_tables")
    devices = [NFET, PFET, NATIVE]
    tables.build(devices, ["tt"], [27], folder=out, progress=False, config=CONFIG)
    return {device: tables.load(device, "tt", 27, out) for device in devices}


@pytest.fixture(scope="module")
def off_grid_ngspice(tmp_path_factory):
    """ID/W, gm/ID and VDSAT of each off-grid point from one direct operating point."""
    check_environment()
    points = [(device, *where) for device, _, *where in OFF_GRID]
    folder = tmp_path_factory.mktemp("off_grid")
    values = ngspice.run(direct_deck(points, ("gm", "vdsat")), folder, TIMEOUT_S, expect_temp_c=27)
    figures = {}
    for k, point in enumerate(OFF_GRID):
        current = values[f"id{k}"][0]
        figures[point] = {"id_w": current / point[2], "gm_id": values[f"gm{k}"][0] / current,
                          "vdsat": values[f"vdsat{k}"][0]}
    return figures


def test_off_grid_axes_names_each_axis_between_lines():
    assert off_grid_axes(NFET, 2.0, 2.0, 0.55, 0.6, 0.0) == set()
    assert off_grid_axes(NFET, 2.0, 2.0, 0.551, 0.6, 0.0) == {"vgs"}
    assert off_grid_axes(NFET, 2.0, 2.0, 0.549, 0.6, 0.0) == {"vgs"}
    assert off_grid_axes(PFET, 1.4, 1.2, 0.55, 0.625, 0.075) == {"w", "l", "vds", "vsb"}
    assert off_grid_axes(NATIVE, 0.42, 0.8, -0.6, 0.01, 0.0) == set()
    for point in ((NFET, 2.0, 2.0, 1.801, 0.6, 0.0), (NFET, 2.0, 2.0, 0.55, 0.6, -0.001),
                  (PFET, 8.01, 2.0, 0.55, 0.6, 0.0), (NATIVE, 0.42, 0.8, -0.601, 0.6, 0.0)):
        with pytest.raises(ValueError, match="outside the swept"):
            off_grid_axes(*point)


def test_off_grid_points_lie_between_grid_lines_where_the_circuit_works(grid_tables, off_grid_ngspice):
    wrong = []
    for device, table in grid_tables.items():
        committed = tables.DEVICES[device].grids()
        if any(not np.array_equal(table.grids[axis], committed[axis]) for axis in AXES):
            wrong.append(f"{device}: the table is not on the committed grids")
    for point in OFF_GRID:
        device, axes, w, l, vgs, vds, vsb = point
        found = off_grid_axes(device, w, l, vgs, vds, vsb)
        if found != set(axes):
            wrong.append(f"{point}: off the grid in {sorted(found)}, not {sorted(axes)}")
        figures = off_grid_ngspice[point]
        if not GM_ID_RANGE[0] <= figures["gm_id"] <= GM_ID_RANGE[1]:
            wrong.append(f"{point}: gm/ID {figures['gm_id']:.1f} /V")
        if vds - figures["vdsat"] < VDS_OVER_VDSAT:
            wrong.append(f"{point}: VDS {vds:g} V within {VDS_OVER_VDSAT:g} V of VDSAT {figures['vdsat']:.3f} V")
        if device != NATIVE and not (1.0 <= w <= 8.0 and 1.0 <= l <= 16.0):
            wrong.append(f"{point}: W/L {w:g}/{l:g} um outside W 1 to 8 um, L 1 to 16 um")
    for device, axes in ((NFET, AXES), (PFET, AXES), (NATIVE, AROUND)):
        for axis in axes:
            count = sum(1 for point in OFF_GRID if point[0] == device and point[1] == (axis,))
            if count < 3:
                wrong.append(f"{device}: {count} points off the grid in {axis} alone")
    known = {(device, *where, quantity) for device, _, *where in OFF_GRID for quantity in ("id_w", "gm_id")}
    wrong += [f"miss {key} names no case" for key in MISSES if key not in known]
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("point, quantity", off_grid_cases())
def test_lookup_off_the_grid_within_a_percent_of_ngspice(grid_tables, off_grid_ngspice, point, quantity):
    device, _, w, l, vgs, vds, vsb = point
    read = grid_tables[device].lookup(quantity, w=w, l=l, vgs=vgs, vds=vds, vsb=vsb)
    assert read == pytest.approx(off_grid_ngspice[point][quantity], rel=0.01)


def test_table_records_its_run(folder):
    table = tables.load("pfet_01v8_lvt", "tt", 27, folder)
    assert (table.device, table.corner, table.temp, table.process) == ("pfet_01v8_lvt", "tt", 27.0, "tt")
    assert table.header_kind == ngspice.HEADER_KIND and table.ngspice_version.startswith("ngspice-")
    assert list(table.grids["l"]) == [1.0, 4.0] and list(table.grids["vds"]) == [0.1, 0.6]
    assert table.data["id_w"].shape == (1, 2, 2, 2, len(table.grids["vgs"]))
    # magnitudes for the pfet
    assert 0.2 < table.lookup("vt", w=2, l=1, vgs=0.6, vds=0.6) < 0.7
    for quantity in tables.QUANTITIES:
        assert table.lookup(quantity, w=2, l=1, vgs=0.9, vds=0.6) > 0, quantity
    native = tables.load("nfet_03v3_nvt", "tt", 27, folder)
    assert native.modelled.sum() == 9 and native.grids["vgs"][0] == pytest.approx(-0.6)


def test_lookup_refuses_points_outside_the_sweep(folder):
    table = tables.load("nfet_01v8_lvt", "tt", 27, folder)
    point = dict(w=2, l=4, vgs=0.5, vds=0.6, vsb=0.0)
    for change in (dict(vgs=1.85), dict(vgs=-0.1), dict(vds=0.05), dict(vds=0.7), dict(vsb=0.35),
                   dict(vsb=-0.01), dict(l=5.0), dict(w=1.0), dict(l=0.3)):
        with pytest.raises(TableError):
            table.lookup("id_w", **{**point, **change})
    with pytest.raises(TableError, match="unknown quantity"):
        table.lookup("gds", **point)
    native = tables.load("nfet_03v3_nvt", "tt", 27, folder)
    assert native.lookup("id_w", w=1, l=0.6, vgs=-0.6, vds=0.01) > 0
    for change in (dict(vgs=-0.65), dict(vds=1.45), dict(w=10, l=0.8), dict(w=0.5, l=0.5)):
        with pytest.raises(TableError):
            native.lookup("id_w", **{**dict(w=1, l=0.6, vgs=0.2, vds=0.6), **change})


def test_vgs_for_inverts_lookup(folder):
    for device, w, l, vds, vsb in (("nfet_01v8_lvt", 2, 2.5, 0.6, 0.1), ("pfet_01v8_lvt", 2, 1, 0.1, 0.2),
                                   ("nfet_03v3_nvt", 4, 0.5, 0.3, 0.0)):
        table = tables.load(device, "tt", 27, folder)
        for quantity, value in (("id_w", 1e-8), ("id_w", 3.3e-7), ("gm_id", 22.0), ("gm_id", 8.0)):
            vgs = table.vgs_for(quantity, value, w=w, l=l, vds=vds, vsb=vsb)
            assert table.lookup(quantity, w=w, l=l, vgs=vgs, vds=vds, vsb=vsb) == pytest.approx(value, rel=1e-6)
        with pytest.raises(TableError, match="outside"):
            table.vgs_for("gm_id", 60.0, w=w, l=l, vds=vds, vsb=vsb)
        with pytest.raises(TableError, match="outside"):
            table.vgs_for("id_w", 1.0, w=w, l=l, vds=vds, vsb=vsb)
        with pytest.raises(TableError, match="inverts"):
            table.vgs_for("vt", 0.4, w=w, l=l, vds=vds, vsb=vsb)


def test_sizes_outside_the_models():
    with pytest.raises(TableError, match="under its 0.35 um minimum"):
        tables.check_size("nfet_01v8_lvt", 1.0, 0.3)
    with pytest.raises(TableError, match="nine sizes"):
        tables.check_size("nfet_03v3_nvt", 10.0, 0.8)
    with pytest.raises(TableError, match="outside the swept"):
        tables.check_size("nfet_01v8_lvt", 1.0, 25.0)
    with pytest.raises(TableError, match="narrow W bins"):
        tables.check_size("pfet_01v8_lvt", 0.55, 1.0)
    tables.check_size("nfet_01v8_lvt", 0.84, 0.35)
    tables.check_size("nfet_01v8_lvt", 1.3, 7.0)
    tables.check_size("pfet_01v8_lvt", 0.42, 20.0)
    tables.check_size("nfet_03v3_nvt", 10.0, 0.5)


def test_path_for_tags_the_temperature(tmp_path):
    assert tables.path_for("pfet_01v8_lvt", "ss_rhigh", -40, tmp_path).name == "pfet_01v8_lvt_ss_rhigh_m40.npz"
    assert tables.path_for("nfet_01v8_lvt", "tt", 27.0).as_posix() == "build/tables/nfet_01v8_lvt_tt_27.npz"
    with pytest.raises(TableError, match="unknown device"):
        tables.path_for("nfet_01v8", "tt", 27)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(TableError, match="sentrim tables --devices nfet_01v8_lvt --corners ss --temps -40"):
        tables.load("nfet_01v8_lvt", "ss", -40, tmp_path)
    path = tables.path_for("nfet_01v8_lvt", "ss", -40, tmp_path)
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match=f"{path.name}.*sentrim tables --devices nfet_01v8_lvt"):
        tables.load("nfet_01v8_lvt", "ss", -40, tmp_path)
    np.savez(path, format=np.array(tables.FORMAT), device=np.array("nfet_01v8_lvt"))
    with pytest.raises(TableError, match="no corner, temp"):
        tables.load("nfet_01v8_lvt", "ss", -40, tmp_path)


BAD_BUILDS = {
    "unknown device": (dict(devices=["no_such_fet"]), "unknown device"),
    "kit": (dict(kit="nokit"), "kit 'nokit'"),
    "corner": (dict(corners=["tt", "xx"]), "no corner 'xx'"),
    "temperature": (dict(temps=[27, float("nan")]), "not a temperature"),
}


@pytest.mark.parametrize("case", list(BAD_BUILDS))
def test_bad_build_input_raises_before_running(case, tmp_path, monkeypatch):
    arguments, message = BAD_BUILDS[case]
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: pytest.fail("ran ngspice"))
    out = tmp_path / "tables"
    with pytest.raises(TableError, match=message):
        tables.build(**{"folder": out, "config": CONFIG, **arguments})
    assert not out.exists()


def test_no_pdk_root_raises_before_running(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "tables"
    with pytest.raises(TableError, match="PDK_ROOT"):
        tables.build(folder=out, config=CONFIG)
    assert not out.exists()


BAD_COMMANDS = {
    "unknown device": (["--devices", "nfet_01v8_lvt,no_such_fet"], "unknown device"),
    "kit": (["--kit", "nokit"], "nokit"),
    "corner": (["--corners", "tt,xx"], "no corner"),
    "temperature": (["--temps", "-40,hot"], "not a temperature"),
    "jobs": (["--jobs", "0"], "positive count"),
    "no PDK_ROOT": ([], "PDK_ROOT"),
}


@pytest.mark.parametrize("case", list(BAD_COMMANDS))
def test_bad_command_input_exits_2_with_nothing_written(case, tmp_path, monkeypatch, capsys):
    arguments, message = BAD_COMMANDS[case]
    monkeypatch.chdir(ROOT)
    if case == "no PDK_ROOT":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: pytest.fail("ran ngspice"))
    out = tmp_path / "tables"
    assert cli.main(["tables", "--out", str(out), *arguments]) == 2
    error = capsys.readouterr().err.strip()
    assert message in error and len(error.splitlines()) == 1
    assert not out.exists()


def test_command_plans_every_table_and_reads_negative_temps(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    planned = []
    monkeypatch.setattr(tables, "_run", lambda plans, workers, progress: planned.extend(plans) or [])
    assert cli.main(["tables", "--out", str(tmp_path)]) == 0
    assert len(planned) == 81 and len({plan.path for plan in planned}) == 81
    planned.clear()
    assert cli.main(["tables", "--temps", "-40,27,85", "--devices", "pfet_01v8_lvt", "--corners", "ss_rhigh",
                     "--out", str(tmp_path)]) == 0
    assert [plan.temp for plan in planned] == [-40.0, 27.0, 85.0]
    assert planned[0].path.name == "pfet_01v8_lvt_ss_rhigh_m40.npz"
    assert "res_high__cap_high.spice" in planned[0].header


def test_ensure_builds_only_the_missing_tables(folder, monkeypatch):
    planned = []
    monkeypatch.setattr(tables, "_run", lambda plans, workers, progress: planned.extend(plans) or [])
    tables.ensure(["nfet_03v3_nvt", "nfet_01v8_lvt"], ["tt", "ss"], [27], folder=folder, config=CONFIG)
    # the small lvt table is on other grids than the device's own
    assert sorted(plan.path.name for plan in planned) == [
        "nfet_01v8_lvt_ss_27.npz", "nfet_01v8_lvt_tt_27.npz", "nfet_03v3_nvt_ss_27.npz"]


def test_ensure_each_builds_the_missing_triples_in_one_pool(folder, monkeypatch):
    calls = []
    monkeypatch.setattr(tables, "_run", lambda plans, workers, progress: calls.append(plans) or [])
    wanted = [(NATIVE, "tt", 27.0), (NFET, "sf", -40.0), (PFET, "tt", 27), (NFET, "sf", -40),
              (NATIVE, "ss_rhigh", -40.0)]
    tables.ensure_each(wanted, folder=folder, config=CONFIG)
    # one call in the listed order, each table once
    assert [[plan.path.name for plan in plans] for plans in calls] == [[
        "nfet_01v8_lvt_sf_m40.npz", "pfet_01v8_lvt_tt_27.npz", "nfet_03v3_nvt_ss_rhigh_m40.npz"]]
    calls.clear()
    tables.ensure_each([(NATIVE, "tt", 27)], folder=folder, config=CONFIG)
    assert calls == [[]]


@pytest.mark.parametrize("wanted, message", [
    ([(NFET, "tt", 27), ("no_such_fet", "tt", 27)], "unknown device"),
    ([(NFET, "tt", 27), (NFET, "xx", 27)], "no corner 'xx'"),
    ([(NFET, "tt", float("nan"))], "not a temperature"),
], ids=["device", "corner", "temperature"])
def test_ensure_each_refuses_bad_triples_before_running(wanted, message, tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "_run", lambda *args: pytest.fail("ran the tables"))
    out = tmp_path / "tables"
    with pytest.raises(TableError, match=message):
        tables.ensure_each(wanted, folder=out, config=CONFIG)
    assert not out.exists()


def test_a_failed_run_raises_run_error(tmp_path, monkeypatch, capsys):
    check_environment()
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / tables.TEMPLATE).write_text(
        "* a deck that ngspice refuses\nX1 d g 0 b no_such_cell\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(tables, "TEMPLATES", templates)
    out = tmp_path / "tables"
    with pytest.raises(RunError, match="nfet_03v3_nvt_tt_27"):
        tables.build(["nfet_03v3_nvt"], ["tt"], [27], folder=out, progress=False, config=CONFIG)
    assert not list(out.glob("*.npz"))
    monkeypatch.chdir(ROOT)
    assert cli.main(["tables", "--devices", "nfet_03v3_nvt", "--corners", "tt", "--temps", "27",
                     "--out", str(out)]) == 1
    assert "unknown subckt" in capsys.readouterr().err.lower()
