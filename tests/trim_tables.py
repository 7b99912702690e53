"""Synthetic trim tables for the reader tests"""

from volinv.betaref import trim

# one edited cell of the tt_typ row and the message it must give
BAD_CODES = {
    "32": ({"code": 32, "codes_below": 32}, "line 3: trim code 32 is outside 0 to 31"),
    "minus_1": ({"code": -1, "codes_below": -1}, "line 3: trim code -1 is outside 0 to 31"),
    "garbled": ({"code": "1x"}, "line 3 is garbled: code '1x' is not a whole number"),
    "codes_above": ({"codes_above": 1}, "line 3: code 31 and codes_above 1 add to 32, not the largest code 31"),
}


def write_table(root, picked, cells=None):
    """A trim table under root whose tt_typ row picks the given code, with some of its cells replaced."""
    rows = [trim.assess(corner, [(10.0 + 0.2 * (code - (picked if corner == "tt_typ" else 15))) * 1e-6
                                 for code in range(32)], 10e-6, trim.load_limits()) for corner in trim.CORNERS]
    lines = trim.table_text(rows, "python3 -m volinv.trim --out test").splitlines()
    values = lines[2].split(",")
    for column, cell in (cells or {}).items():
        values[trim.COLUMNS.index(column)] = str(cell)
    lines[2] = ",".join(values)
    table = root / trim.CODES
    table.parent.mkdir(parents=True)
    table.write_text("\n".join(lines) + "\n")
    print(f"table line 3: {lines[2]}")
    return table


def snapshot(root):
    return {path.relative_to(root): path.read_bytes() for path in sorted(root.rglob("*")) if path.is_file()}


def one_error_line(error, table, message):
    print(error, end="")
    assert "Traceback" not in error
    assert error.count("\n") == 1 and error.endswith("\n")
    assert f"{table.resolve()} {message}" in error
