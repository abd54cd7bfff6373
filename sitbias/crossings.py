"""Testbench runs at the corner crossings, made by signoff sim on the crossing configuration."""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tempfile

from sitbias.options import positive, read_toml

CONFIG = "crossings/sitbias.toml"

CROSSINGS = [
    "slow_cold_passives_low",
    "fast_hot_passives_high",
    "nfast_pslow_hot",
    "nslow_pfast_hot",
    "nfast_pslow_cold",
    "nslow_pfast_cold",
    "nslow_pfast_cold_vddl_low",
]
SKEWS = ["nfast_pslow_hot", "nslow_pfast_hot", "nfast_pslow_cold", "nslow_pfast_cold"]
LIMIT_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

REASONS = {
    "slow_cold_passives_low": "slow and cold transistors against low passives",
    "fast_hot_passives_high": "fast and hot transistors at the low supply against high passives",
    "nfast_pslow_hot": "skew at the low supply and hot, where the ibias pin sits lowest",
    "nslow_pfast_hot": "skew at the low supply and hot, where the OTA pair has the least headroom",
    "nfast_pslow_cold": "skew at the high supply and cold",
    "nslow_pfast_cold": "skew at the high supply and cold",
    "nslow_pfast_cold_vddl_low": "the level shifter's hardest flip: slow NMOS pull-downs driven from the lowest vddl against fast PMOS at 5.5 V",
    "tt": "corner of the limits",
    "ss_hot": "corner of the limits, also for the wake with ncs forced to vdd",
    "ss_cold": "corner of the limits",
    "ff_cold": "corner of the limits, also for the wake with ncs forced to vdd",
}


@dataclasses.dataclass(frozen=True)
class Step:
    bench: str
    corners: tuple
    samples: int = 0
    sweep: tuple = ()  # (name, (values, ...)) pairs, passed as --at

    def command(self, config, jobs):
        words = ["signoff", "sim", config, self.bench, "--corner", ",".join(self.corners), "--samples", str(self.samples), "-j", str(jobs)]
        for name, values in self.sweep:
            words += ["--at", f"{name}={','.join(values)}"]
        return words

    def points(self):
        """Every (corner, conditions) pair that the step must leave figures for."""
        combos = [{}]
        for name, values in self.sweep:
            combos = [combo | {name: float(value)} for combo in combos for value in values]
        return [(corner, combo) for corner in self.corners for combo in combos]


# The dc runs take in the corners of the limits too, so that the ibias pin's range covers both.
# stb runs at every output level of the phase-margin row, and the report names the hardest.
PLAN = [
    Step("dc", tuple(CROSSINGS + LIMIT_CORNERS)),
    Step("psr", tuple(CROSSINGS)),
    Step("step", tuple(CROSSINGS)),
    Step("stb", tuple(CROSSINGS), sweep=(("vset", ("1.5", "2.25", "3.0")),)),
    Step("startup", tuple(CROSSINGS), sweep=(("vdd", ("4.5", "5.5")),)),
    Step("inl", tuple(SKEWS)),
    Step("wake_ncs", ("ff_cold", "ss_hot", "nslow_pfast_cold_vddl_low")),
    Step("ota_margin", tuple(CROSSINGS)),
    Step("ota_margin", ("nslow_pfast_hot",), samples=30),
    Step("ground", tuple(CROSSINGS)),
    Step("limit", tuple(CROSSINGS)),
    Step("short", tuple(CROSSINGS)),
]

