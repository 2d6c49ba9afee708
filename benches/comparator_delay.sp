comparator decision delay at 1 mV and 0.1 mV on the sum nodes

* Three quantizers, each with its own clock generator so every phase carries its real load. Only u is driven
* (x1 = x2 = 0), and comparator A is read. A first run at u = 0.5 +/- 0.03 finds the sum-node gain and zero,
* and a second run sets the sum-node differential of comparator A to 1 mV and 0.1 mV at the strobe.
* The third quantizer sees u = -1 (y 1.5 below the threshold) up to the second strobe and the 1 mV level
* at the third, so its third decision shows whether the second one is still remembered.

.param narrow=0 wider=0
.param period={wider > 0.5 ? 15.625n : narrow > 0.5 ? 78.125n : 31.25n} du1=0.03 du2=-0.03 du3=0.03
.param move_at={1n + 1.75 * period}
.param settle={1n + 2.25 * period}
.param tstop={settle + 0.9 * period}
.csparam settle={settle}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* references with the modulator's own decoupling
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 50
crefp vrefp 0 10p
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 50
crefn vrefn 0 10p
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
cvcm vcm 0 10p

* reference current, 10 uA from a 1 Mohm, 1 pF source
iiref 0 iref 10u
riref iref 0 1meg
ciref iref 0 1p
vnarrow narrow_src 0 {narrow * vdd}
rnarrow narrow_src narrow 1k
vwider wider_src 0 {wider * vdd}
rwider wider_src wider 1k
xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
cvbp vbp 0 20f
cvbpc vbpc 0 20f
cvbn vbn 0 20f
cvbnc vbnc 0 20f

* integrator states held at zero
vstate state_src 0 {vcm}
rx1p state_src x1p 50
rx1n state_src x1n 50
rx2p state_src x2p 50
rx2n state_src x2n 50

* quantizer at the 1 mV level
vu1p u1p_src 0 {vcm+0.25*(0.5+du1)}
ru1p u1p_src u1p 50
vu1n u1n_src 0 {vcm-0.25*(0.5+du1)}
ru1n u1n_src u1n 50
xclock1 clk phi1_1 phi1b_1 phi1e_1 phi2_1 phi2b_1 phi2e_1 strobe1 vdd 0 clock_gen
xq1 u1p u1n x1p x1n x2p x2n vrefp vrefn vcm vbn phi1_1 phi1b_1 phi1e_1 phi2_1 phi2b_1 phi2e_1
+ da1_p da1_n db1_p db1_n qa1 qb1 vdd 0 quantizer

* quantizer at the 0.1 mV level
vu2p u2p_src 0 {vcm+0.25*(0.5+du2)}
ru2p u2p_src u2p 50
vu2n u2n_src 0 {vcm-0.25*(0.5+du2)}
ru2n u2n_src u2n 50
xclock2 clk phi1_2 phi1b_2 phi1e_2 phi2_2 phi2b_2 phi2e_2 strobe2 vdd 0 clock_gen
xq2 u2p u2n x1p x1n x2p x2n vrefp vrefn vcm vbn phi1_2 phi1b_2 phi1e_2 phi2_2 phi2b_2 phi2e_2
+ da2_p da2_n db2_p db2_n qa2 qb2 vdd 0 quantizer

* quantizer after a large opposite decision
vu3p u3p_src 0 pwl(0 {vcm-0.25} {move_at} {vcm-0.25} {move_at+100p} {vcm+0.25*(0.5+du3)})
ru3p u3p_src u3p 50
vu3n u3n_src 0 pwl(0 {vcm+0.25} {move_at} {vcm+0.25} {move_at+100p} {vcm-0.25*(0.5+du3)})
ru3n u3n_src u3n 50
xclock3 clk phi1_3 phi1b_3 phi1e_3 phi2_3 phi2b_3 phi2e_3 strobe3 vdd 0 clock_gen
xq3 u3p u3n x1p x1n x2p x2n vrefp vrefn vcm vbn phi1_3 phi1b_3 phi1e_3 phi2_3 phi2b_3 phi2e_3
+ da3_p da3_n db3_p db3_n qa3 qb3 vdd 0 quantizer

* dac nand inputs in integrator1
cda1p da1_p 0 10f
cda1n da1_n 0 10f
cdb1p db1_p 0 10f
cdb1n db1_n 0 10f
cda2p da2_p 0 10f
cda2n da2_n 0 10f
cdb2p db2_p 0 10f
cdb2n db2_n 0 10f
cda3p da3_p 0 10f
cda3n da3_n 0 10f
cdb3p db3_p 0 10f
cdb3n db3_n 0 10f

.control
set num_threads=1
save vdd strobe1 strobe2 strobe3 da1_p da1_n da2_p da2_n da3_p da3_n xq1.sa_clk
save @n.xq1.xpre_a_tail.nsg13_lv_nmos[ids] xq1.sum_a_p xq1.sum_a_n xq2.cmp_a_p xq2.cmp_a_n
save xq1.cmp_a_p xq1.cmp_a_n xq3.cmp_a_p xq3.cmp_a_n xq2.sum_a_p xq2.sum_a_n xq3.sum_a_p xq3.sum_a_n
save clk xq1.phi2e_late xq1.pre_a_p xq1.pre_a_n xq2.pre_a_p xq2.pre_a_n

