"""Characterisation of volinv_betaref"""

from pathlib import Path

from volinv import plot, records
from volinv.betaref import benches, trim
from volinv.cace import CharacterizeError, element, label, source
from volinv.characterize import condition_text


class Characterisation:
    DATASHEET = Path("cace") / "volinv_betaref.yaml"
    REPORT = Path("doc") / "characterization.md"
    DESCRIPTION = "volinv_betaref, trimmed 10 uA beta-multiplier reference"
    REPORT_NOTE = "The area row is left out because it is a layout figure."

    # benches whose deck the characterisation draws, and the parameters that only plot
    DECKS = ("trim", "op", "line", "startup", "drift", "mc", "codes")
    PLOT_PARAMETERS = {"iout_codes": ("codes", "iout_ua", ("tt", "ss", "ff"), ("typ", "wcs", "bcs"),
                                      "Iout at every trim code, for the plot")}
    PLOT_CORNERS = ("tt_typ", "ss_bcs", "ff_wcs")

    # signoff's figure that the schematic run must reproduce
    SIGNOFF_ROW = "trim_accuracy"
    SIGNOFF_CORNER = "tt_typ"
    SIGNOFF_TOLERANCE = 0.02

    def control_blocks(self, record_path, root, results, sweep):
        """The .control block of every bench, the trim search inlined, with the result files named."""
        try:
            rendered = benches.render(record_path, root, extra={"results": results, "sweep": sweep})
        except trim.TrimError as error:
            raise CharacterizeError(str(error)) from None
        searches = {name: rendered[f"benches/{name}"].rstrip("\n") for name in ("trim_search.inc", "code_search.inc")}
        blocks = {}
        for bench in self.DECKS:
            text = rendered[f"benches/{bench}.sp"]
            start, end = text.find(".control"), text.find(".endc")
            if start < 0 or end < 0:
                raise CharacterizeError(f"benches/{bench}.sp has no .control block")
            block = text[start:end + len(".endc")]
            for name, search in searches.items():
                block = block.replace(f".include {name}", search)
            blocks[bench] = block
        return blocks

    def deck_settings(self, record, root):
        """The settings of every deck as the bench writer fills them, the mc code included."""
        try:
            found = benches.deck_settings(root, records.trim_bits(record))
        except trim.TrimError as error:
            raise CharacterizeError(str(error)) from None
        return {name.removesuffix(".sp"): settings for name, (_, settings) in found.items()
                if name.removesuffix(".sp") in self.DECKS}

    def schematic_elements(self, record, settings, counter):
        """The sources and the load of a testbench, as bench_top.sp.j2 sets them."""
        bits = records.trim_bits(record)
        bench_table = record["bench"]

        # supply, start-up pin and trim pins
        lines = []
        ramp = settings.get("ramp")
        supply = f"dc {{vdd}} pwl(0 0 {ramp} {{vdd}})" if ramp else "{vdd}"
        lines += source("vsupply", -900, "vdd", "0", supply, counter)
        lines += source("vstart", -800, "vdd", "vdd_start", "0", counter)
        if settings.get("code_sweep"):
            lines += source("vcode", -700, "code", "0", "0", counter)
        for bit in range(bits):
            x = -600 + 100 * bit
            if settings.get("code_sweep"):
                expression = (f"{{vdd}} * (floor(v(code) / {2 ** bit} + 1e-6) - "
                              f"2 * floor(v(code) / {2 ** (bit + 1)} + 1e-6))")
                lines += source(f"btrim{bit}", x, f"trim{bit}", "0", expression, counter, "bsource.sym", "function")
            elif settings.get("fixed_code") is not None:
                level = "{vdd}" if (settings["fixed_code"] >> bit) & 1 else "0"
                lines += source(f"vtrim{bit}", x, f"trim{bit}", "0", level, counter)
            else:
                level = f"dc 0 pwl(0 0 {ramp} 0)" if ramp else "0"
                low = f"code{bit}" if settings.get("quick_search") else "0"
                lines += source(f"vtrim{bit}", x, f"trim{bit}", low, level, counter)

        # code sources of the code search
        if settings.get("quick_search"):
            lines += source("vcode", 1000, "code", "0", "0", counter)
            trim_vdd = f"{record['block']['vdd_v']:g}"
            for bit in range(bits):
                expression = (f"{trim_vdd} * (floor(v(code) / {2 ** bit} + 1e-6) - "
                              f"2 * floor(v(code) / {2 ** (bit + 1)} + 1e-6))")
                lines += source(f"bcode{bit}", 1100 + 100 * bit, f"code{bit}", "0", expression, counter,
                                "bsource.sym", "function")

        # the OTA bias input as the load, Iout read through vout
        load = (f"name=load w={bench_table['load_w_um']:g}u l={bench_table['load_l_um']:g}u "
                f"ng={bench_table['load_ng']} m=1 model={bench_table['load_model']} spiceprefix=X")
        lines.append(element(f"sg13g2_pr/{bench_table['load_model']}.sym", 400, -450, load))
        lines += [label(420, -420, "nload", counter), label(380, -450, "nload", counter),
                  label(420, -480, "vdd", counter), label(420, -450, "vdd", counter)]
        lines += source("vout", 600, "nload", "iout", "0", counter)
        if settings.get("fixed_code") is None:
            lines += source("btemp", 800, "tsense", "0", "temper", counter, "bsource.sym", "function")
        return lines

    def plain_elements(self, record, settings, record_path):
        """The elements that the template draws, as bench_top.sp.j2 writes them for the benches."""
        rendered = benches.environment().get_template("bench_top.sp.j2").render(
            {**benches.context(record, record_path), **settings})
        return "\n".join(line for line in rendered.splitlines()
                         if line.strip() and not line.startswith((".param", ".lib", ".include", "*")))

    # report sections and plots
    def report_sections(self):
        return ["## Iout against trim code", "",
                "The trim pins are decoded from one swept source, at 27 C and 3.3 V, at tt_typ and the two corners "
                "that set the ends of the trim range.", "", "![Iout against trim code](characterization_codes.svg)",
                "", "## Iout against temperature", "",
                "Each MOS corner with typical resistors keeps the code that trims it at 27 C, as the part does.", "",
                "![Iout against temperature](characterization_temperature.svg)"]

    def plots(self, results, generator):
        """Every plot of the report as {file name: SVG text}, placed beside the report."""
        codes = plot.line_plot(self.code_series(results), "trim code", "Iout (uA)",
                               "Iout against trim code, 27 C, 3.3 V", generator)
        temperature = plot.line_plot(self.temperature_series(results), "temperature (C)", "Iout (uA)",
                                     "Iout against temperature at the 27 C code, 3.3 V", generator)
        return {"characterization_codes.svg": codes, "characterization_temperature.svg": temperature}

    def code_series(self, results):
        series = []
        for corner in self.PLOT_CORNERS:
            mos, res = corner.split("_")
            run = next((run for run in results["iout_codes"] if str(run.conditions["mos_corner"]) == f"mos_{mos}"
                        and str(run.conditions["res_corner"]) == f"res_{res}"), None)
            if run is None or len(run.rows) < 2:
                raise CharacterizeError(f"no code sweep at {corner}")
            series.append((corner, [row[0] for row in run.rows], [row[1] for row in run.rows]))
        return series

    def temperature_series(self, results):
        series = []
        for run in results.get("trimmed_drift", []):
            if str(run.conditions["res_corner"]) == "res_typ":
                if len(run.sweep) < 2:
                    raise CharacterizeError(f"no temperature sweep at {condition_text(run.conditions)}")
                series.append((str(run.conditions["mos_corner"]).removeprefix("mos_") + "_typ",
                               [row[0] for row in run.sweep], [row[1] * 1e6 for row in run.sweep]))
        if not series:
            raise CharacterizeError("no temperature sweep with typical resistors")
        return series
