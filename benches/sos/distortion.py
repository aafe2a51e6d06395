"""Section distortion and noise decks"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE))
from deck_parts import CIRCUIT, TRIM_SETTINGS, deck, indent, trim  # noqa: E402

TARGET_F0_HZ = 4000
WAVE_FILE = "thd_wave.txt"
SOURCE_LINE = "vin vin 0 dc 1.2 ac 1\n"


def tone_circuit():
    """The shared circuit with a sine on VIN, whose amplitude the search sets with alter."""
    assert CIRCUIT.count(SOURCE_LINE) == 1, "the shared circuit has no single plain VIN source"
    return CIRCUIT.replace(SOURCE_LINE, "vin vin 0 dc 1.2 ac 1 sin(1.2 10m 1k)\n")


SEARCH_SETTINGS = """\
* tone and analysis window
let f_tone = 1000
let settle_periods = 4
let window_periods = 2
let samples_per_period = 1000
let harmonics = 9

* amplitude search
let thd_target = 0.01
let amp_low = 0.01
let amp_high = 0.6
let bisect_steps = 6
let max_runs = 2 + ceil(log10(amp_high/amp_low)/log10(2)) + bisect_steps

* Hold each tran step to the resampling step, so that the resampled points are the simulated ones.
let t_step = 1/(f_tone*samples_per_period)
let t_start = settle_periods/f_tone
let t_stop = (settle_periods + window_periods)/f_tone
let window_points = window_periods*samples_per_period
let v_common = @vin[dc]

* Declare what is carried across analyses before the first one, so that it lives in the constants plot.
let amp = amp_low
let amp_lo = amp_low
let amp_hi = amp_high
let thd_lo = 0
let thd_hi = 0
let stage = 0
let bisections = 0
let runs = 0
let valid = 0
let at_bound = 0
let thd = 0
let out_fund = 0
let in_fund = 0
let in_thd = 0
"""

MEASURE = """\
* simulate the tone at this amplitude
alter @vin[sin] = [ $&v_common $&amp $&f_tone ]
tran $&t_step $&t_stop $&t_start $&t_step
linearize v(vout) v(vin)
wrdata {wave} v(vout) v(vin)

* Drop the last point, which repeats the first phase of the window.
let points = length(time)
let phase = 2*pi*f_tone*(time[0,points-2] - time[0])
let out_wave = v(vout)[0,points-2]
let in_wave = v(vin)[0,points-2]

* take each harmonic from the mean of v*cos and v*sin over the whole periods
let out_power = 0
let in_power = 0
let h = 1
while h <= harmonics
  let out_size = 2*sqrt(mean(out_wave*cos(h*phase))^2 + mean(out_wave*sin(h*phase))^2)
  let in_size = 2*sqrt(mean(in_wave*cos(h*phase))^2 + mean(in_wave*sin(h*phase))^2)
  if h = 1
    let out_fund = out_size
    let in_fund = in_size
  else
    let out_power = out_power + out_size^2
    let in_power = in_power + in_size^2
  end
  let h = h + 1
end
let thd = sqrt(out_power)/out_fund
let in_thd = sqrt(in_power)/in_fund

* Refuse a run that stopped early or left an earlier plot current, since its tone is not this one.
let valid = 1
if points <> window_points + 1
  let valid = 0
end
if abs(in_fund/amp - 1) > 1e-3
  let valid = 0
end
let thd_pct = thd*100
let amp_mv = amp*1e3
echo "thd search, run $&runs: input $&amp_mv mV peak, THD $&thd_pct %, valid $&valid"
"""

STEP = """\
* Double the amplitude from the low bound until THD reaches the target.
if stage = 0
  if thd >= thd_target
    if amp = amp_low
      let at_bound = -1
      let stage = 2
    else
      let amp_hi = amp
      let thd_hi = thd
      let stage = 1
    end
  else
    let amp_lo = amp
    let thd_lo = thd
    if amp >= amp_high
      let at_bound = 1
      let stage = 2
    else
      let amp = amp*2
      if amp > amp_high
        let amp = amp_high
      end
    end
  end
  if stage = 1
    let amp = sqrt(amp_lo*amp_hi)
  end
else
  * Halve the bracket in log amplitude.
  if stage = 1
    if thd >= thd_target
      let amp_hi = amp
      let thd_hi = thd
    else
      let amp_lo = amp
      let thd_lo = thd
    end
    let bisections = bisections + 1
    if bisections < bisect_steps
      let amp = sqrt(amp_lo*amp_hi)
    else
      * interpolate the last bracket in log THD against log amplitude
      let slope = ln(amp_hi/amp_lo)/ln(thd_hi/thd_lo)
      let amp = amp_lo*exp(slope*ln(thd_target/thd_lo))
      let stage = 3
    end
  else
    let stage = 4
  end
