"""Bench decks and the trim search"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from trim_tables import BAD_CODES, one_error_line, snapshot, write_table
from volinv import cli, records, spice
from volinv.betaref import benches

ROOT = Path(__file__).resolve().parents[1]
RECORD = "designs/betaref.toml"


def test_committed_decks_are_what_the_writer_gives():
    for relative, text in benches.render(RECORD, ROOT).items():
        print(f"comparing {relative}")
        assert (ROOT / relative).read_text() == text, f"{relative} is stale: run make benches"


def test_missing_record_fails(tmp_path):
    with pytest.raises(Exception, match="no design record"):
        benches.render("designs/none.toml", tmp_path)


def test_record_without_bench_table_fails(tmp_path):
    text = (ROOT / RECORD).read_text()
    text = re.sub(r"(?ms)^\[bench\].*?(?=^\[)", "", text)
    (tmp_path / "designs").mkdir()
    (tmp_path / RECORD).write_text(text)
    with pytest.raises(Exception, match="no \\[bench\\]"):
        benches.render(RECORD, tmp_path)


# trim codes that reach the mc deck
def project_copy(root, picked, cells=None):
    """The record and decks under root, with a synthetic table whose tt_typ row picks the given code."""
    (root / "designs").mkdir(parents=True)
    shutil.copy(ROOT / RECORD, root / RECORD)
    (root / "signoff").mkdir()
    shutil.copy(ROOT / benches.LIMITS, root / benches.LIMITS)
    shutil.copytree(ROOT / "benches", root / "benches")
    return write_table(root, picked, cells)


@pytest.mark.parametrize("picked", [31, 0])
def test_codes_at_the_ends_reach_the_mc_deck(tmp_path, capsys, picked):
    project_copy(tmp_path, picked)
    assert benches.main([RECORD, "--root", str(tmp_path)]) == 0
    deck = (tmp_path / "benches/mc.sp").read_text()
    print(capsys.readouterr().out + deck.splitlines()[0])
    assert deck.startswith(f"* volinv_betaref mc bench at the fixed code {picked},")
    levels = re.findall(r"^vtrim(\d) trim\d 0 (\S+)$", deck, flags=re.M)
    assert levels == [(str(bit), "{vdd}" if (picked >> bit) & 1 else "0") for bit in range(5)]


@pytest.mark.parametrize("name", BAD_CODES)
def test_bad_trim_code_fails_and_writes_no_deck(tmp_path, capsys, name):
    cells, message = BAD_CODES[name]
    table = project_copy(tmp_path, 31, cells)
    before = snapshot(tmp_path)
    for run in (benches.main, lambda arguments: cli.main(["benches", *arguments])):
        assert run([RECORD, "--root", str(tmp_path)]) == 1
        captured = capsys.readouterr()
        one_error_line(captured.err, table, message)
        assert "wrote" not in captured.out
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("name", BAD_CODES)
def test_bad_trim_code_fails_as_a_command(tmp_path, name):
    cells, message = BAD_CODES[name]
    table = project_copy(tmp_path, 31, cells)
    before = snapshot(tmp_path)
    done = subprocess.run([sys.executable, "-m", "volinv", "benches", RECORD, "--root", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    one_error_line(done.stderr, table, message)
    assert snapshot(tmp_path) == before


def test_code_count_comes_from_the_record(tmp_path, capsys):
    """With TRIM4 dropped from the record, code 31 is past the last of 16 codes."""
    table = project_copy(tmp_path, 31)
    record = tmp_path / RECORD
    text = record.read_text()
    assert ', "TRIM4"]' in text
    record.write_text(text.replace(', "TRIM4"]', "]"))
    assert benches.main([RECORD, "--root", str(tmp_path)]) == 1
    one_error_line(capsys.readouterr().err, table, "line 3: trim code 31 is outside 0 to 15")


def stepped_decks(tmp_path, currents_ua):
    """Copies of the trim and op decks around a stand-in block with the given Iout per code."""
    points = ", ".join(f"{code}, {current}u" for code, current in enumerate(currents_ua))
    block = (ROOT / "tests/cases/stepped_block.spice").read_text().replace("{table}", f"pwl(v(code), {points})")
    folder = tmp_path / "benches"
    folder.mkdir(parents=True)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist/volinv_betaref.spice").write_text(block)
    for name in ("trim.sp", "op.sp", "trim_search.inc", "code_search.inc"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    return folder


def run_stepped(tmp_path, currents_ua, deck="trim.sp", temp=27):
    folder = stepped_decks(tmp_path, currents_ua)
    return spice.run_bench(folder / deck, tmp_path / "run", temp=temp)


def ramp(values):
    currents = [6.0 + 0.2 * code for code in range(32)]
    for code, value in values.items():
        currents[code] = value
    return currents


@pytest.mark.parametrize("above, below, expected", [(10.05, 9.9, 20), (10.1, 9.96, 21)])
def test_search_keeps_the_nearest_code_in_both_orders(tmp_path, above, below, expected):
    figures = run_stepped(tmp_path, ramp({20: above, 21: below}))
    print(figures)
    assert figures["trim_code"] == expected
    assert figures["iout_err_pct"] == pytest.approx(100 * ((above if expected == 20 else below) - 10) / 10, abs=1e-3)


@pytest.mark.parametrize("above, below, expected", [(10.05, 9.9, 20), (10.1, 9.96, 21), (10.02, 9.98, None)])
def test_code_search_keeps_the_code_of_the_trim_search(tmp_path, above, below, expected):
    """The op deck's code search against the trim deck's search of every code. The last case is a tie, which
    rounding decides, so only the agreement is checked."""
    currents = ramp({20: above, 21: below})
    trim = run_stepped(tmp_path / "trim", currents)
    op = run_stepped(tmp_path / "op", currents, deck="op.sp")
    print(f"trim deck: {trim}; op deck: {op}")
    assert op["trim_code"] == trim["trim_code"]
    assert expected is None or op["trim_code"] == expected


@pytest.mark.parametrize("second_ua, candidates", [(9.9205, "20 21"), (9.9195, "20")])
def test_code_search_judges_codes_just_inside_its_margin(tmp_path, second_ua, candidates):
    """Code 20 lies 0.03 uA above 10 uA and code 21 0.0795 or 0.0805 uA below, against a margin of 0.05 uA."""
    assert float(benches.context(records.load(ROOT / RECORD), RECORD)["margin"]) == pytest.approx(5e-8)
    figures = run_stepped(tmp_path, ramp({20: 10.03, 21: second_ua}), deck="op.sp")
    found = [line for line in (tmp_path / "run/run.log").read_text().splitlines() if line.startswith("code search:")]
    print(figures, found)
    assert found == [f"code search: candidates {candidates}"]
    assert figures["trim_code"] == 20


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_search_reports_the_largest_step_in_both_orders(tmp_path, first, second):
    currents = ramp({})
    currents[5] = currents[4] + first
    currents[6] = currents[5] + 0.2
    currents[25] = currents[24] + second
    figures = run_stepped(tmp_path, currents)
    print(figures)
    assert figures["step_max_pct"] == pytest.approx(100 * max(first, second, abs(currents[26] - currents[25])) / 10, rel=1e-4)


def test_step_just_past_three_percent_is_reported(tmp_path):
    currents = ramp({})
    currents[11] = currents[10] + 0.301
    figures = run_stepped(tmp_path, currents)
    assert figures["step_max_pct"] > 3.0


def test_search_runs_at_27_c_whatever_the_run_temperature(tmp_path):
    cold = run_stepped(tmp_path / "cold", ramp({}), temp=-40)
    hot = run_stepped(tmp_path / "hot", ramp({}), temp=125)
    assert cold["trim_code"] == hot["trim_code"] == 20


def test_search_takes_the_run_temperature_from_the_deck(tmp_path):
    """The op deck at 125 C, and again with its .temp line taken out, which ngspice runs at 27 C."""
    hot = spice.wrap_deck(ROOT / "benches/op.sp", "tt", "typ", 125, 3.3)
    plain = "".join(line for line in hot.splitlines(keepends=True) if not line.startswith(".temp"))
    assert plain.count("\n") == hot.count("\n") - 1
    figures = {name: spice.figures(spice.run(text, tmp_path / name)) for name, text in (("hot", hot), ("plain", plain))}
    room = spice.run_bench(ROOT / "benches/op.sp", tmp_path / "room", temp=27)
    print(f"125 C: {figures['hot']}; no .temp: {figures['plain']}; 27 C: {room}")
    assert figures["plain"] == room
    assert figures["hot"]["trim_code"] == room["trim_code"]
    assert abs(figures["hot"]["iout_ua"] - room["iout_ua"]) > 0.1


def test_garbled_deck_fails(tmp_path):
    folder = stepped_decks(tmp_path, ramp({}))
    deck = folder / "trim.sp"
    deck.write_text(deck.read_text().replace("alter", "alterr", 1))
    inc = folder / "trim_search.inc"
    inc.write_text(inc.read_text().replace("alter vsupply", "alterr vsupply"))
    with pytest.raises(spice.SimulationError):
        spice.run_bench(deck, tmp_path / "run")


@pytest.mark.parametrize("temp", [-40, 125])
def test_op_keeps_the_27_c_code_of_the_trim_run(tmp_path, temp):
    """Design review R2 and R3 on the schematic netlist at tt."""
    trim = spice.run_bench(ROOT / "benches/trim.sp", tmp_path / "trim", temp=27)
    op = spice.run_bench(ROOT / "benches/op.sp", tmp_path / "op", temp=temp)
    print(f"trim at 27 C: code {trim['trim_code']:g}; op at {temp} C: code {op['trim_code']:g}, Iout {op['iout_ua']:.3f} uA")
    assert op["trim_code"] == trim["trim_code"]
    assert abs(op["iout_ua"] - trim["iout_ua"]) > 0.1, "the op run did not return to its own temperature"


def test_mismatch_sample_keeps_its_draw_through_the_search(tmp_path):
    """A code measured twice in one mismatch sample gives the same Iout, also after a reset with the seed set."""
    folder = prepare_mismatch_deck(tmp_path)
    log = spice.run(folder.read_text(), tmp_path / "run")
    figures = spice.figures(log)
    print(figures)
    assert figures["again_ua"] == pytest.approx(figures["search_ua"], rel=1e-6)
    assert figures["after_reset_ua"] == pytest.approx(figures["search_ua"], rel=1e-6)
    other = spice.figures(spice.run(prepare_mismatch_deck(tmp_path, seed=8).read_text(), tmp_path / "other"))
    print(other)
    assert abs(other["search_ua"] - figures["search_ua"]) > 1e-3, "the mismatch models drew nothing"


def prepare_mismatch_deck(tmp_path, seed=7):
    deck = (ROOT / "benches/trim.sp").read_text().splitlines()
    body = []
    for line in deck[1:]:
        if line.startswith(".lib"):
            line = line.replace("mos_tt", "mos_tt_mismatch").replace("res_typ", "res_typ_mismatch")
        line = re.sub(r"^\.include (\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", line)
        if line.startswith("print iout_ua"):
            line = "\n".join([
                "let search_ua = (10u + $best_dev) * 1e6",
                "print search_ua",
                "op",
                "let again_ua = i(vout) * 1e6",
                "print again_ua",
                "reset",
                "let bits = $best_code",
                *[f"alter vtrim{bit} dc = 3.3 * (floor(bits / {2 ** bit}) % 2)" for bit in range(5)],
                "op",
                "let after_reset_ua = i(vout) * 1e6",
                "print after_reset_ua",
            ])
        body.append(line)
    text = f"* mismatch check of the trim search\n.option seed={seed}\n.param vdd=3.3\n.temp 27\n" + "\n".join(body) + "\n"
    path = tmp_path / f"mismatch{seed}.sp"
    path.write_text(text)
    return path


# line, drift and startup decks
def stand_in_decks(tmp_path, current):
    """Copies of the decks around a stand-in block whose Iout is the given B-source current."""
    block = (ROOT / "tests/cases/stepped_block.spice").read_text().replace("{table}", current)
    folder = tmp_path / "benches"
    folder.mkdir(parents=True)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist/volinv_betaref.spice").write_text(block)
    for name in ("line.sp", "drift.sp", "code_search.inc"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    return folder


@pytest.mark.parametrize("slope", [0.02, -0.07])
def test_line_sensitivity_by_hand(tmp_path, slope):
    """Iout = 10 uA*(1 + slope*(VDD - 3.3 V)) gives 100*slope %/V."""
    folder = stand_in_decks(tmp_path, f"10u*(1 + {slope}*(v(VDD) - 3.3))")
    figures = spice.run_bench(folder / "line.sp", tmp_path / "run", temp=27)
    print(f"slope {slope}: {figures}")
    assert figures["line_sens_pct_per_v"] == pytest.approx(100 * slope, rel=1e-6)
    assert figures["iout_low_ua"] == pytest.approx(10 * (1 - 0.3 * slope), rel=1e-6)


@pytest.mark.parametrize("coefficient", [1e-3, -1e-3])
def test_drift_keeps_the_larger_change_in_both_orders(tmp_path, coefficient):
    """Iout = 10 uA*(1 + a*(T - 27) + 4e-6*(T - 27)^2): +13.6 % hot against -4.9 % cold, or +8.5 % cold against
    -6.0 % hot, each kept with its sign."""
    folder = stand_in_decks(tmp_path, f"10u*(1 + {coefficient}*(temper - 27) + 4e-6*(temper - 27)^2)")
    figures = spice.run_bench(folder / "drift.sp", tmp_path / "run", temp=27)
    changes = {temp: 100 * (coefficient * (temp - 27) + 4e-6 * (temp - 27) ** 2) for temp in (-40, 125)}
    expected = max(changes.values(), key=abs)
    print(f"a {coefficient}: {figures}, by hand {changes}")
    assert figures["iout_drift_pct"] == pytest.approx(expected, rel=1e-4)


def test_line_at_minus_40_c_keeps_the_27_c_code_of_the_trim_run(tmp_path):
    """Design review R2 and R3 for the line deck, schematic netlist, tt."""
    trim = spice.run_bench(ROOT / "benches/trim.sp", tmp_path / "trim", temp=27)
    line = spice.run_bench(ROOT / "benches/line.sp", tmp_path / "line", temp=-40)
    print(f"trim at 27 C: code {trim['trim_code']:g}; line at -40 C: {line}")
    assert line["trim_code"] == trim["trim_code"]

    # the sweep runs at -40 C: Iout at 3.0 V moves from 27 C as the drift bench says, not by nothing
    line27 = spice.run_bench(ROOT / "benches/line.sp", tmp_path / "line27", temp=27)
    drift = spice.run_bench(ROOT / "benches/drift.sp", tmp_path / "drift", temp=27)
    expected = drift["iout_cold_ua"] / drift["iout_ua"]
    found = line["iout_low_ua"] / line27["iout_low_ua"]
    print(f"Iout at -40 C over Iout at 27 C: {found:.4f} in the line deck at 3.0 V, {expected:.4f} in the drift deck")
    assert abs(expected - 1) > 0.01, "the design moves too little at -40 C for this check to tell the temperatures apart"
    assert found == pytest.approx(expected, abs=0.005), "the line run did not return to -40 C"


def startup_run(tmp_path, limit=None, block=None):
    """Figures of the startup deck at ss wcs -40 C 3.0 V, on the schematic netlist or on a stand-in block's text."""
    deck = (ROOT / "benches/startup.sp").read_text()
    if limit is not None:
        deck, count = re.subn(r"^(\s*)if abs\(settle_pct\) <= \S+$", rf"\1if abs(settle_pct) <= {limit:.6g}", deck,
                              flags=re.M)
        assert count == 1
    folder = tmp_path / "benches"
    folder.mkdir(parents=True)
    (folder / "startup.sp").write_text(deck)
    shutil.copy(ROOT / "benches/code_search.inc", folder / "code_search.inc")
    (tmp_path / "netlist").mkdir()
    if block is None:
        shutil.copy(ROOT / "netlist/volinv_betaref.spice", tmp_path / "netlist")
    else:
        (tmp_path / "netlist/volinv_betaref.spice").write_text(block)
    return spice.run_bench(folder / "startup.sp", tmp_path / "run", process="ss", res="wcs", temp=-40, vdd=3.0)


