inis-dual power: supply power over 32 cycles after 32 to settle, -6 dBFS tone
.include $ROOT/benches/frontend.spice
.param narrow=0 wider=0
.param amplitude={10**(-6/20)} tone={7 / (512 * period)}
.param settle_end={release + 32 * period}
.param tstop={settle_end + 32 * period}

.csparam tstop={tstop}
.option method=trap reltol=1e-3
.save v(vdd) v(vrefp_s) v(vrefn_s) v(vcm_s) i(vsupply) i(vrefp_source) i(vrefn_source) i(vvcm_source) v(par_period)
.tran 20p {tstop} 0 {max_step}

.control
set num_threads=1
run
let period = v(par_period)[0]
let stop = time[length(time) - 1]
if stop < 0.999 * tstop
  echo "error: the transient ended at $&stop s, before its stop time"
  quit 1
end
let start = stop - 32 * period
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
meas tran refp_current avg i(vrefp_source) from=$&start to=$&stop
meas tran refn_current avg i(vrefn_source) from=$&start to=$&stop
meas tran vcm_current avg i(vvcm_source) from=$&start to=$&stop
let supply_mw = -1000 * supply_current * v(vdd)[0]
let reference_uw = -1e6 * (refp_current * v(vrefp_s)[0] + refn_current * v(vrefn_s)[0] + vcm_current * v(vcm_s)[0])
echo "supply_mw = $&supply_mw"
echo "reference_uw = $&reference_uw"
rusage time
.endc
.end
