"""Reader for ngspice wrdata files."""

import re

import numpy as np

from .printed import read_text

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


def _names(columns):
    if isinstance(columns, str):
        columns = [columns]
    try:
        names = list(columns)
    except TypeError as error:
        raise ValueError("columns must be a list of names") from error
    if not names:
        raise ValueError("no columns requested")
    for name in names:
        if not isinstance(name, str) or not name.strip():
            raise ValueError(f"column name {name!r} is not a non-empty string")
    return names


def _is_value(token):
    return bool(_NUMBER.fullmatch(token) or _NON_FINITE.fullmatch(token))


def _table(path, rows):
    width = len(rows[0][1])
    table = np.empty((len(rows), width))
    for index, (line_number, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise ValueError(f"{path} line {line_number} has {len(tokens)} fields, expected {width}")
        for position, token in enumerate(tokens):
            if not _is_value(token):
                raise ValueError(f"{path} line {line_number} field {position + 1} is not a number ({token!r})")
            table[index, position] = float(token)
    return table


def _header_columns(path, header, width, names):
    if len(header) != width:
        raise ValueError(f"{path} header names {len(header)} columns, data has {width}")
    positions = {}
    for position, label in enumerate(header):
        positions.setdefault(label.lower(), []).append(position)
    return {name: positions.get(name.lower(), []) for name in names}


def _plain_columns(path, width, names):
    # Without a header the names are the scale followed by the vectors in wrdata order.
    count = len(names)
    if count < 2:
        raise ValueError("without a header, columns must name the scale and at least one vector")
    if width == count:
        return {name: [position] for position, name in enumerate(names)}
    if width == 2 * (count - 1):
        columns = {name: [2 * position - 1] for position, name in enumerate(names) if position > 0}
        columns[names[0]] = list(range(0, width, 2))
        return columns
    raise ValueError(f"{path} has {width} columns, which does not fit a scale and {count - 1} vectors")


def read_wrdata(path, columns):
    """Columns of a wrdata file as float arrays, keyed by the names in columns.

    With wr_vecnames set the names are looked up in the header (case is ignored).
    Without a header, columns must list the scale and then every vector in the
    order given to wrdata, and both the paired and the wr_singlescale layouts are
    accepted. Complex vectors are only supported with a header.
    """
    names = _names(columns)
    text = read_text(path)

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not rows:
        raise ValueError(f"{path} is empty")

    # A first line without any number is the wr_vecnames header.
    header = None
    if not any(_is_value(token) for token in rows[0][1]):
        header = rows[0][1]
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path} has no data lines")

    table = _table(path, rows)
    width = table.shape[1]
    if header is None:
        positions = _plain_columns(path, width, names)
    else:
        positions = _header_columns(path, header, width, names)

    # pick and check the requested columns
    result = {}
    for name in names:
        found = positions[name]
        if not found:
            raise ValueError(f"{path} has no column {name!r}")
        data = table[:, found[0]]
        for position in found[1:]:
            if not np.array_equal(table[:, position], data):
                raise ValueError(f"{path} has differing columns for {name!r}")
        if not np.all(np.isfinite(data)):
            raise ValueError(f"{path} column {name!r} has a non-finite value")
        result[name] = data.copy()
    return result
