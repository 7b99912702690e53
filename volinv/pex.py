"""Parasitic extraction of a block."""

import argparse
import csv
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

GENERATOR = "volinv.pex"
KIT = "ihp-sg13g2"
KPEX_VERSION = "0.11.1"
TCL = Path(__file__).resolve().parents[1] / "pex" / "extract.tcl"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RES_MODELS = ("rppd", "rhigh", "rsil")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
ROUNDS = 60
RATIO = 1.5
LARGEST = 10

# Magic's gate poly over a well, in fF/um2 (defaultoverlap allpoly active nwell well in ihp-sg13g2-extract.tech)
GATE_OVER_WELL = 0.087433


class PexError(RuntimeError):
    """An extraction that did not run or gave a netlist that the flow cannot use."""


def say(message):
    print(f"pex: {message}", flush=True)


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise PexError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


# SPICE reading

class Circuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []
        self.capacitors = []


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_spice(text, cell, where):
    """The .subckt cell of a netlist: its devices and its capacitors."""
    circuit = None
    for line in joined_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if tokens[1].lower() in (cell.lower(), f"{cell}_flat".lower()):
                circuit = Circuit(tokens[1], tokens[2:])
            continue
        if word.startswith(".ends"):
            if circuit:
                return circuit
            continue
        if circuit is None or word.startswith("."):
            continue
        if word[0] == "c":
            if len(tokens) < 4:
                raise PexError(f"{where}: unreadable capacitor line: {line}")
            circuit.capacitors.append((tokens[1], tokens[2], number(tokens[3])))
        elif word[0] in "xm":
            plain = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            model = plain[-1].lower()
            nodes = plain[:-1]
            known = {4: MOS_MODELS, 3: RES_MODELS}.get(len(nodes), ())
            if model not in known:
                raise PexError(f"{where}: device {tokens[0]} is no kit MOS or resistor with its nodes: {line}")
            circuit.devices.append({"name": tokens[0], "model": model, "nodes": nodes, "parameters": parameters,
                                    "line": line})
        else:
            raise PexError(f"{where}: unexpected element: {line}")
    raise PexError(f"{where}: no closed .subckt {cell}")


# Matching nets to the schematic

def reduced(circuit):
    """Devices as the schematic means them: parallel MOS fingers summed, shorted dummies dropped."""
    mos = defaultdict(float)
    resistors = Counter()
    for device in circuit.devices:
        nodes = device["nodes"]
        values = device["parameters"]
        if device["model"] in MOS_MODELS:
            if len(set(nodes)) == 1:
                continue
            d, g, s, b = nodes
            key = (device["model"], round(number(values["l"]) * 1e6, 3), tuple(sorted((d, s))), g, b)
            mos[key] += number(values["w"]) * 1e6 * number(values.get("m", "1"))
        else:
            a, b, body = nodes
            key = (device["model"], round(number(values["w"]) * 1e6, 3), round(number(values["l"]) * 1e6, 3),
                   tuple(sorted((a, b))), body)
            resistors[key] += 1
    devices = []
    for (model, length, ends, gate, bulk), width in mos.items():
        devices.append({"model": model, "size": (length, round(width, 2)),
                        "terminals": [("sd", ends[0]), ("sd", ends[1]), ("g", gate), ("b", bulk)]})
    for (model, width, length, ends, body), count in resistors.items():
        for _ in range(count):
            devices.append({"model": model, "size": (width, length),
                            "terminals": [("end", ends[0]), ("end", ends[1]), ("body", body)]})
    return devices


def colours(devices, ports, rounds=ROUNDS):
    """Net classes by repeated refinement over the device graph, seeded by the port names."""
    nets = {net for device in devices for _, net in device["terminals"]}
    colour = {net: (net,) if net in ports else ("inner",) for net in nets}
    for _ in range(rounds):
        device_colour = [(device["model"], tuple(sorted((role, colour[net]) for role, net in device["terminals"])))
                         for device in devices]
        touching = defaultdict(list)
        for index, device in enumerate(devices):
            for role, net in device["terminals"]:
                touching[net].append((role, device_colour[index]))
        colour = {net: (colour[net], tuple(sorted(touching[net]))) for net in nets}
        colour = {net: (hash(value),) for net, value in colour.items()}
    return colour


