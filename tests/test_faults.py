"""Planted faults of volinv_betaref"""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff/betaref.toml").read_text())
FAULTS = CONFIG.get("fault", [])


def test_every_patch_is_a_listed_fault():
    listed = sorted(fault["patch"] for fault in FAULTS)
    found = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "tests/faults").glob("*.patch"))
    print(f"listed {listed}")
    assert listed == found


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["patch"] for fault in FAULTS])
def test_patch_says_what_it_is_and_applies(fault):
    path = ROOT / fault["patch"]
    assert path.read_text().startswith("Deliberate test bug: ")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(path)], cwd=ROOT, capture_output=True,
                          text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and "FAILED" not in done.stdout and "fuzz" not in done.stdout, \
        f"{path.name} no longer applies cleanly to the design record"
    assert fault["build"] == "make pex"
    assert fault["fails"].startswith("spec:")