# Figures shown in the report, each of which must be printed
FIGURES = {
    "dc": ["gain", "offset_mv", "ibias_v"],
    "psr": ["psrr_10k_db", "psrr_1meg_db", "psrr_worst_db"],
    "step": ["peak_mv"],
    "stb": ["pm_deg", "crossover_khz", "gain_margin_db"],
    "startup": ["off_mv", "wake_us", "peak_after_v"],
    "inl": ["inl_mv"],
    "wake_ncs": ["ncs_at_en_v", "out_before_en_v", "peak_after_v", "wake_us"],
    "ota_margin": ["margin_v", "tail_v", "mirror_v"],
    "ground": ["ground_shift_uv", "gnd_rejection_10k_db", "gnd_rejection_1meg_db", "agnd_current_ua"],
    "limit": ["limit_onset_mv", "onset_drawn_ma", "onset_pushed_ma"],
    "short": ["short_source_ma", "short_sink_ma", "overshoot_mv", "recovery_error_mv", "short_ringing_ma"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(\w+)=(none|({NUMBER})(?:\.\.({NUMBER})\(sigma ({NUMBER})\))?)")
LABEL = re.compile(r"^(\w+) ([\w.+-]+)((?: \w+=\S+)*)( mismatch)?: (.*)$")
NETLISTS = re.compile(r"^Not a sign-off\. (?:Schematic of (.*)|Configured netlists|Extracted netlists); runs in (\S+)$")


class CrossingError(Exception):
    pass


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    changes: dict
    mismatch: bool
    figures: dict  # name: (least, greatest, sigma or None)

    @property
    def label(self):
        words = [self.corner, *(f"{name}={value:g}" for name, value in self.changes.items())]
        return " ".join(words + ["(mismatch samples)"] * self.mismatch)


# KIT SKEWS

def skew(process, pdk_root):
    """Which way each g5v0d10v5 device moves in the kit's process file, judged against the kit's own ss file."""
    folder = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "continuous")
    shifts = {name: _vth_shifts(os.path.join(folder, f"parameters_fet_{name}.spice")) for name in (process, "ss")}
    found = {}
    for device in ("nfet", "pfet"):
        shift, slow = shifts[process][device], shifts["ss"][device]
        found[device] = "typical" if shift == 0 else "slow" if (shift > 0) == (slow > 0) else "fast"
    return found


def _vth_shifts(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CrossingError(f"cannot read the kit's {path}: {error.strerror}") from None
    shifts = {}
    for device in ("nfet", "pfet"):
        match = re.search(rf"^\.param sw_vth0_sky130_fd_pr__{device}_g5v0d10v5 = \{{0\.0\+corner_factor\*({NUMBER})\}}", text, re.M)
        if not match:
            raise CrossingError(f"{path}: no vth0 shift for {device}_g5v0d10v5")
        shifts[device] = float(match[1])
    return shifts


def describe(process, pdk_root):
    if process in ("tt", "ss", "ff"):
        return {"tt": "typical", "ss": "slow NMOS and PMOS", "ff": "fast NMOS and PMOS"}[process]
    devices = skew(process, pdk_root)
    return f"{devices['nfet']} NMOS, {devices['pfet']} PMOS"


# CONFIGURATION

def load(path):
    """Corners, rows and cells of a configuration with its includes, as signoff adds them up."""
    table = read_toml(path, "configuration", CrossingError)
    included = table.get("include", [])
    library = table.get("library", {})
    found = {
        "include": [included] if isinstance(included, str) else included,
        "corner": table.get("corner", []),
        "spec": table.get("spec", []),
        "cells": library.get("cells", []) if isinstance(library, dict) else None,
    }
    for key, values in found.items():
        if not isinstance(values, list):
            raise CrossingError(f"{path}: {key} is not a list")

    merged = {"corner": [], "spec": [], "cells": []}
    for other in found.pop("include"):
        if not isinstance(other, str):
            raise CrossingError(f"{path}: include {other!r} is not a path")
        for key, values in load(other).items():
            merged[key] += values
    for key, values in found.items():
        merged[key] += values
    return merged


def check(config, pdk_root):
    """Refuse a configuration that the report could not be written from, before the runs start."""
    declared, processes = set(), {"sf", "fs"}
    for entry in config["corner"]:
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) for key in ("name", "process")):
            raise CrossingError(f"every corner needs a name and a process: {entry!r}")
        if not all(isinstance(entry.get(key), (int, float)) for key in ("vdd", "temp")):
            raise CrossingError(f"corner {entry['name']} needs a numeric vdd and temp")
        if entry["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise CrossingError(f"corner {entry['name']} has unknown process {entry['process']!r}")
        declared.add(entry["name"])
        processes.add(entry["process"])
    for process in sorted(processes):
        describe(process, pdk_root)

    planned = dict.fromkeys(corner for step in PLAN for corner in step.corners)
    missing = [name for name in planned if name not in declared]
    if missing:
        raise CrossingError(f"no corner {', '.join(missing)} in the configuration")
    for row in config["spec"]:
        if not isinstance(row, dict) or "name" not in row or not all(
                isinstance(row[key], (int, float)) for key in ("min", "max") if key in row):
            raise CrossingError(f"spec row {row!r} needs a name and numeric limits")
    if not all(isinstance(name, str) for name in config["cells"]):
        raise CrossingError("library cells must be names")


def writable(path):
    """Refuse a report path that could not be written, before the runs start."""
    folder = os.path.dirname(path) or "."
    if not os.path.basename(path) or os.path.isdir(path):
        raise CrossingError(f"report {path!r} names a folder, not a file")
    if not os.path.isdir(folder):
        state = "is not a folder" if os.path.exists(folder) else "does not exist"
        raise CrossingError(f"report folder {folder} {state}")
    try:
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise CrossingError(f"cannot write in report folder {folder}: {error.strerror}") from None


# SIGNOFF OUTPUT

def parse(step, text):
    """The runs of one step from what signoff sim printed, and the blocks it simulated from schematics."""
    runs, schematic = [], None
    for line in text.splitlines():
        if netlists := NETLISTS.match(line):
            listed = netlists[1] or ""
            if re.search(r" and \d+ more$", listed):
                raise CrossingError(f"signoff cut the list of schematic blocks short: {line}")
            schematic = [name for name in listed.split(", ") if name]
            continue
        match = LABEL.match(line)
        if not match or match[1] != step.bench:
            continue
        changes = {}
        for word in match[3].split():
            name, value = word.split("=", 1)
            try:
                changes[name] = float(value)
            except ValueError:
                raise CrossingError(f"{step.bench} at {match[2]}: unreadable condition {word}") from None
        runs.append(Run(step.bench, match[2], changes, bool(match[4]), _figures(step.bench, match[2], match[5])))
    if schematic is None:
        raise CrossingError(f"{step.bench}: signoff did not say which netlists it simulated")
    _check(step, runs)
    return runs, schematic


def _figures(bench, corner, summary):
    words = summary.split(", ")
    matches = [VALUE.fullmatch(word) for word in words]
    if not all(matches):
        raise CrossingError(f"{bench} at {corner} failed: {summary}")
    figures = {}
    for match in matches:
        if match[2] == "none":
            figures[match[1]] = None
        else:
            least = float(match[3])
            figures[match[1]] = (least, float(match[4]) if match[4] else least, float(match[5]) if match[5] else None)
    return figures


def _check(step, runs):
    for corner, changes in step.points():
        found = [run for run in runs if run.corner == corner and run.changes == changes and run.mismatch == bool(step.samples)]
        where = " ".join([step.bench, corner, *(f"{name}={value:g}" for name, value in changes.items())])
        if len(found) != 1:
            raise CrossingError(f"{where}: signoff printed {len(found)} results, not one")
        missing = [name for name in FIGURES[step.bench] if found[0].figures.get(name) is None]
        if missing:
            raise CrossingError(f"{where}: no figure {', '.join(missing)}")


# LIMITS

def flags(run, rows):
    """Words for each shown figure that lies past a limit of a row on it. Rows with a statistic judge a spread, not a run."""
    found = []
    for name in FIGURES[run.bench]:
        least, greatest, _ = run.figures[name]
        for row in rows:
            if row.get("figure") != f"{run.bench}.{name}" or "statistic" in row:
                continue
            kind = " (stretch)" if row.get("stretch") else ""
            if "min" in row and least < row["min"]:
                found.append(f"{name} {least:.5g} below {row['min']:g} of {row['name']}{kind}")
            if "max" in row and greatest > row["max"]:
                found.append(f"{name} {greatest:.5g} above {row['max']:g} of {row['name']}{kind}")
    return found


# REPORT

def _value(figure):
    least, greatest, sigma = figure
    if sigma is None:
        return f"{least:.5g}"
    return f"{least:.5g} to {greatest:.5g} (sigma {sigma:.3g})"


def report(results, config, pdk_root):
    corners = {entry["name"]: entry for entry in config["corner"]}
    schematic = sorted({name for _, _, listed in results for name in listed})
    extracted = [name for name in config["cells"] if name not in schematic]
    shown = list(dict.fromkeys(run.corner for _, runs, _ in results for run in runs))

    lines = [
        "# Corner crossings",
        "",
        "This file is generated by `make crossings` (sitbias/crossings.py), which runs `signoff sim` on crossings/sitbias.toml",
        "for each testbench below and writes down what it prints. Do not edit it by hand.",
        "",
        f"Blocks simulated from the schematic: {', '.join(schematic) or 'none'}.",
        f"Blocks simulated from the extracted layout: {', '.join(extracted) or 'none'}.",
        "",
        "The kit's skewed corners are named here by what the devices do, as read from the kit's parameter files.",
        "For g5v0d10v5 devices the kit's sf corner gives a "
        + describe("sf", pdk_root).replace(",", " and a")
        + ", and fs gives a "
        + describe("fs", pdk_root).replace(",", " and a")
        + ".",
        "",
        "## Crossings",
        "",
        "| Corner | Process | Devices | vdd (V) | Temperature (C) | Passives | vddl (V) | Why |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in shown:
        entry = corners[name]
        passives = entry.get("res", "typical")
        vddl = entry.get("params", {}).get("vddl", "")
        lines.append(f"| {name} | {entry['process']} | {describe(entry['process'], pdk_root)} | {entry['vdd']:g} | {entry['temp']:g} "
                     f"| {passives} | {vddl} | {REASONS.get(name, '')} |")

    past = []
    lines += ["", "## Results", "", "A figure past the limit of its row is marked in bold."]
    for step, runs, _ in results:
        title = step.bench + (f", {step.samples} mismatch samples" if step.samples else "")
        sweep = [name for name, _ in step.sweep]
        lines += ["", f"### {title}", "", "| Corner | " + " | ".join(sweep + FIGURES[step.bench]) + " |", "|---" * (1 + len(sweep) + len(FIGURES[step.bench])) + "|"]
        for run in runs:
            marked = flags(run, config["spec"])
            past += [f"{step.bench} at {run.label}: {words}" for words in marked]
            cells = [f"{run.changes[name]:g}" for name in sweep]
            for name in FIGURES[step.bench]:
                text = _value(run.figures[name])
                cells.append(f"**{text}**" if any(words.startswith(f"{name} ") for words in marked) else text)
            lines.append(f"| {run.corner} | " + " | ".join(cells) + " |")
        if step.bench == "stb":
            worst = min(runs, key=lambda run: run.figures["pm_deg"][0])
            lines += ["", f"The least phase margin is {worst.figures['pm_deg'][0]:.5g} degrees, at {worst.label}."]

    lines += ["", "## Past a limit", ""]
    lines += [f"- {words}" for words in past] or ["No figure is past the limit of its row."]

    pins = [(run.figures["ibias_v"][0], run.corner) for step, runs, _ in results if step.bench == "dc" for run in runs]
    if pins:
        low, high = min(pins, key=lambda pin: pin[0]), max(pins, key=lambda pin: pin[0])
        lines += ["", "## ibias pin", "",
                  f"With 10 uA drawn, the ibias pin sits between {low[0]:.3f} V ({low[1]}) and {high[0]:.3f} V ({high[1]})",
                  "over the corners of the limits and the crossings."]
    return "\n".join(lines) + "\n", past


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--report", default="doc/crossings.md")
    parser.add_argument("--jobs", type=positive, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CrossingError("PDK_ROOT is not set")
        if not os.path.isdir(os.path.join(pdk_root, "sky130A")):
            raise CrossingError(f"PDK_ROOT must point to the folder that holds sky130A, not {pdk_root}")
        config = load(args.config)
        check(config, pdk_root)
        writable(args.report)
        if not shutil.which("signoff"):
            raise CrossingError("signoff is not in PATH")
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    results = []
    try:
        for step in PLAN:
            command = step.command(args.config, args.jobs)
            print("$ " + " ".join(command), flush=True)
            done = subprocess.run(command, capture_output=True, text=True)
            print(done.stdout + done.stderr, end="", flush=True)
            # signoff exits 1 when a row misses its limit at a crossing, which the report marks.
            if done.returncode not in (0, 1):
                raise CrossingError(f"{' '.join(command)} exited {done.returncode}")
            runs, schematic = parse(step, done.stdout)
            results.append((step, runs, schematic))
        text, past = report(results, config, pdk_root)

        # The report is written only after every run has passed, and renamed into place so that
        # a failed write leaves the last one whole.
        with open(args.report + ".part", "w") as handle:
            handle.write(text)
        os.replace(args.report + ".part", args.report)
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    print(f"crossings: {args.report} written; {len(past)} figures past a limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
