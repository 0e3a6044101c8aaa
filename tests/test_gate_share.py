"""The shares of W L Cox in mesial_strobe/figures.py against the deck that prints them
(benches/diag/gate_share.sp, the kit's models at tt, 27 C): the constants are that deck's output,
rounded to 3 digits. A missing ngspice, kit or figure fails."""

import os
import shutil
import subprocess
from pathlib import Path

from mesial_strobe import figures

DECK = Path(__file__).resolve().parents[1] / "benches" / "diag" / "gate_share.sp"


def test_the_shares_are_what_the_deck_prints(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the shares cannot be checked"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the deck cannot load the kit"
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    (tmp_path / "run.log").write_text(done.stdout)
    got = figures.log_values(tmp_path / "run.log", ["gate_share_in", "channel_share_sw"])
    assert abs(got["gate_share_in"] - figures.GATE_SHARE) <= 0.0005, got
    assert abs(got["channel_share_sw"] - figures.CHANNEL_SHARE) <= 0.0005, got
