"""ngspice runs of the project's bench decks."""

import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Undefined parameter|Unable to open input file|could not find a valid modelname")


KIT_LIB = re.compile(r"^\s*\.lib\s+\S*corner(MOShv|MOSlv|RES|CAP|HBT|DIO)\.lib\b", re.I)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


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


def wrap_deck(deck, process, res, temp, vdd):
    """The deck with the corner's models, temperature and supply, its includes made absolute."""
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
    return "\n".join([f"* {deck.name} at {process} {res} {temp} C {vdd} V",
                      *corner_header(process, res, temp), *body, f".param vdd={vdd}", ".end", ""])


def run(text, folder):
    """Run one deck in its own folder and return the log's text."""
    folder = prepare_folder(folder)
    deck = folder / "run.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        raise SimulationError("cannot start ngspice: it is not on PATH")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {done.returncode}"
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


def run_bench(deck, folder, process="tt", res="typ", temp=27, vdd=3.3):
    """Run a bench deck at one corner and return its figures."""
    return figures(run(wrap_deck(deck, process, res, temp, vdd), folder))


# spread runs over workers
def cores():
    """The cores this process may run on, the default worker count."""
    return len(os.sched_getaffinity(0))


def run_parallel(function, items, workers):
    """Results of function over items, in their order. The first error cancels the runs not yet started."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, item) for item in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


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
