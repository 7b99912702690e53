"""Kit check of the CI script"""

import os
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
