"""ngspice runs of the project's bench decks."""

import math
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Undefined parameter|Unable to open input file|could not find a valid modelname")


KIT_LIB = re.compile(r"^\s*\.lib\s+\S*corner(MOShv|MOSlv|RES|CAP|HBT|DIO)\.lib\b", re.I)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


class Stopped(SimulationError):
    """A run refused or ended because the runs are being stopped."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT must name a folder holding {KIT}")
    return Path(root)


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare_folder(folder):
    """Make a run folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    return folder


def corner_header(process, res, temp, mismatch=False):
    suffix = "_mismatch" if mismatch else ""
    return [f".lib cornerMOShv.lib mos_{process}{suffix}",
            f".lib cornerRES.lib res_{res}{suffix}",
            f".temp {temp}"]


def wrap_deck(deck, process, res, temp, vdd, includes=()):
    """The deck with the corner's models, temperature and supply, its includes made absolute.

    includes are netlists the deck leaves to its runner, as signoff's [spice] include gives them.
    """
    deck = Path(deck).resolve()
    lines = deck.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")

    def absolute(match):
        return f"{match[1]} {(deck.parent / match[2]).resolve()}"

    # drop the deck's own kit models, as signoff does, so the corner's are the ones simulated
    body = [re.sub(r"^(\.include)\s+(?!/)(\S+)", absolute, line, flags=re.I) for line in lines[1:]
            if not KIT_LIB.match(line)]
    body = [line for line in body if line.strip().lower() != ".end"]
    if any(line.lower().startswith(".temp") for line in body):
        raise SimulationError(f"{deck} sets its own temperature")
    added = [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join([f"* {deck.name} at {process} {res} {temp} C {vdd} V",
                      *corner_header(process, res, temp), *added, *body, f".param vdd={vdd}", ".end", ""])


def run(text, folder):
    """Run one deck in its own folder and return the log's text."""
    folder = prepare_folder(folder)
    deck = folder / "run.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        raise SimulationError("cannot start ngspice: it is not on PATH")
    process = start(["ngspice", "-b", deck.name], cwd=folder, env=environment(), stdout=subprocess.PIPE,
                    stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL)
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        stopped = finish(process)
    log = stdout + stderr
    (folder / "run.log").write_text(log)
    if stopped:
        raise Stopped(f"ngspice run in {folder} was stopped")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if process.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {process.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {shown}")
    return log


def finite(text):
    """The number a text reads as, or None where it is not a finite number."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def figures(log):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return found


def run_bench(deck, folder, process="tt", res="typ", temp=27, vdd=3.3, includes=()):
    """Run a bench deck at one corner and return its figures."""
    return figures(run(wrap_deck(deck, process, res, temp, vdd, includes), folder))


# spread runs over workers
def cores():
    """The cores this process may run on, the default worker count."""
    return len(os.sched_getaffinity(0))


def run_parallel(function, items, workers):
    """Results of function over items, in their order. The first error cancels the runs not yet started."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = []
        try:
            for item in items:
                futures.append(pool.submit(function, item))
            return [future.result() for future in futures]
        except BaseException:
            # Cancel before the pool's exit waits for its threads; an interrupt has already ended their runs.
            for future in futures:
                future.cancel()
            raise


# end the runs on an interrupt
class Runs:
    """The processes that start began and that have not finished, and whether they are being stopped."""

    def __init__(self):
        self.lock = threading.RLock()
        self.running = set()
        self.stopping = False
        self.finished = 0


RUNS = Runs()
STOP_GRACE_S = 2.0


def start(words, **options):
    """A subprocess.Popen that stop ends; it is refused once the runs are being stopped."""
    with RUNS.lock:
        if RUNS.stopping:
            raise Stopped(f"{words[0]} not started: the runs are being stopped")
        process = subprocess.Popen(words, **options)
        RUNS.running.add(process)
    return process


def finish(process):
    """Forget a process that start began, once it has ended; whether it ended because of stop."""
    with RUNS.lock:
        RUNS.running.discard(process)
        if RUNS.stopping:
            return True
        RUNS.finished += 1
        return False


def stop(grace=STOP_GRACE_S):
    """End every process that start began, terminated first and killed after grace seconds, and refuse new ones."""
    with RUNS.lock:
        RUNS.stopping = True
        processes = list(RUNS.running)
    if grace > 0:
        for process in processes:
            process.terminate()
        deadline = time.monotonic() + grace
        for process in processes:
            try:
                process.wait(timeout=max(0.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                pass
    for process in processes:
        if process.poll() is None:
            process.kill()
            process.wait()


def resume():
    """Let runs start again after stop, and count finished runs from zero."""
    with RUNS.lock:
        RUNS.stopping = False
        RUNS.finished = 0


class Interrupted(BaseException):
    """SIGINT or SIGTERM reached a command that Interruptible guards."""

    def __init__(self, signum):
        super().__init__(signal.Signals(signum).name)
        self.signum = signum

    @property
    def status(self):
        return 128 + self.signum


def shown_path(path):
    """A path relative to the working folder where it lies inside it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except (OSError, ValueError):
        return path


class Interruptible:
    """Turn SIGINT and SIGTERM during a command into one line on stderr and the status 128 + the signal.

    The signal ends every run that start began and refuses new ones, so the worker threads finish at once.
    The line names the command, the signal, how many of total runs had finished, and whether the table was
    written. A signal inside commit waits until the table is written. The handlers in place before are
    restored on exit; status is None unless a signal ended the command.

        guard = spice.Interruptible("fit", table)
        with guard:
            ...
            with guard.commit():
                write_atomic(table, text)
            return 0
        return guard.status
    """

    SIGNALS = (signal.SIGINT, signal.SIGTERM)

    def __init__(self, command, table, noun="runs", total=None):
        self.command, self.table, self.noun, self.total = command, Path(table), noun, total
        self.signum = None
        self.status = None
        self.holding = False
        self.committed = False
        self.previous = {}

    def __enter__(self):
        resume()
        if threading.current_thread() is threading.main_thread():
            for number in self.SIGNALS:
                self.previous[number] = signal.signal(number, self.handle)
        return self

    def handle(self, signum, frame):
        if self.signum is not None:
            # a second signal while the first unwinds kills what is left
            stop(grace=0)
            return
        self.signum = signum
        stop()
        if not self.holding:
            raise Interrupted(signum)

    def commit(self):
        return _Commit(self)

    def line(self):
        name = signal.Signals(self.signum).name
        if self.committed:
            return f"{self.command}: interrupted by {name} after writing {shown_path(self.table)}"
        done = f" after {RUNS.finished} of {self.total} {self.noun}" if self.total is not None else ""
        return f"{self.command}: interrupted by {name}{done}; {shown_path(self.table)} is unchanged"

    def __exit__(self, kind, error, trace):
        # a signal from here on comes after the command's own end and is let pass
        self.holding = True
        try:
            if isinstance(error, Interrupted):
                stop()
                print(self.line(), file=sys.stderr, flush=True)
                self.status = error.status
                return True
            return False
        finally:
            for number, handler in self.previous.items():
                signal.signal(number, handler if handler is not None else signal.SIG_DFL)
            self.previous = {}
            resume()


class _Commit:
    """Hold a signal until the table is written, then raise it."""

    def __init__(self, guard):
        self.guard = guard

    def __enter__(self):
        self.guard.holding = True

    def __exit__(self, kind, error, trace):
        # committed before holding ends, so that a signal from here on is told the table was written
        if kind is None:
            self.guard.committed = True
        self.guard.holding = False
        if self.guard.signum is not None and not isinstance(error, Interrupted):
            raise Interrupted(self.guard.signum)
        return False


# name the command behind a generated file
def command_line(command, argv=None, block=None):
    """The volinv command that wrote a file, less its worker count.

    The count changes nothing in the file, and dropping it keeps a file regenerated on a machine with other
    cores byte for byte equal.
    """
    words = list(sys.argv[1:] if argv is None else argv)
    kept, skip = [], False
    for word in words:
        if skip:
            skip = False
        elif word == "--workers":
            skip = True
        elif not word.startswith("--workers="):
            kept.append(word)
    named = ["--block", block] if block else []
    return shlex.join(["python3", "-m", "volinv", command, *named, *kept])
