import logging
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


BRANCH_NAME = re.compile(r"^(.+)#branch$")


def read_raw(path):
    """Return (scale, vectors) from a one-plot ngspice raw file.

    vectors maps lower-case names to arrays, the scale included. The scale is
    real, and the other vectors are complex in an AC plot.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")

    # spicelib logs its own complaints, which would repeat ours on stderr
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plot_count = raw.get_nr_plots()
        if plot_count == 0:
            raise RawFileError(f"{path}: empty or not a raw file")
        if plot_count > 1:
            raise RawFileError(f"{path}: holds {plot_count} plots, expected one")
        names = raw.get_trace_names()
        waves = [np.asarray(raw.get_wave(name)) for name in names]
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: cannot be read ({error})") from error

    # vectors by lower-case name
    vectors = {}
    for name, wave in zip(names, waves):
        key = name.strip().lower()
        if key in vectors:
            raise RawFileError(f"{path}: vector {key} appears twice")
        vectors[key] = wave

    # older ngspice names branch currents vsrc#branch
    for key in list(vectors):
        match = BRANCH_NAME.match(key)
        if match and f"i({match.group(1)})" not in vectors:
            vectors[f"i({match.group(1)})"] = vectors[key]

    scale_name = names[0].strip().lower()
    scale = vectors[scale_name]
    if np.iscomplexobj(scale):
        if np.any(scale.imag != 0):
            raise RawFileError(f"{path}: scale {scale_name} is not real")
        scale = scale.real
    vectors[scale_name] = scale

    # sanity of the data
    if scale.size < 2:
        raise RawFileError(f"{path}: only {scale.size} point(s)")
    for key, wave in vectors.items():
        if wave.shape != scale.shape:
            raise RawFileError(f"{path}: vector {key} has {wave.size} points, scale has {scale.size}")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: vector {key} holds non-finite values")
    # ngspice can repeat a time point, so only a step back is refused
    if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise RawFileError(f"{path}: scale {scale_name} is not increasing")

    return scale, vectors
