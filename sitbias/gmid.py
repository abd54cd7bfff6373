"""gm/ID tables of the 5 V devices, from ngspice sweeps at each corner of the limits file."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sitbias.options import positive, read_toml
from sitbias.raw import RawFileError, read_raw

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
LENGTHS_UM = [0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 2.5
VGS_STEP = 0.01
VGS_MAX = 2.5
COLUMNS = ["l_um", "vgs", "id_w", "gm_id", "gm_gds", "ft_hz", "vdsat", "vth"]
KIT = "sky130"


class GmidError(ValueError):
    pass


def corners_from_limits(path):
    limits = read_toml(path, "limits", GmidError)
    if limits.get("kit") != KIT:
        raise GmidError(f"{path}: kit is {limits.get('kit')!r}, but the tables are built for {KIT!r} only")
    corners = limits.get("corner", [])
    if not corners or not isinstance(corners, list):
        raise GmidError(f"{path}: no [[corner]] entries")
    found = []
    for number, corner in enumerate(corners, 1):
        try:
            found.append((str(corner["name"]), str(corner["process"]), float(corner["temp"])))
        except (KeyError, TypeError, ValueError):
            raise GmidError(f"{path}: corner {number} needs a name, a process and a numeric temp") from None
    return found


def library(pdk_root):
    return os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def kit_processes(pdk_root):
    """Sections of the kit's combined library, one of which each deck names as its process."""
    path = library(pdk_root)
    if not os.path.isfile(path):
        raise GmidError(f"PDK_ROOT must point to the folder that holds sky130A ({path} not found)")
    with open(path) as handle:
        return set(re.findall(r"^\.lib (\S+)", handle.read(), re.M))


def instance(device, index):
    return f"@m.xm{index}.m{DEVICES[device]}"


def sweep_deck(device, process, temp, raw_path, pdk_root):
    """One deck sweeps every length at once; a PMOS is swept with source at the top rail."""
    lib = library(pdk_root)
    area = WIDTH_UM * 0.29
    perimeter = 2 * (WIDTH_UM + 0.29)
    lines = [f"gm/ID sweep {device} {process} {temp:g} C", f".lib {lib} {process}", f".temp {temp:g}"]
    if device == "nfet":
        lines += ["vg g 0 0", f"vd d 0 {VDS}"]
    else:
        lines += ["vs s 0 5", "vg s g 0", f"vd s d {VDS}"]

    saves = []
    for index, length in enumerate(LENGTHS_UM):
        drain, gate, source = ("d", "g", "0") if device == "nfet" else ("d", "g", "s")
        lines.append(
            f"xm{index} {drain}{index} {gate} {source} {source} {DEVICES[device]} "
            f"w={WIDTH_UM} l={length} ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}"
        )
        lines.append(f"vm{index} {drain} {drain}{index} 0")
        name = instance(device, index)
        saves += [f"{name}[gm]", f"{name}[gds]", f"{name}[cgg]", f"{name}[vdsat]", f"{name}[vth]", f"i(vm{index})"]

    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc vg 0 {VGS_MAX} {VGS_STEP}",
        f"write {raw_path} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table_rows(device, raw_path):
    names = []
    for index, _ in enumerate(LENGTHS_UM):
        name = instance(device, index)
        names += [f"{name}[gm]", f"{name}[gds]", f"{name}[cgg]", f"v({name}[vdsat])", f"v({name}[vth])", f"i(vm{index})"]
    vgs, waves = read_raw(raw_path, names)

    rows = []
    for index, length in enumerate(LENGTHS_UM):
        name = instance(device, index)
        current = np.abs(np.real(waves[f"i(vm{index})"]))
        gm = np.real(waves[f"{name}[gm]"])
        gds = np.real(waves[f"{name}[gds]"])
        cgg = np.abs(np.real(waves[f"{name}[cgg]"]))
        vdsat = np.abs(np.real(waves[f"v({name}[vdsat])"]))
        vth = np.abs(np.real(waves[f"v({name}[vth])"]))
        for k in range(vgs.size):
            if current[k] < 1e-12 or gds[k] <= 0 or cgg[k] <= 0:
                continue
            rows.append([
                length, round(vgs[k], 4), current[k] / WIDTH_UM, gm[k] / current[k],
                gm[k] / gds[k], gm[k] / (2 * math.pi * cgg[k]), vdsat[k], vth[k],
            ])
    if not rows:
        raise RawFileError(f"{raw_path}: no point with current, gds and cgg above zero")
    return rows


