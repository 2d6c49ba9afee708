inis-dual sine: wide mode, -6 dBFS tone at bin 7 of 512, transistor-level core
.include $ROOT/benches/frontend.spice
.param narrow=0 wider=0 warmup=16 record=512
.param amplitude={10**(-6/20)}
.param tone={7 / (512 * period)}
.param tstop={release + (warmup + record + 1.5) * period}

.csparam tstop={tstop}
.option method=trap reltol=1e-3
.save v(qa) v(qb) v(vdd) v(par_period) v(par_first)
.tran 20p {tstop} 0 {max_step}

.control
set num_threads=1
run
wrdata decisions.txt v(qa) v(qb)
let period = v(par_period)[0]
let first = v(par_first)[0]
let supply = v(vdd)[0]
echo "period $&period" > record.txt
echo "first_sample $&first" >> record.txt
echo "cycles 528" >> record.txt
echo "vdd $&supply" >> record.txt
rusage time
.endc
.end
