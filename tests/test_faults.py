"""Every planted fault patch must apply to the project as it stands.

The sign-off fault check applies each patch to a copy of the project; a patch
that no longer applies makes that check fail rather than test the fault. These
tests apply each patch, in a dry run without fuzz, to a copy of the files it
touches, so that an edit to a patched file shows here first.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(text):
    return re.findall(r"^\+\+\+ b/(\S+)", text, re.M)


def test_there_are_fault_patches():
    assert PATCHES, "tests/faults holds no patch"


def test_every_fault_patch_is_named_in_a_configuration():
    named = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        named.update(re.findall(r'^patch = "tests/faults/([^"]+)"', config.read_text(), re.M))
    assert named == {p.name for p in PATCHES}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_patch_applies_without_fuzz_or_offset(patch, tmp_path):
    tool = shutil.which("patch")
    assert tool, "patch is not installed"
    text = patch.read_text()
    files = touched(text)
    assert files, f"{patch.name} touches no file"
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    run = subprocess.run([tool, "-p1", "--dry-run", "-F0", "-i", str(patch)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"offset|fuzz", run.stdout, re.I), run.stdout
