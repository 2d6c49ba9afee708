* Supply, references and IREF for the block benches, decoupled as in dsm_core
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 dvdd=1.2
* iref_scale = 2 gives the bias current of the wider mode on the wide-mode legs
.param iref_scale=1

* supply and references through their source impedances
vsupply vdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vvcm_source vcm_s 0 {vcm}
rvcm vcm_s vcm 50

* decoupling, 10 pF on each line
xdecap_p1 vrefp 0 cap_cmim w=58u l=58u
xdecap_p2 vrefp 0 cap_cmim w=58u l=58u
xdecap_n1 vrefn 0 cap_cmim w=58u l=58u
xdecap_n2 vrefn 0 cap_cmim w=58u l=58u
xdecap_c1 vcm 0 cap_cmim w=58u l=58u
xdecap_c2 vcm 0 cap_cmim w=58u l=58u

* reference current, 10 uA from a 1 Mohm, 1 pF source
iiref 0 iref {10u * iref_scale}
riref iref 0 1meg
ciref iref 0 1p
