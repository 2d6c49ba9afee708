inis-dual params_ota1: OTA1 loop gain at three swings, held-phase noise and slew, integrator1 held in phi2

* The held circuit is the one of ota1_loop.sp. The cells come from the sign-off netlist, and
* inis_dual.block_params adds the header, the netlist and the mode.
.param narrow=0 wider=0 swing=0
* charge step on each summing node, as the output step a side that it gives on Ci1 = 3 pF
.param step_v=0.2 step_width=0.2n
.include $ROOT/benches/supplies.spice

* clocks held in the integration phase
vphi1 phi1_s 0 0
rphi1 phi1_s phi1 50
vphi1b phi1b_s 0 {dvdd}
rphi1b phi1b_s phi1b 50
vphi1e phi1e_s 0 0
rphi1e phi1e_s phi1e 50
vphi2 phi2_s 0 {dvdd}
rphi2 phi2_s phi2 50
vphi2b phi2b_s 0 0
rphi2b phi2b_s phi2b 50
vphi2e phi2e_s 0 {dvdd}
rphi2e phi2e_s phi2e 50

* decision v = 0 (half A straight, half B crossed), reset released
vda_p da_p_s 0 {dvdd}
rda_p da_p_s da_p 1k
vda_n da_n_s 0 0
rda_n da_n_s da_n 1k
vdb_p db_p_s 0 0
rdb_p db_p_s db_p 1k
vdb_n db_n_s 0 {dvdd}
rdb_n db_n_s db_n 1k
vnarrow narrow_s 0 {narrow * dvdd}
rnarrow narrow_s narrow 1k
vwider wider_s 0 {wider * dvdd}
rwider wider_s wider 1k
vrst rst_s 0 0
rrst rst_s rst 1k

* input at zero, its switches are open in phi2
vinp_source vinp_s 0 dc {vcm} ac 0
rinp vinp_s vinp 50
vinn_source vinn_s 0 {vcm}
rinn vinn_s vinn 50

xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
xint1 vinp vinn x2p x2n da_p da_n db_p db_n x1p x1n vrefp vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd 0 integrator1
xint2 x1p x1n x2p x2n vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e rst vdd 0 integrator2
cwire_x1p x1p 0 15f
cwire_x1n x1n 0 15f
cwire_x2p x2p 0 15f
cwire_x2n x2n 0 15f

* operating point of the held phase, as in ota1_loop.sp but through 1 nS
* Every hold and servo is a noiseless conductance of 1 nS here. .noise would count a resistor's
* current noise on the floating nodes, which the running modulator does not have, and the
* transient stopped at its first step with the 1 MH servo inductors of ota1_loop.sp. The summing
* node servo has a common-mode gain of 1000, and so have the CMFB holds, so gate leakage moves
* neither the summing nodes nor the output common mode.
vtarget target 0 {0.25 * swing}
ehold1p hold1p 0 vol='v(vrefn) + (v(x1p) - v(x1n) - v(target)) / 2 + 1000 * (v(vrefn) - (v(xint1.sum_p) + v(xint1.sum_n)) / 2)'
ghold1p hold1p xint1.sum_p hold1p xint1.sum_p 1n
ehold1n hold1n 0 vol='v(vrefn) - (v(x1p) - v(x1n) - v(target)) / 2 + 1000 * (v(vrefn) - (v(xint1.sum_p) + v(xint1.sum_n)) / 2)'
ghold1n hold1n xint1.sum_n hold1n xint1.sum_n 1n
ghold_cg1p xint1.x2_side_p vcm xint1.x2_side_p vcm 1n
ghold_cg1n xint1.x2_side_n vcm xint1.x2_side_n vcm 1n
ghold_sum2p xint2.sum_p vrefn xint2.sum_p vrefn 1n
ghold_sum2n xint2.sum_n vrefn xint2.sum_n vrefn 1n
ghold_bot2p xint2.bottom_p vcm xint2.bottom_p vcm 1n
ghold_bot2n xint2.bottom_n vcm xint2.bottom_n vcm 1n
ecmfb1 cmfb1_dc 0 vol='1001 * ((v(x1p) + v(x1n))/2 - v(vcm) + v(vbn)) - 1000 * v(xint1.xota.cmfb)'
gcmfb1 cmfb1_dc xint1.xota.cmfb cmfb1_dc xint1.xota.cmfb 1n
ecmfb2 cmfb2_dc 0 vol='1001 * ((v(x2p) + v(x2n))/2 - v(vcm) + v(vbn)) - 1000 * v(xint2.xota.cmfb)'
gcmfb2 cmfb2_dc xint2.xota.cmfb cmfb2_dc xint2.xota.cmfb 1n

