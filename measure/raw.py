from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasureError(RuntimeError):
    pass


SCALES = ("time", "frequency")


def _candidates(name):
    name = name.casefold()
    keys = [name, f"v({name})", f"i({name})"]
    if len(name) > 3 and name[0] in "vi" and name[1] == "(" and name[-1] == ")":
        keys.append(name[2:-1])
    return keys


def _open(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: raw file is missing")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: raw file is empty")

    # spicelib reads lazily, so a short data section only shows up in get_trace
    try:
        raw = RawRead(str(path), verbose=False)
        plots = raw.get_nr_plots()
        stored = raw.get_trace_names()
    except Exception as error:
        raise MeasureError(f"{path}: spicelib cannot read it ({error})") from error
    if plots != 1:
        raise MeasureError(f"{path}: holds {plots} plots, expected exactly one")
    return path, raw, stored


def names(path):
    """The names of the traces in a raw file, as stored."""
    return list(_open(path)[2])


def read(path, names):
    path, raw, stored = _open(path)

    # ngspice writes a let vector of voltage or current type as v(name) or i(name)
    by_key = {}
    for stored_name in stored:
        by_key.setdefault(stored_name.casefold(), stored_name)

    traces = {}
    for name in names:
        found = next((by_key[key] for key in _candidates(name) if key in by_key), None)
        if found is None:
            raise MeasureError(f"{path}: no trace {name} (it holds {', '.join(stored)})")
        try:
            wave = np.asarray(raw.get_trace(found).get_wave(0))
        except Exception as error:
            raise MeasureError(f"{path}: trace {found} is unreadable ({error})") from error

        if name.casefold() in SCALES:
            wave = wave.real
        wave = wave.astype(complex if np.iscomplexobj(wave) else float)

        if wave.size == 0:
            raise MeasureError(f"{path}: trace {found} is empty")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: trace {found} holds NaN or inf")
        if name.casefold() in SCALES and np.any(np.diff(wave) < 0):
            raise MeasureError(f"{path}: scale {found} does not ascend")
        traces[name] = wave

    lengths = {wave.size for wave in traces.values()}
    if len(lengths) > 1:
        raise MeasureError(f"{path}: traces differ in length")
    return traces
