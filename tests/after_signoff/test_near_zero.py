"""At dV = 0 both data values are the same input, so one of them reads wrong unless ERR is high: the
err_miss row needs dV = 0 flagged in every sample at every point (design review L1; second review of
the plan, case 1). The offset bench prints the ERR edges err_lo_mv and err_hi_mv of each sample; this
check counts the samples whose ERR band does not hold 0. The near-zero ERR design comes with step 2
of the plan, so the check stands as a listed miss until then."""

import pytest

from mesial_strobe import figures

from test_crosschecks import SAMPLES, SPEC

POINTS = [f"{corner}_temp_{temp}" for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 85)]


def unflagged_at_zero(point):
    runs = figures.sample_values(SPEC / "offset", point, ["vos_mv", "t2_mv", "err_lo_mv", "err_hi_mv"], SAMPLES)
    return [run for run in runs if not run["err_lo_mv"] < 0 < run["err_hi_mv"]]


@pytest.mark.xfail(reason="listed miss: the near-zero ERR design comes with step 2 (signoff/pending, sacol:spec:err_miss)", strict=False)
def test_zero_is_flagged_in_every_sample():
    missed = {point: len(unflagged_at_zero(point)) for point in POINTS}
    print("samples with dV = 0 outside the ERR band, per point:", missed)
    assert sum(missed.values()) == 0, missed
