* pedestal: the response of a settled channel to one frame's reset sample
* Bench clocks stand in for the logic. rst_sense is held through the first five
* frames, as the logic holds it, then pulses in the first period of each frame;
* hold pulses in the first two periods when holdon is 1. At the release of frame
* 12's reset (97 us) each sense node steps by about 0.4 mV, in opposite signs,
* through 0.5 fF from a bench source, which returns to zero while frame 13's reset
* holds the nodes, so the step lasts one frame as a kT/C sample does. The post
* script divides by the node step it measures.
* The trim code is 32 and search is low.

vdd vdd 0 pwl(0 0 1u {vdd})
iib 0 ibias 10u
rib ibias 0 10meg

xclk clk car_p car_n vdd 0 clocks
xsense car_p car_n sp sn 0 0 sensor imbalance=0 leak=1p

* reset: held to 41 us, then the first period of each frame
vrsa rs_a 0 pwl(0 {vdd} 41u {vdd} 41.001u 0)
vrsb rs_b 0 pulse(0 {vdd} 48.5u 1n 1n 499n 8u)
brs rs_src 0 v = max(v(rs_a), v(rs_b))
rrs rs_src rst_sense 200

* hold: periods 0 and 1 of each frame from 48.5 us
vho ho_src 0 pulse(0 {vdd*holdon} 48.5u 1n 1n 999n 8u)
rho ho_src hold 200

* one frame's sample, about 0.85 mV differential
vped ped 0 pwl(0 0 97.005u 0 97.010u 0.55 104.75u 0.55 104.755u 0)
eped ped_n 0 ped 0 -1
cpp ped sp 0.5f
cpn ped_n sn 0.5f

* logic at rest
vcc cmp_clk 0 0
vse search 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {vdd}

x1 vdd 0 ibias sp sn car_p rst_sense hold cmp_clk search
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp out_p out_n lp_p lp_n vrst kadsense

.save v(lp_p) v(lp_n) v(sp) v(sn) v(rst_sense) v(ped)
* 3e-4 against [spice]'s 1e-4, as in the null decks: pedestal_low at ss_cold read
* 6.211 against 6.204 mV/mV and pedestal_hold at tt 0.016 against 0.012, for a
* fifth less CPU (doc/failures.rst, whole-channel CPU time)
.options reltol=3e-4
.tran 10n 161u
.control
set wr_singlescale
set wr_vecnames
run
rusage time
let lpd = v(lp_p) - v(lp_n)
let node = v(sp) - v(sn)
wrdata pedestal.txt lpd node v(rst_sense) v(ped)
.endc
