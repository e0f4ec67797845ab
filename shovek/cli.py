"""The shovek command: one subcommand for each tool of the package."""

import argparse
import sys

COMMANDS = {
    "fit": ("shovek.fit", "fit the EKV model of the lvt devices at every corner"),
    "size": ("shovek.size", "size devices from the fitted model, and tabulate a cell's devices and nodes"),
    "netlist": ("shovek.render", "render cell netlists from their templates"),
    "layout": ("shovek.layout.__main__", "draw cells from their netlists"),
    "optable": ("shovek.optable", "write operating-point tables"),
    "probe": ("shovek.probe", "run a probe deck at the corners"),
    "proof": ("shovek.proof", "the transconductor proof: bias condition and large-signal predictions"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="shovek", description="Weak-inversion sizing and layout for SKY130 blocks.")
    parser.add_argument("command", choices=sorted(COMMANDS), help="; ".join(
        f"{name}: {about}" for name, (_, about) in sorted(COMMANDS.items())))
    parser.add_argument("arguments", nargs=argparse.REMAINDER, help="the subcommand's own arguments (see shovek COMMAND --help)")
    if not argv:
        parser.print_help(sys.stderr)
        return 2
    if argv[0] in ("-h", "--help"):
        parser.print_help()
        return 0
    arguments = parser.parse_args(argv)

    import importlib

    module = importlib.import_module(COMMANDS[arguments.command][0])
    status = module.main(arguments.arguments)
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
