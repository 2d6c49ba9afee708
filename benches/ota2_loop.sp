inis-dual ota2_loop: OTA2 differential and common-mode loop gains, integrator2 held in phi2

.param narrow=0 wider=0 swing=0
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
vinp_source vinp_s 0 {vcm}
rinp vinp_s vinp 50
vinn_source vinn_s 0 {vcm}
rinn vinn_s vinn 50

* the integrators as in dsm_core
xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
xint1 vinp vinn x2p x2n da_p da_n db_p db_n x1p x1n vrefp vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd 0 integrator1
xint2 x1p x1n x2p x2n vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e rst vdd 0 integrator2

* The quantizer samples x1 and x2 in phi1 only, so in phi2 it leaves only its open switches on them.
cwire_x1p x1p 0 15f
cwire_x1n x1n 0 15f
cwire_x2p x2p 0 15f
cwire_x2n x2n 0 15f

* Operating point of the held phase
* Nodes that only capacitors reach in phi2 get 1 Gohm to their phi1 level. The CMFB nodes get the
* settled switched-capacitor relation through 1 MH, which is open from well below the loop bandwidths.
* The summing nodes of the OTA under test sit at vrefn, as in the running modulator, through a DC
* servo and 1 MH that also sets the outputs to swing = -1, 0 or 1 (x2' at -0.81, 0 and +0.81, 0.2 V a side).
* A 1 Gohm hold let gate leakage lift them by about 80 mV at tt.
rhold_sum1p xint1.sum_p vrefn 1g
rhold_sum1n xint1.sum_n vrefn 1g
rhold_cg1p xint1.x2_side_p vcm 1g
rhold_cg1n xint1.x2_side_n vcm 1g
vtarget target 0 {0.405 * swing}
ehold2p hold2p 0 vol='v(vrefn) + (v(x2p) - v(x2n) - v(target)) / 2'
lhold2p hold2p xint2.sum_p 1meg
ehold2n hold2n 0 vol='v(vrefn) - (v(x2p) - v(x2n) - v(target)) / 2'
lhold2n hold2n xint2.sum_n 1meg
rhold_bot2p xint2.bottom_p vcm 1g
rhold_bot2n xint2.bottom_n vcm 1g
ecmfb1 cmfb1_dc 0 vol='(v(x1p) + v(x1n))/2 - v(vcm) + v(vbn)'
lcmfb1 cmfb1_dc xint1.xota.cmfb 1meg
ecmfb2 cmfb2_dc 0 vol='(v(x2p) + v(x2n))/2 - v(vcm) + v(vbn)'
lcmfb2 cmfb2_dc xint2.xota.cmfb 1meg

* test currents, switched on one pair at a time
itest_outp 0 x2p dc 0 ac 0
itest_outn x2n 0 dc 0 ac 0
itest_sump 0 xint2.sum_p dc 0 ac 0
itest_sumn xint2.sum_n 0 dc 0 ac 0
itest_cmp 0 x2p dc 0 ac 0
itest_cmn 0 x2n dc 0 ac 0
itest_cmfb 0 xint2.xota.cmfb dc 0 ac 0

.option method=trap reltol=1e-3
.save v(x2p) v(x2n) v(xint2.sum_p) v(xint2.sum_n) v(xint2.xota.cmfb)

.control
set num_threads=1

* Loop gain without a series source in the cell: two shunt current injections, one at the loop
* output and one at the loop input node, give Bode's return ratio of the OTA exactly. The post
* script combines the four ratios of each loop (inis_dual/loop_gain.py).

* output level of the held phase
op
let output_diff = v(x2p) - v(x2n)
let output_cm = (v(x2p) + v(x2n)) / 2
echo "output_diff_v = $&output_diff"
echo "output_cm_v = $&output_cm"

* differential loop, injection at the outputs then at the summing nodes
alter itest_outp acmag=1
alter itest_outn acmag=1
ac dec 20 10k 10g
let vo = v(x2p) - v(x2n)
let vi = v(xint2.sum_p) - v(xint2.sum_n)
let dm_z = vo
let dm_b = vi / vo
alter itest_outp acmag=0
alter itest_outn acmag=0
alter itest_sump acmag=1
alter itest_sumn acmag=1
ac dec 20 10k 10g
let vo = v(x2p) - v(x2n)
let vi = v(xint2.sum_p) - v(xint2.sum_n)
let dm_m = vo / vi
let dm_y = 1 / vi
alter itest_sump acmag=0
alter itest_sumn acmag=0

* common-mode loop, injection at the outputs then at the CMFB node
alter itest_cmp acmag=0.5
alter itest_cmn acmag=0.5
ac dec 20 10k 10g
let vo = (v(x2p) + v(x2n)) / 2
let cm_z = vo
let cm_b = v(xint2.xota.cmfb) / vo
alter itest_cmp acmag=0
alter itest_cmn acmag=0
alter itest_cmfb acmag=1
ac dec 20 10k 10g
let vo = (v(x2p) + v(x2n)) / 2
let cm_m = vo / v(xint2.xota.cmfb)
let cm_y = 1 / v(xint2.xota.cmfb)

wrdata loop.txt ac1.dm_z ac1.dm_b ac2.dm_m ac2.dm_y ac3.cm_z ac3.cm_b cm_m cm_y
rusage time
.endc
.end
