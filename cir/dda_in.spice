* dda_in: DDA first stage, three PMOS pairs into NMOS loads
.subckt dda_in pre_p pre_n fb_p fb_n dac_p dac_n o1_p o1_n cm1_ctl cm1_gate pbias vdd vss

* main pair, 80 uA tail, weak inversion in 5 um fingers
xtm tm pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=16 $ 8 pbias units, 80 uA; 4x the W/L of L 2 um for Vdsat at ss_cold; 8 um fingers as the unit
xmp o1_p pre_p tm vdd sg13_lv_pmos w=60u l=0.5u ng=12 $ wide for gm: gain-loop T 10 at 1 MHz, low Vsg
xmn o1_n pre_n tm vdd sg13_lv_pmos w=60u l=0.5u ng=12 $ matched to xmp

* feedback pair, equal to the main pair
xtf tf pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=16 $ 8 pbias units, 80 uA; 4x the W/L of L 2 um for Vdsat at ss_cold; 8 um fingers as the unit
xfp o1_n fb_p tf vdd sg13_lv_pmos w=60u l=0.5u ng=12 $ equal to the main pair
xfn o1_p fb_n tf vdd sg13_lv_pmos w=60u l=0.5u ng=12 $ equal to the main pair

* trim pair; split tails and source resistor for linear range
xtdp tdp pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=6 $ 3 pbias units, 30 uA; the unit's L and fingers
xtdn tdn pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=6 $ 3 pbias units, 30 uA
xdp o1_p dac_p tdp vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ about half the main gm with xrd, for the span at the matched node
xdn o1_n dac_n tdn vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ matched to xdp
xrd tdp tdn vss rppd w=2u l=9.6u b=1 ps=0.18u $ about 2.5 kOhm, sets the DAC span

* NMOS loads, about 110 uA each; the second stage mirrors them
xlp o1_p cm1_gate vss vss sg13_lv_nmos w=48u l=6u ng=4 $ L 6 um for the first stage's dc gain, the old W/L for the drivers' ratio
xln o1_n cm1_gate vss vss sg13_lv_nmos w=48u l=6u ng=4 $ matched to xlp

* common-mode sense; the load gates follow the o1 average
xrcp o1_p cm1_ctl vss rppd w=0.5u l=22.65u b=63 ps=0.18u $ 800 kOhm, light load on o1 for the first stage's dc gain; 64 segments
xrcn o1_n cm1_ctl vss rppd w=0.5u l=22.65u b=63 ps=0.18u $ matched to xrcp
xccp o1_p cm1_ctl cap_cmim w=8u l=8u $ speeds up the CM sense
xccn o1_n cm1_ctl cap_cmim w=8u l=8u $ matched to xccp
.ends dda_in
