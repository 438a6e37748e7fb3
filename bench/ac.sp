* ac: gain and bandwidth from the sense nodes to the DDA output
.param imbalance=2 carrier=1.2
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/dcreturn.inc
.include bench/smallsignal.inc

.control
set wr_singlescale
set wr_vecnames
op
wrdata nodes.txt v(sp) v(sn) v(vrst)
ac dec 50 100 100meg
let gain = mag(v(out_p, out_n) / v(sp, sn))
let peak = maximum(gain)
meas ac g1 find gain at=1meg
meas ac fl when gain = peak/sqrt(2) rise=1
meas ac fh when gain = peak/sqrt(2) fall=last
let gain_db = 20*log10(g1)
let bw_mhz = fh / 1e6
let hp_khz = fl / 1e3
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "hp_khz = $&hp_khz"
* curve for the datasheet
let phase_deg = 180 / pi * cph(v(out_p, out_n) / v(sp, sn))
wrdata ac_curve.txt gain phase_deg
.endc
.end
