* model blocks: gain, high-pass, noise, DAC levels and the channel's step response
* The channel at rest as in bench/smallsignal.inc, with its sense nodes returned to
* vrst through the bench's 1 GOhm. Square-wave carriers, 5 ns edges from 200 Ohm,
* drive the transients; the first is the sensor's with the DAC at zero (code 32
* with the rounding unit on), the second the DAC's alone at code 44 (about 1 fF, so
* the DDA output stays linear), the last the DAC's levels code by code. The DAC's
* reference is the carrier's high level, held while the carrier is high, so the
* carrier stands high at the operating point and at the start of each transient.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cir/kadsense.spice
.include @ROOT@/bench/sensor.inc
.include @ROOT@/bench/dcreturn.inc

.param imbalance=1

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg

* carrier: dc and ac for the small-signal runs, square waves for the transients,
* as bench/clocks.inc from 25 ns on: falling edges at 0.525 us + k us, rising at
* 0.025 us + k us from 1 us on
vcarp carp_src 0 dc 1.2 ac 1 pulse(1.2 0 525n 5n 5n 495n 1u)
vcarn carn_src 0 dc 0 ac -1 pulse(0 1.2 525n 5n 5n 495n 1u)
rcarp carp_src car_p 200
rcarn carn_src car_n 200

* the channel's car port: the same carrier with no ac, so the small-signal runs'
* excitation does not reach the DAC's full scale through its reference
vcarc carc_src 0 dc 1.2 pulse(1.2 0 525n 5n 5n 495n 1u)
rcarc carc_src car_c 200

xsense car_p car_n sp sn 0 0 sensor imbalance={imbalance}
xret sp sn vrst dcreturn

* logic at rest, code 32 with the rounding unit on
vrs rst_sense 0 0
vho hold 0 0
vcc cmp_clk 0 0
vse search 0 @VHI@
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 @VHI@

* ac test current into the DAC outputs; their loads turn it into a port-3 voltage
iinp 0 x1.dac_p dc 0 ac 0
iinn 0 x1.dac_n dc 0 ac 0

x1 vdd 0 ibias sp sn car_c rst_sense hold cmp_clk search
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp out_p out_n lp_p lp_n vrst kadsense

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata @DIR@/nodes.txt v(sp) v(sn) v(vrst)

* gain, node and carrier to DDA output
ac dec 50 100 100meg
let gain = v(out_p, out_n) / v(sp, sn)
let node = v(sp, sn)
wrdata @DIR@/ac.txt gain node

* input-referred noise at 1 MHz
ac lin 1 1meg 1meg
let g1 = mag(v(out_p, out_n) / v(sp, sn))
noise v(out_p, out_n) vcarp lin 1 1meg 1meg
let vn = onoise_spectrum / ac2.g1
wrdata @DIR@/noise.txt vn
setplot ac2

* port-3 gain against a 1 fF imbalance, as bench/trim.sp
ac lin 1 1meg 1meg
let g1ff = (v(out_p) - v(out_n)) / 1
alter @vcarp[acmag] = 0
alter @vcarn[acmag] = 0
alter @iinp[acmag] = 1u
alter @iinn[acmag] = 1u
alter @iinn[acphase] = 180
ac lin 1 1meg 1meg
let g3 = (v(out_p) - v(out_n)) / (v(x1.dac_p) - v(x1.dac_n))
let ratio = real(g3 / ac3.g1ff)
wrdata @DIR@/ratio.txt ratio
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0

* low-frequency noise of the DAC output at code 32, chop static
noise v(x1.dac_p, x1.dac_n) vcarp lin 1 1k 1k
let dacn = onoise_spectrum
wrdata @DIR@/dacnoise.txt dacn

* step responses
tran 0.2n 2.1u
let outd = v(out_p, out_n)
let e1 = v(x1.xdemod.e1)
let e2 = v(x1.xdemod.e2)
let dacd = v(x1.dac_p, x1.dac_n)
wrdata @DIR@/step_sensor.txt outd e1 e2 dacd
alterparam imbalance=0
reset
alter vse dc = 0
alter vt2 dc = @VHI@
alter vt3 dc = @VHI@
tran 0.2n 2.1u
let outd = v(out_p, out_n)
let dacd = v(x1.dac_p, x1.dac_n)
wrdata @DIR@/step_dac.txt outd dacd

* DAC output at each code in both carrier states, one code a period
@LEVELS@
rusage time
.endc
.end
