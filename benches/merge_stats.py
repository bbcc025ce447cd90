#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_stats.py   Spread of G on merged and per-finger gm_cell netlists
# ---------------------------------------------------------------------------
# Usage: merge_stats.py MERGED_RUN PER_FINGER_RUN
#
# Each RUN is the --out folder of a signoff sim run of the gm_mismatch bench
# with mismatch samples. Every sample gives sigma(G)/G over its 64 cells,
# and the samples of one run are pooled as a root mean square. The ratio of
# the pooled sigmas is given with its 95 % interval from the F distribution
# on 63 degrees of freedom a sample.
import math
import re
import sys
from pathlib import Path

from scipy import stats

CELLS = 64
FIGURE = re.compile(r"^g_sigma_pct = ([-+0-9.eE]+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_(\d+)$")


class StatsError(ValueError):
    pass


def sample_sigmas(run):
    """{sample number: sigma(G)/G in %} of one gm_mismatch run."""
    folders = sorted(Path(run).glob("spec/gm_mismatch/*_sample_*"))
    if not folders:
        raise StatsError(f"{run}: no gm_mismatch samples")
    sigmas = {}
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise StatsError(f"{folder}: no run.log")
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise StatsError(f"{log}: {len(found)} lines of g_sigma_pct")
        value = float(found[0])
        if not value > 0:
            raise StatsError(f"{log}: g_sigma_pct {value}, no mismatch drawn")
        sigmas[int(SAMPLE.search(folder.name)[1])] = value
    return sigmas


def pooled(sigmas):
    return math.sqrt(sum(value**2 for value in sigmas) / len(sigmas))


def ratio_interval(merged, fingers, level=0.95):
    """Ratio of pooled sigmas (merged over per finger) and its interval."""
    ratio = pooled(merged) / pooled(fingers)
    dof_merged = len(merged) * (CELLS - 1)
    dof_fingers = len(fingers) * (CELLS - 1)
    tail = (1 - level) / 2
    low = ratio / math.sqrt(stats.f.ppf(1 - tail, dof_merged, dof_fingers))
    high = ratio / math.sqrt(stats.f.ppf(tail, dof_merged, dof_fingers))
    return ratio, low, high


def report(merged_run, fingers_run):
    merged = sample_sigmas(merged_run)
    fingers = sample_sigmas(fingers_run)
    lines = ["sample  merged %  per finger %"]
    for number in sorted(set(merged) | set(fingers)):
        cells = [f"{table[number]:.4f}" if number in table else "-" for table in (merged, fingers)]
        lines.append(f"{number:6d}  {cells[0]:>8}  {cells[1]:>12}")
    ratio, low, high = ratio_interval(list(merged.values()), list(fingers.values()))
    lines += [
        "",
        f"pooled sigma(G)/G   merged {pooled(list(merged.values())):.4f} % over {len(merged)} samples, "
        f"per finger {pooled(list(fingers.values())):.4f} % over {len(fingers)} samples",
        f"ratio merged / per finger {ratio:.4f}, 95 % interval {low:.4f} to {high:.4f}",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_stats.py MERGED_RUN PER_FINGER_RUN", file=sys.stderr)
        return 2
    try:
        print(report(argv[1], argv[2]))
    except StatsError as error:
        print(f"merge_stats.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
