"""Largest gate-oxide voltage of any MOSFET, from ngspice's `show m : vgs vds vbs` table."""

import argparse
import re
import sys

from sitbias.options import read_lines
from sitbias.raw import run_file

ROWS = ("vgs", "vds", "vbs")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ShowTableError(Exception):
    pass


def read_show(path):
    """Every device of the table as (name, vgs, vds, vbs), in the order printed."""
    lines = read_lines(path, ShowTableError)

    devices = []
    block = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0] == "model" or words[0].startswith("BSIM"):
            continue
        if words[0] == "device":
            flush(block, path, devices)
            block = {"names": words[1:], "line": number}
            continue
        if words[0] in ROWS and block is not None:
            values = words[1:]
            if len(values) != len(block["names"]) or not all(NUMBER.match(value) for value in values):
                raise ShowTableError(f"{path}: line {number}: {words[0]} does not give one number for each device")
            if words[0] in block:
                raise ShowTableError(f"{path}: line {number}: {words[0]} given twice for one block")
            block[words[0]] = [float(value) for value in values]
            continue
        raise ShowTableError(f"{path}: line {number} is not part of a show table: {line.strip()[:60]!r}")
    flush(block, path, devices)

    if not devices:
        raise ShowTableError(f"{path}: no device in the table")
    return devices


def flush(block, path, devices):
    if block is None:
        return
    missing = [row for row in ROWS if row not in block]
    if missing:
        raise ShowTableError(f"{path}: block at line {block['line']} lacks {', '.join(missing)}")
    devices.extend(zip(block["names"], *(block[row] for row in ROWS)))


def oxide_voltage(vgs, vds, vbs):
    """Largest voltage across the gate oxide: gate to source, to drain and to body."""
    return max(abs(vgs), abs(vgs - vds), abs(vgs - vbs))


def worst_device(devices):
    name, *voltages = max(devices, key=lambda device: oxide_voltage(*device[1:]))
    return name, oxide_voltage(*voltages)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="show table of the oxide bench (default: $SIGNOFF_DIR/NAME.txt)")
    parser.add_argument("--name", default="oxide", type=figure_name,
                        help="prefix of the printed figures, and the table's name in the run folder (default: oxide)")
    args = parser.parse_args(argv)

    path = run_file(args.table, f"{args.name}.txt")
    if path is None:
        print("oxide: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        devices = read_show(path)
    except ShowTableError as error:
        print(f"oxide: {error}", file=sys.stderr)
        return 1

    name, voltage = worst_device(devices)
    print(f"{args.name}_max_v = {voltage:.4f}")
    print(f"{args.name}_devices = {len(devices)}")
    print(f"{args.name} worst device: {name}")
    return 0


def figure_name(text):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name (lower case, digits and _)")
    return text


if __name__ == "__main__":
    sys.exit(main())
