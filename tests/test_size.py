"""Tests of sentrim size: the design spec, the equations' pure parts, the netlist writer and the proof."""

import math
import os
import pkgutil
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import sentrim.size
from sentrim import cli, models, netlist, ngspice, spec as config, tables
from sentrim.layout import netlist as layout_netlist
from sentrim.layout.netlist import NetlistError
from sentrim.netlist import Design, DesignError, Device
from sentrim.size import core, dac, design_spec, header, kit, proof, sizing

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "bias_1u.toml"
NETLIST = ROOT / "netlist" / "bias_core.spice"
LIBRARY = Path("sky130A") / "libs.tech" / "ngspice" / "sky130.lib.spice"
TIMEOUT_S = 300


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def check_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the runs load the kit's ngspice library", pytrace=False)
    if not (Path(pdk_root) / LIBRARY).is_file():
        pytest.fail(f"PDK_ROOT={pdk_root}: no {LIBRARY}", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)


def edited(tmp_path, pattern, replacement, count=1):
    text, made = re.subn(pattern, replacement, SPEC.read_text(), count=count, flags=re.MULTILINE)
    assert made == count, pattern
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


# ---- the design spec ----

def test_the_committed_spec_reads():
    spec = design_spec.load_spec(SPEC)
    assert spec["core"]["k"] == 16 and spec["target"]["output_ua"] == 1.0


BAD_SPECS = [
    ("missing", None, None, "no such design spec"),
    ("garbled", r"^\[core\]$", "[core", "not TOML"),
    ("unknown key", r"^k = 16 ", "kay = 8\nk = 16 ", "unknown key kay"),
    ("unknown section", r"\Z", "\n[extra]\nx = 1\n", "unknown key extra"),
    ("missing key", r"^k = 16 .*$", "", "missing key k"),
    ("lvt under 0.35 um", r"^l = 1.0 ", "l = 0.3 ", "under its 0.35 um minimum"),
    ("native outside its bins", r"^native = \[0.42, 0.8\]$", "native = [10.0, 0.8]", "nine sizes"),
    ("unknown device", r'^nmos = "nfet_01v8_lvt"$', 'nmos = "nfet_nokit"', "no device the equations know"),
    ("unknown kit", r'^kit = "sky130A"$', 'kit = "nokit"', "kit 'nokit' is not on this machine"),
    ("table outside its sweep", r"^bias_l = 12.0 ", "bias_l = 30.0 ", "outside the swept"),
    ("a width the layout cannot draw", r"^resistor_w = 1.41 ", "resistor_w = 1.0 ", "not a width the layout"),
    ("negative current", r"^branch_ua = 0.5 ", "branch_ua = -0.5 ", "not valid here"),
    ("unknown corner", r'^corner = "ss_rhigh"$', 'corner = "nokit_corner"', "is not a corner"),
]


@pytest.mark.parametrize("name, pattern, replacement, words", BAD_SPECS, ids=[case[0] for case in BAD_SPECS])
def test_bad_spec_exits_2_and_writes_nothing(tmp_path, capsys, name, pattern, replacement, words):
    path = tmp_path / "absent.toml" if pattern is None else edited(tmp_path, pattern, replacement)
    out, report, folder = tmp_path / "out.spice", tmp_path / "out.md", tmp_path / "tables"
    status = cli.main(["size", str(path), "--netlist", str(out), "--report", str(report),
                       "--tables", str(folder)])
    assert status == 2
    assert words in capsys.readouterr().err
    assert not out.exists() and not report.exists() and not folder.exists()


def test_no_pdk_root_exits_2_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out, folder = tmp_path / "out.spice", tmp_path / "tables"
    assert cli.main(["size", str(SPEC), "--netlist", str(out), "--tables", str(folder)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not out.exists() and not folder.exists()


# ---- the resistor and the grid ----

def test_resistor_length_inverts_resistor_ohm():
    for w in (0.35, 1.41):
        length = kit.resistor_length(150e3, w, 0.0)
        assert kit.resistor_ohm(w, length, 0.0, 27.0) == pytest.approx(150e3, rel=1e-9)


def test_resistor_model_by_hand_at_ss_rhigh():
    # w 1.41, l 103.785 at res_high (var_mult 0.15), 27 C:
    #   leff = 103.7258, we = 1.354, 2000 leff / we = 153214.1 ohm
    #   one head 188.2 / (1.354 + 1.41) = 68.09 ohm, two 136.2 ohm
    #   R = 1.15 (153214.1 + 136.2) = 176352.8 ohm
    assert kit.resistor_ohm(1.41, 103.785, 0.15, 27.0) == pytest.approx(176352.8, rel=1e-5)


def test_resistor_temperature_terms_by_hand():
    # body 1 - 1.47e-3 (-67) + 2.7e-6 (67^2) = 1.110610 of its 27 C value at -40 C
    cold = kit.resistor_ohm(1.41, 103.785, 0.0, -40.0) / kit.resistor_ohm(1.41, 103.785, 0.0, 27.0)
    assert cold == pytest.approx(1.1106, abs=2e-4)
    hot = kit.resistor_ohm(1.41, 103.785, 0.0, 85.0) / kit.resistor_ohm(1.41, 103.785, 0.0, 27.0)
    assert hot < 1 < cold


@pytest.mark.parametrize("value, up, expected", [(1.0, True, 1.0), (1.0001, True, 1.05), (1.049, False, 1.0),
                                                 (1.0000000001, True, 1.0), (0.01, True, 0.05)])
def test_snap(value, up, expected):
    assert netlist.snap(value, 0.05, up) == expected


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf])
def test_snap_refuses_no_length(bad):
    with pytest.raises(DesignError):
        netlist.snap(bad)


