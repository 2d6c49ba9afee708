inis-dual overload: 1.2 of full scale for 32 cycles from reset, then zero
.include $ROOT/benches/frontend.spice
.param narrow=0 wider=0 overload=1.2 overload_cycles=32 after=48
.param tstop={release + (overload_cycles + after + 1.5) * period}

.csparam tstop={tstop}
.csparam overload_cycles={overload_cycles}
.csparam after={after}
.option method=trap reltol=1e-3
.save v(qa) v(qb) v(vdd) v(vrefp_s) v(vrefn_s) v(par_period) v(par_first) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.tran 20p {tstop} 0 {max_step}

.control
set num_threads=1
run
wrdata decisions.txt v(qa) v(qb)
let x1 = v(xcore.x1p) - v(xcore.x1n)
let x2 = v(xcore.x2p) - v(xcore.x2n)
wrdata states.txt x1 x2
let period = v(par_period)[0]
let first = v(par_first)[0]
let supply = v(vdd)[0]
let vref = v(vrefp_s)[0] - v(vrefn_s)[0]
echo "period $&period" > record.txt
echo "first_sample $&first" >> record.txt
let cycles = overload_cycles + after
echo "cycles $&cycles" >> record.txt
echo "vdd $&supply" >> record.txt
echo "vref $&vref" >> record.txt
echo "overload_cycles $&overload_cycles" >> record.txt
rusage time
.endc
.end
