wlr_ota ota_offset: follower output minus input at 0.6 V, bias trimmed for f0 of 1 kHz

* Bias for gm = 2 pi f0 C at f0 = 1 kHz
* C is the geometric mean of C1 = 4.25 pF and C2 = 1.25 pF, the equal-bias value for the section.
.param cint=2.305p f0=1000 step=5m
.csparam cint={cint}
.csparam f0={f0}
.csparam step={step}

* Resolve sub-nanoampere differences in the output current
* Keep reltol at its default. With the kit's PSP models, a tighter reltol or vntol makes the operating point
* fail its stepping below about 1 nA, and ngspice then takes a transient operating point that is not a solution.
* Raise the iteration limits for the same reason, because the series stacks' inner nodes need more Newton steps.
.options abstol=1e-15 gmin=1e-15 itl1=1000 itl2=1000

vsup vdd 0 {vdd}

* Transconductance copy with its output held at the input level
* Under mismatch the copy is a sample of its own, so the trim sets the bias within a few percent.
xcal vdd 0 cinp cinn cout cib wlr_ota
vcinn cinn 0 0.6
vcdiff cinp cinn 0
vcout cout 0 0.6
ical cib 0 1n

* Follower, as OTA1 sits at DC in the section
xdut vdd 0 inp out out ib wlr_ota
vin inp 0 0.6
iref ib 0 1n

.nodeset v(out)=0.6

.control
set num_threads=1
set iset = 1e-9

* trim limit
let tolerance = 0.02

* trim the reference until gm = 2 pi f0 C
let gm_target = 2*pi*f0*cint
set target = "$&gm_target"
repeat 4
  alter ical dc = $iset
  dc vcdiff -$&step $&step $&step
  let gm = (i(vcout)[2] - i(vcout)[0])/(2*step)
  if gm <= 0
    echo "Error: gm of wlr_ota is not positive at a reference of $iset A"
    quit 1
  end
  let next = $iset*$target/gm
  set iset = "$&next"
end

* measure the trimmed gm
alter ical dc = $iset
dc vcdiff -$&step $&step $&step
let gm_ns = 1e9*(i(vcout)[2] - i(vcout)[0])/(2*step)
let trim_error = abs(gm_ns/(1e9*gm_target) - 1)
let iref_na = $iset*1e9
echo "gm_ns = $&gm_ns"
echo "iref_na = $&iref_na"

if trim_error < tolerance
  * bias the follower and take its offset
  alter iref dc = $iset
  op
  let vos_mv = 1000*(v(out) - v(inp))
  echo "vos_mv = $&vos_mv"
else
  * Print an offset far outside the row, so that a failed trim can never pass it.
  echo "trim missed gm by more than 2 %, vos_mv is set to 999 mV"
  echo "vos_mv = 999"
end
.endc

.end