def test_sizes_print_in_one_format():
    assert netlist.size_text(103.785) == "103.785" and netlist.size_text(8.0) == "8" \
        and netlist.size_text(0.42) == "0.42"
    with pytest.raises(DesignError, match="off the kit grid"):
        netlist.size_text(0.4213)


# ---- the netlist writer ----

def committed_design():
    """The committed netlist read back into a design record."""
    sizes = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            sizes[words[0]] = (words[-3].replace("sky130_fd_pr__", ""),
                               float(words[-2].split("=")[1]), float(words[-1].split("=")[1]))

    def device(name, count=1):
        model, w, l = sizes[name]
        return Device(model, w, l, count)

    def resistor():
        segments = sorted(name for name in sizes if re.fullmatch(r"XR1(_\d+)?", name))
        return device(segments[0], len(segments))

    k = sum(1 for name in sizes if name.startswith("XM2_"))
    return Design(m1=device("XM1"), m2=device("XM2_0", k), m1c=device("XM1C"), m2c=device("XM2C_0"),
                  r1=resistor(), m3=device("XM3"), mpc=device("XM3C"), mbn1=device("XMBN1"),
                  mbp1=device("XMBP1"), mbp2=device("XMBP2"), mbn2=device("XMBN2_0", 2),
                  native=device("XMST1"), pullup=device("XMPU"), sense=device("XMSN"), pulldown=device("XMSTP"),
                  hold_charge=device("XMHC"), hold_cap=device("XMCH"), hold_pullup=device("XMPH"),
                  base=device("XMO_0", sum(1 for name in sizes if re.fullmatch(r"XMO_\d+", name))),
                  unit=device("XMU0_0A"), switch=device("XMSW0_0"), inverter_n=device("XMIN0"),
                  inverter_p=device("XMIP0"),
                  md=device("XMD_0", 4), mdc=device("XMDC_0", 2), ms=device("XMS0_0", 4),
                  msc=device("XMSC0_0", 2))


def refinement_lines():
    """The committed header's two lines on the refinement, as the command wrote them."""
    lines = [line[2:] for line in NETLIST.read_text().splitlines() if line.startswith("* ")]
    first = next(index for index, line in enumerate(lines) if line.startswith("Refined against ngspice"))
    return lines[first:first + 2]


def test_the_writer_gives_back_the_committed_netlist():
    assert header.netlist_text(committed_design(), Path("specs/bias_1u.toml"), refinement_lines()) \
        == NETLIST.read_text()


def test_a_resistor_in_segments_is_written_in_series():
    from dataclasses import replace
    design = committed_design()
    design = replace(design, r1=Device("res_xhigh_po", design.r1.w, 55.23, 3))
    lines = [line for line in netlist.write(design, []).splitlines() if line.startswith("XR1")]
    assert lines == [f"XR1_0 nr nr1 VSS sky130_fd_pr__res_xhigh_po w={design.r1.w:g} l=55.23",
                     f"XR1_1 nr1 nr2 VSS sky130_fd_pr__res_xhigh_po w={design.r1.w:g} l=55.23",
                     f"XR1_2 nr2 VSS VSS sky130_fd_pr__res_xhigh_po w={design.r1.w:g} l=55.23"]


def test_the_committed_netlist_says_it_is_generated():
    head = NETLIST.read_text().splitlines()[:4]
    assert any("Written by `sentrim size specs/bias_1u.toml`" in line for line in head)


