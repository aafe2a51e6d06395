"""Corner-crossing study of the section"""

import argparse
import csv
import hashlib
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
TOOL = HERE.relative_to(ROOT) / "run.py"

# Kits with a section under sign-off, each with its configuration
KITS = {"sky130A": "signoff/sos_sky130.toml"}

# Crossings of the specification's ranges
# The temperatures and supplies are the lowest and highest of the locked corners, and res and cap move together.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = ("low", "high")
BASE_CORNER = "tt"

# Benches and the figures that each run must print
BENCHES = {
    "ac": ("peak_100hz_db", "peak_db", "peak_10khz_db", "iref_100hz_na", "iref_na", "iref_10khz_na", "q", "f0_hz"),
    "psrr": ("psrr_1k_db", "iref_na"),
    "inner_margin": ("fwd_bias_max_v", "iref_1khz_na", "iref_10khz_na"),
}
MISMATCH_BENCH = "ac"
MISMATCH_FIGURES = ("peak_100hz_db", "peak_db", "peak_10khz_db")

# Checks against signoff's own runs
REFERENCE_TOLERANCE = 1e-3
REFERENCE_FLOOR = 1e-9
CHECK_SEEDS = (1, 2)

# Points that the mismatch mode takes from the crossings' table
PICKED_POINTS = {"highest_10khz": ("peak_10khz_db", "highest"), "lowest_100hz": ("peak_100hz_db", "lowest")}

