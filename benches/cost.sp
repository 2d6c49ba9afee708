inis-dual cost: CPU seconds per clock cycle of dsm_core, 16 wide-mode cycles
.include $ROOT/benches/frontend.spice
.param narrow=0 wider=0 amplitude={10**(-6/20)} tone={7 / (512 * period)}
.param tstop={clock_start + 16 * period}

.csparam tstop={tstop}
.option method=trap reltol=1e-3
.save v(qa) v(qb)
.tran 20p {tstop} 0 {max_step}

.control
set num_threads=1
run
rusage time > cpu.txt
rusage time
rusage all
.endc
.end
