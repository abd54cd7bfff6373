import os
import subprocess
import sys

import pytest

from sitbias import crossings

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases", "crossings")

PRINTED = """\
dc nslow_pfast_hot: out_low=1.5, ibias_v=1.7012, gain=7.9996, offset_mv=-0.008375
dc tt: out_low=1.5, ibias_v=2.0181, gain=7.9, offset_mv=0.0125
row gain, met on the schematic: 7.99958 V/V (at least 7.92, at most 8.08) at tt
Not a sign-off. Schematic of sitbias_lshift, sitbias_bias, sitbias_ota; runs in build/signoff/crossings.sim.dc/spec
"""

SWEPT = """\
stb tt vset=1.5: pm_deg=85.684, crossover_khz=740.37, gain_margin_db=28.444
stb tt vset=3.0: pm_deg=85.662, crossover_khz=750.33, gain_margin_db=28.289
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.stb/spec
"""

SAMPLED = """\
ota_margin nslow_pfast_hot mismatch: margin_v=0.13241..0.14564(sigma 0.00286), tail_v=1.1503..1.1803(sigma 0.007), mirror_v=0.9..0.95(sigma 0.01)
Not a sign-off. Schematic of sitbias_ota; runs in build/signoff/crossings.sim.ota_margin/spec
"""

ROWS = [
    {"name": "gain", "figure": "dc.gain", "min": 7.92, "max": 8.08},
    {"name": "offset_3sigma", "figure": "dc.offset_mv", "min": -0.001, "max": 0.001, "samples": 30, "statistic": "3sigma"},
    {"name": "ibias_headroom", "figure": "dc.ibias_v", "min": 1.5},
]

DC = crossings.Step("dc", ("nslow_pfast_hot", "tt"))


# PLAN

def test_kit_skews_read_from_parameter_files():
    assert crossings.skew("sf", PDK_ROOT) == {"nfet": "fast", "pfet": "slow"}
    assert crossings.skew("fs", PDK_ROOT) == {"nfet": "slow", "pfet": "fast"}
    assert crossings.skew("ff", PDK_ROOT) == {"nfet": "fast", "pfet": "fast"}


