"""xschem views of a block."""

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2

from volinv import records, spice
from volinv.records import RecordError

KIT = "ihp-sg13g2"
XSCHEM_VERSION = "version=3.4.7 file_version=1.2"
GENERATOR = "volinv.write"
BODY_NET = "VSS"

SYMBOLS = {
    "sg13_hv_nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "sg13_hv_pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "rsil": "sg13g2_pr/rsil.sym",
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# Pin ends of the kit symbols, relative to the instance origin
MOS_PINS = {
    "sg13_hv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13_hv_pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
RES_PINS = {"plus": (0, -30), "minus": (0, 30)}

ROW_PITCH = 220
MOS_PITCH = 280
RES_PITCH = 180
FIRST_COLUMN = 400
COLUMN_GAP = 200
STUB = 20
BULK_STUB = 100
PIN_PITCH = 40
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class WriteError(RuntimeError):
    """A view that xschem could not produce, or a netlist that does not match the record."""


def templates(package="volinv"):
    return jinja2.Environment(
        loader=jinja2.PackageLoader(package, "templates"),
        variable_start_string="<<", variable_end_string=">>",
        block_start_string="<%", block_end_string="%>",
        trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
        undefined=jinja2.StrictUndefined, autoescape=False)


def source_name(record_path):
    path = Path(record_path).resolve()
    return f"{path.parent.name}/{path.name}"


def micron(value):
    text = repr(float(value))
    if not math.isfinite(value) or "e" in text:
        raise RecordError(f"size {value!r} um can't be written as a plain number")
    return f"{text}u"


def instance_name(prefix, entry, index):
    if prefix == "M" and entry["units"] == 1:
        return f"M{entry['name']}"
    return f"{prefix}{entry['name']}_{index}"


def chain_nets(entry):
    units = entry["units"]
    inner = [f"{entry['name']}_{index}" for index in range(1, units)]
    return [entry["plus"], *inner, entry["minus"]]


def expected_instances(record):
    """Name to (nodes, model, parameters) of every instance the record asks for."""
    expected = {}

    def add(name, entry, value):
        if name in expected:
            raise RecordError(f"{entry['name']}: instance name {name} is used twice")
        expected[name] = value

    for entry in record["mos"]:
        for index in range(entry["units"]):
            nodes = tuple(entry[pin] for pin in ("d", "g", "s", "b"))
            parameters = {"w": micron(entry["w_um"]), "l": micron(entry["l_um"]),
                          "ng": str(entry["ng"]), "m": "1"}
            add("X" + instance_name("M", entry, index), entry, (nodes, entry["model"], parameters))
    for entry in record["res"]:
        nets = chain_nets(entry)
        for index in range(entry["units"]):
            nodes = (nets[index], nets[index + 1], BODY_NET)
            parameters = {"w": micron(entry["w_um"]), "l": micron(entry["l_um"]), "m": "1", "b": "0"}
            add("X" + instance_name("R", entry, index), entry, (nodes, entry["model"], parameters))
    return expected


def check_connections(record, directions):
    """Ports with a direction, used nets, and chain nets that clash with nothing."""
    block = record["block"]
    ports = block["ports"]
    for port in ports:
        if not isinstance(port, str) or not NAME.match(port):
            raise RecordError(f"[block] {block['name']}: port {port!r} is not a plain name")
    if len(set(ports)) != len(ports):
        raise RecordError(f"[block] {block['name']}: ports repeat")
    for port in ports:
        if port not in directions:
            raise RecordError(f"[block] {block['name']}: port {port} has no pin direction in the block's description")
    if record["res"] and BODY_NET not in ports:
        raise RecordError(f"[block] {block['name']}: resistor body net {BODY_NET} is not a port")

    for entry in record["mos"]:
        if entry["model"] not in MOS_PINS:
            raise RecordError(f"[[mos]] {entry['name']}: model {entry['model']} has no symbol in {GENERATOR}")
    for entry in record["res"]:
        if entry["model"] not in SYMBOLS:
            raise RecordError(f"[[res]] {entry['name']}: model {entry['model']} has no symbol in {GENERATOR}")
        if entry["plus"] == entry["minus"]:
            raise RecordError(f"[[res]] {entry['name']}: plus and minus are both {entry['plus']}")

    # Keep names plain, since xschem properties and SPICE nodes take them unquoted
    for kind, pins in (("mos", ("name", "d", "g", "s", "b")), ("res", ("name", "plus", "minus"))):
        for entry in record[kind]:
            for pin in pins:
                if not NAME.match(entry[pin]):
                    raise RecordError(f"[[{kind}]] {entry['name']}: {pin} = {entry[pin]!r} is not a plain name")

    named = {entry[pin] for entry in record["mos"] for pin in ("d", "g", "s", "b")}
    named |= {entry[end] for entry in record["res"] for end in ("plus", "minus")}
    for entry in record["res"]:
        for net in chain_nets(entry)[1:-1]:
            if net in named or net in ports:
                raise RecordError(f"[[res]] {entry['name']}: inner net {net} is also named in the record")
    for port in ports:
        if port not in named:
            raise RecordError(f"[block] {block['name']}: port {port} connects to no device")
    expected_instances(record)


def mos_properties(entry, name):
    return (f"name={name} w={micron(entry['w_um'])} l={micron(entry['l_um'])} ng={entry['ng']} m=1 "
            f"model={entry['model']} spiceprefix=X")


def res_properties(entry, name):
    return (f"name={name} w={micron(entry['w_um'])} l={micron(entry['l_um'])} model={entry['model']} "
            f"body={BODY_NET} spiceprefix=X b=0 m=1")


def stub(x, y, dx, dy, net, wires, labels):
    wires.append({"x1": x, "y1": y, "x2": x + dx, "y2": y + dy, "net": net})
    labels.append({"x": x + dx, "y": y + dy, "flip": 1, "net": net})


def schematic_layout(record, directions):
    """Rows of devices, a column of ports, and the labels that connect them."""
    rows, devices, wires, labels = [], [], [], []

    # Place one group per row, transistors left and resistors right
    widest = max(entry["units"] for entry in record["mos"])
    resistor_origin = FIRST_COLUMN + widest * MOS_PITCH + COLUMN_GAP
    groups = [("M", row, 0, entry) for row, entry in enumerate(record["mos"])]
    groups += [("R", row, resistor_origin, entry) for row, entry in enumerate(record["res"])]
    for prefix, row, origin, entry in groups:
        y = row * ROW_PITCH
        units = "unit" if entry["units"] == 1 else "units"
        rows.append({"x": origin, "y": y - 10, "caption": f"{entry['name']} ({entry['units']} {units})"})
        for index in range(entry["units"]):
            name = instance_name(prefix, entry, index)
            if prefix == "M":
                x = origin + FIRST_COLUMN + index * MOS_PITCH
                pins = MOS_PINS[entry["model"]]
                properties = mos_properties(entry, name)
                gate_x, gate_y = pins["g"]
                labels.append({"x": x + gate_x, "y": y + gate_y, "flip": 0, "net": entry["g"]})
                for pin in ("d", "s"):
                    pin_x, pin_y = pins[pin]
                    stub(x + pin_x, y + pin_y, 0, STUB if pin_y > 0 else -STUB, entry[pin], wires, labels)
                bulk_x, bulk_y = pins["b"]
                stub(x + bulk_x, y + bulk_y, BULK_STUB, 0, entry["b"], wires, labels)
            else:
                x = origin + FIRST_COLUMN + index * RES_PITCH
                nets = chain_nets(entry)
                properties = res_properties(entry, name)
                for end, net, step in (("plus", nets[index], -STUB), ("minus", nets[index + 1], STUB)):
                    pin_x, pin_y = RES_PINS[end]
                    stub(x + pin_x, y + pin_y, 0, step, net, wires, labels)
            devices.append({"symbol": SYMBOLS[entry["model"]], "x": x, "y": y, "properties": properties})

    # Stack the ports in record order, which xschem uses for the .subckt line when the symbol is absent
    ports = record["block"]["ports"]
    pins = [{"symbol": PIN_SYMBOLS[directions[port]], "x": -400, "y": index * PIN_PITCH, "net": port}
            for index, port in enumerate(ports)]
    title = {"x": -400, "y": -260}
    return {"rows": rows, "devices": devices, "wires": wires, "labels": labels, "pins": pins, "title": title}


def symbol_layout(record, directions):
    """Supplies on top and bottom, inputs on the left, outputs on the right."""
    ports = record["block"]["ports"]
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for port in ports:
        if port == BODY_NET:
            sides["bottom"].append(port)
        elif directions[port] == "inout":
            sides["top"].append(port)
        elif directions[port] == "in":
            sides["left"].append(port)
        else:
            sides["right"].append(port)

    half_height = max(60, 20 * (max(len(sides["left"]), len(sides["right"])) + 1))
    half_width = max(80, 50 * max(len(sides["top"]), len(sides["bottom"])))
    body = {"x1": -half_width, "y1": -half_height, "x2": half_width, "y2": half_height}

    placed = {}
    for side, names in sides.items():
        for index, port in enumerate(names):
            offset = (index - (len(names) - 1) / 2) * (20 if side in ("left", "right") else 100)
            offset = int(offset) if offset == int(offset) else offset
            if side == "left":
                pin = {"x": -half_width - 20, "y": offset, "inner_x": -half_width, "inner_y": offset,
                       "text_x": -half_width + 5, "text_y": offset - 5, "text_rotation": 0, "text_flip": 0}
            elif side == "right":
                pin = {"x": half_width + 20, "y": offset, "inner_x": half_width, "inner_y": offset,
                       "text_x": half_width - 5, "text_y": offset - 5, "text_rotation": 0, "text_flip": 1}
            elif side == "top":
                pin = {"x": offset, "y": -half_height - 20, "inner_x": offset, "inner_y": -half_height,
                       "text_x": offset, "text_y": -half_height + 5, "text_rotation": 0, "text_flip": 0,
                       "text_properties": "hcenter=true"}
            else:
                pin = {"x": offset, "y": half_height + 20, "inner_x": offset, "inner_y": half_height,
                       "text_x": offset, "text_y": half_height - 15, "text_rotation": 0, "text_flip": 0,
                       "text_properties": "hcenter=true"}
            pin.setdefault("text_properties", "")
            pin.update(net=port, direction=directions[port])
            placed[port] = pin
    return {"body": body, "pins": [placed[port] for port in ports]}


def xschem_rcfile():
    root = Path(os.environ.get("PDK_ROOT", ""))
    rcfile = root / KIT / "libs.tech/xschem/xschemrc"
    if not rcfile.is_file():
        raise WriteError(f"no xschemrc of {KIT} at {rcfile}; set PDK_ROOT")
    return root, rcfile


def run_xschem(schematic, folder):
    """Netlist one schematic as a .subckt in a folder of its own and return the text."""
    if shutil.which("xschem") is None:
        raise WriteError("xschem is not on PATH")
    pdk_root, rcfile = xschem_rcfile()
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    output = folder / "out"
    output.mkdir()
    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(pdk_root), PDK=KIT)

    # Ask for top_is_subckt because xschem otherwise comments out the top .subckt line
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set top_is_subckt 1; set undo_type memory",
               "--rcfile", str(rcfile), "-o", str(output), str(schematic)]
    done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    (folder / "xschem.log").write_text(done.stdout + done.stderr)

    # Judge by the netlist, since xschem can exit with 10 after a good run
    netlist = output / (schematic.stem + ".spice")
    if not netlist.is_file():
        raise WriteError(f"xschem wrote no netlist (exit {done.returncode}), see {folder / 'xschem.log'}")
    return netlist.read_text()


