"""Schematic netlist export and size table"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from echolattice.kit import Kit

REPO = Path(__file__).resolve().parent.parent
TIMEOUT_S = 120

TOKEN = re.compile(r"""\w+\s*=\s*'[^']*'|\w+\s*=\s*"[^"]*"|\S+""")
PIN = re.compile(r"^B\s+5\s+.*\{[^}]*\bname=(\S+?)[\s}]")

# Models whose w and l are lengths in metres with SPICE scale suffixes, as on ihp-sg13g2
# Other models, as on sky130A, give w and l as plain numbers in um.
SI_MODELS = ("sg13_",)
SI_VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SI_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LENGTH_RANGE_UM = (0.01, 1000.0)


class NetlistError(RuntimeError):
    pass


def symbol_pins(sym_path):
    """Pin names of an xschem symbol, in the order xschem netlists them."""
    pins = []
    for line in Path(sym_path).read_text().splitlines():
        match = PIN.match(line)
        if match:
            pins.append(match.group(1))
    if not pins:
        raise NetlistError(f"{sym_path}: no pins found")
    return pins


def kit_schematic_dir(kit):
    """Folder of the kit's schematics, from schematic_dir in its kit file."""
    if "schematic_dir" not in kit.data:
        raise NetlistError(f"kit {kit.name} names no schematic_dir")
    return REPO / kit.data["schematic_dir"]


def export(kit, block, outdir, schematic_dir=None):
    """Netlist the kit's BLOCK.sch into OUTDIR/BLOCK.spice as a .subckt and return its path."""
    kit = kit if isinstance(kit, Kit) else Kit(kit)
    if schematic_dir is None:
        schematic_dir = kit_schematic_dir(kit)
    schematic = Path(schematic_dir) / f"{block}.sch"
    symbol = schematic.with_suffix(".sym")
    outdir = Path(outdir)
    netlist = outdir / f"{block}.spice"
    if not schematic.is_file():
        raise NetlistError(f"schematic {schematic} not found")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH, so the schematic cannot be netlisted")

    # Prepare the run
    outdir.mkdir(parents=True, exist_ok=True)
    Path(os.path.expanduser("~/.xschem")).mkdir(parents=True, exist_ok=True)
    if netlist.exists():
        netlist.unlink()

    # Add the schematic folder and the kit's own to the library path so that project symbols resolve
    folders = [Path(schematic_dir).resolve()]
    if "schematic_dir" in kit.data and kit_schematic_dir(kit).resolve() not in folders:
        folders.append(kit_schematic_dir(kit).resolve())
    library = "".join(f":{folder}" for folder in folders)
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", kit.path("xschemrc"),
        "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH {{{library}}}",
        "-o", str(outdir.resolve()), "-N", netlist.name, str(schematic.resolve()),
    ]
    print(f"netlist: xschem on {schematic.name} -> {netlist}", flush=True)

    # Run xschem
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"xschem did not finish within {TIMEOUT_S} s on {schematic}") from error
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode} on {schematic}:\n{result.stderr.strip()}")
    if not netlist.is_file():
        raise NetlistError(f"xschem wrote no netlist for {schematic}")

    # Check what xschem wrote
    text = netlist.read_text()
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"{netlist}: symbols missing: {'; '.join(missing)}")
    header = re.search(rf"^\.subckt\s+{re.escape(block)}\b(.*)$", text, re.M | re.I)
    if header is None or not re.search(r"^\.ends\b", text, re.M | re.I):
        raise NetlistError(f"{netlist}: xschem wrote no .subckt {block} ... .ends")
    ports = header.group(1).split()
    if symbol.is_file() and ports != symbol_pins(symbol):
        raise NetlistError(f"{netlist}: ports {ports} differ from the symbol's {symbol_pins(symbol)}")
    return netlist