def test_the_netlist_keeps_the_ports_and_the_layouts_names():
    text = NETLIST.read_text()
    assert f".subckt bias_core {netlist.PORTS}" in text
    plan = (ROOT / "layout" / "bias_core_plan.toml").read_text()
    placed = set(re.findall(r'"(X\w+)"', plan))
    instances = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
    assert placed == instances


def test_the_writer_takes_an_output_diode_of_its_own_width():
    design = committed_design()
    design.md = Device(design.md.device, design.md.w + 0.05, design.md.l, design.md.count)
    assert f"w={design.md.w:g} l={design.md.l:g}" in netlist.write(design, [])


@pytest.mark.parametrize("change", [dict(l=0.05), dict(count=1)])
def test_the_writer_refuses_an_output_diode_unlike_a_sink(change):
    design = committed_design()
    design.md = Device(design.md.device, design.md.w, design.md.l + change.get("l", 0),
                       design.md.count + change.get("count", 0))
    with pytest.raises(DesignError, match="output diode"):
        netlist.write(design, [])


# ---- the mismatch model and the proof's own measures ----

def test_least_margin_takes_the_smallest_in_either_order():
    margins = {name: 100.0 for name in core.NCAS_PATH}
    first, last = core.NCAS_PATH[0], core.NCAS_PATH[-1]
    margins[first], margins[last] = 20.0, 30.0
    assert core.least_margin(margins) == 20.0
    margins[first], margins[last] = 30.0, 20.0
    assert core.least_margin(margins) == 20.0


def test_least_margin_refuses_a_missing_device():
    with pytest.raises(KeyError):
        core.least_margin({"XM1": 1.0})


@pytest.mark.parametrize("model, simulated, mark", [(1.149, 1.0, "within limit"), (1.151, 1.0, "MISS"),
                                                    (0.849, 1.0, "MISS"), (1.049, 1.0, "within goal"),
                                                    (-0.4, -0.5, "MISS"), (0.0, 0.0, "within goal")])
def test_verdict_just_past_each_limit(model, simulated, mark):
    assert proof.verdict(proof.error_pct(model, simulated)) == mark


def test_a_zero_simulated_figure_with_a_model_off_it_is_a_miss():
    assert proof.verdict(proof.error_pct(0.1, 0.0)) == "MISS"


def test_mismatch_figures_by_hand():
    # two samples: all outputs 1.0 and all 1.1; the mean sigma is stdev(1.0, 1.1) / 1.05
    rows = [{"iout_ua": [1.0] * 8}, {"iout_ua": [1.1] * 8}]
    figures = proof.mismatch_figures(rows, 8)
    assert figures["mean_pct"] == pytest.approx(100 * 0.0707107 / 1.05, rel=1e-5)
    assert figures["branch_pct"] == 0.0