* calibration run, third strobe
tran 5p $&tstop 0 50p
meas tran tail_current find @n.xq1.xpre_a_tail.nsg13_lv_nmos[ids] at=$&settle
set preamp_current = "$&tail_current"
let half = v(vdd)[0] / 2
let sum_a1 = v(xq1.sum_a_p) - v(xq1.sum_a_n)
let sum_a2 = v(xq2.sum_a_p) - v(xq2.sum_a_n)
meas tran cal_at1 when v(strobe1)=half rise=1 td=$&settle
meas tran cal_at2 when v(strobe2)=half rise=1 td=$&settle
let cal_t1 = cal_at1 - 50p
let cal_t2 = cal_at2 - 50p
meas tran cal_sum1 find sum_a1 at=$&cal_t1
meas tran cal_sum2 find sum_a2 at=$&cal_t2
let slope = (cal_sum1 - cal_sum2) / 0.06
let zero = -0.03 - cal_sum2 / slope
let d1 = zero + 1e-3 / slope
let d2 = zero + 0.1e-3 / slope
alterparam du1 = $&d1
alterparam du2 = $&d2
alterparam du3 = $&d1
reset

* measured run
tran 5p $&tstop 0 50p
let half = v(vdd)[0] / 2
let sum_a1 = v(xq1.sum_a_p) - v(xq1.sum_a_n)
let sum_a2 = v(xq2.sum_a_p) - v(xq2.sum_a_n)
meas tran strobe1_at when v(strobe1)=half rise=1 td=$&settle
meas tran strobe2_at when v(strobe2)=half rise=1 td=$&settle
let t1 = strobe1_at - 50p
let t2 = strobe2_at - 50p
meas tran sum1 find sum_a1 at=$&t1
meas tran sum2 find sum_a2 at=$&t2
let latch_in2 = v(xq2.cmp_a_p) - v(xq2.cmp_a_n)
meas tran latch2 find latch_in2 at=$&t2
let sum_a3 = v(xq3.sum_a_p) - v(xq3.sum_a_n)
meas tran strobe3_at when v(strobe3)=half rise=1 td=$&settle
let t3 = strobe3_at - 50p
meas tran sum3 find sum_a3 at=$&t3
let latch_in1 = v(xq1.cmp_a_p) - v(xq1.cmp_a_n)
let latch_in3 = v(xq3.cmp_a_p) - v(xq3.cmp_a_n)
meas tran latch1 find latch_in1 at=$&t1
meas tran latch3 find latch_in3 at=$&t3

* gains at the strobe from the 1 mV and 0.1 mV cases, so the residual offset drops out
let pre_out1 = v(xq1.pre_a_p) - v(xq1.pre_a_n)
let pre_out2 = v(xq2.pre_a_p) - v(xq2.pre_a_n)
meas tran pre1 find pre_out1 at=$&t1
meas tran pre2 find pre_out2 at=$&t2
let preamp_gain = (pre1 - pre2) / (sum1 - sum2)
let latch_gain = (latch1 - latch2) / (sum1 - sum2)
echo "preamp_gain = $&preamp_gain"
echo "latch_gain = $&latch_gain"

* end of the late comparator phase after the clock fall
meas tran clock_fall when v(clk)=half fall=1 td=$&settle
meas tran late_at when v(xq1.phi2e_late)=half rise=1 td=$&clock_fall
let late_edge = (late_at - clock_fall) * 1e9
echo "late_edge_ns = $&late_edge"

* Either line may rise at 0.1 mV, and the first one counts. Both are low until the latch resolves.
let lines1 = v(da1_p) + v(da1_n)
let lines2 = v(da2_p) + v(da2_n)
meas tran decision1_at when lines1=half rise=1 td=$&strobe1_at
* At 0.1 mV the StrongARM may still be balanced when phi2e resets it, and then neither line rises.
let decision2_at = 0
meas tran decision2_at when lines2=half rise=1 td=$&strobe2_at
let lines3 = v(da3_p) + v(da3_n)
meas tran decision3_at when lines3=half rise=1 td=$&strobe3_at
let read3 = decision3_at + 0.5n
let line3 = v(da3_p) - v(da3_n)
meas tran line3_value find line3 at=$&read3
* The StrongARMs run on their own clock, from phi1e and phi2e, which starts the decision this much after the strobe.
meas tran clock1_at when v(xq1.sa_clk)=half rise=1 td=$&strobe1_at
let clock_lag = (clock1_at - strobe1_at) * 1e9
meas tran clock1_end when v(xq1.sa_clk)=half fall=1 td=$&clock1_at
let decision_window = (clock1_end - clock1_at) * 1e9
let delay_1mv = (decision1_at - strobe1_at) * 1e9
let sum_1mv = sum1 * 1e3
let sum_0p1mv = sum2 * 1e3
echo "sum_1mv_mv = $&sum_1mv"
echo "sum_0p1mv_mv = $&sum_0p1mv"
echo "delay_1mv_ns = $&delay_1mv"
if decision2_at > 0
  let delay_0p1mv = (decision2_at - strobe2_at) * 1e9
  echo "delay_0p1mv_ns = $&delay_0p1mv"
  echo "decided_0p1mv = 1"
else
  echo "decided_0p1mv = 0"
  let latch_uv = latch2 * 1e6
  echo "latch_input_0p1mv_uv = $&latch_uv"
end
echo "clock_lag_ns = $&clock_lag"
echo "decision_window_ns = $&decision_window"
let preamp_ua = $preamp_current * 1e6
echo "preamp_ua = $&preamp_ua"

* +1 when the 1 mV level after the large opposite one still decides 1, -1 when it decides 0
let memory_decision = line3_value / v(vdd)[0]
let memory_delay = (decision3_at - strobe3_at) * 1e9
let sum_memory = sum3 * 1e3

* what is left of the large input at the StrongARM, referred to the sum through the 1 mV case's gain
let memory_shift = 1e3 * (latch3 / (latch1 / sum1) - sum3)
echo "memory_sum_mv = $&sum_memory"
echo "memory_decision = $&memory_decision"
echo "memory_delay_ns = $&memory_delay"
echo "memory_shift_mv = $&memory_shift"
rusage time
.endc
.end
