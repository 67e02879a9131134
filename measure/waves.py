"""Waveforms written by ngspice `wrdata`, read into numpy arrays by vector name."""

from pathlib import Path

import numpy as np


def _number(field, path, line_number):
    try:
        return float(field)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: field {field!r} is not a number") from None


def _is_header(fields):
    for field in fields:
        try:
            float(field)
        except ValueError:
            continue
        return False
    return True


def _layout(header, names, columns, path):
    if header is not None:
        if header[0] != "time":
            raise ValueError(f"{path}: header does not start with a time column: {header}")
        if len(header) != columns:
            raise ValueError(f"{path}: header has {len(header)} names for {columns} columns")
        paired = len(header) % 2 == 0 and all(name == "time" for name in header[0::2])
        found = header[1::2] if paired else header[1:]
        if "time" in found:
            raise ValueError(f"{path}: header mixes time columns and values: {header}")
        if names is not None and list(names) != found:
            raise ValueError(f"{path}: vectors {found} do not match the requested {list(names)}")
        return found, paired

    if names is None:
        raise ValueError(f"{path}: no header line, so the vector names must be given")
    if columns == 2 * len(names):
        return list(names), True
    if columns == len(names) + 1:
        return list(names), False
    raise ValueError(f"{path}: {columns} columns fit neither layout for {len(names)} vectors")


def read_wrdata(path, names=None):
    """Return {"time": t, name: values, ...} from a transient `wrdata` file.

    Both layouts are read: a time column before every vector (the default) and one time
    column for all vectors (`set wr_singlescale`). A header line (`set wr_vecnames`) gives
    the names, otherwise `names` must list them in the order they were written.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file at {path}")
    if names is not None:
        names = [str(name).lower() for name in names]
        if not names or len(set(names)) != len(names):
            raise ValueError(f"vector names must be distinct and not empty: {names}")

    header = None
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None and not rows and _is_header(fields):
            header = [field.lower() for field in fields]
            continue
        if rows and len(fields) != len(rows[0]):
            raise ValueError(
                f"{path}:{line_number}: {len(fields)} fields where earlier rows have {len(rows[0])}")
        rows.append([_number(field, path, line_number) for field in fields])

    if not rows:
        raise ValueError(f"{path}: no data rows")
    if len(rows) < 2:
        raise ValueError(f"{path}: a single data row is no waveform")
    table = np.array(rows)
    vectors, paired = _layout(header, names, table.shape[1], path)

    # time columns
    time = table[:, 0]
    if paired:
        for column in range(2, table.shape[1], 2):
            if not np.array_equal(table[:, column], time):
                raise ValueError(f"{path}: time column {column + 1} differs from the first")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]

        # without a header, paired columns for n vectors look like one time column for 2n - 1
        if header is None and any(np.array_equal(column, time) for column in values.T):
            raise ValueError(f"{path}: a value column equals the time column, so the layout is unclear")

    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data contains NaN or infinity")
    if np.any(np.diff(time) <= 0):
        step = int(np.argmax(np.diff(time) <= 0))
        raise ValueError(f"{path}: time is not increasing after {time[step]:.6e} s")

    waves = {"time": time}
    for index, name in enumerate(vectors):
        waves[name] = values[:, index].copy()
    return waves
