"""Section inner-node margin deck"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Take the file names, probes and cycle counts from the post script that reads them
sys.path.insert(0, str(HERE))
import inner_margin_post as post  # noqa: E402
from deck_parts import CIRCUIT, TRIM_SETTINGS, deck, indent, trim  # noqa: E402

AMPLITUDE_V = 0.1
INPUT_LINE = "vin vin 0 dc 1.2 ac 1"


def circuit():
    """The shared circuit with a sine on VIN, whose frequency each target sets with alter."""
    if CIRCUIT.count(INPUT_LINE + "\n") != 1:
        raise ValueError(f"the shared circuit has no single line '{INPUT_LINE}'")
    return CIRCUIT.replace(INPUT_LINE, f"{INPUT_LINE} sin(1.2 {AMPLITUDE_V * 1e3:g}m 1k)")


TONE_SETTINGS = """\
* tone and kept cycle
* Settle {settle} cycles of the tone at f0 before the kept one. At equal bias Q is near 1, so the section's
* response to the tone's start falls by about exp(-pi/Q), near 0.04, in each cycle. A run on the extracted
* section at tt that kept 13 cycles found each OTA's largest forward bias within 0.3 uV of the cycle before
* from the sixth cycle on, and within 0.15 uV from the seventh.
let amplitude = {amplitude}
let settle_cycles = {settle}
let cycle_points = {points}
let v_common = @vin[dc]

* Declare the tone's values before the first analysis, so that they outlive their own plot.
let f_tone = 0
let t_step = 0
let t_start = 0
let t_stop = 0

* write the waveforms with their names and one time column
set wr_vecnames
set wr_singlescale
"""

TONE = """\
let iref_na = iset*1e9
echo "iref_{label}_na = $&iref_na"
echo "f0_{label}_hz = $&f0"
if trimmed = 1
  * Hold each tran step to the kept spacing, and keep only the last cycle.
  let f_tone = f0
  let t_step = 1/(f_tone*cycle_points)
  let t_start = settle_cycles/f_tone
  let t_stop = (settle_cycles + 1)/f_tone
  alter @vin[sin] = [ $&v_common $&amplitude $&f_tone ]
  echo "tone at {target} Hz: $&amplitude V peak at $&f_tone Hz, cycle kept from $&t_start s to $&t_stop s"
  tran $&t_step $&t_stop $&t_start $&t_step

  * Measure each OTA's largest forward bias on the simulated points, with min(a, b) = (a + b - |a - b|)/2,
  * as a check on the post script, which reads the resampled cycle.
  let fb_ota1 = {vs1} - ({vin} + {vout} - abs({vin} - {vout}))/2
  let fb_ota2 = {vs2} - ({v1} + {vout} - abs({v1} - {vout}))/2
  meas tran fwd_bias_meas_ota1_{label}_v max fb_ota1 from=$&t_start to=$&t_stop
  meas tran fwd_bias_meas_ota2_{label}_v max fb_ota2 from=$&t_start to=$&t_stop

  * resample the cycle evenly and write it
  linearize {probes}
  wrdata {wave} {probes}
  echo {end_line} >> {wave}
else
  * Print a bias far outside the row and write no cycle, so that a failed trim can never pass.
  echo "trim to {target} Hz failed at step $&step, fwd_bias_max_v is set to {failed:g} V"
  echo "fwd_bias_max_v = {failed:g}"
end
"""


def tone(target, label):
    vs1, vin, vout, vs2, v1 = post.PROBES
    return TONE.format(target=target, label=label, wave=post.WAVE_FILES[label], end_line=post.END_LINE,
                       probes=" ".join(post.PROBES), vs1=vs1, vin=vin, vout=vout, vs2=vs2, v1=v1,
                       failed=post.FAILED_BIAS_V)


def inner_margin_deck():
    settings = TONE_SETTINGS.format(settle=post.SETTLE_CYCLES, amplitude=f"{AMPLITUDE_V:g}",
                                    points=post.CYCLE_POINTS)
    control = [TRIM_SETTINGS, settings]
    for target, label in post.TARGETS.items():
        control += [trim(target), tone(target, label)]
    title = ("sos_lowpass inner_margin: largest forward bias of each OTA's pair source over its lower well over a "
             "settled cycle of a 100 mV tone at f0, f0 trimmed to 1 kHz and 10 kHz")
    return deck(title, *control, circuit=circuit())


def decks():
    return {"inner_margin.sp": inner_margin_deck()}