def match_nets(extracted, schematic):
    """Extracted net to schematic net, for every net whose class is unique on both sides."""
    ports = set(schematic.ports)
    found, wanted = reduced(extracted), reduced(schematic)
    mine, theirs = colours(found, ports), colours(wanted, ports)
    by_colour = defaultdict(lambda: ([], []))
    for net, colour in mine.items():
        by_colour[colour][0].append(net)
    for net, colour in theirs.items():
        by_colour[colour][1].append(net)
    mapping = {net: net for net in mine if net in ports}
    for ours, names in by_colour.values():
        if len(ours) == 1 and len(names) == 1:
            mapping[ours[0]] = names[0]
    return mapping, found, wanted


def check_devices(found, wanted, mapping, where):
    """Every device of the schematic, once, on its nets and with its sizes within 1 %."""

    def sizes(devices, rename):
        result = defaultdict(list)
        for device in devices:
            terminals = tuple(sorted((role, rename(net)) for role, net in device["terminals"]))
            result[device["model"], terminals].append(device["size"])
        return {key: sorted(values) for key, values in result.items()}

    def show(keys):
        return "; ".join(f"{model} on {' '.join(net for _, net in terminals)}" for model, terminals in keys[:3])

    missing_nets = sorted(set(net for device in wanted for _, net in device["terminals"]) - set(mapping.values()))
    if missing_nets:
        raise PexError(f"{where}: no net matches the schematic's {', '.join(missing_nets[:8])}")
    have = sizes(found, lambda net: mapping.get(net, f"?{net}"))
    need = sizes(wanted, lambda net: net)
    lost = [key for key in need if len(have.get(key, [])) < len(need[key])]
    extra = [key for key in have if len(need.get(key, [])) < len(have[key])]
    if lost or extra:
        raise PexError(f"{where}: devices differ from the schematic: missing {show(lost) or 'none'}; "
                       f"extra {show(extra) or 'none'}")
    for key, values in need.items():
        for size, drawn in zip(values, have[key]):
            if any(abs(a - b) > 0.01 * abs(a) for a, b in zip(size, drawn)):
                raise PexError(f"{where}: {show([key])} is drawn at {drawn}, the schematic has {size}")


# Writing the common netlist

def plain_name(net, mapping):
    if net in mapping:
        return mapping[net]
    name = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("\\", "")).strip("_")
    return f"n_{name}"


def eliminate_floating(capacitors, kept):
    """Capacitors with every node outside kept folded into its neighbours by the star-mesh transform.

    Magic gives each resistor body a node of its own that only capacitors touch. Such a node has no DC path,
    so ngspice finds a singular matrix and its operating point can fall into the loop's zero-current state.
    A node of capacitors alone is removed exactly by joining each pair of its neighbours with Ci*Cj/sum(C).
    """
    links = {}
    for a, b, farads in capacitors:
        if a != b and farads != 0:
            for net, other in ((a, b), (b, a)):
                links.setdefault(net, Counter())[other] += farads
    for node in sorted(net for net in links if net not in kept):
        neighbours = links.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del links[other][node]
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                farads = neighbours[first] * neighbours[second] / total
                links[first][second] += farads
                links[second][first] += farads
    return [(a, b, farads) for a in sorted(links) for b, farads in sorted(links[a].items()) if a < b and farads != 0]


def write_netlist(circuit, schematic, mapping, path, header):
    ports = schematic.ports
    absent = [port for port in ports if port not in circuit.ports and port not in mapping.values()]
    if absent:
        raise PexError(f"the extraction has no port {', '.join(absent)}")
    lines = [header, f".subckt {schematic.name} {' '.join(ports)}"]

    # Sort the elements, because klayout-pex on several threads writes them in a new order each run
    # and ngspice's result then moves in the last digits.
    devices = sorted((device["model"], [plain_name(net, mapping) for net in device["nodes"]],
                      " ".join(f"{key}={value}" for key, value in device["parameters"].items()))
                     for device in circuit.devices)
    for index, (model, nodes, values) in enumerate(devices):
        lines.append(f"X{index} {' '.join(nodes)} {model} {values}")
    kept = {net for device in circuit.devices for net in device["nodes"]} | set(circuit.ports) | set(mapping)
    folded = eliminate_floating(circuit.capacitors, kept)
    capacitors = sorted((*sorted((plain_name(a, mapping), plain_name(b, mapping))), f"{farads * 1e15:.6g}f")
                        for a, b, farads in folded)
    for index, (a, b, value) in enumerate(capacitors, 1):
        lines.append(f"C{index} {a} {b} {value}")
    lines += [".ends", ""]
    Path(path).write_text("\n".join(lines))
    return sum(farads for _, _, farads in folded) * 1e15


