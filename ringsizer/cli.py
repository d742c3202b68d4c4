import argparse
import importlib
import sys

from ringsizer import size as size_stage

DEFAULT_DESIGN = "designs/column.toml"

# stage name, module, what it does
STAGES = [
    ("size", "ringsizer.size", "widths, lengths and bias of every device"),
    ("emit", "ringsizer.emit", "xschem schematics and netlists under build/cells"),
    ("draw", "ringsizer.draw", "Magic device layouts under build/devices"),
    ("place", "ringsizer.place", "strip layouts under build/gds"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ringsizer", description="Column ring-oscillator quantizer sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, _module, about in STAGES:
        command = commands.add_parser(name, help=about)
        command.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    commands.add_parser("all", help="every stage in order").add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    args = parser.parse_args(argv)

    try:
        sizing = size_stage.size(args.design)
    except size_stage.DesignError as error:
        print(f"ringsizer: {error}", file=sys.stderr)
        return 2
    size_stage.write(sizing)

    names = [name for name, _module, _about in STAGES] if args.command == "all" else [args.command]
    for name, module, _about in STAGES:
        if name in names and name != "size":
            for path in importlib.import_module(module).run(sizing):
                print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
