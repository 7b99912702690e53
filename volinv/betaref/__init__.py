"""volinv_betaref, the trimmed 10 uA beta-multiplier reference"""

from volinv.block import Block

DIRECTIONS = {
    "VDD": "inout",
    "VDD_START": "inout",
    "VSS": "inout",
    "IOUT": "out",
    "TRIM0": "in",
    "TRIM1": "in",
    "TRIM2": "in",
    "TRIM3": "in",
    "TRIM4": "in",
}

# ports driven with logic levels, which the LEF marks as signals
LOGIC_PORTS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4")

# matched pairs of the floorplan and the size of their end dummies
PAIRS = (("M1", "M2", "finger"), ("M3", "M4", "unit"))

COMMANDS = {
    "size": ("volinv.betaref.size", "size the block and write its design record"),
    "trim": ("volinv.betaref.trim", "pick the 27 C trim code of every corner"),
    "benches": ("volinv.betaref.benches", "write the testbenches from the design record"),
    "temperature-study": ("volinv.betaref.study", "run the temperature study of the trimmed drift"),
    "crossings": ("volinv.betaref.crossings", "run the op bench at the crossings of the corner ranges"),
    "summary": ("volinv.betaref.summary", "print the figures and reports of a finished make design"),
    "veriloga": ("volinv.betaref.veriloga", "fit the Verilog-A model to the transistor level at tt_typ"),
}


def block():
    from volinv.betaref import characterisation, datasheet, prediction

    return Block(key="betaref", cell="volinv_betaref", directions=DIRECTIONS, record="designs/betaref.toml",
                 package=__name__, limits="signoff/betaref.limits.toml", config="signoff/betaref.toml",
                 prediction=prediction.Prediction(), characterisation=characterisation.Characterisation(),
                 datasheet=datasheet.Datasheet(), pairs=PAIRS, logic_ports=LOGIC_PORTS, commands=COMMANDS)
