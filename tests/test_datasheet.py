import os
import shutil
import struct
import subprocess
import sys

from sitbias.datasheet import main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LIMITS = os.path.join(ROOT, "signoff", "sitbias.limits.toml")
CORNERS = ["tt", "ss_hot"]
FIGURES = ["response", "psr", "step", "zout", "noise"]


def fake_run(tmp_path, model=True):
    """A run folder with the curves of two corners, cut down from signoff sim runs, and the synthetic model.json."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "datasheet", "values.csv"), spec / "values.csv")
    for bench in ("ac", "psr", "step"):
        for corner in CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(os.path.join(CASES, "datasheet", f"{bench}_{corner}.txt"), folder / f"{bench}.txt")
    if model:
        (spec / "model" / "tt").mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "model_example.json"), spec / "model" / "tt" / "model.json")
    return tmp_path / "run"


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_figures_from_a_run(tmp_path):
    run = fake_run(tmp_path)
    out = tmp_path / "doc"
    done = subprocess.run(
        [sys.executable, "-m", "sitbias.datasheet", "--run", str(run), "--out", str(out), "--limits", LIMITS],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stderr
    for name in FIGURES:
        assert png_size(out / f"datasheet_{name}.png") == (600, 350)


def test_missing_ac_fails(tmp_path, capsys):
    run = fake_run(tmp_path)
    missing = run / "spec" / "ac" / "ss_hot" / "ac.txt"
    missing.unlink()
    out = tmp_path / "doc"
    assert main(["--run", str(run), "--out", str(out), "--limits", LIMITS]) != 0
    assert str(missing) in capsys.readouterr().err
    assert not out.exists()


def test_run_without_model(tmp_path, capsys):
    run = fake_run(tmp_path, model=False)
    out = tmp_path / "doc"
    assert main(["--run", str(run), "--out", str(out), "--limits", LIMITS]) != 0
    assert "model figures" in capsys.readouterr().err
    assert main(["--run", str(run), "--out", str(out), "--limits", LIMITS, "--without-model"]) == 0
    assert (out / "datasheet_step.png").exists()
    assert not (out / "datasheet_zout.png").exists()
