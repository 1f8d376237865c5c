# ----------------------------------------------------------------------------
# pending.py: reader of the open-item list
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

TESTS = "tests:"
WILDCARD = "tests:*"

# NAME:CHECK[:ITEM], * allowed anywhere
KEY = re.compile(r"[\w.*-]+:[\w.*/-]+(:\S+)?")
NODE_ID = re.compile(r"[^:\s]+\.py(::[^:\s]+)+")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def parse(text, source="pending"):
    rows = []
    seen = {}

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        where = f"{source}:{number}"
        fields = line.split(None, 1)
        key = fields[0]
        if len(fields) < 2:
            raise PendingError(f"{where}: row {key} has no reason")
        if not KEY.fullmatch(key):
            raise PendingError(
                f"{where}: key {key} is not of the form NAME:CHECK or NAME:CHECK:ITEM")
        if key.startswith(TESTS) and key != WILDCARD \
                and not NODE_ID.fullmatch(key[len(TESTS):]):
            raise PendingError(
                f"{where}: key {key} does not name a pytest node id (tests/FILE.py::TEST)")
        if key in seen:
            raise PendingError(f"{where}: row {key} repeats line {seen[key]}")

        seen[key] = number
        rows.append(Row(key, fields[1], number))

    return rows


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path}: pending list not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: pending list cannot be read ({error})") from None
    return parse(text, str(path))


def expected_failures(rows):
    # The wildcard row only permits tests rows and marks no test.
    return {row.key[len(TESTS):]: row.reason
            for row in rows
            if row.key.startswith(TESTS) and row.key != WILDCARD}
