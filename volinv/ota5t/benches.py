"""Bench decks of volinv_ota5t"""

import argparse
import sys
from pathlib import Path

import jinja2

from volinv import records

TEMPLATES = Path(__file__).parent / "templates"
REFERENCE = "designs/betaref.toml"

# ac sweep, follower step and common-mode sweep
AC = {"points": 40, "fstart": 1, "fstop": "10g"}
STEP = {"step": 1.0, "rise_at": 1e-6, "fall_at": 5e-6, "period": 8e-6, "edge": "1n", "tstep": "1n",
        "settle_pct": 1}
CMIR = {"probe_hz": "1meg", "drop_db": 1, "walk_step": 0.02, "walk_top": 3.6}

DECKS = {
    "ota5t_ac.sp": "ac.sp.j2",
    "ota5t_op.sp": "follower.sp.j2",
    "ota5t_tran.sp": "tran.sp.j2",
    "ota5t_cmir.sp": "cmir.sp.j2",
}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def seconds(value):
    return f"{value * 1e6:g}u"


def context(record, record_path, reference, reference_path):
    given = record.get("input")
    if not isinstance(given, dict):
        raise records.RecordError(f"{record_path}: no [input] table")
    for name in ("vcm_v", "cl_f"):
        value = given.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise records.RecordError(f"{record_path} [input]: {name} must be a positive number, not {value!r}")
    vcm = float(given["vcm_v"])
    low, high = vcm - STEP["step"] / 2, vcm + STEP["step"] / 2
    steps_up = round((CMIR["walk_top"] - vcm) / CMIR["walk_step"])
    steps_down = round(vcm / CMIR["walk_step"])
    walk_up = " ".join(f"{vcm + index * CMIR['walk_step']:.3f}" for index in range(1, steps_up + 1))
    walk_down = " ".join(f"{vcm - index * CMIR['walk_step']:.3f}" for index in range(1, steps_down + 1))
    return {
        "cell": record["block"]["name"],
        "record_path": record_path,
        "reference_cell": reference["block"]["name"],
        "bits": records.trim_bits(reference),
        "vcm": f"{vcm:g}",
        "cl": f"{float(given['cl_f']) * 1e12:g}p",
        **AC,
        "probe_hz": CMIR["probe_hz"], "drop_db": CMIR["drop_db"], "walk_up": walk_up, "walk_down": walk_down,
        "low": f"{low:g}", "high": f"{high:g}", "step": f"{STEP['step']:g}",
        "rise_at": seconds(STEP["rise_at"]), "fall_at": seconds(STEP["fall_at"]),
        "width": seconds(STEP["fall_at"] - STEP["rise_at"]), "period": seconds(STEP["period"] * 2),
        "before_rise": seconds(STEP["rise_at"] * 0.95), "before_fall": seconds(STEP["fall_at"] * 0.99),
        "tstop": seconds(STEP["period"]), "edge": STEP["edge"], "tstep": STEP["tstep"],
        "settle_pct": STEP["settle_pct"],
    }


def render(record_path, root=".", reference_path=REFERENCE):
    """Every bench file of the OTA, as {relative path: text}."""
    record = records.load(Path(root) / record_path)
    reference = records.load(Path(root) / reference_path)
    shared = context(record, record_path, reference, reference_path)
    templates = environment()
    return {f"benches/{name}": templates.get_template(template).render(shared) for name, template in DECKS.items()}


def write(record_path, root=".", reference_path=REFERENCE):
    for relative, text in render(record_path, root, reference_path).items():
        path = Path(root) / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {relative}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv benches", description=__doc__)
    parser.add_argument("record", nargs="?", default="designs/ota5t.toml")
    parser.add_argument("--reference", default=REFERENCE)
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.record, arguments.root, arguments.reference)
    except records.RecordError as error:
        print(f"volinv.ota5t.benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
