* core_noise: input-referred noise of the core alone at 1 MHz, loaded as in the channel
* An estimate from .noise. The feedback and DAC inputs sit at vcmi through the
* impedances that the divider and the DAC's loads give them in the channel, and a
* bench current stands in for the dc path's injector, which lifts fb by about 40 mV.
.param imbalance=2 carrier=1.2
.include cir/bias.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/dcreturn.inc

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg

* carrier, antiphase, 200 Ohm
vcarp carp_src 0 dc 0 ac 1
vcarn carn_src 0 dc {carrier} ac -1
rcarp carp_src car_p 200
rcarn carn_src car_n 200

xsense car_p car_n sp sn 0 0 sensor imbalance={imbalance}
xret sp sn vrst dcreturn
xbias ibias nbias pbias vrst vcmi vcmo vdd 0 bias

* divider (R1 || R2) and injector at the feedback inputs, DAC loads at port 3
rfp fb_p vcmi 10k
rfn fb_n vcmi 10k
ifp 0 fb_p 4u
ifn 0 fb_n 4u
rdp dac_p vcmi 7k
rdn dac_n vcmi 7k

* second stage's input: driver gates and Miller capacitors
cop o1_p 0 250f
con o1_n 0 250f

xcore sp sn fb_p fb_n dac_p dac_n o1_p o1_n cm1 cm1 nbias pbias vrst vdd 0 core

.control
set wr_singlescale
set wr_vecnames
op
wrdata nodes.txt v(sp) v(sn) v(vrst)
ac lin 1 1meg 1meg
let g1 = mag(v(o1_p, o1_n) / v(sp, sn))
noise v(o1_p, o1_n) vcarp lin 1 1meg 1meg
setplot noise1
let vn_nv = onoise_spectrum / ac1.g1 * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
