"""volinv command line"""

import pytest

from volinv import cli


def test_help_lists_every_command(capsys):
    assert cli.main(["--help"]) == 0
    text = capsys.readouterr().out
    print(text)
    for name in ("fit", "predict", "size", "trim", "characterize", "cace", "write", "benches", "layout"):
        assert f"  {name} " in text


def test_unknown_command_fails(capsys):
    assert cli.main(["fitt"]) == 2
    assert "unknown command 'fitt'" in capsys.readouterr().err


def test_no_command_fails(capsys):
    assert cli.main([]) == 2


def test_fit_options_reach_the_fit(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["fit", "--help"])
    assert stop.value.code == 0
    assert "--workers" in capsys.readouterr().out


def test_fit_error_is_its_exit_status(tmp_path, capsys):
    status = cli.main(["fit", "--corners", "xx", "--out", str(tmp_path / "table.csv")])
    print(capsys.readouterr().err)
    assert status == 1
    assert not (tmp_path / "table.csv").exists()


@pytest.mark.parametrize("command", ["predict", "write", "trim", "cace"])
def test_command_help_names_the_block(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    text = capsys.readouterr().out
    print(text)
    assert stop.value.code == 0
    assert "--block NAME" in text and "betaref" in text and "--record PATH" in text


def test_fit_takes_no_block(capsys):
    assert cli.main(["fit", "--block", "betaref"]) == 1
    assert "serves every block and takes no --block" in capsys.readouterr().err
