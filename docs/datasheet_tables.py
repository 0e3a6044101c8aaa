"""Print the per-point tables of docs/datasheet.md from a sign-off run folder.

    python3 docs/datasheet_tables.py build/signoff/sacol

Reads the offset and cs runs (30 samples at each of the 15 points) and the energy runs; a missing run
or line stops it with the file's name."""

import argparse
import sys
from pathlib import Path

import numpy as np

from mesial_strobe import figures

POINTS = [(c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 85)]
SAMPLES = 30
OFFSET = ["vos_mv", "t2_mv", "keep", "hys_mv", "err_lo_mv", "err_hi_mv"]
CS = ["wrong_without_err", "err_at_100mv", "points", "dv_clear_mv"]


def offset_row(spec, corner, temp):
    runs = figures.sample_values(spec / "offset", f"{corner}_temp_{temp}", OFFSET, SAMPLES)
    t1 = np.array([r["vos_mv"] for r in runs])
    far = [figures.far_edge_mv(r["vos_mv"], r["err_lo_mv"], r["err_hi_mv"]) for r in runs]
    held = sum(r["err_lo_mv"] < 0 < r["err_hi_mv"] for r in runs)
    # T2 about -T1/keep, with the lift (which moves T2 away from T1 by hys_mv/keep) taken out
    spread = [r["t2_mv"] + r["vos_mv"] / r["keep"] - (1 if r["t2_mv"] > r["vos_mv"] else -1) * r["hys_mv"] / r["keep"]
              for r in runs]
    return (f"| {corner} {temp} C | {t1.mean():.2f} | {t1.std(ddof=1):.2f} | {abs(t1.mean()) + 3 * t1.std(ddof=1):.1f} "
            f"| {np.std(spread, ddof=1):.1f} | {np.mean([r['keep'] for r in runs]):.3f} "
            f"| {np.mean([r['hys_mv'] for r in runs]):.1f} | {min(far):.1f} | {SAMPLES - held} |")


def cs_row(spec, corner, temp):
    runs = figures.sample_values(spec / "cs", f"{corner}_temp_{temp}", CS, SAMPLES)
    return (f"| {corner} {temp} C | {sum(r['wrong_without_err'] for r in runs):g} | {sum(r['err_at_100mv'] for r in runs):g} "
            f"| {min(r['points'] for r in runs):g} | {max(r['dv_clear_mv'] for r in runs):g} "
            f"| {np.median([r['dv_clear_mv'] for r in runs]):g} |")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("run", type=Path, help="the sign-off run folder, e.g. build/signoff/sacol")
    a = p.parse_args(argv)
    spec = a.run / "spec"
    try:
        print("| point | T1 mean mV | T1 sigma mV | abs(mean) + 3 sigma mV | sigma of T2 + T1/keep, lift out, mV "
              "| keep mean | hys_mv mean | far edge, least mV | dV = 0 unflagged |")
        print("|---|---|---|---|---|---|---|---|---|")
        for corner, temp in POINTS:
            print(offset_row(spec, corner, temp))
        print()
        print("| point | wrong_without_err, sum | err_at_100mv, sum | points, least | dv_clear_mv, worst | dv_clear_mv, median |")
        print("|---|---|---|---|---|---|")
        for corner, temp in POINTS:
            print(cs_row(spec, corner, temp))
    except ValueError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
