# ==========================================================================
# area.py   macro area from the drawn core and device areas
# ==========================================================================

import json
import math
import pathlib
import re
import sys

from ligduo.netlist import number

ROOT    = pathlib.Path(__file__).resolve().parent.parent
BLOCKS  = ("ligduo_core", "ligduo_outbuf", "ligduo_bias", "ligduo_trimdac")
HBT_UM2 = 6.6 * 6.6          # one npn13G2 unit at the core's RF pitch
COILS   = (50e-12, 50e-12, 115e-12, 115e-12)
TRACE_M = 5e-6               # coil trace width
KEEP_M  = 15e-6              # clearance round each coil
MU0     = 4e-7 * math.pi


def device_area(path):
    """Sum of device footprints in um2: HBT units, resistor and capacitor bodies, MOS gates."""
    total = 0.0
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
        kinds = [word.lower() for word in words if "=" not in word]
        if "npn13g2" in kinds:
            total += HBT_UM2 * number(params.get("nx", "1"))
        elif {"rppd", "rsil", "rhigh", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos"} & set(kinds):
            total += number(params["w"]) * number(params["l"]) * 1e12
    return total


def coil_side_m(inductance):
    """Side of a square round a one-turn circular loop of this inductance."""
    low, high = 1e-6, 1e-3
    for _ in range(100):
        radius = math.sqrt(low * high)
        value = MU0 * radius * (math.log(8 * radius / (TRACE_M / 4)) - 2)
        low, high = (radius, high) if value < inductance else (low, radius)
    return 2 * radius + TRACE_M + 2 * KEEP_M


def main(argv):
    report = json.loads(pathlib.Path(argv[1]).read_text())
    drawn = float(report["figures"]["ligduo_core.area_um2"])
    areas = {block: device_area(ROOT / "circuits" / f"{block}.sp") for block in BLOCKS}
    factor = drawn / areas["ligduo_core"]
    print(f"drawn core {drawn:.0f} um2 over {areas['ligduo_core']:.0f} um2 of devices: factor {factor:.2f}")
    total = drawn
    for block in BLOCKS[1:]:
        estimate = areas[block] * factor
        total += estimate
        print(f"{block}: {areas[block]:.0f} um2 of devices, estimated {estimate:.0f} um2")
    coils = sum(coil_side_m(value) ** 2 for value in COILS) * 1e12
    total += coils
    print(f"four coils with {KEEP_M * 1e6:.0f} um clearance: {coils:.0f} um2")
    print(f"macro estimate: {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
