"""Block descriptions"""

from dataclasses import dataclass, field
from pathlib import Path

from volinv import records

DIRECTIONS = ("in", "out", "inout")


@dataclass
class Block:
    """What the flow modules need to know of a block beyond its design record.

    A block with a package of its own under volinv/ fills the hooks (prediction bench, characterisation,
    matched pairs); a block that only has a record describes its pins in a [pins] table of the record.
    """
    key: str
    cell: str
    directions: dict
    record: str = None
    package: str = None
    limits: str = None
    config: str = None
    prediction: object = None
    characterisation: object = None
    schematic: object = None
    logic_ports: tuple = ()
    datasheet: object = None
    pairs: tuple = ()
    commands: dict = field(default_factory=dict)

    def check_record(self, record, path):
        """Raise unless the record is one of this block's."""
        name = record["block"]["name"]
        if name != self.cell:
            raise records.RecordError(f"{path} is a record of {name}, not of {self.cell}")


def from_record(record, path):
    """The description of a block that has no package, read from the [pins] table of its record."""
    cell = record["block"]["name"]
    pins = record.get("pins")
    if not isinstance(pins, dict):
        raise records.RecordError(f"{path} names block {cell}, which has no package in volinv, and holds no "
                                  "[pins] table that would describe it")
    for port in record["block"]["ports"]:
        if pins.get(port) not in DIRECTIONS:
            raise records.RecordError(f"{path} [pins]: port {port} needs a direction, one of {', '.join(DIRECTIONS)}")
    stray = sorted(set(pins) - set(record["block"]["ports"]))
    if stray:
        raise records.RecordError(f"{path} [pins]: {', '.join(stray)} is no port of {cell}")
    return Block(key=Path(path).stem, cell=cell, directions=dict(pins), record=str(path))