def test_one_branch_off_reads_its_share():
    # one output 8 % high in every sample: the mean is 1.01, so I_k / mean - 1 = 0.07 / 1.01 for it and -0.01 / 1.01
    # for the others, times sqrt(8/7)
    rows = [{"iout_ua": [1.08] + [1.0] * 7}, {"iout_ua": [1.0] * 7 + [1.08]}]
    deviations = [math.sqrt(8 / 7) * (0.07 / 1.01)] + [math.sqrt(8 / 7) * (-0.01 / 1.01)] * 7
    expected = 100 * math.sqrt(sum(d * d for d in deviations) / 8
                               - (sum(deviations) / 8) ** 2)
    assert proof.mismatch_figures(rows, 8)["branch_pct"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("rows", [[{"iout_ua": [1.0] * 7}, {"iout_ua": [1.0] * 8}], [{"iout_ua": [1.0] * 8}],
                                  [{}, {"iout_ua": [1.0] * 8}]])
def test_mismatch_figures_refuse_short_or_missing_samples(rows):
    with pytest.raises(ngspice.RunError):
        proof.mismatch_figures(rows, 8)


def test_pelgrom_coefficient_by_hand():
    values = [0.5 + (0.001 if k % 2 else -0.001) for k in range(proof.PELGROM_DIODES)]
    sigma = math.sqrt(sum((v - 0.5) ** 2 for v in values) / (len(values) - 1))
    assert proof.pelgrom_coefficient({"vgs_v": values}, 4.0, 9.0) == pytest.approx(1e3 * sigma * 6.0)
    with pytest.raises(ngspice.RunError):
        proof.pelgrom_coefficient({"vgs_v": values[:-1]}, 4.0, 9.0)


def test_the_committed_report_lists_its_misses_on_the_pending_list():
    report = (ROOT / "reports" / "model_vs_sim.md").read_text()
    misses = re.findall(r"^\d+\. (.+)$", report.split("## Misses", 1)[1], flags=re.MULTILINE)
    pending = (ROOT / "signoff" / "pending").read_text()
    for miss in misses:
        assert miss.split(":")[0] in pending, miss


# ---- the weak-inversion core current by hand ----

def test_core_current_against_n_ut_ln_k_over_r(tmp_path):
    """The simulated core current at tt, 27 C against n UT ln K / R."""
    check_environment()
    design = committed_design()
    tt = config.load(ROOT / "signoff" / "bias_core.toml", ROOT).corner("tt")
    deck = proof.op_deck(design, NETLIST, tt, 27.0, 1.2, (2.0, 1.0),
                         {"ng": 0.5, "pg": 0.6, "ncas": 0.7, "pcas": 0.35, "nd": 0.5})
    figures = ngspice.run(deck, tmp_path / "op", TIMEOUT_S, expect_temp_c=27.0)
    core = abs(figures["id_xm1"][0])
    # n from the subthreshold slope of one M1 at 1 nA: n = 1 / (UT gm/ID)
    slope_deck = "\n".join([
        "* subthreshold slope of M1", ngspice.header(tt, 27.0).rstrip("\n"),
        f"I1 vdd d 1n", "VDD vdd 0 1.2",
        f"X1 d d 0 0 sky130_fd_pr__{design.m1.device} w={design.m1.w:g} l={design.m1.l:g}",
        ".control", "op", f"let gm_id = @m.x1.msky130_fd_pr__{design.m1.device}[gm]/1n", "print gm_id",
        ".endc", ".end", ""])
    gm_id = ngspice.run(slope_deck, tmp_path / "slope", TIMEOUT_S)["gm_id"][0]
    ut = sizing.THERMAL_UM_V * (27.0 + 273.15)
    n = 1 / (ut * gm_id)
    resistor = design.r1.count * kit.resistor_ohm(design.r1.w, design.r1.l, 0.0, 27.0)
    hand = n * ut * math.log(design.m2.count) / resistor
    # Worked case (committed netlist): n 1.244, UT 25.87 mV, ln 8 = 2.079 and R 153.35 kohm give
    # 0.436 uA against 0.499 uA simulated; moderate inversion lifts the real current. A factor of 2
    # in either the formula or the run falls far outside 0.75 to 1.25.
    assert 1.1 < n < 1.6
    assert 0.75 < hand / core < 1.25
    assert not 0.75 < 2 * hand / core < 1.25 and not 0.75 < hand / (2 * core) < 1.25


def test_a_row_past_the_limit_goes_on_the_misses_with_both_figures():
    misses = []
    line = proof._row("ng", 0.58, 0.5, "V", 4, misses, "tt, 27 C, 1.2 V")
    assert line.endswith("| MISS |")
    assert misses == ["ng at tt, 27 C, 1.2 V: model 0.5800 V, ngspice 0.5000 V, +16.0 %"]
    misses = []
    assert proof._row("ng", 0.57, 0.5, "V", 4, misses, "tt, 27 C, 1.2 V").endswith("| within limit |")
    assert misses == []


def test_the_budget_bench_counts_every_finger_of_m2():
    # the bench lists M2's fingers by name, so a regenerated netlist with another K must follow
    fingers = set(re.findall(r"^(XM2_\d+) ", NETLIST.read_text(), flags=re.MULTILINE))
    bench = (ROOT / "benches" / "startup_budget.sp").read_text()
    named = {name.upper() for name in re.findall(r"@m\.xdut\.(xm2_\d+)\.", bench)}
    assert fingers and named == fingers


# ---- the trim DAC ----

def test_dac_range_by_hand():
    # low = 1 / (1.273 x 1.072) / 1.03 = 0.71144 and high = 1 / (0.816 x 0.928) x 1.03 = 1.36019 uA;
    # 21 nA leaves 33 x 21 + 31 x 21 = 1.344 uA under high, so the LSB steps to 21.5 nA, base 33
    span = dac.dac_range(design_spec.load_spec(SPEC))
    assert span["codes"] == 31 and span["base_units"] == 33 and span["lsb_ua"] == pytest.approx(0.0215)
    assert span["low_ua"] == pytest.approx(0.71144, abs=1e-5)
    assert span["high_ua"] == pytest.approx(1.36019, abs=1e-5)
    assert span["half_lsb_pct"] == pytest.approx(50 * 0.0215 * 1.273 * 1.072, rel=1e-9)
    assert span["base_units"] * span["lsb_ua"] <= span["low_ua"]
    assert (span["base_units"] + 31) * span["lsb_ua"] >= span["high_ua"]


@pytest.mark.parametrize("budget, fails", [(1.466, True), (1.468, False)])
def test_dac_range_just_past_the_half_lsb_budget(tmp_path, budget, fails):
    text = SPEC.read_text().replace("half_lsb_max_pct = 1.5 ", f"half_lsb_max_pct = {budget} ")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    spec = design_spec.load_spec(path)
    if fails:
        with pytest.raises(kit.ModelError, match="half an LSB reads 1.47 %"):
            dac.dac_range(spec)
    else:
        assert dac.dac_range(spec)["lsb_ua"] == pytest.approx(0.0215)


def test_unit_sigma_target_by_hand():
    # 0.125 LSB over sqrt(31) units
    assert dac.unit_sigma_target(design_spec.load_spec(SPEC)) == pytest.approx(100 * 0.125 / math.sqrt(31))


def test_unit_sigma_and_its_bound_by_hand():
    values = [19.8] * 20 + [20.2] * 20
    found = proof.unit_sigma({"unit_na": values}, 40)
    # sample sigma 0.2 x sqrt(40/39) nA over 20 nA; chi-square 10 % point of 39 degrees is 28.196
    assert found["sigma_pct"] == pytest.approx(1.0127, abs=1e-4)
    assert found["bound_pct"] == pytest.approx(1.0127 * math.sqrt(39 / 28.196), abs=1e-3)
    assert found["bound_pct"] / found["sigma_pct"] == pytest.approx(1.176, abs=1e-3)


@pytest.mark.parametrize("values", [[20.0] * 39, [], [20.0] * 39 + [0.0]])
def test_unit_sigma_refuses_a_short_run_or_a_dead_unit(values):
    with pytest.raises(ngspice.RunError):
        proof.unit_sigma({"unit_na": values}, 40)


# ---- the model map, shared by the writer and the layout's reader ----

@pytest.mark.parametrize("device", sorted(models.MODEL))
def test_the_reader_knows_each_device_the_writer_writes(device):
    model, terminals = models.DEVICES[device]
    nets = " ".join(f"n_{terminal}" for terminal in terminals)
    line = Device(device, 1.0, 2.0).line("XA", nets)
    read = layout_netlist.parse(f".subckt cell n_d\n{line}\n.ends\n").devices["XA"]
    assert read.model == model and model == f"sky130_fd_pr__{device}"
    assert read.nets == {terminal: f"n_{terminal}" for terminal in terminals}
    assert (read.w, read.l) == (1.0, 2.0)


def test_the_tables_sweep_the_models_of_the_map():
    for device, sweep in tables.DEVICES.items():
        assert sweep.model == models.MODEL[device]


def test_the_writer_refuses_a_device_outside_the_map():
    with pytest.raises(DesignError, match="unknown device 'nfet_nokit'"):
        Device("nfet_nokit", 1.0, 1.0)


def test_the_reader_refuses_a_model_outside_the_map_and_names_the_known_ones():
    text = ".subckt cell a\nXA a b c d sky130_fd_pr__nfet_nokit w=1 l=1\n.ends\n"
    with pytest.raises(NetlistError, match=r"XA has no model the layout writer knows \(known: "
                                           r"sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__nfet_03v3_nvt, "
                                           r"sky130_fd_pr__pfet_01v8_lvt, sky130_fd_pr__res_xhigh_po\)"):
        layout_netlist.parse(text)


# ---- the package's import graph ----

SIZE_MODULES = ["sentrim.size"] + [f"sentrim.size.{module.name}"
                                   for module in pkgutil.iter_modules(sentrim.size.__path__)]
# modules a fresh import must not pull in; the proof sits below the sizing as well
ABOVE = {"sentrim.size.proof": ("sentrim.size.command", "sentrim.size.sizing")}


@pytest.mark.parametrize("module", [name for name in SIZE_MODULES if name != "sentrim.size.command"])
def test_no_module_of_the_package_imports_the_command(module):
    above = ABOVE.get(module, ("sentrim.size.command",))
    probe = f"import importlib, sys; importlib.import_module({module!r}); " \
            f"print(','.join(name for name in {above!r} if name in sys.modules))"
    run = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, timeout=120,
                         env={**os.environ, "PYTHONPATH": str(ROOT / "src")}, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == ""


def test_the_package_itself_imports_no_module():
    probe = "import sys, sentrim.size; print(','.join(name for name in sys.modules if name.startswith('sentrim.size.')))"
    run = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, timeout=120,
                         env={**os.environ, "PYTHONPATH": str(ROOT / "src")}, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == ""


def test_the_import_probe_finds_the_package_modules():
    assert "sentrim.size.command" in SIZE_MODULES and "sentrim.size.proof" in SIZE_MODULES
