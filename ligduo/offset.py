# ==========================================================================
# offset.py   summary of the offset Monte Carlo before trim
# ==========================================================================

import pathlib
import re
import sys

import numpy as np

from ligduo.search import CODE_MAX

FIGURE   = re.compile(r"^offset_mv = (\S+)$", re.M)
LSB_MV   = 0.45


def offsets(folder):
    """Offset of every sample, from the post logs of the trim_range runs."""
    logs = sorted(pathlib.Path(folder).glob("spec/trim_range/*_sample_*/post.log"))
    values = []
    for log in logs:
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise ValueError(f"{log}: no single offset_mv figure")
        values.append(float(found[0]))
    if len(values) < 2:
        raise ValueError(f"{folder}: {len(values)} sampled runs, too few for a sigma")
    return np.array(values)


def main(argv):
    values = offsets(argv[1])
    sigma = float(np.std(values, ddof=1))
    worst = float(np.max(np.abs(values)))
    print(f"seeds = {len(values)}")
    print(f"offset_mean_mv = {np.mean(values):.4f}")
    print(f"offset_sigma_mv = {sigma:.4f}")
    print(f"offset_worst_mv = {worst:.4f}")
    print(f"range_over_sigma = {CODE_MAX * LSB_MV / sigma:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
