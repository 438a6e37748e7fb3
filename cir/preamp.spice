* preamp: sense-node preamplifier, gain 3.6
.subckt preamp sp sn pre_p pre_n nbias vdd vss

* input pair; weak inversion, gate capacitance near the node's own
xm1 pre_n sp tail vss sg13_lv_nmos w=120u l=0.4u ng=12 $ Cgs about 115 fF, matched to sensor and wiring
xm2 pre_p sn tail vss sg13_lv_nmos w=120u l=0.4u ng=12 $ matched to xm1

* diode loads; L=2u lowers Vgs but keeps the output pole fast
xl1 vdd vdd pre_n vss sg13_lv_nmos w=3.6u l=2u $ W/L sets gain 3.6; long L lowers Vgs
xl2 vdd vdd pre_p vss sg13_lv_nmos w=3.6u l=2u $ matched to xl1

* tail, 100 uA from nbias
xt tail nbias vss vss sg13_lv_nmos w=20u l=2u ng=10 $ 10 nbias units, 96 uA
.ends preamp
