* null_pos: the search nulls +2 fF, whole channel on transistors
.param imbalance=2
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/clocks.inc
.include bench/ctrl_logic.inc
.include bench/wholechannel.inc

.save v(lp_p) v(lp_n) v(search) v(rst_sense) v(stp) v(vdd) v(cmp)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* 1e-3 against [spice]'s 1e-4 kept every code and moved the residual by 0.0011 fF
* or less against 3e-4, for a third less CPU (doc/failures.rst, whole-channel CPU
* time with the matched pair). One mismatch sample of make mismatch-null stopped
* on a time step at 1e-3 and ran through at 3e-4 (signoff/pending, mismatch_sample).
.options reltol=1e-3
.tran 10n 241u
.control
set wr_singlescale
set wr_vecnames
* XSPICE cuts trtol to 1 when any A device is present; keep the default 7
set xtrtol=7
run
rusage time
let lpd = v(lp_p) - v(lp_n)
wrdata null.txt lpd v(search) v(rst_sense) v(stp) v(vdd) v(cmp) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
