"""Characterisation of volinv_ota5t"""

from pathlib import Path

from volinv import records
from volinv.betaref import benches as reference_benches
from volinv.cace import CharacterizeError, element, label, source
from volinv.ota5t import benches

REFERENCE_NETLIST = Path("netlist") / "volinv_betaref.spice"
SEARCH_INCLUDE = ".include trim_search.inc"

# symbols of the two-pin elements that a testbench draws
PASSIVES = {"c": "capa.sym", "l": "ind.sym"}


class Characterisation:
    DATASHEET = Path("cace") / "volinv_ota5t.yaml"
    TEMPLATES = Path("cace") / "templates" / "volinv_ota5t"
    REPORT = Path("doc") / "ota5t_characterization.md"
    DESCRIPTION = "volinv_ota5t, PMOS-input five-transistor OTA biased by the trimmed reference volinv_betaref"
    REPORT_NOTE = (f"Every testbench biases the OTA with volinv_betaref from its schematic netlist "
                   f"{REFERENCE_NETLIST.as_posix()}, which the testbench includes, and each run first picks the "
                   "reference's trim code at 27 C and 3.3 V, as the part is trimmed. The offset row gives its 3sigma "
                   "statistic as signoff does, as the mean less and plus three sigma of its samples.")

    # benches whose deck the characterisation draws, and the project's own rows of signoff/ota5t.toml
    DECKS = ("ac", "op", "tran", "cmir")
    PLOT_PARAMETERS = {}
    CONFIG_ROWS = True

    # signoff's figure that the schematic run must reproduce
    SIGNOFF_ROW = "supply_current"
    SIGNOFF_CORNER = "tt_typ"
    SIGNOFF_TOLERANCE = 0.05
    SIGNOFF_NETLIST = "the OTA's schematic netlist biased by the reference's extracted netlist"

    def rendered(self, record, record_path, root):
        """Every bench deck and the reference's trim search, rendered as the bench writers render them."""
        netlist = Path(root) / REFERENCE_NETLIST
        if not netlist.is_file():
            raise CharacterizeError(f"no schematic netlist of the reference at {netlist}; run make write")
        reference = records.load(Path(root) / benches.REFERENCE)
        shared = benches.context(record, record_path, reference, benches.REFERENCE)
        search = reference_benches.environment().get_template("trim_search.inc.j2").render(
            reference_benches.context(reference, benches.REFERENCE))
        templates = benches.environment()
        decks = {name.removeprefix("ota5t_").removesuffix(".sp"): templates.get_template(template).render(shared)
                 for name, template in benches.DECKS.items()}
        missing = [bench for bench in self.DECKS if bench not in decks]
        if missing:
            raise CharacterizeError(f"volinv.ota5t.benches writes no deck for {', '.join(missing)}")
        return decks, search.rstrip("\n")

    def control_blocks(self, record_path, root, results, sweep):
        """The reference's include and instance, then the .control block of every bench with the trim search
        inlined and the printed figures written to the result file."""
        record = records.load(Path(root) / record_path)
        decks, search = self.rendered(record, record_path, root)
        blocks = {}
        for bench in self.DECKS:
            text = decks[bench]
            start, end = text.find(".control"), text.find(".endc")
            if start < 0 or end < 0:
                raise CharacterizeError(f"the {bench} deck has no .control block")
            control = text[start:end]
            if SEARCH_INCLUDE not in control:
                raise CharacterizeError(f"the {bench} deck does not include the reference's trim search")

            # the last print names the figures of the bench
            printed = [line.split()[1:] for line in control.splitlines() if line.startswith("print ")]
            if not printed or not printed[-1]:
                raise CharacterizeError(f"the {bench} deck prints no figure")
            reference = self.reference_lines(text, bench)
            control = "\n".join([control.replace(SEARCH_INCLUDE, search).rstrip("\n"),
                                 "let trim_code = $best_code", "set wr_singlescale",
                                 f"wrdata {results} trim_code {' '.join(printed[-1])}", ".endc"])
            blocks[bench] = "\n".join(["* volinv_betaref from its schematic netlist, sinking Iout from IBIAS",
                                       f".include CACE{{root}}/{REFERENCE_NETLIST.as_posix()}", *reference, "",
                                       control])
        return blocks

    def reference_lines(self, text, bench):
        found = [line for line in circuit(text) if line.lower().startswith("xref ")]
        if len(found) != 1:
            raise CharacterizeError(f"the {bench} deck holds {len(found)} instances of the reference, not one")
        return found

    def deck_settings(self, record, root):
        """The circuit of every deck, the reference's instance left out: the lines that a testbench draws."""
        decks, _ = self.rendered(record, f"the record of {record['block']['name']}", root)
        return {bench: {"circuit": [line for line in circuit(decks[bench]) if not line.lower().startswith("xref ")]}
                for bench in self.DECKS}

    def dut_nets(self, record, settings):
        """The net at every port of the OTA, as the deck's xdut line connects it."""
        cell, ports = record["block"]["name"], record["block"]["ports"]
        found = [line.split() for line in settings["circuit"] if line.lower().startswith("xdut ")]
        if len(found) != 1 or found[0][-1] != cell or len(found[0]) != len(ports) + 2:
            raise CharacterizeError(f"a deck holds no single xdut line that connects every port of {cell}")
        return dict(zip(ports, found[0][1:-1]))

    def schematic_elements(self, record, settings, counter):
        """The sources and passives of a testbench, each drawn from its line of the deck."""
        lines = []
        drawn = [line for line in settings["circuit"] if not line.lower().startswith("xdut ")]
        for index, line in enumerate(drawn):
            words = line.split()
            if len(words) < 4:
                raise CharacterizeError(f"a testbench cannot draw the deck line {line!r}")
            name, plus, minus, value = *words[:3], " ".join(words[3:])
            x, kind = -900 + 100 * index, name[0].lower()
            if kind == "v":
                lines += source(name, x, plus, minus, value, counter)
            elif kind == "b" and value.lower().startswith("v="):
                lines += source(name, x, plus, minus, value[2:], counter, "bsource.sym", "function")
            elif kind in PASSIVES:
                lines += [element(PASSIVES[kind], x, -450, f"name={name} value={value} m=1"),
                          label(x, -480, plus, counter), label(x, -420, minus, counter)]
            else:
                raise CharacterizeError(f"a testbench cannot draw the deck line {line!r}")
        return lines

    def plain_elements(self, record, settings, record_path):
        """The OTA and the elements that the template draws, as the deck writes them."""
        return "\n".join(settings["circuit"])


def circuit(text):
    """The element lines of a deck, before its .control block."""
    lines = text[:text.find(".control")].splitlines()
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith(("*", "."))]
