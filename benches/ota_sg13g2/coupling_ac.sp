wlr_ota coupling_ac: two-OTA section, C1 4.25 pF and C2 1.25 pF, equal bias trimmed to f0 of 1 kHz

* Resolve sub-nanoampere bias currents
* Keep reltol at its default. With the kit's PSP models, a tighter reltol makes the operating point
* fail its stepping below about 1 nA, and ngspice then takes a transient operating point that is not a solution.
.options gmin=1e-15 abstol=1e-15

vsup vdd 0 {vdd}
vin vin 0 dc 0.6 ac 1

* OTA1 drives V1 on C1, OTA2 drives VOUT on C2
x1 vdd 0 vin vout v1 ib1 wlr_ota
x2 vdd 0 v1 vout vout ib2 wlr_ota
i1 ib1 0 2n
i2 ib2 0 2n

* Capacitors as units of 0.25 pF, 17 for C1 and 5 for C2
* A square of 12.86 um gives 0.2501 pF at 1.5 fF/um2 and 40 aF/um of edge.
xc1 v1 0 cap_cmim w=12.86u l=12.86u m=17
xc2 vout 0 cap_cmim w=12.86u l=12.86u m=5

.nodeset v(v1)=0.6 v(vout)=0.6

.control
set num_threads=1

* trim limits
let f_target = 1000
let tolerance = 0.005
let i_min = 0.05e-9
let i_max = 200e-9
let max_steps = 10
let points = 200

let iset = @i1[dc]
let f0 = 0
let step = 0
let trimmed = 0

while step < max_steps
  let step = step + 1
  alter i1 dc = $&iset
  alter i2 dc = $&iset
  ac dec $&points 1 1meg

  * find the first fall through -90 degrees
  let f = real(frequency)
  let phase_deg = 180/pi*cph(v(vout))
  let n = length(f)
  let j = 1
  let crossed = 0
  if phase_deg[0] > -90
    while j < n
      if phase_deg[j] <= -90
        let crossed = 1
        break
      end
      let j = j + 1
    end
  end
  if crossed = 0
    echo "trim step $&step: iref $&iset A, the phase of VOUT/VIN does not cross -90 degrees from 1 Hz to 1 MHz"
    break
  end

  * interpolate f0 in log frequency
  let lf_low = log10(f[j-1])
  let lf_high = log10(f[j])
  let lf0 = lf_low + (-90 - phase_deg[j-1])*(lf_high - lf_low)/(phase_deg[j] - phase_deg[j-1])
  let f0 = 10^lf0
  echo "trim step $&step: iref $&iset A gives f0 $&f0 Hz"

  let error = abs(f0/f_target - 1)
  if error < tolerance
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
    echo "trim step $&step: the bias is held at its limit"
    break
  end
  let iset = inext
end

if trimmed = 1
  * take Q from the phase slope at f0, Q = -(1/2) dphase/dln(f)
  let slope = (phase_deg[j] - phase_deg[j-1])*pi/180/ln(f[j]/f[j-1])
  let q = -slope/2

  * find the largest magnitude
  let mag_db = db(v(vout))
  let k = 0
  let best = 0
  while k < n
    if mag_db[k] > mag_db[best]
      let best = k
    end
    let k = k + 1
  end

  * refine the peak with a parabola in log frequency
  let peak_db = mag_db[best]
  let peak_hz = f[best]
  if best > 0
    if best < n - 1
      let y_low = mag_db[best-1]
      let y_mid = mag_db[best]
      let y_high = mag_db[best+1]
      let curve = y_high - 2*y_mid + y_low
      if curve < 0
        let shift = (y_low - y_high)/(2*curve)
        let peak_db = y_mid - (y_high - y_low)^2/(8*curve)
        let peak_hz = f[best]*10^(shift/points)
      end
    end
  end
  let iref_na = iset*1e9
  echo "trim_steps = $&step"
  echo "f0_hz = $&f0"
  echo "iref_na = $&iref_na"
  echo "peak_db = $&peak_db"
  echo "peak_hz = $&peak_hz"
  echo "q = $&q"
else
  * Print a peak far outside the row, so that a failed trim can never pass it.
  let iref_na = iset*1e9
  echo "trim failed at step $&step, peak_db is set to 99 dB"
  echo "trim_steps = $&step"
  echo "f0_hz = $&f0"
  echo "iref_na = $&iref_na"
  echo "peak_db = 99"
end
.endc

.end
