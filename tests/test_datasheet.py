"""The datasheet from a signoff run's values: the worst of each row, its status, and bad inputs."""

import json
from pathlib import Path

import pytest

from sentrim import datasheet, spec
from sentrim.datasheet import DatasheetError, Value

ROOT = Path(__file__).resolve().parents[1]

HEADER = "row,where,value,unit,netlist"


def row(name):
    return next(r for r in spec.load(ROOT / "signoff" / "bias_core.toml", ROOT).rows if r.name == name)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_least_margin_in_either_order(order):
    values = [Value("tt", 3.09, "uA"), Value("ff", 4.2, "uA")][::order]
    line = datasheet.judge(row("supply_current"), values)
    assert line.worst.value == 4.2 and line.worst.where == "ff" and line.status == "met"


@pytest.mark.parametrize("value, status", [(1.0299, "met"), (1.0301, "missed"), (0.9699, "missed")])
def test_a_value_just_past_a_limit_is_missed(value, status):
    line = datasheet.judge(row("trimmed_output"), [Value("fs", 1.0, "uA"), Value("ss", value, "uA")])
    assert line.status == status


def test_a_row_with_no_value_is_not_measured():
    assert datasheet.judge(row("psrr"), []).status == "not measured"


def write_inputs(tmp_path, lines, verdict="SIGNOFF PASS"):
    values = tmp_path / "values.csv"
    values.write_text("\n".join([HEADER, *lines]) + "\n")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": verdict}))
    return values, report


def test_the_sheet_names_its_run_and_every_row(tmp_path):
    values, report = write_inputs(tmp_path, ["supply_current,tt,3.09,uA,layout",
                                             'matching_out3,"tt, 3sigma of 40 samples",-2.1,%,layout',
                                             'matching_out3,"tt, 3sigma of 40 samples",1.8,%,layout'])
    text = datasheet.write(ROOT, "NOKIT1", values, report)
    assert "run NOKIT1" in text and "Do not edit" in text and "SIGNOFF PASS" in text
    assert "| supply_current | supply.idd_ua | <= 5 uA | 3.09 uA | tt | 1 | met |" in text
    assert "| matching_out3 | match.dev3_pct | mean +- 3 sigma within -4.5 to 4.5 % | -2.1 % |" in text
    assert "| trimmed_output |" in text and "not measured" in text
    assert "| IOUT7 | out |" in text and "| TRIM4 | in |" in text


def test_a_missing_values_file_fails(tmp_path):
    _, report = write_inputs(tmp_path, [])
    with pytest.raises(DatasheetError, match="no such values"):
        datasheet.write(ROOT, "X", tmp_path / "none.csv", report)


@pytest.mark.parametrize("lines", [
    ["supply_current,tt,3.09x,uA,layout"],
    ["supply_current,tt,nan,uA,layout"],
    ["supply_current,tt,3.09,uA"],
    [],
], ids=["garbled", "nan", "short", "empty"])
def test_a_garbled_values_file_fails(tmp_path, lines):
    values, report = write_inputs(tmp_path, lines)
    with pytest.raises(DatasheetError):
        datasheet.write(ROOT, "X", values, report)


def test_a_report_without_a_verdict_fails(tmp_path):
    values, report = write_inputs(tmp_path, ["supply_current,tt,3.09,uA,layout"])
    report.write_text("{}")
    with pytest.raises(DatasheetError, match="no verdict"):
        datasheet.write(ROOT, "X", values, report)


def test_an_empty_run_name_exits_2(capsys):
    assert datasheet.main(["--run", " "]) == 2
    assert "--run is empty" in capsys.readouterr().err


def test_the_sheet_names_the_load_and_the_psrr_code(tmp_path):
    values, report = write_inputs(tmp_path, ["psrr,ff_rhigh,8.29,dB,layout"])
    text = datasheet.write(ROOT, "NOKIT2", values, report)
    load = "diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD"
    assert f"| IOUT0 | out | current sink output, 1 uA into a {load}." in text
    assert text.count("a standard-Vt PMOS diode leaves the sink too little voltage") == 9
    assert "| psrr | psrr.psrr_1mhz_db | >= 22 dB | 8.29 dB | ff_rhigh, at trim code 16 | 1 | missed |" in text