# Runs
# The guard only catches a hung ngspice; a bench may take up to 30 minutes.
HANG_GUARD_S = 3600
FAILED = "failed"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=([^=]*)$")
NGSPICE_ERROR = re.compile(r"^\s*(?:error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                           r"unable to open|^\s*undefined parameter|could not find a valid modelname", re.I | re.M)
TRIM_FAILED = re.compile(r"^trim to \S+ Hz failed.*$", re.M)

# Generated tables
DOC_DIR = ROOT / "doc" / "studies"
CROSSINGS_TABLE = "corner_crossings_{kit}.rst.inc"
MISMATCH_TABLE = "corner_crossings_mismatch_{kit}.rst.inc"
TABLE_COLUMNS = (
    ("peak_100hz_db", "ac", 3), ("peak_db", "ac", 3), ("peak_10khz_db", "ac", 3), ("rise_db", None, 3),
    ("psrr_1k_db", "psrr", 2), ("fwd_bias_max_v", "inner_margin", 4),
    ("iref_100hz_na", "ac", 4), ("iref_na", "ac", 4), ("iref_10khz_na", "ac", 3),
)
PEAKS = (("100 Hz", "peak_100hz_db"), ("1 kHz", "peak_db"), ("10 kHz", "peak_10khz_db"))


class StudyError(RuntimeError):
    pass


# Corners and crossings

@dataclass(frozen=True)
class Point:
    """A process, temperature, supply and res and cap corner, with res None for the nominal models."""
    name: str
    process: str
    temp: object
    vdd: object
    res: str = None
    cap: str = None

    def title(self):
        text = f"* run at {self.process}, {self.vdd} V, {self.temp} C"
        return text + (f", res {self.res}, cap {self.cap}" if self.res else "")

    def same_corner(self, other):
        return (self.process, float(self.temp), float(self.vdd), self.res, self.cap) == \
            (other.process, float(other.temp), float(other.vdd), other.res, other.cap)


def crossing_name(process, temp, vdd, rescap):
    return f"{process}_{temp}c_{str(vdd).replace('.', 'v')}_{rescap}"


def crossings(locked):
    """Every crossing of process, the lowest and highest temperature and supply, and res and cap low or high."""
    temps = sorted({corner.temp for corner in locked.values()}, key=float)
    supplies = sorted({corner.vdd for corner in locked.values()}, key=float)
    if len(temps) < 2 or len(supplies) < 2:
        raise StudyError("the locked corners span no range of temperature or supply")
    points = []
    for process in PROCESSES:
        for temp in (temps[0], temps[-1]):
            for vdd in (supplies[0], supplies[-1]):
                for rescap in RESCAP:
                    points.append(Point(crossing_name(process, temp, vdd, rescap), process, temp, vdd, rescap, rescap))
    return points


def locked_twins(points, locked):
    """{crossing name: locked corner name} for the crossings that equal a locked corner."""
    return {point.name: name for point in points for name, corner in locked.items() if point.same_corner(corner)}


# Configuration

def load_config(path):
    """The configuration with its included files merged: {corners: {name: Point}, benches: {name: table}}."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"configuration {path} not found")
    tables = [tomllib.loads(path.read_text())]
    includes = tables[0].get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = ROOT / include
        if not included.is_file():
            raise StudyError(f"{path} includes {include}, which is missing")
        tables.append(tomllib.loads(included.read_text()))
    corners, benches = {}, {}
    for table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = Point(corner["name"], corner["process"], corner["temp"], corner["vdd"],
                                            corner.get("res"), corner.get("cap"))
        for bench in table.get("bench", []):
            benches[bench["name"]] = bench
    if BASE_CORNER not in corners:
        raise StudyError(f"{path} has no corner named {BASE_CORNER}")
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise StudyError(f"{path} has no bench {', '.join(missing)}")
    return dict(corners=corners, benches=benches)


# Deck rewriting
# Each rule gives a loose pattern and the exact lines it must find. Every line that the loose pattern finds
# must be one of the exact lines, in the expected number, so that a changed deck stops the study rather than
# running at the wrong corner.

def _rescap_names(point):
    if point.res is None:
        return "nom", "nom", "typical", "typical"
    return point.res, point.cap, point.res, point.cap


def corner_rules(base, point):
    res, cap, rescap_res, rescap_cap = _rescap_names(base)
    new_res, new_cap, new_rescap_res, new_rescap_cap = _rescap_names(point)
    old_rescap = f"res_{rescap_res}__cap_{rescap_cap}"
    new_rescap = f"res_{new_rescap_res}__cap_{new_rescap_cap}"
    return [
        ("the title", r"^\* run at ", [(re.escape(base.title()), 1, lambda m: point.title())]),
        ("the FET parameters", r"parameters_fet_",
         [(rf"\.include (\S+)/continuous/parameters_fet_{base.process}\.spice", 1,
           lambda m: f".include {m[1]}/continuous/parameters_fet_{point.process}.spice")]),
        ("the resistor parameters", r"parameters_res_",
         [(rf"\.include (\S+)/continuous/parameters_res_{res}\.spice", 1,
           lambda m: f".include {m[1]}/continuous/parameters_res_{new_res}.spice")]),
        ("the capacitor parameters", r"parameters_cap_",
         [(rf"\.include (\S+)/continuous/parameters_cap_{cap}\.spice", 1,
           lambda m: f".include {m[1]}/continuous/parameters_cap_{new_cap}.spice")]),
        ("the process corner", r"/corners/",
         [(rf"\.include (\S+)/corners/{base.process}\.spice", 1,
           lambda m: f".include {m[1]}/corners/{point.process}.spice"),
          (rf"\.include (\S+)/corners/{base.process}/specialized_cells\.spice", 1,
           lambda m: f".include {m[1]}/corners/{point.process}/specialized_cells.spice")]),
        ("the resistor and capacitor corner", r"/rescap/",
         [(rf"\.include (\S+)/rescap/{old_rescap}\.spice", 1, lambda m: f".include {m[1]}/rescap/{new_rescap}.spice"),
          (rf"\.include (\S+)/rescap/{old_rescap}__lin\.spice", 1,
           lambda m: f".include {m[1]}/rescap/{new_rescap}__lin.spice")]),
        ("the temperature", r"(?i)^\s*\.temp\b", [(rf"\.temp {re.escape(str(base.temp))}", 1, lambda m: f".temp {point.temp}")]),
        ("the supply", r"(?i)^\s*\.param\s+vdd\s*=",
         [(rf"\.param vdd={re.escape(str(base.vdd))}", 2, lambda m: f".param vdd={point.vdd}")]),
        ("a model library section", r"(?i)^\s*\.lib\b", []),
        ("a temperature option", r"(?i)^\s*\.options?\b.*\b(temp|tnom)\s*=", []),
    ]


def mismatch_rules(seed):
    if not (isinstance(seed, int) and seed >= 1):
        raise StudyError(f"seed {seed} is not a whole number of 1 or more")
    return [
        ("the mismatch switch", r"MC_MM_SWITCH", [(r"\.param MC_MM_SWITCH=0", 2, lambda m: ".param MC_MM_SWITCH=1")]),
        ("the process variation switch", r"MC_PR_SWITCH", [(r"\.param MC_PR_SWITCH=0", 2, lambda m: m[0])]),
        ("the seed", r"(?i)^\s*\.options?\b.*\bseed\b",
         [(r"\.option seed=1( .*)?", 1, lambda m: f".option seed={seed}{m[1] or ''}")]),
    ]


def apply_rules(text, rules, deck="the deck"):
    lines = text.split("\n")
    for what, loose, exacts in rules:
        found = [k for k, line in enumerate(lines) if re.search(loose, line)]
        expected = sum(count for _, count, _ in exacts)
        shown = " and ".join(f"{count} x '{pattern}'" for pattern, count, _ in exacts) or "none"
        if len(found) != expected:
            raise StudyError(f"{deck}: {len(found)} lines carry {what} (pattern '{loose}'), expected {shown}")
        for pattern, count, replace in exacts:
            hits = [k for k in found if re.fullmatch(pattern, lines[k])]
            if len(hits) != count:
                raise StudyError(f"{deck}: {len(hits)} lines of {what} read '{pattern}', expected {count}; "
                                 f"the lines are {[lines[k] for k in found]}")
            for k in hits:
                lines[k] = replace(re.fullmatch(pattern, lines[k]))
    return "\n".join(lines)


def rewrite_corner(text, base, point, deck="the deck"):
    """The deck of base rewritten to run at point."""
    if not text.startswith(base.title() + "\n"):
        first = text.split("\n", 1)[0]
        raise StudyError(f"{deck}: the first line is '{first}', expected '{base.title()}'")
    return apply_rules(text, corner_rules(base, point), deck)


def rewrite_mismatch(text, seed, deck="the deck"):
    """The deck with mismatch switched on and the given seed."""
    return apply_rules(text, mismatch_rules(seed), deck)


# Figures

def parse_figures(log, expected, where="the run"):
    """{name: value} of every 'name = number' line. Fails on a garbled figure line, a missing expected figure or an
    expected figure printed more than once."""
    figures, counts = {}, {}
    for line in log.split("\n"):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match[1], match[2].strip()
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise StudyError(f"{where}: cannot read the line '{line.strip()}'")
        figures[name] = float(text)
        counts[name] = counts.get(name, 0) + 1
    missing = [name for name in expected if name not in figures]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)}")
    repeated = [name for name in expected if counts[name] > 1]
    if repeated:
        raise StudyError(f"{where}: {', '.join(repeated)} printed more than once")
    return figures


def log_failure(log):
    """The first line of a log that voids the run, or None."""
    for pattern in (NGSPICE_ERROR, TRIM_FAILED):
        match = pattern.search(log)
        if match:
            start = log.rfind("\n", 0, match.start()) + 1
            end = log.find("\n", match.end())
            return log[start:end if end >= 0 else None].strip()
    return None


def compare(figures, reference, names, tolerance=REFERENCE_TOLERANCE):
    """Lines that say where figures differ from the reference by more than the relative tolerance."""
    misses = []
    for name in names:
        if name not in figures or name not in reference:
            misses.append(f"{name} missing")
            continue
        difference = abs(figures[name] - reference[name])
        if difference > max(tolerance * abs(reference[name]), REFERENCE_FLOOR):
            misses.append(f"{name} {figures[name]:.6g} against {reference[name]:.6g}")
    return misses


def largest_difference(figures, reference, names):
    worst = 0.0
    for name in names:
        if reference[name] != 0:
            worst = max(worst, abs(figures[name] - reference[name]) / abs(reference[name]))
    return worst


# Picks and statistics
# Each takes (name, value) pairs in order, value None for a failed run, and keeps the first of equal values.

def lowest(pairs):
    best = None
    for name, value in pairs:
        if value is not None and (best is None or value < best[1]):
            best = (name, value)
    return best


def highest(pairs):
    best = None
    for name, value in pairs:
        if value is not None and (best is None or value > best[1]):
            best = (name, value)
    return best


def spread(pairs):
    """Highest minus lowest, or None when no value is present."""
    low, high = lowest(pairs), highest(pairs)
    return None if low is None else high[1] - low[1]


def rise(figures):
    """peak_10khz_db minus peak_100hz_db of one crossing, or None when either failed."""
    if figures is None or "peak_10khz_db" not in figures or "peak_100hz_db" not in figures:
        return None
    return figures["peak_10khz_db"] - figures["peak_100hz_db"]


def sample_statistics(pairs):
    """Mean, sample standard deviation (n - 1), lowest and highest of (seed, value) pairs, or None when any sample
    failed or fewer than two are present."""
    if len(pairs) < 2 or any(value is None for _, value in pairs):
        return None
    values = [value for _, value in pairs]
    return dict(n=len(values), mean=statistics.fmean(values), sigma=statistics.stdev(values),
                lowest=lowest(pairs), highest=highest(pairs))


# Runs

@dataclass
class Run:
    """One ngspice run of a bench in its own folder, with its post script."""
    label: str
    folder: Path
    bench: str
    expected: tuple
    post: str = None
    environment: dict = field(default_factory=dict)
    figures: dict = None
    error: str = None
    seconds: float = 0.0


def execute(run, spice_dir, kit, root=ROOT):
    """Run ngspice as signoff does, then the post script, and set the run's figures or its error."""
    start = time.monotonic()
    deck = run.folder / "run.sp"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir), PDK=kit)
    try:
        # Keep ngspice's output line-buffered, as signoff does, so that a message never splits a printed number
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=run.folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=HANG_GUARD_S)
        log = result.stdout
        (run.folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise StudyError(f"ngspice exited {result.returncode}")
        failure = log_failure(log)
        if failure:
            raise StudyError(f"ngspice: {failure}")
        if run.post:
            post_environment = dict(environment, SIGNOFF_DIR=str(run.folder), **run.environment)
            post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", run.post], cwd=root, env=post_environment,
                                  capture_output=True, text=True, timeout=HANG_GUARD_S)
            (run.folder / "post.log").write_text(post.stdout + post.stderr)
            if post.returncode != 0:
                last = (post.stderr.strip().split("\n") or [""])[-1]
                raise StudyError(f"the post script exited {post.returncode}: {last}")
            log += "\n" + post.stdout
        run.figures = parse_figures(log, run.expected, run.label)
    except subprocess.TimeoutExpired:
        run.error = f"no end within {HANG_GUARD_S} s"
    except FileNotFoundError as error:
        run.error = f"cannot start {error.filename}"
    except StudyError as error:
        run.error = str(error)
    run.seconds = time.monotonic() - start
    return run


