* model filter: demodulator low-pass corner in each chop state, as bench/filter.sp
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* DDA output stand-in at 0.55 V, closed-loop source impedance
vop srcp 0 dc 0.55 ac 0.5
von srcn 0 dc 0.55 ac -0.5
rop srcp out_p 100
ron srcn out_n 100

vchop chop_in 0 dc 0
xchop chop chop_in vdd 0 sg13g2_buf_2

vhold hold 0 dc 0
xdemod out_p out_n chop hold lp_p lp_n vdd 0 demod
vclk cmp_clk 0 dc 0
xcmp lp_p lp_n cmp_clk cmp vdd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 10meg
let gain = mag(v(lp_p, lp_n))
wrdata @DIR@/filter_low.txt gain
alter vchop dc = 1.0
ac dec 40 100 10meg
let gain = mag(v(lp_p, lp_n))
wrdata @DIR@/filter_high.txt gain
.endc
.end
