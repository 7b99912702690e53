"""Kit check of the CI script"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("pdk_root, message", [
    (None, "PDK_ROOT is not set"),
    ("", "PDK_ROOT is not set"),
    ("missing", "holds no ihp-sg13g2 kit"),
])
def test_ci_stops_without_the_kit(tmp_path, pdk_root, message):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(tmp_path / pdk_root) if pdk_root else ""
    print(f"running .ci/run with PDK_ROOT {env.get('PDK_ROOT', 'unset')!r}")
    done = subprocess.run(["bash", str(ROOT / ".ci/run")], env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)
    assert done.returncode == 1
    assert message in done.stderr
    assert "== install" not in done.stdout


# the kit's PCell library loads through one fixed file in the temp folder, which two KLayout runs that start
# together (two fault builds in signoff) can delete under each other
@pytest.mark.parametrize("target", ["layout", "layout-rules", "lvs-klayout"])
def test_every_klayout_run_has_a_temp_folder_of_its_own(target):
    print(f"reading the commands of make {target}")
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))
    done = subprocess.run(["make", "-n", target], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    runs = [line for line in done.stdout.splitlines()
            if "klayout -zz" in line or "run_lvs.py" in line or re.search(r"-m volinv layout(-rules)? ", line)]
    assert runs, f"make {target} runs no KLayout"
    for line in runs:
        assert f"TMPDIR=$(mktemp -d {ROOT}/build/tmp/klayout." in line, line
