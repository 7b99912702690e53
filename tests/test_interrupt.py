"""SIGINT and SIGTERM during fit and trim"""

import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from volinv import spice
from volinv.betaref import trim

ROOT = Path(__file__).resolve().parents[1]
EKV_TABLE = ROOT / "data" / "ekv" / "sg13_hv.csv"
TIMEOUT_S = 30

# A deck whose control loop lasts minutes, run by a stand-in for ngspice from the second run on
SLOW_DECK = """* a run that lasts until it is stopped
.control
let i = 0
while i < 1e9
  let i = i + 1
end
.endc
.end
"""

STAND_IN = """#!/bin/sh
# The first run is ngspice's own; every later one runs a deck that lasts, so that the signal lands in a run.
if mkdir "{mark}" 2>/dev/null; then
    exec "{ngspice}" "$@"
fi
exec "{ngspice}" -b "{deck}"
"""

# the command, its arguments, the table it writes, the noun of its runs
COMMANDS = {
    "fit": (["fit", "--devices", "sg13_hv_nmos", "--corners", "tt", "--temps", "27", "--lengths", "1", "2"],
            EKV_TABLE, "runs"),
    "trim": (["trim", "--block", "betaref", "--corners", "tt_typ", "ss_bcs"], ROOT / trim.CODES, "corners"),
}


def processes_inside(folder):
    """Pids of the processes whose working folder lies inside folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if cwd.is_relative_to(folder):
            found.append(int(entry.name))
    return found


def lines_of(stream, into):
    for line in stream:
        into.put(line)
    into.put(None)


def interrupted_run(tmp_path, command, number):
    """Start a command on one worker, signal it once its first run is done and its second is in ngspice."""
    arguments, table, noun = COMMANDS[command]
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    tools = tmp_path / "bin"
    tools.mkdir()
    (tmp_path / "slow.sp").write_text(SLOW_DECK)
    stand_in = tools / "ngspice"
    stand_in.write_text(STAND_IN.format(mark=tmp_path / "first", ngspice=ngspice, deck=tmp_path / "slow.sp"))
    stand_in.chmod(0o755)

    out = tmp_path / "table" / table.name
    out.parent.mkdir()
    shutil.copy(table, out)
    before = out.read_bytes()
    build = tmp_path / "build"
    env = dict(os.environ, PDK="ihp-sg13g2", PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    words = [sys.executable, "-m", "volinv", *arguments, "--workers", "1", "--out", str(out), "--build", str(build)]
    print(" ".join(words))
    process = subprocess.Popen(words, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        stdout = queue.Queue()
        threading.Thread(target=lines_of, args=(process.stdout, stdout), daemon=True).start()
        first = re.compile(rf"^{command}: \S+ (n|code) ")
        seen = []
        while not any(first.match(line) for line in seen):
            line = stdout.get(timeout=TIMEOUT_S)
            assert line is not None, f"{command} ended before its first run: {''.join(seen)}"
            seen.append(line)

        # wait for the second run's ngspice, so that the signal has a run to end
        deadline = time.monotonic() + TIMEOUT_S
        while not processes_inside(build):
            assert time.monotonic() < deadline, "the second run never started"
            time.sleep(0.02)
        print(f"sending {signal.Signals(number).name} with {processes_inside(build)} running")
        process.send_signal(number)
        status = process.wait(timeout=TIMEOUT_S)
        error = process.stderr.read()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    while (line := stdout.get(timeout=TIMEOUT_S)) is not None:
        seen.append(line)
    print("".join(seen) + error)
    return status, seen, error, out, before, build, noun


@pytest.fixture
def leftovers(tmp_path):
    """Kill what a failed test leaves running in its build folder, after the test has looked."""
    yield
    for pid in processes_inside(tmp_path / "build"):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


@pytest.mark.parametrize("command, number", [("fit", signal.SIGINT), ("fit", signal.SIGTERM),
                                             ("trim", signal.SIGINT), ("trim", signal.SIGTERM)])
def test_signal_ends_the_runs_and_keeps_the_table(tmp_path, leftovers, command, number):
    status, seen, error, out, before, build, noun = interrupted_run(tmp_path, command, number)
    name = signal.Signals(number).name
    assert status == 128 + number
    assert error.splitlines() == [f"{command}: interrupted by {name} after 1 of 2 {noun}; {out} is unchanged"]
    assert out.read_bytes() == before
    assert [path.name for path in out.parent.iterdir()] == [out.name]
    assert processes_inside(build) == []
    assert not any("wrote" in line for line in seen)


# the machinery, without ngspice
def test_stop_ends_a_started_process_and_refuses_new_ones():
    sleeper = spice.start(["sleep", "60"])
    try:
        begun = time.monotonic()
        spice.stop()
        print(f"stopped in {time.monotonic() - begun:.2f} s")
        assert sleeper.poll() == -signal.SIGTERM
        assert spice.finish(sleeper) is True
        with pytest.raises(spice.Stopped, match="being stopped"):
            spice.start(["true"])
    finally:
        if sleeper.poll() is None:
            sleeper.kill()
        spice.resume()
    runner = spice.start(["true"])
    assert runner.wait(timeout=TIMEOUT_S) == 0
    assert spice.finish(runner) is False


def test_stop_kills_a_process_that_ignores_terminate():
    # an ignored signal stays ignored across exec, so the sleep itself ignores SIGTERM
    stubborn = spice.start(["sh", "-c", "trap '' TERM; echo ready; exec sleep 60"], stdout=subprocess.PIPE, text=True)
    try:
        assert stubborn.stdout.readline() == "ready\n"
        spice.stop(grace=0.2)
        assert stubborn.poll() == -signal.SIGKILL
    finally:
        if stubborn.poll() is None:
            stubborn.kill()
        stubborn.stdout.close()
        spice.finish(stubborn)
        spice.resume()


def test_signal_in_a_guard_gives_one_line_and_restores_the_handlers(tmp_path, capsys):
    previous = signal.getsignal(signal.SIGTERM), signal.getsignal(signal.SIGINT)
    table = tmp_path / "table.csv"
    guard = spice.Interruptible("demo", table, total=3)
    with guard:
        sleeper = spice.start(["sleep", "60"])
        os.kill(os.getpid(), signal.SIGTERM)
        time.sleep(TIMEOUT_S)
        pytest.fail("the signal did not end the command")
    assert guard.status == 143
    assert sleeper.poll() is not None
    spice.finish(sleeper)
    assert capsys.readouterr().err == f"demo: interrupted by SIGTERM after 0 of 3 runs; {table} is unchanged\n"
    assert (signal.getsignal(signal.SIGTERM), signal.getsignal(signal.SIGINT)) == previous
    runner = spice.start(["true"])
    assert runner.wait(timeout=TIMEOUT_S) == 0
    spice.finish(runner)


def test_signal_while_the_table_is_written_waits_for_the_write(tmp_path, capsys):
    table = tmp_path / "table.csv"
    table.write_text("old\n")
    guard = spice.Interruptible("demo", table)
    with guard:
        with guard.commit():
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(0.1)
            table.write_text("new\n")
        pytest.fail("the held signal was not raised after the write")
    assert guard.status == 130
    assert table.read_text() == "new\n"
    assert capsys.readouterr().err == f"demo: interrupted by SIGINT after writing {table}\n"


def test_a_command_without_a_signal_keeps_its_status(tmp_path):
    guard = spice.Interruptible("demo", tmp_path / "table.csv")

    def command():
        with guard:
            return 0
        return guard.status

    assert command() == 0
    assert guard.status is None
