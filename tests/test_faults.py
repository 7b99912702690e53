"""Planted faults of volinv_betaref"""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff/betaref.toml").read_text())
FAULTS = CONFIG.get("fault", [])

# files a layout fault may patch: the layout primitives and the reference's floorplan
LAYOUT_SOURCES = {"volinv/layout.py", "volinv/betaref/floorplan.py"}


def test_every_patch_is_a_listed_fault():
    listed = sorted(fault["patch"] for fault in FAULTS)
    found = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "tests/faults").glob("*.patch"))
    print(f"listed {listed}")
    assert listed == found


def touched(text):
    return sorted({line[4:].split("\t")[0].removeprefix("b/") for line in text.splitlines()
                   if line.startswith("+++ ")})


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["patch"] for fault in FAULTS])
def test_patch_says_what_it_is_and_applies(fault):
    path = ROOT / fault["patch"]
    text = path.read_text()
    assert text.startswith("Deliberate test bug: ") and "Never apply it to the design." in text
    done = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(path)], cwd=ROOT, capture_output=True,
                          text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and "FAILED" not in done.stdout and "fuzz" not in done.stdout, \
        f"{path.name} no longer applies cleanly"


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["patch"] for fault in FAULTS])
def test_patch_kind_sets_build_and_check(fault):
    files = touched((ROOT / fault["patch"]).read_text())
    caught_by = fault.get("fails") or fault["command"]
    print(f"{fault['patch']}: touches {files}, built by {fault['build']}, caught by {caught_by}")

    # Let a layout fault skip make pex, which can stop on the damage before lvs sees it
    layout = bool(files) and set(files) <= LAYOUT_SOURCES
    if layout and "command" in fault:
        assert fault["build"] == "make layout"
        assert fault["command"] == "make layout-rules" and fault["says"]
    elif layout:
        assert fault["build"] in ("make pex-again", "make layout")
        assert fault["fails"] == "lvs"
    else:
        # a record fault remakes the schematic, layout and extraction, with the clean run's extractor
        assert files == ["designs/betaref.toml"]
        assert fault["build"] == "make pex-again"
        assert fault["fails"].startswith("spec:")