def test_startup_settles_to_the_op_value(tmp_path):
    figures = startup_run(tmp_path)
    print(figures)
    assert 0 < figures["t90_us"] < 60
    assert abs(figures["settle_pct"]) <= benches.SETTLE_LIMIT_PCT


@pytest.mark.parametrize("factor, printed", [(1.01, True), (0.99, False)])
def test_startup_prints_no_t90_past_its_settle_limit(tmp_path, factor, printed):
    """With the limit moved just below the run's own settling error, the deck must print no t90."""
    settled = startup_run(tmp_path / "reference")
    figures = startup_run(tmp_path / "edited", limit=factor * abs(settled["settle_pct"]))
    print(f"settle {settled['settle_pct']:.3g} %, limit x{factor}: {figures}")
    assert ("t90_us" in figures) is printed


# stand-in blocks that start late or never
NEVER_STARTED = "startup: never started"
LIMIT_US = 20.0
DECIDED_US = 22.0
STEP_US = 0.05


def late_block(rise_us=19.0, level=1.0):
    """The late-starting stand-in block with its rise time and op level set."""
    block = (ROOT / "tests/cases/startup_late.spice").read_text()
    block, count = re.subn(r"rise=\S+ level=\S+$", f"rise={rise_us:g}u level={level:g}", block, flags=re.M)
    assert count == 1
    return block


