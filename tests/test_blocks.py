"""Flow modules and block packages"""

import ast
import re
import subprocess
import sys
from pathlib import Path

import pytest

from volinv import cli, records

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "volinv"
MIRROR = ROOT / "tests" / "cases" / "volinv_mirror.toml"
TABLE = ROOT / "data" / "ekv" / "sg13_hv.csv"


def block_packages():
    return sorted(path.parent.name for path in PACKAGE.glob("*/__init__.py"))


def flow_modules():
    return sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem not in ("__init__", "__main__", "cli"))


def block_imports(text, packages):
    """The imports of a module's source that reach into a block package."""
    found = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            parts = name.split(".")
            if len(parts) > 1 and parts[0] == "volinv" and parts[1] in packages:
                found.append(name)
    return found


# the scanner itself
@pytest.mark.parametrize("line", ["from volinv.betaref import size", "import volinv.betaref.trim",
                                  "from volinv import ekv, betaref", "    from volinv.betaref.trim import pick"])
def test_scanner_finds_a_block_import(line):
    text = f"def later():\n    pass\n\n\nif True:\n{line if line.startswith(' ') else '    ' + line}\n"
    print(f"{line.strip()}: {block_imports(text, ['betaref'])}")
    assert block_imports(text, ["betaref"])


@pytest.mark.parametrize("line", ["from volinv import ekv, fit", "import volinv.records", "from volinv.block import Block"])
def test_scanner_passes_a_flow_import(line):
    assert block_imports(line + "\n", ["betaref"]) == []


def test_scanner_fails_on_garbled_source():
    with pytest.raises(SyntaxError):
        block_imports("from volinv import (\n", ["betaref"])


# the package
def test_packages_are_found():
    print(f"block packages {block_packages()}, flow modules {flow_modules()}")
    assert block_packages() == ["betaref", "ota5t"]
    assert {"ekv", "fit", "spice", "records", "write", "layout", "layout_rules", "pex", "cdl", "cace", "characterize",
            "predict", "plot", "block"} <= set(flow_modules())
    assert sorted(cli.BLOCKS) == block_packages()


@pytest.mark.parametrize("module", flow_modules())
def test_flow_module_imports_no_block_package(module):
    text = (PACKAGE / f"{module}.py").read_text()
    found = block_imports(text, block_packages())
    print(f"volinv.{module}: {found or 'no block import'}")
    assert not found