def build_one(device, corner, out_dir, pdk_root):
    """Sweep one device at one corner and leave its table under a .part name."""
    name, process, temp = corner
    stem = os.path.join(out_dir, f"{device}_{name}")
    with open(stem + ".sp", "w") as handle:
        handle.write(sweep_deck(device, process, temp, stem + ".raw", pdk_root))
    result = subprocess.run(["ngspice", "-b", stem + ".sp"], capture_output=True, text=True)
    with open(stem + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GmidError(f"ngspice failed on {stem}.sp, see {stem}.log")

    rows = table_rows(device, stem + ".raw")
    with open(stem + ".csv.part", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return stem + ".csv.part"


def load_table(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise GmidError(f"cannot read table {path}: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise GmidError(f"{path} is not a csv table: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise GmidError(f"{path}: the first line must be {','.join(COLUMNS)}")

    table = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(value) for value in line]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path}, line {number}: expected {len(COLUMNS)} numbers")
        table.append(dict(zip(COLUMNS, values)))
    if not table:
        raise GmidError(f"{path}: no rows")
    return table


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise GmidError(f"{name} must be a number, not {text!r}") from None


def lookup(table, length, gm_id):
    """Interpolate one length's row at a gm/ID, on the strong-inversion side of the peak."""
    rows = sorted((row for row in table if abs(row["l_um"] - length) < 1e-9), key=lambda row: row["vgs"])
    if not rows:
        raise GmidError(f"no length {length:g} um in the table")
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id"])
    side = rows[peak:]
    values = [row["gm_id"] for row in side]
    if not (min(values) <= gm_id <= max(values)):
        raise GmidError(f"gm/ID {gm_id:g} outside {min(values):.2f} to {max(values):.2f} at L = {length} um")
    for lower, upper in zip(side, side[1:]):
        if upper["gm_id"] <= gm_id <= lower["gm_id"]:
            share = (lower["gm_id"] - gm_id) / (lower["gm_id"] - upper["gm_id"])
            return {key: lower[key] + share * (upper[key] - lower[key]) for key in lower}
    return dict(side[0])


def show(out_dir, device, corner, length, gm_id):
    table = load_table(os.path.join(out_dir, f"{device}_{corner}.csv"))
    row = lookup(table, number(length, "L_UM"), number(gm_id, "GM_ID"))
    print(" ".join(f"{key}={value:.4g}" for key, value in row.items()))


def build(limits, out_dir, jobs):
    corners = corners_from_limits(limits)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    known = kit_processes(pdk_root)
    for name, process, _ in corners:
        if process not in known:
            raise GmidError(f"{limits}: corner {name} names process {process!r}, which the kit does not have")
    if not shutil.which("ngspice"):
        raise GmidError("ngspice is not in PATH")

    os.makedirs(out_dir, exist_ok=True)
    work = [(device, corner) for corner in corners for device in DEVICES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = list(pool.map(lambda job: build_one(job[0], job[1], out_dir, pdk_root), work))

    # Tables are renamed into place only after every sweep has passed, so a failed build
    # never leaves a fresh nfet_tt.csv for make to take as done.
    for part in parts:
        os.replace(part, part.removesuffix(".part"))
        print(f"gmid: wrote {part.removesuffix('.part')}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/sitbias.limits.toml")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=positive, default=4)
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"),
                        help="print one interpolated row of a built table instead of building")
    args = parser.parse_args(argv)

    try:
        if args.lookup:
            show(args.out, *args.lookup)
        else:
            build(args.limits, args.out, args.jobs)
    except (GmidError, RawFileError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
