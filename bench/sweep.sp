* sweep: node capacitance and input-referred noise at 1 MHz, for make sweep
* The node's whole capacitance comes from the ac gain from the carriers to the
* nodes: a 1 V antiphase carrier puts X / Ctot across the nodes for X fF.
.param imbalance=2 carrier=1.2
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/dcreturn.inc
.include bench/smallsignal.inc

.control
set wr_singlescale
set wr_vecnames
op
wrdata nodes.txt v(sp) v(sn) v(vrst)
ac lin 1 1meg 1meg
let g1 = mag(v(out_p, out_n) / v(sp, sn))
let ctot_ff = 2 / mag(v(sp, sn))
noise v(out_p, out_n) vcarp lin 1 1meg 1meg
setplot noise1
let vn_nv = onoise_spectrum / ac1.g1 * 1e9
let cn_af = vn_nv * 1e-9 * ac1.ctot_ff / 1.2 * 1e3
echo "ctot_ff = $&ac1.ctot_ff"
echo "vn_nv = $&vn_nv"
echo "cn_af = $&cn_af"
.endc
.end
