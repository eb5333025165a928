"""Reading one cell's GDS and writing a check's report."""

import os
import tomllib

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(ROOT, "tech", "slate.toml")
DBU_UM = 0.001


class CheckError(Exception):
    pass


def template(path, *keys):
    """Lengths of the template in nm, by [section] and key."""
    try:
        with open(path, "rb") as handle:
            tech = tomllib.load(handle)
        return [round(tech[section][key] * 1000) for section, key in keys]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the template {path} ({error})")


def load(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS ({str(error).strip()})")

    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise CheckError(f"database unit is {layout.dbu} um, expected {DBU_UM}")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"expected one top cell, found {len(tops)}")
    return layout, tops[0]


def um(nm):
    sign = "-" if nm < 0 else ""
    return f"{sign}{abs(nm) // 1000}.{abs(nm) % 1000:03d}"


def table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def write_report(path, text):
    print(text, end="")
    if not path:
        return
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
