# ------------------------------------------------------------------------------
# wrdata.py  --  reader for ngspice wrdata text files
# ------------------------------------------------------------------------------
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


def whole_period_mean(values, count):
    """Mean of the last `count` reads, which must span whole chopper periods."""
    if count % 2 or count <= 0:
        raise DataError(f"a mean over {count} clk periods is not over whole chopper periods")
    if len(values) < count:
        raise DataError(f"{len(values)} samples, {count} needed for the mean")
    return sum(values[-count:]) / count