def run_all(runs, cores, spice_dir, kit):
    """Run every job over a pool of workers, printing each as it ends."""
    started = time.monotonic()
    done = 0
    with ThreadPoolExecutor(max_workers=cores) as pool:
        futures = [pool.submit(execute, run, spice_dir, kit) for run in runs]
        for future in as_completed(futures):
            run = future.result()
            done += 1
            outcome = f"FAILED: {run.error}" if run.error else "done"
            print(f"  [{done}/{len(runs)}] {run.label}: {outcome} in {run.seconds:.0f} s "
                  f"({time.monotonic() - started:.0f} s in all)", flush=True)
    return runs


def signoff_sim(config, benches, out, cores, extra=()):
    """Run signoff sim for the benches into out, and stop the study if it fails."""
    command = ["signoff", "sim", str(config), *benches, "-j", str(cores), "--out", str(out), *extra]
    print(f"$ {shlex.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().split("\n")[-5:])
        raise StudyError(f"signoff sim exited {result.returncode}:\n{tail}")
    for line in result.stdout.strip().split("\n"):
        if line.startswith("row "):
            print(f"  {line}", flush=True)


def reference_run(reference, bench, corner):
    """The folder of signoff's run of a bench at a corner, checked for the way it ran ngspice."""
    folder = reference / "spec" / bench / corner
    for name in ("run.sp", "run.log", "run.log.cmd", "cells.spice"):
        if not (folder / name).is_file():
            raise StudyError(f"signoff sim wrote no {folder / name}")
    command = (folder / "run.log.cmd").read_text().strip()
    expected = f"cd {folder.resolve()} && stdbuf -oL ngspice -b {(folder / 'run.sp').resolve()}"
    if command != expected:
        raise StudyError(f"{folder / 'run.log.cmd'} reads '{command}', expected '{expected}'")
    return folder


def reference_figures(folder, expected):
    log = (folder / "run.log").read_text()
    if (folder / "post.log").is_file():
        log += "\n" + (folder / "post.log").read_text()
    return parse_figures(log, expected, f"signoff's run in {folder}")


def sampled_corners(reference, bench, locked):
    """The locked corners, in the configuration's order, at which signoff drew mismatch samples of the bench."""
    corners = [name for name in locked if (reference / "spec" / bench / f"{name}_sample_1").is_dir()]
    if not corners:
        raise StudyError(f"signoff sim drew no mismatch sample of {bench} at any locked corner under {reference}")
    return corners


def spice_folder(reference):
    """signoff's folder of .spiceinit, which must hold ngspice to one thread."""
    folder = reference / "spice"
    init = folder / ".spiceinit"
    if not init.is_file():
        raise StudyError(f"signoff sim wrote no {init}")
    if not re.search(r"^set num_threads=1$", init.read_text(), re.M):
        raise StudyError(f"{init} does not set num_threads=1")
    return folder


def new_run(folder, label, bench, deck, cells, config, point, seed=1):
    """Write a run folder with its deck and cells and return its job."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    shutil.copyfile(cells, folder / "cells.spice")
    environment = dict(SIGNOFF_CORNER=point.name, SIGNOFF_PROCESS=point.process, SIGNOFF_VDD=str(point.vdd),
                       SIGNOFF_TEMP=str(point.temp), SIGNOFF_SEED=str(seed))
    return Run(label, folder, bench, BENCHES[bench], config["benches"][bench].get("post"), environment)


# Provenance

def provenance(cells):
    """The commit, the files changed since it outside the generated tables, and the checksum of the extracted cells."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git cannot name the commit: {error}") from None
    changed = [line[3:] for line in status.split("\n")
               if line.strip() and not line[3:].startswith("doc/studies/corner_crossings")]
    digest = hashlib.sha256(Path(cells).read_bytes()).hexdigest()
    return dict(commit=commit, changed=changed, cells_sha256=digest)


