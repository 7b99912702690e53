"""Schematic of volinv_ota5t"""

from volinv import write
from volinv.records import RecordError

PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")

# Model and d, g, s, b nets of every device the drawing places
TOPOLOGY = {
    "M6": ("sg13_hv_pmos", "IBIAS", "IBIAS", "VDD", "VDD"),
    "M5": ("sg13_hv_pmos", "TAIL", "IBIAS", "VDD", "VDD"),
    "M1": ("sg13_hv_pmos", "N1", "INP", "TAIL", "TAIL"),
    "M2": ("sg13_hv_pmos", "OUT", "INN", "TAIL", "TAIL"),
    "M3": ("sg13_hv_nmos", "N1", "N1", "VSS", "VSS"),
    "M4": ("sg13_hv_nmos", "OUT", "N1", "VSS", "VSS"),
}
TERMINALS = ("d", "g", "s", "b")
REPEATED = "M5"
TEMPLATE = ("volinv.ota5t", "ota5t.sch.j2")

# Rows, from the VDD rail down to the VSS rail
VDD_RAIL = -90
TAIL_ROW = 0
GATE_BUS = 60
TAIL_BUS = 100
PAIR_SOURCES = 160
PAIR_ROW = 220
DRAIN_TAPS = 300
MIRROR_ROW = 380
VSS_RAIL = 470

# Columns, with the pair and mirror drains at -PAIR_HALF and +PAIR_HALF
SIDE = 20
UNIT_PITCH = 200
PAIR_HALF = 160
BULK_STUB = 100
DIODE_TAP = 60
DIODE_SPACING = 140
PIN_LEAD = 80
TITLE_HEIGHT = 160


def check_topology(record):
    """The record's devices by name, once they are known to form the OTA."""
    cell = record["block"]["name"]
    ports = record["block"]["ports"]
    if sorted(ports) != sorted(PORTS):
        raise RecordError(f"[block] {cell}: ports {' '.join(ports)} are not the OTA's {' '.join(PORTS)}")
    if record["res"]:
        raise RecordError(f"[[res]] {record['res'][0]['name']}: the OTA drawing holds no resistor")

    devices = {entry["name"]: entry for entry in record["mos"]}
    for name in TOPOLOGY:
        if name not in devices:
            raise RecordError(f"[[mos]] {name} is missing, the OTA drawing needs {', '.join(TOPOLOGY)}")
    for name in devices:
        if name not in TOPOLOGY:
            raise RecordError(f"[[mos]] {name} is no device of the OTA drawing, which holds {', '.join(TOPOLOGY)}")

    for name, (model, *nets) in TOPOLOGY.items():
        entry = devices[name]
        if entry["model"] != model:
            raise RecordError(f"[[mos]] {name}: model {entry['model']}, the OTA drawing needs {model}")
        for terminal, net in zip(TERMINALS, nets):
            if entry[terminal] != net:
                raise RecordError(f"[[mos]] {name}: {terminal} is on {entry[terminal]}, the OTA drawing needs {net}")
        if name != REPEATED and entry["units"] != 1:
            raise RecordError(f"[[mos]] {name}: {entry['units']} units, the OTA drawing holds one")
    return devices


