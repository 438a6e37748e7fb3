* preamp: sense-node preamplifier, gain 4.3
.subckt preamp sp sn pre_p pre_n vrst nbias vdd vss

* input pair within 3 % of the least capacitance-referred noise (make sweep, 20 um);
* the wider pair keeps offset and the dc path's range. About 57 uA a side.
xm1 pre_n sp tail vss sg13_lv_nmos w=30u l=0.4u ng=6 $ 5 um fingers, as the sweep
xm2 pre_p sn tail vss sg13_lv_nmos w=30u l=0.4u ng=6 $ matched to xm1

* diode loads at about 33 uA. The gain is the pair's gm over the loads' gm + gmb
* and the pair's gds, and the loads' Vgs (0.69 V at tt) is the headroom of the
* DDA's PMOS pairs and tails above.
xl1 vdd vdd pre_n vss sg13_lv_nmos w=2.5u l=2u ng=2 $ long L for 1/f; W/L sets gain and Vgs
xl2 vdd vdd pre_p vss sg13_lv_nmos w=2.5u l=2u ng=2 $ matched to xl1

* bleed: PMOS sources carry part of the pair current past the loads. Their
* reference is two nbias units whose drain the cascode xbc holds at the tail's
* level (an input finger at the pair's density on vrst), so tail and bleed see
* the same Vds and the load current stays a fixed share over supply.
xbn casc nbias vss vss sg13_lv_nmos w=4u l=2u ng=2 $ two nbias units, 20 uA
xbc bleed vrst casc vss sg13_lv_nmos w=10u l=0.4u ng=2 $ input fingers at the pair's density
xbd bleed bleed vdd vdd sg13_lv_pmos w=20u l=4u ng=8 $ 2.5 uA a finger
xb1 pre_n bleed vdd vdd sg13_lv_pmos w=25u l=4u ng=10 $ 25 uA; long L for 1/f and low gm; even fingers for ABBA
xb2 pre_p bleed vdd vdd sg13_lv_pmos w=25u l=4u ng=10 $ matched to xb1

* tail
xt tail nbias vss vss sg13_lv_nmos w=24u l=2u ng=12 $ 12 nbias units, 114 uA
.ends preamp
