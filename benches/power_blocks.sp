inis-dual power by block: the dsm_core netlist with one supply meter a block, 32 cycles after 32 to settle
.include $ROOT/benches/frontend_sources.spice
.param narrow=0 wider=0
.param amplitude={10**(-6/20)} tone={7 / (512 * period)}
.param settle_end={release + 32 * period}
.param tstop={settle_end + 32 * period}

* dsm_core as in blocks/dsm_core.spice, each block on its own metered supply
vmeter_clock vdd vdd_clock 0
vmeter_bias vdd vdd_bias 0
vmeter_int1 vdd vdd_int1 0
vmeter_int2 vdd vdd_int2 0
vmeter_quant vdd vdd_quant 0

xdecap_p1 vrefp_local 0 cap_cmim w=58u l=58u
xdecap_p2 vrefp_local 0 cap_cmim w=58u l=58u
xdecap_n1 vrefn_local 0 cap_cmim w=58u l=58u
xdecap_n2 vrefn_local 0 cap_cmim w=58u l=58u
xdecap_c1 vcm_local 0 cap_cmim w=58u l=58u
xdecap_c2 vcm_local 0 cap_cmim w=58u l=58u
rwire_vrefp vrefp vrefp_local 2
rwire_vrefn vrefn vrefn_local 2
rwire_vcm vcm vcm_local 2

xclock clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd_clock 0 clock_gen
xbias iref narrow wider vbp vbpc vbn vbnc vdd_bias 0 bias_gen
xint1 vinp vinn x2p x2n da_p da_n db_p db_n x1p x1n vrefp_local vrefn_local vcm_local vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd_int1 0 integrator1
xint2 x1p x1n x2p x2n vrefn_local vcm_local vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e rst vdd_int2 0 integrator2
xquant vinp vinn x1p x1n x2p x2n vrefp_local vrefn_local vcm_local vbn phi1 phi1b phi1e phi2 phi2b phi2e
+ da_p da_n db_p db_n qa qb vdd_quant 0 quantizer
cload_qa qa 0 20f
cload_qb qb 0 20f

* wire loads of dsm_core, lumped per net
cwire_phi1 phi1 0 180f
cwire_phi1b phi1b 0 158f
cwire_phi1e phi1e 0 58f
cwire_phi2 phi2 0 162f
cwire_phi2b phi2b 0 95f
cwire_phi2e phi2e 0 30f
cwire_strobe strobe 0 20f
cwire_x1p x1p 0 256f
cwire_x1n x1n 0 250f
cwire_x2p x2p 0 51f
cwire_x2n x2n 0 46f
cwire_vinp vinp 0 47f
cwire_vinn vinn 0 44f
cwire_vrefp vrefp_local 0 37f
cwire_vrefn vrefn_local 0 85f
cwire_vcm vcm_local 0 78f
cwire_da_p da_p 0 45f
cwire_da_n da_n 0 44f
cwire_db_p db_p 0 38f
cwire_db_n db_n 0 43f
cwire_vbp vbp 0 204f
cwire_vbpc vbpc 0 153f
cwire_vbn vbn 0 146f
cwire_vbnc vbnc 0 20f

vpar_period par_period 0 {period}

.csparam tstop={tstop}
.option method=trap reltol=1e-3
.save v(vdd) i(vsupply) i(vmeter_clock) i(vmeter_bias) i(vmeter_int1) i(vmeter_int2) i(vmeter_quant) v(par_period)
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
let supply = v(vdd)[0]
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
meas tran clock_current avg i(vmeter_clock) from=$&start to=$&stop
meas tran bias_current avg i(vmeter_bias) from=$&start to=$&stop
meas tran int1_current avg i(vmeter_int1) from=$&start to=$&stop
meas tran int2_current avg i(vmeter_int2) from=$&start to=$&stop
meas tran quant_current avg i(vmeter_quant) from=$&start to=$&stop
let supply_mw = -1000 * supply_current * supply
let clock_gen_mw = 1000 * clock_current * supply
let bias_gen_mw = 1000 * bias_current * supply
let integrator1_mw = 1000 * int1_current * supply
let integrator2_mw = 1000 * int2_current * supply
let quantizer_mw = 1000 * quant_current * supply
echo "supply_mw = $&supply_mw"
echo "clock_gen_mw = $&clock_gen_mw"
echo "bias_gen_mw = $&bias_gen_mw"
echo "integrator1_mw = $&integrator1_mw"
echo "integrator2_mw = $&integrator2_mw"
echo "quantizer_mw = $&quantizer_mw"
rusage time
.endc
.end
