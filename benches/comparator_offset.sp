comparator offsets of the quantizer, referred to y in units of Vref, by bisection

* One quantizer with its own clock generator and bias. The states x1 and x2 are held (zero by default),
* so y = u + 4 x1 + 3.333 x2 in units of Vref and each threshold is searched in u.
* Each bisection step is one short transient from the reset phase: a first cycle at y = 0, then
* comparator A decides on ua in the second cycle and comparator B on ub in the third. u moves during
* phi2, while the plates are held. The first decision after the operating point is not used, because
* its stored offset comes from the operating point and not from a phi2e window.

.param narrow=0 wider=0
.param period={wider > 0.5 ? 15.625n : narrow > 0.5 ? 78.125n : 31.25n}
.param edge=100p
.param clock_start=2n
.param move_a={clock_start + 0.6 * period}
.param move_b={clock_start + 1.6 * period}
.param read_a={clock_start + 1.75 * period}
.param read_b={clock_start + 2.5 * period + 4n}
.param tstop={read_b + 0.2n}
.param ua=0.5 ub=-0.5
.param x1=0 x2=0
.param halvings=9
.csparam halvings={halvings}
.csparam x1={x1}
.csparam x2={x2}
.csparam read_a={read_a}
.csparam read_b={read_b}
.csparam tstop={tstop}

* supply, references and their decoupling
vdd vdd 0 {vdd}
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

* clock and mode
vclk clk_src 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period/2 - edge} {period})
rclk clk_src clk 50
vnarrow narrow_src 0 {narrow * vdd}
rnarrow narrow_src narrow 1k
vwider wider_src 0 {wider * vdd}
rwider wider_src wider 1k

* Time-step guard over the late comparator phase, as in the dsm_core decks. Without it a 0.5 ns step
* could jump the self-timed edge, and some runs stopped there with "timestep too small".
.param guard_hz=700meg guard_width={wider > 0.5 ? 6n : narrow > 0.5 ? 11n : 7n}
vguard_window guard_window 0 pulse(0 1 {clock_start + period / 2} {edge} {edge} {guard_width} {period})
bguard_sin guard_sin 0 v = v(guard_window) * sin({2 * pi * guard_hz} * time)
bguard_cos guard_cos 0 v = v(guard_window) * cos({2 * pi * guard_hz} * time)
cguard_sin guard_sin 0 1p
cguard_cos guard_cos 0 1p

* integrator states held
vx1p x1p_src 0 {vcm + 0.25 * x1}
rx1p x1p_src x1p 50
vx1n x1n_src 0 {vcm - 0.25 * x1}
rx1n x1n_src x1n 50
vx2p x2p_src 0 {vcm + 0.25 * x2}
rx2p x2p_src x2p 50
vx2n x2n_src 0 {vcm - 0.25 * x2}
rx2n x2n_src x2n 50

* input u: 0, then ua, then ub
vup up_src 0 pwl(0 {vcm} {move_a} {vcm} {move_a + edge} {vcm + 0.25 * ua} {move_b} {vcm + 0.25 * ua}
+ {move_b + edge} {vcm + 0.25 * ub})
rup up_src up 50
vun un_src 0 pwl(0 {vcm} {move_a} {vcm} {move_a + edge} {vcm - 0.25 * ua} {move_b} {vcm - 0.25 * ua}
+ {move_b + edge} {vcm - 0.25 * ub})
run un_src un 50

xclock clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd 0 clock_gen
xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
xquant up un x1p x1n x2p x2n vrefp vrefn vcm vbn phi1 phi1b phi1e phi2 phi2b phi2e
+ da_p da_n db_p db_n qa qb vdd 0 quantizer

* loads: dac nands of integrator1, output register, wire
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

* Operating-point hints. Without them one slow_cold mismatch sample failed its operating point
* in gmin and source stepping, and the run gave no value.
.nodeset v(xquant.sum_a_p)={vrefp} v(xquant.sum_a_n)={vrefp} v(xquant.sum_b_p)={vrefp} v(xquant.sum_b_n)={vrefp}
.nodeset v(xquant.cmp_a_p)={vrefp} v(xquant.cmp_a_n)={vrefp} v(xquant.cmp_b_p)={vrefp} v(xquant.cmp_b_n)={vrefp}
.nodeset v(xquant.pre_a_p)={vdd - 0.5} v(xquant.pre_a_n)={vdd - 0.5} v(xquant.pre_b_p)={vdd - 0.5} v(xquant.pre_b_n)={vdd - 0.5}

.control
set num_threads=1
save da_p da_n db_p db_n strobe xquant.sum_a_p xquant.sum_a_n

* bracket of +/-0.25 around each ideal threshold, 9 halvings to 1e-3 unless a caller asks for fewer
let ideal_a = 0.5 - 4 * x1 - 3.333 * x2
let ideal_b = -0.5 - 4 * x1 - 3.333 * x2
let edge = ideal_a - 0.25
set low_a = "$&edge"
let edge = ideal_a + 0.25
set high_a = "$&edge"
let edge = ideal_b - 0.25
set low_b = "$&edge"
let edge = ideal_b + 0.25
set high_b = "$&edge"
set ideal_a_value = "$&ideal_a"
set ideal_b_value = "$&ideal_b"
let step = 0
while step < halvings
  let mid_a = ($low_a + $high_a) / 2
  let mid_b = ($low_b + $high_b) / 2
  set mid_a_value = "$&mid_a"
  set mid_b_value = "$&mid_b"
  set step_value = "$&step"
  alterparam ua = $mid_a_value
  alterparam ub = $mid_b_value
  reset
  tran 0.1n $&tstop 0 0.5n
  let line_a = v(da_p) - v(da_n)
  let line_b = v(db_p) - v(db_n)
  meas tran decision_a find line_a at=$&read_a
  meas tran decision_b find line_b at=$&read_b

  * sum-node gain of comparator A from the first two steps, which differ in ua
  let half = v(vdd)[0] / 2
  meas tran strobe_at when v(strobe)=half rise=2
  let sum_at = strobe_at - 50p
  let sum_a = v(xquant.sum_a_p) - v(xquant.sum_a_n)
  meas tran sum_value find sum_a at=$&sum_at
  if $step_value = 0
    set sum_first = "$&sum_value"
  end
  if $step_value = 1
    set sum_second = "$&sum_value"
    set mid_second = "$mid_a_value"
  end

  if decision_a > 0
    set high_a = "$mid_a_value"
  else
    set low_a = "$mid_a_value"
  end
  if decision_b > 0
    set high_b = "$mid_b_value"
  else
    set low_b = "$mid_b_value"
  end
  let step = $step_value + 1
end

let offset_a = ($low_a + $high_a) / 2 - ($ideal_a_value)
let offset_b = ($low_b + $high_b) / 2 - ($ideal_b_value)
let sum_gain = 1e3 * ($sum_second - $sum_first) / ($mid_second - ($ideal_a_value))
* A threshold at the edge of the bracket has no value, so the run gives none and the row fails.
if abs(offset_a) < 0.248
  echo "offset_a = $&offset_a"
else
  echo "comparator A threshold outside the bracket"
end
if abs(offset_b) < 0.248
  echo "offset_b = $&offset_b"
else
  echo "comparator B threshold outside the bracket"
end
echo "sum_gain_mv = $&sum_gain"
rusage time
.endc
.end
