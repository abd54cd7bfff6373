import csv
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from rawfile import write_raw
from sitbias import gmid
from sitbias.raw import RawFileError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "gmid")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

K = 200e-6  # A/V2 for the 10 um reference width
VT = 0.7
LAMBDA = 0.05
CGG = 20e-15


def square_law_raw(path, device="nfet"):
    """Every length gets the same square-law device, offset in threshold by 0.1 V per length."""
    vgs = np.round(np.arange(0.0, gmid.VGS_MAX + 1e-9, gmid.VGS_STEP), 4)
    names, columns = ["v(v-sweep)"], [vgs]
    for index, _ in enumerate(gmid.LENGTHS_UM):
        overdrive = np.clip(vgs - (VT + 0.1 * index), 0.0, None)
        current = 0.5 * K * overdrive**2
        name = gmid.instance(device, index)
        names += [f"{name}[gm]", f"{name}[gds]", f"{name}[cgg]", f"v({name}[vdsat])", f"v({name}[vth])",
                  f"i(vm{index})"]
        columns += [K * overdrive, LAMBDA * current + 1e-15, np.full(vgs.shape, CGG), overdrive,
                    np.full(vgs.shape, VT + 0.1 * index), -current]
    write_raw(path, names, columns)


def test_square_law_known_answer(tmp_path):
    path = tmp_path / "nfet_tt.raw"
    square_law_raw(path)
    rows = gmid.table_rows("nfet", str(path))
    checked = 0
    for length, vgs, id_w, gm_id, gm_gds, ft, vdsat, vth in rows:
        index = gmid.LENGTHS_UM.index(length)
        overdrive = vgs - (VT + 0.1 * index)
        if overdrive < 0.05:
            continue
        current = 0.5 * K * overdrive**2
        assert id_w == pytest.approx(current / gmid.WIDTH_UM, rel=1e-6)
        assert gm_id == pytest.approx(2 / overdrive, rel=1e-6)
        assert gm_gds == pytest.approx(K * overdrive / (LAMBDA * current + 1e-15), rel=1e-6)
        assert ft == pytest.approx(K * overdrive / (2 * math.pi * CGG), rel=1e-6)
        assert vth == pytest.approx(VT + 0.1 * index)
        checked += 1
    assert checked > 300


def test_lookup_interpolates_square_law(tmp_path):
    path = tmp_path / "nfet_tt.raw"
    square_law_raw(path)
    table = [dict(zip(gmid.COLUMNS, row)) for row in gmid.table_rows("nfet", str(path))]
    row = gmid.lookup(table, 1.0, 10.0)  # Vov = 0.2 V on the 1 um row, whose threshold is 0.8 V
    assert row["vgs"] == pytest.approx(1.0, abs=1e-6)
    assert row["id_w"] == pytest.approx(0.5 * K * 0.04 / gmid.WIDTH_UM, rel=1e-6)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(table, 1.0, 500.0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        gmid.table_rows("nfet", str(tmp_path / "absent.raw"))


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "nfet_tt.raw"
    square_law_raw(path)
    data = path.read_bytes()
    path.write_bytes(data.replace(b"No. Points:", b"No. Pints:"))
    with pytest.raises(RawFileError):
        gmid.table_rows("nfet", str(path))


def test_raw_of_other_device_fails(tmp_path):
    path = tmp_path / "pfet_tt.raw"
    square_law_raw(path, device="pfet")
    with pytest.raises(RawFileError, match="no trace"):
        gmid.table_rows("nfet", str(path))


def test_corners_come_from_limits():
    corners = gmid.corners_from_limits("signoff/sitbias.limits.toml")
    assert ("ss_cold", "ss", -20.0) in corners
    assert ("ff_cold", "ff", -20.0) in corners
    deck = gmid.sweep_deck("pfet", "ss", -20.0, "out.raw", "/pdk")
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" in deck
    assert ".temp -20" in deck


# COMMAND LINE

@pytest.fixture
def no_ngspice(monkeypatch):
    def launch(*args, **kwargs):
        raise AssertionError(f"ngspice started: {args}")
    monkeypatch.setattr(gmid.subprocess, "run", launch)
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)


def refused(capsys, argv, fragment):
    code = gmid.main(argv)
    error = capsys.readouterr().err
    assert code != 0
    assert fragment in error
    assert error.startswith("gmid: ") and error.count("\n") == 1


