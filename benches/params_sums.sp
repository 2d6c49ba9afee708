inis-dual params_sums: attenuation of u onto both feedforward sums, quantizer held in phi1
* The sums float in phi1, so each gets a noiseless 1 nS to vrefp, its reset level. At 1 MHz
* that is 0.03 % of the sum capacitance, and every plate switch is far faster.
.param narrow=0 wider=0
.include $ROOT/benches/supplies.spice

* clock held high, so phi1 and phi1e are high and the comparators are in reset
vclk clk_s 0 {dvdd}
rclk clk_s clk 50
vnarrow narrow_s 0 {narrow * dvdd}
rnarrow narrow_s narrow 1k
vwider wider_s 0 {wider * dvdd}
rwider wider_s wider 1k

* input u at zero with a differential AC drive, states x1 and x2 held at zero
vup up_s 0 dc {vcm} ac 0.5
rup up_s up 50
vun un_s 0 dc {vcm} ac -0.5
run un_s un 50
vx1p x1p_s 0 {vcm}
rx1p x1p_s x1p 50
vx1n x1n_s 0 {vcm}
rx1n x1n_s x1n 50
vx2p x2p_s 0 {vcm}
rx2p x2p_s x2p 50
vx2n x2n_s 0 {vcm}
rx2n x2n_s x2n 50

xclock clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd 0 clock_gen
xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
xquant up un x1p x1n x2p x2n vrefp vrefn vcm vbn phi1 phi1b phi1e phi2 phi2b phi2e
+ da_p da_n db_p db_n qa qb vdd 0 quantizer

* loads as in comparator_offset.sp
cda_p da_p 0 10f
cda_n da_n 0 10f
cdb_p db_p 0 10f
cdb_n db_n 0 10f
cqa qa 0 20f
cqb qb 0 20f
cvbp vbp 0 20f
cvbpc vbpc 0 20f
cvbn vbn 0 20f
cvbnc vbnc 0 20f

ghold_ap xquant.sum_a_p vrefp xquant.sum_a_p vrefp 1n
ghold_an xquant.sum_a_n vrefp xquant.sum_a_n vrefp 1n
ghold_bp xquant.sum_b_p vrefp xquant.sum_b_p vrefp 1n
ghold_bn xquant.sum_b_n vrefp xquant.sum_b_n vrefp 1n

.control
set num_threads=1
op
let sum_cm_a = (v(xquant.sum_a_p) + v(xquant.sum_a_n)) / 2
echo "sum_cm_a_v = $&sum_cm_a"
ac lin 1 1meg 1meg
let drive = mag(v(up) - v(un))
let gain_a = mag(v(xquant.sum_a_p) - v(xquant.sum_a_n)) / drive
let gain_b = mag(v(xquant.sum_b_p) - v(xquant.sum_b_n)) / drive
echo "sum_gain_a = $&gain_a"
echo "sum_gain_b = $&gain_b"
rusage time
.endc
.end
