import argparse
import contextlib
import sys

from ringsizer import (aside, characterise, corners, designfile, device, draw, emit, ffratio, grid, kit, latchup,
                       lock, loop, mismatch, model, passive, place, pnratio, predict, relations, replica, ringsim, size,
                       startup, transfer, wirecap)

DEFAULT_DESIGN = "designs/column.toml"

# stage name, module, what it does; "all" runs them in this order
STAGES = [
    ("size", size, "widths, lengths and bias of every device"),
    ("characterise", characterise, "device tables of the kit's core devices under build/lut"),
    ("latchup", latchup, "static states, start-up and the feedforward window at every corner"),
    ("emit", emit, "xschem schematics and netlists under build/cells"),
    ("draw", draw, "Magic device layouts under build/devices"),
    ("place", place, "strip layouts under build/gds"),
    ("predict", predict, "frequency, KCCO, VOSC and current at every corner"),
    ("grid", grid, "VBP capacitance shares, the VDDC bus's drop and the spread it causes, in build/grid"),
]
# stages run on their own: the relations simulate, and the loop is sized only for a design derived from targets
EXTRA = [
    ("loop", loop, "the replica loop's pump, filter and buffer from its linear model, in build/loop"),
    ("replica", replica, "the replica strip's schematic and the lock bench, in build/replica"),
    ("relations", relations, "the reference relations against ngspice, in build/reports"),
]

# a stage's own errors, printed as one line; anything else is a fault of the tool and keeps its traceback
ERRORS = (designfile.DesignError, kit.KitError, corners.CornerError, characterise.TableError,
          characterise.CharacteriseError, latchup.LatchupError, device.DeviceError, model.ModelError,
          predict.PredictError, loop.LoopError, emit.EmitError, draw.DrawError, place.PlaceError,
          mismatch.MismatchError, transfer.TransferError, startup.StartupError, relations.RelationError,
          ringsim.RingsimError, pnratio.PnRatioError, ffratio.FfratioError, wirecap.WirecapError, grid.GridError,
          replica.ReplicaError, lock.LockError, passive.PassiveError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ringsizer", description="Column ring-oscillator quantizer sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, _module, about in STAGES + EXTRA:
        command = commands.add_parser(name, help=about)
        command.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
        if name == "relations":
            command.add_argument("--full", action="store_true",
                                 help="the bisections that give each simulated figure, where the short form runs "
                                      "only the ends of each tolerance band")
    commands.add_parser("all", help="every stage but the relations, in order").add_argument(
        "design", nargs="?", default=DEFAULT_DESIGN)
    args = parser.parse_args(argv)

    try:
        # every stage stops on a bad kit or design before it writes
        kit.check()
        sizing = size.size(args.design)

        # all puts back every view it replaced when a stage fails
        with aside.together() if args.command == "all" else contextlib.nullcontext():
            size.write(sizing)
            if args.command in ("size", "all"):
                size.run(sizing)
            names = [name for name, _module, _about in STAGES] if args.command == "all" else [args.command]
            for name, module, _about in STAGES + EXTRA:
                if name in names and name != "size":
                    paths = module.run(sizing, full=args.full) if name == "relations" else module.run(sizing)
                    for path in paths:
                        print(f"{name}: {path}")
    except ERRORS as error:
        print(f"ringsizer: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        # a file that cannot be read or written, such as a full disk or a folder without write permission
        where = f"{error.filename}: " if error.filename else ""
        print(f"ringsizer: {where}{error.strerror or error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
