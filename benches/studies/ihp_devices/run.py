"""Device studies on ihp-sg13g2: mismatch per area and leakage at Vgs = 0"""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from echolattice.kit import Kit, KitError  # noqa: E402

KIT = "ihp-sg13g2"
DEFAULT_OUT = ROOT / "build" / "studies" / "ihp_devices"
PARTS = ("mismatch", "offset", "seeds", "leakage")

# Mismatch conditions
VDD = 1.2
VDS = 0.6
MISMATCH_TEMP = 27
PAIRS = 200
PAIRS_PER_RUN = 40
SEED = 1
OTHER_SEED = 2
CURRENTS = (1e-9, 10e-9, 100e-9)
KINDS = ("nmos", "pmos")

# Geometries as (W um, L um, fingers, devices in series), W the total over the fingers. The NMOS stacks give
# the small W/L that weak inversion at 1 nA needs, since a wide NMOS passes about that much at Vgs = 0. PMOS
# stacks are left out because their operating point at 1 nA does not converge to the reference current.
GEOMETRIES = {
    "nmos": ((4, 10, 1, 1), (20, 2, 2, 1), (10, 10, 1, 1), (2, 10, 1, 5), (20, 10, 2, 1), (4, 10, 1, 5),
             (42, 10, 6, 1), (4.2, 10, 1, 10)),
    "pmos": ((4, 10, 1, 1), (20, 2, 2, 1), (10, 10, 1, 1), (20, 5, 2, 1), (20, 10, 2, 1), (40, 5, 4, 1),
             (42, 10, 6, 1), (84, 5, 12, 1)),
}
CURRENT_STEP = 1.1
SEED_CHECK = ("pmos", (10, 10, 1, 1), 10e-9)

# Leakage conditions as (label, model section, temperature)
LEAKAGE_CORNERS = (("ff_70C", "mos_ff", 70), ("tt_27C", "mos_tt", 27))
LEAKAGE_VDS = (0.6, 1.32)
LEAKAGE_SINGLES = [(w, l) for w in (0.5, 1, 2, 4) for l in (1, 2, 4, 10)]
LEAKAGE_STACKS = [(w, 10, count) for count in (2, 4) for w in (0.5, 1, 2, 4)]

# Runs
PARALLEL_RUNS = 3
NGSPICE_HANG_GUARD_S = 600
# A run that needed the transient operating point is not trusted: on many PSP devices it settles on currents
# several times off.
FAILURE = re.compile(r"^\s*error|fatal|aborted|timestep too small|transient op started", re.I | re.M)
FIGURE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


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


def sigma(values):
    """Sample standard deviation with n - 1, of at least two finite values."""
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"{len(values)} values give no sigma")
    if not all(math.isfinite(value) for value in values):
        raise StudyError("a value is not finite")
    return statistics.stdev(values)


def ratio_errors(log, pairs):
    """Ia / Ib - 1 of every pair, from same-signed nonzero currents."""
    names = [f"{side}_{k}" for k in range(1, pairs + 1) for side in ("ia", "ib")]
    currents = parse_figures(log, names)
    errors = []
    for k in range(1, pairs + 1):
        a, b = currents[f"ia_{k}"], currents[f"ib_{k}"]
        if a == 0 or b == 0 or (a > 0) != (b > 0):
            raise StudyError(f"pair {k} carries {a} A and {b} A, not two currents of one sign")
        errors.append(a / b - 1)
    return errors, [abs(currents[f"ia_{k}"]) for k in range(1, pairs + 1)]


def gm_over_id(vgate, vgate_up, step=CURRENT_STEP):
    """gm / Id of the reference from its gate voltage at two currents, exact for an exponential device."""
    if vgate_up == vgate:
        raise StudyError(f"the gate stayed at {vgate} V when the reference current rose")
    return math.log(step) / abs(vgate_up - vgate)