def net_capacitance(circuit, mapping):
    """Total capacitance of each net in fF, every capacitor counted at both its ends."""
    total = Counter()
    for a, b, farads in circuit.capacitors:
        if a != b:
            total[plain_name(a, mapping)] += farads * 1e15
            total[plain_name(b, mapping)] += farads * 1e15
    return total


def floating_capacitance(circuit, mapping):
    """Capacitance of each net to nodes that touch no device, which Magic gives the resistor bodies."""
    touched = {net for device in circuit.devices for net in device["nodes"]}
    total = Counter()
    for a, b, farads in circuit.capacitors:
        for net, other in ((a, b), (b, a)):
            if net != other and net in touched and other not in touched:
                total[plain_name(net, mapping)] += farads * 1e15
    return total


def wiring(circuit):
    return sum(farads for a, b, farads in circuit.capacitors if a != b) * 1e15


# Extractors

def run(command, log, env=None, cwd=None):
    say(f"running {' '.join(str(part) for part in command)}")
    with open(log, "w") as handle:
        done = subprocess.run([str(part) for part in command], stdout=handle, stderr=subprocess.STDOUT,
                              env=env, cwd=cwd, stdin=subprocess.DEVNULL)
    return done.returncode


def kit_environment():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise PexError(f"PDK_ROOT ({root}) holds no {KIT} kit")
    env = dict(os.environ, PDK_ROOT=root, PDK=KIT, KLAYOUT_PATH=str(Path(root) / KIT / "libs.tech/klayout"))
    return env, Path(root)


