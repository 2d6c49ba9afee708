inis-dual reset current: reference current with reset held and the clock stopped
.include $ROOT/benches/frontend.spice
* The clock never starts and reset is never released: clock_rest = 0 holds the clock low (phi2 on),
* clock_rest = 1 holds it high (phi1 on). This is the state in which the clock changes frequency.
.param narrow=0 wider=0 clock_rest=0
.param clock_start=1 reset_cycles=1e6
.param tstop=400n

.csparam tstop={tstop}
.option method=trap reltol=1e-3
.save i(vrefp_source) i(vrefn_source) i(vvcm_source) v(vdd)
.tran 20p {tstop} 0 1n

.control
set num_threads=1
run
let stop = time[length(time) - 1]
if stop < 0.999 * tstop
  echo "error: the transient ended at $&stop s, before its stop time"
  quit 1
end
let start = stop - 100n
meas tran refp_current avg i(vrefp_source) from=$&start to=$&stop
meas tran refn_current avg i(vrefn_source) from=$&start to=$&stop
let refp_ua = 1e6 * abs(refp_current)
let refn_ua = 1e6 * abs(refn_current)
let vref_ua = refp_ua
if refn_ua > refp_ua
  let vref_ua = refn_ua
end
echo "refp_ua = $&refp_ua"
echo "refn_ua = $&refn_ua"
echo "vref_ua = $&vref_ua"
rusage time
.endc
.end
