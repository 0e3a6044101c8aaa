"""The cs bench (benches/cs.sp, the ERR sweep) on ideal stub comparators with known trip points, so
that its counts, dv_clear_mv and mid-rail rule can be checked against counts worked out in each test's
docstring, in both of its orders (flip = 0 and 1). The bench's four load MOSFETs are left out on the
stub (its outputs are ideal); the load's capacitors stay.

The stubs (tests/fixtures/stub_comparator.sp, stub_levels.sp) do not swap: decision 1 (SWT = 0) is
[dV > T1], decision 2 (SWT = 1) is [dV > T2], with dV = BL - BLB; Q = decision 1 and ERR is high when
the two decisions differ. The bench reads |dV| = d = 0, 2, ..., 100 mV with data 1 (dV = +d) and data
0 (dV = -d), 102 reads. A read is a miss when Q differs from the data while ERR is low."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
FIGURES = ("wrong_without_err", "err_at_100mv", "points", "dv_clear_mv", "midrail_reads", "rail_margin_min_v")


def read_figures(stdout, names=FIGURES):
    """{name: value} from the bench's 'name = value' lines. Each name must appear once, with a finite
    number; a missing, repeated or garbled line raises ValueError."""
    found = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1).lower() not in names:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name}: {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing: {', '.join(missing)}")
    return found


def without_load_devices(deck):
    """The deck without its four load MOSFETs (XL..., the inv_1 on Q and on ERR); their capacitors
    stay. The stub's outputs are ideal, and the kit's MOSFETs beside it slow a run about 60-fold."""
    deck, count = re.subn(r"(?m)^XL\S+ .*$", "* load device left out on the stub", deck)
    assert count == 4, f"the deck has {count} load devices XL..., not 4"
    return deck


def run_cs(tmp_path, stub="stub_comparator.sp", deck_params=None, **params):
    """Run benches/cs.sp on a stub at VDD = 1.0 V, with the deck's own .param values in deck_params
    replaced (flip among them); return its figures (read_figures)."""
    deck = without_load_devices((ROOT / "benches" / "cs.sp").read_text().split("\n", 1)[1])
    for key, value in (deck_params or {}).items():
        deck, count = re.subn(rf"(?m)^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", deck)
        assert count == 1, f"{key} is not a .param of the deck"
    header = ["* cs on a stub comparator", ".param vdd=1.0",
              ".param " + " ".join(f"{key}={value}" for key, value in params.items())]
    (tmp_path / "run.sp").write_text("\n".join(header) + "\n" + (FIXTURES / stub).read_text() + deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH: the bench tests cannot run"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return read_figures(done.stdout)


STUB = {"T_DN": "0.5n", "T_DP": "0.5n"}


@pytest.mark.parametrize("t1, t2", [(0.013, 0.025), (0.025, 0.013), (-0.013, -0.025), (-0.025, -0.013)])
def test_trip_points_on_one_side_of_zero_give_misses(tmp_path, t1, t2):
    """Both trip points on one side: the reads between 0 and the nearer one are wrong with ERR low.
    (13, 25 mV): data 1 reads Q = [d > 13], wrong at d = 0 .. 12; ERR = [d > 13] xor [d > 25] is high
    at d = 14 .. 24 only, so d = 0 .. 12 are 7 misses. Data 0 reads Q = 0 with ERR low (no miss).
    ERR is low from 26 mV on: dv_clear_mv = 26.
    (25, 13 mV): Q = [d > 25] is wrong at d = 0 .. 24, ERR high at 14 .. 24: the same 7 misses, 26.
    (-13, -25) and (-25, -13 mV): the mirror image on data 0 (Q = [d < 13] or [d < 25], ERR high at
    d = 14 .. 24): 7 misses, 26."""
    got = run_cs(tmp_path, T1=t1, T2=t2, **STUB)
    assert got["wrong_without_err"] == 7
    assert got["dv_clear_mv"] == 26
    assert got["err_at_100mv"] == 0
    assert got["points"] == 102
    assert got["midrail_reads"] == 0


@pytest.mark.parametrize("t1, t2", [(-0.007, 0.031), (0.031, -0.007), (-0.031, 0.007), (0.007, -0.031)])
def test_trip_points_straddling_zero_give_no_miss_and_the_wider_side_sets_dv_clear(tmp_path, t1, t2):
    """T1 and T2 on either side of 0: every wrong read lies in the flagged band.
    (-7, 31 mV): data 1: Q = 1, ERR = [d <= 30]; data 0: Q = [d < 7] (wrong at 0 .. 6), ERR = [d < 7].
    (31, -7 mV): data 1: Q = [d > 31] (wrong at 0 .. 30), ERR = [d <= 30]; data 0: ERR = [d < 7].
    Both: no miss; ERR last high at data 1, 30 mV: dv_clear_mv = 32.
    (-31, 7) and (7, -31 mV): the same with the 30 mV band on data 0 and the 6 mV band on data 1, so
    a bench that looked at one data value only would print 8 for one of the two pairs."""
    got = run_cs(tmp_path, T1=t1, T2=t2, **STUB)
    assert got["wrong_without_err"] == 0
    assert got["dv_clear_mv"] == 32
    assert got["err_at_100mv"] == 0
    assert got["points"] == 102


def test_one_miss_is_counted(tmp_path):
    """Just past the err_miss row's limit of 0. (1, 3 mV): data 1 at d = 0: Q = [0 > 1] = 0 (wrong),
    ERR = [0 > 1] xor [0 > 3] = 0: one miss. d = 2: Q = 1, ERR = 1. Data 0: Q = 0, ERR = 0. ERR last
    high at 2 mV: dv_clear_mv = 4."""
    got = run_cs(tmp_path, T1=0.001, T2=0.003, **STUB)
    assert got["wrong_without_err"] == 1
    assert got["dv_clear_mv"] == 4
    assert got["points"] == 102


def test_a_band_that_just_holds_zero_gives_no_miss(tmp_path):
    """(-1, 3 mV): data 1 at d = 0 and 2: Q = 1, ERR = 1 (flagged); data 0 at d = 0: Q = [0 > -1] = 1
    (wrong) with ERR = 1; at d = 2: Q = [-2 > -1] = 0. No miss; dv_clear_mv = 4."""
    got = run_cs(tmp_path, T1=-0.001, T2=0.003, **STUB)
    assert got["wrong_without_err"] == 0
    assert got["dv_clear_mv"] == 4


@pytest.mark.parametrize("t1, t2", [(-0.101, 0.101), (0.101, -0.101)])
def test_a_band_past_100mv_on_both_sides(tmp_path, t1, t2):
    """(-101, 101 mV): ERR = [dV > -101] xor [dV > 101] is high at every swept dV; Q = 1 always, so
    every data 0 read is wrong but flagged. (101, -101 mV): Q = 0 always, the data 1 reads wrong and
    flagged. Both: err_at_100mv = 2, no miss, and dv_clear_mv = 102 (ERR high at 100 mV)."""
    got = run_cs(tmp_path, T1=t1, T2=t2, **STUB)
    assert got["err_at_100mv"] == 2
    assert got["wrong_without_err"] == 0
    assert got["dv_clear_mv"] == 102
    assert got["points"] == 102


@pytest.mark.parametrize("t2, err_at_100mv, dv_clear_mv", [(0.101, 1, 102), (0.099, 0, 100)])
def test_err_at_100mv_just_past_and_just_inside_the_sweep(tmp_path, t2, err_at_100mv, dv_clear_mv):
    """T1 = -13 mV. T2 = 101 mV: data 1 at 100 mV has [100 > -13] xor [100 > 101] = 1, data 0 at
    100 mV has 0: err_at_100mv = 1 (just past the err_clear row's 0), dv_clear_mv = 102.
    T2 = 99 mV: ERR low at 100 mV, high at data 1, 98 mV: err_at_100mv = 0, dv_clear_mv = 100."""
    got = run_cs(tmp_path, T1=-0.013, T2=t2, **STUB)
    assert got["err_at_100mv"] == err_at_100mv
    assert got["dv_clear_mv"] == dv_clear_mv
    assert got["wrong_without_err"] == 0


@pytest.mark.parametrize("errhi, midrail", [(0.79, 20), (0.81, 0)])
def test_an_err_high_below_0p8_vdd_is_never_clean(tmp_path, errhi, midrail):
    """stub_levels.sp with T1 = -13, T2 = 25 mV: ERR is high at data 1, d = 0 .. 24 (13 reads) and
    data 0, d = 0 .. 12 (7 reads), and there at ERRHI x VDD. At 0.79 VDD those 20 reads are mid-rail:
    each counts in wrong_without_err and as ERR high (dv_clear_mv 26). At 0.81 VDD they are clean
    flagged reads: no miss. rail_margin_min_v is ERRHI - 0.5 (V at VDD = 1 V)."""
    got = run_cs(tmp_path, stub="stub_levels.sp", T1=-0.013, T2=0.025, QHI=1.0, ERRHI=errhi)
    assert got["midrail_reads"] == midrail
    assert got["wrong_without_err"] == midrail
    assert got["dv_clear_mv"] == 26
    assert got["err_at_100mv"] == 0
    assert got["rail_margin_min_v"] == pytest.approx(errhi - 0.5, abs=0.002)


@pytest.mark.parametrize("qhi, midrail", [(0.79, 58), (0.81, 0)])
def test_a_q_high_below_0p8_vdd_is_never_clean(tmp_path, qhi, midrail):
    """stub_levels.sp with T1 = -13, T2 = 25 mV: Q is high at every data 1 read (51) and at data 0,
    d = 0 .. 12 (7). At 0.79 VDD those 58 reads are mid-rail, all counted in wrong_without_err and as
    ERR high, so data 1 at 100 mV counts (err_at_100mv 1, dv_clear_mv 102). At 0.81 VDD: no miss,
    dv_clear_mv 26 as in the ideal stub."""
    got = run_cs(tmp_path, stub="stub_levels.sp", T1=-0.013, T2=0.025, QHI=qhi, ERRHI=1.0)
    assert got["midrail_reads"] == midrail
    assert got["wrong_without_err"] == midrail
    assert got["err_at_100mv"] == (1 if midrail else 0)
    assert got["dv_clear_mv"] == (102 if midrail else 26)


def test_the_settling_knobs_move_no_count_on_the_stub(tmp_path):
    """t_pad = 4 ns (SWT's fall and the next read delayed) with t_late = 3 ns (sampling delayed), the
    knobs of the settling checks, give the figures of the first case of
    test_trip_points_on_one_side_of_zero_give_misses: 7 misses, 26 mV, 102 reads."""
    got = run_cs(tmp_path, deck_params={"t_pad": "4n", "t_late": "3n"}, T1=0.013, T2=0.025, **STUB)
    assert (got["wrong_without_err"], got["dv_clear_mv"], got["points"]) == (7, 26, 102)


FLIP = {"flip": "1"}


@pytest.mark.parametrize("t1, t2, misses, dv_clear_mv", [(0.105, 0.110, 102, 0), (0.001, 0.003, 1, 4)])
def test_flip_counts_the_100mv_reads_between_the_sweeps_reads(tmp_path, t1, t2, misses, dv_clear_mv):
    """flip = 1 puts a 100 mV read of the other data value before each of the 102 reads; points counts
    the sweep's reads alone. (105, 110 mV): decision 1 reads 0 at every swept dV, with
    ERR = [d > 105] xor [d > 110] low: each of the 51 data 1 reads of the sweep is a miss (all the
    misses of flip = 0), and so is each of the 51 data 1 reads at 100 mV that precede the sweep's
    data 0 reads: 102; ERR is never high, dv_clear_mv 0. (1, 3 mV), just past the row's limit: the
    sweep's reads give the counts of flip = 0 (test_one_miss_is_counted: data 1 at d = 0 only,
    dv_clear_mv 4), and every 100 mV read is clean."""
    got = run_cs(tmp_path, deck_params=FLIP, T1=t1, T2=t2, **STUB)
    assert got["wrong_without_err"] == misses
    assert got["dv_clear_mv"] == dv_clear_mv
    assert got["points"] == 102
    assert got["err_at_100mv"] == 0
    assert got["midrail_reads"] == 0


def test_flip_counts_err_high_at_each_100mv_read(tmp_path):
    """(-101, 101 mV): ERR is high at every read. flip = 0: the sweep's two 100 mV reads,
    err_at_100mv = 2 (test_a_band_past_100mv_on_both_sides); flip = 1: those and the 102 reads at
    100 mV before each read, 104."""
    got = run_cs(tmp_path, deck_params=FLIP, T1=-0.101, T2=0.101, **STUB)
    assert got["err_at_100mv"] == 104
    assert got["wrong_without_err"] == 0
    assert got["dv_clear_mv"] == 102


GOOD = "\n".join(f"{name} = {value}" for name, value in
                 zip(FIGURES, ["0.000000e+00", "0.000000e+00", "1.020000e+02", "2.600000e+01", "0", "4.9e-01"]))


def test_reader_takes_a_whole_output():
    assert read_figures("Note: noise\n" + GOOD)["points"] == 102


@pytest.mark.parametrize("broken", [
    GOOD.replace("points = 1.020000e+02\n", ""),                        # missing line
    GOOD.replace("points = 1.020000e+02", "points = 1.02e+0x2"),        # garbled number
    GOOD.replace("points = 1.020000e+02", "points = nan"),              # not a number
    GOOD.replace("points = 1.020000e+02", "points ="),                  # empty value
    GOOD + "\nerr_at_100mv = 1.000000e+00",                             # printed twice
    "",                                                                 # nothing printed
])
def test_reader_fails_a_missing_or_garbled_line(broken):
    with pytest.raises(ValueError):
        read_figures(broken)
