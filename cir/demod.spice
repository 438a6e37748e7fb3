* demod: chopper demodulator and RC low-pass
.subckt demod out_p out_n chop lp_p lp_n vdd vss

* chop delayed two gates so the output edges settle first
xdly1 chop_a chop vdd vss sg13g2_buf_1
xdly2 ph chop_a vdd vss sg13g2_buf_1
xinv ph_b ph vdd vss sg13g2_inv_1

* switch quad; long L for a low threshold at ss_cold, where 0.55 V sits mid-rail
xnpp out_p ph mid_p vss sg13_lv_nmos w=4u l=1u $ 5 % of the filter resistor at ss_cold
xppp out_p ph_b mid_p vdd sg13_lv_pmos w=8u l=1u $ twice the NMOS width for mobility
xnnn out_n ph mid_n vss sg13_lv_nmos w=4u l=1u
xpnn out_n ph_b mid_n vdd sg13_lv_pmos w=8u l=1u
xnpn out_p ph_b mid_n vss sg13_lv_nmos w=4u l=1u
xppn out_p ph mid_n vdd sg13_lv_pmos w=8u l=1u
xnnp out_n ph_b mid_p vss sg13_lv_nmos w=4u l=1u
xpnp out_n ph mid_p vdd sg13_lv_pmos w=8u l=1u

* low-pass: 2 x 400k x 4p gives 50 kHz differential
xrp mid_p lp_p vss rppd w=0.5u l=770u $ 400 kOhm
xrn mid_n lp_n vss rppd w=0.5u l=770u $ matched to xrp
xcd lp_p lp_n cap_cmim w=51.6u l=51.6u $ 4 pF differential, 50 kHz
* common-mode caps, 0.5 pF each
xcp lp_p vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, quiet common mode
xcn lp_n vss cap_cmim w=18.3u l=18.3u $ matched to xcp
.ends demod
