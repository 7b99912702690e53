"""Make targets and the install scripts"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RECORD = "designs/betaref.toml"
UTILITIES = ("sh", "sort", "dirname", "mkdir", "tail", "chmod", "cat", "touch")


def make(*arguments, env=None):
    env = env or dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))

    # Under make test the outer make's flags would make this one print the folders that it enters and leaves
    env = {key: value for key, value in env.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    print("make", " ".join(arguments))
    return subprocess.run([shutil.which("make"), "--no-print-directory", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)


def dry_run(*arguments):
    env = {key: value for key, value in os.environ.items() if key not in ("WORKERS", "RECORD", "BLOCK", "MAKEFLAGS")}
    env["PDK_ROOT"] = os.environ.get("PDK_ROOT", "/nokit")
    done = make("-n", *arguments, env=env)
    assert done.returncode == 0, done.stderr
    return done.stdout


def fake(path, body):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


@pytest.fixture
def tools(tmp_path):
    """A folder with the few utilities the scripts call, to stand for a PATH without any Python."""
    folder = tmp_path / "tools"
    folder.mkdir()
    for name in UTILITIES:
        (folder / name).symlink_to(shutil.which(name))
    return folder


def script(name, env, cwd=ROOT):
    print(f"running scripts/{name} with PATH {env['PATH']}")
    done = subprocess.run(["/bin/sh", str(ROOT / "scripts" / name)], cwd=cwd, env=env, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout, done.stderr)
    return done


# Record of every step

@pytest.mark.parametrize("target, command", [
    ("write", "volinv write --block betaref --record x.toml"),
    ("size", "--out x.toml"),
    ("predict", "volinv predict --block betaref --record x.toml"),
    ("trim", "volinv trim --block betaref --record x.toml"),
    ("benches", "volinv benches --block betaref x.toml"),
    ("layout", "volinv layout --block betaref --record x.toml"),
    ("layout-rules", "volinv layout-rules --block betaref --record x.toml"),
    ("lvs-klayout", "volinv cdl --block betaref --record x.toml"),
    ("temperature-study", "volinv temperature-study --block betaref --record x.toml"),
    ("cace", "volinv cace --block betaref --record x.toml"),
    ("characterize", "volinv characterize --block betaref --record x.toml"),
    ("summary", "volinv summary --block betaref --record x.toml"),
    ("design", "volinv summary --block betaref --record x.toml"),
])
def test_every_step_reads_the_record_given(target, command):
    text = dry_run(target, "RECORD=x.toml")
    assert command in text, text
    assert RECORD not in text, text


@pytest.mark.parametrize("target", ["fit", "fit-timing"])
def test_fit_reads_every_record(target):
    text = dry_run(target, "RECORD=x.toml")
    assert "volinv fit " in text, text
    assert "x.toml" not in text and "--design" not in text, text


@pytest.mark.parametrize("target, words", [
    ("trim", ["--block other", "--record designs/other.toml"]),
    ("layout", ["--block other", "--gds build/gds/volinv_other.gds"]),
    ("pex", ["--cell volinv_other", "netlist/volinv_other.spice"]),
    ("extraction-report", ["build/signoff/other/report.json"]),
    ("signoff", ["signoff run signoff/other.toml"]),
])
def test_block_sets_record_cell_and_configuration(target, words):
    text = dry_run(target, "BLOCK=other")
    for word in words:
        assert word in text, text
    assert "betaref" not in text, text


@pytest.mark.parametrize("target, words, absent", [
    ("size", ["--block ota5t", "--report doc/ota5t_sizing_report.md", "--workers"], ["volinv trim"]),
    ("predict", ["--report doc/ota5t_prediction_report.md"], []),
    ("benches", ["volinv benches --block ota5t designs/ota5t.toml"], ["volinv trim"]),
    ("cace", ["volinv cace --block ota5t"], ["volinv trim"]),
])
def test_ota_steps_take_their_own_reports_and_no_trim(target, words, absent):
    text = dry_run(target, "BLOCK=ota5t")
    for word in words:
        assert word in text, text
    for word in absent:
        assert word not in text, text


def test_reference_size_keeps_its_report():
    text = dry_run("size")
    assert "--report doc/sizing_report.md" in text and "--workers" not in text, text


def test_design_ends_with_the_summary():
    lines = dry_run("design").strip().splitlines()
    assert "volinv summary" in lines[-1], lines[-1]


# Workers

def test_workers_default_to_the_core_count():
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    print(f"nproc gives {cores}")
    assert re.search(rf"--workers {cores}\b", dry_run("trim"))
    assert re.search(r"--workers 3\b", dry_run("trim", "WORKERS=3"))


def test_tests_spread_over_every_core():
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    text = dry_run("test")
    print(text, end="")
    assert re.search(rf"-m pytest -q -n {cores} --dist loadgroup$", text.strip())


def test_tests_fail_without_xdist():
    # Collect one file only, so that a make test that starts after all does not run the whole suite again
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"),
               PYTEST_ADDOPTS="-p no:xdist --collect-only tests/test_ekv.py")
    done = make("test", env=env)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "unrecognized arguments: -n" in done.stderr


# Install

def test_install_checks_tools_and_kit_before_pip():
    lines = dry_run("install").splitlines()
    pip = next(index for index, line in enumerate(lines) if "pip" in line)
    tools = next(index for index, line in enumerate(lines) if "command -v" in line)
    kit = next(index for index, line in enumerate(lines) if "ihp-sg13g2/libs.tech" in line)
    python = next(index for index, line in enumerate(lines) if "sys.executable" in line)
    print(f"tools at line {tools}, kit at {kit}, Python named at {python}, pip at {pip}")
    assert tools < pip and kit < pip and python < pip


def install_env(tmp_path, path, pdk_root):
    return {"PATH": path, "HOME": str(tmp_path / "home"), "PDK_ROOT": pdk_root}


def install_arguments(tmp_path):
    python = fake(tmp_path / "python", f'echo "$*" >> {tmp_path}/python.log; echo "install: fake Python"')
    not312 = fake(tmp_path / "python3.11", "echo 3.11")
    return ["install", f"PYTHON={python}", f"PYTHON312={not312}", f"CACE_VENV={tmp_path}/cace",
            f"PEX_VENV={tmp_path}/pex"]


@pytest.fixture
def tool_folder(tmp_path, tools):
    for name in ("ngspice", "xschem", "klayout", "magic", "signoff", "patch", "openvaf"):
        fake(tools / name, "exit 0")
    (tools / "nproc").symlink_to(shutil.which("nproc"))
    return tools


def test_install_stops_on_a_missing_tool_before_pip(tmp_path, tool_folder):
    (tool_folder / "signoff").unlink()
    done = make(*install_arguments(tmp_path), env=install_env(tmp_path, str(tool_folder), os.environ["PDK_ROOT"]))
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "missing tools: signoff" in done.stderr
    assert not (tmp_path / "python.log").exists()


def test_install_stops_without_the_kit_before_pip(tmp_path, tool_folder):
    done = make(*install_arguments(tmp_path), env=install_env(tmp_path, str(tool_folder), str(tmp_path / "nokit")))
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert f"no kit at {tmp_path}/nokit/ihp-sg13g2" in done.stderr
    assert not (tmp_path / "python.log").exists()


def test_install_goes_on_without_python312(tmp_path, tool_folder):
    done = make(*install_arguments(tmp_path), env=install_env(tmp_path, str(tool_folder), os.environ["PDK_ROOT"]))
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    calls = (tmp_path / "python.log").read_text().splitlines()
    assert [call.split()[0] for call in calls] == ["-c", "-c", "-m"]
    assert calls[-1] == "-m pip install --quiet -e ."
    assert (tmp_path / "home" / ".xschem").is_dir()
    lines = done.stdout.splitlines()
    assert lines[-3] == "install: venvs"
    assert f"{tmp_path}/cace" in lines[-2] and "not a working Python 3.12" in lines[-2]
    assert lines[-2].endswith("make characterize will run plain ngspice")
    assert lines[-1].endswith("make pex will extract with Magic")


# Python 3.12 finder

@pytest.fixture
def pythons(tmp_path):
    """A PATH with python3.12 and pyenv, and a pyenv root that holds 3.11.7, 3.12.9 and 3.12.10."""
    found = tmp_path / "on_path"
    fake(found / "python3.12", "echo 3.12")
    root = tmp_path / "pyenv"
    fake(found / "pyenv", f'[ "$1" = root ] && echo {root}')
    for version in ("3.11.7", "3.12.9", "3.12.10"):
        fake(root / "versions" / version / "bin" / "python", f"echo {version[:4]}")
    return found, root


def test_python312_set_wins(tmp_path, tools, pythons):
    chosen = fake(tmp_path / "chosen", "echo 3.12")
    done = script("python312.sh", {"PATH": f"{pythons[0]}:{tools}", "PYTHON312": str(chosen)})
    assert done.returncode == 0
    assert done.stdout.strip() == str(chosen)


def test_python312_set_to_another_version_fails(tmp_path, tools, pythons):
    wrong = fake(tmp_path / "wrong", "echo 3.11")
    done = script("python312.sh", {"PATH": f"{pythons[0]}:{tools}", "PYTHON312": str(wrong)})
    assert done.returncode == 1
    assert done.stdout == ""
    assert f"PYTHON312 ({wrong}) is Python 3.11, not a working Python 3.12" in done.stderr


def test_python312_on_the_path_comes_next(tools, pythons):
    done = script("python312.sh", {"PATH": f"{pythons[0]}:{tools}"})
    assert done.stdout.strip() == str(pythons[0] / "python3.12")


def test_pyenv_gives_its_newest_312(tools, pythons):
    # pyenv's own shim for python3.12 fails where 3.12 is not selected
    fake(pythons[0] / "python3.12", "echo 'pyenv: python3.12: command not found' >&2; exit 127")
    done = script("python312.sh", {"PATH": f"{pythons[0]}:{tools}"})
    assert done.stdout.strip() == str(pythons[1] / "versions/3.12.10/bin/python")


def test_pyenv_skips_a_broken_newest(tools, pythons):
    (pythons[0] / "python3.12").unlink()
    fake(pythons[1] / "versions/3.12.10/bin/python", "exit 1")
    done = script("python312.sh", {"PATH": f"{pythons[0]}:{tools}"})
    assert done.stdout.strip() == str(pythons[1] / "versions/3.12.9/bin/python")


def test_no_python312_is_said(tools):
    done = script("python312.sh", {"PATH": str(tools)})
    assert done.returncode == 1
    assert "no Python 3.12 found" in done.stderr


# Venvs

CACE = ["cace", "cace", "2.13.0", "cace", "plain ngspice"]


def venvs(tmp_path, tools, words, python312=None):
    env = {"PATH": str(tools)}
    if python312:
        env["PYTHON312"] = str(python312)
    print(f"running scripts/venvs.sh {' '.join(words)}")
    done = subprocess.run(["/bin/sh", str(ROOT / "scripts/venvs.sh"), *words], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def python312(tmp_path, pip_body):
    """A Python 3.12 whose venv holds a pip that runs pip_body."""
    pip = fake(tmp_path / "fake_pip", pip_body)
    return fake(tmp_path / "python3.12", f'[ "$1" = -c ] && echo 3.12 && exit 0\n'
                                         f'mkdir -p "$3/bin" && cat {pip} > "$3/bin/pip" && chmod +x "$3/bin/pip"')


@pytest.mark.parametrize("found, said", [
    ("2.13.0", "cace 2.13.0 was already present"),
    ("2.12.0", "holds cace 2.12.0, not 2.13.0; remove it and run make install again"),
])
def test_present_venv_is_kept(tmp_path, tools, found, said):
    fake(tmp_path / "cace/bin/cace", "exit 0")
    fake(tmp_path / "cace/bin/python", f"echo {found}")
    assert venvs(tmp_path, tools, CACE)[-1] == f"  cace        {said}"


def test_venv_is_built(tmp_path, tools):
    python = python312(tmp_path, 'touch "$(dirname "$0")/cace"; chmod +x "$(dirname "$0")/cace"')
    lines = venvs(tmp_path, tools, CACE, python)
    assert lines[0] == f"install: Python 3.12 for the venvs is {python}"
    assert lines[-1] == "  cace        cace 2.13.0 was built"


def test_venv_that_pip_cannot_build_is_reported(tmp_path, tools):
    python = python312(tmp_path, 'echo "ERROR: No matching distribution found for $2" >&2; exit 1')
    lines = venvs(tmp_path, tools, CACE, python)
    assert lines[-1] == "  cace        not built, ERROR: No matching distribution found for cace==2.13.0; plain ngspice"


def test_venv_without_its_command_is_reported(tmp_path, tools):
    python = python312(tmp_path, "exit 0")
    lines = venvs(tmp_path, tools, CACE, python)
    assert lines[-1] == "  cace        not built, cace 2.13.0 installed no cace; plain ngspice"


def test_both_venvs_are_listed_at_the_end(tmp_path, tools):
    fake(tmp_path / "cace/bin/cace", "exit 0")
    fake(tmp_path / "cace/bin/python", "echo 2.13.0")
    lines = venvs(tmp_path, tools, CACE + ["pex", "klayout-pex", "0.11.1", "kpex", "Magic"])
    assert lines[-3:] == ["install: venvs", "  cace        cace 2.13.0 was already present",
                          "  pex         not built, no Python 3.12 found (set PYTHON312, put python3.12 on the PATH "
                          "or install 3.12 with pyenv); Magic"]


def test_venvs_needs_five_words_each(tmp_path, tools):
    done = subprocess.run(["/bin/sh", str(ROOT / "scripts/venvs.sh"), *CACE[:4]], cwd=tmp_path,
                          env={"PATH": str(tools)}, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "usage" in done.stderr


# Machine folders

MACHINE_PATH = re.compile(r"(?<![\w.$)}])/(root|home|opt|tmp|work)/|\.pyenv/version[s]")


def test_no_file_names_a_machine_folder():
    names = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.splitlines()
    print(f"reading {len(names)} files")
    found = []
    for name in names:
        path = ROOT / name
        if not path.is_file():
            continue
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            continue
        found += [f"{name}:{number}: {line.strip()}" for number, line in enumerate(text.splitlines(), 1)
                  if MACHINE_PATH.search(line)]
    assert not found, "\n".join(found)
