"""Generates the datasheet plots doc/datasheet_*.png from the folders of one signoff run."""

import argparse
import csv
import dataclasses
import datetime
import io
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

LIMITS = "signoff/sitbias.limits.toml"
SIZE = (6.0, 3.5)  # inches
DPI = 100
STYLE = {"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6, "lines.linewidth": 1.0}

# Columns that each bench writes with wrdata, scale first
COLUMNS = {
    "ac": ["frequency", "gain_db", "phase_deg"],
    "psr": ["frequency", "rejection"],
    "step": ["time", "out", "vdd"],
}

# Row of values.csv whose corners each bench's curves must cover
ROWS = {"ac": "bandwidth", "psr": "psrr_10k", "step": "supply_step"}

# Rejection rows drawn as points: frequency, label
REJECTION_POINTS = {"psrr_10k": (10e3, "10 kHz"), "psrr_1meg": (1e6, "1 MHz")}

# A place in values.csv: the corner, then at-values, a sample or a statistic ("tt, 3sigma of 30 samples")
CORNER = re.compile(r"\s*(\w+)(\s|,|$)", re.ASCII)

SETTLING = (1.5e-6, 2.0e-6)  # the step bench's window for the settled output
MODEL_ROW = "model_bandwidth"
MODEL_FREQUENCY_SERIES = ["closed_loop_db", "transistor_db", "supply_db", "zout_ohm", "noise_v_per_rthz"]
MODEL_ERRORS = ["ripple_10k", "ripple_100k", "ripple_1meg", "nonlinearity", "noise"]


class DataError(Exception):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")


@dataclasses.dataclass
class Run:
    spec: str
    date: str
    colours: dict
    curves: dict  # bench: {corner: {column: array}}
    limits: dict  # row: {"min" or "max": value, "stretch": bool}
    models: dict | None  # corner: model.json contents, None when the run has no model bench


# READING

def read_values(path):
    """Rows of values.csv as {row: [(where, value), ...]}, and the file's date."""
    if not os.path.isfile(path):
        raise DataError(path, "missing")
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            table = csv.DictReader(stream)
            header = table.fieldnames
            entries = list(table)
    except (OSError, ValueError, csv.Error) as error:
        raise DataError(path, f"unreadable ({error})") from None
    if not header or not {"row", "where", "value"} <= set(header):
        raise DataError(path, f"header {header} lacks row, where and value")
    rows = {}
    for line, entry in enumerate(entries, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DataError(path, f"line {line}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(path, f"line {line}: value {entry['value']} is not finite")
        if not CORNER.match(entry["where"] or ""):
            raise DataError(path, f"line {line}: where {entry['where']!r} does not begin with a corner name")
        rows.setdefault(entry["row"], []).append((entry["where"], value))
    if not rows:
        raise DataError(path, "holds no rows")
    date = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    return rows, date


def corners_of(values, row, path):
    if row not in values:
        raise DataError(path, f"has no {row} row")
    return list(dict.fromkeys(CORNER.match(where).group(1) for where, _ in values[row]))


def read_limits(path, bounds):
    """The bound ("min" or "max") that each figure draws for its row."""
    if not os.path.isfile(path):
        raise DataError(path, "missing")
    try:
        with open(path, "rb") as stream:
            entries = {entry["name"]: entry for entry in tomllib.load(stream).get("spec", [])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DataError(path, f"unparsable ({error})") from None
    limits = {}
    for name, bound in bounds.items():
        value = entries.get(name, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DataError(path, f"has no finite {bound} for the {name} row")
        limits[name] = {bound: float(value), "stretch": bool(entries[name].get("stretch", False))}
    return limits


def read_curves(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {column: array}."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise DataError(path, "missing") from None
    except (OSError, ValueError) as error:
        raise DataError(path, f"unreadable ({error})") from None
    header = lines[0].split() if lines else []
    if header != names:
        raise DataError(path, f"columns {header}, expected {names}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            table.append([float(word) for word in words])
        except ValueError:
            raise DataError(path, f"line {number} is not a line of numbers ({line.strip()[:60]!r})") from None
        if len(words) != len(names):
            raise DataError(path, f"line {number} has {len(words)} numbers, expected {len(names)}")
    if len(table) < 2:
        raise DataError(path, "needs at least two lines of numbers")
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise DataError(path, "holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DataError(path, f"{names[0]} does not rise from line to line")
    return {name: table[:, index] for index, name in enumerate(names)}


def series(path, model, key, length=None, positive=False):
    try:
        values = np.asarray(model[key], dtype=float)
    except KeyError:
        raise DataError(path, f"has no {key}") from None
    except (TypeError, ValueError):
        raise DataError(path, f"{key} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise DataError(path, f"{key} is not a list of at least two numbers")
    if length is not None and values.size != length:
        raise DataError(path, f"{key} has {values.size} points against {length} frequencies or times")
    if not np.all(np.isfinite(values)):
        raise DataError(path, f"{key} holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise DataError(path, f"{key} holds a value that is not positive")
    return values


def read_model(path, corner):
    try:
        with open(path, encoding="utf-8") as stream:
            model = json.load(stream, parse_int=float)  # a huge integer becomes inf, not an OverflowError
    except FileNotFoundError:
        raise DataError(path, "missing") from None
    except (OSError, ValueError, RecursionError) as error:
        raise DataError(path, f"unparsable ({error})") from None
    if not isinstance(model, dict):
        raise DataError(path, "is not a JSON object")
    if model.get("corner") != corner:
        raise DataError(path, f"corner {model.get('corner')!r} in a folder of {corner}")

    read = {"corner": corner}
    read["frequency_hz"] = series(path, model, "frequency_hz", positive=True)
    if np.any(np.diff(read["frequency_hz"]) <= 0):
        raise DataError(path, "frequency_hz does not rise from point to point")
    for key in MODEL_FREQUENCY_SERIES:
        read[key] = series(path, model, key, read["frequency_hz"].size, positive=key in ("zout_ohm", "noise_v_per_rthz"))
    read["step_time_s"] = series(path, model, "step_time_s")
    if np.any(np.diff(read["step_time_s"]) <= 0):
        raise DataError(path, "step_time_s does not rise from point to point")
    read["step_out_mv"] = series(path, model, "step_out_mv", read["step_time_s"].size)

    errors = model.get("te_errors_pct")
    if not isinstance(errors, dict):
        raise DataError(path, "has no te_errors_pct object")
    read["te_errors_pct"] = {}
    for key in MODEL_ERRORS:
        value = errors.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DataError(path, f"te_errors_pct.{key} is {value!r}, not a finite number")
        read["te_errors_pct"][key] = float(value)
    return read


def read_models(spec, values, values_path):
    """model.json of every corner in spec/model/, or None when the folder does not exist."""
    folder = os.path.join(spec, "model")
    expected = corners_of(values, MODEL_ROW, values_path) if MODEL_ROW in values else []
    if not os.path.isdir(folder):
        if expected:
            raise DataError(folder, f"missing, while values.csv has {MODEL_ROW} at {', '.join(expected)}")
        return None
    corners = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    corners = list(dict.fromkeys(expected + corners))
    if not corners:
        raise DataError(folder, "holds no corner folder")
    return {corner: read_model(os.path.join(folder, corner, "model.json"), corner) for corner in corners}


def load_run(folder, limits_path):
    """Every file that the figures need, read before any figure is drawn."""
    spec = os.path.join(folder, "spec")
    values_path = os.path.join(spec, "values.csv")
    values, date = read_values(values_path)
    limits = read_limits(limits_path, {"psrr_10k": "min", "psrr_1meg": "min", "supply_step": "max"})

    curves = {}
    order = []
    for bench, row in ROWS.items():
        corners = corners_of(values, row, values_path)
        order += corners
        curves[bench] = {corner: read_curves(os.path.join(spec, bench, corner, f"{bench}.txt"), COLUMNS[bench]) for corner in corners}
    models = read_models(spec, values, values_path)
    order += list(models or [])

    start, stop = SETTLING
    for corner, data in curves["step"].items():
        if data["time"][0] > start + 0.1 * (stop - start) or data["time"][-1] <= stop:
            raise DataError(os.path.join(spec, "step", corner, "step.txt"), "does not cover the settling window from 1.5 to 2 us")

    palette = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    colours = {corner: palette[index % len(palette)] for index, corner in enumerate(dict.fromkeys(order))}
    return Run(spec, date, colours, curves, limits, models)


# FIGURES

def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (level[1:] + level[:-1]) / 2) / (stop - start))


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def png(figure):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=DPI)
    plt.close(figure)
    return image.getvalue()


def draw_response(run):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for corner, data in run.curves["ac"].items():
        gain.semilogx(data["frequency"], data["gain_db"], color=run.colours[corner], label=corner)
        phase.semilogx(data["frequency"], data["phase_deg"], color=run.colours[corner])
    source = "extracted diamond and divider"
    if run.models:
        for corner, model in run.models.items():
            gain.semilogx(model["frequency_hz"], model["closed_loop_db"], color=run.colours[corner], linestyle="--")
        gain.add_line(Line2D([], [], color="0.3", linestyle="--", label="model"))
        source += " (solid), model (dashed)"

    gain.set_title("Closed-loop response, out at 2.25 V into 50 pF")
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(loc="lower left", ncol=2)
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    footnote(figure, f"signoff run of {run.date}, {source}")
    return figure


def draw_psr(run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, data in run.curves["psr"].items():
        axes.semilogx(data["frequency"], data["rejection"], color=run.colours[corner], label=corner)
    for row, (frequency, words) in REJECTION_POINTS.items():
        limit = run.limits[row]
        stretch = limit["stretch"]
        label = f"{limit['min']:g} dB minimum at {words}" + (" (stretch)" if stretch else "")
        axes.plot(frequency, limit["min"], marker="o", markersize=5, linestyle="none", color="black",
                  markerfacecolor="white" if stretch else "black", label=label)

    axes.set_title("Supply rejection, out at 2.25 V into 50 pF")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection of vdd at out (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")
    footnote(figure, f"signoff run of {run.date}, extracted diamond and divider")
    return figure


def draw_step(run):
    figure, (out, supply) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner, data in run.curves["step"].items():
        settled = window_mean(data["time"], data["out"], *SETTLING)
        out.plot(data["time"] * 1e6, (data["out"] - settled) * 1e3, color=run.colours[corner], label=corner)
        supply.plot(data["time"] * 1e6, data["vdd"], color=run.colours[corner])
    limit = run.limits["supply_step"]["max"]
    for sign in (1, -1):
        out.axhline(sign * limit, color="black", linestyle="--", linewidth=0.8, label=f"{limit:g} mV limit" if sign > 0 else None)

    out.set_title("Supply step, 200 mV at 1 MHz on vdd, out at 2.25 V into 50 pF")
    out.set_ylabel("out - settled (mV)")
    supply.set_ylabel("vdd (V)")
    supply.set_xlabel("time (us)")
    out.set_ylim(-1.6 * limit, 1.6 * limit)
    out.legend(loc="lower center", ncol=5)
    for axes in (out, supply):
        axes.grid(True, linewidth=0.3)
    footnote(figure, f"signoff run of {run.date}, extracted diamond and divider")
    return figure


def draw_zout(run):
    figure, (impedance, step) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, model in run.models.items():
        impedance.loglog(model["frequency_hz"], model["zout_ohm"], color=run.colours[corner], label=corner)
        step.plot(model["step_time_s"] * 1e6, model["step_out_mv"], color=run.colours[corner], label=corner)

    impedance.set_title("Closed-loop output impedance")
    impedance.set_xlabel("frequency (Hz)")
    impedance.set_ylabel("|Zout| (Ohm)")
    step.set_title("out for a +1 mA probe-current step")
    step.set_xlabel("time (us)")
    step.set_ylabel("out deviation (mV)")
    impedance.legend(loc="upper left")
    impedance.grid(True, which="both", linewidth=0.3)
    step.grid(True, linewidth=0.3)
    footnote(figure, f"signoff run of {run.date}, model")
    return figure


def draw_noise(run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, model in run.models.items():
        axes.loglog(model["frequency_hz"], model["noise_v_per_rthz"] * 1e9, color=run.colours[corner], label=corner)

    axes.set_title("Output noise density")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at out (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")
    footnote(figure, f"signoff run of {run.date}, model")
    return figure


def draw(run):
    drawings = {"response": draw_response, "psr": draw_psr, "step": draw_step}
    if run.models is not None:
        drawings |= {"zout": draw_zout, "noise": draw_noise}
    return {name: drawing(run) for name, drawing in drawings.items()}


# WRITING

def check_out(folder, names):
    parent = os.path.abspath(folder)
    while not os.path.exists(parent):
        parent = os.path.dirname(parent)
    if not os.path.isdir(parent):
        reason = "is not a folder" if parent == os.path.abspath(folder) else f"cannot be made, because {parent} is not a folder"
        raise DataError(folder, reason)
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path) and not os.path.isfile(path):
            raise DataError(path, "is not a regular file")


def write(folder, images):
    """Every image goes to a part file first and is renamed into place once all of them are written."""
    os.makedirs(folder, exist_ok=True)
    parts = []
    try:
        for name, image in images.items():
            part = os.path.join(folder, f".{name}.part")
            with open(part, "wb") as stream:
                parts.append(part)
                stream.write(image)
        for part, name in zip(parts, images):
            os.replace(part, os.path.join(folder, name))
    finally:
        for part in parts:
            if os.path.isfile(part):
                os.remove(part)
    return [os.path.join(folder, name) for name in images]


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder of one signoff run (build/signoff/sitbias)")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--limits", default=LIMITS, help=f"limits of the specification (default {LIMITS})")
    parser.add_argument("--without-model", action="store_true", help="draw the figures that need no model when the run has none")
    args = parser.parse_args(argv)

    model_figures = ("the model figures (datasheet_zout.png, datasheet_noise.png "
                     "and the model's curves in datasheet_response.png)")
    try:
        run = load_run(args.run, args.limits)
        if run.models is None and not args.without_model:
            raise DataError(os.path.join(run.spec, "model"), f"missing, so {model_figures} cannot be drawn "
                            "and no figure was written (--without-model draws the others)")
        with plt.rc_context(STYLE):
            images = {f"datasheet_{name}.png": png(figure) for name, figure in draw(run).items()}
        check_out(args.out, images)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    try:
        written = write(args.out, images)
    except OSError as error:
        print(f"datasheet: cannot write the figures to {args.out} ({error})", file=sys.stderr)
        return 1

    for path in written:
        print(f"datasheet: wrote {path}")
    if run.models is None:
        print(f"datasheet: {os.path.join(run.spec, 'model')} does not exist, so {model_figures} were not made",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
