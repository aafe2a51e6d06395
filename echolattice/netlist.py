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
SCHEMATIC_DIR = REPO / "xschem"
TIMEOUT_S = 120

TOKEN = re.compile(r"""\w+\s*=\s*'[^']*'|\w+\s*=\s*"[^"]*"|\S+""")
PIN = re.compile(r"^B\s+5\s+.*\{[^}]*\bname=(\S+?)[\s}]")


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


def export(kit, block, outdir, schematic_dir=SCHEMATIC_DIR):
    """Netlist xschem/BLOCK.sch into OUTDIR/BLOCK.spice as a .subckt and return its path."""
    kit = kit if isinstance(kit, Kit) else Kit(kit)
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
    nf = _number(params.get("nf", "1"), "nf", where)
    mult = _number(params.get("mult", params.get("m", "1")), "mult", where)
    if "m" in params and _number(params["m"], "m", where) != mult:
        raise NetlistError(f"{where}: device {name} has mult={params.get('mult')} but m={params['m']}")
    if nf != int(nf) or mult != int(mult) or nf < 1 or mult < 1:
        raise NetlistError(f"{where}: device {name} needs whole positive nf and mult")
    return name, dict(
        model=model,
        w=_number(params["w"], "W", where),
        l=_number(params["l"], "L", where),
        nf=int(nf),
        mult=int(mult),
        nets=nets,
    )


def sizes(netlist_path):
    """Return {instance: dict(model, w, l, nf, mult, nets)} for the devices of the netlist's subcircuit."""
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