class Sheet:
    """Devices, wires, labels and pins of one drawing."""

    def __init__(self, record):
        self.order = [entry["name"] for entry in record["mos"]]
        self.devices, self.wires, self.labels, self.pins = [], [], [], []

    def device(self, entry, index, x, y, flip):
        name = write.instance_name("M", entry, index)
        self.devices.append({"symbol": write.SYMBOLS[entry["model"]], "x": x, "y": y, "flip": int(flip),
                             "properties": write.mos_properties(entry, name),
                             "order": (self.order.index(entry["name"]), index)})
        points = {}
        for terminal, (dx, dy) in write.MOS_PINS[entry["model"]].items():
            points[terminal] = (x - dx if flip else x + dx, y + dy)
        return points

    def path(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if (x1, y1) != (x2, y2):
                self.wires.append({"x1": x1, "y1": y1, "x2": x2, "y2": y2, "net": net})

    def rail(self, net, y, taps):
        """A horizontal wire broken at every tap, so each tap meets it at an end point."""
        self.path(net, *[(x, y) for x in sorted(set(taps))])

    def bulk(self, point, direction, net, y):
        """Bulk stub away from the gate, then up or down to the source rail. Returns the tap column."""
        x = point[0] + direction * BULK_STUB
        self.path(net, point, (x, point[1]), (x, y))
        return x

    def extent(self):
        xs = [wire[key] for wire in self.wires for key in ("x1", "x2")]
        return min(xs), max(xs)


def schematic_layout(record, directions):
    """Tail and bias diode on top, the input pair below, the mirror at the bottom, joined by wires."""
    devices = check_topology(record)
    sheet = Sheet(record)
    vdd_taps, vss_taps, gate_taps = [], [], []

    # Place the tail units side by side, centred over the pair
    tail = devices[REPEATED]
    units = tail["units"]
    columns = [(2 * index - (units - 1)) * UNIT_PITCH // 2 for index in range(units)]
    gates = []
    for index, column in enumerate(columns):
        pins = sheet.device(tail, index, column - SIDE, TAIL_ROW, flip=False)
        sheet.path("VDD", pins["s"], (column, VDD_RAIL))
        sheet.path("TAIL", pins["d"], (column, TAIL_BUS))
        vdd_taps += [column, sheet.bulk(pins["b"], 1, "VDD", VDD_RAIL)]
        gates.append(pins["g"])
    sheet.rail("TAIL", TAIL_BUS, columns + [0])
    sheet.path("TAIL", (0, TAIL_BUS), (0, PAIR_SOURCES))

    # Face the diode to the tail across the gate line
    first = gates[0]
    tap = first[0] - DIODE_TAP
    diode = sheet.device(devices["M6"], 0, first[0] - DIODE_SPACING - SIDE, TAIL_ROW, flip=True)
    sheet.path("IBIAS", diode["g"], (tap, TAIL_ROW), first)
    sheet.path("IBIAS", (tap, TAIL_ROW), (tap, GATE_BUS))
    bias_corner = (diode["d"][0], GATE_BUS)
    sheet.path("IBIAS", diode["d"], bias_corner, (tap, GATE_BUS))
    sheet.path("VDD", diode["s"], (diode["s"][0], VDD_RAIL))
    vdd_taps += [diode["s"][0], sheet.bulk(diode["b"], -1, "VDD", VDD_RAIL)]

    # Reach the other tail gates by a bus under the units. It crosses their drains, which xschem does not
    # join because neither wire ends there.
    for gate in gates[1:]:
        sheet.path("IBIAS", gate, (gate[0], GATE_BUS))
        gate_taps.append(gate[0])
    sheet.rail("IBIAS", GATE_BUS, [tap] + gate_taps)

    # Turn the pair's gates outward and tie its sources and bulks to the tail
    left, right = -PAIR_HALF, PAIR_HALF
    pair_left = sheet.device(devices["M1"], 0, left - SIDE, PAIR_ROW, flip=False)
    pair_right = sheet.device(devices["M2"], 0, right + SIDE, PAIR_ROW, flip=True)
    tail_taps = [left, 0, right]
    for pins, direction in ((pair_left, 1), (pair_right, -1)):
        sheet.path("TAIL", pins["s"], (pins["s"][0], PAIR_SOURCES))
        tail_taps.append(sheet.bulk(pins["b"], direction, "TAIL", PAIR_SOURCES))
    sheet.rail("TAIL", PAIR_SOURCES, tail_taps)

    # Turn the mirror's gates inward and tap N1 down to the gate line
    mirror_left = sheet.device(devices["M3"], 0, left + SIDE, MIRROR_ROW, flip=True)
    mirror_right = sheet.device(devices["M4"], 0, right - SIDE, MIRROR_ROW, flip=False)
    mirror_tap = left + BULK_STUB
    sheet.path("N1", pair_left["d"], (left, DRAIN_TAPS), mirror_left["d"])
    sheet.path("N1", (left, DRAIN_TAPS), (mirror_tap, DRAIN_TAPS), (mirror_tap, MIRROR_ROW))
    sheet.path("N1", mirror_left["g"], (mirror_tap, MIRROR_ROW), mirror_right["g"])
    sheet.path("OUT", pair_right["d"], (right, DRAIN_TAPS), mirror_right["d"])
    for pins, direction in ((mirror_left, -1), (mirror_right, 1)):
        sheet.path("VSS", pins["s"], (pins["s"][0], VSS_RAIL))
        vss_taps += [pins["s"][0], sheet.bulk(pins["b"], direction, "VSS", VSS_RAIL)]

    # Name the two inner nets where their wires meet
    sheet.labels.append({"x": 0, "y": PAIR_SOURCES, "net": "TAIL"})
    sheet.labels.append({"x": mirror_tap, "y": DRAIN_TAPS, "net": "N1"})

    # Lead every port out to a pin column on its side
    west, east = sheet.extent()
    west, east = west - PIN_LEAD, east + PIN_LEAD
    ends = {"VDD": (east, VDD_RAIL), "VSS": (east, VSS_RAIL), "INP": (west, PAIR_ROW),
            "INN": (east, PAIR_ROW), "OUT": (east, DRAIN_TAPS), "IBIAS": (west, GATE_BUS)}
    sheet.rail("VDD", VDD_RAIL, vdd_taps + [east])
    sheet.rail("VSS", VSS_RAIL, vss_taps + [east])
    sheet.path("INP", pair_left["g"], ends["INP"])
    sheet.path("INN", pair_right["g"], ends["INN"])
    sheet.path("OUT", (right, DRAIN_TAPS), ends["OUT"])
    sheet.path("IBIAS", bias_corner, ends["IBIAS"])

    # Keep record order, which the symbol also follows, and turn each pin body away from its wire
    for port in record["block"]["ports"]:
        x, y = ends[port]
        symbol = write.PIN_SYMBOLS[directions[port]]
        flip = (x == east) == (symbol == write.PIN_SYMBOLS["in"])
        sheet.pins.append({"symbol": symbol, "x": x, "y": y, "flip": int(flip), "net": port})

    # List the instances in record order, which the netlist follows
    sheet.devices.sort(key=lambda device: device["order"])
    title = {"x": west, "y": VDD_RAIL - TITLE_HEIGHT}
    return {"template": TEMPLATE, "devices": sheet.devices, "wires": sheet.wires, "labels": sheet.labels,
            "pins": sheet.pins, "title": title}
