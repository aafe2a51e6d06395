"""Supply rejection study of the OTA"""

import argparse
import csv
import hashlib
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from echolattice.kit import Kit, KitError  # noqa: E402
from echolattice.netlist import TOKEN, NetlistError, logical_lines  # noqa: E402

CORNERS = {"tt": (1.8, 27), "ss": (1.62, 0), "ff": (1.98, 70)}
DEFAULT_NETLIST = ROOT / "build" / "sky130A" / "wlr_ota" / "wlr_ota.spice"
DEFAULT_OUT = ROOT / "build" / "studies" / "supply"
SUBCKT = "wlr_ota"

# Kits. On ihp-sg13g2 the capacitor follows the corner as in the locked corners, and the options keep reltol at its
# default, because a tighter one makes the PSP operating point fail below about 1 nA.
KITS = {
    "sky130A": dict(
        corners=CORNERS, level=1.2, ib_start=4e-9, netlist=DEFAULT_NETLIST, out=DEFAULT_OUT,
        options=".options gmin=1e-15 reltol=1e-5 abstol=1e-16",
        capacitors="* MIM units of 0.25 pF, 20 for C1 and 11 for C2, top plate on the signal\n"
                   "xc1 v1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=20 m=20\n"
                   "xc2 vout 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=11 m=11",
        devices=()),
    "ihp-sg13g2": dict(
        corners={"tt": (1.2, 27), "ss": (1.08, 0), "ff": (1.32, 70)}, level=0.6, ib_start=2e-9,
        netlist=ROOT / "build" / "ihp-sg13g2" / "wlr_ota" / "wlr_ota.spice",
        out=ROOT / "build" / "studies" / "supply_sg13g2",
        options=".options gmin=1e-15 abstol=1e-15",
        capacitors="* cap_cmim units of 0.25 pF, 15 for C1 and 11 for C2, top plate on the signal\n"
                   "xc1 v1 0 cap_cmim w=12.86u l=12.86u m=15\n"
                   "xc2 vout 0 cap_cmim w=12.86u l=12.86u m=11",
        devices=("sg13_lv_nmos", "sg13_lv_pmos"),
        capacitor_corners={"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}),
}

# Operating point and frequencies
VIN = 1.2
VOUT = 1.2
F_TARGET = 1e3
F_HIGH = 1e6

# Trim limits
F0_TOLERANCE = 0.005
TRIM_STEPS = 10
IB_START = 4e-9
IB_MIN = 0.05e-9
IB_MAX = 200e-9

# Runs
PARALLEL_RUNS = 3
NGSPICE_HANG_GUARD_S = 900
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE = re.compile(r"^\s*error|fatal|aborted", re.I | re.M)
FIGURE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# Devices
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
STACK = ("XNO2", "XNC2")
OTHER_STACK = ("XNO1", "XNC1")
STACK_PROBE = "VSTACKPROBE"
STACK_SINK = "ISTACKSINK"
STACK_ITEM = "+".join(STACK)

TRIM_FIGURES = ("trimmed", "trim_steps", "f0_hz", "ib_a")
TABLES = ("netlist", "trim", "admittance", "stacks", "shares", "section")
SECTION_FIGURES = ("vdd_1k_db", "vdd_1m_db", "vin_1k_db", "vin_1m_db")


class StudyError(RuntimeError):
    pass


# Ngspice output

def parse_figures(log, names):
    """Read each named figure from lines of NAME = VALUE, exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise StudyError(f"ngspice printed {len(found)} lines of {name} = <number>, expected one")
        if not FIGURE.fullmatch(found[0]):
            raise StudyError(f"ngspice printed {name} = {found[0]}, which is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise StudyError(f"ngspice printed {name} = {found[0]}")
        values[name] = value
    return values


def conductance_capacitance(y_real, y_imag, frequency):
    """G and the effective capacitance Im(Y) / (2 pi f) of an admittance from VDD into OUT.

    Y is the current pushed into OUT per volt on VDD, so a positive C means that OUT gains charge
    when VDD rises, as through a capacitor from VDD to OUT.
    """
    if not frequency > 0:
        raise StudyError(f"frequency {frequency} Hz is not positive")
    return y_real, y_imag / (2 * math.pi * frequency)


def check_trim(values, corner):
    """Fail a trim that ngspice did not report as converged, or whose f0 is off the target."""
    steps = int(values["trim_steps"])
    if values["trimmed"] != 1:
        raise StudyError(f"{corner}: the trim did not reach f0 = {F_TARGET:g} Hz within {steps} of {TRIM_STEPS} steps "
                         f"(last f0 {values['f0_hz']:g} Hz at IB {values['ib_a']:g} A)")
    error = abs(values["f0_hz"] / F_TARGET - 1)
    if not error < F0_TOLERANCE:
        raise StudyError(f"{corner}: f0 {values['f0_hz']:g} Hz is {error:.2%} from {F_TARGET:g} Hz, "
                         f"outside {F0_TOLERANCE:.1%}")
    if not IB_MIN <= values["ib_a"] <= IB_MAX:
        raise StudyError(f"{corner}: IB {values['ib_a']:g} A is outside {IB_MIN:g} A to {IB_MAX:g} A")
    return values


# Netlist rewriting

def _device_lines(text):
    """Logical lines of the netlist, each with its tokens when it is an instance line."""
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    result = []
    for _, line in lines:
        is_device = bool(line) and line[0].lower() in "xm"
        result.append((line, TOKEN.findall(line) if is_device else None))
    return result


def _nets(tokens):
    first_param = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    return tokens[1:first_param - 1]


def _key(token):
    return token.split("=", 1)[0].strip().lower() if "=" in token else None


def _find(lines, instance):
    matches = [k for k, (_, tokens) in enumerate(lines) if tokens and tokens[0].upper() == instance.upper()]
    if len(matches) != 1:
        raise StudyError(f"the netlist has {len(matches)} instances named {instance}, expected one")
    return matches[0]


def _join(lines):
    return "\n".join(line for line, _ in lines) + "\n"


def _insert_before_ends(lines, new_line):
    ends = [k for k, (line, _) in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise StudyError(f"the netlist has {len(ends)} .ends lines, expected one")
    lines.insert(ends[0], (new_line, None))


def _model(tokens):
    first_param = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    return tokens[first_param - 1]


def junction_instances(text, kit="sky130A"):
    """Instances that carry any of the junction areas and perimeters, in netlist order. The ihp-sg13g2 devices
    compute theirs from W and ng, so every device of the kit counts."""
    models = {model.lower() for model in KITS[kit]["devices"]}
    names = []
    for _, tokens in _device_lines(text):
        if not tokens:
            continue
        if any(_key(token) in JUNCTION_KEYS for token in tokens):
            names.append(tokens[0])
        elif _model(tokens).lower() in models:
            names.append(tokens[0])
    if not names:
        raise StudyError("the netlist has no instance with junction areas")
    return names


def zero_junctions(text, instance, kit="sky130A"):
    """The netlist with ad, as, pd and ps of one instance set to 0.

    An ihp-sg13g2 device computes its junctions when as is 0 or absent, so it gets areas of 1e-49 m2, which the
    model takes as given, and perimeters of 0.
    """
    lines = _device_lines(text)
    k = _find(lines, instance)
    tokens = list(lines[k][1])
    if KITS[kit]["devices"]:
        tokens = [token for token in tokens if _key(token) not in JUNCTION_KEYS]
        tokens += ["as=1e-49", "ad=1e-49", "ps=0", "pd=0"]
        lines[k] = (" ".join(tokens), tokens)
        return _join(lines)
    zeroed = set()
    for position, token in enumerate(tokens):
        key = _key(token)
        if key in JUNCTION_KEYS:
            tokens[position] = f"{key}=0"
            zeroed.add(key)
    missing = sorted(set(JUNCTION_KEYS) - zeroed)
    if missing:
        raise StudyError(f"{instance} has no {', '.join(missing)}")
    lines[k] = (" ".join(tokens), tokens)
    return _join(lines)


def _stack(lines, stack):
    lower_name, upper_name = stack
    lower_k, upper_k = _find(lines, lower_name), _find(lines, upper_name)
    lower, upper = _nets(lines[lower_k][1]), _nets(lines[upper_k][1])
    if len(lower) != 4 or len(upper) != 4:
        raise StudyError(f"{lower_name} and {upper_name} need four nets each (drain, gate, source, bulk)")
    if upper[2].upper() != lower[0].upper():
        raise StudyError(f"{upper_name}'s source {upper[2]} is not {lower_name}'s drain {lower[0]}, "
                         "so they are no stack")
    return lower_k, upper_k, upper[0], lower[2]


def stack_probe(text, stack=STACK):
    """The netlist with a 0 V source in series with the stack's drain, to read its operating current."""
    lines = _device_lines(text)
    _, upper_k, top, _ = _stack(lines, stack)
    tokens = list(lines[upper_k][1])
    tokens[1] = "STACK_PROBE_NODE"
    lines[upper_k] = (" ".join(tokens), tokens)
    _insert_before_ends(lines, f"{STACK_PROBE} {top} STACK_PROBE_NODE 0")
    return _join(lines)


def stack_sink(text, current, stack=STACK):
    """The netlist with the stack replaced by an ideal DC sink of its operating current (a study probe only)."""
    if not (math.isfinite(current) and current > 0):
        raise StudyError(f"the stack's operating current {current} A is not a positive number")
    lines = _device_lines(text)
    lower_k, upper_k, top, bottom = _stack(lines, stack)
    kept = [line for k, line in enumerate(lines) if k not in (lower_k, upper_k)]
    _insert_before_ends(kept, f"{STACK_SINK} {top} {bottom} DC {current:.9e}")
    return _join(kept)


def shares(total, zeroed, without_stack):
    """Rows of (item, kind, G, C) that add up to the total admittance.

    total and without_stack are (G, C); zeroed maps each instance to (G, C) with its junctions at 0.
    The stack's probe removes the stack's own junctions too, so its row keeps only what lies beyond them.
    """
    missing = [name for name in STACK if name not in zeroed]
    if missing:
        raise StudyError(f"no junction share of {', '.join(missing)}, which the stack's row needs")
    rows = [(name, "junctions", total[0] - g, total[1] - c) for name, (g, c) in zeroed.items()]
    stack_g = total[0] - without_stack[0] - sum(total[0] - zeroed[name][0] for name in STACK)
    stack_c = total[1] - without_stack[1] - sum(total[1] - zeroed[name][1] for name in STACK)
    rows.append((STACK_ITEM, "path beyond its junctions", stack_g, stack_c))
    rows.append(("remainder", "the rest",
                 total[0] - sum(row[2] for row in rows), total[1] - sum(row[3] for row in rows)))
    return rows


# Provenance

def git_blob(path):
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()


def provenance(netlist):
    """Netlist checksum and the schematic that xschem named in its first line."""
    text = netlist.read_text()
    record = dict(netlist=str(netlist), netlist_sha256=hashlib.sha256(text.encode()).hexdigest(),
                  schematic="", schematic_blob="")
    match = re.match(r"\*\* sch_path: (\S+)", text)
    if match:
        schematic = Path(match.group(1))
        record["schematic"] = str(schematic)
        if schematic.is_file():
            if schematic.stat().st_mtime > netlist.stat().st_mtime:
                raise StudyError(f"{netlist} is older than its schematic {schematic}, netlist it again "
                                 "(make ota-sky130A for the default netlist)")
            record["schematic_blob"] = git_blob(schematic)
    return record


# Simulation

def spiceinit(kit):
    """The .spiceinit of a run: the kit's own on ihp-sg13g2, which loads the PSP models, with one thread."""
    if kit == "sky130A":
        return SPICEINIT
    path = Path(Kit(kit).path("spice_init"))
    if not path.is_file():
        raise StudyError(f"the kit's {path} is missing")
    return path.read_text() + "\nset num_threads=1\n"


def simulate(deck_name, run_dir, values, kit="sky130A"):
    """Run one deck in its own folder with one ngspice thread and return the log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit(kit))
    deck = (HERE / deck_name).read_text().format(**values)
    (run_dir / deck_name).write_text(deck)
    environment = dict(os.environ, PDK=kit) if kit != "sky130A" else None
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, capture_output=True, text=True,
                                timeout=NGSPICE_HANG_GUARD_S, env=environment)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice did not finish {run_dir / deck_name} within {NGSPICE_HANG_GUARD_S} s") from None
    log = result.stdout + result.stderr
    (run_dir / "run.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise StudyError(f"ngspice failed on {run_dir / deck_name}, see {run_dir / 'run.log'}")
    return log


def models_of(kit):
    """The model file on sky130A, the model folder on ihp-sg13g2."""
    if kit == "sky130A":
        return Kit(kit).path("spice_lib")
    return str(Path(Kit(kit).path("spice_init")).parent / "models")


def _common(models, corner, netlist, kit="sky130A"):
    settings = KITS[kit]
    vdd, temp = settings["corners"][corner]
    if kit == "sky130A":
        libraries = f".lib {models} {corner}"
    else:
        libraries = (f".lib {models}/cornerMOSlv.lib mos_{corner}\n"
                     f".lib {models}/cornerCAP.lib {settings['capacitor_corners'][corner]}")
    return dict(libraries=libraries, options=settings["options"], capacitors=settings["capacitors"],
                corner=corner, temp=temp, vdd=vdd, vin=settings["level"], vout=settings["level"],
                netlist=Path(netlist).resolve())


def trim_section(models, netlist, corner, run_dir, kit="sky130A"):
    """Trim the section to f0 at equal bias, then read its response to VIN and to VDD."""
    values = _common(models, corner, netlist, kit)
    values.update(ib_start=f"{KITS[kit]['ib_start']:.6e}", ib_min=f"{IB_MIN:.6e}", ib_max=f"{IB_MAX:.6e}",
                  max_steps=TRIM_STEPS, tolerance=F0_TOLERANCE, f_target=f"{F_TARGET:g}", f_high=f"{F_HIGH:g}",
                  f_start=f"{F_TARGET / 100:g}", f_stop=f"{F_TARGET * 100:g}")
    log = simulate("section.sp", run_dir, values, kit)
    for line in re.findall(r"^trim step .*$", log, re.M):
        print(f"  {corner}: {line}", flush=True)
    result = check_trim(parse_figures(log, TRIM_FIGURES), corner)
    result.update(parse_figures(log, SECTION_FIGURES))
    return result


def admittance(models, netlist, corner, ib, run_dir, kit="sky130A"):
    """G and C from VDD into OUT of one OTA at F_TARGET, OUT and the inputs held."""
    values = _common(models, corner, netlist, kit)
    values.update(ib=f"{ib:.9e}", frequency=f"{F_TARGET:g}")
    figures = parse_figures(simulate("admittance.sp", run_dir, values, kit), ("y_real", "y_imag"))
    return conductance_capacitance(figures["y_real"], figures["y_imag"], F_TARGET)


def stack_current(models, netlist, corner, ib, run_dir, kit="sky130A"):
    values = _common(models, corner, netlist, kit)
    values.update(ib=f"{ib:.9e}", probe=STACK_PROBE.lower())
    current = parse_figures(simulate("stack_current.sp", run_dir, values, kit), ("stack_a",))["stack_a"]
    if not current > 0:
        raise StudyError(f"{corner}: the stack carries {current} A, not a positive current")
    return current


def in_parallel(jobs):
    """Run (label, function, arguments) jobs, at most PARALLEL_RUNS at once, and return results by label."""
    def run(job):
        label, function, arguments = job
        result = function(*arguments)
        print(f"  done {' '.join(label) if isinstance(label, tuple) else label}", flush=True)
        return label, result

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return dict(pool.map(run, jobs))


# Tables

def number(value, digits):
    """A figure with fixed decimals that never reads -0."""
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}", flush=True)


def print_table(title, header, rows):
    cells = [[str(value) for value in row] for row in rows]
    widths = [max(len(name), *(len(row[k]) for row in cells)) for k, name in enumerate(header)]
    print(f"\n{title}")
    print("  ".join(name.ljust(width) for name, width in zip(header, widths)))
    for row in cells:
        print("  ".join(value.rjust(width) if FIGURE.fullmatch(value) else value.ljust(width)
                        for value, width in zip(row, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130A", choices=sorted(KITS))
    parser.add_argument("--netlist", help="OTA netlist with .subckt wlr_ota (default: the kit's schematic netlist)")
    parser.add_argument("--corners", default="tt,ss,ff", help="comma-separated locked corners")
    parser.add_argument("--out", help="run folder and tables (default: build/studies/supply, or supply_sg13g2)")
    args = parser.parse_args(argv)
    kit = args.kit
    settings = KITS[kit]
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in settings["corners"]]
    if unknown or len(set(corners)) != len(corners):
        parser.error(f"corners must be distinct names among {', '.join(settings['corners'])}, not {args.corners}")
    netlist = Path(args.netlist or settings["netlist"]).resolve()
    out = Path(args.out or settings["out"]).resolve()
    level = settings["level"]

    # Check the netlist
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} not found")
    text = netlist.read_text()
    if not re.search(rf"^\.subckt\s+{SUBCKT}\b", text, re.M | re.I):
        raise StudyError(f"{netlist} has no .subckt {SUBCKT}")
    source = provenance(netlist)
    instances = junction_instances(text, kit)
    models = models_of(kit)
    print(f"supply study on {kit}: {netlist}, corners {', '.join(corners)}, {len(instances)} instances with junctions",
          flush=True)
    if source["schematic_blob"]:
        print(f"  schematic {source['schematic']}, git blob {source['schematic_blob']}", flush=True)

    # Remove the tables of an earlier run, so that a failed run leaves none behind
    for name in TABLES:
        (out / f"{name}.csv").unlink(missing_ok=True)

    # Write the copies without junctions and with the stack probes
    copies = out / "netlists"
    copies.mkdir(parents=True, exist_ok=True)
    for name in instances:
        (copies / f"zero_{name}.spice").write_text(zero_junctions(text, name, kit))
    stacks = {"stack": STACK, "other_stack": OTHER_STACK}
    for key, stack in stacks.items():
        (copies / f"{key}_probe.spice").write_text(stack_probe(text, stack))

    # Trim the section at each corner
    print("trimming the section", flush=True)
    trims = in_parallel([(corner, trim_section, (models, netlist, corner, out / corner / "section", kit))
                         for corner in corners])

    # Read the stacks' operating currents at the trimmed bias
    print("reading the operating current of each output stack", flush=True)
    currents = in_parallel([((corner, key), stack_current,
                             (models, copies / f"{key}_probe.spice", corner, trims[corner]["ib_a"],
                              out / corner / f"{key}_current", kit))
                            for corner in corners for key in stacks])
    for (corner, key), current in currents.items():
        (copies / f"{key}_sink_{corner}.spice").write_text(stack_sink(text, current, stacks[key]))

    # Measure the admittance of the netlist and of every copy
    print("measuring the admittance from VDD into OUT", flush=True)
    jobs = []
    for corner in corners:
        ib = trims[corner]["ib_a"]
        jobs.append(((corner, "total"), admittance, (models, netlist, corner, ib, out / corner / "total", kit)))
        for key in stacks:
            jobs.append(((corner, key), admittance,
                         (models, copies / f"{key}_sink_{corner}.spice", corner, ib, out / corner / f"{key}_sink",
                          kit)))
        for name in instances:
            jobs.append(((corner, name), admittance,
                         (models, copies / f"zero_{name}.spice", corner, ib, out / corner / f"zero_{name}", kit)))
    measured = in_parallel(jobs)

    # Build the tables
    trim_rows, admittance_rows, stack_rows, share_rows, section_rows = [], [], [], [], []
    for corner in corners:
        vdd, temp = settings["corners"][corner]
        t = trims[corner]
        total = measured[(corner, "total")]
        trim_rows.append((corner, vdd, temp, number(t["ib_a"] * 1e9, 4), number(t["f0_hz"], 2), int(t["trim_steps"])))
        admittance_rows.append((corner, number(t["ib_a"] * 1e9, 4), number(total[0] * 1e12, 3),
                                number(total[1] * 1e15, 3)))
        for key, stack in stacks.items():
            g, c = measured[(corner, key)]
            stack_rows.append((corner, "+".join(stack), number(currents[(corner, key)] * 1e9, 4),
                               number((total[0] - g) * 1e12, 3), number((total[1] - c) * 1e15, 3)))
        zeroed = {name: measured[(corner, name)] for name in instances}
        for item, kind, g, c in shares(total, zeroed, measured[(corner, "stack")]):
            share_rows.append((corner, item, kind, number(g * 1e12, 3), number(c * 1e15, 3)))
        share_rows.append((corner, "total", "measured", number(total[0] * 1e12, 3), number(total[1] * 1e15, 3)))
        section_rows.append((corner, number(t["vin_1k_db"], 2), number(t["vdd_1k_db"], 2),
                             number(t["vin_1k_db"] - t["vdd_1k_db"], 2), number(t["vin_1m_db"], 2),
                             number(t["vdd_1m_db"], 2)))

    tables = [
        ("netlist", "Netlist", ("netlist", "netlist_sha256", "schematic", "schematic_blob"),
         [tuple(source.values())]),
        ("trim", "Section trimmed to f0 = 1 kHz at equal bias",
         ("corner", "vdd_v", "temp_c", "ib_na", "f0_hz", "trim_steps"), trim_rows),
        ("admittance", f"Admittance from VDD into OUT at 1 kHz, OUT held at {level:g} V",
         ("corner", "ib_na", "g_ps", "c_ff"), admittance_rows),
        ("stacks", "Output stacks replaced by an ideal sink of their operating current",
         ("corner", "stack", "current_na", "share_g_ps", "share_c_ff"), stack_rows),
        ("shares", "Shares of the admittance, each the total minus the copy without the item",
         ("corner", "item", "kind", "g_ps", "c_ff"), share_rows),
        ("section", "Section at the trimmed bias",
         ("corner", "vout_vin_1k_db", "vout_vdd_1k_db", "psrr_1k_db", "vout_vin_1m_db", "vout_vdd_1m_db"),
         section_rows),
    ]
    for name, _, header, rows in tables:
        write_csv(out / f"{name}.csv", header, rows)
    for _, title, header, rows in tables:
        print_table(title, header, rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, NetlistError, KitError, OSError) as error:
        print(f"supply study: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
