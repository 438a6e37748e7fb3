* smallsignal: the channel at rest for the ac, noise, trim and offset benches
* The reset switch stays open and each sense node returns to vrst through the
* bench return of dcreturn.inc. The trim code is 32. The channel's car port has a
* source of its own, held at the carrier's high level with no ac: chop stays high and
* the DAC's sampled reference holds its value (held low, the sample would float),
* and the ac excitation of the sensor's carriers does not reach the DAC's full scale.

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg

* carrier, antiphase, 200 Ohm
vcarp carp_src 0 dc 0 ac 1
vcarn carn_src 0 dc {carrier} ac -1
rcarp carp_src car_p 200
rcarn carn_src car_n 200
vcarc carc_src 0 dc 1.2
rcarc carc_src car_c 200

xsense car_p car_n sp sn 0 0 sensor imbalance={imbalance}
xret sp sn vrst dcreturn

* logic at rest
vrs rst_sense 0 0
vho hold 0 0
vcc cmp_clk 0 0
vse search 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {vdd}

x1 vdd 0 ibias sp sn car_c rst_sense hold cmp_clk search
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp out_p out_n lp_p lp_n vrst kadsense
