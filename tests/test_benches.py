"""The benches' searches and arithmetic, run on an ideal stub comparator whose trip points and delays
are known, so that a wrong step, sign, unit or pick of the worse polarity shows."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mesial_strobe import figures

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "fixtures" / "stub_comparator.sp"


def run_deck(tmp_path, bench, **params):
    """Run benches/BENCH.sp on the stub at VDD = 1.0 V; return ngspice's exit code, its output in run.log.
    The test's parameters come after the stub, so that they override the stub's defaults."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    # The offset bench's four load MOSFETs (XL..., an inv_1 on Q and on ERR) are left out on the
    # stub, whose outputs are ideal; the load's capacitors stay.
    deck = re.sub(r"(?m)^XL\S+ .*$", "* load device left out on the stub", deck)
    header = [f"* {bench} on the stub comparator", ".param vdd=1.0"]
    given = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
    text = "\n".join(header) + "\n" + STUB.read_text() + given + "\n" + deck
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH: the bench tests cannot run"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    return done.returncode, tmp_path / "run.log"


def run_bench(tmp_path, bench, **params):
    """As run_deck; the run must succeed. Returns {name: value} of its 'name = value' lines."""
    code, log = run_deck(tmp_path, bench, **params)
    text = log.read_text()
    assert code == 0, text[-3000:]
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text)}


STUB_DEFAULTS = {"T_DN": "0.5n", "T_DP": "0.5n"}


OFFSET_FIGURES = ["vos_mv", "t2_mv", "dt12_mv", "keep", "hys_mv", "err_lo_mv", "err_hi_mv"]


def read_offset(log):
    """The offset bench's figures from its log; a missing or garbled line raises ValueError."""
    return figures.log_values(log, OFFSET_FIGURES)


def offset_figures(tmp_path, **params):
    """The offset bench on the stub: the run must succeed and print every figure as a number."""
    code, log = run_deck(tmp_path, "offset", **STUB_DEFAULTS, **params)
    assert code == 0, log.read_text()[-3000:]
    return read_offset(log)


def offset_failure(tmp_path, **params):
    """The offset bench on the stub: the run must fail, with a non-zero exit code and an 'Error:' line
    (what voids a run under signoff). Returns the text of its Error lines."""
    code, log = run_deck(tmp_path, "offset", **STUB_DEFAULTS, **params)
    text = log.read_text()
    errors = re.findall(r"(?m)^Error: offset: (.*)$", text)
    assert code != 0 and errors, f"exit code {code}, error lines {errors}\n" + text[-3000:]
    return " ".join(errors)


# (T1, T2): both signs of T1, T2 on either side of it, and T2 on the same side of 0 as T1 (the band
# then does not hold 0, and T2 is the only edge away from T1).
@pytest.mark.parametrize("t1, t2", [(0.007, -0.0113), (-0.0213, 0.0262), (0.012, 0.030), (-0.020, -0.035)])
def test_offset_bench_finds_both_trip_points(tmp_path, t1, t2):
    got = offset_figures(tmp_path, T1=t1, T2=t2)
    assert got["vos_mv"] == pytest.approx(t1 * 1000, abs=0.5)
    assert got["t2_mv"] == pytest.approx(t2 * 1000, abs=0.5)
    assert got["dt12_mv"] == pytest.approx((t2 - t1) * 1000, abs=1.0)
    # The stub's defaults: floating bitlines, no lift; all of the differential is kept.
    assert got["keep"] == pytest.approx(1.0, abs=0.01)
    assert got["hys_mv"] == pytest.approx(0.0, abs=0.1)
    # ERR is high between the two trip points only, so its edges are the trip points.
    assert got["err_lo_mv"] == pytest.approx(min(t1, t2) * 1000, abs=1.0)
    assert got["err_hi_mv"] == pytest.approx(max(t1, t2) * 1000, abs=1.0)


# A stub with charge sharing (KEEP) and the lift (LIFT): decision 2 sees KEEP * dV - LIFT after
# decision 1 = 1 and KEEP * dV + LIFT after 0, so T2 moves out by LIFT / KEEP on the line's side,
# and the other side's flip ((T2 +- LIFT) / KEEP) lies beyond T1, which is then that edge.
@pytest.mark.parametrize("t1, t2, t2_seen", [(0.007, -0.0113, (-0.0113 - 0.01) / 0.6),
                                             (-0.0213, 0.0262, (0.0262 + 0.01) / 0.6)])
def test_offset_bench_measures_keep_and_the_lift(tmp_path, t1, t2, t2_seen):
    got = offset_figures(tmp_path, T1=t1, T2=t2, KEEP=0.6, LIFT=0.01)
    assert got["keep"] == pytest.approx(0.6, abs=0.006)
    assert got["hys_mv"] == pytest.approx(10.0, abs=0.2)
    assert got["vos_mv"] == pytest.approx(t1 * 1000, abs=0.5)
    assert got["t2_mv"] == pytest.approx(t2_seen * 1000, abs=0.5)
    assert got["err_lo_mv"] == pytest.approx(min(t1, t2_seen) * 1000, abs=1.0)
    assert got["err_hi_mv"] == pytest.approx(max(t1, t2_seen) * 1000, abs=1.0)


# A residue of decision 2 (KICK towards its side) that keep's +-50 mV point would straddle. The stub
# starts decision 2 with the residue on the side of dV > T2 (its hold node at DC), so decision 2
# flips at (T2 + LIFT - KICK) / KEEP = 51.9 mV above T1, or (T2 - LIFT + KICK) / KEEP = -58.3 mV
# below it: between the side's two points. Keep's points on that side move past the band's edge
# (both then carry one decision 2); left at 50 and 80 mV, keep would read 0.77. The residue enters
# hys_mv with the lift's sign reversed.
@pytest.mark.parametrize("t1, t2, t2_seen", [(-0.0213, 0.0262, (0.0262 + 0.01 - 0.005) / 0.6),
                                             (0.007, -0.03, (-0.03 - 0.01 + 0.005) / 0.6)])
