wlr_ota supply study: section trimmed to f0, then its response to VIN and to VDD

{libraries}
.temp {temp}
.include {netlist}

* Resolve sub-nanoampere bias currents
{options}

vsup vdd 0 {vdd} ac 0
vin vin 0 dc {vin} ac 1

* OTA1 drives V1 on C1, OTA2 drives VOUT on C2
x1 vdd 0 vin vout v1 ib1 wlr_ota
x2 vdd 0 v1 vout vout ib2 wlr_ota
i1 ib1 0 {ib_start}
i2 ib2 0 {ib_start}

{capacitors}

.nodeset v(v1)={vin} v(vout)={vin}

.control
set num_threads=1

* trim limits
let f_target = {f_target}
let tolerance = {tolerance}
let i_min = {ib_min}
let i_max = {ib_max}
let max_steps = {max_steps}
let points = 200

let iset = {ib_start}
let f0 = 0
let step = 0
let trimmed = 0

while step < max_steps
  let step = step + 1
  alter i1 dc = $&iset
  alter i2 dc = $&iset
  ac dec $&points {f_start} {f_stop}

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
    echo "trim step $&step: ib $&iset A, the phase of VOUT/VIN does not fall through -90 degrees in the sweep"
    break
  end

  * interpolate f0 in log frequency
  let lf_low = log10(f[j-1])
  let lf_high = log10(f[j])
  let lf0 = lf_low + (-90 - phase_deg[j-1])*(lf_high - lf_low)/(phase_deg[j] - phase_deg[j-1])
  let f0 = 10^lf0
  echo "trim step $&step: ib $&iset A gives f0 $&f0 Hz"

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

echo "trimmed = $&trimmed"
echo "trim_steps = $&step"
echo "f0_hz = $&f0"
echo "ib_a = $&iset"

* Measure only a trimmed section, so that a failed trim prints no response.
if trimmed = 1
  * response to VDD
  alter vin acmag = 0
  alter vsup acmag = 1
  ac lin 1 {f_target} {f_target}
  let gain_db = db(v(vout))
  echo "vdd_1k_db = $&gain_db"
  ac lin 1 {f_high} {f_high}
  let gain_db = db(v(vout))
  echo "vdd_1m_db = $&gain_db"

  * response to VIN
  alter vsup acmag = 0
  alter vin acmag = 1
  ac lin 1 {f_target} {f_target}
  let gain_db = db(v(vout))
  echo "vin_1k_db = $&gain_db"
  ac lin 1 {f_high} {f_high}
  let gain_db = db(v(vout))
  echo "vin_1m_db = $&gain_db"
end
.endc

.end
