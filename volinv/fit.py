"""EKV fit of the sg13_hv devices"""

import argparse
import csv
import html
import math
import os
import shutil
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import minimize_scalar

from volinv import ekv, spice

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "designs"
BUILD = ROOT / "build" / "fit"
TEMPLATES = Path(__file__).resolve().parent / "templates"

DEVICES = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
CORNER_LIB = "cornerMOShv.lib"
VSUPPLY = 3.3
VD_HALF = 1.65
VG_STEP = 1e-3
VD_STEP = 10e-3
W_OVER_L = 10.0

# length grid of the designs, and the kit's least drawn L (Gat.a3 and Gat.a4 of the layout rules)
LENGTH_GRID = (0.5, 1.0, 2.0, 4.0, 8.0)
KIT_MIN_L = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}

IF_WINDOW = (1.0, 100.0)
IF_REFERENCE = 10.0
IF_CHECK = (10.0, 40.0)
CHECK_LIMIT_PCT = 5.0
IF_GATE_CHECK = (1.0, 10.0, 40.0)
IF_OUTPUT_RANGE = (3.0, 30.0)
MIN_WINDOW_POINTS = 20
PLOT_IF = (0.01, 1000.0)
PLOT_POINTS = 121
MAX_ITERATIONS = 50
ISPEC_TOLERANCE = 1e-3

COLUMNS = ["device", "corner", "temp_c", "l_um", "n", "kp_a_per_v2", "ispec_sq_a", "vt0_v", "ua_v_per_um",
           "residual_pct"]


class FitError(RuntimeError):
    pass


class SweepError(FitError):
    pass


class TableError(ValueError):
    pass


class MissingRowError(LookupError):
    pass


@dataclass(frozen=True)
class RunSpec:
    device: str
    corner: str
    temp_c: float
    l_um: float

    @property
    def w_um(self):
        return round(W_OVER_L * self.l_um, 6)

    @property
    def name(self):
        temp = f"{self.temp_c:g}".replace("-", "m")
        return f"{self.device}_{self.corner}_{temp}C_L{self.l_um:g}u"


@dataclass
class CurveFit:
    n: float
    ispec: float
    residual_pct: float
    points: int


@dataclass
class FitRow:
    device: str
    corner: str
    temp_c: float
    l_um: float
    n: float
    kp_a_per_v2: float
    ispec_sq_a: float
    vt0_v: float
    ua_v_per_um: float
    residual_pct: float
    checks: dict = field(default_factory=dict)
    if_output: float = float("nan")
    gate_errors: dict = field(default_factory=dict)
    curve: tuple = ()


@dataclass(frozen=True)
class EkvParams:
    n: float
    kp_a_per_v2: float
    ispec_sq_a: float
    vt0_v: float
    ua_v_per_um: float
    residual_pct: float


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", ""))


def ngspice_dir():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"


def kit_corners():
    path = ngspice_dir() / "models" / CORNER_LIB
    if not path.is_file():
        raise FitError(f"{path} not found; set PDK_ROOT to the folder that holds ihp-sg13g2")
    corners = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower().startswith("mos_"):
            corner = words[1][4:].lower()
            if not corner.endswith(("_mismatch", "_stat")):
                corners.append(corner)
    return corners


def check_corners(corners):
    available = kit_corners()
    missing = [corner for corner in corners if corner not in available]
    if missing:
        raise FitError(f"corner {', '.join(missing)} not in {CORNER_LIB} (it has {', '.join(available)})")


def design_records(folder=DESIGNS):
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise FitError(f"no design record in {folder}")
    return paths


def design_lengths(paths=None):
    """Every drawn L of the design records, per device."""
    paths = design_records() if paths is None else [paths] if isinstance(paths, (str, Path)) else paths
    lengths = {device: set() for device in DEVICES}
    for path in paths:
        path = Path(path)
        try:
            record = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise FitError(f"cannot read design record {path}: {error}") from error
        for group in record.get("mos", []):
            if group.get("model") in lengths:
                lengths[group["model"]].add(float(group["l_um"]))
    return {device: sorted(values) for device, values in lengths.items() if values}


# render and run the deck
def render_deck(spec, model=None):
    model = model or spec.device
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = environment.get_template("fit_sweep.sp.j2")
    return template.render(
        model=model,
        polarity=DEVICES.get(spec.device, "n"),
        corner=spec.corner,
        temp_c=f"{spec.temp_c:g}",
        w_um=f"{spec.w_um:g}",
        l_um=f"{spec.l_um:g}",
        probe=f"@n.xm1.n{model}",
        vsupply=VSUPPLY,
        vd_half=VD_HALF,
        vg_step=VG_STEP,
        vd_step=VD_STEP,
        if10_ratio=f"{2.0 / (1.0 + math.sqrt(1.0 + 4.0 * IF_REFERENCE)):.6f}",
    )


