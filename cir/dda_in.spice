* dda_in: DDA first stage, three PMOS pairs into NMOS loads
.subckt dda_in pre_p pre_n fb_p fb_n dac_p dac_n o1_p o1_n cm1_ctl cm1_gate pbias vdd vss

* main pair, 60 uA tail
xtm tm pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6
xmp o1_p pre_p tm vdd sg13_lv_pmos w=24u l=0.5u ng=6
xmn o1_n pre_n tm vdd sg13_lv_pmos w=24u l=0.5u ng=6

* feedback pair, equal to the main pair
xtf tf pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6
xfp o1_n fb_p tf vdd sg13_lv_pmos w=24u l=0.5u ng=6
xfn o1_p fb_n tf vdd sg13_lv_pmos w=24u l=0.5u ng=6

* trim pair; split tails and source resistor for linear range
xtdp tdp pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xtdn tdn pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xdp o1_p dac_p tdp vdd sg13_lv_pmos w=8u l=0.5u ng=2
xdn o1_n dac_n tdn vdd sg13_lv_pmos w=8u l=0.5u ng=2
xrd tdp tdn vss rppd w=1u l=54u

* NMOS loads, about 70 uA each
xlp o1_p cm1_gate vss vss sg13_lv_nmos w=10u l=1u ng=2
xln o1_n cm1_gate vss vss sg13_lv_nmos w=10u l=1u ng=2

* common-mode sense; the load gates follow the o1 average
xrcp o1_p cm1_ctl vss rppd w=0.5u l=385u
xrcn o1_n cm1_ctl vss rppd w=0.5u l=385u
xccp o1_p cm1_ctl cap_cmim w=8u l=8u
xccn o1_n cm1_ctl cap_cmim w=8u l=8u
.ends dda_in
