"""Verilog-A model of volinv_betaref"""

import dataclasses
import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from volinv import spice
from volinv.betaref import veriloga

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "veriloga"
COMMAND = "python3 -m volinv veriloga --block betaref"
WORKERS = min(3, spice.cores())

# one worker runs the file, so that the costly module fixtures are built once
pytestmark = pytest.mark.xdist_group("veriloga")

# model against the transistor level
FITTED_CODES = (0, 16, 31)
HELD_OUT_CODE = 21
FITTED_TOLERANCE_PCT = 1.0
HELD_OUT_TOLERANCE_PCT = 3.0
SUPPLY_TOLERANCE_PCT = 1.0
T90_TOLERANCE_PCT = 3.0
TURN_ON_TOLERANCE_V = 0.01
CONDITIONS = [(27.0, 3.3), (27.0, 3.0), (27.0, 3.6), (-40.0, 3.3), (125.0, 3.3)]


def make(*arguments, path=None):
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.setdefault("PDK_ROOT", "/nokit")
    if path is not None:
        env["PATH"] = str(path)
    print("make", " ".join(arguments))
    done = subprocess.run([shutil.which("make"), "--no-print-directory", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    print(done.stdout[-2000:], done.stderr[-2000:])
    return done


@pytest.fixture(scope="module")
def design():
    return veriloga.load_design()


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The committed model compiled by make veriloga."""
    library = tmp_path_factory.mktemp("osdi") / "volinv_betaref.osdi"
    done = make("veriloga", f"MODEL_OSDI={library}")
    assert done.returncode == 0, done.stderr
    assert library.is_file()
    return library


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """A fresh run of the command in the first line of the committed points, into a folder of its own."""
    command = veriloga.command_of(FOLDER / veriloga.POINTS)
    assert command == COMMAND, f"unexpected command {command}"
    folder = tmp_path_factory.mktemp("fresh")
    arguments = [*shlex.split(command)[6:], "--out", str(folder / "out"), "--build", str(folder / "build"),
                 "--workers", str(WORKERS)]
    print(f"fresh run on {WORKERS} workers: {shlex.join(arguments)}")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert veriloga.main(arguments) == 0
    return folder / "out"


@pytest.fixture(scope="module")
def transistor(fresh):
    """{(figure, temp, vdd, code): value} of the transistor level, from the fresh run."""
    return {(point.figure, point.temp_c, point.vdd_v, point.code): point.value
            for point in veriloga.read_points(fresh / veriloga.POINTS)}


@pytest.fixture(scope="module")
def model(design, osdi, tmp_path_factory):
    """{(temp, vdd): figures} of the model's code sweep at every condition of the fit."""
    build = tmp_path_factory.mktemp("model")
    pool = veriloga.Workers(build, WORKERS)

    def sweep(condition):
        temp, vdd = condition
        found = pool.run(lambda folder: veriloga.run_model(FOLDER / veriloga.POINTS_DECK, folder, temp, vdd, osdi))
        print(f"model swept at {temp:g} C {vdd:g} V")
        return found

    runs = veriloga.conditions(design)
    return dict(zip(runs, spice.run_parallel(sweep, runs, WORKERS)))


def error_pct(found, expected):
    return 100.0 * (found - expected) / expected


# model against the transistor level
def test_conditions_are_the_fits(design):
    assert veriloga.conditions(design) == CONDITIONS


@pytest.mark.parametrize("temp, vdd", CONDITIONS)
def test_iout_against_the_transistor_level(transistor, model, temp, vdd):
    assert not set(FITTED_CODES) & set(veriloga.HELD_OUT) and HELD_OUT_CODE in veriloga.HELD_OUT
    for code, tolerance in [*((code, FITTED_TOLERANCE_PCT) for code in FITTED_CODES),
                            (HELD_OUT_CODE, HELD_OUT_TOLERANCE_PCT)]:
        expected = transistor[("iout_ua", temp, vdd, code)]
        found = model[(temp, vdd)][f"iout_ua_{code}"]
        error = error_pct(found, expected)
        print(f"Iout at code {code}, {temp:g} C {vdd:g} V: model {found:.4f} uA, transistor {expected:.4f} uA, "
              f"{error:+.3f} % (limit {tolerance:g} %)")
        assert abs(error) <= tolerance


@pytest.mark.parametrize("temp, vdd", CONDITIONS)
def test_supply_current_against_the_transistor_level(transistor, model, temp, vdd):
    for code in (*FITTED_CODES, HELD_OUT_CODE):
        expected = transistor[("idd_ua", temp, vdd, code)]
        found = model[(temp, vdd)][f"idd_ua_{code}"]
        error = error_pct(found, expected)
        print(f"supply current at code {code}, {temp:g} C {vdd:g} V: model {found:.3f} uA, "
              f"transistor {expected:.3f} uA, {error:+.3f} %")
        assert abs(error) <= SUPPLY_TOLERANCE_PCT


def test_op_bench_against_the_transistor_level(osdi, tmp_path):
    expected = spice.run_bench(ROOT / "benches/op.sp", tmp_path / "transistor")
    found = veriloga.run_model(FOLDER / "model_op.sp", tmp_path / "model", 27, 3.3, osdi)
    print(f"op bench: model {found}, transistor {expected}")
    assert found["trim_code"] == expected["trim_code"]
    assert abs(error_pct(found["iout_ua"], expected["iout_ua"])) <= FITTED_TOLERANCE_PCT
    assert abs(error_pct(found["idd_ua"], expected["idd_ua"])) <= SUPPLY_TOLERANCE_PCT


def test_t90_against_the_startup_bench(design, transistor, osdi, tmp_path):
    found = veriloga.run_model(FOLDER / "model_startup.sp", tmp_path, 27, design.vdd_v, osdi)
    (code, expected), = [(key[3], value) for key, value in transistor.items() if key[0] == "t90_us"]
    error = error_pct(found["t90_us"], expected)
    print(f"t90 at code {code}: model {found['t90_us']:.4f} us at code {found['trim_code']:g}, "
          f"transistor {expected:.4f} us, {error:+.3f} % (limit {T90_TOLERANCE_PCT:g} %)")
    assert found["trim_code"] == code
    assert abs(error) <= T90_TOLERANCE_PCT


def test_turn_on_against_a_rising_supply(design, transistor, model):
    for figure in ("v10_v", "v50_v"):
        expected = transistor[(figure, 27.0, design.vdd_v, design.start_code)]
        found = model[(27.0, design.vdd_v)][figure]
        print(f"{figure}: model {found:.4f} V, transistor {expected:.4f} V")
        assert abs(found - expected) <= TURN_ON_TOLERANCE_V


def test_t90_tolerance_catches_a_lag_off_by_two(design):
    points = veriloga.read_points(FOLDER / veriloga.POINTS)
    fitted = veriloga.fit(points, design)
    ramp, stop = 10e-6, 60e-6
    right = veriloga.model_t90(fitted, fitted.tau, design.vdd_v, ramp, stop)
    for factor in (0.5, 2.0):
        wrong = veriloga.model_t90(fitted, fitted.tau * factor, design.vdd_v, ramp, stop)
        print(f"tau times {factor:g}: t90 {wrong * 1e6:.3f} us against {right * 1e6:.3f} us")
        assert abs(error_pct(wrong, right)) > T90_TOLERANCE_PCT


# the committed model
def test_model_has_no_absdelay():
    for path in (FOLDER / veriloga.MODEL, veriloga.TEMPLATES / "veriloga_model.va.j2"):
        print(f"reading {path.name}")
        assert not re.search(r"absdelay", path.read_text(), flags=re.I)


def test_model_names_its_generator_and_command():
    first = (FOLDER / veriloga.MODEL).read_text().splitlines()[0]
    print(first)
    assert first.startswith(f"// Generated by volinv.betaref.veriloga ({COMMAND})")


def test_model_ports_are_the_blocks_in_order(design):
    text = (FOLDER / veriloga.MODEL).read_text()
    match = re.search(r"^module volinv_betaref\((.*)\);$", text, flags=re.M)
    assert match and [port.strip() for port in match[1].split(",")] == list(design.ports)


def test_committed_model_is_what_the_generator_writes_from_the_committed_points(design):
    points = veriloga.read_points(FOLDER / veriloga.POINTS)
    texts, _ = veriloga.files(points, design, COMMAND)
    for name, text in texts.items():
        print(f"comparing veriloga/{name}")
        assert (FOLDER / name).read_text() == text, f"veriloga/{name} is stale: run volinv veriloga"


def test_fresh_run_writes_the_committed_files(fresh):
    for name in (veriloga.MODEL, veriloga.POINTS, veriloga.POINTS_DECK, *veriloga.MODEL_BENCHES):
        print(f"comparing veriloga/{name} with the fresh run")
        committed, written = ((folder / name).read_text().splitlines() for folder in (FOLDER, fresh))
        if name in (veriloga.MODEL, veriloga.POINTS):
            assert "--out" in written[0]
            committed, written = committed[1:], written[1:]
        assert written == committed


def test_command_in_the_title_takes_help():
    done = subprocess.run([*shlex.split(COMMAND), "--help"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0 and "--workers" in done.stdout


# make veriloga
def test_make_fails_without_openvaf(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ("nproc", "mkdir", "rm"):
        (tools / name).symlink_to(shutil.which(name))
    library = tmp_path / "model.osdi"
    done = make("veriloga", f"MODEL_OSDI={library}", path=tools)
    assert done.returncode != 0
    assert "openvaf is not on the PATH" in done.stderr
    assert not library.exists()


def test_make_fails_on_a_model_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text((FOLDER / veriloga.MODEL).read_text().replace("x = code / 31;", "x = code / 31"))
    library = tmp_path / "model.osdi"
    library.write_text("an old library")
    done = make("veriloga", f"MODEL_VA={broken}", f"MODEL_OSDI={library}")
    assert done.returncode != 0
    assert not library.exists()


def test_make_fails_without_a_model(tmp_path):
    library = tmp_path / "model.osdi"
    done = make("veriloga", f"MODEL_VA={tmp_path / 'none.va'}", f"MODEL_OSDI={library}")
    assert done.returncode != 0
    assert "no model at" in done.stderr
    assert not library.exists()


# read the points
POINTS_HEAD = f"# Generated by volinv.betaref.veriloga ({COMMAND}) from designs/betaref.toml at tt_typ; do not edit\n" \
              "figure,temp_c,vdd_v,code,value\n"


@pytest.mark.parametrize("row, message", [
    ("iout_ua,27,3.3,0", "line 3 is garbled: 4 cells, not 5"),
    ("iout_ma,27,3.3,0,8.0", "line 3 is garbled: figure 'iout_ma'"),
    ("iout_ua,27,3.3,-1,8.0", "line 3 is garbled: code '-1' is not a whole number"),
    ("iout_ua,27,3.3,1.5,8.0", "line 3 is garbled: code '1.5' is not a whole number"),
    ("iout_ua,27,3.3,0,nan", "line 3 is garbled"),
    ("iout_ua,warm,3.3,0,8.0", "line 3 is garbled"),
    ("iout_ua,27,3.3,0,8.0\niout_ua,27,3.3,0,8.1", "line 4 repeats iout_ua at 27 C 3.3 V code 0"),
])
def test_garbled_points_fail(tmp_path, row, message):
    path = tmp_path / "points.csv"
    path.write_text(POINTS_HEAD + row + "\n")
    with pytest.raises(veriloga.VerilogaError, match=re.escape(message)):
        veriloga.read_points(path)


@pytest.mark.parametrize("text, message", [
    ("", "the first line is not the volinv.betaref.veriloga title line"),
    ("# Generated by someone else\nfigure,temp_c,vdd_v,code,value\n", "the first line is not"),
    (POINTS_HEAD.replace("code,value", "value,code"), "wrong header"),
])
def test_points_without_title_or_header_fail(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(veriloga.VerilogaError, match=message):
        veriloga.read_points(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(veriloga.VerilogaError, match="no points at"):
        veriloga.read_points(tmp_path / "none.csv")


def committed_points():
    return veriloga.read_points(FOLDER / veriloga.POINTS)


@pytest.mark.parametrize("figure, code, message", [
    ("iout_ua", 0, "no iout_ua at 27 C 3.3 V code 0"),
    ("idd_ua", 31, "no idd_ua at 125 C 3.3 V code 31"),
    ("t90_us", 17, "t90_us 0 times, not once"),
    ("v50_v", 17, "v50_v 0 times, not once"),
])
def test_fit_without_a_point_fails(design, figure, code, message):
    points = [point for point in committed_points()
              if not (point.figure == figure and point.code == code and (figure != "idd_ua" or point.temp_c == 125))]
    with pytest.raises(veriloga.VerilogaError, match=message):
        veriloga.fit(points, design)


def test_fit_ignores_the_held_out_codes(design):
    points = committed_points()
    moved = [dataclasses.replace(point, value=point.value * 1.5) if point.code in veriloga.HELD_OUT else point
             for point in points]
    assert veriloga.fit(moved, design) == veriloga.fit(points, design)


@pytest.mark.parametrize("code, fails", [(31, False), (32, True)])
def test_fit_refuses_a_code_past_the_last(design, code, fails):
    points = [*committed_points(), veriloga.Point("iout_ua", 60.0, 3.3, code, 9.0)]
    if fails:
        with pytest.raises(veriloga.VerilogaError, match="code 32, beyond the last code 31"):
            veriloga.fit(points, design)
    else:
        veriloga.fit(points, design)


# read the logs
def sweep_figures(design):
    found = {f"{figure}_{code}": 10.0 for code in range(design.last_code + 1) for figure in ("iout_ua", "idd_ua")}
    return {**found, "v10_v": 0.7, "v50_v": 0.9, "viout10_v": 0.04, "viout50_v": 0.1}


@pytest.mark.parametrize("name, value", [("iout_ua_31", None), ("idd_ua_0", float("nan")), ("v50_v", None),
                                         ("viout10_v", float("inf"))])
def test_sweep_without_a_figure_fails(design, name, value):
    found = sweep_figures(design)
    if value is None:
        del found[name]
    else:
        found[name] = value
    with pytest.raises(veriloga.VerilogaError, match=f"the log gives no {name}"):
        veriloga.sweep_points(found, 27.0, design.vdd_v, design, "the log")


def test_turn_on_is_read_only_from_the_nominal_sweep(design):
    found = sweep_figures(design)
    del found["v50_v"]
    points = veriloga.sweep_points(found, 125.0, design.vdd_v, design, "the log")
    assert {point.figure for point in points} == {"iout_ua", "idd_ua"}


@pytest.mark.parametrize("found, message", [
    ({"trim_code": 17.0, "t90_us": 60.0}, "gives no settle_pct"),
    ({"trim_code": 17.0, "settle_pct": 0.1}, "gives no t90_us"),
    ({"trim_code": 32.0, "t90_us": 8.0, "settle_pct": 0.1}, "trim_code 32, not a code from 0 to 31"),
    ({"trim_code": -1.0, "t90_us": 8.0, "settle_pct": 0.1}, "trim_code -1, not a code"),
    ({"trim_code": 16.5, "t90_us": 8.0, "settle_pct": 0.1}, "trim_code 16.5, not a code"),
])
def test_startup_log_that_does_not_settle_or_is_garbled_fails(design, found, message):
    with pytest.raises(veriloga.VerilogaError, match=message):
        veriloga.startup_points(found, design, "the log")


@pytest.mark.parametrize("code", [0, 31])
def test_startup_log_at_the_ends_of_the_range_passes(design, code):
    found = {"trim_code": float(code), "t90_us": 8.0, "settle_pct": 0.1}
    assert veriloga.startup_points(found, design, "the log")[0].code == code


# fit steps
def test_worst_takes_the_largest_size_in_either_order():
    small = veriloga.Miss("iout_ua", 27.0, 3.3, 0, False, 0.2)
    large = veriloga.Miss("iout_ua", 27.0, 3.3, 1, False, -0.3)
    assert veriloga.worst([small, large]) is large
    assert veriloga.worst([large, small]) is large
    with pytest.raises(veriloga.VerilogaError, match="no errors"):
        veriloga.worst([])


def test_crossing_takes_the_first_and_interpolates():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert veriloga.crossing(times, np.array([0.0, 0.5, 1.0, 0.5, 1.0]), 0.75) == pytest.approx(1.5)
    assert veriloga.crossing(times, np.array([0.0, 0.2, 0.4, 0.6, 0.8]), 0.8) == pytest.approx(4.0)
    assert veriloga.crossing(times, np.array([0.0, 0.2, 0.4, 0.6, 0.7999]), 0.8) is None


def lag_model(**changes):
    settings = dict(vnom=3.3, tnom=27.0, last_code=31, i0=8e-6, i1=3e-6, i2=1e-6, i3=0.5e-6, kv=0.03,
                    tc1_low=0.0, tc1_high=0.0, tc2_low=0.0, tc2_high=0.0, kdd=5.0, gleak=3e-7, tcleak=0.0,
                    von=0.9, vwidth=0.08, tau=1.0)
    return veriloga.Model(**{**settings, **changes})


def test_lag_response_follows_a_ramp_exactly():
    step, tau, span = 1e-8, 1e-6, 1e-5
    times = np.arange(1001) * step
    lagged = veriloga.lag_response(tau, times / span, step)
    exact = (times - tau + tau * np.exp(-times / tau)) / span
    assert np.allclose(lagged, exact, rtol=1e-9, atol=1e-12)
    assert np.allclose(veriloga.lag_response(tau, np.full(10, 0.4), step), 0.4)


def test_fit_tau_recovers_the_lag():
    model = lag_model()
    t90 = veriloga.model_t90(model, 2e-6, 3.3, 10e-6, 60e-6)
    print(f"t90 {t90 * 1e6:.4f} us at a lag of 2 us")
    assert veriloga.fit_tau(model, t90, 3.3, 10e-6, 60e-6) == pytest.approx(2e-6, rel=1e-4)


@pytest.mark.parametrize("share, fails", [(0.999, True), (1.001, False)])
def test_fit_tau_needs_a_t90_past_the_turn_on_alone(share, fails):
    model = lag_model()
    shortest = veriloga.model_t90(model, veriloga.TAU_RANGE_S[0], 3.3, 10e-6, 60e-6)
    if fails:
        with pytest.raises(veriloga.VerilogaError, match="the turn-on alone gives a t90 beyond"):
            veriloga.fit_tau(model, shortest * share, 3.3, 10e-6, 60e-6)
    else:
        assert veriloga.fit_tau(model, shortest * share, 3.3, 10e-6, 60e-6) > 0


@pytest.mark.parametrize("t90, fails", [(60.1e-6, True), (59.9e-6, False)])
def test_fit_tau_needs_a_t90_inside_the_run(t90, fails):
    model = lag_model()
    if fails:
        with pytest.raises(veriloga.VerilogaError, match="no lag up to"):
            veriloga.fit_tau(model, t90, 3.3, 10e-6, 60e-6)
    else:
        assert veriloga.fit_tau(model, t90, 3.3, 10e-6, 60e-6) > 0


def test_fit_turn_on_recovers_the_logistic():
    model = lag_model(von=0.9, vwidth=0.08)
    knee, kv = 0.08, model.kv
    crossings = []
    for fraction, volts, out in ((0.1, 0.75, 0.05), (0.5, 0.93, 0.1)):
        # the fraction the model gives at this supply and IOUT voltage
        level = float(veriloga.turn_on(model, volts)) * (1 + kv * (volts - 3.3)) * np.tanh(out / knee)
        crossings.append((level, volts, out))
    von, vwidth = veriloga.fit_turn_on(kv, 3.3, knee, crossings)
    assert von == pytest.approx(0.9) and vwidth == pytest.approx(0.08)


@pytest.mark.parametrize("crossings, message", [
    (((0.1, 0.93, 0.05), (0.5, 0.93, 0.1)), "not in rising order"),
    (((0.1, 0.95, 0.05), (0.5, 0.93, 0.1)), "not in rising order"),
    (((0.1, 0.0, 0.05), (0.5, 0.93, 0.1)), "not in rising order"),
    (((0.1, 0.75, 0.05), (0.5, 3.3, 0.1)), "not in rising order"),
    (((0.1, 0.75, 0.0), (0.5, 0.93, 0.1)), "IOUT sits at 0 V"),
    (((0.1, 0.75, 0.05), (0.5, 0.93, 0.01)), "no turn-on level gives 50%"),
])
def test_fit_turn_on_with_bad_crossings_fails(crossings, message):
    with pytest.raises(veriloga.VerilogaError, match=message):
        veriloga.fit_turn_on(0.03, 3.3, 0.08, crossings)


# decks
def test_bench_without_the_netlist_include_fails(design):
    text = (ROOT / "benches/op.sp").read_text()
    for broken in (text.replace(".include ../netlist/volinv_betaref.spice\n", ""),
                   text.replace(".include ../netlist/volinv_betaref.spice\n",
                                ".include ../netlist/volinv_betaref.spice\n" * 2)):
        with pytest.raises(veriloga.VerilogaError, match="times, not once"):
            veriloga.model_bench(design, "op.sp", broken)


def test_model_deck_without_pre_osdi_or_library_fails(osdi, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((FOLDER / "model_op.sp").read_text().replace("pre_osdi", "* pre_osdi"))
    with pytest.raises(veriloga.VerilogaError, match="0 pre_osdi lines"):
        veriloga.run_model(deck, tmp_path / "run", 27, 3.3, osdi)
    with pytest.raises(veriloga.VerilogaError, match="no compiled model"):
        veriloga.run_model(FOLDER / "model_op.sp", tmp_path / "run", 27, 3.3, tmp_path / "none.osdi")


@pytest.mark.parametrize("text, seconds", [("10u", 10e-6), ("50n", 50e-9), ("2", 2.0)])
def test_spice_times(text, seconds):
    assert veriloga.seconds(text) == pytest.approx(seconds)


def test_garbled_spice_time_fails():
    with pytest.raises(veriloga.VerilogaError, match="not a time"):
        veriloga.seconds("10 us")


def test_zero_workers_fails(capsys):
    with pytest.raises(SystemExit):
        veriloga.main(["--workers", "0"])
    assert "--workers must be at least 1" in capsys.readouterr().err
