"""Trim code picker"""

import math
import os
import shlex
from pathlib import Path

import pytest

from volinv import spice
from volinv.betaref import trim

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "trim_log_tt_typ.txt"
TARGET = 10e-6

# one worker runs the file, so that the costly module fixtures are built once
pytestmark = pytest.mark.xdist_group("trim")


@pytest.fixture(scope="module")
def limits():
    return trim.load_limits()


@pytest.fixture(scope="module")
def largest():
    return trim.load_design().codes - 1


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The committed table's rows next to those of a fresh run of the command in its first line."""
    committed = (ROOT / trim.CODES).read_text().splitlines()
    match = trim.TITLE.match(committed[0])
    assert match, f"{trim.CODES} has no volinv.betaref.trim title line"
    words = shlex.split(match[1])
    assert words[:6] == ["python3", "-m", "volinv", "trim", "--block", "betaref"], f"unexpected command {match[1]}"

    # swap the output, workers and build folder, which do not change the result
    folder = tmp_path_factory.mktemp("fresh")
    arguments, skip = [], False
    for word in words[6:]:
        if skip:
            skip = False
        elif word in ("--out", "--workers", "--build"):
            skip = True
        else:
            arguments.append(word)
    workers = len(os.sched_getaffinity(0))
    arguments += ["--out", str(folder / "codes.csv"), "--workers", str(workers), "--build", str(folder / "build")]
    print(f"fresh run on {workers} workers: {shlex.join(arguments)}")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert trim.main(arguments) == 0
    return committed, (folder / "codes.csv").read_text().splitlines(), folder / "codes.csv"


def ramp(start_ua, step_ua=0.2, count=32):
    return [(start_ua + step_ua * code) * 1e-6 for code in range(count)]


def synthetic_table(path, limits):
    rows = [trim.assess(corner, ramp(7.0 + 0.1 * index), TARGET, limits)
            for index, corner in enumerate(trim.CORNERS)]
    path.write_text(trim.table_text(rows, "python3 -m volinv trim --block betaref --out test"))
    return {row.corner: row for row in rows}


def run_main(tmp_path, monkeypatch, log=None, failure=None, corners=("tt_typ", "ss_bcs")):
    """main with spice.run replaced, writing over an existing table that must survive a failure."""
    def fake_run(text, folder):
        if failure:
            raise failure
        return log

    monkeypatch.setattr(spice, "run", fake_run)
    out = tmp_path / "codes.csv"
    out.write_text("previous table\n")
    code = trim.main(["--corners", *corners, "--workers", "1", "--out", str(out), "--build", str(tmp_path / "build")])
    return code, out


def case_log():
    return CASE.read_text().split("\n", 1)[1]


# the picker against the trim bench's own search
@pytest.mark.parametrize("corner", ["tt_typ", "ss_bcs"])
def test_picker_matches_the_trim_bench(corner, fresh, tmp_path, largest):
    process, res = trim.split_corner(corner)
    bench = spice.run_bench(ROOT / "benches/trim.sp", tmp_path / corner, process=process, res=res, temp=27, vdd=3.3)
    row = trim.load_codes(fresh[2], largest=largest)[corner]
    print(f"{corner}: picker code {row.code}, {row.iout_ua:.6f} uA, step {row.step_max_pct:.4f} %; bench code "
          f"{bench['trim_code']:g}, {bench['iout_ua']:.6f} uA, step {bench['step_max_pct']:.6f} %")
    assert row.code == bench["trim_code"]

    # Allow for the bench keeping its currents as ngspice strings, which hold six significant digits.
    # A step differs by up to half a digit of the larger current, plus the table's own rounding.
    unit_ua = 10 ** (math.floor(math.log10(bench["iout_ua"])) - 5)
    assert abs(row.iout_ua - bench["iout_ua"]) <= 0.5 * unit_ua + 1e-9
    largest_ua = TARGET * 1e6 * (1 + row.range_high_pct / 100)
    step_tolerance_pct = 100 * 0.5 * 10 ** (math.floor(math.log10(largest_ua)) - 5) / (TARGET * 1e6) + 1e-4
    assert abs(row.step_max_pct - bench["step_max_pct"]) <= step_tolerance_pct


