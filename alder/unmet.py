"""Print the committed list of unmet figures (reports/unmet.md), one row a line.

    python -m alder.unmet [FILE]

Every Markdown table row in FILE whose header is `| id | target | measured | netlist / bench |
source |` is one unmet figure. A malformed file (wrong column count, an empty cell, a measured value
without a number, a duplicate or badly formed id, no rows at all) prints one line naming the file
and the problem and exits 2. Standard library only.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

COLUMNS = ("id", "target", "measured", "netlist / bench", "source")
DEFAULT = Path(__file__).resolve().parent.parent / "reports" / "unmet.md"
ID_RE = re.compile(r"^[a-z0-9][a-z0-9_.+-]*$")
SEP_RE = re.compile(r"^:?-{3,}:?$")


class UnmetError(Exception):
    """A malformed unmet list; the message names the file and the problem."""


def _cells(line: str) -> list[str]:
    body = line.strip()
    body = body[1:-1] if body.endswith("|") and len(body) > 1 else body[1:]
    return [c.strip() for c in body.split("|")]


def parse(path: Path | str = DEFAULT) -> list[dict[str, str]]:
    """Rows of the unmet list as dicts keyed by COLUMNS; UnmetError if malformed."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as exc:
        raise UnmetError(f"{path}: cannot read: {exc.strerror or exc}") from None
    rows: list[dict[str, str]] = []
    seen: dict[str, int] = {}
    for no, line in enumerate(lines, 1):
        if not line.lstrip().startswith("|"):
            continue
        cells = _cells(line)
        if [c.lower() for c in cells] == list(COLUMNS) or all(SEP_RE.match(c) for c in cells):
            continue
        where = f"{path}:{no}"
        if len(cells) != len(COLUMNS):
            raise UnmetError(f"{where}: row has {len(cells)} columns, expected {len(COLUMNS)} "
                             f"({' | '.join(COLUMNS)})")
        row = dict(zip(COLUMNS, cells))
        for col in COLUMNS:
            if not row[col]:
                raise UnmetError(f"{where}: row '{row['id'] or '?'}' has no {col} value")
        if not ID_RE.match(row["id"]):
            raise UnmetError(f"{where}: bad id '{row['id']}' (lower case, digits, _ . + -)")
        if not re.search(r"\d", row["measured"]):
            raise UnmetError(f"{where}: row '{row['id']}' has no measured figure (no number)")
        if row["id"] in seen:
            raise UnmetError(f"{where}: duplicate id '{row['id']}' (first at line {seen[row['id']]})")
        seen[row["id"]] = no
        rows.append(row)
    if not rows:
        raise UnmetError(f"{path}: no rows (expected a table | {' | '.join(COLUMNS)} |)")
    return rows


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0]) if args else DEFAULT
    try:
        rows = parse(path)
    except UnmetError as exc:
        print(f"unmet: {exc}", file=sys.stderr)
        return 2
    try:
        shown = path.resolve().relative_to(DEFAULT.parent.parent)
    except ValueError:
        shown = path
    print(f"Unmet figures ({len(rows)} rows, {shown}):")
    for r in rows:
        print(f"{r['id']}: {r['target']} | {r['measured']} | {r['netlist / bench']} | {r['source']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
