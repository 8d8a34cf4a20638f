import math


class WaveformError(Exception):
    pass


def read_columns(path, names, scale="time"):
    """The named columns of an ngspice wrdata file with a header line, as lists of floats.
    The scale column (time, or frequency for an AC run) must be among the names and rise."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}")

    if not lines:
        raise WaveformError(f"{path}: empty file")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise WaveformError(f"{path}: no column {name} in {header}")
    indices = [header.index(name) for name in names]
    time_position = names.index(scale)

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: expected {len(header)} columns")
        try:
            values = [float(fields[index]) for index in indices]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        times = columns[time_position]
        if times and values[time_position] <= times[-1]:
            raise WaveformError(f"{path}:{number}: {scale} does not increase")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[time_position]) < 3:
        raise WaveformError(f"{path}: too few samples")
    return columns