end
"""

SEARCH = """\
* search the input amplitude for the target THD
let stage = 0
let runs = 0
while runs < max_runs
  let runs = runs + 1
{measure}
  if valid = 0
    echo "thd search, run $&runs: the transient gave no usable window, so the search stops"
    break
  end

{step}
  if stage = 2
    break
  end
  if stage = 4
    break
  end
end
if valid = 1
  if stage < 2
    echo "thd search: no result within $&max_runs runs"
    let valid = 0
  end
end
"""

REPORT = """\
let iref_na = iset*1e9
echo "trim_steps = $&step"
echo "f0_hz = $&f0"
echo "iref_na = $&iref_na"
echo "thd_runs = $&runs"
if valid = 1
  let amp_1pct_mv = amp*1e3
  let thd_pct = thd*100
  let out_mv = out_fund*1e3
  let thd_floor_pct = in_thd*100
  * Flag a search that ended on a bound with at_bound, 1 for the high and -1 for the low
  if at_bound = 1
    echo "THD stays under 1 % up to the high bound, so amp_1pct_mv is a lower bound"
  end
  if at_bound = -1
    echo "THD is over 1 % at the low bound, so amp_1pct_mv is the low bound and the true amplitude lies below it"
  end
  echo "amp_1pct_mv = $&amp_1pct_mv"
  echo "at_bound = $&at_bound"
  echo "thd_pct = $&thd_pct"
  echo "out_mv = $&out_mv"
  echo "thd_floor_pct = $&thd_floor_pct"
else
  * Print no amplitude, so that a failed trim or search can never pass the row.
  echo "the trim or the THD search failed, amp_1pct_mv is set to 0"
  echo "amp_1pct_mv = 0"
end
"""

NOISE = """\
* integrate the output noise at the trimmed bias
if valid = 1
  let noise_iref_na = @i1[dc]*1e9
  let noise_iref2_na = @i2[dc]*1e9
  echo "noise_iref_na = $&noise_iref_na"
  echo "noise_iref2_na = $&noise_iref2_na"
  noise v(vout) vin dec $&noise_points $&noise_low $&noise_high
  let noise_rms = onoise_total
  let noise_uv = noise_rms*1e6
  echo "noise_uv = $&noise_uv"

  * Print a failing ratio when THD is over 1 % at the low bound, since the output there overstates the range.
  if at_bound = -1
    echo "THD is over 1 % at the low bound, dr_db is set to -99 dB"
    echo "dr_db = -99"
  else
    let dr_db = 20*log10(out_fund/sqrt(2)/noise_rms)
    if at_bound = 1
      echo "THD stays under 1 % up to the high bound, so dr_db is a lower bound"
    end
    echo "dr_db = $&dr_db"
  end
else
  echo "the trim or the THD search failed, dr_db is set to -99 dB"
  echo "dr_db = -99"
end
"""

NOISE_SETTINGS = """\
* noise band
let noise_points = 20
let noise_low = 100
let noise_high = 10e3
let noise_rms = 0
"""


def search():
    measure = MEASURE.format(wave=WAVE_FILE)
    return SEARCH.format(measure=indent(measure), step=indent(STEP))


def trimmed_search():
    """Trim f0, then search the amplitude only when the trim succeeded."""
    return "\n".join([
        trim(TARGET_F0_HZ),
        "if trimmed = 1",
        indent(search()).rstrip("\n"),
        "else",
        f'  echo "trim to {TARGET_F0_HZ} Hz failed at step $&step"',
        "  let valid = 0",
        "end",
    ])


def thd_deck():
    title = "sos_lowpass thd: input peak amplitude of a 1 kHz tone at 1 % THD, f0 trimmed to 4 kHz"
    return deck(title, TRIM_SETTINGS, SEARCH_SETTINGS, trimmed_search(), REPORT, circuit=tone_circuit())


def noise_deck():
    title = ("sos_lowpass noise: output at 1 % THD of a 1 kHz tone over output noise from 100 Hz to 10 kHz, "
             "f0 trimmed to 4 kHz")
    return deck(title, TRIM_SETTINGS, SEARCH_SETTINGS, NOISE_SETTINGS, trimmed_search(), REPORT, NOISE,
                circuit=tone_circuit())


def decks():
    return {"thd.sp": thd_deck(), "noise.sp": noise_deck()}
