* dda_out: DDA second stage with output common-mode feedback
.subckt dda_out o1_p o1_n out_p out_n vcmo cm2_ctl cm2_gate nbias pbias vdd vss

* class-A drivers, 1.5 times the first-stage load width
xnp out_p o1_p vss vss sg13_lv_nmos w=15u l=1u ng=4 $ density of the first-stage load
xnn out_n o1_n vss vss sg13_lv_nmos w=15u l=1u ng=4 $ matched to xnp

* fixed PMOS loads, 70 uA each
xpfp out_p pbias vdd vdd sg13_lv_pmos w=56u l=2u ng=7 $ 7 pbias units, 70 uA
xpfn out_n pbias vdd vdd sg13_lv_pmos w=56u l=2u ng=7 $ matched to xpfp

* controlled PMOS loads, 40 uA each; short L keeps the mirror pole high
xpcp out_p cm2_gate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ CMFB share of the load
xpcn out_n cm2_gate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ matched to xpcp

* Miller compensation with nulling resistors
xccp o1_p zp cap_cmim w=9.5u l=9.5u $ 135 fF, sets the gain-loop crossing
xccn o1_n zn cap_cmim w=9.5u l=9.5u $ matched to xccp
xrzp zp out_p vss rppd w=1u l=6u $ 1.6 kOhm nulling resistor
xrzn zn out_n vss rppd w=1u l=6u $ matched to xrzp

* output common-mode sense
xrsp out_p cms vss rppd w=0.5u l=770u $ 400 kOhm, no load on out
xrsn out_n cms vss rppd w=0.5u l=770u $ matched to xrsp
xcsp out_p cms cap_cmim w=8u l=8u $ bypass for a fast CM sense
xcsn out_n cms cap_cmim w=8u l=8u $ matched to xcsp

* CMFB amplifier; long L for a low threshold at 0.55 V
xct ct nbias vss vss sg13_lv_nmos w=4u l=2u ng=2 $ 2 nbias units, 20 uA
xca cmd cms ct vss sg13_lv_nmos w=8u l=4u $ long L, low threshold at 0.55 V
xcb cm2_ctl vcmo ct vss sg13_lv_nmos w=8u l=4u $ matched to xca
xda cmd cmd vdd vdd sg13_lv_pmos w=4u l=0.5u $ diode load
xdb cm2_ctl cm2_ctl vdd vdd sg13_lv_pmos w=4u l=0.5u $ diode, drives cm2_gate
.ends dda_out
