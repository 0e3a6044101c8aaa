"""Print the per-point tables of docs/datasheet.md from a sign-off run folder.

    python3 docs/datasheet_tables.py build/signoff/sacol

    python3 docs/datasheet_tables.py --bitcell build/signoff/sacol --write-points ss_-40
    python3 docs/datasheet_tables.py --bitcell build/sim_bitcell

    python3 docs/datasheet_tables.py build/signoff/sacol --flip-points all

Reads the offset and cs runs (30 samples at each of the 15 points) and the nominal cs runs with
flip = 1 at the points named (default ss and sf at -40 C, those of the sign-off run; all 15 from a
`signoff sim ... --at flip=1` folder); with --bitcell, the snm runs (30 samples at each of the 15
points) and the write runs at the points named (default all 15). A missing run or line stops it
with the file's name."""

import argparse
import sys
from pathlib import Path

import numpy as np

from mesial_strobe import figures

POINTS = [(c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 85)]
SAMPLES = 30
OFFSET = ["vos_mv", "t2_mv", "keep", "hys_mv", "err_lo_mv", "err_hi_mv"]
CS = ["wrong_without_err", "err_at_100mv", "points", "dv_clear_mv"]
SNM = ["read_snm_mv", "hold_snm_mv"]
WRITE = ["flip_ns", "flip_w0_ns", "flip_w1_ns"]
FLIP = CS + ["midrail_reads", "rail_margin_min_v"]


def point_runs(folder, corner, temp, names):
    """The samples at one point; signoff names the folders tt_temp_27 in a run and tt_temp_27.0 under
    `signoff sim --at temp=27`."""
    for point in (f"{corner}_temp_{temp}", f"{corner}_temp_{float(temp)}"):
        if list(Path(folder).glob(f"{point}_sample_*")):
            return figures.sample_values(folder, point, names, SAMPLES)
    raise ValueError(f"{folder}: no samples at {corner}, {temp} C")


def snm_row(spec, corner, temp):
    runs = point_runs(spec / "snm", corner, temp, SNM)
    cells = []
    for name in SNM:
        v = np.array([r[name] for r in runs])
        cells += [f"{v.mean():.1f}", f"{v.std(ddof=1):.1f}", f"{v.mean() - 3 * v.std(ddof=1):.1f}", f"{v.min():.1f}"]
    return f"| {corner} {temp} C | " + " | ".join(cells) + " |"


def write_row(spec, corner, temp):
    runs = point_runs(spec / "write", corner, temp, WRITE)
    flip = np.array([r["flip_ns"] for r in runs])
    return (f"| {corner} {temp} C | {np.median(flip):.3f} | {flip.max():.3f} | "
            f"{int(np.argmax(flip)) + 1} | {int((flip > 2.0).sum())} |")


def bitcell_tables(run, write_points):
    spec = run / "spec"
    print("| point | read SNM mean mV | sigma mV | mean - 3 sigma mV | least mV "
          "| hold SNM mean mV | sigma mV | mean - 3 sigma mV | least mV |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, temp in POINTS:
        print(snm_row(spec, corner, temp))
    print()
    print("| point | flip_ns median | flip_ns worst | worst sample | samples over 2 ns |")
    print("|---|---|---|---|---|")
    for corner, temp in write_points:
        print(write_row(spec, corner, temp))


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


def flip_run(cs, corner, temp):
    """The folder of one nominal cs run with flip = 1; signoff writes flip_1 and temp_27 in a run,
    flip_1.0 and temp_27.0 under `signoff sim --at`."""
    for f in ("1", "1.0"):
        for t in (f"{temp}", f"{float(temp)}"):
            folder = Path(cs) / f"{corner}_flip_{f}_temp_{t}"
            if folder.is_dir():
                return folder
    raise ValueError(f"{cs}: no run with flip = 1 at {corner}, {temp} C")


def flip_row(spec, corner, temp):
    """One nominal run with flip = 1: its counts, dv_clear_mv and the least rail margin in mV."""
    r = figures.log_values(flip_run(spec / "cs", corner, temp) / "run.log", FLIP)
    return (f"| {corner} {temp} C | {r['wrong_without_err']:g} | {r['err_at_100mv']:g} | {r['points']:g} "
            f"| {r['dv_clear_mv']:g} | {r['midrail_reads']:g} | {1000 * r['rail_margin_min_v']:.0f} |")


def parse_points(text):
    """'all' or a list such as ss_-40,sf_-40; anything else is a ValueError."""
    if text == "all":
        return POINTS
    points = []
    for item in text.split(","):
        corner, _, temp = item.partition("_")
        if corner not in ("tt", "ss", "ff", "sf", "fs") or not temp.lstrip("-").isdigit():
            raise ValueError(f"not a point: {item!r} (want e.g. ss_-40)")
        points.append((corner, int(temp)))
    return points


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("run", type=Path, help="the sign-off run folder, e.g. build/signoff/sacol")
    p.add_argument("--bitcell", action="store_true", help="the bitcell's snm and write tables")
    p.add_argument("--write-points", default="all",
                   help="points of the write runs, e.g. ss_-40,fs_-40 (default all 15)")
    p.add_argument("--flip-points", default="ss_-40,sf_-40",
                   help="points of the cs runs with flip = 1 (default ss_-40,sf_-40; all for the 15)")
    a = p.parse_args(argv)
    spec = a.run / "spec"
    if a.bitcell:
        try:
            bitcell_tables(a.run, parse_points(a.write_points))
        except ValueError as error:
            print(f"datasheet_tables: {error}", file=sys.stderr)
            return 2
        return 0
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
        print()
        print("| point, flip = 1 | wrong_without_err | err_at_100mv | points | dv_clear_mv | midrail_reads "
              "| rail_margin_min_v, mV |")
        print("|---|---|---|---|---|---|---|")
        for corner, temp in parse_points(a.flip_points):
            print(flip_row(spec, corner, temp))
    except ValueError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
