* trim: imbalance cancelled by the trim DAC at its end codes
* The DAC's differential output at codes 0 and 63 in both chop states comes from
* .op, and the gains from port 3 and from a 1 fF imbalance to the DDA output from
* .ac at 1 MHz. A square wave of Vhigh - Vlow at port 3 cancels an imbalance of
* -G3 (Vhigh - Vlow) / (1.2 V x G1fF).
.param imbalance=1 carrier=0
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/dcreturn.inc
.include bench/smallsignal.inc

* ac test current into the DAC outputs; their loads turn it into a port-3 voltage
iinp 0 x1.dac_p dc 0 ac 0
iinn 0 x1.dac_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata nodes.txt v(sp) v(sn) v(vrst)

* gain per fF from the carrier
ac lin 1 1meg 1meg
let g1ff = (v(out_p) - v(out_n)) / 1
alter @vcarp[acmag] = 0
alter @vcarn[acmag] = 0
alter @iinp[acmag] = 1u
alter @iinn[acmag] = 1u
alter @iinn[acphase] = 180
ac lin 1 1meg 1meg
let g3 = (v(out_p) - v(out_n)) / (v(x1.dac_p) - v(x1.dac_n))
let ratio = real(g3 / ac1.g1ff)

* code 63, chop high then low
alter vt0 dc = 1.0
alter vt1 dc = 1.0
alter vt2 dc = 1.0
alter vt3 dc = 1.0
alter vt4 dc = 1.0
alter vt5 dc = 1.0
alter vcarp dc = 1.2
alter vcarn dc = 0
op
let top_high = v(x1.dac_p) - v(x1.dac_n)
alter vcarp dc = 0
alter vcarn dc = 1.2
op
let top_low = v(x1.dac_p) - v(x1.dac_n)

* code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vcarp dc = 1.2
alter vcarn dc = 0
op
let bottom_high = v(x1.dac_p) - v(x1.dac_n)
alter vcarp dc = 0
alter vcarn dc = 1.2
op
let bottom_low = v(x1.dac_p) - v(x1.dac_n)

let span_pos_ff = -ac2.ratio * (op2.top_high - op3.top_low) / 1.2
let span_neg_ff = -ac2.ratio * (op4.bottom_high - bottom_low) / 1.2
let dac_top_mv = op2.top_high * 1e3
echo "dac_top_mv = $&dac_top_mv"
echo "span_pos_ff = $&span_pos_ff"
echo "span_neg_ff = $&span_neg_ff"
.endc
.end