def logical_lines(text):
    """Join continuation lines and keep the first line number of each."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _number(value, key, where):
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"{where}: {key}={value} is not a plain number") from None


def _length_um(value, key, model, where):
    """Read w or l in um: SI lengths with suffixes on SI models, plain um otherwise."""
    if not model.lower().startswith(SI_MODELS):
        return _number(value, key, where)
    match = SI_VALUE.match(value)
    if match is None:
        raise NetlistError(f"{where}: {key}={value} is not a length with a SPICE suffix")
    number, suffix = match.groups()
    length = round(float(number) * (SI_SCALE[suffix.lower()] if suffix else 1.0) * 1e6, 9)
    if not LENGTH_RANGE_UM[0] <= length <= LENGTH_RANGE_UM[1]:
        raise NetlistError(f"{where}: {key}={value} is {length:g} um, outside a device's range")
    return length


PARAMETER = re.compile(r"^\{?\s*([a-z_]\w*)\s*\}?$", re.I)
STACK_NAME = re.compile(r"_stack(\d+)$", re.I)
STACK_PORTS = ("D", "G", "S", "B")


def _split(number, line):
    """Split an element line into its name, nets, model and parameters."""
    where = f"line {number}"
    tokens = TOKEN.findall(line)
    first_param = next((k for k, token in enumerate(tokens) if "=" in token), None)
    if first_param is None or first_param < 3:
        raise NetlistError(f"{where}: cannot parse device line: {line}")
    name, nets, model = tokens[0], tokens[1:first_param - 1], tokens[first_param - 1]
    params = {}
    for token in tokens[first_param:]:
        if "=" not in token:
            raise NetlistError(f"{where}: stray token {token!r} among parameters")
        key, value = (part.strip() for part in token.split("=", 1))
        params[key.lower()] = value.strip("'\"")
    return name, nets, model, params


def _multiplier(name, params, where):
    mult = _number(params.get("mult", params.get("m", "1")), "mult", where)
    if "m" in params and _number(params["m"], "m", where) != mult:
        raise NetlistError(f"{where}: device {name} has mult={params.get('mult')} but m={params['m']}")
    return mult


def _device(number, line, values=None):
    """Read one device line. VALUES maps a subcircuit's parameters, which w and l may name."""
    where = f"line {number}"
    name, nets, model, params = _split(number, line)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device {name} has no {key.upper()}")
        reference = PARAMETER.match(params[key])
        if values is not None and reference:
            if reference.group(1).lower() not in values:
                raise NetlistError(f"{where}: device {name} takes {key.upper()} from {params[key]}, "
                                   f"which its subcircuit does not define")
            params[key] = values[reference.group(1).lower()]
    if "nf" in params and "ng" in params:
        raise NetlistError(f"{where}: device {name} has both nf and ng")
    nf = _number(params.get("nf", params.get("ng", "1")), "nf", where)
    mult = _multiplier(name, params, where)
    if nf != int(nf) or mult != int(mult) or nf < 1 or mult < 1:
        raise NetlistError(f"{where}: device {name} needs whole positive nf and mult")
    return name, dict(
        model=model,
        w=_length_um(params["w"], "W", model, where),
        l=_length_um(params["l"], "L", model, where),
        nf=int(nf),
        mult=int(mult),
        nets=nets,
        stack=1,
    )


def _subcircuits(netlist_path):
    """Split the netlist into its subcircuits, in file order.

    Each is a dict of name, ports, params (the header's defaults, lower case), lines (number, line)
    and the header's line number.
    """
    blocks = []
    current = None
    for number, line in logical_lines(Path(netlist_path).read_text()):
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"line {number}: nested .subckt")
            tokens = TOKEN.findall(line)
            if len(tokens) < 2 or "=" in tokens[1]:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            params = {}
            for token in tokens[2 + len(ports):]:
                if "=" not in token:
                    raise NetlistError(f"line {number}: port {token!r} after the subcircuit's parameters")
                key, value = (part.strip() for part in token.split("=", 1))
                params[key.lower()] = value.strip("'\"")
            current = dict(name=tokens[1], ports=ports, params=params, lines=[], number=number)
            continue
        if lower.startswith(".ends"):
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            blocks.append(current)
            current = None
            continue
        if lower.startswith(".end"):
            continue
        if current is None:
            raise NetlistError(f"line {number}: unexpected line outside a subcircuit: {line}")
        if lower[0] not in "xm":
            raise NetlistError(f"line {number}: cannot parse line: {line}")
        current["lines"].append((number, line))
    if current is not None:
        raise NetlistError(f"{netlist_path}: .subckt without .ends")
    if not blocks:
        raise NetlistError(f"{netlist_path}: no .subckt found")
    return blocks


