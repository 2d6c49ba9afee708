* OTA1, gain-boosted folded cascode with PMOS inputs and switched-capacitor CMFB
* Multi-finger junctions: as = ad = W*0.34u*(ng+1)/(2*ng), ps = pd = (ng+1)*(W/ng+0.34u).
* A bias unit is 10 um / 0.5 um PMOS or 5 um / 1 um NMOS, about 12 uA at tt and 10.5 uA at slow_cold. vbnc is not used here.

.subckt ota1 inp inn outp outn vcm vbp vbpc vbn vbnc phi1 phi1b phi2 phi2b vdd vss

* input pair
xtail tail vbp vdd vdd sg13_lv_pmos w=480u l=0.5u ng=48 as=83.3p ad=83.3p ps=506.7u pd=506.7u        $ 48 units, 500 uA to the pair at slow_cold for 150 V/us a side into 1.65 pF
xinp foldn inp tail tail sg13_lv_pmos w=320u l=0.2u ng=32 as=56.1p ad=56.1p ps=341.2u pd=341.2u   $ 0.9 uA/um, gm/ID 15.4 at sf_hot and 13.1 at twice the current
xinn foldp inn tail tail sg13_lv_pmos w=320u l=0.2u ng=32 as=56.1p ad=56.1p ps=341.2u pd=341.2u      $ matched to xinp

* folding sinks, half on the CMFB node
xsinkp foldp vbn vss vss sg13_lv_nmos w=60u l=1u ng=12 as=11.05p ad=11.05p ps=69.42u pd=69.42u         $ 12 units, the fixed part of the fold current
xsinkn foldn vbn vss vss sg13_lv_nmos w=60u l=1u ng=12 as=11.05p ad=11.05p ps=69.42u pd=69.42u         $ matched to xsinkp
xctrlp foldp cmfb vss vss sg13_lv_nmos w=180u l=1u ng=36 as=31.45p ad=31.45p ps=197.6u pd=197.6u        $ 36 units, three quarters of the fold current under CMFB control, with the sinks they match the pair half and the source
xctrln foldn cmfb vss vss sg13_lv_nmos w=180u l=1u ng=36 as=31.45p ad=31.45p ps=197.6u pd=197.6u        $ matched to xctrlp

* cascodes
xcasnp outp boostp foldp vss sg13_lv_nmos w=300u l=0.5u ng=30 as=52.7p ad=52.7p ps=320.5u pd=320.5u   $ weak inversion, gm/ID 16.6, so its low Vgs leaves the booster 0.24 V of drain-source voltage at sf_hot
xcasnn outn boostn foldn vss sg13_lv_nmos w=300u l=0.5u ng=30 as=52.7p ad=52.7p ps=320.5u pd=320.5u   $ matched to xcasnp
xcaspp outp vbpc srcp vdd sg13_lv_pmos w=300u l=0.5u ng=30 as=52.7p ad=52.7p ps=320.5u pd=320.5u     $ 1.8 uA/um in the wider mode, twice the width for a lower saturation voltage at twice the current
xcaspn outn vbpc srcn vdd sg13_lv_pmos w=300u l=0.5u ng=30 as=52.7p ad=52.7p ps=320.5u pd=320.5u     $ matched to xcaspp
xsrcp srcp vbp vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=42.5p ad=42.5p ps=258.5u pd=258.5u        $ 24 units, above the half pair current that slewing takes
xsrcn srcn vbp vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=42.5p ad=42.5p ps=258.5u pd=258.5u        $ matched to xsrcp

* NMOS cascode boosters
* The booster sources sit on a node of their own, a PMOS diode fed from six bias units. On the input
* tail they closed a second common-mode loop through Ci1 that held the CMFB loop gain to 6 to 10 dB.
xboostp boostp foldp bsrc vdd sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u   $ 1 uA/um at L=1u, the booster's drain-source voltage is its Vsg less the cascode Vgs
xboostn boostn foldn bsrc vdd sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u          $ matched to xboostp
xbsrc bsrc vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=11.9p ad=11.9p ps=72.38u pd=72.38u   $ 6 units, about 33 uA to the diode beside the two booster currents
xbdio vss vss bsrc vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ gate and drain at vss, holds the fold nodes near 0.26 V at sf_hot (its Vsg less the booster's)
xloadp boostp vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u   $ 2 units, fast enough to keep the booster's doublet out of the settling
xloadn boostn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u                $ matched to xloadp

* CMFB sense and switched capacitors
xcsensep outp cmfb cap_cmim w=8u l=8u                                      $ 96 fF, small next to the 1.5 pF load
xcsensen outn cmfb cap_cmim w=8u l=8u                                      $ matched to xcsensep
xcswp topp botp cap_cmim w=6u l=6u                                         $ 54 fF, about half the sense cap
xcswn topn botn cap_cmim w=6u l=6u                                         $ matched to xcswp

* CMFB switches
xs1pn topp phi1 vcm vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u               $ gate pair, worst 15 kohm at 0.54 V (ss, 1.08 V, -40 C), tau 1.0 ns on 54 fF with the bias-side switch
xs1pp topp phi1b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u              $ PMOS half of the gate pair
xs1nn topn phi1 vcm vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u               $ as xs1pn
xs1np topn phi1b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u              $ as xs1pp
xs1bp botp phi1 vbn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ NMOS alone, 3.5 kohm at 0.45 V (ss, 1.08 V, -40 C), vbn stays lower at every corner
xs1bn botn phi1 vbn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ as xs1bp
xs2pn topp phi2 outp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u              $ as xs1pn
xs2pp topp phi2b outp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u             $ as xs1pp
xs2nn topn phi2 outn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u              $ as xs1pn
xs2np topn phi2b outn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u             $ as xs1pp
xs2bp botp phi2 cmfb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ as xs1bp, cmfb sits near vbn
xs2bn botn phi2 cmfb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ as xs1bp

.ends ota1
