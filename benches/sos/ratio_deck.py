"""Section bias-ratio deck"""

import math
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = HERE.parent.parent / "echolattice" / "kits" / "sky130A.toml"

# Take the table names and headers from the post script that reads them
sys.path.insert(0, str(HERE))
import ratio_post  # noqa: E402
from deck_parts import CIRCUIT, CROSSING, PEAK, Q, TRIM_SETTINGS, deck, indent, trim  # noqa: E402

RATIOS = [0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8]
STEP_V = 0.02
RING_PERIODS = 14
RING_POINTS_PER_PERIOD = 200
INPUT_LINE = "vin vin 0 dc 1.2 ac 1"


def kit_safe_ratio(path=KIT):
    """The [section] safe_ratio of the kit file, which must be a finite number of at least 1."""
    section = tomllib.loads(Path(path).read_text()).get("section", {})
    value = section.get("safe_ratio")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 1:
        raise ValueError(f"{path}: [section] safe_ratio = {value!r} is not a number of at least 1")
    return float(value)


def ratio_list(safe_ratio):
    return sorted(set(RATIOS) | {1.0, safe_ratio})


def circuit():
    """The shared circuit with a step on VIN at the start of every transient."""
    step = (f"* Step VIN by {STEP_V * 1e3:g} mV at the start of each transient, over one time step\n"
            f"{INPUT_LINE} pulse(1.2 {1.2 + STEP_V:.6g} 0 0 0 1e3 2e3)")
    if CIRCUIT.count(INPUT_LINE + "\n") != 1:
        raise ValueError(f"the shared circuit has no single line '{INPUT_LINE}'")
    return CIRCUIT.replace(INPUT_LINE, step)


RATIO_SETTINGS = """\
* ring-down settings
let safe_ratio = {safe}
let ring_periods = {periods}
let ring_points = {points}

* declare the ratio step's values
let ibase = 0
let rr = 0
let i_one = 0
let i_two = 0
let q = 0
let safe = 0
let tstep = 0
let tstop = 0

* start the points table
echo {header} > {table}
"""

STEP_RATIO = """\
* step IB1 / IB2 about the trimmed bias, keeping their product
let ibase = iset
echo "ratio at {target} Hz: equal bias $&ibase A, trimmed $&trimmed"
foreach ratio {ratios}
  let rr = $ratio
  let i_one = ibase*sqrt(rr)
  let i_two = ibase/sqrt(rr)
  alter i1 dc = $&i_one
  alter i2 dc = $&i_two
  ac dec $&points $&f_low $&f_high

{crossing}

{peak}

  * Leave q at 0 without a crossing, where the slope would divide by zero.
  let q = 0
  if crossed = 1
{q}
  end

  * mark the safe ratio and write the row
  let safe = 0
  if rr = safe_ratio
    let safe = 1
  end
  echo "ratio point at {target} Hz: IB1 / IB2 $&rr, crossing $&crossed, f0 $&f0 Hz, q $&q, peak $&peak_db dB"
  echo point {target} $&trimmed $&rr $&safe $&crossed $&f0 $&q $&peak_db >> {table}
end
"""

RING = """\
* ring down at the safe ratio, a fixed count of steps per period at the target f0
let i_one = ibase*sqrt(safe_ratio)
let i_two = ibase/sqrt(safe_ratio)
alter i1 dc = $&i_one
alter i2 dc = $&i_two
let tstep = 1/(f_target*ring_points)
let tstop = ring_periods/f_target
echo "ring-down at {target} Hz: IB1 / IB2 $&safe_ratio, $&ring_periods periods in steps of $&tstep s"
tran $&tstep $&tstop 0 $&tstep
wrdata {ring} v(vout)
echo {end_line} >> {ring}
"""


def ratio_deck(ratios=None, safe_ratio=None):
    safe_ratio = kit_safe_ratio() if safe_ratio is None else safe_ratio
    ratios = ratio_list(safe_ratio) if ratios is None else ratios
    words = " ".join(f"{ratio:g}" for ratio in ratios)
    control = [
        TRIM_SETTINGS,
        RATIO_SETTINGS.format(safe=f"{safe_ratio:g}", periods=RING_PERIODS, points=RING_POINTS_PER_PERIOD,
                              header=" ".join(ratio_post.HEADER), table=ratio_post.POINTS_FILE),
        "* write the waveforms with their names and one time column\nset wr_vecnames\nset wr_singlescale\n",
    ]
    for target, label in ratio_post.ENDS.items():
        control += [
            trim(target),
            STEP_RATIO.format(target=target, ratios=words, table=ratio_post.POINTS_FILE,
                              crossing=indent(CROSSING).rstrip("\n"), peak=indent(PEAK).rstrip("\n"),
                              q=indent(Q, 4).rstrip("\n")),
            RING.format(target=target, ring=ratio_post.RING_FILES[label], end_line=ratio_post.END_LINE),
        ]
    control.append(f"echo {ratio_post.END_LINE} >> {ratio_post.POINTS_FILE}")
    title = ("sos_lowpass ratio: q and peak gain against IB1 / IB2 at f0 of 100 Hz and 10 kHz, "
             "and a ring-down at the safe ratio")
    return deck(title, *control, circuit=circuit())