def offsets(log, pairs):
    """Va - Vb of every pair of diodes."""
    figures = parse_figures(log, [f"dv_{k}" for k in range(1, pairs + 1)])
    return [figures[f"dv_{k}"] for k in range(1, pairs + 1)]


# Decks

def device_name(kind):
    return Kit(KIT).device_name(kind)


def models_dir():
    return Path(Kit(KIT).path("spice_init")).parent / "models"


def stack_lines(name, drain, gate, source, geometry, device, extra=""):
    """Instance lines of one device or series stack from drain to source, bulk on the source."""
    w, l, ng, series = geometry
    lines = []
    for j in range(1, series + 1):
        top = drain if j == 1 else f"{name}_{j - 1}"
        bottom = source if j == series else f"{name}_{j}"
        lines.append(f"x{name}_{j} {top} {gate} {bottom} {source} {device} w={w:g}u l={l:g}u ng={ng}{extra}")
    return lines


def reference_deck(kind, geometry, current):
    """The deck of one diode without mismatch, at the current and a tenth above it."""
    device = device_name(kind)
    source = "0" if kind == "nmos" else "vdd"
    reference = stack_lines("ref", "g", "g", source, geometry, device, " mm_ok=0")
    iref = ("vdd", "g") if kind == "nmos" else ("g", "0")
    return (HERE / "reference.sp").read_text().format(
        device=device, models=models_dir(), temp=MISMATCH_TEMP, vdd=VDD, reference="\n".join(reference),
        iref_from=iref[0], iref_to=iref[1], current=f"{current:.6e}", current_up=f"{current * CURRENT_STEP:.6e}")


def mismatch_deck(kind, geometry, vgate, seed, pairs):
    """The ratio deck for one device kind and size at a fixed gate voltage, with pairs drawn under one seed."""
    device = device_name(kind)
    source = "0" if kind == "nmos" else "vdd"
    drain_voltage = VDS if kind == "nmos" else -VDS
    lines, prints = [], []
    for k in range(1, pairs + 1):
        for side in ("a", "b"):
            lines.append(f"v{side}{k} d{side}{k} {'0' if kind == 'nmos' else 'vdd'} {drain_voltage}")
            lines += stack_lines(f"{side}{k}", f"d{side}{k}", "g", source, geometry, device)
            prints.append(f"let i{side}_{k} = i(v{side}{k})")
            prints.append(f'echo "i{side}_{k} = $&i{side}_{k}"')
    return (HERE / "mismatch.sp").read_text().format(
        device=device, models=models_dir(), seed=seed, temp=MISMATCH_TEMP, vdd=VDD,
        vgate=f"{vgate:.6f}",
        pairs="\n".join(lines), prints="\n".join(prints))


def offset_deck(kind, geometry, current, vgate, seed, pairs):
    """The offset deck: every device a diode fed with the same current."""
    device = device_name(kind)
    rail = "0" if kind == "nmos" else "vdd"
    lines, prints = [], []
    for k in range(1, pairs + 1):
        for side in ("a", "b"):
            node = f"g{side}{k}"
            lines += stack_lines(f"{side}{k}", node, node, rail, geometry, device)
            feed = ("vdd", node) if kind == "nmos" else (node, "0")
            lines.append(f"i{side}{k} {feed[0]} {feed[1]} {current:.6e}")
        prints.append(f"let dv_{k} = v(ga{k}) - v(gb{k})")
        prints.append(f'echo "dv_{k} = $&dv_{k}"')
    nodesets = [f".nodeset v(g{side}{k})={vgate:.6f}" for k in range(1, pairs + 1) for side in ("a", "b")]
    return (HERE / "offset.sp").read_text().format(
        device=device, models=models_dir(), seed=seed, temp=MISMATCH_TEMP, vdd=VDD,
        pairs="\n".join(lines), nodesets="\n".join(nodesets), prints="\n".join(prints))


