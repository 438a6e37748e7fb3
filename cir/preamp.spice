* preamp: sense-node preamplifier, gain 4.4
.subckt preamp sp sn pre_p pre_n nbias vdd vss

* input pair; near weak inversion. Its input capacitance, Miller term included,
* is about 435 fF, three times the sensor and wiring (make sweep); the matched
* 40 um pair lost the headroom at ss_cold (doc/failures.rst).
xm1 pre_n sp tail vss sg13_lv_nmos w=120u l=0.4u ng=12 $ low noise per current; wide for low offset
xm2 pre_p sn tail vss sg13_lv_nmos w=120u l=0.4u ng=12 $ matched to xm1

* diode loads at 42 uA; the gain is the pair's gm over the loads' gm + gmb and the
* pair's gds. The gm ratio holds to about 2% over the corners. The pair's gds, about
* a third of the output conductance, holds only while vrst keeps its Vds at 0.2 V.
xl1 vdd vdd pre_n vss sg13_lv_nmos w=2.5u l=1.55u ng=2 $ W/L sets gain 4.4; small area for the 250 MHz pole
xl2 vdd vdd pre_p vss sg13_lv_nmos w=2.5u l=1.55u ng=2 $ matched to xl1

* bleed: a PMOS source per side carries part of the pair current, so the loads
* run at 42 uA and keep a load's Vgs of headroom for the DDA's PMOS pairs
xbd bleed bleed vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ local pbias unit, 10 uA
xbn bleed nbias vss vss sg13_lv_nmos w=2u l=2u $ one nbias unit into xbd
xb1 pre_n bleed vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 1.5 units, 15 uA
xb2 pre_p bleed vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ matched to xb1

* tail, 120 uA from nbias; the pair's gm sets the output pole at a given gain
xt tail nbias vss vss sg13_lv_nmos w=24u l=2u ng=12 $ 12 nbias units, 114 uA
.ends preamp