def test_crossings_are_named_by_what_the_devices_do(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = {entry["name"]: entry for entry in crossings.load(crossings.CONFIG)["corner"]}
    for name in crossings.CROSSINGS:
        devices = crossings.skew(corners[name]["process"], PDK_ROOT)
        if devices["nfet"] == devices["pfet"]:
            assert name.startswith(devices["nfet"] + "_")
        else:
            assert name.startswith(f"n{devices['nfet']}_p{devices['pfet']}_")


def test_every_planned_corner_is_declared_with_a_reason(monkeypatch):
    monkeypatch.chdir(ROOT)
    declared = {entry["name"] for entry in crossings.load(crossings.CONFIG)["corner"]}
    for step in crossings.PLAN:
        assert set(step.corners) <= declared
        assert set(step.corners) <= set(crossings.REASONS)
        assert step.bench in crossings.FIGURES


def test_step_command_and_points():
    step = crossings.Step("stb", ("tt", "ss_hot"), sweep=(("vset", ("1.5", "3.0")),))
    assert step.command("crossings/sitbias.toml", 2) == [
        "signoff", "sim", "crossings/sitbias.toml", "stb", "--corner", "tt,ss_hot", "--samples", "0", "-j", "2", "--at", "vset=1.5,3.0"]
    assert step.points() == [("tt", {"vset": 1.5}), ("tt", {"vset": 3.0}), ("ss_hot", {"vset": 1.5}), ("ss_hot", {"vset": 3.0})]


def test_skew_without_a_shift_fails(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name in ("ss", "sf"):
        (folder / f"parameters_fet_{name}.spice").write_text(".param sw_vth0_nokit_nfet = {0.0+corner_factor*0.02}\n")
    with pytest.raises(crossings.CrossingError, match="no vth0 shift"):
        crossings.skew("sf", str(tmp_path))


# PARSING

def test_parse_reads_figures_and_netlists():
    runs, schematic = crossings.parse(DC, PRINTED)
    assert schematic == ["sitbias_lshift", "sitbias_bias", "sitbias_ota"]
    assert [run.corner for run in runs] == ["nslow_pfast_hot", "tt"]
    assert runs[0].figures["ibias_v"] == (1.7012, 1.7012, None)
    assert runs[1].figures["gain"] == (7.9, 7.9, None)


def test_parse_reads_sweeps_and_samples():
    step = crossings.Step("stb", ("tt",), sweep=(("vset", ("1.5", "3.0")),))
    runs, schematic = crossings.parse(step, SWEPT)
    assert schematic == [] and [run.changes for run in runs] == [{"vset": 1.5}, {"vset": 3.0}]

    step = crossings.Step("ota_margin", ("nslow_pfast_hot",), samples=30)
    runs, _ = crossings.parse(step, SAMPLED)
    assert runs[0].mismatch and runs[0].figures["margin_v"] == (0.13241, 0.14564, 0.00286)


def test_parse_fails_on_a_failed_run():
    text = PRINTED.replace("out_low=1.5, ibias_v=2.0181, gain=7.9, offset_mv=0.0125", "ngspice: Error: no such vector vin; see build/run.log")
    with pytest.raises(crossings.CrossingError, match="dc at tt failed"):
        crossings.parse(DC, text)


def test_parse_fails_on_a_missing_figure():
    with pytest.raises(crossings.CrossingError, match="no figure ibias_v"):
        crossings.parse(DC, PRINTED.replace("ibias_v=2.0181", "ibias_v=none"))
    with pytest.raises(crossings.CrossingError, match="no figure offset_mv"):
        crossings.parse(DC, PRINTED.replace(", offset_mv=0.0125", ""))


def test_parse_fails_on_a_missing_run():
    step = crossings.Step("stb", ("tt",), sweep=(("vset", ("1.5", "2.25", "3.0")),))
    with pytest.raises(crossings.CrossingError, match="stb tt vset=2.25: signoff printed 0 results"):
        crossings.parse(step, SWEPT)
    with pytest.raises(crossings.CrossingError, match="printed 0 results"):
        crossings.parse(crossings.Step("dc", ("ss_hot",)), PRINTED)


def test_parse_fails_on_garbled_output():
    with pytest.raises(crossings.CrossingError, match="failed"):
        crossings.parse(DC, PRINTED.replace("gain=7.9996", "gain=7.99.96"))
    with pytest.raises(crossings.CrossingError, match="which netlists"):
        crossings.parse(DC, PRINTED.splitlines()[0] + "\n" + PRINTED.splitlines()[1])
    with pytest.raises(crossings.CrossingError, match="cut the list"):
        crossings.parse(DC, PRINTED.replace("sitbias_ota;", "sitbias_ota and 2 more;"))


# REPORT

def test_flags_skip_rows_with_a_statistic():
    runs, _ = crossings.parse(DC, PRINTED)
    assert crossings.flags(runs[0], ROWS) == []
    assert crossings.flags(runs[1], ROWS) == ["gain 7.9 below 7.92 of gain"]


def test_report_marks_figures_past_a_limit():
    runs, schematic = crossings.parse(DC, PRINTED)
    config = {
        "corner": [
            {"name": "nslow_pfast_hot", "process": "fs", "vdd": 4.5, "temp": 85, "params": {"vddl": 1.62}},
            {"name": "tt", "process": "tt", "vdd": 5.0, "temp": 27, "params": {"vddl": 1.8}},
        ],
        "spec": ROWS,
        "cells": ["sitbias_lshift", "sitbias_bias", "sitbias_ota", "sitbias_diamond", "sitbias_divider"],
    }
    text, past = crossings.report([(DC, runs, schematic)], config, PDK_ROOT)
    assert past == ["dc at tt: gain 7.9 below 7.92 of gain"]
    assert "| tt | **7.9** | 0.0125 | 2.0181 |" in text
    assert "extracted layout: sitbias_diamond, sitbias_divider." in text
    assert "| nslow_pfast_hot | fs | slow NMOS, fast PMOS | 4.5 | 85 | typical | 1.62 |" in text
    assert "between 1.701 V (nslow_pfast_hot) and 2.018 V (tt)" in text


def test_report_names_the_hardest_output_level():
    step = crossings.Step("stb", ("tt",), sweep=(("vset", ("1.5", "3.0")),))
    runs, schematic = crossings.parse(step, SWEPT)
    config = {"corner": [{"name": "tt", "process": "tt", "vdd": 5.0, "temp": 27}], "spec": [], "cells": []}
    text, past = crossings.report([(step, runs, schematic)], config, PDK_ROOT)
    assert past == []
    assert "The least phase margin is 85.662 degrees, at tt vset=3." in text
    assert "| tt | 3 | 85.662 | 750.33 | 28.289 |" in text


# COMMAND LINE

@pytest.fixture
def no_signoff(monkeypatch):
    def launch(*args, **kwargs):
        raise AssertionError(f"signoff started: {args}")
    monkeypatch.setattr(crossings.subprocess, "run", launch)
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    monkeypatch.chdir(ROOT)


def refused(capsys, argv, fragment):
    code = crossings.main(argv)
    error = capsys.readouterr().err
    assert code == 2
    assert fragment in error
    assert error.startswith("crossings: ") and error.count("\n") == 1


@pytest.mark.parametrize("config, fragment", [
    ("absent.toml", "cannot read configuration tests/cases/crossings/absent.toml"),
    ("not_toml.toml", "is not TOML"),
    ("no_crossings.toml", "no corner slow_cold_passives_low, fast_hot_passives_high"),
    ("corner_without_vdd.toml", "corner nfast_pslow_hot needs a numeric vdd and temp"),
    ("unknown_process.toml", "corner nfast_pslow_hot has unknown process 'nominal'"),
    ("missing_include.toml", "cannot read configuration tests/cases/crossings/absent.toml"),
    ("text_limit.toml", "needs a name and numeric limits"),
])
def test_bad_configuration_is_refused(no_signoff, capsys, tmp_path, config, fragment):
    refused(capsys, ["--config", os.path.join(CASES, config), "--report", str(tmp_path / "crossings.md")], fragment)
    assert list(tmp_path.iterdir()) == []


def test_report_that_cannot_be_written_is_refused(no_signoff, capsys, tmp_path):
    (tmp_path / "notes.md").write_text("notes\n")
    refused(capsys, ["--report", str(tmp_path / "absent" / "crossings.md")], "does not exist")
    refused(capsys, ["--report", str(tmp_path)], "names a folder, not a file")
    refused(capsys, ["--report", str(tmp_path / "notes.md" / "crossings.md")], "notes.md is not a folder")
    # sysfs refuses new files even to root, which a folder with its write bits cleared does not.
    refused(capsys, ["--report", "/sys/crossings.md"], "cannot write in report folder /sys")
    assert [path.name for path in tmp_path.iterdir()] == ["notes.md"]


@pytest.mark.parametrize("kit", ["empty", "absent"])
def test_pdk_root_without_the_kit_is_refused(no_signoff, monkeypatch, capsys, tmp_path, kit):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / kit))
    refused(capsys, ["--report", str(tmp_path / "crossings.md")], "PDK_ROOT must point to the folder that holds sky130A")