def instance_lines(lines):
    """Instance lines between .subckt and .ends, continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def finish_netlist(raw, record, source, command):
    """Put the generator line on top and hold the netlist to the record."""
    cell = record["block"]["name"]
    lines = raw.splitlines()
    if not lines or not lines[0].startswith("** sch_path:"):
        raise WriteError("xschem netlist does not start with its sch_path line")
    header = (f"** Generated by {GENERATOR} ({command}) from {source} through xschem, rerun the writer instead of "
              "editing")
    lines[0] = header

    subckt = f".subckt {cell} {' '.join(record['block']['ports'])}"
    if subckt not in lines:
        raise WriteError(f"xschem netlist has no line '{subckt}'")
    start = lines.index(subckt)
    if lines[start + 1:].count(".ends") != 1:
        raise WriteError("xschem netlist does not close the .subckt exactly once")
    end = lines.index(".ends", start)
    body = instance_lines(lines[start + 1:end])
    extra = [line for line in lines[1:start] + lines[end + 1:] if line.strip() and not line.startswith("*")]
    if extra:
        raise WriteError(f"xschem netlist has lines outside the .subckt: {extra[0]}")

    # Compare every instance with the record
    expected = expected_instances(record)
    found = {}
    for line in body:
        if line.split()[0].startswith("."):
            raise WriteError(f"netlist holds a control line: {line}")
        if not line.upper().startswith("X"):
            raise WriteError(f"netlist holds an ideal element: {line}")
        tokens = line.split()
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        plain = [token for token in tokens[1:] if "=" not in token]
        found[tokens[0]] = (tuple(plain[:-1]), plain[-1], parameters)
    missing = sorted(set(expected) - set(found))
    unexpected = sorted(set(found) - set(expected))
    if missing or unexpected:
        raise WriteError(f"netlist instances differ from the record: missing {missing}, unexpected {unexpected}")
    for name, want in expected.items():
        if found[name] != want:
            raise WriteError(f"netlist instance {name} is {found[name]}, the record asks for {want}")
    return "\n".join(lines) + "\n"


def write_block(record_path, root, directions, command=None, drawing=schematic_layout):
    """Write the schematic, symbol and netlist of one design record under root.

    A drawing may name a template of its own as "template": (package, file name).
    """
    root = Path(root)
    record = records.load(record_path)
    check_connections(record, directions)
    cell = record["block"]["name"]
    source = source_name(record_path)
    command = command or shlex.join(["python3", "-m", "volinv", "write", "--record", str(record_path)])
    common = {"version": XSCHEM_VERSION, "source": source, "cell": cell, "command": command}
    environment = templates()
    layout = dict(drawing(record, directions))
    package, template = layout.pop("template", ("volinv", "block.sch.j2"))

    # Render the schematic and symbol
    print(f"write: {cell} from {source}")
    schematic = root / "xschem" / f"{cell}.sch"
    symbol = root / "xschem" / f"{cell}.sym"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(templates(package).get_template(template).render(**common, **layout))
    symbol.write_text(environment.get_template("block.sym.j2").render(
        **common, **symbol_layout(record, directions)))
    print(f"write: {schematic.relative_to(root)} and {symbol.relative_to(root)}")

    # Netlist with xschem
    raw = run_xschem(schematic.resolve(), root / "build" / "write" / cell)
    netlist = root / "netlist" / f"{cell}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(finish_netlist(raw, record, source, command))
    print(f"write: {netlist.relative_to(root)}, {len(expected_instances(record))} instances")
    return schematic, symbol, netlist


def main(argv=None, block=None):
    if block is None:
        raise SystemExit("volinv.write runs through the command line: volinv write --block NAME")
    parser = argparse.ArgumentParser(prog="volinv write",
                                     description="Write the xschem schematic, symbol and netlist of a block.")
    parser.add_argument("--record", help=f"design record (default {block.record} under the root)")
    parser.add_argument("--root", default=".", help="project root (default the current folder)")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    record = Path(arguments.record) if arguments.record else root / block.record
    try:
        write_block(record, root, block.directions, spice.command_line("write", argv, block.key),
                    block.schematic or schematic_layout)
    except (RecordError, WriteError) as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