def test_committed_table_is_a_fresh_run(fresh):
    committed, regenerated, _ = fresh
    print(f"comparing {len(committed) - 1} lines of {trim.CODES}")
    assert committed[1:] == regenerated[1:], f"{trim.CODES} is stale: rerun the command in its first line"


# nearest code
@pytest.mark.parametrize("currents, expected", [
    ([9.0, 9.7, 10.2, 10.9], 2),
    ([9.0, 9.9, 10.2, 10.9], 1),
    ([9.0, 9.5, 10.5, 11.0], 1),
], ids=["above_closer", "below_closer", "tie_to_lower"])
def test_pick_takes_the_nearest_code(currents, expected):
    code, current, err_pct = trim.pick(currents, 10.0)
    print(f"{currents}: code {code}, err {err_pct:+.2f} %")
    assert code == expected
    assert current == currents[expected]
    assert err_pct == pytest.approx(10.0 * (currents[expected] - 10.0))


def test_largest_step_is_in_percent_of_the_target():
    assert trim.largest_step([9.0, 9.2, 9.7, 9.8], 10.0) == pytest.approx(5.0)


# limits
@pytest.mark.parametrize("err_pct, step_pct, expected", [
    (2.99, 1.0, "pass"), (3.01, 1.0, "miss"), (-2.99, 1.0, "pass"), (-3.01, 1.0, "miss"),
    (0.5, 2.99, "pass"), (0.5, 3.01, "miss"),
])
def test_limits_mark_pass_and_miss(err_pct, step_pct, expected, limits):
    result = trim.judge(err_pct, step_pct, 15, 31, limits)
    print(f"err {err_pct:+.2f} %, step {step_pct:.2f} %: {result}")
    assert result == expected


@pytest.mark.parametrize("start_ua, code", [(10.1, 0), (3.9, 31)])
def test_code_at_the_end_of_the_range_is_flagged(start_ua, code, limits):
    row = trim.assess("tt_typ", ramp(start_ua), TARGET, limits)
    print(f"ramp from {start_ua} uA: code {row.code}, err {row.err_pct:+.2f} %, {row.result}")
    assert (row.code, row.result) == (code, "edge")
    assert (row.codes_below, row.codes_above) == (code, 31 - code)


def test_miss_outranks_edge(limits):
    row = trim.assess("tt_typ", ramp(11.0), TARGET, limits)
    assert (row.code, row.result) == (0, "miss")