def test_offset_bench_takes_keep_past_the_band(tmp_path, t1, t2, t2_seen):
    got = offset_figures(tmp_path, T1=t1, T2=t2, KEEP=0.6, LIFT=0.01, KICK=0.005)
    assert got["t2_mv"] == pytest.approx(t2_seen * 1000, abs=0.5)
    assert got["keep"] == pytest.approx(0.6, abs=0.006)
    assert got["hys_mv"] == pytest.approx(5.0, abs=0.2)


# A decision 1 within EXT of T1 is unresolved and raises ERR: the band reaches EXT past T1 on both
# sides, 40 mV here (the old search stopped 8 mV past the outer trip point). Seen from the ports the
# band's edge on T2's side is T2; keep's points on the wide side move past the band's edge.
@pytest.mark.parametrize("t1, t2", [(0.007, -0.0113), (-0.0213, 0.0262)])
def test_offset_bench_reports_a_wide_flagged_band_in_full(tmp_path, t1, t2):
    got = offset_figures(tmp_path, T1=t1, T2=t2, EXT=0.04)
    lo, hi = min(t2, t1 - 0.04), max(t2, t1 + 0.04)
    assert got["err_lo_mv"] == pytest.approx(lo * 1000, abs=1.0)
    assert got["err_hi_mv"] == pytest.approx(hi * 1000, abs=1.0)
    assert got["t2_mv"] == pytest.approx((lo if t1 >= 0 else hi) * 1000, abs=1.0)
    assert got["keep"] == pytest.approx(1.0, abs=0.01)


# The ERR window: on the side where T1 is the outer trip point, ERR must be low 100 mV past it.
@pytest.mark.parametrize("t1, t2, edge", [(0.007, -0.0113, "err_hi_mv"), (-0.0213, 0.0262, "err_lo_mv")])
def test_offset_bench_fails_a_band_past_its_100_mv_window(tmp_path, t1, t2, edge):
    assert edge in offset_failure(tmp_path, T1=t1, T2=t2, EXT=0.105)


@pytest.mark.parametrize("t1, t2, edge, at", [(0.007, -0.0113, "err_hi_mv", 0.102), (-0.0213, 0.0262, "err_lo_mv", -0.1163)])
def test_offset_bench_reports_a_band_just_inside_its_100_mv_window(tmp_path, t1, t2, edge, at):
    got = offset_figures(tmp_path, T1=t1, T2=t2, EXT=0.095)
    assert got[edge] == pytest.approx(at * 1000, abs=1.0)


# The T2 window: T2 within 400 mV of T1, so that the 500 mV search covers 100 mV past it.
@pytest.mark.parametrize("t1, t2", [(0.007, -0.41), (-0.0213, 0.39), (0.007, -0.6)])
def test_offset_bench_fails_a_t2_past_its_window(tmp_path, t1, t2):
    assert "t2_mv" in offset_failure(tmp_path, T1=t1, T2=t2)


@pytest.mark.parametrize("t1, t2", [(0.007, -0.39), (-0.0213, 0.37)])
def test_offset_bench_reports_a_t2_just_inside_its_window(tmp_path, t1, t2):
    got = offset_figures(tmp_path, T1=t1, T2=t2)
    assert got["t2_mv"] == pytest.approx(t2 * 1000, abs=0.5)


@pytest.mark.parametrize("t1", [0.3, -0.3])
def test_offset_bench_fails_a_t1_past_its_window(tmp_path, t1):
    assert "vos_mv" in offset_failure(tmp_path, T1=t1, T2=-t1)


def test_offset_reader_refuses_a_garbled_and_a_missing_line(tmp_path):
    lines = [f"{name} = 1.5" for name in OFFSET_FIGURES]
    good = tmp_path / "good.log"
    good.write_text("\n".join(lines) + "\n")
    assert read_offset(good)["hys_mv"] == 1.5
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(lines).replace("keep = 1.5", "keep = window") + "\n")
    with pytest.raises(ValueError, match="not a number"):
        read_offset(garbled)
    missing = tmp_path / "missing.log"
    missing.write_text("\n".join(line for line in lines if not line.startswith("err_hi_mv")) + "\n")
    with pytest.raises(ValueError, match="no line for err_hi_mv"):
        read_offset(missing)


def test_offset_failure_check_refuses_a_run_that_passes(tmp_path):
    with pytest.raises(AssertionError, match="exit code 0"):
        offset_failure(tmp_path, T1=0.007, T2=-0.0113)


@pytest.mark.parametrize("t_dn, t_dp", [("0.3n", "0.8n"), ("0.8n", "0.3n")])
def test_resolve_bench_takes_the_worse_polarity(tmp_path, t_dn, t_dp):
    got = run_bench(tmp_path, "resolve", T1=0, T2=0, T_DN=t_dn, T_DP=t_dp)
    assert got["t_resolve_ns"] == pytest.approx(0.8, abs=0.06)


def test_resolve_bench_prints_its_window_for_a_latch_that_never_resolves(tmp_path):
    got = run_bench(tmp_path, "resolve", T1=0, T2=0, T_DN="0.3n", T_DP="1u")
    assert got["t_resolve_ns"] == pytest.approx(10.0, abs=0.01)


def test_resolve_bench_q_follows_the_bitline_that_is_high(tmp_path):
    got = run_bench(tmp_path, "resolve", T1=0, T2=0, **STUB_DEFAULTS)
    assert got["q_bl_high_v"] > 0.9
    assert got["q_blb_high_v"] < 0.1
