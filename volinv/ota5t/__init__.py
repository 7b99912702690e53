"""volinv_ota5t, the PMOS-input five-transistor OTA"""

from volinv.block import Block

DIRECTIONS = {
    "VDD": "inout",
    "VSS": "inout",
    "INP": "in",
    "INN": "in",
    "OUT": "out",
    "IBIAS": "in",
}

COMMANDS = {
    "size": ("volinv.ota5t.size", "size the OTA from the gm target over every corner and write its design record"),
    "benches": ("volinv.ota5t.benches", "write the testbenches from the design record"),
    "crossings": ("volinv.ota5t.crossings", "run the ac bench at the crossings and at the ends of the trim range"),
}


def block():
    from volinv.ota5t import characterisation, datasheet, prediction, schematic

    return Block(key="ota5t", cell="volinv_ota5t", directions=DIRECTIONS, record="designs/ota5t.toml",
                 package=__name__, limits="signoff/ota5t.limits.toml", config="signoff/ota5t.toml",
                 prediction=prediction.Prediction(), characterisation=characterisation.Characterisation(),
                 schematic=schematic.schematic_layout, datasheet=datasheet.Datasheet(), commands=COMMANDS)