def provenance_lines(command, record):
    lines = [f"The figures come from ``{command}`` on commit {record['commit'][:12]}"]
    if record["changed"]:
        lines[-1] += f" with uncommitted changes to {', '.join(record['changed'])}"
    lines[-1] += f". The extracted cells that signoff sim wrote have the SHA-256 {record['cells_sha256'][:16]}."
    return lines


# Tables

def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def cell(value, digits):
    """A table cell: the figure, or 'failed' for a failed run, never a number in its place."""
    return FAILED if value is None else number(value, digits)


def crossing_values(results, point):
    """{column: value or None} of one crossing from its runs."""
    values = {}
    for column, bench, _ in TABLE_COLUMNS:
        if bench is None:
            continue
        figures = results[point.name][bench].figures
        values[column] = None if figures is None else figures.get(column)
    ac = results[point.name]["ac"].figures
    values["rise_db"] = rise(ac)
    return values


def rst_table(header, rows):
    widths = [max(len(name), *(len(row[k]) for row in rows)) for k, name in enumerate(header)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def print_table(title, header, rows):
    widths = [max(len(name), *(len(row[k]) for row in rows)) for k, name in enumerate(header)]
    print(f"\n{title}")
    print("  ".join(name.ljust(width) for name, width in zip(header, widths)))
    for row in rows:
        print("  ".join(value.ljust(width) for value, width in zip(row, widths)))


def crossing_rows(points, results):
    rows = []
    for point in points:
        values = crossing_values(results, point)
        rows.append([point.name] + [cell(values[column], digits) for column, _, digits in TABLE_COLUMNS])
    return rows


def summary(points, results):
    """Lines on the lowest and highest peaks, the spread at each f0 and the largest rise."""
    values = {point.name: crossing_values(results, point) for point in points}
    lines = []
    low_100 = lowest([(name, row["peak_100hz_db"]) for name, row in values.items()])
    high_10k = highest([(name, row["peak_10khz_db"]) for name, row in values.items()])
    if low_100 and high_10k:
        lines.append(f"The lowest peak at 100 Hz is {low_100[1]:.3f} dB at {low_100[0]}, and the highest peak at "
                     f"10 kHz is {high_10k[1]:.3f} dB at {high_10k[0]}.")
    for label, column in PEAKS:
        pairs = [(name, row[column]) for name, row in values.items()]
        low, high = lowest(pairs), highest(pairs)
        if low:
            lines.append(f"At {label} the peak spans {low[1]:.3f} dB at {low[0]} to {high[1]:.3f} dB at {high[0]}, "
                         f"a spread of {spread(pairs):.3f} dB.")
    largest = highest([(name, row["rise_db"]) for name, row in values.items()])
    least = lowest([(name, row["rise_db"]) for name, row in values.items()])
    if largest:
        lines.append(f"The rise from 100 Hz to 10 kHz is largest at {largest[0]}, {largest[1]:.3f} dB, and least at "
                     f"{least[0]}, {least[1]:.3f} dB.")
    psrr = lowest([(name, row["psrr_1k_db"]) for name, row in values.items()])
    bias = highest([(name, row["fwd_bias_max_v"]) for name, row in values.items()])
    if psrr and bias:
        lines.append(f"The lowest psrr_1k_db is {psrr[1]:.2f} dB at {psrr[0]}, and the highest fwd_bias_max_v is "
                     f"{bias[1]:.4f} V at {bias[0]}.")
    failed = [point.name for point in points if any(results[point.name][bench].error for bench in BENCHES)]
    if failed:
        lines.append(f"{len(failed)} of {len(points)} crossings had a failed run, {', '.join(failed)}, and the "
                     "lines above leave out the figures of those runs.")
    return lines


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}", flush=True)


