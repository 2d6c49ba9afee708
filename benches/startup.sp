inis-dual startup: 1 us supply ramp with the clock running, 64 cycles after
.include $ROOT/benches/frontend.spice
.param narrow=0 wider=0 ramp=1u ramp_from=0
.param clock_start=0 reset_cycles={ramp / period}
.param tstop={ramp + 64 * period}

.csparam tstop={tstop}
.option method=trap reltol=1e-3
.save v(vcm) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(par_period)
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
let start = stop - period
let cm1_wave = (v(xcore.x1p) + v(xcore.x1n)) / 2 - v(vcm)
let cm2_wave = (v(xcore.x2p) + v(xcore.x2n)) / 2 - v(vcm)
meas tran cm1 avg cm1_wave from=$&start to=$&stop
meas tran cm2 avg cm2_wave from=$&start to=$&stop
let ota1_mv = 1000 * abs(cm1)
let ota2_mv = 1000 * abs(cm2)
let cm_error_mv = ota1_mv
if ota2_mv > ota1_mv
  let cm_error_mv = ota2_mv
end
echo "ota1_cm_error_mv = $&ota1_mv"
echo "ota2_cm_error_mv = $&ota2_mv"
echo "cm_error_mv = $&cm_error_mv"
rusage time
.endc
.end