def test_limits_file_without_step_row_fails(tmp_path):
    text = (ROOT / "signoff/betaref.limits.toml").read_text().replace('name = "trim_step"', 'name = "other"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(trim.TrimError, match="no spec row trim_step"):
        trim.load_limits(tmp_path / "limits.toml")


# reading the table
def test_code_for_reads_the_table(tmp_path, limits, largest):
    rows = synthetic_table(tmp_path / "codes.csv", limits)
    loaded = trim.load_codes(tmp_path / "codes.csv", largest=largest)
    assert {corner: (row.code, row.result) for corner, row in loaded.items()} == \
        {corner: (row.code, row.result) for corner, row in rows.items()}
    for corner in ("tt_typ", "ss_bcs"):
        assert trim.code_for(corner, tmp_path / "codes.csv", largest=largest) == rows[corner].code
    committed = trim.code_for("tt_typ", largest=largest)
    print(f"committed tt_typ code {committed} of 0 to {largest}")
    assert committed == trim.load_codes(largest=largest)["tt_typ"].code


def edited_table(tmp_path, limits, edit):
    synthetic_table(tmp_path / "codes.csv", limits)
    lines = (tmp_path / "codes.csv").read_text().splitlines()
    (tmp_path / "codes.csv").write_text("\n".join(edit(lines)) + "\n")
    return tmp_path / "codes.csv"


def test_missing_corner_fails(tmp_path, limits):
    path = edited_table(tmp_path, limits, lambda lines: [line for line in lines if not line.startswith("ss_bcs,")])
    with pytest.raises(trim.TrimError, match="no row for corner ss_bcs"):
        trim.load_codes(path, largest=31)
    with pytest.raises(trim.TrimError, match="no row for corner ss_bcs"):
        trim.code_for("tt_typ", path, largest=31)
    with pytest.raises(trim.TrimError, match="is not <process>_<res>"):
        trim.code_for("tt_hot", path, largest=31)


@pytest.mark.parametrize("line", ["tt_typ,tt,typ,17,ten,+0.08,1.9,17,14,-19,+22,pass",
                                  "tt_typ,tt,typ,17,10.0,+0.08,1.9,17,14,pass",
                                  "tt_typ,tt,typ,17,10.0,+0.08,1.9,17,14,-19,+22,fine",
                                  "tt_typ,ss,typ,17,10.0,+0.08,1.9,17,14,-19,+22,pass",
                                  "tt_hot,tt,hot,17,10.0,+0.08,1.9,17,14,-19,+22,pass"],
                         ids=["text", "short", "result", "process", "corner"])
def test_garbled_line_fails(tmp_path, limits, line):
    path = edited_table(tmp_path, limits, lambda lines: [line if text.startswith("tt_typ,") else text
                                                         for text in lines])
    with pytest.raises(trim.TrimError, match="line 3 is garbled"):
        trim.load_codes(path, largest=31)


# codes at and past the ends of the trim range
def table_at(path, limits, picked, corner="tt_typ", cells=None):
    """A synthetic table whose corner picks the given code of 32, with some of that row's cells then replaced."""
    rows = [trim.assess(name, ramp(10.0 - 0.2 * picked if name == corner else 7.0), TARGET, limits)
            for name in trim.CORNERS]
    lines = trim.table_text(rows, "python3 -m volinv trim --block betaref --out test").splitlines()
    for index, line in enumerate(lines):
        values = line.split(",")
        if values[0] == corner:
            for column, cell in (cells or {}).items():
                values[trim.COLUMNS.index(column)] = str(cell)
            lines[index] = ",".join(values)
    path.write_text("\n".join(lines) + "\n")
    return path


BAD_CODES = {
    "32": ({"code": 32, "codes_below": 32}, "line 3: trim code 32 is outside 0 to 31"),
    "minus_1": ({"code": -1, "codes_below": -1}, "line 3: trim code -1 is outside 0 to 31"),
    "garbled": ({"code": "1x"}, "line 3 is garbled: code '1x' is not a whole number"),
    "plus_sign": ({"code": "+31"}, "line 3 is garbled: code '+31' is not a whole number"),
    "codes_above": ({"codes_above": 1}, "line 3: code 31 and codes_above 1 add to 32, not the largest code 31"),
    "codes_below": ({"codes_below": 30}, "line 3: codes_below 30 differs from code 31"),
}


@pytest.mark.parametrize("code", [31, 0])
def test_codes_at_the_ends_of_the_range_load(tmp_path, limits, code):
    path = table_at(tmp_path / "codes.csv", limits, code)
    row = trim.load_codes(path, largest=31)["tt_typ"]
    print(f"tt_typ: code {row.code}, codes_above {row.codes_above}, {row.result}")
    assert (row.code, row.codes_below, row.codes_above, row.result) == (code, code, 31 - code, "edge")
    assert trim.code_for("tt_typ", path, largest=31) == code


@pytest.mark.parametrize("name", BAD_CODES)
def test_bad_code_fails_with_one_line(tmp_path, limits, name):
    cells, message = BAD_CODES[name]
    path = table_at(tmp_path / "codes.csv", limits, 31, cells=cells)
    for read in (lambda: trim.load_codes(path, largest=31), lambda: trim.code_for("tt_typ", path, largest=31)):
        with pytest.raises(trim.TrimError) as caught:
            read()
        print(caught.value)
        assert str(caught.value) == f"{path.resolve()} {message}"


def test_bad_code_of_another_corner_fails(tmp_path, limits):
    path = table_at(tmp_path / "codes.csv", limits, 31, corner="ss_bcs", cells={"code": 40, "codes_below": 40})
    with pytest.raises(trim.TrimError, match="line 8: trim code 40 is outside 0 to 31$") as caught:
        trim.code_for("tt_typ", path, largest=31)
    print(caught.value)


@pytest.mark.parametrize("largest, message", [(15, None), (31, "code 15 and codes_above 0 add to 15, not the "
                                                                 "largest code 31"),
                                              (14, "trim code 15 is outside 0 to 14")])
def test_largest_code_is_the_callers(tmp_path, limits, largest, message):
    rows = [trim.assess(corner, ramp(7.0 + 0.2 * index, count=16), TARGET, limits)
            for index, corner in enumerate(trim.CORNERS)]
    path = tmp_path / "codes.csv"
    path.write_text(trim.table_text(rows, "python3 -m volinv trim --block betaref --out test"))
    print(f"16 codes, tt_typ code {rows[0].code}, read with the largest code {largest}")
    if message is None:
        assert trim.code_for("tt_typ", path, largest=largest) == rows[0].code
    else:
        with pytest.raises(trim.TrimError, match=message):
            trim.load_codes(path, largest=largest)


def test_unreadable_table_fails(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_bytes(b"# Generated by volinv.betaref.trim (x); do not edit\n\xff\xfe\x00code\n")
    with pytest.raises(trim.TrimError, match="codes.csv cannot be read") as caught:
        trim.load_codes(path, largest=31)
    print(caught.value)
    assert "\n" not in str(caught.value)


def test_wrong_header_fails(tmp_path, limits):
    path = edited_table(tmp_path, limits, lambda lines: [lines[0], lines[1].replace("code,", "trim,"), *lines[2:]])
    with pytest.raises(trim.TrimError, match="wrong header"):
        trim.load_codes(path, largest=31)


def test_missing_title_fails(tmp_path, limits):
    path = edited_table(tmp_path, limits, lambda lines: lines[1:])
    with pytest.raises(trim.TrimError, match="title line"):
        trim.load_codes(path, largest=31)


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no trim table"):
        trim.load_codes(tmp_path / "codes.csv", largest=31)
    with pytest.raises(trim.TrimError, match="no trim table"):
        trim.code_for("tt_typ", tmp_path / "codes.csv", largest=31)


# runs that fail leave no table
def test_case_log_gives_a_table(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, log=case_log())
    rows = trim.load_codes(out, corners=("tt_typ", "ss_bcs"), largest=31)
    currents = trim.read_currents(case_log(), 32)
    print(capsys.readouterr().out)
    assert code == 0
    assert rows["tt_typ"].code == trim.pick(currents, TARGET)[0]


@pytest.mark.parametrize("edit, message", [
    (lambda log: log.replace("iout_code_5 =", "iout_code_5_lost ="), "no current for code 5"),
    (lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("iout_code_31 ")),
     "no current for code 31"),
    (lambda log: log.replace("iout_code_7 = 8", "iout_code_7 = overflow8"), "garbled: iout_code_7"),
    (lambda log: log.replace("run_temp = 2.7000000000e+01", "run_temp = 4.0000000000e+01"), "ran at 40 C"),
], ids=["renamed", "dropped", "text", "temperature"])
def test_bad_log_fails_without_a_table(tmp_path, monkeypatch, capsys, edit, message):
    log = edit(case_log())
    assert log != case_log(), "the edit did not change the case log"
    code, out = run_main(tmp_path, monkeypatch, log=log)
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "trim: error:" in error and message in error
    assert out.read_text() == "previous table\n"
    assert not list(tmp_path.glob(".codes.csv.*"))


def test_failed_ngspice_run_fails_without_a_table(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, failure=spice.SimulationError("ngspice failed: Error: stand-in"))
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "ngspice failed" in error
    assert out.read_text() == "previous table\n"


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt_hot"], "is not <process>_<res>"),
    (["--corners", "xx_typ"], "is not <process>_<res>"),
    (["--record", "designs/none.toml"], "no design record"),
    (["--netlist", "netlist/none.spice"], "no netlist"),
], ids=["res", "process", "record", "netlist"])
def test_bad_input_fails_before_any_run(tmp_path, monkeypatch, capsys, arguments, message):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not be started"))
    out = tmp_path / "codes.csv"
    code = trim.main(["--corners", "tt_typ", *arguments, "--out", str(out), "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and message in error
    assert not out.exists()