def leakage_items():
    """Names and (W, L, devices in series) of every leakage item."""
    items = [(f"w{w:g}_l{l:g}", (w, l, 1)) for w, l in LEAKAGE_SINGLES]
    items += [(f"w{w:g}_l{l:g}_x{count}", (w, l, count)) for w, l, count in LEAKAGE_STACKS]
    return [(name.replace(".", "p"), item) for name, item in items]


def leakage_deck(section, temp):
    device = device_name("nmos")
    lines = []
    for name, (w, l, count) in leakage_items():
        lines.append(f"v_{name} drain d_{name}_1 0")
        for j in range(1, count + 1):
            below = f"d_{name}_{j + 1}" if j < count else "0"
            lines.append(f"x_{name}_{j} d_{name}_{j} 0 {below} 0 {device} w={w}u l={l}u ng=1")
    steps = []
    for step, vds in enumerate(LEAKAGE_VDS):
        steps.append(f"alter vdrain dc = {vds}")
        steps.append("op")
        for name, _ in leakage_items():
            steps.append(f"let leak_{name}_{step} = i(v_{name})")
            steps.append(f'echo "leak_{name}_{step} = $&leak_{name}_{step}"')
    return (HERE / "leakage.sp").read_text().format(
        models=models_dir(), section=section, temp=temp, first_vds=LEAKAGE_VDS[0],
        devices="\n".join(lines), steps="\n".join(steps))


# Simulation

def spiceinit():
    """The kit's .spiceinit with one ngspice thread."""
    path = Path(Kit(KIT).path("spice_init"))
    if not path.is_file():
        raise StudyError(f"the kit's {path} is missing")
    return path.read_text() + "\nset num_threads=1\n"


