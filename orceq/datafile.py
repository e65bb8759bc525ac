"""ngspice wrdata reader."""

import numpy as np


class DataError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Return (names, columns) of a wrdata file written with wr_singlescale and wr_vecnames.

    Rows that repeat the previous scale value are dropped in favour of the last of them.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    # check header
    names = lines[0]
    if all(_is_number(name) for name in names):
        raise DataError(f"{path}: no header line of vector names")

    # parse rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than 2 data rows")
    columns = np.array(rows).T
    if not np.all(np.isfinite(columns)):
        raise DataError(f"{path}: non-finite value")

    # keep the last of rows with equal scale values
    # wrdata prints 9 significant digits by default, so two steps close to a breakpoint
    # late in a long transient can print the same time.
    step = np.diff(columns[0])
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 3
        raise DataError(f"{path}:{row}: scale column {names[0]} goes backwards")
    columns = columns[:, np.append(step > 0, True)]
    if columns.shape[1] < 2:
        raise DataError(f"{path}: fewer than 2 distinct {names[0]} values")
    return names, columns


def read_waveform(path):
    """Return time and one value, or the difference p - n when the file has two value columns."""
    names, columns = read_wrdata(path)
    if len(columns) == 2:
        return columns[0], columns[1]
    if len(columns) == 3:
        return columns[0], columns[1] - columns[2]
    raise DataError(f"{path}: expected time and 1 or 2 value columns, found {len(columns) - 1}")


def read_ratio(path):
    """Return frequency and one complex vector, or the ratio second/first of two complex vectors."""
    names, columns = read_wrdata(path)
    if len(columns) == 3:
        return columns[0], columns[1] + 1j * columns[2]
    if len(columns) == 5:
        first = columns[1] + 1j * columns[2]
        second = columns[3] + 1j * columns[4]
        if np.any(first == 0):
            raise DataError(f"{path}: zero in the divisor column {names[1]}")
        return columns[0], second / first
    raise DataError(f"{path}: expected frequency and 1 or 2 complex vectors, found {len(columns) - 1} columns")


def write_wrdata(path, names, columns):
    """Write columns in the wrdata layout, for tests and generated cases."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