def startup_log(tmp_path):
    return (tmp_path / "run/run.log").read_text()


def test_block_that_never_starts_fails_the_limit(tmp_path):
    figures = startup_run(tmp_path, block=(ROOT / "tests/cases/startup_never.spice").read_text())
    log = startup_log(tmp_path)
    print(figures)
    print("\n".join(line for line in log.splitlines() if line.startswith("startup:")))
    assert DECIDED_US < figures["t90_us"] <= DECIDED_US + STEP_US
    assert figures["t90_us"] > LIMIT_US
    assert NEVER_STARTED in log
    assert "t90_s" not in figures, "the meas ran on a block that never started"


@pytest.mark.parametrize("rise_us, low, high", [(19.0, 19.0, LIMIT_US), (21.0, LIMIT_US, 21.5)])
def test_late_start_is_measured_on_both_sides_of_the_limit(tmp_path, rise_us, low, high):
    """The block's Iout ramps from 0 to 10 uA in 0.2 us from rise_us, so t90 is rise_us + 0.18 us."""
    figures = startup_run(tmp_path, block=late_block(rise_us))
    print(f"rise at {rise_us} us: {figures}")
    assert low < figures["t90_us"] < high
    assert figures["t90_us"] == pytest.approx(rise_us + 0.18, abs=0.02)
    assert NEVER_STARTED not in startup_log(tmp_path)


