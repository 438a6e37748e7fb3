* model channel: the whole channel at code 32 with bench clocks, with or without a
* 0.4 fF step
* Timing as bench/pedestal.inc: frames start at 0.5 us + k x 8 us, rst_sense is
* period 0 and hold periods 0 and 1 of each frame. The run starts from the operating
* point rather than from a supply ramp, to keep it short; the reset first closes at
* 0.5 us. The bench runs this deck twice, with the step (STEP_LEVEL 1) and without it
* (0), and takes the step as the difference of the two filter outputs, so the
* start-up cancels. The step rises over 100 ns from 42.7 us, in the carrier's low
* phase of frame 5, so it also leaves a node offset that frame 6's reset removes.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cir/kadsense.spice
.include @ROOT@/bench/sensor.inc
.include @ROOT@/bench/clocks.inc

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg

xclk clk car_p car_n vdd 0 clocks
vstp stp 0 pwl(0 0 @STEP_AT@ 0 @STEP_END@ @STEP_LEVEL@)
xsense car_p car_n sp sn stp 0 sensor imbalance=0 step=0.4 leak=1p

* reset in period 0, hold in periods 0 and 1
vrs rs_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 8u)
rrs rs_src rst_sense 200
vho ho_src 0 pulse(0 {vdd} 0.5u 1n 1n 999n 8u)
rho ho_src hold 200

* code 32 with the rounding unit on
vcc cmp_clk 0 0
vse search 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {vdd}

x1 vdd 0 ibias sp sn car_p rst_sense hold cmp_clk search
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp out_p out_n lp_p lp_n vrst kadsense

.save v(lp_p) v(lp_n) v(sp) v(sn) v(car_p) v(rst_sense)
.tran 10n @STOP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
let lpd = v(lp_p) - v(lp_n)
let node = v(sp) - v(sn)
wrdata @DIR@/@RECORD@ lpd node v(car_p) v(rst_sense)
.endc
.end
