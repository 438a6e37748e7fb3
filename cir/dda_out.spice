* dda_out: DDA second stage with output common-mode feedback
.subckt dda_out o1_p o1_n out_p out_n vcmo cm2_ctl cm2_gate nbias pbias vdd vss

* class-A drivers, 1.5 times the first-stage load width
xnp out_p o1_p vss vss sg13_lv_nmos w=15u l=1u ng=4
xnn out_n o1_n vss vss sg13_lv_nmos w=15u l=1u ng=4

* fixed PMOS loads, 70 uA each
xpfp out_p pbias vdd vdd sg13_lv_pmos w=56u l=2u ng=7
xpfn out_n pbias vdd vdd sg13_lv_pmos w=56u l=2u ng=7

* controlled PMOS loads, 40 uA each; short L keeps the mirror pole high
xpcp out_p cm2_gate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xpcn out_n cm2_gate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2

* Miller compensation with nulling resistors
xccp o1_p zp cap_cmim w=9.5u l=9.5u
xccn o1_n zn cap_cmim w=9.5u l=9.5u
xrzp zp out_p vss rppd w=1u l=6u
xrzn zn out_n vss rppd w=1u l=6u

* output common-mode sense
xrsp out_p cms vss rppd w=0.5u l=770u
xrsn out_n cms vss rppd w=0.5u l=770u
xcsp out_p cms cap_cmim w=8u l=8u
xcsn out_n cms cap_cmim w=8u l=8u

* CMFB amplifier; long L for a low threshold at 0.55 V
xct ct nbias vss vss sg13_lv_nmos w=4u l=2u ng=2
xca cmd cms ct vss sg13_lv_nmos w=8u l=4u
xcb cm2_ctl vcmo ct vss sg13_lv_nmos w=8u l=4u
xda cmd cmd vdd vdd sg13_lv_pmos w=4u l=0.5u
xdb cm2_ctl cm2_ctl vdd vdd sg13_lv_pmos w=4u l=0.5u
.ends dda_out
