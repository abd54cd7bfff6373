import os

import numpy as np


class RawFileError(RuntimeError):
    pass


def run_file(given, name):
    """The file named on the command line, else NAME in the folder of the signoff run, else None."""
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, name) if folder else None


def read_raw(path, traces):
    """Return the sweep axis and the named traces of an ngspice raw file as real arrays."""
    names, waves = read_all(path, finite=False)
    lookup = {name.lower(): name for name in names}
    selected = {}
    for trace in traces:
        if trace.lower() not in lookup:
            raise RawFileError(f"{path}: no trace {trace} (has {', '.join(sorted(lookup))})")
        selected[trace] = waves[lookup[trace.lower()]]
        if not np.all(np.isfinite(selected[trace])):
            raise RawFileError(f"{path}: trace {trace} is short or non-finite")
    return waves[names[0]], selected


def read_all(path, finite=True):
    """Every trace of an ngspice binary raw file, with the sweep first and real.

    finite=False lets traces other than the sweep hold NaN, for noise vectors that the kit
    can leave undefined; the caller must then judge them. Only the file's first plot is read.
    """
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    names, values = _read_plot(path)
    if len(names) < 2:
        raise RawFileError(f"{path}: {len(names)} traces, a sweep and at least one more needed")
    waves = {name: values[:, index] for index, name in enumerate(names)}
    waves[names[0]] = np.real(waves[names[0]])
    if waves[names[0]].size == 0 or not np.all(np.isfinite(waves[names[0]])):
        raise RawFileError(f"{path}: empty or non-finite sweep axis")
    if finite:
        for name in names:
            if not np.all(np.isfinite(waves[name])):
                raise RawFileError(f"{path}: trace {name} is short or non-finite")
    return names, waves


def _read_plot(path):
    """Names and a (points, variables) array of the first plot, with the data block read once."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"\nBinary:\n") + 1
    if marker == 0:
        raise RawFileError(f"{path}: not a readable ngspice raw file (no binary data block)")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({error})") from error
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing and line.startswith("\t"):
            parts = line.split()
            if len(parts) < 2:
                raise RawFileError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1])
            continue
        listing = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        listing = key.strip() == "Variables"
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file (header lacks {error})") from error
    if count < 0 or points < 0:
        raise RawFileError(f"{path}: header gives {count} variables and {points} points")
    if len(names) != count:
        raise RawFileError(f"{path}: header lists {len(names)} variables, not {count}")
    kind = np.dtype("<c16") if "complex" in flags else np.dtype("<f8")
    start = marker + len(b"Binary:\n")
    size = points * count * kind.itemsize
    if len(data) - start < size:
        raise RawFileError(f"{path}: trace data is short ({len(data) - start} of {size} bytes)")
    values = np.frombuffer(data, dtype=kind, count=points * count, offset=start)
    return names, values.reshape(points, count).copy()
