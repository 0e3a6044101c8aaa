"""The planted faults of signoff/sacol.toml: each patch says first that it is a deliberate test bug,
and still applies to the tree as it is, with no fuzz (a patch that applies elsewhere, or not at all,
would leave the fault unplanted)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = (ROOT / "signoff" / "sacol.toml").read_text()
PATCHES = re.findall(r'(?m)^patch\s*=\s*"([^"]+)"', CONFIG)


def test_every_fault_has_a_patch_file():
    assert PATCHES, "signoff/sacol.toml plants no fault"
    for name in PATCHES:
        assert (ROOT / name).is_file(), name


@pytest.mark.parametrize("name", PATCHES)
def test_patch_says_it_is_a_deliberate_test_bug(name):
    first = (ROOT / name).read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug"), first


@pytest.mark.parametrize("name", PATCHES)
def test_patch_applies_to_the_tree(name, tmp_path):
    text = (ROOT / name).read_text()
    for target in re.findall(r"(?m)^\+\+\+ b/(\S+)", text):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    assert shutil.which("patch"), "patch is not on PATH: the fault patches cannot be tried"
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(ROOT / name)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
