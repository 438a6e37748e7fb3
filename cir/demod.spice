* demod: chopper demodulator and RC low-pass
.subckt demod out_p out_n chop hold lp_p lp_n vdd vss

* chop delayed so the output edges settle first
xdly1 chop_a chop vdd vss sg13g2_buf_1
xdly2 ph chop_a vdd vss sg13g2_buf_1
xinv ph_b ph vdd vss sg13g2_inv_1

* phase enables; hold opens the whole quad. Each NOR sees its own phase fall
* one inverter ahead of the other's rise, so the phases break before they make.
xen1 e1 ph_b hold vdd vss sg13g2_nor2_1
xen2 e2 ph hold vdd vss sg13g2_nor2_1
xen1b e1_b e1 vdd vss sg13g2_inv_1
xen2b e2_b e2 vdd vss sg13g2_inv_1

* switch quad; long L for a low threshold at ss_cold, where 0.55 V sits mid-rail
xnpp out_p e1 mid_p vss sg13_lv_nmos w=4u l=1u $ 5 % of the filter resistor at ss_cold
xppp out_p e1_b mid_p vdd sg13_lv_pmos w=8u l=1u $ twice the NMOS width for mobility
xnnn out_n e1 mid_n vss sg13_lv_nmos w=4u l=1u
xpnn out_n e1_b mid_n vdd sg13_lv_pmos w=8u l=1u
xnpn out_p e2 mid_n vss sg13_lv_nmos w=4u l=1u
xppn out_p e2_b mid_n vdd sg13_lv_pmos w=8u l=1u
xnnp out_n e2 mid_p vss sg13_lv_nmos w=4u l=1u
xpnp out_n e2_b mid_p vdd sg13_lv_pmos w=8u l=1u

* low-pass: 2 x 400k and 3.8 pF, about 47 kHz with the comparator
xrp mid_p lp_p vss rppd w=0.5u l=770u $ 400 kOhm
xrn mid_n lp_n vss rppd w=0.5u l=770u $ matched to xrp
xcd lp_p lp_n cap_cmim w=50.3u l=50.3u $ 3.8 pF differential; the comparator adds 0.4 pF a side
* common-mode caps, 0.5 pF each
xcp lp_p vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, quiet common mode
xcn lp_n vss cap_cmim w=18.3u l=18.3u $ matched to xcp
.ends demod
