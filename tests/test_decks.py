"""Tests of sentrim.decks: decks composed for a corner, temperature and sample, and their jobs."""

import os
from pathlib import Path

import pytest

from sentrim import decks, ngspice, spec
from sentrim.decks import DeckError

ROOT = Path(__file__).resolve().parents[1]
TABLE = spec.load("signoff/bias_core.toml", ROOT)


def check_environment():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the headers name the kit's ngspice library", pytrace=False)


# ---- deck composition ----

def compose(name, corner, temp, text=None):
    deck_path = ROOT / "benches" / name
    schematic = ROOT / "netlist" / "bias_core.spice"
    return decks.compose_deck(deck_path.read_text() if text is None else text, deck_path,
                                ngspice.header(corner, temp), Path("/nowhere/bias_core.spice"),
                                schematic, corner)


def test_a_composed_deck_holds_the_header_and_the_chosen_netlist():
    check_environment()
    corner = TABLE.corner("ss_rhigh")
    text = compose("supply.sp", corner, 85)
    assert "combined" not in text and ".lib" not in text
    assert text.count(ngspice.header(corner, 85)) == 1
    assert '.include "/nowhere/bias_core.spice"' in text and "../netlist" not in text
    assert [line for line in text.splitlines() if line.startswith(".temp")] == [".temp 85"]
    assert ".param vdd=1.2" in text.splitlines()
    assert text.splitlines()[0] == (ROOT / "benches" / "supply.sp").read_text().splitlines()[0]


def test_a_composed_deck_takes_the_corners_vdd():
    check_environment()
    low = spec.Corner("low", "tt", 1.1, 27)
    assert ".param vdd=1.1" in compose("line.sp", low, 27).splitlines()
    text = "* t\n.lib x tt\n.include ../netlist/bias_core.spice\nV1 vdd 0 {vdd}\n.end\n"
    lines = compose("line.sp", low, 27, text).splitlines()
    assert lines.count(".param vdd=1.1") == 1


@pytest.mark.parametrize("text, words", [
    ("* t\n.lib x tt\n.include ../netlist/bias_core.spice\n.temp 50\n.end\n", "own .temp"),
    ("* t\n.lib x tt\nV1 a 0 1\n.end\n", "0 lines include"),
    ("* t\n.include ../netlist/bias_core.spice\n.include ../netlist/bias_core.spice\n.end\n", "2 lines include"),
])
def test_a_deck_that_cannot_be_composed(text, words):
    check_environment()
    with pytest.raises(DeckError, match=words):
        compose("supply.sp", TABLE.corner("tt"), 27, text)


def test_a_decks_own_include_is_made_absolute():
    check_environment()
    text = "* t\n.lib x tt\n.include ../netlist/bias_core.spice\n.include headroom.sp\n.end\n"
    assert f'.include "{ROOT / "benches" / "headroom.sp"}"' in compose("supply.sp", TABLE.corner("tt"), 27, text)


@pytest.mark.parametrize("line", [".include $ROOT/benches/headroom.sp", ".include ${ROOT}/benches/headroom.sp"])
def test_root_in_an_include_is_the_projects_root(line):
    check_environment()
    text = f"* t\n.lib x tt\n.include ../netlist/bias_core.spice\n{line}\n.end\n"
    assert f'.include "{ROOT / "benches" / "headroom.sp"}"' in compose("supply.sp", TABLE.corner("tt"), 27, text)


def test_a_missing_include_fails():
    check_environment()
    text = "* t\n.lib x tt\n.include ../netlist/bias_core.spice\n.include $ROOT/benches/nokit.inc\n.end\n"
    with pytest.raises(DeckError, match="nokit.inc does not exist"):
        compose("supply.sp", TABLE.corner("tt"), 27, text)


def test_a_bench_deck_on_a_sample_carries_its_seed():
    check_environment()
    text = decks.bench_deck(ROOT, TABLE, TABLE.bench("match"), TABLE.corner("tt"), 27.0,
                            Path("/nowhere/bias_core.spice"), seed=12)
    assert ".option seed=12" in text.splitlines() and '.include "/nowhere/bias_core.spice"' in text


def test_a_bench_deck_that_does_not_exist_fails(tmp_path):
    check_environment()
    bench = spec.Bench(name="x", deck="benches/nokit.sp")
    with pytest.raises(DeckError, match="nokit.sp does not exist"):
        decks.bench_deck(ROOT, TABLE, bench, TABLE.corner("tt"), 27.0, Path("/nowhere/bias_core.spice"))


def test_a_command_bench_on_a_sample_is_refused(tmp_path):
    check_environment()
    with pytest.raises(DeckError, match="one a corner"):
        decks.bench_job(ROOT, TABLE, TABLE.bench("gmr"), TABLE.corner("tt"), None, tmp_path / "n.spice",
                        tmp_path / "job", "gmr.tt", seed=3)


def test_a_bench_job_runs_in_its_own_folder(tmp_path):
    check_environment()
    job = decks.bench_job(ROOT, TABLE, TABLE.bench("line"), TABLE.corner("tt"), 85.0, tmp_path / "n.spice",
                          tmp_path / "line.tt.85", "line.tt.85")
    assert job.name == "line.tt.85" and job.folder == tmp_path / "line.tt.85"


# ---- names ----

@pytest.mark.parametrize("text, words", [("tt,,ff", "an empty name"), ("tt,tt", "a name given twice")])
def test_a_bad_list_of_names_fails(text, words):
    with pytest.raises(DeckError, match=words):
        decks.parse_names(text, "corners")


@pytest.mark.parametrize("text, words", [("-40,hot", "'hot' is not a temperature"),
                                         ("-300", "not a temperature"), ("27,27", "given twice")])
def test_a_bad_list_of_temperatures_fails(text, words):
    with pytest.raises(DeckError, match=words):
        decks.parse_temps(text)


@pytest.mark.parametrize("temp, text, tag", [(-40.0, "-40", "m40"), (27.0, "27", "27"), (12.5, "12.5", "12.5"),
                                             (None, "own", "own")])
def test_temperature_names(temp, text, tag):
    assert (decks.temp_text(temp), decks.temp_tag(temp)) == (text, tag)


def test_a_missing_extraction_fails(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "bias_core.spice").write_text(".subckt bias_core\n.ends\n")
    with pytest.raises(DeckError, match="signoff extract"):
        decks.choose_netlist(tmp_path, "extracted")
    with pytest.raises(DeckError, match="schematic netlist"):
        decks.choose_netlist(tmp_path / "nowhere", "schematic")
