* dda_in: DDA first stage, three PMOS pairs into NMOS loads
.subckt dda_in pre_p pre_n fb_p fb_n dac_p dac_n o1_p o1_n cm1_ctl cm1_gate pbias vdd vss

* main pair, 60 uA tail
xtm tm pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6 $ 6 pbias units, 60 uA
xmp o1_p pre_p tm vdd sg13_lv_pmos w=12u l=0.5u ng=4 $ small Cgs keeps the preamp pole above 250 MHz; gain-loop T about 5.5 at 1 MHz
xmn o1_n pre_n tm vdd sg13_lv_pmos w=12u l=0.5u ng=4 $ matched to xmp

* feedback pair, equal to the main pair
xtf tf pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6 $ 6 pbias units, 60 uA
xfp o1_n fb_p tf vdd sg13_lv_pmos w=12u l=0.5u ng=4 $ equal to the main pair
xfn o1_p fb_n tf vdd sg13_lv_pmos w=12u l=0.5u ng=4 $ equal to the main pair

* trim pair; split tails and source resistor for linear range
xtdp tdp pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ 2 pbias units, 20 uA
xtdn tdn pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ 2 pbias units, 20 uA
xdp o1_p dac_p tdp vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ about a fifth of the main gm, from the op point
xdn o1_n dac_n tdn vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matched to xdp
xrd tdp tdn vss rppd w=1u l=7.95u b=5 ps=0.18u $ 14 kOhm, linear over +-100 mV; six segments, 54 um in all

* NMOS loads, about 70 uA each
xlp o1_p cm1_gate vss vss sg13_lv_nmos w=10u l=1u ng=2 $ long L for output resistance
xln o1_n cm1_gate vss vss sg13_lv_nmos w=10u l=1u ng=2 $ matched to xlp

* common-mode sense; the load gates follow the o1 average
xrcp o1_p cm1_ctl vss rppd w=0.5u l=11.33u b=31 ps=0.18u $ 200 kOhm, light load on o1; 32 segments, 385 um in all
xrcn o1_n cm1_ctl vss rppd w=0.5u l=11.33u b=31 ps=0.18u $ matched to xrcp
xccp o1_p cm1_ctl cap_cmim w=8u l=8u $ speeds up the CM sense
xccn o1_n cm1_ctl cap_cmim w=8u l=8u $ matched to xccp
.ends dda_in
