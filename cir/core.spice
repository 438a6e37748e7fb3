* core: preamp and DDA first stage, the drawn cell
.subckt core sp sn fb_p fb_n dac_p dac_n o1_p o1_n cm1_ctl cm1_gate nbias pbias vrst vdd vss
xpre sp sn pre_p pre_n vrst nbias vdd vss preamp
xin pre_p pre_n fb_p fb_n dac_p dac_n o1_p o1_n cm1_ctl cm1_gate pbias vdd vss dda_in

.ends core
