* trim: imbalance cancelled by the trim DAC at its end codes
* The gains from port 3 and from a 1 fF imbalance to the DDA output come from .ac at
* 1 MHz. The DAC's reference is the carrier's high level, sampled while the carrier is
* high, so its output is read in a transient under the bench's square-wave carrier
* (200 Ohm, 5 ns edges): code 63, then code 0 from 3.1 us, each averaged over the
* settled parts of one high and one low half-period. A square wave of Vhigh - Vlow at
* port 3 cancels an imbalance of -G3 (Vhigh - Vlow) / (1.2 V x G1fF).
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

* carrier as bench/clocks.inc, high from t = 0 so that the transient starts from the
* operating point of a held reference: falling edges at 0.525 us + k us, rising at
* 0.025 us + k us from 1 us on
alter @vcarc[pulse] = [ 1.2 0 525n 5n 5n 495n 1u ]
alter @vcarp[pulse] = [ 1.2 0 525n 5n 5n 495n 1u ]
alter @vcarn[pulse] = [ 0 1.2 525n 5n 5n 495n 1u ]

* code 63 to 3.1 us, then code 0
alter @vt0[pwl] = [ 0 1.0 3.1u 1.0 3.11u 0 ]
alter @vt1[pwl] = [ 0 1.0 3.1u 1.0 3.11u 0 ]
alter @vt2[pwl] = [ 0 1.0 3.1u 1.0 3.11u 0 ]
alter @vt3[pwl] = [ 0 1.0 3.1u 1.0 3.11u 0 ]
alter @vt4[pwl] = [ 0 1.0 3.1u 1.0 3.11u 0 ]
alter @vt5[pwl] = [ 0 1.0 3.1u 1.0 3.11u 0 ]
save x1.dac_p x1.dac_n
tran 1n 5.05u
let dacd = v(x1.dac_p) - v(x1.dac_n)

* settled halves: 75 ns after each edge to 5 ns before the next
meas tran top_high avg dacd from=2.1u to=2.52u
meas tran top_low avg dacd from=2.6u to=3.02u
meas tran bottom_high avg dacd from=4.1u to=4.52u
meas tran bottom_low avg dacd from=4.6u to=5.02u

let span_pos_ff = -ac2.ratio * (top_high - top_low) / 1.2
let span_neg_ff = -ac2.ratio * (bottom_high - bottom_low) / 1.2
let dac_top_mv = top_high * 1e3
echo "dac_top_mv = $&dac_top_mv"
echo "span_pos_ff = $&span_pos_ff"
echo "span_neg_ff = $&span_neg_ff"
.endc
.end
