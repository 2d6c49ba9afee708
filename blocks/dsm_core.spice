* inis-dual modulator core: two integrators, quantizer, bias and clock

.subckt dsm_core vinp vinn vrefp vrefn vcm iref clk narrow wider rst qa qb vdd vss

* reference decoupling, 10 pF on each line, placed beside the integrators
xdecap_p1 vrefp_local vss cap_cmim w=58u l=58u    $ 5 pF, with its twin 10 pF, 50 ohm sources settle in 0.55 ns
xdecap_p2 vrefp_local vss cap_cmim w=58u l=58u    $ twin of xdecap_p1
xdecap_n1 vrefn_local vss cap_cmim w=58u l=58u    $ as xdecap_p1
xdecap_n2 vrefn_local vss cap_cmim w=58u l=58u    $ twin of xdecap_n1
xdecap_c1 vcm_local vss cap_cmim w=58u l=58u      $ as xdecap_p1
xdecap_c2 vcm_local vss cap_cmim w=58u l=58u      $ twin of xdecap_c1

* Routing from the pins to the decoupling, estimated. The DAC and plate charge is drawn from the
* decoupling beside the blocks, so only the recharge current crosses these resistors.
rwire_vrefp vrefp vrefp_local 2
rwire_vrefn vrefn vrefn_local 2
rwire_vcm vcm vcm_local 2

* clock and bias
xclock clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd vss clock_gen
xbias iref narrow wider vbp vbpc vbn vbnc vdd vss bias_gen

* loop filter
xint1 vinp vinn x2p x2n da_p da_n db_p db_n x1p x1n vrefp_local vrefn_local vcm_local vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd vss integrator1
xint2 x1p x1n x2p x2n vrefn_local vcm_local vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e rst vdd vss integrator2

* quantizer and decision lines
xquant vinp vinn x1p x1n x2p x2n vrefp_local vrefn_local vcm_local vbn phi1 phi1b phi1e phi2 phi2b phi2e
+ da_p da_n db_p db_n qa qb vdd vss quantizer

* wire between blocks, estimated for a 300 um core (integrator1 alone is now drawn 174.6 x 347.2 um; not re-estimated)
cwire_phi1 phi1 vss 30f
cwire_phi1b phi1b vss 30f
cwire_phi1e phi1e vss 30f
cwire_phi2 phi2 vss 30f
cwire_phi2b phi2b vss 30f
cwire_phi2e phi2e vss 30f
cwire_strobe strobe vss 20f
cwire_x1p x1p vss 10f
cwire_x1n x1n vss 10f
cwire_x2p x2p vss 10f
cwire_x2n x2n vss 10f
cwire_da_p da_p vss 10f
cwire_da_n da_n vss 10f
cwire_db_p db_p vss 10f
cwire_db_n db_n vss 10f
cwire_vbp vbp vss 20f
cwire_vbpc vbpc vss 20f
cwire_vbn vbn vss 20f
cwire_vbnc vbnc vss 20f

.ends dsm_core
