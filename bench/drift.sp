* drift: sense-node drift over one reset period at the fast hot corner
.include cir/bias.spice
.include cir/preamp.spice
.include cir/reset_sw.spice
.include bench/sensor.inc
.include bench/clocks.inc

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg
xclk clk car_p car_n vdd 0 clocks

* 1 pA leakage raising each node
xsense car_p car_n sp sn 0 0 sensor imbalance=0 leak=1p

xbias ibias nbias pbias vrst vcmi vcmo vdd 0 bias
xpre sp sn pre_p pre_n vrst nbias vdd 0 preamp
cpp pre_p 0 100f
cpn pre_n 0 100f

* reset in the first clock period of each frame, gated by the carrier as in the channel
vrs rs_src 0 pulse(0 1.2 0.5u 1n 1n 499n 8u)
rrs rs_src rst_sense 200
xcarb car_b car_p vdd 0 sg13g2_inv_1
xrstb rst_b rst_sense car_b vdd 0 sg13g2_nand2_1
xsw sp sn vrst rst_b vdd 0 reset_sw

* The channel's 1 TOhm rshunt would draw 0.76 pA from each sense node against the
* bench's 1 pA of leakage; this deck needs no help to its operating point.
.options rshunt=1e30

.tran 2n 24.6u
.control
run
* third frame: reset level at the end of its first period, drift at the end of its
* last low carrier phase
meas tran sp0 find v(sp) at=16.99u
meas tran sp1 find v(sp) at=23.99u
meas tran sn0 find v(sn) at=16.99u
meas tran sn1 find v(sn) at=23.99u
meas tran vr find v(vrst) at=16.99u
let dp = (sp1 - sp0) * 1e3
let dn = (sn1 - sn0) * 1e3
let drift_mv = dp
if abs(dn) > abs(dp)
  let drift_mv = dn
end
echo "drift_mv = $&drift_mv"
.endc
.end