def read_crossings_csv(path):
    """{crossing: {column: value or None}} from the crossings' CSV."""
    if not path.is_file():
        raise StudyError(f"{path} is missing, so run the crossings first (make crossings)")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    table = {}
    for row in rows:
        try:
            table[row["crossing"]] = {key: (None if value == FAILED else float(value))
                                      for key, value in row.items() if key != "crossing"}
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path}: cannot read the row {row}") from None
    return table


def pick_point(name, table):
    """The crossing that a picked point names, from the crossings' table, which must have no failed value there."""
    column, sense = PICKED_POINTS[name]
    pairs = [(crossing, row.get(column)) for crossing, row in table.items()]
    failed = [crossing for crossing, value in pairs if value is None]
    if failed or not pairs:
        raise StudyError(f"{name} needs {column} at every crossing, and it failed at {', '.join(failed) or 'all'}")
    return (highest if sense == "highest" else lowest)(pairs)[0]


# Crossings mode

def run_crossings(args, config, kit, out, command):
    locked = config["corners"]
    base = locked[BASE_CORNER]
    points = crossings(locked)
    if args.only:
        wanted = set(args.only.split(","))
        unknown = wanted - {point.name for point in points}
        if unknown:
            raise StudyError(f"no crossing named {', '.join(sorted(unknown))}")
    twins = locked_twins(points, locked)
    if args.only:
        points = [point for point in points if point.name in wanted or point.name in twins]
    extremes = sorted(set(locked) - {BASE_CORNER})
    missing = [name for name in extremes if name not in twins.values()]
    if missing:
        raise StudyError(f"no crossing equals the locked corner {', '.join(missing)}, so the check cannot run")
    print(f"crossings on {kit}: {len(points)} crossings x {len(BENCHES)} benches on {args.cores} cores, "
          f"checked against signoff at {', '.join(extremes)}", flush=True)

    # Get signoff's decks and figures at the locked corners
    # Leave signoff's mismatch rows out with --samples 0, since the study never reads their samples.
    reference = out / "reference"
    signoff_sim(args.config, list(BENCHES), reference, args.cores, ["--samples", "0"])
    spice_dir = spice_folder(reference)
    for name in locked:
        for bench in BENCHES:
            reference_run(reference, bench, name)
    record = provenance(reference / "spec" / "ac" / BASE_CORNER / "cells.spice")

    # Write every crossing's decks, and check the locked twins against signoff's decks word for word
    jobs, results = [], {}
    for point in points:
        results[point.name] = {}
        for bench in sorted(BENCHES, key=lambda name: name != "inner_margin"):
            source = reference_run(reference, bench, BASE_CORNER)
            deck = rewrite_corner((source / "run.sp").read_text(), base, point, str(source / "run.sp"))
            if point.name in twins:
                twin = reference_run(reference, bench, twins[point.name]) / "run.sp"
                if deck != twin.read_text():
                    raise StudyError(f"the deck of {point.name} {bench} differs from signoff's {twin}")
            run = new_run(out / "crossings" / point.name / bench, f"{point.name} {bench}", bench, deck,
                          source / "cells.spice", config, point)
            results[point.name][bench] = run
            jobs.append(run)
    print(f"wrote {len(jobs)} decks under {out / 'crossings'}; the decks of "
          f"{', '.join(sorted(twins))} equal signoff's at {', '.join(twins[name] for name in sorted(twins))}",
          flush=True)

    # Run them
    started = time.monotonic()
    run_all(sorted(jobs, key=lambda run: run.bench != "inner_margin"), args.cores, spice_dir, kit)
    wall = time.monotonic() - started
    run_seconds = sum(run.seconds for run in jobs)
    print(f"ran {len(jobs)} decks in {wall:.0f} s on {args.cores} cores, {run_seconds:.0f} run-seconds", flush=True)

    # Check the locked twins against signoff's figures
    check_lines, check_failed = [], False
    for name, corner in sorted(twins.items()):
        for bench, expected in BENCHES.items():
            run = results[name][bench]
            theirs = reference_figures(reference_run(reference, bench, corner), expected)
            if run.figures is None:
                check_lines.append(f"{name} {bench}: failed, so it cannot be compared with signoff at {corner}")
                check_failed = True
                continue
            misses = compare(run.figures, theirs, expected)
            if misses:
                check_lines.append(f"{name} {bench} differs from signoff at {corner}: {'; '.join(misses)}")
                check_failed = True
            else:
                difference = largest_difference(run.figures, theirs, expected)
                check_lines.append(f"{name} {bench} matches signoff at {corner}, largest relative difference "
                                   f"{difference:.1e}")
    print("\ncheck against signoff's runs at the locked corners")
    for line in check_lines:
        print(f"  {line}")

    # Write the tables
    header = ["crossing"] + [column for column, _, _ in TABLE_COLUMNS]
    rows = crossing_rows(points, results)
    csv_rows = []
    for point in points:
        values = crossing_values(results, point)
        csv_rows.append([point.name] + [FAILED if values[column] is None else repr(values[column])
                                        for column, _, _ in TABLE_COLUMNS])
    # Keep a subset's table apart, since the mismatch mode picks its points from the full one
    write_csv(out / ("crossings_subset.csv" if args.only else "crossings.csv"), header, csv_rows)
    failures = [run for run in jobs if run.error]
    (out / "failures.txt").write_text("".join(f"{run.label}: {run.error}\n" for run in failures))
    lines = summary(points, results)
    reference_rows = []
    for name in locked:
        figures = {}
        for bench, expected in BENCHES.items():
            figures.update(reference_figures(reference_run(reference, bench, name), expected))
        reference_rows.append([name] + [cell(rise(figures) if column == "rise_db" else figures.get(column), digits)
                                        for column, _, digits in TABLE_COLUMNS])
    if args.only:
        print("\n--only ran a subset of the crossings, so the document's table is left as it was", flush=True)
    else:
        path = args.doc / CROSSINGS_TABLE.format(kit=kit)
        write_crossings_doc(path, command, record, header, rows, reference_rows, lines, check_lines, check_failed,
                            failures, wall, run_seconds, args.cores)

    print_table(f"Crossings on {kit}", header, rows)
    print_table("signoff's figures at the locked corners", header, reference_rows)
    print()
    for line in lines:
        print(line)
    if failures:
        print(f"\ncrossings: FAILED: {len(failures)} of {len(jobs)} runs failed")
        for run in failures:
            print(f"  {run.label}: {run.error}")
    if check_failed:
        print("crossings: FAILED: the locked twins do not reproduce signoff's figures")
    return 1 if failures or check_failed else 0


