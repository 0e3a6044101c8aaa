"""The benches' searches and arithmetic, run on an ideal stub comparator whose trip points and delays
are known, so that a wrong step, sign, unit or pick of the worse polarity shows."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "fixtures" / "stub_comparator.sp"


def run_bench(tmp_path, bench, **params):
    """Run benches/BENCH.sp on the stub at VDD = 1.0 V; return {name: value} of its 'name = value' lines."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    header = [f"* {bench} on the stub comparator", ".param vdd=1.0",
              ".param " + " ".join(f"{key}={value}" for key, value in params.items())]
    text = "\n".join(header) + "\n" + STUB.read_text() + deck
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH: the bench tests cannot run"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)}


STUB_DEFAULTS = {"T_DN": "0.5n", "T_DP": "0.5n"}


@pytest.mark.parametrize("t1, t2", [(0.007, -0.0113), (-0.0213, 0.0262)])
def test_offset_bench_finds_both_trip_points(tmp_path, t1, t2):
    got = run_bench(tmp_path, "offset", T1=t1, T2=t2, **STUB_DEFAULTS)
    assert got["vos_mv"] == pytest.approx(t1 * 1000, abs=0.5)
    assert got["t2_mv"] == pytest.approx(t2 * 1000, abs=0.5)
    assert got["dt12_mv"] == pytest.approx((t2 - t1) * 1000, abs=1.0)
    # The stub has no charge sharing and the bitlines float: all of the differential is kept.
    assert got["keep"] == pytest.approx(1.0, abs=0.01)
    # ERR is high between the two trip points only, so its edges are the trip points.
    assert got["err_lo_mv"] == pytest.approx(min(t1, t2) * 1000, abs=1.0)
    assert got["err_hi_mv"] == pytest.approx(max(t1, t2) * 1000, abs=1.0)


def test_offset_bench_reports_a_trip_point_past_its_range_as_the_range_end(tmp_path):
    got = run_bench(tmp_path, "offset", T1=0.3, T2=-0.3, **STUB_DEFAULTS)
    assert got["vos_mv"] > 127
    assert got["vos_mv"] < 128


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