@pytest.mark.parametrize("level", [0.2, 1e-6])
def test_op_far_below_the_target_fails_the_limit(tmp_path, level):
    """An op of level x 10 uA, with the transient reaching 10 uA at 5 us, would give a t90 near 0 us against 90 %
    of the op. The deck must judge the op against the target and print the failing figure."""
    figures = startup_run(tmp_path, block=late_block(5.0, level))
    log = startup_log(tmp_path)
    print(f"op at {level:g} x 10 uA: {figures}")
    assert DECIDED_US < figures["t90_us"] <= DECIDED_US + STEP_US
    assert NEVER_STARTED in log
    assert "below half" in log



@pytest.mark.parametrize("level, never", [(0.49, True), (0.51, False), (1.12, True), (1.10, False)])
def test_never_started_just_past_each_threshold(tmp_path, level, never):
    """The op just below and above half of the target, and a transient whose 10 uA peak lies just below and
    above 90 % of an op of level x 10 uA."""
    startup_run(tmp_path, block=late_block(5.0, level))
    lines = [line for line in startup_log(tmp_path).splitlines() if line.startswith("startup:")]
    print(f"op at {level:g} x 10 uA: {lines}")
    assert any(NEVER_STARTED in line for line in lines) is never


def test_startup_deck_halts_a_tenth_past_the_limit():
    deck = (ROOT / "benches/startup.sp").read_text()
    assert f"stop when time > {DECIDED_US:g}u\ntran 50n 60u\n" in deck
    assert benches.startup_decided_us(ROOT) == pytest.approx(DECIDED_US)


