"""Bench decks of volinv_betaref."""

import argparse
import sys
from pathlib import Path

import jinja2

from volinv import records

TEMPLATES = Path(__file__).parent / "templates"
DECKS = {"trim_search.inc": "trim_search.inc.j2", "trim.sp": "trim.sp.j2", "op.sp": "op.sp.j2"}


def render(record_path, root="."):
    """Every bench file of the record's block, as {relative path: text}."""
    record = records.load(Path(root) / record_path)
    block, bench = record["block"], record.get("bench")
    if not bench:
        raise records.RecordError(f"{record_path}: no [bench] table")
    bits = sum(1 for port in block["ports"] if port.startswith("TRIM"))
    context = {
        "cell": block["name"],
        "record_path": record_path,
        "bits": bits,
        "codes": " ".join(str(code) for code in range(2 ** bits)),
        "target": f"{block['ibias_a'] * 1e6:g}u",
        "trim_vdd": f"{block['vdd_v']:g}",
        "load": {"model": bench["load_model"], "w": f"{bench['load_w_um']:g}",
                 "l": f"{bench['load_l_um']:g}", "ng": bench["load_ng"]},
    }
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return {f"benches/{name}": environment.get_template(template).render(context)
            for name, template in DECKS.items()}


def write(record_path, root="."):
    for relative, text in render(record_path, root).items():
        path = Path(root) / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {relative}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv.benches", description=__doc__)
    parser.add_argument("record", nargs="?", default="designs/betaref.toml")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.record, arguments.root)
    except records.RecordError as error:
        print(f"volinv.benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
