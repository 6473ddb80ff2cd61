# ------------------------------------------------------------------------------
# wrdata.py  --  reader for ngspice wrdata text files
# ------------------------------------------------------------------------------
"""ngspice's wrdata writes a (scale, value) column pair for each vector."""
import math
from pathlib import Path


class DataError(Exception):
    """A data file is missing, empty or garbled."""


def read_vectors(path, count):
    """Return the scale and `count` value columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    scale, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise DataError(f"{path}:{number}: {len(words)} columns, expected {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value not finite")
        scale.append(values[0])
        for index in range(count):
            columns[index].append(values[2 * index + 1])
    if not scale:
        raise DataError(f"{path}: no data")
    return scale, columns


def read_scalar(path, name):
    """Return the number printed as 'name = number' in a log or text file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    found = None
    for line in path.read_text().splitlines():
        key, equal, value = line.partition("=")
        if equal and key.strip() == name:
            try:
                found = float(value.split()[0])
            except (ValueError, IndexError):
                raise DataError(f"{path}: '{name}' is not a number: '{line.strip()}'") from None
    if found is None or not math.isfinite(found):
        raise DataError(f"{path}: no value for '{name}'")
    return found
