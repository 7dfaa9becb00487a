"""ngspice runs and their wrdata tables"""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np


class MeasurementError(Exception):
    """A check that cannot be made, with its one-line reason."""


class Table:
    def __init__(self, path, names, values):
        self.path = path
        self.names = names
        self.values = values

    def __len__(self):
        return self.values.shape[0]

    @property
    def scale(self):
        return self.values[:, 0]

    def column(self, name):
        key = name.lower()
        matches = [index for index, known in enumerate(self.names) if known == key]
        if not matches:
            raise MeasurementError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")

        # A complex vector is written as two columns under one name, so a repeated name is ambiguous.
        if len(matches) > 1:
            raise MeasurementError(f"{self.path}: column {name} appears {len(matches)} times")
        return self.values[:, matches[0]]

    def columns(self, names):
        return {name: self.column(name) for name in names}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read(path, min_rows=1):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise MeasurementError(f"cannot read {path}: {reason}") from None

    # split into header and rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header_number, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: line {header_number} is not a header of column names (wr_vecnames unset?)")

    # parse every row
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} does not parse as numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)

    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows of data, at least {min_rows} needed")
    values = np.array(rows, dtype=float).reshape(len(rows), len(names))
    return Table(path, [name.lower() for name in names], values)


def program():
    return pathlib.Path(sys.argv[0]).stem


def note(message):
    print(f"{program()}: {message}", file=sys.stderr, flush=True)


def report(figures):
    # Check every figure before printing any, so that a failed check leaves no figures behind.
    for name, value in figures:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise MeasurementError(f"figure name {name!r} is not an identifier")
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is undefined ({value})")
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)


def run(main):
    try:
        status = main(sys.argv[1:])
    except MeasurementError as error:
        note(f"FAIL {error}")
        sys.exit(1)
    sys.exit(status or 0)


ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|Undefined parameter|gmin stepping failed|source stepping failed",
                    re.MULTILINE)


def simulate(folder, name, text):
    """Run a deck in batch mode in its folder, and fail on any error that ngspice logs."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    found = ERRORS.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {done.returncode}"
        raise MeasurementError(f"ngspice failed on {deck.name} ({reason}), see {log}")