def _stack(number, line, subckt):
    """Read an instance of a series stack subcircuit as one device of the stack's base model.

    The stack's devices must run in series from its first port (D) to its third (S), each with its
    gate on the second port (G) and its bulk on the fourth (B), and all of one model, w and l.
    """
    where = f"line {number}"
    name, nets, model, params = _split(number, line)
    label = f"stack {subckt['name']} of {name}"
    if len(subckt["ports"]) != len(STACK_PORTS):
        raise NetlistError(f"{where}: {label} has ports {' '.join(subckt['ports'])}, a stack has D G S B")
    if len(nets) != len(STACK_PORTS):
        raise NetlistError(f"{where}: {name} gives {len(nets)} nets to {subckt['name']}, which has 4 ports")
    values = dict(subckt["params"])
    for key, value in params.items():
        if key in ("m", "mult"):
            continue
        if key not in values:
            raise NetlistError(f"{where}: {name} passes {key}, which {subckt['name']} does not declare")
        values[key] = value
    mult = _multiplier(name, params, where)
    if mult != int(mult) or mult < 1:
        raise NetlistError(f"{where}: device {name} needs a whole positive mult")

    # Read the stack's devices with the instance's w and l
    devices = []
    for inner_number, inner_line in subckt["lines"]:
        inner_name, device = _device(inner_number, inner_line, values)
        if len(device["nets"]) != 4:
            raise NetlistError(f"line {inner_number}: device {inner_name} of {label} has {len(device['nets'])} nets, not 4")
        if device["nf"] != 1 or device["mult"] != 1:
            raise NetlistError(f"line {inner_number}: device {inner_name} of {label} has ng {device['nf']} "
                               f"and m {device['mult']}, a stack's devices have 1 of each")
        devices.append((inner_name, device))
    if not devices:
        raise NetlistError(f"line {subckt['number']}: {label} holds no devices")
    first = devices[0][1]
    for inner_name, device in devices:
        if (device["model"], device["w"], device["l"]) != (first["model"], first["w"], first["l"]):
            raise NetlistError(f"{where}: {label}: devices differ in size, {devices[0][0]} is {first['model']} "
                               f"w {first['w']:g} l {first['l']:g} but {inner_name} is {device['model']} "
                               f"w {device['w']:g} l {device['l']:g}")

    # Follow the chain from D to S
    drain, gate, source, bulk = subckt["ports"]
    for inner_name, device in devices:
        if device["nets"][1] != gate or device["nets"][3] != bulk:
            raise NetlistError(f"{where}: {label}: {inner_name} has gate {device['nets'][1]} and bulk "
                               f"{device['nets'][3]}, not the ports {gate} and {bulk}")
    left = list(devices)
    node = drain
    while left:
        found = [item for item in left if node in (item[1]["nets"][0], item[1]["nets"][2])]
        if len(found) != 1 or (node != drain and node in subckt["ports"]):
            raise NetlistError(f"{where}: {label} is not one series chain from {drain} to {source}: "
                               f"{len(found)} devices on node {node}")
        left.remove(found[0])
        d, _, s, _ = found[0][1]["nets"]
        node = s if node == d else d
    if node != source:
        raise NetlistError(f"{where}: {label} is not one series chain from {drain} to {source}: it ends on {node}")
    named = STACK_NAME.search(subckt["name"])
    if named and int(named.group(1)) != len(devices):
        raise NetlistError(f"{where}: {label} holds {len(devices)} devices, not the {named.group(1)} its name gives")
    return name, dict(model=first["model"], w=first["w"], l=first["l"], nf=1, mult=int(mult), nets=nets,
                      stack=len(devices))


def sizes(netlist_path):
    """Return {instance: dict(model, w, l, nf, mult, nets, stack)} for the devices of the netlist's first subcircuit.

    w and l are in um, w is the total over the nf fingers (ng on ihp-sg13g2) and mult the number of units.
    An instance of a series stack subcircuit defined in the same file is one device of the stack's base
    model, with w and l of each of its devices, nf 1 and stack the number of devices in series. Every
    other device has stack 1.
    """
    blocks = _subcircuits(netlist_path)
    defined = {block["name"].lower(): block for block in blocks[1:]}
    devices = {}
    for number, line in blocks[0]["lines"]:
        tokens = TOKEN.findall(line)
        first_param = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
        model = tokens[first_param - 1] if first_param >= 1 else ""
        if line[0] in "xX" and model.lower() in defined:
            name, device = _stack(number, line, defined[model.lower()])
        elif STACK_NAME.search(model):
            raise NetlistError(f"line {number}: {tokens[0]} is an instance of {model}, "
                               f"but the file defines no subcircuit {model}")
        else:
            name, device = _device(number, line)
        if name in devices:
            raise NetlistError(f"line {number}: device {name} appears twice")
        devices[name] = device
    if not devices:
        raise NetlistError(f"{netlist_path}: subcircuit holds no devices")
    return devices


def top_elements(netlist_path):
    """Element names of the netlist's first subcircuit, devices and instances alike."""
    names = []
    inside = False
    for number, line in logical_lines(Path(netlist_path).read_text()):
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
        elif lower.startswith(".ends"):
            break
        elif inside and line and not line.startswith(("*", ".")):
            names.append(line.split()[0])
    if not inside:
        raise NetlistError(f"{netlist_path}: no .subckt found")
    if not names:
        raise NetlistError(f"{netlist_path}: the first subcircuit holds no elements")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Netlist a block's xschem schematic")
    parser.add_argument("block")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)
    try:
        path = export(args.kit, args.block, args.out)
        count = len(top_elements(path))
    except Exception as error:
        print(f"netlist: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"netlist: {path} with {count} elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