def klayout_pex(kpex, gds, schematic_path, cell, folder, threads):
    """Run klayout-pex in 2.5D mode and return its netlist, or raise with the reason it can't serve."""
    if not kpex or not Path(kpex).is_file() or not os.access(kpex, os.X_OK):
        raise PexError(f"klayout-pex is not installed at {kpex}")
    env, _ = kit_environment()
    version = subprocess.run([str(kpex), "--version"], capture_output=True, text=True, env=env)
    if version.returncode != 0 or KPEX_VERSION not in version.stdout:
        raise PexError(f"{kpex} --version gave {(version.stdout + version.stderr).strip()[:80]!r}, "
                       f"not klayout-pex {KPEX_VERSION}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log = folder / "kpex.log"
    status = run([kpex, "extract", "--pdk", KIT, "--gds", Path(gds).resolve(), "--schematic",
                  Path(schematic_path).resolve(), "--cell", cell, "--2.5D", "--out-dir", folder.resolve(),
                  "--threads", threads], log, env=env)
    if status != 0:
        raise PexError(f"klayout-pex exited with {status}, see {log}")
    netlists = sorted(folder.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if len(netlists) != 1:
        raise PexError(f"klayout-pex wrote {len(netlists)} netlists named {cell}_k25d_pex_netlist.spice, see {log}")
    return netlists[0]


def magic(gds, cell, folder):
    """Run the project's Magic script and return its netlist."""
    if shutil.which("magic") is None:
        raise PexError("magic is not on PATH")
    env, root = kit_environment()
    rcfile = root / KIT / "libs.tech/magic" / f"{KIT}.magicrc"
    if not rcfile.is_file():
        raise PexError(f"no Magic setup of the kit at {rcfile}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    out = folder.resolve() / f"{cell}.spice"
    env.update(VOLINV_PEX_GDS=str(Path(gds).resolve()), VOLINV_PEX_CELL=cell, VOLINV_PEX_OUT=str(out))
    log = folder / "magic.log"
    status = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, TCL], log, env=env, cwd=folder)
    text = log.read_text(errors="replace")
    trouble = re.search(r"^EXTRACT ERROR: (.*)$", text, re.M)
    if trouble:
        raise PexError(f"Magic: {trouble[1]}")
    if status != 0 or f"EXTRACT DONE {out}" not in text or not out.is_file():
        raise PexError(f"Magic stopped early (exit {status}), see {log}")
    return out


def magic_version():
    done = subprocess.run(["magic", "--version"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


# The flow

def too_little_wiring(kpex_fF, magic_fF):
    """Why klayout-pex's netlist can't be signed off on, or None.

    signoff takes a project's own extraction only if it holds at least half of Magic's capacitance.
    """
    if kpex_fF < magic_fF / 2:
        return (f"klayout-pex found {kpex_fF:.1f} fF of wiring, under half of Magic's {magic_fF:.1f} fF, "
                "which signoff refuses")
    return None



REPEATED = "the extraction repeats the last make pex"


def last_choice(out_dir):
    """The extractor that the last extraction into out_dir chose, and the line that says why."""
    record = Path(out_dir) / "extractor.txt"
    if not record.is_file():
        raise PexError(f"no {record} to repeat; run make pex first")
    line = (record.read_text().splitlines() or [""])[0]
    for name, start in (("magic", "Magic "), ("klayout-pex", "klayout-pex ")):
        if line.startswith(start) and " wrote " in line:
            return name, line
    raise PexError(f"{record} names no extractor on its first line: {line[:80]!r}")


def extract(gds, schematic_path, cell, out_dir, kpex, threads, repeat=False):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    previous = last_choice(out_dir) if repeat else None
    for stale in ("extractor.txt", f"{cell}.spice", "nets.csv"):
        (out_dir / stale).unlink(missing_ok=True)
    if not Path(gds).is_file():
        raise PexError(f"no layout at {gds}; run make layout")
    schematic = read_spice(Path(schematic_path).read_text(), cell, schematic_path)
    results = {}

    # Magic first, since its capacitance bounds what signoff takes
    say(f"Magic on {gds} with {TCL.name}")
    magic_path = magic(gds, cell, out_dir / "magic")
    circuit = read_spice(magic_path.read_text(), cell, magic_path)
    mapping, found, wanted = match_nets(circuit, schematic)
    check_devices(found, wanted, mapping, f"Magic's netlist {magic_path}")
    results["magic"] = (circuit, mapping)
    say(f"Magic: {len(circuit.devices)} devices, {wiring(circuit):.1f} fF")

    # klayout-pex, where it can run
    # A repeat whose last choice was Magic leaves klayout-pex out, because its netlist would not be taken
    # either and it takes most of the extraction's time.
    reason = None
    try:
        if previous and previous[0] == "magic":
            cause = previous[1].split(", because ", 1)[-1]
            if cause.startswith(REPEATED):
                cause = cause.split("Magic: ", 1)[-1]
            raise PexError(f"{REPEATED}, which chose Magic: {cause}")
        say(f"klayout-pex on {gds}")
        kpex_path = klayout_pex(kpex, gds, schematic_path, cell, out_dir / "klayout-pex", threads)
        circuit = read_spice(kpex_path.read_text(), cell, kpex_path)
        mapping, found, wanted = match_nets(circuit, schematic)
        check_devices(found, wanted, mapping, f"klayout-pex's netlist {kpex_path}")
        results["klayout-pex"] = (circuit, mapping)
        say(f"klayout-pex: {len(circuit.devices)} devices, {wiring(circuit):.1f} fF")
    except PexError as error:
        reason = str(error)
        say(f"klayout-pex can't serve: {reason}")

    # Choose the netlist
    if "klayout-pex" in results:
        reason = too_little_wiring(wiring(results["klayout-pex"][0]), wiring(results["magic"][0]))
    if reason is None:
        chosen = "klayout-pex"
        line = (f"klayout-pex {KPEX_VERSION} (2.5D, the kit's KLayout technology) wrote {cell}.spice, "
                "because it ran and its netlist holds every device of the schematic")
    else:
        chosen = "magic"
        line = f"Magic {magic_version()} ({TCL.parent.name}/{TCL.name}) wrote {cell}.spice, because {reason}"
    circuit, mapping = results[chosen]
    header = f"* Generated by {GENERATOR} from {gds}: {line}"
    written = write_netlist(circuit, schematic, mapping, out_dir / f"{cell}.spice", header)

    # Keep the capacitance of every net for the report
    tables = {name: net_capacitance(*result) for name, result in results.items()}
    bodies = floating_capacitance(*results["magic"])
    names = sorted(set().union(*tables.values()))
    with open(out_dir / "nets.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "klayout_pex_fF", "magic_fF", "magic_bodies_fF"])
        for net in names:
            kpex_value = f"{tables['klayout-pex'].get(net, 0.0):.3f}" if "klayout-pex" in tables else ""
            writer.writerow([net, kpex_value, f"{tables['magic'].get(net, 0.0):.3f}", f"{bodies.get(net, 0.0):.3f}"])
    totals = "; ".join(f"{name} {wiring(result[0]):.1f} fF" for name, result in results.items())
    (out_dir / "extractor.txt").write_text(f"{line}\nwiring: {totals}\nwritten: {written:.1f} fF\n")
    say(line)
    return chosen


# Capacitance report

def gate_areas(schematic):
    """Gate area in um2 that each net drives, and that each bulk net lies under."""
    gates, wells = Counter(), Counter()
    for device in schematic.devices:
        if device["model"] in MOS_MODELS:
            d, g, s, b = device["nodes"]
            area = number(device["parameters"]["w"]) * number(device["parameters"]["l"]) * 1e12
            gates[g] += area
            wells[b] += area
    return gates, wells


def likely_cause(row, gates, wells):
    net = row["net"]
    difference = row["magic"] - row["kpex"]
    if difference < 0:
        return "klayout-pex finds more; no gate, well or resistor body explains it"
    parts = []
    explained = 0.0
    if gates[net]:
        value = gates[net] * GATE_OVER_WELL
        explained += value
        parts.append(f"Magic counts the {gates[net]:.0f} um2 of gate on this net again as poly over the well "
                     f"({value:.0f} fF)")
    if wells[net]:
        value = wells[net] * GATE_OVER_WELL
        explained += value
        parts.append(f"Magic counts the {wells[net]:.0f} um2 of gate over this net's well or substrate again "
                     f"({value:.0f} fF)")
    if row["bodies"] >= 1:
        explained += row["bodies"]
        parts.append(f"Magic couples it to the resistor bodies ({row['bodies']:.0f} fF)")
    if not parts:
        return "no gate, well or resistor body explains it"
    return f"{', and '.join(parts)}, {explained:.0f} fF in all against a difference of {difference:.0f} fF"


def report(pex_dir, schematic_path, cell, signoff_report, gds, out, command):
    pex_dir = Path(pex_dir)
    for needed in ("extractor.txt", "nets.csv"):
        if not (pex_dir / needed).is_file():
            raise PexError(f"no {pex_dir / needed}; run make pex")
    extractor, totals, *rest = (pex_dir / "extractor.txt").read_text().splitlines() + ["", ""]
    wiring_totals = dict(re.findall(r"(magic|klayout-pex) ([\d.]+) fF", totals))
    if set(wiring_totals) != {"magic", "klayout-pex"}:
        raise PexError(f"the table needs both extractors, and {pex_dir / 'extractor.txt'} has: {extractor}")
    written = re.fullmatch(r"written: (\d+(?:\.\d*)?) fF", rest[0])
    if not written:
        raise PexError(f"{pex_dir / 'extractor.txt'} has no line 'written: N fF' after its wiring totals")
    rows = []
    with open(pex_dir / "nets.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            rows.append({"net": entry["net"], "kpex": float(entry["klayout_pex_fF"]),
                         "magic": float(entry["magic_fF"]), "bodies": float(entry["magic_bodies_fF"])})

    # signoff's figure, from a run on this layout
    signoff_report = Path(signoff_report)
    if not signoff_report.is_file():
        raise PexError(f"no {signoff_report}; run make signoff")
    data = json.loads(signoff_report.read_text())
    figure = f"{cell}.wiring_fF"
    if figure not in data.get("figures", {}):
        raise PexError(f"{signoff_report} has no figure {figure}")
    inputs = data.get("inputs", {})
    for built in (Path(gds), pex_dir / f"{cell}.spice"):
        if inputs.get(str(built)) != hashlib.sha256(built.read_bytes()).hexdigest():
            raise PexError(f"{signoff_report} was not made from the present {built}; rerun make signoff")
    signoff_fF = float(data["figures"][figure])

    schematic = read_spice(Path(schematic_path).read_text(), cell, schematic_path)
    gates, wells = gate_areas(schematic)
    named = [row for row in rows if not row["net"].startswith("n_")]
    largest = sorted(named, key=lambda row: -max(row["kpex"], row["magic"]))[:LARGEST]
    chosen = "klayout-pex" if extractor.startswith("klayout-pex") else "magic"
    chosen_fF = float(written[1])

    lines = [f"<!-- Generated by {GENERATOR} ({command}); do not edit -->",
             f"# Extracted capacitance of {cell}",
             "",
             f"`make pex` extracts the layout `{gds}` with klayout-pex in 2.5D mode and with the project's Magic "
             f"script `pex/extract.tcl`, and keeps one netlist for signoff. For this layout: {extractor}.",
             "",
             "Each figure below is the total capacitance of a net in fF, with every capacitor counted at both of "
             "its ends, so that coupling between two listed nets appears in both rows. Inner nets carry the "
             "schematic's names, which the flow finds by matching the extracted devices to the schematic. "
             f"A net whose two figures differ by more than a factor of {RATIO} is given its likely cause.",
             "",
             "| net | klayout-pex (fF) | Magic (fF) | Magic / klayout-pex | likely cause |",
             "|---|---|---|---|---|"]
    flagged = []
    for row in largest:
        ratio = row["magic"] / row["kpex"] if row["kpex"] else float("inf")
        cause = ""
        if not 1 / RATIO <= ratio <= RATIO:
            cause = likely_cause(row, gates, wells)
            flagged.append((row["net"], ratio))
        lines.append(f"| {row['net']} | {row['kpex']:.1f} | {row['magic']:.1f} | {ratio:.2f} | {cause} |")
    lines += ["",
              "The wiring totals count every capacitor once. The netlist as written folds each node that only "
              "capacitors touch (Magic's resistor bodies) into its neighbours, which lowers its total.",
              "",
              "| total | fF |",
              "|---|---|",
              f"| klayout-pex | {float(wiring_totals['klayout-pex']):.1f} |",
              f"| Magic | {float(wiring_totals['magic']):.1f} |",
              f"| the netlist as written | {chosen_fF:.1f} |",
              f"| signoff's {figure} | {signoff_fF:.1f} |",
              ""]
    agree = abs(signoff_fF - chosen_fF) <= 0.005 * chosen_fF
    name = "klayout-pex" if chosen == "klayout-pex" else "Magic"
    if agree:
        lines.append(f"signoff's {figure}, taken from the netlist that `make pex` wrote from {name}'s, equals "
                     "its total within 0.5 %.")
    else:
        lines.append(f"signoff's {figure} differs from the total of the netlist that `make pex` wrote from "
                     f"{name}'s by more than 0.5 %, so signoff did not simulate that netlist.")
    lines += ["",
              "## Causes of the differences",
              "",
              "The kit's Magic rules (`ihp-sg13g2-extract.tech`) list the transistor gates under `allpoly`, so "
              f"Magic counts every gate area once more as poly over the well at {GATE_OVER_WELL * 1000:.3f} "
              "aF/um2, between the gate net and the well or substrate net. The PSP model already holds that gate "
              "capacitance, so Magic's figure is high there. Magic also gives each rppd and rhigh body a node of "
              "its own, coupled to the substrate and to the wires above it, which klayout-pex leaves out.",
              ""]
    if flagged:
        lines.append("Nets beyond the factor: " + ", ".join(f"{net} ({ratio:.2f})" for net, ratio in flagged) + ".")
    else:
        lines.append(f"No net of the table differs by more than a factor of {RATIO}.")
    lines.append("")
    Path(out).write_text("\n".join(lines))
    say(f"wrote {out}, {len(flagged)} of {len(largest)} nets beyond a factor of {RATIO}")
    return agree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv pex",
                                     description="Extract a block with klayout-pex, or with Magic where it can't run, "
                                                 "and report the two extractions side by side.")
    steps = parser.add_subparsers(dest="step", required=True)
    extraction = steps.add_parser("extract", help="write OUT_DIR/CELL.spice, extractor.txt and nets.csv")
    report_step = steps.add_parser("report", help="write the capacitance table")
    for step in (extraction, report_step):
        step.add_argument("--gds", required=True)
        step.add_argument("--schematic", required=True)
        step.add_argument("--cell", required=True)
        step.add_argument("--out-dir", default="build/pex")
    extraction.add_argument("--kpex", default=".venv-pex/bin/kpex", help="klayout-pex command (default .venv-pex/bin/kpex)")
    extraction.add_argument("--threads", default="2")
    extraction.add_argument("--repeat", action="store_true",
                            help="take the extractor that OUT_DIR/extractor.txt says the last extraction chose")
    report_step.add_argument("--signoff", required=True, help="report.json of signoff's run on the same layout")
    report_step.add_argument("--out", default="doc/extraction.md")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "extract":
            extract(arguments.gds, arguments.schematic, arguments.cell, arguments.out_dir, arguments.kpex,
                    arguments.threads, arguments.repeat)
        else:
            command = "python3 -m volinv pex " + " ".join(argv if argv is not None else sys.argv[1:])
            if not report(arguments.out_dir, arguments.schematic, arguments.cell, arguments.signoff,
                          arguments.gds, arguments.out, command):
                print(f"pex: signoff's wiring figure is not the chosen netlist's, see {arguments.out}",
                      file=sys.stderr)
                return 1
    except PexError as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
