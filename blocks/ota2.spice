* OTA2, gain-boosted folded cascode with PMOS inputs and switched-capacitor CMFB
* Multi-finger junctions: as = ad = W*0.34u*(ng+1)/(2*ng), ps = pd = (ng+1)*(W/ng+0.34u).
* A bias unit is 10 um / 0.5 um PMOS or 5 um / 1 um NMOS, about 12 uA at tt and 10.5 uA at slow_cold. vbnc is not used here.

.subckt ota2 inp inn outp outn vcm vbp vbpc vbn vbnc phi1 phi1b phi2 phi2b vdd vss

* input pair
xtail tail vbp vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=18.7p ad=18.7p ps=113.7u pd=113.7u        $ 10 units, 90 uA to the pair at slow_cold
xinp foldn inp tail tail sg13_lv_pmos w=16u l=0.2u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u          $ 3 uA/um, gm/ID 12 at L=0.2u (tables/gmid tt), gm 0.6 mS, kept low for phase margin
xinn foldp inn tail tail sg13_lv_pmos w=16u l=0.2u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u          $ matched to xinp

* folding sinks, half on the CMFB node
xsinkp foldp vbn vss vss sg13_lv_nmos w=25u l=1u ng=5 as=5.1p ad=5.1p ps=32.04u pd=32.04u            $ 5 units, 2.4 uA/um, gm/ID 16 at L=1u (tables/gmid tt), long for a high fold resistance
xsinkn foldn vbn vss vss sg13_lv_nmos w=25u l=1u ng=5 as=5.1p ad=5.1p ps=32.04u pd=32.04u            $ matched to xsinkp
xctrlp foldp cmfb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u           $ 4 units, sink total 9 units
xctrln foldn cmfb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u           $ matched to xctrlp

* cascodes
xcasnp outp boostp foldp vss sg13_lv_nmos w=22u l=0.2u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u       $ 2.7 uA/um, gm/ID 17 at L=0.2u (tables/gmid tt), short for a fast fold node
xcasnn outn boostn foldn vss sg13_lv_nmos w=22u l=0.2u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u       $ matched to xcasnp
xcaspp outp vbpc srcp vdd sg13_lv_pmos w=42u l=0.3u ng=6 as=8.33p ad=8.33p ps=51.38u pd=51.38u         $ 1.5 uA/um, gm/ID 16 at L=0.3u (tables/gmid tt)
xcaspn outn vbpc srcn vdd sg13_lv_pmos w=42u l=0.3u ng=6 as=8.33p ad=8.33p ps=51.38u pd=51.38u         $ matched to xcaspp
xsrcp srcp vbp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5 as=10.2p ad=10.2p ps=62.04u pd=62.04u            $ 5 units, above half the pair current
xsrcn srcn vbp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5 as=10.2p ad=10.2p ps=62.04u pd=62.04u           $ matched to xsrcp

* NMOS cascode boosters
* The booster sources sit on the tail node, so the fold node follows the input common mode.
xboostp boostp foldp tail vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u          $ 0.8 uA/um at L=1u, gm/ID 20 (tables/gmid tt), bulk at vdd lifts Vsg so the fold node sits 0.2 to 0.3 V
xboostn boostn foldn tail vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u          $ matched to xboostp
xloadp boostp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ 8 uA, booster gain 10 to 12
xloadn boostn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ matched to xloadp

* CMFB sense and switched capacitors
xcsensep outp cmfb cap_cmim w=6u l=6u                                      $ 54 fF, small next to the 0.5 pF load
xcsensen outn cmfb cap_cmim w=6u l=6u                                      $ matched to xcsensep
xcswp topp botp cap_cmim w=5u l=5u                                         $ 38 fF, smallest unit
xcswn topn botn cap_cmim w=5u l=5u                                         $ matched to xcswp

* CMFB switches
xs1pn topp phi1 vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ gate pair, worst 18 kohm at 0.54 V (slow_cold), tau 0.7 ns on 38 fF
xs1pp topp phi1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u              $ PMOS half of the gate pair
xs1nn topn phi1 vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ as xs1pn
xs1np topn phi1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u              $ as xs1pp
xs1bp botp phi1 vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ NMOS alone, 7 kohm at 0.45 V (slow_cold), vbn stays lower at every corner
xs1bn botn phi1 vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ as xs1bp
xs2pn topp phi2 outp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ as xs1pn
xs2pp topp phi2b outp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u             $ as xs1pp
xs2nn topn phi2 outn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ as xs1pn
xs2np topn phi2b outn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u             $ as xs1pp
xs2bp botp phi2 cmfb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ as xs1bp, cmfb sits near vbn
xs2bn botn phi2 cmfb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ as xs1bp

.ends ota2