def test_entry_point_prints_no_traceback(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), PDK_ROOT=PDK_ROOT)
    done = subprocess.run([sys.executable, "-m", "sitbias.crossings", "--config", os.path.join(CASES, "not_toml.toml"),
                           "--report", str(tmp_path / "crossings.md")], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.startswith("crossings: ") and "Traceback" not in done.stderr
    assert list(tmp_path.iterdir()) == []


def printed(step):
    lines = []
    for corner, changes in step.points():
        label = " ".join([step.bench, corner, *(f"{name}={value:g}" for name, value in changes.items())])
        figures = ", ".join(f"{name}=1.5" for name in crossings.FIGURES[step.bench])
        lines.append(f"{label}{' mismatch' * bool(step.samples)}: {figures}")
    return "\n".join(lines + ["Not a sign-off. Configured netlists; runs in build/signoff/crossings"]) + "\n"


def fake_signoff(monkeypatch, failing=None, code=0, output=""):
    """Answer each planned step in turn as signoff would, except the step named as failing."""
    steps = iter(crossings.PLAN)

    def launch(command, **kwargs):
        step = next(steps)
        assert command == step.command(crossings.CONFIG, 2)
        if step.bench == failing:
            return subprocess.CompletedProcess(command, code, output, "")
        return subprocess.CompletedProcess(command, 0, printed(step), "")

    monkeypatch.setattr(crossings.subprocess, "run", launch)
    monkeypatch.setattr(crossings.shutil, "which", lambda name: "/usr/bin/" + name)


def test_report_is_written_after_every_step(no_signoff, monkeypatch, capsys, tmp_path):
    fake_signoff(monkeypatch)
    report = tmp_path / "crossings.md"
    report.write_text("old report\n")
    assert crossings.main(["--report", str(report)]) == 0
    assert report.read_text().startswith("# Corner crossings\n")
    assert "| nslow_pfast_cold_vddl_low | 1.5 | 1.5 | 1.5 |" in report.read_text()
    assert [path.name for path in tmp_path.iterdir()] == ["crossings.md"]


@pytest.mark.parametrize("code, output, fragment", [
    (2, "SIGNOFF ERROR\n", "exited 2"),
    (0, "stb tt vset=1.5: pm_deg=85.684\n", "which netlists"),
])
def test_failed_run_keeps_the_old_report(no_signoff, monkeypatch, capsys, tmp_path, code, output, fragment):
    fake_signoff(monkeypatch, failing="stb", code=code, output=output)
    report = tmp_path / "crossings.md"
    report.write_text("old report\n")
    assert crossings.main(["--report", str(report)]) == 1
    assert fragment in capsys.readouterr().err
    assert report.read_text() == "old report\n"
    assert [path.name for path in tmp_path.iterdir()] == ["crossings.md"]
