# Floorplan of volinv_betaref

import sys
from pathlib import Path

# KLayout's own Python runs this script, so the package is found two folders up rather than installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from volinv import layout  # noqa: E402

# M3:M4 folds into two or four rows of units with dummies of a whole unit, M1:M2 keeps two rows with
# finger dummies, and the resistor chains fold to the height that packs best
GROUPS = [
    {"kind": "pair", "devices": ["M3", "M4"], "rows": [2, 4], "dummy": "unit"},
    {"kind": "pair", "devices": ["M1", "M2"], "rows": [2]},
    {"kind": "chains", "devices": ["RFIX", "RFIX_SIL", "RSEG4", "RSEG4_SIL", "RSEG3", "RSEG3_SIL", "RSEG2",
                                   "RSEG2_SIL", "RSEG1", "RSEG1_SIL", "RSEG0", "RSEG0_SIL"],
     "height": [8.0, 12.0, 16.0, 20.0, 24.0, 30.0, 40.0, 50.0]},
    {"kind": "chains", "devices": ["RSTAR"], "height": [12.0, 16.0, 60.0]},
    {"kind": "row", "devices": ["MO", "S1", "S3"]},
    {"kind": "row", "devices": ["SW0", "SW1", "SW2", "SW3", "SW4"]},
]

# the block must sit beside the OTA without a long idle edge
MAX_ASPECT = 1.6


def main():
    settings = globals()
    record_path = settings.get("record")
    out = settings.get("out")
    if not record_path or not out:
        raise layout.LayoutError("give -rd record=RECORD.toml -rd out=OUT.gds")

    # read the record and draw it
    layout.say(f"reading {record_path}")
    record = layout.load_record(record_path)
    layout.build(record, out, GROUPS, MAX_ASPECT)


if __name__ == "__main__":
    try:
        main()
    except layout.LayoutError as error:
        sys.stderr.write(f"volinv.betaref.floorplan: error: {error}\n")
        sys.exit(2)
