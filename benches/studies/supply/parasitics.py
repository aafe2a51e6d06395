"""Parasitic shares of the section's supply ripple"""

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from echolattice.kit import Kit, KitError  # noqa: E402
from echolattice.netlist import NetlistError, logical_lines  # noqa: E402
from run import CORNERS, FIGURE, number, print_table, write_csv  # noqa: E402

DEFAULT_NETLIST = ROOT / "build" / "extracted" / "sos_lowpass.spice"
DEFAULT_OUT = ROOT / "build" / "studies" / "supply" / "parasitics"
SUBCKT = "sos_lowpass"
PORTS = ("VDD", "VSS", "VIN", "VOUT", "IB1", "IB2")

# Operating point and frequency
VIN = 1.2
F_RIPPLE = 1e3

# Checks
MIN_FF = 0.5
TOP = 20
READBACK_TOLERANCE = 1e-9
REPEAT_TOLERANCE = 1e-6

# Run
NGSPICE_HANG_GUARD_S = 900
PROGRESS_INTERVAL_S = 15
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE = re.compile(r"^\s*error|fatal|aborted", re.I | re.M)
SPICE_VALUE = re.compile(rf"({FIGURE.pattern})(meg|[tgkmunpf])?", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
RESULT = re.compile(r"^(base|again|cap_\d+)_(re|im|c) = (.*?)\s*$", re.M)

Capacitor = namedtuple("Capacitor", "name net_a net_b farads")


class StudyError(RuntimeError):
    pass


# Netlist

def spice_value(text, where):
    match = SPICE_VALUE.fullmatch(text)
    if match is None:
        raise StudyError(f"{where}: {text} is not a plain SPICE number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text} is not finite")
    return value


def subcircuit_body(text):
    """The logical lines of sos_lowpass between its .subckt and .ends, after checking its ports."""
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    starts = [k for k, (_, line) in enumerate(lines) if re.match(rf"\.subckt\s+{SUBCKT}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise StudyError(f"the netlist has {len(starts)} .subckt {SUBCKT} lines, expected one")
    start = starts[0]
    ports = tuple(token.upper() for token in lines[start][1].split()[2:])
    if ports != PORTS:
        raise StudyError(f".subckt {SUBCKT} has ports {' '.join(ports) or 'none'}, expected {' '.join(PORTS)}")
    ends = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k][1], re.I)), None)
    if ends is None:
        raise StudyError(f".subckt {SUBCKT} has no .ends")
    return lines[start + 1:ends], lines[:start] + lines[ends + 1:]


def capacitors(text, min_ff=MIN_FF):
    """Capacitors of sos_lowpass of at least MIN_FF, those below it, and the count of any outside it."""
    body, rest = subcircuit_body(text)
    kept, skipped, names = [], [], set()
    for number, line in body:
        if not line or line[0].lower() != "c":
            continue
        tokens = line.split()
        where = f"line {number}"
        if len(tokens) != 4:
            raise StudyError(f"{where}: capacitor line is not NAME NET NET VALUE: {line}")
        if tokens[0].lower() in names:
            raise StudyError(f"{where}: capacitor {tokens[0]} appears twice")
        names.add(tokens[0].lower())
        capacitor = Capacitor(tokens[0], tokens[1], tokens[2], spice_value(tokens[3], where))
        (kept if capacitor.farads >= min_ff * 1e-15 else skipped).append(capacitor)
    if not kept:
        raise StudyError(f".subckt {SUBCKT} holds no capacitor of at least {min_ff:g} fF "
                         f"({len(skipped)} below it)")
    outside = sum(1 for _, line in rest if line[:1].lower() == "c")
    return kept, skipped, outside


# Deck

def instance(capacitor):
    return f"c.xdut.{capacitor.name.lower()}"


