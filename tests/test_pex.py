"""Extraction flow tests"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from volinv import pex, records

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RECORD = ROOT / "designs" / "betaref.toml"
SCHEMATIC = ROOT / "netlist" / "volinv_betaref.spice"
CELL = "volinv_betaref"


def small(name):
    return pex.read_spice((CASES / name).read_text(), "blk", name)


def kit_environment():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not kit.is_dir():
        pytest.fail(f"no ihp-sg13g2 kit at {kit}; set PDK_ROOT")
    return dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"))


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    out = tmp_path_factory.mktemp("layout") / f"{CELL}.gds"
    print(f"drawing {out.name} from {RECORD.name}")
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "volinv" / "betaref" / "floorplan.py"), "-rd", f"record={RECORD}",
                           "-rd", f"out={out}"], capture_output=True, text=True, env=kit_environment(), timeout=300)
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    return out


def test_nets_get_the_schematic_names():
    mapping, found, wanted = pex.match_nets(small("pex_extracted.spice"), small("pex_schematic.spice"))
    print(f"mapping {mapping}")
    assert mapping["\\$3"] == "MID"
    assert mapping["\\$7"] == "R_1"
    pex.check_devices(found, wanted, mapping, "case")


def test_a_lost_finger_or_device_is_found():
    circuit = small("pex_extracted.spice")
    circuit.devices = [device for device in circuit.devices if device["name"] != "X$2"]
    mapping, found, wanted = pex.match_nets(circuit, small("pex_schematic.spice"))
    with pytest.raises(pex.PexError, match=r"sg13_hv_nmos on .* is drawn at \(1.0, 2.0\), the schematic has \(1.0, 4.0\)"):
        pex.check_devices(found, wanted, mapping, "case")

    circuit.devices = [device for device in circuit.devices if device["name"] != "X$3"]
    mapping, found, wanted = pex.match_nets(circuit, small("pex_schematic.spice"))
    with pytest.raises(pex.PexError, match="no net matches the schematic's MID, OUT, R_1"):
        pex.check_devices(found, wanted, mapping, "case")


def test_net_capacitance_counts_both_ends_and_the_bodies():
    circuit = small("pex_extracted.spice")
    mapping, _, _ = pex.match_nets(circuit, small("pex_schematic.spice"))
    totals = pex.net_capacitance(circuit, mapping)
    print(f"totals {dict(totals)}")
    assert totals["MID"] == pytest.approx(3.0)
    assert totals["VSS"] == pytest.approx(3.75)
    assert pex.wiring(circuit) == pytest.approx(4.375)
    assert pex.floating_capacitance(circuit, mapping) == Counter({"VSS": pytest.approx(0.25),
                                                                   "R_1": pytest.approx(0.125)})


# floating resistor bodies
def test_a_body_node_folds_into_its_neighbours_by_hand():
    caps = pex.eliminate_floating([("A", "body", 1e-15), ("B", "body", 2e-15), ("body", "C", 3e-15),
                                   ("A", "B", 0.5e-15)], {"A", "B", "C"})
    found = {(a, b): farads * 1e15 for a, b, farads in caps}
    print(found)
    assert found == pytest.approx({("A", "B"): 0.5 + 2 / 6, ("A", "C"): 3 / 6, ("B", "C"): 6 / 6}, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_two_joined_bodies_fold_alike_in_both_orders(order):
    """Two bodies in series between A and B act as 1f, 2f and 1f in series, 0.4 fF, in either order."""
    caps = [("A", "body1", 1e-15), ("body1", "body2", 2e-15), ("body2", "B", 1e-15)][::order]
    found = pex.eliminate_floating(caps, {"A", "B"})
    assert [(a, b) for a, b, _ in found] == [("A", "B")]
    assert found[0][2] == pytest.approx(0.4e-15, rel=1e-12)


def test_a_body_on_one_net_only_leaves_nothing():
    assert pex.eliminate_floating([("VSS", "body", 2e-15)], {"VSS"}) == []


def test_kept_nodes_are_left_as_they_are():
    caps = [("A", "B", 1e-15), ("B", "C", 2e-15)]
    assert pex.eliminate_floating(caps, {"A", "B", "C"}) == caps


def test_magic_extracts_when_klayout_pex_is_unavailable(layout, tmp_path):
    out_dir = tmp_path / "pex"
    command = [sys.executable, "-m", "volinv.pex", "extract", "--gds", str(layout), "--schematic", str(SCHEMATIC),
               "--cell", CELL, "--out-dir", str(out_dir), "--kpex", str(tmp_path / "absent" / "kpex")]
    print("running " + " ".join(command))
    done = subprocess.run(command, capture_output=True, text=True, env=kit_environment(), cwd=ROOT, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode == 0

    # extractor.txt names Magic and the reason
    first = (out_dir / "extractor.txt").read_text().splitlines()[0]
    assert first.startswith("Magic ") and "pex/extract.tcl" in first
    assert f"klayout-pex is not installed at {tmp_path / 'absent' / 'kpex'}" in first

    # every device of the schematic is in the netlist
    record = records.load(RECORD)
    text = (out_dir / f"{CELL}.spice").read_text()
    assert text.startswith("* Generated by volinv.pex")
    assert f".subckt {CELL} {' '.join(record['block']['ports'])}" in text.splitlines()
    circuit = pex.read_spice(text, CELL, "netlist")
    widths, pieces = Counter(), Counter()
    for device in circuit.devices:
        values = {key: pex.number(value) * 1e6 for key, value in device["parameters"].items() if key in "wl"}
        if device["model"] in pex.MOS_MODELS and len(set(device["nodes"])) > 1:
            widths[device["model"], round(values["l"], 3)] += values["w"]
        elif device["model"] in pex.RES_MODELS:
            pieces[device["model"], round(values["w"], 3), round(values["l"], 3)] += 1
    want_widths, want_pieces = Counter(), Counter()
    for entry in record["mos"]:
        want_widths[entry["model"], round(entry["l_um"], 3)] += entry["w_um"] * entry["units"]
    for entry in record["res"]:
        want_pieces[entry["model"], round(entry["w_um"], 3), round(entry["l_um"], 3)] += entry["units"]
    print(f"MOS widths {dict(widths)}")
    assert widths.keys() == want_widths.keys()
    for key, width in want_widths.items():
        assert widths[key] == pytest.approx(width, rel=1e-3), key
    assert pieces == want_pieces
    assert pex.wiring(circuit) > 0

    # the written total is the netlist's own, below Magic's raw total by the folded bodies
    lines = (out_dir / "extractor.txt").read_text().splitlines()
    written = float(lines[2].split()[1])
    raw = float(re.search(r"magic ([\d.]+) fF", lines[1])[1])
    summed = sum(farads for a, b, farads in circuit.capacitors if a != b) * 1e15
    print(f"written {written} fF, summed from the netlist {summed:.1f} fF, Magic's raw total {raw} fF")
    assert written == pytest.approx(summed, abs=0.1)
    assert written < raw

    # no node is left that only capacitors touch
    touched = {net for device in circuit.devices for net in device["nodes"]} | set(circuit.ports)
    floating = {net for a, b, _ in circuit.capacitors for net in (a, b)} - touched
    assert not floating, f"nodes with no DC path: {sorted(floating)[:5]}"


MAGIC_CHOSEN = ("Magic 8.3.629 (pex/extract.tcl) wrote volinv_betaref.spice, because klayout-pex found 1003.1 fF of "
                "wiring, under half of Magic's 2111.6 fF, which signoff refuses")


def repeat(layout, tmp_path, first_line):
    """Extract again into a folder whose extractor.txt starts with first_line, with a kpex that leaves a mark."""
    out_dir = tmp_path / "pex"
    out_dir.mkdir()
    (out_dir / "extractor.txt").write_text(first_line + "\nwiring: magic 2111.6 fF\n")
    mark = tmp_path / "kpex_ran"
    kpex = tmp_path / "kpex"
    kpex.write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    kpex.chmod(0o755)
    command = [sys.executable, "-m", "volinv.pex", "extract", "--gds", str(layout), "--schematic", str(SCHEMATIC),
               "--cell", CELL, "--out-dir", str(out_dir), "--kpex", str(kpex), "--repeat"]
    print("running " + " ".join(command))
    done = subprocess.run(command, capture_output=True, text=True, env=kit_environment(), cwd=ROOT, timeout=300)
    print(done.stdout + done.stderr)
    return done, out_dir, mark


def test_repeat_after_magic_leaves_klayout_pex_out(layout, tmp_path):
    done, out_dir, mark = repeat(layout, tmp_path, MAGIC_CHOSEN)
    assert done.returncode == 0
    assert not mark.exists(), "klayout-pex ran although the last extraction chose Magic"
    first = (out_dir / "extractor.txt").read_text().splitlines()[0]
    assert first.startswith("Magic ")
    assert "repeats the last make pex, which chose Magic: klayout-pex found 1003.1 fF" in first
    assert (out_dir / f"{CELL}.spice").is_file()


def test_repeat_after_klayout_pex_runs_it_again(layout, tmp_path):
    line = ("klayout-pex 0.11.1 (2.5D, the kit's KLayout technology) wrote volinv_betaref.spice, because it ran "
            "and its netlist holds every device of the schematic")
    done, out_dir, mark = repeat(layout, tmp_path, line)
    assert mark.exists(), "klayout-pex did not run although the last extraction chose it"
    assert done.returncode == 0
    assert (out_dir / "extractor.txt").read_text().startswith("Magic ")


@pytest.mark.parametrize("content, message", [
    (None, "no .*extractor.txt to repeat"),
    ("garbled\n", "names no extractor on its first line: 'garbled'"),
    ("", "names no extractor on its first line: ''"),
], ids=["missing", "garbled", "empty"])
def test_repeat_without_a_last_choice_fails(tmp_path, content, message):
    out_dir = tmp_path / "pex"
    out_dir.mkdir()
    if content is not None:
        (out_dir / "extractor.txt").write_text(content)
    with pytest.raises(pex.PexError, match=message):
        pex.extract(tmp_path / "absent.gds", SCHEMATIC, CELL, out_dir, None, "1", repeat=True)


def test_a_failed_extraction_leaves_no_stale_netlist(tmp_path):
    out_dir = tmp_path / "pex"
    out_dir.mkdir()
    for stale in (f"{CELL}.spice", "extractor.txt", "nets.csv"):
        (out_dir / stale).write_text("stale\n")
    with pytest.raises(pex.PexError, match="no layout at"):
        pex.extract(tmp_path / "absent.gds", SCHEMATIC, CELL, out_dir, None, "1")
    assert sorted(path.name for path in out_dir.iterdir()) == []


def test_report_names_the_cause_of_a_wide_gap(tmp_path):
    out_dir = tmp_path / "pex"
    out_dir.mkdir()
    (out_dir / "extractor.txt").write_text("klayout-pex 0.11.1 (2.5D) wrote blk.spice, because it ran\n"
                                           "wiring: magic 8.0 fF; klayout-pex 4.375 fF\nwritten: 4.375 fF\n")
    (out_dir / "nets.csv").write_text("net,klayout_pex_fF,magic_fF,magic_bodies_fF\n"
                                      "MID,3.0,6.5,0.0\nVSS,3.75,4.0,0.25\nn_body_9,0.0,0.375,0.0\n")
    (out_dir / "blk.spice").write_text("* netlist\n")
    gds = tmp_path / "blk.gds"
    gds.write_bytes(b"layout")
    inputs = {str(path): hashlib.sha256(path.read_bytes()).hexdigest() for path in (gds, out_dir / "blk.spice")}
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": {"blk.wiring_fF": 4.375}, "inputs": inputs}))
    out = tmp_path / "extraction.md"

    assert pex.report(out_dir, CASES / "pex_schematic.spice", "blk", signoff, gds, out, "test")
    text = out.read_text()
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by volinv.pex")
    assert "| MID | 3.0 | 6.5 | 2.17 | Magic counts the 2 um2 of gate on this net again" in text
    assert "| VSS | 3.8 | 4.0 | 1.07 |  |" in text
    assert "n_body_9" not in text
    assert "| signoff's blk.wiring_fF | 4.4 |" in text

    # signoff's figure just past 0.5 % of the netlist as written is named, in either direction
    for factor in (1.0051, 0.9949):
        signoff.write_text(json.dumps({"figures": {"blk.wiring_fF": 4.375 * factor}, "inputs": inputs}))
        assert not pex.report(out_dir, CASES / "pex_schematic.spice", "blk", signoff, gds, out, "test")
        assert "by more than 0.5 %, so signoff did not simulate that netlist" in out.read_text()

    # an extractor file without the total of the netlist as written fails
    (out_dir / "extractor.txt").write_text("klayout-pex 0.11.1 (2.5D) wrote blk.spice, because it ran\n"
                                           "wiring: magic 8.0 fF; klayout-pex 4.375 fF\n")
    with pytest.raises(pex.PexError, match="no line 'written: N fF'"):
        pex.report(out_dir, CASES / "pex_schematic.spice", "blk", signoff, gds, out, "test")
    (out_dir / "extractor.txt").write_text("klayout-pex 0.11.1 (2.5D) wrote blk.spice, because it ran\n"
                                           "wiring: magic 8.0 fF; klayout-pex 4.375 fF\nwritten: 4.375 fF\n")

    # a report of another layout is refused
    gds.write_bytes(b"another layout")
    with pytest.raises(pex.PexError, match="was not made from the present"):
        pex.report(out_dir, CASES / "pex_schematic.spice", "blk", signoff, gds, out, "test")


@pytest.mark.parametrize("kpex_fF, taken", [(499.9, False), (500.0, True), (500.1, True)],
                         ids=["just_under_half", "half", "just_over_half"])
def test_klayout_pex_needs_half_of_magic(kpex_fF, taken):
    reason = pex.too_little_wiring(kpex_fF, 1000.0)
    print(f"klayout-pex {kpex_fF} fF against Magic 1000 fF: {reason or 'taken'}")
    assert (reason is None) == taken
    if not taken:
        assert "under half of Magic's 1000.0 fF" in reason


# One extraction order

def test_the_netlist_does_not_depend_on_the_order_of_the_elements(tmp_path):
    schematic = small("pex_schematic.spice")
    texts = []
    for order in (1, -1):
        circuit = small("pex_extracted.spice")
        circuit.devices = circuit.devices[::order]
        circuit.capacitors = [(b, a, farads) if order < 0 else (a, b, farads)
                              for a, b, farads in circuit.capacitors[::order]]
        mapping, _, _ = pex.match_nets(circuit, schematic)
        path = tmp_path / f"order{order}.spice"
        pex.write_netlist(circuit, schematic, mapping, path, "* case")
        texts.append(path.read_text())
    print(texts[0])
    assert texts[0] == texts[1]
    # the case's floating node is folded into its neighbours, which leaves three capacitors of five
    assert len([line for line in texts[0].splitlines() if line.startswith("C")]) == 3


def test_two_extractions_of_a_small_layout_are_identical(tmp_path):
    kpex = ROOT / ".venv-pex" / "bin" / "kpex"
    if not kpex.is_file():
        pytest.fail(f"klayout-pex is not installed at {kpex}; run make install")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    record = CASES / "volinv_mirror.toml"
    gds = tmp_path / "volinv_mirror.gds"
    print(f"drawing {gds.name} from {record.name}")
    done = subprocess.run(["klayout", "-zz", "-r", str(CASES / "mirror_floorplan.py"), "-rd", f"record={record}",
                           "-rd", f"out={gds}"], capture_output=True, text=True, env=kit_environment(), timeout=300)
    assert done.returncode == 0 and gds.is_file(), done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-m", "volinv", "write", "--record", str(record), "--root", str(tmp_path)],
                          capture_output=True, text=True, env=kit_environment(), cwd=ROOT, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    # extract twice on several threads
    made = []
    for run in (1, 2):
        out_dir = tmp_path / f"pex{run}"
        command = [sys.executable, "-m", "volinv", "pex", "extract", "--gds", str(gds), "--schematic",
                   str(tmp_path / "netlist" / "volinv_mirror.spice"), "--cell", "volinv_mirror", "--out-dir",
                   str(out_dir), "--kpex", str(kpex), "--threads", "4"]
        print(f"extraction {run}: " + " ".join(command))
        done = subprocess.run(command, capture_output=True, text=True, env=kit_environment(), cwd=ROOT, timeout=600)
        print(done.stdout + done.stderr)
        assert done.returncode == 0
        assert (out_dir / "extractor.txt").read_text().startswith("klayout-pex ")
        made.append({name: (out_dir / name).read_bytes() for name in ("volinv_mirror.spice", "nets.csv",
                                                                      "extractor.txt")})
    assert made[0] == made[1]
