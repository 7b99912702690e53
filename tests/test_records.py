"""Design records"""

from pathlib import Path

import pytest

from volinv import records

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs/betaref.toml"


def variant(tmp_path, old, new):
    text = RECORD.read_text()
    assert old in text
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_record_loads():
    record = records.load(RECORD)
    assert record["block"]["ports"][:4] == ["VDD", "VDD_START", "VSS", "IOUT"]
    assert records.device(record, "M3")["units"] == record["block"]["k"] * records.device(record, "M4")["units"]


def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no design record"):
        records.load(tmp_path / "none.toml")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text("[block\nname = ")
    with pytest.raises(records.RecordError, match="not TOML"):
        records.load(path)


def test_missing_field_is_named(tmp_path):
    with pytest.raises(records.RecordError, match="missing field w_um"):
        records.load(variant(tmp_path, 'name = "M4"\nmodel = "sg13_hv_pmos"\nw_um', 'name = "M4"\nmodel = "sg13_hv_pmos"\nwidth'))


def test_unknown_model_fails(tmp_path):
    with pytest.raises(records.RecordError, match="nokit_nmos"):
        records.load(variant(tmp_path, 'model = "sg13_hv_nmos"', 'model = "nokit_nmos"'))


def test_negative_size_fails(tmp_path):
    with pytest.raises(records.RecordError, match="positive"):
        records.load(variant(tmp_path, '\nl_um = 8.0', '\nl_um = -8.0'))


def test_bad_bench_load_fails(tmp_path):
    with pytest.raises(records.RecordError, match="bench"):
        records.load(variant(tmp_path, 'load_l_um = 8.0', 'load_l_um = "long"'))


def test_repeated_name_fails(tmp_path):
    with pytest.raises(records.RecordError, match="repeat"):
        records.load(variant(tmp_path, 'name = "M4"', 'name = "M3"'))


def test_unknown_device_fails():
    with pytest.raises(records.RecordError, match="no device"):
        records.device(records.load(RECORD), "M9")


# Trim pins

def ports(*names):
    return {"block": {"name": "blk", "ports": list(names)}}


def test_trim_bits_counts_the_trim_pins_in_any_order():
    assert records.trim_bits(records.load(RECORD)) == 5
    assert records.trim_bits(ports("VDD", "TRIM1", "VSS", "TRIM0")) == 2
    assert records.trim_bits(ports("VDD", "VSS")) == 0


@pytest.mark.parametrize("names", [("TRIM0", "TRIM2"), ("TRIM1",), ("TRIM0", "TRIM0")])
def test_trim_pins_with_a_gap_or_a_repeat_fail(names):
    with pytest.raises(records.RecordError, match="must run from TRIM0 to TRIM<n-1>"):
        records.trim_bits(ports("VDD", *names))


def test_every_reader_counts_the_bits_of_a_two_pin_record(tmp_path):
    from volinv import predict
    from volinv.betaref import benches, trim

    # drop TRIM2 to TRIM4 from the ports and the switches they drive
    text = RECORD.read_text().replace(', "TRIM2", "TRIM3", "TRIM4"]', "]")
    assert text != RECORD.read_text()
    path = tmp_path / "record.toml"
    path.write_text(text)
    record = records.load(path)
    netlist = tmp_path / "block.spice"
    netlist.write_text(f".subckt volinv_betaref {' '.join(record['block']['ports'])}\n.ends\n")

    print("reading the bits through predict, benches and trim")
    assert predict.Design(record, path, netlist, {}, None).bits == 2
    assert benches.context(record, path)["bits"] == 2
    assert trim.load_design(path, netlist).bits == 2


def test_values_are_written_as_toml_reads_them():
    import tomllib

    values = {"name": "M1", "on": True, "units": 4, "w": 69.96, "whole": 20.0, "tiny": 1e-05, "ports": ["VDD", "VSS"]}
    text = "\n".join(f"{key} = {records.value_text(value)}" for key, value in values.items())
    print(text)
    assert tomllib.loads(text) == values
    assert records.value_text(20.0) == "20.0" and records.value_text(1e-05) == "1e-05"
    with pytest.raises(TypeError):
        records.value_text(None)