* test currents for the loop gain
itest_outp 0 x1p dc 0 ac 0
itest_outn x1n 0 dc 0 ac 0
itest_sump 0 xint1.sum_p dc 0 ac 0
itest_sumn xint1.sum_n 0 dc 0 ac 0

* charge step for the slew, into sum_p and out of sum_n
istep_p 0 xint1.sum_p pulse(0 {3p * step_v / step_width} 1n 20p 20p {step_width - 20p} 1)
istep_n xint1.sum_n 0 pulse(0 {3p * step_v / step_width} 1n 20p 20p {step_width - 20p} 1)

.option method=trap reltol=1e-3

.control
set num_threads=1

* mid swing: loop gain, noise and slew
* The noise is read on the sampling capacitor's top plates. When phi2 ends, the summing node keeps
* exactly the charge that the top-plate side lost, so their voltage is the noise that the phase
* leaves behind. inis_dual.block_params sums the spectra of the OTA's own devices and refers
* them to the input, because the model counts the switches' kT/C itself.
op
let output_diff = v(x1p) - v(x1n)
let output_cm = (v(x1p) + v(x1n)) / 2
let sum_cm = (v(xint1.sum_p) + v(xint1.sum_n)) / 2
echo "output_diff_v = $&output_diff"
echo "output_cm_v = $&output_cm"
echo "sum_cm_v = $&sum_cm"
alter itest_outp acmag=1
alter itest_outn acmag=1
ac dec 20 10k 10g
let vo = v(x1p) - v(x1n)
let dm_z = vo
let dm_b = (v(xint1.sum_p) - v(xint1.sum_n)) / vo
alter itest_outp acmag=0
alter itest_outn acmag=0
alter itest_sump acmag=1
alter itest_sumn acmag=1
ac dec 20 10k 10g
let vi = v(xint1.sum_p) - v(xint1.sum_n)
let dm_m = (v(x1p) - v(x1n)) / vi
let dm_y = 1 / vi
alter itest_sump acmag=0
alter itest_sumn acmag=0
wrdata loop_mid.txt ac1.dm_z ac1.dm_b dm_m dm_y

alter vinp_source acmag=1
noise v(xint1.top_p, xint1.top_n) vinp_source dec 20 1k 10g 1
alter vinp_source acmag=0
echo "noise_total_rms_v = $&onoise_total"
* every device's own spectrum, so that the OTA's share can be summed
setplot previous
set filetype=binary
write noise.raw

tran 10p 12n 0 10p
let slew_x1 = v(x1p) - v(x1n)
wrdata slew.txt slew_x1

* swing ends: lowest frequency only
alterparam swing=-1
reset
op
alter itest_outp acmag=1
alter itest_outn acmag=1
ac lin 2 10k 20k
let vo = v(x1p) - v(x1n)
let dm_z = vo
let dm_b = (v(xint1.sum_p) - v(xint1.sum_n)) / vo
alter itest_outp acmag=0
alter itest_outn acmag=0
alter itest_sump acmag=1
alter itest_sumn acmag=1
ac lin 2 10k 20k
let vi = v(xint1.sum_p) - v(xint1.sum_n)
let dm_m = (v(x1p) - v(x1n)) / vi
let dm_y = 1 / vi
alter itest_sump acmag=0
alter itest_sumn acmag=0
wrdata loop_low.txt ac3.dm_z ac3.dm_b dm_m dm_y

alterparam swing=1
reset
op
alter itest_outp acmag=1
alter itest_outn acmag=1
ac lin 2 10k 20k
let vo = v(x1p) - v(x1n)
let dm_z = vo
let dm_b = (v(xint1.sum_p) - v(xint1.sum_n)) / vo
alter itest_outp acmag=0
alter itest_outn acmag=0
alter itest_sump acmag=1
alter itest_sumn acmag=1
ac lin 2 10k 20k
let vi = v(xint1.sum_p) - v(xint1.sum_n)
let dm_m = (v(x1p) - v(x1n)) / vi
let dm_y = 1 / vi
alter itest_sump acmag=0
alter itest_sumn acmag=0
wrdata loop_high.txt ac5.dm_z ac5.dm_b dm_m dm_y
rusage time
.endc
.end
