# ==========================================================================
# raw.py   ngspice binary raw file reader
# ==========================================================================

from pathlib import Path

import numpy
from spicelib import RawRead


class RawFileError(Exception):
    pass


def read_raw(path, traces=None) -> dict[str, numpy.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: empty raw file")

    # header and plot list
    # The dialect is always given because without it spicelib may read a
    # truncated file silently. Every spicelib error becomes RawFileError.
    # Every trace is read in one pass. Reading them one at a time later
    # costs a pass over the file each, which took 24 GB on a full macro.
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        names = [str(name) for name in raw.get_trace_names()]
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error
    if not names:
        raise RawFileError(f"{path}: raw file holds no plot")

    # requested traces
    by_key = {name.lower(): name for name in names}
    if traces is None:
        wanted = list(by_key)
    else:
        wanted = [str(trace).lower() for trace in traces]
        missing = [trace for trace in wanted if trace not in by_key]
        if missing:
            raise RawFileError(f"{path}: no trace {', '.join(missing)}")

    # trace data
    waves = {}
    try:
        for key in wanted:
            waves[key] = numpy.asarray(raw.get_trace(by_key[key]).get_wave())
    except Exception as error:
        raise RawFileError(f"{path}: unreadable trace data ({error})") from error

    # sanity of the data
    lengths = {len(wave) for wave in waves.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawFileError(f"{path}: traces of unequal or zero length")
    for key, wave in waves.items():
        if not numpy.all(numpy.isfinite(wave)):
            raise RawFileError(f"{path}: trace {key} holds values that are not finite")
    return waves
