# -----------------------------------------------------------------------------
# record.py    Reader for ngspice wrdata records
# -----------------------------------------------------------------------------

from collections.abc import Mapping
from pathlib import Path

import numpy as np

TIME = "time"


class RecordError(ValueError):
    """A record file that cannot be measured."""


class Record(Mapping):
    """Columns of one record, looked up by their ngspice vector names."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self._columns = dict(columns)

    def __getitem__(self, name):
        try:
            return self._columns[name]
        except KeyError:
            raise RecordError(
                f"{self.path}: no column {name!r} "
                f"(columns: {', '.join(self._columns)})") from None

    def __iter__(self):
        return iter(self._columns)

    def __len__(self):
        return len(self._columns)

    @property
    def time(self):
        return self[TIME]

    @property
    def rows(self):
        return len(self.time)


def read_record(path, columns=None):
    """Read a wrdata record written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read the record ({error})") from None

    numbered = [(number, line.split())
                for number, line in enumerate(text.splitlines(), start=1)]
    numbered = [(number, fields) for number, fields in numbered if fields]

    # Leading comment lines are skipped, the generated test records carry one.
    while numbered and numbered[0][1][0].startswith("#"):
        numbered.pop(0)
    if not numbered:
        raise RecordError(f"{path}: empty record")

    # header
    header_line, names = numbered[0]
    if any(_is_number(name) for name in names):
        raise RecordError(
            f"{path}:{header_line}: first line is not a row of vector names "
            f"(the bench must set wr_vecnames)")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise RecordError(f"{path}: repeated columns {', '.join(duplicates)}")
    if names[0] != TIME:
        raise RecordError(
            f"{path}: first column is {names[0]!r}, expected {TIME!r} "
            f"(the bench must set wr_singlescale)")

    wanted = list(names) if columns is None else [TIME, *columns]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise RecordError(
            f"{path}: no column {', '.join(repr(name) for name in missing)} "
            f"(columns: {', '.join(names)})")

    # rows
    body = numbered[1:]
    if not body:
        raise RecordError(f"{path}: empty record, header only")
    width = len(names)
    for number, fields in body:
        if len(fields) != width:
            raise RecordError(
                f"{path}:{number}: {len(fields)} fields in a row, "
                f"the header names {width}")

    tokens = [token for _, fields in body for token in fields]
    try:
        data = np.array(tokens, dtype=np.float64).reshape(len(body), width)
    except ValueError:
        for number, fields in body:
            for token in fields:
                if not _is_number(token):
                    raise RecordError(
                        f"{path}:{number}: non-numeric entry {token!r}") from None
        raise

    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise RecordError(
            f"{path}:{body[row][0]}: {names[column]} is {body[row][1][column]}")

    time = data[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 1
        raise RecordError(
            f"{path}:{body[row][0]}: time is not increasing "
            f"({time[row - 1]:.7e} then {time[row]:.7e})")

    index = {name: position for position, name in enumerate(names)}
    return Record(path, {name: data[:, index[name]].copy()
                         for name in dict.fromkeys(wanted)})


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True