@pytest.mark.parametrize("module", flow_modules())
def test_flow_module_loads_no_block_package(module):
    code = (f"import sys, volinv.{module}; "
            "print(' '.join(sorted(name for name in sys.modules if name.startswith('volinv'))))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    loaded = done.stdout.split()
    assert not [name for name in loaded if name.split(".")[1:2] and name.split(".")[1] in block_packages()]


# a block that is only a record
def test_record_of_a_made_up_block_goes_through_write_and_predict(tmp_path, capsys):
    status = cli.main(["write", "--record", str(MIRROR), "--root", str(tmp_path)])
    print(capsys.readouterr().out)
    assert status == 0
    netlist = tmp_path / "netlist" / "volinv_mirror.spice"
    lines = netlist.read_text().splitlines()
    assert ".subckt volinv_mirror IIN IOUT VSS" in lines
    assert sorted(line.split()[0] for line in lines if line.startswith("X")) == ["XMMA", "XMMB_0", "XMMB_1"]
    symbol = (tmp_path / "xschem" / "volinv_mirror.sym").read_text()
    assert re.search(r"name=IIN dir=in", symbol) and re.search(r"name=IOUT dir=out", symbol)
    assert (tmp_path / "xschem" / "volinv_mirror.sch").is_file()

    report = tmp_path / "report.md"
    status = cli.main(["predict", "--record", str(MIRROR), "--netlist", str(netlist), "--table", str(TABLE),
                       "--report", str(report), "--corners", "tt", "--temps", "27", "--workers", "1",
                       "--build", str(tmp_path / "build")])
    print(capsys.readouterr().out)
    assert status == 0
    text = report.read_text()
    assert "--block" not in text.splitlines()[0]
    rows = {line.split(" | ")[2]: line for line in text.splitlines() if line.startswith("| tt | 27 | M")}
    print("\n".join(rows.values()))
    assert sorted(rows) == ["MA", "MB"]

    # MB carries twice the input current, which the bench forces into MA
    currents = {name: [float(value) for value in row.split(" | ")[4].split(" / ")] for name, row in rows.items()}
    assert currents["MA"][0] == pytest.approx(10.0) and currents["MA"][1] == pytest.approx(10.0, rel=1e-3)
    assert currents["MB"][0] == pytest.approx(20.0) and currents["MB"][1] == pytest.approx(20.0, rel=0.1)


def test_made_up_block_has_no_block_commands(tmp_path, capsys):
    status = cli.main(["trim", "--record", str(MIRROR)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "names block volinv_mirror, which has no package in volinv" in error


def test_record_of_an_unknown_block_without_pins_fails(tmp_path, capsys):
    text = MIRROR.read_text()
    record = tmp_path / "nokit.toml"
    record.write_text(text[:text.index("[pins]")] + text[text.index("[[mos]]"):])
    status = cli.main(["write", "--record", str(record), "--root", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "names block volinv_mirror, which has no package in volinv, and holds no [pins] table" in error
    assert not (tmp_path / "xschem").exists()


def test_unknown_block_name_fails(capsys):
    status = cli.main(["write", "--block", "nokit"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "unknown block 'nokit'; the blocks are betaref" in error


def test_record_of_another_block_fails(capsys):
    from volinv.betaref import block as betaref_block
    with pytest.raises(records.RecordError, match="is a record of volinv_mirror, not of volinv_betaref"):
        betaref_block().check_record(records.load(MIRROR), MIRROR)
    status = cli.main(["write", "--block", "betaref", "--record", str(MIRROR)])
    print(capsys.readouterr().err)
    assert status == 1


@pytest.mark.parametrize("edit, message", [
    (("IOUT = \"out\"", "IOUT = \"output\""), "port IOUT needs a direction"),
    (("VSS = \"inout\"", "VSS = \"inout\"\nSPARE = \"in\""), "SPARE is no port"),
])
def test_garbled_pins_fail(tmp_path, capsys, edit, message):
    record = tmp_path / "mirror.toml"
    record.write_text(MIRROR.read_text().replace(*edit))
    status = cli.main(["write", "--record", str(record), "--root", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert message in error


@pytest.mark.parametrize("edit, message", [
    (("port = \"IOUT\"\nvolts = 1.65", "port = \"IOUT\"\nvolts = 1.65\namps = 1e-6"), "exactly one number"),
    (("port = \"IOUT\"", "port = \"VSS\""), "driven twice"),
    (("ibias_ratio = 2.0", "ibias_ratio = -2.0"), "ibias_ratio must be a positive number"),
    (("ibias_ratio = 2.0", ""), "no prediction rule for MB"),
    (("[[drive]]\nport = \"VSS\"\nvolts = 0.0\n", ""), "no [[drive]] for port VSS"),
])
def test_garbled_prediction_bench_fails(tmp_path, capsys, edit, message):
    record = tmp_path / "mirror.toml"
    record.write_text(MIRROR.read_text().replace(*edit, 1))
    netlist = tmp_path / "mirror.spice"
    netlist.write_text(".subckt volinv_mirror IIN IOUT VSS\n.ends\n")
    status = cli.main(["predict", "--record", str(record), "--netlist", str(netlist), "--table", str(TABLE),
                       "--report", str(tmp_path / "report.md"), "--corners", "tt", "--temps", "27"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert message in error
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("command", ["layout", "layout-rules"])
def test_made_up_block_has_no_floorplan(command, capsys):
    status = cli.main([command, "--record", str(MIRROR)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "volinv_mirror has no package under volinv/, so it has no floorplan" in error


def test_missing_klayout_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    status = cli.main(["layout-rules", "--block", "betaref", "--gds", "none.gds"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "KLayout cannot start" in error
