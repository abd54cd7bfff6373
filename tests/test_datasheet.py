import csv
import io
import json
import os
import shutil
import struct
import subprocess
import sys
import tomllib

import numpy as np
import pytest
from matplotlib.colors import to_rgba
from matplotlib.figure import Figure

from sitbias import datasheet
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
    assert not out.exists()
    assert main(["--run", str(run), "--out", str(out), "--limits", LIMITS, "--without-model"]) == 0
    assert (out / "datasheet_step.png").exists()
    assert not (out / "datasheet_zout.png").exists()


# FIGURE CONTENTS

def case_curves(bench, corner):
    path = os.path.join(CASES, "datasheet", f"{bench}_{corner}.txt")
    with open(path) as stream:
        names = stream.readline().split()
    return dict(zip(names, np.loadtxt(path, skiprows=1, ndmin=2).T))


def case_corners(row):
    with open(os.path.join(CASES, "datasheet", "values.csv"), newline="") as stream:
        return list(dict.fromkeys(entry["where"].split()[0] for entry in csv.DictReader(stream) if entry["row"] == row))


def case_limits():
    with open(LIMITS, "rb") as stream:
        return {entry["name"]: entry for entry in tomllib.load(stream)["spec"]}


def case_model():
    with open(os.path.join(CASES, "model_example.json")) as stream:
        model = json.load(stream)
    return {model["corner"]: {key: np.asarray(value) for key, value in model.items() if isinstance(value, list)}}


def curve(line, x, y, colour=None, label=None):
    np.testing.assert_allclose(line.get_xdata(), x, rtol=1e-12)
    np.testing.assert_allclose(line.get_ydata(), y, rtol=1e-12, atol=1e-9)
    if colour is not None:
        assert line.get_color() == colour
    if label is not None:
        assert line.get_label() == label


def settled(time, out):
    """Mean of out over the settling window, by the trapezoid rule on a fine grid."""
    grid = np.linspace(1.5e-6, 2.0e-6, 200001)
    return np.trapezoid(np.interp(grid, time, out), grid) / 0.5e-6


def check_response(figure, colours):
    gain, phase = figure.axes
    ac = {corner: case_curves("ac", corner) for corner in case_corners("bandwidth")}
    models = case_model()
    assert len(gain.lines) == len(ac) + len(models) + 1
    assert len(phase.lines) == len(ac)
    for index, (corner, data) in enumerate(ac.items()):
        curve(gain.lines[index], data["frequency"], data["gain_db"], colours[corner], corner)
        curve(phase.lines[index], data["frequency"], data["phase_deg"], colours[corner])
        assert gain.lines[index].get_linestyle() == "-"
    for index, (corner, model) in enumerate(models.items(), start=len(ac)):
        curve(gain.lines[index], model["frequency_hz"], model["closed_loop_db"], colours[corner])
        assert gain.lines[index].get_linestyle() == "--"
    legend_sample = gain.lines[-1]
    assert legend_sample.get_label() == "model" and len(legend_sample.get_xdata()) == 0


def check_psr(figure, colours):
    (axes,) = figure.axes
    psr = {corner: case_curves("psr", corner) for corner in case_corners("psrr_10k")}
    points = {"psrr_10k": 10e3, "psrr_1meg": 1e6}
    assert len(axes.lines) == len(psr) + len(points)
    for index, (corner, data) in enumerate(psr.items()):
        curve(axes.lines[index], data["frequency"], data["rejection"], colours[corner], corner)
    limits = case_limits()
    for line, (row, frequency) in zip(axes.lines[len(psr):], points.items()):
        curve(line, [frequency], [limits[row]["min"]])
        face = "white" if limits[row].get("stretch", False) else "black"
        assert to_rgba(line.get_markerfacecolor()) == to_rgba(face)
        assert line.get_linestyle() == "None" and line.get_marker() == "o"


def check_step(figure, colours):
    out, supply = figure.axes
    step = {corner: case_curves("step", corner) for corner in case_corners("supply_step")}
    assert len(out.lines) == len(step) + 2
    assert len(supply.lines) == len(step)
    for index, (corner, data) in enumerate(step.items()):
        deviation = (data["out"] - settled(data["time"], data["out"])) * 1e3
        curve(out.lines[index], data["time"] * 1e6, deviation, colours[corner], corner)
        curve(supply.lines[index], data["time"] * 1e6, data["vdd"], colours[corner])
    limit = case_limits()["supply_step"]["max"]
    for line, sign in zip(out.lines[len(step):], (1, -1)):
        np.testing.assert_allclose(line.get_ydata(), [sign * limit] * 2)


