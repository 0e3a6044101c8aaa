"""At dV = 0 both data values are the same input, so one of them reads wrong unless ERR is high: the
err_miss row needs dV = 0 flagged in every sample at every point (design review L1; second review of
the plan, case 1). The offset bench prints the ERR edges err_lo_mv and err_hi_mv of each sample; these
checks count the samples whose ERR band does not hold 0, and require the band's far edge (the side away
from T1, set by decision 2 and the hysteresis lift) to reach FAR_MARGIN_MV past 0."""

import pytest

from mesial_strobe import figures

from test_crosschecks import SAMPLES, SPEC

POINTS = [f"{corner}_temp_{temp}" for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 85)]
# A third of the lift that csamp_hys is sized for (about 15 mV at the bitlines): a column whose band
# reaches less far than this past 0 holds dV = 0 by less than the lift's own spread over the corners.
FAR_MARGIN_MV = 5.0


def offset_runs(point):
    return figures.sample_values(SPEC / "offset", point, ["vos_mv", "err_lo_mv", "err_hi_mv"], SAMPLES)


def test_zero_is_flagged_in_every_sample():
    missed = {point: sum(not run["err_lo_mv"] < 0 < run["err_hi_mv"] for run in offset_runs(point)) for point in POINTS}
    print("samples with dV = 0 outside the ERR band, per point:", missed)
    assert sum(missed.values()) == 0, missed


@pytest.mark.xfail(strict=True, reason=(
    "listed miss (signoff/pending, mesial:margin:near_zero): at sf, -40 C the far edge reaches only 2.2 mV "
    "past 0 in its least sample (sign-off run of e3f7f6c); the lift gate reaches 90% of VDD 4.0 to 4.5 ns "
    "after SWT, after the second SAE pulse has started, so decision 2 sees part of the lift"))
def test_the_band_reaches_past_zero_with_margin():
    least = {point: min(figures.far_edge_mv(r["vos_mv"], r["err_lo_mv"], r["err_hi_mv"]) for r in offset_runs(point))
             for point in POINTS}
    print("least far edge past 0 per point, mV:", least)
    assert min(least.values()) >= FAR_MARGIN_MV, least
