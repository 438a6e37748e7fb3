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
meas ac g1 find gain at=1meg

* Both corners are read against the gain at the 1 MHz carrier, as the gain row
* is. Against the response's maximum they would move with the peaks below.
meas ac fl when gain = g1/sqrt(2) rise=1
meas ac fh when gain = g1/sqrt(2) fall=last
let gain_db = 20*log10(g1)
let bw_mhz = fh / 1e6
let hp_khz = fl / 1e3
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "hp_khz = $&hp_khz"

* peaking above the 1 MHz gain, below and above the carrier
meas ac lf_max max gain from=100 to=1meg
meas ac lf_at max_at gain from=100 to=1meg
meas ac hf_max max gain from=1meg to=100meg
meas ac hf_at max_at gain from=1meg to=100meg
let lf_peak_db = 20*log10(lf_max / g1)
let lf_peak_khz = lf_at / 1e3
let hf_peak_db = 20*log10(hf_max / g1)
let hf_peak_mhz = hf_at / 1e6
echo "lf_peak_db = $&lf_peak_db"
echo "lf_peak_khz = $&lf_peak_khz"
echo "hf_peak_db = $&hf_peak_db"
echo "hf_peak_mhz = $&hf_peak_mhz"
* curve for the datasheet
let phase_deg = 180 / pi * cph(v(out_p, out_n) / v(sp, sn))
wrdata ac_curve.txt gain phase_deg
.endc
.end