def check_zout(figure, colours):
    impedance, step = figure.axes
    models = case_model()
    assert len(impedance.lines) == len(step.lines) == len(models)
    for index, (corner, model) in enumerate(models.items()):
        curve(impedance.lines[index], model["frequency_hz"], model["zout_ohm"], colours[corner], corner)
        curve(step.lines[index], model["step_time_s"] * 1e6, model["step_out_mv"], colours[corner], corner)


def check_noise(figure, colours):
    (axes,) = figure.axes
    models = case_model()
    assert len(axes.lines) == len(models)
    for index, (corner, model) in enumerate(models.items()):
        curve(axes.lines[index], model["frequency_hz"], model["noise_v_per_rthz"] * 1e9, colours[corner], corner)


CHECKS = {"response": check_response, "psr": check_psr, "step": check_step, "zout": check_zout, "noise": check_noise}


def colours_of(figures):
    """Colour of each corner, taken from the gain curves, which every other figure must reuse."""
    colours = {line.get_label(): line.get_color() for line in figures["response"].axes[0].lines[:len(CORNERS)]}
    assert sorted(colours) == sorted(CORNERS) and len(set(colours.values())) == len(CORNERS)
    return colours


def drawn(monkeypatch, run, out):
    """Figures that main draws and writes, kept for inspection."""
    figures = {}
    draw = datasheet.draw

    def keep(run):
        figures.update(draw(run))
        return figures

    monkeypatch.setattr(datasheet, "draw", keep)
    assert main(["--run", str(run), "--out", str(out), "--limits", LIMITS]) == 0
    assert sorted(figures) == sorted(FIGURES)
    return figures


def test_figures_draw_the_curves(tmp_path, monkeypatch):
    figures = drawn(monkeypatch, fake_run(tmp_path), tmp_path / "doc")
    colours = colours_of(figures)
    for name in FIGURES:
        CHECKS[name](figures[name], colours)
        assert png_size(tmp_path / "doc" / f"datasheet_{name}.png") == (600, 350)


@pytest.mark.parametrize("name", FIGURES)
def test_blank_figure_fails_the_check(tmp_path, monkeypatch, name):
    drawing = getattr(datasheet, f"draw_{name}")

    def blank(run):
        figure = drawing(run)
        for axes in figure.axes:
            for line in list(axes.lines):
                line.remove()
        return figure

    monkeypatch.setattr(datasheet, f"draw_{name}", blank)
    figures = drawn(monkeypatch, fake_run(tmp_path), tmp_path / "doc")
    assert png_size(tmp_path / "doc" / f"datasheet_{name}.png") == (600, 350)
    with pytest.raises(AssertionError):
        CHECKS[name](figures[name], {corner: None for corner in CORNERS})


@pytest.mark.parametrize("name, file, change", [
    ("psr", "psr/ss_hot/psr.txt", lambda text: text.replace("8.7989728466e+01", "8.6989728466e+01")),
    ("step", "step/tt/step.txt", lambda text: text.replace("4.9000000000e+00", "4.9100000000e+00", 1)),
    ("noise", "model/tt/model.json", lambda text: text.replace("1.98997e-07", "2.08997e-07")),
])
def test_changed_curve_fails_the_check(tmp_path, monkeypatch, name, file, change):
    run = fake_run(tmp_path)
    path = run / "spec" / file
    text = path.read_text()
    assert change(text) != text
    path.write_text(change(text))
    figures = drawn(monkeypatch, run, tmp_path / "doc")
    with pytest.raises(AssertionError):
        CHECKS[name](figures[name], colours_of(figures))


# BAD INPUT

def garbage_values(run, tmp_path):
    (run / "spec" / "values.csv").write_bytes(np.random.default_rng(7).bytes(600))
    return run / "spec" / "values.csv"


def png_values(run, tmp_path):
    image = io.BytesIO()
    figure = Figure(figsize=(1, 1))
    figure.add_subplot().plot([0, 1], [1, 0])
    figure.savefig(image, format="png")
    (run / "spec" / "values.csv").write_bytes(image.getvalue())
    return run / "spec" / "values.csv"


def empty_corner(run, tmp_path):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    path.write_text(text.replace("psrr_10k,tt,", "psrr_10k,,"))
    assert path.read_text() != text
    return path


def garbage_curve(run, tmp_path):
    shutil.copy(os.path.join(CASES, "datasheet", "psr_garbage.txt"), run / "spec" / "psr" / "tt" / "psr.txt")
    return run / "spec" / "psr" / "tt" / "psr.txt"


