import json
import re
import subprocess

from ringsizer import BUILD, aside, kit

OUT = BUILD / "devices"

# generator options by group
# Ring devices have no guard ring and no vias, because the strip draws its own tap stripes and met1 over
# the source and drain bars would only add capacitance to the phase nodes.
RING = {"guard": 0, "topc": 1, "botc": 0, "viasrc": 0, "viadrn": 0, "viagate": 0, "full_metal": 1}
# The bias source keeps its guard ring, which is the tap of its own VDDC n-well, with met1 along the
# bottom side for the source connection.
BIAS = {"guard": 1, "glc": 1, "grc": 1, "gtc": 1, "gbc": 1, "topc": 1, "botc": 0,
        "viasrc": 100, "viadrn": 100, "viagate": 100, "viagb": 100, "full_metal": 1}

KIND = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


class DrawError(RuntimeError):
    pass


def _number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def shapes(sizing):
    """{cell name: (model, generator parameters)} and {role: cell name}, one cell for each distinct shape."""
    cells, roles = {}, {}
    for role, device in sizing["devices"].items():
        options = BIAS if role.startswith("bias") else RING
        finger = round(device["w"] / device["nf"], 4)
        parameters = {"w": finger, "l": device["l"], "nf": device["nf"], "m": 1, **options}
        name = f"{KIND[device['model']]}_w{_number(finger)}_l{_number(device['l'])}_nf{device['nf']}" + "_guard" * options["guard"]
        if name in cells and cells[name] != (device["model"], parameters):
            raise DrawError(f"two device shapes are both called {name}")
        cells[name] = (device["model"], parameters)
        roles[role] = name
    return cells, roles


def script(cells):
    lines = []
    for name, (model, parameters) in cells.items():
        given = " ".join(f"{key} {value}" for key, value in parameters.items())
        lines += [
            f"load {name}",
            "box values 0 0 0 0",
            f"set parameters [dict merge [sky130::{model}_defaults] {{{given}}}]",
            f"sky130::{model}_draw $parameters",
            "select top cell",
            f"gds write {name}.gds",
            f'puts "DRAWN {name}"',
        ]
    body = "\n".join(["drc off", *lines])
    # An error inside the script would leave Magic waiting at its prompt, so it is caught and printed.
    return f'if {{[catch {{\n{body}\n}} problem]}} {{ puts "Error: $problem" }}\nquit -noprompt\n'


def magic(tcl, log):
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), tcl.name],
                             cwd=tcl.parent, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise DrawError("Magic is not on PATH") from None
    log.write_text(run.stdout + run.stderr)
    return run.stdout + run.stderr


def run(sizing):
    cells, roles = shapes(sizing)
    with aside.folder(OUT) as folder:
        tcl = folder / "draw.tcl"
        tcl.write_text(script(cells))
        text = magic(tcl, folder / "draw.log")

        if problem := re.search(r"^Error: .*$", text, re.M):
            raise DrawError(f"Magic stopped: {problem[0][7:]}; see {folder / 'draw.log'}")
        drawn = set(re.findall(r"^DRAWN (\S+)$", text, re.M))
        missing = [name for name in cells if name not in drawn or not (folder / f"{name}.gds").exists()]
        if missing:
            raise DrawError(f"Magic drew no {', '.join(missing)}; see {folder / 'draw.log'}")

        (folder / "devices.json").write_text(json.dumps(
            {"roles": roles, "cells": {name: {"model": model, "parameters": parameters}
                                       for name, (model, parameters) in cells.items()}},
            indent=2, sort_keys=True) + "\n")
    return [*(OUT / f"{name}.gds" for name in cells), OUT / "devices.json"]
