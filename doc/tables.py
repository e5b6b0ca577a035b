# ----------------------------------------------------------------------------
# tables.py  --  sign-off table into the README and datasheet
# ----------------------------------------------------------------------------

# Usage: python3 doc/tables.py build/signoff/ourcolsd/spec/table.md
# Replaces the text between the markers in README.md and doc/datasheet.rst.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARKDOWN = ("<!-- table from doc/tables.py -->", "<!-- end of table -->")
RST = (".. table from doc/tables.py", ".. end of table")


def read_rows(path):
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 3 or not set(lines[1].replace("|", "").strip()) <= set("-: "):
        raise SystemExit(f"{path}: no table")
    rows = [[cell.strip() for cell in line.strip("|").replace("\\|", "\0").split("|")] for line in lines]
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise SystemExit(f"{path}: rows of unequal width")
    return lines, [[cell.replace("\0", "\\|") for cell in row] for row in rows if row is not rows[1]]


def replace(path, markers, body):
    text = path.read_text()
    start, end = text.find(markers[0]), text.find(markers[1])
    if start < 0 or end < start:
        raise SystemExit(f"{path}: markers missing")
    path.write_text(text[:start + len(markers[0])] + "\n" + body + text[end:])


def list_table(rows):
    out = ["", ".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(out) + "\n\n"


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: tables.py TABLE.md")
    lines, rows = read_rows(argv[0])
    replace(ROOT / "README.md", MARKDOWN, "\n".join(lines) + "\n")
    replace(ROOT / "doc" / "datasheet.rst", RST, list_table(rows))


if __name__ == "__main__":
    main(sys.argv[1:])
