"""Mismatch sample across a trim search"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchrun import FIGURE, NGSPICE_HANG_GUARD_S, load_module

from echolattice.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "sample_trim"
PARTS = load_module(BENCHES / "sos" / "deck_parts.py")
MAKE_DECKS = load_module(BENCHES / "sos" / "make_decks.py")

# Take the kit's tt_mm section, which is tt with MC_MM_SWITCH=1, and seed 1, as signoff writes them for its first sample
MISMATCH_SECTION = "tt_mm"
SEED = 1
VDD = 1.8
TEMP = 27

TOLERANCE_V = 1e-6
NEW_DRAW_V = 100 * TOLERANCE_V
NODES = {
    "vos": "v(vout) - v(vin)",
    "v1": "v(xdut.v1)",
    "x1_d1": "v(xdut.x1.d1)",
    "x1_vs": "v(xdut.x1.vs)",
    "x2_pg": "v(xdut.x2.pg)",
}
TRIM_FIGURES = ("trimmed", "step", "iset")


# Decks

def stage(name, nodes=NODES):
    """An operating point whose node voltages are printed under the stage's name."""
    lines = [f"* record the {name} operating point", "op"]
    lines += [f"let {name}_{label} = {expression}" for label, expression in nodes.items()]
    lines.append("print " + " ".join(f"{name}_{label}" for label in nodes))
    return "\n".join(lines) + "\n"


BACK = """\
* return both sinks to the first bias
alter i1 dc = $&i_start
alter i2 dc = $&i_start
"""

RESET = """\
* re-read the circuit
reset
"""

# Seed the generator and re-read the circuit, so that the first draw is fixed without the seed option.
# The option re-seeds the generator on every reset, which would hide a new draw.
PLAIN_START = """\
setseed 1
reset
"""


def control(*parts):
    """The section's circuit and sweep from deck_parts, with the trim settings ahead of the first analysis."""
    body = [PARTS.CIRCUIT, PARTS.SWEEP, "set numdgt=12\n", PARTS.TRIM_SETTINGS, *parts]
    return "\n".join(part.rstrip("\n") + "\n" for part in body) + ".endc\n\n.end\n"


def alter_deck(plain=False):
    trim_report = "print " + " ".join(TRIM_FIGURES) + "\n"
    return control(PLAIN_START if plain else "", stage("first"), PARTS.trim(1000), trim_report, stage("trimmed"),
                   BACK, stage("back"))


def reset_deck(plain=False):
    return control(PLAIN_START if plain else "", stage("first"), RESET, BACK, stage("back"))


# Runs

def run_deck(title, body, netlist, run_dir, seeded=True):
    """Run a deck at tt with the kit's mismatch models, wrapped as run.sh wraps a bench, and return its log."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    header = [
        title,
        f".lib {Kit('sky130A').path('spice_lib')} {MISMATCH_SECTION}",
        *([f".option seed={SEED}"] if seeded else []),
        f".param vdd={VDD}",
        f".temp {TEMP}",
        f".include {Path(netlist).resolve()}",
    ]
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text("\n".join(header) + "\n" + body)
    # Keep ngspice's reference value off, as signoff does, so that it is never printed ahead of a figure on one line
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n")

    print(f"{title} in {run_dir}", flush=True)
    log = run_dir / "run.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_HANG_GUARD_S)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{title} did not finish within {NGSPICE_HANG_GUARD_S} s") from None
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^Error|^ERROR|[Ff]atal", text, flags=re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {title} with exit {result.returncode}, see {log}")
    return text


def printed(log, names):
    """The named values that the log prints once each, failing on a missing, repeated or garbled line."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the log prints {name} {len(found)} times, expected once")
        if not re.fullmatch(FIGURE, found[0]) or not math.isfinite(float(found[0])):
            raise ValueError(f"the log prints {name} = {found[0]}, which is not a number")
        values[name] = float(found[0])
    return values


def operating_points(log, stages, nodes=NODES):
    """The node voltages of each stage, by stage and node."""
    values = printed(log, [f"{name}_{label}" for name in stages for label in nodes])
    return {name: {label: values[f"{name}_{label}"] for label in nodes} for name in stages}


def largest_change(points, start, end):
    return max(abs(points[end][label] - points[start][label]) for label in points[start])


def report(points):
    for name, values in points.items():
        print(f"  {name}: vos {1e3 * values['vos']:.6f} mV, "
              + ", ".join(f"{label} {value:.9f} V" for label, value in values.items() if label != "vos"), flush=True)


