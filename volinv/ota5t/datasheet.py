"""Datasheet of volinv_ota5t"""

import math
import re
from pathlib import Path

from volinv import plot
from volinv.datasheet import DatasheetError, Job, Plot, relocated, run_jobs

DECK = Path("benches") / "ota5t_ac.sp"
PHASE_LINE = re.compile(r"^(let phase = cph\(v\(out\)\) \* 180 / pi)$", re.M)
BODE_CORNER = "tt_typ"


class Datasheet:
    OUT = Path("doc") / "datasheet_ota5t.md"
    PICTURE = None
    NETLIST = Path("build") / "pex" / "volinv_betaref.spice"
    LAYOUT_SOURCES = ("volinv/layout.py", "volinv/packing.py", "volinv/betaref/floorplan.py",
                      "designs/betaref.toml")
    SUPPLY_V = (3.0, 3.6)
    TEMPERATURE_C = (-40, 125)
    NO_LAYOUT = ("The OTA has no layout yet, so this datasheet shows no layout picture and every row below is "
                 "measured on its schematic netlist.")
    EXTRACTION = ("The OTA itself is not extracted. The reference that biases it in every bench is the netlist "
                  "extracted from the reference's layout by make pex, and")
    PLOT_NETLISTS = "on the OTA's schematic netlist, with the reference's extracted netlist"
    PLOT_BENCHES = "the ac bench benches/ota5t_ac.sp, which writes out the gain and phase it measures"
    PINS = (
        ("VDD", "supply, 3.0 to 3.6 V"),
        ("VSS", "ground"),
        ("INP", "non-inverting input"),
        ("INN", "inverting input"),
        ("OUT", "single-ended output, specified into 1 pF"),
        ("IBIAS", "drain of the diode M6, fed with 10 uA by the reference's IOUT"),
    )

    def introduction(self):
        return ["volinv_ota5t is a five-transistor operational transconductance amplifier for the IHP SG13G2 "
                "process at 3.3 V, built from sg13_hv devices. A pMOS input pair in an n-well of its own drives an "
                "nMOS current-mirror load, and the single-ended output is specified into 1 pF. The tail M5 mirrors "
                "the diode M6, which takes its 10 uA from the IOUT of volinv_betaref at pin IBIAS, so the bias "
                "follows the trimmed reference over temperature."]

    def plots(self, context):
        corner = context.corners.get(BODE_CORNER)
        if corner is None:
            raise DatasheetError(f"the specification has no corner {BODE_CORNER}")
        deck = self.deck(context)
        job = Job("bode_tt_typ", deck, corner["process"], corner["res"], 27.0, corner["vdd"], "bode.txt", columns=2,
                  includes=(context.netlist,))
        frequencies, gains, phases = run_jobs(context, [job])[job.name]
        if min(frequencies) <= 0:
            raise DatasheetError("the ac run wrote a frequency at or below 0 Hz")
        decades = [math.log10(frequency) for frequency in frequencies]

        # draw gain and phase over decades, since the plots have linear axes
        folder = context.build.relative_to(context.root) if context.build.is_relative_to(context.root) \
            else context.build
        caption = (f"The open-loop gain and phase of v(OUT)/v(INP) at {BODE_CORNER}, 27 C and 3.3 V, with INP at "
                   "1.2 V, OUT closed to INN at DC only and 1 pF of load, the reference trimmed by the search of "
                   f"the benches (run folder {folder}/{job.name}). The frequency axis is in decades, so 6 stands for "
                   "1 MHz.")
        generator = context.generator
        return [
            Plot("datasheet_ota5t_gain.svg", "Gain", caption,
                 plot.line_plot([("gain", decades, gains)], "frequency (log10 of Hz)", "gain (dB)",
                                "Open-loop gain, tt_typ, 27 C, 3.3 V", generator)),
            Plot("datasheet_ota5t_phase.svg", "Phase", "The phase of the same run.",
                 plot.line_plot([("phase", decades, phases)], "frequency (log10 of Hz)", "phase (deg)",
                                "Open-loop phase, tt_typ, 27 C, 3.3 V", generator)),
        ]

    def deck(self, context):
        """The ac bench with its gain and phase written out, its includes pointed back at benches/."""
        source = context.root / DECK
        if not source.is_file():
            raise DatasheetError(f"{DECK}: no such file; run make benches BLOCK=ota5t")
        text, count = PHASE_LINE.subn("\\1\nset wr_singlescale\nwrdata bode.txt gain phase", source.read_text())
        if count != 1:
            raise DatasheetError(f"{DECK} computes the phase of v(out) {count} times, not once")
        folder = context.build / "decks"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / DECK.name
        path.write_text(relocated(text, source.parent))
        return path
