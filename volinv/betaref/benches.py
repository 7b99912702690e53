"""Bench decks of volinv_betaref."""

import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

from volinv import records
from volinv.betaref import trim

TEMPLATES = Path(__file__).parent / "templates"
SUPPLIES = (("low", 3.0), ("high", 3.6), ("middle", 3.3))
RAMP = "10u"
SETTLE_LIMIT_PCT = 1.0
CANDIDATE_MARGIN_PCT = 0.5
DRIFT_TEMPS = (-40, 125, 5)
MC_CORNER = "tt_typ"
LIMITS = Path("signoff") / "betaref.limits.toml"
STARTUP_ROW = "startup_time"
STARTUP_STOP_US = 60
DECIDED_FACTOR = 1.1

# deck, template and the settings that only it needs
# The startup deck steps at 50 ns, because t90 moves by a few ns against 20 ns and a run takes half the time,
# which counts in the planted fault startup_stuck: signoff runs its 135 startup runs on one core.
# Only the trim deck prints the step figure, which needs an op at every code, so the other decks that
# search take the code search, which sweeps the codes and runs an op only near the best.
DECKS = {
    "trim_search.inc": ("trim_search.inc.j2", {}),
    "code_search.inc": ("trim_search.inc.j2", {"quick": True}),
    "trim.sp": ("trim.sp.j2", {}),
    "op.sp": ("op.sp.j2", {"quick_search": True}),
    "line.sp": ("line.sp.j2", {"quick_search": True, "supplies": SUPPLIES,
                               "span": f"{SUPPLIES[1][1] - SUPPLIES[0][1]:g}"}),
    "startup.sp": ("startup.sp.j2", {"quick_search": True, "ramp": RAMP, "step": "50n",
                                     "stop": f"{STARTUP_STOP_US}u", "decided": "limit",
                                     "settle_limit": f"{SETTLE_LIMIT_PCT:g}"}),
    "drift.sp": ("drift.sp.j2", {"quick_search": True, "temp_low": DRIFT_TEMPS[0], "temp_high": DRIFT_TEMPS[1],
                                 "temp_step": DRIFT_TEMPS[2]}),
    "mc.sp": ("mc.sp.j2", {"fixed_code": "mc"}),
    "codes.sp": ("codes.sp.j2", {"code_sweep": True}),
}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def context(record, record_path, extra=None):
    """The settings that every deck shares."""
    block, bench = record["block"], record.get("bench")
    if not bench:
        raise records.RecordError(f"{record_path}: no [bench] table")
    bits = records.trim_bits(record)
    return {
        "cell": block["name"],
        "record_path": record_path,
        "bits": bits,
        "codes": " ".join(str(code) for code in range(2 ** bits)),
        "target": f"{block['ibias_a'] * 1e6:g}u",
        "margin": f"{block['ibias_a'] * CANDIDATE_MARGIN_PCT / 100:g}",
        "trim_vdd": f"{block['vdd_v']:g}",
        "load": {"model": bench["load_model"], "w": f"{bench['load_w_um']:g}",
                 "l": f"{bench['load_l_um']:g}", "ng": bench["load_ng"]},
        "ramp": None,
        "fixed_code": None,
        "code_sweep": False,
        "quick": False,
        "quick_search": False,
        "results": None,
        "sweep": None,
        **(extra or {}),
    }


def startup_decided_us(root):
    """The time at which the startup deck judges a block that has not reached 90 % as stuck, past the row's limit."""
    path = Path(root) / LIMITS
    try:
        rows = tomllib.loads(path.read_text())["spec"]
        limits = [row["max"] for row in rows if row.get("name") == STARTUP_ROW]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise records.RecordError(f"{path}: no {STARTUP_ROW} limit to read ({error})") from None
    highest = STARTUP_STOP_US / DECIDED_FACTOR
    if len(limits) != 1 or not isinstance(limits[0], (int, float)) or not 0 < limits[0] < highest:
        raise records.RecordError(f"{path}: the {STARTUP_ROW} row needs one max between 0 and {highest:g} us, "
                                  f"not {limits}")
    return DECIDED_FACTOR * limits[0]


def deck_settings(root, bits, codes=None):
    """The settings of each deck, the mc deck's code read from the trim table of a block with bits trim pins."""
    found = {}
    for name, (template, settings) in DECKS.items():
        settings = dict(settings)

        # the startup deck halts a tenth past the row's limit
        if settings.get("decided") == "limit":
            settings["decided"] = f"{startup_decided_us(root):g}"

        # the mc deck keeps the code that trims the typical corner
        if settings.get("fixed_code") == "mc":
            settings["fixed_code"] = trim.code_for(MC_CORNER, Path(root) / (codes or trim.CODES),
                                                   largest=2 ** bits - 1)
        found[name] = (template, settings)
    return found


def render(record_path, root=".", codes=None, extra=None):
    """Every bench file of the record's block, as {relative path: text}.

    extra adds settings to every deck, such as the result file that a characterisation run writes.
    """
    record = records.load(Path(root) / record_path)
    shared = context(record, record_path, extra)
    templates = environment()
    return {f"benches/{name}": templates.get_template(template).render({**shared, **settings})
            for name, (template, settings) in deck_settings(root, shared["bits"], codes).items()}


def write(record_path, root="."):
    for relative, text in render(record_path, root).items():
        path = Path(root) / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {relative}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv benches", description=__doc__)
    parser.add_argument("record", nargs="?", default="designs/betaref.toml")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.record, arguments.root)
    except (records.RecordError, trim.TrimError) as error:
        print(f"volinv.betaref.benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
