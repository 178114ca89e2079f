# ==========================================================================
# loadline.py   peak Vce against the differential load resistance
# ==========================================================================

import csv
import pathlib
import re
import sys

LIMIT_V  = 1.5
ROW      = "vce_peak"
WHERE    = re.compile(r"^(\S+) rdiff=([0-9.eE+-]+) temp=([0-9.eE+-]+) vdd=([0-9.eE+-]+)$")


def read(paths):
    """{corner: {rdiff: {temp: vce}}} from the vce_peak lines of signoff's values.csv files."""
    table = {}
    for path in paths:
        path = pathlib.Path(path)
        try:
            rows = list(csv.DictReader(path.open()))
        except OSError as error:
            raise ValueError(f"{path}: {error}") from error
        if not rows or "row" not in rows[0] or "where" not in rows[0] or "value" not in rows[0]:
            raise ValueError(f"{path}: not a values table")
        for row in rows:
            if row["row"] != ROW:
                continue
            match = WHERE.match(row["where"] or "")
            if not match:
                raise ValueError(f"{path}: cannot read the point {row['where']!r}")
            corner, rdiff, temp = match.group(1), float(match.group(2)), float(match.group(3))
            try:
                value = float(row["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: no value at {row['where']!r}") from error
            table.setdefault(corner, {}).setdefault(rdiff, {})[temp] = value
    if not table:
        raise ValueError("no vce_peak values found")
    return table


def largest_load(table, limit=LIMIT_V):
    """Largest load at which every corner and temperature holds the limit, with every
    smaller load holding it too; every corner must hold the same loads and temperatures."""
    loads = sorted(next(iter(table.values())))
    temps = sorted(next(iter(next(iter(table.values())).values())))
    for corner, points in table.items():
        if sorted(points) != loads or any(sorted(by_temp) != temps for by_temp in points.values()):
            raise ValueError(f"{corner}: the loads or temperatures differ from the other corners")
    held = None
    for rdiff in loads:
        if max(max(points[rdiff].values()) for points in table.values()) > limit:
            break
        held = rdiff
    return held


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m ligduo.loadline VALUES.csv [VALUES.csv ...]", file=sys.stderr)
        return 2
    try:
        table = read(argv[1:])
        held = largest_load(table)
    except ValueError as error:
        print(f"load line failed: {error}", file=sys.stderr)
        return 1
    loads = sorted(next(iter(table.values())))
    print("peak npn13G2 Vce (V), worst of the temperatures, against the differential load (ohm)")
    print(f"{'corner':<24}" + "".join(f"{rdiff:>9g}" for rdiff in loads))
    for corner, points in table.items():
        print(f"{corner:<24}" + "".join(f"{max(points[rdiff].values()):9.3f}" for rdiff in loads))
    if held is None:
        print(f"no load of the sweep holds {LIMIT_V} V at every corner")
    else:
        print(f"largest load holding {LIMIT_V} V at every corner: {held:g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
