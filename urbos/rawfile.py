# ----------------------------------------------------------------------------
# urbos/rawfile.py  ngspice raw file reading
# ----------------------------------------------------------------------------
"""Read ngspice raw files with spicelib's RawRead (ngspice dialect)."""

from pathlib import Path

import numpy as np


class RawFileError(RuntimeError):
    """A raw file that is missing, cut short or unreadable."""


def read(path, names=None):
    """Return {trace name: numpy array} for a transient or AC raw file.

    Trace names are lower case as ngspice writes them, for example
    'time', 'v(outp)', 'i(vdd)'. When names is given, every one must exist.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"raw file {path} does not exist")
    if path.stat().st_size == 0:
        raise RawFileError(f"raw file {path} is empty")

    from spicelib import RawRead

    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        available = [name.lower() for name in raw.get_trace_names()]
        wanted = available if names is None else [name.lower() for name in names]
        if "time" in available and "time" not in wanted:
            wanted = ["time"] + wanted
        missing = [name for name in wanted if name not in available]
        if missing:
            raise RawFileError(f"raw file {path} lacks {', '.join(missing)}; it has {', '.join(available)}")
        traces = {}
        for name in wanted:
            original = raw.get_trace_names()[available.index(name)]
            traces[name] = np.asarray(raw.get_trace(original).get_wave())
    except RawFileError:
        raise
    except Exception as error:  # spicelib raises many kinds on a damaged file
        raise RawFileError(f"raw file {path} cannot be read: {error}") from error

    lengths = {len(values) for values in traces.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawFileError(f"raw file {path} has traces of unequal or zero length")
    for name, values in traces.items():
        if np.iscomplexobj(values):
            continue
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"raw file {path}: trace {name} holds non-finite values")
    return traces