def run_sweep(spec, build=BUILD, model=None):
    folder = Path(build) / spec.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        spice.run(render_deck(spec, model), folder)
    except spice.SimulationError as error:
        raise FitError(f"{spec.name}: {error}") from error
    for name in ("sweep_vg.txt", "sweep_vd.txt"):
        if not (folder / name).is_file():
            raise FitError(f"ngspice wrote no {name} for {spec.name}; see {folder / 'run.log'}")
    return folder


def read_sweep(path, columns, min_rows=50):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read sweep {path}: {error}") from error
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not lines:
        raise SweepError(f"sweep {path} is empty")

    expected = ["v-sweep", *columns]
    header_number, header = lines[0]
    if header.split() != expected:
        raise SweepError(f"sweep {path} line {header_number}: header {header.split()} is not {expected}")

    rows = []
    for number, line in lines[1:]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise SweepError(f"sweep {path} line {number}: expected {len(expected)} numbers, got {line.strip()!r}")
        rows.append(values)
    if len(rows) < min_rows:
        raise SweepError(f"sweep {path} has {len(rows)} rows, fewer than {min_rows}")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SweepError(f"sweep {path}: the swept voltage does not rise on every row")
    return {name: data[:, index] for index, name in enumerate(expected)}


# fit gm/ID against ID
def fit_gm_over_id(current, gm, ut, window=IF_WINDOW):
    """n from the gm/ID plateau, then Ispec by least squares of gm/ID(ID) over the IF window."""
    current = np.asarray(current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    valid = (current > 0) & (gm > 0)
    if valid.sum() < MIN_WINDOW_POINTS:
        raise FitError("too few points with positive current and gm to fit")
    current = current[valid]
    measured = gm[valid] / current
    n = 1.0 / (ut * measured.max())

    # start from the point where gm/ID has fallen to its IF 10 value
    peak = int(np.argmax(measured))
    level = ekv.gm_over_id(IF_REFERENCE, n, ut)
    falling = np.nonzero(measured[peak:] <= level)[0]
    if falling.size == 0:
        raise FitError("gm/ID never falls to its IF 10 value; the sweep does not reach moderate inversion")
    after = peak + falling[0]
    before = max(after - 1, peak)
    log_current = np.interp(level, [measured[after], measured[before]],
                            [math.log(current[after]), math.log(current[before])])
    ispec = math.exp(log_current) / IF_REFERENCE

    for _ in range(MAX_ITERATIONS):
        selected = (current >= window[0] * ispec) & (current <= window[1] * ispec)
        if selected.sum() < 3:
            raise FitError(f"only {selected.sum()} points within IF {window[0]:g} to {window[1]:g}")
        points, target = current[selected], measured[selected]

        def cost(log_ispec):
            model = ekv.gm_over_id(points / math.exp(log_ispec), n, ut)
            return float(np.sum(((target - model) / target) ** 2))

        start = math.log(ispec)
        result = minimize_scalar(cost, bounds=(start - 3.0, start + 3.0), method="bounded",
                                 options={"xatol": 1e-10})
        updated = math.exp(result.x)
        change = abs(updated / ispec - 1.0)
        ispec = updated

        # A point at the window's edge can move in and out on alternate passes, so Ispec settles to a tolerance.
        if change <= ISPEC_TOLERANCE:
            if selected.sum() < MIN_WINDOW_POINTS:
                raise FitError(f"only {selected.sum()} points within IF {window[0]:g} to {window[1]:g}, "
                               f"fewer than {MIN_WINDOW_POINTS}")
            residual = math.sqrt(result.fun / selected.sum()) * 100.0
            return CurveFit(n=n, ispec=ispec, residual_pct=residual, points=int(selected.sum()))
    raise FitError(f"Ispec did not settle to {ISPEC_TOLERANCE:.0e} within {MAX_ITERATIONS} iterations")


def _rising_part(sweep_voltage, current, target):
    if not current.min() <= target <= current.max():
        raise FitError(f"current {target:.3g} A lies outside the sweep")

    # Interpolation in log(ID) needs a rising current from two decades below the target upward.
    keep = current >= target / 100.0
    if keep.sum() < 2 or np.any(np.diff(current[keep]) <= 0):
        raise FitError("drain current does not rise steadily with the gate voltage above the plateau")
    return sweep_voltage[keep], current[keep], keep


def gate_voltage_at(sweep_voltage, current, target):
    voltage, rising, _ = _rising_part(np.asarray(sweep_voltage, dtype=float), np.asarray(current, dtype=float),
                                      target)
    return float(np.interp(math.log(target), np.log(rising), voltage))


def derivative_gm_over_id(sweep_voltage, current, target):
    """gm/ID of the sweep's own numerical derivative at one current."""
    sweep_voltage = np.asarray(sweep_voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    ratio = np.gradient(current, sweep_voltage) / current
    _, rising, keep = _rising_part(sweep_voltage, current, target)
    return float(np.interp(math.log(target), np.log(rising), ratio[keep]))


def check_prediction(sweep_voltage, current, curve, ut, factors=IF_CHECK):
    """Predicted gm/ID against the sweep's derivative, as {IF: (predicted, derivative, error %)}."""
    checks = {}
    for factor in factors:
        predicted = ekv.gm_over_id(factor, curve.n, ut)
        measured = derivative_gm_over_id(sweep_voltage, current, factor * curve.ispec)
        checks[factor] = (predicted, measured, 100.0 * (predicted / measured - 1.0))
    return checks


def check_passes(checks, limit=CHECK_LIMIT_PCT):
    if not checks:
        raise FitError("no prediction check to judge")
    worst = max(abs(error) for _, _, error in checks.values())
    return worst <= limit


def fit_threshold(sweep_voltage, current, curve, ut, window=IF_WINDOW):
    """VT0 by least squares of VG = VT0 + n*UT*v(ID/Ispec) over the IF window, with VS = 0."""
    sweep_voltage = np.asarray(sweep_voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    selected = (current >= window[0] * curve.ispec) & (current <= window[1] * curve.ispec)
    if selected.sum() < MIN_WINDOW_POINTS:
        raise FitError(f"only {selected.sum()} gate-sweep points within IF {window[0]:g} to {window[1]:g}")
    overdrive = ekv.normalized_overdrive(current[selected] / curve.ispec)
    return float(np.mean(sweep_voltage[selected] - curve.n * ut * overdrive))


def early_voltage_per_length(drain_voltage, current, gds, l_um):
    index = int(np.argmin(np.abs(drain_voltage - VD_HALF)))
    if abs(drain_voltage[index] - VD_HALF) > 1e-6:
        raise FitError(f"drain sweep has no point at {VD_HALF} V")
    if gds[index] <= 0 or current[index] <= 0:
        raise FitError(f"drain sweep has no positive current and gds at {VD_HALF} V")
    return float(current[index] / gds[index] / l_um), float(current[index])


def fit_sweeps(spec, vg_sweep, vd_sweep):
    ut = ekv.thermal_voltage(spec.temp_c)
    w_over_l = spec.w_um / spec.l_um
    curve = fit_gm_over_id(vg_sweep["id"], vg_sweep["gm"], ut)
    kp = curve.ispec / (2.0 * curve.n * w_over_l * ut**2)

    vt0 = fit_threshold(vg_sweep["v-sweep"], vg_sweep["id"], curve, ut)

    ua, output_current = early_voltage_per_length(vd_sweep["v-sweep"], vd_sweep["id"], vd_sweep["gds"], spec.l_um)
    if_output = output_current / curve.ispec
    if not IF_OUTPUT_RANGE[0] <= if_output <= IF_OUTPUT_RANGE[1]:
        raise FitError(f"drain sweep ran at IF {if_output:.3g}, outside "
                       f"{IF_OUTPUT_RANGE[0]:g} to {IF_OUTPUT_RANGE[1]:g}")

    checks = check_prediction(vg_sweep["v-sweep"], vg_sweep["id"], curve, ut)
    gate_errors = {}
    for factor in IF_GATE_CHECK:
        predicted = ekv.gate_voltage(factor * curve.ispec, curve.ispec, curve.n, vt0, ut)
        gate_errors[factor] = predicted - gate_voltage_at(vg_sweep["v-sweep"], vg_sweep["id"], factor * curve.ispec)
    return FitRow(device=spec.device, corner=spec.corner, temp_c=spec.temp_c, l_um=spec.l_um, n=curve.n,
                  kp_a_per_v2=kp, ispec_sq_a=curve.ispec / w_over_l, vt0_v=vt0, ua_v_per_um=ua,
                  residual_pct=curve.residual_pct, checks=checks, if_output=if_output, gate_errors=gate_errors,
                  curve=simulated_curve(vg_sweep["id"], vg_sweep["gm"], curve.ispec))


def simulated_curve(current, gm, ispec, low=PLOT_IF[0], high=PLOT_IF[1], points=PLOT_POINTS):
    """The sweep's gm/ID at IF values spaced evenly in log over the plot's range."""
    current = np.asarray(current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    valid = (current > 0) & (gm > 0)
    factor = current[valid] / ispec
    ratio = gm[valid] / current[valid]
    inside = (factor >= low) & (factor <= high)
    if inside.sum() < 2 or np.any(np.diff(factor[inside]) <= 0):
        return ()
    grid = np.geomspace(max(low, factor[inside][0]), min(high, factor[inside][-1]), points)
    return grid, np.interp(np.log(grid), np.log(factor[inside]), ratio[inside])


def fit_folder(spec, folder):
    folder = Path(folder)
    vg_sweep = read_sweep(folder / "sweep_vg.txt", ["id", "gm"])
    vd_sweep = read_sweep(folder / "sweep_vd.txt", ["id", "gds"])
    return fit_sweeps(spec, vg_sweep, vd_sweep)


def run_and_fit(spec, build=BUILD):
    start = time.monotonic()
    folder = run_sweep(spec, build)
    try:
        row = fit_folder(spec, folder)
    except FitError as error:
        raise type(error)(f"{spec.name}: {error}") from error
    print(f"fit: {spec.name} n {row.n:.4f} kp {row.kp_a_per_v2 * 1e6:.2f} uA/V2 VT0 {row.vt0_v:.4f} V "
          f"residual {row.residual_pct:.2f} % in {time.monotonic() - start:.2f} s", flush=True)
    return row


def run_all(specs, build=BUILD, workers=2):
    def attempt(spec):
        try:
            return run_and_fit(spec, build)
        except FitError as error:
            return error

    results = spice.run_parallel(attempt, specs, workers)
    rows = [result for result in results if not isinstance(result, FitError)]
    failures = [str(result) for result in results if isinstance(result, FitError)]

    # report every failed run, so one pass shows them all
    if failures:
        shown = "; ".join(failures[:5])
        more = f" and {len(failures) - 5} more" if len(failures) > 5 else ""
        raise FitError(f"{len(failures)} of {len(specs)} runs failed: {shown}{more}")
    return rows


# write and read the table
def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def row_line(row):
    values = [row.device, row.corner, f"{row.temp_c:g}", f"{row.l_um:g}"]
    values += [f"{getattr(row, name):.6g}" for name in COLUMNS[4:]]
    return ",".join(values)


def table_text(rows, command):
    lines = [f"# Generated by volinv.fit ({command}); do not edit", ",".join(COLUMNS)]
    for row in sorted(rows, key=lambda row: (row.device, row.corner, row.temp_c, row.l_um)):
        lines.append(row_line(row))
    return "\n".join(lines) + "\n"


def merged_text(path, rows, command):
    """The table at path with the new rows in place of those of the same key, every other line kept as it is.

    A run that covers every row of the old table writes it afresh under its own command.
    """
    path = Path(path)
    if not path.exists():
        return table_text(rows, command)
    old = load_table(path)
    fresh = {EkvTable.key(row.device, row.corner, row.temp_c, row.l_um): row_line(row) for row in rows}
    if set(old.rows) <= set(fresh):
        return table_text(rows, command)

    # keep the old comment lines and the text of every row this run does not replace
    comments, kept = [], {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            comments.append(line)
        elif line.strip() and line.strip().split(",") != COLUMNS:
            fields = line.split(",")
            kept[EkvTable.key(fields[0], fields[1], fields[2], fields[3])] = line
    replaced = len(set(kept) & set(fresh))
    comments.append(f"# volinv.fit ({command}) replaced {replaced} and added {len(fresh) - replaced} rows")
    kept.update(fresh)
    return "\n".join([*comments, ",".join(COLUMNS), *(kept[key] for key in sorted(kept))]) + "\n"


class EkvTable:
    """Fitted rows of one table, read at any temperature and length inside the fitted ranges."""

    def __init__(self, path, rows):
        self.path = Path(path)
        self.rows = rows
        self.grid = {}
        for (device, corner, temp_c, l_um), params in rows.items():
            self.grid.setdefault((device, corner), {}).setdefault(temp_c, {})[l_um] = params

    @staticmethod
    def key(device, corner, temp_c, l_um):
        return (device, corner.lower(), round(float(temp_c), 6), round(float(l_um), 6))

    def lookup(self, device, corner, temp_c, l_um):
        """The fitted row at the point, else one interpolated between its neighbours.

        Temperature is interpolated linearly and length in log L. n, VT0 and the residual are interpolated
        linearly, Ispec and Ua in log, and kp follows from Ispec, n and UT at the point, so that the three
        keep Ispec = 2*n*kp*UT^2.
        """
        key = self.key(device, corner, temp_c, l_um)
        if key in self.rows:
            return self.rows[key]
        device, corner, temp_c, l_um = key
        point = f"{device} {corner} {temp_c:g} C L {l_um:g} um"
        by_temp = self.grid.get((device, corner))
        if by_temp is None:
            devices = sorted({name for name, _ in self.grid})
            if device not in devices:
                raise MissingRowError(f"{self.path} has no row for {point}: the table holds no device {device}, "
                                      f"only {', '.join(devices)}")
            corners = sorted(held for name, held in self.grid if name == device)
            raise MissingRowError(f"{self.path} has no row for {point}: the table holds no corner {corner} of "
                                  f"{device}, only {', '.join(corners)}; {self.remedy(device, corner, temp_c, l_um)}")

        low, high = neighbours(sorted(by_temp), temp_c)
        if low is None:
            raise MissingRowError(f"{self.path} has no row for {point}: {temp_c:g} C lies outside the fitted "
                                  f"{min(by_temp):g} to {max(by_temp):g} C; {self.remedy(device, corner, temp_c, l_um)}")
        ends = [self._along_length(by_temp[temp], device, corner, temp, l_um, point) for temp in (low, high)]
        if low == high:
            return ends[0]
        return blend(*ends, (temp_c - low) / (high - low), temp_c)

    def _along_length(self, by_length, device, corner, temp_c, l_um, point):
        low, high = neighbours(sorted(by_length), l_um)
        if low is None:
            raise MissingRowError(f"{self.path} has no row for {point}: L {l_um:g} um lies outside the fitted "
                                  f"{min(by_length):g} to {max(by_length):g} um at {temp_c:g} C; "
                                  f"{self.remedy(device, corner, temp_c, l_um)}")
        if low == high:
            return by_length[low]
        fraction = math.log(l_um / low) / math.log(high / low)
        return blend(by_length[low], by_length[high], fraction, temp_c)

    def remedy(self, device, corner, temp_c, l_um):
        return (f"fit it with python3 -m volinv.fit --devices {device} --corners {corner} --temps {temp_c:g} "
                f"--lengths {l_um:g} --out {self.path}, which adds its rows to the table and keeps the others")

    def __getitem__(self, key):
        return self.lookup(*key)

    def __len__(self):
        return len(self.rows)


def neighbours(values, point):
    """The fitted values on either side of a point (both the same on a hit), or (None, None) outside."""
    if not values or point < values[0] or point > values[-1]:
        return None, None
    for low, high in zip(values, values[1:] + values[-1:]):
        if point == low:
            return low, low
        if low < point < high:
            return low, high
    return values[-1], values[-1]


def blend(low, high, fraction, temp_c):
    """Parameters a fraction of the way from low to high."""
    def linear(name):
        return (1.0 - fraction) * getattr(low, name) + fraction * getattr(high, name)

    def logarithmic(name):
        return math.exp(linear_of(math.log(getattr(low, name)), math.log(getattr(high, name))))

    def linear_of(first, second):
        return (1.0 - fraction) * first + fraction * second

    n = linear("n")
    ispec = logarithmic("ispec_sq_a")
    ut = ekv.thermal_voltage(temp_c)
    return EkvParams(n=n, kp_a_per_v2=ispec / (2.0 * n * ut**2), ispec_sq_a=ispec, vt0_v=linear("vt0_v"),
                     ua_v_per_um=logarithmic("ua_v_per_um"), residual_pct=max(low.residual_pct, high.residual_pct))


def load_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read EKV table {path}: {error}") from error
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].strip().split(",") != COLUMNS:
        raise TableError(f"EKV table {path}: header must be {','.join(COLUMNS)}")

    rows = {}
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(COLUMNS):
            raise TableError(f"EKV table {path} line {number}: expected {len(COLUMNS)} fields, got {len(fields)}")
        try:
            numbers = [float(value) for value in fields[2:]]
        except ValueError as error:
            raise TableError(f"EKV table {path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in numbers):
            raise TableError(f"EKV table {path} line {number}: value not finite")
        temp_c, l_um, *values = numbers
        params = EkvParams(*values)
        if params.n <= 0 or params.kp_a_per_v2 <= 0 or params.ispec_sq_a <= 0 or l_um <= 0:
            raise TableError(f"EKV table {path} line {number}: n, kp, Ispec and L must be positive")
        key = EkvTable.key(fields[0], fields[1], temp_c, l_um)
        if key in rows:
            raise TableError(f"EKV table {path} line {number}: duplicate row for {key}")
        rows[key] = params
    if not rows:
        raise TableError(f"EKV table {path} has no rows")
    return EkvTable(path, rows)


# write the report
def worst_check(row):
    """The IF and error of the check with the largest error."""
    factor = max(row.checks, key=lambda key: abs(row.checks[key][2]))
    return factor, row.checks[factor][2]


def check_misses(rows):
    return [row for row in rows if not check_passes(row.checks)]


def miss_summary(rows):
    misses = check_misses(rows)
    if not misses:
        return [f"Every one of the {len(rows)} fits passes."]
    lines = [f"{len(misses)} of the {len(rows)} fits miss. The worst miss at each length is:", ""]
    for length in sorted({row.l_um for row in misses}):
        at_length = [row for row in misses if row.l_um == length]
        worst = max(at_length, key=lambda row: abs(worst_check(row)[1]))
        factor, error = worst_check(worst)
        count = f"{len(at_length)} miss" + ("es" if len(at_length) > 1 else "")
        lines.append(f"- L {length:g} um: {count}, worst {error:+.2f} % at IF {factor:g} "
                     f"({worst.device} {worst.corner} {worst.temp_c:g} C)")
    return lines


def report_text(rows, command):
    ordered = sorted(rows, key=lambda row: (row.device, row.corner, row.temp_c, row.l_um))
    lines = [
        f"<!-- Generated by volinv.fit ({command}); do not edit -->",
        "# EKV fit of sg13_hv_nmos and sg13_hv_pmos",
        "",
        "Each device is swept at W = 10 L with one finger, VS = VB = 0 and VD at 1.65 V (the pMOS mirrored "
        "about 3.3 V). The slope factor n comes from the weak-inversion plateau of gm/ID, and Ispec from a "
        "least-squares fit of gm/ID against ID over IF 1 to 100. kp follows from Ispec, VT0 from a "
        "least-squares fit of the gate voltage over the same IF range, and Ua from ID/gds/L at VD = 1.65 V in "
        "a drain sweep near IF 10. Current, gate voltage and gm/ID all use the charge-based relations "
        "IF = q^2 + q, (VP - VS)/UT = 2*q + ln(q) and gm/ID = 1/(n*UT*(q + 1)), with VP = (VG - VT0)/n. "
        "VT0 is therefore the gate voltage at which VP = VS = 0, where IF is 0.608. "
        "UT is kT/q at the run's temperature. You regenerate the table and this report with the command in "
        "the first line.",
        "",
        "## Parameters",
        "",
        "| device | corner | T (C) | L (um) | n | kp (uA/V2) | Ispec at W/L 1 (nA) | VT0 (V) | Ua (V/um) "
        "| residual (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in ordered:
        lines.append(f"| {row.device} | {row.corner} | {row.temp_c:g} | {row.l_um:g} | {row.n:.4f} | "
                     f"{row.kp_a_per_v2 * 1e6:.2f} | {row.ispec_sq_a * 1e9:.2f} | {row.vt0_v:.4f} | "
                     f"{row.ua_v_per_um:.2f} | {row.residual_pct:.2f} |")
    lines += [
        "",
        "The residual is the rms of the relative gm/ID error over IF 1 to 100.",
        "",
        f"## gm/ID against IF at {PLOT_CORNER}, {PLOT_TEMP_C:g} C",
        "",
        "Each plot gives the gm/ID of the sweep (ngspice's gm over ID, solid) and of the fitted n and Ispec "
        "(dashed) for every L, against IF = ID/Ispec with the fitted Ispec.",
        "",
        *[f"![gm/ID against IF of {device}]({plot_name(device)})\n" for device in sorted({row.device for row in rows})],
        "## Prediction check",
        "",
        "The predicted gm/ID at IF 10 and 40 is compared with the numerical derivative of the same sweep's "
        f"drain current. The check passes when both lie within {CHECK_LIMIT_PCT:g} %. Ua is taken at the IF "
        "given in the last column.",
        "",
        *miss_summary(ordered),
        "",
        "| device | corner | T (C) | L (um) | gm/ID at IF 10, fit / sweep (1/V) | error (%) "
        "| gm/ID at IF 40, fit / sweep (1/V) | error (%) | result | IF of the drain sweep |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in ordered:
        cells = []
        for factor in IF_CHECK:
            predicted, measured, error = row.checks[factor]
            cells += [f"{predicted:.3f} / {measured:.3f}", f"{error:+.2f}"]
        verdict = "pass" if check_passes(row.checks) else "miss"
        lines.append(f"| {row.device} | {row.corner} | {row.temp_c:g} | {row.l_um:g} | {' | '.join(cells)} | "
                     f"{verdict} | {row.if_output:.1f} |")
    lines += [
        "",
        "## Gate voltage",
        "",
        "The gate voltage VT0 + n*UT*(2*q + ln(q)) of the fitted parameters is compared with the sweep's own "
        "gate voltage at the same drain current. A positive error means that the model needs more gate "
        "voltage than the device. Note that the R* bound takes VGS(M1) at k*IF, which is IF 40.",
        "",
        "| device | corner | T (C) | L (um) | VG error at IF 1 (mV) | VG error at IF 10 (mV) "
        "| VG error at IF 40 (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in ordered:
        errors = " | ".join(f"{row.gate_errors[factor] * 1e3:+.1f}" for factor in IF_GATE_CHECK)
        lines.append(f"| {row.device} | {row.corner} | {row.temp_c:g} | {row.l_um:g} | {errors} |")
    return "\n".join(lines) + "\n"

# plot gm/ID against IF
PLOT_COLOURS = ("#1f4e9c", "#c0392b", "#27864a", "#8e44ad", "#d35400", "#16808a", "#555555", "#b7950b")
PLOT_CORNER = "tt"
PLOT_TEMP_C = 27.0


def plot_name(device):
    return f"fit_gm_id_{device}.svg"


def plot_svg(rows, device, command, corner=PLOT_CORNER, temp_c=PLOT_TEMP_C):
    """gm/ID of the sweep (solid) and of the fit (dashed) against IF, one colour per L."""
    chosen = sorted((row for row in rows if row.device == device and row.corner == corner
                     and row.temp_c == temp_c and row.curve), key=lambda row: row.l_um)
    if not chosen:
        raise FitError(f"no {device} {corner} {temp_c:g} C run to plot")
    width, height, left, right, top, bottom = 720, 440, 70, 150, 40, 60
    decades = (math.log10(PLOT_IF[0]), math.log10(PLOT_IF[1]))
    peak = max(float(np.max(row.curve[1])) for row in chosen)
    y_top = 5.0 * math.ceil(peak / 5.0)

    def x_of(factor):
        return left + (math.log10(factor) - decades[0]) / (decades[1] - decades[0]) * (width - left - right)

    def y_of(ratio):
        return top + (1.0 - ratio / y_top) * (height - top - bottom)

    def polyline(factors, ratios, colour, dashed):
        points = " ".join(f"{x_of(x):.1f},{y_of(y):.1f}" for x, y in zip(factors, ratios))
        dash = ' stroke-dasharray="6,4"' if dashed else ""
        return f'<polyline fill="none" stroke="{colour}" stroke-width="1.5"{dash} points="{points}"/>'

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="12">',
             f"<desc>Generated by volinv.fit ({html.escape(command)}); do not edit</desc>",
             f'<title>gm/ID against IF, {device} {corner} {temp_c:g} C</title>',
             f'<rect width="{width}" height="{height}" fill="white"/>']

    # draw the axes and the grid
    for decade in range(int(decades[0]), int(decades[1]) + 1):
        x = x_of(10.0**decade)
        lines.append(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{height - bottom}" stroke="#dddddd"/>')
        lines.append(f'<text x="{x:.1f}" y="{height - bottom + 18}" text-anchor="middle">{10.0**decade:g}</text>')
    for tick in range(0, int(y_top) + 1, 5):
        y = y_of(tick)
        lines.append(f'<line x1="{left}" y1="{y:.1f}" x2="{width - right}" y2="{y:.1f}" stroke="#dddddd"/>')
        lines.append(f'<text x="{left - 8}" y="{y + 4:.1f}" text-anchor="end">{tick}</text>')
    lines.append(f'<rect x="{left}" y="{top}" width="{width - left - right}" height="{height - top - bottom}" '
                 'fill="none" stroke="black"/>')
    lines.append(f'<text x="{(left + width - right) / 2:.1f}" y="{height - 15}" text-anchor="middle">'
                 'inversion factor IF = ID/Ispec</text>')
    lines.append(f'<text x="18" y="{(top + height - bottom) / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {(top + height - bottom) / 2:.1f})">gm/ID (1/V)</text>')
    lines.append(f'<text x="{left}" y="{top - 14}">{device}, {corner}, {temp_c:g} C: ngspice solid, '
                 'EKV fit dashed</text>')

    # draw one pair of curves per length
    ut = ekv.thermal_voltage(temp_c)
    for index, row in enumerate(chosen):
        colour = PLOT_COLOURS[index % len(PLOT_COLOURS)]
        factors, ratios = row.curve
        lines.append(polyline(factors, ratios, colour, False))
        lines.append(polyline(factors, ekv.gm_over_id(factors, row.n, ut), colour, True))
        y = top + 10 + 18 * index
        lines.append(f'<line x1="{width - right + 12}" y1="{y}" x2="{width - right + 40}" y2="{y}" '
                     f'stroke="{colour}" stroke-width="2"/>')
        lines.append(f'<text x="{width - right + 46}" y="{y + 4}">L {row.l_um:g} um</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# keep a thinned case
def save_case(folder, destination, command, keep_every=2):
    destination = Path(destination)
    destination.mkdir(parents=True, exist_ok=True)
    for name, every in (("sweep_vg.txt", keep_every), ("sweep_vd.txt", 1)):
        lines = (Path(folder) / name).read_text().splitlines()
        body = [line for index, line in enumerate(lines[1:]) if index % every == 0]
        header = f"# Generated by volinv.fit ({command}) from ngspice's {name}, one row in {every} kept"
        write_atomic(destination / name, "\n".join([header, lines[0], *body]) + "\n")


def grid_lengths(devices, designs=None):
    """The length grid, the kit's least L and every L of the design records, per device."""
    drawn = design_lengths(designs)
    return {device: sorted({*LENGTH_GRID, KIT_MIN_L.get(device, LENGTH_GRID[0]), *drawn.get(device, [])})
            for device in devices}


def build_specs(devices, corners, temps, lengths, designs=None):
    by_device = grid_lengths(devices, designs) if lengths is None else {device: sorted(lengths) for device in devices}
    specs = []
    for device in devices:
        if device not in DEVICES:
            raise FitError(f"unknown device {device}; the fit knows {', '.join(DEVICES)}")
        for corner in corners:
            for temp in temps:
                for length in by_device[device]:
                    specs.append(RunSpec(device, corner.lower(), float(temp), float(length)))

    # drop repeats, which would share a run folder
    return list(dict.fromkeys(specs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv fit", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--temps", nargs="+", type=float, default=[27.0])
    parser.add_argument("--devices", nargs="+", default=list(DEVICES))
    parser.add_argument("--lengths", nargs="+", type=float,
                        help="L in um for every device, instead of the grid and the record's")
    parser.add_argument("--designs", type=Path, nargs="+",
                        help="design records whose drawn L join the grid (default every record in designs/)")
    parser.add_argument("--out", type=Path, default=ROOT / "data" / "ekv" / "sg13_hv.csv",
                        help="table that the rows go into; rows of other cases are kept")
    parser.add_argument("--report", type=Path, help="write the fit report of this run's cases in markdown")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--workers", type=int, default=spice.cores(), help="ngspice runs at once (default: every core)")
    parser.add_argument("--save-case", type=Path, help="keep a thinned copy of the sweeps of a single run")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    command = spice.command_line("fit", argv)
    guard = spice.Interruptible("fit", args.out)
    with guard:
        try:
            check_corners([corner.lower() for corner in args.corners])
            specs = build_specs(args.devices, args.corners, args.temps, args.lengths, args.designs)
            if args.save_case and len(specs) != 1:
                raise FitError(f"--save-case needs exactly one run, not {len(specs)}")
            guard.total = len(specs)
            print(f"fit: {len(specs)} runs on {args.workers} workers in {args.build}", flush=True)
            start = time.monotonic()
            rows = run_all(specs, args.build, args.workers)
            text = merged_text(args.out, rows, command)
            with guard.commit():
                write_atomic(args.out, text)
            if args.report:
                for device in sorted({row.device for row in rows}):
                    write_atomic(args.report.parent / plot_name(device), plot_svg(rows, device, command))
                write_atomic(args.report, report_text(rows, command))
            if args.save_case:
                save_case(args.build / specs[0].name, args.save_case, command)
        except (FitError, TableError) as error:
            print(f"fit: error: {error}", file=sys.stderr)
            return 1
        print(f"fit: wrote {len(rows)} rows into {args.out}, which holds {len(load_table(args.out))}, in "
              f"{time.monotonic() - start:.1f} s", flush=True)
        return 0
    return guard.status


if __name__ == "__main__":
    sys.exit(main())
