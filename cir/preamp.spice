* preamp: sense-node preamplifier, gain 3.6
.subckt preamp sp sn pre_p pre_n nbias vdd vss

* input pair; weak inversion, gate capacitance near the node's own
xm1 pre_n sp tail vss sg13_lv_nmos w=120u l=0.4u ng=12
xm2 pre_p sn tail vss sg13_lv_nmos w=120u l=0.4u ng=12

* diode loads; L=2u lowers Vgs but keeps the output pole fast
xl1 vdd vdd pre_n vss sg13_lv_nmos w=3.6u l=2u
xl2 vdd vdd pre_p vss sg13_lv_nmos w=3.6u l=2u

* tail, 100 uA from nbias
xt tail nbias vss vss sg13_lv_nmos w=20u l=2u ng=10
.ends preamp
