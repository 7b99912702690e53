# Floorplan of the volinv_mirror test case

import sys
from pathlib import Path

# KLayout's own Python runs this script, so the package is found three folders up
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from volinv import layout  # noqa: E402

GROUPS = [{"kind": "pair", "devices": ["MA", "MB"]}]


def main():
    settings = globals()
    if not settings.get("record") or not settings.get("out"):
        raise layout.LayoutError("give -rd record=RECORD.toml -rd out=OUT.gds")
    layout.build(layout.load_record(settings["record"]), settings["out"], GROUPS, max_aspect=4.0)


if __name__ == "__main__":
    try:
        main()
    except layout.LayoutError as error:
        sys.stderr.write(f"mirror_floorplan: error: {error}\n")
        sys.exit(2)
