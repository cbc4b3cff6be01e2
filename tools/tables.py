# ----------------------------------------------------------------------------
# tables.py  numeric tables written by ngspice's wrdata
# ----------------------------------------------------------------------------
import numpy


class InputError(Exception):
    pass


def read_table(path, columns=None, least_rows=10, least_columns=1, ordered=True):
    """A table of numbers with an optional title row, exactly columns a row
    (or at least least_columns), finite values and, where ordered, column 0
    never running backwards."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise InputError(f"{path}:{number}: not a numeric row")
        if columns is not None and len(values) != columns:
            raise InputError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        if len(values) < least_columns:
            raise InputError(f"{path}:{number}: {len(values)} columns, at least {least_columns} expected")
        rows.append(values)
    if len(rows) < least_rows:
        raise InputError(f"{path}: only {len(rows)} rows")
    if len({len(row) for row in rows}) > 1:
        raise InputError(f"{path}: rows of different lengths")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise InputError(f"{path}: a value is not finite")
    if ordered and numpy.any(numpy.diff(table[:, 0]) < 0):
        raise InputError(f"{path}: time runs backwards")
    return table
