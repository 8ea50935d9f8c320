"""Tests of sentrim.session on a divider deck small enough to load in milliseconds."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from sentrim import ngspice, session
from sentrim.session import FalseRoot, Point, Session, SessionError

VDD = 1.2
NR = (("nr", "v(xdut.nr)"), ("nd", "v(xdut.nd)"))
FALSE_ROOT_MISS = ("session.py guard_lines keeps the guard's `echo \"error: ...\"` line before the swapped "
                   "`quit 1`, so command() reads it as an ngspice error and closes the session: a false "
                   "root raises a plain SessionError, never FalseRoot")


def divider(index, rtop=1000.0, include=None, nr_source=False):
    """nr a divider of two resistors, or a source at nrv; nd a resistor into a diode."""
    lines = ["* divider and diode for the session tests"]
    lines.append(f'.include "{include}"' if include else ".param rbot=1000")
    lines += [f".param rtop={rtop!r} nrv=0.6",
              ".model small d is=1e-14 n=1.2",
              f"VDD vdd 0 {VDD}",
              *(f"ET{bit} TRIM{bit} 0 vdd 0 1" for bit in range(5)),
              "XDUT vdd 0 divider",
              ".subckt divider top bot",
              "R1 top nr {rtop}",
              "VNR nr bot {nrv}" if nr_source else "R2 nr bot {rbot}",
              "R3 top nd {rtop}",
              "D1 nd bot small",
              ".ends",
              session.corner_line(index),
              ".end", ""]
    return "\n".join(lines)


@pytest.fixture
def opened():
    started = []

    def open_session(corner, index, folder, text):
        one = Session(corner, index, folder, text, timeout_s=20.0)
        started.append(one)
        return one

    yield open_session
    for one in started:
        one.close()


# ---- processes and model loads ----

def test_two_sessions_at_once_read_their_own_corner_and_figures(opened, tmp_path):
    specs = [("tt", 0, tmp_path / "tt", divider(0, rtop=1000.0)),
             ("ff", 1, tmp_path / "ff", divider(1, rtop=3000.0))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        sessions = list(pool.map(lambda args: opened(*args), specs))
        readings = list(pool.map(lambda one: one.point(Point(27.0, VDD, 0, NR)), sessions))
    assert session.model_loads(tmp_path) == 2
    for (corner, index, _, _), reading, rtop in zip(specs, readings, (1000.0, 3000.0)):
        assert reading.corner == corner
        assert reading.values["point_corner"] == index
        assert reading.values["nr"] == pytest.approx(VDD * 1000 / (1000 + rtop), rel=1e-9)


def test_candidates_reload_no_models(opened, tmp_path):
    one = opened("tt", 0, tmp_path / "tt", divider(0))
    for rtop in (2000.0, 3000.0, 1000.0):
        one.alter({"rtop": rtop})
        one.point(Point(27.0, VDD, 31, NR))
    assert session.model_loads(tmp_path) == 1


def test_a_reset_reads_no_include_again(opened, tmp_path):
    models = tmp_path / "models.inc"
    models.write_text(".param rbot=1000\n")
    one = opened("tt", 0, tmp_path / "tt", divider(0, include=models))
    before = one.point(Point(27.0, VDD, 0, NR)).values["nr"]
    models.write_text(".param rbot=5000\n")
    one.alter({"rtop": 1000.0})
    assert one.point(Point(27.0, VDD, 0, NR)).values["nr"] == before


def test_a_corner_mark_other_than_the_index_fails_naming_the_corner(opened, tmp_path):
    one = opened("ff", 1, tmp_path / "ff", divider(3))
    with pytest.raises(SessionError, match=r"corner ff\b.*corner mark 3, not 1"):
        one.point(Point(27.0, VDD, 0))


# ---- candidates and points ----

def test_candidate_a_then_b_then_a_reads_a_again(opened, tmp_path):
    one = opened("tt", 0, tmp_path / "tt", divider(0))
    points = [Point(-40.0, 1.1, 0, NR), Point(85.0, 1.4, 31, NR)]

    def read(rtop):
        one.alter({"rtop": rtop})
        return [one.point(point).values for point in points]

    first, other, again = read(1500.0), read(4000.0), read(1500.0)
    for a, b, c in zip(first, other, again):
        assert b["nd"] != pytest.approx(a["nd"], rel=1e-3)
        for name in ("nr", "nd"):
            assert c[name] == pytest.approx(a[name], rel=1e-9)


def test_a_point_sets_temperature_supply_and_the_code_bits(opened, tmp_path):
    one = opened("tt", 0, tmp_path / "tt", divider(0))
    reads = tuple((f"bit{bit}", f"v(trim{bit})") for bit in range(5))
    cold = one.point(Point(-40.0, 1.1, 0b10011, reads + NR)).values
    hot = one.point(Point(85.0, 1.1, 0b10011, NR)).values
    assert [cold[f"bit{bit}"] for bit in range(5)] == pytest.approx([1.1, 1.1, 0, 0, 1.1], abs=1e-12)
    assert cold["point_vdd"] == pytest.approx(1.1, abs=1e-12)
    assert hot["nd"] < cold["nd"]


def test_a_code_outside_five_bits_fails(opened, tmp_path):
    one = opened("tt", 0, tmp_path / "tt", divider(0))
    with pytest.raises(SessionError, match="corner tt: code 32"):
        one.point(Point(27.0, VDD, 32))


# ---- sessions that fail ----

def test_a_session_whose_ngspice_quits_fails_naming_the_corner(opened, tmp_path):
    one = opened("ss", 2, tmp_path / "ss", divider(2))
    with pytest.raises(SessionError, match=r"corner ss: ngspice died"):
        one.command(["quit"])
    with pytest.raises(SessionError, match=r"corner ss: ngspice has exited"):
        one.point(Point(27.0, VDD, 0))


def test_a_killed_session_fails_naming_the_corner(opened, tmp_path):
    one = opened("sf", 3, tmp_path / "sf", divider(3))
    one.process.kill()
    one.process.wait()
    with pytest.raises(SessionError, match=r"corner sf: ngspice has exited"):
        one.point(Point(27.0, VDD, 0, NR))


@pytest.mark.parametrize("expression, why", [
    ("v(nosuch)", "ngspice printed errors"),
    ("vector(3)", "printed no value for x"),
    ("sqrt(-1)", "x = '.*' does not parse"),
], ids=["unknown net", "no scalar", "complex"])
def test_a_read_without_a_value_fails_naming_the_corner(opened, tmp_path, expression, why):
    one = opened("fs", 4, tmp_path / "fs", divider(4))
    with pytest.raises(SessionError, match=rf"corner fs: .*{why}"):
        one.point(Point(27.0, VDD, 0, (("x", expression),)))
    assert one.process.poll() is not None


def test_a_false_root_raises_false_root_and_the_session_lives_on(opened, tmp_path):
    one = opened("ss_rlow", 5, tmp_path / "ss_rlow", divider(5, nr_source=True))
    one.alter({"nrv": 50.0})
    with pytest.raises(FalseRoot, match=r"ss_rlow, 27 C, 1.2 V, code 7"):
        one.point(Point(27.0, VDD, 7, NR))
    one.alter({"nrv": 0.6})
    assert one.point(Point(27.0, VDD, 7, NR)).values["nr"] == pytest.approx(0.6, rel=1e-9)


def test_no_line_the_guard_prints_reads_as_an_error():
    printed = [re.sub(r'^echo "(.*)"$', r"\1", line) for line in session.guard_lines()
               if line.startswith("echo")]
    assert session.FALSE_ROOT in printed
    assert not [line for line in printed if ngspice.ERROR_RE.search(line)]
