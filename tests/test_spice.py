"""ngspice runner"""

import threading
import time
from pathlib import Path

import pytest

from volinv import spice

ROOT = Path(__file__).resolve().parents[1]


def test_figures_keep_the_last_value_of_each_name():
    log = "iout_ua = 1.0\nnoise line\nIOUT_UA = 2.5e+00\nstep = abc\n"
    assert spice.figures(log) == {"iout_ua": 2.5}


def test_corner_replaces_the_deck_models():
    text = spice.wrap_deck(ROOT / "benches/op.sp", "ff", "wcs", -40, 3.0)
    lib_lines = [line for line in text.splitlines() if line.startswith(".lib")]
    assert lib_lines == [".lib cornerMOShv.lib mos_ff", ".lib cornerRES.lib res_wcs"]
    assert ".temp -40" in text
    assert text.splitlines()[-2] == ".param vdd=3.0"


def test_corners_give_different_currents(tmp_path):
    fast = spice.run_bench(ROOT / "benches/op.sp", tmp_path / "ff", process="ff", res="bcs")
    slow = spice.run_bench(ROOT / "benches/op.sp", tmp_path / "ss", process="ss", res="wcs")
    print(f"code {fast['trim_code']:g} at ff_bcs, {slow['trim_code']:g} at ss_wcs")
    assert fast["trim_code"] < slow["trim_code"]


def test_deck_with_its_own_temperature_fails(tmp_path):
    deck = tmp_path / "own.sp"
    deck.write_text("* own temperature\n.temp 50\nr1 a 0 1k\n.end\n")
    with pytest.raises(spice.SimulationError, match="own temperature"):
        spice.wrap_deck(deck, "tt", "typ", 27, 3.3)


def test_empty_deck_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("")
    with pytest.raises(spice.SimulationError, match="empty"):
        spice.wrap_deck(deck, "tt", "typ", 27, 3.3)


def test_failed_run_raises(tmp_path):
    text = "* wrong kit\n.lib cornerMOShv.lib mos_tt\nxm1 d g 0 0 nokit_nmos w=1u l=1u\nvd d 0 1\nvg g 0 1\n" \
           ".control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(text, tmp_path / "run")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.pdk_root()


def test_parallel_results_keep_the_order_of_the_items():
    print("running three items that finish in the reverse order")
    done = spice.run_parallel(lambda delay: time.sleep(delay) or delay, [0.2, 0.1, 0.0], workers=3)
    assert done == [0.2, 0.1, 0.0]


def test_parallel_error_stops_the_runs_not_yet_started():
    started = []
    first_failed = threading.Event()

    def one(item):
        started.append(item)
        if item == 0:
            first_failed.set()
            raise spice.SimulationError("run 0 failed")
        first_failed.wait(timeout=5)
        time.sleep(0.05)
        return item

    print("running ten items on one worker with the first failing")
    with pytest.raises(spice.SimulationError, match="run 0 failed"):
        spice.run_parallel(one, range(10), workers=1)
    assert started == [0]
