"""ngspice raw files"""

from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import RawFileError


class Waveforms:
    """Vectors of one ngspice plot, looked up by name without regard to case."""

    def __init__(self, path, analysis, vectors):
        self.path = Path(path)
        self.analysis = analysis
        self._vectors = vectors

    @property
    def names(self):
        return list(self._vectors)

    @property
    def axis(self):
        return next(iter(self._vectors.values()))

    @property
    def time(self):
        return self["time"]

    def __contains__(self, name):
        return name.lower() in self._vectors

    def __getitem__(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise RawFileError(
                self.path, f"no vector {name!r} (the file holds {', '.join(self.names)})"
            ) from None

    def __len__(self):
        return len(self.axis)

    def differential(self, positive, negative):
        return self[positive] - self[negative]


def read_raw(path, required=()):
    """Read a binary or ASCII ngspice raw file holding one plot.

    Every name in `required` must be present. Damaged files raise RawFileError,
    never a partial or empty result.
    """
    path = Path(path)

    # Check the file itself
    if not path.is_file():
        raise RawFileError(path, "file not found")
    if path.stat().st_size == 0:
        raise RawFileError(path, "file is empty")

    # Parse with spicelib
    # spicelib raises KeyError, ValueError and its own exception for damaged
    # files, so every failure while parsing is reported as a RawFileError.
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        plots = raw.get_nr_plots()
        names = raw.get_trace_names()
        analysis = raw.get_plot_name() if plots == 1 else ""
        vectors = {name.lower(): np.asarray(raw.get_wave(name)) for name in names}
    except Exception as error:
        raise RawFileError(
            path, f"not a readable ngspice raw file ({type(error).__name__}: {error})"
        ) from error

    if plots != 1:
        raise RawFileError(path, f"holds {plots} plots, expected exactly one")
    if not vectors:
        raise RawFileError(path, "header lists no vectors")
    flags = [flag.lower() for flag in raw.flags]
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(path, f"header flags {' '.join(raw.flags)!r} give neither real nor complex data")

    # Check the layout, the axis and the data
    axis_name, axis = next(iter(vectors.items()))
    if len(axis) == 0:
        raise RawFileError(path, "file holds no points")
    _check_layout(path, len(vectors), len(axis), "complex" in flags)
    if np.iscomplexobj(axis):
        if np.any(axis.imag != 0):
            raise RawFileError(path, f"axis {axis_name!r} is not real")
        axis = axis.real
        vectors[axis_name] = axis
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) < 0):
        raise RawFileError(path, f"axis {axis_name!r} is not finite and ascending")
    for name, values in vectors.items():
        if len(values) != len(axis):
            raise RawFileError(path, f"vector {name!r} has {len(values)} points, axis has {len(axis)}")
        if not np.all(np.isfinite(values)):
            raise RawFileError(path, f"vector {name!r} holds values that are not finite")

    missing = [name for name in required if name.lower() not in vectors]
    if missing:
        raise RawFileError(
            path, f"no vector {', '.join(missing)} (the file holds {', '.join(vectors)})"
        )
    return Waveforms(path, analysis, vectors)


def _check_layout(path, variables, points, complex_data):
    """Check that the data section holds exactly the points that the header announces.

    spicelib ignores data past the announced points and reads a number cut
    short at the end of an ASCII file, so a damaged file could pass unseen.
    """
    content = path.read_bytes()
    for marker, binary in ((b"\nBinary:\n", True), (b"\nValues:\n", False)):
        start = content.find(marker)
        if start >= 0:
            break
    else:
        raise RawFileError(path, "no Binary: or Values: section")
    data = content[start + len(marker):]

    # Binary rows are float64, complex values two of them
    if binary:
        expected = points * variables * (16 if complex_data else 8)
        if len(data) != expected:
            raise RawFileError(
                path, f"binary section holds {len(data)} bytes, the header announces {expected}"
            )
        return

    # ASCII rows are an index followed by one value a line
    if not data.endswith(b"\n"):
        raise RawFileError(path, "values section ends inside a line")
    fields = len(data.split())
    expected = points * (variables + 1)
    if fields != expected:
        raise RawFileError(path, f"values section holds {fields} fields, the header announces {expected}")
