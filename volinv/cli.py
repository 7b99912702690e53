"""volinv command line"""

import importlib
import sys

COMMANDS = {
    "fit": ("volinv.fit", "fit EKV parameters of the sg13_hv devices to the PSP models"),
    "predict": ("volinv.predict", "check predicted IF, gm/ID and gm against ngspice operating points"),
    "size": ("volinv.size", "size volinv_betaref and write its design record"),
    "trim": ("volinv.trim", "pick the 27 C trim code of every corner"),
    "characterize": ("volinv.characterize", "run every row of the specification through CACE or plain ngspice"),
    "write": ("volinv.write", "write the xschem schematic, symbol and netlist"),
    "benches": ("volinv.benches", "write the testbenches from the design record"),
    "summary": ("volinv.summary", "print the figures and reports of a finished make design"),
}


def usage():
    lines = ["usage: volinv COMMAND [OPTIONS]", "", "commands:"]
    lines += [f"  {name:<9} {text}" for name, (_, text) in COMMANDS.items()]
    lines += ["", "volinv COMMAND --help gives the options of one command."]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0 if argv else 2
    name, rest = argv[0], argv[1:]
    if name not in COMMANDS:
        print(f"volinv: unknown command {name!r}\n\n{usage()}", file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[name][0])
    return module.main(rest)


if __name__ == "__main__":
    sys.exit(main())
