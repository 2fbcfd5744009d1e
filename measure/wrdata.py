import numpy as np

from .checks import MeasureError


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        with open(path, encoding="ascii") as file:
            lines = file.read().rstrip().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header must start with 'time', got {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric entry in {line[:60]!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinity in the data")
    return {name: data[:, column] for column, name in enumerate(names)}
