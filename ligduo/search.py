# ==========================================================================
# search.py   production trim search on the signed trim code
# ==========================================================================

import math
from dataclasses import dataclass, field

CODE_MAX = 31
BITS     = (16, 8, 4, 2, 1)


@dataclass
class TrimResult:
    code: int
    reads: list[tuple[int, float]] = field(default_factory=list)


def trim_pins(code) -> dict[str, int]:
    if int(code) != code or abs(code) > CODE_MAX:
        raise ValueError(f"trim code {code} outside -{CODE_MAX}..+{CODE_MAX}")
    code = int(code)
    magnitude = abs(code)
    pins = {"TRIM_SIGN": 1 if code > 0 else 0}
    for position in range(4, -1, -1):
        pins[f"TRIM{position}"] = (magnitude >> position) & 1
    return pins


def _sign(value):
    return (value > 0) - (value < 0)


def search(read, polarity) -> TrimResult:
    if polarity not in (1, -1):
        raise ValueError("polarity must be +1 or -1")
    result = TrimResult(code=0)
    cache = {}

    # Each code is read from the tester once, and reads keep their order.
    def measure(code):
        if code not in cache:
            reading = float(read(code))
            if not math.isfinite(reading):
                raise ValueError(f"reading at code {code} is not finite")
            cache[code] = reading
            result.reads.append((code, cache[code]))
        return cache[code]

    # direction of the correction
    start = measure(0)
    if start == 0:
        return result
    direction = -polarity * _sign(start)

    # successive approximation, MSB first
    magnitude = 0
    for bit in BITS:
        trial = magnitude | bit
        if _sign(measure(direction * trial)) == _sign(start):
            magnitude = trial

    # floor against floor + 1
    # Comparing only the last two codes tried misses the null by up to one
    # LSB when the floor ends in binary 00 or 11, so the floor and the next
    # code are compared instead.
    best = magnitude
    floor_reading = measure(direction * magnitude)
    if magnitude < CODE_MAX:
        if abs(measure(direction * (magnitude + 1))) < abs(floor_reading):
            best = magnitude + 1
    result.code = direction * best
    return result
