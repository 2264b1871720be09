"""Reading ngspice wrdata files and bench settings, and printing figures."""

import math
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

SETTING = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


class DataError(Exception):
    pass


class Vectors(dict):
    """Vectors of one wrdata file by name, looked up in any case. The scale is the first column."""

    def __init__(self, path, columns):
        super().__init__((name.lower(), values) for name, values in columns.items())
        self.path = Path(path)
        self.scale_name = next(iter(columns))

    def __getitem__(self, name):
        try:
            return super().__getitem__(name.lower())
        except KeyError:
            raise DataError(f"{self.path}: no vector {name} (it has {', '.join(self)})") from None

    def __contains__(self, name):
        return super().__contains__(name.lower())

    def get(self, name, default=None):
        return super().get(name.lower(), default)

    @property
    def scale(self):
        return self[self.scale_name]


def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot be read ({error})") from None


def read_wrdata(path, names=()):
    """Vectors of a file written by wrdata with wr_singlescale and wr_vecnames, checked for the given names."""
    lines = [(number, line) for number, line in enumerate(read_lines(path), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    header = lines[0][1].split()
    if all(parse_number(word) is not None for word in header):
        raise DataError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    # Rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path}, line {number}: {len(fields)} numbers where the header names {len(header)}")
        values = [parse_number(field) for field in fields]
        if None in values:
            raise DataError(f"{path}, line {number}: {line.strip()!r} holds a non-number")
        rows.append(values)
    table = np.array(rows)

    # ngspice writes a complex vector as two columns under the same name
    columns = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name.lower() in (known.lower() for known in columns):
            raise DataError(f"{path}: vector {name} appears twice")
        if column + 1 < len(header) and header[column + 1] == name:
            columns[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            columns[name] = table[:, column]
            column += 1

    vectors = Vectors(path, columns)
    if np.any(np.diff(vectors.scale.real) < 0):
        raise DataError(f"{path}: the scale {vectors.scale_name} does not increase")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise DataError(f"{path}: no vector {', '.join(missing)} (it has {', '.join(columns)})")
    return vectors


def read_settings(path, names=()):
    """Lines 'name = number' that a deck writes beside its data, by lower-case name."""
    settings = {}
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip() or line.lstrip().startswith(("#", "*")):
            continue
        match = SETTING.fullmatch(line)
        value = parse_number(match[2]) if match else None
        if value is None:
            raise DataError(f"{path}, line {number}: {line.strip()!r} is not a name and a plain number")
        name = match[1].lower()
        if name in settings:
            raise DataError(f"{path}, line {number}: {match[1]} is set twice")
        settings[name] = value

    missing = [name for name in names if name.lower() not in settings]
    if missing:
        raise DataError(f"{path}: {', '.join(missing)} not set")
    return settings


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise DataError(f"{name} is not set")
    value = parse_number(text)
    if value is None:
        raise DataError(f"{name} holds {text!r}, not a number")
    return value


def run_folder(arguments):
    """The folder given as the first argument, else $SIGNOFF_DIR."""
    if len(arguments) > 1:
        folder = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        raise DataError("no run folder (give one, or set SIGNOFF_DIR)")
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder")
    return folder


def report(measure, arguments=None):
    """Print the figures that measure(folder) yields as 'name = number' and exit non-zero at the first failure.

    Errors go out as a single line that starts with 'error:', so that signoff reads them as errors and
    never as figures. Numpy warnings are raised as errors for the same reason, because the source line
    that Python prints under a warning can look like 'name = value'.
    """
    arguments = sys.argv if arguments is None else arguments
    try:
        with warnings.catch_warnings(), np.errstate(divide="raise", over="raise", invalid="raise"):
            warnings.simplefilter("error")
            for name, value in measure(run_folder(arguments)):
                value = float(value)
                if not math.isfinite(value):
                    raise DataError(f"{name} came out as {value}")
                print(f"{name} = {value:.6g}", flush=True)
    except Exception as error:
        message = " ".join(f"{type(error).__name__}: {error}".split())
        print(f"error: {Path(arguments[0]).stem}: {message}", file=sys.stderr, flush=True)
        sys.exit(1)
