wlr_ota transfer: gm and Ib/gm at three tails

* Bias for gm = 2 pi f0 C at f0 = 100 Hz, 1 kHz and 10 kHz
* C is the geometric mean of C1 = 9 pF and C2 = 6 pF, the equal-bias value for the section.
.param cint=7.348p step=5m
.csparam cint={cint}
.csparam step={step}

* Tail over reference, XPT1 over XPB1
.param ratio=8
.csparam ratio={ratio}

* Resolve sub-nanoampere differences in the output current
.options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-15

xdut vdd 0 inp inn out ib wlr_ota
vsup vdd 0 {vdd}
vinn inn 0 1.2
vdiff inp inn 0
vout out 0 1.2
iref ib 0 1n

.control
set num_threads=1
set ns = _ns
set na = _na
set v = _v
set iset = 1e-9

foreach k 1 2 3
  * trim the reference until gm = 2 pi f0 C
  let gm_target = 2*pi*10^($k + 1)*cint
  set target = "$&gm_target"
  repeat 3
    alter iref dc = $iset
    dc vdiff -$&step $&step $&step
    let gm = (i(vout)[2] - i(vout)[0])/(2*step)
    if gm <= 0
      echo "Error: gm of wlr_ota is not positive at a reference of $iset A"
      quit 1
    end
    let next = $iset*$target/gm
    set iset = "$&next"
  end

  * sweep the inputs by one step each way
  alter iref dc = $iset
  dc vdiff -$&step $&step $&step

  * take the OTA transconductance
  let gm_ota = (i(vout)[2] - i(vout)[0])/(2*step)
  if gm_ota <= 0
    echo "Error: gm of wlr_ota is not positive at a reference of $iset A"
    quit 1
  end

  * print the figures of this tail
  let reference = $iset
  let itail = ratio*reference
  let gm_ns = gm_ota*1e9
  let iref_na = reference*1e9
  let itail_na = itail*1e9
  let ib_over_gm = itail/gm_ota
  echo "gm_$k$ns = $&gm_ns"
  echo "iref_$k$na = $&iref_na"
  echo "itail_$k$na = $&itail_na"
  echo "ib_over_gm_$k$v = $&ib_over_gm"
end
.endc

.end
