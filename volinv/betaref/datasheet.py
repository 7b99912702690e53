"""Datasheet of volinv_betaref"""

import re
from pathlib import Path

from volinv import plot, records
from volinv.betaref import benches, trim
from volinv.datasheet import DatasheetError, Job, Plot, conditions, relocated, run_jobs, shown_where

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
NETLIST_INCLUDE = re.compile(r"^\.include \.\./netlist/\S+\n", re.M)
TRIM_SOURCE = re.compile(r"^vtrim(\d+) trim\1 0 0$", re.M)
SUPPLY_SWEEP = (0.0, 3.6, 0.02)
STARTUP_SHOWN_S = 30e-6


class Datasheet:
    OUT = Path("doc") / "datasheet.md"
    PICTURE = "datasheet_layout.png"
    NETLIST = Path("build") / "pex" / "volinv_betaref.spice"
    LAYOUT_SOURCES = ("volinv/layout.py", "volinv/packing.py", "volinv/betaref/floorplan.py",
                      "designs/betaref.toml")
    SUPPLY_V = (3.0, 3.6)
    TEMPERATURE_C = (-40, 125)
    EXTRACTION = "Signoff and the plots simulate the netlist extracted from the layout by make pex, and"
    PLOT_NETLISTS = "on the extracted netlist"
    PLOT_BENCHES = ("the codes, drift and startup decks rendered from the reference's bench templates and a supply "
                    "sweep of the generator's own, each with the trim search of the benches")
    PINS = (
        ("VDD", "supply, 3.0 to 3.6 V"),
        ("VDD_START", "supply of the start-up device S3, tied to VDD in use; its steady current is the "
                      "startup_leg_off row"),
        ("VSS", "ground"),
        ("IOUT", "output, sinks the 10 uA bias current from a diode-connected pMOS load such as the OTA's IBIAS"),
        ("TRIM0", "trim code, least significant bit, at VSS or VDD"),
        ("TRIM1", "trim code bit 1"),
        ("TRIM2", "trim code bit 2"),
        ("TRIM3", "trim code bit 3"),
        ("TRIM4", "trim code, most significant bit"),
    )
    NO_LAYOUT = ""

    def introduction(self):
        return ["volinv_betaref is a beta-multiplier current reference for the IHP SG13G2 process at 3.3 V, built "
                "from sg13_hv devices. It sinks 10 uA at IOUT. The current is set by the pair M1 and M2 and the "
                "resistor Rs, whose pieces are part rppd and part rsil to cut the drift over temperature. Five "
                "binary-weighted segments of Rs are switched by TRIM0 to TRIM4, and the code is chosen once at "
                "27 C and 3.3 V to bring Iout within 3 % of 10 uA at every corner. A start-up device fed from "
                "VDD_START pulls the loop out of its zero-current state and is off once the loop runs."]

    def plots(self, context):
        decks = self.decks(context)
        known = context.corners
        typical = {mos: f"{mos}_typ" for mos in MOS_CORNERS}
        missing = [name for name in typical.values() if name not in known]
        if missing:
            raise DatasheetError(f"the specification has no corner {', '.join(missing)}")

        # choose the slowest and fastest start-up from signoff's values
        startup = context.values.get("startup_time")
        if not startup:
            raise DatasheetError("signoff's values hold no startup_time, so the start-up plot has no corners")
        slowest = max(startup, key=lambda item: item[1])
        fastest = min(startup, key=lambda item: item[1])

        # runs of every plot
        jobs = []
        for mos in MOS_CORNERS:
            corner = known[typical[mos]]
            for kind, data in (("codes", "iout.txt"), ("drift", "sweep.txt"), ("supply", "supply.txt")):
                jobs.append(Job(f"{kind}_{mos}", decks[kind], corner["process"], corner["res"], 27.0, corner["vdd"],
                                data, includes=(context.netlist,)))
        for label, (where, _, _) in (("slowest", slowest), ("fastest", fastest)):
            found = conditions(where, known)
            jobs.append(Job(f"startup_{label}", decks["startup"], found["process"], found["res"], found["temp"],
                            found["vdd"], "ramp.txt", includes=(context.netlist,)))
        curves = run_jobs(context, jobs)

        # draw the plots
        folder = context.build.relative_to(context.root) if context.build.is_relative_to(context.root) \
            else context.build
        codes = [(typical[mos], *curves[f"codes_{mos}"]) for mos in MOS_CORNERS]
        drift = [(typical[mos], curves[f"drift_{mos}"][0], [value * 1e6 for value in curves[f"drift_{mos}"][1]])
                 for mos in MOS_CORNERS]
        supply = [(typical[mos], curves[f"supply_{mos}"][0], [value * 1e6 for value in curves[f"supply_{mos}"][1]])
                  for mos in MOS_CORNERS]
        ramp = []
        for label, (where, _, _) in (("slowest", slowest), ("fastest", fastest)):
            shown = [(time, current) for time, current in zip(*curves[f"startup_{label}"]) if time <= STARTUP_SHOWN_S]
            ramp.append((shown_where(where), [time * 1e6 for time, _ in shown],
                         [current * 1e6 for _, current in shown]))
        generator = context.generator
        return [
            Plot("datasheet_codes.svg", "Iout against trim code",
                 "The trim pins are decoded from one swept source at 27 C and 3.3 V, at the five MOS corners with "
                 f"typical resistors, from the codes deck (run folders {folder}/codes_*).",
                 plot.line_plot(codes, "trim code", "Iout (uA)", "Iout against trim code, 27 C, 3.3 V", generator)),
            Plot("datasheet_temperature.svg", "Iout against temperature",
                 "Each MOS corner with typical resistors is trimmed at 27 C by the search of the benches and keeps "
                 f"that code from -40 to 125 C, as the part does, from the drift deck (run folders {folder}/drift_*).",
                 plot.line_plot(drift, "temperature (C)", "Iout (uA)",
                                "Iout against temperature at the 27 C code, 3.3 V", generator)),
            Plot("datasheet_supply.svg", "Iout against supply",
                 "Each corner is trimmed at 3.3 V and 27 C, and VDD is then swept from 0 to 3.6 V with VDD_START "
                 "tied to it and the high trim pins following it, from the generator's own deck (run folders "
                 f"{folder}/supply_*). The specified range is 3.0 to 3.6 V.",
                 plot.line_plot(supply, "VDD (V)", "Iout (uA)", "Iout against supply at the 27 C code, 27 C",
                                generator)),
            Plot("datasheet_startup.svg", "Start-up",
                 "VDD and the high trim pins ramp from 0 V in 10 us. The two runs are at the places of the greatest "
                 f"and the least startup_time in signoff's values, {shown_where(slowest[0])} with a t90 of "
                 f"{slowest[1]:.3g} us and {shown_where(fastest[0])} with {fastest[1]:.3g} us. They come from the "
                 f"startup deck with its Iout written out (run folders {folder}/startup_slowest and "
                 f"{folder}/startup_fastest), and the first 30 us of the 60 us run are shown.",
                 plot.line_plot(ramp, "time (us)", "Iout (uA)", "Iout during the 10 us supply ramp", generator)),
        ]

    def decks(self, context):
        """The deck of each plot in build, rendered from the bench templates, the schematic include left out."""
        folder = context.build / "decks"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            with_results = benches.render(context.record, context.root, extra={"results": "iout.txt"})
            with_sweep = benches.render(context.record, context.root, extra={"sweep": "sweep.txt"})
            record = records.load(context.root / context.record)
        except (records.RecordError, trim.TrimError) as error:
            raise DatasheetError(str(error)) from None
        texts = {"codes": with_results["benches/codes.sp"], "drift": with_sweep["benches/drift.sp"],
                 "startup": with_results["benches/startup.sp"],
                 "supply": supply_deck(record, context.record)}

        # write the startup waveform, which the template leaves in the run
        # It is written where the transient halts and again where a started run resumes to its end, so that the
        # second file replaces the first.
        for line, what in ((r"tran .*", "tran"), (r"\s*resume", "resume")):
            texts["startup"], count = re.subn(rf"^({line})$", "\\1\nset wr_singlescale\nwrdata ramp.txt i(vout)",
                                              texts["startup"], flags=re.M)
            if count != 1:
                raise DatasheetError(f"the startup deck holds {count} {what} lines, not one")

        written = {}
        for name, text in texts.items():
            text, count = NETLIST_INCLUDE.subn("", text)
            if count != 1:
                raise DatasheetError(f"the {name} deck includes {count} netlists of the block, not one")
            path = folder / f"{name}.sp"
            path.write_text(relocated(text, folder))
            written[name] = path
        for search in ("trim_search.inc", "code_search.inc"):
            (folder / search).write_text(with_results[f"benches/{search}"])
        return written


def supply_deck(record, record_path):
    """The bench top with each trim pin following VDD at its bit, trimmed as the benches are, then VDD swept."""
    settings = benches.context(record, record_path)
    top = benches.environment().get_template("bench_top.sp.j2").render(settings)
    bits = settings["bits"]
    top, count = TRIM_SOURCE.subn(lambda match: (f"vtrim{match[1]} bit{match[1]} 0 0\n"
                                                 f"btrim{match[1]} trim{match[1]} 0 v = v(vdd) * v(bit{match[1]}) / "
                                                 f"{settings['trim_vdd']}"), top)
    if count != bits:
        raise DatasheetError(f"the bench top drives {count} of the {bits} trim pins with plain sources")
    low, high, step = SUPPLY_SWEEP
    return "\n".join([
        f"* {record['block']['name']} supply sweep, generated by volinv.betaref.datasheet from {record_path}; "
        "do not edit",
        top.rstrip("\n"), "",
        ".control",
        "set num_threads=1",
        ".include trim_search.inc",
        "",
        "* Iout over the supply at the code of 27 C and 3.3 V",
        f"dc vsupply {low:g} {high:g} {step:g}",
        "set wr_singlescale",
        "wrdata supply.txt i(vout)",
        ".endc",
        ".end", ""])