def deck(models, corner, netlist, iref, kept):
    """One ngspice deck that reads VOUT/VDD at the base and with each capacitor in turn set to 0."""
    vdd, temp = CORNERS[corner]
    lines = [
        "sos_lowpass parasitic shares of VOUT/VDD",
        f".lib {models} {corner}",
        f".temp {temp}",
        f".include {netlist}",
        "",
        "* Resolve sub-nanoampere bias currents",
        ".options gmin=1e-15 reltol=1e-5 abstol=1e-16",
        "",
        f"vsup vdd 0 dc {vdd} ac 1",
        f"vin vin 0 dc {VIN} ac 0",
        "",
        "* Section with both sinks at the trimmed bias",
        f"xdut vdd 0 vin vout ib1 ib2 {SUBCKT}",
        f"i1 ib1 0 dc {iref:.9e}",
        f"i2 ib2 0 dc {iref:.9e}",
        "",
        ".nodeset v(xdut.v1)=1.2 v(vout)=1.2",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Print with full precision, since shares of small capacitors are small differences",
        "set numdgt=15",
        "",
        "* base",
        f"ac lin 1 {F_RIPPLE:g} {F_RIPPLE:g}",
        "let base_re = vr(vout)",
        "let base_im = vi(vout)",
        "print base_re base_im",
        "destroy all",
    ]

    # Remove each capacitor in turn
    for k, capacitor in enumerate(kept):
        lines += [
            "",
            f"* {capacitor.name} {capacitor.net_a} {capacitor.net_b}",
            f"let cap_{k}_c = @{instance(capacitor)}[capacitance]",
            f"print cap_{k}_c",
            f"alter {instance(capacitor)} = 0",
            f"ac lin 1 {F_RIPPLE:g} {F_RIPPLE:g}",
            f"let cap_{k}_re = vr(vout)",
            f"let cap_{k}_im = vi(vout)",
            f"print cap_{k}_re cap_{k}_im",
            f"alter {instance(capacitor)} = {capacitor.farads!r}",
            "destroy all",
        ]

    # Repeat the base to show that every capacitor was put back
    lines += [
        "",
        "* base again",
        f"ac lin 1 {F_RIPPLE:g} {F_RIPPLE:g}",
        "let again_re = vr(vout)",
        "let again_im = vi(vout)",
        "print again_re again_im",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Simulation

def simulate(run_dir, text, count):
    """Run the deck in RUN_DIR with one ngspice thread, print progress and return the log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "deck.sp").write_text(text)
    log_path = run_dir / "run.log"
    start = time.monotonic()
    last_report = start
    with open(log_path, "w") as log_file:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=log_file,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise StudyError("ngspice is not on PATH") from None

        # Wait for ngspice and report how many capacitors it has done
        while process.poll() is None:
            time.sleep(1)
            now = time.monotonic()
            if now - start > NGSPICE_HANG_GUARD_S:
                process.kill()
                process.wait()
                raise StudyError(f"ngspice did not finish {run_dir / 'deck.sp'} within {NGSPICE_HANG_GUARD_S} s")
            if now - last_report >= PROGRESS_INTERVAL_S:
                last_report = now
                done = len(re.findall(r"^cap_\d+_im = ", log_path.read_text(), re.M))
                print(f"  {now - start:.0f} s: {done} of {count} capacitors", flush=True)
    log = log_path.read_text()
    if process.returncode != 0 or FAILURE.search(log):
        raise StudyError(f"ngspice failed on {run_dir / 'deck.sp'}, see {log_path}")
    print(f"  ngspice finished in {time.monotonic() - start:.0f} s", flush=True)
    return log


def parse_results(log, kept):
    """The base VOUT/VDD, the base repeated, and VOUT/VDD without each capacitor, from every printed line."""
    values = {}
    for line in re.findall(r"^(?:base|again|cap)_\S*.*$", log, re.M):
        match = RESULT.fullmatch(line)
        if match is None:
            raise StudyError(f"ngspice printed a line that does not read NAME = NUMBER: {line}")
        key, part, text = match.groups()
        if not FIGURE.fullmatch(text):
            raise StudyError(f"ngspice printed {key}_{part} = {text}, which is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise StudyError(f"ngspice printed {key}_{part} = {text}")
        if (key, part) in values:
            raise StudyError(f"ngspice printed {key}_{part} twice")
        values[(key, part)] = value

    # Check that every line is there and no other
    expected = [("base", "re"), ("base", "im"), ("again", "re"), ("again", "im")]
    expected += [(f"cap_{k}", part) for k in range(len(kept)) for part in ("c", "re", "im")]
    missing = [f"{key}_{part}" for key, part in expected if (key, part) not in values]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise StudyError(f"ngspice printed no {shown}")
    extra = sorted(set(values) - set(expected))
    if extra:
        raise StudyError(f"ngspice printed {extra[0][0]}_{extra[0][1]}, which the deck does not ask for")

    # Check that ngspice holds the netlist's values
    for k, capacitor in enumerate(kept):
        held = values[(f"cap_{k}", "c")]
        if abs(held - capacitor.farads) > READBACK_TOLERANCE * capacitor.farads:
            raise StudyError(f"ngspice holds {capacitor.name} at {held:g} F, the netlist at {capacitor.farads:g} F")

    # Check the base and that every capacitor was put back
    base = complex(values[("base", "re")], values[("base", "im")])
    again = complex(values[("again", "re")], values[("again", "im")])
    if base == 0:
        raise StudyError("VOUT/VDD is 0 at the base, so no share can be taken")
    if abs(again - base) > REPEAT_TOLERANCE * abs(base):
        raise StudyError(f"VOUT/VDD is {again:.6g} after every capacitor was put back, not the base {base:.6g}")
    without = [complex(values[(f"cap_{k}", "re")], values[(f"cap_{k}", "im")]) for k in range(len(kept))]
    return base, without


# Shares

def share(base, without):
    """The change of VOUT/VDD that a capacitor causes, projected on the base, so that shares add up to |base|."""
    return ((base - without) * base.conjugate()).real / abs(base)


def ranked(kept, base, without):
    """Rows of (capacitor, share), greatest share first and by name where shares are equal."""
    rows = [(capacitor, share(base, response)) for capacitor, response in zip(kept, without)]
    return sorted(rows, key=lambda row: (-row[1], row[0].name.lower()))


# Tables

def share_rows(rows, base):
    magnitude = abs(base)
    return [(capacitor.name, capacitor.net_a, capacitor.net_b, number(capacitor.farads * 1e15, 3),
             number(value * 1e3, 4), number(100 * value / magnitude, 2)) for capacitor, value in rows]


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def not_negative(text):
    value = float(text)
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text} is not a number of at least 0")
    return value


def at_least_one(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a count of at least 1")
    return value


HEADER = ("capacitor", "net_a", "net_b", "c_ff", "share_mv_per_v", "share_pct")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(DEFAULT_NETLIST), help=f"extracted netlist with .subckt {SUBCKT}")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS), help="one locked corner")
    parser.add_argument("--iref-na", required=True, type=positive, help="trimmed current of both bias sinks in nA")
    parser.add_argument("--top", default=TOP, type=at_least_one, help="rows of the printed table")
    parser.add_argument("--min-ff", default=MIN_FF, type=not_negative, help="smallest capacitor studied in fF")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder of the run folders")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    run_dir = Path(args.out).resolve() / args.corner
    iref = args.iref_na * 1e-9

    # Read the capacitors
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} not found")
    kept, skipped, outside = capacitors(netlist.read_text(), args.min_ff)
    models = Kit("sky130A").path("spice_lib")
    print(f"parasitics study: {netlist}, corner {args.corner}, both sinks at {args.iref_na:g} nA", flush=True)
    print(f"  {len(kept)} capacitors of at least {args.min_ff:g} fF, {len(skipped)} below it "
          f"({sum(c.farads for c in skipped) * 1e15:.3f} fF together), not studied", flush=True)
    if outside:
        print(f"  {outside} capacitors outside .subckt {SUBCKT}, not studied", flush=True)

    # Remove the tables of an earlier run, so that a failed run leaves none behind
    for name in ("shares", "summary"):
        (run_dir / f"{name}.csv").unlink(missing_ok=True)

    # Simulate
    print(f"running ngspice in {run_dir}", flush=True)
    log = simulate(run_dir, deck(models, args.corner, netlist, iref, kept), len(kept))
    base, without = parse_results(log, kept)
    rows = ranked(kept, base, without)

    # Write and print the tables
    total = sum(value for _, value in rows)
    magnitude = abs(base)
    summary = [(args.corner, number(args.iref_na, 4), f"{magnitude:.6e}", number(20 * math.log10(magnitude), 2),
                len(kept), len(skipped), f"{total:.6e}", number(100 * total / magnitude, 2))]
    summary_header = ("corner", "iref_na", "base_v_per_v", "base_db", "capacitors", "below_min",
                      "sum_of_shares_v_per_v", "sum_pct")
    write_csv(run_dir / "shares.csv", HEADER, share_rows(rows, base))
    write_csv(run_dir / "summary.csv", summary_header, summary)
    print_table(f"Top {min(args.top, len(rows))} of {len(rows)} shares of |VOUT/VDD| at {F_RIPPLE:g} Hz, "
                "each the change on removing the capacitor, projected on the base",
                HEADER, share_rows(rows[:args.top], base))
    print(f"\nbase |VOUT/VDD| = {magnitude * 1e3:.4f} mV/V = {20 * math.log10(magnitude):.2f} dB")
    print(f"sum of all {len(rows)} shares = {total * 1e3:.4f} mV/V = {100 * total / magnitude:.2f} % of the base")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, KitError, OSError) as error:
        print(f"parasitics study: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
