"""Design records."""

import re
import tomllib
from pathlib import Path

MOS_FIELDS = {"name": str, "model": str, "w_um": float, "l_um": float, "ng": int, "units": int,
              "d": str, "g": str, "s": str, "b": str}
RES_FIELDS = {"name": str, "model": str, "w_um": float, "l_um": float, "units": int,
              "plus": str, "minus": str}
BENCH_FIELDS = {"load_model": str, "load_w_um": float, "load_l_um": float, "load_ng": int}
BLOCK_FIELDS = {"name": str, "ports": list, "ibias_a": float, "vdd_v": float}
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RES_MODELS = ("rppd", "rhigh", "rsil")
TRIM_PORT = re.compile(r"TRIM(\d+)", re.I)


class RecordError(ValueError):
    """A design record that is missing or does not hold what the flow needs."""


def _check(entry, fields, where):
    if not isinstance(entry, dict):
        raise RecordError(f"{where}: not a table")
    if isinstance(entry.get("name"), str):
        where += f" ({entry['name']})"
    for field, kind in fields.items():
        if field not in entry:
            raise RecordError(f"{where}: missing field {field}")
        value = entry[field]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise RecordError(f"{where}: field {field} must be {kind.__name__}, not {value!r}")
        if kind in (float, int) and value <= 0:
            raise RecordError(f"{where}: field {field} must be positive, not {value!r}")


def load(path):
    """Read and check a design record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no design record at {path}")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML: {error}") from None
    if "block" not in record:
        raise RecordError(f"{path}: no [block] table")
    _check(record["block"], BLOCK_FIELDS, f"{path} [block]")
    if "bench" in record:
        _check(record["bench"], BENCH_FIELDS, f"{path} [bench]")
    names = set()
    for index, mos in enumerate(record.get("mos", [])):
        _check(mos, MOS_FIELDS, f"{path} [[mos]] #{index + 1}")
        if mos["model"] not in MOS_MODELS:
            raise RecordError(f"{path} [[mos]] {mos['name']}: model {mos['model']} is not one of {MOS_MODELS}")
        names.add(mos["name"])
    for index, res in enumerate(record.get("res", [])):
        _check(res, RES_FIELDS, f"{path} [[res]] #{index + 1}")
        if res["model"] not in RES_MODELS:
            raise RecordError(f"{path} [[res]] {res['name']}: model {res['model']} is not one of {RES_MODELS}")
        names.add(res["name"])
    record.setdefault("mos", [])
    record.setdefault("res", [])
    if not record["mos"] and not record["res"]:
        raise RecordError(f"{path}: a block needs [[mos]] or [[res]] entries")
    if len(names) != len(record["mos"]) + len(record["res"]):
        raise RecordError(f"{path}: device names repeat")
    return record


def trim_bits(record):
    """Number of trim pins of a block, whose TRIM ports must run from TRIM0 to TRIM<n-1>."""
    found = sorted(int(match[1]) for port in record["block"]["ports"] if (match := TRIM_PORT.fullmatch(port)))
    if found != list(range(len(found))):
        raise RecordError(f"{record['block']['name']}: the TRIM ports must run from TRIM0 to TRIM<n-1>, "
                          f"not {', '.join(f'TRIM{bit}' for bit in found)}")
    return len(found)


def device(record, name):
    for entry in record["mos"] + record["res"]:
        if entry["name"] == name:
            return entry
    raise RecordError(f"no device {name} in the record")


def value_text(value):
    """A value as it is written into a design record."""
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        text = f"{value:.6g}"
        return text if ("e" in text or "." in text) else f"{text}.0"
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    raise TypeError(value)
