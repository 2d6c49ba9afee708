inis-dual idle: 1024 decisions from reset at a DC input, transistor-level core
.include $ROOT/benches/frontend.spice
.param narrow=0 wider=0 dc_input=0 record=1024
.param tstop={release + (record + 1.5) * period}

.csparam tstop={tstop}
.csparam record={record}
.option method=trap reltol=1e-3
.save v(qa) v(qb) v(vdd) v(par_period) v(par_first) v(par_dc)
.tran 20p {tstop} 0 {max_step}

.control
set num_threads=1
run
wrdata decisions.txt v(qa) v(qb)
let period = v(par_period)[0]
let first = v(par_first)[0]
let supply = v(vdd)[0]
let dc = v(par_dc)[0]
echo "period $&period" > record.txt
echo "first_sample $&first" >> record.txt
echo "cycles $&record" >> record.txt
echo "vdd $&supply" >> record.txt
echo "dc_input $&dc" >> record.txt
rusage time
.endc
.end
