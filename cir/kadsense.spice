* kadsense: capacitance readout channel
* vrst is brought out as an analog monitor, and the small-signal benches return the
* sense nodes to it in place of the periodic reset.
.subckt kadsense vdd vss ibias sp sn car rst_sense hold cmp_clk search
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp out_p out_n lp_p lp_n vrst

* bias and reset
xbias ibias nbias pbias vrst vcmi vcmo vdd vss bias
xsw sp sn vrst rst_b vdd vss reset_sw

* amplifier; each loop's break ports are tied here. The DAC enters port 3
* crossed, so that a code above 32 cancels a positive imbalance.
xcore sp sn fb_p fb_n dac_n dac_p o1_p o1_n cm1 cm1 nbias pbias vrst vdd vss core
xout o1_p o1_n out_p out_n vcmo cm2 cm2 nbias pbias vdd vss dda_out
xfb out_p out_n out_p out_n fb_p fb_n vint vint vcmi pbias vdd vss dda_fb

* trim, demodulator, comparator
xdac trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d search_d chop car dac_p dac_n vcmi nbias vref vref vdd vss trim_dac
xdemod out_p out_n chop hold_d lp_p lp_n vdd vss demod
xcmp lp_p lp_n cmp_clk_d cmp vdd vss comparator

* carrier to chop
xcar car_b car vdd vss sg13g2_inv_1
xchop chop car_b vdd vss sg13g2_inv_2

* reset closes only once the carrier has fallen
xrst rst_b rst_sense car_b vdd vss sg13g2_nand2_1

* logic inputs
xbt0 trim0_d trim0 vdd vss sg13g2_buf_1
xbt1 trim1_d trim1 vdd vss sg13g2_buf_1
xbt2 trim2_d trim2 vdd vss sg13g2_buf_1
xbt3 trim3_d trim3 vdd vss sg13g2_buf_1
xbt4 trim4_d trim4 vdd vss sg13g2_buf_1
xbt5 trim5_d trim5 vdd vss sg13g2_buf_1
xbs search_d search vdd vss sg13g2_buf_1
xbh hold_d hold vdd vss sg13g2_buf_1
xbc cmp_clk_d cmp_clk vdd vss sg13g2_buf_2

* estimated wire loads on the DDA outputs, until extraction
cwop out_p vss 20f
cwon out_n vss 20f
.ends kadsense
