* Wide-swing cascode bias for OTA1 and OTA2
* Multi-finger junctions: as = ad = W*0.34u*(ng+1)/(2*ng), ps = pd = (ng+1)*(W/ng+0.34u).

.subckt bias_gen iref narrow wider vbp vbpc vbn vbnc vdd vss

* mode inverter
xinvp narrowb narrow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static gate drive, minimum size
xinvn narrowb narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ static gate drive, minimum size

* reference mirror, 2 of 5 legs stay on in narrow mode
* The legs sit 0.15 to 0.45 V higher than xref, so every bias unit runs 5 to 30 % above IREF/5 per leg.
xref iref iref vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u              $ 5 fingers of 2u/1u at 2 uA each, gm/ID 16 (tables/gmid tt), long for matching
xlegfix vbp iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u              $ 2 xref fingers
xlegsw vbp iref legsw vss sg13_lv_nmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u             $ 3 xref fingers, off in narrow mode
xlegon legsw narrowb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ drops 1 mV at 7 uA (tt), negligible next to the leg
xlegpcfix vbpc iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u           $ 2 xref fingers, as xlegfix
xlegpcsw vbpc iref legpcsw vss sg13_lv_nmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u        $ 3 xref fingers, off in narrow mode like xlegsw
xlegpcon legpcsw narrowb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ as xlegon

* wider mode, five more legs on vbp for twice the wide mode's current, one more on vbpc
* xpctop runs in triode, so its drop grows with the current rather than with its square root. Five
* more vbpc legs put vbpc 60 mV too low and the OTA1 PMOS cascodes into triode at slow_hot and sf_hot.
xlegw vbp iref legw vss sg13_lv_nmos w=10u l=1u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u           $ 5 xref fingers, on in the wider mode only
xlegwon legw wider vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.34u pd=12.34u        $ twice xlegon for twice its current
xlegpcw vbpc iref legpcw vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ one xref finger, so the vbpc leg rises only 1.2 times
xlegpcwon legpcw wider vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.34u pd=12.34u    $ as xlegwon

* PMOS cascode gate
xpctop pctop vbpc vdd vdd sg13_lv_pmos w=2.5u l=1.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u         $ weak top device, sets the drop across the OTA sources
xpcdio vbpc vbpc pctop vdd sg13_lv_pmos w=17.5u l=0.5u ng=2 as=4.46p ad=4.46p ps=27.27u pd=27.27u      $ the density of the OTA1 cascodes in the wide mode, so vbpc follows their Vsg

* PMOS source gate
xpsrc pmid vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u              $ PMOS bias unit, 1.2 uA/um, gm/ID 16 at L=0.5u (tables/gmid tt)
xpcas vbp vbpc pmid vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u             $ same density as the OTA PMOS cascodes

* NMOS gates, fed from PMOS units
xpn1 pn1 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                $ one PMOS unit
xpn1c vbn vbpc pn1 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u              $ its cascode
xnsrc nmid vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u                  $ NMOS bias unit, 2.4 uA/um, gm/ID 16 at L=1u (tables/gmid tt)
xncas vbn vbnc nmid vss sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u               $ holds xnsrc near the 0.25 V of the fold nodes

xpn2 pn2 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                $ one PMOS unit
xpn2c vbnc vbpc pn2 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u             $ its cascode
xncdio vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ weak diode, 0.82 V at 12 uA (tt)

.ends bias_gen
