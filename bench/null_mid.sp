* null_mid: the search just below bit 4's midpoint at the slow corner
.param imbalance=1.839
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/clocks.inc
.include bench/ctrl_logic.inc
.include bench/wholechannel.inc

.save v(lp_p) v(lp_n) v(search) v(rst_sense) v(stp) v(vdd) v(cmp)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.tran 10n 241u
.control
set wr_singlescale
set wr_vecnames
run
rusage time
let lpd = v(lp_p) - v(lp_n)
wrdata null.txt lpd v(search) v(rst_sense) v(stp) v(vdd) v(cmp) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
