"""Sizing attempts for the section's peak"""

import argparse
import importlib.util
import math
import re
import shlex
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
TOOL = HERE.relative_to(ROOT) / "run.py"
sys.path.insert(0, str(ROOT))

from echolattice.kit import Kit, KitError  # noqa: E402
from echolattice.netlist import TOKEN, NetlistError, export, logical_lines, sizes  # noqa: E402


def _load_crossings():
    spec = importlib.util.spec_from_file_location("crossings_run", HERE.parent / "crossings" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = _load_crossings()
StudyError = crossings.StudyError

# Kits with a section under sign-off, each with its configuration
KITS = {"sky130A": "signoff/sos_sky130.toml"}
OTA, SECTION = "wlr_ota", "sos_lowpass"
OTA_INSTANCES = ("x1", "x2")
CAPACITORS = ("XC1", "XC2")

# Sizes of commit 371f064 where they differ from the committed schematic, W and L in um, and its capacitor units
NMOS_MIRROR = ("XND1", "XND2", "XNO1", "XNO2")
PMOS_MIRROR = ("XPM1", "XPM2")
BUMP = ("XBU1", "XBU2")
REFERENCES = ("XPB1", "XPT1")
BASELINE_SIZES = {
    **{name: dict(W=4, L=8, nf=1, m=10) for name in NMOS_MIRROR},
    **{name: dict(W=4, L=8, m=10) for name in PMOS_MIRROR},
    **{name: dict(W=8, L=4, m=5) for name in BUMP},
    "XPB1": dict(W=4, L=8, m=1),
    "XPT1": dict(W=4, L=8, m=8),
}
BASELINE_UNITS = (20, 11)


def resized(names, **size):
    return {name: dict(size) for name in names}


@dataclass(frozen=True)
class Attempt:
    """A sizing attempt: its sizes against the baseline and its capacitor units."""
    name: str
    description: str
    sizes: dict
    c1: int
    c2: int


NMOS_8_4 = resized(NMOS_MIRROR, W=8, L=4)
NMOS_16_2 = resized(NMOS_MIRROR, W=16, L=2, nf=2)
NMOS_20_2P4 = resized(NMOS_MIRROR, W=20, L=2.4, nf=4)
PMOS_8_4 = resized(PMOS_MIRROR, W=8, L=4)
PMOS_4_8 = resized(PMOS_MIRROR, W=4, L=8)
PMOS_8_8 = resized(PMOS_MIRROR, W=8, L=8)
BUMP_2_1 = resized(BUMP, W=2, L=1)
REFERENCES_8_16 = resized(REFERENCES, W=8, L=16)

# The attempts in the order they were made
# The last one must equal the committed schematic, which the study checks device by device.
ATTEMPTS = [
    Attempt("baseline", "the sizes of commit 371f064", {}, 20, 11),
    Attempt("nmos_8_4", "NMOS diodes and output mirrors at W 8 L 4", NMOS_8_4, 20, 11),
    Attempt("nmos_16_2", "NMOS diodes and output mirrors at W 16 L 2 in 2 fingers", NMOS_16_2, 20, 11),
    Attempt("pmos_8_4", "PMOS mirror at W 8 L 4", PMOS_8_4, 20, 11),
    Attempt("mirrors_8_4", "attempts 1 and 3 together", {**NMOS_8_4, **PMOS_8_4}, 20, 11),
    Attempt("bump_2_1", "bump transistors at W 2 L 1", BUMP_2_1, 20, 11),
    Attempt("mirrors_bump", "attempts 4 and 5 together", {**NMOS_8_4, **PMOS_8_4, **BUMP_2_1}, 20, 11),
    Attempt("mirrors_bump_c26", "attempt 6 with C1 26 and C2 14", {**NMOS_8_4, **PMOS_8_4, **BUMP_2_1}, 26, 14),
    Attempt("mirrors_bump_c30", "attempt 6 with C1 30 and C2 16", {**NMOS_8_4, **PMOS_8_4, **BUMP_2_1}, 30, 16),
    Attempt("references_8_16", "NMOS W 16 L 2 nf 2, PMOS W 8 L 4, bump W 2 L 1, XPB1 and XPT1 W 8 L 16, "
            "C1 28 and C2 18", {**NMOS_16_2, **PMOS_8_4, **BUMP_2_1, **REFERENCES_8_16}, 28, 18),
    Attempt("pmos_4_8", "attempt 9 with the PMOS mirror back at W 4 L 8",
            {**NMOS_16_2, **PMOS_4_8, **BUMP_2_1, **REFERENCES_8_16}, 28, 18),
    Attempt("nmos_20_2p4", "attempt 10 with the PMOS mirror at W 8 L 8, NMOS at W 20 L 2.4 nf 4, C1 34 and C2 22",
            {**NMOS_20_2P4, **PMOS_8_8, **BUMP_2_1, **REFERENCES_8_16}, 34, 22),
    Attempt("final", "attempt 11 with C1 36 and C2 24, the committed schematic",
            {**NMOS_20_2P4, **PMOS_8_8, **BUMP_2_1, **REFERENCES_8_16}, 36, 24),
]
FINAL = len(ATTEMPTS) - 1
DETAILED = (0, FINAL)

# Size keys of an override and the netlist parameters that each sets
SIZE_KEYS = {"W": ("W",), "L": ("L",), "nf": ("nf",), "m": ("mult", "m")}
UNIT_KEYS = ("MF", "m")

# Trims
# f0 is trimmed to 1 kHz first, and each later target starts from the last trimmed bias.
TARGETS = (1000, 100, 10000)
FIGURES = {100: "peak_100hz_db", 1000: "peak_db", 10000: "peak_10khz_db"}
BIASES = {100: "iref_100hz_na", 1000: "iref_na", 10000: "iref_10khz_na"}
CENTRES = {100: "f0_100hz_hz", 1000: "f0_hz", 10000: "f0_10khz_hz"}
TOLERANCE = 0.003
FINE_TOLERANCE = 1e-4
TRIM_STEPS = 8
POINTS_PER_DECADE = 100
SWEEP_HZ = (1, 1e6)
BIAS_RANGE_A = (0.05e-9, 200e-9)

# The bias that gives about 1 kHz with 20 and 11 units, scaled by sqrt(C1 C2) for other units
GUESS_A = 3.96e-9

# Gate steps and mismatch samples
GATE_STEP_V = 1e-3
SEEDS = tuple(range(8201, 8241))
TOP_ROWS = 10

# ngspice start-up lines, as signoff writes them for sky130
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
OPTIONS = ".options gmin=1e-15 reltol=1e-5 abstol=1e-16"
RESULT = re.compile(r"^RESULT\b(.*)$", re.M)

# Generated tables
DOC_DIR = ROOT / "doc" / "studies"
TABLE = "peak_attempts_{kit}.rst.inc"

SECTION_BENCH = """{options}
vsup vdd 0 dc {{vdd}} ac 0
vin vin 0 dc 1.2 ac 1
xdut vdd 0 vin vout ib1 ib2 sos_lowpass
i1 ib1 0 {bias}
i2 ib2 0 {bias}
.nodeset v(xdut.v1)=1.2 v(vout)=1.2"""

TRIM_CONTROL = """.control
set num_threads=1

* Declare what is carried across analyses before the first one, so that it lives in the constants plot.
let i_min = {i_min}
let i_max = {i_max}
let tolerance = {tolerance}
let max_steps = {steps}
let i_guess = {bias}
let f_guess = 1000
let f_target = 0
let iset = 0
let step = 0
let trimmed = 0
let f0 = 0
let peak = 0

foreach target {targets}
  let f_target = $target
  let iset = i_guess*f_target/f_guess
  let step = 0
  let trimmed = 0
  let f0 = 0
  let peak = 0
  while step < max_steps
    let step = step + 1
    alter i1 dc = $&iset
    alter i2 dc = $&iset
    ac dec {points} {f_low} {f_high}

    * find the first fall through -90 degrees
    let f = real(frequency)
    let magnitude = real(db(v(vout)))
    let phase = real(180/pi*cph(v(vout)))
    let n = length(phase)
    let index = vector(n)
    let j = n - vecmax((phase le -90)*(n - index))
    if (j < 1) + (j > n - 1)
      echo "trim to $target Hz, step $&step: the phase does not fall through -90 degrees"
      break
    end

    * interpolate f0 in log frequency
    let lf_low = log10(f[j-1])
    let lf_high = log10(f[j])
    let f0 = 10^(lf_low + (-90 - phase[j-1])*(lf_high - lf_low)/(phase[j] - phase[j-1]))
    if abs(f0/f_target - 1) < tolerance
      let trimmed = 1
      break
    end

    * scale the bias by the frequency ratio within its limits
    let inext = iset*f_target/f0
    if inext < i_min
      let inext = i_min
    end
    if inext > i_max
      let inext = i_max
    end
    if inext = iset
      break
    end
    let iset = inext
  end

  if trimmed = 1
    * refine the largest magnitude with a parabola in log frequency
    let top = vecmax(magnitude)
    let best = vecmax((magnitude ge top)*index)
    let peak = top
    if (best > 0)*(best < n - 1)
      let y_low = magnitude[best-1]
      let y_high = magnitude[best+1]
      let curve = y_high - 2*top + y_low
      if curve < 0
        let peak = top - (y_high - y_low)^2/(8*curve)
      end
    end
    let i_guess = iset
    let f_guess = f_target
  end
  echo "RESULT $target $&trimmed $&iset $&f0 $&peak"
end
.endc"""

OFFSET_CONTROL = """.control
set num_threads=1
op
let offset = v(vout) - v(vin)
echo "RESULT offset $&offset"
.endc"""


# Netlists

def _device_name(line):
    return line.split()[0].upper() if line and line[0] in "xXmM" else None


def apply_sizes(text, changes):
    """The netlist with each named device's sizes set. An unknown device or size key, or a parameter that the
    device line does not hold exactly once, stops the study."""
    lines = logical_lines(text)
    names = {_device_name(line) for _, line in lines} - {None}
    unknown = sorted(set(changes) - names)
    if unknown:
        raise StudyError(f"the netlist has no device {', '.join(unknown)}")
    result = []
    for _, line in lines:
        name = _device_name(line)
        if name in changes:
            tokens = TOKEN.findall(line)
            for key, value in changes[name].items():
                if key not in SIZE_KEYS:
                    raise StudyError(f"{name}: {key} is not a size, which is one of {', '.join(SIZE_KEYS)}")
                for parameter in SIZE_KEYS[key]:
                    hits = [k for k, token in enumerate(tokens) if token.split("=", 1)[0].lower() == parameter.lower()]
                    if len(hits) != 1:
                        raise StudyError(f"{name} holds {parameter} {len(hits)} times, expected once")
                    tokens[hits[0]] = f"{parameter}={value:g}"
            line = " ".join(tokens)
        result.append(line)
    return "\n".join(result) + "\n"


def attempt_sizes(attempt):
    """The attempt's sizes for every device that it or the baseline changes."""
    changes = {name: dict(size) for name, size in BASELINE_SIZES.items()}
    for name, size in attempt.sizes.items():
        changes.setdefault(name, {}).update(size)
    return changes


def parameters(line):
    """(name, nets and model, {parameter in lower case: value}) of an element line."""
    tokens = TOKEN.findall(line)
    first = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    values = {}
    for token in tokens[first:]:
        key, value = (part.strip() for part in token.split("=", 1))
        values[key.lower()] = value.strip("'\"")
    return tokens[0].upper(), tuple(tokens[1:first]), values


def _same_value(left, right):
    if left == right:
        return True
    try:
        return float(left) == float(right)
    except ValueError:
        return False


def netlist_differences(built, reference):
    """Lines that name each device whose nets, model or parameters differ between two netlists."""
    def devices(text):
        return {parameters(line)[0]: parameters(line)[1:] for _, line in logical_lines(text) if _device_name(line)}

    ours, theirs = devices(built), devices(reference)
    lines = [f"{name} is only in the exported netlist" for name in theirs if name not in ours]
    lines += [f"{name} is not in the exported netlist" for name in ours if name not in theirs]
    for name in (name for name in theirs if name in ours):
        (nets, values), (their_nets, their_values) = ours[name], theirs[name]
        if nets != their_nets:
            lines.append(f"{name} has nets and model {' '.join(nets)}, the export {' '.join(their_nets)}")
        for key in sorted(set(values) | set(their_values)):
            if not _same_value(values.get(key, "absent"), their_values.get(key, "absent")):
                lines.append(f"{name} has {key} {values.get(key, 'absent')}, the export "
                             f"{their_values.get(key, 'absent')}")
    return lines


def check_final(ota_text, section, exported_ota, exported_section):
    """Stop the study unless the final attempt's OTA and section equal the exported ones device by device."""
    final = ATTEMPTS[FINAL]
    differences = netlist_differences(ota_text, exported_ota)
    differences += netlist_differences(section_text(section, final.c1, final.c2), exported_section)
    if differences:
        raise StudyError(f"attempt {FINAL} ({final.name}) differs from the committed schematic: "
                         + "; ".join(differences))


def section_lines(text):
    """The logical lines of the section's own subcircuit in its exported netlist."""
    lines, inside = [], False
    for _, line in logical_lines(text):
        if line.lower().startswith(f".subckt {SECTION}"):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                return lines
    raise StudyError(f"the exported netlist holds no .subckt {SECTION} ... .ends")


def section_text(lines, c1, c2, steps=None):
    """The section with its capacitor units, and the gate steps {(OTA instance, device): volts} passed to the OTAs."""
    units = dict(zip(CAPACITORS, (c1, c2)))
    passed = {instance: "" for instance in OTA_INSTANCES}
    for (instance, device), volts in (steps or {}).items():
        if instance not in passed:
            raise StudyError(f"the section has no OTA instance {instance}")
        passed[instance] += f" dv_{device}={volts:g}"
    result, found = [], set()
    for line in lines:
        name = line.split()[0] if line else ""
        if name.upper() in units:
            tokens = TOKEN.findall(line)
            for key in UNIT_KEYS:
                hits = [k for k, token in enumerate(tokens) if token.split("=", 1)[0] == key]
                if len(hits) != 1:
                    raise StudyError(f"{name} holds {key} {len(hits)} times, expected once")
                tokens[hits[0]] = f"{key}={units[name.upper()]}"
            line = " ".join(tokens)
            found.add(name.upper())
        elif name.lower() in passed:
            line += passed[name.lower()]
            found.add(name.lower())
        result.append(line)
    missing = sorted((set(units) | set(passed)) - found)
    if missing:
        raise StudyError(f"the section has no {', '.join(missing)}")
    return "\n".join(result) + "\n"


def with_gate_sources(text):
    """The OTA with a source in series with each transistor's gate, set by its parameter dv_<device> (0 V by
    default), and the list of devices."""
    result, devices, header = [], [], None
    for _, line in logical_lines(text):
        if line.lower().startswith(f".subckt {OTA}"):
            header = len(result)
        elif _device_name(line):
            tokens = TOKEN.findall(line)
            name, gate = tokens[0].upper(), tokens[2]
            tokens[2] = f"gate_{name}"
            result.append(" ".join(tokens))
            result.append(f"vstep_{name} gate_{name} {gate} dc {{dv_{name}}}")
            devices.append(name)
            continue
        result.append(line)
    if header is None or not devices:
        raise StudyError(f"the netlist holds no .subckt {OTA} with devices")
    result[header] += " " + " ".join(f"dv_{name}=0" for name in devices)
    return "\n".join(result) + "\n", devices


# Kit

def kit_cards(library, section):
    """The .param and .include cards of a section of the kit's model library, with whole paths."""
    library = Path(library)
    match = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if match is None:
        raise StudyError(f"{library} has no section {section}")
    cards = []
    for line in match[1].split("\n"):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            cards.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        elif words[0].lower() == ".param":
            cards.append(line.strip())
        else:
            raise StudyError(f"{library}: the card '{line.strip()}' of section {section} is not a .param or .include")
    return cards


def matching_constants(library):
    """{model: sw_mm_vth0 in V um} from the kit's global model parameters."""
    path = Path(library).parent / "continuous" / "models_global.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = re.findall(r"^\+\s*sw_mm_vth0_(\S+)\s*=\s*(\S+)", path.read_text(), re.M)
    if not found:
        raise StudyError(f"{path} holds no sw_mm_vth0 constants")
    return {model: float(value) for model, value in found}


def vt_sigmas(devices, constants):
    """{device: sigma of Vt in V}, the model's sw_mm_vth0 over sqrt(W L mult)."""
    sigmas = {}
    for name, device in devices.items():
        if device["model"] not in constants:
            raise StudyError(f"{name}: the kit gives no sw_mm_vth0 for {device['model']}")
        sigmas[name] = constants[device["model"]] / math.sqrt(device["w"] * device["l"] * device["mult"])
    return sigmas


# Decks

def base_deck(base, cards, cells, bench, control):
    """A deck at the base corner in the form of signoff's decks, which the crossings study rewrites: the title, the
    kit's cards, the seed, temperature and supply, the cells and bench, then the supply and the kit's .param cards
    again."""
    lines = [base.title(), *cards, ".option seed=1", f".temp {base.temp}", f".param vdd={base.vdd}",
             f".include {cells}", bench, f".param vdd={base.vdd}", *(card for card in cards if card.startswith(".param")),
             control, ".end"]
    return "\n".join(lines) + "\n"


def section_bench(bias):
    return SECTION_BENCH.format(options=OPTIONS, bias=f"{bias:.6e}")


def trim_control(bias, targets=TARGETS, tolerance=TOLERANCE):
    return TRIM_CONTROL.format(i_min=BIAS_RANGE_A[0], i_max=BIAS_RANGE_A[1], tolerance=tolerance, steps=TRIM_STEPS,
                               bias=f"{bias:.6e}", targets=" ".join(map(str, targets)), points=POINTS_PER_DECADE,
                               f_low=f"{SWEEP_HZ[0]:g}", f_high=f"{SWEEP_HZ[1]:g}")


def deck_at(text, base, point, seed=None):
    """The base deck moved to a point, and to a mismatch sample when a seed is given."""
    text = crossings.rewrite_corner(text, base, point)
    return crossings.rewrite_mismatch(text, seed) if seed else text


def guess(attempt):
    return GUESS_A * math.sqrt(attempt.c1 * attempt.c2 / (BASELINE_UNITS[0] * BASELINE_UNITS[1]))


# Results

def _number(text, line):
    if not crossings.NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise StudyError(f"cannot read '{text}' in the line '{line.strip()}'")
    return float(text)


def parse_trims(log, targets, tolerance=TOLERANCE):
    """{figure: value} from the RESULT lines of a trim, one for each target. A missing, repeated or garbled line,
    a trim that did not converge, an f0 off its target by the tolerance or more, or a bias outside the trim's
    range fails."""
    lines = {}
    for match in RESULT.finditer(log):
        fields = match[1].split()
        if len(fields) != 5:
            raise StudyError(f"cannot read the line '{match[0].strip()}'")
        target = fields[0]
        if target in lines:
            raise StudyError(f"two RESULT lines for {target} Hz")
        lines[target] = [_number(field, match[0]) for field in fields[1:]]
    figures = {}
    for target in targets:
        if str(target) not in lines:
            raise StudyError(f"no RESULT line for {target} Hz")
        trimmed, bias, f0, peak = lines[str(target)]
        if trimmed != 1:
            raise StudyError(f"the trim to {target} Hz failed, last f0 {f0:g} Hz at {bias * 1e9:.4g} nA")
        if not abs(f0 / target - 1) < tolerance:
            raise StudyError(f"f0 {f0:g} Hz is off its target of {target} Hz by {tolerance:g} or more")
        if not BIAS_RANGE_A[0] <= bias <= BIAS_RANGE_A[1]:
            raise StudyError(f"the bias {bias:g} A for {target} Hz is outside {BIAS_RANGE_A[0]:g} to "
                             f"{BIAS_RANGE_A[1]:g} A")
        figures.update({FIGURES[target]: peak, BIASES[target]: bias * 1e9, CENTRES[target]: f0})
    extra = sorted(set(lines) - {str(target) for target in targets})
    if extra:
        raise StudyError(f"RESULT lines for {', '.join(extra)}, which were not asked for")
    return figures


def parse_offset(log):
    found = RESULT.findall(log)
    if len(found) != 1:
        raise StudyError(f"{len(found)} RESULT lines, expected one")
    fields = found[0].split()
    if len(fields) != 2 or fields[0] != "offset":
        raise StudyError(f"cannot read the line 'RESULT{found[0]}'")
    return {"offset_v": _number(fields[1], "RESULT" + found[0])}


@dataclass
class Job:
    """One ngspice run of the study, with the reader of its log."""
    attempt: int
    kind: str
    key: object
    run: object
    targets: tuple = ()
    tolerance: float = TOLERANCE

    def read(self):
        """Set the run's figures from its log, or its error."""
        if self.run.error:
            return
        try:
            log = (self.run.folder / "run.log").read_text()
            self.run.figures = parse_trims(log, self.targets, self.tolerance) if self.targets else parse_offset(log)
        except (StudyError, OSError) as error:
            self.run.figures, self.run.error = None, str(error)

    def value(self, name):
        return None if self.run.figures is None else self.run.figures[name]


def attempt_folder(out, index):
    return out / f"{index:02d}_{ATTEMPTS[index].name}"


def new_job(out, attempt, kind, key, deck, targets=(), label=None, tolerance=TOLERANCE):
    """Write a run folder with its deck and return its job."""
    label = str(key) if label is None else label
    folder = attempt_folder(out, attempt) / kind / label
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    run = crossings.Run(f"attempt {attempt} {kind} {label}", folder, kind, ())
    return Job(attempt, kind, key, run, tuple(targets), tolerance)


def run_jobs(jobs, cores, spice_dir, kit):
    if jobs:
        crossings.run_all([job.run for job in jobs], cores, spice_dir, kit)
    for job in jobs:
        job.read()
    return jobs


# Figures of an attempt

def crossing_summary(values):
    """The lowest 100 Hz peak and highest 10 kHz peak with their crossings, the spread at each f0 and the largest
    rise, from {crossing: {figure: value}}, with None in place of every figure when a crossing failed."""
    empty = dict(lowest_100hz=None, highest_10khz=None, largest_rise=None, spread={name: None for name in FIGURES.values()})
    if not values or any(figures is None for figures in values.values()):
        return empty
    pairs = {name: [(crossing, figures[name]) for crossing, figures in values.items()] for name in FIGURES.values()}
    return dict(lowest_100hz=crossings.lowest(pairs["peak_100hz_db"]),
                highest_10khz=crossings.highest(pairs["peak_10khz_db"]),
                largest_rise=crossings.highest([(crossing, crossings.rise(figures)) for crossing, figures in values.items()]),
                spread={name: crossings.spread(pairs[name]) for name in FIGURES.values()})


def sample_sigmas(samples):
    """{figure: sample sigma} over {seed: {figure: value} or None}, None for a figure with a failed sample."""
    sigmas = {}
    for name in FIGURES.values():
        stats = crossings.sample_statistics([(seed, None if figures is None else figures[name])
                                             for seed, figures in samples.items()])
        sigmas[name] = None if stats is None else stats["sigma"]
    return sigmas


def predicted_sigma(base, stepped, sigmas, step=GATE_STEP_V):
    """(sigma, rows) from a figure's change under a gate step of each device, each row (key, sigma of Vt,
    contribution) with the contribution = change / step * sigma of Vt, largest first. None when a run failed."""
    if base is None or any(value is None for value in stepped.values()):
        return None, []
    rows = [(key, sigmas[key[1]], (value - base) / step * sigmas[key[1]]) for key, value in stepped.items()]
    rows.sort(key=lambda row: -abs(row[2]))
    return math.sqrt(sum(row[2] ** 2 for row in rows)), rows


# Tables

def cell(value, digits, scale=1.0):
    return crossings.cell(None if value is None else value * scale, digits)


def picked(pair, digits=3):
    return ("failed", "failed") if pair is None else (crossings.number(pair[1], digits), pair[0])


def size_cell(devices, group):
    """W/L of a group of devices in um, with nf when above 1 and the units, or 'mixed' when they differ."""
    texts = set()
    for name in group:
        device = devices[name]
        fingers = f" nf{device['nf']}" if device["nf"] > 1 else ""
        texts.add(f"{device['w']:g}/{device['l']:g}{fingers} x{device['mult']}")
    return texts.pop() if len(texts) == 1 else "mixed"


def attempt_rows(selected, figures):
    rows = []
    for index in selected:
        attempt, devices = ATTEMPTS[index], figures[index]["devices"]
        rows.append([str(index), attempt.name, attempt.description]
                    + [size_cell(devices, group) for group in (NMOS_MIRROR, PMOS_MIRROR, BUMP, ("XPB1",), ("XPT1",))]
                    + [str(attempt.c1), str(attempt.c2)])
    return rows


def tt_rows(selected, figures):
    rows = []
    for index in selected:
        tt = figures[index]["tt"]
        rows.append([str(index), ATTEMPTS[index].name]
                    + [cell(None if tt is None else tt[FIGURES[target]], 3) for target in sorted(FIGURES)]
                    + [cell(None if tt is None else tt["iref_na"], 4)])
    return rows


def crossing_rows(selected, figures):
    rows = []
    for index in selected:
        summary = figures[index]["crossings"]
        rows.append([str(index), ATTEMPTS[index].name, *picked(summary["lowest_100hz"]),
                     *picked(summary["highest_10khz"])]
                    + [cell(summary["spread"][FIGURES[target]], 3) for target in sorted(FIGURES)]
                    + list(picked(summary["largest_rise"])))
    return rows


def mismatch_rows(selected, figures):
    rows = []
    for index in selected:
        sigmas = figures[index]["sigmas"]
        predicted = cell(figures[index]["peak_prediction"], 4) if index in DETAILED else "not run"
        rows.append([str(index), ATTEMPTS[index].name]
                    + [cell(sigmas[FIGURES[target]], 4) for target in sorted(FIGURES)] + [predicted])
    return rows


def offset_rows(selected, figures):
    return [[str(index), ATTEMPTS[index].name, cell(figures[index]["offset"], 3, 1e3),
             cell(figures[index]["offset_sigma"], 3, 1e3), cell(figures[index]["offset_sample_sigma"], 3, 1e3)]
            for index in selected]


def sensitivity_rows(rows, devices, scale, digits):
    result = []
    for (instance, name), sigma, contribution in rows[:TOP_ROWS]:
        device = devices[name]
        result.append([instance, name, device["model"].replace("sky130_fd_pr__", ""), f"{device['w']:g}",
                       f"{device['l']:g}", str(device["nf"]), str(device["mult"]), crossings.number(sigma * 1e3, 3),
                       crossings.number(contribution * scale, digits)])
    return result


TABLES = [
    ("attempts", "The attempts, with W/L in um, the fingers when more than one and the units of each group of "
     "devices, and the capacitor units", ["attempt", "name", "change", "xnd_xno", "xpm", "xbu", "xpb1", "xpt1", "c1",
                                          "c2"], attempt_rows),
    ("tt", "Peaks at tt, 27 C, 1.8 V in dB, and the bias trimmed to 1 kHz",
     ["attempt", "name", "peak_100hz_db", "peak_db", "peak_10khz_db", "iref_na"], tt_rows),
    ("crossings", "Peaks over the crossings in dB",
     ["attempt", "name", "lowest_100hz", "at", "highest_10khz", "at", "spread_100hz", "spread_1khz", "spread_10khz",
      "largest_rise", "at"], crossing_rows),
    ("mismatch", "The peak's sigma in dB over the mismatch samples at tt, and its sigma at 1 kHz predicted from "
     "the gate steps", ["attempt", "name", "sigma_100hz", "sigma_1khz", "sigma_10khz", "predicted_1khz"],
     mismatch_rows),
    ("offset", "The offset VOUT - VIN at tt with f0 trimmed to 1 kHz, its sigma predicted from the gate steps and "
     "its sigma over the mismatch samples, in mV", ["attempt", "name", "offset_mv", "predicted_sigma_mv",
                                                    "sample_sigma_mv"], offset_rows),
]
SENSITIVITY_HEADER = ["ota", "device", "model", "w_um", "l_um", "nf", "m", "sigma_vt_mv"]


def provenance_line(command, record):
    line = f"The figures come from ``{command}`` on commit {record['commit'][:12]}"
    if record["changed"]:
        line += f" with uncommitted changes to {', '.join(record['changed'])}"
    return line + f". The exported OTA netlist has the SHA-256 {record['cells_sha256'][:16]}."


def write_table(path, command, record, tables, sensitivity, failures, wall, run_seconds, cores, count):
    text = [f".. Generated by {TOOL}. Do not edit: rerun the study to renew it.", ""]
    text += [provenance_line(command, record)]
    text += [f"The {count} runs took {wall / 60:.1f} minutes on {cores} cores, {run_seconds:.0f} run-seconds in all.", ""]
    for title, header, rows in tables:
        text += [f"{title}.", ""] + crossings.rst_table(header, rows) + [""]
    for title, header, rows in sensitivity:
        text += [f"{title}.", ""] + crossings.rst_table(header, rows) + [""]
    if failures:
        text += ["These runs failed, and the figures that rest on them read failed.", ""]
        text += [f"* {job.run.label}: {job.run.error}" for job in failures] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    print(f"wrote {path}", flush=True)


# Study

def parse_only(text):
    if text is None:
        return list(range(len(ATTEMPTS)))
    try:
        selected = sorted({int(item) for item in text.split(",")})
    except ValueError:
        raise StudyError(f"--only {text}: give attempt numbers separated by commas") from None
    unknown = [index for index in selected if not 0 <= index < len(ATTEMPTS)]
    if unknown:
        raise StudyError(f"--only {text}: the attempts are numbered 0 to {len(ATTEMPTS) - 1}")
    return selected


def prepare(out, kit):
    """Export the OTA and the section, check the final attempt against them, and write each attempt's netlists.
    Returns ({attempt: dict(cells, gate_ota, devices, gates, section)}, the exported OTA's path)."""
    ota_path = export(kit, OTA, out / "export")
    section_path = export(kit, SECTION, out / "export")
    exported_ota = ota_path.read_text()
    exported_section = section_lines(section_path.read_text())
    prepared = {}
    for index, attempt in enumerate(ATTEMPTS):
        folder = attempt_folder(out, index)
        folder.mkdir(parents=True, exist_ok=True)
        ota_text = apply_sizes(exported_ota, attempt_sizes(attempt))
        (folder / f"{OTA}.spice").write_text(ota_text)
        devices = sizes(folder / f"{OTA}.spice")
        for name, size in attempt_sizes(attempt).items():
            read = dict(W=devices[name]["w"], L=devices[name]["l"], nf=devices[name]["nf"], m=devices[name]["mult"])
            if any(read[key] != value for key, value in size.items()):
                raise StudyError(f"attempt {index}: {name} reads {read} after writing {size}")
        if index == FINAL:
            check_final(ota_text, exported_section, exported_ota, "\n".join(exported_section))
        gate_text, gates = with_gate_sources(ota_text)
        cells = folder / "cells.spice"
        cells.write_text(ota_text + section_text(exported_section, attempt.c1, attempt.c2))
        prepared[index] = dict(cells=cells, gate_ota=gate_text, devices=devices, gates=gates,
                               section=exported_section)
    print(f"exported {ota_path} and {section_path}; attempt {FINAL} equals them device by device", flush=True)
    return prepared, ota_path


def gate_cells(folder, prepared, attempt, steps):
    """A cells file of the OTA with gate sources and the section passing the given steps."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(prepared["gate_ota"] + section_text(prepared["section"], attempt.c1, attempt.c2, steps))
    return path


def attempt_jobs(out, index, prepared, base, cards, points, bias):
    """The jobs of one attempt after its trim at tt: the crossings, the mismatch samples of the peak and the
    offset, and the gate steps."""
    attempt = ATTEMPTS[index]
    bench = section_bench(bias)
    deck = base_deck(base, cards, prepared["cells"], bench, trim_control(bias))
    offset_deck = base_deck(base, cards, prepared["cells"], bench, OFFSET_CONTROL)
    jobs = [new_job(out, index, "crossings", point.name, deck_at(deck, base, point), TARGETS) for point in points]
    jobs += [new_job(out, index, "mismatch", seed, deck_at(deck, base, base, seed), TARGETS) for seed in SEEDS]
    jobs += [new_job(out, index, "offset_mismatch", seed, deck_at(offset_deck, base, base, seed)) for seed in SEEDS]

    # Step each gate in turn, after a run with no step
    for key in [None] + [(instance, name) for instance in OTA_INSTANCES for name in prepared["gates"]]:
        label = "none" if key is None else f"{key[0]}_{key[1]}"
        cells = gate_cells(attempt_folder(out, index) / "gate_cells" / label, prepared, attempt,
                           {} if key is None else {key: GATE_STEP_V})
        jobs.append(new_job(out, index, "offset_step", key, base_deck(base, cards, cells, bench, OFFSET_CONTROL),
                            label=label))
        if index in DETAILED:
            control = trim_control(bias, (1000,), FINE_TOLERANCE)
            jobs.append(new_job(out, index, "peak_step", key, base_deck(base, cards, cells, bench, control), (1000,),
                                label, FINE_TOLERANCE))
    return jobs


def step_prediction(jobs, figure, sigmas):
    """The predicted sigma and its rows from the gate-step jobs of one kind."""
    stepped = {job.key: job.value(figure) for job in jobs if job.key is not None}
    base = next(job.value(figure) for job in jobs if job.key is None)
    return predicted_sigma(base, stepped, sigmas)


def attempt_figures(index, tt_job, jobs, devices, constants):
    """The figures of one attempt, and its sensitivity tables when it is a detailed one."""
    kinds = {}
    for job in jobs:
        kinds.setdefault(job.kind, []).append(job)
    sigmas = vt_sigmas(devices, constants)
    offset_sigma, offset_rows = step_prediction(kinds["offset_step"], "offset_v", sigmas)
    offset_samples = crossings.sample_statistics([(job.key, job.value("offset_v"))
                                                  for job in kinds["offset_mismatch"]])
    figures = dict(
        devices=devices, tt=tt_job.run.figures,
        crossings=crossing_summary({job.key: job.run.figures for job in kinds["crossings"]}),
        sigmas=sample_sigmas({job.key: job.run.figures for job in kinds["mismatch"]}),
        offset=next(job.value("offset_v") for job in kinds["offset_step"] if job.key is None),
        offset_sigma=offset_sigma, offset_sample_sigma=None if offset_samples is None else offset_samples["sigma"])
    tables = []
    if index in DETAILED:
        peak_sigma, peak_rows = step_prediction(kinds["peak_step"], "peak_db", sigmas)
        figures["peak_prediction"] = peak_sigma
        name = f"Attempt {index} ({ATTEMPTS[index].name})"
        tables.append((f"{name}: the ten largest shares of the peak's sigma at 1 kHz in dB, of a predicted sigma of "
                       f"{cell(peak_sigma, 4)} dB", SENSITIVITY_HEADER + ["share_db"],
                       sensitivity_rows(peak_rows, devices, 1.0, 4)))
        tables.append((f"{name}: the ten largest shares of the offset's sigma in mV, of a predicted sigma of "
                       f"{cell(offset_sigma, 3, 1e3)} mV", SENSITIVITY_HEADER + ["share_mv"],
                       sensitivity_rows(offset_rows, devices, 1e3, 3)))
    return figures, tables


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--out", help="run folder (default: build/studies/peak)")
    parser.add_argument("--doc", default=str(DOC_DIR), help="folder of the generated table")
    parser.add_argument("-j", "--cores", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--only", help="comma-separated attempt numbers, leaving the document's table alone")
    args = parser.parse_args(argv)
    if args.kit not in KITS:
        raise StudyError(f"kit {args.kit} has no section under sign-off; the study runs on {', '.join(KITS)}")
    if args.cores < 1:
        raise StudyError(f"-j {args.cores}: give 1 core or more")
    selected = parse_only(args.only)
    out = Path(args.out or ROOT / "build" / "studies" / "peak").resolve()
    command = shlex.join(["python3", str(TOOL), *(sys.argv[1:] if argv is None else argv)])
    library = Kit(args.kit).path("spice_lib")

    # Take the corners from the configuration, the cards and matching constants from the kit
    config = crossings.load_config(ROOT / KITS[args.kit])
    base = config["corners"][crossings.BASE_CORNER]
    points = crossings.crossings(config["corners"])
    cards = kit_cards(library, base.process)
    constants = matching_constants(library)
    spice_dir = out / "spice"
    spice_dir.mkdir(parents=True, exist_ok=True)
    (spice_dir / ".spiceinit").write_text(SPICEINIT)
    print(f"peak study on {args.kit}: attempts {', '.join(map(str, selected))}, {len(points)} crossings and "
          f"{len(SEEDS)} mismatch samples each, on {args.cores} cores", flush=True)

    # Write the netlists
    prepared, ota_path = prepare(out, args.kit)
    record = crossings.provenance(ota_path)
    table = (Path(args.doc) / TABLE.format(kit=args.kit)).resolve()
    record["changed"] = [name for name in record["changed"] if (ROOT / name).resolve() != table]
    started = time.monotonic()

    # Trim each attempt at tt
    print("\ntrimming each attempt at tt", flush=True)
    tt_jobs = {}
    for index in selected:
        start = guess(ATTEMPTS[index])
        deck = base_deck(base, cards, prepared[index]["cells"], section_bench(start), trim_control(start))
        tt_jobs[index] = new_job(out, index, "tt", base.name, deck, TARGETS)
    run_jobs(list(tt_jobs.values()), args.cores, spice_dir, args.kit)

    # Run the rest from the trimmed bias
    jobs = []
    for index in selected:
        bias = tt_jobs[index].value("iref_na")
        bias = guess(ATTEMPTS[index]) if bias is None else bias * 1e-9
        jobs += attempt_jobs(out, index, prepared[index], base, cards, points, bias)
    print(f"\nrunning {len(jobs)} decks: crossings, mismatch samples and gate steps", flush=True)
    run_jobs(jobs, args.cores, spice_dir, args.kit)
    wall = time.monotonic() - started
    every = list(tt_jobs.values()) + jobs
    run_seconds = sum(job.run.seconds for job in every)
    print(f"ran {len(every)} decks in {wall:.0f} s on {args.cores} cores, {run_seconds:.0f} run-seconds", flush=True)

    # Gather the figures
    figures, sensitivity = {}, []
    for index in selected:
        figures[index], tables = attempt_figures(index, tt_jobs[index], [job for job in jobs if job.attempt == index],
                                                 prepared[index]["devices"], constants)
        sensitivity += tables

    # Write and print the tables
    tables = [(title, header, build(selected, figures)) for _, title, header, build in TABLES]
    for (name, _, _, _), (_, header, rows) in zip(TABLES, tables):
        crossings.write_csv(out / f"{name}.csv", header, rows)
    failures = [job for job in every if job.run.error]
    (out / "failures.txt").write_text("".join(f"{job.run.label}: {job.run.error}\n" for job in failures))
    if args.only is not None:
        print("\n--only ran some attempts, so the document's table is left as it was", flush=True)
    path = (out if args.only is not None else Path(args.doc)) / TABLE.format(kit=args.kit)
    write_table(path, command, record, tables, sensitivity, failures, wall, run_seconds, args.cores, len(every))
    for title, header, rows in tables + sensitivity:
        crossings.print_table(title, header, rows)
    if failures:
        print(f"\npeak study: FAILED: {len(failures)} of {len(every)} runs failed")
        for job in failures:
            print(f"  {job.run.label}: {job.run.error}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, NetlistError, KitError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"peak study: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
