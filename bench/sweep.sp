* sweep: node capacitance, input-referred noise and the pair's gate capacitance
* at 1 MHz, for make sweep. The node's whole capacitance comes from the ac gain
* from the carriers to the nodes: a 1 V antiphase carrier puts X / Ctot across
* the nodes for X fF. scripts/sweep.py fills in PAIR_DEVICE (the kit's device
* inside the input transistor on sp) and the nets at its gate, drain and source,
* and writes the deck it runs into build/sweep/.
.param imbalance=2 carrier=1.2
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/dcreturn.inc
.include bench/smallsignal.inc

* At ss_cold the channel's schematic fails its operating point from about a third
* of the starts (bench noise's first op fails there at 120 um): nodes run to NaN
* from ibias on, and linear resistors in place of rppd cure it. A 1 TOhm shunt on
* every node brings all widths to their op; it moves the noise by 1e-5.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
op
wrdata nodes.txt v(sp) v(sn) v(vrst)
* the PSP model's intrinsic capacitances and its overlaps, the whole device
let cgs_ff = (@PAIR_DEVICE[cgs] + @PAIR_DEVICE[cgsol]) * 1e15
let cgd_ff = (@PAIR_DEVICE[cgd] + @PAIR_DEVICE[cgdol]) * 1e15
let cgb_ff = @PAIR_DEVICE[cgb] * 1e15
ac lin 1 1meg 1meg
let g1 = mag(v(out_p, out_n) / v(sp, sn))
let ctot_ff = 2 / mag(v(sp, sn))
* charge on the gate per volt on it: each capacitance times its voltage across
let kgd = real(1 - v(PAIR_DRAIN) / v(PAIR_GATE))
let kgs = real(1 - v(PAIR_SOURCE) / v(PAIR_GATE))
let cin_op_ff = op1.cgs_ff * kgs + op1.cgd_ff * kgd + op1.cgb_ff
noise v(out_p, out_n) vcarp lin 1 1meg 1meg
setplot noise1
let vn_nv = onoise_spectrum / ac1.g1 * 1e9
let cn_af = vn_nv * 1e-9 * ac1.ctot_ff / 1.2 * 1e3
echo "ctot_ff = $&ac1.ctot_ff"
echo "vn_nv = $&vn_nv"
echo "cn_af = $&cn_af"
echo "cgs_ff = $&op1.cgs_ff"
echo "cgd_ff = $&op1.cgd_ff"
echo "cgb_ff = $&op1.cgb_ff"
echo "miller = $&ac1.kgd"
echo "cin_op_ff = $&ac1.cin_op_ff"
.endc
.end
