import argparse
import importlib
import sys

from ringsizer import characterise, latchup, predict, relations, ringsim, size as size_stage, wirecap

DEFAULT_DESIGN = "designs/column.toml"

# stage name, module, what it does; "all" runs them in this order
STAGES = [
    ("size", "ringsizer.size", "widths, lengths and bias of every device"),
    ("characterise", "ringsizer.characterise", "device tables of the kit's core devices under build/lut"),
    ("latchup", "ringsizer.latchup", "static states, start-up and the feedforward window at every corner"),
    ("emit", "ringsizer.emit", "xschem schematics and netlists under build/cells"),
    ("draw", "ringsizer.draw", "Magic device layouts under build/devices"),
    ("place", "ringsizer.place", "strip layouts under build/gds"),
    ("predict", "ringsizer.predict", "frequency, KCCO, VOSC and current at every corner"),
]
# stages that simulate, run on their own
EXTRA = [
    ("relations", "ringsizer.relations", "the reference relations against ngspice, in build/reports"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ringsizer", description="Column ring-oscillator quantizer sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, _module, about in STAGES + EXTRA:
        command = commands.add_parser(name, help=about)
        command.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    commands.add_parser("all", help="every stage but the relations, in order").add_argument(
        "design", nargs="?", default=DEFAULT_DESIGN)
    args = parser.parse_args(argv)

    try:
        sizing = size_stage.size(args.design)
    except (size_stage.DesignError, characterise.TableError, characterise.CharacteriseError,
            latchup.LatchupError) as error:
        print(f"ringsizer: {error}", file=sys.stderr)
        return 2
    size_stage.write(sizing)
    if args.command in ("size", "all"):
        size_stage.run(sizing)

    names = [name for name, _module, _about in STAGES] if args.command == "all" else [args.command]
    for name, module, _about in STAGES + EXTRA:
        if name in names and name != "size":
            stage = importlib.import_module(module)
            try:
                paths = stage.run(sizing)
            except (characterise.TableError, characterise.CharacteriseError, latchup.LatchupError, predict.PredictError,
                    relations.RelationError,
                    ringsim.RingsimError, wirecap.WirecapError) as error:
                print(f"ringsizer: {error}", file=sys.stderr)
                return 2
            for path in paths:
                print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