def write_crossings_doc(path, command, record, header, rows, reference_rows, lines, check_lines, check_failed,
                        failures, wall, run_seconds, cores):
    text = [f".. Generated by {TOOL}. Do not edit: rerun the study to renew it.", ""]
    text += provenance_lines(command, record)
    text += [f"The {len(rows) * len(BENCHES)} runs took {wall / 60:.1f} minutes on {cores} cores, "
             f"{run_seconds:.0f} run-seconds in all.", ""]
    text += rst_table(header, rows) + [""]
    text += [" ".join(lines), ""]
    text += ["The same figures from ``signoff sim`` at the locked corners, which the study ran first.", ""]
    text += rst_table(header, reference_rows) + [""]
    verdict = "failed" if check_failed else "passed"
    text += [f"The check against signoff's runs {verdict}, with a tolerance of {REFERENCE_TOLERANCE:g} relative on "
             "every figure that the study reads.", ""]
    text += [f"* {line}" for line in check_lines] + [""]
    if failures:
        text += ["These runs failed, and their cells read failed.", ""]
        text += [f"* {run.label}: {run.error}" for run in failures] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    print(f"wrote {path}", flush=True)


# Mismatch mode

def run_mismatch(args, config, kit, out, command):
    locked = config["corners"]
    base = locked[BASE_CORNER]
    points = {point.name: point for point in crossings(locked)}
    if args.samples < 2:
        raise StudyError(f"--samples {args.samples}: the statistics need 2 samples or more")
    if args.seed_start < 1:
        raise StudyError(f"--seed-start {args.seed_start}: seeds start at 1")

    # Resolve the points
    names = []
    for name in args.at.split(","):
        if name in PICKED_POINTS:
            picked = pick_point(name, read_crossings_csv(out / "crossings.csv"))
            print(f"{name} is {picked}, from {out / 'crossings.csv'}", flush=True)
            name = picked
        if name not in points and name not in locked:
            raise StudyError(f"no crossing or locked corner named {name}")
        if name not in names:
            names.append(name)
    seeds = list(range(args.seed_start, args.seed_start + args.samples))
    print(f"mismatch on {kit}: {args.samples} samples, seeds {seeds[0]} to {seeds[-1]}, at {', '.join(names)}, "
          f"on {args.cores} cores", flush=True)

    # Get signoff's decks, and two of its mismatch samples at each corner where its rows draw them as the check
    reference = out / "reference_mismatch"
    signoff_sim(args.config, [MISMATCH_BENCH], reference, args.cores, ["--samples", str(len(CHECK_SEEDS))])
    spice_dir = spice_folder(reference)
    source = reference_run(reference, MISMATCH_BENCH, BASE_CORNER)
    record = provenance(source / "cells.spice")
    tt_deck = (source / "run.sp").read_text()
    checked = sampled_corners(reference, MISMATCH_BENCH, locked)

    # Write the check runs, whose decks must equal signoff's samples word for word
    jobs, checks = [], {}
    for corner in checked:
        nominal = reference_run(reference, MISMATCH_BENCH, corner)
        for seed in CHECK_SEEDS:
            theirs = reference_run(reference, MISMATCH_BENCH, f"{corner}_sample_{seed}")
            deck = rewrite_mismatch((nominal / "run.sp").read_text(), seed, str(nominal / "run.sp"))
            if deck != (theirs / "run.sp").read_text():
                raise StudyError(f"the mismatch deck of seed {seed} differs from signoff's {theirs / 'run.sp'}")
            run = new_run(out / "mismatch" / "check" / corner / f"seed_{seed}", f"check {corner} seed {seed}",
                          MISMATCH_BENCH, deck, nominal / "cells.spice", config, locked[corner], seed)
            checks[corner, seed] = (run, theirs)
            jobs.append(run)

    # Write the samples
    samples = {}
    for name in names:
        if name in locked:
            point = locked[name]
            folder = reference_run(reference, MISMATCH_BENCH, name)
            nominal = (folder / "run.sp").read_text()
        else:
            point = points[name]
            folder = source
            nominal = rewrite_corner(tt_deck, base, point, str(source / "run.sp"))
        samples[name] = []
        for seed in seeds:
            deck = rewrite_mismatch(nominal, seed, str(folder / "run.sp"))
            run = new_run(out / "mismatch" / name / f"seed_{seed}", f"{name} seed {seed}", MISMATCH_BENCH, deck,
                          folder / "cells.spice", config, point, seed)
            samples[name].append((seed, run))
            jobs.append(run)
    print(f"wrote {len(jobs)} decks under {out / 'mismatch'}; the check decks equal signoff's samples "
          f"{', '.join(map(str, CHECK_SEEDS))} at {', '.join(checked)}", flush=True)

    # Run them
    started = time.monotonic()
    run_all(jobs, args.cores, spice_dir, kit)
    wall = time.monotonic() - started
    run_seconds = sum(run.seconds for run in jobs)
    print(f"ran {len(jobs)} decks in {wall:.0f} s on {args.cores} cores, {run_seconds:.0f} run-seconds", flush=True)

    # Check against signoff's samples
    check_lines, check_failed = [], False
    for (corner, seed), (run, theirs) in checks.items():
        expected = BENCHES[MISMATCH_BENCH]
        if run.figures is None:
            check_lines.append(f"seed {seed} at {corner}: failed, so it cannot be compared with signoff")
            check_failed = True
            continue
        misses = compare(run.figures, reference_figures(theirs, expected), expected)
        if misses:
            check_lines.append(f"seed {seed} at {corner} differs from signoff's sample: {'; '.join(misses)}")
            check_failed = True
        else:
            difference = largest_difference(run.figures, reference_figures(theirs, expected), expected)
            check_lines.append(f"seed {seed} at {corner} matches signoff's sample {seed}, largest relative "
                               f"difference {difference:.1e}")
    print("\ncheck against signoff's mismatch samples")
    for line in check_lines:
        print(f"  {line}")

    # Write the tables
    sample_rows = []
    for name in names:
        for seed, run in samples[name]:
            sample_rows.append([name, seed] + [FAILED if run.figures is None else repr(run.figures[figure])
                                               for figure in MISMATCH_FIGURES])
    write_csv(out / "mismatch_samples.csv", ["point", "seed", *MISMATCH_FIGURES], sample_rows)
    header = ["point", "figure", "mean", "sigma", "lowest", "seed", "highest", "seed"]
    rows, csv_rows = [], []
    for name in names:
        for figure in MISMATCH_FIGURES:
            pairs = [(seed, None if run.figures is None else run.figures[figure]) for seed, run in samples[name]]
            stats = sample_statistics(pairs)
            if stats is None:
                failed = sum(value is None for _, value in pairs)
                rows.append([name, figure] + [FAILED] * 6)
                csv_rows.append([name, figure, failed] + [FAILED] * 6)
                continue
            rows.append([name, figure, number(stats["mean"], 3), number(stats["sigma"], 4),
                         number(stats["lowest"][1], 3), str(stats["lowest"][0]),
                         number(stats["highest"][1], 3), str(stats["highest"][0])])
            csv_rows.append([name, figure, 0, repr(stats["mean"]), repr(stats["sigma"]), repr(stats["lowest"][1]),
                             stats["lowest"][0], repr(stats["highest"][1]), stats["highest"][0]])
    write_csv(out / "mismatch.csv", ["point", "figure", "failed_samples", "mean", "sigma", "lowest", "lowest_seed",
                                     "highest", "highest_seed"], csv_rows)
    failures = [run for run in jobs if run.error]
    (out / "mismatch_failures.txt").write_text("".join(f"{run.label}: {run.error}\n" for run in failures))
    path = args.doc / MISMATCH_TABLE.format(kit=kit)
    text = [f".. Generated by {TOOL}. Do not edit: rerun the study to renew it.", ""]
    text += provenance_lines(command, record)
    text += [f"Each point ran {args.samples} mismatch samples with the seeds {seeds[0]} to {seeds[-1]}. The "
             f"{len(jobs)} runs took {wall / 60:.1f} minutes on {args.cores} cores, {run_seconds:.0f} run-seconds in "
             "all. Sigma is the sample standard deviation, with n - 1 in its denominator, and the seed columns name "
             "the samples that gave the lowest and highest values. Figures are in dB.", ""]
    text += rst_table(header, rows) + [""]
    verdict = "failed" if check_failed else "passed"
    text += [f"The check against signoff's own mismatch samples {verdict}, with a tolerance of "
             f"{REFERENCE_TOLERANCE:g} relative.", ""]
    text += [f"* {line}" for line in check_lines] + [""]
    if failures:
        text += ["These runs failed, and the statistics of their points read failed.", ""]
        text += [f"* {run.label}: {run.error}" for run in failures] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    print(f"wrote {path}", flush=True)

    print_table(f"Mismatch on {kit}, {args.samples} samples per point, sigma with n - 1", header, rows)
    if failures:
        print(f"\ncrossings: FAILED: {len(failures)} of {len(jobs)} runs failed")
        for run in failures:
            print(f"  {run.label}: {run.error}")
    if check_failed:
        print("crossings: FAILED: the check runs do not reproduce signoff's mismatch samples")
    return 1 if failures or check_failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--config", help="signoff configuration (default: the kit's)")
    parser.add_argument("--out", help="run folder (default: build/crossings/KIT)")
    parser.add_argument("--doc", default=str(DOC_DIR), help="folder of the generated tables")
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--only", help="comma-separated crossings to run, leaving the document's table alone")
    parser.add_argument("--samples", type=int, help="mismatch mode: samples at each point")
    parser.add_argument("--seed-start", type=int, default=1, help="mismatch mode: the first seed")
    parser.add_argument("--at", help="mismatch mode: comma-separated crossings, locked corners, "
                                     f"{' or '.join(PICKED_POINTS)}")
    args = parser.parse_args(argv)
    if args.kit not in KITS:
        raise StudyError(f"kit {args.kit} has no section under sign-off; the study runs on {', '.join(KITS)}")
    if args.cores < 1:
        raise StudyError(f"-j {args.cores}: give 1 core or more")
    if (args.samples is None) != (args.at is None):
        raise StudyError("the mismatch mode needs both --samples and --at")
    if args.only and args.samples is not None:
        raise StudyError("--only belongs to the crossings, not to the mismatch mode")
    args.config = Path(args.config or ROOT / KITS[args.kit])
    args.doc = Path(args.doc)
    out = Path(args.out or ROOT / "build" / "crossings" / args.kit).resolve()
    config = load_config(args.config)
    command = shlex.join(["python3", str(TOOL), *(sys.argv[1:] if argv is None else argv)])
    if args.samples is not None:
        return run_mismatch(args, config, args.kit, out, command)
    return run_crossings(args, config, args.kit, out, command)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
