# Sign-off's values table

import csv
from pathlib import Path


def row_values(path: Path, row: str, error: type = ValueError) -> list:
    """Every (where, value) of one row in sign-off's spec/values.csv, in the file's order.

    A missing file or a value that is not a number raises the caller's error class.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no values table at {path}")
    try:
        with path.open() as table:
            return [(entry["where"], float(entry["value"])) for entry in csv.DictReader(table) if entry.get("row") == row]
    except (KeyError, ValueError, TypeError, csv.Error) as problem:
        raise error(f"{path}: a value of row {row} is not a number ({problem})") from problem
