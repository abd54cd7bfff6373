import os

import numpy as np
from spicelib import RawRead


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
    """Every trace of an ngspice raw file, with the sweep first and real.

    finite=False lets traces other than the sweep hold NaN, for noise vectors that the kit
    can leave undefined; the caller must then judge them.
    """
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        waves = {name: np.asarray(raw.get_trace(name).get_wave()) for name in names}
        # ngspice writes the sweep first, and a dc sweep's scale is typed as a voltage
        waves[names[0]] = np.real(np.asarray(waves[names[0]], dtype=complex))
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({error})") from error
    if len(names) < 2 or waves[names[0]].size == 0 or not np.all(np.isfinite(waves[names[0]])):
        raise RawFileError(f"{path}: empty or non-finite sweep axis")
    for name in names:
        if waves[name].shape != waves[names[0]].shape:
            raise RawFileError(f"{path}: trace {name} is short or non-finite")
        if finite and not np.all(np.isfinite(waves[name])):
            raise RawFileError(f"{path}: trace {name} is short or non-finite")
    return names, waves
