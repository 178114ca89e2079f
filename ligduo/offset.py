# ==========================================================================
# offset.py   summary of the offset Monte Carlo before trim
# ==========================================================================

import math
import pathlib
import re
import sys

import numpy as np

from ligduo.search import CODE_MAX

OFFSET   = re.compile(r"^offset_mv = (\S+)$", re.M)
RANGE    = re.compile(r"^range_mv = (\S+)$", re.M)
LSB_MV   = 0.45


def _figure(pattern, text, log, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{log}: no single {name} figure")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{log}: {name} = {found[0]}")
    return value


def samples(folder):
    """Offset and trim range of every sample, from the post logs of the trim_range runs."""
    logs = sorted(pathlib.Path(folder).glob("spec/trim_range/*_sample_*/post.log"))
    offsets, ranges = [], []
    for log in logs:
        text = log.read_text()
        offsets.append(_figure(OFFSET, text, log, "offset_mv"))
        ranges.append(_figure(RANGE, text, log, "range_mv"))
    if len(offsets) < 2:
        raise ValueError(f"{folder}: {len(offsets)} sampled runs, too few for a sigma")
    return np.array(offsets), np.array(ranges)


def offsets(folder):
    return samples(folder)[0]


# A sample whose simulation failed leaves its folder without a post log, so
# the summary above would go on without it.
def failed_runs(folder):
    runs = sorted(pathlib.Path(folder).glob("spec/trim_range/*_sample_*"))
    return [run.name for run in runs if run.is_dir() and not (run / "post.log").exists()]


# range_mv is the smaller of the two spans from the code-0 vertex to the
# vertices at codes +31 and -31, and offset_mv is that code-0 vertex. A seed
# is covered when the trim can move its vertex by |offset_mv|, so |offset_mv|
# is held against its own range_mv. That is conservative by the difference
# between the two spans, and a swapped DAC sign (negative range) covers none.
def covered(offsets, ranges):
    offsets = np.asarray(offsets, dtype=float)
    ranges = np.asarray(ranges, dtype=float)
    if offsets.shape != ranges.shape or offsets.size == 0:
        raise ValueError("offsets and ranges must pair up, one a seed")
    return np.abs(offsets) <= ranges


def main(argv):
    values, ranges = samples(argv[1])
    inside = covered(values, ranges)
    sigma = float(np.std(values, ddof=1))
    worst = float(np.max(np.abs(values)))
    print(f"seeds = {len(values)}")
    print(f"offset_mean_mv = {np.mean(values):.4f}")
    print(f"offset_sigma_mv = {sigma:.4f}")
    print(f"offset_worst_mv = {worst:.4f}")
    print(f"range_least_mv = {np.min(ranges):.4f}")
    print(f"range_over_sigma = {CODE_MAX * LSB_MV / sigma:.2f}")
    print(f"covered_seeds = {int(np.sum(inside))}")
    print(f"covered_fraction = {np.mean(inside):.4f}")

    failed = failed_runs(argv[1])
    print(f"failed_seeds = {len(failed)}")
    for name in failed:
        print(f"  no figures from {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
