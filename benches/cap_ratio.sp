inis-dual capacitor ratios: charge of each Cs1 half and feedforward capacitor for a 1 V step
.param step=1

* The integrator and quantizer sizes, one instance each, every one behind its own ammeter.
* The unit plates stand alone here, so the ratios carry only the kit's mismatch draw.
vstep drive 0 pulse(0 {step} 1n 100p 100p 10n 20n)
rdrive drive plate 1

xcs_a plate meter_cs_a cap_cmim w=22.3u l=22.3u
vmeter_cs_a meter_cs_a 0 0
xcs_b plate meter_cs_b cap_cmim w=22.3u l=22.3u
vmeter_cs_b meter_cs_b 0 0
xcu plate meter_cu cap_cmim w=5.72u l=5.72u
vmeter_cu meter_cu 0 0
xc1 plate meter_c1 cap_cmim w=11.28u l=11.71u
vmeter_c1 meter_c1 0 0
xc2 plate meter_c2 cap_cmim w=10.24u l=10.74u
vmeter_c2 meter_c2 0 0
xcth plate meter_cth cap_cmim w=3.95u l=4.11u
vmeter_cth meter_cth 0 0

.control
set num_threads=1
tran 10p 8n
meas tran q_cs_a integ i(vmeter_cs_a) from=0.5n to=8n
meas tran q_cs_b integ i(vmeter_cs_b) from=0.5n to=8n
meas tran q_cu integ i(vmeter_cu) from=0.5n to=8n
meas tran q_c1 integ i(vmeter_c1) from=0.5n to=8n
meas tran q_c2 integ i(vmeter_c2) from=0.5n to=8n
meas tran q_cth integ i(vmeter_cth) from=0.5n to=8n
let cs_a_ff = q_cs_a * 1e15
let cs_b_ff = q_cs_b * 1e15
let cu_ff = q_cu * 1e15
let half_ratio_ppm = (q_cs_a / q_cs_b - 1) * 1e6
let c1_weight = q_c1 / q_cu
let c2_weight = q_c2 / q_cu
let cth_weight = q_cth / q_cu
echo "cs_a_ff = $&cs_a_ff"
echo "cs_b_ff = $&cs_b_ff"
echo "cu_ff = $&cu_ff"
echo "half_ratio_ppm = $&half_ratio_ppm"
echo "c1_weight = $&c1_weight"
echo "c2_weight = $&c2_weight"
echo "cth_weight = $&cth_weight"
rusage time
.endc
.end
