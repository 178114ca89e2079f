# ==========================================================================
# area.py   macro area from the drawn blocks and the coils
# ==========================================================================

import json
import math
import pathlib
import sys

BLOCKS  = ("ligduo_core", "ligduo_outbuf", "ligduo_bias", "ligduo_trimdac")
COILS   = (48e-12, 48e-12, 95e-12, 95e-12)
TRACE_M = 5e-6               # coil trace width
KEEP_M  = 15e-6              # clearance round each coil
MU0     = 4e-7 * math.pi


def coil_side_m(inductance):
    """Side of a square round a one-turn circular loop of this inductance."""
    low, high = 1e-6, 1e-3
    for _ in range(100):
        radius = math.sqrt(low * high)
        value = MU0 * radius * (math.log(8 * radius / (TRACE_M / 4)) - 2)
        low, high = (radius, high) if value < inductance else (low, radius)
    return 2 * radius + TRACE_M + 2 * KEEP_M


def drawn_areas(reports):
    """Area of each drawn block from its sign-off report, every block exactly once."""
    areas = {}
    for path in reports:
        figures = json.loads(pathlib.Path(path).read_text())["figures"]
        found = [block for block in BLOCKS if f"{block}.area_um2" in figures]
        if len(found) != 1:
            raise ValueError(f"{path}: no single drawn block's area")
        if found[0] in areas:
            raise ValueError(f"{path}: {found[0]} given twice")
        areas[found[0]] = float(figures[f"{found[0]}.area_um2"])
    missing = [block for block in BLOCKS if block not in areas]
    if missing:
        raise ValueError(f"no area for {', '.join(missing)}")
    return areas


def main(argv):
    areas = drawn_areas(argv[1:])
    for block in BLOCKS:
        print(f"{block}: {areas[block]:.0f} um2, drawn")
    coils = sum(coil_side_m(value) ** 2 for value in COILS) * 1e12
    print(f"four coils of {', '.join(f'{value * 1e12:g}' for value in COILS)} pH, one-turn loops with "
          f"{KEEP_M * 1e6:.0f} um clearance: {coils:.0f} um2, estimated")
    print(f"macro: {sum(areas.values()) + coils:.0f} um2")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
