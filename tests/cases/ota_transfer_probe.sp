wlr_ota transfer probe: tail, core gm and output gain from device currents

* Bias for gm = 2 pi f0 C at f0 = 100 Hz, 1 kHz and 10 kHz, as in the transfer bench
.param cint=7.348p step=5m
.csparam cint={cint}
.csparam step={step}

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
set iset = 1e-9

* Save device currents by instance name, which only the schematic netlist keeps
save all @m.xdut.xpt2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xnd1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xnd2.msky130_fd_pr__nfet_01v8[id]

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

  * take the OTA and core transconductance
  let gm_core = 0
  let itail = 0
  let iout = i(vout)
  let icore = @m.xdut.xnd2.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xnd1.msky130_fd_pr__nfet_01v8[id]
  let gm_ota = (iout[2] - iout[0])/(2*step)
  let gm_core = (icore[2] - icore[0])/(2*step)
  let itail = abs(@m.xdut.xpt2.msky130_fd_pr__pfet_01v8[id][1])

  * stop when a device current was not found
  if (gm_core = 0) | (itail = 0)
    echo "Error: no current of XND1, XND2 or XPT2 in wlr_ota, which needs the schematic netlist"
    quit 1
  end

  * print the figures of this tail
  let gm_ns = gm_ota*1e9
  let iref_na = $iset*1e9
  let itail_na = itail*1e9
  let gm_core_ns = gm_core*1e9
  let out_gain = gm_ota/gm_core
  echo "gm_$k$ns = $&gm_ns"
  echo "iref_$k$na = $&iref_na"
  echo "itail_probe_$k$na = $&itail_na"
  echo "gm_core_$k$ns = $&gm_core_ns"
  echo "gain_$k = $&out_gain"
end
.endc

.end
