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

    # Add the schematic folder to the library path so that project symbols resolve
    library = Path(schematic_dir).resolve()
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", kit.path("xschemrc"),
        "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH {{:{library}}}",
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


def _device(number, line):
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
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device {name} has no {key.upper()}")
    if "nf" in params and "ng" in params:
        raise NetlistError(f"{where}: device {name} has both nf and ng")
    nf = _number(params.get("nf", params.get("ng", "1")), "nf", where)
    mult = _number(params.get("mult", params.get("m", "1")), "mult", where)
    if "m" in params and _number(params["m"], "m", where) != mult:
        raise NetlistError(f"{where}: device {name} has mult={params.get('mult')} but m={params['m']}")
    if nf != int(nf) or mult != int(mult) or nf < 1 or mult < 1:
        raise NetlistError(f"{where}: device {name} needs whole positive nf and mult")
    return name, dict(
        model=model,
        w=_length_um(params["w"], "W", model, where),
        l=_length_um(params["l"], "L", model, where),
        nf=int(nf),
        mult=int(mult),
        nets=nets,
    )


def sizes(netlist_path):
    """Return {instance: dict(model, w, l, nf, mult, nets)} for the devices of the netlist's subcircuit.

    w and l are in um, w is the total over the nf fingers (ng on ihp-sg13g2) and mult the number of units.
    """
    text = Path(netlist_path).read_text()
    devices = {}
    inside = False
    seen_subckt = False
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: nested .subckt")
            inside = seen_subckt = True
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            inside = False
            continue
        if lower.startswith(".end"):
            continue
        if not inside:
            raise NetlistError(f"line {number}: unexpected line outside a subcircuit: {line}")
        if lower[0] not in "xm":
            raise NetlistError(f"line {number}: cannot parse line: {line}")
        name, device = _device(number, line)
        if name in devices:
            raise NetlistError(f"line {number}: device {name} appears twice")
        devices[name] = device
    if not seen_subckt:
        raise NetlistError(f"{netlist_path}: no .subckt found")
    if inside:
        raise NetlistError(f"{netlist_path}: .subckt without .ends")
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