def binary_curve(run, tmp_path):
    path = run / "spec" / "step" / "ss_hot" / "step.txt"
    with open(path, "ab") as stream:
        stream.write(np.random.default_rng(11).bytes(300))
    return path


def truncated_model(run, tmp_path):
    shutil.copy(os.path.join(CASES, "datasheet", "model_truncated.json"), run / "spec" / "model" / "tt" / "model.json")
    return run / "spec" / "model" / "tt" / "model.json"


def binary_model(run, tmp_path):
    path = run / "spec" / "model" / "tt" / "model.json"
    path.write_bytes(np.random.default_rng(13).bytes(400))
    return path


def huge_model_number(run, tmp_path):
    path = run / "spec" / "model" / "tt" / "model.json"
    model = json.loads(path.read_text())
    model["te_errors_pct"]["noise"] = 10 ** 400
    path.write_text(json.dumps(model))
    return path


def nested_model(run, tmp_path):
    path = run / "spec" / "model" / "tt" / "model.json"
    path.write_text("[" * 100000 + "]" * 100000)
    return path


def text_limit(run, tmp_path):
    path = tmp_path / "limits.toml"
    with open(LIMITS) as stream:
        path.write_text(stream.read() + '\n[[spec]]\nname = "supply_step"\nmax = "twenty"\n')
    return path


BAD_INPUTS = [garbage_values, png_values, empty_corner, garbage_curve, binary_curve, truncated_model,
              binary_model, huge_model_number, nested_model, text_limit]


def one_message(capsys, path):
    err = capsys.readouterr().err
    assert "Traceback" not in err
    assert len(err.splitlines()) == 1 and err.startswith("datasheet: ") and str(path) in err, err


@pytest.mark.parametrize("spoil", BAD_INPUTS, ids=lambda spoil: spoil.__name__)
def test_bad_input_gives_one_message(tmp_path, capsys, spoil):
    run = fake_run(tmp_path)
    bad = spoil(run, tmp_path)
    limits = str(bad) if bad.suffix == ".toml" else LIMITS
    out = tmp_path / "doc"
    assert main(["--run", str(run), "--out", str(out), "--limits", limits]) != 0
    one_message(capsys, bad)
    assert not out.exists()


@pytest.mark.parametrize("where", ["note.txt", "note.txt/doc"])
def test_out_that_is_not_a_folder(tmp_path, capsys, where):
    run = fake_run(tmp_path)
    note = tmp_path / "note.txt"
    note.write_text("kept\n")
    assert main(["--run", str(run), "--out", str(tmp_path / where), "--limits", LIMITS]) != 0
    one_message(capsys, note)
    assert note.read_text() == "kept\n"


# OLD PLOTS KEPT

def sentinels(out):
    out.mkdir()
    for name in FIGURES:
        (out / f"datasheet_{name}.png").write_bytes(f"earlier {name} plot\n".encode())


def assert_sentinels(out, skip=()):
    assert sorted(os.listdir(out)) == sorted(f"datasheet_{name}.png" for name in FIGURES)
    for name in FIGURES:
        if name not in skip:
            assert (out / f"datasheet_{name}.png").read_bytes() == f"earlier {name} plot\n".encode()


@pytest.mark.parametrize("spoil", ["psr curve missing", "model garbled", "model missing"])
def test_failed_run_keeps_the_old_plots(tmp_path, capsys, spoil):
    run = fake_run(tmp_path)
    if spoil == "psr curve missing":
        (run / "spec" / "psr" / "ss_hot" / "psr.txt").unlink()
    elif spoil == "model garbled":
        truncated_model(run, tmp_path)
    else:
        shutil.rmtree(run / "spec" / "model")
    out = tmp_path / "doc"
    sentinels(out)
    assert main(["--run", str(run), "--out", str(out), "--limits", LIMITS]) != 0
    assert "datasheet: " in capsys.readouterr().err
    assert_sentinels(out)


def test_folder_in_place_of_a_plot_keeps_the_old_plots(tmp_path, capsys):
    out = tmp_path / "doc"
    sentinels(out)
    (out / "datasheet_noise.png").unlink()
    (out / "datasheet_noise.png").mkdir()
    assert main(["--run", str(fake_run(tmp_path)), "--out", str(out), "--limits", LIMITS]) != 0
    one_message(capsys, out / "datasheet_noise.png")
    assert_sentinels(out, skip=["noise"])
    assert not os.listdir(out / "datasheet_noise.png")
