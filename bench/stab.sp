* stab: loop gain of the gain loop, the dc servo, both common-mode loops, the dc
* path's integrator around its own capacitor and the DAC's reference amplifier
* The blocks are wired as in the channel, but each loop's break ports are joined
* through a probe: a voltage source from the driving side x to the driven side y,
* and a current source into x. Each loop gets a voltage and a current injection.
.param imbalance=0
.include cir/core.spice
.include bench/sensor.inc
.include bench/dcreturn.inc

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg

vcarp car_p 0 0
vcarn car_n 0 {vdd}
xsense car_p car_n sp sn 0 0 sensor imbalance={imbalance}
xret sp sn vrst dcreturn

xbias ibias nbias pbias vrst vcmi vcmo vdd 0 bias
xsw sp sn vrst vdd vdd 0 reset_sw
xcore sp sn fb_p fb_n dac_n dac_p o1_p o1_n cm1_ctl cm1_gate nbias pbias vrst vdd 0 core
xout o1_p o1_n out_p out_n vcmo cm2_ctl cm2_gate nbias pbias vdd 0 dda_out
xfb div_p div_n sense_p sense_n fb_p fb_n int_x int_y vcmi pbias vdd 0 dda_fb
xdac 0 0 0 0 0 vdd 0 vdd vdd dac_p dac_n vcmi nbias ref_x ref_y vdd 0 trim_dac $ carrier and chop high: the reference holds the divided supply
xdemod out_p out_n 0 0 lp_p lp_n vdd 0 demod
xcmp lp_p lp_n 0 cmp vdd 0 comparator
cwop out_p 0 20f
cwon out_n 0 20f

* probes
vgp div_p out_p dc 0 ac 0
vgn div_n out_n dc 0 ac 0
igp 0 out_p dc 0 ac 0
ign 0 out_n dc 0 ac 0
vsp sense_p out_p dc 0 ac 0
vsn sense_n out_n dc 0 ac 0
isp 0 out_p dc 0 ac 0
isn 0 out_n dc 0 ac 0
vc1 cm1_gate cm1_ctl dc 0 ac 0
ic1 0 cm1_ctl dc 0 ac 0
vc2 cm2_gate cm2_ctl dc 0 ac 0
ic2 0 cm2_ctl dc 0 ac 0
vpi int_y int_x dc 0 ac 0
ipi 0 int_x dc 0 ac 0
vpr ref_y ref_x dc 0 ac 0
ipr 0 ref_x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata nodes.txt v(sp) v(sn) v(vrst)

* gain loop and servo loop differential, common-mode loops single-ended
alter @vgp[acmag] = 0.5
alter @vgn[acmag] = 0.5
alter @vgn[acphase] = 180
ac dec 40 100 1g
let vx = v(out_p) - v(out_n)
let vy = v(div_p) - v(div_n)
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0
alter @igp[acmag] = 0.5
alter @ign[acmag] = 0.5
alter @ign[acphase] = 180
ac dec 40 100 1g
let ip = i(vgn) - i(vgp)
let vx = ac1.vx
let vy = ac1.vy
wrdata stab_gain.txt vx vy ip
alter @igp[acmag] = 0
alter @ign[acmag] = 0

alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac dec 40 100 1g
let vx = v(out_p) - v(out_n)
let vy = v(sense_p) - v(sense_n)
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @isp[acmag] = 0.5
alter @isn[acmag] = 0.5
alter @isn[acphase] = 180
ac dec 40 100 1g
let ip = i(vsn) - i(vsp)
let vx = ac3.vx
let vy = ac3.vy
wrdata stab_servo.txt vx vy ip
alter @isp[acmag] = 0
alter @isn[acmag] = 0

alter @vc1[acmag] = 1
ac dec 40 100 1g
let vx = v(cm1_ctl)
let vy = v(cm1_gate)
alter @vc1[acmag] = 0
alter @ic1[acmag] = 1
ac dec 40 100 1g
let ip = -i(vc1)
let vx = ac5.vx
let vy = ac5.vy
wrdata stab_cm1.txt vx vy ip
alter @ic1[acmag] = 0

alter @vc2[acmag] = 1
ac dec 40 100 1g
let vx = v(cm2_ctl)
let vy = v(cm2_gate)
alter @vc2[acmag] = 0
alter @ic2[acmag] = 1
ac dec 40 100 1g
let ip = -i(vc2)
let vx = ac7.vx
let vy = ac7.vy
wrdata stab_cm2.txt vx vy ip
alter @ic2[acmag] = 0

alter @vpi[acmag] = 1
ac dec 40 1 1g
let vx = v(int_x)
let vy = v(int_y)
alter @vpi[acmag] = 0
alter @ipi[acmag] = 1
ac dec 40 1 1g
let ip = -i(vpi)
let vx = ac9.vx
let vy = ac9.vy
wrdata stab_int.txt vx vy ip
alter @ipi[acmag] = 0

alter @vpr[acmag] = 1
ac dec 40 100 1g
let vx = v(ref_x)
let vy = v(ref_y)
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 40 100 1g
let ip = -i(vpr)
let vx = ac11.vx
let vy = ac11.vy
wrdata stab_ref.txt vx vy ip
.endc
.end
