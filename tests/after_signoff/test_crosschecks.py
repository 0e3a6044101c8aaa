"""Cross-checks of the figures that `signoff run signoff/sacol.toml` measured on the extracted csamp,
each against a hand calculation or a second simulation, tight enough to catch a factor of 2 or a
swapped sign. They read build/signoff/sacol/, so `make test` runs them after the sign-off run; a
missing run folder, log or line fails them."""

import json
import os
import shutil
import subprocess
from pathlib import Path

from mesial_strobe import figures, kit

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "sacol"
SPEC = RUN / "spec"
SIZING = json.loads((ROOT / "cells" / "csamp.sizing.json").read_text())
C_BL_FF = 30.0
SAMPLES = 30


def offset_samples(point="tt_temp_27"):
    return figures.sample_values(SPEC / "offset", point, ["vos_mv", "keep"], SAMPLES)


def test_offset_sigma_against_the_input_pair_pelgrom_estimate():
    """sigma(T1) over the 30 samples at tt, 27 C against sqrt(2) A_VT / sqrt(W L) of the input pair.
    The pair alone sets the floor and the other devices add in quadrature; a 30-sample sigma lies
    within 0.74 to 1.26 of the true one (95%). So 0.7 to 1.7 holds for a latch whose input pair
    dominates. The sign-off run of docs/datasheet.md gave 9.43 mV against 6.30 mV (ratio 1.50): the
    other latch devices add much. Twice the sigma (3.0) falls outside; half of it (0.75) does not,
    which the energy, speed and idle-current issue repairs with an estimate that refers every latch
    device to the input. At ngspice's default reltol the offset bench read 1.80 (the step-dependent
    drift of T1 added to its spread) and this case stood as a listed miss."""
    pair = SIZING["devices"]["in"]
    estimate = figures.pelgrom_pair_sigma_mv(kit.AVT_MV_UM[pair["model"]], pair["w_um"] * pair["nf"] * pair["m"], pair["l_um"])
    measured = figures.sigma([run["vos_mv"] for run in offset_samples()])
    assert 0.7 <= measured / estimate <= 1.7, f"sigma(T1) = {measured:.2f} mV, pair estimate {estimate:.2f} mV"


def test_keep_against_charge_sharing_with_c_in_from_the_extracted_netlist():
    """keep (after a whole CS operation) against k = (C_BL - C_in) / (C_BL + C_in + C_ch) of one swap
    edge, C_in the mean of INP and INN and C_ch one swap switch's channel, both from the extracted
    netlist, within 0.8 to 1.25. C_BL is the bench's 30 fF; the bitlines' own wiring, junctions and
    csamp_hys capacitors (a few fF) are left out, which puts the hand k low by about 5%.
    At tt, 27 C in the run of docs/datasheet.md: keep 0.60, hand k 0.53 (ratio 1.14); without C_ch
    0.70 (0.86); with the input pair's gate counted as before the TAIL reset of issue 6 (share 0.6)
    0.36 (1.68, outside). keep halved (0.57), or C_in or C_ch doubled (1.62, 1.42), falls outside;
    C_in or C_ch halved (0.97, 1.00) does not."""
    netlist = (RUN / "netlists" / "csamp.spice").read_text()
    c_in = (figures.c_in_ff(netlist, "xcore_inp") + figures.c_in_ff(netlist, "xcore_inn")) / 2
    c_ch = (figures.switch_channel_ff(netlist, "xcore_inp") + figures.switch_channel_ff(netlist, "xcore_inn")) / 2
    k_hand = figures.keep_by_charge_sharing(C_BL_FF, c_in, c_ch)
    keeps = [run["keep"] for run in offset_samples()]
    keep = sum(keeps) / len(keeps)
    assert 0.8 <= keep / k_hand <= 1.25, f"keep = {keep:.3f}, hand k = {k_hand:.3f} (C_in = {c_in:.2f} fF, C_ch = {c_ch:.2f} fF)"


def resolve_run():
    found = sorted((SPEC / "resolve").glob("ss_temp_-40*"))
    assert len(found) == 1, f"{SPEC / 'resolve'}: {len(found)} runs at ss, -40 C, not 1"
    return found[0]


def test_q_follows_a_known_positive_dv():
    """BL 50 mV above BLB reads Q = 1; BLB above BL reads Q = 0 (the resolve run at ss, -40 C)."""
    got = figures.log_values(resolve_run() / "run.log", ["q_bl_high_v", "q_blb_high_v"])
    assert got["q_bl_high_v"] > 0.8
    assert got["q_blb_high_v"] < 0.2


def rerun_with_step(run, old, new, count, tmp_path):
    """Run signoff's deck of one run again with its tran first argument OLD replaced by NEW; return
    the new log's path."""
    deck = (run / "run.sp").read_text()
    assert deck.count(f"tran {old} ") == count, f"{run}: the deck no longer has {count} 'tran {old}'"
    (tmp_path / "run.sp").write_text(deck.replace(f"tran {old} ", f"tran {new} "))
    shutil.copy(run / "cells.spice", tmp_path / "cells.spice")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(RUN / "spice"), OMP_NUM_THREADS="1")
    assert shutil.which("ngspice"), "ngspice is not on PATH: the second simulation cannot run"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, env=env, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:]
    (tmp_path / "run.log").write_text(done.stdout)
    return tmp_path / "run.log"


def test_resolve_time_at_half_the_tran_step(tmp_path):
    """The resolve deck that signoff ran, run again with half the first tran argument: within 1%."""
    run = resolve_run()
    half = figures.log_values(rerun_with_step(run, "50p", "25p", 1, tmp_path), ["t_resolve_ns"])["t_resolve_ns"]
    full = figures.log_values(run / "run.log", ["t_resolve_ns"])["t_resolve_ns"]
    assert abs(half - full) <= 0.01 * full, f"t_resolve_ns {full:.4f} at 50 ps, {half:.4f} at 25 ps"


def test_offset_figures_at_half_the_tran_step(tmp_path):
    """One offset run (tt, 27 C, sample 1) again with half the first tran argument: T1 within the
    search's 0.5 mV resolution, keep within 1%."""
    run = SPEC / "offset" / "tt_temp_27_sample_1"
    half = figures.log_values(rerun_with_step(run, "100p", "50p", 3, tmp_path), ["vos_mv", "keep"])
    full = figures.log_values(run / "run.log", ["vos_mv", "keep"])
    assert abs(half["vos_mv"] - full["vos_mv"]) <= 0.5, (full, half)
    assert abs(half["keep"] - full["keep"]) <= 0.01 * full["keep"], (full, half)
