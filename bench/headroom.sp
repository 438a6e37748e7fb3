* headroom: tail currents against their mirrors, and the preamp pair's Vds
* The core's preamp and dda_in are instantiated apart, so their devices can be read
* by name. The extraction is capacitance only, so the operating point is the one
* the extracted core has.
.param imbalance=0
.include bench/sensor.inc
.include bench/dcreturn.inc

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg

vcarp car_p 0 0
vcarn car_n 0 {vdd}
xsense car_p car_n sp sn 0 0 sensor imbalance={imbalance}
xret sp sn vrst dcreturn

xbias ibias nbias pbias vrst vcmi vcmo vdd 0 bias
xsw sp sn vrst vdd vdd 0 reset_sw
xpre sp sn pre_p pre_n vrst nbias vdd 0 preamp
xin pre_p pre_n fb_p fb_n dac_n dac_p o1_p o1_n cm1 cm1 pbias vdd 0 dda_in
xout o1_p o1_n out_p out_n vcmo cm2 cm2 nbias pbias vdd 0 dda_out
xfb out_p out_n out_p out_n fb_p fb_n vint vint vcmi pbias vdd 0 dda_fb
xdac 0 0 0 0 0 vdd 0 vdd vdd dac_p dac_n vcmi nbias vref vref vdd 0 trim_dac
xdemod out_p out_n 0 0 lp_p lp_n vdd 0 demod
xcmp lp_p lp_n 0 cmp vdd 0 comparator
cwop out_p 0 20f
cwon out_n 0 20f

* The bench return's servo leaves the operating point hard to find at ss_cold;
* the sense nodes start near vrst.
.nodeset v(sp)=0.6 v(sn)=0.6

.control
set wr_singlescale
set wr_vecnames
op
wrdata nodes.txt v(sp) v(sn) v(vrst)

* each tail against the pbias unit times its ratio
let unit = @n.xbias.xpd.nsg13_lv_pmos[ids]
let tail_main = @n.xin.xtm.nsg13_lv_pmos[ids] / (8 * unit)
let tail_fb = @n.xin.xtf.nsg13_lv_pmos[ids] / (8 * unit)
let tail_trim_p = @n.xin.xtdp.nsg13_lv_pmos[ids] / (3 * unit)
let tail_trim_n = @n.xin.xtdn.nsg13_lv_pmos[ids] / (3 * unit)
echo "tail_main = $&tail_main"
echo "tail_fb = $&tail_fb"
echo "tail_trim_p = $&tail_trim_p"
echo "tail_trim_n = $&tail_trim_n"
let tail_vds_main_mv = (v(vdd) - v(xin.tm)) * 1e3
let tail_vds_fb_mv = (v(vdd) - v(xin.tf)) * 1e3
echo "tail_vds_main_mv = $&tail_vds_main_mv"
echo "tail_vds_fb_mv = $&tail_vds_fb_mv"

* preamp pair, the lower Vds of the two
let vds_p = v(pre_p) - v(xpre.tail)
let vds_n = v(pre_n) - v(xpre.tail)
let pre_vds_v = vds_p
if vds_n < vds_p
  let pre_vds_v = vds_n
end
echo "pre_vds_v = $&pre_vds_v"
.endc
.end