def simulate(deck, run_dir):
    """Run one deck in its own folder with the kit's .spiceinit and return the log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit())
    (run_dir / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True,
                                timeout=NGSPICE_HANG_GUARD_S, env=environment)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice did not finish {run_dir / 'deck.sp'} within {NGSPICE_HANG_GUARD_S} s") from None
    log = result.stdout + result.stderr
    (run_dir / "run.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise StudyError(f"ngspice failed on {run_dir / 'deck.sp'}, see {run_dir / 'run.log'}")
    return log


def in_parallel(jobs):
    """Run (label, function, arguments) jobs, at most PARALLEL_RUNS at once, and return results by label."""
    def run(job):
        label, function, arguments = job
        result = function(*arguments)
        print(f"  done {label}", flush=True)
        return label, result

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return dict(pool.map(run, jobs))


def geometry_label(geometry):
    w, l, ng, series = geometry
    return f"w{w:g}_l{l:g}_ng{ng}_x{series}"


def measure_reference(kind, geometry, current, run_dir):
    """Gate voltage and gm / Id of the diode without mismatch."""
    figures = parse_figures(simulate(reference_deck(kind, geometry, current), run_dir), ("vgate", "vgate_up"))
    return figures["vgate"], gm_over_id(figures["vgate"], figures["vgate_up"])


def chunks(pairs, seed):
    """(pairs, seed) of each run. A deck of many PSP devices can fail to converge even with every terminal on a
    source, so the pairs are split into runs of at most PAIRS_PER_RUN, each with a seed of its own."""
    counts = [PAIRS_PER_RUN] * (pairs // PAIRS_PER_RUN) + [pairs % PAIRS_PER_RUN] * bool(pairs % PAIRS_PER_RUN)
    return [(count, seed * 100 + k) for k, count in enumerate(counts)]


def measure_ratio(kind, geometry, current, seed, pairs, run_dir):
    vgate, slope = measure_reference(kind, geometry, current, run_dir / "reference")
    errors, currents = [], []
    for count, run_seed in chunks(pairs, seed):
        log = simulate(mismatch_deck(kind, geometry, vgate, run_seed, count), run_dir / f"seed{run_seed}")
        chunk_errors, chunk_currents = ratio_errors(log, count)
        errors += chunk_errors
        currents += chunk_currents
    return dict(sigma=sigma(errors), mean=statistics.fmean(errors), current=statistics.fmean(currents),
                vgate=vgate, gm_over_id=slope)


def measure_offset(kind, geometry, current, seed, pairs, run_dir):
    vgate, _ = measure_reference(kind, geometry, current, run_dir / "reference")
    values = []
    for count, run_seed in chunks(pairs, seed):
        log = simulate(offset_deck(kind, geometry, current, vgate, run_seed, count), run_dir / f"seed{run_seed}")
        values += offsets(log, count)
    return dict(sigma=sigma(values), mean=statistics.fmean(values))


def measure_leakage(section, temp, run_dir):
    log = simulate(leakage_deck(section, temp), run_dir)
    names = [f"leak_{name}_{step}" for name, _ in leakage_items() for step in range(len(LEAKAGE_VDS))]
    figures = parse_figures(log, names)
    for name, value in figures.items():
        if not value > 0:
            raise StudyError(f"{name} = {value} A flows the wrong way or not at all")
    return figures


# Tables

def print_table(title, header, rows):
    cells = [[str(value) for value in row] for row in rows]
    widths = [max(len(name), *(len(row[k]) for row in cells)) for k, name in enumerate(header)]
    print(f"\n{title}")
    print("  ".join(name.ljust(width) for name, width in zip(header, widths)))
    for row in cells:
        print("  ".join(value.rjust(width) if FIGURE.fullmatch(value) else value.ljust(width)
                        for value, width in zip(row, widths)))


def write_table(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(",".join(str(value) for value in row) for row in [header, *rows]) + "\n")


def ratio_rows(results):
    rows = []
    for (kind, geometry, current), figures in sorted(results.items()):
        w, l, ng, series = geometry
        area = w * l * series
        rows.append((kind, f"{w:g}", f"{l:g}", ng, series, f"{area:g}", f"{current * 1e9:g}",
                     f"{figures['current'] * 1e9:.3g}", f"{figures['vgate']:.3f}", f"{figures['gm_over_id']:.1f}",
                     f"{figures['sigma'] * 100:.3f}", f"{figures['sigma'] * 100 * math.sqrt(area):.2f}",
                     f"{figures['sigma'] / figures['gm_over_id'] * 1e3 * math.sqrt(area):.2f}"))
    return rows


def offset_rows(results):
    rows = []
    for (kind, geometry, current), figures in sorted(results.items()):
        w, l, ng, series = geometry
        area = w * l * series
        rows.append((kind, f"{w:g}", f"{l:g}", ng, series, f"{area:g}", f"{current * 1e9:g}",
                     f"{figures['mean'] * 1e3:.3f}", f"{figures['sigma'] * 1e3:.3f}",
                     f"{figures['sigma'] * 1e3 * math.sqrt(area):.2f}"))
    return rows


def deck_seed(base, index):
    """A seed of its own for each deck, so that no two rows share their draws."""
    return base * 1000 + index


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", default=",".join(PARTS), help=f"comma-separated, among {', '.join(PARTS)}")
    parser.add_argument("--pairs", type=int, default=PAIRS, help="pairs per deck, each pair one sample")
    parser.add_argument("--seed", type=int, default=SEED, help="mismatch seed of every deck but the seed check")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="run folders and tables")
    args = parser.parse_args(argv)
    parts = args.parts.split(",")
    if any(part not in PARTS for part in parts) or len(set(parts)) != len(parts):
        parser.error(f"parts must be distinct names among {', '.join(PARTS)}, not {args.parts}")
    if args.pairs < 40:
        parser.error("take at least 40 pairs")
    out = Path(args.out).resolve()
    print(f"ihp device study: {', '.join(parts)}, {args.pairs} pairs per deck, seed {args.seed}, into {out}",
          flush=True)

    for name in ("ratio", "offset", "seeds", "leakage"):
        (out / f"{name}.csv").unlink(missing_ok=True)

    # Current ratio of equal pairs at one gate voltage
    if "mismatch" in parts:
        print("current ratio of equal pairs", flush=True)
        points = [(kind, geometry, current) for kind in KINDS for geometry in GEOMETRIES[kind] for current in CURRENTS]
        jobs = [(point, measure_ratio,
                 (*point, deck_seed(args.seed, index), args.pairs,
                  out / "ratio" / point[0] / geometry_label(point[1]) / f"{point[2] * 1e9:g}nA"))
                for index, point in enumerate(points)]
        header = ("kind", "w_um", "l_um", "ng", "series", "area_um2", "i_ref_na", "i_mean_na", "vgate_v",
                  "gm_id_per_v", "sigma_pct", "sigma_pct_um", "pair_avt_mv_um")
        rows = ratio_rows(in_parallel(jobs))
        write_table(out / "ratio.csv", header, rows)
        print_table("Ia / Ib - 1 of equal pairs, tt, 27 C, |Vds| 0.6 V, sigma over the pairs", header, rows)

    # Gate voltage offset of equal diode pairs
    if "offset" in parts:
        print("gate voltage offset of equal pairs", flush=True)
        points = [("pmos", geometry, current) for geometry in GEOMETRIES["pmos"] for current in CURRENTS]
        jobs = [(point, measure_offset,
                 (*point, deck_seed(args.seed, 500 + index), args.pairs,
                  out / "offset" / point[0] / geometry_label(point[1]) / f"{point[2] * 1e9:g}nA"))
                for index, point in enumerate(points)]
        header = ("kind", "w_um", "l_um", "ng", "series", "area_um2", "i_na", "mean_mv", "sigma_mv",
                  "sigma_mv_um")
        rows = offset_rows(in_parallel(jobs))
        write_table(out / "offset.csv", header, rows)
        print_table("Va - Vb of equal PMOS diode pairs at one current, tt, 27 C", header, rows)

    # Same seed twice, and another seed
    if "seeds" in parts:
        kind, geometry, current = SEED_CHECK
        print(f"seed check on {kind} {geometry_label(geometry)} at {current * 1e9:g} nA", flush=True)
        runs = (("first", args.seed), ("again", args.seed), ("other", OTHER_SEED))
        jobs = [(label, measure_ratio, (kind, geometry, current, seed, args.pairs, out / "seeds" / label))
                for label, seed in runs]
        results = in_parallel(jobs)
        rows = [(label, seed, f"{results[label]['sigma'] * 100:.6f}", f"{results[label]['mean'] * 100:.6f}")
                for label, seed in runs]
        header = ("run", "seed", "sigma_pct", "mean_pct")
        write_table(out / "seeds.csv", header, rows)
        print_table("Seed check", header, rows)
        if results["first"] != results["again"]:
            raise StudyError("the same seed gave two different draws")
        if results["first"]["sigma"] == results["other"]["sigma"]:
            raise StudyError("another seed gave the same sigma, so the seed does not reach the draw")

    # Drain current at Vgs = 0
    if "leakage" in parts:
        print("drain current at Vgs = 0", flush=True)
        jobs = [(label, measure_leakage, (section, temp, out / "leakage" / label))
                for label, section, temp in LEAKAGE_CORNERS]
        results = in_parallel(jobs)
        header = ("w_um", "l_um", "series", *(f"{label}_{vds:g}v_na" for label, _, _ in LEAKAGE_CORNERS
                                               for vds in LEAKAGE_VDS))
        rows = []
        for name, (w, l, count) in leakage_items():
            rows.append((w, l, count, *(f"{results[label][f'leak_{name}_{step}'] * 1e9:.4g}"
                                        for label, _, _ in LEAKAGE_CORNERS for step in range(len(LEAKAGE_VDS)))))
        write_table(out / "leakage.csv", header, rows)
        print_table("sg13_lv_nmos drain current with the gate at the source (nA)", header, rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, KitError, OSError) as error:
        print(f"ihp device study: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