def square_law_table(folder, name="nfet_tt.csv"):
    raw = folder / "square_law.raw"
    square_law_raw(raw)
    with open(folder / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(gmid.COLUMNS)
        writer.writerows(gmid.table_rows("nfet", str(raw)))


@pytest.mark.parametrize("limits, fragment", [
    ("absent.toml", "cannot read limits"),
    ("not_toml.toml", "is not TOML"),
    ("no_corners.toml", "no [[corner]] entries"),
    ("corner_without_process.toml", "corner 2 needs a name, a process and a numeric temp"),
    ("nokit.toml", "kit is 'nokit'"),
    ("unknown_process.toml", "process 'nominal', which the kit does not have"),
])
def test_bad_limits_are_refused(no_ngspice, capsys, tmp_path, limits, fragment):
    refused(capsys, ["--limits", os.path.join(CASES, limits), "--out", str(tmp_path / "gmid")], fragment)
    assert not (tmp_path / "gmid").exists()


@pytest.mark.parametrize("kit", ["empty", "absent"])
def test_pdk_root_without_the_kit_is_refused(no_ngspice, monkeypatch, capsys, tmp_path, kit):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / kit))
    limits = os.path.join(ROOT, "signoff", "sitbias.limits.toml")
    refused(capsys, ["--limits", limits, "--out", str(tmp_path / "gmid")], "PDK_ROOT must point to the folder that holds sky130A")
    assert not (tmp_path / "gmid").exists()


def test_lookup_prints_one_row(capsys, tmp_path):
    square_law_table(tmp_path)
    assert gmid.main(["--out", str(tmp_path), "--lookup", "nfet", "tt", "1.0", "10"]) == 0
    printed = dict(word.split("=") for word in capsys.readouterr().out.split())
    assert float(printed["vgs"]) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("lookup, fragment", [
    (["nfet", "xx", "1.0", "10"], "cannot read table"),
    (["nfet", "tt", "3.0", "10"], "no length 3 um in the table"),
    (["nfet", "tt", "1.0", "500"], "gm/ID 500 outside"),
    (["nfet", "tt", "one", "10"], "L_UM must be a number, not 'one'"),
    (["nfet", "tt", "1.0", "ten"], "GM_ID must be a number, not 'ten'"),
])
def test_bad_lookup_is_refused(capsys, tmp_path, lookup, fragment):
    square_law_table(tmp_path)
    refused(capsys, ["--out", str(tmp_path), "--lookup", *lookup], fragment)


@pytest.mark.parametrize("table, fragment", [
    ("garbled.csv", "line 3: expected 8 numbers"),
    ("truncated.csv", "line 3: expected 8 numbers"),
    ("no_corners.toml", "the first line must be l_um,vgs"),
])
def test_garbled_table_is_refused(capsys, tmp_path, table, fragment):
    with open(os.path.join(CASES, table)) as source:
        (tmp_path / "nfet_tt.csv").write_text(source.read())
    refused(capsys, ["--out", str(tmp_path), "--lookup", "nfet", "tt", "1.0", "10"], fragment)


def test_entry_point_prints_no_traceback(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sitbias.gmid", "--limits", os.path.join(CASES, "not_toml.toml"),
                           "--out", str(tmp_path / "gmid")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.startswith("gmid: ") and "Traceback" not in done.stderr
    done = subprocess.run([sys.executable, "-m", "sitbias.gmid", "--jobs", "0"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "at least 1" in done.stderr and "Traceback" not in done.stderr


# TABLES IN PLACE

def fake_ngspice(failing):
    """Write a square-law raw file for each deck, and fail the deck whose stem is named."""
    def launch(command, **kwargs):
        with open(command[-1]) as handle:
            deck = handle.read()
        if os.path.basename(command[-1]) == f"{failing}.sp":
            return subprocess.CompletedProcess(command, 1, "", "simulation interrupted")
        device = deck.split()[2]
        square_law_raw(re.search(r"^write (\S+)", deck, re.M)[1], device)
        return subprocess.CompletedProcess(command, 0, "", "")
    return launch


def test_tables_are_renamed_into_place(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    monkeypatch.setattr(gmid.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(gmid.subprocess, "run", fake_ngspice(failing=None))
    limits = os.path.join(ROOT, "signoff", "sitbias.limits.toml")
    assert gmid.main(["--limits", limits, "--out", str(tmp_path), "--jobs", "1"]) == 0
    tables = sorted(path.name for path in tmp_path.glob("*.csv*"))
    assert tables == sorted(f"{device}_{name}.csv" for name, _, _ in gmid.corners_from_limits(limits) for device in gmid.DEVICES)
    assert len(gmid.load_table(str(tmp_path / "nfet_tt.csv"))) > 300


def test_failed_build_leaves_the_old_tables(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    monkeypatch.setattr(gmid.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(gmid.subprocess, "run", fake_ngspice(failing="pfet_ff_cold"))
    (tmp_path / "nfet_tt.csv").write_text("old table\n")
    limits = os.path.join(ROOT, "signoff", "sitbias.limits.toml")
    refused(capsys, ["--limits", limits, "--out", str(tmp_path), "--jobs", "1"], "ngspice failed on")
    assert (tmp_path / "nfet_tt.csv").read_text() == "old table\n"
    assert sorted(path.name for path in tmp_path.glob("*.csv")) == ["nfet_tt.csv"]
