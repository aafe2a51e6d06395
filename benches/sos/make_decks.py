"""Section frequency decks"""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Import the deck modules, and the tune table's header from the post script that reads it
sys.path.insert(0, str(HERE))
import admittance_deck  # noqa: E402
import dc_decks  # noqa: E402
import distortion  # noqa: E402
import inner_margin_deck  # noqa: E402
import ratio_deck  # noqa: E402
import tune_post  # noqa: E402
from deck_parts import PEAK, Q, TRIM_SETTINGS, CROSSING, deck, indent, trim  # noqa: E402

TUNE_LOW_A = 0.05e-9
TUNE_HIGH_A = 200e-9
TUNE_POINTS_PER_DECADE = 8


def ac_deck():
    first = [
        "* write the trimmed responses with one frequency column and a header",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        trim(1000),
        "if trimmed = 1",
        indent(Q),
        indent(PEAK),
        '  echo "trim_steps = $&step"',
        '  echo "f0_hz = $&f0"',
        "  let iref_na = iset*1e9",
        '  echo "iref_na = $&iref_na"',
        '  echo "peak_db = $&peak_db"',
        '  echo "q = $&q"',
        "  wrdata ac_1khz.txt mag_db phase_deg",
        "else",
        "  * Print a peak far outside the row, so that a failed trim can never pass it.",
        '  echo "trim to 1 kHz failed at step $&step, peak_db is set to 99 dB"',
        '  echo "trim_steps = $&step"',
        '  echo "f0_hz = $&f0"',
        "  let iref_na = iset*1e9",
        '  echo "iref_na = $&iref_na"',
        '  echo "peak_db = 99"',
        "end",
    ]
    others = []
    for target, label in ((100, "100hz"), (10000, "10khz")):
        others.append("\n".join([
            trim(target),
            "let iref_na = iset*1e9",
            f'echo "iref_{label}_na = $&iref_na"',
            "if trimmed = 1",
            indent(PEAK),
            f'  echo "peak_{label}_db = $&peak_db"',
            f"  wrdata ac_{label}.txt mag_db phase_deg",
            "else",
            f'  echo "trim to {target} Hz failed at step $&step, peak_{label}_db is set to 99 dB"',
            f'  echo "peak_{label}_db = 99"',
            "end",
        ]))
    title = "sos_lowpass ac: peak gain at equal bias trimmed to f0 of 1 kHz, 100 Hz and 10 kHz"
    return deck(title, TRIM_SETTINGS, "\n".join(first), *others)


PSRR_SETTINGS = """\
* Declare the input gains before the first analysis, so that they outlive their own plot.
let gain_vin_1k = 0
let gain_vin_1m = 0
"""

PSRR = """\
let iref_na = iset*1e9
echo "trim_steps = $&step"
echo "f0_hz = $&f0"
echo "iref_na = $&iref_na"
if trimmed = 1
  * take VOUT/VIN at 1 kHz and 1 MHz with the supply quiet
  ac dec 1 1e3 1e6
  let last = length(frequency) - 1
  let gain_vin_1k = mag(v(vout)[0])
  let gain_vin_1m = mag(v(vout)[last])

  * take VOUT/VDD with the input quiet
  alter @vin[acmag] = 0
  alter @vsup[acmag] = 1
  ac dec 1 1e3 1e6
  let last = length(frequency) - 1
  let gain_vdd_1k = mag(v(vout)[0])
  let gain_vdd_1m = mag(v(vout)[last])

  let psrr_1k_db = 20*log10(gain_vin_1k/gain_vdd_1k)
  let psrr_1m_db = 20*log10(gain_vin_1m/gain_vdd_1m)
  let gain_vdd_1k_db = 20*log10(gain_vdd_1k)
  echo "psrr_1k_db = $&psrr_1k_db"
  echo "psrr_1m_db = $&psrr_1m_db"
  echo "gain_vdd_1k_db = $&gain_vdd_1k_db"
else
  * Print ratios far below the rows, so that a failed trim can never pass them.
  echo "trim to 1 kHz failed at step $&step, the psrr figures are set to -99 dB"
  echo "psrr_1k_db = -99"
  echo "psrr_1m_db = -99"
end
"""


def psrr_deck():
    title = "sos_lowpass psrr: supply to output against input to output at 1 kHz and 1 MHz, f0 trimmed to 1 kHz"
    return deck(title, TRIM_SETTINGS, PSRR_SETTINGS, trim(1000), PSRR)


def tune_biases():
    """Equal bias points from the low to the high limit, evenly spaced in log and rounded to four digits."""
    count = math.ceil(math.log10(TUNE_HIGH_A / TUNE_LOW_A) * TUNE_POINTS_PER_DECADE)
    ratio = (TUNE_HIGH_A / TUNE_LOW_A) ** (1.0 / count)
    return [float(f"{TUNE_LOW_A * ratio**k:.4g}") for k in range(count + 1)]


def tune_deck():
    biases = " ".join(f"{bias:.4g}" for bias in tune_biases())
    control = [
        "* write one row per bias point for the post script",
        f"echo {' '.join(tune_post.HEADER)} > {tune_post.POINTS_FILE}",
        f"foreach iref {biases}",
        "  alter i1 dc = $iref",
        "  alter i2 dc = $iref",
        "  ac dec $&points $&f_low $&f_high",
        "",
        indent(CROSSING),
        indent(PEAK),
        "  let iref_na = $iref*1e9",
        '  echo "tune point: iref $&iref_na nA, crossing $&crossed, f0 $&f0 Hz, peak $&peak_db dB"',
        f"  echo point $&iref_na $&crossed $&f0 $&peak_db >> {tune_post.POINTS_FILE}",
        "end",
        f"echo {tune_post.END_LINE} >> {tune_post.POINTS_FILE}",
    ]
    title = "sos_lowpass tune: f0 and peak gain at equal bias stepped from 0.05 nA to 200 nA"
    return deck(title, "\n".join(control))


def decks():
    return {
        "ac.sp": ac_deck(),
        "psrr.sp": psrr_deck(),
        "tune.sp": tune_deck(),
        "admittance.sp": admittance_deck.admittance_deck(),
        **dc_decks.decks(),
        **distortion.decks(),
        "ratio.sp": ratio_deck.ratio_deck(),
        **inner_margin_deck.decks(),
    }


def main():
    for name, text in decks().items():
        (HERE / name).write_text(text)
        print(f"make_decks: wrote benches/sos/{name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