@pytest.mark.parametrize("rise_us, resumed", [(21.7, True), (21.9, False)])
def test_start_just_before_and_after_the_halt(tmp_path, rise_us, resumed):
    """A block that reaches 90 % just before the halt runs on to 60 us and keeps its own t90. One that reaches it
    just after gets the simulated time, past the limit either way."""
    figures = startup_run(tmp_path, block=late_block(rise_us))
    log = startup_log(tmp_path)
    print(f"rise at {rise_us} us: {figures}")
    assert figures["t90_us"] > LIMIT_US
    assert (NEVER_STARTED in log) is not resumed
    if resumed:
        assert figures["t90_us"] == pytest.approx(rise_us + 0.18, abs=0.02)
        assert abs(figures["settle_pct"]) <= benches.SETTLE_LIMIT_PCT
    else:
        assert DECIDED_US < figures["t90_us"] <= DECIDED_US + STEP_US
        assert "settle_pct" not in figures


@pytest.mark.parametrize("name, text, message", [
    ("missing", None, "No such file"),
    ("garbled", "[[spec]\nname = ", "no startup_time limit"),
    ("no row", '[[spec]]\nname = "area"\nmax = 1\n', "needs one max"),
    ("past the stop", '[[spec]]\nname = "startup_time"\nmax = 55\n', "needs one max"),
])
def test_startup_limit_that_cannot_be_read_fails(tmp_path, capsys, name, text, message):
    project_copy(tmp_path, 17)
    limits = tmp_path / benches.LIMITS
    if text is None:
        limits.unlink()
    else:
        limits.write_text(text)
    before = snapshot(tmp_path)
    assert benches.main([RECORD, "--root", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(f"{name}: {error}", end="")
    assert str(limits) in error and message in error
    assert snapshot(tmp_path) == before
