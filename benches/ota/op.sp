wlr_ota op_margin: source-well forward bias and tail headroom

* Integrating capacitor C1 of 9 pF at its high corner, rounded up
.param cint=10p step=5m
.csparam cint={cint}
.csparam step={step}

* Resolve sub-nanoampere differences in the output current
.options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-15

vsup vdd 0 {vdd}

* Transconductance copy with its output held at the input level
xcal vdd 0 cinp cinn cout cib wlr_ota
vcinn cinn 0 1.2
vcdiff cinp cinn 0
vcout cout 0 1.2
ical cib 0 1n

* Follower copy
* Tie INN to OUT, as OTA1 sits at DC in the section, so that INN carries the offset
* and the output legs sit at their working levels.
xdut vdd 0 inp inn inn ib wlr_ota
vin inp 0 1.2
iref ib 0 1n

.control
set num_threads=1
set iset = 1e-9
echo point f0_hz iref_na gm_ns v_inp v_inn v_vdd v_vs > op_points.txt

foreach f0 100 215.443 464.159 1000 2154.43 4641.59 10000
  * trim the reference until gm = 2 pi f0 C
  let gm_target = 2*pi*$f0*cint
  set target = "$&gm_target"
  repeat 3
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
  set gm_value = "$&gm_ns"

  * step the follower over the peaks of a 100 mV tone
  alter iref dc = $iset
  dc vin 1.1 1.3 0.1

  * write each point for the post script
  let iref_na = $iset*1e9
  let j = 0
  while j < length(v(inp))
    let vinp = v(inp)[j]
    let vinn = v(inn)[j]
    let vvdd = v(vdd)[j]
    let vvs = v(xdut.vs)[j]
    echo point $f0 $&iref_na $gm_value $&vinp $&vinn $&vvdd $&vvs >> op_points.txt
    let j = j + 1
  end
end
echo done >> op_points.txt
.endc

.end
