"""The energy bench's figures of the sign-off run (tt, 27 C, the extracted csamp) against the hand sum
of mesial_strobe.energy on the netlist that the run extracted. A missing netlist, run folder, log or
line fails.

Bound: bench / hand within 0.9 to 1.8. The hand sum counts C VDD^2 for each rising edge and leaves
out currents that only add (short-circuit current through gates in mid-swing, the capture latches'
nfet writes fighting their pfet keepers, the latch's crowbar while it regenerates, the bitline kick),
so the bench reads above it, at dv = 100 mV, tt, 27 C: 1.39 and 1.25 for the data-change and
same-data reads on the extracted csamp of commit 37853ba (the layout of issue 6),
1.40 and 1.23 on the extracted csamp of commit 2c7ea5f. Half of either (0.62 to 0.70)
or twice (2.5 to 2.9) falls outside, so a factor of 2 in the bench or in the hand sum fails."""

import re

from mesial_strobe import energy, figures

from test_crosschecks import RUN, SPEC

LOW, HIGH = 0.9, 1.8


def energy_run(temp=27.0):
    """The one run folder of the energy bench at tt and TEMP (tt_temp_27 in a sign-off run, tt_temp_27.0 from signoff sim)."""
    folder = SPEC / "energy"
    found = [run for run in folder.glob("tt_temp_*") if run.is_dir()
             and re.fullmatch(r"tt_temp_(-?\d+(?:\.\d+)?)", run.name)
             and float(run.name.split("_")[-1]) == temp]
    assert len(found) == 1, f"{folder}: {len(found)} runs at tt, {temp:g} C, not 1"
    return found[0]


def netlist_text():
    path = RUN / "netlists" / "csamp.spice"
    assert path.is_file(), f"{path}: no extracted netlist of csamp"
    return path.read_text()


def test_the_largest_read_against_the_hand_sum_of_a_data_change():
    """e_read_fj, the largest of the bench's four reads (a data change), against the larger hand sum
    of the two data changes."""
    bench = figures.log_values(energy_run() / "run.log", ["e_read_fj"])["e_read_fj"]
    text = netlist_text()
    hand = max(energy.hand_sum(text, change=True, data=data)[0] for data in (0, 1))
    assert LOW <= bench / hand <= HIGH, f"e_read_fj = {bench:.1f} fJ, hand sum {hand:.1f} fJ, ratio {bench / hand:.2f}"


def test_a_read_of_the_same_data_against_its_hand_sum():
    bench = figures.log_values(energy_run() / "run.log", ["e_same_d1_fj"])["e_same_d1_fj"]
    hand = energy.hand_sum(netlist_text(), change=False, data=1)[0]
    assert LOW <= bench / hand <= HIGH, f"e_same_d1_fj = {bench:.1f} fJ, hand sum {hand:.1f} fJ, ratio {bench / hand:.2f}"


def test_the_measured_reads_were_right_and_the_window_held_them():
    got = figures.log_values(energy_run() / "run.log", ["reads_wrong", "e_tail_fj", "e_read_fj"])
    assert got["reads_wrong"] == 0, "a measured read gave the wrong Q or a high ERR: its energy is not a read's"
    assert abs(got["e_tail_fj"]) <= 0.01 * got["e_read_fj"], f"e_tail_fj = {got['e_tail_fj']:.2f}: the window misses part of the read"
