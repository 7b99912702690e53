"""volinv command line"""

import argparse
import importlib
import os
import subprocess
import sys
from pathlib import Path

from volinv import block as blocks
from volinv import records

BLOCKS = {"betaref": "volinv.betaref", "ota5t": "volinv.ota5t"}
DEFAULT_BLOCK = "betaref"
PACKAGE = Path(__file__).resolve().parent

# flow commands, each with whether it needs a block
FLOW = {
    "fit": ("volinv.fit", "fit EKV parameters of the sg13_hv devices to the PSP models", False),
    "write": ("volinv.write", "write the xschem schematic, symbol and netlist of a block", True),
    "predict": ("volinv.predict", "check predicted IF, gm/ID and gm against ngspice operating points", True),
    "cace": ("volinv.cace", "write the CACE datasheet and testbench templates of a block", True),
    "characterize": ("volinv.characterize", "run every row of the specification through CACE or plain ngspice",
                     True),
    "cdl": ("volinv.cdl", "write the CDL netlist of a block for the kit's KLayout LVS", True),
    "datasheet": ("volinv.datasheet", "write a block's datasheet from its sign-off run and its own ngspice runs",
                  True),
    "pex": ("volinv.pex", "extract a block's layout and report the extraction", False),
    "layout": (None, "draw the layout of a block with its floorplan", True),
    "layout-rules": (None, "check a block's layout against the project's own layout rules", True),
    "lef": ("volinv.lef", "write the LEF abstract of a block from its layout", True),
}


class BlockError(ValueError):
    """A block or record that the command line cannot resolve."""


def block_package(name):
    if name not in BLOCKS:
        raise BlockError(f"unknown block {name!r}; the blocks are {', '.join(BLOCKS)}")
    return importlib.import_module(BLOCKS[name])


def block_commands():
    found = {}
    for name in BLOCKS:
        for command, (module, text) in block_package(name).COMMANDS.items():
            found.setdefault(command, (module, text, []))[2].append(name)
    return found


def resolve(name=None, record_path=None):
    """The block named on the command line, or the one whose record is given."""
    if name is not None:
        block = block_package(name).block()
        if record_path is not None:
            block.check_record(records.load(record_path), record_path)
        return block
    if record_path is None:
        return block_package(DEFAULT_BLOCK).block()
    record = records.load(record_path)
    cell = record["block"]["name"]
    for known in BLOCKS:
        block = block_package(known).block()
        if block.cell == cell:
            return block
    return blocks.from_record(record, record_path)


def block_usage():
    return (f"A block is named with --block NAME ({', '.join(BLOCKS)}; {DEFAULT_BLOCK} when none is given), "
            "which brings its design record designs/NAME.toml, cell and signoff configuration. --record PATH "
            "gives another record; a record of a block that has no package under volinv/ must describe its pins "
            "in a [pins] table.")


def usage():
    lines = ["usage: volinv COMMAND [--block NAME] [OPTIONS]", "", "flow commands, for any block:"]
    lines += [f"  {name:<17} {text}" for name, (_, text, _) in FLOW.items()]
    lines += ["", "block commands:"]
    lines += [f"  {name:<17} {text} ({', '.join(names)})" for name, (_, text, names) in block_commands().items()]
    lines += ["", block_usage(), "", "volinv COMMAND --help gives the options of one command."]
    return "\n".join(lines)


def split_block(argv):
    """(block name, record path, the other arguments), --record staying among the others."""
    parser = argparse.ArgumentParser(add_help=False, allow_abbrev=False)
    parser.add_argument("--block")
    parser.add_argument("--record")
    known, rest = parser.parse_known_args(argv)
    if known.record is not None:
        rest = ["--record", known.record, *rest]
    return known.block, known.record, rest


def run_klayout(command, block, rest):
    """Run a KLayout script of the flow or of the block's floorplan, in KLayout's own Python."""
    parser = argparse.ArgumentParser(prog=f"volinv {command}", epilog=block_usage())
    parser.add_argument("--record", default=block.record)
    parser.add_argument("--gds", default=f"build/gds/{block.cell}.gds")
    arguments = parser.parse_args(rest)
    if block.package is None:
        raise BlockError(f"{block.cell} has no package under volinv/, so it has no floorplan")
    if command == "layout":
        script = PACKAGE / block.package.split(".")[-1] / "floorplan.py"
        settings = [f"record={arguments.record}", f"out={arguments.gds}"]
    else:
        script = PACKAGE / "layout_rules.py"
        pairs = ",".join(":".join(pair) for pair in block.pairs)
        settings = [f"gds={arguments.gds}", f"record={arguments.record}", f"pairs={pairs}"]
    words = ["klayout", "-zz", "-r", str(script)]
    for setting in settings:
        words += ["-rd", setting]
    try:
        return subprocess.run(words, env=dict(os.environ)).returncode
    except OSError as error:
        raise BlockError(f"KLayout cannot start: {error}") from error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0 if argv else 2
    command, rest = argv[0], argv[1:]
    owned = block_commands()
    if command not in FLOW and command not in owned:
        print(f"volinv: unknown command {command!r}\n\n{usage()}", file=sys.stderr)
        return 2
    takes_block = command not in FLOW or FLOW[command][2]
    if takes_block and ("-h" in rest or "--help" in rest):
        print(block_usage() + "\n")
    try:
        name, record_path, rest = split_block(rest)
        if command in FLOW:
            module, _, needs_block = FLOW[command]
            if not needs_block:
                if name is not None:
                    raise BlockError(f"volinv {command} serves every block and takes no --block")
                return importlib.import_module(module).main(rest)
            block = resolve(name, record_path)
            if module is None:
                return run_klayout(command, block, rest)
            return importlib.import_module(module).main(rest, block=block)

        block = resolve(name, record_path)
        if block.package is None:
            raise BlockError(f"{record_path} names block {block.cell}, which has no package in volinv "
                             f"(the blocks are {', '.join(BLOCKS)}), so it has no {command}")
        if command not in block.commands:
            raise BlockError(f"block {block.key} has no command {command}")
        return importlib.import_module(block.commands[command][0]).main(rest)
    except (BlockError, records.RecordError) as error:
        print(f"volinv {command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
