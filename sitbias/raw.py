import os

import numpy as np
from spicelib import RawRead


class RawFileError(RuntimeError):
    pass


def read_raw(path, traces):
    """Return the sweep axis and the named traces of an ngspice raw file as real arrays."""
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        ordered = raw.get_trace_names()
        names = {name.lower(): name for name in ordered}
        # ngspice writes the sweep first, and a dc sweep's scale is typed as a voltage
        axis = np.real(np.asarray(raw.get_trace(ordered[0]).get_wave(), dtype=complex))
        waves = {}
        for trace in traces:
            if trace.lower() not in names:
                raise RawFileError(f"{path}: no trace {trace} (has {', '.join(sorted(names))})")
            waves[trace] = np.asarray(raw.get_trace(names[trace.lower()]).get_wave())
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({error})") from error

    if axis.size == 0 or not np.all(np.isfinite(axis)):
        raise RawFileError(f"{path}: empty or non-finite sweep axis")
    for trace, wave in waves.items():
        if wave.shape != axis.shape or not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: trace {trace} is short or non-finite")
    return axis, waves


def read_all(path, finite=True):
    """Every trace of an ngspice raw file, real, with the sweep first.

    finite=False lets traces other than the sweep hold NaN, for noise vectors that the kit
    can leave undefined; the caller must then judge them.
    """
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        waves = {name: np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex)) for name in names}
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({error})") from error
    if len(names) < 2 or waves[names[0]].size == 0:
        raise RawFileError(f"{path}: no traces")
    if not np.all(np.isfinite(waves[names[0]])):
        raise RawFileError(f"{path}: non-finite sweep axis")
    for name in names:
        if waves[name].shape != waves[names[0]].shape:
            raise RawFileError(f"{path}: trace {name} is short")
        if finite and not np.all(np.isfinite(waves[name])):
            raise RawFileError(f"{path}: trace {name} is non-finite")
    return names, waves
