"""Cross-checks of the ERR figures of `signoff run signoff/sacol.toml` on the extracted csamp, each
against a second simulation: the cs bench's dv_clear_mv against the ERR band that the offset bench
found for the same sample, and the offset bench's lift hys_mv against a run of the same deck with the
hysteresis capacitors taken out. A missing run folder, log or line fails them."""

import os
import re
import shutil
import subprocess

from mesial_strobe import figures

from test_crosschecks import RUN, SAMPLES, SPEC

# dv_clear_mv is on a 2 mV grid and the band edges are found to 0.5 mV; the two benches run the
# same CS sequence but the cs bench's operations follow one another. Two grid steps either way.
CLEAR_TOL_MV = 4.0


def test_dv_clear_against_the_offset_band_of_the_same_sample():
    """At tt, 27 C and ss, -40 C every sample's dv_clear_mv lies within 4 mV of the value its offset
    band predicts (the first swept |dV| past both edges). Signoff gives sample N the same seed in
    both benches, on the same netlist, so the two benches see the same mismatch."""
    worst = []
    for point in ("tt_temp_27", "ss_temp_-40"):
        bands = figures.sample_values(SPEC / "offset", point, ["err_lo_mv", "err_hi_mv"], SAMPLES)
        sweeps = figures.sample_values(SPEC / "cs", point, ["dv_clear_mv"], SAMPLES)
        for n, (band, sweep) in enumerate(zip(bands, sweeps), start=1):
            want = figures.dv_clear_from_band(band["err_lo_mv"], band["err_hi_mv"])
            worst.append((abs(sweep["dv_clear_mv"] - want), point, n, sweep["dv_clear_mv"], want))
    worst.sort(reverse=True)
    assert worst[0][0] <= CLEAR_TOL_MV, f"largest differences (mV, point, sample, cs, from band): {worst[:5]}"


def lift_deck(run):
    """The offset deck of RUN with its control block replaced: one CS operation at dV = +60 mV and one
    at -60 mV, each printing V(BL) - V(BLB) at t_kp (the end of the second SAE pulse), in mV."""
    deck = (run / "run.sp").read_text()
    assert deck.count(".control") == 1, f"{run}: the deck has no single control block"
    head = deck.split(".control")[0]
    assert "t_kp" in head and "VSETA" in head, f"{run}: the deck no longer defines t_kp and VSETA"
    body = []
    for name, a, b in (("dpos", "0", "-0.06"), ("dneg", "-0.06", "0")):
        body += [f"alter @vseta[dc] = {a}", f"alter @vsetb[dc] = {b}", "tran 100p $&t_kp",
                 "let n = length(time) - 1", "let dd = (v(bl)[n] - v(blb)[n]) * 1000",
                 f"set {name} = $&dd", "destroy all"]
    body += ["echo dpos_mv = $dpos", "echo dneg_mv = $dneg"]
    return head + ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def run_deck(text, cells, folder):
    folder.mkdir()
    (folder / "run.sp").write_text(text)
    (folder / "cells.spice").write_text(cells)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(RUN / "spice"), OMP_NUM_THREADS="1")
    assert shutil.which("ngspice"), "ngspice is not on PATH: the second simulation cannot run"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:]
    (folder / "run.log").write_text(done.stdout)
    return figures.log_values(folder / "run.log", ["dpos_mv", "dneg_mv"])


def test_lift_against_a_run_without_the_hysteresis_capacitors(tmp_path):
    """tt, 27 C, sample 1: the lift that the capacitors make, measured directly (the differential at
    t_kp at +-60 mV with and without them), against the bench's hys_mv (from its keep lines):
    0.6 to 1.6, and positive (the lift works towards agreeing with decision 1)."""
    run = SPEC / "offset" / "tt_temp_27_sample_1"
    cells = (run / "cells.spice").read_text()
    caps = re.compile(r"(?m)^X\S+ (\S+) (BL|BLB) \1 VSS sky130_fd_pr__nfet_01v8_lvt .*$")
    assert len(caps.findall(cells)) == 2, f"{run}: not two MOS capacitors on BL and BLB in cells.spice"
    deck = lift_deck(run)
    with_caps = run_deck(deck, cells, tmp_path / "with")
    without = run_deck(deck, caps.sub("", cells), tmp_path / "without")
    direct = ((without["dpos_mv"] - with_caps["dpos_mv"]) + (with_caps["dneg_mv"] - without["dneg_mv"])) / 2
    bench = figures.log_values(run / "run.log", ["hys_mv"])["hys_mv"]
    assert direct > 0 and bench > 0, f"lift direct {direct:.2f} mV, bench hys_mv {bench:.2f} mV"
    assert 0.6 <= bench / direct <= 1.6, f"hys_mv {bench:.2f} mV against {direct:.2f} mV measured directly"