@pytest.fixture(scope="module")
def netlist(section_build):
    return section_build / "sos_lowpass.spice"


# Sample across a search

# Without the seed option, a reset anywhere in the trim would show as a new draw
@pytest.mark.parametrize("seeded", [True, False], ids=["seed_option", "no_seed_option"])
def test_alter_keeps_the_sample(netlist, tmp_path, seeded):
    title = f"sos_lowpass sample across the offset bench's trim, {'seed option' if seeded else 'no seed option'}"
    log = run_deck(title, alter_deck(plain=not seeded), netlist, tmp_path, seeded=seeded)
    trim = printed(log, TRIM_FIGURES)
    points = operating_points(log, ["first", "trimmed", "back"])
    print(f"  trim: {trim['step']:.0f} steps to {1e9 * trim['iset']:.5f} nA, trimmed {trim['trimmed']:.0f}")
    report(points)
    assert trim["trimmed"] == 1

    # Show that the trim moved the operating point, so that an equal one after it means something
    moved = largest_change(points, "first", "trimmed")
    returned = largest_change(points, "first", "back")
    print(f"  largest change: {1e6 * moved:.3f} uV at the trimmed bias, {returned:.3g} V back at the first")
    assert moved > NEW_DRAW_V
    assert returned < TOLERANCE_V


def test_reset_with_the_seed_option(netlist, tmp_path):
    # Record what reset does under signoff's seed option, and fail only on a change that is neither kept nor new
    log = run_deck("sos_lowpass sample across reset, seed option", reset_deck(), netlist, tmp_path)
    points = operating_points(log, ["first", "back"])
    report(points)
    change = largest_change(points, "first", "back")
    kept = change < TOLERANCE_V
    print(f"  largest change {change:.3g} V: reset {'kept the sample' if kept else 'drew a new sample'}")
    assert kept or change > NEW_DRAW_V


def test_reset_without_the_seed_option_draws_anew(netlist, tmp_path):
    log = run_deck("sos_lowpass sample across reset, no seed option", reset_deck(plain=True), netlist, tmp_path,
                   seeded=False)
    points = operating_points(log, ["first", "back"])
    report(points)
    change = largest_change(points, "first", "back")
    print(f"  largest change {1e6 * change:.3f} uV")
    assert change > NEW_DRAW_V


# Helper failures

def test_node_missing_from_the_run_fails(netlist, tmp_path):
    nodes = {**NODES, "x1_absent": "v(xdut.x1.absent)"}
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck("sos_lowpass sample probe of an absent node", control(stage("first", nodes)), netlist, tmp_path)


@pytest.mark.parametrize("case, message", [
    ("op_missing_node.txt", "back_x2_pg 0 times"),
    ("op_garbled.txt", "back_v1 = 1.198160284522e\\+, which is not a number"),
    ("op_nan.txt", "back_x1_d1 = nan, which is not a number"),
    ("op_repeated.txt", "back_vos 2 times"),
])
def test_bad_log_fails(case, message):
    print(f"parsing {case}")
    with pytest.raises(ValueError, match=message):
        operating_points((CASES / case).read_text(), ["first", "back"])


def test_good_log_parses():
    points = operating_points((CASES / "op_good.txt").read_text(), ["first", "back"])
    print(f"parsed {points}")
    assert points["first"]["vos"] == pytest.approx(-2.61567619302e-03, rel=1e-12)
    assert points["back"]["x2_pg"] == pytest.approx(9.996753706293e-01, rel=1e-12)


# Benches without reset

def reset_lines(text):
    """The lines whose command is reset, outside comments."""
    return [line.strip() for line in text.splitlines()
            if line.split() and line.split()[0].lower() == "reset"]


def committed_and_generated():
    decks = {str(path.relative_to(ROOT)): path.read_text() for path in sorted(BENCHES.glob("*/*.sp"))}
    decks.update({f"make_decks.py: {name}": text for name, text in MAKE_DECKS.decks().items()})
    return decks


def test_benches_never_reset():
    decks = committed_and_generated()
    print(f"scanning {len(decks)} decks for reset")
    assert {"benches/sos/offset.sp", "make_decks.py: offset.sp"} <= set(decks)
    found = {name: lines for name, text in decks.items() if (lines := reset_lines(text))}
    assert found == {}


def test_scan_flags_a_reset_search():
    assert reset_lines((CASES / "reset_search.sp").read_text()) == ["reset"]


def test_scan_passes_reset_in_words():
    assert reset_lines((CASES / "reset_in_words.sp").read_text()) == []
